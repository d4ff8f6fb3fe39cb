// The controller selects which unit cells of Maksin take part in the tone. Every rising edge of
// the tone clock samples the amplitude setting N, the mode and the raw mask and decodes them
// straight into the registers that drive en, triangle and the array's selects, so the analog pins
// change only just after a rising edge and never glitch. The mode is 0 for off, 1 for sine, 2 for
// triangle (en low, triangle high) and 3 for the raw mask. Each select is its en bit or triangle,
// decoded before the register rather than gated after it. Reset, the off mode and any N outside
// 9 to 19 in sine mode turn every cell off (en, triangle and sel low, out at vdd).

module maksin_ctrl
  import maksin_pkg::*;
(
  input  logic              clk,
  input  logic              rst,
  input  logic [4:0]        steps,
  input  logic [1:0]        mode,
  input  logic [TAPS-1:0]   raw_mask,
  output logic [TAPS-1:0]   en,
  output logic              triangle,
  output logic [TAPS-1:0]   sel
);

  logic [TAPS-1:0] sine_masks [MIN_STEPS:MAX_STEPS];
  logic [TAPS-1:0] next_en;
  logic            next_triangle;

  // sine masks, constants at elaboration
  for (genvar s = MIN_STEPS; s <= MAX_STEPS; s++) begin : g_sine
    localparam logic [TAPS-1:0] MASK = sine_mask(s);
    assign sine_masks[s] = MASK;
  end

  // decode
  always_comb begin
    next_en = '0;
    next_triangle = 1'b0;
    case (mode)
      MODE_OFF: ;
      MODE_SINE:
        if (int'(steps) >= MIN_STEPS && int'(steps) <= MAX_STEPS)
          next_en = sine_masks[steps];
      MODE_TRIANGLE:
        next_triangle = 1'b1;
      MODE_RAW:
        next_en = raw_mask;
    endcase
  end

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      en <= '0;
      triangle <= 1'b0;
      sel <= '0;
    end else begin
      en <= next_en;
      triangle <= next_triangle;
      sel <= next_en | {TAPS{next_triangle}};
    end
  end

endmodule
