* bank: every trimbank size in use, its capacitance TOP->BOT at every code, at this corner (design review F5)
.include benches/code.inc
.option num_threads=1
VDD VDD 0 {vdd}
VLO LO 0 0
VTOP TOP 0 dc {vdd/2} ac 1

* each size: a square MIM plate of CNOM (XR), one bank at code 0, one for each bit alone, one at code 31;
* TOP on one AC source, BOT held at VDD/2 (the virtual ground). CNOM: the ladder's banks at CSCALE 0.9711
* (C/0.94*CSCALE), the replica at CNOM_REP 3.534 pF
* c1: int1, CNOM 4.1172 pF
XRc1 TOP BRc1 sky130_fd_pr__cap_mim_m3_1 W={(sqrt(0.5776+8e15*4.1172p)-0.76)/4+0.025} L={(sqrt(0.5776+8e15*4.1172p)-0.76)/4+0.025} MF=1
VBRc1 BRc1 0 {vdd/2}
Xc1_0 TOP Bc1_0 LO LO LO LO LO VDD 0 trimbank CNOM=4.1172p FIX=0.7000000
VBc1_0 Bc1_0 0 {vdd/2}
Xc1_1 TOP Bc1_1 VDD LO LO LO LO VDD 0 trimbank CNOM=4.1172p FIX=0.7000000
VBc1_1 Bc1_1 0 {vdd/2}
Xc1_2 TOP Bc1_2 LO VDD LO LO LO VDD 0 trimbank CNOM=4.1172p FIX=0.7000000
VBc1_2 Bc1_2 0 {vdd/2}
Xc1_4 TOP Bc1_4 LO LO VDD LO LO VDD 0 trimbank CNOM=4.1172p FIX=0.7000000
VBc1_4 Bc1_4 0 {vdd/2}
Xc1_8 TOP Bc1_8 LO LO LO VDD LO VDD 0 trimbank CNOM=4.1172p FIX=0.7000000
VBc1_8 Bc1_8 0 {vdd/2}
Xc1_16 TOP Bc1_16 LO LO LO LO VDD VDD 0 trimbank CNOM=4.1172p FIX=0.7000000
VBc1_16 Bc1_16 0 {vdd/2}
Xc1_31 TOP Bc1_31 VDD VDD VDD VDD VDD VDD 0 trimbank CNOM=4.1172p FIX=0.7000000
VBc1_31 Bc1_31 0 {vdd/2}
* c2: int2, CNOM 10.0326 pF
XRc2 TOP BRc2 sky130_fd_pr__cap_mim_m3_1 W={(sqrt(0.5776+8e15*10.0326p)-0.76)/4+0.025} L={(sqrt(0.5776+8e15*10.0326p)-0.76)/4+0.025} MF=1
VBRc2 BRc2 0 {vdd/2}
Xc2_0 TOP Bc2_0 LO LO LO LO LO VDD 0 trimbank CNOM=10.0326p FIX=0.7000000
VBc2_0 Bc2_0 0 {vdd/2}
Xc2_1 TOP Bc2_1 VDD LO LO LO LO VDD 0 trimbank CNOM=10.0326p FIX=0.7000000
VBc2_1 Bc2_1 0 {vdd/2}
Xc2_2 TOP Bc2_2 LO VDD LO LO LO VDD 0 trimbank CNOM=10.0326p FIX=0.7000000
VBc2_2 Bc2_2 0 {vdd/2}
Xc2_4 TOP Bc2_4 LO LO VDD LO LO VDD 0 trimbank CNOM=10.0326p FIX=0.7000000
VBc2_4 Bc2_4 0 {vdd/2}
Xc2_8 TOP Bc2_8 LO LO LO VDD LO VDD 0 trimbank CNOM=10.0326p FIX=0.7000000
VBc2_8 Bc2_8 0 {vdd/2}
Xc2_16 TOP Bc2_16 LO LO LO LO VDD VDD 0 trimbank CNOM=10.0326p FIX=0.7000000
VBc2_16 Bc2_16 0 {vdd/2}
Xc2_31 TOP Bc2_31 VDD VDD VDD VDD VDD VDD 0 trimbank CNOM=10.0326p FIX=0.7000000
VBc2_31 Bc2_31 0 {vdd/2}
* c3: int3, CNOM 9.0602 pF
XRc3 TOP BRc3 sky130_fd_pr__cap_mim_m3_1 W={(sqrt(0.5776+8e15*9.0602p)-0.76)/4+0.025} L={(sqrt(0.5776+8e15*9.0602p)-0.76)/4+0.025} MF=1
VBRc3 BRc3 0 {vdd/2}
Xc3_0 TOP Bc3_0 LO LO LO LO LO VDD 0 trimbank CNOM=9.0602p FIX=0.7000000
VBc3_0 Bc3_0 0 {vdd/2}
Xc3_1 TOP Bc3_1 VDD LO LO LO LO VDD 0 trimbank CNOM=9.0602p FIX=0.7000000
VBc3_1 Bc3_1 0 {vdd/2}
Xc3_2 TOP Bc3_2 LO VDD LO LO LO VDD 0 trimbank CNOM=9.0602p FIX=0.7000000
VBc3_2 Bc3_2 0 {vdd/2}
Xc3_4 TOP Bc3_4 LO LO VDD LO LO VDD 0 trimbank CNOM=9.0602p FIX=0.7000000
VBc3_4 Bc3_4 0 {vdd/2}
Xc3_8 TOP Bc3_8 LO LO LO VDD LO VDD 0 trimbank CNOM=9.0602p FIX=0.7000000
VBc3_8 Bc3_8 0 {vdd/2}
Xc3_16 TOP Bc3_16 LO LO LO LO VDD VDD 0 trimbank CNOM=9.0602p FIX=0.7000000
VBc3_16 Bc3_16 0 {vdd/2}
Xc3_31 TOP Bc3_31 VDD VDD VDD VDD VDD VDD 0 trimbank CNOM=9.0602p FIX=0.7000000
VBc3_31 Bc3_31 0 {vdd/2}
* c4: int4, CNOM 3.1266 pF
XRc4 TOP BRc4 sky130_fd_pr__cap_mim_m3_1 W={(sqrt(0.5776+8e15*3.1266p)-0.76)/4+0.025} L={(sqrt(0.5776+8e15*3.1266p)-0.76)/4+0.025} MF=1
VBRc4 BRc4 0 {vdd/2}
Xc4_0 TOP Bc4_0 LO LO LO LO LO VDD 0 trimbank CNOM=3.1266p FIX=0.7000000
VBc4_0 Bc4_0 0 {vdd/2}
Xc4_1 TOP Bc4_1 VDD LO LO LO LO VDD 0 trimbank CNOM=3.1266p FIX=0.7000000
VBc4_1 Bc4_1 0 {vdd/2}
Xc4_2 TOP Bc4_2 LO VDD LO LO LO VDD 0 trimbank CNOM=3.1266p FIX=0.7000000
VBc4_2 Bc4_2 0 {vdd/2}
Xc4_4 TOP Bc4_4 LO LO VDD LO LO VDD 0 trimbank CNOM=3.1266p FIX=0.7000000
VBc4_4 Bc4_4 0 {vdd/2}
Xc4_8 TOP Bc4_8 LO LO LO VDD LO VDD 0 trimbank CNOM=3.1266p FIX=0.7000000
VBc4_8 Bc4_8 0 {vdd/2}
Xc4_16 TOP Bc4_16 LO LO LO LO VDD VDD 0 trimbank CNOM=3.1266p FIX=0.7000000
VBc4_16 Bc4_16 0 {vdd/2}
Xc4_31 TOP Bc4_31 VDD VDD VDD VDD VDD VDD 0 trimbank CNOM=3.1266p FIX=0.7000000
VBc4_31 Bc4_31 0 {vdd/2}
* c5: int5, CNOM 3.4727 pF
XRc5 TOP BRc5 sky130_fd_pr__cap_mim_m3_1 W={(sqrt(0.5776+8e15*3.4727p)-0.76)/4+0.025} L={(sqrt(0.5776+8e15*3.4727p)-0.76)/4+0.025} MF=1
VBRc5 BRc5 0 {vdd/2}
Xc5_0 TOP Bc5_0 LO LO LO LO LO VDD 0 trimbank CNOM=3.4727p FIX=0.7000000
VBc5_0 Bc5_0 0 {vdd/2}
Xc5_1 TOP Bc5_1 VDD LO LO LO LO VDD 0 trimbank CNOM=3.4727p FIX=0.7000000
VBc5_1 Bc5_1 0 {vdd/2}
Xc5_2 TOP Bc5_2 LO VDD LO LO LO VDD 0 trimbank CNOM=3.4727p FIX=0.7000000
VBc5_2 Bc5_2 0 {vdd/2}
Xc5_4 TOP Bc5_4 LO LO VDD LO LO VDD 0 trimbank CNOM=3.4727p FIX=0.7000000
VBc5_4 Bc5_4 0 {vdd/2}
Xc5_8 TOP Bc5_8 LO LO LO VDD LO VDD 0 trimbank CNOM=3.4727p FIX=0.7000000
VBc5_8 Bc5_8 0 {vdd/2}
Xc5_16 TOP Bc5_16 LO LO LO LO VDD VDD 0 trimbank CNOM=3.4727p FIX=0.7000000
VBc5_16 Bc5_16 0 {vdd/2}
Xc5_31 TOP Bc5_31 VDD VDD VDD VDD VDD VDD 0 trimbank CNOM=3.4727p FIX=0.7000000
VBc5_31 Bc5_31 0 {vdd/2}
* b13: bridge V3 into int1, CNOM 0.5640 pF
XRb13 TOP BRb13 sky130_fd_pr__cap_mim_m3_1 W={(sqrt(0.5776+8e15*0.5640p)-0.76)/4+0.025} L={(sqrt(0.5776+8e15*0.5640p)-0.76)/4+0.025} MF=1
VBRb13 BRb13 0 {vdd/2}
Xb13_0 TOP Bb13_0 LO LO LO LO LO VDD 0 trimbank CNOM=0.5640p FIX=0.7000000
VBb13_0 Bb13_0 0 {vdd/2}
Xb13_1 TOP Bb13_1 VDD LO LO LO LO VDD 0 trimbank CNOM=0.5640p FIX=0.7000000
VBb13_1 Bb13_1 0 {vdd/2}
Xb13_2 TOP Bb13_2 LO VDD LO LO LO VDD 0 trimbank CNOM=0.5640p FIX=0.7000000
VBb13_2 Bb13_2 0 {vdd/2}
Xb13_4 TOP Bb13_4 LO LO VDD LO LO VDD 0 trimbank CNOM=0.5640p FIX=0.7000000
VBb13_4 Bb13_4 0 {vdd/2}
Xb13_8 TOP Bb13_8 LO LO LO VDD LO VDD 0 trimbank CNOM=0.5640p FIX=0.7000000
VBb13_8 Bb13_8 0 {vdd/2}
Xb13_16 TOP Bb13_16 LO LO LO LO VDD VDD 0 trimbank CNOM=0.5640p FIX=0.7000000
VBb13_16 Bb13_16 0 {vdd/2}
Xb13_31 TOP Bb13_31 VDD VDD VDD VDD VDD VDD 0 trimbank CNOM=0.5640p FIX=0.7000000
VBb13_31 Bb13_31 0 {vdd/2}
* b31: bridge V1 into int3, CNOM 0.7519 pF
XRb31 TOP BRb31 sky130_fd_pr__cap_mim_m3_1 W={(sqrt(0.5776+8e15*0.7519p)-0.76)/4+0.025} L={(sqrt(0.5776+8e15*0.7519p)-0.76)/4+0.025} MF=1
VBRb31 BRb31 0 {vdd/2}
Xb31_0 TOP Bb31_0 LO LO LO LO LO VDD 0 trimbank CNOM=0.7519p FIX=0.7000000
VBb31_0 Bb31_0 0 {vdd/2}
Xb31_1 TOP Bb31_1 VDD LO LO LO LO VDD 0 trimbank CNOM=0.7519p FIX=0.7000000
VBb31_1 Bb31_1 0 {vdd/2}
Xb31_2 TOP Bb31_2 LO VDD LO LO LO VDD 0 trimbank CNOM=0.7519p FIX=0.7000000
VBb31_2 Bb31_2 0 {vdd/2}
Xb31_4 TOP Bb31_4 LO LO VDD LO LO VDD 0 trimbank CNOM=0.7519p FIX=0.7000000
VBb31_4 Bb31_4 0 {vdd/2}
Xb31_8 TOP Bb31_8 LO LO LO VDD LO VDD 0 trimbank CNOM=0.7519p FIX=0.7000000
VBb31_8 Bb31_8 0 {vdd/2}
Xb31_16 TOP Bb31_16 LO LO LO LO VDD VDD 0 trimbank CNOM=0.7519p FIX=0.7000000
VBb31_16 Bb31_16 0 {vdd/2}
Xb31_31 TOP Bb31_31 VDD VDD VDD VDD VDD VDD 0 trimbank CNOM=0.7519p FIX=0.7000000
VBb31_31 Bb31_31 0 {vdd/2}
* b35: bridge V5 into int3, CNOM 1.2737 pF
XRb35 TOP BRb35 sky130_fd_pr__cap_mim_m3_1 W={(sqrt(0.5776+8e15*1.2737p)-0.76)/4+0.025} L={(sqrt(0.5776+8e15*1.2737p)-0.76)/4+0.025} MF=1
VBRb35 BRb35 0 {vdd/2}
Xb35_0 TOP Bb35_0 LO LO LO LO LO VDD 0 trimbank CNOM=1.2737p FIX=0.7000000
VBb35_0 Bb35_0 0 {vdd/2}
Xb35_1 TOP Bb35_1 VDD LO LO LO LO VDD 0 trimbank CNOM=1.2737p FIX=0.7000000
VBb35_1 Bb35_1 0 {vdd/2}
Xb35_2 TOP Bb35_2 LO VDD LO LO LO VDD 0 trimbank CNOM=1.2737p FIX=0.7000000
VBb35_2 Bb35_2 0 {vdd/2}
Xb35_4 TOP Bb35_4 LO LO VDD LO LO VDD 0 trimbank CNOM=1.2737p FIX=0.7000000
VBb35_4 Bb35_4 0 {vdd/2}
Xb35_8 TOP Bb35_8 LO LO LO VDD LO VDD 0 trimbank CNOM=1.2737p FIX=0.7000000
VBb35_8 Bb35_8 0 {vdd/2}
Xb35_16 TOP Bb35_16 LO LO LO LO VDD VDD 0 trimbank CNOM=1.2737p FIX=0.7000000
VBb35_16 Bb35_16 0 {vdd/2}
Xb35_31 TOP Bb35_31 VDD VDD VDD VDD VDD VDD 0 trimbank CNOM=1.2737p FIX=0.7000000
VBb35_31 Bb35_31 0 {vdd/2}
* b53: bridge V3 into int5, CNOM 2.1834 pF
XRb53 TOP BRb53 sky130_fd_pr__cap_mim_m3_1 W={(sqrt(0.5776+8e15*2.1834p)-0.76)/4+0.025} L={(sqrt(0.5776+8e15*2.1834p)-0.76)/4+0.025} MF=1
VBRb53 BRb53 0 {vdd/2}
Xb53_0 TOP Bb53_0 LO LO LO LO LO VDD 0 trimbank CNOM=2.1834p FIX=0.7000000
VBb53_0 Bb53_0 0 {vdd/2}
Xb53_1 TOP Bb53_1 VDD LO LO LO LO VDD 0 trimbank CNOM=2.1834p FIX=0.7000000
VBb53_1 Bb53_1 0 {vdd/2}
Xb53_2 TOP Bb53_2 LO VDD LO LO LO VDD 0 trimbank CNOM=2.1834p FIX=0.7000000
VBb53_2 Bb53_2 0 {vdd/2}
Xb53_4 TOP Bb53_4 LO LO VDD LO LO VDD 0 trimbank CNOM=2.1834p FIX=0.7000000
VBb53_4 Bb53_4 0 {vdd/2}
Xb53_8 TOP Bb53_8 LO LO LO VDD LO VDD 0 trimbank CNOM=2.1834p FIX=0.7000000
VBb53_8 Bb53_8 0 {vdd/2}
Xb53_16 TOP Bb53_16 LO LO LO LO VDD VDD 0 trimbank CNOM=2.1834p FIX=0.7000000
VBb53_16 Bb53_16 0 {vdd/2}
Xb53_31 TOP Bb53_31 VDD VDD VDD VDD VDD VDD 0 trimbank CNOM=2.1834p FIX=0.7000000
VBb53_31 Bb53_31 0 {vdd/2}
* rep: replica (sensor CNOM_REP, FIX 0.70 - 0.65/62), CNOM 3.5340 pF
XRrep TOP BRrep sky130_fd_pr__cap_mim_m3_1 W={(sqrt(0.5776+8e15*3.5340p)-0.76)/4+0.025} L={(sqrt(0.5776+8e15*3.5340p)-0.76)/4+0.025} MF=1
VBRrep BRrep 0 {vdd/2}
Xrep_0 TOP Brep_0 LO LO LO LO LO VDD 0 trimbank CNOM=3.5340p FIX=0.6895161
VBrep_0 Brep_0 0 {vdd/2}
Xrep_1 TOP Brep_1 VDD LO LO LO LO VDD 0 trimbank CNOM=3.5340p FIX=0.6895161
VBrep_1 Brep_1 0 {vdd/2}
Xrep_2 TOP Brep_2 LO VDD LO LO LO VDD 0 trimbank CNOM=3.5340p FIX=0.6895161
VBrep_2 Brep_2 0 {vdd/2}
Xrep_4 TOP Brep_4 LO LO VDD LO LO VDD 0 trimbank CNOM=3.5340p FIX=0.6895161
VBrep_4 Brep_4 0 {vdd/2}
Xrep_8 TOP Brep_8 LO LO LO VDD LO VDD 0 trimbank CNOM=3.5340p FIX=0.6895161
VBrep_8 Brep_8 0 {vdd/2}
Xrep_16 TOP Brep_16 LO LO LO LO VDD VDD 0 trimbank CNOM=3.5340p FIX=0.6895161
VBrep_16 Brep_16 0 {vdd/2}
Xrep_31 TOP Brep_31 VDD VDD VDD VDD VDD VDD 0 trimbank CNOM=3.5340p FIX=0.6895161
VBrep_31 Brep_31 0 {vdd/2}
.control
set num_threads=1
ac lin 1 1meg 1meg
let w = 2*pi*1e6
* the 32 codes and their bits
let code = vector(32)
foreach k 0 1 2 3 4
  let bit$k = bit(code, $k)
