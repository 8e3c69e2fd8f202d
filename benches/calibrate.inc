* The calibration that every judged bench runs first (benches share no results; architecture,
* "Measurement definitions"): reset at 0.1 us, CAL at 1.0 us, DONE by about 4.1 us; SENSED read at 4.5 us.
* Then TEST_EN = 1 and FORCE = SENSED, so the deck's own .ac, .noise or transient (after `reset`) sees the
* calibrated filter. Leaves the vectors `sensed` and `vh` (half the supply) and the tran plot behind.
* ngspice runs the .control blocks of included files first, in order, then the deck's own.
.control
set num_threads=1
tran 0.2n 4.6u 0 1n
let vh = v(vdd)[0] / 2
meas tran s0 find v(sensed0) at=4.5u
meas tran s1 find v(sensed1) at=4.5u
meas tran s2 find v(sensed2) at=4.5u
meas tran s3 find v(sensed3) at=4.5u
meas tran s4 find v(sensed4) at=4.5u
let sensed = (s0 gt vh) + 2*(s1 gt vh) + 4*(s2 gt vh) + 8*(s3 gt vh) + 16*(s4 gt vh)
echo "calibrated: sensed code $&sensed"
alterparam ten=1
alterparam code = $&sensed
.endc
