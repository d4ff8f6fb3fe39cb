// Sine masks of the controller's package, one line a setting, for the model records
module print_masks;
  import maksin_pkg::*;

  initial begin
    for (int steps = MIN_STEPS; steps <= MAX_STEPS; steps++)
      $display("%0d %08h", steps, sine_mask(steps));
    $finish;
  end
endmodule
