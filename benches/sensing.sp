* sensing: the sensor's threshold error at the comparator and its terms
.include spice/sensor.spice
.include benches/code.inc
.param code=12
VDD VDD 0 {vdd}
VREFP REFP 0 {vdd/2+0.4}
VREFN REFN 0 {vdd/2-0.4}

* search timing as in the sensor bench: wake-up reset, trial 1, two reset clocks, trial 2 (decision at
* 1300 ns), then a settled reset while the second comparator's ramp runs on
VEN EN5 0 pwl(0 0 50n 0 50.2n {vdd})
VRST RESET 0 pwl(0 {vdd} 350n {vdd} 350.2n 0 800n 0 800.2n {vdd} 900n {vdd} 900.2n 0 1350n 0 1350.2n {vdd})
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

* comparator term: the sensor's StrongARM sits where no ramp reaches its inputs, so a second one of the
* same cell, an independent draw of the same mismatch, is read on a ramp of -15 to +15 mV over 60
* decisions at the search's 20 MHz (0.5 mV a decision, beyond 6 sigma both ways)
VCKT CKT 0 PULSE(0 {vdd} 24.95n 100p 100p 24.9n 50n)
VRAMP RAMP 0 PWL(0 -15m 3u 15m)
EP TP 0 VOL = 'vdd/2 + 0.5*v(RAMP)'
EN TN 0 VOL = 'vdd/2 - 0.5*v(RAMP)'
XCT VDD 0 CKT TP TN CT strongarm
CCT CT 0 5f

.control
set num_threads=1

* idle (SENSE_EN low, RESET high, as after DONE): VCM against VDD/2, with the replica's leakage (F10)
op
let vcm_idle_mv = (v(vcm) - v(vdd)/2)*1e3
print vcm_idle_mv

save v(xs.ctp) v(xs.ctn) v(xs.a) v(xs.b) v(ct) v(vdd) v(refp) v(refn)
tran 0.5n 3u

* op-amp term: the virtual grounds' difference at the decision (the tops differ by it at T = R*C)
let dab = v(xs.a) - v(xs.b)
meas tran ab_t find dab at=1300n
let ota_mv = ab_t*1e3

* injection term: the step in the banks' voltage when the reset opens at 900 ns, from the ramp's line
* (1000 to 1250 ns) drawn back to the edge, against the voltage held at the end of the reset
let vcd = (v(xs.ctp) - v(xs.a)) - (v(xs.ctn) - v(xs.b))
meas tran vc0 find vcd at=899n
meas tran vc1 find vcd at=1000n
meas tran vc2 find vcd at=1250n
let vcx = vc1 - (vc2 - vc1)*(1000n - 900.2n)/(1250n - 1000n)
let inj_mv = (vcx - vc0)*1e3

* comparator term: midway between the decision that first flips 0 -> 1 and the one before
let vhalf = v(vdd)[0]/2
meas tran tflip WHEN v(ct)=$&vhalf RISE=1 FROM=60n
let kf = floor((tflip - 25n)/50n)
if kf < 2
  echo "sensing: the second comparator flipped at its first decisions: offset beyond -15 mV, no number"
  quit 1
end
let cmp_mv = (-15m + 30m*(25n + 50n*kf)/3u - 0.25m)*1e3

* the threshold error: CMP = 1 when CTP - CTN > the comparator's offset, so its offset enters negated
let err_mv = ota_mv + inj_mv - cmp_mv
let err_pct = 100*err_mv/(1e3*(v(refp)[0] - v(refn)[0]))
print ota_mv inj_mv cmp_mv err_mv err_pct
quit
.endc
.end
