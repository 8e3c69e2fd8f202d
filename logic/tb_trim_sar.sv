// tb_trim_sar: self-checking testbench of the trim search, RTL or gates (define GATES)
//
// The replica's half-LSB offset is in the comparator model (cmp = rep < need + 0.5): truncation by the
// search then rounds, so a search must return round(need), clamped to 0..31. Outputs are sampled at
// the falling clock edge, half a period after the edge that moved them.
`timescale 1ns / 1ps

module tb_trim_sar;
    parameter int RESET_CODE = 12;   // the value synthesised into the gate netlist
    localparam real T_CLK = 50.0;    // 20 MHz
    localparam int  WAIT_MAX = 100;  // clocks allowed for one search before it counts as hung
    // clock edges from cal rising to done rising: 2 synchroniser + 1 start + 15 (bit 4: 6 reset, 8
    // integrate, 1 decide) + 4 x 11 (bits 3..0); the last edge loads sensed and raises done
    localparam int  CAL_CLOCKS = 62;

    logic       clk = 1'b0, rst_n = 1'b0, cal = 1'b0, test_en = 1'b0, cmp = 1'b0;
    logic [4:0] force_code = 5'd0;
    logic [4:0] trim, sensed, rep;
    logic       reset, cmp_clk, sense_en, done;

`ifdef GATES
    trim_sar dut (.*);
`else
    trim_sar #(.RESET_CODE(RESET_CODE)) dut (.*);
`endif

    always #(T_CLK / 2) clk = ~clk;

    // ---- comparator model ----
    real need = 0.0;
    int  cmp_mode = 0;  // 0: model, 1: stuck high, 2: stuck low
    always @(posedge cmp_clk)
        cmp <= #2 (cmp_mode == 1) ? 1'b1 : (cmp_mode == 2) ? 1'b0 : (real'(rep) < need + 0.5);

    // ---- bookkeeping ----
