* strongarm_alone: the comparator by itself, its offset by bisection and its decision time at 1 mV overdrive
.option num_threads=1
.param vcm={vdd/2} vprev=-10m vd=0
VDD VDD 0 {vdd}
* clock: 20 MHz as the trim search's, edges at 25 ns and 75 ns, 100 ps edges, high 25 ns (evaluate)
VCLK CLK 0 PULSE(0 {vdd} 24.95n 100p 100p 24.9n 50n)
* input difference: vprev for the decision at 25 ns, so that OUT leaves a known state, then vd for the one at 75 ns
VVD VD 0 PWL(0 {vprev} 50n {vprev} 50.1n {vd})
EP INP 0 VOL = 'vcm + 0.5*v(VD)'
EN INN 0 VOL = 'vcm - 0.5*v(VD)'
XDUT VDD 0 CLK INP INN OUT strongarm
* a logic load on OUT
COUT OUT 0 5f
.control
set num_threads=1
save v(out) v(clk) v(vdd)

* bracket the offset: OUT must be 0 at -5 mV and 1 at +5 mV
set lo = -5e-3
set hi = 5e-3
foreach vx $lo $hi
  alterparam vd = $vx
  reset
  tran 0.02n 99.9n
  meas tran vout FIND v(out) AT=99.5n
  let up = vout gt v(vdd)[0]/2
  let want = $vx gt 0
  if up ne want
    echo "strongarm_alone: OUT is $&up at $vx V, no bracket of the offset"
    quit 1
  end
end

* bisect: 10 halvings of 10 mV leave 9.8 uV
repeat 10
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam vd = $mid
  reset
  tran 0.02n 99.9n
  meas tran vout FIND v(out) AT=99.5n
  if vout gt v(vdd)[0]/2
    set hi = $mid
  else
    set lo = $mid
  end
end
let offset_mv = 1000*($lo + $hi)/2
let resolution_mv = 1000*($hi - $lo)
set os = "$&offset_mv"
print offset_mv resolution_mv

* decision time, CLK rising to OUT crossing VDD/2, at 1 mV overdrive about the offset, OUT rising then falling
let vx = $os*1e-3 - 10e-3
alterparam vprev = $&vx
let vx = $os*1e-3 + 1e-3
alterparam vd = $&vx
reset
tran 0.02n 99.9n
let vhalf = v(vdd)[0]/2
meas tran tclk WHEN v(clk)=$&vhalf RISE=2
meas tran tout WHEN v(out)=$&vhalf RISE=1 FROM=60n
let rise_ns = (tout - tclk)*1e9
set rise = "$&rise_ns"

let vx = $os*1e-3 + 10e-3
alterparam vprev = $&vx
let vx = $os*1e-3 - 1e-3
alterparam vd = $&vx
reset
tran 0.02n 99.9n
let vhalf = v(vdd)[0]/2
meas tran tclk WHEN v(clk)=$&vhalf RISE=2
meas tran tout WHEN v(out)=$&vhalf FALL=1 FROM=60n
let fall_ns = (tout - tclk)*1e9
let rise_ns = $rise
let delay_ns = fall_ns
if rise_ns gt fall_ns
  let delay_ns = rise_ns
end
print rise_ns fall_ns delay_ns
.endc
.end
