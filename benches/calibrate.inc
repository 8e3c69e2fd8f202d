* The calibration that every judged bench runs first (benches share no results; architecture,
* "Measurement definitions"): reset released at 20 ns, CAL at 60 ns, DONE at 3.125 us; SENSED read at 3.3 us.
* Then TEST_EN = 1 and FORCE = SENSED (by `alter` on the sources, which needs no reset), so the deck's own
* .ac or .noise sees the calibrated filter; the params ten and code are set too, for a deck that resets.
* Leaves the variables sensed_code and vdd_v, and the tran plot (vector vh = half the supply) behind.
* ngspice runs the .control blocks of included files first, in order, then the deck's own.
* The largest step is 1 ns: with 5 ns the first synchroniser flop missed CAL, 15 ns before the clock edge,
* at ss_cold (docs/failures.md).
.control
set num_threads=1
tran 0.2n 3.6u 0 1n
let vh = v(vdd)[0] / 2
meas tran s0 find v(sensed0) at=3.3u
meas tran s1 find v(sensed1) at=3.3u
meas tran s2 find v(sensed2) at=3.3u
meas tran s3 find v(sensed3) at=3.3u
meas tran s4 find v(sensed4) at=3.3u
let sensed = (s0 gt vh) + 2*(s1 gt vh) + 4*(s2 gt vh) + 8*(s3 gt vh) + 16*(s4 gt vh)
let vddnow = 2*vh
set sensed_code = "$&sensed"
set vdd_v = "$&vddnow"
echo "calibrated: sensed code $sensed_code"
let f0 = vddnow*(s0 gt vh)
let f1 = vddnow*(s1 gt vh)
let f2 = vddnow*(s2 gt vh)
let f3 = vddnow*(s3 gt vh)
let f4 = vddnow*(s4 gt vh)
alter vte dc = $vdd_v
alter vf0 dc = $&f0
alter vf1 dc = $&f1
alter vf2 dc = $&f2
alter vf3 dc = $&f3
alter vf4 dc = $&f4
alterparam ten=1
alterparam code=$sensed_code
.endc
