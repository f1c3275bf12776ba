// ============================================================================
// rect_cal_cosim.sv  rect_cal with one input and one output vector
// ============================================================================

`timescale 1ns / 1ps

// d_cosim takes the bits of each vector most significant first.
module rect_cal_cosim (
  input  logic [6:0]  logic_in,
  output logic [12:0] logic_out
);

  rect_cal calibration (
    .PD        (logic_in[6]),
    .RST_N     (logic_in[5]),
    .RECAL     (logic_in[4]),
    .GATE_A    (logic_in[3]),
    .GATE_B    (logic_in[2]),
    .SIGN_A    (logic_in[1]),
    .SIGN_B    (logic_in[0]),
    .CODE_ON_A (logic_out[12:10]),
    .CODE_OFF_A(logic_out[9:7]),
    .CODE_ON_B (logic_out[6:4]),
    .CODE_OFF_B(logic_out[3:1]),
    .CAL_BUSY  (logic_out[0])
  );

endmodule
