// =============================================================================
// fscv_ctrl.sv  dual-slope conversion control and DAC windows
// =============================================================================
`timescale 1ns / 1ns

module fscv_ctrl #(
  parameter int SETTLE_FINE   = 104,
  parameter int SETTLE_COARSE = 40,
  parameter int LATE          = 24
) (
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

  // ---------------------------------------------------------------- reset sync
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  wire rst_q_n = rst_sync[1];

  // ---------------------------------------------------------------- frame state
  logic       range_q;
  logic       run_q;
  logic       late_q;
  logic       fresh_q;
  logic       sign_q;
  logic [8:0] cycle_q;
  logic [8:0] count_q;
  logic [6:0] settle_q;

  wire [8:0] half      = range_q ? 9'd128 : 9'd256;
  wire [8:0] last      = range_q ? 9'd255 : 9'd511;
  wire       boundary  = (cycle_q == last);
  wire       saturated = (count_q == half);

  // next frame; an overflow holds the channel for a frame, except in the first
  // frame after a hold or a range change, which converts like any other and
  // so overflows close to full scale too
  wire window    = win_ox | win_red;
  wire run_next  = window & ~(run_q & saturated & ~fresh_q);
  wire late_next = run_next & ~run_q;

  // next cycle, which stands still while a frame after a hold settles
  wire       settling   = (settle_q != 7'd0);
  wire [8:0] cycle_next = boundary ? 9'd0 : settling ? cycle_q : cycle_q + 9'd1;
  wire       phase_b    = ~boundary & (cycle_next >= half);
  wire       sign_next  = (cycle_next == half) ? ~cmp : sign_q;
  wire       ref_next   = run_q & phase_b & (sign_next ? ~cmp : cmp);

  always_ff @(posedge clk or negedge rst_q_n)
    if (!rst_q_n) begin
      range_q  <= 1'b0;
      run_q    <= 1'b0;
      late_q   <= 1'b0;
      fresh_q  <= 1'b1;
      sign_q   <= 1'b0;
      cycle_q  <= 9'd511;
      count_q  <= 9'd0;
      settle_q <= 7'd0;
      phi_s1   <= 1'b0;
      phi_s2   <= 1'b0;
      src_b    <= 5'd0;
      snk_b    <= 5'd0;
    end else if (boundary) begin
      range_q  <= coarse;
      run_q    <= run_next;
      late_q   <= late_next;
      fresh_q  <= late_next | ~run_next | (coarse != range_q);
      sign_q   <= 1'b0;
      cycle_q  <= 9'd0;
      count_q  <= 9'd0;
      settle_q <= ~late_next ? 7'd0 : coarse ? 7'(SETTLE_COARSE) : 7'(SETTLE_FINE);
      phi_s1   <= win_ox;
      phi_s2   <= win_red;
      src_b    <= code_ox;
      snk_b    <= code_red;
    end else begin
      sign_q   <= sign_next;
      cycle_q  <= cycle_next;
      count_q  <= count_q + {8'd0, ref_next};
      if (settling) settle_q <= settle_q - 7'd1;
    end

  // A frame that follows a hold starts SETTLE_FINE (SETTLE_COARSE) cycles
  // late, with the DAC already steered to X under the follower, so that the
  // charge parked on the electrode decays before the integrator takes X.
  // Hold then stays on for the first LATE cycles of the frame. The input
  // charge missed there matches what the double layer takes up in a phase A,
  // about 1.5 Cdl/Gm of input, so the frame ends with the electrode where a
  // converting frame leaves it and the next frame reads right.
  always_ff @(posedge clk or negedge rst_q_n)
    if (!rst_q_n) hold <= 1'b1;
    else          hold <= boundary ? ~run_next | late_next
                                   : ~run_q | (late_q & (cycle_next < 9'(LATE)));

  always_ff @(posedge clk or negedge rst_q_n)
    if (!rst_q_n) begin
      ref_snk_on <= 1'b0;
      ref_src_on <= 1'b0;
    end else begin
      ref_snk_on <= ref_next & sign_next;
      ref_src_on <= ref_next & ~sign_next;
    end

  // ---------------------------------------------------------------- output word
  always_ff @(posedge clk or negedge rst_q_n)
    if (!rst_q_n) begin
      dout  <= 9'd0;
      valid <= 1'b0;
      ovr   <= 1'b0;
    end else if (boundary & run_q) begin
      dout  <= {sign_q, saturated ? (range_q ? 8'd127 : 8'd255) : count_q[7:0]};
      valid <= ~fresh_q;
      ovr   <= saturated;
    end else begin
      valid <= 1'b0;
    end

endmodule
