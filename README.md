# colter-ladder

A calibrated fifth-order elliptic active-RC low-pass filter for a SKY130 receiver baseband: 0.5 dB
ripple, stop band from 1.33 times the edge with about 43 dB attenuation, and a 1 MHz passband edge held
within 5 % by an on-chip RC-product sensor and a 5-bit successive-approximation trim search. A production
tester can force the trim code (TEST_EN, FORCE0..4) and read the sensed one (SENSED0..4).

It is a leapfrog simulation of the specification's doubly terminated 500 ohm LC ladder, node-scaled for
equal peak gains, with every resistor a whole number of one 10 kOhm res_high_po unit (w 1.41 um, L 42.34
um), every capacitor (bridging ones too) a binary-weighted MIM trim bank on one 5-bit bus, five fully
differential two-stage Miller op-amps with resistive common-mode feedback, drawn in Magic and simulated
extracted in all six positions, and phase-lead MIMs across the input resistors. The op-amps' bias is a
beta-multiplier whose reference device copies their input pair, so omega_t follows 1/(R*C).

Pin BW2 selects a second, 2 MHz edge under the same calibration and code: every resistor string gets a
twin of the same units in parallel, closed at its virtual-ground end by a transmission gate, and the bias
cell raises the five filter op-amps' currents so that their omega_t doubles with the edge.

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

The specification's rows (locked) and the project's own rows. `run5` is `.ci/run` on a clean clone of the
commit "ota fault: its build draws the GDS alone ..." (e53be13) with an empty HOME on 8 cores, 2026-12-24:
every configuration in `signoff/` (crossings, ota, ladder); the ladder's four locked corners (tt 1.8 V
27 °C, ss_cold 1.62 V -40 °C R and C low, ss_hot 1.62 V 85 °C R and C high, ff_hot 1.98 V 85 °C R and C low)
and 30 mismatch samples at tt; the ota extracted from its drawing (capacitance only, parallel fingers
merged) in all six positions, the trim search as the stock flow's routed netlist, the other cells from
their schematics. Its verdicts: ota SIGNOFF PASS, ladder SIGNOFF OPEN (38 of 39 rows, faults 3 of 3; the
missed own row code_offset is listed in `signoff/pending`), crossings SIGNOFF OPEN (its one failing row
listed there). Only `SIGNOFF PASS` from `signoff run` is a sign-off; this table is not. The
[datasheet](doc/datasheet.md) carries signoff's own tables of run5. Every nominal figure at the four
corners equals run4's (the commit "Bisection for the noise and hd3 benches' code ...", 2026-12-23) to the
digits shown but HD3 and the model's edge at ss_cold; the mismatch samples draw anew.

