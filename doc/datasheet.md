# colter-ladder datasheet

A calibrated fifth-order elliptic active-RC low-pass filter for a receiver's baseband, on SKY130 (sky130A)
at 1.8 V. After a search at the present temperature and supply, its passband edge (-0.5 dB) lies at
1 MHz within 5 % at every corner: an on-chip replica of its RC product is timed against the clock, and a
5-bit successive-approximation search sets every capacitor of the filter from it. A production tester can
force the code and read the sensed one.

Every figure below is a simulation and names its run. Only `SIGNOFF PASS` from `signoff run` is a
sign-off; this datasheet is not. The runs:
- `run9`: `.ci/run` on a clean clone of the commit "signoff/pending: the spread's half width" (dfe166a),
  with an empty HOME, alone on 8 cores, 2026-12-24: `signoff run` of every configuration, the four locked
  corners and 30 mismatch samples at tt, the four drawn cells (ota, strongarm, bias, tgate) extracted from
  their drawings (capacitance only), the resistor unit and the trim bank from their schematics, the trim
  search as the stock flow's routed netlist (README, "Results").
- `run8`: the same on the commit "The power bench raises BW2 after DONE ..." (b4a3b50), before the three
  cells were drawn: the ota extracted, the others from their schematics.
- `make modes2-corners`: the 2 MHz mode's noise and HD3 benches at the four corners
  ([The 2 MHz mode at every corner](modes2-corners.md)), on the commit 0f20c60, the circuit of run9.
