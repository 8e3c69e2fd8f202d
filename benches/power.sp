* power: supply power of the whole circuit while filtering, after calibration, clock running, filter idle
* (architecture: VDD current averaged over whole periods of a transient after DONE). The window is the
* 8 clock periods that start one period after DONE rises, inside the calibration transient; the replica
* op-amp is off by then (SENSE_EN falls with DONE, design review R8).
.include benches/dut.inc
.include benches/calibrate.inc
.save v(vdd) v(done) i(VDD) v(sensed0) v(sensed1) v(sensed2) v(sensed3) v(sensed4)
.control
meas tran t_done when v(done)=vh rise=1
let t_from = t_done + 50n
let t_to = t_from + 400n
meas tran i_avg avg i(VDD) from=$&t_from to=$&t_to
let power_mw = -i_avg * 2 * vh * 1e3
echo "power_mw = $&power_mw"
quit
.endc
.end
