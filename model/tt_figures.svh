// tt_figures: the model bench's block figures at tt
task automatic tt_figures();
    dut.rc_rho    = 1.0;
    dut.a0        = 10.0 ** (58.285 / 20.0);
    dut.wt        = 2 * PI * 39.9415e6;
    dut.w2        = 2 * PI * 30.4888e6;
    dut.a0_2      = 10.0 ** (57.440 / 20.0);
    dut.wt_2      = 2 * PI * 62.9462e6;
    dut.w2_2      = 2 * PI * 67.6922e6;
    dut.tau_lead  = 4.8054e-9;
    dut.tau_lead2 = 1.8863e-9;
    dut.tau_joint = 0.0017e-9;
    dut.ron_twin  = 0.001167;
    dut.vos_cmp   = 0.0;
    dut.tau_sw    = 0.0508e-9;
    dut.cvg_fix   = '{545.6e-15, 652.9e-15, 717.7e-15, 424.2e-15, 495.3e-15};
    dut.cvg_bits  = '{1228.2e-15, 2164.4e-15, 2668.9e-15, 752.2e-15, 1386.2e-15};
    dut.cvg_twin  = '{817.8e-15, 800.6e-15, 800.6e-15, 484.0e-15, 633.5e-15};
endtask
