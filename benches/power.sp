* power: supply power of the whole circuit while filtering after calibration in both modes, during the search, and BW2 raised while filtering
.include benches/dut.inc
.option klu
.save v(vdd) i(VDD) v(bw2) v(done) v(xdut.sense_en) v(sensed0) v(sensed1) v(sensed2) v(sensed3) v(sensed4)
+ v(outp) v(outn) v(vcm)
.control
set num_threads=1

* BW2 up at 3.65 us, after the 1 MHz mode's power window and half a clock period from the clock's edges;
* the record runs to its check 5 us later
let vddnow = @vdd[dc]
set vdd_v = "$&vddnow"
alter @vbw[pwl] = [ 0 0 3.65u 0 3.651u $vdd_v ]
tran 0.2n 8.7u 0 1n
let vh = v(vdd)[0] / 2
meas tran t_done when v(done)=vh rise=1
meas tran t_search when v(xdut.sense_en)=vh rise=1

* VDD current averaged over whole clock periods
* filtering (the row): 8 periods from one period after DONE; clock running, filter idle, the replica
* op-amp off (design review R8)
let t_from = t_done + 50n
let t_to = t_from + 400n
meas tran i_avg avg i(VDD) from=$&t_from to=$&t_to
let power_mw = -i_avg * 2 * vh * 1e3
echo "power_mw = $&power_mw"

* searching: whole periods from SENSE_EN rising to DONE
let t_to = t_search + 50n * floor((t_done - t_search) / 50n)
meas tran i_search avg i(VDD) from=$&t_search to=$&t_to
let power_search_mw = -i_search * 2 * vh * 1e3
echo "power_search_mw = $&power_search_mw"

* the 2 MHz mode: 8 periods ending at the check, 5 us after BW2 rises
meas tran i_2mhz avg i(VDD) from=8.25u to=8.65u
let power2_mw = -i_2mhz * 2 * vh * 1e3
echo "power2_mw = $&power2_mw"

* the record for measure/mode_change_post.py (the row mode_change)
linearize v(bw2) v(done) v(xdut.sense_en) v(sensed0) v(sensed1) v(sensed2) v(sensed3) v(sensed4) v(outp) v(outn) v(vcm)
let cm_error = (v(outp) + v(outn)) / 2 - v(vcm)
wrdata mode_change_tran.dat v(bw2) v(done) v(xdut.sense_en) v(sensed0) v(sensed1) v(sensed2) v(sensed3) v(sensed4) cm_error
quit
.endc
.end
