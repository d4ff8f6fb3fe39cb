// Tap rounding and span error against their closed forms
`timescale 1ps/1fs

module test_ideal;
  `include "check.svh"

  localparam logic [31:0] SINE = 32'h0B77DDA0;

  // The model integrates exactly, so closed forms hold far inside this.
  localparam real TOLERANCE_DB = 0.05;

  logic clk = 1'b0;
  logic [31:0] en = '0;
  logic triangle = 1'b0;
  real out;
  real fundamental_mv;
  real hd2_dbc;
  real hd3_dbc;
  real hd5_dbc;

  maksin_model model (.clk(clk), .en(en), .triangle(triangle), .out(out));

  task automatic run(input real span_error_pct);
    model.set_ideal();
    model.load_pf = 0.0;
    model.span_error_pct = span_error_pct;
    model.tone(SINE, 1'b0, 24, fundamental_mv, hd2_dbc, hd3_dbc, hd5_dbc);
  endtask

  initial begin
    // ideal taps
    run(0.0);
    check("ideal fundamental_mv", fundamental_mv, 282.196, 0.01);
    check("ideal hd3_dbc", hd3_dbc, -66.19, TOLERANCE_DB);
    check("ideal hd5_dbc", hd5_dbc, -35.79, TOLERANCE_DB);
    check_true("ideal hd2 below -200 dBc", hd2_dbc < -200.0);

    // span error, both signs
    run(1.0);
    check("span +1% hd3_dbc", hd3_dbc, -48.02, TOLERANCE_DB);
    run(-1.0);
    check("span -1% hd3_dbc", hd3_dbc, -50.29, TOLERANCE_DB);

    // A span scaled twice over gives +2%, which must miss the +1% figure.
    run(2.0);
    check_true("span +2% misses the +1% hd3", !near(hd3_dbc, -48.02, TOLERANCE_DB));

    finish_test("test_ideal");
  end

endmodule
