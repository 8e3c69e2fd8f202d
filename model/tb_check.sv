// tb_check: self-checking bench of the real-number model
//
// Block figures: the model bench's at tt (A0 58.27 dB, f_t 34.48 MHz, tau_lead 4.154 ns, switches' tau
// 0.367 ns, no comparator offset). Each failure is printed on its own line; the run ends with `failures = N`.
`timescale 1ns / 1ps

module tb_check;
    localparam real PI     = 3.14159265358979;
    localparam real CSCALE = 0.9536;
    localparam real TOL_IDEAL = 0.05;   // %, ideal op-amps: the synthesis' capacitors are given to 5 digits
    localparam real OPAMP_LO  = -4.0;   // %, the tt op-amp and switches against ideal ones: omega_t 30 to 50
    localparam real OPAMP_HI  = 0.5;    //    times the edge lowers it a little; the phase lead keeps it from peaking up

`include "harness.svh"
`include "check.svh"

    task automatic tt_figures();
        dut.rc_rho   = 1.0;
        dut.a0       = 10.0 ** (58.266 / 20.0);
        dut.wt       = 2 * PI * 34.475e6;
        dut.tau_lead = 4.1541e-9;
        dut.vos_cmp  = 0.0;
        dut.tau_sw   = 0.367e-9;
    endtask

    function automatic real t_code(input int c);
        return 0.70 + c * 0.65 / 31;
    endfunction

    // the model's best code: its edge nearest 1 MHz. The edges fall with the code: from the code that
    // ideal op-amps would give, step towards 1 MHz until it lies between two codes.
    function automatic int best_code();
        int c = int'((0.94 / (CSCALE * dut.rc_rho) - 0.70) * 31 / 0.65);
        real e, en;
        c = c < 0 ? 0 : c > 31 ? 31 : c;
        e = dut.edge_of(c);
        if (e > 1.0e6) begin
            while (c < 31) begin
                en = dut.edge_of(c + 1);
                if (en <= 1.0e6) return (e - 1.0e6 < 1.0e6 - en) ? c : c + 1;
                c++;
                e = en;
            end
        end else begin
            while (c > 0) begin
                en = dut.edge_of(c - 1);
                if (en > 1.0e6) return (en - 1.0e6 < 1.0e6 - e) ? c - 1 : c;
                c--;
                e = en;
            end
        end
        return c;
    endfunction

    // one calibration: CAL up half a period after an edge; the clocks from there to DONE's rise (it falls
    // when the search starts); CAL down again
    task automatic calibrate(output int clocks);
        bit started = 0;
        @(negedge clk);
        cal = 1'b1;
        clocks = 0;
        while (!(started && done) && clocks < 100) begin
            @(posedge clk);
            clocks++;
            #1 if (dut.sense_en) started = 1;
        end
        @(negedge clk);
        cal = 1'b0;
    endtask

    // CAL raised at an RC product, left high for a number of clocks
    task automatic raise_cal(real at_rho, int n);
        dut.rc_rho = at_rho;
        @(negedge clk);
        cal = 1'b1;
        repeat (n) @(posedge clk);
        #1;
    endtask

    real rho, e, e0, ideal;
    int c, k, clocks, best, prev;
    bit mono;
    int k_list[4] = '{0, 7, 19, 31};   // forced codes

    initial begin
        // ---- the edge over all 32 codes ----
        // ideal op-amps: the synthesis' 1 MHz at t = 1, so 0.94/(CSCALE t(code)) MHz
        tt_figures();
        dut.a0 = 1.0e12;
        dut.wt = 1.0e18;
        dut.tau_lead = 0.0;
        dut.tau_sw = 0.0;
        for (c = 0; c < 32; c++) begin
            ideal = 1.0e6 * 0.94 / (CSCALE * t_code(c));
            e = dut.edge_of(c);
            check($abs(100.0 * (e - ideal) / ideal) <= TOL_IDEAL,
                  $sformatf("ideal op-amps, code %0d: edge %.2f kHz, the synthesis' %.2f kHz", c, e / 1e3, ideal / 1e3));
        end
        // ideal op-amps: the edge goes as 1/(R C), rc_rho 1.25
        dut.rc_rho = 1.25;
        for (c = 0; c < 32; c += 31) begin
            ideal = 1.0e6 * 0.94 / (CSCALE * t_code(c) * 1.25);
            e = dut.edge_of(c);
            check($abs(100.0 * (e - ideal) / ideal) <= TOL_IDEAL,
                  $sformatf("ideal op-amps, RC x1.25, code %0d: edge %.2f kHz, against %.2f kHz", c, e / 1e3, ideal / 1e3));
        end
        // the switches carry only the bits: at code 0 their tau does not move the edge, at code 31 it lowers it
        tt_figures();
        e0 = dut.edge_of(0);
        ideal = dut.edge_of(31);
        dut.tau_sw = 1.5e-9;
        e = dut.edge_of(0);
        check($abs(e - e0) <= 1e-6 * e0, $sformatf("switches' tau at code 0: edge %.4f kHz, %.4f kHz without", e / 1e3, e0 / 1e3));
        e = dut.edge_of(31);
        check(e < ideal, $sformatf("switches' tau 1.5 ns at code 31: edge %.2f kHz, not under %.2f kHz", e / 1e3, ideal / 1e3));
        // the tt op-amp, lead and switches: near the ideal edge, falling with the code
        tt_figures();
        mono = 1;
        e0 = 1.0e12;
        for (c = 0; c < 32; c++) begin
            ideal = 1.0e6 * 0.94 / (CSCALE * t_code(c));
            e = dut.edge_of(c);
            check(100.0 * (e - ideal) / ideal >= OPAMP_LO && 100.0 * (e - ideal) / ideal <= OPAMP_HI,
                  $sformatf("tt op-amp and switches, code %0d: edge %.2f kHz, %.2f %% from ideal op-amps' (%.1f to %.1f)",
                            c, e / 1e3, 100.0 * (e - ideal) / ideal, OPAMP_LO, OPAMP_HI));
            if (e >= e0) mono = 0;
            e0 = e;
        end
        check(mono, "tt op-amp and switches: the edge does not fall at every code step");

        // ---- reset (the flops take it at the first clock edge: rst_n is low from time 0, no edge) ----
        #40;
        check(sensed == 5'd12 && trim == 5'd12 && !done, $sformatf("in reset: sensed %0d trim %0d done %b", sensed, trim, done));
        #60 rst_n = 1'b1;
        #100;
        check(sensed == 5'd12 && trim == 5'd12 && !done && !dut.sense_en,
              $sformatf("after reset: sensed %0d trim %0d done %b sense_en %b", sensed, trim, done, dut.sense_en));
        check($abs(f_edge - dut.edge_of(12)) < 1.0, "after reset: f_edge is not the edge of code 12");

        // ---- TEST_EN: trim and the edge follow FORCE; sensed is kept ----
        foreach (k_list[i]) begin
            @(negedge clk);
            force_code = k_list[i];
            test_en = 1'b1;
            #1;
            check(trim == k_list[i] && $abs(f_edge - dut.edge_of(k_list[i])) < 1.0 && sensed == 5'd12,
                  $sformatf("TEST_EN, FORCE %0d: trim %0d, sensed %0d", k_list[i], trim, sensed));
        end
        @(negedge clk);
        test_en = 1'b0;
        #1;
        check(trim == sensed, "TEST_EN low: trim is not sensed");

        // ---- calibration over RC 0.70 to 1.35 of nominal, steps of 0.005 ----
        for (k = 0; k <= 130; k++) begin
            rho = 0.70 + 0.005 * k;
            dut.rc_rho = rho;
            calibrate(clocks);
            best = best_code();
            check(done && clocks <= 64, $sformatf("RC x%.3f: DONE after %0d clocks", rho, clocks));
            check(trim == sensed, $sformatf("RC x%.3f: trim %0d, sensed %0d", rho, trim, sensed));
            check(sensed >= best - 1 && sensed <= best + 1,
                  $sformatf("RC x%.3f: sensed %0d, the model's best code %0d", rho, sensed, best));
        end

        // ---- a search under TEST_EN: trim stays forced, sensed still found ----
        dut.rc_rho = 1.0;
        @(negedge clk);
        force_code = 5'd3;
        test_en = 1'b1;
        fork
            calibrate(clocks);
            repeat (40) begin
                @(posedge clk);
                #1 if (trim != 5'd3) begin check(0, $sformatf("TEST_EN during a search: trim %0d", trim)); break; end
            end
        join
        best = best_code();
        check(done && sensed >= best - 1 && sensed <= best + 1 && trim == 5'd3,
              $sformatf("search under TEST_EN: sensed %0d (best %0d), trim %0d", sensed, best, trim));
        @(negedge clk);
        test_en = 1'b0;

        // ---- CAL held high: one search, no second ----
        raise_cal(0.8, 100);
        check(done && !dut.sense_en, $sformatf("CAL held: done %b, sense_en %b after 100 clocks", done, dut.sense_en));
        prev = sensed;
        @(negedge clk);
        cal = 1'b0;

        // ---- reset in the middle of a search: aborted, sensed back to 12 ----
        raise_cal(1.3, 30);
        check(dut.sense_en && !done, "mid-search: no search running 30 clocks after CAL");
        #10 rst_n = 1'b0;
        #1;
        check(!done && !dut.sense_en && sensed == 5'd12 && trim == 5'd12,
              $sformatf("reset mid-search: done %b, sense_en %b, sensed %0d", done, dut.sense_en, sensed));
        cal = 1'b0;
        #100 rst_n = 1'b1;
        // and a search after it
        calibrate(clocks);
        best = best_code();
        check(done && sensed >= best - 1 && sensed <= best + 1,
              $sformatf("search after the reset: sensed %0d, best %0d", sensed, best));

        $display("%0d passed, %0d failed", n_pass, n_fail);
        $display("failures = %0d", n_fail);
        $finish;
    end

endmodule
