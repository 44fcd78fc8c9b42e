// Real-number model of rt_filter, clocked by the enables of its own rt_sequencer.

module rt_filter_model (
    input  logic clk,       // 6fs master clock
    input  logic rst_n,
    input  logic lp_pin,
    input  real  vin,       // differential input, V
    output real  vout,      // differential output, V, presented in slot 5 phi1
    output logic valid,
    output logic lp
);

  // SEQUENCER
  logic [5:0] en_read, en_samp;
  logic [4:0] en_chg, en_dump;
  logic       en_out, en_rst;

  rt_sequencer sequencer (
      .clk    (clk),
      .rst_n  (rst_n),
      .lp_pin (lp_pin),
      .en_read(en_read),
      .en_samp(en_samp),
      .en_chg (en_chg),
      .en_out (en_out),
      .en_dump(en_dump),
      .en_rst (en_rst),
      .valid  (valid),
      .lp     (lp)
  );

  // PARAMETERS
  // Without +model_params the model is ideal: infinite amplifier gain, full settling, no noise.
  localparam real UNIT = 150e-15;

  real inverse_gain_buffer      = 0.0;    // 1/A of the buffer in the read, zero output
  real inverse_gain_buffer_peak = 0.0;    // 1/A of the buffer at peak_v
  real inverse_gain_integrator      = 0.0;
  real inverse_gain_integrator_peak = 0.0;
  real peak_v                   = 0.4;    // differential output of the peak gains
  real residual_buffer          = 0.0;    // unsettled fraction at the end of the read
  real residual_integrator      = 0.0;    // unsettled fraction at the end of the dump
  real ch                       = 5.0 * UNIT;
  real buffer_input             = 0.0;    // buffer input and hold top parasitics, F
  real cf                       = 12.0 * UNIT;
  real integrator_input         = 0.0;
  real taps [0:4]               = '{1.0 * UNIT, 3.0 * UNIT, 4.0 * UNIT, 3.0 * UNIT, 1.0 * UNIT};
  real kt                       = 0.0;    // J
  real noise_read [0:4]         = '{0.0, 0.0, 0.0, 0.0, 0.0};  // buffer output noise frozen on each tap, V rms
  real noise_dump [0:4]         = '{0.0, 0.0, 0.0, 0.0, 0.0};  // integrator output noise during each dump
  real noise_output             = 0.0;    // integrator output noise at the next stage
  integer noise_on              = 0;
  integer seed                  = 1;

  string  path;
  integer file, count, found;
  logic [8*40:1] name;   // Icarus reads %s into a vector, not a string
  real    value;

  initial begin
    if ($value$plusargs("model_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "rt_filter_model: cannot open %s", path);
      found = 0;
      while (!$feof(file)) begin
        count = $fscanf(file, "%s %f\n", name, value);
        if (count == 2) begin
          found = found + 1;
          case (name)
            "inverse_gain_buffer":          inverse_gain_buffer = value;
            "inverse_gain_buffer_peak":     inverse_gain_buffer_peak = value;
            "inverse_gain_integrator":      inverse_gain_integrator = value;
            "inverse_gain_integrator_peak": inverse_gain_integrator_peak = value;
            "peak_v":                       peak_v = value;
            "residual_buffer":              residual_buffer = value;
            "residual_integrator":          residual_integrator = value;
            "ch":                           ch = value;
            "buffer_input":                 buffer_input = value;
            "cf":                           cf = value;
            "integrator_input":             integrator_input = value;
            "tap0":                         taps[0] = value;
            "tap1":                         taps[1] = value;
            "tap2":                         taps[2] = value;
            "tap3":                         taps[3] = value;
            "tap4":                         taps[4] = value;
            "kt":                           kt = value;
            "noise_read0":                  noise_read[0] = value;
            "noise_read1":                  noise_read[1] = value;
            "noise_read2":                  noise_read[2] = value;
            "noise_read3":                  noise_read[3] = value;
            "noise_read4":                  noise_read[4] = value;
            "noise_dump0":                  noise_dump[0] = value;
            "noise_dump1":                  noise_dump[1] = value;
            "noise_dump2":                  noise_dump[2] = value;
            "noise_dump3":                  noise_dump[3] = value;
            "noise_dump4":                  noise_dump[4] = value;
            "noise_output":                 noise_output = value;
            "noise_on":                     noise_on = $rtoi(value);
            "seed":                         seed = $rtoi(value);
            default: $fatal(1, "rt_filter_model: unknown parameter %s in %s", name, path);
          endcase
        end else if (!$feof(file))
          $fatal(1, "rt_filter_model: unreadable line in %s", path);
      end
      $fclose(file);
      if (found != 30) $fatal(1, "rt_filter_model: %s sets %0d of the 30 parameters", path, found);
    end
  end

  // NOISE
  // Box-Muller on the simulator's seeded generator.
  function automatic real uniform();
    uniform = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
  endfunction

  function automatic real gaussian(input real sigma);
    if (noise_on == 0 || sigma == 0.0) gaussian = 0.0;
    else gaussian = sigma * $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // FINITE GAIN
  // 1/A falls with the square of the output towards its value at the peak.
  function automatic real inverse_gain(input real zero, input real peak, input real v);
    inverse_gain = zero + (peak - zero) * (v / peak_v) * (v / peak_v);
  endfunction

  // STATE
  real hold [0:5];
  real charge [0:4];       // tap charge, C
  real integrator;         // integrator output, V
  real node_charge;        // charge on the integrator input node except the tap, C

  initial begin
    for (int k = 0; k < 6; k++) hold[k] = 0.0;
    for (int k = 0; k < 5; k++) charge[k] = 0.0;
    integrator  = 0.0;
    node_charge = 0.0;
    vout        = 0.0;
  end

  function automatic real input_node(input real v);
    real error;
    error = -v * inverse_gain(inverse_gain_integrator, inverse_gain_integrator_peak, v);
    input_node = cf * (error - v) + integrator_input * error;
  endfunction

  // SAMPLE, READ AND OUTPUT: END OF PHI1
  // Flip-around read: the hold charge returns to the bus with the error of the loop gain A*ch/(ch + input).
  always @(negedge clk) begin
    real v;
    if (en_out) vout <= integrator + gaussian(noise_output);

    for (int j = 0; j < 6; j++)
      if (en_samp[j]) hold[j] <= vin + gaussian($sqrt(2.0 * kt / ch));

    for (int s = 0; s < 5; s++)
      if (en_chg[s])
        for (int j = 0; j < 6; j++)
          if (en_read[j]) begin
            v = hold[j];
            repeat (3)
              v = hold[j] / (1.0 + (1.0 + buffer_input / ch)
                             * inverse_gain(inverse_gain_buffer, inverse_gain_buffer_peak, v));
            v = v * (1.0 - residual_buffer) + gaussian(noise_read[s])
                + gaussian($sqrt(2.0 * kt * buffer_input) / ch);
            charge[s] <= taps[s] * v + gaussian($sqrt(2.0 * kt * taps[s]));
          end
  end

  // DUMP AND CF RESET: END OF PHI2
  // Charge balance on the integrator input: the dumped tap keeps C_s times the input error when it opens.
  always @(posedge clk) begin
    real v, total;
    for (int s = 0; s < 5; s++)
      if (en_dump[s]) begin
        total = node_charge - charge[s] - gaussian($sqrt(2.0 * kt * taps[s]));
        v = integrator;
        repeat (3)
          v = -total / (cf + (cf + integrator_input + taps[s])
                        * inverse_gain(inverse_gain_integrator, inverse_gain_integrator_peak, v));
        v = v + residual_integrator * (integrator - v)
            + gaussian(noise_dump[s]) * taps[s] / (cf + taps[s] + integrator_input);
        integrator  = v;
        node_charge = input_node(v);
      end

    if (en_rst) begin
      integrator  = gaussian($sqrt(2.0 * kt / cf));
      node_charge = input_node(integrator);
    end
  end

endmodule