end
let tl = 0.70 + code*0.65/31

* worst over the sizes, for the rows: ratio_c0 farthest from 0.70, ratio_c31 from 1.35, the least and largest
* neighbour step (% of CNOM), the largest |track|
let track_max_pct = 0
let intsum = vector(32)*0
let ratio_c0 = 0.70
let ratio_c31 = 1.35
let step_max_pct = 0
let step_min_pct = 100
let monotonic = 1

* C = Im(I into BOT)/w at 1 MHz. Each bit's branch is independent of the others (TOP and BOT are forced),
* so C(code) = C(0) + the bits' increments: every code from seven banks, and c31_err_pct checks that sum
* against the code-31 bank. The ratio is against the plate of CNOM at this corner: the rows judge the
* trim law; the MIM's absolute spread is what the trim corrects.
* c1
let cn = imag(i(vbrc1))/w
let z = imag(i(vbc1_0))/w
let cc = z + bit0*(imag(i(vbc1_1))/w - z) + bit1*(imag(i(vbc1_2))/w - z) + bit2*(imag(i(vbc1_4))/w - z) + bit3*(imag(i(vbc1_8))/w - z) + bit4*(imag(i(vbc1_16))/w - z)
let r_c1 = cc/cn
let ratio_c0_c1 = r_c1[0]
let ratio_c31_c1 = r_c1[31]
let c31_err_pct_c1 = 100*(cc[31]/(imag(i(vbc1_31))/w) - 1)
let d = r_c1[1,31] - r_c1[0,30]
let step_max_pct_c1 = 100*vecmax(d)
let step_min_pct_c1 = 100*vecmin(d)
if abs(ratio_c0_c1 - 0.70) > abs(ratio_c0 - 0.70)
  let ratio_c0 = ratio_c0_c1
