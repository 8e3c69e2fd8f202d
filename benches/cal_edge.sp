* cal_edge: the whole circuit's calibration alone, at the clock edge that its row sets
.include benches/dut.inc
.include benches/calibrate.inc
.save v(vdd) v(clk) v(cal) v(done) v(xdut.sense_en) v(sensed0) v(sensed1) v(sensed2) v(sensed3)
+ v(sensed4)
.control
* the record in the cal bench's layout, for measure/search_post.py
linearize v(clk) v(cal) v(done) v(xdut.sense_en) v(sensed0) v(sensed1) v(sensed2) v(sensed3) v(sensed4)
wrdata search_tran.dat v(clk) v(cal) v(done) v(xdut.sense_en) v(sensed0) v(sensed1) v(sensed2) v(sensed3) v(sensed4)
quit
.endc
.end
