* hd3_2: third harmonic of the 2 MHz mode at its best code, 1 Vpp differential at 400 kHz
* The code is the one nearest 2 MHz, found by the bench's own bisection with BW2 high, as in noise2.
* The step is half the hd3 bench's, for the same points a period. The record is 12.5 us, not the hd3
* bench's 20 us halved: at tt the period ending at 10 us read HD3 0.4 dB under a 20 us record's last
* period, and the one ending at 12.5 us 0.07 dB.
.include benches/dut.inc
.param bw2=1 frequency=400k
.include benches/sweep32.inc
.save v(vdd) v(outp) v(outn)
.control
* set 1 Vpp differential, and the hd3 bench's reltol (doc/hd3-floor.md)
alter vha dc = 0.25
option reltol=1e-3

* stop the clock and its breakpoints, as in the hd3 bench
alter @vclk[pulse] = [ 0 0 1 0.2n 0.2n 24.8n 50n ]
alter @vbrk[pulse] = [ 0 0 1 0.2n 0.2n 24.8n 50n ]
tran 5n 12.5u 0 5n
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata hd3_2_tran.dat vout
echo "best_code = $best_code"
quit
.endc
.end
