// ============================================================================
// rect_cal_reset_tb.sv  unknown outputs of rect_cal from power-up
// ============================================================================

`timescale 1ns / 1ps

// One power-up of rect_cal, with PD_AT_RELEASE on PD when RST_N is released
module reset_case #(
  parameter bit    PD_AT_RELEASE = 0,
  parameter string NAME          = "pd low"
);

  localparam real PERIOD       = 1000.0 / 13.56;
  localparam real PULSE        = 10.0;
  localparam real START_DELAY  = 300.0;
  localparam real SAMPLE_STEP  = PERIOD / 16.0;
  localparam int  SHOWN_MAX    = 4;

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
  // Gates and signs
  // ---------------------------------------------------------------------------

  // The sign detectors are off unless PD is low, so their signs are unknown
  // then. Otherwise a seeded sign is set a nanosecond ahead of each edge.
  int seed = PD_AT_RELEASE ? 11 : 5;

  function automatic logic sign_now();
    if (pd !== 1'b0) return 1'bx;
    return $random(seed) & 1;
  endfunction

  task automatic pulse(bit half);
    if (half) sign_b = sign_now(); else sign_a = sign_now();
    #1.0;
    if (half) gate_b = 1; else gate_a = 1;
    #(PULSE - 2.0);
    if (half) sign_b = sign_now(); else sign_a = sign_now();
    #1.0;
    if (half) gate_b = 0; else gate_a = 0;
  endtask

  // The macro switches from the first power-up, before the logic supply, so
  // the gates pulse through the reset. PD high stops them.
  bit running;

  initial
    forever begin
      wait (running);
      fork
        pulse(0);
        #(PERIOD / 2) pulse(1);
        #(PERIOD);
      join
    end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  int    checks, unknown, shown;
  bit    checking, done;
  string phase;

  task automatic examine();
    logic [12:0] outputs;
    string       names [13] = '{"CODE_ON_A[0]", "CODE_ON_A[1]", "CODE_ON_A[2]",
                                "CODE_OFF_A[0]", "CODE_OFF_A[1]", "CODE_OFF_A[2]",
                                "CODE_ON_B[0]", "CODE_ON_B[1]", "CODE_ON_B[2]",
                                "CODE_OFF_B[0]", "CODE_OFF_B[1]", "CODE_OFF_B[2]", "CAL_BUSY"};
    outputs = {cal_busy, code_off_b, code_on_b, code_off_a, code_on_a};
    for (int position = 0; position < 13; position++) begin
      checks++;
      if (outputs[position] === 1'bx || outputs[position] === 1'bz) begin
        unknown++;
        if (shown < SHOWN_MAX) begin
          shown++;
          $display("%s: %s is %b %s, t %.1f ns", NAME, names[position], outputs[position], phase, $realtime);
        end
      end
    end
  endtask

  initial
    forever begin
      wait (checking);
      examine();
      #(SAMPLE_STEP);
    end

  task automatic cycles(real count);
    #(count * PERIOD);
  endtask

  // ---------------------------------------------------------------------------
  // Power-up sequence
  // ---------------------------------------------------------------------------

  // Every input is unknown until the power-on reset asserts. PD and RECAL
  // stay unknown until the implant's controller leaves its own reset, three
  // cycles later, and RST_N is released off the gate edges.
  initial begin
    {pd, rst_n, recal, gate_a, gate_b, sign_a, sign_b} = 'x;

    #20;
    rst_n   = 0;
    gate_a  = 0;
    gate_b  = 0;
    running = 1;
    #1;
    phase    = "in reset";
    checking = 1;

    cycles(3);
    pd    = PD_AT_RELEASE;
    recal = 0;
    if (PD_AT_RELEASE) running = 0;

    cycles(3.2);
    rst_n = 1;
    phase = PD_AT_RELEASE ? "after release, PD high" : "after release, PD low";
    cycles(8);

    // Opposite PD, still well inside the wait before the first trial
    if (PD_AT_RELEASE) begin
      pd    = 0;
      phase = "after PD falls";
      #(START_DELAY);
      running = 1;
    end else begin
      pd      = 1;
      running = 0;
      phase   = "after PD rises";
    end
    cycles(8);

    checking = 0;
    done     = 1;
  end

endmodule

module rect_cal_reset_tb;

  reset_case #(.PD_AT_RELEASE(0), .NAME("release with PD low"))  pd_low ();
  reset_case #(.PD_AT_RELEASE(1), .NAME("release with PD high")) pd_high ();

  initial begin
    wait (pd_low.done && pd_high.done);
    if (pd_low.checks == 0 || pd_high.checks == 0)
      $fatal(1, "rect_cal_reset_tb: no output was examined");
    $display("unknown_outputs = %0d", pd_low.unknown + pd_high.unknown);
    $display("checks = %0d", pd_low.checks + pd_high.checks);
    $finish;
  end

  initial begin
    #20us;
    $fatal(1, "rect_cal_reset_tb: time limit reached");
  end

endmodule
