* colter_ladder: the calibrated fifth-order elliptic low-pass filter, 1 MHz edge (the whole circuit)
.include ladder.spice
.include sensor.spice

* CSCALE scales every capacitor of the filter and of the replica alike, set once at the typical corner for
* t0 (design review R1, R6)
.subckt colter_ladder VDD VSS INP INN OUTP OUTN VCM REFP REFN CLK RST_N CAL TEST_EN
+ FORCE0 FORCE1 FORCE2 FORCE3 FORCE4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ SENSED0 SENSED1 SENSED2 SENSED3 SENSED4 DONE BW2 CSCALE=0.9569

* bias: IB0..IB4 to the filter's op-amps, IB5 to the replica's, on only while a search runs
XBIAS VDD VSS SENSE_EN BW2 IB0 IB1 IB2 IB3 IB4 IB5 VCM bias
.include bias_start.inc

* the filter, on the applied code TRIM
XLAD VDD VSS INP INN OUTP OUTN VCM IB0 IB1 IB2 IB3 IB4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BW2 ladder CSCALE={CSCALE}

* the RC sensor, on the trial code REP; its bank, 3.628 pF per unit of CSCALE, crosses at 400 ns with R_rep
* half an LSB above the code whose edge is 1 MHz
XSEN VDD VSS REFP REFN VCM IB5 REP0 REP1 REP2 REP3 REP4 RESET CMP_CLK CMP SENSE_EN sensor
+ CNOM_REP={3.628p*CSCALE}

* the trim search (sky130_fd_sc_hd gates, synthesised from logic/trim_sar.sv)
XSAR VDD VSS CLK RST_N CAL TEST_EN FORCE0 FORCE1 FORCE2 FORCE3 FORCE4 CMP
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SENSED0 SENSED1 SENSED2 SENSED3 SENSED4
+ REP0 REP1 REP2 REP3 REP4 RESET CMP_CLK SENSE_EN DONE trim_sar

* wire loads (the ladder's rule: 500 um, 50 fF, for a net between blocks; the ladder loads the trim bus):
* the trial bus, the replica's bias and the comparator's clock and decision
CWR0 REP0 VSS 50f
CWR1 REP1 VSS 50f
CWR2 REP2 VSS 50f
CWR3 REP3 VSS 50f
CWR4 REP4 VSS 50f
CWRS RESET VSS 50f
CWCK CMP_CLK VSS 50f
CWCM CMP VSS 50f
CWB5 IB5 VSS 50f
.ends colter_ladder
