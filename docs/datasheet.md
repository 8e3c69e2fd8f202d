# colter-ladder datasheet

A calibrated fifth-order elliptic active-RC low-pass filter for a receiver's baseband, on SKY130 (sky130A)
at 1.8 V. Its passband edge (-0.5 dB) is held at 1 MHz within 5 % at every corner: an on-chip replica of
its RC product is timed against the clock, and a 5-bit successive-approximation search sets every
capacitor of the filter from it. A production tester can force the code and read the sensed one.

Every figure below is a simulation and names its run. Only `SIGNOFF PASS` from `signoff run` is a
sign-off; this datasheet is not. The runs:
- `run2`: `.ci/run` on a clean clone of the commit "Mismatch runs at ss_hot and ss_cold recorded ...":
  `signoff run` of every configuration, the four locked corners and 30 mismatch samples at tt, the ota
  extracted from its drawing (capacitance only) in all six positions, the other cells from their
  schematics (README, "Results").
- `sch`: `signoff sim signoff/ladder.toml BENCH --schematic --samples 0` at the four corners, every cell
  from its schematic (the ota too), on the commit "Style: logic and model files open with a title ...".
- `model` and `flow`: `signoff sim signoff/ladder.toml model|flow --corner C`, on the commits that
  brought them (README).
- `mm-slow`: `make mismatch-slow`, 30 samples of the calibration at ss_hot and at ss_cold
  (docs/mismatch.md).

## Pins

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | in | differential input about VCM, up to 1 Vpp differential |
| OUTP, OUTN | out | filtered output, 0 dB passband gain, into 2 pF a side |
| VCM | out | VDD/2 for the driving stage: high impedance (60 kOhm), 9.9 pF on chip |
| REFP, REFN | in | the sensor's reference: REFP - REFN = 0.8 V about VCM |
| CLK | in | 20 MHz clock |
| RST_N | in | asynchronous reset, active low: SENSED = 12 (the reset code), DONE = 0 |
| CAL | in | a rising edge starts a search (two synchroniser flops); ignored while one runs |
| TEST_EN, FORCE0..4 | in | test mode: TEST_EN = 1 applies FORCE to the filter |
| TRIM0..4 | out | the code applied to the filter |
| SENSED0..4 | out | the result of the last search |
| DONE | out | rises on the clock edge that loads SENSED; falls when a search starts |

## Normal operation

1. Power up with RST_N low, the clock running and REFP/REFN applied. The filter starts at the reset code
   12 (its edge 0.76 to 1.39 MHz over the corners, below).
2. Release RST_N, then raise CAL. The search takes 62 clocks from CAL's rising edge to DONE's (3.1 us at
   20 MHz): 2 synchroniser clocks, 1 to start, 15 for the first bit (6 reset clocks while the replica's
   op-amp wakes up, 8 integrating, 1 deciding) and 11 for each later bit.
