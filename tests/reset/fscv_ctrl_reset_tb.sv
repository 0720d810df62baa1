// =============================================================================
// fscv_ctrl_reset_tb.sv  fscv_ctrl outputs known through reset
// =============================================================================
`timescale 1ns / 1ns

module fscv_ctrl_reset_tb;

  localparam int HALF   = 195;
  localparam int WIDTH  = 26;
  localparam int COPIES = 2;

  // ---------------------------------------------------------------- stimulus
  logic clk   = 1'b0;
  logic rst_n = 1'bx;
  always #HALF clk = ~clk;

  // Copy 0 sees host values on every input. Copy 1 sees every data input
  // unknown, as after power-up, when cmp comes from a comparator that is not
  // biased yet and the host may not drive its pins.
  logic [COPIES-1:0] coarse  = 2'bx1;
  logic [COPIES-1:0] win_ox  = 2'bx1;
  logic [COPIES-1:0] win_red = 2'bx0;
  logic [COPIES-1:0] cmp     = 2'bx1;
  logic [4:0]        code_ox  [COPIES] = '{5'd21, 5'bx};
  logic [4:0]        code_red [COPIES] = '{5'd10, 5'bx};
  string             copy_name [COPIES] = '{"inputs driven", "inputs unknown"};

  // ---------------------------------------------------------------- designs
  wire [WIDTH-1:0] outputs [COPIES];

  for (genvar c = 0; c < COPIES; c++) begin : copy
    wire [WIDTH-1:0] word;
    fscv_ctrl dut (
      .clk        (clk),
      .rst_n      (rst_n),
      .coarse     (coarse[c]),
      .win_ox     (win_ox[c]),
      .win_red    (win_red[c]),
      .cmp        (cmp[c]),
      .code_ox    (code_ox[c]),
      .code_red   (code_red[c]),
      .hold       (word[25]),
      .ref_src_on (word[24]),
      .ref_snk_on (word[23]),
      .phi_s1     (word[22]),
      .phi_s2     (word[21]),
      .src_b      (word[20:16]),
      .snk_b      (word[15:11]),
      .dout       (word[10:2]),
      .valid      (word[1]),
      .ovr        (word[0])
    );
    assign outputs[c] = word;
  end

  // ---------------------------------------------------------------- checks
  int unknown_outputs = 0;
  int outputs_checked = 0;

  function automatic string bit_name(int i);
    case (i)
      25: return "hold";
      24: return "ref_src_on";
      23: return "ref_snk_on";
      22: return "phi_s1";
      21: return "phi_s2";
      1:  return "valid";
      0:  return "ovr";
    endcase
    if (i >= 16) return $sformatf("src_b[%0d]", i - 16);
    if (i >= 11) return $sformatf("snk_b[%0d]", i - 11);
    return $sformatf("dout[%0d]", i - 2);
  endfunction

  task automatic sample(string point);
    for (int c = 0; c < COPIES; c++)
      for (int i = 0; i < WIDTH; i++) begin
        logic value = outputs[c][i];
        outputs_checked++;
        if (value !== 1'b0 && value !== 1'b1) begin
          unknown_outputs++;
          $display("unknown: %s is %b, %s, %s", bit_name(i), value, copy_name[c], point);
        end
      end
  endtask

  // ---------------------------------------------------------------- sequence
  // The synchroniser releases the registers at the second rising edge after
  // rst_n rises. The third rising edge is the first frame boundary, so the
  // last sample is taken at the falling edge before it.
  initial begin
    #5;
    rst_n = 1'b0;
    #10;
    sample("asserted, before any clock edge");

    repeat (4) @(negedge clk);
    sample("asserted, after four clock edges");

    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    @(negedge clk);
    sample("released, before the first frame boundary");

    $display("outputs_checked = %0d", outputs_checked);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
