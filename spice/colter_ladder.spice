* colter_ladder: calibrated fifth-order elliptic active-RC low-pass filter, 1 MHz edge (the whole circuit).
*
* Ports (architecture, "Top cell"): VDD VSS | INP INN (differential in, CM = VCM) | OUTP OUTN | VCM (VDD/2
* out) | REFP REFN (bench reference, 0.8 V differential about VCM) | CLK (20 MHz) | RST_N | CAL |
* TEST_EN FORCE0..4 | TRIM0..4 (code applied to the filter) | SENSED0..4 (last search's result) | DONE.
* The filter's capacitor scale and lead capacitance are the ladder's defaults, the replica's bank the
* sensor's: all set once at the typical corner so that t0 ~ 0.94 (design review R1, R6, R7).
.include ladder.spice
.include sensor.spice

.subckt colter_ladder VDD VSS INP INN OUTP OUTN VCM REFP REFN CLK RST_N CAL TEST_EN
+ FORCE0 FORCE1 FORCE2 FORCE3 FORCE4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ SENSED0 SENSED1 SENSED2 SENSED3 SENSED4 DONE
* bias: IB0..IB4 to the filter's op-amps, IB5 to the replica's, on only while a search runs (SENSE_EN)
XBIAS VDD VSS SENSE_EN IB0 IB1 IB2 IB3 IB4 IB5 VCM bias
* the filter, on the applied code TRIM
XLAD VDD VSS INP INN OUTP OUTN VCM IB0 IB1 IB2 IB3 IB4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ladder
* the RC sensor, on the trial code REP
XSEN VDD VSS REFP REFN VCM IB5 REP0 REP1 REP2 REP3 REP4 RESET CMP_CLK CMP sensor
* the trim search (sky130_fd_sc_hd gates, synthesised from logic/trim_sar.sv)
XSAR VDD VSS CLK RST_N CAL TEST_EN FORCE0 FORCE1 FORCE2 FORCE3 FORCE4 CMP
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SENSED0 SENSED1 SENSED2 SENSED3 SENSED4
+ REP0 REP1 REP2 REP3 REP4 RESET CMP_CLK SENSE_EN DONE trim_sar
.ends colter_ladder
