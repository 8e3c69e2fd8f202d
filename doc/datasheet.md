# colter-ladder datasheet

A calibrated fifth-order elliptic active-RC low-pass filter for a receiver's baseband, on SKY130 (sky130A)
at 1.8 V. Its passband edge (-0.5 dB) is held at 1 MHz within 5 % at every corner: an on-chip replica of
its RC product is timed against the clock, and a 5-bit successive-approximation search sets every
capacitor of the filter from it. A production tester can force the code and read the sensed one.

Every figure below is a simulation and names its run. Only `SIGNOFF PASS` from `signoff run` is a
sign-off; this datasheet is not. The runs:
- `run4`: `.ci/run` on a clean clone of the commit "Bisection for the noise and hd3 benches' code ...",
  with an empty HOME, alone on 8 cores: `signoff run` of every configuration, the four locked corners and
  30 mismatch samples at tt, the ota extracted from its drawing (capacitance only) in all six positions,
  the other cells from their schematics, the trim search as the stock flow's routed netlist (README,
  "Results").
- `run5`: `.ci/run` on a clean clone of the commit "ota fault: its build draws the GDS alone ..." (e53be13),
  with an empty HOME on 8 cores, 2026-12-24 (two runs of another job beside it for its first 13 minutes):
  as run4, with the ota's extraction merged by parallel fingers (layout/merge_fingers.py), operating
  points by Newton, hd3 at reltol 1e-3 with its clock stopped past the record. Every nominal figure of the
  four corners equals run4's to the digits shown below but HD3 and the model's edge at ss_cold; the mismatch samples draw anew, since the
  merged ota has fewer devices to draw for.
- `sch`: `signoff sim signoff/ladder.toml BENCH --schematic --samples 0` at the four corners, every cell
  from its schematic (the ota too), on the commit "Style: logic and model files open with a title ...".
- `sch2`: the noise and hd3 rows of the schematic column, run on 2026-12-24 on the commit "hd3 bench:
  reltol 1e-3 by default, the loosest whose floor stays under -80 dBc" (6877971), two runs side by side:
  `signoff sim signoff/ladder.toml BENCH --corner C --samples 0 -j 1 --out build/sch_BENCH_C --schematic`
  for the noise and hd3 benches at each of the four corners.
- `mm-slow`: `make mismatch-slow`, 30 samples of the calibration at ss_hot and at ss_cold
  ([Calibration in the mismatch run at the slow corners](mismatch.md)).
- `clock-edges`: `make clock-edges` on the commit "Clock edges from 0.2 to 2 ns ...", the cal bench's
  transient with 0.2 and 2 ns clock edges at tt and ss_cold and the trim search alone at every corner
  ([Calibration with slow clock edges](clock-edges.md)).

## Pins

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | in | differential input about VCM, up to 1 Vpp differential |
| OUTP, OUTN | out | filtered output, 0 dB passband gain, into 2 pF a side |
| VCM | out | VDD/2 for the driving stage: high impedance (60 kOhm), 9.9 pF on chip |
| REFP, REFN | in | the sensor's reference: REFP - REFN = 0.8 V about VCM |
| CLK | in | 20 MHz clock, rise and fall times 0.2 to 2 ns (0 to 100 %) |
| RST_N | in | asynchronous reset, active low: SENSED = 12 (the reset code), DONE = 0 |
| CAL | in | a rising edge starts a search (two synchroniser flops); ignored while one runs |
| TEST_EN, FORCE0..4 | in | test mode: TEST_EN = 1 applies FORCE to the filter |
| TRIM0..4 | out | the code applied to the filter |
| SENSED0..4 | out | the result of the last search |
| DONE | out | rises on the clock edge that loads SENSED; falls when a search starts |
| BW2 | in | edge select: 0 for 1 MHz, 1 for 2 MHz; static, may change at any time, and touches neither the search nor the codes |

## Normal operation

1. Power up with RST_N low, the clock running and REFP/REFN applied. The filter starts at the reset code
   12 (its edge 0.76 to 1.39 MHz over the corners, below).
