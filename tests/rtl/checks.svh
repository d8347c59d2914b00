// pass and fail counts of a self-checking test, included in its module
int passed = 0;
int failed = 0;

task automatic check(input bit condition, input string name);
  if (condition)
    passed++;
  else begin
    failed++;
    $display("FAIL %s at %0t ps", name, $time);
  end
endtask
