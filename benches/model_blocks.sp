* model_blocks: the block figures of the real-number model at this corner (model bench, measure/model_bench.py)
* rc_rho: R_u*C over its design value, from a string of 7 runits (int1's self term) and int1's trimbank at the
*   code `code` (set by measure/model_bench.py), both into a virtual ground held at VDD/2, both ends driven by
*   one 100 kHz source: the current's Im/(w Re) is R_string*C(code); over 7 * 10 kOhm * C1*CSCALE/0.94 * t(code).
* a0_db, ft_hz: the ota with the bias cell's IB0 and int3's load at code 31, as benches/ota.sp: DC gain at 10 Hz,
*   frequency of unity differential gain (the model's omega_t / 2 pi).
* tau_lead_ns: R_u*C_lead of the ladder's rlead1, the 45-degree point of its admittance (as benches/ota.sp).
* tau_sw_ns: the bits' switches, Ron*C_bit: int1's bank at code 31 less the same at code 0, driven at 10 MHz with
*   BOT held, is the bits' capacitance through their switches, Z = 1/(s C_b) + Ron, so tau = -Re(Z)/(w Im(Z)).
.include spice/ladder.spice
.option num_threads=1
.param cload=15.9p
VDD VDD 0 {vdd}
XBIAS VDD 0 VDD 0 IB0 IBX IBX IBX IBX IBX VCM bias
.include spice/bias_start.inc
VIBX IBX 0 0.7
XDUT VDD 0 INP INN OUTP OUTN VCM IB0 ota
RFP OUTP INN 1e9
RFN OUTN INP 1e9
CIP INP IP 1
CIN INN IN 1
VIP IP VCM dc 0 ac 0.5
VIN IN VCM dc 0 ac -0.5
* int3's load a side: its capacitors as one MIM, 3 and 7 runits to a copy of VCM
EVB VCMB 0 VCM 0 1
XCLP OUTP 0 sky130_fd_pr__cap_mim_m3_1 W={sqrt(cload/2f)} L={sqrt(cload/2f)} MF=1 m=1
XCLN OUTN 0 sky130_fd_pr__cap_mim_m3_1 W={sqrt(cload/2f)} L={sqrt(cload/2f)} MF=1 m=1
XL3P OUTP VCMB 0 rstr3
XL7P OUTP VCMB 0 rstr7
XL3N OUTN VCMB 0 rstr3
XL7N OUTN VCMB 0 rstr7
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
XRL LA LB 0 rlead1
VLB LB VCMB 0
* the RC product: string and bank into the held virtual ground A (the bank's BOT, as in the ladder)
VRY RY 0 dc {vdd/2} ac 0
XRS RY RA 0 rstr7
XCB RY RA D0 D1 D2 D3 D4 VDD 0 trimbank CNOM={3.9853p*0.9536/0.94}
VRA RA 0 {vdd/2}
* the bits' switches: int1's bank at code 0 and at code 31
VBT BT 0 dc {vdd/2} ac 0
XB0 BT BB0 0 0 0 0 0 VDD 0 trimbank CNOM={3.9853p*0.9536/0.94}
VBB0 BB0 0 {vdd/2}
XB31 BT BB31 VDD VDD VDD VDD VDD VDD 0 trimbank CNOM={3.9853p*0.9536/0.94}
VBB31 BB31 0 {vdd/2}
VCODE NCODE 0 {code}
VD0 D0 0 {vdd*(floor(code/1)-2*floor(code/2))}
VD1 D1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VD2 D2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VD3 D3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VD4 D4 0 {vdd*(floor(code/16)-2*floor(code/32))}
.save v(outp) v(outn) i(vlb) i(vra) i(vbb0) i(vbb31)
.control
set num_threads=1
op
* the ota, open loop
ac dec 100 1 1G
let gdb = db(v(outp) - v(outn))
meas ac a0_db find gdb at=10
meas ac ft_hz when gdb=0
print a0_db ft_hz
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
let rc_rho = rc_ns * 1e-9 / (7 * 10e3 * 3.9853e-12 * 0.9536 / 0.94 * t_code)
print rc_ns rc_rho
* the bits' switches
alter @vry[acmag] = 0
alter @vbt[acmag] = 1
ac lin 1 10meg 10meg
let z = 1 / (i(vbb31) - i(vbb0))
let tau_sw_ns = -1e9 * real(z) / (2 * pi * 10meg * imag(z))
print tau_sw_ns
.endc
.end
