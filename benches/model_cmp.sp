* model_cmp: the strongarm's input offset at this corner for the real-number model, benches/cmp.sp's first run
* The differential input ramps -20 mV -> +20 mV over 200 clocks of 20 MHz (0.2 mV a decision); cmp_offset_mv is
* the input midway between the clock that first flips OUT 0 -> 1 and the one before. No flip: no number.
.option num_threads=1
.param vcm={vdd/2}
VDD VDD 0 {vdd}
VCLK CLK 0 PULSE(0 {vdd} 24.95n 100p 100p 24.9n 50n)
VRAMP RAMP 0 PWL(0 -20m 10u 20m)
EP INP 0 VOL = 'vcm + 0.5*v(RAMP)'
EN INN 0 VOL = 'vcm - 0.5*v(RAMP)'
XDUT VDD 0 CLK INP INN OUT strongarm
COUT OUT 0 5f
.control
set num_threads=1
save v(out) v(vdd)
tran 0.2n 10.2u
let vhalf = v(vdd)[0]/2
meas tran tflip WHEN v(out)=$&vhalf RISE=1 FROM=60n
let kf = floor((tflip - 25n)/50n)
let cmp_offset_mv = 1000*(-20m + 40m*(25n + 50n*kf)/10u - 0.1m)
if kf < 2
  echo "model_cmp: OUT flipped at the first decisions: offset beyond -20 mV, no number"
  quit 1
end
print cmp_offset_mv
.endc
.end
