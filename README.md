# colter-ladder

A calibrated fifth-order elliptic active-RC low-pass filter for a SKY130 receiver baseband: 0.5 dB
ripple, stop band from 1.33 times the edge with about 43 dB attenuation, and a 1 MHz passband edge set
within 5 % by an on-chip RC-product sensor and a 5-bit successive-approximation trim search, at the
temperature and supply of the last search ([datasheet](doc/datasheet.md), "Normal operation"). A
production tester can force the trim code (TEST_EN, FORCE0..4) and read the sensed one (SENSED0..4).

It is a leapfrog simulation of the specification's doubly terminated 500 ohm LC ladder, node-scaled for
equal peak gains, with every resistor a whole number of one 10 kOhm res_high_po unit (w 1.41 um, L 42.34
um), every capacitor (bridging ones too) a binary-weighted MIM trim bank on one 5-bit bus, five fully
differential two-stage Miller op-amps with resistive common-mode feedback, drawn in Magic and simulated
extracted in all six positions, and phase-lead MIMs across the input resistors. The op-amps' bias is a
beta-multiplier whose reference device copies their input pair, so omega_t follows 1/(R*C). The StrongARM
comparator, the bias cell and the transmission gate (a 5 um unit; every switch is an array of units) are
drawn too, and every bench simulates the four drawn cells extracted.

Pin BW2 selects a second, 2 MHz edge under the same calibration and code, characterised at the four
corners (beyond them, Known limits): every resistor string gets a twin of the same units in parallel,
closed at its virtual-ground end by a transmission gate, and the bias cell raises the five filter op-amps'
currents so that their omega_t doubles with the edge.

```
 INP/INN ──► [ int1 ]─►[ int2 ]─►[ int3 ]─►[ int4 ]─►[ int5 ]──► OUTP/OUTN
 (CM=VCM)     ▲ ◄──────── leapfrog feedback, bridging capacitors ──────────┘
              │ every capacitor is a trimbank on TRIM[4:0]
 REFP/REFN ─► [ sensor: replica integrator precharged to −REF ─► strongarm (sign) ]
                    ▲ REP[4:0], RESET, SENSE_EN              │ CMP
 CLK,RST_N,CAL ─► [ trim_sar (SystemVerilog → sky130_fd_sc_hd) ] ◄┘──► SENSED[4:0], DONE
 TEST_EN,FORCE ─►        TRIM = TEST_EN ? FORCE : SENSED
 VDD,VSS ──────► [ bias: beta-multiplier, start-up, cascoded mirrors ] ─► IB to 6 otas; VCM = VDD/2
 BW2 ──────────► 2 MHz edge: every string's twin closed, IB0..IB4 raised 1.8 times (omega_t doubled)
```

## Results

The specification's rows (locked) and the project's own rows. `run9` is `.ci/run` on a clean clone of the
commit "signoff/pending: the spread's half width" (dfe166a) with an empty HOME, alone on 8 cores,
2026-12-24: every configuration in `signoff/` (bias, crossings, ota, strongarm, tgate, ladder); the ladder's
four locked corners (tt 1.8 V 27 °C, ss_cold 1.62 V -40 °C R and C low, ss_hot 1.62 V 85 °C R and C high,
ff_hot 1.98 V 85 °C R and C low) and 30 mismatch samples at tt; the four drawn cells (ota, strongarm, bias,
tgate) extracted from their drawings (capacitance only), the trim search as the stock flow's routed
netlist, the resistor unit and the trim bank from their schematics. `run8` is the same on the commit "The
power bench raises BW2 after DONE ..." (b4a3b50), before the three cells were drawn. Verdicts: bias, ota, strongarm and
tgate SIGNOFF PASS; ladder SIGNOFF OPEN (its missed own rows code_offset and startup2 are listed in
`signoff/pending`; faults 4 of 4); crossings SIGNOFF OPEN (ota_wt_rc at one crossing, listed there). Only
`SIGNOFF PASS` from `signoff run` is a sign-off; this table is not. The [datasheet](doc/datasheet.md)
carries signoff's own tables.

