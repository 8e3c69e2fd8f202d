* ladder: the five integrators of colter-ladder, a leapfrog simulation of the specification's LC ladder
* Synthesis, node scaling, units and capacitor values: the design notes.

* rleadN: N runits in series, a wire load CJ on each joint, a phase-lead MIM across the string. The joints
* (CJ plus the units' own poly-to-substrate CP, 6.6 fF at tt) delay the current into the virtual ground by
* R_u*(CJ+CP)*(N^2-1)/6, so the MIM is CL/N + (CJ+CP)*(N^2-1)/(6N): tau = R_u*CL net for any N. W and L:
* the square MIM of that C at tt (2 fF/um^2, 0.19 fF/um, 0.025 um edge loss).
* rlead1 is one unit with no joint: the ota bench measures tau = R_u*CL on it.
.subckt rlead1 A B VSS CL=450f
XR1 A B VSS runit
XC A B sky130_fd_pr__cap_mim_m3_1 W={(sqrt(0.5776+8e15*CL)-0.76)/4+0.025} L={(sqrt(0.5776+8e15*CL)-0.76)/4+0.025} MF=1 m=1
.ends rlead1
.subckt rlead3 A B VSS CL=450f CJ=20f CP=6.6f
.param cm={CL/3+(CJ+CP)*8/18}
XR1 A m1 VSS runit
XR2 m1 m2 VSS runit
XR3 m2 B VSS runit
CJ1 m1 VSS {CJ}
CJ2 m2 VSS {CJ}
XC A B sky130_fd_pr__cap_mim_m3_1 W={(sqrt(0.5776+8e15*cm)-0.76)/4+0.025} L={(sqrt(0.5776+8e15*cm)-0.76)/4+0.025} MF=1 m=1
.ends rlead3
.subckt rlead4 A B VSS CL=450f CJ=20f CP=6.6f
.param cm={CL/4+(CJ+CP)*15/24}
XR1 A m1 VSS runit
XR2 m1 m2 VSS runit
XR3 m2 m3 VSS runit
XR4 m3 B VSS runit
CJ1 m1 VSS {CJ}
CJ2 m2 VSS {CJ}
CJ3 m3 VSS {CJ}
XC A B sky130_fd_pr__cap_mim_m3_1 W={(sqrt(0.5776+8e15*cm)-0.76)/4+0.025} L={(sqrt(0.5776+8e15*cm)-0.76)/4+0.025} MF=1 m=1
.ends rlead4
.subckt rlead6 A B VSS CL=450f CJ=20f CP=6.6f
.param cm={CL/6+(CJ+CP)*35/36}
XR1 A m1 VSS runit
XR2 m1 m2 VSS runit
XR3 m2 m3 VSS runit
XR4 m3 m4 VSS runit
XR5 m4 m5 VSS runit
XR6 m5 B VSS runit
CJ1 m1 VSS {CJ}
CJ2 m2 VSS {CJ}
CJ3 m3 VSS {CJ}
CJ4 m4 VSS {CJ}
CJ5 m5 VSS {CJ}
XC A B sky130_fd_pr__cap_mim_m3_1 W={(sqrt(0.5776+8e15*cm)-0.76)/4+0.025} L={(sqrt(0.5776+8e15*cm)-0.76)/4+0.025} MF=1 m=1
.ends rlead6
.subckt rlead7 A B VSS CL=450f CJ=20f CP=6.6f
.param cm={CL/7+(CJ+CP)*48/42}
XR1 A m1 VSS runit
XR2 m1 m2 VSS runit
XR3 m2 m3 VSS runit
XR4 m3 m4 VSS runit
XR5 m4 m5 VSS runit
XR6 m5 m6 VSS runit
XR7 m6 B VSS runit
CJ1 m1 VSS {CJ}
CJ2 m2 VSS {CJ}
CJ3 m3 VSS {CJ}
CJ4 m4 VSS {CJ}
CJ5 m5 VSS {CJ}
CJ6 m6 VSS {CJ}
XC A B sky130_fd_pr__cap_mim_m3_1 W={(sqrt(0.5776+8e15*cm)-0.76)/4+0.025} L={(sqrt(0.5776+8e15*cm)-0.76)/4+0.025} MF=1 m=1
.ends rlead7
.subckt rlead9 A B VSS CL=450f CJ=20f CP=6.6f
.param cm={CL/9+(CJ+CP)*80/54}
XR1 A m1 VSS runit
XR2 m1 m2 VSS runit
XR3 m2 m3 VSS runit
XR4 m3 m4 VSS runit
XR5 m4 m5 VSS runit
XR6 m5 m6 VSS runit
XR7 m6 m7 VSS runit
XR8 m7 m8 VSS runit
XR9 m8 B VSS runit
CJ1 m1 VSS {CJ}
CJ2 m2 VSS {CJ}
CJ3 m3 VSS {CJ}
CJ4 m4 VSS {CJ}
CJ5 m5 VSS {CJ}
CJ6 m6 VSS {CJ}
CJ7 m7 VSS {CJ}
CJ8 m8 VSS {CJ}
XC A B sky130_fd_pr__cap_mim_m3_1 W={(sqrt(0.5776+8e15*cm)-0.76)/4+0.025} L={(sqrt(0.5776+8e15*cm)-0.76)/4+0.025} MF=1 m=1
.ends rlead9
.subckt rlead12 A B VSS CL=450f CJ=20f CP=6.6f
.param cm={CL/12+(CJ+CP)*143/72}
XR1 A m1 VSS runit
XR2 m1 m2 VSS runit
XR3 m2 m3 VSS runit
XR4 m3 m4 VSS runit
XR5 m4 m5 VSS runit
XR6 m5 m6 VSS runit
XR7 m6 m7 VSS runit
XR8 m7 m8 VSS runit
XR9 m8 m9 VSS runit
XR10 m9 m10 VSS runit
XR11 m10 m11 VSS runit
XR12 m11 B VSS runit
CJ1 m1 VSS {CJ}
CJ2 m2 VSS {CJ}
CJ3 m3 VSS {CJ}
CJ4 m4 VSS {CJ}
CJ5 m5 VSS {CJ}
CJ6 m6 VSS {CJ}
CJ7 m7 VSS {CJ}
CJ8 m8 VSS {CJ}
CJ9 m9 VSS {CJ}
CJ10 m10 VSS {CJ}
CJ11 m11 VSS {CJ}
XC A B sky130_fd_pr__cap_mim_m3_1 W={(sqrt(0.5776+8e15*cm)-0.76)/4+0.025} L={(sqrt(0.5776+8e15*cm)-0.76)/4+0.025} MF=1 m=1
.ends rlead12

* rtwinN: the 2 MHz mode's twin of an N-unit string, the same units in parallel with it, closed by BW2 at the
* virtual-ground end B (no signal swing there). The gate is KG unit switches in parallel (tgate m=KG), the
* fewest whose Ron at ss_cold at VCM is no higher than that of the single 225/N um gate they replace: 17, 13, 9,
* 8, 6 and 5 units for N = 3, 4, 6, 7, 9 and 12. For N = 3 that is 140 ohm at ss_cold (31 at tt), 0.94 % of the
* string's 2 MHz resistance N*R_u/2; the other strings' shares lie between 0.80 and 0.94 %, so the mode's
* coefficients keep their ratios within 0.15 % (design review M3). Its MIM across the units takes the joints'
* delay, as in rleadN, and a lead CL2 of its own: the mode's lead is R_u*(CL+CL2)/2 (M1, M2). Closed, Ron holds
* G at the virtual ground, so the gate's own capacitance there adds no delay, but every closed gate loads the
* virtual ground it sits on, and the op-amps' second pole counts twice at 2 MHz: CL2 = 0 left the last peak at
* +1.5 dB at tt (the ladder sets CL2).
.subckt rtwin3 A B EN VDD VSS KG=17 CL2=0 CJ=20f CP=6.6f
.param cm={CL2/3+(CJ+CP)*8/18}
XR1 A m1 VSS runit
XR2 m1 m2 VSS runit
XR3 m2 G VSS runit
CJ1 m1 VSS {CJ}
CJ2 m2 VSS {CJ}
XC A G sky130_fd_pr__cap_mim_m3_1 W={(sqrt(0.5776+8e15*cm)-0.76)/4+0.025} L={(sqrt(0.5776+8e15*cm)-0.76)/4+0.025} MF=1 m=1
XG G B EN VDD VSS tgate m={KG}
.ends rtwin3
.subckt rtwin4 A B EN VDD VSS KG=13 CL2=0 CJ=20f CP=6.6f
.param cm={CL2/4+(CJ+CP)*15/24}
XR1 A m1 VSS runit
XR2 m1 m2 VSS runit
XR3 m2 m3 VSS runit
XR4 m3 G VSS runit
CJ1 m1 VSS {CJ}
CJ2 m2 VSS {CJ}
CJ3 m3 VSS {CJ}
XC A G sky130_fd_pr__cap_mim_m3_1 W={(sqrt(0.5776+8e15*cm)-0.76)/4+0.025} L={(sqrt(0.5776+8e15*cm)-0.76)/4+0.025} MF=1 m=1
XG G B EN VDD VSS tgate m={KG}
.ends rtwin4
.subckt rtwin6 A B EN VDD VSS KG=9 CL2=0 CJ=20f CP=6.6f
.param cm={CL2/6+(CJ+CP)*35/36}
XR1 A m1 VSS runit
XR2 m1 m2 VSS runit
XR3 m2 m3 VSS runit
XR4 m3 m4 VSS runit
XR5 m4 m5 VSS runit
XR6 m5 G VSS runit
CJ1 m1 VSS {CJ}
CJ2 m2 VSS {CJ}
CJ3 m3 VSS {CJ}
CJ4 m4 VSS {CJ}
CJ5 m5 VSS {CJ}
XC A G sky130_fd_pr__cap_mim_m3_1 W={(sqrt(0.5776+8e15*cm)-0.76)/4+0.025} L={(sqrt(0.5776+8e15*cm)-0.76)/4+0.025} MF=1 m=1
XG G B EN VDD VSS tgate m={KG}
.ends rtwin6
.subckt rtwin7 A B EN VDD VSS KG=8 CL2=0 CJ=20f CP=6.6f
.param cm={CL2/7+(CJ+CP)*48/42}
XR1 A m1 VSS runit
XR2 m1 m2 VSS runit
XR3 m2 m3 VSS runit
XR4 m3 m4 VSS runit
XR5 m4 m5 VSS runit
XR6 m5 m6 VSS runit
XR7 m6 G VSS runit
CJ1 m1 VSS {CJ}
CJ2 m2 VSS {CJ}
CJ3 m3 VSS {CJ}
CJ4 m4 VSS {CJ}
CJ5 m5 VSS {CJ}
CJ6 m6 VSS {CJ}
XC A G sky130_fd_pr__cap_mim_m3_1 W={(sqrt(0.5776+8e15*cm)-0.76)/4+0.025} L={(sqrt(0.5776+8e15*cm)-0.76)/4+0.025} MF=1 m=1
XG G B EN VDD VSS tgate m={KG}
.ends rtwin7
.subckt rtwin9 A B EN VDD VSS KG=6 CL2=0 CJ=20f CP=6.6f
.param cm={CL2/9+(CJ+CP)*80/54}
XR1 A m1 VSS runit
XR2 m1 m2 VSS runit
XR3 m2 m3 VSS runit
XR4 m3 m4 VSS runit
XR5 m4 m5 VSS runit
XR6 m5 m6 VSS runit
XR7 m6 m7 VSS runit
XR8 m7 m8 VSS runit
XR9 m8 G VSS runit
CJ1 m1 VSS {CJ}
CJ2 m2 VSS {CJ}
CJ3 m3 VSS {CJ}
CJ4 m4 VSS {CJ}
CJ5 m5 VSS {CJ}
CJ6 m6 VSS {CJ}
CJ7 m7 VSS {CJ}
CJ8 m8 VSS {CJ}
XC A G sky130_fd_pr__cap_mim_m3_1 W={(sqrt(0.5776+8e15*cm)-0.76)/4+0.025} L={(sqrt(0.5776+8e15*cm)-0.76)/4+0.025} MF=1 m=1
XG G B EN VDD VSS tgate m={KG}
.ends rtwin9
.subckt rtwin12 A B EN VDD VSS KG=5 CL2=0 CJ=20f CP=6.6f
.param cm={CL2/12+(CJ+CP)*143/72}
XR1 A m1 VSS runit
XR2 m1 m2 VSS runit
XR3 m2 m3 VSS runit
XR4 m3 m4 VSS runit
XR5 m4 m5 VSS runit
XR6 m5 m6 VSS runit
XR7 m6 m7 VSS runit
XR8 m7 m8 VSS runit
XR9 m8 m9 VSS runit
XR10 m9 m10 VSS runit
XR11 m10 m11 VSS runit
XR12 m11 G VSS runit
CJ1 m1 VSS {CJ}
CJ2 m2 VSS {CJ}
CJ3 m3 VSS {CJ}
CJ4 m4 VSS {CJ}
CJ5 m5 VSS {CJ}
CJ6 m6 VSS {CJ}
CJ7 m7 VSS {CJ}
CJ8 m8 VSS {CJ}
CJ9 m9 VSS {CJ}
CJ10 m10 VSS {CJ}
CJ11 m11 VSS {CJ}
XC A G sky130_fd_pr__cap_mim_m3_1 W={(sqrt(0.5776+8e15*cm)-0.76)/4+0.025} L={(sqrt(0.5776+8e15*cm)-0.76)/4+0.025} MF=1 m=1
XG G B EN VDD VSS tgate m={KG}
.ends rtwin12

* Every string XRxx has its twin XTxx (rtwinN) beside it, closed by BW2 for the 2 MHz edge.
* Fully differential wiring: integrator i has op-amp XOi, outputs YiP/YiN, virtual grounds Ai (op-amp INN,
* capacitor to YiP) and Bi (op-amp INP, capacitor to YiN). A term +c*z into integrator i comes from z's
* negative side into Ai and its positive side into Bi; a term -c*z the other way round.
* CSCALE 0.9569: the slow corners' 1 MHz edges equally far inside the trim range (review F7; R1, R6).
* CL 450 fF across one runit: R_u*CL = 1/omega_t of the ota (R7), 0.975 at tt; set by the last ripple peak
* over the corners (design notes, "Phase lead"). It was 415 fF while the banks' slow bit switches added lead
* of their own, and 480 fF until the drawn twin gates' capacitance on the virtual grounds, open in this mode,
* took 0.2 dB off every corner's last peak.
* CL2 235 fF on each twin: the 2 MHz mode's last peak centred between ss_hot (lowest) and ff_hot (highest),
* where the op-amps' omega_t rises 2.04 and 1.90 times with the bias cell's BW2 legs. This mode's lead goes
* with CL + CL2 (685 fF), which leaves about 6 fF between ss_hot's last peak and ff_hot's ripple.
* ns_d: start value of the op-amps' first-stage outputs (below), a parameter so that a bench can set it
* from its own corner's operating point
.param ns_d={vdd-0.66}
.subckt ladder VDD VSS INP INN OUTP OUTN VCM IB0 IB1 IB2 IB3 IB4 T0 T1 T2 T3 T4 BW2 CSCALE=0.9569 CL=450f CL2=235f
* every capacitor, bridges too, is a bank on T (a code scales the response in frequency): CNOM =
* C/0.94*CSCALE, and code c gives C*t(c)/0.94*CSCALE, t(c) = 0.70 + c*0.65/31.
* wire loads (review F8): 0.1 fF/um, 200 um (cwi) for a net inside one integrator, 500 um (cwo) between
* integrators or blocks; none inside the ota, whose extraction replaces them
.param k0=CSCALE/0.94 cwi=20f cwo=50f

* ---- wire loads between integrators and blocks (CWO) ----
CWIP INP VSS {cwo}
CWIN INN VSS {cwo}
CWY1P Y1P VSS {cwo}
CWY1N Y1N VSS {cwo}
CWY2P Y2P VSS {cwo}
CWY2N Y2N VSS {cwo}
CWY3P Y3P VSS {cwo}
CWY3N Y3N VSS {cwo}
CWY4P Y4P VSS {cwo}
CWY4N Y4N VSS {cwo}
CWOP OUTP VSS {cwo}
CWON OUTN VSS {cwo}
CWCM VCM VSS {cwo}
CWIB0 IB0 VSS {cwo}
CWIB1 IB1 VSS {cwo}
CWIB2 IB2 VSS {cwo}
CWIB3 IB3 VSS {cwo}
CWIB4 IB4 VSS {cwo}
CWT0 T0 VSS {cwo}
CWT1 T1 VSS {cwo}
CWT2 T2 VSS {cwo}
CWT3 T3 VSS {cwo}
CWT4 T4 VSS {cwo}
CWBW BW2 VSS {cwo}

* ---- int1: tau1 s y1 = (7/6) Vin - y1 - (7/4) y2 + s b2 y3 ----
* C1 = tau1/(7 R_u) = 3.9853 pF at t = 1
XO1 VDD VSS B1 A1 Y1P Y1N VCM IB0 ota
CWA1 A1 VSS {cwi}
CWB1 B1 VSS {cwi}
XC1P Y1P A1 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={3.9853p*k0}
XC1N Y1N B1 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={3.9853p*k0}
XRI1P INN A1 VSS rlead6 CL={CL} CJ={cwi}   $ 2k1 = 7/6: 6 units
XTI1P INN A1 BW2 VDD VSS rtwin6 CL2={CL2} CJ={cwi}
XRI1N INP B1 VSS rlead6 CL={CL} CJ={cwi}
XTI1N INP B1 BW2 VDD VSS rtwin6 CL2={CL2} CJ={cwi}
XR11P Y1P A1 VSS rlead7 CL={CL} CJ={cwi}   $ -y1: 7 units (the source termination)
XT11P Y1P A1 BW2 VDD VSS rtwin7 CL2={CL2} CJ={cwi}
XR11N Y1N B1 VSS rlead7 CL={CL} CJ={cwi}
XT11N Y1N B1 BW2 VDD VSS rtwin7 CL2={CL2} CJ={cwi}
XR12P Y2P A1 VSS rlead4 CL={CL} CJ={cwi}   $ -(k1/k2) y2 = -(7/4) y2: 4 units
XT12P Y2P A1 BW2 VDD VSS rtwin4 CL2={CL2} CJ={cwi}
XR12N Y2N B1 VSS rlead4 CL={CL} CJ={cwi}
XT12N Y2N B1 BW2 VDD VSS rtwin4 CL2={CL2} CJ={cwi}
XB13P Y3N A1 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={0.5459p*k0}   $ +s b2 (k1/k3) y3 = +s b2 y3
XB13N Y3P B1 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={0.5459p*k0}

* ---- int2: tau2 s y2 = (4/7) y1 - (4/7) y3 ----
* C2 = tau2/(3 R_u * 4/7) = 9.7113 pF at t = 1
XO2 VDD VSS B2 A2 Y2P Y2N VCM IB1 ota
CWA2 A2 VSS {cwi}
CWB2 B2 VSS {cwi}
XC2P Y2P A2 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={9.7113p*k0}
XC2N Y2N B2 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={9.7113p*k0}
XR21P Y1N A2 VSS rlead3 CL={CL} CJ={cwi}   $ +y1: 3 units
XT21P Y1N A2 BW2 VDD VSS rtwin3 CL2={CL2} CJ={cwi}
XR21N Y1P B2 VSS rlead3 CL={CL} CJ={cwi}
XT21N Y1P B2 BW2 VDD VSS rtwin3 CL2={CL2} CJ={cwi}
XR23P Y3P A2 VSS rlead3 CL={CL} CJ={cwi}   $ -y3: 3 units
XT23P Y3P A2 BW2 VDD VSS rtwin3 CL2={CL2} CJ={cwi}
XR23N Y3N B2 VSS rlead3 CL={CL} CJ={cwi}
XT23N Y3N B2 BW2 VDD VSS rtwin3 CL2={CL2} CJ={cwi}

* ---- int3: tau3 s y3 = (7/4) y2 - (7/4) y4 + s b2 y1 + s b4 (7/12) y5 ----
* its output drives 21 kOhm and 11.4 pF (the first cut's 15 kOhm, 13.1 pF)
* C3 = tau3/(3 R_u * 7/4) = 8.7700 pF at t = 1
XO3 VDD VSS B3 A3 Y3P Y3N VCM IB2 ota
CWA3 A3 VSS {cwi}
CWB3 B3 VSS {cwi}
XC3P Y3P A3 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={8.7700p*k0}
XC3N Y3N B3 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={8.7700p*k0}
XR32P Y2N A3 VSS rlead3 CL={CL} CJ={cwi}   $ +y2: 3 units
XT32P Y2N A3 BW2 VDD VSS rtwin3 CL2={CL2} CJ={cwi}
XR32N Y2P B3 VSS rlead3 CL={CL} CJ={cwi}
XT32N Y2P B3 BW2 VDD VSS rtwin3 CL2={CL2} CJ={cwi}
XR34P Y4P A3 VSS rlead3 CL={CL} CJ={cwi}   $ -y4: 3 units
XT34P Y4P A3 BW2 VDD VSS rtwin3 CL2={CL2} CJ={cwi}
XR34N Y4N B3 VSS rlead3 CL={CL} CJ={cwi}
XT34N Y4N B3 BW2 VDD VSS rtwin3 CL2={CL2} CJ={cwi}
XB31P Y1N A3 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={0.7278p*k0}   $ +s b2 (k3/k1) y1 = +s b2 y1
XB31N Y1P B3 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={0.7278p*k0}
XB35P OUTN A3 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={1.2329p*k0}   $ +s b4 k3 y5
XB35N OUTP B3 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={1.2329p*k0}

* ---- int4: tau4 s y4 = (4/7) y3 - (1/3) y5 ----
* C4 = tau4/(7 R_u * 4/7) = 3.0265 pF at t = 1
XO4 VDD VSS B4 A4 Y4P Y4N VCM IB3 ota
CWA4 A4 VSS {cwi}
CWB4 B4 VSS {cwi}
XC4P Y4P A4 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={3.0265p*k0}
XC4N Y4N B4 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={3.0265p*k0}
XR43P Y3N A4 VSS rlead7 CL={CL} CJ={cwi}   $ +(k4/k3) y3: 7 units
XT43P Y3N A4 BW2 VDD VSS rtwin7 CL2={CL2} CJ={cwi}
XR43N Y3P B4 VSS rlead7 CL={CL} CJ={cwi}
XT43N Y3P B4 BW2 VDD VSS rtwin7 CL2={CL2} CJ={cwi}
XR45P OUTP A4 VSS rlead12 CL={CL} CJ={cwi}   $ -k4 y5: 12 units
XT45P OUTP A4 BW2 VDD VSS rtwin12 CL2={CL2} CJ={cwi}
XR45N OUTN B4 VSS rlead12 CL={CL} CJ={cwi}
XT45N OUTN B4 BW2 VDD VSS rtwin12 CL2={CL2} CJ={cwi}

* ---- int5: tau5 s y5 = 3 y4 - y5 + s b4 (12/7) y3 ----
* C5 = tau5/(9 R_u) = 3.3615 pF at t = 1
XO5 VDD VSS B5 A5 OUTP OUTN VCM IB4 ota
CWA5 A5 VSS {cwi}
CWB5 B5 VSS {cwi}
XC5P OUTP A5 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={3.3615p*k0}
XC5N OUTN B5 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={3.3615p*k0}
XR54P Y4N A5 VSS rlead3 CL={CL} CJ={cwi}   $ +(1/k4) y4: 3 units
XT54P Y4N A5 BW2 VDD VSS rtwin3 CL2={CL2} CJ={cwi}
XR54N Y4P B5 VSS rlead3 CL={CL} CJ={cwi}
XT54N Y4P B5 BW2 VDD VSS rtwin3 CL2={CL2} CJ={cwi}
XR55P OUTP A5 VSS rlead9 CL={CL} CJ={cwi}  $ -y5: 9 units (the load termination)
XT55P OUTP A5 BW2 VDD VSS rtwin9 CL2={CL2} CJ={cwi}
XR55N OUTN B5 VSS rlead9 CL={CL} CJ={cwi}
XT55N OUTN B5 BW2 VDD VSS rtwin9 CL2={CL2} CJ={cwi}
XB53P Y3N A5 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={2.1135p*k0}   $ +s b4 (1/k3) y3
XB53N Y3P B5 T0 T1 T2 T3 T4 VDD VSS trimbank CNOM={2.1135p*k0}
* start: the op-amps' first-stage outputs D1/D2 have their common mode only through the CMFB loop and
* stage 2, so from an all-zero guess Newton fails and the operating point falls back to gmin stepping
* (about 1,700 iterations with the bias cell). Nodesets near their value let Newton converge directly.
.nodeset v(xo1.d1)={ns_d} v(xo1.d2)={ns_d} v(xo2.d1)={ns_d} v(xo2.d2)={ns_d}
.nodeset v(xo3.d1)={ns_d} v(xo3.d2)={ns_d} v(xo4.d1)={ns_d} v(xo4.d2)={ns_d}
.nodeset v(xo5.d1)={ns_d} v(xo5.d2)={ns_d}
* int5's outputs are the filter's outputs
.ends ladder