| row | limit | tt | ss_cold | ss_hot | ff_hot | run | state |
|---|---|---|---|---|---|---|---|
| edge, calibrated | 0.95 to 1.05 MHz | 0.9891 | 0.9918 | 1.0046 | 1.0093 | run5 | met |
| edge_mismatch, 30 samples at tt | 0.95 to 1.05 MHz | 0.9881 to 1.0107 | | | | run5 | met |
| ripple | <= 1.0 dB | 0.706 | 0.565 | 0.645 | 0.707 | run5 | met |
| attenuation, 1.4 to 10 MHz | >= 30 dB | 43.91 | 43.74 | 44.19 | 43.77 | run5 | met; 43.79 to 44.02 over 30 samples |
| noise, 10 kHz to 1 MHz | <= 250 uVrms | 178.9 | 142.5 | 210.6 | 187.1 | run5 | met; stretch 180 missed at ss_hot and ff_hot (gives way to power, R8) |
| hd3, 1 Vpp, 200 kHz | <= -50 dBc | -97.7 | -97.5 | -83.4 | -97.2 | run5 | met; stretch -60 met |
| cal_code (sensed against best) | -1 to +1 LSB | +1 (13/12) | +1 (30/29) | 0 (1/1) | -1 (25/26) | run5 | met |
| cal_time | <= 64 clocks | 62 | 62 | 62 | 62 | run5 | met |
| power while filtering | <= 11 mW | 6.59 mW | | | | run5 | met (7.76 mW during the search) |
| cmp_offset, sigma of 30 | <= 4 mV | 2.24 | | | | run5 | met |
| ota_offset, sigma of 30 | <= 2 mV | 1.14 | | | | run5 | met |
| stability (differential PM) | >= 55 deg | 68.4 | 66.0 | 70.9 | 64.7 | run5 | met |
| stability_cm (CM loop PM) | >= 45 deg | 56.1 | 53.9 | 60.1 | 50.3 | run5 | met |
| startup, startup_ota | <= 20 mV | 6.6, 6.6 | 11.9, 10.7 | 13.7, 13.6 | 6.5, 6.9 | run5 | met |
| logic_rtl, logic_gates | 0 failures | 0, 0 | | | | run5 | met |
| model_edge | -3 to +3 % | +0.052 | +0.302 | +0.438 | -0.099 | run5 | met; model check 0 failures |
| flow_violations, setup, hold slack | 0; >= 0 ns | 0; 23.25 ns; 0.107 ns | | | | run5 | met |
| own: last_peak (sensed code) | >= -0.35 dB | +0.21 | -0.13 | +0.08 | +0.22 | run5 | met; +0.14 to +0.34 over 30 samples |
| own: code_margin (code of the 1 MHz edge) | 0.5 to 30.5 | 12.48 | 29.49 | 1.15 | 25.55 | run5 | met |
| own: code_offset (replica's crossing against the 1 MHz code) | -0.5 to +0.5 LSB | -0.008 | +0.682 | +0.246 | -0.378 | run5 | missed at ss_cold: pending; -0.18 to +0.17 over 30 samples |
| own: ota_wt_rc | 0.81 to 0.99 | 0.900 | 0.817 | 0.947 | 0.874 | run5 | met; 1.006 at one crossing (crossings.toml, run5): pending |
| own: peak_spread | <= 1 dB | 0.84 | 0.57 | 0.79 | 0.76 | run5 | met |
| own: bank ratio code 0 / 31, largest step | 0.69-0.71 / 1.33-1.37 / <= 2.6 % | 0.700 / 1.348 / 2.12 | 0.697 / 1.333 / 2.40 | 0.702 / 1.364 / 2.23 | 0.697 / 1.333 / 2.40 | run5 | met, all ten bank sizes |
| own: bank_track_replica | <= 0.2 % | 0.006 | 0.057 | 0.044 | 0.056 | run5 | met |
| own: sensor_residue | <= 1 mV | 0.33 | 0.14 | 0.44 | 0.22 | run5 | met |
| own: sensing_budget, sigma of 30 | <= 5.33 mV (3 sigma <= 16 mV, 2 %) | 2.93 mV (0.37 %) | | | | run5 | met; terms: op-amp 1.71, injection 0.55, comparator 1.71 mV |
| own: vcm_idle | -2 to +2 mV | 0.000 | 0.000 | -0.000 | -0.000 | run5 | met |
| own: search_restarts | 0 | 0 | 0 | 0 | 0 | run5 | met |

The edge before calibration, at the reset code 12 (run5, `edge_reset_mhz`): 1.010 MHz at tt, 1.387 MHz at
ss_cold, 0.763 MHz at ss_hot, 1.294 MHz at ff_hot. The mismatch runs of the calibration at ss_hot and
ss_cold (`make mismatch-slow`, [Calibration in the mismatch run at the slow corners](doc/mismatch.md), on an earlier commit with Yosys's netlist of the trim search):
every sample's edge within 0.973 to 1.007 MHz. The crossings of every block's short bench (`make
block-crossings`, [Crossings of the blocks](doc/crossings.md)): SIGNOFF PASS.

The trim search in every bench is the stock flow's routed netlist (6_final.v: 150 cells, 24 flops, 23
hold-delay buffers; die 5575 um2), not Yosys's (102 cells). Against run2 (`.ci/run` on a clean
clone of the commit "Mismatch runs at ss_hot and ss_cold recorded ...", Yosys's netlist), one figure
moved: at ss_hot the search ends at code 1, the best code, where it ended at 2 (edge 1.0046 MHz against
0.9763); the cause was not looked into, both are inside the row. The model's search at ss_hot ends at 2.

**run3**, `.ci/run` on a clean clone of the commit "Datasheet as a user guide ...", ended SIGNOFF FAIL after
4531 s on run time only: noise and hd3 runs passed their 15- and 20-minute limits. The cause was the
32-code sweep in those benches; they now bisect for the code nearest 1 MHz ([Design failures](doc/failures.md), "run3: noise
and hd3 over their run-time limits"). run4 checks that fix.

**CI time.** run5 took 2136 s (35.6 min) on 8 cores, against 3718 s for run4 and the specification's aim
of 30 minutes: crossings about 2 minutes, the ota's configuration under one, the ladder's rows 1849 s and
its faults 77 s, the rest (venv, pytest, the logic's tests, netlists, layout) about a minute and a half.
Two runs of another job (`make clock-edges`) shared the cores for run5's first 13 minutes, so alone it
takes no longer. run6, the same on a clean clone of the commit "Bank bench at the ladder's CSCALE 0.9536
..." (0d74c5e) alone on the machine, passed in 2154 s (35.9 min) with the same verdicts: ladder 1868 s,
its faults 78 s, crossings 117 s. The three slowest benches, by the core time of their runs:

| bench | runs | time a run | core time |
|---|---|---|---|
| cal | 4 corners, 30 mismatch samples | tt 6.6, ff_hot 6.8, ss_hot 12.2, ss_cold 19.6 min; samples 4.9 to 6.0 min | 203 min |
| hd3 | 4 corners | 1.5 to 3.7 min | 9.4 min |
| noise | 4 corners | 0.7 to 3.3 min | 8.6 min |

The cal bench holds CI above 30 minutes. Its 30 samples' calibration transients (3.275 us of the whole
circuit on transistors, about 2,650 MOSFETs with the merged ota, 1,836 of them the routed trim search)
are two thirds of the ladder's core time, and ss_cold's corner run, the longest single run, still
solves every AC's operating point by true gmin stepping after the transient ([Design
failures](doc/failures.md), "Operating points by gmin stepping"). At tt no operating point of any bench
needs gmin stepping, and the cal bench's 33 ACs take under two minutes. On a 2-core machine CI would take
about four times as long (an estimate; not run), past CI's 120-minute cut: it needs 8 cores.

