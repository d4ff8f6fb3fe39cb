// Controller decode, reset and edge timing
`timescale 1ps/1fs

module maksin_ctrl_test;
  import maksin_pkg::*;

  localparam time PERIOD = 10000;

  logic            clk;
  logic            rst;
  logic [4:0]      steps;
  logic [1:0]      mode;
  logic [TAPS-1:0] raw_mask;
  logic [TAPS-1:0] en;
  logic            triangle;
  logic [TAPS-1:0] sel;
  int              failures = 0;

  maksin_ctrl dut (.*);

  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // sel must always be en, or every bit in triangle
  task automatic check(logic [TAPS-1:0] expected_en, logic expected_triangle, string what);
    if (en !== expected_en || triangle !== expected_triangle
        || sel !== (expected_en | {TAPS{expected_triangle}})) begin
      failures++;
      $display("FAIL %s: en = %h, triangle = %b, sel = %h", what, en, triangle, sel);
    end
  endtask

  // Apply a setting a quarter period before a rising edge and check it a little after.
  task automatic apply(logic [1:0] new_mode, logic [4:0] new_steps, logic [TAPS-1:0] new_raw);
    @(posedge clk);
    #(PERIOD / 4);
    mode = new_mode;
    steps = new_steps;
    raw_mask = new_raw;
    @(posedge clk);
    #1;
  endtask

  initial begin
    logic [TAPS-1:0] held;

    rst = 1'b1;
    steps = 5'd17;
    mode = MODE_SINE;
    raw_mask = 32'hA5A5_0F0F;

    // reset holds every cell off
    #(3 * PERIOD);
    check('0, 1'b0, "in reset");
    @(negedge clk);
    rst = 1'b0;
    @(posedge clk);
    #1;
    check(32'h0B77DDA0, 1'b0, "sine, N = 17");

    // every sine setting
    for (int s = MIN_STEPS; s <= MAX_STEPS; s++) begin
      apply(MODE_SINE, 5'(s), '0);
      check(sine_mask(s), 1'b0, $sformatf("sine, N = %0d", s));
    end

    // settings outside 9 to 19 turn every cell off
    apply(MODE_SINE, 5'd8, '0);
    check('0, 1'b0, "sine, N = 8");
    apply(MODE_SINE, 5'd20, '0);
    check('0, 1'b0, "sine, N = 20");
    apply(MODE_SINE, 5'd0, '0);
    check('0, 1'b0, "sine, N = 0");
    apply(MODE_SINE, 5'd31, '0);
    check('0, 1'b0, "sine, N = 31");

    // other modes, and sine straight after triangle
    apply(MODE_TRIANGLE, 5'd17, 32'hFFFF_0000);
    check('0, 1'b1, "triangle");
    apply(MODE_SINE, 5'd17, '0);
    check(sine_mask(17), 1'b0, "sine after triangle");
    apply(MODE_TRIANGLE, 5'd17, '0);
    check('0, 1'b1, "triangle after sine");
    apply(MODE_RAW, 5'd3, 32'h8000_0001);
    check(32'h8000_0001, 1'b0, "raw");
    apply(MODE_OFF, 5'd17, 32'hFFFF_FFFF);
    check('0, 1'b0, "off");

    // a change between edges waits for the next rising edge
    apply(MODE_SINE, 5'd13, '0);
    held = en;
    #(PERIOD / 4);
    steps = 5'd19;
    #(PERIOD / 2);
    check(held, 1'b0, "between edges");
    @(posedge clk);
    #1;
    check(sine_mask(19), 1'b0, "after the edge");

    // reset acts at once
    #(PERIOD / 3);
    rst = 1'b1;
    #1;
    check('0, 1'b0, "asynchronous reset");

    $display("controller failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "maksin_ctrl_test failed");
    $finish;
  end
endmodule
