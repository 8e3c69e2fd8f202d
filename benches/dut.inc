* The whole circuit on its bench, shared by the cal, noise, hd3 and power decks.
* Params: code and ten (FORCE code and TEST_EN), amp (1 kHz..: sine amplitude, V differential peak-to-peak
* at fin), clkon (1: the 20 MHz clock runs). CAL rises at 60 ns, 15 ns before a clock edge; RST_N at 20 ns.
.include spice/colter_ladder.spice
.param code=0 ten=0 amp=0 fin=200k clkon=1
VDD VDD 0 {vdd}
VSS VSS 0 0
* differential input about VCM: 0.5 V AC a side for .ac (1 V differential), a sine for the transient
EICM icm 0 VCM 0 1
VIP INP icm dc 0 ac 0.5 sin(0 {amp/4} {fin})
VIN INN icm dc 0 ac -0.5 sin(0 {-amp/4} {fin})
VREFP REFP 0 {vdd/2+0.4}
VREFN REFN 0 {vdd/2-0.4}
VCLK CLK 0 pulse(0 {vdd*clkon} 25n 0.2n 0.2n 24.8n 50n)
VRST RST_N 0 pwl(0 0 20n 0 20.2n {vdd})
VCAL CAL 0 pwl(0 0 60n 0 60.2n {vdd})
VTE TEST_EN 0 {vdd*ten}
VF0 FORCE0 0 {vdd*(floor(code/1)-2*floor(code/2))}
VF1 FORCE1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VF2 FORCE2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VF3 FORCE3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VF4 FORCE4 0 {vdd*(floor(code/16)-2*floor(code/32))}
* outputs loaded with 2 pF each to VSS (architecture, top cell)
CLP OUTP 0 2p
CLN OUTN 0 2p
XDUT VDD VSS INP INN OUTP OUTN VCM REFP REFN CLK RST_N CAL TEST_EN
+ FORCE0 FORCE1 FORCE2 FORCE3 FORCE4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ SENSED0 SENSED1 SENSED2 SENSED3 SENSED4 DONE colter_ladder
