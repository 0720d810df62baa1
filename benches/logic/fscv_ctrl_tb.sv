// =============================================================================
// fscv_ctrl_tb.sv  self-checking bench of fscv_ctrl around the channel model
// =============================================================================
`timescale 1ns / 1ps

// =============================================================================
// expected outputs of fscv_ctrl, cycle by cycle
// =============================================================================
module fscv_ctrl_expect #(
  parameter int SETTLE_FINE   = 104,
  parameter int SETTLE_COARSE = 40,
  parameter int LATE          = 24
) (
  input logic       clk,
  input logic       rst_n,
  input logic       coarse,
  input logic       win_ox,
  input logic       win_red,
  input logic       cmp,
  input logic [4:0] code_ox,
  input logic [4:0] code_red
);

  logic       hold, ref_src_on, ref_snk_on, phi_s1, phi_s2, valid, ovr;
  logic [4:0] src_b, snk_b;
  logic [8:0] dout;

  int released;
  int frame;
  int cycle;
  int length;
  int count;
  int settle;
  bit range, running, late, fresh, positive, opened;

  // ---------------------------------------------------------------- frame boundary
  task automatic open_frame();
    bit was_running, full, changed;
    was_running = running;
    full        = running && count == length/2;
    changed     = coarse != range;

    // word of the frame just closed
    valid = 1'b0;
    if (running) begin
      dout  = {positive, full ? (range ? 8'd127 : 8'd255) : 8'(count)};
      ovr   = full;
      valid = !fresh;
    end

    // next frame
    range    = coarse;
    length   = range ? 256 : 512;
    running  = (win_ox || win_red) && !(full && !fresh);
    late     = running && !was_running;
    fresh    = late || changed;
    frame    = frame + 1;
    cycle    = 0;
    count    = 0;
    positive = 1'b0;
    settle   = late ? (range ? SETTLE_COARSE : SETTLE_FINE) : 0;
    opened   = 1'b1;

    phi_s1     = win_ox;
    phi_s2     = win_red;
    src_b      = code_ox;
    snk_b      = code_red;
    hold       = !running || late;
    ref_src_on = 1'b0;
    ref_snk_on = 1'b0;
  endtask

  // ---------------------------------------------------------------- within a frame
  // The first cycle of phase B always takes the reference, because the sign
  // is the side of the threshold that cmp is on at that edge. A frame after a
  // hold stays in its cycle 0 while it settles.
  task automatic next_cycle();
    bit on;
    valid  = 1'b0;
    opened = 1'b0;
    if (settle > 0) settle = settle - 1;
    else            cycle  = cycle + 1;
    hold   = !running || (late && cycle < LATE);
    on    = 1'b0;
    if (running && cycle >= length/2) begin
      if (cycle == length/2) positive = !cmp;
      on    = positive ? !cmp : cmp;
      count = count + on;
    end
    ref_snk_on = on && positive;
    ref_src_on = on && !positive;
  endtask

  // two edges of the reset synchroniser, then the first boundary
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      released   = 0;
      frame      = 0;
      cycle      = 511;
      length     = 512;
      count      = 0;
      settle     = 0;
      opened     = 1'b0;
      range      = 1'b0;
      running    = 1'b0;
      late       = 1'b0;
      fresh      = 1'b1;
      positive   = 1'b0;
      hold       = 1'b1;
      ref_src_on = 1'b0;
      ref_snk_on = 1'b0;
      phi_s1     = 1'b0;
      phi_s2     = 1'b0;
      src_b      = 5'd0;
      snk_b      = 5'd0;
      dout       = 9'd0;
      valid      = 1'b0;
      ovr        = 1'b0;
    end else if (released < 2)     released = released + 1;
    else if (cycle == length - 1)  open_frame();
    else                           next_cycle();

endmodule

// =============================================================================
// bench
// =============================================================================
module fscv_ctrl_tb;

  localparam real TCLK      = 390.625;
  localparam real TOLERANCE = 2.0;
  localparam int  LISTED    = 200;
  localparam int  PLANS     = 32;
  localparam int  RUN       = 0;
  localparam int  LATE      = 1;
  localparam int  HOLD      = 2;

  // ---------------------------------------------------------------- results
  int failures = 0;
  int checks   = 0;

  task automatic check(input bit ok, input string line);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= LISTED) $display("FAIL %s", line);
    end
  endtask

  // Every output is compared as its own field, so a failure names the signal.
  typedef logic [25:0] outputs_t;
  string field_name  [10] = '{"ovr", "valid", "dout", "snk_b", "src_b",
                              "phi_s2", "phi_s1", "ref_snk_on", "ref_src_on", "hold"};
  int    field_lsb   [10] = '{0, 1, 2, 11, 16, 21, 22, 23, 24, 25};
  int    field_width [10] = '{1, 1, 9, 5, 5, 1, 1, 1, 1, 1};

  // The vvp of Icarus 13 crashes on a ?: between strings in the arguments
  // of $display, so the texts below are built with if and else.
  function automatic string code_text(input logic [8:0] word);
    string text;
    if ($isunknown(word)) text = $sformatf("%b", word);
    else if (word[8])     text = $sformatf("+%0d", word[7:0]);
    else                  text = $sformatf("-%0d", word[7:0]);
    return text;
  endfunction

  function automatic string field_text(input int n, input logic [8:0] value);
    string text;
    if (field_name[n] == "dout") text = code_text(value);
    else if (field_width[n] == 1) text = $sformatf("%b", value[0]);
    else if ($isunknown(value)) text = $sformatf("%b", value[4:0]);
    else text = $sformatf("%0d", value);
    return text;
  endfunction

  task automatic compare(input string who, input int frame, input int cycle,
                         input outputs_t got, input outputs_t want);
    logic [8:0] got_field, want_field, mask;
    for (int n = 0; n < 10; n++) begin
      mask       = 9'((1 << field_width[n]) - 1);
      got_field  = 9'(got >> field_lsb[n]) & mask;
      want_field = 9'(want >> field_lsb[n]) & mask;
      checks++;
      if (got_field !== want_field) begin
        failures++;
        if (failures <= LISTED)
          $display("FAIL %s frame %0d cycle %0d: %s is %s, expected %s", who, frame, cycle,
                   field_name[n], field_text(n, got_field), field_text(n, want_field));
      end
    end
  endtask

  // ---------------------------------------------------------------- clock
  logic clk = 1'b0;
  initial begin
    #(TCLK/2);
    forever begin
      clk = 1'b1;
      #(TCLK/2);
      clk = 1'b0;
      #(TCLK/2);
    end
  end

  // =============================================================================
  // fscv_ctrl inside the channel model
  // =============================================================================
  logic       model_rst_n    = 1'b1;
  logic       model_coarse   = 1'b0;
  logic       model_win_ox   = 1'b0;
  logic       model_win_red  = 1'b0;
  logic [4:0] model_code_ox  = 5'd0;
  logic [4:0] model_code_red = 5'd0;
  real        iin            = 0.0;
  logic [8:0] model_dout;
  logic       model_valid, model_ovr, model_hold, model_ref_src_on, model_ref_snk_on;
  logic       model_phi_s1, model_phi_s2, model_cmp;
  logic [4:0] model_src_b, model_snk_b;
  real        x_v, plate_v;

  fscv_model model (
    .clk        (clk),
    .rst_n      (model_rst_n),
    .coarse     (model_coarse),
    .win_ox     (model_win_ox),
    .win_red    (model_win_red),
    .code_ox    (model_code_ox),
    .code_red   (model_code_red),
    .iin        (iin),
    .dout       (model_dout),
    .valid      (model_valid),
    .ovr        (model_ovr),
    .hold       (model_hold),
    .ref_src_on (model_ref_src_on),
    .ref_snk_on (model_ref_snk_on),
    .phi_s1     (model_phi_s1),
    .phi_s2     (model_phi_s2),
    .src_b      (model_src_b),
    .snk_b      (model_snk_b),
    .cmp        (model_cmp),
    .x_v        (x_v),
    .plate_v    (plate_v)
  );

  fscv_ctrl_expect model_expect (
    .clk      (clk),
    .rst_n    (model_rst_n),
    .coarse   (model_coarse),
    .win_ox   (model_win_ox),
    .win_red  (model_win_red),
    .cmp      (model_cmp),
    .code_ox  (model_code_ox),
    .code_red (model_code_red)
  );

  // ---------------------------------------------------------------- model plan
  // One row a frame, frame 1 being the first after the release. The windows
  // and codes of a row are set in the middle of phase B of the frame before,
  // and iin at its closing edge. coarse is set half a cycle before that edge,
  // because the model switches its de-integration current with the pin at
  // once. Codes are read where the input has been steady for the whole frame
  // before, because a step moves the double layer's charge.
  int  model_frames = 0;
  bit  model_plan_coarse   [PLANS];
  bit  model_plan_ox       [PLANS];
  bit  model_plan_red      [PLANS];
  int  model_plan_code_ox  [PLANS];
  int  model_plan_code_red [PLANS];
  real model_plan_iin      [PLANS];
  int  model_plan_kind     [PLANS];
  bit  model_plan_valid    [PLANS];
  bit  model_plan_read     [PLANS];

  task automatic model_row(input bit coarse, input bit ox, input bit red, input int code_ox,
                           input int code_red, input real iin_na, input int kind,
                           input bit valid, input bit read);
    model_frames++;
    model_plan_coarse[model_frames]   = coarse;
    model_plan_ox[model_frames]       = ox;
    model_plan_red[model_frames]      = red;
    model_plan_code_ox[model_frames]  = code_ox;
    model_plan_code_red[model_frames] = code_red;
    model_plan_iin[model_frames]      = iin_na*1e-9;
    model_plan_kind[model_frames]     = kind;
    model_plan_valid[model_frames]    = valid;
    model_plan_read[model_frames]     = read;
  endtask

  initial begin
    //        coarse ox red code_ox code_red  iin nA  kind  valid read
    // fine, both signs, oxidation then reduction window through the DAC
    model_row(0,     1, 0,  0,      0,          20.0, LATE, 0,    0);
    model_row(0,     1, 0,  0,      0,          20.0, RUN,  1,    1);
    model_row(0,     1, 0,  0,      0,         -35.0, RUN,  1,    0);
    model_row(0,     1, 0,  0,      0,         -35.0, RUN,  1,    1);
    model_row(0,     1, 0, 21,      0,       -1660.0, RUN,  1,    0);
    model_row(0,     1, 0, 21,      0,       -1660.0, RUN,  1,    1);
    model_row(0,     0, 1, 21,     10,         785.0, RUN,  1,    0);
    model_row(0,     0, 1, 21,     10,         785.0, RUN,  1,    1);
    // no window, then a fine overflow and its hold
    model_row(0,     0, 0, 21,     10,           0.0, HOLD, 0,    0);
    model_row(0,     1, 0,  0,      0,         -10.0, LATE, 0,    0);
    model_row(0,     1, 0,  0,      0,         -10.0, RUN,  1,    1);
    model_row(0,     1, 0,  0,      0,         -60.0, RUN,  1,    1);
    model_row(0,     1, 0,  0,      0,         -60.0, HOLD, 0,    0);
    model_row(0,     1, 0,  0,      0,         -30.0, LATE, 0,    0);
    model_row(0,     1, 0,  0,      0,         -30.0, RUN,  1,    1);
    // coarse, both signs, an overflow and its hold
    model_row(1,     1, 0,  0,      0,         100.0, RUN,  0,    0);
    model_row(1,     1, 0,  0,      0,         100.0, RUN,  1,    1);
    model_row(1,     1, 0,  0,      0,        -150.0, RUN,  1,    0);
    model_row(1,     1, 0,  0,      0,        -150.0, RUN,  1,    1);
    model_row(1,     1, 0,  0,      0,         220.0, RUN,  1,    1);
    model_row(1,     1, 0,  0,      0,         220.0, HOLD, 0,    0);
    model_row(1,     1, 0,  0,      0,          50.0, LATE, 0,    0);
    model_row(1,     1, 0,  0,      0,          50.0, RUN,  1,    1);
    // back to fine
    model_row(0,     1, 0,  0,      0,          20.0, RUN,  0,    0);
    model_row(0,     1, 0,  0,      0,          20.0, RUN,  1,    1);
  end

  // ---------------------------------------------------------------- model stimulus
  bit model_done = 1'b0;

  task automatic model_controls(input int f);
    model_win_ox   = model_plan_ox[f];
    model_win_red  = model_plan_red[f];
    model_code_ox  = 5'(model_plan_code_ox[f]);
    model_code_red = 5'(model_plan_code_red[f]);
  endtask

  initial begin : model_run
    #1;
    model_controls(1);
    model_coarse = model_plan_coarse[1];
    iin = model_plan_iin[1];
    #1 model_rst_n = 1'b0;
    #(32*TCLK - 1) model_rst_n = 1'b1;

    for (int f = 2; f <= model_frames + 1; f++) begin
      // controls in the middle of phase B, taken at the next boundary only
      do @(negedge clk);
      while (!(model_expect.frame == f - 1 && model_expect.cycle == model_expect.length*5/8));
      if (f <= model_frames) model_controls(f);

      // range in the last cycle, input at the closing edge
      do @(negedge clk);
      while (model_expect.cycle != model_expect.length - 1);
      if (f <= model_frames) model_coarse = model_plan_coarse[f];
      @(posedge clk);
      if (f <= model_frames) iin = model_plan_iin[f];
    end

    // the last frame is checked at the falling edge after its close
    repeat (2) @(negedge clk);
    model_done = 1'b1;
  end

  // ---------------------------------------------------------------- model frame checks
  int         model_hold_cycles, model_snk_cycles, model_src_cycles;
  logic [8:0] model_last_dout = 9'd0;
  logic       model_last_ovr  = 1'b0;

  function automatic real dac_current(input bit source, input int code);
    real total;
    total = source ? model.src_zero : model.snk_zero;
    for (int k = 0; k < 5; k++)
      if (code[k]) total += source ? model.src_bit[k] : model.snk_bit[k];
    return total;
  endfunction

  // expected signed code from the input and the model's own parameters
  function automatic real model_expected(input int f);
    real residual, reference;
    int  half;
    residual = model_plan_iin[f] + model.i_idle;
    if (model_plan_ox[f])  residual += dac_current(1'b1, model_plan_code_ox[f]);
    if (model_plan_red[f]) residual += dac_current(1'b0, model_plan_code_red[f]);
    half = model_plan_coarse[f] ? 128 : 256;
    if (model_plan_coarse[f]) reference = residual > 0 ? -model.ref_snk_coarse : model.ref_src_coarse;
    else                      reference = residual > 0 ? -model.ref_snk_fine   : model.ref_src_fine;
    return residual*2*half/reference;
  endfunction

  task automatic model_close(input int f);
    string who, word, range;
    int    half, late, magnitude, code;
    real   expected;
    bit    positive;
    who       = $sformatf("model frame %0d", f);
    half      = model_plan_coarse[f] ? 128 : 256;
    late      = (model_plan_coarse[f] ? model_expect.SETTLE_COARSE : model_expect.SETTLE_FINE) + model_expect.LATE;
    word      = code_text(model_dout);
    magnitude = model_dout[7:0];
    positive  = model_dout[8];
    code      = positive ? magnitude : -magnitude;

    check(model_valid === model_plan_valid[f],
          $sformatf("%s: valid is %b, expected %b", who, model_valid, model_plan_valid[f]));

    if (model_plan_kind[f] == HOLD) begin
      check(model_hold_cycles == 2*half,
            $sformatf("%s: hold high for %0d cycles of a held frame, expected %0d", who, model_hold_cycles, 2*half));
      check(model_snk_cycles + model_src_cycles == 0,
            $sformatf("%s: reference on for %0d cycles of a held frame", who, model_snk_cycles + model_src_cycles));
      check(model_dout === model_last_dout && model_ovr === model_last_ovr,
            $sformatf("%s: word %s ovr %b after a held frame, expected %s ovr %b kept", who, word,
                      model_ovr, code_text(model_last_dout), model_last_ovr));
    end else begin
      check(model_hold_cycles == (model_plan_kind[f] == LATE ? late : 0),
            $sformatf("%s: hold high for %0d cycles, expected %0d", who, model_hold_cycles,
                      model_plan_kind[f] == LATE ? late : 0));
      check((positive ? model_src_cycles : model_snk_cycles) == 0,
            $sformatf("%s: code %s with %0d cycles of the reference of the other sign", who, word,
                      positive ? model_src_cycles : model_snk_cycles));
      check((positive ? model_snk_cycles : model_src_cycles) == (model_ovr ? half : magnitude),
            $sformatf("%s: code %s ovr %b after %0d reference cycles", who, word, model_ovr,
                      positive ? model_snk_cycles : model_src_cycles));
    end

    if (model_plan_read[f]) begin
      expected = model_expected(f);
      if (expected > half || expected < -half) begin
        check(model_ovr === 1'b1 && positive == (expected > 0) && magnitude == (model_plan_coarse[f] ? 127 : 255),
              $sformatf("%s: code %s ovr %b for %.2f, expected the saturation code and ovr", who, word, model_ovr, expected));
      end else begin
        check(model_ovr === 1'b0 && !$isunknown(model_dout) && (code - expected <= TOLERANCE) && (expected - code <= TOLERANCE),
              $sformatf("%s: code %s ovr %b, expected %.2f within %.0f LSB", who, word, model_ovr, expected, TOLERANCE));
      end
      if (model_plan_coarse[f]) range = "coarse";
      else                      range = "fine";
      $display("model frame %0d %s, iin %+.1f nA: code %s for %+.2f, valid %b, ovr %b", f,
               range, model_plan_iin[f]*1e9, word, expected, model_valid, model_ovr);
    end

    model_last_dout = model_dout;
    model_last_ovr  = model_ovr;
  endtask

  // windows and codes of frame f must hold to its closing edge
  task automatic model_windows(input int f, input string when);
    check(model_phi_s1 === model_plan_ox[f] && model_phi_s2 === model_plan_red[f] &&
          model_src_b === 5'(model_plan_code_ox[f]) && model_snk_b === 5'(model_plan_code_red[f]),
          $sformatf("model frame %0d %s: phi_s1 %b phi_s2 %b src_b %0d snk_b %0d, expected %b %b %0d %0d",
                    f, when, model_phi_s1, model_phi_s2, model_src_b, model_snk_b, model_plan_ox[f],
                    model_plan_red[f], model_plan_code_ox[f], model_plan_code_red[f]));
  endtask

  always @(negedge clk) if (!model_done && $realtime > 2) begin
    compare("model", model_expect.frame, model_expect.cycle,
            {model_hold, model_ref_src_on, model_ref_snk_on, model_phi_s1, model_phi_s2,
             model_src_b, model_snk_b, model_dout, model_valid, model_ovr},
            {model_expect.hold, model_expect.ref_src_on, model_expect.ref_snk_on,
             model_expect.phi_s1, model_expect.phi_s2, model_expect.src_b, model_expect.snk_b,
             model_expect.dout, model_expect.valid, model_expect.ovr});

    if (model_expect.frame >= 1 && model_expect.opened) begin
      if (model_expect.frame >= 2) model_close(model_expect.frame - 1);
      if (model_expect.frame <= model_frames) model_windows(model_expect.frame, "first cycle");
      model_hold_cycles = 0;
      model_snk_cycles  = 0;
      model_src_cycles  = 0;
    end
    if (model_expect.frame >= 1 && model_expect.frame <= model_frames &&
        model_expect.cycle == model_expect.length - 1)
      model_windows(model_expect.frame, "last cycle");

    model_hold_cycles += model_hold;
    model_snk_cycles  += model_ref_snk_on;
    model_src_cycles  += model_ref_src_on;
  end

  // =============================================================================
  // fscv_ctrl alone with a scripted comparator
  // =============================================================================
  logic       script_rst_n    = 1'b0;
  logic       script_coarse   = 1'b0;
  logic       script_win_ox   = 1'b0;
  logic       script_win_red  = 1'b0;
  logic       script_cmp      = 1'b0;
  logic [4:0] script_code_ox  = 5'd0;
  logic [4:0] script_code_red = 5'd0;
  logic [8:0] script_dout;
  logic       script_valid, script_ovr, script_hold, script_ref_src_on, script_ref_snk_on;
  logic       script_phi_s1, script_phi_s2;
  logic [4:0] script_src_b, script_snk_b;

  fscv_ctrl script_ctrl (
    .clk        (clk),
    .rst_n      (script_rst_n),
    .coarse     (script_coarse),
    .win_ox     (script_win_ox),
    .win_red    (script_win_red),
    .cmp        (script_cmp),
    .code_ox    (script_code_ox),
    .code_red   (script_code_red),
    .hold       (script_hold),
    .ref_src_on (script_ref_src_on),
    .ref_snk_on (script_ref_snk_on),
    .phi_s1     (script_phi_s1),
    .phi_s2     (script_phi_s2),
    .src_b      (script_src_b),
    .snk_b      (script_snk_b),
    .dout       (script_dout),
    .valid      (script_valid),
    .ovr        (script_ovr)
  );

  fscv_ctrl_expect script_expect (
    .clk      (clk),
    .rst_n    (script_rst_n),
    .coarse   (script_coarse),
    .win_ox   (script_win_ox),
    .win_red  (script_win_red),
    .cmp      (script_cmp),
    .code_ox  (script_code_ox),
    .code_red (script_code_red)
  );

  // ---------------------------------------------------------------- script plan
  // side is the level of cmp on the input side (0 for a positive input), and
  // cmp stays there for the first k cycles of phase B. With chatter it comes
  // back for four single cycles after that, so the count is k + 4.
  int script_frames = 0;
  bit script_plan_coarse   [PLANS];
  bit script_plan_ox       [PLANS];
  bit script_plan_red      [PLANS];
  int script_plan_code_ox  [PLANS];
  int script_plan_code_red [PLANS];
  bit script_plan_side     [PLANS];
  int script_plan_k        [PLANS];
  bit script_plan_chatter  [PLANS];
  int script_plan_kind     [PLANS];
  bit script_plan_valid    [PLANS];

  task automatic script_row(input bit coarse, input bit ox, input bit red, input int code_ox,
                            input int code_red, input bit side, input int k, input bit chatter,
                            input int kind, input bit valid);
    script_frames++;
    script_plan_coarse[script_frames]   = coarse;
    script_plan_ox[script_frames]       = ox;
    script_plan_red[script_frames]      = red;
    script_plan_code_ox[script_frames]  = code_ox;
    script_plan_code_red[script_frames] = code_red;
    script_plan_side[script_frames]     = side;
    script_plan_k[script_frames]        = k;
    script_plan_chatter[script_frames]  = chatter;
    script_plan_kind[script_frames]     = kind;
    script_plan_valid[script_frames]    = valid;
  endtask

  initial begin
    //         coarse ox red code_ox code_red side  k    chatter kind  valid
    // fine, both signs, one count, full scale less one, overflow and hold
    script_row(0,     1, 0,   5,      0,       0,    37,  0,      LATE, 0);
    script_row(0,     1, 0,   5,      0,       1,   200,  0,      RUN,  1);
    script_row(0,     1, 0,   5,      0,       0,     1,  0,      RUN,  1);
    script_row(0,     1, 0,   5,      0,       1,   255,  0,      RUN,  1);
    script_row(0,     1, 0,   5,      0,       0,   256,  0,      RUN,  1);
    script_row(0,     1, 1,   9,     17,       0,    50,  0,      HOLD, 0);
    script_row(0,     0, 1,   9,     17,       1,   100,  0,      LATE, 0);
    script_row(0,     0, 1,   9,     17,       1,   100,  1,      RUN,  1);
    // coarse, the same cases
    script_row(1,     1, 0,  31,      2,       0,    64,  0,      RUN,  0);
    script_row(1,     1, 0,  31,      2,       1,   127,  0,      RUN,  1);
    script_row(1,     1, 0,  31,      2,       1,   128,  0,      RUN,  1);
    script_row(1,     1, 0,  31,      2,       0,    10,  0,      HOLD, 0);
    script_row(1,     1, 0,  31,      2,       0,    10,  0,      LATE, 0);
    script_row(1,     0, 0,   3,      2,       0,    10,  0,      HOLD, 0);
    script_row(1,     1, 0,   3,      2,       0,    20,  0,      LATE, 0);
    script_row(1,     1, 0,   3,      2,       1,    20,  1,      RUN,  1);
    // an overflow in the first frame after a hold converts on
    script_row(1,     0, 0,   3,      2,       0,    10,  0,      HOLD, 0);
    script_row(1,     1, 0,   3,      2,       1,   128,  0,      LATE, 0);
    script_row(1,     1, 0,   3,      2,       1,   100,  0,      RUN,  1);
    // back to fine
    script_row(0,     1, 0,   3,      0,       0,    50,  0,      RUN,  0);
    script_row(0,     1, 0,   3,      0,       0,    50,  0,      RUN,  1);
    script_row(0,     1, 1,   0,     31,       1,   128,  1,      RUN,  1);
  end

  // cmp on the input side in cycle j of phase B
  function automatic bit script_input_side(input int f, input int j);
    int k;
    k = script_plan_k[f];
    if (j < k) return 1'b1;
    return script_plan_chatter[f] && j > k && j < k + 8 && (j - k) % 2 == 1;
  endfunction

  function automatic int script_count(input int f);
    int half, total;
    half  = script_plan_coarse[f] ? 128 : 256;
    total = 0;
    for (int j = 0; j < half; j++) total += script_input_side(f, j);
    return total;
  endfunction

  // ---------------------------------------------------------------- script stimulus
  bit script_done = 1'b0;

  task automatic script_controls(input int f);
    script_coarse   = script_plan_coarse[f];
    script_win_ox   = script_plan_ox[f];
    script_win_red  = script_plan_red[f];
    script_code_ox  = 5'(script_plan_code_ox[f]);
    script_code_red = 5'(script_plan_code_red[f]);
  endtask

  initial begin : script_run
    #1 script_controls(1);
    #(8*TCLK + 100) script_rst_n = 1'b1;

    for (int f = 2; f <= script_frames + 1; f++) begin
      do @(negedge clk);
      while (!(script_expect.frame == f - 1 && script_expect.cycle == script_expect.length*5/8));
      if (f <= script_frames) script_controls(f);
    end

    do @(negedge clk);
    while (script_expect.frame != script_frames + 1);
    @(negedge clk);
    script_done = 1'b1;
  end

  // cmp for the next rising edge: toggling through phase A and on the far side
  // for its last four cycles, so that the sign can only come from the edge
  // that opens phase B
  always @(negedge clk) begin : script_comparator
    int f, next, half;
    bit side;
    f    = script_expect.frame;
    next = script_expect.cycle + 1;
    if (next == script_expect.length) begin
      f    = f + 1;
      next = 0;
    end
    if (f >= 1 && f <= script_frames) begin
      half = script_plan_coarse[f] ? 128 : 256;
      side = script_plan_side[f];
      if (next >= half)          script_cmp <= script_input_side(f, next - half) ? side : !side;
      else if (next >= half - 4) script_cmp <= !side;
      else                       script_cmp <= (next/5) % 2;
    end
  end

  // ---------------------------------------------------------------- script frame checks
  int         script_hold_cycles, script_snk_cycles, script_src_cycles;
  logic [8:0] script_last_dout = 9'd0;
  logic       script_last_ovr  = 1'b0;

  task automatic script_close(input int f);
    string      who;
    int         half, late, count;
    bit         positive, full;
    logic [8:0] expected;
    who      = $sformatf("scripted frame %0d", f);
    half     = script_plan_coarse[f] ? 128 : 256;
    late     = (script_plan_coarse[f] ? script_expect.SETTLE_COARSE : script_expect.SETTLE_FINE) + script_expect.LATE;
    count    = script_count(f);
    positive = !script_plan_side[f];
    full     = count == half;
    expected = {positive, full ? (script_plan_coarse[f] ? 8'd127 : 8'd255) : 8'(count)};

    check(script_valid === script_plan_valid[f],
          $sformatf("%s: valid is %b, expected %b", who, script_valid, script_plan_valid[f]));

    if (script_plan_kind[f] == HOLD) begin
      check(script_hold_cycles == 2*half,
            $sformatf("%s: hold high for %0d cycles of a held frame, expected %0d", who, script_hold_cycles, 2*half));
      check(script_snk_cycles + script_src_cycles == 0,
            $sformatf("%s: reference on for %0d cycles of a held frame", who, script_snk_cycles + script_src_cycles));
      check(script_dout === script_last_dout && script_ovr === script_last_ovr,
            $sformatf("%s: word %s ovr %b after a held frame, expected %s ovr %b kept", who,
                      code_text(script_dout), script_ovr, code_text(script_last_dout), script_last_ovr));
    end else begin
      check(script_hold_cycles == (script_plan_kind[f] == LATE ? late : 0),
            $sformatf("%s: hold high for %0d cycles, expected %0d", who, script_hold_cycles,
                      script_plan_kind[f] == LATE ? late : 0));
      check(script_dout === expected,
            $sformatf("%s: code %s, expected %s", who, code_text(script_dout), code_text(expected)));
      check(script_ovr === full,
            $sformatf("%s: ovr is %b, expected %b", who, script_ovr, full));
      check(script_snk_cycles == (positive ? count : 0),
            $sformatf("%s: ref_snk_on on for %0d cycles, expected %0d", who, script_snk_cycles,
                      positive ? count : 0));
      check(script_src_cycles == (positive ? 0 : count),
            $sformatf("%s: ref_src_on on for %0d cycles, expected %0d", who, script_src_cycles,
                      positive ? 0 : count));
    end

    script_last_dout = script_dout;
    script_last_ovr  = script_ovr;
  endtask

  task automatic script_windows(input int f, input string when);
    check(script_phi_s1 === script_plan_ox[f] && script_phi_s2 === script_plan_red[f] &&
          script_src_b === 5'(script_plan_code_ox[f]) && script_snk_b === 5'(script_plan_code_red[f]),
          $sformatf("scripted frame %0d %s: phi_s1 %b phi_s2 %b src_b %0d snk_b %0d, expected %b %b %0d %0d",
                    f, when, script_phi_s1, script_phi_s2, script_src_b, script_snk_b, script_plan_ox[f],
                    script_plan_red[f], script_plan_code_ox[f], script_plan_code_red[f]));
  endtask

  always @(negedge clk) if (!script_done) begin
    compare("scripted", script_expect.frame, script_expect.cycle,
            {script_hold, script_ref_src_on, script_ref_snk_on, script_phi_s1, script_phi_s2,
             script_src_b, script_snk_b, script_dout, script_valid, script_ovr},
            {script_expect.hold, script_expect.ref_src_on, script_expect.ref_snk_on,
             script_expect.phi_s1, script_expect.phi_s2, script_expect.src_b, script_expect.snk_b,
             script_expect.dout, script_expect.valid, script_expect.ovr});

    if (script_expect.frame >= 1 && script_expect.opened) begin
      if (script_expect.frame >= 2) script_close(script_expect.frame - 1);
      if (script_expect.frame <= script_frames) script_windows(script_expect.frame, "first cycle");
      script_hold_cycles = 0;
      script_snk_cycles  = 0;
      script_src_cycles  = 0;
    end
    if (script_expect.frame >= 1 && script_expect.frame <= script_frames &&
        script_expect.cycle == script_expect.length - 1)
      script_windows(script_expect.frame, "last cycle");

    script_hold_cycles += script_hold;
    script_snk_cycles  += script_ref_snk_on;
    script_src_cycles  += script_ref_src_on;
  end

  // ---------------------------------------------------------------- figures
  initial begin
    wait (model_done && script_done);
    if (failures > LISTED) $display("failures after the first %0d are counted, not listed", LISTED);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
