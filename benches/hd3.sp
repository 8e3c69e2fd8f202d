* hd3: third harmonic of the filter at its best code, 1 Vpp differential at 200 kHz
* The code is the one nearest 1 MHz, found by the bench's own bisection, as in the noise bench.
.include benches/dut.inc
.include benches/sweep32.inc

* input amplitude a side and reltol, read by the control block; make hd3-floor sets both
* reltol 1e-3 is kept because the floor at 10 mVpp reads -121 dBc at 1e-4, 3e-4 and 1e-3 (doc/hd3-floor.md)
.param amplitude=0.25 tolerance=1e-3
VAMPLITUDE amplitude 0 {amplitude}
VTOLERANCE tolerance 0 {tolerance}
.save v(vdd) v(outp) v(outn)
.control
* the sine starts with the transient: measure/hd3_post.py takes the whole periods after its settling time;
* the clock stops (the logic only holds TEST_EN's mux). Its first edge goes to 1 s: a pulse between two
* 0 V levels still set a breakpoint at each edge, 11,400 time points against the 2,000 of the 10 ns step.
* The breakpoint source VBRK (benches/dut.inc) follows the clock there for the same reason.
let sine_amplitude = @vamplitude[dc]
let reltol_value = @vtolerance[dc]
set reltol_value = "$&reltol_value"
alter vha dc = $&sine_amplitude
alter @vclk[pulse] = [ 0 0 1 0.2n 0.2n 24.8n 50n ]
alter @vbrk[pulse] = [ 0 0 1 0.2n 0.2n 24.8n 50n ]
option reltol=$reltol_value
echo "reltol $reltol, amplitude $&sine_amplitude V a side"
tran 10n 20u 0 10n
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata hd3_tran.dat vout
quit
.endc
.end
