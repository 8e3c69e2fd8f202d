* bank: every trimbank size in use, its capacitance TOP->BOT at every code, at this corner (design review F5)
.include benches/code.inc
.option num_threads=1
VDD VDD 0 {vdd}
VLO LO 0 0
VTOP TOP 0 dc {vdd/2} ac 1

* one size: a square MIM plate of CNOM (XR), one bank at code 0, one for each bit alone, one at code 31.
* TOP comes from one AC source; every BOT is held at VDD/2 (the virtual ground) by its own source, whose
* current is read.
.subckt bank_size TOP VDD LO CNOM=1p FIX=0.7
XR TOP BR sky130_fd_pr__cap_mim_m3_1 W={(sqrt(0.5776+8e15*CNOM)-0.76)/4+0.025} L={(sqrt(0.5776+8e15*CNOM)-0.76)/4+0.025} MF=1
VBR BR 0 {vdd/2}
X0 TOP B0 LO LO LO LO LO VDD 0 trimbank CNOM={CNOM} FIX={FIX}
VB0 B0 0 {vdd/2}
X1 TOP B1 VDD LO LO LO LO VDD 0 trimbank CNOM={CNOM} FIX={FIX}
VB1 B1 0 {vdd/2}
X2 TOP B2 LO VDD LO LO LO VDD 0 trimbank CNOM={CNOM} FIX={FIX}
VB2 B2 0 {vdd/2}
X4 TOP B4 LO LO VDD LO LO VDD 0 trimbank CNOM={CNOM} FIX={FIX}
VB4 B4 0 {vdd/2}
X8 TOP B8 LO LO LO VDD LO VDD 0 trimbank CNOM={CNOM} FIX={FIX}
VB8 B8 0 {vdd/2}
X16 TOP B16 LO LO LO LO VDD VDD 0 trimbank CNOM={CNOM} FIX={FIX}
VB16 B16 0 {vdd/2}
X31 TOP B31 VDD VDD VDD VDD VDD VDD 0 trimbank CNOM={CNOM} FIX={FIX}
VB31 B31 0 {vdd/2}
.ends

* integrators int1 to int5, CNOM = C/0.94*CSCALE at the ladder's CSCALE 0.9569
Xc1 TOP VDD LO bank_size CNOM=4.0570p FIX=0.7000000
Xc2 TOP VDD LO bank_size CNOM=9.8859p FIX=0.7000000
Xc3 TOP VDD LO bank_size CNOM=8.9277p FIX=0.7000000
Xc4 TOP VDD LO bank_size CNOM=3.0809p FIX=0.7000000
Xc5 TOP VDD LO bank_size CNOM=3.4219p FIX=0.7000000
* bridges: V3 into int1, V1 into int3, V5 into int3, V3 into int5
Xb13 TOP VDD LO bank_size CNOM=0.5557p FIX=0.7000000
Xb31 TOP VDD LO bank_size CNOM=0.7410p FIX=0.7000000
Xb35 TOP VDD LO bank_size CNOM=1.2550p FIX=0.7000000
Xb53 TOP VDD LO bank_size CNOM=2.1515p FIX=0.7000000
* replica at CNOM_REP 3.4717 pF (3.628 pF*CSCALE), its FIX 0.70 - 0.65/62
Xrep TOP VDD LO bank_size CNOM=3.4717p FIX=0.6895161

* the 2 MHz mode's twin gate of a 3-unit string (spice/ladder.spice, rtwin3: 17 units) at VCM: closed,
* 1 mV across it for its Ron; open, its capacitance on the virtual-ground side (design review M3)
XGC GA GB VDD VDD 0 tgate m=17
VGA GA 0 {vdd/2}
VGB GB 0 {vdd/2 - 1m}
XGO GOA GOB LO VDD 0 tgate m=17
VGOA GOA 0 {vdd/2}
VGOB GOB 0 dc {vdd/2} ac 1
XGK GKA GKB VDD VDD 0 tgate m=17
VGKA GKA 0 dc {vdd/2} ac 1
VGKB GKB 0 dc {vdd/2} ac 1

.control
set num_threads=1
op
* Ron as a share of the 3-unit string's 2 MHz resistance, 3 R_u/2 = 15 kOhm
let twin_ron_ohm = -1m / i(vga)
let twin_ron_pct = 100 * twin_ron_ohm / 15e3
print twin_ron_ohm twin_ron_pct
ac lin 1 1meg 1meg
let w = 2*pi*1e6
* the gate's capacitance to AC ground from its virtual-ground side, open, and from both sides together,
* closed (Ron ties them, so the whole of it hangs on the virtual ground)
let twin_c_open_ff = abs(imag(i(vgob)))/w*1e15
let twin_c_closed_ff = abs(imag(i(vgkb) + i(vgka)))/w*1e15
print twin_c_open_ff twin_c_closed_ff

* the 32 codes and their bits
let code = vector(32)
foreach k 0 1 2 3 4
  let bit$k = bit(code, $k)
end
let tl = 0.70 + code*0.65/31

