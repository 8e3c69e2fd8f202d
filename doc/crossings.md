# Crossings of the blocks

Each block's short bench once at the crossings below, outside CI, with the project's locked and own rows
for that bench at their limits.

**Run:** `make block-crossings` (`signoff run -j 2 --out build/sim_D_block_crossings
benches/block_crossings.toml`), 2026-12-23, 402 s wall time, two runs side by side, one thread each;
SIGNOFF PASS, 12 of 12 rows at 7 corners, 49 runs. Every figure below comes from that run unless it
names another command.

**Netlists:** commit 1594d92 with the working tree's uncommitted cell changes of that morning
(`xschem/bias.sch`, `xschem/ota.sch`, `spice/ladder.spice`, `spice/sensor.spice`, `benches/ota.sp`); the ota
extracted from `build/layout/ota.gds` (capacitance only) in every bench, the other cells from their
schematics.

**Rerun on the committed circuit:** `make block-crossings` again at 10:26 the same day, on the netlists
of the commit "Corners closed, ota drawn and extracted" (sensor controls and comparator output buffered,
CL 415 fF, CSCALE 0.9536): SIGNOFF PASS, 317 s wall time. The table below keeps the first run's figures;
the rerun's least and greatest over the seven corners, row by row:

**Second rerun, with the leaf cells' wire loads and the sensing bench:** `make block-crossings` at 15:13
the same day, on the netlists of the commit "Wire loads on the leaf cells ..." with the sensing bench
added to benches/block_crossings.toml: SIGNOFF PASS, 430 s wall time, every row within the same least and
greatest as the first rerun below but the comparator's decision, now 0.80 to 1.36 ns (its wire loads), and
the new rows: `vcm_idle` 0.0000 to 0.0012 mV (worst ff_hot_lo), and the threshold shift with no mismatch
(`sensing_shift`, printed) 0.79 to 1.46 % of the ramp (largest at ss_cold_lo).

| row | limit | least | greatest | worst at |
|---|---|---|---|---|
| stability | >= 55 deg | 64.4 | 71.4 | ff_hot_lo |
| stability_cm | >= 45 deg | 49.5 | 60.2 | ff_hot_lo |
| ota_wt_rc | 0.81 to 0.99 | 0.816 | 0.954 | ss_cold_lo |
| startup | <= 20 mV | 3.7 | 12.2 | ff_hot_lo |
| startup_ota | <= 20 mV | 3.7 | 10.7 | ss_cold_lo |
| sensor_residue | <= 1 mV | 0.084 | 0.400 | tt_rchi |
| bank_ratio_c0 | 0.69 to 0.71 | 0.6968 | 0.7023 | ff_hot_lo |
| bank_ratio_c31 | 1.33 to 1.37 | 1.3327 | 1.3636 | ss_cold_lo |
| bank_step | <= 2.6 % | 2.12 | 2.40 | ss_cold_lo |
| bank_track_replica | <= 0.2 % | 0.006 | 0.057 | ss_cold_lo |
| peak_spread | <= 1 dB | 0.565 | 0.847 | fs |
| cmp_decides | <= 25 ns | 0.568 | 1.012 | ss_cold_lo |

**Corners** (`benches/block_crossings.toml`):
- ss_cold_lo, ss_cold_hi: ss, -40 C, 1.62 V and 1.98 V, R and C low (ss_cold_lo is the locked ss_cold)
- ff_hot_lo: ff, 85 C, 1.62 V, R and C low
- tt_rclo, tt_rchi: tt, 27 C, 1.8 V, R and C both low, both high
- sf, fs: 27 C, 1.8 V, typical R and C, on every bench

**Rows:** stability >= 55 deg, stability_cm >= 45 deg, ota_wt_rc 0.783 to 0.957, startup and startup_ota
<= 20 mV, sensor_residue <= 1 mV, bank_ratio_c0 0.69 to 0.71, bank_ratio_c31 1.33 to 1.37, bank_step
<= 2.6 %, bank_track_replica <= 0.2 %, peak_spread <= 1 dB; cmp_decides (this configuration only): the
nominal comparator decides at 1 mV overdrive within the 25 ns evaluate phase. The sigma rows
(cmp_offset, ota_offset) need the mismatch run and are not run here: the nominal offsets are printed.

