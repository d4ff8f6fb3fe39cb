// The port-level face against the tone face, its clock delay and a mask change in mid-pulse
`timescale 1ps/1fs

module test_port;
  `include "check.svh"

  localparam logic [31:0] SINE = 32'h0B77DDA0;
  localparam real PI = 3.14159265358979323846;
  localparam real PERIOD_PS = 10000.0;
  localparam real FIRST_EDGE_PS = 10000.0;
  localparam int TICKS = 1000;
  localparam int CYCLES = 24;
  localparam int JUDGED = 16;

  logic clk = 1'b0;
  logic [31:0] en = SINE;
  logic triangle = 1'b0;
  real out;
  real sample_re [1:3];
  real sample_im [1:3];

  maksin_model model (.clk(clk), .en(en), .triangle(triangle), .out(out));

  initial begin
    #(FIRST_EDGE_PS);
    forever begin
      clk = 1'b1;
      #(PERIOD_PS / 2.0);
      clk = 1'b0;
      #(PERIOD_PS / 2.0);
    end
  end

  // Out is read 1 fs after each 10 ps update, which holds the value at the update.
  initial begin
    real t;

    for (int n = 1; n <= 3; n++) begin
      sample_re[n] = 0.0;
      sample_im[n] = 0.0;
    end
    #(FIRST_EDGE_PS + 0.001);
    for (int m = 0; m < CYCLES * TICKS; m++) begin
      if (m >= (CYCLES - JUDGED) * TICKS) begin
        t = m * PERIOD_PS / TICKS;
        for (int n = 1; n <= 3; n++) begin
          sample_re[n] += out * $cos(2.0 * PI * n * t / PERIOD_PS) / (JUDGED * TICKS);
          sample_im[n] -= out * $sin(2.0 * PI * n * t / PERIOD_PS) / (JUDGED * TICKS);
        end
      end
      #(PERIOD_PS / TICKS);
    end
  end

  function automatic real length(input real re, input real im);
    return $sqrt(re * re + im * im);
  endfunction

  initial begin
    real fundamental_mv;
    real hd2_dbc;
    real hd3_dbc;
    real hd5_dbc;
    real before_v;

    // at rest
    #(FIRST_EDGE_PS / 2.0);
    check("out before the clock, V", out, 1.8, 1e-12);

    // sampled port output against the tone face
    #(FIRST_EDGE_PS / 2.0 + CYCLES * PERIOD_PS + 1.0);
    model.tone(SINE, 1'b0, CYCLES, fundamental_mv, hd2_dbc, hd3_dbc, hd5_dbc);
    check("fundamental error, relative",
          length(sample_re[1] - model.harmonic_re[1], sample_im[1] - model.harmonic_im[1]) /
          length(model.harmonic_re[1], model.harmonic_im[1]), 0.0, 1e-4);
    check("hd3_dbc, sampled port",
          20.0 * $log10(length(sample_re[3], sample_im[3]) / length(sample_re[1], sample_im[1])),
          hd3_dbc, 0.05);

    // Without the pole out steps at once. The last pulse ended at 9219 ps, so the line is idle.
    #(PERIOD_PS / 2.0);
    model.load_pf = 0.0;
    model.clock_to_tap0_ps = 250.0;
    model.restart_output();
    @(posedge clk);

    // tap 5 is the first selected tap, at 781.25 ps
    #(250.0 + 781.25 - 0.01);
    check("out just before cell 5, V", out, 1.8, 1e-9);
    #0.02;
    check("out just after cell 5, V", out, 1.8 - 0.032, 1e-9);

    // cells 5 to 24 of the mask conduct 4100 ps after the edge
    #(4100.0 - 250.0 - 781.25 - 0.01);
    before_v = out;
    check("out with 15 cells, V", before_v, 1.8 - 15 * 0.032, 1e-9);
    en[16] = 1'b0;
    #0.001;
    check("out when en 16 drops in mid-pulse, V", out, before_v + 0.032, 1e-9);
    en[16] = 1'b1;
    #0.001;
    check("out when en 16 returns, V", out, before_v, 1e-9);

    // Every cell conducts 5100 ps after the edge in triangle mode. With 5 uS of gout a cell,
    // out = (vdd / R - 32 (40 uA - 5 uS 1.53 V)) / (1 / R + 32 5 uS).
    for (int k = 0; k < 32; k++)
      model.gout_us[k] = 5.0;
    triangle = 1'b1;
    @(posedge clk);
    #5100.0;
    check("out with every cell and gout, V", out, (2250.0 - 32 * (40.0 - 5.0 * 1.53)) / 1410.0,
          1e-9);

    finish_test("test_port");
  end

endmodule
