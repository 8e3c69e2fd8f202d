v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: constant-gm (beta-multiplier) reference, start-up, cascoded PMOS mirrors IB0..IB5 (10 uA each, sourced), VCM = VDD/2} -400 -1100 0 0 0.3 0.3 {}
T {Core: M1 (diode) against M2A..D (K = 4, four copies of M1) with R_b in M2's source: gm(M1) = 2(1 - 1/sqrt K)/R_b = 1/R_b.} -400 -1060 0 0 0.25 0.25 {}
T {R_b = two res_high_po_1p41 segments of the runit's length (L 129.06, 30 k each) in parallel = 15 kOhm: same width, heads and} -400 -1035 0 0 0.25 0.25 {}
T {material as the filter's R_u, so the op-amps' gm/Cc (omega_t) follows 1/(R_u*C) over process and temperature.} -400 -1010 0 0 0.25 0.25 {}
T {All mirror PMOS are pfet_01v8_lvt: the standard pfet needs VSG = 1.31 V at 10 uA (W 16, L 2, ss, -40 C), no room for a cascode at 1.62 V.} -400 -985 0 0 0.25 0.25 {}
T {Wide-swing cascodes: M6 (W/L 1/3.2 of the mirror) sets VBPC so every mirror device sits at VDS ~ 0.5 to 0.6 V; the core's own PMOS} -400 -960 0 0 0.25 0.25 {}
T {are cascoded the same way (M4C feeds back to VBP), so core and outputs run at equal VDS and the core's current is copied 1:1.} -400 -935 0 0 0.25 0.25 {}
T {IB5 (replica op-amp) is gated by EN5: 0 pulls its cascode gate G5 to VDD and shunts IB5 to VSS (LVT off-leakage 0.22 uA at ff 85 C).} -400 -910 0 0 0.25 0.25 {}
T {Figures (scratch decks: sky130 continuous models, outputs into diode nfet_01v8_lvt W 4 L 1 or forced 0.5..1.0 V):} -400 -870 0 0 0.25 0.25 {}
T {  IB at tt 1.8 V 27 C: 10.09 uA from 0.5 to 1.0 V (10.08 at 1.1 V); into the diode load 10.09 uA at 0.61 V.} -400 -845 0 0 0.25 0.25 {}
T {  ss_cold 1.62 V -40 C: 9.82 uA at 0.5 V, 9.81 at 1.0 V (diode load: 0.66 V); ss_hot 1.62 V 85 C: 9.79 / 9.77 uA; ff_hot 1.98 V 85 C: 16.7 uA} -400 -820 0 0 0.25 0.25 {}
T {  (constant gm: I ~ 1/(mu Cox R_b^2) rises where mobility and R fall; gm*R_b is what is held).} -400 -795 0 0 0.25 0.25 {}
T {  VCM = 0.900 V at tt (0.810 at 1.62 V), divider 7.5 uA, 9.9 pF MIM. Supply power, outputs loaded: 179 uW at tt (budget 400), 321 uW ff_hot.} -400 -770 0 0 0.25 0.25 {}
T {  Start-up: VDD ramped from 0 V with uic (1 us and 100 us ramps; tt, ss_cold, ff_hot): every IB reaches its value; without MS3/MS4 it stays at 7 pA.} -400 -745 0 0 0.25 0.25 {}
T {  EN5 = 0: IB5 < 1 pA into its diode load, the other five unchanged.} -400 -720 0 0 0.25 0.25 {}
T {  Mismatch (tt_mm, 60 seeds): sigma(IB)/IB = 1.64% for each output (core M3/M4 ratio dominates, amplified ~3x by the loop);} -400 -695 0 0 0.25 0.25 {}
T {  output-to-output sigma 0.30%; VCM sigma 0.4 mV. With mirrors W 16 L 2 it was 5.3%: hence L = 8.} -400 -670 0 0 0.25 0.25 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=EN5}
C {opin.sym} -400 -510 0 0 {name=p4 lab=IB0}
C {opin.sym} -400 -480 0 0 {name=p5 lab=IB1}
C {opin.sym} -400 -450 0 0 {name=p6 lab=IB2}
C {opin.sym} -400 -420 0 0 {name=p7 lab=IB3}
C {opin.sym} -400 -390 0 0 {name=p8 lab=IB4}
C {opin.sym} -400 -360 0 0 {name=p9 lab=IB5}
C {opin.sym} -400 -330 0 0 {name=p10 lab=VCM}
T {--- core NMOS: L 8 for matching and low lambda; W 5.6 sets I = 10 uA at tt with R_b = 15 k} 0 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X L=8 W=5.6 nf=1 mult=1}
C {lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 -370 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {M1: diode, LVT so VBN = 0.77 V (tt)} 40 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -400 0 0 {name=M2A model=nfet_01v8_lvt spiceprefix=X L=8 W=5.6 nf=1 mult=1}
C {lab_pin.sym} 320 -430 0 0 {name=l5 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 -400 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 -370 0 0 {name=l7 sig_type=std_logic lab=SR}
C {lab_pin.sym} 320 -400 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {M2A..D: K = 4 unit copies of M1 (separate instances: each draws its own mismatch)} 340 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -400 0 0 {name=M2B model=nfet_01v8_lvt spiceprefix=X L=8 W=5.6 nf=1 mult=1}
C {lab_pin.sym} 620 -430 0 0 {name=l9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 580 -400 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 -370 0 0 {name=l11 sig_type=std_logic lab=SR}
C {lab_pin.sym} 620 -400 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -400 0 0 {name=M2C model=nfet_01v8_lvt spiceprefix=X L=8 W=5.6 nf=1 mult=1}
C {lab_pin.sym} 920 -430 0 0 {name=l13 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 880 -400 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 -370 0 0 {name=l15 sig_type=std_logic lab=SR}
C {lab_pin.sym} 920 -400 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -400 0 0 {name=M2D model=nfet_01v8_lvt spiceprefix=X L=8 W=5.6 nf=1 mult=1}
C {lab_pin.sym} 1220 -430 0 0 {name=l17 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1180 -400 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 -370 0 0 {name=l19 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1220 -400 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 -400 0 0 {name=RB1 L=129.06 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -430 0 0 {name=l21 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1500 -370 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 -400 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {R_b: two runit-length segments in parallel = 15 k (I*R_b = 0.15 V)} 1540 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 -400 0 0 {name=RB2 L=129.06 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -430 0 0 {name=l24 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1800 -370 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 -400 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {--- core PMOS and cascode bias: L 8, W 16 (gm/I ~ 5/V, 128 um^2: the core's ratio error is multiplied ~3x into I)} 0 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3 model=pfet_01v8_lvt spiceprefix=X L=8 W=16 nf=1 mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l28 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 30 0 0 {name=l29 sig_type=std_logic lab=A3}
C {lab_pin.sym} 20 0 0 0 {name=l30 sig_type=std_logic lab=VDD}
T {M3: feeds M1} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=M3C model=pfet_01v8_lvt spiceprefix=X L=0.5 W=16 nf=1 mult=1}
C {lab_pin.sym} 20 120 0 0 {name=l31 sig_type=std_logic lab=A3}
C {lab_pin.sym} -20 150 0 0 {name=l32 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 180 0 0 {name=l33 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 150 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {cascode: L 0.5, W 16 (small VSG, VDS drop 0.2 V)} 40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X L=8 W=16 nf=1 mult=1}
C {lab_pin.sym} 320 -30 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l36 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 30 0 0 {name=l37 sig_type=std_logic lab=A4}
C {lab_pin.sym} 320 0 0 0 {name=l38 sig_type=std_logic lab=VDD}
T {M4: VBP taken at its cascode's drain} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 150 0 0 {name=M4C model=pfet_01v8_lvt spiceprefix=X L=0.5 W=16 nf=1 mult=1}
C {lab_pin.sym} 320 120 0 0 {name=l39 sig_type=std_logic lab=A4}
C {lab_pin.sym} 280 150 0 0 {name=l40 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 180 0 0 {name=l41 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 150 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 150 0 0 {name=M5 model=nfet_01v8_lvt spiceprefix=X L=8 W=5.6 nf=1 mult=1}
C {lab_pin.sym} 620 120 0 0 {name=l43 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 580 150 0 0 {name=l44 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 180 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 150 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {M5: copy of M1, 10 uA into M6} 640 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M6 model=pfet_01v8_lvt spiceprefix=X L=8 W=5 nf=1 mult=1}
C {lab_pin.sym} 620 -30 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l48 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 30 0 0 {name=l49 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 0 0 0 {name=l50 sig_type=std_logic lab=VDD}
T {M6: W 5 (1/3.2 of 16): VBPC = 0.57 V at tt; mirror VDS 0.63 V tt, 0.49 V ss_cold} 640 -20 0 0 0.2 0.2 {}
T {--- start-up: X high while VBN = 0 turns MS3 (VBP -> VBN) and MS4 (VBPC -> VSS) on; once M1 runs MS2 pulls X to 22 mV} 900 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MS1 model=pfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1}
C {lab_pin.sym} 920 -30 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 30 0 0 {name=l53 sig_type=std_logic lab=X}
C {lab_pin.sym} 920 0 0 0 {name=l54 sig_type=std_logic lab=VDD}
T {MS1: weak pull-up, ~0.3 uA (L 8: L 20 fails the ss model's check)} 940 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 150 0 0 {name=MS2 model=nfet_01v8_lvt spiceprefix=X L=1 W=1 nf=1 mult=1}
C {lab_pin.sym} 920 120 0 0 {name=l55 sig_type=std_logic lab=X}
C {lab_pin.sym} 880 150 0 0 {name=l56 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 180 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 150 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {MS2: LVT, so VBN alone overpowers MS1 at ss_cold} 940 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MS3 model=nfet_01v8 spiceprefix=X L=0.5 W=1 nf=1 mult=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l59 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1180 0 0 0 {name=l60 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 30 0 0 {name=l61 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 0 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {MS3: standard Vt, VGS < 0 when running: off} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MS4 model=nfet_01v8 spiceprefix=X L=0.5 W=1 nf=1 mult=1}
C {lab_pin.sym} 1220 120 0 0 {name=l63 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1180 150 0 0 {name=l64 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 180 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 150 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {MS4: opens the cascodes from the zero state} 1240 130 0 0 0.2 0.2 {}
T {--- outputs: mirror MOk = M4 (L 8 W 16), cascode MCk = M4C; output-to-output sigma 0.30%} 0 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MO0 model=pfet_01v8_lvt spiceprefix=X L=8 W=16 nf=1 mult=1}
C {lab_pin.sym} 20 470 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l68 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 530 0 0 {name=l69 sig_type=std_logic lab=O0}
C {lab_pin.sym} 20 500 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 650 0 0 {name=MC0 model=pfet_01v8_lvt spiceprefix=X L=0.5 W=16 nf=1 mult=1}
C {lab_pin.sym} 20 620 0 0 {name=l71 sig_type=std_logic lab=O0}
C {lab_pin.sym} -20 650 0 0 {name=l72 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 680 0 0 {name=l73 sig_type=std_logic lab=IB0}
C {lab_pin.sym} 20 650 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 500 0 0 {name=MO1 model=pfet_01v8_lvt spiceprefix=X L=8 W=16 nf=1 mult=1}
C {lab_pin.sym} 320 470 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 500 0 0 {name=l76 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 530 0 0 {name=l77 sig_type=std_logic lab=O1}
C {lab_pin.sym} 320 500 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 650 0 0 {name=MC1 model=pfet_01v8_lvt spiceprefix=X L=0.5 W=16 nf=1 mult=1}
C {lab_pin.sym} 320 620 0 0 {name=l79 sig_type=std_logic lab=O1}
C {lab_pin.sym} 280 650 0 0 {name=l80 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 680 0 0 {name=l81 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 320 650 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 500 0 0 {name=MO2 model=pfet_01v8_lvt spiceprefix=X L=8 W=16 nf=1 mult=1}
C {lab_pin.sym} 620 470 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 500 0 0 {name=l84 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 530 0 0 {name=l85 sig_type=std_logic lab=O2}
C {lab_pin.sym} 620 500 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 650 0 0 {name=MC2 model=pfet_01v8_lvt spiceprefix=X L=0.5 W=16 nf=1 mult=1}
C {lab_pin.sym} 620 620 0 0 {name=l87 sig_type=std_logic lab=O2}
C {lab_pin.sym} 580 650 0 0 {name=l88 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 680 0 0 {name=l89 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 620 650 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 500 0 0 {name=MO3 model=pfet_01v8_lvt spiceprefix=X L=8 W=16 nf=1 mult=1}
C {lab_pin.sym} 920 470 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 500 0 0 {name=l92 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 530 0 0 {name=l93 sig_type=std_logic lab=O3}
C {lab_pin.sym} 920 500 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 650 0 0 {name=MC3 model=pfet_01v8_lvt spiceprefix=X L=0.5 W=16 nf=1 mult=1}
C {lab_pin.sym} 920 620 0 0 {name=l95 sig_type=std_logic lab=O3}
C {lab_pin.sym} 880 650 0 0 {name=l96 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 680 0 0 {name=l97 sig_type=std_logic lab=IB3}
C {lab_pin.sym} 920 650 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=MO4 model=pfet_01v8_lvt spiceprefix=X L=8 W=16 nf=1 mult=1}
C {lab_pin.sym} 1220 470 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 500 0 0 {name=l100 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 530 0 0 {name=l101 sig_type=std_logic lab=O4}
C {lab_pin.sym} 1220 500 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 650 0 0 {name=MC4 model=pfet_01v8_lvt spiceprefix=X L=0.5 W=16 nf=1 mult=1}
C {lab_pin.sym} 1220 620 0 0 {name=l103 sig_type=std_logic lab=O4}
C {lab_pin.sym} 1180 650 0 0 {name=l104 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1220 680 0 0 {name=l105 sig_type=std_logic lab=IB4}
C {lab_pin.sym} 1220 650 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 500 0 0 {name=MO5 model=pfet_01v8_lvt spiceprefix=X L=8 W=16 nf=1 mult=1}
C {lab_pin.sym} 1520 470 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 500 0 0 {name=l108 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1520 530 0 0 {name=l109 sig_type=std_logic lab=O5}
C {lab_pin.sym} 1520 500 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 650 0 0 {name=MC5 model=pfet_01v8_lvt spiceprefix=X L=0.5 W=16 nf=1 mult=1}
C {lab_pin.sym} 1520 620 0 0 {name=l111 sig_type=std_logic lab=O5}
C {lab_pin.sym} 1480 650 0 0 {name=l112 sig_type=std_logic lab=G5}
C {lab_pin.sym} 1520 680 0 0 {name=l113 sig_type=std_logic lab=IB5}
C {lab_pin.sym} 1520 650 0 0 {name=l114 sig_type=std_logic lab=VDD}
T {IB5: cascode gate G5 switched by EN5} 1540 630 0 0 0.2 0.2 {}
T {--- EN5 gating (static): EN5 = 1 passes VBPC to G5; EN5 = 0 pulls G5 to VDD and clamps IB5 to VSS} 0 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MI1 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1 mult=1}
C {lab_pin.sym} 20 970 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l116 sig_type=std_logic lab=EN5}
C {lab_pin.sym} 20 1030 0 0 {name=l117 sig_type=std_logic lab=EN5B}
C {lab_pin.sym} 20 1000 0 0 {name=l118 sig_type=std_logic lab=VDD}
T {EN5 inverter, min size} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1150 0 0 {name=MI2 model=nfet_01v8 spiceprefix=X L=0.15 W=0.42 nf=1 mult=1}
C {lab_pin.sym} 20 1120 0 0 {name=l119 sig_type=std_logic lab=EN5B}
C {lab_pin.sym} -20 1150 0 0 {name=l120 sig_type=std_logic lab=EN5}
C {lab_pin.sym} 20 1180 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1150 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MT1 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1 mult=1}
C {lab_pin.sym} 320 970 0 0 {name=l123 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 280 1000 0 0 {name=l124 sig_type=std_logic lab=EN5}
C {lab_pin.sym} 320 1030 0 0 {name=l125 sig_type=std_logic lab=G5}
C {lab_pin.sym} 320 1000 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {MT1/MT2: VBPC -> G5 pass gate (no DC current)} 340 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1150 0 0 {name=MT2 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1 mult=1}
C {lab_pin.sym} 320 1180 0 0 {name=l127 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 280 1150 0 0 {name=l128 sig_type=std_logic lab=EN5B}
C {lab_pin.sym} 320 1120 0 0 {name=l129 sig_type=std_logic lab=G5}
C {lab_pin.sym} 320 1150 0 0 {name=l130 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MPU model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1 mult=1}
C {lab_pin.sym} 620 970 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 1000 0 0 {name=l132 sig_type=std_logic lab=EN5}
C {lab_pin.sym} 620 1030 0 0 {name=l133 sig_type=std_logic lab=G5}
C {lab_pin.sym} 620 1000 0 0 {name=l134 sig_type=std_logic lab=VDD}
T {MPU: G5 to VDD when EN5 = 0 (MC5 off)} 640 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MSH model=nfet_01v8 spiceprefix=X L=0.5 W=1 nf=1 mult=1}
C {lab_pin.sym} 920 970 0 0 {name=l135 sig_type=std_logic lab=IB5}
C {lab_pin.sym} 880 1000 0 0 {name=l136 sig_type=std_logic lab=EN5B}
C {lab_pin.sym} 920 1030 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1000 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {MSH: takes MC5's off-leakage (0.22 uA at ff 85 C) so the replica op-amp is fully off; L 0.5: pA when on} 940 980 0 0 0.2 0.2 {}
T {--- VCM = VDD/2: eight runit-length res_high_po_1p41 segments, 240 k (7.5 uA at 1.8 V); 4 MIM 35 x 35 um = 9.9 pF to VSS, top plate on VCM} 0 1300 0 0 0.25 0.25 {}
T {No buffer: VCM drives only gates (CMFB reference) and the bench's common mode; Thevenin 60 k with 9.9 pF: 270 kHz corner} 0 1325 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1450 0 0 {name=RV1 L=129.06 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1420 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1480 0 0 {name=l140 sig_type=std_logic lab=V1}
C {lab_pin.sym} -20 1450 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 150 1450 0 0 {name=RV2 L=129.06 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 150 1420 0 0 {name=l142 sig_type=std_logic lab=V1}
C {lab_pin.sym} 150 1480 0 0 {name=l143 sig_type=std_logic lab=V2}
C {lab_pin.sym} 130 1450 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 1450 0 0 {name=RV3 L=129.06 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1420 0 0 {name=l145 sig_type=std_logic lab=V2}
C {lab_pin.sym} 300 1480 0 0 {name=l146 sig_type=std_logic lab=V3}
C {lab_pin.sym} 280 1450 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 450 1450 0 0 {name=RV4 L=129.06 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 450 1420 0 0 {name=l148 sig_type=std_logic lab=V3}
C {lab_pin.sym} 450 1480 0 0 {name=l149 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 430 1450 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1450 0 0 {name=RV5 L=129.06 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1420 0 0 {name=l151 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 600 1480 0 0 {name=l152 sig_type=std_logic lab=V5}
C {lab_pin.sym} 580 1450 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 750 1450 0 0 {name=RV6 L=129.06 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 750 1420 0 0 {name=l154 sig_type=std_logic lab=V5}
C {lab_pin.sym} 750 1480 0 0 {name=l155 sig_type=std_logic lab=V6}
C {lab_pin.sym} 730 1450 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 1450 0 0 {name=RV7 L=129.06 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1420 0 0 {name=l157 sig_type=std_logic lab=V6}
C {lab_pin.sym} 900 1480 0 0 {name=l158 sig_type=std_logic lab=V7}
C {lab_pin.sym} 880 1450 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1050 1450 0 0 {name=RV8 L=129.06 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1050 1420 0 0 {name=l160 sig_type=std_logic lab=V7}
C {lab_pin.sym} 1050 1480 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1030 1450 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1450 0 0 {name=CV1 model=cap_mim_m3_1 spiceprefix=X W=35 L=35 MF=1}
C {lab_pin.sym} 1300 1420 0 0 {name=l163 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1300 1480 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 1450 0 0 {name=CV2 model=cap_mim_m3_1 spiceprefix=X W=35 L=35 MF=1}
C {lab_pin.sym} 1450 1420 0 0 {name=l165 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1450 1480 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1450 0 0 {name=CV3 model=cap_mim_m3_1 spiceprefix=X W=35 L=35 MF=1}
C {lab_pin.sym} 1600 1420 0 0 {name=l167 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1600 1480 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 1450 0 0 {name=CV4 model=cap_mim_m3_1 spiceprefix=X W=35 L=35 MF=1}
C {lab_pin.sym} 1750 1420 0 0 {name=l169 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1750 1480 0 0 {name=l170 sig_type=std_logic lab=VSS}
T {2.47 pF each; > 5 pF asked} 1800 1430 0 0 0.2 0.2 {}
