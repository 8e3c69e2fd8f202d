# Design failures of colter-ladder

Each failure met while designing: what failed, its cause, and its fix (or that it is still open). Figures
name the run that made them. Scratch runs are ngspice decks outside the repository, at tt, on the kit's
models; the benches named are the project's.

## Ladder scaling: peak gains outside the plan's +-0.5 dB window
- **Seen:** node scaling to equal peaks (the plan's window: every op-amp output within +-0.5 dB of the
  output's peak) needs resistor ratios up to 12 units of R_u.
- **Cause:** the prototype's internal peaks (V1 +4.5, I2*R +9.5, V3 +5.0, I4*R +10.0 dB) are far apart, and
  whole-unit resistors quantise the scale factors.
- **Fix:** k = (1/2, 1/3, 1/2, 1/3, 1) puts every resistor on 1 to 3 units; the peaks are V1 -1.5, X2 0.0,
  V3 -1.0, X4 +0.5, V5 0.0 dB (spice/ladder.spice header). No peak is above the output's by more than
  0.5 dB, so the HD3 budget (every op-amp swinging no more than the output) holds; the lower peaks cost a
  little noise. The window's lower side is not met for V1 and V3: recorded, not pending (it is the plan's
  guide, not a row).

## Ripple from the op-amps' phase lag (design review R7)
- **Seen:** the ladder with single-pole op-amps of 40 MHz (A0 60 dB), no lead: ripple 3.92 dB, edge
  1.016 MHz (scratch, ideal elements).
- **Cause:** each integrator's excess phase 1/(omega_t) adds up around the leapfrog loops.
- **Fix:** a MIM across every input resistor (rlead1..3), tau = R_u*CL = 1/omega_t: 0.61 dB with CL =
  133 fF on the stand-in op-amp; with the ota cell at tt, CL = 151 fF from its loaded GBW of 33.8 MHz gives
  0.61 dB at codes 10 to 13 (scratch AC of the ladder with ota and bias cells).

## Edge at the wrong code once the real op-amp was in
- **Seen:** with CSCALE = 1 the 1 MHz edge fell at code 9.83 (scratch AC, ota and bias cells, tt):
  t0 = 0.906, not the plan's 0.94 (design review R1).
- **Cause:** the ota's finite gain and the lead's residual, and the trimbank switches' parasitics, lower
  the edge by about 3.7 % against ideal op-amps.
- **Fix:** CSCALE = 0.963: edge 1 MHz at code 11.48 (t0 = 0.941).

## Calibration bench too slow for CI (12 minutes a run)
- **Seen:** the cal bench took 12 min 12 s at tt (scratch with stand-in op-amps): 3.5 min of transient and
  about 15 s for each of the 32 AC runs.
- **Cause:** each code was forced by `alterparam` and `reset`, and every `reset` reads the deck again,
  the kit's model library included (about 12 s); an AC run itself takes about 1 s.
- **Fix:** the FORCE and TEST_EN sources are set by `alter`, which needs no reset; the 32-code sweep
  runs 50 points a decade to 5 MHz (edges only; tests/test_cal_post.py shows its edge of the LC
  prototype within 0.1 % of the fine one), and the sensed code alone gets 200 points a decade to
  20 MHz; CAL rises at 0.26 us instead of 1 us. The whole `signoff run` then took 60 min on 8 cores
  (run1: 34 calibrated runs of the cal bench and 9 more that calibrate first). The reset and CAL now come
  at 20 and 60 ns (the transient ends at 3.6 us, not 3.8), and the long benches (hd3, noise) are listed
  first in the configuration (the final CI run shows signoff did not run them first).

## Replica op-amp wakes up slowly (first-bit reset residue)
- **Seen:** `sensor` bench at tt: residue on the first bit after SENSE_EN rises 5.65 mV against the own
  row's 1 mV (sim:sensor, first ota); after a full-scale trial 0.88 mV. The virtual ground swung from
  0.80 V to 1.71 V and back over microseconds after the bias turned on. In the whole circuit (sim:cal,
  first ota) the search kept the MSB and ended at code 16 (best 11): the first trial ran with the op-amp's
  output common mode far from VCM.
- **Cause:** two slow poles in the ota's common-mode loop: the push-pull sinks took their DC gate bias
  from the CMFB node through 300 kOhm and 1 pF (0.3 to 0.5 us), and the stage-1 loads' common-mode
  resistors (400 kOhm) gave stage 1 an underdamped loop.
