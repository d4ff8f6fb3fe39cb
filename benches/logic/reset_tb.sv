// Controller outputs during and after reset, from unknown and random inputs
`timescale 1ps/1fs

module reset_tb;

  localparam time PERIOD = 10000;
  localparam int SAMPLES_IN_RESET = 40;
  localparam int SAMPLES_AFTER_RESET = 200;

  logic        clk;
  logic        rst;
  logic [4:0]  steps;
  logic [1:0]  mode;
  logic [31:0] raw_mask;
  logic [31:0] en;
  logic        triangle;
  logic [31:0] sel;

  int          unknown_bits;
  logic [31:0] random_state;

  maksin_ctrl controller (
    .clk, .rst, .steps, .mode, .raw_mask, .en, .triangle, .sel
  );

  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  function automatic int count_unknown(logic [64:0] value);
    int count = 0;
    for (int i = 0; i < 65; i++)
      if (value[i] === 1'bx || value[i] === 1'bz)
        count++;
    return count;
  endfunction

  // xorshift32, fixed seed
  task automatic draw(output logic [31:0] value);
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    value = random_state;
  endtask

  // Inputs random, or unknown in part or whole
  task automatic scramble_inputs(bit allow_unknown);
    logic [31:0] value;

    draw(value);
    steps = value[4:0];
    mode = value[6:5];
    draw(raw_mask);
    if (allow_unknown) begin
      case (value[9:8])
        2'd0: begin steps = 'x; mode = 'x; raw_mask = 'x; end
        2'd1: begin mode = 'x; raw_mask[31:16] = 'x; end
        2'd2: steps = 'x;
        default: raw_mask = 'z;
      endcase
    end
  endtask

  initial begin
    unknown_bits = 0;
    random_state = 32'h6B43A9B5;
    rst = 1'bx;
    steps = 'x;
    mode = 'x;
    raw_mask = 'x;

    // Reset is asserted before the first clock edge. A register that reset misses is then
    // still unknown, even one that the clock loads with known values later.
    #(PERIOD / 4);
    rst = 1'b1;
    #1;
    unknown_bits += count_unknown({sel, triangle, en});

    // in reset, with the clock running and the inputs unknown or random
    for (int i = 0; i < SAMPLES_IN_RESET; i++) begin
      scramble_inputs(1'b1);
      #(PERIOD / 4 + 7);
      unknown_bits += count_unknown({sel, triangle, en});
    end

    // released between edges, with random inputs from then on
    scramble_inputs(1'b0);
    #(PERIOD / 4);
    rst = 1'b0;
    for (int i = 0; i < SAMPLES_AFTER_RESET; i++) begin
      #(PERIOD / 4 + 7);
      unknown_bits += count_unknown({sel, triangle, en});
      scramble_inputs(1'b0);
    end

    $display("reset_unknown_bits = %0d", unknown_bits);
    $finish;
  end
endmodule
