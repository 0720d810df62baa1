// =============================================================================
// conversion_tb.sv  DC conversion of the channel model, frame codes
// =============================================================================
`timescale 1ns / 1ps

module conversion_tb;

  // ---------------------------------------------------------------- settings
  // The clock, the reset and the read times are those of
  // benches/model/conversion.spice, so that the frames line up.
  localparam real TCLK = 390.625;

  real residual   = 0.0;
  real background = 0.0;
  int  range      = 0;
  int  window_ox  = 1;
  int  window_red = 0;
  int  value_ox   = 0;
  int  value_red  = 0;
  int  hold_cycles = 32;
  int  frames     = 2;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       coarse, win_ox, win_red;
  logic [4:0] code_ox, code_red;
  real        iin;
  logic [8:0] dout;
  logic       valid, ovr, hold, ref_src_on, ref_snk_on, phi_s1, phi_s2, cmp;
  logic [4:0] src_b, snk_b;
  real        x_v, plate_v;

  fscv_model dut (.*);

  // ---------------------------------------------------------------- stimulus
  initial begin
    void'($value$plusargs("residual=%g", residual));
    void'($value$plusargs("background=%g", background));
    void'($value$plusargs("coarse=%d", range));
    void'($value$plusargs("win_ox=%d", window_ox));
    void'($value$plusargs("win_red=%d", window_red));
    void'($value$plusargs("code_ox=%d", value_ox));
    void'($value$plusargs("code_red=%d", value_red));
    void'($value$plusargs("hold_cycles=%d", hold_cycles));
    void'($value$plusargs("frames=%d", frames));
    coarse   = range[0];
    win_ox   = window_ox[0];
    win_red  = window_red[0];
    code_ox  = value_ox[4:0];
    code_red = value_red[4:0];
    iin      = residual - background;
  end

  // clock rising at half a period, reset from 2 ns to the end of the hold
  initial begin
    #(TCLK/2);
    forever begin
      clk = 1'b1;
      #(TCLK/2);
      clk = 1'b0;
      #(TCLK/2);
    end
  end

  initial begin
    #2 rst_n = 1'b0;
    #(hold_cycles*TCLK - 2 + 1) rst_n = 1'b1;
  end

  // ---------------------------------------------------------------- frames
  // frame k is read half a clock after its closing boundary
  // The charge state is read 1 ns before each boundary, as tools/frames.tcl
  // reads it on the transistors: the charge on Cint's plate less the change
  // of the charge parked at X and on the double layer since the end of frame 1.
  initial begin : read_frames
    real start, lsb, x_first, layer_first, held, parked;
    int  length, magnitude;
    length = range ? 256 : 512;
    lsb    = range ? 350e-9/256 : 80e-9/512;
    start  = (hold_cycles + 2.5 + (range ? dut.ctrl.SETTLE_COARSE : dut.ctrl.SETTLE_FINE))*TCLK;
    for (int k = 1; k <= frames; k++) begin
      #(start + k*length*TCLK - 1 - $realtime);
      if (k == 1) begin
        x_first     = dut.x;
        layer_first = dut.x - dut.s;
      end
      held   = dut.c_int*dut.plate;
      parked = (dut.c_int + dut.c_x)*(dut.x - x_first) + dut.c_dl*(dut.x - dut.s - layer_first);
      $display("res_f%0d = %.6f", k, (held - parked)/(lsb*length*TCLK*1e-9));
      #(0.5*TCLK + 1);
      magnitude = dout[7:0];
      $display("code_f%0d = %0d", k, dout[8] ? magnitude : -magnitude);
      $display("valid_f%0d = %0d", k, valid);
      $display("ovr_f%0d = %0d", k, ovr);
    end
    $finish;
  end

endmodule
