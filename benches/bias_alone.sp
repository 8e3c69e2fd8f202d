* bias_alone: the extracted bias cell beside its schematic, each output into an ota's IB load
.option num_threads=1
.include build/xschem/bias_sch.spice
* VDD ramps from 0 V in 10 us in the transient (as benches/startup.sp); the operating points take {vdd}
VDD VDD 0 dc {vdd} pwl(0 0 10u {vdd})
* BW2 follows VDD with the gain set below (0: 1 MHz mode, 1: 2 MHz mode); EN5 high
EBW BW2 0 VDD 0 0
XBIAS VDD 0 VDD BW2 A0 A1 A2 A3 A4 A5 VCMA bias
XSCH VDD 0 VDD BW2 B0 B1 B2 B3 B4 B5 VCMB bias_sch
.include spice/bias_start.inc
.nodeset v(xsch.vbn)={ns_vbn} v(xsch.vbnc)={ns_vbnc} v(xsch.vbp)={ns_vbp} v(xsch.vbpc)={ns_vbpc}
.nodeset v(xsch.n1)={ns_n1} v(xsch.n2)={ns_n2} v(xsch.sr)={ns_sr}
.nodeset v(xsch.a3)={ns_o} v(xsch.a4)={ns_o} v(xsch.ob)={ns_o}
.nodeset v(xsch.o0)={ns_o} v(xsch.o1)={ns_o} v(xsch.o2)={ns_o} v(xsch.o3)={ns_o} v(xsch.o4)={ns_o}

* an ota's IB pin: the diode MNB and the gates of MT, MCT, MB1 and MB2 (drains on VSS: gate load only)
.subckt ibload IB VSS
XMNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2
XMT VSS IB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=40 nf=8
XMCT VSS IB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=24 nf=6
XMB1 VSS IB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2
XMB2 VSS IB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2
.ends ibload

* each output through its own ammeter
VA0 A0 LA0 0
VA1 A1 LA1 0
VA2 A2 LA2 0
VA3 A3 LA3 0
VA4 A4 LA4 0
VA5 A5 LA5 0
VB0 B0 LB0 0
VB1 B1 LB1 0
VB2 B2 LB2 0
VB3 B3 LB3 0
VB4 B4 LB4 0
VB5 B5 LB5 0
XLA0 LA0 0 ibload
XLA1 LA1 0 ibload
XLA2 LA2 0 ibload
XLA3 LA3 0 ibload
XLA4 LA4 0 ibload
XLA5 LA5 0 ibload
XLB0 LB0 0 ibload
XLB1 LB1 0 ibload
XLB2 LB2 0 ibload
XLB3 LB3 0 ibload
XLB4 LB4 0 ibload
XLB5 LB5 0 ibload
.save v(vdd) v(vcma) v(vcmb) i(va0) i(va1) i(va2) i(va3) i(va4) i(va5) i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5)
.control
set num_threads=1

* outputs of the extracted cell against the schematic's, BW2 low
op
let ib_ua = i(va0) * 1e6
let ib_sch_ua = i(vb0) * 1e6
let ib0_err_pct = (i(va0) / i(vb0) - 1) * 100
let ib1_err_pct = (i(va1) / i(vb1) - 1) * 100
let ib2_err_pct = (i(va2) / i(vb2) - 1) * 100
let ib3_err_pct = (i(va3) / i(vb3) - 1) * 100
let ib4_err_pct = (i(va4) / i(vb4) - 1) * 100
let ib5_err_pct = (i(va5) / i(vb5) - 1) * 100
let vcm_v = v(vcma)
print ib_ua ib_sch_ua ib0_err_pct ib1_err_pct ib2_err_pct ib3_err_pct ib4_err_pct ib5_err_pct vcm_v
compose errs values ($&ib0_err_pct) ($&ib1_err_pct) ($&ib2_err_pct) ($&ib3_err_pct) ($&ib4_err_pct) ($&ib5_err_pct)
let err1 = vecmax(abs(errs))
* keep what the later plots need as variables
set ib0op = $&i(va0)
set ib0op_sch = $&i(vb0)
set err1 = $&err1

* BW2 high: IB0..IB4 raised 1.8 times
alter @ebw[gain] = 1
op
let ib2_ua = i(va0) * 1e6
let ib0_err2_pct = (i(va0) / i(vb0) - 1) * 100
let ib1_err2_pct = (i(va1) / i(vb1) - 1) * 100
let ib2_err2_pct = (i(va2) / i(vb2) - 1) * 100
let ib3_err2_pct = (i(va3) / i(vb3) - 1) * 100
let ib4_err2_pct = (i(va4) / i(vb4) - 1) * 100
set ib0op2 = $&i(va0)
print ib2_ua ib0_err2_pct ib1_err2_pct ib2_err2_pct ib3_err2_pct ib4_err2_pct
compose errs values ($err1) ($&ib0_err2_pct) ($&ib1_err2_pct) ($&ib2_err2_pct) ($&ib3_err2_pct) ($&ib4_err2_pct)
let ib_err_pct = vecmax(abs(errs))
echo "ib_err_pct = $&ib_err_pct"

* start-up from 0 V, BW2 low then high: the last time IB0 is 3 % or more off its operating point; a run
* that ends outside 3 % reports its whole length, 60 us
alter @ebw[gain] = 0
tran 20n 60u 0 50n uic
let dev = abs(i(va0) / $ib0op - 1)
let dev_sch = abs(i(vb0) / $ib0op_sch - 1)
meas tran startup_s when dev=0.03 cross=last
meas tran startup_sch_s when dev_sch=0.03 cross=last
meas tran dev_end find dev at=60u
meas tran dev_sch_end find dev_sch at=60u
let startup_us = startup_s * 1e6
let startup_sch_us = startup_sch_s * 1e6
if dev_end > 0.03
  let startup_us = 60
end
if dev_sch_end > 0.03
  let startup_sch_us = 60
end
let end_err_pct = dev_end * 100
echo "startup_us = $&startup_us"
echo "startup_sch_us = $&startup_sch_us"
echo "end_err_pct = $&end_err_pct"

alter @ebw[gain] = 1
tran 20n 60u 0 50n uic
let dev2 = abs(i(va0) / $ib0op2 - 1)
meas tran startup2_s when dev2=0.03 cross=last
meas tran dev2_end find dev2 at=60u
let startup2_us = startup2_s * 1e6
if dev2_end > 0.03
  let startup2_us = 60
end
let end_err2_pct = dev2_end * 100
echo "startup2_us = $&startup2_us"
echo "end_err2_pct = $&end_err2_pct"
quit
.endc
.end
