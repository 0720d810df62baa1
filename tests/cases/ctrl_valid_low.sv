// =============================================================================
// ctrl_valid_low.sv  stand-in fscv_ctrl with valid tied low
// =============================================================================
`timescale 1ns / 1ns

// fscv_ctrl_core is rtl/fscv_ctrl.sv under another name, written by the test
module fscv_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       coarse,
  input  logic       win_ox,
  input  logic       win_red,
  input  logic       cmp,
  input  logic [4:0] code_ox,
  input  logic [4:0] code_red,
  output logic       hold,
  output logic       ref_src_on,
  output logic       ref_snk_on,
  output logic       phi_s1,
  output logic       phi_s2,
  output logic [4:0] src_b,
  output logic [4:0] snk_b,
  output logic [8:0] dout,
  output logic       valid,
  output logic       ovr
);

  logic valid_core;

  fscv_ctrl_core core (
    .clk, .rst_n, .coarse, .win_ox, .win_red, .cmp, .code_ox, .code_red,
    .hold, .ref_src_on, .ref_snk_on, .phi_s1, .phi_s2, .src_b, .snk_b,
    .dout, .valid(valid_core), .ovr
  );

  assign valid = 1'b0;

endmodule
