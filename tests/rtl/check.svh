// Pass and fail counts of a self-checking testbench, included inside its module.
int passed = 0, failed = 0;

task automatic check(input bit ok, input string what);
  if (ok) passed++;
  else begin
    failed++;
    $display("FAIL %0t %s", $time, what);
  end
endtask