end
if abs(ratio_c31_c1 - 1.35) > abs(ratio_c31 - 1.35)
  let ratio_c31 = ratio_c31_c1
end
if step_max_pct_c1 > step_max_pct
  let step_max_pct = step_max_pct_c1
end
if step_min_pct_c1 < step_min_pct
  let step_min_pct = step_min_pct_c1
end
let intsum = intsum + r_c1/5
* c2
let cn = imag(i(vbrc2))/w
let z = imag(i(vbc2_0))/w
let cc = z + bit0*(imag(i(vbc2_1))/w - z) + bit1*(imag(i(vbc2_2))/w - z) + bit2*(imag(i(vbc2_4))/w - z) + bit3*(imag(i(vbc2_8))/w - z) + bit4*(imag(i(vbc2_16))/w - z)
let r_c2 = cc/cn
let ratio_c0_c2 = r_c2[0]
let ratio_c31_c2 = r_c2[31]
let c31_err_pct_c2 = 100*(cc[31]/(imag(i(vbc2_31))/w) - 1)
let d = r_c2[1,31] - r_c2[0,30]
let step_max_pct_c2 = 100*vecmax(d)
let step_min_pct_c2 = 100*vecmin(d)
if abs(ratio_c0_c2 - 0.70) > abs(ratio_c0 - 0.70)
  let ratio_c0 = ratio_c0_c2