2. Release RST_N, then raise CAL. The search takes 62 clocks (run5) from CAL's rising edge to DONE's (3.1 us at
   20 MHz): 2 synchroniser clocks, 1 to start, 15 for the first bit (6 reset clocks while the replica's
   op-amp wakes up, 8 integrating, 1 deciding) and 11 for each later bit.
3. For each bit the replica integrator (R_rep = 12 units of 10 kOhm a side and its own trim bank at the
   trial code, half an LSB below the filter's) is precharged to -0.8 V, integrates the reference for
   400 ns, and the StrongARM reads the sign of its output: positive means RC too small, the bit is kept.
4. The filter keeps its code during a search; TRIM changes once, when DONE rises. The replica's op-amp is
   on only during a search (SENSE_EN), and the VCM switches open while it is off.

Code c scales every capacitor of the filter by t(c) = 0.70 + c * 0.65/31 of nominal, about 2.1 % a step.
The 1 MHz edge falls at code 12.48 at tt, 29.49 at ss_cold, 1.15 at ss_hot and 25.55 at ff_hot (run5).

Take care: a CAL edge that arrives in the last two clocks before DONE starts a new search right after
DONE; CAL held high while RST_N is released counts as a rising edge.

## Test mode

With TEST_EN = 1 the filter takes FORCE0..4 at once, and SENSED and DONE keep working: a tester can run a
search under TEST_EN, read SENSED, then sweep the filter over every code by FORCE to find the best code
by measurement (the edge against code, below). The cal bench does exactly this at every corner: its
sensed code lies within 1 LSB of the forced code whose edge is nearest 1 MHz.

## The 2 MHz mode

BW2 = 1 moves the edge to 2 MHz at the same code, so one search serves both modes. Every resistor string
of the filter gets a twin of the same units in parallel, closed at its virtual-ground end by a
transmission gate, and the bias cell raises the five filter op-amps' currents 1.8 times so that their
omega_t doubles with the edge. The replica, its op-amp and the search do not change with BW2.

BW2 may change while the filter runs or while a search runs. SENSED, DONE and TRIM keep their values, no
search starts, and the outputs' common mode settles within about 1 us. The first microsecond after a change
carries the filter's own transient; allow for it before taking data. The supply current rises with the
op-amps' currents (below).

## Characteristics

2 pF load a side. Corners: tt 1.8 V 27 °C; ss_cold 1.62 V -40 °C, R and C low; ss_hot 1.62 V 85 °C, R and
C high; ff_hot 1.98 V 85 °C, R and C low. Each cell: extracted ota (run5) / all schematic (sch).

| parameter | condition | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|---|
| passband edge (-0.5 dB), calibrated | sensed code | 0.9891 / 0.9857 MHz | 0.9918 / 0.9866 | 1.0046 / 0.9994 | 1.0093 / 1.0065 | 0.95 to 1.05 MHz |
| passband edge before calibration | reset code 12 | 1.010 / 1.007 MHz | 1.387 / 1.381 | 0.763 / 0.759 | 1.294 / 1.290 | - |
| sensed code (best by sweep) | CAL | 13 (12) / 13 (12) | 30 (29) / 30 (29) | 1 (1) / 1 (1) | 25 (26) / 25 (25) | within +-1 LSB |
| code of the 1 MHz edge | interpolated | 12.48 / 12.31 | 29.49 / 29.16 | 1.15 / 0.97 | 25.55 / 25.38 | 0.5 to 30.5 (own) |
| replica's crossing code against the 1 MHz code | code_offset_lsb | -0.008 / - LSB | +0.682 / - | +0.246 / - | -0.378 / - | within +-0.5 (own; pending) |
| calibration time | CAL to DONE | 62 / 62 clocks | 62 / 62 | 62 / 62 | 62 / 62 | <= 64 |
| passband ripple | 10 kHz to the edge | 0.706 / 0.611 dB | 0.565 / 0.591 | 0.645 / 0.608 | 0.707 / 0.598 | <= 1.0 dB |
| last ripple peak | re 10 kHz | +0.21 / +0.06 dB | -0.13 / -0.25 | +0.08 / -0.10 | +0.22 / +0.09 | >= -0.35 dB (own) |
| least attenuation | 1.4 to 10 MHz | 43.91 / 43.86 dB | 43.74 / 43.70 | 44.19 / 44.12 | 43.77 / 43.74 | >= 30 dB |
| output noise, differential | 10 kHz to 1 MHz | 178.9 uVrms / 178.0 | 142.5 / 141.8 | 210.6 / 209.1 | 187.1 / 183.5 | <= 250 (stretch 180) |
| HD3 | 1 Vpp diff., 200 kHz | -97.7 dBc / -98.0 | -97.5 / -97.6 | -83.4 / -83.3 | -97.2 / -97.3 | <= -50 (stretch -60) |
| supply power, filtering after DONE |  | 6.59 / 6.58 mW |  |  |  | <= 11 mW (tt) |
| supply power during a search |  | 7.76 / 7.76 mW |  |  |  | - |

The schematic column's noise and HD3 figures are from `sch2`. In `sch` those runs hit their 15- and
20-minute limits at every corner with some twenty simulations sharing the 8 cores. Run two at a time in
`sch2`, the noise runs took 41 s to 5 min 26 s and the hd3 runs 6 min 44 s to 10 min 34 s. Note that run4
read HD3 at reltol 1e-4, `sch2` and run5 at the bench's present 1e-3. At tt the extracted ota gives
-97.69 dBc at both reltols ([Floor of the hd3 measurement](hd3-floor.md)); run5's -97.74 dBc also has the
stopped clock's edges moved past the record.

The replica's crossing code sits within 0.5 LSB of the 1 MHz code at tt, ss_hot and ff_hot, and 0.68 LSB
above it at ss_cold (run5; +0.43 and +0.63 at the cold crossings of `make cal-crossings`,
[Crossings of the blocks](crossings.md)). The sensed code stays within 1 LSB of the best at every corner,
but at ss_cold the margin to a second LSB is 0.32 LSB. In the mismatch samples it lies within -0.18 to
+0.17 LSB of the code that the sensed code's edge gives (run5).

In the mismatch run (30 samples at tt, run5): edge 0.9881 to 1.0107 MHz (limit 0.95 to 1.05), least
attenuation 43.79 dB (>= 30), last ripple peak +0.14 to +0.34 dB. At ss_hot and ss_cold (mm-slow): edge
0.973 to 1.007 and 0.975 to 0.996 MHz; 6 of the 30 ss_cold samples end at code 31, the top of the range.

Matching and sensing (30 samples at tt, run5):

| parameter | value | limit |
|---|---|---|
| comparator offset, sigma | 2.24 mV | <= 4 mV |
| replica op-amp offset, sigma | 1.14 mV | <= 2 mV |
| threshold error at the comparator, sigma | 2.93 mV (0.37 % of the ramp; 3 sigma 8.8 mV, 1.10 %) | 3 sigma <= 16 mV (2 %) |
| its terms, sigma: op-amp, reset injection, comparator | 1.71, 0.55, 1.71 mV | |
| its shift with no mismatch | 1.04 % (tt), 1.46 % (ss_cold), 0.80 % (ss_hot), 0.77 % (ff_hot) | |

Op-amp (ota bench: IB from the bias cell, int3's load at code 31; extracted, run5):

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
1.006 (run5), over its 0.99. The filter's rows hold there ([Crossings of the blocks](crossings.md),
[Design failures of colter-ladder](failures.md)).

Start-up from a 0 V supply ramp (startup, startup_ota; run5): the op-amp outputs end within 6.5 to 13.7 mV
of VCM (limit 20 mV) at every corner.

Logic (run5): the trim search's testbench passes on the RTL and on the routed gates (0 failures of
139 checks each); through the stock OpenROAD flow at 20 MHz, slow and fast Liberty and a 5 % derate, it
routes with 0 violations, setup slack 23.25 ns and hold slack 0.107 ns.

