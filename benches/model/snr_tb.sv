// =============================================================================
// snr_tb.sv  sinusoidal residual on the channel model, frame codes
// =============================================================================
`timescale 1ns / 1ps

module snr_tb;

  // ---------------------------------------------------------------- settings
  localparam real TCLK   = 390.625;
  localparam real UPDATE = TCLK/16;
  localparam real PI     = 3.14159265358979323846;

  real amplitude   = 150e-9;
  real frequency   = 1e3;
  int  range       = 1;
  int  hold_cycles = 32;
  int  frames      = 2;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       coarse, win_ox, win_red;
  logic [4:0] code_ox, code_red;
  real        iin = 0.0;
  logic [8:0] dout;
  logic       valid, ovr, hold, ref_src_on, ref_snk_on, phi_s1, phi_s2, cmp;
  logic [4:0] src_b, snk_b;
  real        x_v, plate_v;

  fscv_model dut (.*);

  // ---------------------------------------------------------------- stimulus
  // The controller converts only inside a window, so the ox window is held on
  // with code 0, and its array adds no more than its zero-code current.
  initial begin
    void'($value$plusargs("amplitude=%g", amplitude));
    void'($value$plusargs("frequency=%g", frequency));
    void'($value$plusargs("coarse=%d", range));
    void'($value$plusargs("hold_cycles=%d", hold_cycles));
    void'($value$plusargs("frames=%d", frames));
    coarse   = range[0];
    win_ox   = 1'b1;
    win_red  = 1'b0;
    code_ox  = 5'd0;
    code_red = 5'd0;
  end

  // Each value is the sine at the middle of its interval, because the model
  // integrates the value it holds up to the next change.
  initial begin : sine
    real t;
    #0;
    forever begin
      t = ($realtime + UPDATE/2)*1e-9;
      iin = amplitude*$sin(2.0*PI*frequency*t);
      #(UPDATE);
    end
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
  initial begin : read_frames
    real start;
    int  length, magnitude;
    length = range ? 256 : 512;
    start  = (hold_cycles + 2.5 + (range ? dut.ctrl.SETTLE_COARSE : dut.ctrl.SETTLE_FINE))*TCLK;
    for (int k = 1; k <= frames; k++) begin
      #(start + (k*length + 0.5)*TCLK - $realtime);
      magnitude = dout[7:0];
      $display("code_f%0d = %0d", k, dout[8] ? magnitude : -magnitude);
      $display("valid_f%0d = %0d", k, valid);
      $display("ovr_f%0d = %0d", k, ovr);
    end
    $finish;
  end

endmodule
