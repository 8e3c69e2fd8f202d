# colter-ladder

A calibrated fifth-order elliptic active-RC low-pass filter for a SKY130 receiver baseband: 0.5 dB
ripple, stop band from 1.33 times the edge with about 43 dB attenuation, and a 1 MHz passband edge held
within 5 % by an on-chip RC-product sensor and a 5-bit successive-approximation trim search. A production
tester can force the trim code (TEST_EN, FORCE0..4) and read the sensed one (SENSED0..4).

It is a leapfrog simulation of the specification's doubly terminated 500 ohm LC ladder, node-scaled, with
every resistor a whole number of one 30 kOhm res_high_po unit, every capacitor (bridging ones too) a
binary-weighted MIM trim bank on one 5-bit bus, five fully differential two-stage Miller op-amps with
resistive common-mode feedback, and phase-lead MIMs across the input resistors.

```
 INP/INN ──► [ int1 ]─►[ int2 ]─►[ int3 ]─►[ int4 ]─►[ int5 ]──► OUTP/OUTN
 (CM=VCM)     ▲ ◄──────── leapfrog feedback, bridging capacitors ──────────┘
              │ every capacitor is a trimbank on TRIM[4:0]
 REFP/REFN ─► [ sensor: replica integrator precharged to −REF ─► strongarm (sign) ]
                    ▲ REP[4:0], RESET, SENSE_EN              │ CMP
 CLK,RST_N,CAL ─► [ trim_sar (SystemVerilog → OpenROAD → sky130_fd_sc_hd) ] ◄┘──► SENSED[4:0], DONE
 TEST_EN,FORCE ─►        TRIM = TEST_EN ? FORCE : SENSED
 VDD,VSS ──────► [ bias: constant-gm core, start-up, cascoded mirrors ] ─► IB to 6 otas; VCM = VDD/2
```

## Results

The specification's rows (locked) and the project's own rows, on the schematic netlists (the op-amp is
not laid out yet). `run1` is one `signoff run signoff/ladder.toml` of the commit "Op-amp, bias and
comparator cells; sensor; benches at tt tuned" on a clean clone: the four locked corners (tt 1.8 V 27 °C,
ss_cold 1.62 V -40 °C, ss_hot 1.62 V 85 °C, ff_hot 1.98 V 85 °C) and 30 mismatch samples at tt; its
verdict was SIGNOFF FAIL only because `signoff/pending` did not yet list `ota_wt_rc` (now listed). The
calibration transient's timing changed after run1 (reset and CAL earlier); the cal bench at tt and
ss_cold (`signoff sim ... cal --corner tt|ss_cold --samples 0`) gave run1's figures again. Only
`SIGNOFF PASS` from `signoff run` is a sign-off; this table is not. Items not met stand in
`signoff/pending`.

| row | limit | tt | worst corner (where) | run | state |
|---|---|---|---|---|---|
| edge (after calibration) | 0.95 to 1.05 MHz | 1.0099 MHz | 0.9807 MHz (ss_hot) | run1 | met at every corner, on the schematic |
| edge_mismatch | 0.95 to 1.05 MHz, 30 samples | - | 0.9872 to 1.0131 MHz | run1 | met on the schematic |
| ripple | <= 1.0 dB | 0.616 dB | 0.650 dB (ff_hot) | run1 | met |
| attenuation, 1.4 to 10 MHz | >= 30 dB | 43.80 dB | 43.49 dB (ff_hot) | run1 | met |
| attenuation_mismatch | >= 30 dB, 30 samples | - | 43.71 dB | run1 | met |
| noise, 10 kHz to 1 MHz | <= 250 uVrms | 184.1 uVrms | 219.7 uVrms (ss_hot) | run1 | met |
| noise_stretch | <= 180 uVrms | 184.1 uVrms | 219.7 uVrms (ss_hot) | run1 | missed (stretch; gives way to power, R8) |
| hd3, 1 Vpp, 200 kHz | <= -50 dBc | -98.9 dBc | -83.5 dBc (ss_hot) | run1 | met, stretch (-60) met |
| cal_code | -1 to +1 LSB | 0 | +1 (ss_hot, ff_hot) | run1 | met |
| cal_time | <= 64 clocks | 62 | 62 | run1 | met |
| power (tt) | <= 11 mW | 6.18 mW | - | run1 | met |
| cmp_offset, sigma of 30 | <= 4 mV | 2.24 mV | - | run1 | met |
| ota_offset, sigma of 30 | <= 2 mV | 1.31 mV | - | run1 | met |
| model_edge | -3 to +3 % | +0.052 % (0.98958 against 0.98906 MHz, code 13) | +0.438 % (ss_hot); ss_cold +0.304, ff_hot -0.099 | sim_hm_model2_* | met at the four corners (one `signoff sim` each, not run1) |
| own: bank ratio code 0 / 31, step | 0.69-0.71 / 1.33-1.37 / <= 2.6 % | 0.700 / 1.350 / 2.10 % | 0.697 / 1.337 / 2.13 % | run1 | met |
| own: sensor_residue (R3, review case 2) | <= 1 mV | 0.33 mV | 0.47 mV (ss_hot) | run1 | met |
| own: startup, startup_ota (review case 1) | <= 20 mV | 3.8 / 3.8 mV | 6.3 / 6.3 mV (ss_hot) | run1 | met |
| own: ota_wt_rc (review case 3) | 0.79 to 0.97 | 0.877 | 0.687 (ss_cold); 1.007 (ss_hot) | run1 | missed: pending |
| own: logic_rtl, logic_gates | 0 failures | 0, 0 | - | run1 | met; planted fault stop_search caught |
| own: model_check | 0 failures | 0 | - | sim_hm_model_check | met |
| flow_violations (routing and DRC left) | 0 | 0 | - | F_flow | met, once (slow and fast Liberty) |
| flow_setup_slack, 20 MHz, 5 % derate | >= 0 ns | 23.254 ns | worst of ss_100C_1v60 and ff_n40C_1v95 | F_flow | met |
| flow_hold_slack, 5 % derate | >= 0 ns | 0.107 ns | worst of the same | F_flow | met |

