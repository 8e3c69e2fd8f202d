* model_vgnd: the shunt capacitance on each integrator's virtual ground, for the real-number model (model bench)
* One side of each integrator's virtual ground G with everything the ladder hangs on it but its op-amp and wire
* load: its banks' BOT, its strings' and their twins' far ends. The strings' and banks' other ends go to H,
* both held at VDD/2; G is driven at 1 MHz. The current G draws less the current H takes is the shunt's, to
* the substrate and the switches' gates: the strings' own capacitance (half of it at each end), the twin gates'
* and the bits' switches' junctions, and the channels of the switches that are closed.
* cvg_fix_N: integrator N at code 0, BW2 low; cvg_bits_N: what code 31 adds; cvg_twin_N: what BW2 adds. fF.
.include spice/ladder.spice
.option num_threads=1
* the ladder's lead MIMs: CL across each string, CL2 more on each twin (spice/ladder.spice)
.param cl=450f cl2=235f
VDD VDD 0 {vdd}
VBW BW2 0 0
VD0 D0 0 0
VD1 D1 0 0
VD2 D2 0 0
VD3 D3 0 0
VD4 D4 0 0
* int1: C1, Cb13; 6, 7, 4 units
VG1 G1 0 dc {vdd/2} ac 1
VH1 H1 0 dc {vdd/2} ac 0
XB10 H1 G1 D0 D1 D2 D3 D4 VDD 0 trimbank CNOM={3.9853p*0.9569/0.94}
XB11 H1 G1 D0 D1 D2 D3 D4 VDD 0 trimbank CNOM={0.5459p*0.9569/0.94}
XR10 H1 G1 0 rlead6 CL={cl}
XT10 H1 G1 BW2 VDD 0 rtwin6 CL2={cl2}
XR11 H1 G1 0 rlead7 CL={cl}
XT11 H1 G1 BW2 VDD 0 rtwin7 CL2={cl2}
XR12 H1 G1 0 rlead4 CL={cl}
XT12 H1 G1 BW2 VDD 0 rtwin4 CL2={cl2}
* int2: C2; 3, 3 units
VG2 G2 0 dc {vdd/2} ac 1
VH2 H2 0 dc {vdd/2} ac 0
XB20 H2 G2 D0 D1 D2 D3 D4 VDD 0 trimbank CNOM={9.7113p*0.9569/0.94}
XR20 H2 G2 0 rlead3 CL={cl}
XT20 H2 G2 BW2 VDD 0 rtwin3 CL2={cl2}
XR21 H2 G2 0 rlead3 CL={cl}
XT21 H2 G2 BW2 VDD 0 rtwin3 CL2={cl2}
* int3: C3, Cb31, Cb35; 3, 3 units
VG3 G3 0 dc {vdd/2} ac 1
VH3 H3 0 dc {vdd/2} ac 0
XB30 H3 G3 D0 D1 D2 D3 D4 VDD 0 trimbank CNOM={8.7700p*0.9569/0.94}
XB31 H3 G3 D0 D1 D2 D3 D4 VDD 0 trimbank CNOM={0.7278p*0.9569/0.94}
XB32 H3 G3 D0 D1 D2 D3 D4 VDD 0 trimbank CNOM={1.2329p*0.9569/0.94}
XR30 H3 G3 0 rlead3 CL={cl}
XT30 H3 G3 BW2 VDD 0 rtwin3 CL2={cl2}
XR31 H3 G3 0 rlead3 CL={cl}
XT31 H3 G3 BW2 VDD 0 rtwin3 CL2={cl2}
* int4: C4; 7, 12 units
VG4 G4 0 dc {vdd/2} ac 1
VH4 H4 0 dc {vdd/2} ac 0
XB40 H4 G4 D0 D1 D2 D3 D4 VDD 0 trimbank CNOM={3.0265p*0.9569/0.94}
XR40 H4 G4 0 rlead7 CL={cl}
XT40 H4 G4 BW2 VDD 0 rtwin7 CL2={cl2}
XR41 H4 G4 0 rlead12 CL={cl}
XT41 H4 G4 BW2 VDD 0 rtwin12 CL2={cl2}
* int5: C5, Cb53; 3, 9 units
VG5 G5 0 dc {vdd/2} ac 1
VH5 H5 0 dc {vdd/2} ac 0
XB50 H5 G5 D0 D1 D2 D3 D4 VDD 0 trimbank CNOM={3.3615p*0.9569/0.94}
XB51 H5 G5 D0 D1 D2 D3 D4 VDD 0 trimbank CNOM={2.1135p*0.9569/0.94}
XR50 H5 G5 0 rlead3 CL={cl}
XT50 H5 G5 BW2 VDD 0 rtwin3 CL2={cl2}
XR51 H5 G5 0 rlead9 CL={cl}
XT51 H5 G5 BW2 VDD 0 rtwin9 CL2={cl2}
.save i(vg1) i(vh1) i(vg2) i(vh2) i(vg3) i(vh3) i(vg4) i(vh4) i(vg5) i(vh5)
.control
set num_threads=1
let vhigh = @vdd[dc]
* code 0, BW2 low
ac lin 1 1meg 1meg
let c0_1 = 1e15 * imag(-i(vg1) - i(vh1)) / (2 * pi * 1meg)
let c0_2 = 1e15 * imag(-i(vg2) - i(vh2)) / (2 * pi * 1meg)
let c0_3 = 1e15 * imag(-i(vg3) - i(vh3)) / (2 * pi * 1meg)
let c0_4 = 1e15 * imag(-i(vg4) - i(vh4)) / (2 * pi * 1meg)
let c0_5 = 1e15 * imag(-i(vg5) - i(vh5)) / (2 * pi * 1meg)
* code 31
alter vd0 dc = $&vhigh
alter vd1 dc = $&vhigh
alter vd2 dc = $&vhigh
alter vd3 dc = $&vhigh
alter vd4 dc = $&vhigh
ac lin 1 1meg 1meg
let c31_1 = 1e15 * imag(-i(vg1) - i(vh1)) / (2 * pi * 1meg)
let c31_2 = 1e15 * imag(-i(vg2) - i(vh2)) / (2 * pi * 1meg)
let c31_3 = 1e15 * imag(-i(vg3) - i(vh3)) / (2 * pi * 1meg)
let c31_4 = 1e15 * imag(-i(vg4) - i(vh4)) / (2 * pi * 1meg)
let c31_5 = 1e15 * imag(-i(vg5) - i(vh5)) / (2 * pi * 1meg)
* code 0, BW2 high
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vbw dc = $&vhigh
ac lin 1 1meg 1meg
let c0b_1 = 1e15 * imag(-i(vg1) - i(vh1)) / (2 * pi * 1meg)
let c0b_2 = 1e15 * imag(-i(vg2) - i(vh2)) / (2 * pi * 1meg)
let c0b_3 = 1e15 * imag(-i(vg3) - i(vh3)) / (2 * pi * 1meg)
let c0b_4 = 1e15 * imag(-i(vg4) - i(vh4)) / (2 * pi * 1meg)
let c0b_5 = 1e15 * imag(-i(vg5) - i(vh5)) / (2 * pi * 1meg)
* figures, from the three runs' plots (ac1, ac2, ac3)
let cvg_fix_1 = ac1.c0_1
let cvg_bits_1 = ac2.c31_1 - ac1.c0_1
let cvg_twin_1 = ac3.c0b_1 - ac1.c0_1
let cvg_fix_2 = ac1.c0_2
let cvg_bits_2 = ac2.c31_2 - ac1.c0_2
let cvg_twin_2 = ac3.c0b_2 - ac1.c0_2
let cvg_fix_3 = ac1.c0_3
let cvg_bits_3 = ac2.c31_3 - ac1.c0_3
let cvg_twin_3 = ac3.c0b_3 - ac1.c0_3
let cvg_fix_4 = ac1.c0_4
let cvg_bits_4 = ac2.c31_4 - ac1.c0_4
let cvg_twin_4 = ac3.c0b_4 - ac1.c0_4
let cvg_fix_5 = ac1.c0_5
let cvg_bits_5 = ac2.c31_5 - ac1.c0_5
let cvg_twin_5 = ac3.c0b_5 - ac1.c0_5
print cvg_fix_1 cvg_fix_2 cvg_fix_3 cvg_fix_4 cvg_fix_5
print cvg_bits_1 cvg_bits_2 cvg_bits_3 cvg_bits_4 cvg_bits_5
print cvg_twin_1 cvg_twin_2 cvg_twin_3 cvg_twin_4 cvg_twin_5
.endc
.end
