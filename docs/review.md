# Review table of colter-ladder

Each finding of the plan's design review (R1 to R10, "Design review of the plan"), and each case of the
second review of the plan (cases 1 to 3, filed as a project issue; entered here, in the project's review
table, rather than in a separate design-review file), with the test, bench or fault that answers it and
its state. A state names the run that showed it; "open" items stand in `signoff/pending`.

Runs named below: `sim:BENCH` is `signoff sim signoff/ladder.toml BENCH --corner tt` (folder
build/signoff/ladder.sim.BENCH/); `pytest` is `make pytest`; `logic` is `make -C logic bench`.

| # | finding (short) | answered by | state |
|---|---|---|---|
| R1 | trim range misses ss_cold; nominal RC must put tt at t0 ~ 0.94 (codes 11-12); banks of >= 10 um units | `cal` bench prints sensed_code at every corner; spice/ladder.spice CSCALE | tt: see README table (sim:cal). Other corners: not run in this issue (pending). Unit size: integrating banks' LSB units are 3.3 to 10.4 um a side (CNOM 3.1 to 10.2 pF), under the 10 um asked: open, listed in pending (`bank_unit_size`) |
| R2 | four-input StrongARM; precharge to -REF, two-input comparator judging a sign | spice/sensor.spice (precharge, unity-gain reset), xschem/strongarm.sch, `cmp` bench (both inputs at VCM) | built; offset at tt in sim:cmp; ss_cold repeat not run yet (next issue) |
| R3 | reset carried reference current and was too slow | sensor: R_rep inputs to VCM in reset, 2-clock reset, switches sized for Ron*C; own row `sensor_residue` (<= 1 mV) | see README (sim:sensor) |
| R4 | cal_clocks had no event at tt; a dead search looks good | trim_sar raises DONE on the edge that loads SENSED; cal_post counts CAL to DONE and sensed_moves; fault `stop_search` (tests/faults/stop_search.patch) fails `logic_rtl`; tests/test_cal_post.py | fault caught (signoff run, logic bench: rtl_failures 40 on the patched copy); cal_clocks 62 at tt (sim:cal) |
| R5 | edge undefined above 1.33 MHz; NaN in an arg-min | measure/filtermeas.py: last falling -0.5 dB crossing before -20 dB; undefined codes dropped by name | pytest: LC prototype 0.99977 MHz, scaled to 1.5 MHz, no-crossing case returns None and is dropped by name |
| R6 | replica target and predistortion at different codes | t0 defined once (ladder CSCALE: 1 MHz at code 11.48); replica bank = filter's less half an LSB (FIX 0.70 - 0.65/62); sensor's c_cross tuned to code_1mhz + 0.5 | code_error_lsb at tt (sim:cal) |
| R7 | op-amp phase lag spends the ripple | phase-lead MIM across every input resistor (rlead1..3, CL = 1/(omega_t R_u)); `ota` bench prints gbw_mhz and wt_rc | ripple at tt (sim:cal); wt_rc at tt (sim:ota); over corners: next issue (see case 3) |
| R8 | power and noise pulled against each other | R_u = 30 kOhm; one ota cell; replica op-amp off after DONE (bias EN5 = SENSE_EN) | power and noise at tt (sim:power, sim:noise); noise at ss_hot: next issue |
| R9 | HD3 assumed 40 dB of loop gain | `hd3` bench: 1 Vpp, 200 kHz, coherent FFT | tt in sim:hd3; ss_cold: next issue |
| R10 | sensing budget did not add up | op-amp offset stored at reset (precharge scheme); comparator sigma row `cmp_offset` | cmp_offset sigma over 30 samples: signoff run; `edge_mismatch` row: pending |
| case 1 | op-amps can latch at a rail at power-up; no bench ramps the supply | ota: CMFB drives the output sinks, bleed currents keep stage 1 on with the input pair off; own rows `startup` (whole ladder and bias, supply ramp from 0 V) and `startup_ota` (two otas, from 0 V and from VDD) | held for the plan; fixed in the ota; rows at tt in sim:startup and sim:startup_ota; other corners in signoff run |
| case 2 | replica op-amp has no wake-up time before the MSB decision | trim_sar: first reset 6 clocks (62 of 64 clocks); `sensor` bench measures the residue on the first bit after SENSE_EN rises (residue_first_mv) | held for the plan; the logic part was already handled; residue_first_mv: see README (sim:sensor) |
| case 3 | ota's +-10 % GBW target contradicts constant-gm bias and lead compensation | ota bench prints wt_rc = omega_t * R_u * C_lead with IB from the bias cell, GBW allowed 30 to 60 MHz | held for the plan; tt figure in sim:ota; the +-10 % on wt_rc over corners is open (pending `ladder:spec:wt_rc`-free: listed as `ota_wt_rc_corners`) |
