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
  logic [2:0] code_on_a, code_off_a, code_on_b, code_off_b;
  logic       cal_busy;

  rect_cal dut (
    .PD(pd), .RST_N(rst_n), .RECAL(recal),
    .GATE_A(gate_a), .GATE_B(gate_b), .SIGN_A(sign_a), .SIGN_B(sign_b),
    .CODE_ON_A(code_on_a), .CODE_OFF_A(code_off_a), .CODE_ON_B(code_on_b), .CODE_OFF_B(code_off_b),
    .CAL_BUSY(cal_busy)
  );

  // ---------------------------------------------------------------------------
  // Stand-in halves
  // ---------------------------------------------------------------------------

  // Each half turns on late below its on edge and turns off late below its
  // off edge, both in codes and at its own codes. Edges halfway between
  // codes give a sharp answer; dither adds a seeded uniform error of up to
  // that many codes, so that the share of late samples at a code falls
  // linearly through an even split at the edge.
  real on_edge_a, on_edge_b, off_edge_a, off_edge_b, dither;
  bit  b_leads;
  int  seed = 7;

  function automatic real noise();
    if (dither == 0.0) return 0.0;
    return dither * (2.0 * (($random(seed) & 32'h7fff_ffff) % 10001) / 10000.0 - 1.0);
  endfunction

  function automatic bit late_on(bit half);
    return real'(half ? code_on_b : code_on_a) + noise() < (half ? on_edge_b : on_edge_a);
  endfunction

  function automatic bit early_off(bit half);
    return real'(half ? code_off_b : code_off_a) + noise() >= (half ? off_edge_b : off_edge_a);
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

  function automatic string codes();
    return $sformatf("A on %0d off %0d, B on %0d off %0d", code_on_a, code_off_a, code_on_b, code_off_b);
  endfunction

  task automatic check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s (%s, busy %b, t %0t)", what, codes(), cal_busy, $realtime);
    end
  endtask

  // Reference search of one code against sharp edges: most significant bit
  // first, with the edge changed to edge_after from bit changed_bit down
  // (-1 for the neighbour vote alone), then the neighbour vote. Of the pair
  // around the crossing, the upper code wins when more than seven of the
  // fourteen votes read late, and a tie goes to the lower code for turn-on
  // and the upper code for turn-off.
  function automatic int search(real edge_before, real edge_after, int changed_bit, bit on);
    int code = 0, first = 0, second, trial, sum;
    for (int position = 2; position >= 0; position--) begin
      trial = code | 1 << position;
      if (trial < (position > changed_bit ? edge_before : edge_after)) begin
        code = trial;
        if (position == 0) first = 7;
      end
    end
    trial  = (code % 2 == 1 && code < 7) ? code + 1 : code;
    second = trial < edge_after ? 7 : 0;
    sum    = first + second;
    if (code < 7 && (on ? sum > 7 : sum >= 7)) code++;
    return code;
  endfunction

  // Code nearest an edge, for dithered signs
  function automatic int nearest(real crossing);
    int code = $rtoi(crossing + 0.5);
    return code < 0 ? 0 : code > 7 ? 7 : code;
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
    check((^{code_on_a, code_off_a, code_on_b, code_off_b, cal_busy}) !== 1'bx, "outputs known in reset");
    check(code_on_a == 4 && code_off_a == 4 && code_on_b == 4 && code_off_b == 4 && cal_busy,
          "reset codes 4, busy");
    rst_n = 1;
    #50;
  endtask

  // Search end in cycles from the first gate edge after the enable
  task automatic expect_codes(string name, int on_a, int off_a, int on_b, int off_b, real cycles_max);
    real taken;
    // The codes and CAL_BUSY change at one gate edge, in no set order.
    wait (!cal_busy);
    #1;
    taken = (busy_fall - first_edge) / PERIOD;
    check(code_on_a == on_a, $sformatf("%s: half A on code %0d", name, on_a));
    check(code_off_a == off_a, $sformatf("%s: half A off code %0d", name, off_a));
    check(code_on_b == on_b, $sformatf("%s: half B on code %0d", name, on_b));
    check(code_off_b == off_b, $sformatf("%s: half B off code %0d", name, off_b));
    check(taken <= cycles_max && taken > cycles_max - 1.0,
          $sformatf("%s: ends at %.2f cycles, limit %.1f", name, taken, cycles_max));
  endtask

  task automatic expect_search(string name, real cycles_max);
    expect_codes(name, search(0.0, on_edge_a, 2, 1), search(0.0, off_edge_a, 2, 0),
                 search(0.0, on_edge_b, 2, 1), search(0.0, off_edge_b, 2, 0), cycles_max);
  endtask

  task automatic expect_nearest(string name, real cycles_max);
    expect_codes(name, nearest(on_edge_a), nearest(off_edge_a), nearest(on_edge_b), nearest(off_edge_b),
                 cycles_max);
  endtask

  task automatic expect_held(string name, int on_a, int off_a, int on_b, int off_b);
    check(code_on_a == on_a && code_off_a == off_a && code_on_b == on_b && code_off_b == off_b, name);
  endtask

  localparam real SEARCH_END = 68.0;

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
    expect_search("plain", SEARCH_END);
    cycles(3);
    expect_held("plain: codes held after the search", 5, 3, 5, 3);

    // Codes held through power-down, and no search at the release
    halves(1.5, 1.5, 6.5, 6.5);
    power_down(2000);
    cycles(80);
    expect_held("release without RECAL keeps the codes", 5, 3, 5, 3);
    check(!cal_busy, "release without RECAL: not busy");

    // RECAL in power-down runs at the next release
    pd = 1;
    #500 recal_pulse();
    #500;
    check(cal_busy, "RECAL in power-down: busy");
    expect_held("RECAL in power-down: codes held", 5, 3, 5, 3);
    pd = 0;
    expect_search("RECAL in power-down", SEARCH_END);

    // Reset with PD held low throughout
    halves(3.5, 3.5, 4.5, 4.5);
    reset_with(0);
    expect_search("reset with PD low", SEARCH_END);

    // Unequal halves: each half ends on its own codes
    halves(5.5, 2.5, 1.5, 6.5);
    recal_pulse();
    expect_search("unequal halves", SEARCH_END);
    halves(1.5, 6.5, 5.5, 0.5);
    recal_pulse();
    expect_search("unequal halves swapped", SEARCH_END);
    halves(3.5, 4.5, 2.5, 5.5);
    recal_pulse();
    expect_search("halves one code apart", SEARCH_END);

    // Ends of the range, and one half at each end
    halves(8.0, 8.0, -1.0, -1.0);
    recal_pulse();
    expect_search("codes 7 and 0", SEARCH_END);
    halves(-1.0, -1.0, 8.0, 8.0);
    recal_pulse();
    expect_search("codes 0 and 7", SEARCH_END);
    halves(8.0, -1.0, 0.5, 6.5);
    recal_pulse();
    expect_search("halves at opposite ends", SEARCH_END);

    // GATE_B leads after the release
    b_leads = 1;
    halves(6.5, 4.5, 3.5, 1.5);
    pd = 1;
    recal_pulse();
    #200 pd = 0;
    expect_search("GATE_B leads", SEARCH_END);
    b_leads = 0;

    // Power-down in the wait, in each bit and in the neighbour vote: the
    // step in progress is discarded and repeated after a new wait, with
    // halves that changed during the power-down
    for (int bit_index = 3; bit_index >= -1; bit_index--) begin
      logic [2:0] held_on_a, held_off_a, held_on_b, held_off_b;
      halves(2.5, 3.5, 5.5, 4.5);
      pd = 1;
      recal_pulse();
      #200 pd = 0;
      wait (running);
      cycles(bit_index == 3 ? 20 : 32 + 9 * (2 - bit_index) + 5);
      pd = 1;
      {held_on_a, held_off_a, held_on_b, held_off_b} = {code_on_a, code_off_a, code_on_b, code_off_b};
      halves(6.5, 5.5, 0.5, 1.5);
      #1000;
      check(cal_busy, $sformatf("power-down in step %0d: busy", bit_index));
      expect_held($sformatf("power-down in step %0d: codes held", bit_index),
                  held_on_a, held_off_a, held_on_b, held_off_b);
      pd = 0;
      expect_codes($sformatf("power-down in step %0d", bit_index),
                   search(2.5, 6.5, bit_index, 1), search(5.5, 0.5, bit_index, 0),
                   search(3.5, 5.5, bit_index, 1), search(4.5, 1.5, bit_index, 0),
                   32.0 + 9 * (bit_index == 3 ? 4 : bit_index + 2));
    end

    // RECAL while enabled and idle
    halves(4.5, 3.5, 3.5, 2.5);
    #300 recal_pulse();
    expect_search("RECAL while enabled", SEARCH_END);

    // Dithered signs: each code ends on the one nearest its own edge, on
    // both sides of the midpoint between two codes
    dither = 0.7;
    halves(4.2, 5.8, 2.8, 3.3);
    recal_pulse();
    expect_nearest("dithered signs", SEARCH_END);
    halves(1.7, 0.3, 5.2, 6.8);
    recal_pulse();
    expect_nearest("dithered signs swapped", SEARCH_END);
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
