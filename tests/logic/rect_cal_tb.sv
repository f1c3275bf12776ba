// ============================================================================
// rect_cal_tb.sv  search sequences of rect_cal against stand-in halves
// ============================================================================

`timescale 1ns / 1ps

module rect_cal_tb;

  localparam real PERIOD      = 1000.0 / 13.56;
  localparam real PULSE       = 10.0;
  localparam real START_DELAY = 300.0;

  logic       pd, rst_n, recal;
  logic       gate_a, gate_b, sign_a, sign_b;
  logic [2:0] code_on, code_off;
  logic       cal_busy;

  rect_cal dut (
    .PD(pd), .RST_N(rst_n), .RECAL(recal),
    .GATE_A(gate_a), .GATE_B(gate_b), .SIGN_A(sign_a), .SIGN_B(sign_b),
    .CODE_ON(code_on), .CODE_OFF(code_off), .CAL_BUSY(cal_busy)
  );

  // ---------------------------------------------------------------------------
  // Stand-in halves
  // ---------------------------------------------------------------------------

  // Each half turns on late below its on edge and turns off late below its
  // off edge, both in codes. Edges halfway between codes give a sharp answer;
  // dither adds a seeded uniform error of up to that many codes.
  real on_edge_a, on_edge_b, off_edge_a, off_edge_b, dither;
  bit  b_leads;
  int  seed = 7;

  function automatic real noise();
    if (dither == 0.0) return 0.0;
    return dither * (2.0 * (($random(seed) & 32'h7fff_ffff) % 10001) / 10000.0 - 1.0);
  endfunction

  function automatic bit late_on(bit half);
    return real'(code_on) + noise() < (half ? on_edge_b : on_edge_a);
  endfunction

  function automatic bit early_off(bit half);
    return real'(code_off) + noise() >= (half ? off_edge_b : off_edge_a);
  endfunction

  // The sign is set a nanosecond ahead of each edge and held past it.
  task automatic pulse(bit half);
    if (half) sign_b = late_on(1); else sign_a = late_on(0);
    #1.0;
    if (half) gate_b = 1; else gate_a = 1;
    #1.0;
    if (half) sign_b = 1; else sign_a = 1;
    #(PULSE - 3.0);
    if (half) sign_b = early_off(1); else sign_a = early_off(0);
    #1.0;
    if (half) gate_b = 0; else gate_a = 0;
    #2.0;
    if (half) sign_b = 0; else sign_a = 0;
  endtask

  // ---------------------------------------------------------------------------
  // Gates, stopped in power-down
  // ---------------------------------------------------------------------------

  bit      running;
  int      edges_a;
  realtime first_edge, busy_fall;

  always @(pd)
    if (pd) running = 0;

  always @(negedge pd) begin
    #(START_DELAY);
    if (!pd) running = 1;
  end

  initial begin
    gate_a = 0;
    gate_b = 0;
    sign_a = 0;
    sign_b = 0;
    forever begin
      wait (running);
      fork
        pulse(b_leads);
        #(PERIOD / 2) pulse(!b_leads);
        #(PERIOD);
      join
    end
  end

  always @(posedge gate_a) edges_a++;

  // First gate edge after every enable
  logic hold;
  bit   fresh;

  assign hold = pd || recal || !rst_n;

  always @(negedge hold) fresh = 1;

  always @(posedge gate_a or posedge gate_b)
    if (fresh && !hold) begin
      first_edge = $realtime;
      fresh = 0;
    end

  always @(negedge cal_busy) busy_fall = $realtime;

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  int checks, failures;

  task automatic check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s (on %0d, off %0d, busy %b, t %0t)", what, code_on, code_off, cal_busy, $realtime);
    end
  endtask

  // Successive approximation against one edge, with the edge changed to
  // edge_after from bit changed_bit down
  function automatic int search(real edge_before, real edge_after, int changed_bit);
    int code = 0;
    for (int position = 2; position >= 0; position--)
      if ((code | 1 << position) < (position > changed_bit ? edge_before : edge_after))
        code |= 1 << position;
    return code;
  endfunction

  // The on code is the highest at which both halves are still late, and the
  // off code the highest at which the later half is still late.
  function automatic real earlier(real first, real second);
    return first < second ? first : second;
  endfunction

  function automatic real later(real first, real second);
    return first > second ? first : second;
  endfunction

  function automatic int expected_on();
    return search(0.0, earlier(on_edge_a, on_edge_b), 2);
  endfunction

  function automatic int expected_off();
    return search(0.0, later(off_edge_a, off_edge_b), 2);
  endfunction

  task automatic halves(real on_a, real on_b, real off_a, real off_b);
    on_edge_a  = on_a;
    on_edge_b  = on_b;
    off_edge_a = off_a;
    off_edge_b = off_b;
  endtask

  task automatic cycles(int count);
    #(count * PERIOD);
  endtask

  task automatic power_down(real length);
    pd = 1;
    #(length);
    pd = 0;
  endtask

  task automatic recal_pulse();
    recal = 1;
    #100;
    recal = 0;
  endtask

  task automatic reset_with(bit power_down_held);
    pd = power_down_held;
    rst_n = 0;
    #50;
    // A reduction is unknown if any bit is; Icarus misreads $isunknown of a
    // concatenation.
    check((^{code_on, code_off, cal_busy}) !== 1'bx, "outputs known in reset");
    check(code_on == 4 && code_off == 4 && cal_busy, "reset codes 4 and 4, busy");
    rst_n = 1;
    #50;
  endtask

  // Search end in cycles from the first gate edge after the enable
  task automatic expect_codes(string name, int on, int off, real cycles_max);
    real taken;
    wait (!cal_busy);
    taken = (busy_fall - first_edge) / PERIOD;
    check(code_on == on, $sformatf("%s: on code %0d", name, on));
    check(code_off == off, $sformatf("%s: off code %0d", name, off));
    check(taken <= cycles_max && taken > cycles_max - 1.0, $sformatf("%s: ends at %.2f cycles, limit %.1f", name, taken, cycles_max));
  endtask

  task automatic expect_search(string name, real cycles_max);
    expect_codes(name, expected_on(), expected_off(), cycles_max);
  endtask


  initial begin
    pd = 1;
    rst_n = 1;
    recal = 0;
    dither = 0.0;
    b_leads = 0;

    // Plain search after reset and the first release
    halves(5.5, 5.5, 2.5, 2.5);
    reset_with(1);
    #200 pd = 0;
    expect_search("plain", 59.0);
    cycles(3);
    check(code_on == 5 && code_off == 2, "plain: codes held after the search");

    // Codes held through power-down, and no search at the release
    halves(1.5, 1.5, 6.5, 6.5);
    power_down(2000);
    cycles(70);
    check(code_on == 5 && code_off == 2 && !cal_busy, "release without RECAL keeps the codes");

    // RECAL in power-down runs at the next release
    pd = 1;
    #500 recal_pulse();
    #500;
    check(cal_busy && code_on == 5 && code_off == 2, "RECAL in power-down: busy, codes held");
    pd = 0;
    expect_search("RECAL in power-down", 59.0);

    // Reset with PD held low throughout
    halves(3.5, 3.5, 4.5, 4.5);
    reset_with(0);
    expect_search("reset with PD low", 59.0);

    // Unequal halves: the on code follows the earlier half, the off code
    // the later one
    halves(5.5, 2.5, 1.5, 6.5);
    recal_pulse();
    expect_search("unequal halves", 59.0);
    halves(1.5, 6.5, 5.5, 0.5);
    recal_pulse();
    expect_search("unequal halves swapped", 59.0);

    // Ends of the range
    halves(8.0, 8.0, -1.0, -1.0);
    recal_pulse();
    expect_search("codes 7 and 0", 59.0);
    halves(-1.0, -1.0, 8.0, 8.0);
    recal_pulse();
    expect_search("codes 0 and 7", 59.0);

    // GATE_B leads after the release
    b_leads = 1;
    halves(6.5, 6.5, 3.5, 3.5);
    pd = 1;
    recal_pulse();
    #200 pd = 0;
    expect_search("GATE_B leads", 59.0);
    b_leads = 0;

    // Power-down in the wait and in each bit: the bit in progress is
    // discarded and repeated after a new wait, with halves that changed
    // during the power-down
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      logic [2:0] held_on, held_off;
      halves(2.5, 2.5, 5.5, 5.5);
      pd = 1;
      recal_pulse();
      #200 pd = 0;
      wait (running);
      cycles(bit_index == 3 ? 20 : 32 + 9 * (2 - bit_index) + 5);
      pd = 1;
      held_on = code_on;
      held_off = code_off;
      halves(6.5, 6.5, 0.5, 0.5);
      #1000;
      check(cal_busy && code_on == held_on && code_off == held_off, $sformatf("power-down in bit %0d: busy, codes held", bit_index));
      pd = 0;
      expect_codes($sformatf("power-down in bit %0d", bit_index), search(2.5, 6.5, bit_index), search(5.5, 0.5, bit_index),
                   32.0 + 9 * (bit_index == 3 ? 3 : bit_index + 1));
    end

    // RECAL while enabled and idle
    halves(4.5, 4.5, 3.5, 3.5);
    #300 recal_pulse();
    expect_search("RECAL while enabled", 59.0);

    // Dithered signs near the edges
    dither = 0.7;
    halves(4.5, 4.5, 3.5, 3.5);
    recal_pulse();
    expect_search("dithered signs", 59.0);
    dither = 0.0;

    $display("rect_cal_tb: %0d checks, %0d failures", checks, failures);
    if (failures) $fatal(1, "rect_cal_tb failed");
    $finish;
  end

  initial begin
    #2ms;
    $fatal(1, "rect_cal_tb: time limit reached");
  end

endmodule
