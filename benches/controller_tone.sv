// Controller with a stepped setting, run inside the whole circuit by d_cosim
`timescale 1ps/1fs

module controller_tone
  import maksin_pkg::*;
(
  input  logic            clk,
  input  logic            rst,
  output logic [TAPS-1:0] sel
);

  localparam int LOCK_CYCLES = 60;
  localparam int STEP_CYCLES = 10;
  localparam int LAST_STEP = 12;

  logic [TAPS-1:0] en;
  logic       triangle;
  logic [4:0] steps;
  logic [1:0] mode;
  logic [4:0] applied_steps;
  logic [1:0] applied_mode;
  int         cycle;
  int         step;
  int         log;

  maksin_ctrl controller (
    .clk, .rst, .steps, .mode, .raw_mask('0), .en, .triangle, .sel
  );

  // N 17 while the loop locks, then N 9 to 19, triangle and off, one step every STEP_CYCLES
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      cycle <= 0;
      step <= -1;
    end else if (cycle + 1 < (step < 0 ? LOCK_CYCLES : STEP_CYCLES) || step == LAST_STEP) begin
      cycle <= cycle + 1;
    end else begin
      cycle <= 0;
      step <= step + 1;
    end
  end

  always_comb begin
    steps = 5'd17;
    mode = MODE_OFF;
    if (step < 11) begin
      mode = MODE_SINE;
      if (step >= 0)
        steps = 5'(9 + step);
    end else if (step == 11) begin
      mode = MODE_TRIANGLE;
    end
  end

  // the setting that the controller sampled, for the log
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      applied_steps <= '0;
      applied_mode <= MODE_OFF;
    end else begin
      applied_steps <= steps;
      applied_mode <= mode;
    end
  end

  // Each change of the controller's outputs is logged with its time in ps, for the measurement script.
  initial log = $fopen("controller_tone.steps", "w");

  always @(en or triangle or sel) begin
    $fdisplay(log, "%0.1f %0d %0d %h %b", $realtime, applied_mode, applied_steps, en, triangle);
    $fflush(log);
  end

endmodule
