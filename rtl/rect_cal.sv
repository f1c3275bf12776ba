// ============================================================================
// rect_cal.sv  turn-on and turn-off trim search of each half
// ============================================================================

`timescale 1ns / 1ps

module rect_cal #(
  parameter int WAIT_CYCLES   = 32,
  parameter int SETTLE_CYCLES = 2,
  parameter int VOTE_CYCLES   = 7,
  parameter int MAJORITY      = 4
) (
  input  logic       PD,
  input  logic       RST_N,
  input  logic       RECAL,
  input  logic       GATE_A,
  input  logic       GATE_B,
  input  logic       SIGN_A,
  input  logic       SIGN_B,
  output logic [2:0] CODE_ON_A,
  output logic [2:0] CODE_OFF_A,
  output logic [2:0] CODE_ON_B,
  output logic [2:0] CODE_OFF_B,
  output logic       CAL_BUSY
);

  localparam int BIT_CYCLES = SETTLE_CYCLES + VOTE_CYCLES;

  // Codes searched side by side
  localparam int ON_A  = 0;
  localparam int OFF_A = 1;
  localparam int ON_B  = 2;
  localparam int OFF_B = 3;

  // Asynchronous controls
  // The gates stop in power-down, so RECAL and PD act without a clock.
  // RECAL and reset restart the search; PD as well discards the bit in
  // progress and the wait.
  logic restart, hold;

  assign restart = !RST_N || RECAL;
  assign hold    = restart || PD;

  // ---------------------------------------------------------------------------
  // Sign samples at both edges of each half's own gate
  // ---------------------------------------------------------------------------

  logic rise_a, fall_a, rise_b, fall_b;

  always_ff @(posedge GATE_A or posedge hold)
    if (hold) rise_a <= 1'b0;
    else      rise_a <= SIGN_A;

  always_ff @(negedge GATE_A or posedge hold)
    if (hold) fall_a <= 1'b0;
    else      fall_a <= SIGN_A;

  always_ff @(posedge GATE_B or posedge hold)
    if (hold) rise_b <= 1'b0;
    else      rise_b <= SIGN_B;

  always_ff @(negedge GATE_B or posedge hold)
    if (hold) fall_b <= 1'b0;
    else      fall_b <= SIGN_B;

  // Late edges
  // A sign high at the rising edge is a late turn-on. A sign high at the
  // falling edge is an early turn-off, so a late turn-off reads low.
  logic [3:0] late;

  assign late[ON_A]  = rise_a;
  assign late[OFF_A] = !fall_a;
  assign late[ON_B]  = rise_b;
  assign late[OFF_B] = !fall_b;

  // ---------------------------------------------------------------------------
  // Leading half after the enable
  // ---------------------------------------------------------------------------

  // The search runs on GATE_A. When GATE_B pulses first, the wait is one
  // GATE_A edge shorter, so that the search still ends 68 cycles after the
  // first gate edge of either half. GATE_B's first edge lies half a cycle
  // from any GATE_A edge, so seen_a is stable when it is read.
  logic seen_a, seen_b, lead_b;

  always_ff @(posedge GATE_B or posedge hold)
    if (hold) begin
      seen_b <= 1'b0;
      lead_b <= 1'b0;
    end else if (!seen_b) begin
      seen_b <= 1'b1;
      lead_b <= !seen_a;
    end

  // ---------------------------------------------------------------------------
  // Search state
  // ---------------------------------------------------------------------------

  // Steps run at index 2, 1 and 0 for the bits, then at index 3 for the
  // neighbour vote that picks the code nearer the crossing.
  localparam logic [1:0] NEIGHBOUR = 2'd3;

  logic       busy;
  logic [1:0] index;
  logic [5:0] wait_count;
  logic [3:0] step;

  logic searching, trial, voting, decide, finish;

  assign searching = busy && wait_count == 6'(WAIT_CYCLES);
  assign decide    = searching && step == 4'(BIT_CYCLES);
  assign trial     = searching && (step == 4'd0 || (decide && index != NEIGHBOUR));
  assign voting    = searching && step > 4'(SETTLE_CYCLES);
  assign finish    = decide && index == NEIGHBOUR;

  // Request, held through power-down
  always_ff @(posedge GATE_A or posedge restart)
    if (restart)     busy <= 1'b1;
    else if (finish) busy <= 1'b0;

  always_ff @(posedge GATE_A or posedge restart)
    if (restart)     index <= 2'd2;
    else if (decide) index <= finish ? 2'd2 : index - 2'd1;

  // Wait and bit timing, discarded in power-down
  always_ff @(posedge GATE_A or posedge hold)
    if (hold) begin
      seen_a     <= 1'b0;
      wait_count <= '0;
      step       <= '0;
    end else begin
      seen_a <= 1'b1;
      if (busy && !searching)
        wait_count <= wait_count + ((!seen_a && lead_b) ? 6'd2 : 6'd1);
      if (trial)
        step <= 4'd1;
      else if (searching && step != 4'd0)
        step <= step + 4'd1;
    end

  // ---------------------------------------------------------------------------
  // Codes
  // ---------------------------------------------------------------------------

  // Trial value of one bit: decided bits above it, the bit set, zeros below
  function automatic logic [2:0] with_trial(logic [2:0] code, logic [1:0] position);
    case (position)
      2'd2:    return 3'b100;
      2'd1:    return (code & 3'b100) | 3'b010;
      default: return (code & 3'b110) | 3'b001;
    endcase
  endfunction

  function automatic logic [2:0] above(logic [2:0] code);
    return code == 3'd7 ? code : code + 3'd1;
  endfunction

  // The neighbour step votes at the code of the pair {found, found + 1}
  // that bit 0's trial did not: found + 1 when bit 0 was kept, found when
  // it was dropped. At code 7 it votes at 7 again, so that every search
  // takes the same time.
  function automatic logic [2:0] neighbour(logic [2:0] found);
    return found % 2 == 1 ? above(found) : found;
  endfunction

  // The votes at the two codes add up to more than one vote's worth of
  // late samples exactly when a straight line through them crosses an even
  // split above their midpoint, so the upper code is then the nearer. An
  // exact tie gives the code at which the body diode, not the channel
  // backwards, carries the error: the late turn-on and the early turn-off.
  function automatic logic upper_nearer(logic [2:0] first, logic [3:0] second, logic on);
    logic [4:0] sum;
    sum = 5'(first) + 5'(second);
    return on ? sum > 5'(VOTE_CYCLES) : sum >= 5'(VOTE_CYCLES);
  endfunction

  logic [1:0]      trial_index;
  logic [3:0][2:0] code_word;

  assign trial_index = decide ? index - 2'd1 : index;

  for (genvar half_code = 0; half_code < 4; half_code++) begin : search

    logic [2:0] votes, code, decided, code_next, found, first_votes;
    logic [3:0] total;

    always_ff @(posedge GATE_A or posedge hold)
      if (hold)        votes <= '0;
      else if (trial)  votes <= '0;
      else if (voting) votes <= votes + 3'(late[half_code]);

    // Votes, the present cycle's included
    assign total = 4'(votes) + 4'(late[half_code]);

    always_comb begin
      decided = code;
      if (decide) begin
        // Turn-on codes sit at the even positions.
        if (index == NEIGHBOUR)
          decided = upper_nearer(first_votes, total, half_code % 2 == 0) ? above(found) : found;
        else
          decided[index] = total >= 4'(MAJORITY);
      end

      code_next = decided;
      if (trial) begin
        if (trial_index != NEIGHBOUR) code_next = with_trial(decided, trial_index);
        else if (decide)              code_next = neighbour(decided);
        else                          code_next = neighbour(found);
      end
    end

    // Code after bit 0 and its votes, kept through power-down for the
    // neighbour step
    always_ff @(posedge GATE_A or posedge restart)
      if (restart) begin
        found       <= '0;
        first_votes <= '0;
      end else if (decide && index == 2'd0) begin
        found       <= decided;
        first_votes <= total[2:0];
      end

    always_ff @(posedge GATE_A or negedge RST_N)
      if (!RST_N) code <= 3'd4;
      else        code <= code_next;

    assign code_word[half_code] = code;

  end

  assign CODE_ON_A  = code_word[ON_A];
  assign CODE_OFF_A = code_word[OFF_A];
  assign CODE_ON_B  = code_word[ON_B];
  assign CODE_OFF_B = code_word[OFF_B];
  assign CAL_BUSY   = busy;

endmodule
