* cal: the whole circuit's calibration, the 32-code sweep, and the response at the sensed code in both modes
.include benches/dut.inc
.include benches/calibrate.inc
* all 32 codes' ACs: the reference of cal_code, and the edge before calibration
.control
set sweep_all
.endc
.include benches/sweep32.inc
.save v(vdd) v(clk) v(cal) v(done) v(xdut.sense_en) v(sensed0) v(sensed1) v(sensed2) v(sensed3)
+ v(sensed4) v(outp) v(outn) v(inp) v(inn) v(xdut.xsen.ctp) v(xdut.xsen.ctn) v(xdut.cmp) v(xdut.cmp_clk)
+ v(xdut.rep0) v(xdut.rep1) v(xdut.rep2) v(xdut.rep3) v(xdut.rep4)
.control
* the transient's digital record, for measure/cal_post.py
setplot tran1
linearize v(clk) v(cal) v(done) v(xdut.sense_en) v(sensed0) v(sensed1) v(sensed2) v(sensed3) v(sensed4)
wrdata cal_tran.dat v(clk) v(cal) v(done) v(xdut.sense_en) v(sensed0) v(sensed1) v(sensed2) v(sensed3) v(sensed4)

* the replica's output, the comparator's decisions and the trial code: the replica's crossing code
* (cal_post: code_rep) and the datasheet's calibration plot
setplot tran1
wrdata cal_replica.dat v(xdut.xsen.ctp)-v(xdut.xsen.ctn) v(xdut.cmp) v(xdut.cmp_clk) v(xdut.rep0) v(xdut.rep1) v(xdut.rep2) v(xdut.rep3) v(xdut.rep4)

* the sensed code (forced by sweep32.inc) in full, for edge, ripple and attenuation
ac dec 200 10k 20meg
wrdata cal_ac_sensed.dat vdb(outp,outn)

* the 2 MHz mode at the same code: BW2 high
alter vbw dc = $vdd_v
ac dec 200 10k 20meg
wrdata cal_ac_sensed2.dat vdb(outp,outn)

* this mode's best code by sweep32.inc's bisection, now that BW2 is high (cal_code2); a mismatch sample
* runs none
unset sweep_all
.endc
.include benches/sweep32.inc
.control
quit
.endc
.end
