// The parameter file against the ideal values it holds
`timescale 1ps/1fs

module test_params;
  `include "check.svh"

  localparam logic [31:0] SINE = 32'h0B77DDA0;

  logic clk = 1'b0;
  logic [31:0] en = '0;
  logic triangle = 1'b0;
  real out;
  real fundamental_mv;
  real hd2_dbc;
  real hd3_dbc;
  real hd5_dbc;

  maksin_model model (.clk(clk), .en(en), .triangle(triangle), .out(out));

  initial begin
    string file;
    real ideal_mv;
    real ideal_hd3_dbc;

    if (!$value$plusargs("params=%s", file))
      $fatal(1, "test_params: +params=FILE is missing");

    model.set_ideal();
    model.tone(SINE, 1'b0, 24, ideal_mv, hd2_dbc, ideal_hd3_dbc, hd5_dbc);
    model.load_params(file);
    model.tone(SINE, 1'b0, 24, fundamental_mv, hd2_dbc, hd3_dbc, hd5_dbc);

    check("period_ps", model.period_ps, 10000.0, 0.0);
    check("tap_rise_ps 32", model.tap_rise_ps[32], 5000.0, 0.0);
    check("tap_fall_ps 17", model.tap_fall_ps[17], 2656.25, 0.0);
    check("weight_ua 31", model.weight_ua[31], 40.0, 0.0);
    check("load_pf", model.load_pf, 1.2, 0.0);
    check("fundamental_mv from the file", fundamental_mv, ideal_mv, 1e-9);
    check("hd3_dbc from the file", hd3_dbc, ideal_hd3_dbc, 1e-9);

    finish_test("test_params");
  end

endmodule
