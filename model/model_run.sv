// Maksin model benches: one tone, or the HD3 yield over mismatch draws
`timescale 1ps/1fs

module model_run;

  localparam int MAX_DRAWS = 10000;

  logic clk = 1'b0;
  logic [31:0] en = '0;
  logic triangle = 1'b0;
  real out;

  maksin_model model (.clk(clk), .en(en), .triangle(triangle), .out(out));

  real hd3_draws [0:MAX_DRAWS-1];

  // plusargs
  function automatic bit is_hex(input string text);
    if (text.len() == 0 || text.len() > 8)
      return 1'b0;
    for (int i = 0; i < text.len(); i++)
      if (!(text[i] >= "0" && text[i] <= "9") && !(text[i] >= "a" && text[i] <= "f") &&
          !(text[i] >= "A" && text[i] <= "F"))
        return 1'b0;
    return 1'b1;
  endfunction

  function automatic bit is_count(input string text);
    if (text.len() == 0 || text.len() > 9)
      return 1'b0;
    for (int i = 0; i < text.len(); i++)
      if (!model.is_digit(text[i]))
        return 1'b0;
    return 1'b1;
  endfunction

  // Each reader fails through the model, so that no figure follows a failure.
  task automatic read_number(input string name, output real value);
    string text;

    value = 0.0;
    if (!$value$plusargs({name, "=%s"}, text))
      model.fail($sformatf("model_run: +%s is missing", name));
    else if (!model.is_number(text) || !model.is_finite(text.atoreal()))
      model.fail($sformatf("model_run: +%s=%s is not a number", name, text));
    else
      value = text.atoreal();
  endtask

  task automatic read_count(input string name, output int value);
    string text;

    value = 0;
    if (!$value$plusargs({name, "=%s"}, text))
      model.fail($sformatf("model_run: +%s is missing", name));
    else if (!is_count(text))
      model.fail($sformatf("model_run: +%s=%s is not a whole number", name, text));
    else
      value = text.atoi();
  endtask

  task automatic read_mask(output logic [31:0] mask);
    string text;

    mask = '0;
    if (!$value$plusargs("mask=%s", text)) begin
      model.fail("model_run: +mask is missing");
      return;
    end
    if (text.len() > 2 && text[0] == "0" && (text[1] == "x" || text[1] == "X"))
      text = text.substr(2, text.len() - 1);
    if (!is_hex(text))
      model.fail($sformatf("model_run: +mask=%s is not up to 8 hex digits", text));
    else
      mask = text.atohex();
  endtask

  task automatic sort_draws(input int draws);
    real held;

    for (int i = 1; i < draws; i++) begin
      held = hd3_draws[i];
      for (int m = i; m >= 0; m--)
        if (m > 0 && hd3_draws[m-1] > held)
          hd3_draws[m] = hd3_draws[m-1];
        else begin
          hd3_draws[m] = held;
          break;
        end
    end
  endtask

  // one tone
  task automatic run_tone(input logic [31:0] mask, input logic triangle_mode, input int cycles);
    real fundamental_mv;
    real hd2_dbc;
    real hd3_dbc;
    real hd5_dbc;

    model.tone(mask, triangle_mode, cycles, fundamental_mv, hd2_dbc, hd3_dbc, hd5_dbc);
    if (model.failed)
      return;
    $display("fundamental_mv = %.3f", fundamental_mv);
    $display("hd2_dbc = %.3f", hd2_dbc);
    $display("hd3_dbc = %.3f", hd3_dbc);
    $display("hd5_dbc = %.3f", hd5_dbc);
  endtask

  // HD3 over mismatch draws
  task automatic run_yield(input logic [31:0] mask, input logic triangle_mode, input int cycles);
    int draws;
    int seed;
    int passed;
    real sigma_rise;
    real sigma_fall;
    real sigma_cell;
    real limit_dbc;
    real fundamental_mv;
    real hd2_dbc;
    real hd3_dbc;
    real hd5_dbc;
    real median_dbc;

    read_count("draws", draws);
    read_count("seed", seed);
    read_number("sigma_rise", sigma_rise);
    read_number("sigma_fall", sigma_fall);
    read_number("sigma_cell", sigma_cell);
    limit_dbc = -30.0;
    if ($test$plusargs("limit_dbc="))
      read_number("limit_dbc", limit_dbc);
    if (model.failed)
      return;
    if (draws < 1 || draws > MAX_DRAWS) begin
      model.fail($sformatf("model_run: +draws=%0d is not 1 to %0d", draws, MAX_DRAWS));
      return;
    end
    if (sigma_rise < 0.0 || sigma_fall < 0.0 || sigma_cell < 0.0) begin
      model.fail("model_run: a sigma is negative");
      return;
    end

    model.seed_draws(64'(seed));
    passed = 0;
    for (int d = 0; d < draws && !model.failed; d++) begin
      model.draw_mismatch(sigma_rise, sigma_fall, sigma_cell);
      model.tone(mask, triangle_mode, cycles, fundamental_mv, hd2_dbc, hd3_dbc, hd5_dbc);
      hd3_draws[d] = hd3_dbc;
      if (hd3_dbc <= limit_dbc)
        passed++;
    end
    model.use_nominal();
    if (model.failed)
      return;

    sort_draws(draws);
    if (draws % 2 == 1)
      median_dbc = hd3_draws[draws / 2];
    else
      median_dbc = (hd3_draws[draws / 2 - 1] + hd3_draws[draws / 2]) / 2.0;

    // p99 by nearest rank, ceil(0.99 draws)
    $display("hd3_pass_pct = %.2f", 100.0 * passed / draws);
    $display("hd3_median_dbc = %.3f", median_dbc);
    $display("hd3_p99_dbc = %.3f", hd3_draws[(99 * draws + 99) / 100 - 1]);
    $display("hd3_worst_dbc = %.3f", hd3_draws[draws - 1]);
  endtask

  initial begin : bench
    string params;
    string text;
    logic [31:0] mask;
    logic triangle_mode;
    int cycles;

    if (!$value$plusargs("params=%s", params))
      model.fail("model_run: +params is missing");
    read_mask(mask);

    triangle_mode = 1'b0;
    if ($value$plusargs("triangle=%s", text)) begin
      if (text != "0" && text != "1")
        model.fail($sformatf("model_run: +triangle=%s is not 0 or 1", text));
      triangle_mode = text == "1";
    end

    cycles = 24;
    if ($test$plusargs("cycles="))
      read_count("cycles", cycles);

    if (!model.failed)
      model.load_params(params);
    if (!model.failed) begin
      if ($test$plusargs("yield"))
        run_yield(mask, triangle_mode, cycles);
      else
        run_tone(mask, triangle_mode, cycles);
    end
    if (!model.failed)
      $finish(0);
  end

endmodule
