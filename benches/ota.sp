* ota: one op-amp fed from the bias cell, with int3's load at trim code 31, in the 1 MHz and the 2 MHz mode
.include spice/ladder.spice
.option num_threads=1
.param cload=15.9p
* the ladder's lead MIMs: CL across each string, CL2 more on each twin (spice/ladder.spice)
.param cl=450f cl2=235f
* 1 + CL2/CL as a resistance, for .control to read (@rlr[resistance]); nothing drives it
RLR lr 0 {1 + cl2/cl}
VDD VDD 0 {vdd}
VBM VDD VDDB 0
XBIAS VDDB 0 VDD BW2 IB0 IBX IBX IBX IBX IBX VCM bias
* BW2 follows VDD with the gain set by the control block (0: 1 MHz mode, 1: 2 MHz mode)
EBW BW2 0 VDD 0 0
.include spice/bias_start.inc
* the other five bias outputs into one dummy node near an ota's IB level
VIBX IBX 0 0.7
VMEAS VDD VDDO 0
VIBM IB0 IBD 0
XDUT VDDO 0 INP INN OUTP OUTN VCM IBD ota
* first-stage outputs near their tt value: Newton then finds the op-amp without gmin stepping
.nodeset v(xdut.d1)={vdd-0.66} v(xdut.d2)={vdd-0.66}
* feedback for the operating point: OUTP -> INN and OUTN -> INP through 1 GOhm (a unity-gain follower, no
* DC current into the gates, so OUTP-OUTN = A/(1+A) * Vos); the inputs driven through 1 F: the loop is open above
* 1 nHz (a 1 MH inductor in place of the 1 GOhm gave an ill-conditioned matrix above 1 MHz at some
* operating points)
RFP OUTP INN 1e9
RFN OUTN INP 1e9
CIP INP IP 1
CIN INN IN 1
VIP IP VCM dc 0 ac 0.5
VIN IN VCM dc 0 ac -0.5
* int3's load at code 31, of the ladder's own kinds so that it follows the corner: C3 + Cb13 + Cb53 =
* 11.43 pF * 1.35 * CSCALE/0.94 = 15.9 pF as one MIM (area term), and 3 and 7 runits (21 kOhm) into the
* neighbours' virtual grounds. Their far ends go to a copy of VCM: into the bias cell's VCM (60 kOhm) the
* output's common mode fed MC2's gate back (a second, positive CM loop the ladder does not have) and lifted
* VCM by 28 mV.
EVB VCMB 0 VCM 0 1
XCLP OUTP 0 sky130_fd_pr__cap_mim_m3_1 W={sqrt(cload/2f)} L={sqrt(cload/2f)} MF=1 m=1
XCLN OUTN 0 sky130_fd_pr__cap_mim_m3_1 W={sqrt(cload/2f)} L={sqrt(cload/2f)} MF=1 m=1
XL3P OUTP VCMB VSSL rstring3
XL7P OUTP VCMB VSSL rstring7
XL3N OUTN VCMB VSSL rstring3
XL7N OUTN VCMB VSSL rstring7
* the 2 MHz mode's twins of the two strings, present in both modes and closed by BW2 only
XT3P OUTP VCMB BW2 VDD VSSL rtwin3 CL2={cl2}
XT7P OUTP VCMB BW2 VDD VSSL rtwin7 CL2={cl2}
XT3N OUTN VCMB BW2 VDD VSSL rtwin3 CL2={cl2}
XT7N OUTN VCMB BW2 VDD VSSL rtwin7 CL2={cl2}
VSSL VSSL 0 0
.subckt rstring3 A B VSS
XR1 A m1 VSS runit
XR2 m1 m2 VSS runit
XR3 m2 B VSS runit
.ends rstring3
.subckt rstring7 A B VSS
XR1 A m1 VSS runit
XR2 m1 m2 VSS runit
XR3 m2 m3 VSS runit
XR4 m3 m4 VSS runit
XR5 m4 m5 VSS runit
XR6 m5 m6 VSS runit
XR7 m6 B VSS runit
.ends rstring7
* common-mode probes: a current into both outputs; VCMS held at AC through CF (1e-18 F, open, until altered)
ICMP 0 OUTP dc 0 ac 0
ICMN 0 OUTN dc 0 ac 0
CF xdut.vcms VFN 1e-18
VF VFN 0 dc 0 ac 0
* the ladder's phase-lead branch (rlead1, default CL), driven alone about VCM: tau = R_u*C_lead at the
* 45-degree point of its admittance; wt_rc within 10 % of its design point at every corner and crossing
* (own row ota_wt_rc; review of the first cut, F1)
VRA RA VCM dc 0 ac 1
XRL RA RB 0 rlead1 CL={cl}
VRB RB VCM 0
.save v(vdd) v(outp) v(outn) v(inp) v(inn) v(vcm) v(xdut.tail) v(xdut.vcms) i(vmeas) i(vbm) i(vibm) i(vrb)
.control
set num_threads=1