end
if abs(ratio_c31_c2 - 1.35) > abs(ratio_c31 - 1.35)
  let ratio_c31 = ratio_c31_c2
end
if step_max_pct_c2 > step_max_pct
  let step_max_pct = step_max_pct_c2
end
if step_min_pct_c2 < step_min_pct
  let step_min_pct = step_min_pct_c2
end
let intsum = intsum + r_c2/5
* c3
let cn = imag(i(vbrc3))/w
let z = imag(i(vbc3_0))/w
let cc = z + bit0*(imag(i(vbc3_1))/w - z) + bit1*(imag(i(vbc3_2))/w - z) + bit2*(imag(i(vbc3_4))/w - z) + bit3*(imag(i(vbc3_8))/w - z) + bit4*(imag(i(vbc3_16))/w - z)
let r_c3 = cc/cn
let ratio_c0_c3 = r_c3[0]
let ratio_c31_c3 = r_c3[31]
let c31_err_pct_c3 = 100*(cc[31]/(imag(i(vbc3_31))/w) - 1)
let d = r_c3[1,31] - r_c3[0,30]
let step_max_pct_c3 = 100*vecmax(d)
let step_min_pct_c3 = 100*vecmin(d)
if abs(ratio_c0_c3 - 0.70) > abs(ratio_c0 - 0.70)
  let ratio_c0 = ratio_c0_c3
