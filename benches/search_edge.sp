* search_edge: the trim search alone on transistors with 2 ns clock edges, on a fine time step
.option klu
.param clock_edge=2n

* supply, clock, reset and CAL as in the whole circuit's bench
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 pulse(0 {vdd} 25n {clock_edge} {clock_edge} {25n-clock_edge} 50n)
VRST RST_N 0 pwl(0 0 50n 0 51n {vdd})
VCAL CAL 0 pwl(0 0 100n 0 101n {vdd})

* comparator tied high: every trial bit is kept, so the search must end at code 31
VTE TEST_EN 0 0
VCMP CMP 0 {vdd}

XSAR VDD VSS CLK RST_N CAL TEST_EN 0 0 0 0 0 CMP
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SENSED0 SENSED1 SENSED2 SENSED3 SENSED4
+ REP0 REP1 REP2 REP3 REP4 RESET CMP_CLK SENSE_EN DONE trim_sar

* wire loads of the top level
CWR0 REP0 VSS 50f
CWR1 REP1 VSS 50f
CWR2 REP2 VSS 50f
CWR3 REP3 VSS 50f
CWR4 REP4 VSS 50f
CWRS RESET VSS 50f
CWCK CMP_CLK VSS 50f

.control
set num_threads=1
* a largest step of 0.1 ns through every clock edge, whatever the step control would choose
tran 0.05n 3.275u 0 0.1n

* the record in the cal bench's layout, for measure/search_post.py
linearize v(clk) v(cal) v(done) v(sense_en) v(sensed0) v(sensed1) v(sensed2) v(sensed3) v(sensed4)
wrdata search_tran.dat v(clk) v(cal) v(done) v(sense_en) v(sensed0) v(sensed1) v(sensed2) v(sensed3) v(sensed4)
quit
.endc
.end