* ==== 1 MHz mode (BW2 = 0) ====
* -- operating point: power_uw this ota's, bias_uw the bias cell's (all six outputs loaded) --
op
let offset_mv = (v(outp) - v(outn)) * 1000
let tail_vds_v = v(xdut.tail)
let power_uw = i(vmeas) * v(vdd) * 1e6
let bias_uw = i(vbm) * v(vdd) * 1e6
let ib_ua = i(vibm) * 1e6
let ocm_err_mv = ((v(outp) + v(outn))/2 - v(vcm)) * 1000
print offset_mv tail_vds_v power_uw bias_uw ib_ua ocm_err_mv
set op1plot = $curplot
* -- differential loop: a0_db at 10 Hz, gbw_mhz where |OUTP-OUTN| = 1, pm_deg = 180 + phase there --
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
* cl_lead_ff: the C_lead that would give wt_rc = 1 here
let gy = real(y)
meas ac g1k find gy at=1k
let cl_lead_ff = tau_ns * 1e-9 * g1k / wt_rc * 1e15
print a0_db gbw_mhz pm_deg tau_ns wt_rc cl_lead_ff
* -- common-mode loop, broken at the CMFB sense node VCMS (RS1/RS2 into MC1's gate): loop gain -A*beta,
* cm_a0_db at 10 kHz, cm_fu_mhz where it is 1, cm_pm_deg = 180 + its phase there; sense_lag_deg: beta's
* phase at cm_fu_mhz (the sense node's pole) --
* beta = V(VCMS) / output CM, the loop closed, a common-mode current into both outputs
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @icmp[acmag] = 1u
alter @icmn[acmag] = 1u
ac dec 50 10k 1G
let beta = v(xdut.vcms) / ((v(outp) + v(outn)) / 2)
set bplot = $curplot
* A = output CM / V(VCMS), VCMS held at AC through 1 F from an ideal source (its DC left to the loop)
alter @icmp[acmag] = 0
alter @icmn[acmag] = 0
alter @vf[acmag] = 1
alter cf = 1
ac dec 50 10k 1G
let lg = -(v(outp) + v(outn)) / 2 / v(xdut.vcms) * {$bplot}.beta
let lgdb = db(lg)
let lgph = 180 * cph(lg) / pi
let bph = 180 * cph({$bplot}.beta) / pi
meas ac cm_a0_db find lgdb at=10k
meas ac fcm when lgdb=0
meas ac phcm find lgph at=fcm
meas ac sense_lag_deg find bph at=fcm
let cm_fu_mhz = fcm / 1e6
let cm_pm_deg = 180 + phcm
print cm_a0_db cm_fu_mhz cm_pm_deg sense_lag_deg

* ==== 2 MHz mode (BW2 = 1): IB doubled by the bias cell's BW2 legs, the twins closed ====
* restore the differential drive and open the CM probe again
alter @vip[acmag] = 0.5
alter @vin[acmag] = -0.5
alter @vf[acmag] = 0
alter cf = 1e-18
alter @ebw[gain] = 1

* -- operating point; ib_ratio2 is IB of this mode over the 1 MHz mode's --
op
let offset2_mv = (v(outp) - v(outn)) * 1000
let tail_vds2_v = v(xdut.tail)
let power2_uw = i(vmeas) * v(vdd) * 1e6
let bias2_uw = i(vbm) * v(vdd) * 1e6
let ib2_ua = i(vibm) * 1e6
let ib_ratio2 = ib2_ua / {$op1plot}.ib_ua
let ocm_err2_mv = ((v(outp) + v(outn))/2 - v(vcm)) * 1000
print offset2_mv tail_vds2_v power2_uw bias2_uw ib2_ua ib_ratio2 ocm_err2_mv

* -- differential loop; the mode's lead is R_u*(CL+CL2)/2, so wt_rc2 = omega_t * tau*(1 + CL2/CL)/2 --
ac dec 100 1 1G
let g = v(outp) - v(outn)
let gdb = db(g)
let gph = 180 * cph(g) / pi
meas ac a0_2_db find gdb at=10
meas ac fu2 when gdb=0
meas ac phu2 find gph at=fu2
let gbw2_mhz = fu2 / 1e6
let pm2_deg = 180 + phu2
let y = i(vrb)
let q = abs(imag(y) / real(y))
meas ac f45_2 when q=1
let lead2_ns = 1e9 / (2 * pi * f45_2) * @rlr[resistance] / 2
let wt_rc2 = 2 * pi * fu2 * lead2_ns * 1e-9
* cl_lead2_ff: the C_lead that would give wt_rc2 = 1 here
let gy = real(y)
meas ac g1k_2 find gy at=1k
let cl_lead2_ff = 2 * lead2_ns * 1e-9 * g1k_2 / wt_rc2 * 1e15
print a0_2_db gbw2_mhz pm2_deg lead2_ns wt_rc2 cl_lead2_ff

* -- common-mode loop, broken at VCMS as above --
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @icmp[acmag] = 1u
alter @icmn[acmag] = 1u
ac dec 50 10k 1G
let beta = v(xdut.vcms) / ((v(outp) + v(outn)) / 2)
set bplot2 = $curplot
alter @icmp[acmag] = 0
alter @icmn[acmag] = 0
alter @vf[acmag] = 1
alter cf = 1
ac dec 50 10k 1G
let lg = -(v(outp) + v(outn)) / 2 / v(xdut.vcms) * {$bplot2}.beta
let lgdb = db(lg)
let lgph = 180 * cph(lg) / pi
let bph = 180 * cph({$bplot2}.beta) / pi
meas ac cm_a0_2_db find lgdb at=10k
meas ac fcm2 when lgdb=0
meas ac phcm2 find lgph at=fcm2
meas ac sense_lag2_deg find bph at=fcm2
let cm_fu2_mhz = fcm2 / 1e6
let cm_pm2_deg = 180 + phcm2
print cm_a0_2_db cm_fu2_mhz cm_pm2_deg sense_lag2_deg
.endc
.end
