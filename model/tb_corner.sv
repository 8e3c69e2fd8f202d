// tb_corner: the model at one corner, with the block figures of that corner
`timescale 1ns / 1ps

module tb_corner;
    parameter real RC_RHO   = 1.0;
    parameter real A0_DB    = 80.0;
    parameter real FT_HZ    = 34.4e6;
    parameter real TAU_LEAD = 4.15e-9;
    parameter real VOS_CMP  = 0.0;      // V
    parameter real TAU_SW   = 0.0;
    localparam real PI = 3.14159265358979;

`include "harness.svh"

    initial begin
        dut.rc_rho   = RC_RHO;
        dut.a0       = 10.0 ** (A0_DB / 20.0);
        dut.wt       = 2 * PI * FT_HZ;
        dut.tau_lead = TAU_LEAD;
        dut.vos_cmp  = VOS_CMP;
        dut.tau_sw   = TAU_SW;
        // reset and CAL half a period from the clock's edges, as benches/dut.inc
        #50 rst_n = 1'b1;
        #50 cal = 1'b1;
        fork
            wait (done);
            #10000 $fatal(1, "tb_corner: no DONE within 200 clocks");
        join_any
        disable fork;
        @(negedge clk);
        force_code = sensed;
        test_en    = 1'b1;
        #1;
        if (trim !== sensed || f_edge <= 0.0) begin
            $fatal(1, "tb_corner: the forced code gave trim %0d, edge %g Hz", trim, f_edge);
        end
        $display("model_code = %0d", trim);
        $display("model_edge_hz = %.6e", f_edge);
        $finish;
    end
endmodule
