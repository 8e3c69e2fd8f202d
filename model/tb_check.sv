// tb_check: self-checking bench of the real-number model
`timescale 1ns / 1ps

module tb_check;
    localparam real PI     = 3.14159265358979;
    localparam real CSCALE = 0.9569;
    localparam real TOL_IDEAL = 0.05;   // %, ideal op-amps: the synthesis' capacitors are given to 5 digits
    localparam real OPAMP_LO  = -4.0;   // %, the tt op-amp and switches against ideal ones: omega_t 30 to 50
    localparam real OPAMP_HI  = 0.5;    //    times the edge lowers it a little; the phase lead keeps it from peaking up
    localparam real TOL_TIME  = 0.05;   // dB, the filter in time against its own AC gain
    localparam real AMP       = 0.5;    // V, differential amplitude of the sines and the step
    localparam real VCM       = 0.9;

`include "harness.svh"
`include "check.svh"
`include "tt_figures.svh"

    function automatic real t_code(input int c);
        return 0.70 + c * 0.65 / 31;
    endfunction

    // the model's best code: its edge nearest 1 MHz. The edges fall with the code: from the code that
    // ideal op-amps would give, step towards 1 MHz until it lies between two codes.
    function automatic int best_code();
        int c = int'((0.94 / (CSCALE * dut.rc_rho) - 0.70) * 31 / 0.65);
        real e, en;
        c = c < 0 ? 0 : c > 31 ? 31 : c;
        e = dut.edge_of(c, 0);
        if (e > 1.0e6) begin
            while (c < 31) begin
                en = dut.edge_of(c + 1, 0);
                if (en <= 1.0e6) return (e - 1.0e6 < 1.0e6 - en) ? c : c + 1;
                c++;
                e = en;
            end
        end else begin
            while (c > 0) begin
                en = dut.edge_of(c - 1, 0);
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


    // ---- the filter in time ----
    // inputs about VCM, differential u
    task automatic drive(input real u);
        inp = VCM + 0.5 * u;
        inn = VCM - 0.5 * u;
    endtask

    // to the middle of a model step: inputs set there are taken at the next step, outputs read there are
    // the last step's
    task automatic mid_step();
        real h, m;
        h = dut.STEP_NS;
        m = ($floor($realtime / h) + 0.5) * h;
        if (m < $realtime) m += h;
        #(m - $realtime);
    endtask

    // the sine AMP sin(2 pi f (t - t0)) on the input up to t_end (ns, on the step grid), the output
    // correlated with it from t_from on (whole periods to t_end): the output's amplitude over the input's,
    // in dB. A record can go on in a second call with the same t0.
    task automatic sine_gain(input real f, input real t0, input real t_from, input real t_end,
                             output real g_db);
        real h, tp, c, s, y;
        int n;
        h = dut.STEP_NS;
        mid_step();
        c = 0.0;
        s = 0.0;
        n = 0;
        while ($realtime < t_end) begin
            tp = $realtime - h / 2;
            if (tp >= t_from) begin
                y = outp - outn;
                c += y * $cos(2 * PI * f * (tp - t0) * 1.0e-9);
                s += y * $sin(2 * PI * f * (tp - t0) * 1.0e-9);
                n++;
            end
            drive(AMP * $sin(2 * PI * f * ($realtime + h / 2 - t0) * 1.0e-9));
            #(h);
        end
        g_db = 20.0 * $log10(2.0 * $sqrt(c * c + s * s) / n / AMP);
    endtask

    // the next step's time
    function automatic real next_step();
        return dut.STEP_NS * ($floor($realtime / dut.STEP_NS) + 1.0);
    endfunction

    // a step of the input from u_from (held long enough to settle) to u_to, recorded for run_us: the
    // output's change (to its mean over the last microsecond) over the input's in dB, its overshoot over
    // that change, and the last time it lies outside 1 % of it
    task automatic step_response(input real u_from, input real u_to, input real run_us, output real g_db,
                                 output real overshoot_pct, output real settle_us);
        real h, y[$], y0, fin, d, over;
        int k, n, n_end, last;
        h = dut.STEP_NS;
        n = int'(run_us * 1.0e3 / h);
        n_end = int'(1.0e3 / h);
        mid_step();
        y0 = outp - outn;
        drive(u_to);
        for (k = 0; k < n; k++) begin
            #(h);
            y.push_back(outp - outn);
        end
        fin = 0.0;
        for (k = n - n_end; k < n; k++) fin += y[k];
        fin /= n_end;
        d = fin - y0;
        over = 0.0;
        last = 0;
        for (k = 0; k < n; k++) begin
            if ((y[k] - fin) / d > over) over = (y[k] - fin) / d;
            if ($abs(y[k] - fin) > 0.01 * $abs(d)) last = k;
        end
        g_db = 20.0 * $log10($abs(d / (u_to - u_from)));
        overshoot_pct = 100.0 * over;
        settle_us = (last + 1) * h * 1.0e-3;
    endtask

    real rho, e, e0, ideal, g, over, settle, t0;
    bit  step_mode[2] = '{0, 1};
    real step_us[2] = '{30.0, 15.0};
    real sine_f[4] = '{100.0e3, 500.0e3, 900.0e3, 2.0e6};
    bit  sine_mode[4] = '{0, 0, 0, 1};
    real sine_settle_us[4] = '{20.0, 20.0, 20.0, 12.0};
    int c, k, clocks, best, prev;
    bit mono;
    int k_list[4] = '{0, 7, 19, 31};   // forced codes

    initial begin
        // ---- the edge over all 32 codes ----
        // ideal op-amps: the synthesis' 1 MHz at t = 1, so 0.94/(CSCALE t(code)) MHz
        tt_figures();
        dut.a0 = 1.0e12;
        dut.wt = 1.0e18;
        dut.w2 = 1.0e18;
        dut.tau_lead = 0.0;
        dut.tau_joint = 0.0;
        dut.tau_sw = 0.0;
        for (c = 0; c < 32; c++) begin
            ideal = 1.0e6 * 0.94 / (CSCALE * t_code(c));
            e = dut.edge_of(c, 0);
            check($abs(100.0 * (e - ideal) / ideal) <= TOL_IDEAL,
                  $sformatf("ideal op-amps, code %0d: edge %.2f kHz, the synthesis' %.2f kHz", c, e / 1e3, ideal / 1e3));
        end
        // ideal op-amps: the edge goes as 1/(R C), rc_rho 1.25
        dut.rc_rho = 1.25;
        for (c = 0; c < 32; c += 31) begin
            ideal = 1.0e6 * 0.94 / (CSCALE * t_code(c) * 1.25);
            e = dut.edge_of(c, 0);
            check($abs(100.0 * (e - ideal) / ideal) <= TOL_IDEAL,
                  $sformatf("ideal op-amps, RC x1.25, code %0d: edge %.2f kHz, against %.2f kHz", c, e / 1e3, ideal / 1e3));
        end
        // ideal op-amps with BW2 high: the twins double every conductance, so the edge; a gate's Ron of 1 % of its
        // string leaves (1 + 1/1.01)/2 of that
        dut.rc_rho = 1.0;
        dut.a0_2 = 1.0e12;
        dut.wt_2 = 1.0e18;
        dut.w2_2 = 1.0e18;
        dut.ron_twin = 0.0;
        dut.tau_lead2 = 0.0;
        for (c = 0; c < 32; c++) begin
            ideal = 2.0e6 * 0.94 / (CSCALE * t_code(c));
            e = dut.edge_of(c, 1);
            check($abs(100.0 * (e - ideal) / ideal) <= TOL_IDEAL,
                  $sformatf("ideal op-amps, BW2, code %0d: edge %.2f kHz, twice the synthesis' %.2f kHz", c, e / 1e3, ideal / 1e3));
        end
        dut.ron_twin = 0.01;
        for (c = 0; c < 32; c += 31) begin
            ideal = 1.0e6 * 0.94 / (CSCALE * t_code(c)) * (1.0 + 1.0 / 1.01);
            e = dut.edge_of(c, 1);
            check($abs(100.0 * (e - ideal) / ideal) <= TOL_IDEAL,
                  $sformatf("ideal op-amps, BW2, twins' Ron 1 %%, code %0d: edge %.2f kHz, against %.2f kHz", c, e / 1e3, ideal / 1e3));
        end
        // the switches carry only the bits: at code 0 their tau does not move the edge, at code 31 it lowers it
        tt_figures();
        e0 = dut.edge_of(0, 0);
        ideal = dut.edge_of(31, 0);
        dut.tau_sw = 1.5e-9;
        e = dut.edge_of(0, 0);
        check($abs(e - e0) <= 1e-6 * e0, $sformatf("switches' tau at code 0: edge %.4f kHz, %.4f kHz without", e / 1e3, e0 / 1e3));
        e = dut.edge_of(31, 0);
        check(e < ideal, $sformatf("switches' tau 1.5 ns at code 31: edge %.2f kHz, not under %.2f kHz", e / 1e3, ideal / 1e3));
        // the tt op-amp, lead and switches: near the ideal edge, falling with the code
        tt_figures();
        mono = 1;
        e0 = 1.0e12;
        for (c = 0; c < 32; c++) begin
            ideal = 1.0e6 * 0.94 / (CSCALE * t_code(c));
            e = dut.edge_of(c, 0);
            check(100.0 * (e - ideal) / ideal >= OPAMP_LO && 100.0 * (e - ideal) / ideal <= OPAMP_HI,
                  $sformatf("tt op-amp and switches, code %0d: edge %.2f kHz, %.2f %% from ideal op-amps' (%.1f to %.1f)",
                            c, e / 1e3, 100.0 * (e - ideal) / ideal, OPAMP_LO, OPAMP_HI));
            if (e >= e0) mono = 0;
            e0 = e;
        end
        check(mono, "tt op-amp and switches: the edge does not fall at every code step");
        // the same with BW2 high, against twice the ideal edge
        mono = 1;
        e0 = 1.0e12;
        for (c = 0; c < 32; c++) begin
            ideal = 2.0e6 * 0.94 / (CSCALE * t_code(c));
            e = dut.edge_of(c, 1);
            check(100.0 * (e - ideal) / ideal >= OPAMP_LO && 100.0 * (e - ideal) / ideal <= OPAMP_HI,
                  $sformatf("tt op-amp, switches and twins, BW2, code %0d: edge %.2f kHz, %.2f %% from ideal op-amps' (%.1f to %.1f)",
                            c, e / 1e3, 100.0 * (e - ideal) / ideal, OPAMP_LO, OPAMP_HI));
            if (e >= e0) mono = 0;
            e0 = e;
        end
        check(mono, "tt op-amp, switches and twins, BW2: the edge does not fall at every code step");

        // ---- reset (the flops take it at the first clock edge: rst_n is low from time 0, no edge) ----
        #40;
        check(sensed == 5'd12 && trim == 5'd12 && !done, $sformatf("in reset: sensed %0d trim %0d done %b", sensed, trim, done));
        #60 rst_n = 1'b1;
        #100;
        check(sensed == 5'd12 && trim == 5'd12 && !done && !dut.sense_en,
              $sformatf("after reset: sensed %0d trim %0d done %b sense_en %b", sensed, trim, done, dut.sense_en));
        check($abs(f_edge - dut.edge_of(12, 0)) < 1.0, "after reset: f_edge is not the edge of code 12");

        // ---- TEST_EN: trim and the edge follow FORCE; sensed is kept ----
        foreach (k_list[i]) begin
            @(negedge clk);
            force_code = k_list[i];
            test_en = 1'b1;
            #1;
            check(trim == k_list[i] && $abs(f_edge - dut.edge_of(k_list[i], 0)) < 1.0 && sensed == 5'd12,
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
            check(int'(sensed) >= best - 1 && int'(sensed) <= best + 1,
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
        check(done && int'(sensed) >= best - 1 && int'(sensed) <= best + 1 && trim == 5'd3,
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
        check(done && int'(sensed) >= best - 1 && int'(sensed) <= best + 1,
              $sformatf("search after the reset: sensed %0d, best %0d", sensed, best));

        // ---- the filter in time against its own AC, at code 13 and the tt figures ----
        tt_figures();
        @(negedge clk);
        force_code = 5'd13;
        test_en = 1'b1;
        // steps: up in the 1 MHz mode from rest, down in the 2 MHz mode from the settled top
        foreach (step_mode[i]) begin
            bw2 = step_mode[i];
            if (i > 0) #(10.0e3);
            step_response(i == 0 ? 0.0 : AMP, i == 0 ? AMP : 0.0, step_us[i], g, over, settle);
            ideal = dut.gain_db(0.0, 13, step_mode[i]);
            $display("step, %0d MHz mode: overshoot %.2f %%, settled to 1 %% in %.2f us, gain %.4f dB",
                     step_mode[i] + 1, over, settle, g);
            check($abs(g - ideal) <= TOL_TIME && settle < step_us[i] - 1.0,
                  $sformatf("step, %0d MHz mode: gain %.4f dB against the AC's %.4f dB at DC, settled in %.2f us of %.0f",
                            step_mode[i] + 1, g, ideal, settle, step_us[i]));
        end
        // sines, each after its settling time, over 10 us
        foreach (sine_f[i]) begin
            bw2 = sine_mode[i];
            t0 = next_step();
            sine_gain(sine_f[i], t0, t0 + 1.0e3 * sine_settle_us[i], t0 + 1.0e3 * (sine_settle_us[i] + 10.0), g);
            ideal = dut.gain_db(sine_f[i], 13, sine_mode[i]);
            $display("sine %.0f kHz, %0d MHz mode: %.4f dB, the AC's %.4f dB", sine_f[i] / 1e3, sine_mode[i] + 1, g, ideal);
            check($abs(g - ideal) <= TOL_TIME,
                  $sformatf("sine %.0f kHz, %0d MHz mode: %.4f dB, the AC's %.4f dB", sine_f[i] / 1e3,
                            sine_mode[i] + 1, g, ideal));
        end
        drive(0.0);

        // ---- BW2 raised in the middle of a 1.5 MHz record, after a calibration ----
        bw2 = 1'b0;
        @(negedge clk);
        test_en = 1'b0;
        calibrate(clocks);
        prev = sensed;
        t0 = next_step();
        sine_gain(1.5e6, t0, t0 + 30.0e3, t0 + 40.0e3, g);
        ideal = dut.gain_db(1.5e6, trim, 0);
        $display("mode change at code %0d: 1.5 MHz at %.4f dB before, the 1 MHz mode's AC %.4f dB", trim, g, ideal);
        check($abs(g - ideal) <= TOL_TIME,
              $sformatf("mode change, before: 1.5 MHz at %.4f dB, the 1 MHz mode's AC %.4f dB", g, ideal));
        bw2 = 1'b1;
        sine_gain(1.5e6, t0, t0 + 55.0e3, t0 + 65.0e3, g);
        ideal = dut.gain_db(1.5e6, trim, 1);
        $display("mode change: 1.5 MHz at %.4f dB after, the 2 MHz mode's AC %.4f dB", g, ideal);
        check($abs(g - ideal) <= TOL_TIME,
              $sformatf("mode change, after: 1.5 MHz at %.4f dB, the 2 MHz mode's AC %.4f dB", g, ideal));
        check(done && !dut.sense_en && sensed == prev && trim == prev,
              $sformatf("mode change: done %b, sense_en %b, sensed %0d and trim %0d, %0d before", done,
                        dut.sense_en, sensed, trim, prev));
        drive(0.0);
        bw2 = 1'b0;

        $display("%0d passed, %0d failed", n_pass, n_fail);
        $display("failures = %0d", n_fail);
        $finish;
    end

endmodule
