// Gate and step terms of each cell's edges, against the closed form of the first harmonics
`timescale 1ps/1fs

module test_edge_terms;
  `include "check.svh"

  localparam logic [31:0] SINE = 32'h0B77DDA0;
  localparam real PI = 3.14159265358979323846;
  localparam real PERIOD_PS = 10000.0;
  localparam real STAGE_PS = 156.25;
  localparam int HARMONICS = 3;

  // The model integrates exactly, so the coefficients agree to rounding.
  localparam real TOLERANCE = 1e-9;

  logic clk = 1'b0;
  logic [31:0] en = '0;
  logic triangle = 1'b0;
  real out;
  real fundamental_mv;
  real hd2_dbc;
  real hd3_dbc;
  real hd5_dbc;

  maksin_model model (.clk(clk), .en(en), .triangle(triangle), .out(out));

  // Every term differs between parities, between edges and from cell to cell, so that a term
  // read from the wrong cell or edge moves an edge by several ps.
  function automatic real gate_on(input int k);
    return (k % 2 == 0 ? 150.0 : 210.0) + 0.5 * k;
  endfunction

  function automatic real gate_off(input int k);
    return (k % 2 == 0 ? 185.0 : 130.0) - 0.3 * k;
  endfunction

  function automatic real step_on(input int k);
    return (k % 2 == 0 ? 12.0 : -9.0) + 0.2 * k;
  endfunction

  function automatic real step_off(input int k);
    return (k % 2 == 0 ? -7.0 : 15.0) - 0.1 * k;
  endfunction

  // With no capacitance out is vdd - R I for every cell that conducts, so
  // c_n = -(R I / T) sum over cells of (exp(-j n w on) - exp(-j n w off)) / (j n w).
  task automatic closed_form(input int n, output real re, output real im);
    real w;
    real on_time;
    real off_time;
    real scale;

    w = 2.0 * PI * n / PERIOD_PS;
    scale = -model.load_ohm * 40e-6 / PERIOD_PS;
    re = 0.0;
    im = 0.0;
    for (int k = 0; k < 32; k++)
      if (SINE[k]) begin
        on_time = k * STAGE_PS + gate_on(k) + step_on(k);
        off_time = PERIOD_PS / 2.0 + k * STAGE_PS + gate_off(k) + step_off(k);

        // (exp(-jwa) - exp(-jwb)) / (jw) = (sin wb - sin wa) / w + j (cos wb - cos wa) / w
        re += scale * ($sin(w * off_time) - $sin(w * on_time)) / w;
        im += scale * ($cos(w * off_time) - $cos(w * on_time)) / w;
      end
  endtask

  initial begin
    real re;
    real im;
    real size;
    real miss;

    model.set_ideal();
    model.load_pf = 0.0;
    for (int k = 0; k < 32; k++) begin
      model.gate_on_ps[k] = gate_on(k);
      model.gate_off_ps[k] = gate_off(k);
      model.step_on_ps[k] = step_on(k);
      model.step_off_ps[k] = step_off(k);
    end
    model.tone(SINE, 1'b0, 24, fundamental_mv, hd2_dbc, hd3_dbc, hd5_dbc);

    for (int n = 1; n <= HARMONICS; n++) begin
      closed_form(n, re, im);
      size = $sqrt(re * re + im * im);
      miss = $sqrt((model.harmonic_re[n] - re) ** 2 + (model.harmonic_im[n] - im) ** 2) / size;
      check($sformatf("c%0d against the closed form", n), miss, 0.0, TOLERANCE);
    end

    finish_test("test_edge_terms");
  end

endmodule
