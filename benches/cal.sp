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
* -- every code forced through TEST_EN (calibrate.inc set it), by `alter` on the FORCE sources --
* the sweep finds the edges (100 points a decade to 5 MHz, past every code's -20 dB point)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let b0 = $vdd_v*($c - 2*floor($c/2))
  let b1 = $vdd_v*(floor($c/2) - 2*floor($c/4))
  let b2 = $vdd_v*(floor($c/4) - 2*floor($c/8))
  let b3 = $vdd_v*(floor($c/8) - 2*floor($c/16))
  let b4 = $vdd_v*(floor($c/16) - 2*floor($c/32))
  alter vf0 dc = $&b0
  alter vf1 dc = $&b1
  alter vf2 dc = $&b2
  alter vf3 dc = $&b3
  alter vf4 dc = $&b4
  ac dec 100 10k 5meg
  wrdata cal_ac_{$c}.dat vdb(outp,outn)
end
* -- the sensed code in full: 200 points a decade to 20 MHz, for edge, ripple and attenuation --
let c = $sensed_code
let b0 = $vdd_v*(c - 2*floor(c/2))
let b1 = $vdd_v*(floor(c/2) - 2*floor(c/4))
let b2 = $vdd_v*(floor(c/4) - 2*floor(c/8))
let b3 = $vdd_v*(floor(c/8) - 2*floor(c/16))
let b4 = $vdd_v*(floor(c/16) - 2*floor(c/32))
alter vf0 dc = $&b0
alter vf1 dc = $&b1
alter vf2 dc = $&b2
alter vf3 dc = $&b3
alter vf4 dc = $&b4
ac dec 200 10k 20meg
wrdata cal_ac_sensed.dat vdb(outp,outn)
quit
.endc
.end
