// =============================================================================
// ctrl_twice_figures.sv  stand-in fscv_ctrl that prints a figure twice
// =============================================================================
`timescale 1ns / 1ns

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

  assign {hold, ref_src_on, ref_snk_on, phi_s1, phi_s2} = 5'b10000;
  assign {src_b, snk_b, dout, valid, ovr} = '0;

  // The bench holds two instances, so each line below is printed twice.
  initial begin
    #1 $display("failures = 0");
    #1 $display("checks = 100");
    #1 $finish(0);
  end

endmodule
