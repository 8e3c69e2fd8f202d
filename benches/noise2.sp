* noise2: differential output noise of the 2 MHz mode at its best code, 10 kHz to 2 MHz
* The code is the one nearest 2 MHz, found by the bench's own bisection with BW2 high (sweep32.inc), as in
* the noise bench: no calibration transient runs here.
.include benches/dut.inc
.param bw2=1
.include benches/sweep32.inc
.save v(vdd) v(outp) v(outn)
.control
* .save limits what is kept; a noise analysis keeps nothing without this
save all
noise v(outp,outn) VIP dec 50 5k 4meg
setplot previous
wrdata noise2_out.dat onoise_spectrum
echo "best_code = $best_code"
quit
.endc
.end
