// Slot sequencer that rotates the hold pointer and drives the switch enables of rt_filter.

module rt_sequencer (
    input  logic       clk,       // 6fs master clock
    input  logic       rst_n,
    input  logic       lp_pin,
    output logic [5:0] en_read,
    output logic [5:0] en_samp,
    output logic [4:0] en_chg,
    output logic       en_out,
    output logic [4:0] en_dump,
    output logic       en_rst,
    output logic       valid,
    output logic       lp         // applied low-power mode
);

  // CONSTANTS
  localparam logic [2:0] LAST_SLOT  = 3'd5;
  localparam logic [2:0] IDLE       = 3'd7;  // parked after reset, before slot 0
  localparam logic [3:0] RESET_HOLD = 4'd6;  // frames before the first valid output
  localparam logic [3:0] MODE_HOLD  = 4'd9;  // four settling frames, then five fresh samples

  // POINTER ARITHMETIC
  function automatic logic [5:0] pair_select(input logic [2:0] index);
    pair_select = 6'b000001 << index;
  endfunction

  function automatic logic [2:0] pair_back(input logic [2:0] newest, input logic [2:0] age);
    pair_back = (newest >= age) ? newest - age : newest + 3'd6 - age;
  endfunction

  function automatic logic [2:0] pair_ahead(input logic [2:0] newest);
    pair_ahead = (newest == 3'd5) ? 3'd0 : newest + 3'd1;
  endfunction

  // RESET SYNCHRONIZER
  logic [1:0] reset_sync;
  logic       core_rst_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign core_rst_n = reset_sync[1];

  // MODE PIN SYNCHRONIZER
  logic lp_meta, lp_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {lp_sync, lp_meta} <= 2'b00;
    else        {lp_sync, lp_meta} <= {lp_meta, lp_pin};

  // SLOT COUNTER AND POINTER
  logic [2:0] slot, slot_next;
  logic [2:0] pointer, pointer_next;
  logic [3:0] hold;
  logic       lp_applied;
  logic       frame_end;

  assign frame_end    = (slot == LAST_SLOT);
  assign slot_next    = (slot >= LAST_SLOT) ? 3'd0 : slot + 3'd1;
  assign pointer_next = frame_end ? pair_ahead(pointer) : pointer;

  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      slot       <= IDLE;
      pointer    <= 3'd0;
      hold       <= RESET_HOLD;
      lp_applied <= 1'b0;
    end else begin
      slot    <= slot_next;
      pointer <= pointer_next;
      if (slot == IDLE)
        lp_applied <= lp_sync;
      else if (frame_end) begin
        if (lp_sync != lp_applied) begin
          lp_applied <= lp_sync;
          hold       <= MODE_HOLD;
        end else if (hold != 4'd0)
          hold <= hold - 4'd1;
      end
    end

  // APPLIED MODE OUTPUT
  // lp is registered, so it settles with the enables after the rising edge. It follows the
  // synchronized pin while the counter is parked, so the bias already runs in the requested
  // mode when slot 0 starts, and is low while rst_n is asserted.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                                  lp <= 1'b0;
    else if (slot == IDLE)                       lp <= lp_sync;
    else if (frame_end && lp_sync != lp_applied) lp <= lp_sync;

  // PHI1 ENABLES, RISING EDGE
  logic mode_match;

  assign mode_match = (lp_sync == lp_applied);

  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      en_read <= '0;
      en_samp <= '0;
      en_chg  <= '0;
      en_out  <= 1'b0;
      valid   <= 1'b0;
    end else begin
      en_read <= (slot_next < LAST_SLOT) ? pair_select(pair_back(pointer_next, slot_next)) : '0;
      en_chg  <= (slot_next < LAST_SLOT) ? 5'(pair_select(slot_next)) : '0;
      en_samp <= (slot_next == LAST_SLOT) ? pair_select(pair_ahead(pointer_next)) : '0;
      en_out  <= (slot_next == LAST_SLOT);
      valid   <= (slot_next == LAST_SLOT) && (hold == 4'd0) && mode_match;
    end

  // PHI2 ENABLES, FALLING EDGE
  always_ff @(negedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      en_dump <= '0;
      en_rst  <= 1'b0;
    end else begin
      en_dump <= (slot < LAST_SLOT) ? 5'(pair_select(slot)) : '0;
      en_rst  <= (slot == LAST_SLOT);
    end

endmodule