`include "check.svh"

    int unsigned edges = 0;   // rising clock edges since time 0
    always @(posedge clk) edges++;

    // ---- protocol monitor ----
    bit          mon_on = 0;          // set after the first reset
    bit          rst_seen = 0;        // rst_n fell since the last sample
    always @(negedge rst_n) rst_seen = 1;
    logic        prev_done, prev_sense_en;
    logic [4:0]  prev_sensed;
    int unsigned done_edge = 0;       // edge on which done last rose
    int unsigned load_edge = 0;       // edge on which sensed last changed
    int unsigned n_searches = 0;
    bit          in_search = 0;
    int          k = 0;               // clock period within the search, 0 = the one after the start edge
    logic [4:0]  model_code;          // decided bits, from the comparator's answers
    string       proto_err;           // first protocol error of the search under way
    int          idle_errs = 0, sensed_errs = 0, trim_errs = 0;

    // expected (reset, cmp_clk, bit) in period k of a search (0 <= k < 59)
    task automatic expect_at(input int k, output logic r, output logic c, output int b);
        int j, r_len;
        if (k < 15) begin b = 4; j = k; r_len = 6; end
        else begin b = 3 - (k - 15) / 11; j = (k - 15) % 11; r_len = 2; end
        r = j < r_len;
        c = j == r_len + 8;
    endtask

    task automatic end_search();
        n_searches++;
        check(proto_err == "", $sformatf("search %0d protocol: %s", n_searches, proto_err));
        in_search = 0;
    endtask

    always @(negedge clk) if (mon_on) begin
        if (rst_seen) begin
            rst_seen  = 0;
            in_search = 0;  // an aborted search is judged by the reset case
        end else begin
            if (sensed !== prev_sensed) begin
                load_edge = edges;
                if (!(done === 1'b1 && prev_done === 1'b0)) begin
                    sensed_errs++;
                    $display("FAIL at %0t ns: sensed changed %0d -> %0d on edge %0d without done rising",
                             $time, prev_sensed, sensed, edges);
                end
            end
            if (done === 1'b1 && prev_done !== 1'b1) done_edge = edges;
            if (!in_search && sense_en === 1'b1 && prev_sense_en !== 1'b1) begin
                in_search  = 1;
                k          = 0;
                model_code = 5'd0;
                proto_err  = "";
            end
            if (in_search) begin
                logic r, c;
                int   b;
                logic [4:0] trial;
                if (k < 59) begin
                    expect_at(k, r, c, b);
                    trial = model_code | (5'd1 << b);
                    if (proto_err == "" && !(sense_en === 1'b1 && done === 1'b0 && reset === r
                                             && cmp_clk === c && rep === trial))
                        proto_err = $sformatf({"period %0d (bit %0d): sense_en=%b done=%b reset=%b cmp_clk=%b ",
                                               "rep=%0d, expected 1 0 %b %b %0d"},
                                              k, b, sense_en, done, reset, cmp_clk, rep, r, c, trial);
                    if (c) model_code[b] = cmp;  // the answer the flop takes at the next edge
                    k++;
                end else begin
                    if (proto_err == "" && !(sense_en === 1'b0 && done === 1'b1 && reset === 1'b1
                                             && cmp_clk === 1'b0 && sensed === model_code
                                             && done_edge == edges))
                        proto_err = $sformatf({"end: sense_en=%b done=%b reset=%b cmp_clk=%b sensed=%0d, ",
                                               "expected 0 1 1 0 %0d"},
                                              sense_en, done, reset, cmp_clk, sensed, model_code);
                    end_search();
                end
            end else if (!(sense_en === 1'b0 && reset === 1'b1 && cmp_clk === 1'b0 && rep === sensed)) begin
                idle_errs++;
                if (idle_errs <= 5)
                    $display("FAIL at %0t ns: between searches sense_en=%b reset=%b cmp_clk=%b rep=%0d sensed=%0d",
                             $time, sense_en, reset, cmp_clk, rep, sensed);
            end
            if (trim !== (test_en ? force_code : sensed)) begin
                trim_errs++;
                if (trim_errs <= 5)
                    $display("FAIL at %0t ns: trim=%0d with test_en=%b force=%0d sensed=%0d",
                             $time, trim, test_en, force_code, sensed);
            end
        end
        prev_done     = done;
        prev_sense_en = sense_en;
        prev_sensed   = sensed;
    end

    // ---- stimulus helpers ----
    int unsigned cal_edge = 0;   // edges counted when cal last rose
    int          cal_clocks_ref = -1;

    task automatic raise_cal();  // 13 ns after a rising edge: asynchronous to the clock
        @(posedge clk);
        #13 cal = 1'b1;
    endtask

    // One search: cal rises, then wait (bounded) for done. recal: pulse cal twice more during it.
    // Returns the clock edges from cal rising to done rising, or -1 when done never rose.
    task automatic search(input real n, input int mode, input bit recal, output int clocks);
        need     = n;
        cmp_mode = mode;
        raise_cal();
        cal_edge = edges;
        clocks   = -1;
        for (int i = 0; i < WAIT_MAX && clocks < 0; i++) begin
            @(negedge clk);
            if (i == 3) cal = 1'b0;
            if (recal && (i == 20 || i == 45)) cal = 1'b1;
            if (recal && (i == 22 || i == 47)) cal = 1'b0;
            if (done_edge > cal_edge) clocks = done_edge - cal_edge;
        end
        cal = 1'b0;
    endtask

    // A normal search and its checks: the result, the clock count, done and sensed afterwards.
    task automatic normal(input real n, input int mode, input logic [4:0] want, input string what,
                          input bit recal = 0);
        int clocks;
        logic [4:0] old_code = sensed;
        search(n, mode, recal, clocks);
        check(clocks > 0, $sformatf("%s: done never rose within %0d clocks", what, WAIT_MAX));
        if (clocks <= 0) return;
        check(sensed === want, $sformatf("%s: sensed=%0d, expected %0d", what, sensed, want));
        check(clocks == CAL_CLOCKS, $sformatf("%s: cal_clocks=%0d, expected %0d", what, clocks, CAL_CLOCKS));
        if (cal_clocks_ref < 0) begin
            cal_clocks_ref = clocks;
            $display("cal_clocks = %0d (clock edges from CAL rising to DONE rising)", clocks);
        end
        if (want !== old_code)
            check(load_edge == done_edge, $sformatf("%s: sensed loaded on edge %0d, done rose on edge %0d",
                                                    what, load_edge, done_edge));
        // after done: nothing moves, a cal that arrived during the search starts nothing
        repeat (recal ? 80 : 10) @(negedge clk);
        check(done === 1'b1 && sense_en === 1'b0 && sensed === want,
              $sformatf("%s, after done: done=%b sense_en=%b sensed=%0d", what, done, sense_en, sensed));
    endtask

    // the reset state, read while rst_n is low or just after
    task automatic check_reset_state(input string what);
        check(sensed === RESET_CODE[4:0] && done === 1'b0 && sense_en === 1'b0 && reset === 1'b1
              && cmp_clk === 1'b0 && rep === RESET_CODE[4:0],
              $sformatf("%s: sensed=%0d done=%b sense_en=%b reset=%b cmp_clk=%b rep=%0d, expected %0d 0 0 1 0 %0d",
                        what, sensed, done, sense_en, reset, cmp_clk, rep, RESET_CODE, RESET_CODE));
    endtask

    task automatic comb_check(input logic [4:0] want, input string what);
        #5 check(trim === want, $sformatf("test_en: %s: trim=%0d, expected %0d", what, trim, want));
    endtask

    // ---- cases ----
    initial begin
        int clocks;
        // reset at power-up
        #(3 * T_CLK + 7);
        check_reset_state("rst_n low");
        rst_n = 1'b1;
        @(negedge clk);
        prev_done = done; prev_sense_en = sense_en; prev_sensed = sensed;
        mon_on = 1;
        repeat (5) @(negedge clk);
        check_reset_state("after reset, no cal");
        check(trim === RESET_CODE[4:0], $sformatf("after reset: trim=%0d", trim));

        // normal searches: result = round(need), clamped to 0..31
        normal( 0.2, 0,  0, "need 0.2");
        normal(11.4, 0, 11, "need 11.4");
        normal(11.6, 0, 12, "need 11.6");
        normal(30.7, 0, 31, "need 30.7");
        normal(31.6, 0, 31, "need 31.6");
        normal(-0.4, 0,  0, "need -0.4");
        normal( 7.3, 0,  7, "need 7.3");
        normal(15.6, 0, 16, "need 15.6");
        normal(16.4, 0, 16, "need 16.4");
        normal(21.2, 0, 21, "need 21.2");
        normal( 1.5, 0,  1, "need 1.5 (exact half rounds down)");
        normal(26.9, 0, 27, "need 26.9");

        // comparator stuck: the code saturates, never wraps
        normal( 5.0, 1, 31, "cmp stuck high");
        normal( 5.0, 2,  0, "cmp stuck low");
        normal(40.0, 0, 31, "need 40 (far above the range)");

        // cal during a search: ignored, same result and clock count, no second search
        normal(20.3, 0, 20, "cal during search", 1);

        // rst_n low in the middle of a search
        normal(25.2, 0, 25, "before reset");
        need = 4.8; cmp_mode = 0;
        raise_cal();
        repeat (30) @(negedge clk);
        cal = 1'b0;
        check(sense_en === 1'b1, "reset case: search not running 30 clocks after cal");
        #7 rst_n = 1'b0;
        #3 check_reset_state("rst_n low during search");
        repeat (2) @(negedge clk);
        #11 rst_n = 1'b1;
        repeat (12) @(negedge clk);
        check_reset_state("12 clocks after reset, no cal");
        // the search returns the reset code: sensed does not move, done must still rise (R4)
        normal(real'(RESET_CODE) + 0.2, 0, RESET_CODE[4:0], "first cal after reset, result = reset code");
        normal(4.8, 0, 5, "second cal after reset");

        // test mode: trim follows force (combinational), the search still writes sensed
        @(negedge clk);
        #5 force_code = 5'd21; test_en = 1'b1;
        comb_check(21, "test_en=1, force=21");
        force_code = 5'd3;
        comb_check(3, "force changed to 3");
        test_en = 1'b0;
        comb_check(5, "test_en=0, sensed=5");
        test_en = 1'b1; force_code = 5'd17;
        comb_check(17, "test_en=1, force=17");
        normal(28.6, 0, 29, "search in test mode");
        check(trim === 5'd17, $sformatf("test_en: after search in test mode trim=%0d, expected force 17", trim));
        @(negedge clk);
        #5 test_en = 1'b0;
        comb_check(29, "test_en=0 after the search");
        normal(11.6, 0, 12, "search after test mode");

        // the monitor's tallies
        check(n_searches == 21, $sformatf("monitor saw %0d complete searches, expected 21", n_searches));
        check(sensed_errs == 0, $sformatf("sensed changed %0d times without done rising", sensed_errs));
        check(idle_errs == 0, $sformatf("%0d idle clocks with reset/cmp_clk/sense_en/rep wrong", idle_errs));
        check(trim_errs == 0, $sformatf("%0d clocks with trim != (test_en ? force : sensed)", trim_errs));

        $display("failures = %0d", n_fail);
        $display("%0d passed, %0d failed", n_pass, n_fail);
        if (n_fail > 0) $fatal(1, "trim_sar testbench failed");
        $finish;
    end

    initial begin  // bound on the whole run
        #(100us);
        $display("FAIL: testbench did not finish within 100 us");
        $display("failures = %0d", n_fail + 1);
        $display("%0d passed, %0d failed", n_pass, n_fail + 1);
        $fatal(1, "trim_sar testbench hung");
    end
endmodule
