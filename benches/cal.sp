* cal: calibration transient of the whole circuit, the 32-code AC sweep through TEST_EN, the AC at SENSED
* Figures (measure/cal_post.py): edge_mhz, ripple_db, atten_db (at SENSED), code_error_lsb (SENSED - the
* forced code whose edge lies nearest 1 MHz), cal_clocks (clock edges from CAL rising to DONE rising),
* sensed_code, best_code, reset_code, edge_reset_mhz (before calibration, at the reset code), and
* sensed_moves (changes of SENSED after DONE; must be 0).
.include benches/dut.inc
.include benches/calibrate.inc
.save v(vdd) v(clk) v(cal) v(done) v(sensed0) v(sensed1) v(sensed2) v(sensed3) v(sensed4)
+ v(outp) v(outn) v(inp) v(inn)
.control
* -- the transient's digital record for the post script --
linearize v(clk) v(cal) v(done) v(sensed0) v(sensed1) v(sensed2) v(sensed3) v(sensed4)
wrdata cal_tran.dat v(clk) v(cal) v(done) v(sensed0) v(sensed1) v(sensed2) v(sensed3) v(sensed4)
* -- every code forced through TEST_EN (calibrate.inc set ten=1) --
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$c
  reset
  ac dec 200 10k 20meg
  wrdata cal_ac_{$c}.dat vdb(outp,outn)
end
quit
.endc
.end
