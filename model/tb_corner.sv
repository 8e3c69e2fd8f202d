// tb_corner: the model at one corner, with the block figures of that corner
`timescale 1ns / 1ps

module tb_corner;
    parameter real RC_RHO    = 1.0;
    parameter real A0_DB     = 80.0;
    parameter real WT        = 2.2e8;     // rad/s
    parameter real W2        = 1.0e12;
    parameter real TAU_LEAD  = 4.8e-9;
    parameter real VOS_CMP   = 0.0;       // V
    parameter real TAU_SW    = 0.0;
    parameter real A0_2_DB   = 80.0;      // BW2 high
    parameter real WT_2      = 4.4e8;
    parameter real W2_2      = 1.0e12;
    parameter real RON_TWIN  = 0.0;
    parameter real TAU_LEAD2 = 0.0;
    parameter real TAU_JOINT = 0.0;
    // the virtual grounds' shunts (F): at code 0, added at code 31, added with BW2 high
    parameter real CVG_FIX1 = 0.0, CVG_FIX2 = 0.0, CVG_FIX3 = 0.0, CVG_FIX4 = 0.0, CVG_FIX5 = 0.0;
    parameter real CVG_BITS1 = 0.0, CVG_BITS2 = 0.0, CVG_BITS3 = 0.0, CVG_BITS4 = 0.0, CVG_BITS5 = 0.0;
    parameter real CVG_TWIN1 = 0.0, CVG_TWIN2 = 0.0, CVG_TWIN3 = 0.0, CVG_TWIN4 = 0.0, CVG_TWIN5 = 0.0;

`include "harness.svh"

    initial begin
        dut.rc_rho   = RC_RHO;
        dut.a0       = 10.0 ** (A0_DB / 20.0);
        dut.wt       = WT;
        dut.w2       = W2;
        dut.tau_lead = TAU_LEAD;
        dut.vos_cmp  = VOS_CMP;
        dut.tau_sw   = TAU_SW;
        dut.a0_2     = 10.0 ** (A0_2_DB / 20.0);
        dut.wt_2     = WT_2;
        dut.w2_2     = W2_2;
        dut.ron_twin = RON_TWIN;
        dut.tau_lead2 = TAU_LEAD2;
        dut.tau_joint = TAU_JOINT;
        dut.cvg_fix  = '{CVG_FIX1, CVG_FIX2, CVG_FIX3, CVG_FIX4, CVG_FIX5};
        dut.cvg_bits = '{CVG_BITS1, CVG_BITS2, CVG_BITS3, CVG_BITS4, CVG_BITS5};
        dut.cvg_twin = '{CVG_TWIN1, CVG_TWIN2, CVG_TWIN3, CVG_TWIN4, CVG_TWIN5};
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
        // the 2 MHz mode at the same code
        bw2 = 1'b1;
        #1;
        if (trim !== sensed || f_edge <= 0.0) begin
            $fatal(1, "tb_corner: BW2 high gave trim %0d, edge %g Hz", trim, f_edge);
        end
        $display("model_edge2_hz = %.6e", f_edge);
        $finish;
    end
endmodule