| block | bench | corner | figures | row | state |
|---|---|---|---|---|---|
| ota, bias | ota | ss_cold_lo | PM 66.0 deg, CM PM 53.9 deg, wt_rc 0.816; GBW 43.3 MHz, IB 11.16 uA, offset 0.0 mV, output CM +11.9 mV | stability, stability_cm, ota_wt_rc | met |
| ota, bias | ota | ss_cold_hi | PM 66.6 deg, CM PM 55.1 deg, wt_rc 0.869; GBW 46.1 MHz, IB 11.19 uA, offset 0.0 mV, output CM +5.7 mV | stability, stability_cm, ota_wt_rc | met |
| ota, bias | ota | ff_hot_lo | PM 64.4 deg, CM PM 49.5 deg, wt_rc 0.833; GBW 41.0 MHz, IB 13.67 uA, offset 0.0 mV, output CM +12.2 mV | stability, stability_cm, ota_wt_rc | met |
| ota, bias | ota | tt_rclo | PM 64.9 deg, CM PM 51.5 deg, wt_rc 0.838; GBW 42.9 MHz, IB 12.54 uA, offset 0.0 mV, output CM +6.9 mV | stability, stability_cm, ota_wt_rc | met |
| ota, bias | ota | tt_rchi | PM 71.4 deg, CM PM 60.2 deg, wt_rc 0.954; GBW 28.4 MHz, IB 9.06 uA, offset 0.0 mV, output CM +6.5 mV | stability, stability_cm, ota_wt_rc | met |
| ota, bias | ota | sf | PM 69.4 deg, CM PM 58.9 deg, wt_rc 0.926; GBW 35.5 MHz, IB 10.46 uA, offset 0.0 mV, output CM +3.7 mV | stability, stability_cm, ota_wt_rc | met |
| ota, bias | ota | fs | PM 67.3 deg, CM PM 52.8 deg, wt_rc 0.867; GBW 33.2 MHz, IB 10.48 uA, offset 0.0 mV, output CM +9.8 mV | stability, stability_cm, ota_wt_rc | met |
| ladder, bias | startup | ss_cold_lo | 11.92 mV, VCM 0.81 V | startup | met |
| ladder, bias | startup | ss_cold_hi | 5.69 mV, VCM 0.99 V | startup | met |
| ladder, bias | startup | ff_hot_lo | 12.19 mV, VCM 0.81 V | startup | met |
| ladder, bias | startup | tt_rclo | 6.93 mV, VCM 0.90 V | startup | met |
| ladder, bias | startup | tt_rchi | 6.50 mV, VCM 0.90 V | startup | met |
| ladder, bias | startup | sf | 3.71 mV, VCM 0.90 V | startup | met |
| ladder, bias | startup | fs | 9.84 mV, VCM 0.90 V | startup | met |
| ota | startup_ota | ss_cold_lo | 10.71 mV (ramp 10.71, from VDD 10.71) | startup_ota | met |
| ota | startup_ota | ss_cold_hi | 5.78 mV (ramp 5.78, from VDD 5.78) | startup_ota | met |
| ota | startup_ota | ff_hot_lo | 9.83 mV (ramp 9.83, from VDD 9.83) | startup_ota | met |
| ota | startup_ota | tt_rclo | 6.58 mV (ramp 6.58, from VDD 6.58) | startup_ota | met |
| ota | startup_ota | tt_rchi | 6.58 mV (ramp 6.58, from VDD 6.58) | startup_ota | met |
| ota | startup_ota | sf | 3.70 mV (ramp 3.70, from VDD 3.70) | startup_ota | met |
| ota | startup_ota | fs | 9.73 mV (ramp 9.73, from VDD 9.73) | startup_ota | met |
| sensor, tgate | sensor | ss_cold_lo | residue 0.130 mV; crossing code 24.55, decisions 1/1 at codes 11/12 | sensor_residue | met |
| sensor, tgate | sensor | ss_cold_hi | residue 0.084 mV; crossing code 24.59, decisions 1/1 at codes 11/12 | sensor_residue | met |
| sensor, tgate | sensor | ff_hot_lo | residue 0.259 mV; crossing code 22.16, decisions 1/1 at codes 11/12 | sensor_residue | met |
| sensor, tgate | sensor | tt_rclo | residue 0.189 mV; crossing code 23.36, decisions 1/1 at codes 11/12 | sensor_residue | met |
| sensor, tgate | sensor | tt_rchi | residue 0.408 mV; crossing code 0.54, decisions 0/0 at codes 11/12 | sensor_residue | met |
| sensor, tgate | sensor | sf | residue 0.283 mV; crossing code 12.88, decisions 1/1 at codes 11/12 | sensor_residue | met |
| sensor, tgate | sensor | fs | residue 0.349 mV; crossing code 12.82, decisions 1/1 at codes 11/12 | sensor_residue | met |
| strongarm | cmp | ss_cold_lo | delay 0.895 ns; nominal offset 0.0 mV | cmp_decides | met |
| strongarm | cmp | ss_cold_hi | delay 0.489 ns; nominal offset 0.0 mV | cmp_decides | met |
| strongarm | cmp | ff_hot_lo | delay 0.640 ns; nominal offset 0.0 mV | cmp_decides | met |
| strongarm | cmp | tt_rclo | delay 0.540 ns; nominal offset 0.0 mV | cmp_decides | met |
| strongarm | cmp | tt_rchi | delay 0.540 ns; nominal offset 0.0 mV | cmp_decides | met |
| strongarm | cmp | sf | delay 0.530 ns; nominal offset 0.0 mV | cmp_decides | met |
| strongarm | cmp | fs | delay 0.568 ns; nominal offset 0.0 mV | cmp_decides | met |
| trimbank | bank | ss_cold_lo | c0 0.6968, c31 1.3327, step 2.40 %, replica 0.057 %; monotonic | bank_ratio_c0, bank_ratio_c31, bank_step, bank_track_replica | met |
| trimbank | bank | ss_cold_hi | c0 0.6968, c31 1.3330, step 2.40 %, replica 0.056 %; monotonic | bank_ratio_c0, bank_ratio_c31, bank_step, bank_track_replica | met |
| trimbank | bank | ff_hot_lo | c0 0.6968, c31 1.3330, step 2.40 %, replica 0.056 %; monotonic | bank_ratio_c0, bank_ratio_c31, bank_step, bank_track_replica | met |
| trimbank | bank | tt_rclo | c0 0.6968, c31 1.3330, step 2.40 %, replica 0.056 %; monotonic | bank_ratio_c0, bank_ratio_c31, bank_step, bank_track_replica | met |
| trimbank | bank | tt_rchi | c0 0.7023, c31 1.3636, step 2.23 %, replica 0.044 %; monotonic | bank_ratio_c0, bank_ratio_c31, bank_step, bank_track_replica | met |
| trimbank | bank | sf | c0 0.6996, c31 1.3483, step 2.12 %, replica 0.006 %; monotonic | bank_ratio_c0, bank_ratio_c31, bank_step, bank_track_replica | met |
| trimbank | bank | fs | c0 0.6996, c31 1.3483, step 2.12 %, replica 0.006 %; monotonic | bank_ratio_c0, bank_ratio_c31, bank_step, bank_track_replica | met |
| ladder, bias | peaks | ss_cold_lo | 0.57 dB at code 28 | peak_spread | met |
| ladder, bias | peaks | ss_cold_hi | 0.77 dB at code 28 | peak_spread | met |
| ladder, bias | peaks | ff_hot_lo | 0.77 dB at code 24 | peak_spread | met |
| ladder, bias | peaks | tt_rclo | 0.80 dB at code 26 | peak_spread | met |
| ladder, bias | peaks | tt_rchi | 0.80 dB at code 2 | peak_spread | met |
| ladder, bias | peaks | sf | 0.83 dB at code 11 | peak_spread | met |
| ladder, bias | peaks | fs | 0.85 dB at code 11 | peak_spread | met |

