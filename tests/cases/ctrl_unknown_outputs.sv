// =============================================================================
// ctrl_unknown_outputs.sv  stand-in fscv_ctrl with known unknown outputs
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
  output wire        ovr
);

  // dout[3] has no reset, valid takes cmp after the release, ovr floats
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      hold       <= 1'b1;
      ref_src_on <= 1'b0;
      ref_snk_on <= 1'b0;
      phi_s1     <= 1'b0;
      phi_s2     <= 1'b0;
      src_b      <= 5'd0;
      snk_b      <= 5'd0;
      dout[8:4]  <= 5'd0;
      dout[2:0]  <= 3'd0;
      valid      <= 1'b0;
    end else begin
      valid      <= cmp;
    end

  assign ovr = 1'bz;

endmodule
