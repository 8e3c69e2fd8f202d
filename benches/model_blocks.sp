* model_blocks: the block figures of the real-number model at this corner (model bench, measure/model_bench.py)
* rc_rho: R_u*C over its design value, from a string of 7 runits (int1's self term) and int1's trimbank at the
*   code `code` (set by measure/model_bench.py), both into a virtual ground held at VDD/2, both ends driven by
*   one 100 kHz source: the current's Im/(w Re) is R_string*C(code); over 7 * 10 kOhm * C1*CSCALE/0.94 * t(code).
* a0_db, ft_hz, inv_re, inv_im: the ota with the bias cell's IB0 and int3's load at code 31, as benches/ota.sp:
*   DC gain at 10 Hz, frequency of unity differential gain, and 1/A at the edge, 1 MHz (the model's omega_t and
*   omega_2 come from it). a0_2_db, ft2_hz, inv2_re, inv2_im: the same with BW2 high, IB0 doubled and the
*   load's twins closed, 1/A at 2 MHz.
* tau_lead_ns: R_u*CL of the ladder's rlead1, the 45-degree point of its admittance (as benches/ota.sp).
* tau_joint_ns, tau_lead2_ns: each string's and twin's time constant Im(Z)/(w Re(Z)) at 10 kHz, held at the virtual-
*   ground end, is tau_joint*(n^2-1)/6 less its lead: rlead12 against rlead1 gives tau_joint, what the joints'
*   delay R_u*(CJ+CP)*(n^2-1)/6 keeps of R_u*(CJ+CP) once the MIM has offset it; rtwin3 then gives R_u*CL2.
* tau_sw_ns: the bits' switches, Ron*C_bit: int1's bank at code 31 less the same at code 0, driven at 10 MHz with
*   BOT held, is the bits' capacitance through their switches, Z = 1/(s C_b) + Ron, so tau = -Re(Z)/(w Im(Z)).
* ron_twin: rtwin3 closed against a plain string of 3 runits, both into a held virtual ground at 10 kHz (at
*   1 MHz its MIM's (w R C)^2 takes 0.01 % off the share): Re(Z_twin)/Re(Z_string) - 1 is the gate's Ron over the units.
.include spice/ladder.spice
.option num_threads=1
.param cload=15.9p
* the ladder's lead MIMs: CL across each string, CL2 more on each twin (spice/ladder.spice)
.param cl=450f cl2=235f
VDD VDD 0 {vdd}
VBW BW2 0 0
XBIAS VDD 0 VDD BW2 IB0 IBX IBX IBX IBX IBX VCM bias
.include spice/bias_start.inc
VIBX IBX 0 0.7
XDUT VDD 0 INP INN OUTP OUTN VCM IB0 ota
RFP OUTP INN 1e9
RFN OUTN INP 1e9
CIP INP IP 1
CIN INN IN 1
VIP IP VCM dc 0 ac 0.5
VIN IN VCM dc 0 ac -0.5
* int3's load a side: its capacitors as one MIM, 3 and 7 runits to a copy of VCM, and their twins, closed with BW2
EVB VCMB 0 VCM 0 1
XCLP OUTP 0 sky130_fd_pr__cap_mim_m3_1 W={sqrt(cload/2f)} L={sqrt(cload/2f)} MF=1 m=1
XCLN OUTN 0 sky130_fd_pr__cap_mim_m3_1 W={sqrt(cload/2f)} L={sqrt(cload/2f)} MF=1 m=1
XL3P OUTP VCMB 0 rstr3
XL7P OUTP VCMB 0 rstr7
XL3N OUTN VCMB 0 rstr3
XL7N OUTN VCMB 0 rstr7
XT3P OUTP VCMB BW2 VDD 0 rtwin3 CL2={cl2}
XT7P OUTP VCMB BW2 VDD 0 rtwin7 CL2={cl2}
XT3N OUTN VCMB BW2 VDD 0 rtwin3 CL2={cl2}
XT7N OUTN VCMB BW2 VDD 0 rtwin7 CL2={cl2}
.subckt rstr3 A B VSS
XR1 A m1 VSS runit
XR2 m1 m2 VSS runit
XR3 m2 B VSS runit
.ends rstr3
.subckt rstr7 A B VSS
XR1 A m1 VSS runit
XR2 m1 m2 VSS runit
XR3 m2 m3 VSS runit
XR4 m3 m4 VSS runit
XR5 m4 m5 VSS runit
XR6 m5 m6 VSS runit
XR7 m6 B VSS runit
.ends rstr7
* the phase-lead branch alone
VLA LA VCMB dc 0 ac 0
XRL LA LB 0 rlead1 CL={cl}
VLB LB VCMB 0
* the RC product: string and bank into the held virtual ground A (the bank's BOT, as in the ladder)
VRY RY 0 dc {vdd/2} ac 0
XRS RY RA 0 rstr7
XCB RY RA D0 D1 D2 D3 D4 VDD 0 trimbank CNOM={3.9853p*0.9569/0.94}
VRA RA 0 {vdd/2}
* a twin, closed, a plain string of the same units, and strings of 1 and 12 units
VTA TA 0 dc {vdd/2} ac 0
XTW TA TB VDD VDD 0 rtwin3 CL2={cl2}
VTB TB 0 {vdd/2}
XTS TA TS 0 rstr3
VTS TS 0 {vdd/2}
XT1 TA T1 0 rlead1 CL={cl}
VT1 T1 0 {vdd/2}
XT12 TA T12 0 rlead12 CL={cl}
VT12 T12 0 {vdd/2}
* the bits' switches: int1's bank at code 0 and at code 31
VBT BT 0 dc {vdd/2} ac 0
XB0 BT BB0 0 0 0 0 0 VDD 0 trimbank CNOM={3.9853p*0.9569/0.94}
VBB0 BB0 0 {vdd/2}
XB31 BT BB31 VDD VDD VDD VDD VDD VDD 0 trimbank CNOM={3.9853p*0.9569/0.94}
VBB31 BB31 0 {vdd/2}
VCODE NCODE 0 {code}
VD0 D0 0 {vdd*(floor(code/1)-2*floor(code/2))}
VD1 D1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VD2 D2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VD3 D3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VD4 D4 0 {vdd*(floor(code/16)-2*floor(code/32))}
.save v(outp) v(outn) i(vlb) i(vra) i(vbb0) i(vbb31) i(vtb) i(vts) i(vt1) i(vt12)
.control
set num_threads=1
op
* the ota, open loop
ac dec 100 1 1G
let gdb = db(v(outp) - v(outn))
meas ac a0_db find gdb at=10
meas ac ft_hz when gdb=0
let inv = 1 / (v(outp) - v(outn))
let invr = real(inv)
let invi = imag(inv)
meas ac inv_re find invr at=1meg
meas ac inv_im find invi at=1meg
print a0_db ft_hz inv_re inv_im
* the phase-lead branch
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vla[acmag] = 1
ac dec 200 1meg 1G
let y = i(vlb)
let q = abs(imag(y) / real(y))
meas ac f45 when q=1
let tau_lead_ns = 1e9 / (2 * pi * f45)
print tau_lead_ns
* the RC product at the code
alter @vla[acmag] = 0
alter @vry[acmag] = 1
ac lin 1 100k 100k
let yr = i(vra)
let rc_ns = 1e9 * abs(imag(yr) / real(yr)) / (2 * pi * 100k)
let t_code = 0.70 + @vcode[dc] * 0.65 / 31
let rc_rho = rc_ns * 1e-9 / (7 * 10e3 * 3.9853e-12 * 0.9569 / 0.94 * t_code)
print rc_ns rc_rho
* the bits' switches
alter @vry[acmag] = 0
alter @vbt[acmag] = 1
ac lin 1 10meg 10meg
let z = 1 / (i(vbb31) - i(vbb0))
let tau_sw_ns = -1e9 * real(z) / (2 * pi * 10meg * imag(z))
print tau_sw_ns
* the twin
alter @vbt[acmag] = 0
alter @vta[acmag] = 1
ac lin 1 10k 10k
let zt = 1 / i(vtb)
let zs = 1 / i(vts)
let ron_twin = real(zt) / real(zs) - 1
let z1 = 1 / i(vt1)
let z12 = 1 / i(vt12)
let tau1 = imag(z1) / (2 * pi * 10k * real(z1))
let tau12 = imag(z12) / (2 * pi * 10k * real(z12))
let tau3t = imag(zt) / (2 * pi * 10k * real(zt))
let tau_joint_ns = 1e9 * (tau12 - tau1) * 6 / 143
let tau_lead2_ns = tau_joint_ns * 8 / 6 - 1e9 * tau3t
print ron_twin tau_joint_ns tau_lead2_ns
* the ota in the 2 MHz mode
alter @vta[acmag] = 0
alter @vip[acmag] = 0.5
alter @vin[acmag] = -0.5
let vhigh = @vdd[dc]
alter vbw dc = $&vhigh
ac dec 100 1 1G
let gdb = db(v(outp) - v(outn))
meas ac a0_2_db find gdb at=10
meas ac ft2_hz when gdb=0
let inv = 1 / (v(outp) - v(outn))
let invr = real(inv)
let invi = imag(inv)
meas ac inv2_re find invr at=2meg
meas ac inv2_im find invi at=2meg
print a0_2_db ft2_hz inv2_re inv2_im
.endc
.end
