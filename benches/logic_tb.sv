// Self-checking testbench of rt_filter_model and its sequencer over resets and mode changes.

`timescale 1ns / 1ps

module logic_tb;

  // SETTINGS
  localparam real FAST_PERIOD = 1000.0 / 6.0;  // ns
  localparam real SLOW_PERIOD = 4000.0 / 6.0;
  localparam int  SLOTS       = 6;
  localparam int  PAIRS       = 6;
  localparam int  TAPS        = 5;
  localparam int  START_EDGE  = 3;     // rising edge after reset release that starts slot 0
  localparam int  RESET_HOLD  = 6;     // frames
  localparam int  MODE_HOLD   = 9;
  localparam real TOLERANCE   = 1e-6;  // V
  localparam int  REPORTED    = 20;
  localparam int  LAST_FRAME  = 400;   // watchdog, in slow frames

  real weights [0:TAPS-1] = '{1.0 / 12.0, 3.0 / 12.0, 4.0 / 12.0, 3.0 / 12.0, 1.0 / 12.0};

  // STIMULUS SIGNALS
  logic clk    = 1'b0;
  logic rst_n  = 1'b0;
  logic lp_pin = 1'b0;
  real  vin    = 0.0;
  real  vout;
  logic valid, lp;
  real  half   = FAST_PERIOD / 2.0;

  // DEVICE
  rt_filter_model dut (.*);

  // FAILURES
  int failures = 0;
  int checks   = 0;
  int samples  = 0;

  task automatic fail(input string reason);
    failures++;
    if (failures <= REPORTED) $display("FAIL at %.3f ns: %s", $realtime, reason);
  endtask

  // OWN SLOT TRACKING
  // Counted from reset release and rising edges only, never read from the sequencer.
  int   edges;
  int   slot;         // -1 while parked
  int   frame;
  int   pointer;
  int   dump_slot;    // slot of the last falling edge, -1 while parked
  logic pin_last, pin_before;
  logic synced;       // lp_pin as the two-flop synchronizer presents it at this edge
  logic applied;
  int   first_valid;
  logic valid_due;

  task automatic restart();
    edges       = 0;
    slot        = -1;
    frame       = 0;
    pointer     = 0;
    dump_slot   = -1;
    pin_last    = 1'b0;
    pin_before  = 1'b0;
    applied     = 1'b0;
    first_valid = RESET_HOLD;
    valid_due   = 1'b0;
  endtask

  initial restart();

  always @(negedge rst_n) restart();

  // VALID RULE
  // The synchronizer presents lp_pin two rising edges late. A change it presents at a frame end is
  // applied there and holds valid low for nine frames, as reset does for six. valid is also low in a
  // frame whose slot 5 starts while the presented pin differs from the applied mode.
  always @(posedge clk)
    if (rst_n) begin
      edges++;
      synced     = pin_before;
      pin_before = pin_last;
      pin_last   = lp_pin;
      if (edges >= START_EDGE) begin
        slot    = (edges - START_EDGE) % SLOTS;
        frame   = (edges - START_EDGE) / SLOTS;
        pointer = frame % PAIRS;
        if (edges == START_EDGE) applied = synced;
        else if (slot == 0 && synced != applied) begin
          applied     = synced;
          first_valid = frame + MODE_HOLD;
        end
        if (slot == SLOTS - 1) valid_due = (frame >= first_valid) && (synced == applied);
      end
    end

  // CLOCK
  // The period follows the mode the bench expects to be applied, from the next cycle on.
  initial begin
    #(FAST_PERIOD / 2.0);
    forever begin
      half = (applied === 1'b1 ? SLOW_PERIOD : FAST_PERIOD) / 2.0;
      clk = 1'b1;
      #(half);
      clk = 1'b0;
      #(half);
    end
  end

  // INPUT
  // Three tones, a step every 40 updates and a seeded uniform term, changed in the middle of phi2.
  int     seed    = 7;
  int     updates = 0;
  real    step    = 0.1;

  always @(negedge clk) begin
    #(half / 2.0);
    updates++;
    if (updates % 40 == 0) step = -step;
    vin = 0.12 * $sin(6.283185307179586 * updates / 120.0)
        + 0.08 * $sin(6.283185307179586 * updates / 23.0 + 1.0)
        + 0.04 * $sin(6.283185307179586 * updates * 0.37)
        + step
        + 0.04 * ((($random(seed) & 32'hffff) / 32768.0) - 1.0);
  end

  // ENABLE CHECKS
  // Phi1 enables hold the values of their slot through phi2, and phi2 enables hold theirs through the
  // next phi1, so the bench checks both groups in the middle of each half slot.
  task automatic check_enables(input string phase);
    logic [5:0] read, sample;
    logic [4:0] charge, dump;
    logic       output_enable, reset_enable, valid_expected;
    string      where;

    read           = '0;
    sample         = '0;
    charge         = '0;
    dump           = '0;
    output_enable  = 1'b0;
    reset_enable   = 1'b0;
    valid_expected = 1'b0;
    if (slot >= 0 && slot < SLOTS - 1) begin
      read   = 6'b1 << ((pointer - slot + PAIRS) % PAIRS);
      charge = 5'b1 << slot;
    end else if (slot == SLOTS - 1) begin
      sample         = 6'b1 << ((pointer + 1) % PAIRS);
      output_enable  = 1'b1;
      valid_expected = valid_due;
    end
    if (dump_slot >= 0 && dump_slot < SLOTS - 1) dump = 5'b1 << dump_slot;
    else if (dump_slot == SLOTS - 1) reset_enable = 1'b1;

    where = $sformatf("%s, rst_n %b, frame %0d slot %0d pointer %0d", phase, rst_n, frame, slot, pointer);
    samples++;
    if (dut.sequencer.en_read !== read)
      fail($sformatf("en_read %b, expected %b (%s)", dut.sequencer.en_read, read, where));
    if (dut.sequencer.en_samp !== sample)
      fail($sformatf("en_samp %b, expected %b (%s)", dut.sequencer.en_samp, sample, where));
    if (dut.sequencer.en_chg !== charge)
      fail($sformatf("en_chg %b, expected %b (%s)", dut.sequencer.en_chg, charge, where));
    if (dut.sequencer.en_out !== output_enable)
      fail($sformatf("en_out %b, expected %b (%s)", dut.sequencer.en_out, output_enable, where));
    if (dut.sequencer.en_dump !== dump)
      fail($sformatf("en_dump %b, expected %b (%s)", dut.sequencer.en_dump, dump, where));
    if (dut.sequencer.en_rst !== reset_enable)
      fail($sformatf("en_rst %b, expected %b (%s)", dut.sequencer.en_rst, reset_enable, where));
    if (valid !== valid_expected)
      fail($sformatf("valid %b, expected %b (%s, first valid frame %0d)", valid, valid_expected, where,
                     first_valid));
    if (lp !== applied)
      fail($sformatf("lp %b, expected %b (%s)", lp, applied, where));
  endtask

  always @(posedge clk) begin
    #(half / 2.0);
    check_enables("phi1");
  end

  always @(negedge clk) begin
    #(half / 2.0);
    check_enables("phi2");
  end

  // OUTPUT CHECKS
  // The input sampled at the falling edge that ends slot 5 phi1 enters the output of the next frame.
  // vout is read 1 ps after that edge, once the model has presented it.
  real history [0:TAPS-1];
  int  recorded;
  int  compared = 0;

  always @(negedge rst_n) recorded = 0;

  always @(negedge clk)
    if (rst_n) begin
      dump_slot = slot;
      if (slot == SLOTS - 1) begin : output_frame
        real sampled, ideal;
        sampled = vin;
        #0.001;
        if (valid_due) begin
          checks++;
          if (recorded < TAPS)
            fail($sformatf("frame %0d is due valid with %0d inputs recorded since reset", frame, recorded));
          else begin
            ideal = 0.0;
            for (int k = 0; k < TAPS; k++) ideal += weights[k] * history[k];
            if (!(vout - ideal <= TOLERANCE && ideal - vout <= TOLERANCE))
              fail($sformatf("frame %0d output %.9f V, ideal %.9f V, error %.3e V", frame, vout, ideal,
                             vout - ideal));
            else compared++;
          end
        end
        for (int k = TAPS - 1; k > 0; k--) history[k] = history[k - 1];
        history[0] = sampled;
        recorded++;
      end
    end

  // SEQUENCE
  // Stimulus changes 0.3 of a half period after an edge, ahead of the checks at mid-phase.
  task automatic frames(input int count);
    repeat (count * SLOTS) @(posedge clk);
  endtask

  task automatic at_slot(input int target, input bit low_phase);
    do begin
      @(posedge clk);
      if (low_phase) @(negedge clk);
      #(0.3 * half);
    end while (slot != target);
  endtask

  task automatic release_reset();
    @(negedge clk);
    #(0.3 * half);
    rst_n = 1'b1;
  endtask

  int mode_changes = 0;

  initial begin
    #(4.3 * FAST_PERIOD);
    release_reset();
    frames(10);

    // MODE CHANGES AT EVERY SLOT AND PHASE
    for (int position = 0; position < 2 * SLOTS; position++) begin
      at_slot(position / 2, position % 2);
      lp_pin = ~lp_pin;
      mode_changes++;
      if (position == 5) begin
        // reset in the hold after a change
        frames(2);
        at_slot(1, 0);
        rst_n = 1'b0;
        #(2.5 * half);
        lp_pin = ~lp_pin;
        #(3.0 * half);
        release_reset();
      end
      frames(15);
    end

    // RESET IN LOW-POWER MODE, PIN CHANGED DURING RESET AND DURING THE SYNCHRONIZER DELAY
    if (lp_pin !== 1'b1) begin
      lp_pin = 1'b1;
      frames(12);
    end
    at_slot(3, 1);
    rst_n = 1'b0;
    #(2.0 * half);
    lp_pin = 1'b0;
    #(2.0 * half);
    release_reset();
    #(2.0 * half);
    lp_pin = 1'b1;
    frames(14);

    // ONE-EDGE PIN PULSES
    // Seen at the start of slot 5, a pulse withholds valid for its frame. Seen at a frame end, it is
    // applied there and undone at the next frame end.
    at_slot(2, 1);
    lp_pin = ~lp_pin;
    at_slot(3, 0);
    lp_pin = ~lp_pin;
    frames(3);
    at_slot(3, 1);
    lp_pin = ~lp_pin;
    at_slot(4, 0);
    lp_pin = ~lp_pin;
    frames(22);

    $display("note: %0d enable samples, %0d lp_pin changes, %0d outputs within %.0e V", samples,
             mode_changes, compared, TOLERANCE);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("logic_tb: end");
    $finish;
  end

  initial begin
    #(LAST_FRAME * SLOTS * SLOW_PERIOD);
    $display("logic_tb: time-out after %0d slow frames", LAST_FRAME);
    $finish;
  end

endmodule
