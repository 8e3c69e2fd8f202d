* power: supply power of the whole circuit while filtering after calibration, and during the search
.include benches/dut.inc
.option klu
.save v(vdd) v(done) v(xdut.sense_en) i(VDD)
.control
set num_threads=1
tran 0.2n 3.65u 0 1n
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
quit
.endc
.end