## Misses

None: every row is met at every corner, and no block stopped working.

## Nearest a limit

- **ota_wt_rc, tt_rchi: 0.954 against 0.957.** From tt_rclo to tt_rchi, tau = R_u*C_lead rises from 3.11
  to 5.34 ns (1.72 times) while the loaded GBW falls only from 42.9 to 28.4 MHz (0.66 times; IB 12.54 to
  9.06 uA): omega_t falls less than 1/(R_u*C_lead), and the product rises 14 %. At tt the nominal ota gives
  0.900, not the 0.87 that the row's text names, and its 30 mismatch samples span 0.838 to 0.9575, one
  sample over the 0.957 bound; the row is judged on the nominal sample only (`signoff sim
  signoff/ladder.toml ota --corner tt --out build/sim_D_ref_ota`, 2026-12-23).
- **stability_cm, ff_hot_lo: 49.5 deg against 45 deg.**
- **startup, startup_ota: 12.2 mV (ff_hot_lo) and 10.7 mV (ss_cold_lo) against 20 mV.** Every op-amp
  started at every corner; the figure reads the outputs' static common-mode error. startup equals the ota
  bench's output CM (`ocm_err_mv`) within 0.01 mV at all seven corners; startup_ota's two starts (supply
  ramp, every node at VDD) end within 0.01 mV of each other. Both are largest at 1.62 V. In the tt
  reference run above, the ota's output CM over 30 samples spans -2.5 to +22.9 mV (sigma 6.0 mV), so a
  start-up row judged over samples would miss with no start-up fault.

