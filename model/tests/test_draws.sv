// Mismatch draws: the seeded generator and two known draws
`timescale 1ps/1fs

module test_draws;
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
    real nominal_hd3_dbc;

    // generator, seed 7
    model.set_ideal();
    model.seed_draws(64'd7);
    check("normal 1", model.normal(), 0.4786357439136001, 1e-12);
    check("normal 2", model.normal(), -0.17282764580883847, 1e-12);
    check("normal 3", model.normal(), 0.9917344714103725, 1e-12);

    // zero sigmas leave the nominal line
    model.load_pf = 0.0;
    model.tone(SINE, 1'b0, 24, fundamental_mv, hd2_dbc, nominal_hd3_dbc, hd5_dbc);
    model.draw_mismatch(0.0, 0.0, 0.0);
    model.tone(SINE, 1'b0, 24, fundamental_mv, hd2_dbc, hd3_dbc, hd5_dbc);
    check("hd3_dbc of a draw without spread", hd3_dbc, nominal_hd3_dbc, 1e-6);

    // Seed 7 at sigmas 0.03, 0.03 and 0.01, pole removed, worked out apart from the model.
    model.seed_draws(64'd7);
    model.draw_mismatch(0.03, 0.03, 0.01);
    model.tone(SINE, 1'b0, 24, fundamental_mv, hd2_dbc, hd3_dbc, hd5_dbc);
    check("draw 1 fundamental_mv", fundamental_mv, 281.1537, 0.001);
    check("draw 1 hd2_dbc", hd2_dbc, -50.7897, 0.001);
    check("draw 1 hd3_dbc", hd3_dbc, -48.8356, 0.001);
    model.draw_mismatch(0.03, 0.03, 0.01);
    model.tone(SINE, 1'b0, 24, fundamental_mv, hd2_dbc, hd3_dbc, hd5_dbc);
    check("draw 2 fundamental_mv", fundamental_mv, 282.2621, 0.001);
    check("draw 2 hd2_dbc", hd2_dbc, -59.9039, 0.001);
    check("draw 2 hd3_dbc", hd3_dbc, -58.9700, 0.001);

    finish_test("test_draws");
  end

endmodule
