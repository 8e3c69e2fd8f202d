* model_ladder: the transistor filter's response at the code `code` (set by measure/model_bench.py), for the model bench
* The ladder with its bias cell, its trim bus tied to the code, 2 pF a side at the outputs (as benches/peaks.sp);
* 10 kHz to 3 MHz, 200 points a decade, written to ladder_ac.dat for measure/filtermeas.py's edge; then BW2
* high, 10 kHz to 6 MHz, written to ladder_ac2.dat.
.include spice/ladder.spice
.option num_threads=1
VDD VDD 0 {vdd}
VBW BW2 0 0
XBIAS VDD 0 0 BW2 IB0 IB1 IB2 IB3 IB4 IB5 VCM bias
.include spice/bias_start.inc
EICM ICM 0 VCM 0 1
VIP INP ICM dc 0 ac 0.5
VIN INN ICM dc 0 ac -0.5
VT0 T0 0 {vdd*(floor(code/1)-2*floor(code/2))}
VT1 T1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 T2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT3 T3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VT4 T4 0 {vdd*(floor(code/16)-2*floor(code/32))}
XLAD VDD 0 INP INN OUTP OUTN VCM IB0 IB1 IB2 IB3 IB4 T0 T1 T2 T3 T4 BW2 ladder
CLP OUTP 0 2p
CLN OUTN 0 2p
.save v(outp) v(outn)
.control
set num_threads=1
ac dec 200 10k 3meg
wrdata ladder_ac.dat vdb(outp,outn)
* the 2 MHz mode
let vhigh = @vdd[dc]
alter vbw dc = $&vhigh
ac dec 200 10k 6meg
wrdata ladder_ac2.dat vdb(outp,outn)
.endc
.end
