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
 CLK,RST_N,CAL ─► [ trim_sar (SystemVerilog → sky130_fd_sc_hd) ] ◄┘──► SENSED[4:0], DONE
 TEST_EN,FORCE ─►        TRIM = TEST_EN ? FORCE : SENSED
 VDD,VSS ──────► [ bias: constant-gm core, start-up, cascoded mirrors ] ─► IB to 6 otas; VCM = VDD/2
```

## Results

The specification's rows (locked) and the project's own rows, at the typical corner (tt: 1.8 V, 27 °C),
on the schematic netlists; each figure names the run that made it: `sim:BENCH` is
`signoff sim signoff/ladder.toml BENCH --corner tt` (with `--samples 0` for the four benches that
calibrate the whole circuit; the sigma rows run their 30 mismatch samples). Other corners, the
mismatch runs of the whole circuit and the model are not judged here: they stand in `signoff/pending`
until `signoff run` meets them. Only `SIGNOFF PASS` from `signoff run` is a sign-off; this table is not.

RESULTS_TABLE

The edge before calibration, at the reset code (12), is EDGE_RESET MHz (sim:cal, `edge_reset_mhz`).

## Commands

    make          # netlists (xschem), logic (Yosys), every bench at tt through signoff sim, the table
    make test     # pytest of the measurements, the logic testbench on RTL and gates, signoff run

`make test` ends with `signoff run signoff/ladder.toml`, whose last line is the verdict: only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item stands in `signoff/pending`.
CI (`.ci/run`) installs what it needs and runs `make test`, then prints `signoff/pending`.

## Tools

ngspice, xschem, Yosys (with read_slang), Icarus Verilog, Python 3 with numpy and pytest, the sky130A kit
under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine, which the project needs: it
supplies the corners and models to every bench, judges every row, and runs the planted faults.

## Layout of the project

| folder | what |
|---|---|
| `xschem/` | leaf cells: `ota`, `runit`, `trimbank`, `tgate`, `strongarm`, `bias` |
| `spice/` | levels above: `ladder`, `sensor`, `colter_ladder` (the top) |
| `logic/` | `trim_sar.sv`, its testbench, synthesis and the transistor netlist writer |
| `benches/` | ngspice decks, one for each row's bench |
| `measure/` | Python measurements run as the benches' post scripts |
| `tests/` | pytest of the measurements on data with known answers; planted faults |
| `signoff/` | `ladder.toml` (benches, cells, own rows, faults), the locked `ladder.limits.toml`, `pending` |
| `docs/` | `review.md` (each review finding, what answers it, its state), `failures.md` (design failures, causes, fixes) |

## Known limits of this first cut

- Judged at tt only; the corners and the 30-sample mismatch run of the whole circuit run in
  `signoff run` and what they miss is listed in `signoff/pending`.
- The op-amp is not laid out yet: the rows that name extracted op-amps are judged on the schematic.
- The trim search: a CAL edge that arrives in the last two clocks before DONE starts a new search right
  after DONE; CAL held high while RST_N is released counts as a rising edge.
