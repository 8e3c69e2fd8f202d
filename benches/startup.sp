* startup: the filter and its bias with the supply ramped from 0 V, in the 1 MHz and the 2 MHz mode
* Review case 1: op-amps whose inputs get their common mode only from other op-amp outputs can latch with
* every output at a rail.
.include spice/ladder.spice
* all nodes at 0 V (uic), VDD to {vdd} in 10 us
VDD VDD 0 pwl(0 0 10u {vdd})
* BW2 follows the supply, with the gain set by the control block (0: 1 MHz mode, 1: 2 MHz mode)
EBW BW2 0 VDD 0 0
XBIAS VDD 0 0 BW2 IB0 IB1 IB2 IB3 IB4 IB5 VCM bias
* the inputs follow VCM, as a driving stage would
EIP INP 0 VCM 0 1
EIN INN 0 VCM 0 1
* code 12 (the reset code): T2 and T3 high
XLAD VDD 0 INP INN OUTP OUTN VCM IB0 IB1 IB2 IB3 IB4 0 0 VDD VDD 0 BW2 ladder
CLP OUTP 0 2p
CLN OUTN 0 2p
.save v(vcm) v(xlad.y1p) v(xlad.y1n) v(xlad.y2p) v(xlad.y2n) v(xlad.y3p) v(xlad.y3n) v(xlad.y4p)
+ v(xlad.y4n) v(outp) v(outn) v(vdd)
.control
set num_threads=1

* ==== 1 MHz mode (BW2 = 0) ====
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

* ==== 2 MHz mode (BW2 = 1): the same ramp from 0 V ====
alter @ebw[gain] = 1
tran 20n 40u 0 50n uic
meas tran f0 find v(xlad.y1p) at=40u
meas tran f1 find v(xlad.y1n) at=40u
meas tran f2 find v(xlad.y2p) at=40u
meas tran f3 find v(xlad.y2n) at=40u
meas tran f4 find v(xlad.y3p) at=40u
meas tran f5 find v(xlad.y3n) at=40u
meas tran f6 find v(xlad.y4p) at=40u
meas tran f7 find v(xlad.y4n) at=40u
meas tran f8 find v(outp) at=40u
meas tran f9 find v(outn) at=40u
meas tran vcm2_end find v(vcm) at=40u
compose ends2 values $&f0 $&f1 $&f2 $&f3 $&f4 $&f5 $&f6 $&f7 $&f8 $&f9
let settle_err2_mv = vecmax(abs(ends2 - vcm2_end)) * 1e3
echo "settle_err2_mv = $&settle_err2_mv"
echo "vcm2_end_v = $&vcm2_end"
quit
.endc
.end