## Reading the figures

- Sensor crossing code: the bench's linear estimate through the replica's voltages at codes 11 and 12.
  Far from them it gives a direction only (tt_rchi: 0.54, where the peaks bench's RC estimate gives code 2).
  The comparator's decisions agree with the replica's sign at every corner. sf and fs move the crossing
  by at most 0.05 code from tt's 12.87 (`signoff sim signoff/ladder.toml sensor --corner tt --out
  build/sim_D_ref_sensor`, 2026-12-23; residue there 0.317 mV).
- Offsets: the nominal sample draws no mismatch, so the ota's offset is 0 and the comparator's lies within
  the 0.1 mV that the cmp bench's 0.2 mV ramp step resolves.
- Banks: their figures follow the cap corner; the four corners with R and C low agree within 0.0003 in
  ratio and 0.01 point in step.

## Calibration crossings

The cal bench (the whole circuit's calibration and its 32-code sweep) at the two crossings where the trim
range is nearest an end and the replica's offset from the filter is largest.

**Run:** `make cal-crossings` (`signoff run -j 2 --out build/sim_D_cal_crossings benches/cal_crossings.toml`),
2026-12-24, 456 s wall time, two runs side by side, on the commit "The filter's configurations simulate the
ota from Magic's extraction with parallel fingers merged ..." with Newton's limit at 1000 (uncommitted).

| corner | edge (MHz) | ripple (dB) | attenuation (dB) | last peak (dB) | sensed / best code | clocks | 1 MHz code | code_rep | code_offset_lsb |
|---|---|---|---|---|---|---|---|---|---|
| fs, 1.62 V, -40 C, R and C high | 0.97793 | 0.6747 | 44.146 | 0.1766 | 4 / 3 | 62 | 3.154 | 3.589 | +0.434 |
| ss, 1.62 V, -40 C, R and C high | 0.98252 | 0.6395 | 44.117 | 0.0662 | 4 / 3 | 62 | 3.317 | 3.946 | +0.630 |

Every locked row is met. code_offset misses at the slow crossing, as at ss_cold (+0.682): the replica's
offset grows at -40 C (+0.43 to +0.68 LSB, against +0.25 and -0.38 at 85 C and -0.01 at tt), which is the
spread that keeps the own row pending (design failures, "The replica's offset from the filter spans 1.06
LSB over the corners").
