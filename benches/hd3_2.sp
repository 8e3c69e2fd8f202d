* hd3_2: third harmonic of the 2 MHz mode at its best code, 1 Vpp differential at 400 kHz
* The code is the one nearest 2 MHz, found by the bench's own bisection with BW2 high, as in noise2. The
* hd3 bench's record at twice the frequency and half the time: the same points a period and the same
* settling against the filter's poles, which lie twice as high.
.include benches/dut.inc
.param bw2=1 frequency=400k
.include benches/sweep32.inc
.save v(vdd) v(outp) v(outn)
.control
* stop the clock and its breakpoints, as in the hd3 bench
alter vha dc = 0.25
alter @vclk[pulse] = [ 0 0 1 0.2n 0.2n 24.8n 50n ]
alter @vbrk[pulse] = [ 0 0 1 0.2n 0.2n 24.8n 50n ]
option reltol=1e-3
tran 5n 10u 0 5n
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata hd3_2_tran.dat vout
echo "best_code = $best_code"
quit
.endc
.end
