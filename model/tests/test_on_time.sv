// Every pulse longer by delta, against the closed form of its HD2
`timescale 1ps/1fs

module test_on_time;
  `include "check.svh"

  localparam logic [31:0] SINE = 32'h0B77DDA0;
  localparam real PI = 3.14159265358979323846;
  localparam real PERIOD_PS = 10000.0;
  localparam real DELTA_PS = 20.0;

  logic clk = 1'b0;
  logic [31:0] en = '0;
  logic triangle = 1'b0;
  real out;
  real fundamental_mv;
  real hd2_dbc;
  real hd3_dbc;
  real hd5_dbc;

  maksin_model model (.clk(clk), .en(en), .triangle(triangle), .out(out));

  // c_n ~ sum over taps of exp(-j n w t_k) (1 - exp(-j n (pi + w delta))) / (j n)
  task automatic closed_form(input int n, input real delta_ps, output real re, output real im);
    real w;
    real phase;
    real sum_re;
    real sum_im;
    real pulse_re;
    real pulse_im;

    w = 2.0 * PI / PERIOD_PS;
    sum_re = 0.0;
    sum_im = 0.0;
    for (int k = 0; k < 32; k++)
      if (SINE[k]) begin
        sum_re += $cos(n * w * k * PERIOD_PS / 64.0);
        sum_im -= $sin(n * w * k * PERIOD_PS / 64.0);
      end
    phase = n * (PI + w * delta_ps);
    pulse_re = 1.0 - $cos(phase);
    pulse_im = $sin(phase);

    // (x + jy) / (jn) = (y - jx) / n
    re = (sum_im * pulse_re + sum_re * pulse_im) / n;
    im = -(sum_re * pulse_re - sum_im * pulse_im) / n;
  endtask

  // c2 / c1 as a complex ratio, so that a sign error shows in its phase
  task automatic ratio(input real re2, input real im2, input real re1, input real im1,
                       output real re, output real im);
    re = (re2 * re1 + im2 * im1) / (re1 * re1 + im1 * im1);
    im = (im2 * re1 - re2 * im1) / (re1 * re1 + im1 * im1);
  endtask

  function automatic real distance(input real re, input real im, input real re_ref,
                                   input real im_ref);
    return $sqrt((re - re_ref) ** 2 + (im - im_ref) ** 2) / $sqrt(re_ref ** 2 + im_ref ** 2);
  endfunction

  task automatic expected_ratio(input real delta_ps, output real re, output real im);
    real re1;
    real im1;
    real re2;
    real im2;

    closed_form(1, delta_ps, re1, im1);
    closed_form(2, delta_ps, re2, im2);
    ratio(re2, im2, re1, im1, re, im);
  endtask

  initial begin
    real model_re;
    real model_im;
    real expected_re;
    real expected_im;
    real doubled_re;
    real doubled_im;
    real reversed_re;
    real reversed_im;

    model.set_ideal();
    model.load_pf = 0.0;
    for (int k = 0; k < 32; k++)
      model.gate_off_ps[k] = DELTA_PS;
    model.tone(SINE, 1'b0, 24, fundamental_mv, hd2_dbc, hd3_dbc, hd5_dbc);
    ratio(model.harmonic_re[2], model.harmonic_im[2], model.harmonic_re[1],
          model.harmonic_im[1], model_re, model_im);

    expected_ratio(DELTA_PS, expected_re, expected_im);
    expected_ratio(2.0 * DELTA_PS, doubled_re, doubled_im);
    expected_ratio(-DELTA_PS, reversed_re, reversed_im);

    // magnitude and phase of HD2
    check("hd2_dbc", hd2_dbc, 20.0 * $log10($sqrt(expected_re ** 2 + expected_im ** 2)), 0.05);
    check("c2/c1 against the closed form", distance(model_re, model_im, expected_re, expected_im),
          0.0, 0.001);
    check_true("c2/c1 misses the form for 2 delta",
               distance(model_re, model_im, doubled_re, doubled_im) > 0.1);
    check_true("c2/c1 misses the form for -delta",
               distance(model_re, model_im, reversed_re, reversed_im) > 0.1);

    finish_test("test_on_time");
  end

endmodule
