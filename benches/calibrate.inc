* calibrate: the whole circuit's own search
.option klu
.control
set num_threads=1
* reset released at 50 ns, CAL at 100 ns, DONE at about 3.175 us (62 clocks): the transient ends two clocks
* after DONE, where a search that restarts has already raised SENSE_EN again (cal_post: search_restarts).
* The largest step stays 1 ns: 2.5 ns moved the code and 5 ns lost the CAL edge (tool notes; design failures).
tran 0.2n 3.275u 0 1n
let vh = v(vdd)[0] / 2
let vddnow = 2*vh
set vdd_v = "$&vddnow"

* the code in SENSED one clock after DONE, as sensed_code for the decks that follow (with vdd_v and the
* tran plot)
meas tran s0 find v(sensed0) at=3.25u
meas tran s1 find v(sensed1) at=3.25u
meas tran s2 find v(sensed2) at=3.25u
meas tran s3 find v(sensed3) at=3.25u
meas tran s4 find v(sensed4) at=3.25u
let sensed = (s0 gt vh) + 2*(s1 gt vh) + 4*(s2 gt vh) + 8*(s3 gt vh) + 16*(s4 gt vh)
set sensed_code = "$&sensed"
echo "calibrated: sensed code $sensed_code"
.endc