- `make codes`: the ladder with its bias cell over the 32 codes at the four corners in both modes, on the
  commit "The make targets' configurations simulate the drawn comparator ..." (7b28b96), the circuit of
  run9 with the drawn cells extracted (`signoff sim benches/codes.toml sweep --at bw2=0,1 -j 8`, the
  target's command with 8 cores).
- `mm-slow`, `clock-edges`: `make mismatch-slow` and `make clock-edges` on the circuit before the 2 MHz mode
  ([Calibration in the mismatch run at the slow corners](mismatch.md), [Calibration with slow clock
  edges](clock-edges.md)), not run again since.

The schematic column of earlier issues of this datasheet is gone: its runs were made on the circuit before
the bank switches were resized for the 2 MHz mode, and were not repeated.

## Pins

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | in | differential input about VCM, up to 1 Vpp differential |
| OUTP, OUTN | out | filtered output, 0 dB passband gain, into 2 pF a side |
| VCM | out | VDD/2 for the driving stage: high impedance (60 kOhm), 10.2 pF on chip |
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
   12 (its edge 0.76 to 1.39 MHz over the corners, below), and in either mode of BW2.
2. Release RST_N, then raise CAL. The search takes 62 clocks (run9) from CAL's rising edge to DONE's (3.1 us at
   20 MHz): 2 synchroniser clocks, 1 to start, 15 for the first bit (6 reset clocks while the replica's
   op-amp wakes up, 8 integrating, 1 deciding) and 11 for each later bit.
3. For each bit the replica integrator (R_rep = 12 units of 10 kOhm a side and its own trim bank at the
   trial code, half an LSB below the filter's) is precharged to -0.8 V, integrates the reference for
   400 ns, and the StrongARM reads the sign of its output: positive means RC too small, the bit is kept.
4. The filter keeps its code during a search; TRIM changes once, when DONE rises. The replica's op-amp is
   on only during a search (SENSE_EN), and the VCM switches open while it is off.
5. The code is held until the next CAL, and the edge moves with the die temperature through the
   resistors' temperature coefficient. Raise CAL again after the temperature has changed: a code found at
   one end of -40 to 85 °C and held to the other leaves the 5 % window at the slow and fast corners.

Code c scales every capacitor of the filter by t(c) = 0.70 + c * 0.65/31 of nominal, about 2.1 % a step.
The 1 MHz edge falls at code 12.25 at tt, 30.10 at ss_cold, 0.75 at ss_hot and 25.44 at ff_hot (run9).

Take care: a CAL edge that arrives in the last two clocks before DONE starts a new search right after
DONE; CAL held high while RST_N is released counts as a rising edge.

## Test mode

With TEST_EN = 1 the filter takes FORCE0..4 at once, and SENSED and DONE keep working: a tester can run a
search under TEST_EN, read SENSED, then sweep the filter over every code by FORCE to find the best code
by measurement (the edge against code, below). The cal bench does exactly this at every corner: its
sensed code lies within 1 LSB of the forced code whose edge is nearest 1 MHz.

## The 2 MHz mode

At the four corners of the characteristics, BW2 = 1 moves the edge to 2 MHz at the same code, so one search
serves both modes. With fast devices and R and C high at 85 °C and 1.98 V the 2 MHz mode fails: at code 0
its last ripple peak collapses and its edge falls far below 1.90 MHz. Its last peak also misses its limit
with fast devices and R and C high at -40 °C and 1.98 V, and with slow devices and R and C high at -40 °C
and 1.62 V; its ripple misses with fast devices at 85 °C and 1.62 V. This mode's filter rows are
characterised at the four corners only.

Every resistor string of the filter gets a twin of the same units in parallel, closed at its virtual-ground
end by a transmission gate, and the bias cell raises the five filter op-amps' currents 1.8 times so that
their omega_t doubles with the edge. The replica, its op-amp and the search do not change with BW2.

BW2 may change while the filter runs or while a search runs. SENSED, DONE and TRIM keep their values, no
search starts, and the outputs' common mode settles within about 1 us. The first microsecond after a change
carries the filter's own transient; allow for it before taking data. The supply current rises with the
op-amps' currents (below).

## Characteristics

2 pF load a side. Corners: tt 1.8 V 27 °C; ss_cold 1.62 V -40 °C, R and C low; ss_hot 1.62 V 85 °C, R and
C high; ff_hot 1.98 V 85 °C, R and C low. The four drawn cells extracted, the resistor unit and the trim
bank from their schematics (run9).

| parameter | condition | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|---|
| passband edge (-0.5 dB), calibrated | sensed code | 1.0054 MHz | 1.0017 | 0.9933 | 1.0075 | 0.95 to 1.05 MHz |
| passband edge before calibration | reset code 12 | 1.005 MHz | 1.392 | 0.761 | 1.289 | - |
| sensed code (best by sweep) | CAL | 12 (12) | 30 (30) | 1 (1) | 25 (25) | within +-1 LSB |
| code of the 1 MHz edge | interpolated | 12.25 | 30.10 | 0.75 | 25.44 | 0.5 to 30.5 (own) |
| replica's crossing code against the 1 MHz code | code_offset_lsb | -0.097 LSB | -0.502 | +0.443 | -0.729 | within +-0.5 (own; pending) |
| calibration time | CAL to DONE | 62 clocks | 62 | 62 | 62 | <= 64 |
| passband ripple | 10 kHz to the edge | 0.659 dB | 0.736 | 0.617 | 0.781 | <= 1.0 dB |
| last ripple peak | re 10 kHz | +0.16 dB | +0.24 | -0.14 | +0.28 | >= -0.35 dB (own) |
| least attenuation | 1.4 to 10 MHz | 43.87 dB | 43.72 | 44.07 | 43.73 | >= 30 dB |
| output noise, differential | 10 kHz to 1 MHz | 180.9 uVrms | 147.5 | 211.0 | 187.6 | <= 250 (stretch 180) |
| HD3 | 1 Vpp diff., 200 kHz | -97.6 dBc | -97.3 | -67.8 | -86.9 | <= -50 (stretch -60) |
| supply power, filtering after DONE |  | 6.63 mW |  |  |  | <= 11 mW (tt) |
| supply power during a search |  | 7.81 mW |  |  |  | - |

The replica's crossing code lies within 0.5 LSB of the 1 MHz code at tt and ss_hot, 0.50 LSB below it at
ss_cold and 0.73 LSB below it at ff_hot. The sensed code equals the best at every corner. In the mismatch
samples the offset lies within -0.17 to +0.19 LSB of the code that the sensed code's edge gives. HD3 at
ss_hot is 15 dB worse than in run5 (-83.4 dBc; `.ci/run` on the commit "ota fault: its build draws the GDS
alone ...", e53be13) since the bank switches were widened; the cause was not looked into, and the row and
its stretch are met.

In the mismatch run (30 samples at tt): edge 1.0029 to 1.0083 MHz (limit 0.95 to 1.05), least attenuation
43.73 dB (>= 30), last ripple peak +0.05 to +0.31 dB.

Matching and sensing (30 samples at tt):

| parameter | value | limit |
|---|---|---|
| comparator offset, sigma | 1.81 mV (extracted; 2.24 on the schematic, run8) | <= 4 mV |
| replica op-amp offset, sigma | 1.13 mV | <= 2 mV |
| threshold error at the comparator, sigma | 2.28 mV (0.28 % of the ramp; 3 sigma 6.8 mV, 0.85 %) | 3 sigma <= 16 mV (2 %) |
| its terms, sigma: op-amp, reset injection, comparator | 1.58, 0.52, 1.65 mV | |
| its shift with no mismatch | 0.78 % (tt), 0.96 % (ss_cold), 0.55 % (ss_hot), 0.52 % (ff_hot) | |

Op-amp (ota bench: IB from the bias cell, int3's load at code 31 with the twins in place; extracted):

| parameter | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| A0 | 58.3 dB | 58.0 dB | 58.2 dB | 56.9 dB | |
| loaded unity-gain frequency | 34.4 MHz | 43.2 MHz | 27.6 MHz | 42.6 MHz | |
| phase margin (stability) | 68.4 deg | 66.0 deg | 70.9 deg | 64.8 deg | >= 55 |
| common-mode loop phase margin (stability_cm) | 55.9 deg | 53.7 deg | 59.9 deg | 50.1 deg | >= 45 |
| omega_t R_u C_lead (design point 0.975, CL 450 fF) | 0.973 | 0.883 | 1.029 | 0.941 | 0.8775 to 1.0725 |
| IB | 10.55 uA | 11.24 uA | 10.18 uA | 13.75 uA | |
| supply power, one op-amp | 1.26 mW | 1.09 mW | 1.09 mW | 1.93 mW | |
| tail VDS | 0.354 V | 0.219 V | 0.292 V | 0.469 V | |

At one crossing of the corners (fast devices, R and C high, 85 °C, 1.98 V) omega_t R_u C_lead reads 1.085,
over its 1.0725. The 1 MHz mode's rows hold there (the sweep bench at the crossings, run9); the 2 MHz mode
fails there (The 2 MHz mode).

Start-up from a 0 V supply ramp (startup, startup_ota): the op-amp outputs end within 6.5 to 13.9 mV of VCM
(limit 20 mV) at every corner.

Logic: the trim search's testbench passes on the RTL and on the routed gates (0 failures); through the
stock OpenROAD flow at 20 MHz, slow and fast Liberty and a 5 % derate, it routes with 0 violations, setup
slack 23.25 ns and hold slack 0.107 ns.

The clock's rise and fall times may be anything from 0.2 to 2 ns (0 to 100 %, so at most 1.2 ns from 20 to
80 %, inside the 1.5 ns max_transition of the kit's sky130_fd_sc_hd Liberty). The whole circuit calibrated
to the same code in 62 clocks with 0.2 and 2 ns edges at tt and ss_cold, and the trim search alone on
transistors counted the RTL's 62 clocks with 2 ns edges at every corner (clock-edges, on the circuit before
the 2 MHz mode, [Calibration with slow clock edges](clock-edges.md)). The 2 MHz mode changes neither the
search nor its clock.

### The 2 MHz mode

BW2 = 1, the same runs. noise2 and hd3_2 run at tt in CI and at the other corners by `make modes2-corners`
([The 2 MHz mode at every corner](modes2-corners.md)).

| parameter | condition | tt | ss_cold | ss_hot | ff_hot | limit (own) |
|---|---|---|---|---|---|---|
| passband edge (-0.5 dB) | the sensed code | 1.9913 MHz | 1.9836 | 1.9375 | 2.0094 | 1.90 to 2.10 MHz |
| this mode's best code (by bisection) | | 12 | 29 | 0 | 25 | sensed within +-1 LSB |
| passband ripple | 10 kHz to the edge | 0.697 dB | 0.752 | 0.692 | 0.984 | <= 1.0 dB |
| last ripple peak | re 10 kHz | +0.16 dB | +0.25 | -0.33 | +0.48 | >= -0.35 dB |
| least attenuation | 2.8 to 20 MHz | 43.99 dB | 43.83 | 44.12 | 43.85 | >= 30 dB |
| output noise, differential | 10 kHz to 2 MHz | 190.8 uVrms | 152.5 | 216.3 | 199.3 | <= 354 (stretch 250) |
| HD3 | 1 Vpp diff., 400 kHz | -91.9 dBc | -92.8 | -72.6 | -88.8 | <= -50 (stretch -60) |
| supply power, filtering | | 11.32 mW | | | | <= 14 mW (stretch 11) |
| op-amp IB (1.8 times) | ota bench | 19.01 uA | 20.29 | 18.36 | 24.74 | |
| op-amp loaded unity-gain frequency | ota bench | 68.4 MHz | 84.8 | 56.2 | 80.6 | |
| phase margin, differential and CM | ota bench | 60.3, 59.5 deg | 58.7, 53.4 | 62.6, 61.3 | 57.0, 54.9 | >= 55, >= 45 |
| op-amp outputs' common mode after a supply ramp | startup bench | 9.2 mV | 30.4 | 34.9 | 7.3 | <= 20 mV (pending) |
| twin gate Ron, of the string's 2 MHz resistance | bank bench | 0.21 % | 0.94 % | 0.51 % | 0.13 % | <= 1 % |
| twin gate capacitance, open / closed | bank bench | 125 / 568 fF | 132 / 406 | 135 / 554 | 118 / 573 | |

Noise and HD3 at ss_cold, ss_hot and ff_hot are from `make modes2-corners` on the commit "codes2.png from
make codes on the drawn cells" (0f20c60), the circuit of run9.

The last peak at ss_hot sits 0.018 dB over the row's limit (-0.332 dB) and the ripple at ff_hot 0.016 dB
under its own: the corners span almost the whole window, because the op-amps' omega_t rises 1.90 times at
ff_hot and 2.04 times at ss_hot with the same bias legs. In the mismatch run (30 samples at tt): edge 1.985
to 1.998 MHz, ripple 0.669 to 0.822 dB, last peak +0.03 to +0.33 dB, least attenuation 43.88 dB. At ss_hot
the trim range ends before the 2 MHz edge: code 0 gives 1.987 MHz, the best code there.

In the 2 MHz mode the op-amps' outputs settle 30 to 35 mV from VCM at ss_cold and ss_hot: the ota's CMFB
tail leaves saturation at 1.8 times IB and 1.62 V. The filter's differential rows are met there; the
common mode's own row (startup2) is pending.

Mode change (power bench at tt): BW2 raised 0.47 us after DONE while filtering; no search starts, SENSED
(12) and DONE keep their values, and 5 us later the outputs' common mode is 9.2 mV from VCM (limit 20).
BW2 raised and lowered again (`make mode-change`, the mode_change bench on the commit "Merge main: CL2 190
fF on the twins" (6f8718a), the same circuit): 0 failures, 9.2 mV after the rise and 6.6 mV after the
fall, both changes settling within about 1 us, 6.57 mW back in the 1 MHz mode.

## The model's agreement

The real-number SystemVerilog model (model/colter_ladder_model.sv) takes its RC product, the op-amp's
A0 and its gain at the edge in each mode, the phase lead, the twins' gates and lead, each virtual
ground's shunt and the comparator's offset from block runs at the same corner, calibrates with the
search's RTL, and gives the edge at the sensed code in both modes (run9):

| | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| the model's sensed code | 12 | 30 | 2 | 25 | |
| model edge, 1 MHz mode | 1.01565 MHz | 1.01056 MHz | 0.97870 MHz | 1.01739 MHz | |
| transistors' edge, forced to that code | 1.00537 MHz | 1.00171 MHz | 0.96610 MHz | 1.00753 MHz | |
| model_edge | +1.023 % | +0.884 % | +1.304 % | +0.978 % | -3 to +3 % |
| model edge, 2 MHz mode | 2.00356 MHz | 1.99781 MHz | 1.88842 MHz | 2.02313 MHz | |
| transistors' edge, forced to that code | 1.99128 MHz | 1.98366 MHz | 1.88435 MHz | 2.00938 MHz | |
| model_edge2 | +0.616 % | +0.713 % | +0.216 % | +0.684 % | -3 to +3 % (own) |

The model reads about 1 % high in the 1 MHz mode since the twin gates were drawn (0.3 to 0.4 % in run8): the
open gates' extracted arrays load the virtual grounds, which its op-amp, fitted under int3's load, does not
carry.

The model has real-valued differential ports (inp, inn, outp, outn about 0.9 V) and steps the five
integrators' state equations in time at 0.5 ns by the trapezoidal rule, so a receiver's testbench can
pass a signal through it ([Long record through the real-number model](model-long.md): 36 tones for 1 ms
in each mode, within 0.00002 dB of the model's own AC inside the edge). Its self-checking bench (`make -C
model check`, 551 checks) covers the calibration over RC from 0.70 to 1.35 of nominal in steps of 0.005
(sensed within 1 LSB of the model's best), the edge over all 32 codes in both modes, sines at 100, 500 and
900 kHz and at 2 MHz in the 2 MHz mode against the model's own AC gain (0.05 dB), a step in each mode,
BW2 raised mid-record, and the CAL, reset and TEST_EN sequences: 0 failures (run9).

At ss_hot the model's search ends at code 2 and the transistors' at code 1: one LSB apart.

## Every row (run9)

The tables of `signoff run` in run9, copied unedited from build/signoff/NAME/spec/table.md of that clone.
signoff writes "on the schematic" where a run has cells that are not drawn (here the resistor unit, the
trim bank and the trim search's gates); the four drawn cells are simulated extracted in every run.
The filter (signoff/ladder.toml; SIGNOFF OPEN: its missed rows, code_offset at ss_cold and ff_hot and
startup2 at ss_cold and ss_hot, are listed items of `signoff/pending`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| passband edge (-0.5 dB from the 10 kHz gain, last crossing) after calibration; transistors, extracted op-amps | at least 0.95, at most 1.05 | 1.0075 | MHz | ff_hot | 0.99325 | 1.0075 | met on the schematic |
| passband edge after calibration in the mismatch run; transistors, extracted op-amps | at least 0.95, at most 1.05 | 1.0083 | MHz | tt sample 12 | 1.0029 | 1.0083 | met on the schematic |
| passband ripple, 10 kHz to the measured edge, calibrated; transistors | at most 1 | 0.7813 | dB | ff_hot | 0.6173 | 0.7813 | met on the schematic |
| least attenuation from 1.4 to 10 MHz below the 10 kHz gain, calibrated; transistors | at least 30 | 43.716 | dB | ss_cold | 43.716 | 44.068 | met on the schematic |
| least attenuation from 1.4 to 10 MHz in the mismatch run, calibrated; transistors | at least 30 | 43.729 | dB | tt sample 2 | 43.729 | 43.944 | met on the schematic |
| differential output noise integrated from 10 kHz to 1 MHz, calibrated; transistors | at most 250 | 211.04 | uVrms | ss_hot | 147.54 | 211.04 | met on the schematic |
| third harmonic at 1 Vpp differential and 200 kHz, calibrated; transistors | at most -50 | -67.84 | dBc | ss_hot | -97.58 | -67.84 | met on the schematic |
| sensed code against the forced code whose passband edge lies nearest 1 MHz; whole circuit on transistors | at least -1, at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| clocks from the calibrate request to the final code; whole circuit on transistors | at most 64 | 62 | clocks | tt | 62 | 62 | met on the schematic |
| supply power while filtering, after calibration, from a transient; transistors | at most 11 | 6.6311 | mW | tt | 6.6311 | 6.6311 | met on the schematic |
| real-number model's passband edge against the transistors', at the same forced code | at least -3, at most 3 | 1.304 | % | ss_hot | 0.884 | 1.304 | met on the schematic |
| StrongARM comparator input offset, sigma over the mismatch run | at most 4 | 1.8127 | mV | tt, sigma of 30 samples | 1.8127 | 1.8127 | met |
| replica op-amp input-referred offset, sigma over the mismatch run (bounds its input pair's share) | at most 2 | 1.1329 | mV | tt, sigma of 30 samples | 1.1329 | 1.1329 | met on the schematic |
| passband edge after calibration at the typical corner; whole circuit on transistors, extracted op-amps | at least 0.95, at most 1.05 | 1.0054 | MHz | tt | 1.0054 | 1.0054 | met on the schematic |
| phase margin of the op-amp's differential loop, unity feedback, with its heaviest load in the ladder (int3's), bias from the bias cell | at least 55 | 64.758 | deg | ff_hot | 64.758 | 70.898 | met on the schematic |
| phase margin of the op-amp's common-mode feedback loop, same load and bias | at least 45 | 50.13 | deg | ff_hot | 50.13 | 59.935 | met on the schematic |
| supply ramped from 0 V: worst distance of the ladder's op-amp outputs from VCM at the end; bias and op-amps start | at most 20 | 13.873 | mV | ss_hot | 6.494 | 13.873 | met on the schematic |
| two op-amps wired as int1 and int2, from a 0 V supply ramp and from every node at VDD: worst distance of their outputs from VCM at the end | at most 20 | 13.648 | mV | ss_hot | 6.582 | 13.648 | met |
| failures of the trim search's self-checking testbench on the RTL, reset test included | at most 0 | 0 |  | tt | 0 | 0 | met |
| failures of the same testbench on the synthesised gate netlist | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations left by the stock OpenROAD flow on the trim search | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed trim search at the slow and fast corners, 5 % derate, 20 MHz | at least 0 | 23.254 | ns | tt | 23.254 | 23.254 | met |
| worst hold slack of the routed trim search at the slow and fast corners, 5 % derate | at least 0 | 0.1074 | ns | tt | 0.1074 | 0.1074 | met |
| third harmonic, stretch goal | at most -60 | -67.84 | dBc | ss_hot | -97.58 | -67.84 | met on the schematic (stretch) |
| output noise, stretch goal | at most 180 | 211.04 | uVrms | ss_hot | 147.54 | 211.04 | missed on the schematic (stretch) |
| trimbank capacitance at code 0 over CNOM, the size farthest from 0.70 of every bank in use (five integrators, four bridges, the replica with its half LSB added back; plan: 0.70; design review F5) | at least 0.69, at most 0.71 | 0.6962 |  | ff_hot | 0.6962 | 0.70187 | met on the schematic |
| trimbank capacitance at code 31 over CNOM, the size farthest from 1.35 of every bank in use (plan: 1.35; design review F5) | at least 1.33, at most 1.37 | 1.3329 |  | ss_cold | 1.3329 | 1.3637 | met on the schematic |
| largest step between neighbour codes, % of CNOM, over every bank size in use (plan: about 2%, 0.65/31 = 2.1%) | at most 2.6 | 2.3992 | % | ff_hot | 2.1162 | 2.3992 | met on the schematic |
| the replica bank's C/CNOM against the mean of the five integrating banks at codes 0 and 31, its half LSB added back: the systematic part of the edge budget's 0.5 % replica-to-filter matching (design review F5) | at most 0.2 | 0.057344 | % | ss_cold | 0.0059206 | 0.057344 | met on the schematic |
| largest Ron*C_bit of a bank's bit switch, over every bank size and bit: the switches do not scale with the 2 MHz mode, so they are budgeted at 0.25 ns at ss_cold, 1 % of that mode's edge (design review M1, M3) | at most 0.25 | 0.21435 | ns | ss_cold | 0.03572 | 0.21435 | met on the schematic |
| the 2 MHz mode's twin gate of a 3-unit string (17 drawn 5 um units) closed at VCM: Ron against the string's 2 MHz resistance, 3 R_u/2, at most 1 % at every corner (design review M3). The other twins' gates have about 17*3/N units, and no larger share | at most 1 | 0.93649 | % | ss_cold | 0.12915 | 0.93649 | met on the schematic |
| that gate's capacitance on the virtual ground, open (the 1 MHz mode carries it on every string): printed (design review M3) | no limit | 125.43 | fF | tt | 117.96 | 134.82 | measured on the schematic (stretch) |
| the same gate closed, both sides together: printed (design review M3) | no limit | 568.22 | fF | tt | 405.76 | 573.2 | measured on the schematic (stretch) |
| largest minus least of the five op-amp outputs' peak gains, 10 kHz to 3 MHz, ladder and bias at the code that puts the edge near 1 MHz (design review F3: node scaling for equal peaks) | at most 1 | 0.7939 | dB | tt | 0.64279 | 0.7939 | met on the schematic |
| the same in the 2 MHz mode, 10 kHz to 6 MHz, at the same code with BW2 high: the twins keep the node scaling | at most 1 | 0.92331 | dB | ff_hot | 0.79673 | 0.92331 | met on the schematic |
| replica output at the end of a reset after a full-scale trial, against a settled reset (design review R3) | at most 1 | 0.4248 | mV | ss_hot | 0.1358 | 0.4248 | met on the schematic |
| threshold error at the comparator (replica op-amp offset, reset injection, comparator offset), sigma over the mismatch run: the architecture's sensing budget, 3 sigma <= 16 mV, 2 % of the 0.8 V ramp (review of the first cut, F4); the shift with no mismatch is the row sensing_shift | at most 5.333 | 2.2784 | mV | tt, sigma of 30 samples | 2.2784 | 2.2784 | met on the schematic |
| the same threshold error as a share of the ramp, the RC product's error at the decision: 3 sigma <= 2 % | at most 0.6667 | 0.2848 | % | tt, sigma of 30 samples | 0.2848 | 0.2848 | met on the schematic |
| the threshold error with no mismatch, at every corner: mostly the op-amp's lag behind the ramp (slope over omega_t) and the reset's step; the replica bank's half-LSB placement takes it up at tt | no limit | 0.78276 | % | tt | 0.52422 | 0.95784 | measured on the schematic (stretch) |
| term of the sensing budget: the replica op-amp's offset, as the virtual grounds differ at the decision | no limit | 1.5793 | mV | tt, sigma of 30 samples | 1.5793 | 1.5793 | measured on the schematic (stretch) |
| term of the sensing budget: the banks' step when the reset opens | no limit | 0.52397 | mV | tt, sigma of 30 samples | 0.52397 | 0.52397 | measured on the schematic (stretch) |
| term of the sensing budget: a StrongARM's offset, read from a second one of the same cell beside the sensor | no limit | 1.653 | mV | tt, sigma of 30 samples | 1.653 | 1.653 | measured on the schematic (stretch) |
| VCM against VDD/2 with the sensor idle (SENSE_EN low, RESET high, as after DONE): the replica's leakage must not reach the unbuffered VCM (review of the first cut, F10: 13 mV at ff_hot with the switches closed) | at least -2, at most 2 | -0.00027964 | mV | ss_hot | -0.00027964 | 2.216e-06 | met on the schematic |
| DONE falling or SENSE_EN rising after DONE, in the two clocks that the calibration transient runs past it (review of the first cut, F6) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| continuous trim code of the 1 MHz edge (interpolated between the two codes around it): half an LSB inside the range at every corner (review of the first cut, F7) | at least 0.5, at most 30.5 | 0.749 |  | ss_hot | 0.749 | 30.1 | met on the schematic |
| the replica's crossing code (interpolated between the last two trials that bracket zero at the comparator's input, its bank's half LSB taken back) against the continuous code of the 1 MHz edge: the calibration's margin, inside the rounding of the search (design review G2) | at least -0.5, at most 0.5 | -0.729 | LSB | ff_hot | -0.729 | 0.443 | missed on the schematic |
| the same in each mismatch sample, where the 1 MHz code comes from the sensed code's edge by the trim law (no sweep): printed, since the sensing budget lets a sample round one code off (cal_code's +-1 LSB) | at least -0.5, at most 0.5 | 0.186 | LSB | tt sample 28 | -0.173 | 0.186 | met on the schematic (stretch) |
| omega_t of the extracted ota (IB from the bias cell, int3's load at code 31) times R_u*C_lead of the ladder's phase-lead element (CL 450 fF across one 10 kOhm runit): within 10 % of its design point, 0.975 at tt (0.90 with CL 415 fF until the banks' bit switches were sized for the 2 MHz mode, 1.04 with CL 480 fF until the drawn twin gates loaded the virtual grounds), at every corner and crossing (design review R7; review of the first cut, F1). CL is set by the filter's last peak and ripple over the corners and crossings (the cal and sweep benches), not by this bench's omega_t, which is taken into a fixed code-31 load | at least 0.8775, at most 1.0725 | 0.88335 |  | ss_cold | 0.88335 | 1.0287 | met on the schematic |
| phase margin of the op-amp's differential loop in the 2 MHz mode (BW2 = 1: IB0..IB4 raised by the bias cell's BW2 legs, int3's strings with their twins closed), unity feedback, int3's load | at least 55 | 56.963 | deg | ff_hot | 56.963 | 62.636 | met on the schematic |
| phase margin of the op-amp's common-mode feedback loop in the 2 MHz mode, same load and bias | at least 45 | 53.446 | deg | ss_cold | 53.446 | 61.269 | met on the schematic |
| omega_t of the extracted ota in the 2 MHz mode times that mode's lead R_u*(CL+CL2)/2: printed beside ota_wt_rc, whose design point at tt it should share so that the op-amp's terms keep their 1 MHz proportion | no limit | 1.4729 |  | tt | 1.3192 | 1.5938 | measured on the schematic (stretch) |
| the start-up row in the 2 MHz mode: supply ramped from 0 V with BW2 high, worst distance of the ladder's op-amp outputs from VCM at the end | at most 20 | 34.863 | mV | ss_hot | 7.339 | 34.863 | missed on the schematic |
| the real-number model's self-checking bench (model/tb_check.sv): the calibration over RC 0.70 to 1.35 of nominal in steps of 0.005 (sensed within 1 LSB of the model's best code), the edge at all 32 codes against the synthesis' 1 MHz/(CSCALE t(code)/0.94) with ideal op-amps (0.05 %) and with the tt op-amp (-4 to +0.5 %), in both modes, reset, CAL and TEST_EN sequences; the filter in time against its own AC (sines at 100, 500 and 900 kHz and 2 MHz in the 2 MHz mode, a step in each mode, BW2 raised in the middle of a 1.5 MHz record) within 0.05 dB | at most 0 | 0 |  | tt | 0 | 0 | met |
| real-number model's 2 MHz edge (BW2 high) against the transistor ladder's at the same code, the code the model senses: the twins as admittances (their gates' Ron and joints), the op-amp's A0 and omega_t with the BW2 legs, each virtual ground's shunt in this mode | at least -3, at most 3 | 0.713 | % | ss_cold | 0.216 | 0.713 | met on the schematic |
| last ripple peak before the edge against the 10 kHz gain, at the sensed code (measure/filtermeas.py, last_peak_db): under -0.5 dB the peak collapses and the edge jumps to the trough before it (review of the first cut, F1) | at least -0.35 | -0.1418 | dB | ss_hot | -0.1418 | 0.2838 | met on the schematic |
| last ripple peak at the sensed code in the mismatch run: the bias core's mismatch moves every op-amp's omega_t together (review of the first cut, F1) | at least -0.35 | 0.0531 | dB | tt sample 28 | 0.0531 | 0.3053 | met on the schematic |
| passband edge (-0.5 dB, last crossing) in the 2 MHz mode at the sensed code: the one search serves both modes (design review M1, M4) | at least 1.9, at most 2.1 | 1.9375 | MHz | ss_hot | 1.9375 | 2.0093 | met on the schematic |
| the same in the mismatch run | at least 1.9, at most 2.1 | 1.9847 | MHz | tt sample 28 | 1.9847 | 1.9982 | met on the schematic |
| sensed code against the code whose 2 MHz-mode edge lies nearest 2 MHz, found by the cal bench's own bisection (design review M1) | at least -1, at most 1 | 1 | LSB | ss_cold | 0 | 1 | met on the schematic |
| passband ripple in the 2 MHz mode, 10 kHz to the measured edge, at the sensed code | at most 1 | 0.9842 | dB | ff_hot | 0.6915 | 0.9842 | met on the schematic |
| the same in the mismatch run (design review M2) | at most 1 | 0.8218 | dB | tt sample 12 | 0.6685 | 0.8218 | met on the schematic |
| last ripple peak before the 2 MHz mode's edge against the 10 kHz gain, at the sensed code (design review M2) | at least -0.35 | -0.3317 | dB | ss_hot | -0.3317 | 0.4842 | met on the schematic |
| the same in the mismatch run (design review M2) | at least -0.35 | 0.0339 | dB | tt sample 28 | 0.0339 | 0.3286 | met on the schematic |
| least attenuation from 2.8 to 20 MHz below the 10 kHz gain in the 2 MHz mode, at the sensed code | at least 30 | 43.833 | dB | ss_cold | 43.833 | 44.118 | met on the schematic |
| the same in the mismatch run | at least 30 | 43.881 | dB | tt sample 3 | 43.881 | 44.059 | met on the schematic |
| differential output noise of the 2 MHz mode, 10 kHz to 2 MHz, at the code whose edge lies nearest 2 MHz | at most 354 | 190.75 | uVrms | tt | 190.75 | 190.75 | met on the schematic |
| output noise of the 2 MHz mode, stretch goal | at most 250 | 190.75 | uVrms | tt | 190.75 | 190.75 | met on the schematic (stretch) |
| third harmonic of the 2 MHz mode at 1 Vpp differential and 400 kHz, at the code whose edge lies nearest 2 MHz | at most -50 | -91.87 | dBc | tt | -91.87 | -91.87 | met on the schematic |
| third harmonic of the 2 MHz mode, stretch goal | at most -60 | -91.87 | dBc | tt | -91.87 | -91.87 | met on the schematic (stretch) |
| supply power while filtering in the 2 MHz mode after calibration, 8 clock periods up to 5 us after BW2 rises (the power bench) | at most 14 | 11.324 | mW | tt | 11.324 | 11.324 | met on the schematic |
| supply power in the 2 MHz mode, stretch goal | at most 11 | 11.324 | mW | tt | 11.324 | 11.324 | missed on the schematic (stretch) |
| BW2 raised while filtering after DONE (the power bench): DONE falling, SENSE_EN rising or a SENSED bit changing after the change, and the outputs' common mode more than 20 mV from VCM 5 us after it, counted; make mode-change lowers it again as well | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

The crossings of the corners (signoff/crossings.toml; SIGNOFF OPEN: its first row, omega_t R_u C_lead at
one crossing, is a listed item of `signoff/pending`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| omega_t of the extracted ota (IB from the bias cell, int3's load at code 31) times R_u*C_lead of the ladder's phase-lead element (CL 450 fF across one 10 kOhm runit): within 10 % of its design point, 0.975 at tt (0.90 with CL 415 fF until the banks' bit switches were sized for the 2 MHz mode, 1.04 with CL 480 fF until the drawn twin gates loaded the virtual grounds), at every corner and crossing (design review R7; review of the first cut, F1). CL is set by the filter's last peak and ripple over the corners and crossings (the cal and sweep benches), not by this bench's omega_t, which is taken into a fixed code-31 load | at least 0.8775, at most 1.0725 | 1.0845 |  | ff_rchi_hot_hi | 0.88335 | 1.0845 | missed on the schematic |
| phase margin of the ota's differential loop, unity feedback, int3's load, bias from the bias cell | at least 55 | 64.555 | deg | ss_rclo_hot_lo | 64.555 | 72.692 | met on the schematic |
| phase margin of the ota's common-mode feedback loop, same load and bias | at least 45 | 50.16 | deg | ss_rclo_hot_lo | 50.16 | 60.489 | met on the schematic |
| phase margin of the ota's differential loop in the 2 MHz mode (BW2 = 1: IB raised by the bias cell's BW2 legs, int3's strings with their twins closed), unity feedback, int3's load | at least 55 | 57.197 | deg | ss_rclo_hot_hi | 57.197 | 63.358 | met on the schematic |
| phase margin of the ota's common-mode feedback loop in the 2 MHz mode, same load and bias | at least 45 | 51.093 | deg | ss_rclo_hot_lo | 51.093 | 63.063 | met on the schematic |
| omega_t of the extracted ota in the 2 MHz mode times that mode's lead R_u*(CL+CL2)/2: printed beside ota_wt_rc | no limit | 1.6039 |  | ff_rchi_cold_lo | 1.2842 | 1.7211 | measured on the schematic (stretch) |
| passband edge (-0.5 dB, last crossing) at the forced code whose edge lies nearest 1 MHz, codes with no edge or a collapsed last peak dropped; ladder and bias cell, no sensor | at least 0.95, at most 1.05 | 0.98753 | MHz | ff_rchi_cold_lo | 0.98753 | 1.0091 | met on the schematic |
| passband ripple, 10 kHz to the edge, at that code | at most 1 | 0.8249 | dB | ss_rclo_hot_lo | 0.6188 | 0.8249 | met on the schematic |
| last ripple peak before the edge against the 10 kHz gain, at that code (review of the first cut, F1) | at least -0.35 | -0.3347 | dB | ff_rchi_hot_hi | -0.3347 | 0.3254 | met on the schematic |

The drawn cells alone, each SIGNOFF PASS (DRC in both decks, LVS, extraction, faults 1 of 1): the ota
(signoff/ota.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the difference loop, extracted ota alone, ideal 10 uA IB, int3's load (18.2 pF and 15 kOhm to VCM a side); the bar of the locked row stability | at least 55 | 61.12 | deg | ff_hot | 61.12 | 66.396 | met |

The comparator (signoff/strongarm.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input offset of the extracted comparator with no mismatch, the drawing's own asymmetry: bisection on a DC input difference about VDD/2, after a decision at -10 mV, to 0.01 mV | at least -0.5, at most 0.5 | -0.03418 | mV | ff_hot | -0.03418 | -0.0048828 | met |
| decision time at 1 mV overdrive about the offset, CLK rising to OUT crossing VDD/2, the slower of OUT rising and falling, 5 fF on OUT. The trim search raises CMP_CLK at one clock edge and samples CMP at the next, 50 ns later, and logic/flow/constraint.sdc gives CMP 25 ns after the launching edge; 5 ns of that is left to CMP_CLK's flop and CKI's two inverters | at most 20 | 4.2058 | ns | ss_cold | 1.7364 | 4.2058 | met |

The bias cell (signoff/bias.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst error of the extracted cell's outputs against the schematic's in one run, IB0..IB5 with BW2 low and IB0..IB4 with BW2 high, each into an ota's IB load (MNB and the gates on IB) | at most 3 | 0.36317 | % | ss_cold | 0.072251 | 0.36317 | met |
| time from the start of a 10 us supply ramp from 0 V (all nodes at 0 V, BW2 low) after which IB0 stays within 3 % of its operating point; a run that ends outside 3 % reads 60, its length | at most 20 | 10.92 | us | ss_cold | 5.9501 | 10.92 | met |

The transmission gate's unit (signoff/tgate.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| on-resistance of the extracted unit at VCM (A and B at VDD/2, 1 mV apart); 17 units, the twin gate of a 3-unit string, stay within 1 % of its 2 MHz resistance 3 R_u/2 = 15 kOhm | at most 2550 | 2388 | ohm | ss_cold | 329.34 | 2388 | met |

## Curves

![calibrated response at every corner](response.png)

![the 2 MHz mode's response at the sensed code at every corner](response2.png)

![edge against code at every corner](codes.png)

![edge against code in both modes at every corner](codes2.png)

![output noise density at every corner](noise.png)

![calibration transient at tt: the replica's ramps and the comparator's decisions](calibration.png)

The response, code, noise and calibration plots are drawn by `doc/plots.py` from run9's folders
(`python3 doc/plots.py build/signoff/ladder/spec run9` in that clone), codes2.png from `make codes`.

## Layout

Four cells are drawn in Magic from the kit's device generators, each by a short script of placed wires,
and every bench simulates them extracted (capacitance; the ota's, the bias cell's and the gate's with
their parallel fingers merged). Each is signed off alone in its own configuration (run9): DRC clean in
Magic's and KLayout's decks, LVS matched, its planted layout fault caught by LVS.

| cell | area | wiring (extracted) | drawn so that |
|---|---|---|---|
| ota | 18827 um2 | 976 fF | the input and CMFB pairs are common-centroid with dummies |
| strongarm | 6058 um2 | 471 fF | the input pair is common-centroid with dummies, and the two halves with their SR latch are mirror images, twin nets on adjacent tracks between VSS shields |
| bias | 61060 um2 | 2836 fF | the core's reference and its four copies share one centroid, R_b's segments lie side by side, the six outputs are interdigitated (the BW2 legs are single fingers at the array's middle) |
| tgate | 76 um2 | 13.2 fF | A and B leave on opposite sides; each switch is K units in parallel (the arrays are not drawn) |

![the ota's layout](ota_layout.png)

![the comparator's layout](strongarm_layout.png)

![the bias cell's layout](bias_layout.png)

![the transmission gate's layout (one unit)](tgate_layout.png)

The pictures are drawn by `layout/png.py` from build/layout/CELL.gds (`make layout-png`), from the same
scripts as run9.

## Design notes

The synthesis of the ladder, its node scaling and component values are in [Design notes](design-notes.md).
The failures met and their fixes are in [Design failures of colter-ladder](failures.md), and every
design-review finding with the test or run that covers it is in the [Design review](design_review.rst).
