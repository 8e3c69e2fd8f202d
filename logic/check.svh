// check: a self-checking testbench's count of passes and failures
// Each failure is printed on its own line; the testbench ends with `failures = N`.
int n_pass = 0, n_fail = 0;
task automatic check(input bit ok, input string what);
    if (ok) n_pass++;
    else begin
        n_fail++;
        $display("FAIL at %0t ns: %s", $time, what);
    end
endtask
