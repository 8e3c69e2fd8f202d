* hd3: third harmonic of the calibrated filter at 1 Vpp differential, 200 kHz (measure/hd3_post.py prints
* hd3_dbc): after the calibration, the sensed code is forced through TEST_EN and the clock is stopped; the
* sine runs 40 us, the filter settles for 20 us, and the last 4 whole periods (20 us) go to a coherent FFT.
.include benches/dut.inc
.include benches/calibrate.inc
.save v(vdd) v(sensed0) v(sensed1) v(sensed2) v(sensed3) v(sensed4) v(outp) v(outn)
.control
alterparam amp=1
alterparam clkon=0
reset
option reltol=1e-4
tran 10n 40u 0 10n
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata hd3_tran.dat vout
quit
.endc
.end
