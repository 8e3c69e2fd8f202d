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
  8 cores (SIGNOFF OPEN, same figures as run1); a rerun of the landed commit on another day took
  122 min 15 s and failed on time-outs (review of the first cut, F2).
- **Cause:** 43 runs each simulated the 3.6 us calibration of the whole circuit (the cal bench at 4 corners
  and 30 mismatch samples, noise and hd3 at 4 corners, power), hd3 added a 40 us transient, and every
  code of a 32-code sweep cost about 2 s of operating point (dynamic gmin stepping: the logic's flops have
  no DC state) whatever its points.
- **Fix:** only the cal and power benches calibrate by transient (power at tt alone); noise and hd3 force
  the code whose edge lies nearest 1 MHz by their own 32-code sweep; one AC a code, 10 kHz to 2.5 MHz,
  with KLU; a mismatch sample of the cal bench skips the sweep, whose one figure (cal_code's best code) is
  judged at the corners; hd3 records 20 us (below). At tt alone (sim:cal in a clean work tree of the
  first cut's circuit): cal 3 min 2 s, noise 1 min 38 s, power 2 min 28 s, hd3 5 min 1 s with three more
  runs beside it; the figures are run1's (code 11, 62 clocks, edge 1.0099 MHz, noise 184.07 uVrms,
  power 6.178 mW, HD3 -98.68 against -98.89 dBc from the 40 us record). The final CI time is in the README.
- **Still open (CI time):** the clean clone of the commit "Corners closed, ota drawn and extracted" took 2460 s
  alone on the machine; run2 took 3634 s with three other jobs on the cores. The
  ladder's spec check is most of it: 34 cal runs of the whole circuit (4 corners, 30 samples), 10 to 21
  minutes each when eight run side by side, then hd3 (12 to 18 minutes a run). The sweep, noise and hd3
  savings above are in; what remains is the calibration transient itself, which the specification's
  mismatch run asks of the whole circuit on transistors. No row, sample or corner is dropped.

## Bench clock with 1 ns edges: the logic's flops raced
- **Seen:** with 1 ns clock edges (suggested by the tool notes for speed), the cal bench at tt gave code 11
  in 62 clocks with a 1 ns largest step, but with 0.5 ns no DONE at all: the phase counter skipped states
  and CMP_CLK stayed high for 9 clocks. The trim search alone on transistors (scratch deck, ideal CMP)
  skipped from phase 11 to 14 with 1 ns steps and counted right with 0.5 and 0.25 ns.
- **Cause, as first read:** a hold race in the gate netlist. That reading was wrong: the logic counts
  right on a fine time step with slow edges, and the transient's step control was at fault ("Clock edges
  over 0.2 ns: the time step jumped over the logic's transitions", below).
- **Fix at the time:** the bench clock kept 0.2 ns edges; RST_N and CAL, which the logic synchronises,
  keep 1 ns edges half a period from the clock's. With 0.2 ns edges the logic alone counted right at 1 and
  0.5 ns, and the cal bench gave code 11 in 62 clocks at tt with 1 and 0.5 ns largest steps, and code 29
  in 62 clocks at ss_cold.

## HD3 record: the filter's ringing sat in a short record
- **Seen:** the old record (sine from t = 0, 20 us settling, 4 periods) gave -98.89 dBc at tt. A 20 us
  record with 2 periods after 10 us gave -103.0; one period ending at 10, 12.5, 15, 17.5, 20 us gave -72,
  -82, -95, -106, -100 dBc.
- **Cause:** a sine switched on at full amplitude excites the filter's high-Q poles near the edge, whose
  ringing decays over about 3 us a time constant and leaks into the harmonic bins.
- **Fix:** the sine's amplitude rises over its first period as a raised cosine (benches/dut.inc): one
  period ending at 15, 17.5, 20 us gives -97.4, -98.3, -98.6 dBc. The bench takes the period from 15 to
  20 us. A run at 0.1 Vpp (where a third-order term falls 40 dB) gives -121.6 dBc on the same period: the
  record's floor is more than 20 dB under the figure.

## Ladder rescaled for equal peaks: the lead cancelled by the resistor joints
- **Seen:** with the 10 kOhm unit (review of the first cut, F3) and the lead MIM sized CL/n across an
  n-unit string, ripple 0.82 dB and last peak +0.30 dB at tt (scratch AC of ladder and bias, codes 10 to
  13); 0.74 dB with no wire loads at all.
- **Cause:** each joint of a string carries capacitance to substrate, its 20 fF wire load and the units'
  own 6.6 fF of poly over substrate (kit model), which delays the current into the virtual ground by
  R_u*C_j*(n^2-1)/6, up to 6.3 ns for 12 units against the 4.2 ns lead.
- **Fix:** the MIM across n units is CL/n + (CJ+CP)(n^2-1)/(6n) (spice/ladder.spice, rlead3..rlead12):
  ripple 0.62 dB, last peak +0.04 dB (same scratch).

## Trim banks: the largest step and the small banks at the cap corners
- **Seen:** the first cut's banks (every bit of LSB cells, down to 2.3 um) gave ratio_c31 from 1.302 to
  1.381 over the bank sizes in use (the kit's MIM model; review F5 quoted 1.30 and 1.39). With every part
  one square, the bank bench gave a 2.70 % step at ss_cold and ff_hot on the 0.56 pF bridge.
- **Cause:** area and perimeter move differently at the cap corners (perimeter term 0.19 fF/um at tt, 0.03
  at cap low): parts with different perimeter per area lose their ratio, and a one-square bit 4 has less
  than bits 0 to 3.
- **Fix:** each part is the fewest squares of at most 1.8 pF, exact to the kit at tt, bit 4 two squares of
  bit 3's size: ratio_c31 1.3327 to 1.3636 and steps up to 2.40 % for all ten sizes at the four corners;
  the replica tracks the integrating banks within 0.06 % (bank bench).

## Bias core in strong inversion against the op-amps' input pair (review of the first cut, F1)
- **Seen:** omega_t*R_u*C_lead from 0.687 (ss_cold) to 1.047 over the corners and crossings (first cut);
  at ff_hot codes 0 to 18 had lost their last ripple peak.
- **Cause:** the L 8 reference device held gm*R_b for itself, not for the pair (moderate inversion,
  gm/I_D about 20/V): at -40 C kT/q falls and the pair's gm rises while R*C falls.
- **Fix:** the reference copies the pair's device and current density (nfet_01v8_lvt L 1, W 50 at
  0.42 uA/um), K = 4, R_b of four unit-length runit segments in parallel (2.5 kOhm); on the ota bench
  (schematic ota) 0.869 to 1.043 over corners and crossings at CL 420 fF.

## DIBL of the L 1 core moved the bias current with the supply
- **Seen:** IB +15 % from 1.62 to 1.98 V (ff, R and C high, -40 C).
- **Cause:** M2's drain follows VBP; at L 1 its threshold shift over 0.36 V of V_DS is comparable to
  I*R_b (53 mV).
- **Fix:** NMOS cascodes M1C/M2C from VBNC: 0.3 %.

## Start-up of the new core
- **Seen:** at ff, -40 C, 1.98 V the start-up node X stayed at 1.28 V and IB was 15 % high (MS2, W 4, lost
  to MS1 once VBN sat in moderate inversion); with the cascoded core the startup row gave 652 mV at
  ss_cold (IB 15 pA: MS3 pulled VBP only to VBN, which nothing sank while the cascodes waited).
- **Fix:** MS2 W 20 (X under 15 mV); MS3 pulls VBP to VBNC. startup 3.8 to 6.3 mV at the four corners.

## The ota bench's loads formed a second common-mode loop
- **Seen:** with the load resistors returned to the bias cell's VCM, VCM rose 28 mV and the outputs latched
  when the CMFB sense node was held for the loop-gain measurement.
- **Cause:** the outputs' common mode reached MC2's gate through the 60 kOhm VCM node.
- **Fix:** the bench's loads (int3's own parts at code 31: a MIM and runit strings) return to a buffered
  copy of VCM, as the ladder's virtual grounds are held.

