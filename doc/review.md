# Review table of colter-ladder

Each finding of the plan's design review (R1 to R10, "Design review of the plan"), and each case of the
second review of the plan (cases 1 to 3, filed as a project issue; entered here, in the project's review
table, rather than in a separate design-review file), with the test, bench or fault that answers it and
its state. A state names the run that showed it; "open" items stand in `signoff/pending`.

Runs named below: `run1` is one `signoff run signoff/ladder.toml` of the commit "Op-amp, bias and comparator
cells; sensor; benches at tt tuned" on a clean clone (four corners, 30 mismatch samples, the planted
fault), on the schematic netlists; `run2` is `.ci/run` on a clean clone of the commit "Mismatch runs at ss_hot and
ss_cold recorded ..." (every configuration in signoff/: crossings, ota, ladder; SIGNOFF PASS for the ota,
OPEN for crossings and ladder), with the extracted ota in all six positions; `run4` is `.ci/run` on a clean clone of the commit "Bisection for the noise and hd3 benches' code ..." (the model, the flow's routed netlist of the trim search; SIGNOFF PASS for ota and ladder, OPEN for crossings); `sim:BENCH` is `signoff sim signoff/ladder.toml BENCH --corner tt`. The rows R1
to R10 and cases 1 to 3 keep the state they were given on the first cut, with run1's figures, and
add today's state from run4; the
findings F1 to F11 of the review of the first cut follow them.

| # | finding (short) | answered by | state |
|---|---|---|---|
| R1 | trim range misses ss_cold; nominal RC must put tt at t0 ~ 0.94 (codes 11-12); banks of >= 10 um units | `cal` bench prints sensed_code and best_code at every corner; ladder CSCALE sets t0 | tt: 1 MHz at code 11.45 (t0 = 0.940). Sensed codes 11, 29 (ss_cold), 1 (ss_hot), 24 (ff_hot) (run1): ss_cold is inside with 2 codes to spare, but ss_hot's best code is 0 (1 MHz at code 0.34). Units under 10 um a side. Open: pending `bank_unit_size`. Today (run4): sensed codes 13, 30, 1, 25; the 1 MHz edge at code 12.48 (tt), 29.49 (ss_cold), 1.15 (ss_hot), 25.55 (ff_hot), inside the range (F7); units still open |
| R2 | four-input StrongARM; precharge to -REF, two-input comparator judging a sign | spice/sensor.spice (precharge, unity-gain reset), xschem/strongarm.sch, `cmp` bench (both inputs at VCM, slow ramp) | built; cmp_offset sigma 2.24 mV at tt (run1); the cell's own check at ss_cold gave 2.07 mV sigma and 0.85-0.94 ns decision (signoff sim cmp --corner ss_cold, helper run); the `cmp` row is judged at tt only, as locked |
| R3 | reset carried reference current and was too slow | sensor: R_rep's inputs to VCM in reset, 2-clock reset, switches sized for Ron*C (unity-gain switches widened to 20 um, doc/failures.md); own row `sensor_residue` (<= 1 mV) | met: 0.33 mV tt, 0.19 mV ss_cold, 0.47 mV ss_hot, 0.16 mV ff_hot (run1). Today (run4): 0.33, 0.14, 0.44, 0.22 mV (tt, ss_cold, ss_hot, ff_hot) |
| R4 | cal_clocks had no event at tt; a dead search looks good | trim_sar raises DONE on the edge that loads SENSED; cal_post counts CAL to DONE and sensed_moves (tests/test_cal_post.py); fault `stop_search` (tests/faults/stop_search.patch) | cal_clocks 62 at every corner, sensed_moves 0 (run1); the fault is caught: it fails `logic_rtl` (run1, faults: 1 of 1). The fault is aimed at the logic bench, not at `cal_time`, because a fault reruns its row at every corner and the cal bench takes minutes a run. Today (run4): 62 clocks and search_restarts 0 at every corner and sample; stop_search caught |
| R5 | edge undefined above 1.33 MHz; NaN in an arg-min | measure/filtermeas.py: last falling -0.5 dB crossing before -20 dB; undefined codes dropped by name | pytest: LC prototype 0.99977 MHz, scaled to 1.5 MHz, no crossing gives None and is dropped by name (make pytest) |
| R6 | replica target and predistortion at different codes | t0 defined once (CSCALE: 1 MHz at code 11.451 in the whole circuit); replica bank = filter's less half an LSB (FIX 0.70 - 0.65/62); replica crossing 11.94 (sim:sensor) | met at tt: code_error_lsb 0, edge 1.0099 MHz (run1); +1 at ss_hot and ff_hot (within the +-1 row). Today (run4): code_error_lsb +1, +1, 0, -1 (tt, ss_cold, ss_hot, ff_hot), met |
| R7 | op-amp phase lag spends the ripple | phase-lead MIM across every input resistor (rlead1..3, CL = 140 fF, omega_t tau = 0.88: under 1 on purpose, doc/failures.md); `ota` bench prints gbw_mhz and wt_rc | ripple 0.57 to 0.65 dB at every corner (run1); loaded GBW 27.7 to 47.5 MHz (run1). omega_t tau over corners: see case 3. Today (run4): ripple 0.565 to 0.707 dB, CL 415 fF (F1) |
| R8 | power and noise pulled against each other | R_u = 30 kOhm; one ota cell; replica op-amp off after DONE (bias EN5 = SENSE_EN) | power 6.18 mW at tt; noise 184 uVrms at tt, 220 uVrms at ss_hot (row 250 met; stretch 180 missed, gives way as R8 says) (run1). Today (run4): power 6.59 mW at tt; noise 142.5 to 210.6 uVrms (row met, stretch missed at ss_hot and ff_hot) |
| R9 | HD3 assumed 40 dB of loop gain | `hd3` bench: 1 Vpp, 200 kHz, coherent FFT of 4 periods after 20 us | met: -98.9 dBc tt, -98.7 dBc ss_cold, -83.5 dBc ss_hot (run1). Today (run4): -97.7, -97.4, -83.3, -97.2 dBc (tt, ss_cold, ss_hot, ff_hot) |
| R10 | sensing budget did not add up | op-amp offset stored at reset (precharge scheme); comparator sigma row `cmp_offset` | cmp 2.24 mV, op-amp 1.31 mV sigma; edge_mismatch 0.987 to 1.013 MHz over 30 samples (run1, schematic). Today (run4): cmp 2.24, op-amp 1.30 mV sigma; edge_mismatch 0.9867 to 1.0123 MHz; sensing_budget (F4) |
| case 1 | op-amps can latch at a rail at power-up; no bench ramps the supply | ota: CMFB drives the output sinks, bleed currents keep stage 1 on with the input pair off; own rows `startup` (whole ladder and bias, supply ramp from 0 V) and `startup_ota` (two otas, from 0 V and from every node at VDD) | held for the plan; fixed in the ota; met at every corner: worst 6.3 mV (ss_hot) against 20 mV (run1). Today (run4): worst 13.7 mV (startup, ss_hot), 13.6 mV (startup_ota, ss_hot) |
| case 2 | replica op-amp has no wake-up time before the MSB decision | trim_sar: first reset 6 clocks (62 of 64 clocks); `sensor` bench measures the residue on the first bit after SENSE_EN rises (residue_first_mv, inside `sensor_residue`) | held for the plan; the logic part was already handled; the first ota's slow common-mode loop made it real (5.65 mV, search ended at code 16 at tt), fixed in the ota (doc/failures.md); now met at every corner (run1). Today (run4): sensor_residue met at every corner (R3) |
| case 3 | ota's +-10 % GBW target contradicts constant-gm bias and lead compensation | ota bench prints wt_rc = omega_t * R_u * C_lead with IB from the bias cell; GBW allowed 30 to 60 MHz; own row `ota_wt_rc` (design point 0.88 +-10 %) | held for the plan; still open and listed: 0.687 at ss_cold, 1.007 at ss_hot, 1.003 at ff_hot (run1), though the binding rows hold at every corner. Today (run4): see F1 |
| F1 | last ripple peak decides the edge; the phase lead does not track across crossings | bias core rebuilt so the reference copies the input pair (xschem/bias.sch); CL 415 fF across each 10 kOhm unit; `last_peak_db` in measure/filtermeas.py, codes with a collapsed last peak dropped by name from the best code; own rows `last_peak`, `last_peak_mismatch` (cal bench), `ota_wt_rc` in ladder.toml and crossings.toml; signoff/crossings.toml (8 crossings: ota and 32-code sweep rows) | last peak and ripple met at every corner and crossing (run2). omega_t*R_u*C_lead 0.816 to 1.006 over the corners and crossings against 0.81 to 0.99 (its tt design point 0.90 +-10 %): met at the four corners, missed at fast devices, R and C high, 85 C, 1.98 V (pending, three attempts in doc/failures.md) |
| F2 | CI 62 min on 8 cores | only cal and power calibrate by transient; noise and hd3 force their own sweep's best code; one AC a code; mismatch samples skip the sweep; hd3 record 20 us | open: 62 min alone on 8 cores (run4, 3718 s), explained in the README ("CI time"): the cal bench's 34 whole-circuit calibrations take 39 of the ladder's 51 minutes. run3 ran over the noise and hd3 run limits; they now bisect for their code, 5 or 6 ACs in place of 32 (doc/failures.md). Every row, sample and corner kept |
| F3 | peak gains spread 2 dB | ladder rescaled on a 10 kOhm unit, k = (7/12, 1/3, 7/12, 1/3, 1), whole units per resistor; `peaks` bench, own row `peak_spread` <= 1 dB | met at every corner (run2); V1 sits 0.51 to 0.60 dB under the output's peak at ss_cold and ss_hot with the real ota (outside the plan's +-0.5 dB window, inside the row) |
| F4 | replica op-amp offset not stored | sensor texts corrected (spice/sensor.spice; the architecture's sensing budget counts it at full weight); `sensing` bench (benches/sensing.sp): per sample the op-amp term (virtual grounds at the decision), the reset's injection step and a comparator's offset, and their sum at the comparator; own rows `sensing_budget` (sigma <= 5.33 mV: 3 sigma <= 16 mV) and `sensing_budget_pct` (sigma <= 0.667 %: 3 sigma <= 2 %), the terms as printed rows, `sensing_shift` at every corner | met: sigma 2.72 mV (3 sigma 8.2 mV, 1.02 %); terms sigma: op-amp 1.19, injection 0.71, comparator 2.01 mV; shift with no mismatch 1.04 % at tt, 0.77 % at ff_hot (sim:sensing, 30 samples; run2) |
| F5 | bank rows judged at one size; small banks off at the cap corners; replica 0.34 % low | trimbank parts of the fewest exact squares, bit 4 two of bit 3's size; bank bench at all ten sizes; own rows on the worst size and `bank_track_replica` | met at every corner (run2): ratio_c31 1.333 to 1.364, steps <= 2.40 %, replica within 0.06 % of the integrators |
| F6 | sensed_moves could not fail | the transient ends two clocks after DONE; cal_post counts DONE falling and SENSE_EN rising after DONE (`search_restarts`, own row 0); tests/test_cal_post.py plants a restart | met, 0 at every corner and sample (run2) |
| F7 | trim margin 0.34 LSB at ss_hot | CSCALE 0.9536 with the replica's bank tied to it (spice/colter_ladder.spice); own row `code_margin` (code of the 1 MHz edge in 0.5 to 30.5); `make mismatch-slow` (30 samples at ss_hot and ss_cold, outside CI) | code of the 1 MHz edge 1.15 (ss_hot) to 29.49 (ss_cold) (run2); the crossings reach 0.51 and 30.38 (crossings sweep). Mismatch runs (doc/mismatch.md): every sample's edge within 5 %, 0.973 to 1.007 MHz at ss_hot (codes 1, 2), 0.975 to 0.996 MHz at ss_cold (codes 30, 31: 6 of 30 samples at the range's top, doc/failures.md) |
| F8 | no wire loads | one rule (README, spice/ladder.spice): 0.1 fF/um, 200 um inside a block, 500 um between blocks; the leaf cells by their half perimeter (strongarm 5 fF, tgate 2 fF, bias 20 fF a net) | built on every level; the comparator's decision 0.55 to 0.86 ns at tt, other figures unmoved (sim:cmp, sim:sensor, sim:ota; doc/failures.md); run2 |
| F9 | rows of the specification's CI paragraph not locked | lock copied: edge_typical, stability, stability_cm, startup, startup_ota, logic_rtl, logic_gates, flow rows | met, the flow rows too (run4) |
| F10 | VCM lifted by the idle replica | sensor: VCM switches closed only while RESET and SENSE_EN; own row `vcm_idle` (sensing bench, operating point with SENSE_EN low): within +-2 mV | met: -0.00015 mV at ff_hot (sim:sensing at ff_hot); every corner in run2 |
| F11 | one fault of four | `rb_one_segment` (bias R_b as one segment, a circuit slip caught by `ota_wt_rc` at every corner), `miller_wrong_output` (the drawing script's outputs listed in the wrong order, caught by LVS in ota.toml), `stop_search` (logic bench), `bank_bit3_squares` (trim bank's bit 3 drawn as bit 2: moves the model's RC product through its block run, caught by `bank_ratio_c31` at every corner) | all four caught in run4 (ladder.toml 3 of 3, ota.toml 1 of 1) |
| layout | the ota drawn, extracted and placed back | layout/ota.tcl (Magic), signoff/ota.toml (DRC in both decks, LVS, capacitance extraction, row `ota_alone_pm` at tt, ss_cold, ff_hot); `layout` key in ladder.toml and crossings.toml | SIGNOFF PASS for ota.toml; every ladder bench simulates the extracted ota (run2, run4) |

