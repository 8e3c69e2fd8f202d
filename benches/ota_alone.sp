* ota_alone: the ota by itself, ideal 10 uA into IB, int3's load
.option num_threads=1
VDD VDD 0 {vdd}
VCM VCM 0 {vdd/2}
* IB is sourced from VDD by the bias cell's PMOS mirror: here an ideal 10 uA into the pin
IIB VDD IB 10u
XDUT VDD 0 INP INN OUTP OUTN VCM IB ota
* DC through 1 GOhm, AC through 1 F, as in benches/ota.sp
RFP OUTP INN 1e9
RFN OUTN INP 1e9
CIP INP IP 1
CIN INN IN 1
VIP IP VCM dc 0 ac 0.5
VIN IN VCM dc 0 ac -0.5
* load a side: int3 at trim code 31
CLP OUTP 0 18.2p
CLN OUTN 0 18.2p
RLP OUTP VCM 15k
RLN OUTN VCM 15k
.save v(outp) v(outn) v(inp) v(inn) v(ib) v(vcm)
.control
set num_threads=1
op
let ocm_err_mv = ((v(outp) + v(outn))/2 - v(vcm)) * 1000
let ib_v = v(ib)
print ocm_err_mv ib_v
ac dec 50 1 1G
let g = v(outp) - v(outn)
let gdb = db(g)
let gph = 180 * cph(g) / pi
meas ac a0_db find gdb at=10
meas ac fu when gdb=0
meas ac phu find gph at=fu
let gbw_mhz = fu / 1e6
let pm_deg = 180 + phu
print a0_db gbw_mhz pm_deg
.endc
.end
