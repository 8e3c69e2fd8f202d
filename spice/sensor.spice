* sensor: the RC-product sensor of colter-ladder: a replica integrator precharged to -REF and a StrongARM.
*
* Ports: VDD VSS REFP REFN VCM IB5 R0..R4 (trial code, R0 = LSB) RESET CMP_CLK CMP
* Param: CNOM_REP, the replica bank's nominal capacitance (set once at tt, with the ladder's CSCALE, so that
*        the replica crosses zero after 400 ns half an LSB above the code whose filter edge is 1 MHz:
*        design review R6).
*
* Per bit (architecture, "Calibration"; design review R2, R3):
*   RESET = 1 (2 clocks; 6 for the first bit): R_rep's inputs at VCM, so no reference current flows; the
*     op-amp in unity gain (OP to its own input), storing its offset on the virtual grounds; the bank's
*     top plates (CTP, CTN) disconnected from the outputs and precharged to REFN and REFP, so each bank
*     holds -(REFP-REFN)/2 against its virtual ground.
*   RESET = 0 (8 clocks): the tops join the outputs, R_rep's inputs go to REFN (P side) and REFP (N side);
*     CTP-CTN starts at -0.8 V and ramps up at 0.8 V/(R_rep*C_rep), crossing zero at T = R_rep*C_rep.
*   CMP_CLK rises at the edge ending the 8th clock (T = 400 ns): the StrongARM judges the sign of CTP-CTN,
*     read at the bank's top plate (not at the op-amp output) so the output switch's I*Ron is not seen.
*     CMP = 1: CTP > CTN, RC too small, the search keeps the bit (more capacitance).
*
* Sizes (tgate: LVT transmission gate, Ron ~ 3.2 kOhm*um at mid-rail, 6.9 kOhm*um at 1.3 V, tt):
*   R_rep = 4 runits = 120 kOhm: one unit's 3-sigma mismatch (0.56 %) would exceed the 0.5 % matching share
*     (R3); C_rep = 400 ns / 120 k = 3.33 pF at t0.
*   REF input switches WN = WP = 40 um: < 0.2 kOhm in series with 120 kOhm (< 0.15 % of R_rep, carried by
*     the reference current during the whole integration).
*   precharge switches 10 um: Ron*C_rep(code 31, 4.8 pF) ~ 1.5 ns at tt, <= 7 ns at ss_cold (R3).
*   output switches 20 um: carry 3.3 uA, i.e. < 1 mV of I*Ron, not seen by the comparator (reads CTP).
*   feedback (unity-gain) switches 20 um: the precharge current flows through them too (5.6 kOhm*um at mid-rail,
*     ss_cold: 31 ns with 4 um, 6 ns with 20 um, for the code-31 bank); both sides alike, so their charge
*     injection is common mode.
*   VCM input switches 4 um: no current flows through them at the end of reset.
* The replica bank is the filter's less half an LSB (FIX = 0.70 - 0.65/62): the search's truncation then
* rounds to the nearest filter code (the 1.5 % half-step of the edge budget).

.subckt sensor VDD VSS REFP REFN VCM IB5 R0 R1 R2 R3 R4 RESET CMP_CLK CMP CNOM_REP=3.545p
* RESET's complement, for the switches closed while integrating (min-size static inverter)
XIP RESETB RESET VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XIN RESETB RESET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15

* the replica op-amp: INP = B (N-side virtual ground), INN = A (P-side), outputs OP/ON; IB5 is on only
* while a search runs (SENSE_EN gates it in the bias cell)
XO VDD VSS B A OP ON VCM IB5 ota

* R_rep, 4 runits a side, from the switched inputs RIP/RIN to the virtual grounds
XRP1 RIP rp1 VSS runit
XRP2 rp1 rp2 VSS runit
XRP3 rp2 rp3 VSS runit
XRP4 rp3 A VSS runit
XRN1 RIN rn1 VSS runit
XRN2 rn1 rn2 VSS runit
XRN3 rn2 rn3 VSS runit
XRN4 rn3 B VSS runit

* input switches: VCM during reset, the reference while integrating (crossed: REFN into the P side)
XSVP RIP VCM RESET VDD VSS tgate WN=4 WP=4
XSVN RIN VCM RESET VDD VSS tgate WN=4 WP=4
XSRP RIP REFN RESETB VDD VSS tgate WN=40 WP=40
XSRN RIN REFP RESETB VDD VSS tgate WN=40 WP=40

* the replica banks: top plate CTP/CTN, bottom plate on the virtual ground
XCP CTP A R0 R1 R2 R3 R4 VDD VSS trimbank CNOM={CNOM_REP} FIX=0.6895161
XCN CTN B R0 R1 R2 R3 R4 VDD VSS trimbank CNOM={CNOM_REP} FIX=0.6895161

* reset: unity gain, tops precharged to REFN / REFP
XSFP OP A RESET VDD VSS tgate WN=20 WP=20
XSFN ON B RESET VDD VSS tgate WN=20 WP=20
XSPP CTP REFN RESET VDD VSS tgate WN=10 WP=10
XSPN CTN REFP RESET VDD VSS tgate WN=10 WP=10
* integrate: tops to the outputs
XSOP CTP OP RESETB VDD VSS tgate WN=20 WP=20
XSON CTN ON RESETB VDD VSS tgate WN=20 WP=20

* the sign of CTP - CTN at CMP_CLK's rising edge
XCMP VDD VSS CMP_CLK CTP CTN CMP strongarm
.ends sensor
