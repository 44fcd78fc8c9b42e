// Packed-port wrapper of rt_sequencer for ngspice d_cosim.
// d_cosim port lists: [clk rst_n lp_pin] [en_read0..5 en_samp0..5 en_chg0..4 en_dump0..4 en_rst en_out valid lp], net n of a list on d_in[n] or d_out[n].

// The vlnggen shim hands the first net of a list to the leftmost bit, so the
// vectors are ascending to keep bit n on the n-th net.
/* verilator lint_off ASCRANGE */
module rt_sequencer_cosim (
    input  logic [0:2]  d_in,
    output logic [0:25] d_out
);
/* verilator lint_on ASCRANGE */

  logic [5:0] en_read, en_samp;
  logic [4:0] en_chg, en_dump;
  logic       en_rst, en_out, valid, lp;

  rt_sequencer sequencer (
      .clk    (d_in[0]),
      .rst_n  (d_in[1]),
      .lp_pin (d_in[2]),
      .en_read(en_read),
      .en_samp(en_samp),
      .en_chg (en_chg),
      .en_out (en_out),
      .en_dump(en_dump),
      .en_rst (en_rst),
      .valid  (valid),
      .lp     (lp)
  );

  // OUTPUT PACKING
  always_comb begin
    for (int i = 0; i < 6; i++) begin
      d_out[i]     = en_read[i];
      d_out[6 + i] = en_samp[i];
    end
    for (int i = 0; i < 5; i++) begin
      d_out[12 + i] = en_chg[i];
      d_out[17 + i] = en_dump[i];
    end
    d_out[22] = en_rst;
    d_out[23] = en_out;
    d_out[24] = valid;
    d_out[25] = lp;
  end

endmodule
