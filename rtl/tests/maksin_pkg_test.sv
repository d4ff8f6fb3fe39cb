// Mask function against values computed apart from it

module maksin_pkg_test;
  import maksin_pkg::*;

  int failures = 0;

  // Expected mask, A and HD3 for N = 9 to 19, from an independent script
  task automatic expected(int steps, output logic [31:0] mask, output real amplitude,
                          output real hd3_db);
    case (steps)
      9:  begin mask = 32'h04A54A40; amplitude = 4.670620; hd3_db = -53.767; end
      10: begin mask = 32'h092AA920; amplitude = 5.094844; hd3_db = -59.372; end
      11: begin mask = 32'h82955282; amplitude = 5.021064; hd3_db = -44.416; end
      12: begin mask = 32'h125AB490; amplitude = 5.974361; hd3_db = -54.443; end
      13: begin mask = 32'h0A6D6CA0; amplitude = 6.731440; hd3_db = -65.558; end
      14: begin mask = 32'h8556D542; amplitude = 6.539481; hd3_db = -76.936; end
      15: begin mask = 32'h12DBB690; amplitude = 7.606752; hd3_db = -80.345; end
      16: begin mask = 32'h89AEEB22; amplitude = 7.531596; hd3_db = -49.813; end
      17: begin mask = 32'h0B77DDA0; amplitude = 8.877325; hd3_db = -66.187; end
      18: begin mask = 32'h46BEFAC4; amplitude = 8.757859; hd3_db = -63.499; end
      19: begin mask = 32'h26DFF6C8; amplitude = 9.401418; hd3_db = -76.651; end
      default: begin mask = '0; amplitude = 0.0; hd3_db = 0.0; end
    endcase
  endtask

  // the mask as a constant at elaboration
  localparam logic [31:0] MASK_17 = sine_mask(17);

  task automatic check(bit ok, string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  function automatic bit near(real value, real target, real tolerance);
    return value > target - tolerance && value < target + tolerance;
  endfunction

  initial begin
    logic [31:0] mask;
    real amplitude;
    real hd3_db;

    // step times at a fixed A = 1.047 N ys / 2
    amplitude = 1.047 * 17 / 2.0;
    check(near(step_time_ps(1, 17, amplitude), -1778.2603, 0.001), "t(1), N = 17, fixed A");
    check(near(step_time_ps(2, 17, amplitude), -1440.7024, 0.001), "t(2), N = 17, fixed A");
    check(near(step_time_ps(17, 17, amplitude), 1778.2603, 0.001), "t(17), N = 17, fixed A");
    check(tap_index(1, 17, amplitude) == 5, "k(1), N = 17, fixed A");
    check(tap_index(17, 17, amplitude) == 27, "k(17), N = 17, fixed A");
    check(tap_mask(17, amplitude) == 32'h0B77DDA0, "mask, N = 17, fixed A");

    // step times at the chosen A
    amplitude = sine_amplitude(17);
    check(near(step_time_ps(1, 17, amplitude), -1786.4611, 0.001), "t(1), N = 17");
    check(near(step_time_ps(4, 17, amplitude), -952.2127, 0.001), "t(4), N = 17");
    check(near(step_time_ps(9, 17, amplitude), 0.0, 0.001), "t(9), N = 17");
    check(near(step_time_ps(17, 17, amplitude), 1786.4611, 0.001), "t(17), N = 17");
    amplitude = sine_amplitude(11);
    check(near(step_time_ps(1, 11, amplitude), -2354.1660, 0.001), "t(1), N = 11");
    check(tap_index(1, 11, amplitude) == 1, "k(1), N = 11");

    // masks for every setting
    for (int s = MIN_STEPS; s <= MAX_STEPS; s++) begin
      expected(s, mask, amplitude, hd3_db);
      check(sine_mask(s) == mask, $sformatf("mask, N = %0d: %h", s, sine_mask(s)));
      check(near(sine_amplitude(s), amplitude, 1.0e-5),
            $sformatf("A, N = %0d: %f", s, sine_amplitude(s)));
      check(near(20.0 * $log10(third_harmonic(sine_mask(s))), hd3_db, 0.01),
            $sformatf("HD3, N = %0d", s));
      check($countones(sine_mask(s)) == s, $sformatf("cells, N = %0d", s));
    end
    check(MASK_17 == 32'h0B77DDA0, "mask constant, N = 17");

    // settings outside 9 to 19 give no cell
    check(sine_mask(8) == '0, "mask, N = 8");
    check(sine_mask(20) == '0, "mask, N = 20");
    check(sine_mask(0) == '0, "mask, N = 0");

    // two steps on one tap give no mask
    check(tap_mask(17, 40.0) == '0, "mask, N = 17, A far too large");
    check(tap_mask(17, 7.0) == '0, "mask, N = 17, A below the top step");

    $display("package failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "maksin_pkg_test failed");
    $finish;
  end
endmodule
