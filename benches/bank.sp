* bank: trimbank capacitance TOP->BOT at every code 0..31, CNOM = 10p, FIX = 0.70
* One instance per code, all TOP driven by one AC source; C(code) = Im(I into its BOT source)/w,
* i.e. the capacitance that integrates (BOT is the virtual ground), BOT held at a fixed VDD/2.
* Prints ratio_c0, ratio_c31 (C/CNOM), step_max_pct, step_min_pct (neighbour steps, % of CNOM),
* monotonic (1/0), lsb_pct_ideal = 100*0.65/31 for reference, and tau_sw_max_ns / tau_sw_min_ns:
* the bit switches' Ron*C_bit over the five bits (from the phase of each bit's admittance at 100 MHz).
* CNOM in the ratios is the capacitance of 10 pF worth of the same MIM (one square plate, XCREF) at the
* run's corner: the rows judge the bank's ratios, while the MIM's absolute spread (+-11% at the cap corners)
* is what the trim corrects. c0_pf, c31_pf and cref_pf print the absolute values.
.option num_threads=1
VDD VDD 0 {vdd}
VLO LO 0 0
VTOP TOP 0 dc {vdd/2} ac 1
* reference: 10.00 pF at the nominal 2 fF/um^2 ((W + 0.15)^2 = 5000 um^2)
XCREF TOP BREF sky130_fd_pr__cap_mim_m3_1 W=70.5607 L=70.5607 MF=1
VBREF BREF 0 {vdd/2}
X0 TOP B0 LO LO LO LO LO VDD 0 trimbank CNOM=10p FIX=0.7
VB0 B0 0 {vdd/2}
X1 TOP B1 VDD LO LO LO LO VDD 0 trimbank CNOM=10p FIX=0.7
VB1 B1 0 {vdd/2}
X2 TOP B2 LO VDD LO LO LO VDD 0 trimbank CNOM=10p FIX=0.7
VB2 B2 0 {vdd/2}
X3 TOP B3 VDD VDD LO LO LO VDD 0 trimbank CNOM=10p FIX=0.7
VB3 B3 0 {vdd/2}
X4 TOP B4 LO LO VDD LO LO VDD 0 trimbank CNOM=10p FIX=0.7
VB4 B4 0 {vdd/2}
X5 TOP B5 VDD LO VDD LO LO VDD 0 trimbank CNOM=10p FIX=0.7
VB5 B5 0 {vdd/2}
X6 TOP B6 LO VDD VDD LO LO VDD 0 trimbank CNOM=10p FIX=0.7
VB6 B6 0 {vdd/2}
X7 TOP B7 VDD VDD VDD LO LO VDD 0 trimbank CNOM=10p FIX=0.7
VB7 B7 0 {vdd/2}
X8 TOP B8 LO LO LO VDD LO VDD 0 trimbank CNOM=10p FIX=0.7
VB8 B8 0 {vdd/2}
X9 TOP B9 VDD LO LO VDD LO VDD 0 trimbank CNOM=10p FIX=0.7
VB9 B9 0 {vdd/2}
X10 TOP B10 LO VDD LO VDD LO VDD 0 trimbank CNOM=10p FIX=0.7
VB10 B10 0 {vdd/2}
X11 TOP B11 VDD VDD LO VDD LO VDD 0 trimbank CNOM=10p FIX=0.7
VB11 B11 0 {vdd/2}
X12 TOP B12 LO LO VDD VDD LO VDD 0 trimbank CNOM=10p FIX=0.7
VB12 B12 0 {vdd/2}
X13 TOP B13 VDD LO VDD VDD LO VDD 0 trimbank CNOM=10p FIX=0.7
VB13 B13 0 {vdd/2}
X14 TOP B14 LO VDD VDD VDD LO VDD 0 trimbank CNOM=10p FIX=0.7
VB14 B14 0 {vdd/2}
X15 TOP B15 VDD VDD VDD VDD LO VDD 0 trimbank CNOM=10p FIX=0.7
VB15 B15 0 {vdd/2}
X16 TOP B16 LO LO LO LO VDD VDD 0 trimbank CNOM=10p FIX=0.7
VB16 B16 0 {vdd/2}
X17 TOP B17 VDD LO LO LO VDD VDD 0 trimbank CNOM=10p FIX=0.7
VB17 B17 0 {vdd/2}
X18 TOP B18 LO VDD LO LO VDD VDD 0 trimbank CNOM=10p FIX=0.7
VB18 B18 0 {vdd/2}
X19 TOP B19 VDD VDD LO LO VDD VDD 0 trimbank CNOM=10p FIX=0.7
VB19 B19 0 {vdd/2}
X20 TOP B20 LO LO VDD LO VDD VDD 0 trimbank CNOM=10p FIX=0.7
VB20 B20 0 {vdd/2}
X21 TOP B21 VDD LO VDD LO VDD VDD 0 trimbank CNOM=10p FIX=0.7
VB21 B21 0 {vdd/2}
X22 TOP B22 LO VDD VDD LO VDD VDD 0 trimbank CNOM=10p FIX=0.7
VB22 B22 0 {vdd/2}
X23 TOP B23 VDD VDD VDD LO VDD VDD 0 trimbank CNOM=10p FIX=0.7
VB23 B23 0 {vdd/2}
X24 TOP B24 LO LO LO VDD VDD VDD 0 trimbank CNOM=10p FIX=0.7
VB24 B24 0 {vdd/2}
X25 TOP B25 VDD LO LO VDD VDD VDD 0 trimbank CNOM=10p FIX=0.7
VB25 B25 0 {vdd/2}
X26 TOP B26 LO VDD LO VDD VDD VDD 0 trimbank CNOM=10p FIX=0.7
VB26 B26 0 {vdd/2}
X27 TOP B27 VDD VDD LO VDD VDD VDD 0 trimbank CNOM=10p FIX=0.7
VB27 B27 0 {vdd/2}
X28 TOP B28 LO LO VDD VDD VDD VDD 0 trimbank CNOM=10p FIX=0.7
VB28 B28 0 {vdd/2}
X29 TOP B29 VDD LO VDD VDD VDD VDD 0 trimbank CNOM=10p FIX=0.7
VB29 B29 0 {vdd/2}
X30 TOP B30 LO VDD VDD VDD VDD VDD 0 trimbank CNOM=10p FIX=0.7
VB30 B30 0 {vdd/2}
X31 TOP B31 VDD VDD VDD VDD VDD VDD 0 trimbank CNOM=10p FIX=0.7
VB31 B31 0 {vdd/2}
.control
set num_threads=1
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let cnom = imag(i(vbref))/w
let c = vector(32)*0
let c[0] = imag(i(vb0))/w
let c[1] = imag(i(vb1))/w
let c[2] = imag(i(vb2))/w
let c[3] = imag(i(vb3))/w
let c[4] = imag(i(vb4))/w
let c[5] = imag(i(vb5))/w
let c[6] = imag(i(vb6))/w
let c[7] = imag(i(vb7))/w
let c[8] = imag(i(vb8))/w
let c[9] = imag(i(vb9))/w
let c[10] = imag(i(vb10))/w
let c[11] = imag(i(vb11))/w
let c[12] = imag(i(vb12))/w
let c[13] = imag(i(vb13))/w
let c[14] = imag(i(vb14))/w
let c[15] = imag(i(vb15))/w
let c[16] = imag(i(vb16))/w
let c[17] = imag(i(vb17))/w
let c[18] = imag(i(vb18))/w
let c[19] = imag(i(vb19))/w
let c[20] = imag(i(vb20))/w
let c[21] = imag(i(vb21))/w
let c[22] = imag(i(vb22))/w
let c[23] = imag(i(vb23))/w
let c[24] = imag(i(vb24))/w
let c[25] = imag(i(vb25))/w
let c[26] = imag(i(vb26))/w
let c[27] = imag(i(vb27))/w
let c[28] = imag(i(vb28))/w
let c[29] = imag(i(vb29))/w
let c[30] = imag(i(vb30))/w
let c[31] = imag(i(vb31))/w
let d = c[1,31] - c[0,30]
let ratio_c0 = c[0]/cnom
let ratio_c31 = c[31]/cnom
let step_max_pct = 100*vecmax(d)/cnom
let step_min_pct = 100*vecmin(d)/cnom
let monotonic = 0
if vecmin(d) > 0
  let monotonic = 1