3. For each bit the replica integrator (R_rep = 12 units of 10 kOhm a side and its own trim bank at the
   trial code, half an LSB below the filter's) is precharged to -0.8 V, integrates the reference for
   400 ns, and the StrongARM reads the sign of its output: positive means RC too small, the bit is kept.
4. The filter keeps its code during a search; TRIM changes once, when DONE rises. The replica's op-amp is
   on only during a search (SENSE_EN), and the VCM switches open while it is off.

Code c scales every capacitor of the filter by t(c) = 0.70 + c * 0.65/31 of nominal, about 2.1 % a step.
The 1 MHz edge falls at code 12.48 at tt, 29.49 at ss_cold, 1.15 at ss_hot and 25.55 at ff_hot (run2).

Take care: a CAL edge that arrives in the last two clocks before DONE starts a new search right after
DONE; CAL held high while RST_N is released counts as a rising edge.

## Test mode

With TEST_EN = 1 the filter takes FORCE0..4 at once, and SENSED and DONE keep working: a tester can run a
search under TEST_EN, read SENSED, then sweep the filter over every code by FORCE to find the best code
by measurement (the edge against code, below). The cal bench does exactly this at every corner: its
sensed code lies within 1 LSB of the forced code whose edge is nearest 1 MHz.

## Characteristics

2 pF load a side. Corners: tt 1.8 V 27 °C; ss_cold 1.62 V -40 °C, R and C low; ss_hot 1.62 V 85 °C, R and
C high; ff_hot 1.98 V 85 °C, R and C low. Each cell: extracted ota (run2) / all schematic (sch).

| parameter | condition | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|---|
| passband edge (-0.5 dB), calibrated | sensed code | 0.9891 / 0.9857 MHz | 0.9918 / 0.9866 | 0.9763 / 0.9994 | 1.0093 / 1.0065 | 0.95 to 1.05 MHz |
| passband edge before calibration | reset code 12 | 1.010 / 1.007 MHz | 1.387 / 1.381 | 0.763 / 0.759 | 1.294 / 1.290 | - |
| sensed code (best by sweep) | CAL | 13 (12) / 13 (12) | 30 (29) / 30 (29) | 2 (1) / 1 (1) | 25 (26) / 25 (25) | within +-1 LSB |
| code of the 1 MHz edge | interpolated | 12.48 / 12.31 | 29.49 / 29.16 | 1.15 / 0.97 | 25.55 / 25.38 | 0.5 to 30.5 (own) |
| calibration time | CAL to DONE | 62 / 62 clocks | 62 / 62 | 62 / 62 | 62 / 62 | <= 64 |
| passband ripple | 10 kHz to the edge | 0.706 / 0.611 dB | 0.565 / 0.591 | 0.638 / 0.608 | 0.707 / 0.598 | <= 1.0 dB |
| last ripple peak | re 10 kHz | +0.21 / +0.06 dB | -0.13 / -0.25 | +0.06 / -0.10 | +0.22 / +0.09 | >= -0.35 dB (own) |
| least attenuation | 1.4 to 10 MHz | 43.91 / 43.86 dB | 43.74 / 43.70 | 44.16 / 44.12 | 43.77 / 43.74 | >= 30 dB |
| output noise, differential | 10 kHz to 1 MHz | 178.9 uVrms / - | 142.5 / - | 210.6 / - | 187.1 / - | <= 250 (stretch 180) |
| HD3 | 1 Vpp diff., 200 kHz | -97.7 dBc / - | -97.4 / - | -83.3 / - | -97.2 / - | <= -50 (stretch -60) |
| supply power, filtering after DONE |  | 6.57 / 6.58 mW |  |  |  | <= 11 mW (tt) |
| supply power during a search |  | 7.74 / 7.76 mW |  |  |  | - |

The schematic column has no noise or HD3 figures: those `sch` runs hit their 15- and 20-minute limits at
every corner with some twenty simulations sharing the 8 cores, and were not run again.

In the mismatch run (30 samples at tt, run2): edge 0.9867 to 1.0123 MHz (limit 0.95 to 1.05), least
attenuation 43.77 dB (>= 30), last ripple peak +0.10 to +0.32 dB. At ss_hot and ss_cold (mm-slow): edge
0.973 to 1.007 and 0.975 to 0.996 MHz; 6 of the 30 ss_cold samples end at code 31, the top of the range.

Matching and sensing (30 samples at tt, run2):

| parameter | value | limit |
|---|---|---|
| comparator offset, sigma | 2.24 mV | <= 4 mV |
| replica op-amp offset, sigma | 1.30 mV | <= 2 mV |
| threshold error at the comparator, sigma | 2.72 mV (0.34 % of the ramp; 3 sigma 8.2 mV, 1.02 %) | 3 sigma <= 16 mV (2 %) |
| its terms, sigma: op-amp, reset injection, comparator | 1.19, 0.71, 2.01 mV | |
| its shift with no mismatch | 1.04 % (tt), 1.46 % (ss_cold), 0.80 % (ss_hot), 0.77 % (ff_hot) | |

Op-amp (ota bench: IB from the bias cell, int3's load at code 31; extracted, run2):

| parameter | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| A0 | 58.3 dB | 58.0 dB | 58.2 dB | 56.9 dB | |
| loaded unity-gain frequency | 34.5 MHz | 43.3 MHz | 27.5 MHz | 42.9 MHz | |
| phase margin (stability) | 68.4 deg | 66.0 deg | 70.9 deg | 64.7 deg | >= 55 |
| common-mode loop phase margin (stability_cm) | 56.1 deg | 53.9 deg | 60.1 deg | 50.3 deg | >= 45 |
| omega_t R_u C_lead (design point 0.90) | 0.900 | 0.817 | 0.947 | 0.874 | 0.81 to 0.99 |
| supply power, one op-amp | 1.25 mW | 1.08 mW | 1.08 mW | 1.92 mW | |
| tail VDS | 0.354 V | 0.220 V | 0.293 V | 0.469 V | |

At one crossing of the corners (fast devices, R and C high, 85 °C, 1.98 V) omega_t R_u C_lead reads
1.006, over its 0.99; the filter's rows hold there (docs/crossings.md, docs/failures.md).

Start-up from a 0 V supply ramp (startup, startup_ota; run2): the op-amp outputs end within 6.5 to 13.7 mV
of VCM (limit 20 mV) at every corner.

Logic (run2, flow): the trim search's testbench passes on the RTL and on the routed gates (0 failures of
139 checks each); through the stock OpenROAD flow at 20 MHz, slow and fast Liberty and a 5 % derate, it
routes with 0 violations, setup slack 23.25 ns and hold slack 0.107 ns.

## The model's agreement

The real-number SystemVerilog model (model/colter_ladder_model.sv) takes its RC product, the op-amp's
A0 and loaded omega_t, the phase lead and the comparator's offset from block runs at the same corner,
calibrates with the search's RTL, and gives the edge at the sensed code (model):

| | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| sensed code | 13 | 30 | 2 | 25 | |
| model edge | 0.98958 MHz | 0.99481 MHz | 0.98052 MHz | 1.00826 MHz | |
| transistors' edge, same code | 0.98906 MHz | 0.99180 MHz | 0.97625 MHz | 1.00926 MHz | |
| model_edge | +0.052 % | +0.304 % | +0.438 % | -0.099 % | -3 to +3 % |

Its self-checking bench (`make -C model check`, 473 checks) covers the calibration over RC from 0.70 to
1.35 of nominal in steps of 0.005 (sensed within 1 LSB of the model's best), the edge over all 32 codes,
and the CAL, reset and TEST_EN sequences: 0 failures.

## Curves

![calibrated response at every corner](response.png)

![edge against code at every corner](codes.png)

![output noise density at every corner](noise.png)

![calibration transient at tt: the replica's ramps and the comparator's decisions](calibration.png)

![the ota's layout](ota_layout.png)

The response, code and noise plots are drawn by `docs/plots.py` from run2's folders; the calibration
transient from a tt run of the cal bench that records the replica (`signoff sim signoff/ladder.toml cal
--corner tt --samples 0`, on the commit "Style: ..." with the replica's record added to benches/cal.sp);
the layout by `layout/ota_png.py` from build/layout/ota.gds (`make layout`). The ota measures 18827 um2
(ota.toml, run2); DRC clean in Magic's and KLayout's decks, LVS matched (run2).

## Design notes

The synthesis of the ladder, its node scaling and component values are in docs/design-notes.md; the
failures met and their fixes in docs/failures.md; the review findings and what answers each in
docs/review.md.
