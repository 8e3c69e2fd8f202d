// colter_ladder_model: real-number model of the filter, its RC sensor and its trim search
`timescale 1ns / 1ps

module colter_ladder_model #(
    parameter logic [4:0] RESET_CODE = 5'd12,
    parameter real        STEP_NS    = 0.5      // time step of the filter
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       test_en,
    input  logic [4:0] force_code,
    input  logic       bw2,
    input  real        inp,
    input  real        inn,
    output logic [4:0] trim,
    output logic [4:0] sensed,
    output logic       done,
    output real        outp,
    output real        outn,
    output real        f_edge
);
    // ---- block figures: set from the block runs at a corner (the model bench), defaults at tt ----
    real rc_rho    = 1.0;           // R_u*C over 10 kOhm * C_design, a runit string into a trimbank
    // the op-amp under int3's load, 1/A = 1/A0 + s/omega_t + (s/omega_2)^2: its DC gain, and omega_t and
    // omega_2 (rad/s) that give its gain at the mode's edge
    real a0        = 821.0;
    real wt        = 2.5096e8;
    real w2        = 1.9157e8;
    real a0_2      = 745.0;         // the same with BW2 high: IB0..IB4 doubled, int3's twins closed
    real wt_2      = 3.9550e8;
    real w2_2      = 4.2532e8;
    real tau_lead  = 4.805e-9;      // R_u*CL, a string's lead
    real tau_lead2 = 1.886e-9;      // R_u*CL2, a twin's lead
    real tau_joint = 0.002e-9;      // R_u*(CJ + CP) of the joints less what the MIMs offset of it
    real ron_twin  = 0.00117;       // a twin gate's Ron over its string's N*R_u
    real vos_cmp   = 0.0;           // comparator's input offset, V
    real tau_sw    = 0.051e-9;      // the bits' switch Ron*C_bit, a trimbank at code 31 against code 0
    // each virtual ground's shunt to ground, a side, beyond the wire load: at code 0, what the closed bits'
    // switches add at code 31 (in proportion to the code between), and what the closed twin gates add
    real cvg_fix[0:4]  = '{0.546e-12, 0.653e-12, 0.718e-12, 0.424e-12, 0.495e-12};
    real cvg_bits[0:4] = '{1.228e-12, 2.164e-12, 2.669e-12, 0.752e-12, 1.386e-12};
    real cvg_twin[0:4] = '{0.818e-12, 0.801e-12, 0.801e-12, 0.484e-12, 0.634e-12};

    // ---- design values (spice/ladder.spice, spice/sensor.spice, spice/colter_ladder.spice) ----
    localparam real RU     = 10.0e3;
    localparam real CSCALE = 0.9569;
    localparam real CWI    = 20.0e-15;       // wire load on each virtual ground, a side
    localparam real C1 = 3.9853e-12, C2 = 9.7113e-12, C3 = 8.7700e-12, C4 = 3.0265e-12, C5 = 3.3615e-12;
    localparam real CB13 = 0.5459e-12, CB31 = 0.7278e-12, CB35 = 1.2329e-12, CB53 = 2.1135e-12;
    localparam real R_REP    = 12 * RU;
    localparam real CNOM_REP = 3.628e-12 * CSCALE;
    localparam real FIX_REP  = 0.70 - 0.65 / 62;   // the replica's bank, half an LSB below the filter's
    localparam real VREF     = 0.8;                // REFP - REFN
    localparam real VCM      = 0.9;                // the outputs' common mode, VDD/2 at 1.8 V
    localparam real PI       = 3.14159265358979;
    localparam int  IN       = -1;                 // the filter's input, as a source of a branch

    function automatic real magnitude(input real v);
        return v < 0.0 ? -v : v;
    endfunction

    // trimbank law
    function automatic real t_code(input real fix, input int code);
        return fix + code * 0.65 / 31;
    endfunction

    // ---- the two forms the ladder is stamped into: the admittances at s = j*w_ over the op-amps'
    // outputs (M y = b, complex as pairs of reals, index 5*i + j), and the state equations in time
    // (E dx/dt = A x + B u + F du/dt over the op-amps' outputs y_i and their slopes q_i = (dy_i/dt)/omega_2,
    // the virtual grounds e_i and the voltages w on the nine banks' bits, u = inp - inn) ----
    bit  in_time;
    int  code_, mode_;
    real w_;
    real mr[0:24], mi[0:24], br[0:4], bi[0:4], nr[0:4], ni[0:4];
    real yb_r, yb_i;
    localparam int Y0 = 0, Q0 = 5, E0 = 10, W0 = 15, NX = 24;
    real ee[0:NX*NX-1], aa[0:NX*NX-1], bb[0:NX-1], ff[0:NX-1];

    // ---- the ladder ----
    // spice/ladder.spice's leapfrog, node-scaled (y_i = k_i x_i, k = 7/12, 1/3, 7/12, 1/3, 1), in the
    // circuit's own terms. Integrator i inverts: its op-amp drives y_i = -A e_i from the differential
    // virtual ground e_i, its bank sits between y_i and e_i, and a term +z reaches e_i from z's other side
    // (the differential pair crossed), so each branch is driven from -sg*z. From the synthesis:
    //   int1  tau1 s y1 = (7/6) Vin - y1 - (7/4) y2 + s b2 y3          6, 7, 4 units; Cb13
    //   int2  tau2 s y2 = (4/7) y1 - (4/7) y3                          3, 3 units
    //   int3  tau3 s y3 = (7/4) y2 - (7/4) y4 + s b2 y1 + s b4 (7/12) y5   3, 3 units; Cb31, Cb35
    //   int4  tau4 s y4 = (4/7) y3 - (1/3) y5                          7, 12 units
    //   int5  tau5 s y5 = 3 y4 - y5 + s b4 (12/7) y3                   3, 9 units; Cb53
    // Every capacitor, bridges too, is a trimbank at the applied code: C_i(t=1) * CSCALE/0.94 * rc_rho
    // times 0.70 fixed and b = code*0.65/31 in bits behind switches of time constant tau_sw. Only the RC
    // products set the response, so R_u stays at its design value and rc_rho, the measured R_u*C over its
    // design value, scales the capacitors. Every string carries the phase-lead MIM, Y = (1 + s tau_lead)/(n R_u)
    // for any n (the ladder's rlead cells), less what is left of its joints' delay, s tau_joint (n^2 - 1)/6.
    // With BW2 high each string has a twin of the same units in parallel, closed by a gate at the virtual
    // ground, with a lead of its own: Y = (1 + s tau_lead2 - s tau_joint (n^2 - 1)/6)/(n R_u (1 + ron_twin)).
    // The op-amp is 1/A = 1/A0 + s/omega_t + (s/omega_2)^2 with this mode's figures: two poles, set by its DC
    // gain and its gain at the edge, where a single pole at its unity-gain frequency leaves out about 2 degrees
    // of lag at tt. Each virtual ground has its shunt to ground: the wire load, and the strings', switches' and
    // twin gates' capacitance there.
    function automatic void ladder();
        real k;
        k = CSCALE / 0.94 * rc_rho;
        // int1
        string_(0, IN, +1, 6); string_(0, 0, -1, 7); string_(0, 1, -1, 4); bridge(0, 2, +1, CB13 * k, 5);
        // int2
        string_(1, 0, +1, 3); string_(1, 2, -1, 3);
        // int3
        string_(2, 1, +1, 3); string_(2, 3, -1, 3); bridge(2, 0, +1, CB31 * k, 6); bridge(2, 4, +1, CB35 * k, 7);
        // int4
        string_(3, 2, +1, 7); string_(3, 4, -1, 12);
        // int5
        string_(4, 3, +1, 3); string_(4, 4, -1, 9); bridge(4, 2, +1, CB53 * k, 8);
        // the integrating banks and op-amps, last: the AC form needs each node's admittance first
        integrator(0, C1 * k); integrator(1, C2 * k); integrator(2, C3 * k); integrator(3, C4 * k);
        integrator(4, C5 * k);
    endfunction

    function automatic real bits_share();
        return code_ * 0.65 / 31;
    endfunction

    // integrator i's virtual ground to ground
    function automatic real shunt(input int i);
        return CWI + cvg_fix[i] + cvg_bits[i] * code_ / 31.0 + (mode_ ? cvg_twin[i] : 0.0);
    endfunction

    // an n-unit string into integrator i from z_j (j = IN: the input) with sign sg, and its twin
    function automatic void string_(input int i, input int j, input real sg, input int n);
        real g, lag;
        g = 1.0 / (n * RU);
        lag = tau_joint * (n * n - 1) / 6.0;
        if (in_time) couple(i, j, -sg, g * (tau_lead - lag), g);
        else branch(i, j, sg, g, w_ * g * (tau_lead - lag));
        if (mode_) begin
            g = g / (1.0 + ron_twin);
            if (in_time) couple(i, j, -sg, g * (tau_lead2 - lag), g);
            else branch(i, j, sg, g, w_ * g * (tau_lead2 - lag));
        end
    endfunction

    // a bridging bank of design value c into integrator i from y_j; its bits are state w
    function automatic void bridge(input int i, input int j, input real sg, input real c, input int w);
        if (in_time) begin
            couple(i, j, -sg, 0.70 * c, 0.0);
            bits(i, j, -sg, bits_share() * c, w);
        end else begin
            bank(c);
            branch(i, j, sg, yb_r, yb_i);
        end
    endfunction

    // integrator i: its bank of design value c between y_i and e_i, the wire load on e_i, its op-amp
    function automatic void integrator(input int i, input real c);
        if (in_time) begin
            couple(i, i, +1, 0.70 * c, 0.0);
            bits(i, i, +1, bits_share() * c, i);
            ee[NX*(E0+i)+E0+i] += shunt(i);
            opamp(i);
        end else
            close_row(i, c);
    endfunction

    // ---- the filter at s = j*w: e_i = -y_i/A, so each row gains (bank + node admittance)/A ----

    // a branch into integrator i from y_j (j = IN: the input) with sign sg, admittance yr + j yi
    function automatic void branch(input int i, input int j, input real sg, input real yr, input real yi);
        nr[i] += yr;
        ni[i] += yi;
        if (j == IN) begin
            br[i] += sg * yr;
            bi[i] += sg * yi;
        end else begin
            mr[5*i+j] -= sg * yr;
            mi[5*i+j] -= sg * yi;
        end
    endfunction

    // a trimbank of design value c at the applied code: 0.70 c, and the bits' b c through their
    // switches, s b c/(1 + s tau_sw); left in yb_r + j yb_i
    function automatic void bank(input real c);
        real b, d;
        b = bits_share();
        d = 1.0 + (w_ * tau_sw) ** 2;
        yb_r = w_ * w_ * c * b * tau_sw / d;
        yb_i = w_ * c * (0.70 + b / d);
    endfunction

    // integrator i's own bank and op-amp on the diagonal
    function automatic void close_row(input int i, input real c);
        real invr, invi, dr, di;
        invr = 1.0 / (mode_ ? a0_2 : a0) - (w_ / (mode_ ? w2_2 : w2)) ** 2;
        invi = w_ / (mode_ ? wt_2 : wt);
        bank(c);
        dr = nr[i] + yb_r;
        di = ni[i] + yb_i;
        mr[6*i] += yb_r + dr * invr - di * invi;
        mi[6*i] += yb_i + dr * invi + di * invr;
    endfunction

    // the response y5/Vin at frequency f, code and mode, left in br[4] + j bi[4]
    function automatic void response(input real f, input int code, input int mode);
        real dr, pr, pi_, fr, fi, tr, ti, sr, si;
        int p, q, r;
        w_ = 2 * PI * f;
        code_ = code;
        mode_ = mode;
        in_time = 0;
        for (p = 0; p < 25; p++) begin mr[p] = 0; mi[p] = 0; end
        for (p = 0; p < 5; p++) begin br[p] = 0; bi[p] = 0; nr[p] = 0; ni[p] = w_ * shunt(p); end
        ladder();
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

    function automatic real gain_db(input real f, input int code, input int mode);
        response(f, code, mode);
        return 10.0 * $log10(br[4] * br[4] + bi[4] * bi[4]);
    endfunction

    // ---- the edge (measure/filtermeas.py's definition): the last falling -0.5 dB crossing, against the
    // 10 kHz gain, before the gain first drops below -20 dB; found on a 100-a-decade grid, then bisected ----
    localparam int PER_DEC = 100;
    function automatic real edge_of(input int code, input int mode);
        real ref_db, g, gp, fa, fb, fm, fl, x;
        int n, last;
        ref_db = gain_db(10.0e3, code, mode);
        last = -1;
        gp = 0.0;
        fl = 0.0;
        for (n = 1; n <= 3 * PER_DEC; n++) begin          // 10 kHz to 10 MHz
            x = 10.0e3 * 10.0 ** (real'(n) / PER_DEC);
            g = gain_db(x, code, mode) - ref_db;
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
            if (gain_db(fm, code, mode) - ref_db >= -0.5) fa = fm;
            else fb = fm;
        end
        return $sqrt(fa * fb);
    endfunction

    // ---- the filter in time ----

    // an element from the drive k*z_j (j = IN: the input) into e_i, capacitance c and conductance g:
    // c d(e_i - k z_j)/dt = g (k z_j - e_i) + (the node's other currents)
    function automatic void couple(input int i, input int j, input real k, input real c, input real g);
        ee[NX*(E0+i)+E0+i] += c;
        aa[NX*(E0+i)+E0+i] -= g;
        if (j == IN) begin
            ff[E0+i] += c * k;
            bb[E0+i] += g * k;
        end else begin
            ee[NX*(E0+i)+Y0+j] -= c * k;
            aa[NX*(E0+i)+Y0+j] += g * k;
        end
    endfunction

    // bits c behind their switches from the drive k*z_j into e_i: tau_sw dw/dt = k z_j - e_i - w, and
    // their current c dw/dt leaves e_i's equation; tau_sw = 0 leaves w = k z_j - e_i
    function automatic void bits(input int i, input int j, input real k, input real c, input int w);
        int r;
        r = NX * (W0 + w);
        ee[r+W0+w] += tau_sw;
        aa[r+W0+w] -= 1.0;
        aa[r+E0+i] -= 1.0;
        if (j == IN) bb[W0+w] += k;
        else aa[r+Y0+j] += k;
        ee[NX*(E0+i)+W0+w] -= c;
    endfunction

    // op-amp i: (1/omega_2) dy_i/dt = q_i, (1/omega_2) dq_i/dt = -e_i - y_i/A0 - (omega_2/omega_t) q_i
    function automatic void opamp(input int i);
        real a, t, r;
        a = mode_ ? a0_2 : a0;
        t = mode_ ? wt_2 : wt;
        r = mode_ ? w2_2 : w2;
        ee[NX*(Y0+i)+Y0+i] += 1.0 / r;
        aa[NX*(Y0+i)+Q0+i] += 1.0;
        ee[NX*(Q0+i)+Q0+i] += 1.0 / r;
        aa[NX*(Q0+i)+E0+i] -= 1.0;
        aa[NX*(Q0+i)+Y0+i] -= 1.0 / a;
        aa[NX*(Q0+i)+Q0+i] -= r / t;
    endfunction

    // the trapezoidal step h: (2E/h - A) x' = (2E/h + A) x + B (u' + u) + (2F/h)(u' - u), solved once for
    // x' = phi x + g1 u' + g0 u whenever the code, the mode or a figure changes
    real phi[0:NX*NX-1], g1[0:NX-1], g0[0:NX-1];
    localparam int NW = 2 * NX + 2;
    real aug[0:NX*NW-1];

    function automatic void build_step(input int code, input int mode);
        real h, s, t;
        int p, q, r, c;
        h = STEP_NS * 1.0e-9;
        code_ = code;
        mode_ = mode;
        in_time = 1;
        for (p = 0; p < NX * NX; p++) begin ee[p] = 0; aa[p] = 0; end
        for (p = 0; p < NX; p++) begin bb[p] = 0; ff[p] = 0; end
        ladder();
        // the system [2E/h - A | 2E/h + A | B + 2F/h | B - 2F/h], rows scaled to their largest entry
        for (p = 0; p < NX; p++) begin
            for (q = 0; q < NX; q++) begin
                aug[NW*p+q] = 2.0 * ee[NX*p+q] / h - aa[NX*p+q];
                aug[NW*p+NX+q] = 2.0 * ee[NX*p+q] / h + aa[NX*p+q];
            end
            aug[NW*p+2*NX] = bb[p] + 2.0 * ff[p] / h;
            aug[NW*p+2*NX+1] = bb[p] - 2.0 * ff[p] / h;
            s = 0.0;
            for (q = 0; q < NX; q++) if (magnitude(aug[NW*p+q]) > s) s = magnitude(aug[NW*p+q]);
            for (q = 0; q < NW; q++) aug[NW*p+q] /= s;
        end
        // Gauss-Jordan with row pivoting
        for (p = 0; p < NX; p++) begin
            r = p;
            for (q = p + 1; q < NX; q++) if (magnitude(aug[NW*q+p]) > magnitude(aug[NW*r+p])) r = q;
            if (r != p)
                for (c = 0; c < NW; c++) begin
                    t = aug[NW*p+c]; aug[NW*p+c] = aug[NW*r+c]; aug[NW*r+c] = t;
                end
            s = aug[NW*p+p];
            for (c = 0; c < NW; c++) aug[NW*p+c] /= s;
            for (r = 0; r < NX; r++)
                if (r != p && aug[NW*r+p] != 0.0) begin
                    t = aug[NW*r+p];
                    for (c = p; c < NW; c++) aug[NW*r+c] -= t * aug[NW*p+c];
                end
        end
        for (p = 0; p < NX; p++) begin
            for (q = 0; q < NX; q++) phi[NX*p+q] = aug[NW*p+NX+q];
            g1[p] = aug[NW*p+2*NX];
            g0[p] = aug[NW*p+2*NX+1];
        end
    endfunction

    // the state and the input at the last step; the filter at rest with no input is not stepped
    real x[0:NX-1], xn[0:NX-1];
    real u_last = 0.0;
    bit  at_rest = 1;
    initial begin
        foreach (x[p]) x[p] = 0.0;
        outp = VCM;
        outn = VCM;
    end

    // phi again after the code, the mode or any figure changes
    bit rebuild = 1;
    always @(trim, bw2, rc_rho, a0, wt, w2, a0_2, wt_2, w2_2, tau_lead, tau_lead2, tau_joint, ron_twin, tau_sw,
             cvg_fix[0], cvg_fix[1], cvg_fix[2], cvg_fix[3], cvg_fix[4],
             cvg_bits[0], cvg_bits[1], cvg_bits[2], cvg_bits[3], cvg_bits[4],
             cvg_twin[0], cvg_twin[1], cvg_twin[2], cvg_twin[3], cvg_twin[4])
        rebuild = 1;

    // row r of phi times x, written out: as a loop over the columns it runs four times slower in Icarus
    function automatic real phi_x(input int r);
        return phi[r] * x[0] + phi[r+1] * x[1] + phi[r+2] * x[2] + phi[r+3] * x[3] + phi[r+4] * x[4] +
               phi[r+5] * x[5] + phi[r+6] * x[6] + phi[r+7] * x[7] + phi[r+8] * x[8] + phi[r+9] * x[9] +
               phi[r+10] * x[10] + phi[r+11] * x[11] + phi[r+12] * x[12] + phi[r+13] * x[13] +
               phi[r+14] * x[14] + phi[r+15] * x[15] + phi[r+16] * x[16] + phi[r+17] * x[17] +
               phi[r+18] * x[18] + phi[r+19] * x[19] + phi[r+20] * x[20] + phi[r+21] * x[21] +
               phi[r+22] * x[22] + phi[r+23] * x[23];
    endfunction

    function automatic void advance(input real u, input int code, input int mode);
        int p;
        if (rebuild) begin
            rebuild = 0;
            build_step(code, mode);
        end
        for (p = 0; p < NX; p++) xn[p] = phi_x(NX * p) + g1[p] * u + g0[p] * u_last;
        foreach (x[q]) x[q] = xn[q];
        u_last = u;
        // drop what is left once it is far under any signal, so that the filter rests
        at_rest = u == 0.0;
        if (at_rest) begin
            for (p = 0; p < NX; p++) if (magnitude(x[p]) > 1.0e-15) at_rest = 0;
            if (at_rest) foreach (x[q]) x[q] = 0.0;
        end
    endfunction

    // the inputs' difference taken at each step (their common mode is dropped), the outputs about VCM
    always #(STEP_NS) begin
        if (!(at_rest && inp - inn == 0.0)) begin
            advance(inp - inn, trim, bw2 === 1'b1);
            outp = VCM + 0.5 * x[Y0+4];
            outn = VCM - 0.5 * x[Y0+4];
        end
    end

    // ---- the trim search: logic/trim_sar.sv, unchanged ----
    logic [4:0] rep;
    logic       reset, cmp_clk, sense_en, cmp;
    trim_sar #(.RESET_CODE(RESET_CODE)) sar (
        .clk, .rst_n, .cal, .test_en, .force_code, .cmp,
        .trim, .sensed, .rep, .reset, .cmp_clk, .sense_en, .done
    );

    // ---- the sensor ----
    // Reset precharges the replica's tops to -REF; integrating, they ramp towards +REF through
    // R_rep*C_rep(rep) and cross zero at T = R_rep*C_rep; the comparator decides at cmp_clk's rise, cmp = 1
    // when the tops are above its offset (RC too small: keep the bit). The replica op-amp's terms are left
    // out: at tt its lag (-7.6 mV at the decision) and its slope's loss (1/(omega_t R C), 1.2 %) are nearly
    // cancelled by the reset's injection (+15.9 mV): the tops stand 1.9 mV (0.24 % of the ramp) from the
    // ideal ramp at the decision (sensing bench, run sim_hm_sensing). BW2 does not reach the sensor.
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

    // ---- the edge at the applied code and mode (worked out again when either changes, not when a figure
    // does) ----
    always @(trim or bw2) f_edge = edge_of(trim, bw2 === 1'b1);
endmodule
