// Case reporting for the logic benches

int failures = 0;

task automatic report(input string name, input bit passed, input string detail);
  if (passed) begin
    $display("PASS %s", name);
  end else begin
    $display("FAIL %s: %s", name, detail);
    failures++;
  end
endtask