end
if abs(ratio_c31_c3 - 1.35) > abs(ratio_c31 - 1.35)
  let ratio_c31 = ratio_c31_c3
end
if step_max_pct_c3 > step_max_pct
  let step_max_pct = step_max_pct_c3
end
if step_min_pct_c3 < step_min_pct
  let step_min_pct = step_min_pct_c3
end
let intsum = intsum + r_c3/5
* c4
let cn = imag(i(vbrc4))/w
let z = imag(i(vbc4_0))/w
let cc = z + bit0*(imag(i(vbc4_1))/w - z) + bit1*(imag(i(vbc4_2))/w - z) + bit2*(imag(i(vbc4_4))/w - z) + bit3*(imag(i(vbc4_8))/w - z) + bit4*(imag(i(vbc4_16))/w - z)
let r_c4 = cc/cn
let ratio_c0_c4 = r_c4[0]
let ratio_c31_c4 = r_c4[31]
let c31_err_pct_c4 = 100*(cc[31]/(imag(i(vbc4_31))/w) - 1)
let d = r_c4[1,31] - r_c4[0,30]
let step_max_pct_c4 = 100*vecmax(d)
let step_min_pct_c4 = 100*vecmin(d)
if abs(ratio_c0_c4 - 0.70) > abs(ratio_c0 - 0.70)
  let ratio_c0 = ratio_c0_c4
end
if abs(ratio_c31_c4 - 1.35) > abs(ratio_c31 - 1.35)
  let ratio_c31 = ratio_c31_c4
end
if step_max_pct_c4 > step_max_pct
  let step_max_pct = step_max_pct_c4
end
if step_min_pct_c4 < step_min_pct
  let step_min_pct = step_min_pct_c4
end
let intsum = intsum + r_c4/5
* c5
let cn = imag(i(vbrc5))/w
let z = imag(i(vbc5_0))/w
let cc = z + bit0*(imag(i(vbc5_1))/w - z) + bit1*(imag(i(vbc5_2))/w - z) + bit2*(imag(i(vbc5_4))/w - z) + bit3*(imag(i(vbc5_8))/w - z) + bit4*(imag(i(vbc5_16))/w - z)
let r_c5 = cc/cn
let ratio_c0_c5 = r_c5[0]
let ratio_c31_c5 = r_c5[31]
let c31_err_pct_c5 = 100*(cc[31]/(imag(i(vbc5_31))/w) - 1)
let d = r_c5[1,31] - r_c5[0,30]
let step_max_pct_c5 = 100*vecmax(d)
let step_min_pct_c5 = 100*vecmin(d)
if abs(ratio_c0_c5 - 0.70) > abs(ratio_c0 - 0.70)
  let ratio_c0 = ratio_c0_c5
end
if abs(ratio_c31_c5 - 1.35) > abs(ratio_c31 - 1.35)
  let ratio_c31 = ratio_c31_c5
end
if step_max_pct_c5 > step_max_pct
  let step_max_pct = step_max_pct_c5
end
if step_min_pct_c5 < step_min_pct
  let step_min_pct = step_min_pct_c5
end
let intsum = intsum + r_c5/5
* b13
let cn = imag(i(vbrb13))/w
let z = imag(i(vbb13_0))/w
let cc = z + bit0*(imag(i(vbb13_1))/w - z) + bit1*(imag(i(vbb13_2))/w - z) + bit2*(imag(i(vbb13_4))/w - z) + bit3*(imag(i(vbb13_8))/w - z) + bit4*(imag(i(vbb13_16))/w - z)
let r_b13 = cc/cn
let ratio_c0_b13 = r_b13[0]
let ratio_c31_b13 = r_b13[31]
let c31_err_pct_b13 = 100*(cc[31]/(imag(i(vbb13_31))/w) - 1)
let d = r_b13[1,31] - r_b13[0,30]
let step_max_pct_b13 = 100*vecmax(d)
let step_min_pct_b13 = 100*vecmin(d)
if abs(ratio_c0_b13 - 0.70) > abs(ratio_c0 - 0.70)
  let ratio_c0 = ratio_c0_b13
