* sensor: the RC-product sensor, a replica integrator precharged to -REF and a StrongARM

* R_rep for one side: 12 runits of 10 kOhm = 120 kOhm. Twelve units average their mismatch: one unit's
* 3-sigma (0.56 %) alone would exceed the 0.5 % replica-to-filter share (design review R3).
.subckt rrep A B VSS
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
.ends rrep

* CNOM_REP: set at tt with the ladder's CSCALE so that the replica crosses zero after 400 ns half an LSB
* above the code whose filter edge is 1 MHz (design review R6)
* ns_ds: start value of the idle replica op-amp's first-stage outputs
.param ns_ds={vdd-0.02}
.subckt sensor VDD VSS REFP REFN VCM IB5 R0 R1 R2 R3 R4 RESET CMP_CLK CMP SENSE_EN CNOM_REP=3.4597p

* control: RESET and CMP_CLK buffered (RESETI, RESETB, CKI). Straight from the logic's minimum flops, their
* slow edges into the switches' and comparator's gates moved the search's decisions by about 7 mV at the
* fast and slow corners (code errors -2 and +2; design failures, "The search's decisions moved at the fast
* and slow corners").
XB1P RB0 RESET VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
XB1N RB0 RESET VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XB2P RESETI RB0 VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15
XB2N RESETI RB0 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15
XIP RESETB RESETI VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15
XIN RESETB RESETI VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15
XC1P CK0 CMP_CLK VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
XC1N CK0 CMP_CLK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XC2P CKI CK0 VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15
XC2N CKI CK0 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15
* VCMSW = RESET and SENSE_EN (minimum-size gates). Idle, RESET stays high with the op-amp off: closed VCM
* switches would let the leakage into the replica lift the unbuffered VCM (13 mV at ff_hot, review of the
* first cut F10), so they open with SENSE_EN low.
XNP1 NVCM RESETI VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XNP2 NVCM SENSE_EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XNN1 NVCM RESETI nv VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XNN2 nv SENSE_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XVP VCMSW NVCM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XVN VCMSW NVCM VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15

* the replica op-amp: INP = B (N side), INN = A (P side); IB5 flows only while a search runs
XO VDD VSS B A OP ON VCM IB5 ota
* unbiased while idle, its first-stage outputs sit near VDD: nodesets there let the operating point
* converge by Newton (as the ladder's op-amps)
.nodeset v(xo.d1)={ns_ds} v(xo.d2)={ns_ds}

* R_rep, from the switched inputs RIP/RIN to the virtual grounds
XRP RIP A VSS rrep
XRN RIN B VSS rrep

* inputs: VCM in reset, so no reference current flows through a closed switch (R3); the reference while
* integrating, crossed (REFN into the P side)
XSVP RIP VCM VCMSW VDD VSS tgate m=1     $ no current at the end of reset
XSVN RIN VCM VCMSW VDD VSS tgate m=1
XSRP RIP REFN RESETB VDD VSS tgate m=9  $ 0.27 kOhm at ss_cold: 0.22 % of R_rep, carried all integration
XSRN RIN REFP RESETB VDD VSS tgate m=9

* the replica banks, top plates CTP/CTN, bottoms on the virtual grounds: the filter's bank less half an
* LSB (FIX = 0.70 - 0.65/62), so the search's truncation rounds to the nearest filter code
XCP CTP A R0 R1 R2 R3 R4 VDD VSS trimbank CNOM={CNOM_REP} FIX=0.6895161
XCN CTN B R0 R1 R2 R3 R4 VDD VSS trimbank CNOM={CNOM_REP} FIX=0.6895161

* reset: the op-amp in unity gain, the tops precharged to REFN / REFP (-0.8 V across the pair). The
* op-amp's input offset is not stored: at T = R_rep*C_rep the tops differ by it, and it adds to the
* comparator's (review of the first cut F4).
XSFP OP A RESETI VDD VSS tgate m=5       $ carries the precharge: 6 ns at ss_cold, code 31, for the 20 um switch these replace
XSFN ON B RESETI VDD VSS tgate m=5
XSPP CTP REFN RESETI VDD VSS tgate m=3   $ Ron*C_rep <= 7 ns at ss_cold, code 31 (R3)
XSPN CTN REFP RESETI VDD VSS tgate m=3

* integrate: the tops to the outputs; CTP-CTN ramps from -0.8 V and crosses zero at T = R_rep*C_rep
XSOP CTP OP RESETB VDD VSS tgate m=5    $ 3.3 uA: 1.6 mV of I*Ron at ss_cold (0.48 kOhm), unseen at CTP
XSON CTN ON RESETB VDD VSS tgate m=5

* decision at CMP_CLK's rise, T = 400 ns: CMP = 1 when CTP > CTN, RC too small, keep the bit. Read at the
* tops, not at the outputs, so the output switches' I*Ron is not seen.
XCMP VDD VSS CKI CTP CTN CMP strongarm

* estimated wire loads (the ladder's rule: 0.1 fF/um, 200 um for a net inside one block)
CWA A VSS 20f
CWB B VSS 20f
CWOP OP VSS 20f
CWON ON VSS 20f
CWTP CTP VSS 20f
CWTN CTN VSS 20f
CWRP RIP VSS 20f
CWRN RIN VSS 20f
.ends sensor
