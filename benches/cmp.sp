* cmp: strongarm input offset and decision delay, both inputs about VCM = vdd/2
.option num_threads=1
.param vcm={vdd/2} ph=0 os=0
VDD VDD 0 {vdd}
* clock: 20 MHz, first rising edge at 25 ns, 100 ps edges, high 25 ns (evaluate)
VCLK CLK 0 PULSE(0 {vdd} 24.95n 100p 100p 24.9n 50n)
* ramp: -20 mV at t = 0 to +20 mV at 10 us, 0.2 mV a decision (decision k at 25n + 50n*k sees -20m + 4m/us*t)
VRAMP RAMP 0 PWL(0 -20m 10u 20m)
* step for the delay run: offset - 10 mV (OUT = 0) until 50 ns, then offset + 1 mV (decisions at 25 ns and 75 ns)
VSTEP STEP 0 PWL(0 {os-10m} 50n {os-10m} 50.1n {os+1m})
BVD VD 0 V = (1-ph)*v(RAMP) + ph*v(STEP)
EP INP 0 VOL = 'vcm + 0.5*v(VD)'
EN INN 0 VOL = 'vcm - 0.5*v(VD)'
XDUT VDD 0 CLK INP INN OUT strongarm
* a logic load on OUT
COUT OUT 0 5f
.control
set num_threads=1

* offset: the ramp's input at the first 0 -> 1 flip of OUT, midway between the flipping decision and the
* one before; a flip outside the ramp fails the measure (no number)
save v(out) v(vd) v(clk) v(vdd)
tran 0.2n 10.2u
let vhalf = v(vdd)[0]/2
meas tran tflip WHEN v(out)=$&vhalf RISE=1 FROM=60n
* decision edges are at 25n + 50n*k; the flip was decided at the last edge before tflip
let kf = floor((tflip - 25n)/50n)
let tedge = 25n + 50n*kf
let vedge = -20m + 40m*tedge/10u
let osv = vedge - 0.1m
let offset_mv = 1000*osv
if kf < 2
  echo "cmp: OUT flipped at the first decisions: offset beyond -20 mV, no number"
  quit 1
end
print offset_mv

* delay at 1 mV overdrive (same sample), CLK rising to OUT rising: the run stops at 99.9 ns, before CLK
* falls (through the falling edge at 0.02 ns steps ngspice 45 stopped with "timestep too small" at
* 99.95 ns), so a decision later than 24.9 ns gives no number
alterparam ph=1
alterparam os=$&osv
reset
save v(out) v(clk) v(vdd)
tran 0.02n 99.9n
let vhalf2 = v(vdd)[0]/2
meas tran tout WHEN v(out)=$&vhalf2 RISE=1 FROM=75n
let delay_ns = (tout - 75n)*1e9
print delay_ns
.endc
.end