end
if abs(ratio_c31_b13 - 1.35) > abs(ratio_c31 - 1.35)
  let ratio_c31 = ratio_c31_b13
end
if step_max_pct_b13 > step_max_pct
  let step_max_pct = step_max_pct_b13
end
if step_min_pct_b13 < step_min_pct
  let step_min_pct = step_min_pct_b13
end
* b31
let cn = imag(i(vbrb31))/w
let z = imag(i(vbb31_0))/w
let cc = z + bit0*(imag(i(vbb31_1))/w - z) + bit1*(imag(i(vbb31_2))/w - z) + bit2*(imag(i(vbb31_4))/w - z) + bit3*(imag(i(vbb31_8))/w - z) + bit4*(imag(i(vbb31_16))/w - z)
let r_b31 = cc/cn
let ratio_c0_b31 = r_b31[0]
let ratio_c31_b31 = r_b31[31]
let c31_err_pct_b31 = 100*(cc[31]/(imag(i(vbb31_31))/w) - 1)
let d = r_b31[1,31] - r_b31[0,30]
let step_max_pct_b31 = 100*vecmax(d)
let step_min_pct_b31 = 100*vecmin(d)
if abs(ratio_c0_b31 - 0.70) > abs(ratio_c0 - 0.70)
  let ratio_c0 = ratio_c0_b31
end
if abs(ratio_c31_b31 - 1.35) > abs(ratio_c31 - 1.35)
  let ratio_c31 = ratio_c31_b31
end
if step_max_pct_b31 > step_max_pct
  let step_max_pct = step_max_pct_b31
end
if step_min_pct_b31 < step_min_pct
  let step_min_pct = step_min_pct_b31
end
* b35
let cn = imag(i(vbrb35))/w
let z = imag(i(vbb35_0))/w
let cc = z + bit0*(imag(i(vbb35_1))/w - z) + bit1*(imag(i(vbb35_2))/w - z) + bit2*(imag(i(vbb35_4))/w - z) + bit3*(imag(i(vbb35_8))/w - z) + bit4*(imag(i(vbb35_16))/w - z)
let r_b35 = cc/cn
let ratio_c0_b35 = r_b35[0]
let ratio_c31_b35 = r_b35[31]
let c31_err_pct_b35 = 100*(cc[31]/(imag(i(vbb35_31))/w) - 1)
let d = r_b35[1,31] - r_b35[0,30]
let step_max_pct_b35 = 100*vecmax(d)
let step_min_pct_b35 = 100*vecmin(d)
if abs(ratio_c0_b35 - 0.70) > abs(ratio_c0 - 0.70)
  let ratio_c0 = ratio_c0_b35
end
if abs(ratio_c31_b35 - 1.35) > abs(ratio_c31 - 1.35)
  let ratio_c31 = ratio_c31_b35
end
if step_max_pct_b35 > step_max_pct
  let step_max_pct = step_max_pct_b35
end
if step_min_pct_b35 < step_min_pct
  let step_min_pct = step_min_pct_b35
end
* b53
let cn = imag(i(vbrb53))/w
let z = imag(i(vbb53_0))/w
let cc = z + bit0*(imag(i(vbb53_1))/w - z) + bit1*(imag(i(vbb53_2))/w - z) + bit2*(imag(i(vbb53_4))/w - z) + bit3*(imag(i(vbb53_8))/w - z) + bit4*(imag(i(vbb53_16))/w - z)
let r_b53 = cc/cn
let ratio_c0_b53 = r_b53[0]
let ratio_c31_b53 = r_b53[31]
let c31_err_pct_b53 = 100*(cc[31]/(imag(i(vbb53_31))/w) - 1)
let d = r_b53[1,31] - r_b53[0,30]
let step_max_pct_b53 = 100*vecmax(d)
let step_min_pct_b53 = 100*vecmin(d)
if abs(ratio_c0_b53 - 0.70) > abs(ratio_c0 - 0.70)
  let ratio_c0 = ratio_c0_b53
end
if abs(ratio_c31_b53 - 1.35) > abs(ratio_c31 - 1.35)
  let ratio_c31 = ratio_c31_b53
end
if step_max_pct_b53 > step_max_pct
  let step_max_pct = step_max_pct_b53
end
if step_min_pct_b53 < step_min_pct
  let step_min_pct = step_min_pct_b53
end
* rep
let cn = imag(i(vbrrep))/w
let z = imag(i(vbrep_0))/w
let cc = z + bit0*(imag(i(vbrep_1))/w - z) + bit1*(imag(i(vbrep_2))/w - z) + bit2*(imag(i(vbrep_4))/w - z) + bit3*(imag(i(vbrep_8))/w - z) + bit4*(imag(i(vbrep_16))/w - z)
* the replica's law is the filter's less half an LSB: judged with that half LSB added back
let r_rep = cc/cn + 0.65/62
let ratio_c0_rep = r_rep[0]
let ratio_c31_rep = r_rep[31]
let c31_err_pct_rep = 100*(cc[31]/(imag(i(vbrep_31))/w) - 1)
let d = r_rep[1,31] - r_rep[0,30]
let step_max_pct_rep = 100*vecmax(d)
let step_min_pct_rep = 100*vecmin(d)
if abs(ratio_c0_rep - 0.70) > abs(ratio_c0 - 0.70)
  let ratio_c0 = ratio_c0_rep
