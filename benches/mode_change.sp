* mode_change: BW2 toggled while filtering after calibration, and the supply power of the 2 MHz mode
.include benches/dut.inc
.option klu
.save v(vdd) i(VDD) v(bw2) v(done) v(xdut.sense_en) v(sensed0) v(sensed1) v(sensed2) v(sensed3) v(sensed4)
+ v(outp) v(outn) v(vcm)
.control
set num_threads=1

* BW2 up at 3.3 us, past DONE (3.18 us at tt), and down at 8.4 us, after the first check; each change
* lies half a clock period from the clock's edges and 5 us before its check
let vddnow = @vdd[dc]
set vdd_v = "$&vddnow"
alter @vbw[pwl] = [ 0 0 3.3u 0 3.301u $vdd_v 8.4u $vdd_v 8.401u 0 ]
tran 0.2n 13.45u 0 1n

* the record for measure/mode_change_post.py
linearize v(bw2) v(done) v(xdut.sense_en) v(sensed0) v(sensed1) v(sensed2) v(sensed3) v(sensed4) v(outp) v(outn) v(vcm)
let cm_error = (v(outp) + v(outn)) / 2 - v(vcm)
wrdata mode_change_tran.dat v(bw2) v(done) v(xdut.sense_en) v(sensed0) v(sensed1) v(sensed2) v(sensed3) v(sensed4) cm_error

* VDD current over 8 whole clock periods ending at each check: the 2 MHz mode, then the 1 MHz mode
* again, to compare with the power bench
setplot tran1
meas tran i_2mhz avg i(VDD) from=7.9u to=8.3u
meas tran i_back avg i(VDD) from=13.0u to=13.4u
let power2_mw = -i_2mhz * $vdd_v * 1e3
let power_back_mw = -i_back * $vdd_v * 1e3
echo "power2_mw = $&power2_mw"
echo "power_back_mw = $&power_back_mw"
quit
.endc
.end
