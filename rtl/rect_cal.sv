// ============================================================================
// rect_cal.sv  turn-on and turn-off trim search of both halves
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
  output logic [2:0] CODE_ON,
  output logic [2:0] CODE_OFF,
  output logic       CAL_BUSY
);

  localparam int BIT_CYCLES = SETTLE_CYCLES + VOTE_CYCLES;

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
  logic late_on_a, late_on_b, late_off_a, late_off_b;

  assign late_on_a  = rise_a;
  assign late_on_b  = rise_b;
  assign late_off_a = !fall_a;
  assign late_off_b = !fall_b;

  // ---------------------------------------------------------------------------
  // Leading half after the enable
  // ---------------------------------------------------------------------------

  // The search runs on GATE_A. When GATE_B pulses first, the wait is one
  // GATE_A edge shorter, so that the search still ends 59 cycles after the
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

  logic       busy;
  logic [1:0] index;
  logic [5:0] wait_count;
  logic [3:0] step;
  logic [2:0] votes_on_a, votes_on_b, votes_off_a, votes_off_b;

  logic searching, trial, voting, decide, finish;
  logic keep_on, keep_off;

  assign searching = busy && wait_count == 6'(WAIT_CYCLES);
  assign decide    = searching && step == 4'(BIT_CYCLES);
  assign trial     = searching && (step == 4'd0 || (decide && index != 2'd0));
  assign voting    = searching && step > 4'(SETTLE_CYCLES);
  assign finish    = decide && index == 2'd0;

  // Votes, the present cycle's included
  function automatic logic majority(logic [2:0] count, logic late);
    return 4'(count) + 4'(late) >= 4'(MAJORITY);
  endfunction

  assign keep_on  = majority(votes_on_a, late_on_a) && majority(votes_on_b, late_on_b);
  assign keep_off = majority(votes_off_a, late_off_a) || majority(votes_off_b, late_off_b);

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

  always_ff @(posedge GATE_A or posedge hold)
    if (hold) begin
      votes_on_a  <= '0;
      votes_on_b  <= '0;
      votes_off_a <= '0;
      votes_off_b <= '0;
    end else if (trial) begin
      votes_on_a  <= '0;
      votes_on_b  <= '0;
      votes_off_a <= '0;
      votes_off_b <= '0;
    end else if (voting) begin
      votes_on_a  <= votes_on_a  + 3'(late_on_a);
      votes_on_b  <= votes_on_b  + 3'(late_on_b);
      votes_off_a <= votes_off_a + 3'(late_off_a);
      votes_off_b <= votes_off_b + 3'(late_off_b);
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

  logic [2:0] on_next, off_next;
  logic [1:0] trial_index;

  always_comb begin
    on_next     = CODE_ON;
    off_next    = CODE_OFF;
    trial_index = decide ? index - 2'd1 : index;
    if (decide) begin
      on_next[index]  = keep_on;
      off_next[index] = keep_off;
    end
    if (trial) begin
      on_next  = with_trial(on_next, trial_index);
      off_next = with_trial(off_next, trial_index);
    end
  end

  always_ff @(posedge GATE_A or negedge RST_N)
    if (!RST_N) begin
      CODE_ON  <= 3'd4;
      CODE_OFF <= 3'd4;
    end else begin
      CODE_ON  <= on_next;
      CODE_OFF <= off_next;
    end

  assign CAL_BUSY = busy;

endmodule