## Common-mode loop under 45 degrees of phase margin
- **Seen:** stability_cm (new locked row) 23.9 deg (ff_hot) to 36.8 deg over the corners and crossings
  (ota bench, loop broken at the CMFB sense node); 3 deg less with the extracted ota.
- **Cause:** the sense node (two 200 kOhm resistors into MC1's gate and the wiring) has its pole at 24 to
  35 MHz, 22 to 24 deg of lag at the loop's 13 to 22 MHz crossover, and the forward path alone has 39 to
  47 deg.
- **Attempts:** a 100 fF MIM from each output to the sense node: 45.6 deg at ff_hot on the schematic, under
  45 once extracted; 200 fF: no better; 100 fF and the CMFB pair MC1/MC2 at W 5 (from 10): 51 to 62 deg
  on the schematic.
- **Fix:** the third, in the schematic and the drawing: 50.3 deg (ff_hot) to 60.1 deg with the extracted
  ota. The output common-mode error grows to 6 to 14 mV at the locked corners (21 mV at slow devices, R and
  C low, 85 C, 1.62 V); the startup rows read it and stay under 14 mV.

## Drawing the ota
- **MIM top-plate via:** the first drawing failed DRC (KLayout capm.2b_a, m3.3cd; Magic capm.11, met3.3d):
  the top plate's via3 sat 0.35 um from the MIM's m3 plate. Moved 1.45 um out.
- **MC3/MC4 finger width:** 5 fingers of 3.7 um (4.625 um is off the 5 nm grid) gave 9.0 mV of output
  common-mode error against 3.8 mV on the schematic (the MC3 : MP1/MP2 ratio); 4 fingers of 4.62 um
  (W 18.48) gave 3.68 mV.
- **RS1/RS2 as straight segments:** 8 to 10 segments at the far end of a row put 15 fF of wiring on the
  sense node and 1.2 fF at each of 18 joints: its pole fell from 39.7 to 24.9 MHz and the common-mode
  margin by 9 deg. The kit's snake resistor beside MC1/MC2 (one device, no joints), VCMS on a low track.
- **Magic's MIM extraction:** it adds m4-over-m3 overlap capacitance under each MIM's top plate on top of
  the device model (73.9 fF, 4.3 %, on a 29 um MIM; 1.2 % of GBW at tt). Conservative; recorded, no item
  fails on it.

## The search's decisions moved at the fast and slow corners
- **Seen:** with the extracted ota and the new sensor, the cal bench sensed 24 at ff_hot (best 26) and 31
  at ss_cold (best 29): code errors -2 and +2. A record of the ff_hot search showed CTP-CTN at +7.0 mV at
  the last decision and the comparator answering 0 (1.3 to 11.8 mV during the clock's edge); at ss_cold
  it answered 1 at about -6 mV. The sensor bench, whose RESET and CMP_CLK are ideal sources, gave the right
  answers at the same inputs; the whole circuit without the top level's wire loads (RESET, CMP_CLK, CMP,
  REP) gave 25 and 30.
- **Cause:** RESET and CMP_CLK came straight from the logic's minimum flops into the sensor's switches,
  its minimum RESETB inverter and the comparator's clock, with their 50 fF of wire: slow, corner-dependent
  edges that open and close the switches and start the decision at different moments on the two sides.
- **Attempts:** the comparator's SR latch output buffered (equal inverters on both latch nodes, a second
  inverter drives the wire): the cmp bench unchanged (offset sigma 2.24 mV, 0.59 to 0.64 ns), the ff_hot
  search still 24. (A first try named the new node Q, the StrongARM's own internal node: the short made
  it decide wrongly; renamed LQ.) Kept: the latch's two nodes now carry equal loads whatever OUT drives.
- **Fix:** RESET and CMP_CLK buffered in the sensor (2/1 then 6/3 um inverters; RESETB from the buffered
  RESET, 6/3 um): sensed 25 at ff_hot (best 26), 30 at ss_cold (29), 13 at tt (12), 2 at ss_hot (1), every
  edge within 2.4 % (sim:cal at tt and ss_hot; at ff_hot and ss_cold a scratch copy of the same sensor
  before its comments were written). The code errors sit at -1 and +1: the replica and the filter
  still part by about 1 LSB between ff_hot and the other corners (their 1 MHz codes against the replica's
  crossing), which no shift of the replica's bank removes; open as a margin, not a row.

