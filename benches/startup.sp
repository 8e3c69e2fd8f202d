* startup: the filter and its bias with the supply ramped from 0 V
* Review case 1: op-amps whose inputs get their common mode only from other op-amp outputs can latch with
* every output at a rail.
.include spice/ladder.spice
* all nodes at 0 V (uic), VDD to {vdd} in 10 us
VDD VDD 0 pwl(0 0 10u {vdd})
XBIAS VDD 0 0 0 IB0 IB1 IB2 IB3 IB4 IB5 VCM bias
* the inputs follow VCM, as a driving stage would
EIP INP 0 VCM 0 1
EIN INN 0 VCM 0 1
* code 12 (the reset code): T2 and T3 high
XLAD VDD 0 INP INN OUTP OUTN VCM IB0 IB1 IB2 IB3 IB4 0 0 VDD VDD 0 0 ladder
CLP OUTP 0 2p
CLN OUTN 0 2p
.save v(vcm) v(xlad.y1p) v(xlad.y1n) v(xlad.y2p) v(xlad.y2n) v(xlad.y3p) v(xlad.y3n) v(xlad.y4p)
+ v(xlad.y4n) v(outp) v(outn) v(vdd)
.control
set num_threads=1
tran 20n 40u 0 50n uic
* at 40 us, the ten op-amp outputs' worst distance from VCM
meas tran e0 find v(xlad.y1p) at=40u
meas tran e1 find v(xlad.y1n) at=40u
meas tran e2 find v(xlad.y2p) at=40u
meas tran e3 find v(xlad.y2n) at=40u
meas tran e4 find v(xlad.y3p) at=40u
meas tran e5 find v(xlad.y3n) at=40u
meas tran e6 find v(xlad.y4p) at=40u
meas tran e7 find v(xlad.y4n) at=40u
meas tran e8 find v(outp) at=40u
meas tran e9 find v(outn) at=40u
meas tran vcm_end find v(vcm) at=40u
compose ends values $&e0 $&e1 $&e2 $&e3 $&e4 $&e5 $&e6 $&e7 $&e8 $&e9
let settle_err_mv = vecmax(abs(ends - vcm_end)) * 1e3
echo "settle_err_mv = $&settle_err_mv"
echo "vcm_end_v = $&vcm_end"
quit
.endc
.end
