* sensor: the replica integrator and comparator through the search's timing, at fixed trial codes
.include spice/sensor.spice
.include benches/code.inc
.param code=11
VDD VDD 0 {vdd}
VREFP REFP 0 {vdd/2+0.4}
VREFN REFN 0 {vdd/2-0.4}

* search timing, as trim_sar times it: EN5 (SENSE_EN) rises at 50 ns with RESET high, as at a search's
* start; the first reset lasts 6 clocks (the op-amp wakes up), then trials of 8 integrate clocks, one
* decision clock (CMP_CLK) and 2 reset clocks; the third reset is held 2 us (settled)
VEN EN5 0 pwl(0 0 50n 0 50.2n {vdd})
VRST RESET 0 pwl(0 {vdd} 350n {vdd} 350.2n 0 800n 0 800.2n {vdd} 900n {vdd} 900.2n 0 1350n 0 1350.2n {vdd})
* CMP_CLK: the decision clocks at the end of the 8th integrate clock of each trial
VCK CMP_CLK 0 pwl(0 0 750n 0 750.2n {vdd} 800n {vdd} 800.2n 0 1300n 0 1300.2n {vdd} 1350n {vdd} 1350.2n 0)

* trial code
VR0 R0 0 {vdd*bit(code,0)}
VR1 R1 0 {vdd*bit(code,1)}
VR2 R2 0 {vdd*bit(code,2)}
VR3 R3 0 {vdd*bit(code,3)}
VR4 R4 0 {vdd*bit(code,4)}

XBIAS VDD 0 EN5 0 IB0 IB1 IB2 IB3 IB4 IB5 VCM bias
.include spice/bias_start.inc
XS VDD 0 REFP REFN VCM IB5 R0 R1 R2 R3 R4 RESET CMP_CLK CMP EN5 sensor
.save v(xs.ctp) v(xs.ctn) v(xs.a) v(xs.b) v(cmp) v(vdd)
.control
set num_threads=1

* code 11 (the deck's default): CTP-CTN and the decision at CMP_CLK's rise (T = 400 ns) of the second
* trial; cmp = 1: RC too small, keep the bit
tran 0.5n 1.5u
let d11 = v(xs.ctp) - v(xs.ctn)
meas tran e11 find d11 at=1300n
meas tran c11 find v(cmp) at=1345n
let v_end11_mv = e11*1e3
let cmp11 = c11 gt v(vdd)[0]/2
print v_end11_mv cmp11
set e11s = "$&e11"
let vd = v(vdd)[0]
set vd_v = "$&vd"

* code 12, by `alter` on the sources (no re-read of the deck); c_cross: the continuous code of a zero
* crossing at 400 ns, linear between 11 and 12
let code = 12
foreach k 0 1 2 3 4
  let fb = $vd_v*bit(code, $k)
  alter vr$k dc = $&fb
end
tran 0.5n 1.5u
let d12 = v(xs.ctp) - v(xs.ctn)
meas tran e12 find d12 at=1300n
meas tran c12 find v(cmp) at=1345n
let v_end12_mv = e12*1e3
let cmp12 = c12 gt v(vdd)[0]/2
let c_cross = 11 + $e11s/($e11s - e12)
print v_end12_mv cmp12 c_cross

* residue (design review R3; review case 2, the first bit after wake-up): code 0, the full-scale trial
* (steepest ramp); the banks' precharge voltage at the end of the first reset and of a trial's reset,
* against the settled reset
let code = 0
foreach k 0 1 2 3 4
  let fb = $vd_v*bit(code, $k)
  alter vr$k dc = $&fb
end
tran 0.5n 3.4u
let pre = v(xs.ctp) - v(xs.a) - v(xs.ctn) + v(xs.b)
meas tran r1 find pre at=349n
meas tran r2 find pre at=899n
meas tran rs find pre at=3.35u
let residue_first_mv = abs(r1 - rs)*1e3
let residue_trial_mv = abs(r2 - rs)*1e3
let residue_mv = residue_first_mv
if residue_trial_mv > residue_first_mv
  let residue_mv = residue_trial_mv
end
let precharge_v = rs
print residue_first_mv residue_trial_mv residue_mv precharge_v
quit
.endc
.end