## Commands

    make          # netlists (xschem), logic (the stock OpenROAD flow), the ota's layout (Magic), every bench at tt, the table
    make test     # pytest of the measurements, the logic testbench on RTL and gates, signoff run of every
                  # configuration in signoff/ (crossings, ota, ladder)

`make test` ends with `signoff run signoff/ladder.toml`, whose last line is the verdict: only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item stands in `signoff/pending`.
CI (`.ci/run`) installs what it needs and runs `make test`, then prints `signoff/pending`.
Outside CI: `make layout` (build/layout/ota.gds), `make block-crossings` (each block's short bench at the
crossings of [Crossings of the blocks](doc/crossings.md)), `make mismatch-slow` (30 samples of the calibration at ss_hot and
ss_cold, [Calibration in the mismatch run at the slow corners](doc/mismatch.md)), `make clock-edges` (the
calibration with 0.2 and 2 ns clock edges, [Calibration with slow clock edges](doc/clock-edges.md)),
`make modes2-corners` (the 2 MHz mode's noise2 and hd3_2 benches at every corner,
[The 2 MHz mode at every corner](doc/modes2-corners.md)).

## Tools

ngspice, xschem, Magic, Netgen, KLayout, Yosys (with read_slang), OpenROAD-flow-scripts under `$FLOW_HOME`
(its sky130hd platform, used where it lies), Icarus Verilog, Python 3 with numpy and pytest, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine, which the
project needs: it supplies the corners and models to every bench, extracts and checks the drawn ota
(DRC in Magic and KLayout, LVS with Netgen), judges every row, and runs the planted faults.

## Layout of the project

