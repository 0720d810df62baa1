// =============================================================================
// fscv_model.sv  real-number model of the readout channel
// =============================================================================
`timescale 1ns / 1ps

module fscv_model #(
  parameter real STEP_NS = 6.103515625
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       coarse,
  input  logic       win_ox,
  input  logic       win_red,
  input  logic [4:0] code_ox,
  input  logic [4:0] code_red,
  input  real        iin,
  output logic [8:0] dout,
  output logic       valid,
  output logic       ovr,
  output logic       hold,
  output logic       ref_src_on,
  output logic       ref_snk_on,
  output logic       phi_s1,
  output logic       phi_s2,
  output logic [4:0] src_b,
  output logic [4:0] snk_b,
  output logic       cmp,
  output real        x_v,
  output real        plate_v
);

  // ---------------------------------------------------------------- parameters
  // Every value is read from the file named by +model_params=PATH, so a run
  // carries the corner that the bench simulated and nothing else.
  localparam int COUNT = 27;
  string names [COUNT] = '{
    "gm_x", "c_int", "c_x", "c_dl", "r_s", "v_th", "out_min", "out_max",
    "cmp_offset", "cmp_hysteresis", "i_idle",
    "src_zero", "src_bit0", "src_bit1", "src_bit2", "src_bit3", "src_bit4",
    "snk_zero", "snk_bit0", "snk_bit1", "snk_bit2", "snk_bit3", "snk_bit4",
    "ref_src_fine", "ref_snk_fine", "ref_src_coarse", "ref_snk_coarse"};
  real values [COUNT];
  bit  seen   [COUNT];
  bit  ready = 1'b0;

  real gm_x, c_int, c_x, c_dl, r_s, v_th, out_min, out_max;
  real cmp_offset, cmp_hysteresis, i_idle;
  real src_zero, snk_zero;
  real src_bit [5];
  real snk_bit [5];
  real ref_src_fine, ref_snk_fine, ref_src_coarse, ref_snk_coarse;

  function automatic int index_of(string name);
    for (int k = 0; k < COUNT; k++) if (names[k] == name) return k;
    return -1;
  endfunction

  initial begin : read_parameters
    string path, name, line, rest;
    real   value;
    int    handle, status, k;

    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "fscv_model: no +model_params=PATH");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "fscv_model: cannot read %s", path);
    while (!$feof(handle)) begin
      line = "";
      status = $fgets(line, handle);
      if (status == 0 || line == "\n") continue;
      status = $sscanf(line, "%s %g %s", name, value, rest);
      if (status != 2) $fatal(1, "fscv_model: garbled line in %s: %s", path, line);
      k = index_of(name);
      if (k < 0) $fatal(1, "fscv_model: unknown parameter %s", name);
      if (seen[k]) $fatal(1, "fscv_model: parameter %s given twice", name);
      values[k] = value;
      seen[k]   = 1'b1;
    end
    $fclose(handle);
    for (k = 0; k < COUNT; k++)
      if (!seen[k]) $fatal(1, "fscv_model: parameter %s missing", names[k]);

    gm_x           = values[0];
    c_int          = values[1];
    c_x            = values[2];
    c_dl           = values[3];
    r_s            = values[4];
    v_th           = values[5];
    out_min        = values[6];
    out_max        = values[7];
    cmp_offset     = values[8];
    cmp_hysteresis = values[9];
    i_idle         = values[10];
    src_zero       = values[11];
    snk_zero       = values[17];
    for (k = 0; k < 5; k++) begin
      src_bit[k] = values[12 + k];
      snk_bit[k] = values[18 + k];
    end
    ref_src_fine   = values[23];
    ref_snk_fine   = values[24];
    ref_src_coarse = values[25];
    ref_snk_coarse = values[26];

    if (gm_x <= 0 || c_int <= 0 || c_x < 0 || c_dl <= 0 || r_s <= 0 || out_max <= out_min || cmp_hysteresis < 0)
      $fatal(1, "fscv_model: parameter out of range");
    ready = 1'b1;
  end

  // ---------------------------------------------------------------- controller
  fscv_ctrl ctrl (
    .clk, .rst_n, .coarse, .win_ox, .win_red, .cmp, .code_ox, .code_red,
    .hold, .ref_src_on, .ref_snk_on, .phi_s1, .phi_s2, .src_b, .snk_b,
    .dout, .valid, .ovr
  );

  // ---------------------------------------------------------------- currents into X
  // The inputs that the testbench sets are held here, so that the interval
  // before a change is integrated with the old value.
  real  iin_held    = 0.0;
  logic coarse_held = 1'b0;

  function automatic real current_x();
    real total = iin_held + i_idle;
    if (phi_s1) begin
      total += src_zero;
      for (int k = 0; k < 5; k++) if (src_b[k]) total += src_bit[k];
    end
    if (phi_s2) begin
      total += snk_zero;
      for (int k = 0; k < 5; k++) if (snk_b[k]) total += snk_bit[k];
    end
    if (ref_src_on) total += coarse_held ? ref_src_coarse : ref_src_fine;
    if (ref_snk_on) total += coarse_held ? ref_snk_coarse : ref_snk_fine;
    return total;
  endfunction

  // ---------------------------------------------------------------- analog state
  // x is X - VCM, s is the electrode's inner node (double layer to Rs) less
  // VCM, and plate is Cint's output plate less Vth.
  real x = 0.0, s = 0.0, plate = 0.0;
  realtime last = 0.0;

  // One backward-Euler step of h seconds. The transconductor carries gm_x*x
  // away from X, through Cint while converting and through the follower in
  // hold, where the plate sits at Vth and Cint loads X.
  task automatic step(input real h, input real current);
    real cap, gain, a, c, k, x_next, plate_next;
    cap  = hold ? c_x + c_int : c_x;
    gain = gm_x;
    a = cap/h;
    c = c_dl/h;
    k = c/(1.0 + c*r_s);
    x_next = (current + a*x + k*(x - s))/(a + gain + k);
    plate_next = hold ? 0.0 : plate + (x_next - x) - gain*x_next*h/c_int;

    // output at its swing limit: the plate stops and Cint loads X
    if (!hold && (plate_next > out_max - v_th || plate_next < out_min - v_th)) begin
      a = (c_x + c_int)/h;
      x_next = (current + a*x + k*(x - s))/(a + k);
      plate_next = plate_next > out_max - v_th ? out_max - v_th : out_min - v_th;
    end

    s = (c*(x_next - x) + c*s)/(c + 1.0/r_s);
    x = x_next;
    plate = plate_next;
  endtask

  // advance to now with the controls of the interval just ended
  task automatic advance();
    real span, h;
    int  count;
    if (!ready) return;
    span = ($realtime - last)*1e-9;
    last = $realtime;
    if (span <= 0) return;
    count = $rtoi(span/(STEP_NS*1e-9)) + 1;
    h = span/count;
    for (int n = 0; n < count; n++) step(h, current_x());
  endtask

  always #(STEP_NS) advance();

  always @(iin) begin
    advance();
    iin_held = iin;
  end

  always @(coarse) begin
    advance();
    coarse_held = coarse;
  end

  // ---------------------------------------------------------------- comparator
  // Decides at the falling edge and holds to the next rising edge, where
  // fscv_ctrl reads it.
  initial cmp = 1'b0;
  always @(negedge clk) begin
    advance();
    cmp = plate - cmp_offset > (cmp ? -0.5 : 0.5)*cmp_hysteresis;
  end

  // controls change after the rising edge
  always @(posedge clk) advance();

  always @* begin
    x_v     = x;
    plate_v = plate + v_th;
  end

endmodule
