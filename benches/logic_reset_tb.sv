// Reset test of rt_sequencer: no output may be unknown from reset at time 0 on.

`timescale 1ns / 1ps

module logic_reset_tb;

  // SETTINGS
  localparam real PERIOD      = 1000.0 / 6.0;  // ns
  localparam real SAMPLE_STEP = 10.0;          // ns, shares no period with the clock
  localparam int  SLOTS       = 6;
  localparam int  START_EDGE  = 3;             // rising edge after reset release that starts slot 0
  localparam int  FRAMES      = 8;             // after each release, past the first valid output
  localparam int  CASES       = 6;             // lp_pin 0 and 1, each with three clock styles
  localparam int  RUNNING     = 0;
  localparam int  HELD_LOW    = 1;             // clock stopped low at time 0 and during every reset
  localparam int  HELD_HIGH   = 2;             // clock stopped high at time 0 and during every reset
  localparam int  LAST_TIME   = 2_000_000;     // ns, watchdog

  // DEVICES
  logic [CASES-1:0] clk, rst_n, lp_pin, running, done;
  logic [5:0]       en_read [CASES];
  logic [5:0]       en_samp [CASES];
  logic [4:0]       en_chg  [CASES];
  logic [4:0]       en_dump [CASES];
  logic [CASES-1:0] en_out, en_rst, valid, lp;

  int samples  = 0;
  int unknowns = 0;

  for (genvar c = 0; c < CASES; c++) begin : cases
    localparam int STYLE = c / 2;

    rt_sequencer sequencer (
        .clk    (clk[c]),
        .rst_n  (rst_n[c]),
        .lp_pin (lp_pin[c]),
        .en_read(en_read[c]),
        .en_samp(en_samp[c]),
        .en_chg (en_chg[c]),
        .en_out (en_out[c]),
        .en_dump(en_dump[c]),
        .en_rst (en_rst[c]),
        .valid  (valid[c]),
        .lp     (lp[c])
    );

    // CLOCK
    // Every clock toggles on the same half-period grid while it runs, and holds its level when stopped.
    initial begin
      clk[c]     = (STYLE == HELD_HIGH);
      running[c] = (STYLE == RUNNING);
      forever begin
        #(PERIOD / 2.0);
        if (running[c]) clk[c] = ~clk[c];
      end
    end

    // RESET SEQUENCE
    task automatic release_reset();
      @(negedge clk[c]);
      #(0.3 * PERIOD / 2.0);
      rst_n[c] = 1'b1;
    endtask

    task automatic require_slot(input int target);
      if (target < SLOTS - 1 ? en_chg[c] !== 5'b1 << target : en_out[c] !== 1'b1)
        $fatal(1, "logic_reset_tb: case %0d did not reach slot %0d before its reset (en_chg %b, en_out %b)",
               c, target, en_chg[c], en_out[c]);
    endtask

    initial begin
      rst_n[c]  = 1'b0;
      lp_pin[c] = c % 2;
      done[c]   = 1'b0;
      #(5.0 * PERIOD);
      running[c] = 1'b1;
      #(2.0 * PERIOD);
      release_reset();
      repeat (START_EDGE + FRAMES * SLOTS) @(posedge clk[c]);

      // RESET AT EVERY SLOT AND PHASE
      // Each pass starts just after the rising edge that starts slot 0.
      for (int position = 0; position < 2 * SLOTS; position++) begin
        repeat (position / 2) @(posedge clk[c]);
        if (position % 2) @(negedge clk[c]);
        #(0.3 * PERIOD / 2.0);
        require_slot(position / 2);
        rst_n[c] = 1'b0;
        if (STYLE != RUNNING) running[c] = 1'b0;
        #(3.0 * PERIOD);
        running[c] = 1'b1;
        #(1.0 * PERIOD);
        release_reset();
        repeat (START_EDGE + FRAMES * SLOTS) @(posedge clk[c]);
      end
      done[c] = 1'b1;
    end
  end

  // SAMPLES
  task automatic count(input logic unknown);
    samples++;
    if (unknown) unknowns++;
  endtask

  initial begin
    #0.001;
    forever begin
      for (int c = 0; c < CASES; c++) begin
        count($isunknown(en_read[c]));
        count($isunknown(en_samp[c]));
        count($isunknown(en_chg[c]));
        count($isunknown(en_dump[c]));
        count($isunknown(en_out[c]));
        count($isunknown(en_rst[c]));
        count($isunknown(valid[c]));
        count($isunknown(lp[c]));
      end
      if (&done) begin
        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $display("logic_reset_tb: end");
        $finish;
      end
      #(SAMPLE_STEP);
    end
  end

  initial begin
    #(LAST_TIME);
    $display("logic_reset_tb: time-out at %0d ns", LAST_TIME);
    $finish;
  end

endmodule
