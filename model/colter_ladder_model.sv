// colter_ladder_model: real-number model of the filter, its RC sensor and its trim search
//
// The filter is spice/ladder.spice's leapfrog, node-scaled (y_i = k_i x_i, k = 7/12, 1/3, 7/12, 1/3, 1),
// written in the circuit's own terms: integrator i is C_i s y_i = (branch currents into its virtual
// ground), each resistor a whole number of units R_u, each capacitor (bridging ones too) scaled by the
// applied code, C = C_i(t=1) * CSCALE/0.94 * t(code) * rc_rho, its bits (code*0.65/31 of it) through
// switches of time constant tau_sw: Y = s C_i CSCALE/0.94 rc_rho (0.70 + (code*0.65/31)/(1 + s tau_sw)).
// From the synthesis in the ladder's header:
//   int1  tau1 s y1 = (7/6) Vin - y1 - (7/4) y2 + s b2 y3          6, 7, 4 units; Cb13
//   int2  tau2 s y2 = (4/7) y1 - (4/7) y3                          3, 3 units
//   int3  tau3 s y3 = (7/4) y2 - (7/4) y4 + s b2 y1 + s b4 (7/12) y5   3, 3 units; Cb31, Cb35
//   int4  tau4 s y4 = (4/7) y3 - (1/3) y5                          7, 12 units
//   int5  tau5 s y5 = 3 y4 - y5 + s b4 (12/7) y3                   3, 9 units; Cb53
// The op-amp: A(s) = A0 / (1 + s A0/omega_t), so its virtual ground is -y/A and each row gains
// (s C_i + sum of the node's admittances) y_i / A. Every resistor carries the phase-lead MIM:
// Y = (1 + s tau_lead) / (n R_u), tau_lead = R_u*C_lead for any n (the ladder's rlead cells).
// Only the RC products set the response, so R_u stays at its design value and rc_rho, the measured
// R_u*C over its design value, scales the capacitors.
//
// The sensor: reset precharges the replica's tops to -REF; integrating, they ramp towards +REF through
// R_rep*C_rep(rep) and cross zero at T = R_rep*C_rep; the comparator decides at cmp_clk's rise, cmp = 1
// when the tops are above its offset (RC too small: keep the bit). The replica op-amp's terms are left
// out: at tt its lag (-7.6 mV at the decision) and its slope's loss (1/(omega_t R C), 1.2 %) are nearly
// cancelled by the reset's injection (+15.9 mV): the tops stand 1.9 mV (0.24 % of the ramp) from the
// ideal ramp at the decision (sensing bench, run sim_hm_sensing).
//
// The trim search is logic/trim_sar.sv, unchanged.
`timescale 1ns / 1ps

module colter_ladder_model #(
    parameter logic [4:0] RESET_CODE = 5'd12
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       test_en,
    input  logic [4:0] force_code,
    output logic [4:0] trim,
    output logic [4:0] sensed,
    output logic       done,
    output real        f_edge       // passband edge at the applied code, Hz (0: none)
);
    // ---- block figures: set from the block runs at a corner (the model bench), defaults at tt ----
    real rc_rho   = 1.0;        // R_u*C over 10 kOhm * C_design, a runit string into a trimbank
    real a0       = 1.0e4;      // op-amp DC gain
    real wt       = 2.17e8;     // op-amp omega_t, rad/s, under int3's load
    real tau_lead = 4.15e-9;    // R_u*C_lead
    real vos_cmp  = 0.0;        // comparator's input offset, V
    real tau_sw   = 0.0;        // the bits' switch Ron*C_bit, a trimbank at code 31 against code 0

    // ---- design values (spice/ladder.spice, spice/sensor.spice, spice/colter_ladder.spice) ----
    localparam real RU     = 10.0e3;
    localparam real CSCALE = 0.9536;
    localparam real CWI    = 20.0e-15;       // wire load on each virtual ground
    localparam real C1 = 3.9853e-12, C2 = 9.7113e-12, C3 = 8.7700e-12, C4 = 3.0265e-12, C5 = 3.3615e-12;
    localparam real CB13 = 0.5459e-12, CB31 = 0.7278e-12, CB35 = 1.2329e-12, CB53 = 2.1135e-12;
    localparam real R_REP    = 12 * RU;
    localparam real CNOM_REP = 3.628e-12 * CSCALE;
    localparam real FIX_REP  = 0.70 - 0.65 / 62;   // the replica's bank, half an LSB below the filter's
    localparam real VREF     = 0.8;                // REFP - REFN
    localparam real PI       = 3.14159265358979;

    // trimbank law
    function automatic real t_code(input real fix, input int code);
        return fix + code * 0.65 / 31;
    endfunction

    // ---- the filter at s = j*w: M y = b, complex as pairs of reals (index 5*i + j, i, j = 0..4) ----
    real mr[0:24], mi[0:24], br[0:4], bi[0:4], nr[0:4], ni[0:4];
    real w_, yb_r, yb_i;
    int  code_;

    // a branch into integrator i from y_j (j = -1: the input) with sign sg, admittance yr + j yi
    function automatic void branch(input int i, input int j, input real sg, input real yr, input real yi);
        nr[i] += yr;
        ni[i] += yi;
        if (j < 0) begin
            br[i] += sg * yr;
            bi[i] += sg * yi;
        end else begin
            mr[5*i+j] -= sg * yr;
            mi[5*i+j] -= sg * yi;
        end
    endfunction
    // n units of R_u with the phase-lead MIM
    function automatic void res(input int i, input int j, input real sg, input int n);
        branch(i, j, sg, 1.0 / (n * RU), w_ * tau_lead / (n * RU));
    endfunction
    // a trimbank of design value c (times CSCALE/0.94 rc_rho) at the applied code: the fixed part 0.70 c,
    // the bits' part b c through their switches, s b c/(1 + s tau_sw); left in yb_r + j yb_i
    function automatic void bank(input real c);
        real b, d;
        b = code_ * 0.65 / 31;
        d = 1.0 + (w_ * tau_sw) ** 2;
        yb_r = w_ * w_ * c * b * tau_sw / d;
        yb_i = w_ * c * (0.70 + b / d);
    endfunction
    // a bridging trimbank
    function automatic void cap(input int i, input int j, input real sg, input real c);
        bank(c);
        branch(i, j, sg, yb_r, yb_i);
    endfunction

    // the response y5/Vin at frequency f and code, left in br[4] + j bi[4]
    function automatic void response(input real f, input int code);
        real k, c[0:4], invr, invi, dr, di, pr, pi_, fr, fi, tr, ti, sr, si;
        int p, q, r;
        w_ = 2 * PI * f;
        code_ = code;
        k  = CSCALE / 0.94 * rc_rho;
        for (p = 0; p < 25; p++) begin mr[p] = 0; mi[p] = 0; end
        for (p = 0; p < 5; p++) begin br[p] = 0; bi[p] = 0; nr[p] = 0; ni[p] = w_ * CWI; end
        c[0] = C1 * k; c[1] = C2 * k; c[2] = C3 * k; c[3] = C4 * k; c[4] = C5 * k;
        // int1: C1 s y1 = Vin/6Ru - y1/7Ru - y2/4Ru + s Cb13 y3
        res(0, -1, +1, 6); res(0, 0, -1, 7); res(0, 1, -1, 4); cap(0, 2, +1, CB13 * k);
        // int2: C2 s y2 = y1/3Ru - y3/3Ru
        res(1, 0, +1, 3); res(1, 2, -1, 3);
        // int3: C3 s y3 = y2/3Ru - y4/3Ru + s Cb31 y1 + s Cb35 y5
        res(2, 1, +1, 3); res(2, 3, -1, 3); cap(2, 0, +1, CB31 * k); cap(2, 4, +1, CB35 * k);
        // int4: C4 s y4 = y3/7Ru - y5/12Ru
        res(3, 2, +1, 7); res(3, 4, -1, 12);
        // int5: C5 s y5 = y4/3Ru - y5/9Ru + s Cb53 y3
        res(4, 3, +1, 3); res(4, 4, -1, 9); cap(4, 2, +1, CB53 * k);
        // the integrating bank, and the op-amp: 1/A = 1/A0 + s/omega_t; each row gains (bank + node
        // admittance)/A
        invr = 1.0 / a0;
        invi = w_ / wt;
        for (p = 0; p < 5; p++) begin
            bank(c[p]);
            dr = nr[p] + yb_r;
            di = ni[p] + yb_i;
            mr[6*p] += yb_r + dr * invr - di * invi;
            mi[6*p] += yb_i + dr * invi + di * invr;
        end
        // Gaussian elimination with row pivoting (at low frequency int2's and int4's rows have no
        // diagonal to speak of: their capacitors' admittance is small against their resistors')
        for (p = 0; p < 5; p++) begin
            r = p;
            for (q = p + 1; q < 5; q++)
                if (mr[5*q+p] ** 2 + mi[5*q+p] ** 2 > mr[5*r+p] ** 2 + mi[5*r+p] ** 2) r = q;
            if (r != p) begin
                for (q = 0; q < 5; q++) begin
                    tr = mr[5*p+q]; mr[5*p+q] = mr[5*r+q]; mr[5*r+q] = tr;
                    ti = mi[5*p+q]; mi[5*p+q] = mi[5*r+q]; mi[5*r+q] = ti;
                end
                tr = br[p]; br[p] = br[r]; br[r] = tr;
                ti = bi[p]; bi[p] = bi[r]; bi[r] = ti;
            end
            pr = mr[6*p];
            pi_ = mi[6*p];
            dr = pr * pr + pi_ * pi_;
            for (r = p + 1; r < 5; r++) begin
                // factor = M[r][p] / M[p][p]
                fr = (mr[5*r+p] * pr + mi[5*r+p] * pi_) / dr;
                fi = (mi[5*r+p] * pr - mr[5*r+p] * pi_) / dr;
                for (q = p; q < 5; q++) begin
                    mr[5*r+q] -= fr * mr[5*p+q] - fi * mi[5*p+q];
                    mi[5*r+q] -= fr * mi[5*p+q] + fi * mr[5*p+q];
                end
                br[r] -= fr * br[p] - fi * bi[p];
                bi[r] -= fr * bi[p] + fi * br[p];
            end
        end
        for (p = 4; p >= 0; p--) begin
            sr = br[p];
            si = bi[p];
            for (q = p + 1; q < 5; q++) begin
                sr -= mr[5*p+q] * br[q] - mi[5*p+q] * bi[q];
                si -= mr[5*p+q] * bi[q] + mi[5*p+q] * br[q];
            end
            dr = mr[6*p] * mr[6*p] + mi[6*p] * mi[6*p];
            tr = (sr * mr[6*p] + si * mi[6*p]) / dr;
            ti = (si * mr[6*p] - sr * mi[6*p]) / dr;
            br[p] = tr;
            bi[p] = ti;
        end
    endfunction

    function automatic real gain_db(input real f, input int code);
        response(f, code);
        return 10.0 * $log10(br[4] * br[4] + bi[4] * bi[4]);
    endfunction

    // ---- the edge (measure/filtermeas.py's definition): the last falling -0.5 dB crossing, against the
    // 10 kHz gain, before the gain first drops below -20 dB; found on a 100-a-decade grid, then bisected ----
    localparam int PER_DEC = 100;
    function automatic real edge_of(input int code);
        real ref_db, g, gp, fa, fb, fm, fl, x;
        int n, last;
        ref_db = gain_db(10.0e3, code);
        last = -1;
        gp = 0.0;
        fl = 0.0;
        for (n = 1; n <= 3 * PER_DEC; n++) begin          // 10 kHz to 10 MHz
            x = 10.0e3 * 10.0 ** (real'(n) / PER_DEC);
            g = gain_db(x, code) - ref_db;
            if (g < -20.0) break;
            if (gp >= -0.5 && g < -0.5) begin
                last = n;
                fl = x;
            end
            gp = g;
        end
        if (last < 0 || n > 3 * PER_DEC) return 0.0;       // no edge
        fb = fl;
        fa = 10.0e3 * 10.0 ** (real'(last - 1) / PER_DEC);
        repeat (24) begin               // the bracket, 2.3 %, to 1e-9
            fm = $sqrt(fa * fb);
            if (gain_db(fm, code) - ref_db >= -0.5) fa = fm;
            else fb = fm;
        end
        return $sqrt(fa * fb);
    endfunction

    // ---- the trim search ----
    logic [4:0] rep;
    logic       reset, cmp_clk, sense_en, cmp;
    trim_sar #(.RESET_CODE(RESET_CODE)) sar (
        .clk, .rst_n, .cal, .test_en, .force_code, .cmp,
        .trim, .sensed, .rep, .reset, .cmp_clk, .sense_en, .done
    );

    // ---- the sensor ----
    function automatic real rc_rep(input int code);
        return rc_rho * R_REP * CNOM_REP * t_code(FIX_REP, code);
    endfunction
    // the tops' difference t seconds after reset falls
    function automatic real v_rep(input real t, input int code);
        return -VREF + VREF * t / rc_rep(code);
    endfunction

    real t_int;   // when the replica began integrating, s
    initial cmp = 1'b0;
    always @(negedge reset) t_int = $realtime * 1.0e-9;
    always @(posedge cmp_clk) cmp <= v_rep($realtime * 1.0e-9 - t_int, rep) > vos_cmp;

    // ---- the edge at the applied code (worked out again when trim changes, not when a figure does) ----
    always @(trim) f_edge = edge_of(trim);
endmodule