The edge before calibration, at the reset code (12): 0.988 MHz at tt, 1.368 MHz at ss_cold, 0.745 MHz at
ss_hot, 1.035 MHz at ff_hot (run1, `edge_reset_mhz`); the search then chose codes 11, 29, 1 and 24.

`F_flow` is `signoff sim signoff/ladder.toml flow --corner tt --out build/sim_F_flow` on the routed block
of commit "Trim search through the kit's stock OpenROAD flow". Since that commit the trim search in every
bench is the stock flow's routed netlist (6_final.v, 150 cells, 24 of them flops, 23 hold-delay buffers;
die 5575 um2), not Yosys's (102 cells). The cal bench at tt (`--samples 0 --out build/sim_F_cal`) on it
printed sensed 13, best 12, 62 clocks, edge 0.989 MHz; the same bench on Yosys's netlist
(`--out build/sim_F_cal_yosys`) printed the same figures.

## Commands

    make          # netlists (xschem), logic (the stock OpenROAD flow), every bench at tt through signoff sim, the table
    make test     # pytest of the measurements, the logic testbench on RTL and gates, signoff run

`make test` ends with `signoff run signoff/ladder.toml`, whose last line is the verdict: only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item stands in `signoff/pending`.
CI (`.ci/run`) installs what it needs and runs `make test`, then prints `signoff/pending`.

## Tools

ngspice, xschem, Yosys (with read_slang), OpenROAD-flow-scripts under `$FLOW_HOME` (its sky130hd platform,
used where it lies), Icarus Verilog, Python 3 with numpy and pytest, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine, which the project needs: it
supplies the corners and models to every bench, judges every row, and runs the planted faults.

## Layout of the project

| folder | what |
|---|---|
| `xschem/` | leaf cells: `ota`, `runit`, `trimbank`, `tgate`, `strongarm`, `bias` |
| `spice/` | levels above: `ladder`, `sensor`, `colter_ladder` (the top) |
| `logic/` | `trim_sar.sv`, its testbench, synthesis and the transistor netlist writer |
| `model/` | `colter_ladder_model.sv` (real-number model of filter and sensor around `trim_sar.sv`), its self-checking bench `tb_check.sv` (`make -C model check`), `tb_corner.sv` for the model bench |
| `logic/` | `trim_sar.sv`, its testbench, the stock flow's script (`flow.sh`, `flow/`), its figures, and the transistor netlist writer |
| `benches/` | ngspice decks, one for each row's bench |
| `measure/` | Python measurements run as the benches' post scripts |
| `tests/` | pytest of the measurements on data with known answers; planted faults |
| `signoff/` | `ladder.toml` (benches, cells, own rows, faults), the locked `ladder.limits.toml`, `pending` |
| `docs/` | `review.md` (each review finding, what answers it, its state), `failures.md` (design failures, causes, fixes) |

## Known limits of this first cut

- Every figure is on the schematic netlists; what is not met or not built is listed in `signoff/pending`
  (the trim search's flow, omega_t*R_u*C_lead over corners, the trim banks' unit size).
- The trim range has a third of an LSB to spare at ss_hot (1 MHz at code 0.34).
- CI (`.ci/run` on a clean clone, empty HOME, 8 cores) took 62 min 5 s, over the 60 min aimed at: 43 runs
  calibrate the whole circuit in transistors (the cal bench's 4 corners and 30 samples, noise, hd3, power),
  about 11 min each when 8 run side by side. Open (docs/failures.md).
- In the noise bench, signoff notes that one operating point converged only through ngspice's transient
  fallback (the logic's flops have no DC state); the filter's path is set by TEST_EN and FORCE and does
  not depend on them.
- The real-number model (model/) gives the filter as its AC response only (the integrators' equations at
  s = j*omega), not as a waveform in time; its sensor has no op-amp terms and no reset injection (at tt
  they cancel to 0.24 % of the ramp, docs/failures.md), and its trim law is t(code) exactly, carried from
  the RC product measured at code 12. Its op-amp is one pole (A0, omega_t under int3's code-31 load); the
  banks' bit switches are one time constant for every bit (int1's bank, code 31 against code 0).
- The routed trim search is judged by the flow's own figures (`flow` bench): signoff's timing, layout
  and LVS checks of a block are not run on it (this configuration is analog), and the flow's own `make
  lvs` fails as installed. Port budgets count from the ideal clock edge; they are not re-read after the
  tree is built (`signoff help closing`), which the 50 ns period leaves room for (setup slack 23 ns).
- The trim search: a CAL edge that arrives in the last two clocks before DONE starts a new search right
  after DONE; CAL held high while RST_N is released counts as a rising edge.
