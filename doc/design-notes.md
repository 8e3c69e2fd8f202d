# Design notes

The synthesis and sizing of the ladder (spice/ladder.spice) and of the sensor's scale, where no single
device holds them. The figures beside the devices cite these.

## Synthesis

Node-scaled leapfrog simulation of the specification's doubly terminated 500 ohm LC ladder:
y_i = k_i * x_i, with x the prototype's node voltages and R times its branch currents.

    int1  tau1 s y1 = 2k1 Vin - y1 - (k1/k2) y2 + s b2 (k1/k3) y3
    int2  tau2 s y2 = (k2/k1) y1 - (k2/k3) y3
    int3  tau3 s y3 = (k3/k2) y2 - (k3/k4) y4 + s b2 (k3/k1) y1 + s b4 k3 y5
    int4  tau4 s y4 = (k4/k3) y3 - k4 y5
    int5  tau5 s y5 = (1/k4) y4 - y5 + s b4 (1/k3) y3

tau = 278.97, 166.48, 460.42, 121.06, 302.53 ns; b2 = C2*R = 38.21 ns, b4 = C4*R = 110.96 ns (R = 500 ohm).

## Node scaling

Equal peaks need k = (0.594, 0.334, 0.564, 0.316, 1) (unscaled peaks +4.53, +9.54, +4.98, +10.00, 0 dB).
k = (7/12, 1/3, 7/12, 1/3, 1) is the nearest set whose ratios inside each integrator are small whole
numbers with the gain exact. It leaves the peaks at V1 -0.16, X2 0.00, V3 +0.29, X4 +0.46, V5 0 dB with
ideal op-amps, and at -0.46, -0.32, -0.01, +0.25, 0 dB with the ota and bias cells at tt (peaks bench).

## Resistors

Units of R_u = 10 kOhm per resistor. Each integrator has its own base, chosen so that noise and the
op-amps' loads stay near the first cut's (int3's output drives 21 kOhm and 11.4 pF against 15 kOhm and
13.1 pF):

| integrator | units |
|---|---|
| int1 | in 6, self 7, y2 4 |
| int2 | y1 3, y3 3 |
| int3 | y2 3, y4 3 |
| int4 | y3 7, y5 12 |
| int5 | y4 3, self 9 |

## Capacitors

At t = 1 (ideal op-amps, 1 MHz edge), C_i = tau_i / (R_i * the coefficient of R_i): C1 3.9853 pF,
C2 9.7113 pF, C3 8.7700 pF, C4 3.0265 pF, C5 3.3615 pF. Bridging: Cb13 = C1 b2 (k1/k3)/tau1 = 0.5459 pF,
Cb31 = C3 b2 (k3/k1)/tau3 = 0.7278 pF, Cb35 = C3 b4 k3/tau3 = 1.2329 pF, Cb53 = C5 b4 (1/k3)/tau5 =
2.1135 pF.

Every capacitor, the bridging ones too, is a trimbank on the trim bus, so a code scales the response in
frequency: CNOM = C/0.94 * CSCALE, and code c gives C * t(c)/0.94 * CSCALE with t(c) = 0.70 + c*0.65/31.

## CSCALE

CSCALE scales every capacitor of the filter and of the replica alike, set once at the typical corner
(design review R1, R6) so that tt needs t0 ~ 0.94, between codes 11 and 12. Its value 0.9569, with the
replica's bank, puts the 1 MHz edge of the slow, hot corner and of the slow, cold one equally far inside
the trim range (review F7). It was 0.9536 until the banks' bit switches were sized for the 2 MHz mode. The replica's bank is 3.628 pF per unit of CSCALE: 400 ns with R_rep half an LSB above
the code whose edge is 1 MHz.

## Phase lead

CL is the phase-lead capacitance across one runit: tau = R_u*CL = 1/omega_t of the ota (design review
R7). CL = 450 fF gives tau = 4.5 ns and omega_t*tau = 0.975 at tt with the tracking bias and the
extracted ota (ota bench). It is set by the last ripple peak over the corners (sweep and cal benches). It
was 415 fF (omega_t*tau = 0.90) while the banks' bit switches, at 8 um per pF of their bit, added lead of
their own (Ron*C_bit 0.4 ns at tt, 1.5 ns at ss_cold); sized for the 2 MHz mode (0.21 ns at ss_cold) they
add almost none, and CL took their place at 480 fF. With the twin gates drawn and extracted, their open
arrays load every virtual ground in the 1 MHz mode and took about 0.2 dB off each corner's last peak, so CL
came down to 450 fF: -0.14 dB at ss_hot and +0.28 dB at ff_hot (cal bench at the four corners, run9).

A string of n runits has joints, each loaded by a wire load CJ and by the units' own poly-to-substrate
capacitance CP = 6.6 fF at tt (kit model: 0.106 fF/um^2 over w 1.41 by L + 2.08, half at each end of a
unit). The joints delay the current into the virtual ground by R_u*(CJ+CP)*(n^2-1)/6 (first order), so
the string's MIM is CL/n + (CJ+CP)*(n^2-1)/(6n), which keeps tau = R_u*CL net for any n. The MIM's side
comes from C = 2 fF/um^2 area plus 0.19 fF/um perimeter at tt with a 0.025 um edge loss:
W = (sqrt(0.5776 + 8*C/1f) - 0.76)/4 + 0.025.

## The 2 MHz mode

BW2 = 1 halves every resistance: each string XRxx has a twin XTxx (rtwinN) of the same units in parallel,
closed at its virtual-ground end by a transmission gate, where the voltage carries no signal. The gate is
an array of K drawn tgate units (WN = WP = 5 um each, placed as `tgate m=K`): K = 17, 13, 9, 8, 6 and 5
for N = 3, 4, 6, 7, 9 and 12, the fewest units whose Ron at ss_cold at VCM is no higher than that of one
225/N um device. Its Ron is 0.80 to 0.94 % of N*R_u/2 at ss_cold (140 ohm for three units). Narrow
fingers conduct less per micron (Ron*W at ss_cold: 20.0 kOhm*um at W 1.25, 11.9 at 5, 10.5 at 75), so 5 um
keeps an array within 14 % of a wide device while the sensor's smallest switch stays one unit. The twin's
MIM takes its joints' delay, as in rleadN, plus a lead CL2 = 235 fF of its own: the mode's lead is
R_u*(CL+CL2)/2. CL2 is needed because the closed gates load the virtual grounds (about 0.57 pF for three
units, extracted) and the op-amps' second pole weighs twice at 2 MHz; it is set between ss_hot and ff_hot,
whose last peaks bound this mode at the four corners.

The bias cell's BW2 legs raise IB0..IB4 1.8 times (the replica's IB5 is not switched), which doubles the
loaded omega_t at tt (34.4 to 68.8 MHz): 1.90 times at ff_hot and 2.04 at ss_hot. The capacitors and the
code are shared by both modes, so at the four corners one search serves both (beyond them not always:
datasheet, "The 2 MHz mode"), and a change of BW2 leaves SENSED, DONE and the search alone. The banks' bit
switches do not scale with the mode and are sized for it: W = max(6, 65 um/pF * C_bit), Ron*C_bit at most
0.21 ns at ss_cold.

## Wire loads

One rule for every routed net (design review F8): a capacitor to VSS of 0.1 fF per um of estimated
length, 200 um (20 fF) for a net inside one block (virtual grounds, resistor joints, bank plates) and
500 um (50 fF) for a net between integrators or blocks (op-amp outputs and the lines they feed, the
inputs, VCM, IB and the trim bus). None inside the ota: its extraction replaces them. Leaf cells take
the cell's half perimeter as the length.