end
if abs(ratio_c31_rep - 1.35) > abs(ratio_c31 - 1.35)
  let ratio_c31 = ratio_c31_rep
end
if step_max_pct_rep > step_max_pct
  let step_max_pct = step_max_pct_rep
end
if step_min_pct_rep < step_min_pct
  let step_min_pct = step_min_pct_rep
end
if step_min_pct <= 0
  let monotonic = 0
end
* tracking against the integrators' mean, at codes 0 and 31: the bridges' and the replica's tracking of the filter
let tr = 100*((r_c1/tl)/(intsum/tl) - 1)
let track_c0_c1 = tr[0]
let track_c31_c1 = tr[31]
if abs(tr[0]) > track_max_pct
  let track_max_pct = abs(tr[0])
end
if abs(tr[31]) > track_max_pct
  let track_max_pct = abs(tr[31])
end
let tr = 100*((r_c2/tl)/(intsum/tl) - 1)
let track_c0_c2 = tr[0]
let track_c31_c2 = tr[31]
if abs(tr[0]) > track_max_pct
  let track_max_pct = abs(tr[0])
end
if abs(tr[31]) > track_max_pct
  let track_max_pct = abs(tr[31])
end
let tr = 100*((r_c3/tl)/(intsum/tl) - 1)
let track_c0_c3 = tr[0]
let track_c31_c3 = tr[31]
if abs(tr[0]) > track_max_pct
  let track_max_pct = abs(tr[0])
end
if abs(tr[31]) > track_max_pct
  let track_max_pct = abs(tr[31])
end
let tr = 100*((r_c4/tl)/(intsum/tl) - 1)
let track_c0_c4 = tr[0]
let track_c31_c4 = tr[31]
if abs(tr[0]) > track_max_pct
  let track_max_pct = abs(tr[0])
end
if abs(tr[31]) > track_max_pct
  let track_max_pct = abs(tr[31])
end
let tr = 100*((r_c5/tl)/(intsum/tl) - 1)
let track_c0_c5 = tr[0]
let track_c31_c5 = tr[31]
if abs(tr[0]) > track_max_pct
  let track_max_pct = abs(tr[0])
end
if abs(tr[31]) > track_max_pct
  let track_max_pct = abs(tr[31])
end
let tr = 100*((r_b13/tl)/(intsum/tl) - 1)
let track_c0_b13 = tr[0]
let track_c31_b13 = tr[31]
if abs(tr[0]) > track_max_pct
  let track_max_pct = abs(tr[0])
end
if abs(tr[31]) > track_max_pct
  let track_max_pct = abs(tr[31])
end
let tr = 100*((r_b31/tl)/(intsum/tl) - 1)
let track_c0_b31 = tr[0]
let track_c31_b31 = tr[31]
if abs(tr[0]) > track_max_pct
  let track_max_pct = abs(tr[0])
end
if abs(tr[31]) > track_max_pct
  let track_max_pct = abs(tr[31])
end
let tr = 100*((r_b35/tl)/(intsum/tl) - 1)
let track_c0_b35 = tr[0]
let track_c31_b35 = tr[31]
if abs(tr[0]) > track_max_pct
  let track_max_pct = abs(tr[0])
end
if abs(tr[31]) > track_max_pct
  let track_max_pct = abs(tr[31])
end
let tr = 100*((r_b53/tl)/(intsum/tl) - 1)
let track_c0_b53 = tr[0]
let track_c31_b53 = tr[31]
if abs(tr[0]) > track_max_pct
  let track_max_pct = abs(tr[0])
end
if abs(tr[31]) > track_max_pct
  let track_max_pct = abs(tr[31])
end
let tr = 100*((r_rep/tl)/(intsum/tl) - 1)
let track_c0_rep = tr[0]
let track_c31_rep = tr[31]
if abs(tr[0]) > track_max_pct
  let track_max_pct = abs(tr[0])
end
if abs(tr[31]) > track_max_pct
  let track_max_pct = abs(tr[31])