The clock's rise and fall times may be anything from 0.2 to 2 ns (0 to 100 %, so at most 1.2 ns from 20 to
80 %, inside the 1.5 ns max_transition of the kit's sky130_fd_sc_hd Liberty). The whole circuit calibrates
to the same code in 62 clocks with 0.2 and 2 ns edges at tt and ss_cold (13 and 30), and the trim search
alone on transistors counts the RTL's 62 clocks with 2 ns edges at every corner (clock-edges,
[Calibration with slow clock edges](clock-edges.md)).

## The model's agreement

The real-number SystemVerilog model (model/colter_ladder_model.sv) takes its RC product, the op-amp's
A0 and loaded omega_t, the phase lead and the comparator's offset from block runs at the same corner,
calibrates with the search's RTL, and gives the edge at the sensed code (run5):

| | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| the model's sensed code | 13 | 30 | 2 | 25 | |
| model edge | 0.98958 MHz | 0.99479 MHz | 0.98052 MHz | 1.00826 MHz | |
| transistors' edge, forced to that code | 0.98906 MHz | 0.99180 MHz | 0.97625 MHz | 1.00926 MHz | |
| model_edge | +0.052 % | +0.302 % | +0.438 % | -0.099 % | -3 to +3 % |

Its self-checking bench (`make -C model check`, 473 checks) covers the calibration over RC from 0.70 to
1.35 of nominal in steps of 0.005 (sensed within 1 LSB of the model's best), the edge over all 32 codes,
and the CAL, reset and TEST_EN sequences: 0 failures.

At ss_hot the model's search ends at code 2 and the transistors' at code 1 (run5): one LSB apart.

## Every row (run5)

The tables of `signoff run` in run5, copied unedited from build/signoff/NAME/spec/table.md of that clone.
The filter (signoff/ladder.toml; SIGNOFF OPEN: its one missed row, code_offset at ss_cold, is a listed item
of `signoff/pending`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| passband edge (-0.5 dB from the 10 kHz gain, last crossing) after calibration; transistors, extracted op-amps | at least 0.95, at most 1.05 | 0.98907 | MHz | tt | 0.98907 | 1.0093 | met on the schematic |
| passband edge after calibration in the mismatch run; transistors, extracted op-amps | at least 0.95, at most 1.05 | 0.98811 | MHz | tt sample 9 | 0.98811 | 1.0107 | met on the schematic |
| passband ripple, 10 kHz to the measured edge, calibrated; transistors | at most 1 | 0.7069 | dB | ff_hot | 0.5645 | 0.7069 | met on the schematic |
| least attenuation from 1.4 to 10 MHz below the 10 kHz gain, calibrated; transistors | at least 30 | 43.736 | dB | ss_cold | 43.736 | 44.188 | met on the schematic |
| least attenuation from 1.4 to 10 MHz in the mismatch run, calibrated; transistors | at least 30 | 43.793 | dB | tt sample 27 | 43.793 | 44.02 | met on the schematic |
| differential output noise integrated from 10 kHz to 1 MHz, calibrated; transistors | at most 250 | 210.56 | uVrms | ss_hot | 142.52 | 210.56 | met on the schematic |
| third harmonic at 1 Vpp differential and 200 kHz, calibrated; transistors | at most -50 | -83.35 | dBc | ss_hot | -97.74 | -83.35 | met on the schematic |
| sensed code against the forced code whose passband edge lies nearest 1 MHz; whole circuit on transistors | at least -1, at most 1 | 1 | LSB | tt | -1 | 1 | met on the schematic |
| clocks from the calibrate request to the final code; whole circuit on transistors | at most 64 | 62 | clocks | tt | 62 | 62 | met on the schematic |
| supply power while filtering, after calibration, from a transient; transistors | at most 11 | 6.5906 | mW | tt | 6.5906 | 6.5906 | met on the schematic |
| real-number model's passband edge against the transistors', at the same forced code | at least -3, at most 3 | 0.438 | % | ss_hot | -0.099 | 0.438 | met on the schematic |
| StrongARM comparator input offset, sigma over the mismatch run | at most 4 | 2.2354 | mV | tt, sigma of 30 samples | 2.2354 | 2.2354 | met on the schematic |
| replica op-amp input-referred offset, sigma over the mismatch run (bounds its input pair's share) | at most 2 | 1.1397 | mV | tt, sigma of 30 samples | 1.1397 | 1.1397 | met on the schematic |
| passband edge after calibration at the typical corner; whole circuit on transistors, extracted op-amps | at least 0.95, at most 1.05 | 0.98907 | MHz | tt | 0.98907 | 0.98907 | met on the schematic |
| phase margin of the op-amp's differential loop, unity feedback, with its heaviest load in the ladder (int3's), bias from the bias cell | at least 55 | 64.68 | deg | ff_hot | 64.68 | 70.903 | met on the schematic |
| phase margin of the op-amp's common-mode feedback loop, same load and bias | at least 45 | 50.331 | deg | ff_hot | 50.331 | 60.119 | met on the schematic |
| supply ramped from 0 V: worst distance of the ladder's op-amp outputs from VCM at the end; bias and op-amps start | at most 20 | 13.735 | mV | ss_hot | 6.498 | 13.735 | met on the schematic |
| two op-amps wired as int1 and int2, from a 0 V supply ramp and from every node at VDD: worst distance of their outputs from VCM at the end | at most 20 | 13.648 | mV | ss_hot | 6.582 | 13.648 | met |
| failures of the trim search's self-checking testbench on the RTL, reset test included | at most 0 | 0 |  | tt | 0 | 0 | met |
| failures of the same testbench on the synthesised gate netlist | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations left by the stock OpenROAD flow on the trim search | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed trim search at the slow and fast corners, 5 % derate, 20 MHz | at least 0 | 23.254 | ns | tt | 23.254 | 23.254 | met |
| worst hold slack of the routed trim search at the slow and fast corners, 5 % derate | at least 0 | 0.1074 | ns | tt | 0.1074 | 0.1074 | met |
| third harmonic, stretch goal | at most -60 | -83.35 | dBc | ss_hot | -97.74 | -83.35 | met on the schematic (stretch) |
| output noise, stretch goal | at most 180 | 210.56 | uVrms | ss_hot | 142.52 | 210.56 | missed on the schematic (stretch) |
| trimbank capacitance at code 0 over CNOM, the size farthest from 0.70 of every bank in use (five integrators, four bridges, the replica with its half LSB added back; plan: 0.70; design review F5) | at least 0.69, at most 0.71 | 0.69677 |  | ff_hot | 0.69677 | 0.70228 | met on the schematic |
| trimbank capacitance at code 31 over CNOM, the size farthest from 1.35 of every bank in use (plan: 1.35; design review F5) | at least 1.33, at most 1.37 | 1.3327 |  | ss_cold | 1.3327 | 1.3636 | met on the schematic |
| largest step between neighbour codes, % of CNOM, over every bank size in use (plan: about 2%, 0.65/31 = 2.1%) | at most 2.6 | 2.4047 | % | ss_cold | 2.1162 | 2.4047 | met on the schematic |
| the replica bank's C/CNOM against the mean of the five integrating banks at codes 0 and 31, its half LSB added back: the systematic part of the edge budget's 0.5 % replica-to-filter matching (design review F5) | at most 0.2 | 0.056719 | % | ss_cold | 0.0058016 | 0.056719 | met on the schematic |
| largest minus least of the five op-amp outputs' peak gains, 10 kHz to 3 MHz, ladder and bias at the code that puts the edge near 1 MHz (design review F3: node scaling for equal peaks) | at most 1 | 0.84318 | dB | tt | 0.56534 | 0.84318 | met on the schematic |
| replica output at the end of a reset after a full-scale trial, against a settled reset (design review R3) | at most 1 | 0.4444 | mV | ss_hot | 0.1405 | 0.4444 | met on the schematic |
| threshold error at the comparator (replica op-amp offset, reset injection, comparator offset), sigma over the mismatch run: the architecture's sensing budget, 3 sigma <= 16 mV, 2 % of the 0.8 V ramp (review of the first cut, F4); the shift with no mismatch is the row sensing_shift | at most 5.333 | 2.9305 | mV | tt, sigma of 30 samples | 2.9305 | 2.9305 | met on the schematic |
| the same threshold error as a share of the ramp, the RC product's error at the decision: 3 sigma <= 2 % | at most 0.6667 | 0.36631 | % | tt, sigma of 30 samples | 0.36631 | 0.36631 | met on the schematic |
| the threshold error with no mismatch, at every corner: mostly the op-amp's lag behind the ramp (slope over omega_t) and the reset's step; the replica bank's half-LSB placement takes it up at tt | no limit | 1.0444 | % | tt | 0.76787 | 1.4595 | measured on the schematic (stretch) |
| term of the sensing budget: the replica op-amp's offset, as the virtual grounds differ at the decision | no limit | 1.7101 | mV | tt, sigma of 30 samples | 1.7101 | 1.7101 | measured on the schematic (stretch) |
| term of the sensing budget: the banks' step when the reset opens | no limit | 0.5468 | mV | tt, sigma of 30 samples | 0.5468 | 0.5468 | measured on the schematic (stretch) |
| term of the sensing budget: a StrongARM's offset, read from a second one of the same cell beside the sensor | no limit | 1.7054 | mV | tt, sigma of 30 samples | 1.7054 | 1.7054 | measured on the schematic (stretch) |
| VCM against VDD/2 with the sensor idle (SENSE_EN low, RESET high, as after DONE): the replica's leakage must not reach the unbuffered VCM (review of the first cut, F10: 13 mV at ff_hot with the switches closed) | at least -2, at most 2 | -0.00022221 | mV | ss_hot | -0.00022221 | 7.1957e-06 | met on the schematic |
| DONE falling or SENSE_EN rising after DONE, in the two clocks that the calibration transient runs past it (review of the first cut, F6) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| continuous trim code of the 1 MHz edge (interpolated between the two codes around it): half an LSB inside the range at every corner (review of the first cut, F7) | at least 0.5, at most 30.5 | 1.154 |  | ss_hot | 1.154 | 29.486 | met on the schematic |
| the replica's crossing code (interpolated between the last two trials that bracket zero at the comparator's input, its bank's half LSB taken back) against the continuous code of the 1 MHz edge: the calibration's margin, inside the rounding of the search (design review G2) | at least -0.5, at most 0.5 | 0.682 | LSB | ss_cold | -0.378 | 0.682 | missed on the schematic |
| the same in each mismatch sample, where the 1 MHz code comes from the sensed code's edge by the trim law (no sweep): printed, since the sensing budget lets a sample round one code off (cal_code's +-1 LSB) | at least -0.5, at most 0.5 | -0.183 | LSB | tt sample 16 | -0.183 | 0.169 | met on the schematic (stretch) |
| omega_t of the extracted ota (IB from the bias cell, int3's load at code 31) times R_u*C_lead of the ladder's phase-lead element (CL 415 fF across one 10 kOhm runit): within 10 % of its design point, 0.90 at tt, at every corner and crossing (design review R7; review of the first cut, F1). CL is set by the filter's last peak and ripple over the corners and crossings (the cal and sweep benches), not by this bench's omega_t, which is taken into a fixed code-31 load | at least 0.81, at most 0.99 | 0.81646 |  | ss_cold | 0.81646 | 0.94726 | met on the schematic |
| the real-number model's self-checking bench (model/tb_check.sv): the calibration over RC 0.70 to 1.35 of nominal in steps of 0.005 (sensed within 1 LSB of the model's best code), the edge at all 32 codes against the synthesis' 1 MHz/(CSCALE t(code)/0.94) with ideal op-amps (0.05 %) and with the tt op-amp (-4 to +0.5 %), reset, CAL and TEST_EN sequences | at most 0 | 0 |  | tt | 0 | 0 | met |
| last ripple peak before the edge against the 10 kHz gain, at the sensed code (measure/filtermeas.py, last_peak_db): under -0.5 dB the peak collapses and the edge jumps to the trough before it (review of the first cut, F1) | at least -0.35 | -0.1296 | dB | ss_cold | -0.1296 | 0.2158 | met on the schematic |
| last ripple peak at the sensed code in the mismatch run: the bias core's mismatch moves every op-amp's omega_t together (review of the first cut, F1) | at least -0.35 | 0.1394 | dB | tt sample 14 | 0.1394 | 0.3386 | met on the schematic |

The crossings of the corners (signoff/crossings.toml; SIGNOFF OPEN: its first row, omega_t R_u C_lead at
one crossing, is the listed item of `signoff/pending`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| omega_t of the extracted ota (IB from the bias cell, int3's load at code 31) times R_u*C_lead of the ladder's phase-lead element (CL 415 fF across one 10 kOhm runit): within 10 % of its design point, 0.90 at tt, at every corner and crossing (design review R7; review of the first cut, F1). CL is set by the filter's last peak and ripple over the corners and crossings (the cal and sweep benches), not by this bench's omega_t, which is taken into a fixed code-31 load | at least 0.81, at most 0.99 | 1.0061 |  | ff_rchi_hot_hi | 0.81646 | 1.0061 | missed on the schematic |
| phase margin of the ota's differential loop, unity feedback, int3's load, bias from the bias cell | at least 55 | 64.487 | deg | ss_rclo_hot_lo | 64.487 | 72.718 | met on the schematic |
| phase margin of the ota's common-mode feedback loop, same load and bias | at least 45 | 50.389 | deg | ss_rclo_hot_lo | 50.389 | 60.676 | met on the schematic |
| passband edge (-0.5 dB, last crossing) at the forced code whose edge lies nearest 1 MHz, codes with no edge or a collapsed last peak dropped; ladder and bias cell, no sensor | at least 0.95, at most 1.05 | 0.98593 | MHz | ff_rchi_hot_hi | 0.98593 | 1.0079 | met on the schematic |
| passband ripple, 10 kHz to the edge, at that code | at most 1 | 0.7306 | dB | ff_rchi_cold_lo | 0.565 | 0.7306 | met on the schematic |
| last ripple peak before the edge against the 10 kHz gain, at that code (review of the first cut, F1) | at least -0.35 | -0.1178 | dB | ss_rclo_cold_lo | -0.1178 | 0.2317 | met on the schematic |

The drawn ota (signoff/ota.toml; SIGNOFF PASS: DRC in both decks, LVS, extraction, faults 1 of 1):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the difference loop, extracted ota alone, ideal 10 uA IB, int3's load (18.2 pF and 15 kOhm to VCM a side); the bar of the locked row stability | at least 55 | 61.12 | deg | ff_hot | 61.12 | 66.396 | met |

## Curves

![calibrated response at every corner](response.png)

![edge against code at every corner](codes.png)

![output noise density at every corner](noise.png)

![calibration transient at tt: the replica's ramps and the comparator's decisions](calibration.png)

![the ota's layout](ota_layout.png)

The response, code, noise and calibration plots are drawn by `doc/plots.py` from run4's folders
(`python3 doc/plots.py build/signoff/ladder/spec run4` in that clone);
the layout by `layout/ota_png.py` from build/layout/ota.gds (`make layout`). The ota measures 18827 um2
(ota.toml, run4); DRC clean in Magic's and KLayout's decks, LVS matched (run4).

## Design notes

The synthesis of the ladder, its node scaling and component values are in [Design notes](design-notes.md).
The failures met and their fixes are in [Design failures of colter-ladder](failures.md), and every
design-review finding with the test or run that covers it is in the [Design review](design_review.rst).