## Wire loads on the leaf cells (review of the first cut, F8)
- **Seen:** the ladder's rule (0.1 fF/um) on the leaf cells' internal nets, the cell's half perimeter as
  the length (strongarm 50 um, 5 fF; tgate's EN_B 20 um, 2 fF; bias 200 um, 20 fF): the comparator's
  decision at 1 mV overdrive went from 0.55 to 0.86 ns at tt (sim:cmp), against a 25 ns evaluate phase;
  offset with no mismatch still 0.0 mV. The sensor's crossing code 12.93 at tt (sim:sensor), ota and
  start-up figures unchanged to the printed digits (sim:ota, sim:startup).
- **Fix:** none needed; kept.

## The sensing threshold shift with no mismatch
- **Seen:** the sensing bench at tt with no mismatch reads 8.35 mV (1.04 % of the ramp) at the comparator:
  the virtual grounds lag the 2 V/us ramp by -7.6 mV (slope over omega_t) and the reset's opening steps the
  banks by +15.9 mV (sim:sensing); at ff_hot 6.14 mV (0.77 %).
- **Cause:** both are systematic and alike at every trial, so they shift the replica's crossing, not its
  spread; the replica bank's half-LSB placement at tt (spice/colter_ladder.spice) takes the tt part up.
- **Fix:** none; the part that moves with the corner (about 0.3 %) is printed as `sensing_shift` and is
  inside the +-1 LSB of cal_code. The mismatch spread is the row `sensing_budget` (sigma 2.72 mV at tt,
  3 sigma 8.2 mV against 16 mV: 30 samples, sim:sensing with --samples 30).

## Trim-bank units under 10 um a side (design review R1)
- **Seen:** R1 asks units of at least 10 um a side in the integrating and replica banks. Bits 0 and 1 of
  the banks under about 10 pF are smaller: the first cut built every bit of LSB cells down to 2.3 um; the
  second cut builds each part as the fewest exact squares, whose bits 0 and 1 are 5.6 to 14.3 um (C4's
  bank: its LSB is 66 fF).
- **Cause:** a 10 um square is 219 fF at tt; an LSB is 0.65/31 of the bank's nominal, so only banks of
  10.4 pF or more can have it. Meeting the letter means every integrating capacitor about three times
  larger and every resistor three times smaller at the same tau: three times the op-amps' output current
  into the ladder (R8's power and noise balance) and larger op-amps; series pairs of 10 um squares leave a
  floating plate in every LSB.
- **What R1 asked it for is met:** the edge term is alike across banks (exact squares, perimeter in each
  part's size), the bank rows hold for all ten sizes at every corner (ratio_c31 1.333 to 1.364, steps up
  to 2.40 %, replica within 0.06 %), and the trim range covers every corner with margin (code of the 1 MHz
  edge 1.15 to 29.49, crossings 0.51 to 30.38; the mismatch runs at ss_hot and ss_cold, in "Calibration in
  the mismatch run at the slow corners").
  R1's letter was withdrawn at the review of the landed specification, and the bank rows that show its
  intent stay.

## The search reaches code 31 in the ss_cold mismatch run (review of the first cut, F7)
- **Seen:** `make mismatch-slow` ("Calibration in the mismatch run at the slow corners"): every sample holds the edge within 5 % at ss_hot
  (0.973 to 1.007 MHz, codes 1 and 2) and at ss_cold (0.975 to 0.996 MHz), but 6 of the 30 ss_cold samples
  end at code 31, the top of the range; the nominal ss_cold search ends at 30 with its best code 29
  (1 MHz at code 29.49).
- **Cause:** the replica reads about one LSB high against the filter at tt, ss_hot and ss_cold and one low
  at ff_hot (above, "The search's decisions moved"); with the replica's sensing spread (sigma
  0.34 % of RC, sensing bench) a sample at ss_cold lands on 31.
- **Fix:** none yet: at code 31 the edge is 0.975 MHz or more, inside the row. Margin, not a row: a
  re-centring of the replica against the filter across corners would take it up, as the review of the
  landed specification asks (G2).

## The model's sensor two codes below the model's best code
- **Seen:** the model's self-checking bench (model/tb_check.sv) found the sensed code 2 below the model's
  best code at 16 of 131 RC values from 0.70 to 1.35 of nominal, all at small RC (high codes).
- **Cause:** the model's replica crossed zero at R*C + 2/omega_t (the op-amp's lag and its slope's loss,
  9.2 ns at tt). In the transistors the reset's injection (+15.9 mV) all but cancels the op-amp's terms
  (-7.6 mV at the virtual grounds, slope 1.2 % low): the tops stand 1.9 mV, 0.24 % of the ramp, from the
  ideal ramp at the decision (`signoff sim ... sensing --corner tt --samples 0`, run sim_hm_sensing).
- **Fix:** the model's replica crosses at R*C, as the sensor was designed (spice/sensor.spice); the
  self-check passes (0 failures), and at tt the model senses 13, where its edge is 0.99125 MHz and the
  transistors' 0.98906 MHz (model bench, run sim_hm_model).

## The model's edge 1.6 % high at ss_cold
- **Seen:** model bench at ss_cold, code 30: model 1.0079 MHz, transistors 0.9918 MHz, +1.62 % (tt +0.22 %,
  ss_hot +0.54 %, ff_hot +0.06 %; runs sim_hm_model_sscold and the like, before the fix).
- **Cause:** the banks' bit switches, Ron*C_bit up to 5 ns at ss_cold (bank bench), make each integrator
  lossy; the model had ideal capacitors. One nanosecond on the bits lowers the model's edge at code 30 by
  2 % (scratch run of the model); the RC product at 100 kHz does not see it.
- **Fix:** a block figure tau_sw (int1's bank at code 31 against code 0 at 10 MHz: 0.37 ns tt, 1.52 ns
  ss_cold, 1.03 ns ss_hot, 0.21 ns ff_hot) and the bits' part of each bank through it in the model. The
  edge error is now +0.052 % tt, +0.304 % ss_cold, +0.438 % ss_hot, -0.099 % ff_hot (runs sim_hm_model2_*).

## The planted fault stop_search broke the flow's netlist writer
- **Seen:** with tests/faults/stop_search.patch applied, `make -s -C logic synth` ran the stock flow
  (75 s) and then stopped in logic/to_spice.py: "assign joins ports TRIM0 and FORCE0" (a copy of the
  project with the patch, outside the repository). A fault whose build fails is no catch.
- **Cause:** the patch leaves `sensed` loaded only at reset; the flow's Yosys removed it, and its netlist
  wires trim[4:0] straight to force_code[4:0]. OpenROAD's buffer_ports leaves such a feedthrough
  unbuffered, so 6_final.v holds five port-to-port assigns, which to_spice.py refused (the Yosys script
  alone had buffered them with insbuf).
- **Fix:** to_spice.py writes a port-to-port assign as a 0 V source between the two ports: the routed
  wire itself (tests/test_to_spice.py, test_feedthrough_is_a_wire). The clean design has none. On the
  patched copy: rtl_failures = 40, gate_failures = 45, so logic_rtl fails.

## The calibration plot read the wrong columns
- **Seen:** the first cut's calibration plot showed SENSED at 24 to 26 during a search that sensed 13.
- **Cause:** `wrdata` writes a time column before every vector; doc/plots.py read SENSE_EN and SENSED0..3
  as the five bits.
- **Fix:** the bits from their own columns; the plot (sim:cal at tt) shows 12 rising to 13 at DONE, with
  the replica's ramps and each decision of the comparator.

## run3: noise and hd3 over their run-time limits
- **Seen:** `.ci/run` on a clean clone of the commit "Datasheet as a user guide ..." (run3, 2026-12-23,
  alone on 8 cores) ended SIGNOFF FAIL after 4531 s: 2 of 4 noise runs passed 15 minutes (tt in its .noise
  analysis) and all 4 hd3 runs passed 20 minutes (in their 20 us transient), so those rows gave no value.
  Every other item passed: ota SIGNOFF PASS, crossings OPEN (the listed ota_wt_rc), ladder spec 36 of 38,
  faults 3 of 3 (the model's fault bank_bit3_squares among them). The run limits were raised to 30
  minutes, signoff's largest (no row, limit, sample or corner changed); the CI of that commit's landing
  ("README: run3's result ...") then passed in 4624 s.
- **Cause:** the 32-code sweep. Every code's operating point now fails dynamic gmin stepping and takes true
  gmin stepping, about 2000 Newton iterations of the whole circuit: 21 to 25 s a code at tt with the
  machine otherwise idle (sim:noise, one run), where the first cut's took about 2 s. The circuit has grown
  since: the extracted ota in six positions, the leaf cells' wire loads, the phase-lead strings, and the
  routed trim search (150 cells, 3000-odd transistors, against Yosys's 102 cells). An operating point of
  the Yosys netlist took true gmin stepping as well, so the routed netlist is not the cause alone. A noise
  run at tt took 17 min 3 s, of which the sweep was 12 minutes.
- **Fix:** noise and hd3 need only the code nearest 1 MHz: measure/pick_code.py bisects for it (the edge
  falls with the code; a swept code with no edge or a collapsed last peak, or edges out of order, fall
  back to all 32), 5 or 6 ACs in place of 32; tests/test_cal_post.py checks that it ends on the full
  sweep's code for best codes 0 to 31. The cal bench keeps all 32 codes (its sweep is the reference of
  cal_code, and gives the edge before calibration and the edge against code). The noise bench's operating
  point for the runit's resistance runs with KLU. At tt (signoff sim, one or two other runs on the machine): noise 5 min 16 s
  (best code 12 after codes 15, 7, 11, 13, 12; 178.91 uVrms, the same figure as before).
  hd3 19 min 18 s at tt, the same way (sweep 2.5 minutes; its 20 us transient is now
  the long part, about 16.5 minutes; -97.69 dBc). Both stay under their 30-minute run limits.
  run4 (`.ci/run` on a clean clone of the fix's commit, alone on 8 cores) passed in 3718 s: noise runs 4.5
  to 5.5 minutes, hd3 runs 13 to 14 minutes, their figures as in run2 (README, "CI time").

## hd3 no faster at a looser reltol
- **Seen:** in `make hd3-floor` (2026-12-24, the commit c7edbc9, two runs side by side) every run took 9 min
  21 s to 11 min 23 s, whatever its reltol. The hd3 bench at its new default of 1e-3 (`signoff sim
  signoff/ladder.toml hd3 --corner tt --samples 0 -j 1 --out build/hd3_tt`, commit 6877971) took 10 min 31 s
  and read -97.69 dBc, as at 1e-4.
- **Cause:** the transient's step is not set by the truncation error. The record has 11,456 points at
  reltol 1e-4 and 11,430 at 1e-3. The deck stops the clock by giving its pulse two 0 V levels, but the
  source still places a breakpoint at each of its edges, four every 50 ns. A scratch deck of such a source
  and an RC (`tran 10n 20u 0 10n`) takes 11,416 points, against 2,008 with the source at dc 0 or with the
  pulse's delay set past the record.
- **Fix:** reltol 1e-3 is kept because its floor is -121 dBc ([Floor of the hd3
  measurement](hd3-floor.md)). The stopped clock's first edge now lies at 1 s, past the record: the hd3
  bench at tt took 1 min 22 s (signoff sim, two other runs beside it) and read -97.74 dBc against -97.69.
  Its figures at the other corners are in the README's run.

## Operating points by gmin stepping (design review G3)
- **Seen:** run4's whole-circuit operating points each took true gmin stepping, about 2,000 Newton
  iterations and 20 s, 34 of them in each cal corner run. The bias cell alone needed dynamic gmin stepping,
  an ota with the bias cell true gmin stepping; without ngspice's compatibility mode `hsa` both converged
  by Newton.
- **Cause:** from an all-zero guess Newton does not find the beta-multiplier core running, the ladder
  op-amps' first-stage outputs get their common mode only through the CMFB loop and stage 2, and the idle
  replica op-amp's first stage sits near VDD. The compatibility mode's parameter handling leaves these
  outside Newton's reach.
- **Fix:** nodesets on the bias core and its mirrors (spice/bias_start.inc, beside XBIAS, since a cell
  netlist keeps devices only), on D1/D2 of the five ladder op-amps and on the idle replica op-amp. A
  nodeset on O5, the replica's mirror at VDD, sent the circuit back to gmin stepping and was left out.
  Newton needs 65 to 131 iterations at tt, so the limit itl1 is 400 (100 sent four codes at tt to gmin
  stepping; 1000 let one code at ss_cold converge in 477, but every operating point that still fails
  spends the whole limit first, and the cal bench at ss_cold took 25 min 5 s). The tt values left
  ss_cold's and ff_hot's operating points to gmin stepping, so each whole-circuit bench (benches/dut.inc) reads its own corner's values of the
  core, the mirrors and the first stages from a first operating point and reloads the deck with them; at
  ss_hot the core's other nodes (VBNC, N1, N2, SR) needed values too. At tt no operating point of any
  bench needs gmin stepping (cal, noise, hd3, ota, peaks, sensing, sensor, startup, startup_ota, bank,
  cmp: signoff sim at tt, 2026-12-24), and the cal bench at tt took 4 min 51 s against 12 to 21 minutes.
- **Still open (other corners):** the first operating point of each run at ss_cold (true gmin stepping)
  and ff_hot (dynamic), about 30 to 60 s each. In the cal bench at ss_cold every AC after the
  calibration's transient fell back to true gmin stepping (a reset after the transient changed nothing),
  as did 18 of 33 at ss_hot, although the noise bench's five ACs at ss_cold (codes 15 to 30) converged
  by Newton. The cause was not found. The noise bench's .noise at ff_hot fails every stepping on the sparse solver (KLU breaks .noise) and takes ngspice's
  transient operating point, as it did in run4.

## Thirteen whole-circuit runs side by side
- **Seen:** with thirteen ngspice runs of the whole circuit on the machine, the kernel's out-of-memory
  killer ended some of them.
- **Cause:** each run holds about 2.2 GB; the machine has 24 GiB and no swap.
- **Fix:** at most eight whole-circuit runs at once, as `signoff run` on 8 cores starts them.

## Merged fingers that were one finger each
- **Seen:** the ota's extraction with its parallel fingers merged (layout/merge_fingers.py) first wrote
  `mult=N` on each device; signoff's match refused it (XMNB W=4 against 8 in the schematic), and a cal
  transient with it still ended at a plausible code.
- **Cause:** the kit's `mult` enters only its mismatch formula (sigma over sqrt(l*w*mult)); the device
  inside the kit's subcircuit is not multiplied. The sensed code hardly depends on the op-amps' sizes.
- **Fix:** `m=N` multiplies the instance, and `mult=N` gives it the spread of N fingers' mean. The ota
  bench at tt reads the same figures as on Magic's own extraction (phase margin 68.407 deg, omega_t*R*C
  0.89975 against 0.89988); the cal transient at tt takes 241 s against 352 s with the same replica
  voltage at each decision (scratch decks from the cal bench's run, one beside the other).
- **Note:** the mismatch samples draw anew with the merged devices, so their figures moved in run5 against
  run4: the replica op-amp's offset sigma 1.30 to 1.14 mV, the sensing budget's op-amp term 1.19 to 1.71 mV
  (the budget 2.72 to 2.93 mV, within its 5.33), the mismatch edges 0.9867-1.0123 to 0.9881-1.0107 MHz. The
  op-amp term's change is larger than two sets of 30 samples usually give (about 2.4 times the spread of
  their ratio); it was not looked into further.

## The sensed code at tt sits on a comparator decision
- **Seen:** the cal bench at tt ended at code 13 (run4, and with the merged ota) and at 12 (the same deck
  on Magic's extraction, and at half the largest step); DONE after 62 clocks in every run.
- **Cause:** the replica's crossing lies at trial code 12.97, so the last trial (13) puts -0.53 mV on
  the comparator's input (-0.62 mV at half the step); its decision there follows the time steps. The
  1 MHz code is 12.478, so 12 and 13 are both within the row's 1 LSB.
- **Fix:** none needed. A change is checked by code_rep (12.47 in each of these runs, 12.465 at half the
  step) and the clock count, not by the code alone.

## The replica's offset from the filter spans 1.06 LSB over the corners (design review G2)
- **Seen:** code_offset_lsb at tt, ss_cold, ss_hot and ff_hot: -0.008, +0.682, +0.246, -0.378 (cal bench,
  signoff sim --samples 0, 2026-12-24, on the commit with the merged ota). The row asks within +-0.5;
  ss_cold misses by 0.18.
- **Cause:** the offset changes with the corner, not with the code: ss_cold and ff_hot sit at codes 29.5
  and 25.5 with opposite signs. Its spread, 1.06 LSB, is wider than the row's window, so no shift of the
  replica (its bank's fixed part moves every corner by the same codes, R_rep or CNOM_REP by the same
  ratio) brings all four inside: the best shift, -0.15 LSB, leaves +0.53 and -0.53.
- **Fix:** open; the row is pending. The offsets straddle zero as they stand. The shift to the middle was
  not made: it would put ff_hot's crossing at code 25.02, one trial decision from a sensed code two below
  the best (cal_code, a locked row). Narrowing the spread needs the sensor's corner dependence found
  first.

## Clock edges over 0.2 ns: the time step jumped over the logic's transitions (design review G1)
- **Seen:** with 2 ns clock edges the whole circuit's calibration at tt ended after 28 clocks at code 16
  (best 12), and with 1 ns edges DONE never rose. The trim search alone on transistors (comparator tied
  high, 2 ns edges) counted 49 clocks to code 25 on the cal bench's 1 ns largest step, and the RTL's 62
  clocks to code 31 on a 0.1 ns step. These and the figures below come from scratch copies of the cal
  bench's transient and of benches/search_edge.sp on the circuit of commit 8454cf0, at tt unless named.
- **Cause:** the step control, not the logic. A linear ramp has no truncation error, so across a 2 ns
  edge the step doubled from 0.1 to 0.8 ns, and the one step from 0.7 to 1.5 ns into the edge held the
  clock's crossing of mid-supply, the clock tree's switching and every flop's. ngspice estimates the error
  after a step from the points around it, which showed no transition, so the step stood at trtol 7. The
  flops' internal nodes carry little charge: 0.9 to 3.4 fF (dfrtp_1 with the clock low, Im(Y)/omega at
  1 GHz; the kit's cell netlists give no drain or source areas), 1.6 to 6 fC against ngspice's chgtol of
  10 fC. In the solution at the step's end some flops had taken their neighbours' new state: in the whole
  circuit the first decision moved the search from bit 4 to bit 0, and the search alone went from phase 14
  to 5 where the RTL goes to 4. A 0.2 ns edge works because its own corners are breakpoints: ngspice
  restarts the step at 20 ps on the ramp and at 16 ps after it, just before the logic switches, and the
  step control holds it at 16 to 110 ps through the flops' transitions.
- **Attempts** (2 ns edges unless named):
  - `trtol=1` (from 7): the search alone counted right (62 clocks, code 31) on 8627 time points against
    4231, with 20 to 40 ps steps through the transitions. The cal bench with 0.2 ns edges (`signoff sim`,
    side by side with the same bench at trtol 7) kept 62 clocks and code 13 but took 8 min 57 s to the end
    of its transient against 5 min 29 s, 63 % more, so it was rejected for CI time. The whole circuit with
    2 ns edges was not run at trtol 1.
  - `chgtol=1e-16` (from 1e-14): the search alone skipped and repeated phases, then stalled at phase 9
    with SENSE_EN high and never raised DONE. Steps of 0.35 ns still crossed the middle of the edge.
  - The breakpoints of a 0.2 ns edge placed where the clock crosses mid-supply: kept.
- **Fix:** a source that nothing loads (VBRK in benches/dut.inc) puts the breakpoints of a 0.2 ns edge at
  the clock's mid-supply crossing on both edges, so the step restarts small where the logic switches,
  whatever the edge. With the benches' 0.2 ns edges its breakpoints fall on the clock's own: 5904 against
  5902 time points and 325.9 against 326.1 s of transient, the same 62 clocks and code 13. With 1 and 2 ns
  edges the whole circuit gives 62 clocks and code 13 (6801 and 6165 points), and the search alone gives
  62 clocks and code 31 with 0.5, 1, 1.5 and 2 ns edges at each of the four corners (5884 to 6754 points).
  The power bench keeps 0.2 ns edges, where VBRK's breakpoints fall on the clock's, and the hd3 bench
  moves VBRK's first edge past its record as it does the stopped clock's.
  On the circuit with the merged ota the cal bench at tt (`signoff sim signoff/ladder.toml cal --corner
  tt --samples 0`) still gives 62 clocks and code 13 (code_rep 12.470), and the hd3 bench at tt
  reads -97.74 dBc in 1 min 5 s, its figure before VBRK.
  `make clock-edges` repeated on that circuit gave 62 clocks and codes 13 (tt) and 30 (ss_cold) at 0.2
  and 2 ns edges before another job ended it; the search alone's deck and netlist had not changed.

## The ota's planted fault no longer built
- **Seen:** a clean-clone `.ci/run` on the commit "Merge branch 'main' into clock ..." (2026-12-24, stopped
  after the ota's configuration) ended the ota's fault miller_wrong_output as an error: its build failed,
  which is no catch.
- **Cause:** the fault's build ran `make layout`, which now also writes the merged extraction through
  `signoff extract`; that match refused the planted wiring before LVS could.
- **Fix:** the fault's build draws the GDS alone (`make build/layout/ota.gds`), which is what
  signoff/ota.toml judges; LVS catches the fault again (`signoff run signoff/ota.toml --only faults`).

## The bank bench and two tests on stale values
- **Seen:** the bank bench built its ten banks at CSCALE 0.9711 and the replica's at 3.534 pF, while the
  ladder has used CSCALE 0.9536 and the replica 3.4597 pF (3.628 pF*CSCALE) since the review of the first
  cut (F7). Two tests held the LC prototype's edge to 0.99977 MHz within 300 Hz and 0.05 %, where its
  equations give 1.000042 MHz.
- **Cause:** both values were left from before the change; the ratios that the bank rows judge hardly move
  with size, and the tests' tolerances were wide enough to pass.
- **Fix:** the bank bench's sizes from the ladder's (CNOM = C/0.94*CSCALE); every bank row still met at
  every corner (`signoff sim signoff/ladder.toml bank`, 2026-12-24: ratio at code 0 0.6967 to 0.7023, at
  code 31 1.3326 to 1.3637, largest step 2.407 %, tracking 0.058 %). The tests read the edge solved without
  a grid (tests/cases/lc_prototype_edge.txt): the measurement lands within 1 Hz of it on the prototype's
  grid, and within 0.005 % scaled to 1.5 MHz.

## The 2 MHz mode's bias legs (design review M1, M2)
- **Seen:** with BW2 legs that copied MOk/MCk (IB 2.00 times), the ota bench's 2 MHz mode (int3's strings
  with their twins closed) gave a phase margin of 54.4 deg at ff_hot, and 54.9 deg at ss_rclo_cold_hi and
  ss_rclo_hot_hi, against 55. omega_t rose 2.12 (ff_hot) to 2.30 (ss_hot) times, and omega_t*R_u*CL/2
  spread 0.86 to 1.18 against 0.81 to 1.00 in the 1 MHz mode. The twins, which the bench now carries open
  in the 1 MHz mode, lowered that mode's GBW by 1 % (34.48 to 34.11 MHz at tt) and omega_t*R_u*C_lead to
  0.807 at ss_cold, under the 0.81 of the row ota_wt_rc. In the startup bench the 2 MHz mode's outputs
  ended 30.2 mV (ss_cold) and 34.7 mV (ss_hot) from VCM, against the row startup2's 20 mV.
- **Cause:** the loaded crossover is not gm1/Cc alone. At tt the input pair's gm rose 1.75 times with IB
  doubled, but the crossover rose 2.25 times (34.1 to 76.6 MHz), from 70 % of gm1/Cc to 90 % of it, so
  it outran the output pole. The open twins add their units' and joints' capacitance to int3's output,
  about 0.23 pF a side. The output offset of the 2 MHz mode is the op-amp's own: its CMFB tail (3 IB)
  leaves saturation at 1.8 IB and 1.62 V (VDS 0.094 V against VDSAT 0.107 V at ss_cold, 0.120 against
  0.085 V at IB), and the output common mode settles 30 mV from VCM. The ota bench shows the same error
  (ocm_err2_mv 30.2 at ss_cold, 34.6 at ss_hot, 63.6 at ss_rclo_hot_lo). Both starts of the startup_ota
  deck with 18 uA ideal sources end at the same offset (24.5 mV at ss_cold, 33.6 mV at ss_hot), so no
  op-amp latches.
- **Attempts** (scratch copies of the ota and startup decks with the cell's sizes edited):
  - Legs at 0.8 of MOk/MCk (W 12.8, IB 1.80 times): omega_t 2.00 times at tt (34.44 to 68.83 MHz), phase
    margin 56.9 to 62.7 deg at the corners and 57.3 to 63.3 deg at the crossings, omega_t*R_u*CL/2 0.898
    at tt against 0.899 in the 1 MHz mode. Kept.
  - M1 at W 49.6 (from 50): IB 0.8 % higher, omega_t*R_u*C_lead 0.899 at tt and 0.815 at ss_cold, its
    design point again; ff_rchi_hot_hi reads 1.002 (1.006 before the twins, pending). W 49.3 put
    ff_rchi_cold_hi at 0.992, out of the row. Kept at 49.6.
  - Legs at 1.6 and 1.4 times IB, to bring the CMFB tail back into saturation: the output offset at
    ss_hot 27.6 and 21.7 mV, and omega_t*R_u*CL/2 at tt 0.78 and 0.67. The mode loses its omega_t before
    the offset falls under 20 mV, so the legs stay at 1.8 times.
- **Fix:** the first two attempts are in the cell. The row startup2 is still missed at ss_cold and
  ss_hot: the bias cell cannot give the ota's CMFB tail its headroom at 1.62 V, which the ota must.
  Figures from `signoff sim signoff/ladder.toml ota --corner C` (tt, ss_cold, ss_hot, ff_hot),
  `signoff sim signoff/crossings.toml ota` and `signoff sim signoff/ladder.toml startup --corner
  tt,ss_cold,ss_hot,ff_hot`, 2026-12-24, on the commit "BW2 legs on IB0..IB4 ..." (f761754), with CL
  415 fF. With CL 480 fF and the twins' joint MIMs of main (merged as 62333dc) the same runs read
  omega_t*R_u*C_lead 1.040 at tt (its design point 1.04) and 0.944 at ss_cold against 0.936; M1 at W 50
  would leave ss_cold near 0.934 (0.807 scaled by 480/415). Phase margins moved by under 0.1 deg and the
  outputs' offsets not at all.

## The banks' bit switches were part of the filter's lead (design review M1, M3)
- **Seen:** with the bit switches resized for the 2 MHz mode (W = max(6, 65 um/pF * C_bit), Ron*C_bit at
  most 0.21 ns at ss_cold against 5.3 ns before, bank bench), the 1 MHz mode at tt read a last peak of
  +0.66 dB and 1.16 dB of ripple at the sensed code (the cal bench at tt, `signoff sim signoff/ladder.toml
  cal --corner tt --samples 0`, 2026-12-24, CL 415 fF), against +0.21 dB and 0.71 dB in run5. The 1 MHz
  code at ss_cold rose from 29.49 to about 30.4 (scratch ACs), near the row code_margin's 30.5.
- **Cause:** a bit's switch in series with its capacitor puts a zero in the integrator's feedback, phase
  lead of about Ron*C_bit, 0.4 ns at tt and 1.5 ns at ss_cold with the old switches. CL had been set
  against it. Without it every integrator lags more and the last peak rises; at ss_cold, where the old
  switches added the most, the edge rises most, and so does the 1 MHz code.
- **Fix:** CL from 415 to 480 fF, set by the last peak over the corners (scratch ACs of the ladder at the
  codes around each corner's 1 MHz code: CL 460, 480, 500, 520 fF; 520 put ss_hot at -0.42 dB, 480 keeps it
  at -0.11 dB with ff_hot at +0.35 dB). omega_t*R_u*C_lead is now 1.04 at tt, and its row's design point
  moved with it (0.936 to 1.144, the same +-10 %). CSCALE from 0.9536 to 0.9569 puts the slow corners' 1 MHz
  codes equally far inside the range again.

## Twin strings without their joints' MIM
- **Seen:** the first twins, N runits and the gate with no MIM, gave a 2 MHz mode last peak of +2.8 dB at
  tt (scratch AC, two bias cells in parallel standing in for the BW2 legs).
- **Cause:** a string's joints to substrate delay its current by R_u*(CJ+CP)*(N^2-1)/6, 6.3 ns for 12 units,
  which rleadN's MIM takes back and the twin lacked.
- **Fix:** each twin carries the same MIM term, (CJ+CP)*(N^2-1)/(6N): +1.6 dB in the same scratch run.

## The twins needed a lead of their own (design review M2)
- **Seen:** with the bias cell's BW2 legs (omega_t 2.00 times at tt) and the twins' MIMs, the 2 MHz mode read
  a last peak of +1.49 dB and 1.99 dB of ripple at tt (the cal bench at tt, CL2 0).
- **Cause:** the closed gates load the virtual grounds they sit on (WN = WP = 75 um for three units), and the
  op-amps' second pole counts twice at 2 MHz; the lead R_u*CL/2 that the plan gave this mode matches
  omega_t alone. The ota bench's omega_t*R_u*(CL+CL2)/2 at tt is 1.44 with CL2 190 fF against 1.04 in the
  1 MHz mode.
- **Fix:** a lead CL2 on each twin (scratch ACs at tt: 0, 150, 200, 250 fF gave +1.49, +0.40, +0.09, -0.19
  dB), 190 fF, set between ss_hot and ff_hot (-0.44 and +0.42 dB at 200 fF), where omega_t rises 2.04 and
  1.90 times with the BW2 legs.

## The model's edge with the 2 MHz mode's switches and twin gates
- **Seen:** on the circuit with the twins wired and the bits' switches sized for the 2 MHz mode (65 um/pF),
  the model bench at tt put the model's edge 0.97 % under the transistors' at code 12 (0.99650 against
  1.00625 MHz), and 2.37 % under in the 2 MHz mode (1.99270 against 2.04103 MHz), with the model's wire
  load of 20 fF as each virtual ground's only shunt (`signoff sim signoff/ladder.toml model --corner tt
  --samples 0`, 2026-12-24, before the fix).
- **Cause:** the wider switches, the twin gates and the strings themselves hang 0.4 to 3.4 pF a side on each
  virtual ground at tt: 0.4 to 0.7 pF at code 0, up to 2.7 pF more from the closed switches' channels at
  code 31, and 0.5 to 0.8 pF more from the closed twin gates. A shunt there takes loop gain from each
  op-amp, and 1 pF a side raises the model's edge by about 1.6 % at 1 MHz.
- **Fix:** benches/model_vgnd.sp measures each integrator's shunt at code 0, code 31 and with BW2 high at the
  corner, and the model takes them (cvg_fix, cvg_bits, cvg_twin). At tt the errors became +0.68 % and
  -0.07 %.

## The model's 2 MHz edge 19 % low at ss_hot
- **Seen:** with the twins' CL2 of 190 fF merged, the model bench at ss_hot gave the model's 2 MHz edge at
  1.51871 MHz against the transistors' 1.88205 MHz (-19.3 %), the 1 MHz edge +0.69 % (run of 2026-12-24
  before the fix).
- **Cause:** the model's last ripple peak in the 2 MHz mode stood 0.6 dB under the transistors' and fell
  below -0.5 dB, so the edge is the falling crossing before it. The op-amp was one pole at its unity-gain
  frequency, which leaves out the lag it has in the band: at tt its phase is -89.7 degrees at 1 MHz against
  -87.6 for the single pole, in the 2 MHz mode -89.2 at 2 MHz against -87.4. Fitted to the op-amp's gain
  at the edge (below), the model's ripple came within 0.018 dB of the transistors' in the 1 MHz mode and
  0.035 dB in the 2 MHz mode at tt (scratch AC of the model's equations with model_blocks' op-amp).
- **Fix:** the model's op-amp is 1/A = 1/A0 + s/omega_t + (s/omega_2)^2, its DC gain kept and omega_t and
  omega_2 fitted to its 1/A at the mode's edge (1 MHz, 2 MHz), which benches/model_blocks.sp now prints. The
  time form steps each op-amp's slope as a state of its own. The model bench at the four corners, on the
  commit "Merge branch 'main' into model" (716b559), 2026-12-24: model_edge +0.344 % tt, +0.350 % ss_cold,
  +0.292 % ss_hot, +0.424 % ff_hot; model_edge2 +0.602 %, +0.710 %, +0.316 %, +0.656 %. At every corner the
  model stays 0.3 to 0.7 % above the transistors; the op-amp is fitted under int3's load alone, and the
  other integrators' lighter loads are not modelled.

## The model's self-check read a sensed code of 1 as outside 1 LSB of 0
- **Seen:** after CSCALE moved to 0.9569, tb_check failed at RC 1.35 of nominal: "sensed 1, the model's best
  code 0".
- **Cause:** the check compared the 5-bit unsigned SENSED with best - 1 = -1, which the mixed comparison took
  as unsigned; no case had reached a best code of 0 before.
- **Fix:** the checks compare int'(sensed); 551 checks pass.

## HD3 at ss_hot 15 dB worse
- **Seen:** the hd3 bench at ss_hot reads -67.8 dBc in run7 against -83.4 dBc in run5, and -88.3 against
  -97.2 dBc at ff_hot; tt and ss_cold did not move. The row (-50 dBc) and its stretch (-60) are met.
- **Cause:** not looked into. The changes between the two runs that reach this bench are the banks' wider
  bit switches (their junctions on the virtual grounds), CL 480 fF and the open twins' gates and units.
- **Fix:** none yet; recorded so that a later change can be judged against it.

## The power bench's transient took the mode change
- **Seen:** run7 took 3979 s, 19 minutes of them the mode_change bench's two-way transient at tt, which
  signoff started after every other run.
- **Fix:** the power bench, which already calibrates at tt, raises BW2 0.47 us after DONE and runs 5 us
  more for the rows power2 and mode_change; the way back to the 1 MHz mode is checked by `make mode-change`
  outside CI.

## The StrongARM's drawing gave it 5 mV of offset
- **Seen:** the first drawing of the comparator read -5 mV of input offset with no mismatch
  (strongarm_alone, tt).
- **Cause:** XP and XN regenerate from well under a femtofarad of difference: 0.15 fF more to CLK on one
  side moved the offset by about 0.65 mV, and the SR latch and the tracks were not drawn alike on both sides.
- **Fix:** the Q side is the P side's mirror image with every net swapped for its twin, the SR latch
  included; each pair of twin nets sits on adjacent tracks between tracks tied to VSS, and each riser of a
  pair crosses both of its tracks. -0.024 mV at tt, -0.005 at ss_cold, -0.034 at ff_hot.

## The drawn comparator decides four times slower
- **Seen:** the decision at 1 mV overdrive takes 2.42 ns at tt extracted against 0.62 ns on the schematic.
- **Cause:** the SR latch's outputs LQ and OUTB run the cell's length (about 53 fF each) and are pulled down
  by 0.5 um NMOS.
- **Fix:** none: CMP is sampled 50 ns after CMP_CLK rises, and the row strongarm_delay allows 20 ns.

## An array's m did not reach the drawn gate's devices
- **Seen:** the extracted tgate placed with m=3 had the same Ron as with m=1.
- **Cause:** ngspice carries an X line's m only into the devices inside that carry an m of their own, and
  Magic writes none.
- **Fix:** layout/merge_fingers.py writes m on every device line, and the filter's configurations simulate
  its output (build/layout/tgate_merged.spice); m=3 and m=2.5 then scale Ron exactly.

## The twin gates' arrays: counts and wiring
- **Seen:** with K = round(51.3/N) units, the twins of 7 and 12 units had 2.9 and 4.2 % more Ron at ss_cold
  than the single devices they replaced. The first drawing put 7.2 fF of wiring on B (the virtual-ground side)
  a unit, and peak_spread at ss_hot read 1.32 dB.
- **Cause:** rounding down; and in a unit placed K times every femtofarad of its own wiring counts K times.
- **Fix:** 8 and 5 units, the fewest no higher in Ron. The cell was redrawn in one row, then with A leaving
  over the top in m3 and B as one short m2 link below, and the contact strips' metal on opposite halves: B
  2.11 fF a unit, 0.74 fF of it to A (1.74 before). What remains is the devices' own contact strips.

## The filter with the twin gates extracted
- **Seen:** with every cell drawn and extracted (cal bench at the four corners by `signoff sim` on the merge of the gate's drawing, 63af05c, CL 480 fF and
  CL2 190 fF), the 1 MHz mode's last peak fell about 0.2 dB at every corner (-0.361 dB at ss_hot, against
  -0.35), the code of the 1 MHz edge at ss_hot fell to 0.176 (code_margin, 0.5), and the 2 MHz mode's
  ripple at ff_hot rose to 1.061 dB.
- **Cause:** the open twin gates load every virtual ground in the 1 MHz mode (125 fF on the one of a 3-unit
  string at tt, 78 fF as one schematic device), which is op-amp lag, and couple the strings' far ends into
  them.
- **Fix:** CL 450 fF and CL2 235 fF, by forced-code ACs at each corner's sensed code (scratch decks from that run, 2026-12-24); run9 confirms them. The 2 MHz
  mode follows CL + CL2: 670 fF gave ripple2 1.061 dB at ff_hot, 700 fF a last peak of -0.432 dB at
  ss_hot, and 685 fF gives 0.984 dB and -0.332 dB. omega_t*R_u*CL moves with CL, so ota_wt_rc's design point
  is 0.975 (limits 0.8775 to 1.0725).

## The bias cell's first drawing: fingers and MIMs
- **Seen:** with 4 um mirror fingers the extracted IB was 1.4 % from the schematic's (2.06 % with BW2 high);
  the kit's MIM generator draws 30 um a side at most, and the schematic had 35 um.
- **Cause:** 4 um fingers fall in another model bin than the schematic's devices.
- **Fix:** every mirror finger at least 7 um (worst IB error 0.36 %, ss_cold); the VCM decoupling as six
  29 um MIMs, 10.2 pF (9.9 before).

## The bias cell's narrow fingers by another procedure slowed the whole circuit
- **Seen:** with the bias cell's single narrow fingers drawn by the comparator's procedure (mosnarrow) in
  place of its own (mos1), the cal bench timed out at 30 minutes at all four corners; 0.8 us of its
  transient at tt took over 2.3 minutes against 1.6 minutes with mos1 (scratch runs of the same deck). DRC
  and LVS passed both ways.
- **Cause:** not found; the two drawings differ only in the narrow devices' wiring and, under 0.6 um, a
  substrate tap in place of a guard ring.
- **Fix:** the bias cell keeps mos1; draw.tcl keeps both procedures.

## The model's 1 MHz edge 1 % high with the gates drawn
- **Seen:** model_edge read +1.02, +0.88, +1.30 and +0.98 % at tt, ss_cold, ss_hot and ff_hot in run9,
  against +0.34 to +0.42 % in run8; model_edge2 did not move (+0.22 to +0.71 %).
- **Cause:** the transistors' 1 MHz edge at a forced code fell about 0.7 % when the twin gates' arrays
  were extracted (their open capacitance on the virtual grounds), and the model's op-amp and shunts are
  fitted without it.
- **Fix:** none; the row (+-3 %) is met, and the README names the model's offset.

## The 2 MHz mode beyond the four corners
- **Seen:** whole-circuit runs reported to the project (drawn cells extracted, 2 pF a side, the code whose
  1 MHz edge lies nearest 1 MHz, BW2 high; not repeated by a bench or make target here). Fast devices, R
  and C high, 85 °C, 1.98 V: code 0, last peak -0.57 dB and edge 1.641 MHz, driven from 0 ohm and from
  1 kOhm a side. Fast devices, R and C high, -40 °C, 1.98 V: last peak -0.45 dB. Slow devices, R and C
  high, -40 °C, 1.62 V: -0.38 dB. Fast devices, 85 °C, 1.62 V: ripple 1.014 dB.
- **Cause:** not analysed. CL2 was set between ss_hot and ff_hot, the four corners' bounds of this mode's
  last peak, and no configuration runs this mode's filter rows at the crossings.
- **Fix:** none yet. The datasheet, README and design notes claim one search for both modes at the four
  corners only, and the datasheet names these crossings.
