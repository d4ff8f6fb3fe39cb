// Controller driving the real-number model, settings changed at random times
`timescale 1ps/1fs

module logic_tb;

  localparam time PERIOD = 10000;
  localparam time GUARD = 100;
  localparam time SAMPLE = 10;
  localparam int LOCK_CYCLES = 150;
  localparam int SETTLE_CYCLES = 6;
  localparam int MEASURE_CYCLES = 4;
  localparam int RANDOM_SETTINGS = 400;
  localparam real VDD = 1.8;
  localparam real PI = 3.14159265358979323846;

  // mode codes of the controller
  localparam logic [1:0] OFF = 2'd0;
  localparam logic [1:0] SINE = 2'd1;
  localparam logic [1:0] TRIANGLE = 2'd2;
  localparam logic [1:0] RAW = 2'd3;

  logic        clk;
  logic        rst;
  logic [4:0]  steps;
  logic [1:0]  mode;
  logic [31:0] raw_mask;
  logic [31:0] en;
  logic        triangle;
  logic [31:0] sel;
  real         out;

  int          failures;
  logic [31:0] random_state;
  logic [32:0] expected;
  time         last_edge;
  time         last_reset_change;

  maksin_ctrl controller (
    .clk, .rst, .steps, .mode, .raw_mask, .en, .triangle, .sel
  );

  maksin_model model (
    .clk, .en, .triangle, .out
  );

  // tone clock, rising edges at PERIOD/2 + k PERIOD
  initial begin
    clk = 1'b0;
    forever begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
    end
  end

  // Sine masks typed from an independent script, so that a slip in the package can't pass
  function automatic logic [31:0] sine_table(logic [4:0] n);
    case (n)
      5'd9:    return 32'h04A54A40;
      5'd10:   return 32'h092AA920;
      5'd11:   return 32'h82955282;
      5'd12:   return 32'h125AB490;
      5'd13:   return 32'h0A6D6CA0;
      5'd14:   return 32'h8556D542;
      5'd15:   return 32'h12DBB690;
      5'd16:   return 32'h89AEEB22;
      5'd17:   return 32'h0B77DDA0;
      5'd18:   return 32'h46BEFAC4;
      5'd19:   return 32'h26DFF6C8;
      default: return 32'h0;
    endcase
  endfunction

  // Fundamental of each mask's ideal staircase, |sum of exp(-j 2 pi k / 64)| over its taps
  function automatic real staircase_fundamental(int n);
    case (n)
      9:       return 7.383;
      10:      return 8.025;
      11:      return 7.820;
      12:      return 9.449;
      13:      return 10.514;
      14:      return 10.184;
      15:      return 11.995;
      16:      return 11.729;
      17:      return 13.852;
      18:      return 13.794;
      19:      return 14.883;
      default: return 0.0;
    endcase
  endfunction

  function automatic logic [32:0] decode(logic [1:0] m, logic [4:0] n, logic [31:0] raw);
    case (m)
      SINE:     return {1'b0, sine_table(n)};
      TRIANGLE: return {1'b1, 32'h0};
      RAW:      return {1'b0, raw};
      default:  return 33'h0;
    endcase
  endfunction

  task automatic fail(string what);
    failures++;
    $display("FAIL at %0t ps: %s", $time, what);
  endtask

  // xorshift32, so that the sequence is the same in every simulator
  task automatic draw(output logic [31:0] value);
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    value = random_state;
  endtask

  // outputs one step after each rising edge against the setting sampled at that edge
  initial forever begin
    @(posedge clk);
    last_edge = $time;
    expected = rst ? 33'h0 : decode(mode, steps, raw_mask);
    #1;
    if ({triangle, en} !== expected)
      fail($sformatf("en %h triangle %b, expected en %h triangle %b",
                     en, triangle, expected[31:0], expected[32]));
    if (sel !== (expected[31:0] | {32{expected[32]}}))
      fail($sformatf("sel %h, expected %h", sel, expected[31:0] | {32{expected[32]}}));
  end

  // outputs move only on a rising edge or a reset
  always @(en or triangle or sel) begin
    if ($time != last_edge && $time != last_reset_change)
      fail($sformatf("en, triangle or sel changed between rising edges (%h %b %h)",
                     en, triangle, sel));
  end

  // Wait a random time up to longest, then keep clear of a rising edge to avoid a race.
  // None of these delays can be zero.
  /* verilator lint_off ZERODLY */
  task automatic wait_random(time longest);
    logic [31:0] value;
    time phase;

    draw(value);
    #(1 + time'(value) % longest);
    phase = ($time + PERIOD / 2) % PERIOD;
    if (phase < GUARD)
      #(GUARD - phase);
    else if (phase > PERIOD - GUARD)
      #(PERIOD - phase + GUARD);
  endtask
  /* verilator lint_on ZERODLY */

  task automatic apply(logic [1:0] new_mode, logic [4:0] new_steps, logic [31:0] new_raw);
    wait_random(PERIOD);
    mode = new_mode;
    steps = new_steps;
    raw_mask = new_raw;
  endtask

  // Mean, fundamental and HD3 of out over whole cycles, after the setting has settled
  task automatic measure(output real mean, output real fundamental, output real hd3_db,
                         output real swing);
    real first_re;
    real first_im;
    real third_re;
    real third_im;
    real phase;
    real lowest;
    real highest;
    int count;

    repeat (SETTLE_CYCLES) @(posedge clk);
    mean = 0.0;
    first_re = 0.0;
    first_im = 0.0;
    third_re = 0.0;
    third_im = 0.0;
    lowest = 1.0e9;
    highest = -1.0e9;
    count = MEASURE_CYCLES * int'(PERIOD / SAMPLE);
    #(SAMPLE / 2);
    for (int i = 0; i < count; i++) begin
      phase = 2.0 * PI * (i + 0.5) / real'(PERIOD / SAMPLE);
      mean += out;
      first_re += out * $cos(phase);
      first_im += out * $sin(phase);
      third_re += out * $cos(3.0 * phase);
      third_im += out * $sin(3.0 * phase);
      if (out < lowest) lowest = out;
      if (out > highest) highest = out;
      #SAMPLE;
    end
    mean /= count;
    fundamental = 2.0 * $sqrt(first_re * first_re + first_im * first_im) / count;
    hd3_db = 20.0 * $log10(2.0 * $sqrt(third_re * third_re + third_im * third_im) / count
                           / (fundamental > 0.0 ? fundamental : 1.0e-12) + 1.0e-12);
    swing = highest - lowest;
  endtask

  initial begin
    logic [31:0] value;
    logic [31:0] mask;
    real mean;
    real fundamental;
    real hd3_db;
    real swing;
    real drop_per_cell;
    real sine_fundamental [9:19];
    real sine_gain [9:19];
    int cells;

    failures = 0;
    random_state = 32'h2545F491;
    last_edge = 0;
    expected = 33'h0;
    mode = SINE;
    steps = 5'd17;
    raw_mask = 32'h0;

    // reset, released between edges
    rst = 1'b1;
    last_reset_change = 0;
    #(3 * PERIOD + PERIOD / 3);
    rst = 1'b0;
    last_reset_change = $time;
    repeat (LOCK_CYCLES) @(posedge clk);

    // Every sine setting. The least-HD3 masks don't give a fundamental that rises with every
    // step of N (N 11 is below N 10, for one), so out is held to each mask's own staircase.
    for (int n = 9; n <= 19; n++) begin
      draw(value);
      apply(SINE, 5'(n), value);
      measure(mean, fundamental, hd3_db, swing);
      sine_fundamental[n] = fundamental;
      sine_gain[n] = fundamental / staircase_fundamental(n);
      $display("sine N %0d: mean %.4f V, fundamental %.1f mV, HD3 %.1f dBc",
               n, mean, 1.0e3 * fundamental, hd3_db);
      if (n == 17)
        drop_per_cell = (VDD - mean) / 17.0;
    end
    for (int n = 9; n <= 19; n++)
      if (sine_gain[n] < 0.97 * sine_gain[17] || sine_gain[n] > 1.03 * sine_gain[17])
        fail($sformatf("fundamental of N %0d is not that of its staircase", n));
    for (int n = 11; n <= 19; n++)
      if (sine_fundamental[n] <= sine_fundamental[n - 2])
        fail($sformatf("fundamental does not rise from N %0d to %0d", n - 2, n));
    if (sine_fundamental[17] < 0.18 || sine_fundamental[17] > 0.32)
      fail("fundamental of N 17 outside 180 to 320 mV");

    // off and the settings outside 9 to 19 leave out at vdd
    for (int k = 0; k < 5; k++) begin
      draw(value);
      case (k)
        0: apply(OFF, 5'd17, value);
        1: apply(SINE, 5'd8, value);
        2: apply(SINE, 5'd20, value);
        3: apply(SINE, 5'd0, value);
        default: apply(SINE, 5'd31, value);
      endcase
      measure(mean, fundamental, hd3_db, swing);
      $display("off case %0d: mean %.4f V, swing %.2f mV", k, mean, 1.0e3 * swing);
      if (mean < VDD - 1.0e-3 || mean > VDD + 1.0e-3 || swing > 1.0e-3)
        fail($sformatf("off case %0d: out not at vdd", k));
    end

    // triangle, every cell
    apply(TRIANGLE, 5'd17, 32'h0);
    measure(mean, fundamental, hd3_db, swing);
    $display("triangle: mean %.4f V, fundamental %.1f mV", mean, 1.0e3 * fundamental);
    if ((VDD - mean) < 0.9 * 32.0 * drop_per_cell || (VDD - mean) > 1.1 * 32.0 * drop_per_cell)
      fail("triangle: mean drop is not that of 32 cells");
    if (fundamental <= sine_fundamental[19])
      fail("triangle: fundamental not above that of N 19");

    // raw masks, the mean drop follows the number of cells
    for (int k = 0; k < 4; k++) begin
      draw(value);
      case (k)
        0: mask = 32'h0000_0001;
        1: mask = 32'h8000_0000;
        2: mask = 32'h0001_0000;
        default: mask = value;
      endcase
      apply(RAW, 5'd17, mask);
      measure(mean, fundamental, hd3_db, swing);
      cells = $countones(mask);
      $display("raw %h: mean %.4f V, %0d cells", mask, mean, cells);
      if ((VDD - mean) < 0.9 * cells * drop_per_cell || (VDD - mean) > 1.1 * cells * drop_per_cell)
        fail($sformatf("raw %h: mean drop is not that of %0d cells", mask, cells));
    end

    // random settings at random times, with a reset now and then
    for (int k = 0; k < RANDOM_SETTINGS; k++) begin
      draw(value);
      if (value[31:26] == 6'd0) begin
        wait_random(2 * PERIOD);
        rst = 1'b1;
        last_reset_change = $time;
        wait_random(2 * PERIOD);
        rst = 1'b0;
        last_reset_change = $time;
      end
      mask = value;
      draw(value);
      wait_random(3 * PERIOD);
      mode = value[1:0];
      steps = value[6:2];
      raw_mask = mask;
    end
    repeat (3) @(posedge clk);

    $display("failures = %0d", failures);
    $finish;
  end
endmodule