| row | limit | tt | ss_cold | ss_hot | ff_hot | state |
|---|---|---|---|---|---|---|
| edge, calibrated | 0.95 to 1.05 MHz | 1.0054 | 1.0017 | 0.9933 | 1.0075 | met |
| edge_mismatch, 30 samples at tt | 0.95 to 1.05 MHz | 1.0029 to 1.0083 | | | | met |
| ripple | <= 1.0 dB | 0.659 | 0.736 | 0.617 | 0.781 | met |
| attenuation, 1.4 to 10 MHz | >= 30 dB | 43.87 | 43.72 | 44.07 | 43.73 | met; 43.73 to 43.94 over 30 samples |
| noise, 10 kHz to 1 MHz | <= 250 uVrms | 180.9 | 147.5 | 211.0 | 187.6 | met; stretch 180 missed at tt, ss_hot and ff_hot (gives way to power, R8) |
| hd3, 1 Vpp, 200 kHz | <= -50 dBc | -97.6 | -97.3 | -67.8 | -86.9 | met; stretch -60 met |
| cal_code (sensed against best) | -1 to +1 LSB | 0 (12/12) | 0 (30/30) | 0 (1/1) | 0 (25/25) | met |
| cal_time | <= 64 clocks | 62 | 62 | 62 | 62 | met |
| power while filtering | <= 11 mW | 6.63 mW | | | | met (7.81 mW during the search) |
| cmp_offset, sigma of 30 | <= 4 mV | 1.81 | | | | met (2.24 with the schematic, run8) |
| ota_offset, sigma of 30 | <= 2 mV | 1.13 | | | | met |
| stability (differential PM) | >= 55 deg | 68.4 | 66.0 | 70.9 | 64.8 | met |
| stability_cm (CM loop PM) | >= 45 deg | 55.9 | 53.7 | 59.9 | 50.1 | met |
| startup, startup_ota | <= 20 mV | 6.6, 6.6 | 12.0, 10.7 | 13.9, 13.6 | 6.5, 6.9 | met |
| logic_rtl, logic_gates | 0 failures | 0, 0 | | | | met |
| model_edge | -3 to +3 % | +1.02 | +0.88 | +1.30 | +0.98 | met; model check 0 failures (+0.3 to +0.4 % in run8, before the twin gates were extracted) |
| flow_violations, setup, hold slack | 0; >= 0 ns | 0; 23.25 ns; 0.107 ns | | | | met |
| own: last_peak (sensed code) | >= -0.35 dB | +0.16 | +0.24 | -0.14 | +0.28 | met; +0.05 to +0.31 over 30 samples |
| own: code_margin (code of the 1 MHz edge) | 0.5 to 30.5 | 12.25 | 30.10 | 0.75 | 25.44 | met |
| own: code_offset (replica's crossing against the 1 MHz code) | -0.5 to +0.5 LSB | -0.097 | -0.502 | +0.443 | -0.729 | missed at ss_cold and ff_hot: pending; -0.17 to +0.19 over 30 samples |
| own: ota_wt_rc (design point 0.975, CL 450 fF) | 0.8775 to 1.0725 | 0.973 | 0.883 | 1.029 | 0.941 | met; 1.085 at one crossing (crossings.toml): pending |
| own: peak_spread | <= 1 dB | 0.79 | 0.78 | 0.64 | 0.78 | met |
| own: bank ratio code 0 / 31, largest step | 0.69-0.71 / 1.33-1.37 / <= 2.6 % | 0.700 / 1.348 / 2.12 | 0.697 / 1.333 / 2.40 | 0.702 / 1.364 / 2.23 | 0.696 / 1.333 / 2.40 | met, all ten bank sizes |
| own: bank_tau_sw (bit switch Ron*C) | <= 0.25 ns | 0.059 | 0.214 | 0.158 | 0.036 | met |
| own: bank_track_replica | <= 0.2 % | 0.006 | 0.057 | 0.045 | 0.057 | met |
| own: sensor_residue | <= 1 mV | 0.33 | 0.14 | 0.42 | 0.23 | met |
| own: sensing_budget, sigma of 30 | <= 5.33 mV (3 sigma <= 16 mV, 2 %) | 2.28 mV (0.28 %) | | | | met; terms: op-amp 1.58, injection 0.52, comparator 1.65 mV |
| own: vcm_idle | -2 to +2 mV | 0.000 | 0.000 | -0.000 | -0.000 | met |
| own: search_restarts | 0 | 0 | 0 | 0 | 0 | met |

The 2 MHz mode (BW2 = 1; own rows, same runs):

| row | limit | tt | ss_cold | ss_hot | ff_hot | state |
|---|---|---|---|---|---|---|
| edge2, at the sensed code | 1.90 to 2.10 MHz | 1.9913 | 1.9836 | 1.9375 | 2.0094 | met; 1.985 to 1.998 over 30 samples |
| cal_code2 (sensed against this mode's best) | -1 to +1 LSB | 0 (12/12) | +1 (30/29) | +1 (1/0) | 0 (25/25) | met |
| ripple2 | <= 1.0 dB | 0.697 | 0.752 | 0.692 | 0.984 | met; 0.669 to 0.822 over 30 samples |
| last_peak2 | >= -0.35 dB | +0.16 | +0.25 | -0.332 | +0.48 | met; +0.03 to +0.33 over 30 samples |
| atten2, 2.8 to 20 MHz | >= 30 dB | 43.99 | 43.83 | 44.12 | 43.85 | met; 43.88 to 44.06 over 30 samples |
| stability2, stability_cm2 | >= 55, >= 45 deg | 60.3, 59.5 | 58.7, 53.4 | 62.6, 61.3 | 57.0, 54.9 | met, and at the eight crossings |
| noise2, 10 kHz to 2 MHz | <= 354 uVrms (stretch 250) | 190.8 | 152.5 | 216.3 | 199.3 | met; ss_cold to ff_hot by `make modes2-corners` (0f20c60) |
| hd3_2, 1 Vpp, 400 kHz | <= -50 dBc (stretch -60) | -91.9 | -92.8 | -72.6 | -88.8 | met; ss_cold to ff_hot as noise2 |
| power2, filtering | <= 14 mW (stretch 11) | 11.32 mW | | | | met; stretch missed |
| mode_change | 0 failures | 0 | | | | met; common mode 9.2 mV from VCM 5 us after BW2 rises |
| model_edge2 | -3 to +3 % | +0.616 | +0.713 | +0.216 | +0.684 | met |
| peak_spread2 | <= 1 dB | 0.82 | 0.80 | 0.87 | 0.92 | met |
| twin_gate_ron (of 3 R_u/2) | <= 1 % | 0.21 | 0.94 | 0.51 | 0.13 | met |
| startup2 | <= 20 mV | 9.2 | 30.4 | 34.9 | 7.3 | missed at ss_cold and ss_hot: pending (the ota's CMFB tail) |

The drawn cells, each signed off alone in its own configuration (run9; DRC clean in Magic's and
KLayout's decks, LVS matched, capacitance extracted, its planted layout fault caught by LVS; corners tt,
ss_cold and ff_hot). Every bench of `ladder.toml` and `crossings.toml` simulates them extracted.

| cell | script | area | wiring | matching as drawn | own row, extracted cell alone | tt | ss_cold | ff_hot | verdict |
|---|---|---|---|---|---|---|---|---|---|
| ota | `layout/ota.tcl` | 18827 um2 | 976 fF | pairs common-centroid with dummies | phase margin, int3's load (>= 55 deg) | 66.4 | 61.8 | 61.1 | SIGNOFF PASS |
| strongarm | `layout/strongarm.tcl` | 6058 um2 | 471 fF | input pair common-centroid with dummies, both halves and the SR latch mirror images | offset with no mismatch (+-0.5 mV) | -0.024 | -0.005 | -0.034 | SIGNOFF PASS |
| | | | | | decision time at 1 mV (<= 20 ns) | 2.42 | 4.21 | 1.74 | |
| bias | `layout/bias.tcl` | 61060 um2 | 2836 fF | core common-centroid, R_b side by side, mirror outputs interdigitated | IB against the schematic's (+-3 %) | 0.07 | 0.36 | 0.18 | SIGNOFF PASS |
| | | | | | start-up from a 0 V ramp (<= 20 us) | 9.09 | 10.92 | 5.95 | |
| tgate (5 um unit) | `layout/tgate.tcl` | 76 um2 | 13.2 fF | A and B on opposite sides | on-resistance at VCM (<= 2550 ohm) | 526 | 2388 | 329 | SIGNOFF PASS |

The edge before calibration, at the reset code 12 (`edge_reset_mhz`): 1.005 MHz at tt, 1.392 MHz at
ss_cold, 0.761 MHz at ss_hot, 1.289 MHz at ff_hot. HD3 at ss_hot moved from -83.4 dBc (run5) to -67.8 dBc
with the wider bank switches and CL 480 fF (run7), and stays there; the cause was not looked into, and both
are inside the row and its stretch. With the twin gates extracted, the model reads about 1 % above the
transistors' edge in the 1 MHz mode (0.3 to 0.4 % before): it does not carry the open gates' load on the
virtual grounds. The mismatch runs of the calibration at ss_hot and ss_cold (`make mismatch-slow`,
[Calibration in the mismatch run at the slow corners](doc/mismatch.md)) and the crossings of every
block's short bench (`make block-crossings`, [Crossings of the blocks](doc/crossings.md)) were run on the
circuit before the 2 MHz mode and not again.

**CI time.** run9 took 2924 s (48.7 min) on 8 cores alone on the machine, against 2996 s for run8 before
the three cells were drawn and the specification's aim of 30 minutes. The slowest benches of run9, by the
core time of their runs:

| bench | runs | time a run | core time |
|---|---|---|---|
| cal | 4 corners, 30 mismatch samples | tt 8.2, ss_hot 7.4, ff_hot 7.9, ss_cold 9.5 min; samples 5.8 to 6.8 min | 222 min |
| sensing | 4 corners, 30 samples | under half a minute | 14 min |
| power (with the mode change) | tt | 10.6 min | 10.6 min |
| hd3 | 4 corners | 2.1 to 2.9 min | 10 min |
| cmp | 30 samples | about 20 s (the comparator extracted) | 9 min |
| noise | 4 corners | 1.0 to 4.7 min | 9 min |

The cal bench holds CI above 30 minutes. Its 30 samples' calibration transients (3.275 us of the whole
circuit on transistors, 1,836 MOSFETs of them the routed trim search) are most of the ladder's core time;
each also takes the 2 MHz mode's AC, and each corner the bisection for that mode's best code (design
review M5). On a 2-core machine CI would take about four times as long (an estimate; not run), past CI's
120-minute cut: it needs 8 cores.

## Commands

    make          # netlists (xschem), logic (the stock OpenROAD flow), the drawn cells' layouts (Magic), every bench at tt, the table
    make test     # pytest of the measurements, the logic testbench on RTL and gates, signoff run of every
                  # configuration in signoff/ (bias, crossings, ota, strongarm, tgate, ladder)

`make test` ends with `signoff run signoff/ladder.toml`, whose last line is the verdict: only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item stands in `signoff/pending`.
CI (`.ci/run`) installs what it needs and runs `make test`, then prints `signoff/pending`.
Outside CI: `make layout` (build/layout/CELL.gds for every drawn cell), `make layout-png` (their pictures in doc/), `make block-crossings` (each block's short bench at the
crossings of [Crossings of the blocks](doc/crossings.md)), `make mismatch-slow` (30 samples of the calibration at ss_hot and
ss_cold, [Calibration in the mismatch run at the slow corners](doc/mismatch.md)), `make clock-edges` (the
calibration with 0.2 and 2 ns clock edges, [Calibration with slow clock edges](doc/clock-edges.md)),
`make modes2-corners` (the 2 MHz mode's noise2 and hd3_2 benches at every corner,
[The 2 MHz mode at every corner](doc/modes2-corners.md)), `make mode-change` (BW2 raised and lowered again
while filtering, at tt), `make codes` (the ladder over the 32 codes at the four corners in both modes, for
the datasheet's curves), `make model-long` (a long record through the model, [Long record through the
real-number model](doc/model-long.md)).

## Tools

ngspice, xschem, Magic, Netgen, KLayout, Yosys (with read_slang), OpenROAD-flow-scripts under `$FLOW_HOME`
(its sky130hd platform, used where it lies), Icarus Verilog, Python 3 with numpy and pytest, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine, which the
project needs: it supplies the corners and models to every bench, extracts and checks the four drawn cells
(DRC in Magic and KLayout, LVS with Netgen), judges every row, and runs the planted faults.

## Layout of the project

| folder | what |
|---|---|
| `xschem/` | leaf cells: `ota`, `runit`, `trimbank`, `tgate`, `strongarm`, `bias` |
| `spice/` | levels above: `ladder`, `sensor`, `colter_ladder` (the top) |
| `layout/` | `ota.tcl`, `strongarm.tcl`, `bias.tcl`, `tgate.tcl`, each cell drawn in Magic from the kit's device generators; `draw.tcl`, the drawing procedures they source; `merge_fingers.py`, the extraction with parallel fingers merged, which the filter's configurations simulate; `png.py`, a drawn cell's picture (`make layout-png`) |
| `logic/` | `trim_sar.sv`, its testbench, the stock flow's script (`flow.sh`, `flow/`), its figures, and the transistor netlist writer |
| `model/` | `colter_ladder_model.sv` (real-number model of filter and sensor around `trim_sar.sv`, in AC and in time, both modes), its self-checking bench `tb_check.sv` (`make -C model check`), `tb_corner.sv` for the model bench, `tb_long.sv` for `make model-long` |
| `benches/` | ngspice decks, one for each row's bench; `sweep32.inc`, the codes' ACs (all 32 in the cal bench, a bisection in noise and hd3 for either mode); the make targets' configurations (`block_crossings.toml`, `cal_crossings.toml`, `clock_edges.toml`, `modes2_corners.toml`, `mode_change.toml`, `codes.toml`) |
| `measure/` | Python measurements run as the benches' post scripts |
| `tests/` | pytest of the measurements on records with known answers (`cases/`, written by `cases/make_cases.py`); planted faults |
| `signoff/` | `ladder.toml` (benches, cells, own rows, faults), the locked `ladder.limits.toml`, `crossings.toml`, one configuration for each drawn cell alone (`ota.toml`, `strongarm.toml`, `bias.toml`, `tgate.toml`), `pending` |
| `doc/` | `design_review.rst` (each design-review finding, its severity, fix, covering test or run and state), `failures.md` (design failures, causes, fixes), `crossings.md`, `mismatch.md`, `design-notes.md` (the ladder's synthesis and sizing), `datasheet.md`, plots (`plots.py`) |

## Wire loads

Every routed net of the SPICE levels (ladder, sensor, top) and of the trim bank carries an estimated wire
load, by one rule: a capacitor to VSS of 0.1 fF per um of estimated length, 200 um (20 fF) for a net
inside one block (virtual grounds, resistor joints, bank plates) and 500 um (50 fF) for a net between
blocks (op-amp outputs and the lines they feed, the inputs, VCM, the bias lines, the trim and trial
buses). The trim bank, still a schematic, carries 20 fF on each bit's switch node by the same rule. The
drawn leaf cells (ota, strongarm, bias, tgate) carry none: their extraction replaces them.

## Known limits

- `signoff/pending` lists what is not met: omega_t*R_u*C_lead at one crossing (1.085 against 1.0725 in
  run9, attempts in [Design failures](doc/failures.md); the 1 MHz mode's filter rows hold there); the
  replica's offset from the filter (code_offset -0.729 at ff_hot and -0.502 at ss_cold against +-0.5 LSB;
  the four corners span 1.17 LSB, so no centring meets it; cal_code is met); and the 2 MHz mode's op-amp
  common mode after a supply ramp at ss_cold and ss_hot (startup2, 30 and 35 mV against 20: the ota's CMFB
  tail, which only a redrawn ota can fix).
- The 2 MHz mode is characterised at the four corners only; beyond them one search does not always serve
  it, and the mode fails at four named crossings ([datasheet](doc/datasheet.md), "The 2 MHz mode"). No
  configuration runs this mode's filter rows at the crossings.
- The 2 MHz mode's last peak at ss_hot (-0.332 dB against -0.35) and ripple at ff_hot (0.984 dB against
  1.0) are met within 0.02 dB: the corners span almost the whole window, and CL + CL2 has about 6 fF of
  room. The 1 MHz mode's last peak at the crossing ff_rchi_hot_hi (-0.335 dB) is as close. A change that
  moves either mode's peaks by a few hundredths of a dB misses a row. At ss_hot the trim range ends before
  2 MHz in that mode (code 0 gives 1.987 MHz, run9).
- The transmission gate is drawn as one 5 um unit, and each switch is simulated as K units in parallel (the
  unit's extraction times K); the arrays themselves are not drawn, so their shared wiring is counted K times.
  The trim bank and the resistor unit are still schematics.
- The [Design review](doc/design_review.rst) lists every review finding with its fix, the test or run
  that covers it and its state. Open there: the replica's offset from the filter (G2, pending) and the CI
  time's aim of 30 minutes (G3, M5).
- CI takes 49 minutes on 8 cores (run9, above); it needs 8 cores.
- `make clock-edges`, `make mismatch-slow`, `make cal-crossings` and `make block-crossings` were run on the
  circuit before the 2 MHz mode and not again, and `make mode-change` and `make model-long` on the circuit
  before the three cells were drawn; their documents say so. Their
  configurations simulate the drawn cells extracted now.
- In the noise bench, signoff notes that one operating point converged only through ngspice's transient
  fallback: .noise at ff_hot, on the sparse solver (KLU breaks .noise), where every gmin and source
  stepping fails though the same point converges by Newton on KLU ([Design failures](doc/failures.md),
  "Operating points by gmin stepping").
- The real-number model (model/) has no op-amp terms and no reset injection in its sensor, and its trim
  law is t(code) exactly, carried from the RC product measured at code 12. Its op-amp is fitted under
  int3's code-31 load only (two poles, at the edge of each mode), and it does not carry the open twin
  gates' load on the virtual grounds, so it reads 0.9 to 1.3 % high in the 1 MHz mode and 0.2 to 0.7 % in
  the 2 MHz mode (run9); the banks' bit switches are one time constant for every bit.
- The routed trim search is judged by the flow's own figures (`flow` bench): signoff's timing, layout
  and LVS checks of a block are not run on it (this configuration is analog), and the flow's own `make
  lvs` fails as installed. Port budgets count from the ideal clock edge; they are not re-read after the
  tree is built (`signoff help closing`), which the 50 ns period leaves room for (setup slack 23 ns).
- The trim search: a CAL edge that arrives in the last two clocks before DONE starts a new search right
  after DONE; CAL held high while RST_N is released counts as a rising edge.
