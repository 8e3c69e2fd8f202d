* noise: differential output noise of the calibrated filter, integrated from 10 kHz to 1 MHz
* (measure/noise_post.py prints out_uvrms). .noise of v(outp,outn) at the sensed code, forced through
* TEST_EN; no KLU (tool notes). Also one runit's noise density against 4kTR (runit_noise_ratio), to show
* that the poly resistors make noise in .noise.
.include benches/dut.inc
.include benches/calibrate.inc
* one runit alone, 1 uA through it to read its resistance
XRN rn 0 0 runit
IRN 0 rn 1u
.save v(vdd) v(sensed0) v(sensed1) v(sensed2) v(sensed3) v(sensed4) v(outp) v(outn) v(rn)
.control
* .save limits what is kept; a noise analysis keeps nothing without this
save all
noise v(outp,outn) VIP dec 50 5k 2meg
setplot previous
wrdata noise_out.dat onoise_spectrum
op
let r_unit = v(rn) / 1u
set ru = "$&r_unit"
noise v(rn) VIP lin 1 100k 100k
let r_unit = $ru
let r_density = onoise_spectrum
wrdata noise_runit.dat r_unit r_density
quit
.endc
.end
