// Maksin real-number model: tap times, unit cells and the RC load.
// The tone face computes one static mask exactly, segment by segment, with exponentials between
// cell events and a Fourier integral over the last 16 cycles. The port face drives out from the
// clock, en and triangle for the logic testbench, with the same cell times and load equation.
`timescale 1ps/1fs

module maksin_model (
  input  logic        clk,
  input  logic [31:0] en,
  input  logic        triangle,
  output real         out
);

  localparam int STAGES = 32;
  localparam int CELLS = 32;
  localparam int JUDGED_CYCLES = 16;
  localparam int HARMONICS = 5;
  localparam int EDGES = 2 * CELLS + 2;
  localparam real PI = 3.14159265358979323846;

  // Tap 0 and tap 32 may sit this far from 0 and T/2, to allow for the block runs' printed digits.
  localparam real TAP_TOLERANCE_PS = 0.5;

  // parameters as read, in the file's units except the period
  real period_ps;
  real duty;
  real span_error_pct;
  real clock_to_tap0_ps;
  real vdd;
  real load_ohm;
  real load_pf;
  real out_level_v;
  real tap_rise_ps [0:STAGES];
  real tap_fall_ps [0:STAGES];
  real gate_on_ps [0:CELLS-1];
  real gate_off_ps [0:CELLS-1];
  real step_on_ps [0:CELLS-1];
  real step_off_ps [0:CELLS-1];
  real weight_ua [0:CELLS-1];
  real gout_us [0:CELLS-1];

  // instance in use, nominal or one mismatch draw
  real rise_ps [0:STAGES];
  real fall_ps [0:STAGES];
  real cell_ua [0:CELLS-1];

  // complex Fourier coefficients of out from the last tone, in V
  real harmonic_re [1:HARMONICS];
  real harmonic_im [1:HARMONICS];

  bit loaded;

  // After $fatal Verilator runs on to the end of the time step, so callers test this flag.
  bit failed;

  // port-level state, out since the last cell event
  wire [CELLS-1:0] conducting;
  real event_ps;
  real event_v;
  real event_final_v;
  real event_tau_ps;

  task automatic fail(input string message);
    failed = 1'b1;
    $fatal(1, "%s", message);
  endtask

  // cell timing
  // A cell's edge is placed at its on/onb crossing (gate term) plus the time from that
  // crossing to the ideal step that carries the same charge into out (step term).
  function automatic real span_factor();
    return 1.0 + span_error_pct / 100.0;
  endfunction

  function automatic real on_ps(input int k);
    return rise_ps[k] * span_factor() + gate_on_ps[k] + step_on_ps[k];
  endfunction

  function automatic real off_ps(input int k);
    return duty * period_ps + fall_ps[k] * span_factor() + gate_off_ps[k] + step_off_ps[k];
  endfunction

  // load node
  // C dv/dt = (vdd - v) / R_L - sum of (weight + gout (v - out_level)) over the cells that conduct
  task automatic load_state(input logic [CELLS-1:0] active, output real v_final,
                            output real tau_ps);
    real conductance;
    real current;

    conductance = 1.0 / load_ohm;
    current = vdd / load_ohm;
    for (int k = 0; k < CELLS; k++)
      if (active[k] === 1'b1) begin
        conductance += gout_us[k] * 1e-6;
        current -= (cell_ua[k] - gout_us[k] * out_level_v) * 1e-6;
      end

    v_final = current / conductance;
    tau_ps = load_pf / conductance;  // pF over S is ps
  endtask

  function automatic real settle(input real v_start, input real v_final, input real tau,
                                 input real elapsed_ps);
    if (tau <= 0.0)
      return v_final;
    return v_final + (v_start - v_final) * $exp(-elapsed_ps / tau);
  endfunction

  // parameters
  task automatic set_ideal();
    period_ps = 10000.0;
    duty = 0.5;
    span_error_pct = 0.0;
    clock_to_tap0_ps = 0.0;
    vdd = 1.8;
    load_ohm = 800.0;
    load_pf = 1.2;
    out_level_v = 1.53;
    for (int k = 0; k <= STAGES; k++) begin
      tap_rise_ps[k] = k * 156.25;
      tap_fall_ps[k] = k * 156.25;
    end
    for (int k = 0; k < CELLS; k++) begin
      gate_on_ps[k] = 0.0;
      gate_off_ps[k] = 0.0;
      step_on_ps[k] = 0.0;
      step_off_ps[k] = 0.0;
      weight_ua[k] = 40.0;
      gout_us[k] = 0.0;
    end
    loaded = 1'b1;
    use_nominal();
  endtask

  task automatic use_nominal();
    for (int k = 0; k <= STAGES; k++) begin
      rise_ps[k] = tap_rise_ps[k];
      fall_ps[k] = tap_fall_ps[k];
    end
    for (int k = 0; k < CELLS; k++)
      cell_ua[k] = weight_ua[k];
    restart_output();
  endtask

  // parameter file
  localparam int TAP_RISE_SLOT = 8;
  localparam int TAP_FALL_SLOT = TAP_RISE_SLOT + STAGES + 1;
  localparam int GATE_ON_SLOT = TAP_FALL_SLOT + STAGES + 1;
  localparam int GATE_OFF_SLOT = GATE_ON_SLOT + CELLS;
  localparam int STEP_ON_SLOT = GATE_OFF_SLOT + CELLS;
  localparam int STEP_OFF_SLOT = STEP_ON_SLOT + CELLS;
  localparam int WEIGHT_SLOT = STEP_OFF_SLOT + CELLS;
  localparam int GOUT_SLOT = WEIGHT_SLOT + CELLS;
  localparam int SLOTS = GOUT_SLOT + CELLS;

  bit given [0:SLOTS-1];
  string words [0:3];
  int word_count;

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_number(input string text);
    int i;
    int digits;
    int exponent_digits;

    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-"))
      i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0)
      return 1'b0;

    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-"))
        i++;
      exponent_digits = 0;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0)
        return 1'b0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_index(input string text);
    if (text.len() == 0 || text.len() > 3)
      return 1'b0;
    for (int i = 0; i < text.len(); i++)
      if (!is_digit(text[i]))
        return 1'b0;
    return 1'b1;
  endfunction

  // Icarus reads "\r" as a plain r, so blanks are given by code.
  function automatic bit is_blank(input byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  function automatic real absolute(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic bit is_finite(input real value);
    return value == value && value - value == 0.0;
  endfunction

  // Words end at blanks and a '#' ends the line. A fifth word only marks the line as too long.
  task automatic split_words(input string line);
    int start;
    int stop;
    bit blank;

    stop = line.len();
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") begin
        stop = i;
        break;
      end

    word_count = 0;
    start = -1;
    for (int i = 0; i <= stop; i++) begin
      blank = i == stop || is_blank(line[i]);
      if (!blank && start < 0)
        start = i;
      if (blank && start >= 0) begin
        if (word_count < 4)
          words[word_count] = line.substr(start, i - 1);
        word_count++;
        start = -1;
      end
    end
  endtask

  // Icarus compares strings in a case statement as vectors, so keys go through if chains.
  task automatic key_slots(input string key, output int first, output int entries);
    entries = 1;
    first = -1;
    if (key == "period_ns") first = 0;
    else if (key == "duty") first = 1;
    else if (key == "span_error_pct") first = 2;
    else if (key == "clock_to_tap0_ps") first = 3;
    else if (key == "vdd") first = 4;
    else if (key == "load_ohm") first = 5;
    else if (key == "load_pf") first = 6;
    else if (key == "out_level_v") first = 7;
    else begin
      entries = CELLS;
      if (key == "tap_rise_ps") begin first = TAP_RISE_SLOT; entries = STAGES + 1; end
      else if (key == "tap_fall_ps") begin first = TAP_FALL_SLOT; entries = STAGES + 1; end
      else if (key == "gate_on_ps") first = GATE_ON_SLOT;
      else if (key == "gate_off_ps") first = GATE_OFF_SLOT;
      else if (key == "step_on_ps") first = STEP_ON_SLOT;
      else if (key == "step_off_ps") first = STEP_OFF_SLOT;
      else if (key == "weight_ua") first = WEIGHT_SLOT;
      else if (key == "gout_us") first = GOUT_SLOT;
    end
  endtask

  function automatic string slot_name(input int slot);
    if (slot == 0) return "period_ns";
    if (slot == 1) return "duty";
    if (slot == 2) return "span_error_pct";
    if (slot == 3) return "clock_to_tap0_ps";
    if (slot == 4) return "vdd";
    if (slot == 5) return "load_ohm";
    if (slot == 6) return "load_pf";
    if (slot == 7) return "out_level_v";
    if (slot < TAP_FALL_SLOT) return $sformatf("tap_rise_ps %0d", slot - TAP_RISE_SLOT);
    if (slot < GATE_ON_SLOT) return $sformatf("tap_fall_ps %0d", slot - TAP_FALL_SLOT);
    if (slot < GATE_OFF_SLOT) return $sformatf("gate_on_ps %0d", slot - GATE_ON_SLOT);
    if (slot < STEP_ON_SLOT) return $sformatf("gate_off_ps %0d", slot - GATE_OFF_SLOT);
    if (slot < STEP_OFF_SLOT) return $sformatf("step_on_ps %0d", slot - STEP_ON_SLOT);
    if (slot < WEIGHT_SLOT) return $sformatf("step_off_ps %0d", slot - STEP_OFF_SLOT);
    if (slot < GOUT_SLOT) return $sformatf("weight_ua %0d", slot - WEIGHT_SLOT);
    return $sformatf("gout_us %0d", slot - GOUT_SLOT);
  endfunction

  task automatic store(input int slot, input real value);
    if (slot == 0) period_ps = 1000.0 * value;
    else if (slot == 1) duty = value;
    else if (slot == 2) span_error_pct = value;
    else if (slot == 3) clock_to_tap0_ps = value;
    else if (slot == 4) vdd = value;
    else if (slot == 5) load_ohm = value;
    else if (slot == 6) load_pf = value;
    else if (slot == 7) out_level_v = value;
    else if (slot < TAP_FALL_SLOT) tap_rise_ps[slot - TAP_RISE_SLOT] = value;
    else if (slot < GATE_ON_SLOT) tap_fall_ps[slot - TAP_FALL_SLOT] = value;
    else if (slot < GATE_OFF_SLOT) gate_on_ps[slot - GATE_ON_SLOT] = value;
    else if (slot < STEP_ON_SLOT) gate_off_ps[slot - GATE_OFF_SLOT] = value;
    else if (slot < STEP_OFF_SLOT) step_on_ps[slot - STEP_ON_SLOT] = value;
    else if (slot < WEIGHT_SLOT) step_off_ps[slot - STEP_OFF_SLOT] = value;
    else if (slot < GOUT_SLOT) weight_ua[slot - WEIGHT_SLOT] = value;
    else gout_us[slot - GOUT_SLOT] = value;
  endtask

  // Every entry must be given exactly once, so a deck that drops a line fails here.
  task automatic load_params(input string file);
    int fd;
    int line_number;
    string line;
    string problem;

    fd = $fopen(file, "r");
    if (fd == 0) begin
      fail($sformatf("maksin_model: cannot open parameter file %s", file));
      return;
    end
    for (int slot = 0; slot < SLOTS; slot++)
      given[slot] = 1'b0;

    line_number = 0;
    problem = "";
    while (problem == "" && $fgets(line, fd) != 0) begin
      line_number++;
      read_line(line, problem);
    end
    $fclose(fd);
    if (problem != "") begin
      fail($sformatf("%s:%0d: %s", file, line_number, problem));
      return;
    end

    for (int slot = 0; slot < SLOTS; slot++)
      if (!given[slot]) begin
        fail($sformatf("%s: %s is missing", file, slot_name(slot)));
        return;
      end
    loaded = 1'b1;
    use_nominal();
    problem = params_problem();
    if (problem != "")
      fail($sformatf("%s: %s", file, problem));
  endtask

  task automatic read_line(input string line, output string problem);
    int first;
    int entries;
    int index;
    string key;
    string index_text;
    string value_text;
    real value;

    problem = "";
    split_words(line);
    if (word_count == 0)
      return;

    // Icarus misreads string methods on array elements, so the words are copied first.
    key = words[0];
    index_text = words[1];
    value_text = words[word_count - 1];
    key_slots(key, first, entries);
    if (first < 0)
      problem = {"unknown key ", key};
    else if (entries == 1 && word_count != 2)
      problem = {key, " takes one value"};
    else if (entries > 1 && word_count != 3)
      problem = {key, " takes an index and a value"};
    else if (entries > 1 && (!is_index(index_text) || index_text.atoi() >= entries))
      problem = $sformatf("%s index %s is not 0 to %0d", key, index_text, entries - 1);
    if (problem != "")
      return;

    index = entries > 1 ? index_text.atoi() : 0;
    value = value_text.atoreal();
    if (!is_number(value_text) || !is_finite(value))
      problem = {value_text, " is not a number"};
    else if (given[first + index])
      problem = {slot_name(first + index), " is given twice"};
    else begin
      given[first + index] = 1'b1;
      store(first + index, value);
    end
  endtask

  function automatic string params_problem();
    if (period_ps <= 0.0 || duty <= 0.0 || duty >= 1.0 || span_error_pct <= -100.0)
      return "period, duty or span error out of range";
    if (clock_to_tap0_ps < 0.0 || vdd <= 0.0 || load_ohm <= 0.0 || load_pf < 0.0)
      return "clock delay, vdd or load out of range";
    if (absolute(tap_rise_ps[0]) > TAP_TOLERANCE_PS || absolute(tap_fall_ps[0]) > TAP_TOLERANCE_PS)
      return "tap 0 must be at 0 ps on both chains";
    if (absolute(tap_rise_ps[STAGES] - period_ps / 2.0) > TAP_TOLERANCE_PS)
      return "tap_rise_ps 32 must be half the period";

    for (int k = 1; k <= STAGES; k++)
      if (tap_rise_ps[k] <= tap_rise_ps[k-1] || tap_fall_ps[k] <= tap_fall_ps[k-1])
        return $sformatf("tap %0d does not follow tap %0d", k, k - 1);

    for (int k = 0; k < CELLS; k++) begin
      if (weight_ua[k] <= 0.0 || gout_us[k] < 0.0)
        return $sformatf("cell %0d has a weight or gout out of range", k);
      if (clock_to_tap0_ps + on_ps(k) < 0.0 || off_ps(k) <= on_ps(k)
          || off_ps(k) - on_ps(k) >= period_ps)
        return $sformatf("cell %0d does not turn on and off once a cycle", k);
    end
    return "";
  endfunction

  // Draws use our own xorshift64 and Box-Muller, so that Verilator and Icarus draw alike.
  logic [63:0] random_state;

  task automatic seed_draws(input longint unsigned seed);
    random_state = seed ^ 64'h9E3779B97F4A7C15;
    if (random_state == 64'd0)
      random_state = 64'h9E3779B97F4A7C15;
  endtask

  function automatic real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 7;
    random_state ^= random_state << 17;
    return (real'(random_state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real normal();
    real u1;
    real u2;

    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // Stage j passes the rising clock as a rise when j is even and as a fall when j is odd, and
  // the falling clock the other way. The loop then scales both chains back to tap 32.
  task automatic draw_mismatch(input real sigma_rise, input real sigma_fall,
                               input real sigma_cell);
    real r;
    real f;
    real scale;

    if (random_state === 64'd0 || ^random_state === 1'bx) begin
      fail("maksin_model: seed_draws must come before draw_mismatch");
      return;
    end
    rise_ps[0] = 0.0;
    fall_ps[0] = 0.0;
    for (int j = 1; j <= STAGES; j++) begin
      r = normal();
      f = normal();
      if (j % 2 == 0) begin
        rise_ps[j] = rise_ps[j-1] + (tap_rise_ps[j] - tap_rise_ps[j-1]) * (1.0 + sigma_rise * r);
        fall_ps[j] = fall_ps[j-1] + (tap_fall_ps[j] - tap_fall_ps[j-1]) * (1.0 + sigma_fall * f);
      end else begin
        rise_ps[j] = rise_ps[j-1] + (tap_rise_ps[j] - tap_rise_ps[j-1]) * (1.0 + sigma_fall * f);
        fall_ps[j] = fall_ps[j-1] + (tap_fall_ps[j] - tap_fall_ps[j-1]) * (1.0 + sigma_rise * r);
      end
    end

    scale = tap_rise_ps[STAGES] / rise_ps[STAGES];
    for (int k = 0; k <= STAGES; k++) begin
      rise_ps[k] *= scale;
      fall_ps[k] *= scale;
    end

    for (int k = 0; k < CELLS; k++)
      cell_ua[k] = weight_ua[k] * (1.0 + sigma_cell * normal());
  endtask

  // one cycle of a static mask as segments of constant cell state
  real edge_ps [0:EDGES-1];
  real segment_start_ps [0:EDGES-1];
  real segment_length_ps [0:EDGES-1];
  real segment_final_v [0:EDGES-1];
  real segment_tau_ps [0:EDGES-1];
  int segment_count;
  real sum_re [1:HARMONICS];
  real sum_im [1:HARMONICS];

  function automatic real fold(input real time_ps);
    return time_ps - period_ps * $floor(time_ps / period_ps);
  endfunction

  function automatic bit pulse_active(input int k, input real time_ps);
    return fold(time_ps - on_ps(k)) < off_ps(k) - on_ps(k);
  endfunction

  task automatic build_cycle(input logic [CELLS-1:0] selected);
    int count;
    real held;
    real middle;
    logic [CELLS-1:0] active;

    // edges folded into one cycle, sorted
    count = 1;
    edge_ps[0] = 0.0;
    for (int k = 0; k < CELLS; k++)
      if (selected[k]) begin
        edge_ps[count] = fold(on_ps(k));
        edge_ps[count + 1] = fold(off_ps(k));
        count += 2;
      end
    for (int i = 1; i < count; i++) begin
      held = edge_ps[i];
      for (int m = i; m >= 0; m--)
        if (m > 0 && edge_ps[m-1] > held)
          edge_ps[m] = edge_ps[m-1];
        else begin
          edge_ps[m] = held;
          break;
        end
    end
    edge_ps[count] = period_ps;

    // cell state and load between edges
    segment_count = 0;
    for (int i = 0; i < count; i++)
      if (edge_ps[i+1] > edge_ps[i]) begin
        middle = (edge_ps[i] + edge_ps[i+1]) / 2.0;
        for (int k = 0; k < CELLS; k++)
          active[k] = selected[k] && pulse_active(k, middle);
        segment_start_ps[segment_count] = edge_ps[i];
        segment_length_ps[segment_count] = edge_ps[i+1] - edge_ps[i];
        load_state(active, segment_final_v[segment_count], segment_tau_ps[segment_count]);
        segment_count++;
      end
  endtask

  // Fourier integral of one segment, v(t) = v_final + (v_start - v_final) exp(-(t - start) / tau)
  task automatic integrate_segment(input int i, input real v_start);
    real w;
    real a;
    real b;
    real s;
    real q;
    real pulse_re;
    real pulse_im;
    real rotated_re;
    real rotated_im;
    real v_final;

    a = segment_start_ps[i];
    b = a + segment_length_ps[i];
    v_final = segment_final_v[i];
    for (int n = 1; n <= HARMONICS; n++) begin
      w = 2.0 * PI * n / period_ps;

      // v_final (exp(-jwa) - exp(-jwb)) / jw
      sum_re[n] += v_final * ($sin(w * b) - $sin(w * a)) / w;
      sum_im[n] += v_final * ($cos(w * b) - $cos(w * a)) / w;

      // (v_start - v_final) exp(-jwa) (1 - exp(-(s + jw) L)) / (s + jw), s = 1 / tau
      if (segment_tau_ps[i] > 0.0) begin
        s = 1.0 / segment_tau_ps[i];
        q = $exp(-s * segment_length_ps[i]);
        pulse_re = 1.0 - q * $cos(w * segment_length_ps[i]);
        pulse_im = q * $sin(w * segment_length_ps[i]);
        rotated_re = $cos(w * a) * pulse_re + $sin(w * a) * pulse_im;
        rotated_im = $cos(w * a) * pulse_im - $sin(w * a) * pulse_re;
        sum_re[n] += (v_start - v_final) * (rotated_re * s + rotated_im * w) / (s * s + w * w);
        sum_im[n] += (v_start - v_final) * (rotated_im * s - rotated_re * w) / (s * s + w * w);
      end
    end
  endtask

  function automatic real magnitude(input int n);
    return $sqrt(harmonic_re[n] * harmonic_re[n] + harmonic_im[n] * harmonic_im[n]);
  endfunction

  // An ideal staircase has no even harmonics, and the floor only keeps the log finite.
  function automatic real decibels(input real ratio);
    return 20.0 * $log10(ratio > 1e-15 ? ratio : 1e-15);
  endfunction

  // Out starts at rest with every cell off, and the last 16 cycles are judged.
  task automatic tone(input logic [CELLS-1:0] mask, input logic triangle_mode, input int cycles,
                      output real fundamental_mv, output real hd2_dbc, output real hd3_dbc,
                      output real hd5_dbc);
    real v;
    real v_judged;

    if (cycles <= JUDGED_CYCLES) begin
      fail($sformatf("maksin_model: a tone needs more than %0d cycles", JUDGED_CYCLES));
      return;
    end
    if (mask == '0 && !triangle_mode) begin
      fail("maksin_model: the mask selects no cell");
      return;
    end
    build_cycle(mask | {CELLS{triangle_mode}});

    for (int n = 1; n <= HARMONICS; n++) begin
      sum_re[n] = 0.0;
      sum_im[n] = 0.0;
    end
    v = vdd;
    v_judged = v;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      if (cycle == cycles - JUDGED_CYCLES)
        v_judged = v;
      for (int i = 0; i < segment_count; i++) begin
        if (cycle >= cycles - JUDGED_CYCLES)
          integrate_segment(i, v);
        v = settle(v, segment_final_v[i], segment_tau_ps[i], segment_length_ps[i]);
      end
    end
    if (absolute(v - v_judged) > 1e-6) begin
      fail($sformatf("maksin_model: out has not settled in %0d cycles", cycles));
      return;
    end

    for (int n = 1; n <= HARMONICS; n++) begin
      harmonic_re[n] = sum_re[n] / (JUDGED_CYCLES * period_ps);
      harmonic_im[n] = sum_im[n] / (JUDGED_CYCLES * period_ps);
    end

    fundamental_mv = 2000.0 * magnitude(1);
    hd2_dbc = decibels(magnitude(2) / magnitude(1));
    hd3_dbc = decibels(magnitude(3) / magnitude(1));
    hd5_dbc = decibels(magnitude(5) / magnitude(1));
  endtask

  // port-level face
  // Each rising clock edge schedules one pulse per cell, and a pulse may end after the next edge.
  // Cells turn off duty * T after the rising edge, as in the tone face, so the falling edge of
  // clk is not used and the testbench clock should run at period_ns.
  /* verilator lint_off ZERODLY */
  for (genvar k = 0; k < CELLS; k++) begin : units
    logic pulse;

    always @(posedge clk) begin
      pulse <= #(clock_to_tap0_ps + on_ps(k)) 1'b1;
      pulse <= #(clock_to_tap0_ps + off_ps(k)) 1'b0;
    end

    assign conducting[k] = pulse & (en[k] | triangle);
  end
  /* verilator lint_on ZERODLY */

  task automatic restart_output();
    event_ps = $realtime;
    load_state(conducting, event_final_v, event_tau_ps);
    event_v = event_final_v;
    out = event_v;
  endtask

  initial
    if (!loaded) begin : defaults
      string file;

      set_ideal();
      if ($value$plusargs("model_params=%s", file))
        load_params(file);
    end

  always @(conducting)
    if (loaded) begin
      event_v = settle(event_v, event_final_v, event_tau_ps, $realtime - event_ps);
      event_ps = $realtime;
      load_state(conducting, event_final_v, event_tau_ps);
      event_v = settle(event_v, event_final_v, event_tau_ps, 0.0);
      out = event_v;
    end

  always begin
    #10;
    out = settle(event_v, event_final_v, event_tau_ps, $realtime - event_ps);
  end

endmodule
