# colter-ladder datasheet (first cut, schematic level)

Calibrated fifth-order elliptic active-RC low-pass filter, SKY130 (sky130A), 1.8 V. The passband edge
(-0.5 dB) is trimmed to 1 MHz by an on-chip RC-product sensor and a 5-bit successive-approximation search
started by CAL; a tester can force the code and read the sensed one.

Status: every figure below is a simulation of the schematic netlists (no layout yet), by the run named
beside it. `run1` is `signoff run signoff/ladder.toml` of the commit "Op-amp, bias and comparator cells;
sensor; benches at tt tuned" (all corners, 30 mismatch samples); `sim:BENCH` is
`signoff sim signoff/ladder.toml BENCH --corner tt`. Only SIGNOFF PASS from `signoff run` is a
sign-off; the verdict of this cut is SIGNOFF OPEN (see `signoff/pending`).

## Pins

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | in | differential input, common mode VCM, up to 1 Vpp differential |
| OUTP, OUTN | out | filtered output, 0 dB passband gain; specified into 2 pF a side |
| VCM | out | VDD/2 reference for the driving stage (high impedance, 9.9 pF on chip) |
| REFP, REFN | in | reference for the sensor: REFP - REFN = 0.8 V about VCM |
| CLK | in | 20 MHz clock |
| RST_N | in | asynchronous reset, active low: SENSED = 12 (the reset code), DONE = 0 |
| CAL | in | rising edge starts a search (synchronised, 2 flops); ignored while one runs |
| TEST_EN, FORCE0..4 | in | 1: the filter takes FORCE; a search still runs on CAL and writes SENSED |
| TRIM0..4 | out | code applied to the filter |
| SENSED0..4 | out | result of the last search |
| DONE | out | rises on the clock edge that loads SENSED |

## Characteristics

All from run1, on the schematic netlists, 2 pF load a side. Corners: tt 1.8 V 27 °C; ss_cold 1.62 V
-40 °C, R and C low; ss_hot 1.62 V 85 °C, R and C high; ff_hot 1.98 V 85 °C, R and C low.

| parameter | condition | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|---|
| passband edge (-0.5 dB), calibrated | | 1.0099 MHz | 0.9978 MHz | 0.9807 MHz | 0.9834 MHz | 0.95 to 1.05 |
| passband edge before calibration | reset code 12 | 0.988 MHz | 1.368 MHz | 0.745 MHz | 1.035 MHz | - |
| sensed code (best by sweep) | | 11 (11) | 29 (29) | 1 (0) | 24 (23) | +-1 LSB |
| passband ripple | 10 kHz to edge | 0.62 dB | 0.57 dB | 0.63 dB | 0.65 dB | <= 1.0 |
| least attenuation | 1.4 to 10 MHz | 43.8 dB | 43.6 dB | 44.0 dB | 43.5 dB | >= 30 |
| output noise, differential | 10 kHz to 1 MHz | 184 uVrms | 150 uVrms | 220 uVrms | 181 uVrms | <= 250 |
| HD3 | 1 Vpp diff., 200 kHz | -98.9 dBc | -98.7 dBc | -83.5 dBc | -97.3 dBc | <= -50 |
| calibration time | CAL to DONE | 62 clocks | 62 | 62 | 62 | <= 64 |
| supply power | filtering, after DONE | 6.18 mW | - | - | - | <= 11 (tt) |
| edge, 30 mismatch samples | tt | 0.987 to 1.013 MHz | | | | 0.95 to 1.05 |
| attenuation, 30 mismatch samples | tt | >= 43.71 dB | | | | >= 30 |
| comparator offset sigma | 30 samples | 2.24 mV | | | | <= 4 |
| op-amp offset sigma | 30 samples | 1.31 mV | | | | <= 2 |

Op-amp (ota bench, IB from the bias cell, int3's load at code 31):

| parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| A0 | 57.0 dB | 57.2 dB | 56.4 dB | 56.7 dB |
| loaded GBW | 32.1 MHz | 35.1 MHz | 27.7 MHz | 47.5 MHz |
| phase margin | 67.9 deg | 63.3 deg | 72.8 deg | 61.8 deg |
| supply power, one op-amp | 1.21 mW | 0.98 mW | 1.07 mW | 2.29 mW |
| tail VDS | 0.377 V | 0.240 V | 0.329 V | 0.477 V |
| omega_t R_u C_lead (design point 0.88 +-10 %) | 0.877 | 0.687 | 1.007 | 1.003 |

## Curves (tt)

![calibrated response](response.png)

![edge against code](codes.png)

![output noise](noise.png)

![calibration transient](calibration.png)

The plots are drawn by `docs/plots.py` from run1's tt runs (`python3 docs/plots.py build/signoff/ladder/spec run1`).

## Calibration

A search takes 62 clocks from CAL rising to DONE rising (3.1 us at 20 MHz): 2 for the synchroniser, 1 to
start, 15 for the first bit (6 reset clocks while the replica op-amp wakes up, 8 integrating, 1 deciding)
and 11 for each later bit. Per bit, the replica integrator (4 runits, its own trim bank at the trial code,
half an LSB less than the filter's) is precharged to -0.8 V, integrates the reference for 400 ns and the
StrongARM reads its sign: positive means RC is too small and the bit is kept. The filter keeps its code
during a search; TRIM changes once, when DONE rises. The replica op-amp is powered only during a search.

Code c scales every capacitor of the filter by t(c) = 0.70 + c * 0.65/31 of nominal (about 2.1 % a step);
the typical corner needs t0 = 0.94 (code 11.45).

Known limits of the search: a CAL edge in the last two clocks before DONE starts a new search right after
DONE; CAL held high while RST_N is released counts as a rising edge.