- **Fix:** the stage-1 loads mirror the CMFB diode (no resistors); the push-pull sinks are biased from their
  own diode through 20 kOhm (25 ns). Residue on the first bit 0.11 mV, after a full-scale trial 0.33 mV
  (sim:sensor); the search ends at code 11 = best (sim:cal).

## Unity-gain switches of the replica too slow at ss_cold
- **Seen:** the precharge current also flows through the op-amp's unity-gain feedback switches; at 4 um
  they are 5.6 kOhm at ss_cold, 31 ns with the code-31 bank against a 100 ns reset (cell check of tgate).
- **Cause:** switch sized for no current; it carries the bank's charge.
- **Fix:** 20 um (6 ns); both sides alike, so their charge injection is common mode.

## Phase lead at 1/omega_t collapses the last ripple peak
- **Seen:** with the reworked ota, CL = 165 fF (omega_t R_u CL = 1 by the ota bench) put the last ripple
  peak of the passband below -0.5 dB, and the measured edge jumped to 0.82 MHz (scratch AC of the ladder,
  tt, codes 10 to 13); 151 and 158 fF left it at -0.33 and -0.45 dB.
- **Cause:** the ota is not a single pole (finite A0 of 57 dB, a second pole near 2 GBW): the lead that
  restores the ripple is less than 1/omega_t; the edge definition (-0.5 dB, 0.5 dB ripple prototype)
  leaves no margin when the last peak droops.
- **Fix:** CL = 140 fF (omega_t tau = 0.88 at tt, sim:ota): last peak at -0.14 dB, ripple 0.62 dB
  (sim:cal). The own row `ota_wt_rc` holds omega_t tau within 10 % of this design point over corners
  (review case 3).

## Calibrated one code off the best at tt
- **Seen:** sim:cal with CSCALE = 0.966: sensed 11, best 12, code_error_lsb -1 (edges 1.0114 and 0.9897 MHz);
  the 1 MHz edge sat at code 11.53 in the whole circuit against 11.44 in the ladder alone.
- **Cause:** the whole circuit's edge is 0.2 % lower than the ladder's alone (bias and VCM cells, output
  loads); the replica's crossing (11.94) rounds at 11.44.
- **Fix:** CSCALE = 0.9676: 1 MHz at code 11.451, sensed 11 = best, edge 1.0099 MHz (sim:cal).

## Noise bench gave no data
- **Seen:** sim:noise failed: "no data saved for Noise analysis".
- **Cause:** the deck's `.save` list, kept small for the calibration transient, left the noise analysis
  nothing to keep.
- **Fix:** `save all` before the noise analyses; one runit's density is a one-point sweep (a scalar).

## A 5 ns largest step lost the CAL edge at ss_cold
- **Seen:** with the calibration transient's largest step raised from 1 ns to 5 ns (186 s against 242 s
  at tt, same code), the CI run gave cal_clocks = 63 at ss_cold against 62 in run1 and in the RTL. A
  scratch copy of that deck showed the first synchroniser flop rising at 325 ns with 5 ns steps and at
  275 ns with 1 ns: CAL, 15 ns before the 275 ns edge, was missed.
- **Cause:** the simulation, not the circuit: with long steps after CAL's edge the flop's master latch
  was not resolved; 15 ns is far beyond the cell's setup time.
- **Fix:** back to 1 ns. The row was met either way (<= 64), but a count that depends on the time step is
  no measurement.

## CI over its 60 minutes
- **Seen:** `.ci/run` on a clean clone of the commit "Failure note on the time step" took 62 min 5 s on
  8 cores (SIGNOFF OPEN, same figures as run1); the 5 ns step had brought it to 49.6 min, but was wrong.
- **Cause:** 43 runs each simulate the 3.6 us calibration of the whole circuit with 1 ns steps (the cal
  bench at 4 corners and 30 mismatch samples, noise and hd3 at 4 corners, power); 8 side by side take
  about 11 min each, against 4 min alone.
- **Fix:** not yet. Next: a resolved CAL edge with longer steps elsewhere (CAL synchronised to the bench
  clock's falling edge, so no step lands near an asynchronous edge), and a shorter hd3 transient.
