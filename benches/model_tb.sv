// Tone testbench of rt_filter_model that writes the sampled input and the output of every frame.

`timescale 1ns / 1ps

module model_tb;

  // SETTINGS
  real    tclk      = 1000.0 / 6.0;  // ns
  real    frequency = 50e3;          // Hz
  real    amplitude = 0.4;           // differential peak, V
  real    phase     = 0.0;           // rad, pi/2 turns the tone into a DC level at zero frequency
  integer frames    = 40;
  integer lp_level  = 0;
  string  out_path  = "model.dat";

  initial begin
    void'($value$plusargs("tclk=%f", tclk));
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("phase=%f", phase));
    void'($value$plusargs("frames=%d", frames));
    void'($value$plusargs("lp=%d", lp_level));
    void'($value$plusargs("out=%s", out_path));
  end

  // STIMULUS
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic lp_pin;
  real  vin, vout;
  logic valid, lp;

  assign lp_pin = lp_level[0];

  // The clock and reset follow the filter bench: first rising edge at tclk/2, reset released at 1.25 tclk.
  // The input is set just before each falling edge, where the model samples it.
  initial begin
    vin = 0.0;
    #(tclk / 2.0);
    forever begin
      clk = 1'b1;
      #(tclk / 2.0);
      vin = amplitude * $sin(6.283185307179586 * frequency * $realtime * 1e-9 + phase);
      clk = 1'b0;
      #(tclk / 2.0);
    end
  end

  initial begin
    #(1.25 * tclk);
    rst_n = 1'b1;
  end

  // DEVICE
  rt_filter_model dut (
      .clk   (clk),
      .rst_n (rst_n),
      .lp_pin(lp_pin),
      .vin   (vin),
      .vout  (vout),
      .valid (valid),
      .lp    (lp)
  );

  // RECORD
  // One line a frame at the end of slot 5 phi1: the input sampled there and the output presented there.
  integer file, frame;
  real    sampled;

  initial begin
    file = $fopen(out_path, "w");
    if (file == 0) $fatal(1, "model_tb: cannot write %s", out_path);
    $fdisplay(file, "frame time_s x y valid");
    frame = 0;
  end

  always @(negedge clk)
    if (dut.en_out) begin
      sampled = vin;
      #0.001;
      $fdisplay(file, "%0d %.12e %.12e %.12e %0d", frame, $realtime * 1e-9, sampled, vout, valid);
      frame = frame + 1;
      if (frame == frames) begin
        $fclose(file);
        $finish;
      end
    end

endmodule
