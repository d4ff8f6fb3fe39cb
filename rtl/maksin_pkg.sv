// Tap mask of the staircase sine

package maksin_pkg;

  localparam int TAPS = 32;
  localparam int CENTER_TAP = 16;
  localparam int MIN_STEPS = 9;
  localparam int MAX_STEPS = 19;
  localparam real TONE_PERIOD_PS = 10000.0;
  localparam real PI = 3.14159265358979323846;

  // modes of the controller
  localparam logic [1:0] MODE_OFF = 2'd0;
  localparam logic [1:0] MODE_SINE = 2'd1;
  localparam logic [1:0] MODE_TRIANGLE = 2'd2;
  localparam logic [1:0] MODE_RAW = 2'd3;

  // Nudge off a rounding boundary of the tap index, relative to A
  localparam real BOUNDARY_NUDGE = 1.0e-9;

  // Level of step n of N, in units of the step height ys
  function automatic real step_level(int n, int steps);
    return n - 0.5 - steps / 2.0;
  endfunction

  // Rounding to the nearest integer, halves away from zero
  function automatic int round_nearest(real x);
    if (x >= 0.0)
      return $rtoi(x + 0.5);
    else
      return -$rtoi(0.5 - x);
  endfunction

  // Step time t(n) in ps from the zero crossing at tap 16, amplitude A in units of ys
  function automatic real step_time_ps(int n, int steps, real amplitude);
    return $asin(step_level(n, steps) / amplitude) * TONE_PERIOD_PS / (2.0 * PI);
  endfunction

  // Taps from tap 16 to the one that switches step n
  function automatic int tap_offset(int n, int steps, real amplitude);
    return round_nearest((TAPS / PI) * $asin(step_level(n, steps) / amplitude));
  endfunction

  // Tap k(n) that switches step n
  function automatic int tap_index(int n, int steps, real amplitude);
    return CENTER_TAP + tap_offset(n, steps, amplitude);
  endfunction

  // Mask of the N taps, or zero where a step has no tap of its own
  function automatic logic [TAPS-1:0] tap_mask(int steps, real amplitude);
    logic [TAPS-1:0] mask = '0;
    int k;

    if (steps < 1 || steps > TAPS || amplitude < step_level(steps, steps))
      return '0;

    for (int n = 1; n <= steps; n++) begin
      k = tap_index(n, steps, amplitude);
      if (k < 0 || k >= TAPS || mask[k])
        return '0;
      mask[k] = 1'b1;
    end
    return mask;
  endfunction

  // HD3 of the ideal staircase as a ratio, cell k on from kT/64 for T/2
  function automatic real third_harmonic(logic [TAPS-1:0] mask);
    real phase;
    real first_re = 0.0;
    real first_im = 0.0;
    real third_re = 0.0;
    real third_im = 0.0;

    for (int k = 0; k < TAPS; k++) begin
      if (mask[k]) begin
        phase = PI * k / TAPS;
        first_re += $cos(phase);
        first_im -= $sin(phase);
        third_re += $cos(3.0 * phase);
        third_im -= $sin(3.0 * phase);
      end
    end
    return $sqrt(third_re * third_re + third_im * third_im)
           / (3.0 * $sqrt(first_re * first_re + first_im * first_im));
  endfunction

  // Amplitude A of least HD3, centred in the range of A that keeps its mask
  function automatic real sine_amplitude(int steps);
    logic [TAPS-1:0] mask;
    real best_hd3 = 2.0;
    real best_amplitude = 0.0;
    real amplitude;
    real boundary;
    real level;
    real lower;
    real upper = 1.0e30;
    int offset;

    if (steps < MIN_STEPS || steps > MAX_STEPS)
      return 0.0;

    // Every mask that some A gives is found just beside an A where one step changes tap.
    // The steps below the middle mirror those above it, so only the upper ones are searched.
    for (int n = steps / 2 + 1; n <= steps; n++) begin
      level = step_level(n, steps);
      for (int j = 0; j < CENTER_TAP && level > 0.0; j++) begin
        boundary = level / $sin((j + 0.5) * PI / TAPS);
        for (int side = -1; side <= 1; side += 2) begin
          amplitude = boundary * (1.0 + side * BOUNDARY_NUDGE);
          mask = tap_mask(steps, amplitude);
          if (mask != '0 && third_harmonic(mask) < best_hd3) begin
            best_hd3 = third_harmonic(mask);
            best_amplitude = amplitude;
          end
        end
      end
    end

    // range of A that keeps each upper step on its tap
    lower = step_level(steps, steps);
    for (int n = steps / 2 + 1; n <= steps; n++) begin
      level = step_level(n, steps);
      if (level > 0.0) begin
        offset = tap_offset(n, steps, best_amplitude);
        if (level / $sin((offset + 0.5) * PI / TAPS) > lower)
          lower = level / $sin((offset + 0.5) * PI / TAPS);
        if (offset > 0 && level / $sin((offset - 0.5) * PI / TAPS) < upper)
          upper = level / $sin((offset - 0.5) * PI / TAPS);
      end
    end
    return (lower + upper) / 2.0;
  endfunction

  // Sine mask for N steps, zero outside 9 to 19
  function automatic logic [TAPS-1:0] sine_mask(int steps);
    return tap_mask(steps, sine_amplitude(steps));
  endfunction

endpackage
