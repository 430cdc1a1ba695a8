// Check counter shared by the acknowledge logic's benches

int checks   = 0;
int failures = 0;

task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
        failures++;
        $display("FAIL %0.1f ns: %s", $realtime, what);
    end
endtask