| folder | what |
|---|---|
| `xschem/` | leaf cells: `ota`, `runit`, `trimbank`, `tgate`, `strongarm`, `bias` |
| `spice/` | levels above: `ladder`, `sensor`, `colter_ladder` (the top) |
| `layout/` | `ota.tcl`, the ota drawn in Magic from the kit's device generators; `ota_png.py`, its picture |
| `logic/` | `trim_sar.sv`, its testbench, the stock flow's script (`flow.sh`, `flow/`), its figures, and the transistor netlist writer |
| `model/` | `colter_ladder_model.sv` (real-number model of filter and sensor around `trim_sar.sv`), its self-checking bench `tb_check.sv` (`make -C model check`), `tb_corner.sv` for the model bench |
| `benches/` | ngspice decks, one for each row's bench; `sweep32.inc`, the codes' ACs (all 32 in the cal bench, a bisection in noise and hd3); `block_crossings.toml` |
| `measure/` | Python measurements run as the benches' post scripts |
| `tests/` | pytest of the measurements on records with known answers (`cases/`, written by `cases/make_cases.py`); planted faults |
| `signoff/` | `ladder.toml` (benches, cells, own rows, faults), the locked `ladder.limits.toml`, `crossings.toml`, `ota.toml`, `pending` |
| `doc/` | `design_review.rst` (each design-review finding, its severity, fix, covering test or run and state), `failures.md` (design failures, causes, fixes), `crossings.md`, `mismatch.md`, `design-notes.md` (the ladder's synthesis and sizing), `datasheet.md`, plots (`plots.py`) |

## Wire loads

Every routed net of the SPICE levels (ladder, sensor, top) and of the trim bank carries an estimated wire
load, by one rule: a capacitor to VSS of 0.1 fF per um of estimated length, 200 um (20 fF) for a net
inside one block (virtual grounds, resistor joints, bank plates) and 500 um (50 fF) for a net between
blocks (op-amp outputs and the lines they feed, the inputs, VCM, the bias lines, the trim and trial
buses). The leaf cells carry the same 0.1 fF/um on each internal net, with the cell's half perimeter as the
length: strongarm 5 fF, the transmission gate's EN_B 2 fF, bias 20 fF. The ota carries none: its
extraction replaces them.

## Known limits

- `signoff/pending` lists what is not met: omega_t*R_u*C_lead at one crossing (1.006 against 0.99 in run5,
  three attempts in [Design failures](doc/failures.md); the filter rows hold there), and the replica's
  offset from the filter at ss_cold (code_offset +0.682 against +-0.5 LSB in run5; the four corners span
  1.06 LSB, so no centring meets it; cal_code is met).
- The [Design review](doc/design_review.rst) lists every review finding with its fix, the test or run
  that covers it and its state. Open there: the replica's offset from the filter (G2, pending) and the CI
  time's aim of 30 minutes (G3: 35.6 minutes in run5). The benches' clock edge (G1) is closed by `make
  clock-edges`. The findings answered by the
  2 MHz mode (G5, M1 to M5) wait for that mode, which is not built yet.
- CI takes 36 minutes on 8 cores (run5, above); it needs 8 cores.
- The replica reads about one LSB high against the filter at tt and ss_cold and one low at ff_hot, none at
  ss_hot (cal_code +1, +1, 0, -1 in run5, inside the row); in the ss_cold mismatch run 6 of 30 samples end at code 31, the
  top of the range, with their edges still within 2.6 % ([Calibration in the mismatch run at the slow
  corners](doc/mismatch.md)).
- In the noise bench, signoff notes that one operating point converged only through ngspice's transient
  fallback: .noise at ff_hot, on the sparse solver (KLU breaks .noise), where every gmin and source
  stepping fails though the same point converges by Newton on KLU ([Design failures](doc/failures.md),
  "Operating points by gmin stepping").
- The real-number model (model/) gives the filter as its AC response only (the integrators' equations at
  s = j*omega), not as a waveform in time; its sensor has no op-amp terms and no reset injection, and its
  trim law is t(code) exactly, carried from the RC product measured at code 12. Its op-amp is one pole (A0,
  omega_t under int3's code-31 load); the banks' bit switches are one time constant for every bit.
- The routed trim search is judged by the flow's own figures (`flow` bench): signoff's timing, layout
  and LVS checks of a block are not run on it (this configuration is analog), and the flow's own `make
  lvs` fails as installed. Port budgets count from the ideal clock edge; they are not re-read after the
  tree is built (`signoff help closing`), which the 50 ns period leaves room for (setup slack 23 ns).
- The trim search: a CAL edge that arrives in the last two clocks before DONE starts a new search right
  after DONE; CAL held high while RST_N is released counts as a rising edge.
