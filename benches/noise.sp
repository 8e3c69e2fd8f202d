* noise: differential output noise of the filter at its best code, 10 kHz to 1 MHz
* The code is the one nearest 1 MHz, found by the bench's own bisection (sweep32.inc); the cal bench shows
* the search reaches it within 1 LSB: no calibration transient runs here. .noise without KLU (tool notes).
.include benches/dut.inc
.include benches/sweep32.inc
* one runit alone, 1 uA through it to read its resistance: the poly resistors must make noise in .noise
XRN rn 0 0 runit
IRN 0 rn 1u
.save v(vdd) v(outp) v(outn) v(rn)
.control
* .save limits what is kept; a noise analysis keeps nothing without this
save all
noise v(outp,outn) VIP dec 50 5k 2meg
setplot previous
wrdata noise_out.dat onoise_spectrum
* the unit's resistance from an operating point with KLU: with sparse, this step took 149 s against 83 s at tt
option klu
op
let r_unit = v(rn) / 1u
set ru = "$&r_unit"
option sparse
noise v(rn) VIP lin 1 100k 100k
let r_unit = $ru
let r_density = onoise_spectrum
wrdata noise_runit.dat r_unit r_density
echo "best_code = $best_code"
quit
.endc
.end
