* peaks: the five op-amp outputs' peak gains of the ladder with its bias cell, in both modes (design review F3)
.include spice/ladder.spice
.include benches/code.inc
.option num_threads=1
VDD VDD 0 {vdd}
VBW BW2 0 0
* EN5 low: IB5 (the replica's) off, as after calibration
XBIAS VDD 0 0 BW2 IB0 IB1 IB2 IB3 IB4 IB5 VCM bias
.include spice/bias_start.inc
* differential input about VCM: 0.5 V AC a side (1 V differential)
EICM ICM 0 VCM 0 1
VIP INP ICM dc 0 ac 0.5
VIN INN ICM dc 0 ac -0.5
VT0 T0 0 0
VT1 T1 0 0
VT2 T2 0 0
VT3 T3 0 0
VT4 T4 0 0
XLAD VDD 0 INP INN OUTP OUTN VCM IB0 IB1 IB2 IB3 IB4 T0 T1 T2 T3 T4 BW2 ladder
* outputs loaded with 2 pF each to VSS (architecture, top cell)
CLP OUTP 0 2p
CLN OUTN 0 2p
* the corner's RC product: one runit carrying 1 uA, one 30 um MIM plate (1.8 pF) driven by 1 V AC. It
* picks the code whose edge is near 1 MHz here, within a code of the calibrated one: the peaks are judged
* where the filter works
XRU RU 0 0 runit
IRU 0 RU 1u
XCU CU CB sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
VCU CU 0 dc 0 ac 1
VCB CB 0 0
.save v(outp) v(outn) v(xlad.y1p) v(xlad.y1n) v(xlad.y2p) v(xlad.y2n) v(xlad.y3p) v(xlad.y3n)
+ v(xlad.y4p) v(xlad.y4n) v(vdd) v(ru) i(vcb)
.control
set num_threads=1
op
let vddnow = v(vdd)
set vdd_v = "$&vddnow"
let r_unit = v(ru)/1u
set ru_v = "$&r_unit"
ac lin 1 1meg 1meg
let c_plate = abs(imag(i(vcb)))/(2*pi*1meg)
let r_unit = $ru_v
* the code: t = 0.94 * (RC at tt)/(RC here), rounded, with R_u*C at tt 10.029 kOhm * 1.8180 pF (where the
* edge is 1 MHz at t0 = 0.94)
let rc_ratio = r_unit*c_plate/(10.029e3*1.8180e-12)
let tneed = 0.94/rc_ratio
let code = floor((tneed - 0.70)*31/0.65 + 0.5)
if code < 0
  let code = 0
end
if code > 31
  let code = 31
end
set code_v = "$&code"
set rc_v = "$&rc_ratio"

* force it
foreach k 0 1 2 3 4
  let fb = $vdd_v*bit(code, $k)
  alter vt$k dc = $&fb
end

* peaks, 10 kHz to 3 MHz, differential: each op-amp output's against the output's (peak_v5_db is 0 by
* definition); the output's against its 10 kHz gain
ac dec 200 10k 3meg
let g5 = db(v(outp)-v(outn))
let pk5 = vecmax(g5)
let peak_v1_db = vecmax(db(v(xlad.y1p)-v(xlad.y1n))) - pk5
let peak_v2_db = vecmax(db(v(xlad.y2p)-v(xlad.y2n))) - pk5
let peak_v3_db = vecmax(db(v(xlad.y3p)-v(xlad.y3n))) - pk5
let peak_v4_db = vecmax(db(v(xlad.y4p)-v(xlad.y4n))) - pk5
let peak_v5_db = pk5 - pk5
let out_peak_db = pk5 - g5[0]

* spread of the five (own row peak_spread)
let pmax = peak_v5_db
let pmin = peak_v5_db
foreach p peak_v1_db peak_v2_db peak_v3_db peak_v4_db
  if $p > pmax
    let pmax = $p
  end
  if $p < pmin
    let pmin = $p
  end
end
let peak_spread_db = pmax - pmin
let peaks_code = $code_v
let rc_ratio = $rc_v
let r_unit_kohm = $ru_v/1e3
print peak_v1_db peak_v2_db peak_v3_db peak_v4_db peak_v5_db peak_spread_db out_peak_db peaks_code rc_ratio r_unit_kohm

* the 2 MHz mode at the same code: BW2 high, 10 kHz to 6 MHz (own row peak_spread2)
alter vbw dc = $vdd_v
ac dec 200 10k 6meg
let g5 = db(v(outp)-v(outn))
let pk5 = vecmax(g5)
let pmax = 0
let pmin = 0
foreach n 1 2 3 4
  let pk = vecmax(db(v(xlad.y{$n}p)-v(xlad.y{$n}n))) - pk5
  if pk > pmax
    let pmax = pk
  end
  if pk < pmin
    let pmin = pk
  end
end
let peak_spread2_db = pmax - pmin
let out_peak2_db = pk5 - g5[0]
print peak_spread2_db out_peak2_db
quit
.endc
.end