* C = Im(I into BOT)/w at 1 MHz. Each bit's branch is independent of the others (TOP and BOT are forced),
* so C(code) = C(0) + the bits' increments: every code from seven banks, and c31_err_pct checks that sum
* against the code-31 bank. The ratio is against the plate of CNOM at this corner: the rows judge the
* trim law; the MIM's absolute spread is what the trim corrects.
foreach s c1 c2 c3 c4 c5 b13 b31 b35 b53 rep
  let cn = imag(i(v.x{$s}.vbr))/w
  let z = imag(i(v.x{$s}.vb0))/w
  let cc = z + bit0*(imag(i(v.x{$s}.vb1))/w - z) + bit1*(imag(i(v.x{$s}.vb2))/w - z) + bit2*(imag(i(v.x{$s}.vb4))/w - z) + bit3*(imag(i(v.x{$s}.vb8))/w - z) + bit4*(imag(i(v.x{$s}.vb16))/w - z)
  let r_{$s} = cc/cn
  let c31_err_pct_{$s} = 100*(cc[31]/(imag(i(v.x{$s}.vb31))/w) - 1)
end

* add the half LSB back to the replica, whose law is the filter's less half an LSB
let r_rep = r_rep + 0.65/62

* worst over the sizes, for the rows: ratio_c0 farthest from 0.70, ratio_c31 from 1.35, the least and largest
* neighbour step (% of CNOM)
let ratio_c0 = 0.70
let ratio_c31 = 1.35
let step_max_pct = 0
let step_min_pct = 100
let monotonic = 1
foreach s c1 c2 c3 c4 c5 b13 b31 b35 b53 rep
  let r = r_{$s}
  let ratio_c0_{$s} = r[0]
  let ratio_c31_{$s} = r[31]
  let d = r[1,31] - r[0,30]
  let step_max = 100*vecmax(d)
  let step_min = 100*vecmin(d)
  let step_max_pct_{$s} = step_max
  let step_min_pct_{$s} = step_min
  if abs(r[0] - 0.70) > abs(ratio_c0 - 0.70)
    let ratio_c0 = r[0]
  end
  if abs(r[31] - 1.35) > abs(ratio_c31 - 1.35)
    let ratio_c31 = r[31]
  end
  if step_max > step_max_pct
    let step_max_pct = step_max
  end
  if step_min < step_min_pct
    let step_min_pct = step_min
  end
end
if step_min_pct <= 0
  let monotonic = 0
end

* tracking against the integrators' mean at codes 0 and 31: the bridges' and the replica's tracking of the
* filter, and the largest |track|
let intsum = vector(32)*0
foreach s c1 c2 c3 c4 c5
  let intsum = intsum + r_{$s}/5
end
let track_max_pct = 0
foreach s c1 c2 c3 c4 c5 b13 b31 b35 b53 rep
  let tr = 100*((r_{$s}/tl)/(intsum/tl) - 1)
  let track_c0_{$s} = tr[0]
  let track_c31_{$s} = tr[31]
  if abs(tr[0]) > track_max_pct
    let track_max_pct = abs(tr[0])
  end
  if abs(tr[31]) > track_max_pct
    let track_max_pct = abs(tr[31])
  end
end

* each size's figures, then the worst
foreach s c1 c2 c3 c4 c5 b13 b31 b35 b53 rep
  print ratio_c0_{$s} ratio_c31_{$s} step_max_pct_{$s} track_c0_{$s} track_c31_{$s} c31_err_pct_{$s}
end
let track_rep_max_pct = abs(track_c0_rep)
if abs(track_c31_rep) > track_rep_max_pct
  let track_rep_max_pct = abs(track_c31_rep)
end
print ratio_c0 ratio_c31 step_max_pct step_min_pct monotonic track_max_pct track_rep_max_pct

* switch time constant of each bit: dY = Y(2^k) - Y(0) is that bit alone, a series R-C: Re/Im = w*Ron*C
ac lin 1 100meg 100meg
let w2 = 2*pi*100e6
let tau_sw_max_ns = 0
let tau_sw_min_ns = 1e9
foreach s c1 c2 c3 c4 c5 b13 b31 b35 b53 rep
  let tau_size = 0
  foreach b 1 2 4 8 16
    let dy = i(v.x{$s}.vb{$b}) - i(v.x{$s}.vb0)
    let tau = 1e9*real(dy)/imag(dy)/w2
    if tau > tau_size
      let tau_size = tau
    end
    if tau > tau_sw_max_ns
      let tau_sw_max_ns = tau
    end
    if tau < tau_sw_min_ns
      let tau_sw_min_ns = tau
    end
  end
  let tau_sw_ns_{$s} = tau_size
end
print tau_sw_ns_c1 tau_sw_ns_c2 tau_sw_ns_c3 tau_sw_ns_c4 tau_sw_ns_c5 tau_sw_ns_b13 tau_sw_ns_b31 tau_sw_ns_b35 tau_sw_ns_b53 tau_sw_ns_rep
print tau_sw_max_ns tau_sw_min_ns
.endc
.end
