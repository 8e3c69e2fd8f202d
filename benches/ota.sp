* ota: one op-amp fed from the bias cell (IB0) with int3's load at trim code 31; offset, A0, GBW, PM, tail VDS, power, wt_rc
* DC: OUTP -> INN and OUTN -> INP through 1 GOhm (unity-gain follower for the operating point; no DC current flows
*   into the gates), inputs at VCM;
*   offset_mv = V(OUTP) - V(OUTN) there, the input-referred offset of this sample (Vout = A/(1+A) * Vos).
* AC: the inputs are driven through 1 F, +-0.5 V about VCM, so the loop is open above 1 nHz (a 1 MH inductor in place
*   of the 1 GOhm gave an ill-conditioned matrix above 1 MHz at some operating points); load per output
*   18.2 pF to ground (int3's capacitor 14.7 pF at code 31 plus its bridge into int5, 3.5 pF, both into virtual
*   grounds) and 15 kOhm to VCM (two 30 kOhm runits into the neighbours' virtual grounds).
*   a0_db at 10 Hz; gbw_mhz where |OUTP-OUTN| = 1; pm_deg = 180 + phase there.
* tail_vds_v: the input pair's tail (xdut.tail). power_uw: this ota's VDD current times vdd (IB comes from the bias cell).
* wt_rc = omega_t * R_u * C_lead, tau = R_u * C_lead of the ladder's rlead1 (default CL) measured as the 45-degree
*   point of its admittance at this corner; the ladder needs it within 10 % of its design point 0.88 at every corner (own row ota_wt_rc; review case 3).
*   cl_lead_ff: the C_lead that would give wt_rc = 1 here: C_lead = tau * G(1 kHz) of the branch, divided by wt_rc.
.include spice/ladder.spice
.option num_threads=1
VDD VDD 0 {vdd}
XBIAS VDD 0 VDD IB0 IBX IBX IBX IBX IBX VCM bias
* the other five bias outputs into one dummy node near an ota's IB level
VIBX IBX 0 0.7
VMEAS VDD VDDO 0
XDUT VDDO 0 INP INN OUTP OUTN VCM IB0 ota
RFP OUTP INN 1e9
RFN OUTN INP 1e9
CIP INP IP 1
CIN INN IN 1
VIP IP VCM dc 0 ac 0.5
VIN IN VCM dc 0 ac -0.5
CLP OUTP 0 18.2p
CLN OUTN 0 18.2p
RLP OUTP VCM 15k
RLN OUTN VCM 15k
* the ladder's phase-lead branch, driven alone about VCM
VRA RA VCM dc 0 ac 1
XRL RA RB 0 rlead1
VRB RB VCM 0
.save v(vdd) v(outp) v(outn) v(inp) v(inn) v(vcm) v(xdut.tail) i(vmeas) i(vrb)
.control
set num_threads=1
op
let offset_mv = (v(outp) - v(outn)) * 1000
let tail_vds_v = v(xdut.tail)
let power_uw = i(vmeas) * v(vdd) * 1e6
let ocm_err_mv = ((v(outp) + v(outn))/2 - v(vcm)) * 1000
print offset_mv tail_vds_v power_uw ocm_err_mv
ac dec 100 1 1G
let g = v(outp) - v(outn)
let gdb = db(g)
let gph = 180 * cph(g) / pi
meas ac a0_db find gdb at=10
meas ac fu when gdb=0
meas ac phu find gph at=fu
let gbw_mhz = fu / 1e6
let pm_deg = 180 + phu
let y = i(vrb)
let q = abs(imag(y) / real(y))
meas ac f45 when q=1
let tau_ns = 1e9 / (2 * pi * f45)
let wt_rc = 2 * pi * fu * tau_ns * 1e-9
let gy = real(y)
meas ac g1k find gy at=1k
let cl_lead_ff = tau_ns * 1e-9 * g1k / wt_rc * 1e15
print a0_db gbw_mhz pm_deg tau_ns wt_rc cl_lead_ff
.endc
.end
