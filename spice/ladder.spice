* ladder: the five integrators of colter-ladder, leapfrog simulation of the specification's LC ladder.
*
* Ports: VDD VSS INP INN OUTP OUTN VCM IB0..IB4 T0..T4 (trim code, T0 = LSB).
* Params: CSCALE scales every capacitor's nominal value (set once so that the typical corner needs
*         t0 ~ 0.94, between codes 11 and 12: design review R1, R6); CL = the phase-lead capacitance across
*         one runit (tau = R_u*CL = 1/omega_t of the ota, design review R7).
*         Defaults, set at tt with the ota and bias cells (scratch AC of the ladder at forced codes 10 to 13):
*         CL = 140 fF, omega_t*R_u*CL = 0.88 (sim:ota: loaded GBW 32.1 MHz): with the real ota the last
*         ripple peak (0.98 MHz) sits at -0.14 dB; at CL = 151, 158 fF it falls to -0.33, -0.45 dB and at
*         165 fF (omega_t*tau = 1) below -0.5 dB, where the -0.5 dB edge jumps to the trough before it
*         (0.82 MHz): the lead is set under 1/omega_t on purpose (docs/failures.md).
*         CSCALE = 0.9676 puts the 1 MHz edge at code 11.45 (t0 = 0.94) in the whole circuit (cal bench at
*         tt: code 11.526 with 0.966).
* Synthesis (node-scaled leapfrog, y_i = k_i * x_i, x the prototype's node voltages and R*branch currents):
*   int1  tau1 s y1 = 2k1 Vin - y1 - (k1/k2) y2 + s b2 (k1/k3) y3
*   int2  tau2 s y2 = (k2/k1) y1 - (k2/k3) y3
*   int3  tau3 s y3 = (k3/k2) y2 - (k3/k4) y4 + s b2 (k3/k1) y1 + s b4 k3 y5
*   int4  tau4 s y4 = (k4/k3) y3 - k4 y5
*   int5  tau5 s y5 = (1/k4) y4 - y5 + s b4 (1/k3) y3
* tau = 278.97, 166.48, 460.42, 121.06, 302.53 ns; b2 = C2*R = 38.21 ns, b4 = C4*R = 110.96 ns (500 ohm).
* Scale factors k = (1/2, 1/3, 1/2, 1/3, 1) put every resistor on whole 30 kOhm units (R_u):
*   n: in 3, 11 3, 12 2, 21 1, 23 1, 32 1, 34 1, 43 1, 45 2, 54 1, 55 3
* and leave the peak gains at V1 -1.5 dB, X2 0.0, V3 -1.0, X4 +0.5, V5 0.0 dB: the plan's +-0.5 dB window
* needs resistor ratios up to 12 units, so the window was traded for small ratios (docs/failures.md).
* Capacitors at t = 1 (ideal op-amps, 1 MHz edge): C_i = tau_i / (R_u * sum of the unit coefficient):
*   C1 3.100 pF, C2 8.324 pF, C3 10.233 pF, C4 6.053 pF, C5 3.362 pF;
*   bridging Cb13 = C1 b2 (k1/k3)/tau1 = 0.4246 pF, Cb31 = C3 b2 (k3/k1)/tau3 = 0.8491 pF,
*   Cb35 = C3 b4 k3/tau3 = 1.2331 pF, Cb53 = C5 b4 (1/k3)/tau5 = 2.4663 pF.
* Every capacitor is a trimbank on T (bridging ones too, so a code scales the response in frequency);
* CNOM = C/0.94 * CSCALE, so code c gives C*t(c)/0.94*CSCALE with t(c) = 0.70 + c*0.65/31.
*
* Fully differential wiring: integrator i has op-amp XOi, outputs YiP/YiN, virtual grounds Ai (op-amp INN,
* capacitor to YiP) and Bi (op-amp INP, capacitor to YiN). A term +c*z into integrator i comes from z's
* negative side into Ai and its positive side into Bi; a term -c*z the other way round.

* n runits in series with a phase-lead MIM across them (tau = n*R_u * CL/n = R_u*CL for any n)
.subckt rlead1 A B VSS CL=140f
XR1 A B VSS runit
XC A B sky130_fd_pr__cap_mim_m3_1 W={sqrt(CL/2f)} L={sqrt(CL/2f)} MF=1 m=1
.ends rlead1
.subckt rlead2 A B VSS CL=140f
XR1 A m1 VSS runit
XR2 m1 B VSS runit
XC A B sky130_fd_pr__cap_mim_m3_1 W={sqrt(CL/4f)} L={sqrt(CL/4f)} MF=1 m=1
.ends rlead2
.subckt rlead3 A B VSS CL=140f
XR1 A m1 VSS runit
XR2 m1 m2 VSS runit
XR3 m2 B VSS runit
XC A B sky130_fd_pr__cap_mim_m3_1 W={sqrt(CL/6f)} L={sqrt(CL/6f)} MF=1 m=1
.ends rlead3

.subckt ladder VDD VSS INP INN OUTP OUTN VCM IB0 IB1 IB2 IB3 IB4 T0 T1 T2 T3 T4 CSCALE=0.9676 CL=140f
.param k0=CSCALE/0.94

* ---- int1: tau1 s y1 = Vin - y1 - 1.5 y2 + s b2 y3 ----
XO1 VDD VSS B1 A1 Y1P Y1N VCM IB0 ota
XC1P Y1P A1 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={3.100p*k0}
XC1N Y1N B1 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={3.100p*k0}
XRI1P INN A1 VSS rlead3 CL={CL}   $ 2k1 = 1: 3 units
XRI1N INP B1 VSS rlead3 CL={CL}
XR11P Y1P A1 VSS rlead3 CL={CL}   $ -y1: 3 units (the source termination)
XR11N Y1N B1 VSS rlead3 CL={CL}
XR12P Y2P A1 VSS rlead2 CL={CL}   $ -(k1/k2) y2 = -1.5 y2: 2 units
XR12N Y2N B1 VSS rlead2 CL={CL}
XB13P Y3N A1 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={0.4246p*k0}   $ +s b2 (k1/k3) y3
XB13N Y3P B1 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={0.4246p*k0}

* ---- int2: tau2 s y2 = (2/3) y1 - (2/3) y3 ----
XO2 VDD VSS B2 A2 Y2P Y2N VCM IB1 ota
XC2P Y2P A2 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={8.324p*k0}
XC2N Y2N B2 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={8.324p*k0}
XR21P Y1N A2 VSS rlead1 CL={CL}   $ +y1
XR21N Y1P B2 VSS rlead1 CL={CL}
XR23P Y3P A2 VSS rlead1 CL={CL}   $ -y3
XR23N Y3N B2 VSS rlead1 CL={CL}

* ---- int3: tau3 s y3 = 1.5 y2 - 1.5 y4 + s b2 y1 + s b4 (1/2) y5 ----
XO3 VDD VSS B3 A3 Y3P Y3N VCM IB2 ota
XC3P Y3P A3 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={10.233p*k0}
XC3N Y3N B3 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={10.233p*k0}
XR32P Y2N A3 VSS rlead1 CL={CL}   $ +y2
XR32N Y2P B3 VSS rlead1 CL={CL}
XR34P Y4P A3 VSS rlead1 CL={CL}   $ -y4
XR34N Y4N B3 VSS rlead1 CL={CL}
XB31P Y1N A3 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={0.8491p*k0}   $ +s b2 (k3/k1) y1
XB31N Y1P B3 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={0.8491p*k0}
XB35P OUTN A3 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={1.2331p*k0}   $ +s b4 k3 y5
XB35N OUTP B3 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={1.2331p*k0}

* ---- int4: tau4 s y4 = (2/3) y3 - (1/3) y5 ----
XO4 VDD VSS B4 A4 Y4P Y4N VCM IB3 ota
XC4P Y4P A4 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={6.053p*k0}
XC4N Y4N B4 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={6.053p*k0}
XR43P Y3N A4 VSS rlead1 CL={CL}   $ +y3
XR43N Y3P B4 VSS rlead1 CL={CL}
XR45P OUTP A4 VSS rlead2 CL={CL}   $ -k4 y5: 2 units
XR45N OUTN B4 VSS rlead2 CL={CL}

* ---- int5: tau5 s y5 = 3 y4 - y5 + s b4 2 y3 ----
XO5 VDD VSS B5 A5 OUTP OUTN VCM IB4 ota
XC5P OUTP A5 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={3.362p*k0}
XC5N OUTN B5 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={3.362p*k0}
XR54P Y4N A5 VSS rlead1 CL={CL}   $ +(1/k4) y4
XR54N Y4P B5 VSS rlead1 CL={CL}
XR55P OUTP A5 VSS rlead3 CL={CL}  $ -y5: 3 units (the load termination)
XR55N OUTN B5 VSS rlead3 CL={CL}
XB53P Y3N A5 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={2.4663p*k0}   $ +s b4 (1/k3) y3
XB53N Y3P B5 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={2.4663p*k0}
* int5's outputs are the filter's outputs
.ends ladder