end
let lsb_pct_ideal = 100*0.65/31
let c0_pf = c[0]*1e12
let c31_pf = c[31]*1e12
let cref_pf = cnom*1e12
print ratio_c0 ratio_c31 step_max_pct step_min_pct monotonic lsb_pct_ideal c0_pf c31_pf cref_pf
* switch time constant of each bit: dY = Y(2^k) - Y(0) is that bit alone, a series R-C: Re/Im = w*Ron*C
ac lin 1 100meg 100meg
let w2 = 2*pi*100e6
let tau = vector(5)*0
let tau[0] = real(i(vb1)-i(vb0))/imag(i(vb1)-i(vb0))/w2
let tau[1] = real(i(vb2)-i(vb0))/imag(i(vb2)-i(vb0))/w2
let tau[2] = real(i(vb4)-i(vb0))/imag(i(vb4)-i(vb0))/w2
let tau[3] = real(i(vb8)-i(vb0))/imag(i(vb8)-i(vb0))/w2
let tau[4] = real(i(vb16)-i(vb0))/imag(i(vb16)-i(vb0))/w2
let tau_sw_max_ns = vecmax(tau)*1e9
let tau_sw_min_ns = vecmin(tau)*1e9
print tau_sw_max_ns tau_sw_min_ns
.endc
.end