end
print ratio_c0_c1 ratio_c31_c1 step_max_pct_c1 track_c0_c1 track_c31_c1 c31_err_pct_c1
print ratio_c0_c2 ratio_c31_c2 step_max_pct_c2 track_c0_c2 track_c31_c2 c31_err_pct_c2
print ratio_c0_c3 ratio_c31_c3 step_max_pct_c3 track_c0_c3 track_c31_c3 c31_err_pct_c3
print ratio_c0_c4 ratio_c31_c4 step_max_pct_c4 track_c0_c4 track_c31_c4 c31_err_pct_c4
print ratio_c0_c5 ratio_c31_c5 step_max_pct_c5 track_c0_c5 track_c31_c5 c31_err_pct_c5
print ratio_c0_b13 ratio_c31_b13 step_max_pct_b13 track_c0_b13 track_c31_b13 c31_err_pct_b13
print ratio_c0_b31 ratio_c31_b31 step_max_pct_b31 track_c0_b31 track_c31_b31 c31_err_pct_b31
print ratio_c0_b35 ratio_c31_b35 step_max_pct_b35 track_c0_b35 track_c31_b35 c31_err_pct_b35
print ratio_c0_b53 ratio_c31_b53 step_max_pct_b53 track_c0_b53 track_c31_b53 c31_err_pct_b53
print ratio_c0_rep ratio_c31_rep step_max_pct_rep track_c0_rep track_c31_rep c31_err_pct_rep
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
let tau_sw_ns_c1 = 0
let dy = i(vbc1_1) - i(vbc1_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_c1
  let tau_sw_ns_c1 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbc1_2) - i(vbc1_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_c1
  let tau_sw_ns_c1 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbc1_4) - i(vbc1_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_c1
  let tau_sw_ns_c1 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbc1_8) - i(vbc1_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_c1
  let tau_sw_ns_c1 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbc1_16) - i(vbc1_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_c1
  let tau_sw_ns_c1 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let tau_sw_ns_c2 = 0
let dy = i(vbc2_1) - i(vbc2_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_c2
  let tau_sw_ns_c2 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbc2_2) - i(vbc2_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_c2
  let tau_sw_ns_c2 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbc2_4) - i(vbc2_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_c2
  let tau_sw_ns_c2 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbc2_8) - i(vbc2_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_c2
  let tau_sw_ns_c2 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbc2_16) - i(vbc2_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_c2
  let tau_sw_ns_c2 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let tau_sw_ns_c3 = 0
let dy = i(vbc3_1) - i(vbc3_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_c3
  let tau_sw_ns_c3 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbc3_2) - i(vbc3_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_c3
  let tau_sw_ns_c3 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbc3_4) - i(vbc3_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_c3
  let tau_sw_ns_c3 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbc3_8) - i(vbc3_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_c3
  let tau_sw_ns_c3 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbc3_16) - i(vbc3_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_c3
  let tau_sw_ns_c3 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let tau_sw_ns_c4 = 0
let dy = i(vbc4_1) - i(vbc4_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_c4
  let tau_sw_ns_c4 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbc4_2) - i(vbc4_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_c4
  let tau_sw_ns_c4 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbc4_4) - i(vbc4_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_c4
  let tau_sw_ns_c4 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbc4_8) - i(vbc4_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_c4
  let tau_sw_ns_c4 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbc4_16) - i(vbc4_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_c4
  let tau_sw_ns_c4 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let tau_sw_ns_c5 = 0
let dy = i(vbc5_1) - i(vbc5_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_c5
  let tau_sw_ns_c5 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbc5_2) - i(vbc5_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_c5
  let tau_sw_ns_c5 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbc5_4) - i(vbc5_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_c5
  let tau_sw_ns_c5 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbc5_8) - i(vbc5_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_c5
  let tau_sw_ns_c5 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbc5_16) - i(vbc5_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_c5
  let tau_sw_ns_c5 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let tau_sw_ns_b13 = 0
let dy = i(vbb13_1) - i(vbb13_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_b13
  let tau_sw_ns_b13 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbb13_2) - i(vbb13_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_b13
  let tau_sw_ns_b13 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbb13_4) - i(vbb13_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_b13
  let tau_sw_ns_b13 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbb13_8) - i(vbb13_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_b13
  let tau_sw_ns_b13 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbb13_16) - i(vbb13_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_b13
  let tau_sw_ns_b13 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let tau_sw_ns_b31 = 0
let dy = i(vbb31_1) - i(vbb31_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_b31
  let tau_sw_ns_b31 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbb31_2) - i(vbb31_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_b31
  let tau_sw_ns_b31 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbb31_4) - i(vbb31_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_b31
  let tau_sw_ns_b31 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbb31_8) - i(vbb31_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_b31
  let tau_sw_ns_b31 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbb31_16) - i(vbb31_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_b31
  let tau_sw_ns_b31 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let tau_sw_ns_b35 = 0
let dy = i(vbb35_1) - i(vbb35_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_b35
  let tau_sw_ns_b35 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbb35_2) - i(vbb35_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_b35
  let tau_sw_ns_b35 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbb35_4) - i(vbb35_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_b35
  let tau_sw_ns_b35 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbb35_8) - i(vbb35_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_b35
  let tau_sw_ns_b35 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbb35_16) - i(vbb35_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_b35
  let tau_sw_ns_b35 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let tau_sw_ns_b53 = 0
let dy = i(vbb53_1) - i(vbb53_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_b53
  let tau_sw_ns_b53 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbb53_2) - i(vbb53_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_b53
  let tau_sw_ns_b53 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbb53_4) - i(vbb53_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_b53
  let tau_sw_ns_b53 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbb53_8) - i(vbb53_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_b53
  let tau_sw_ns_b53 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbb53_16) - i(vbb53_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_b53
  let tau_sw_ns_b53 = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let tau_sw_ns_rep = 0
let dy = i(vbrep_1) - i(vbrep_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_rep
  let tau_sw_ns_rep = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbrep_2) - i(vbrep_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_rep
  let tau_sw_ns_rep = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbrep_4) - i(vbrep_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_rep
  let tau_sw_ns_rep = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbrep_8) - i(vbrep_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_rep
  let tau_sw_ns_rep = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
let dy = i(vbrep_16) - i(vbrep_0)
let tau = 1e9*real(dy)/imag(dy)/w2
if tau > tau_sw_ns_rep
  let tau_sw_ns_rep = tau
end
if tau > tau_sw_max_ns
  let tau_sw_max_ns = tau
end
if tau < tau_sw_min_ns
  let tau_sw_min_ns = tau
end
print tau_sw_ns_c1 tau_sw_ns_c2 tau_sw_ns_c3 tau_sw_ns_c4 tau_sw_ns_c5 tau_sw_ns_b13 tau_sw_ns_b31 tau_sw_ns_b35 tau_sw_ns_b53 tau_sw_ns_rep
print tau_sw_max_ns tau_sw_min_ns
.endc
.end
