// The RC pole alone, against 1 / (1 + j n w R C)
`timescale 1ps/1fs

module test_pole;
  `include "check.svh"

  localparam logic [31:0] SINE = 32'h0B77DDA0;
  localparam real PI = 3.14159265358979323846;

  logic clk = 1'b0;
  logic [31:0] en = '0;
  logic triangle = 1'b0;
  real out;
  real hd2_dbc;
  real hd5_dbc;

  maksin_model model (.clk(clk), .en(en), .triangle(triangle), .out(out));

  initial begin
    real bare_mv;
    real bare_hd3_dbc;
    real pole_mv;
    real pole_hd3_dbc;
    real wrc;

    // without and with the 1.2 pF
    model.set_ideal();
    model.load_pf = 0.0;
    model.tone(SINE, 1'b0, 24, bare_mv, hd2_dbc, bare_hd3_dbc, hd5_dbc);
    model.load_pf = 1.2;
    model.tone(SINE, 1'b0, 24, pole_mv, hd2_dbc, pole_hd3_dbc, hd5_dbc);

    wrc = 2.0 * PI * 100e6 * 800.0 * 1.2e-12;
    check("fundamental ratio", pole_mv / bare_mv, 1.0 / $sqrt(1.0 + wrc ** 2), 1e-5);
    check("hd3 gain from the pole, dB", bare_hd3_dbc - pole_hd3_dbc,
          20.0 * $log10($sqrt(1.0 + (3.0 * wrc) ** 2) / $sqrt(1.0 + wrc ** 2)), 0.01);
    check("default hd3_dbc", pole_hd3_dbc, -71.15, 0.05);

    finish_test("test_pole");
  end

endmodule
