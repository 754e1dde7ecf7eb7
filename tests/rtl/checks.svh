// Testbench checks

  int checks = 0;
  int failures = 0;

  // Count a check and show the first failures
  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 20) $display("FAIL %s at %0t ps", what, $time);
    end
  endtask

  // Print the line that the test reads, and stop
  task automatic finish_checks();
    $display("RESULT checks=%0d failures=%0d", checks, failures);
    $finish;
  endtask
