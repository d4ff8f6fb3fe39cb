// Checks shared by the model tests
int failures;

function automatic bit near(input real value, input real expected, input real tolerance);
  return value - expected <= tolerance && expected - value <= tolerance;
endfunction

task automatic check(input string name, input real value, input real expected,
                     input real tolerance);
  if (near(value, expected, tolerance))
    $display("ok    %s = %.6g, expected %.6g", name, value, expected);
  else begin
    failures++;
    $display("FAIL  %s = %.6g, expected %.6g within %.3g", name, value, expected, tolerance);
  end
endtask

task automatic check_true(input string name, input bit condition);
  if (condition)
    $display("ok    %s", name);
  else begin
    failures++;
    $display("FAIL  %s", name);
  end
endtask

task automatic finish_test(input string name);
  if (failures > 0)
    $fatal(1, "%s: %0d checks failed", name, failures);
  else begin
    $display("%s passed", name);
    $finish(0);
  end
endtask
