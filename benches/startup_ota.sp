* startup_ota: two otas wired as the ladder's int1 and int2, from 0 V and from every node at VDD
* Each op-amp's inputs get their common mode only from op-amp outputs through the ladder's resistors.
.option num_threads=1
* ---- start A: all nodes at 0 V (uic), VDD ramps 0 -> {vdd} in 10 us ----
* bias: ideal 10 uA into each IB from the supply node; VCM from a divider with 20 pF decoupling
VDDA VDDA 0 pwl(0 0 10u {vdd})
RDA1 VDDA VCMA 100k
RDA2 VCMA 0 100k
CDA VCMA 0 20p
IBA1 VDDA IBA1 10u
IBA2 VDDA IBA2 10u
XA1 VDDA 0 BA1 AA1 YA1P YA1N VCMA IBA1 ota
XA2 VDDA 0 BA2 AA2 YA2P YA2N VCMA IBA2 ota
* int1: -y2 (4 units), -y1 (7 units, the source termination), C1 4.0 pF
RA12P YA2P AA1 40k
RA12N YA2N BA1 40k
RA11P YA1P AA1 70k
RA11N YA1N BA1 70k
CA1P YA1P AA1 4.0p
CA1N YA1N BA1 4.0p
* int2: +y1 (3 units), C2 9.7 pF, lossless
RA21P YA1N AA2 30k
RA21N YA1P BA2 30k
CA2P YA2P AA2 9.7p
CA2N YA2N BA2 9.7p
* ---- start B: VDD at {vdd} from t = 0, every node of the pair at VDD, inner ota nodes included ----
VDDB VDDB 0 {vdd}
RDB1 VDDB VCMB 100k
RDB2 VCMB 0 100k
CDB VCMB 0 20p
IBB1 VDDB IBB1 10u
IBB2 VDDB IBB2 10u
XB1 VDDB 0 BB1 AB1 YB1P YB1N VCMB IBB1 ota
XB2 VDDB 0 BB2 AB2 YB2P YB2N VCMB IBB2 ota
RB12P YB2P AB1 40k
RB12N YB2N BB1 40k
RB11P YB1P AB1 70k
RB11N YB1N BB1 70k
CB1P YB1P AB1 4.0p
CB1N YB1N BB1 4.0p
RB21P YB1N AB2 30k
RB21N YB1P BB2 30k
CB2P YB2P AB2 9.7p
CB2N YB2N BB2 9.7p
.ic v(vcmb)={vdd} v(ibb1)={vdd} v(ibb2)={vdd} v(ab1)={vdd} v(bb1)={vdd} v(ab2)={vdd} v(bb2)={vdd}
+ v(yb1p)={vdd} v(yb1n)={vdd} v(yb2p)={vdd} v(yb2n)={vdd}
+ v(xb1.d1)={vdd} v(xb1.d2)={vdd} v(xb1.vbs)={vdd} v(xb1.g7)={vdd} v(xb1.g8)={vdd} v(xb1.nc)={vdd}
+ v(xb1.ca)={vdd} v(xb1.cb)={vdd} v(xb1.ct)={vdd} v(xb1.tail)={vdd} v(xb1.z1)={vdd} v(xb1.z2)={vdd}
+ v(xb1.vcms)={vdd}
+ v(xb2.d1)={vdd} v(xb2.d2)={vdd} v(xb2.vbs)={vdd} v(xb2.g7)={vdd} v(xb2.g8)={vdd} v(xb2.nc)={vdd}
+ v(xb2.ca)={vdd} v(xb2.cb)={vdd} v(xb2.ct)={vdd} v(xb2.tail)={vdd} v(xb2.z1)={vdd} v(xb2.z2)={vdd}
+ v(xb2.vcms)={vdd}
.save v(vcma) v(ya1p) v(ya1n) v(ya2p) v(ya2n) v(vcmb) v(yb1p) v(yb1n) v(yb2p) v(yb2n)
.control
set num_threads=1
tran 20n 40u 0 50n uic
* at 40 us, the worst |output - VCM| of each start's four outputs, and the worse of the two
meas tran a0 find v(ya1p) at=40u
meas tran a1 find v(ya1n) at=40u
meas tran a2 find v(ya2p) at=40u
meas tran a3 find v(ya2n) at=40u
meas tran vcma_end find v(vcma) at=40u
meas tran b0 find v(yb1p) at=40u
meas tran b1 find v(yb1n) at=40u
meas tran b2 find v(yb2p) at=40u
meas tran b3 find v(yb2n) at=40u
meas tran vcmb_end find v(vcmb) at=40u
compose enda values $&a0 $&a1 $&a2 $&a3
compose endb values $&b0 $&b1 $&b2 $&b3
let settle_err_a_mv = vecmax(abs(enda - vcma_end)) * 1e3
let settle_err_b_mv = vecmax(abs(endb - vcmb_end)) * 1e3
let settle_err_mv = max(settle_err_a_mv, settle_err_b_mv)
echo "settle_err_a_mv = $&settle_err_a_mv"
echo "settle_err_b_mv = $&settle_err_b_mv"
echo "settle_err_mv = $&settle_err_mv"
.endc
.end
