v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: constant-gm (beta-multiplier) reference, start-up, cascoded PMOS mirrors IB0..IB5 (10 uA each, sourced), VCM = VDD/2} -400 -1200 0 0 0.3 0.3 {}
T {Core: M1 (diode, cascoded by M1C) against M21..M24 (K = 4 copies) with R_b in their sources. M1 is the ota's input device} -400 -1160 0 0 0.25 0.25 {}
T {(nfet_01v8_lvt, L 1, 5 um fingers) at the input pair's current density, so both sit at one inversion level (moderate, gm/ID ~ 20/V):} -400 -1135 0 0 0.25 0.25 {}
T {gm*R_b of the pair is held over process and temperature (ln K / n in weak inversion, 2(1 - 1/sqrt K) in strong: at K = 4 the two} -400 -1110 0 0 0.25 0.25 {}
T {lie within 7 %), and R_b is of the filter's unit kind, so omega_t ~ gm1/Cc follows 1/(R_u*C) (review of the first cut, F1).} -400 -1085 0 0 0.25 0.25 {}
T {The first cut's L 8 core sat in strong inversion against a moderate-inversion pair: omega_t*R_u*C_lead spread 0.68 to 1.05.} -400 -1060 0 0 0.25 0.25 {}
T {K = 4 tracks best (K = 6, 8 spread 2 % more over the crossings) at the cost of mismatch: hence the core at 21 uA, twice an output.} -400 -1035 0 0 0.25 0.25 {}
T {NMOS cascodes M1C/M2C hold M1 and M2 at VDS 0.16 to 0.28 V from VBNC: at L 1 M2's DIBL alone moved IB 15 % from 1.62 to 1.98 V.} -400 -1010 0 0 0.25 0.25 {}
T {All mirror PMOS are pfet_01v8_lvt: the standard pfet needs VSG = 1.31 V at 10 uA (W 16, L 2, ss, -40 C), no room for a cascode at 1.62 V.} -400 -985 0 0 0.25 0.25 {}
T {Wide-swing cascodes: M6 sets VBPC so every mirror device sits at VDS ~ 0.5 V; the core PMOS are cascoded the same way (M4C to VBP).} -400 -960 0 0 0.25 0.25 {}
T {IB5 (replica op-amp) is gated by EN5: 0 pulls its cascode gate G5 to VDD and shunts IB5 to VSS (LVT off-leakage 0.22 uA at ff 85 C).} -400 -935 0 0 0.25 0.25 {}
T {IB0..IB4 have a second leg each (MOkB/MCkB, gates GP/GC) for the 2 MHz mode: BW2 = 1 raises them 1.8 times, which doubles} -400 -910 0 0 0.25 0.25 {}
T {the ota's omega_t under int3's load. Copies of MOk/MCk (2 times) raised it 2.12 to 2.30 times, and PM fell to 54.4 deg at ff_hot.} -400 -885 0 0 0.25 0.25 {}
T {Figures (signoff sim signoff/ladder.toml ota, and signoff/crossings.toml ota, int3's load with its twins; scratch decks for start-up, EN5, BW2):} -400 -860 0 0 0.25 0.25 {}
T {  IB 10.55 uA tt, 11.24 ss_cold, 10.17 ss_hot, 13.76 ff_hot; 7.99 to 14.11 over the eight crossings; 1.62 to 1.98 V moves it 0.3 %.} -400 -835 0 0 0.25 0.25 {}
T {  BW2 = 1: IB 1.797 to 1.800 times at every corner and crossing (18.99 uA tt); 1.792 to 1.810 over 30 mismatch samples at tt.} -400 -810 0 0 0.25 0.25 {}
T {  omega_t*R_u*C_lead with CL 450 fF, the cell extracted: 0.973 tt, 0.883 ss_cold, 1.029 ss_hot, 0.941 ff_hot; 0.883 to 1.085 over the crossings.} -400 -785 0 0 0.25 0.25 {}
T {  BW2 = 1, omega_t*R_u*CL/2: 1.037 tt, 0.926 ss_cold, 1.119 ss_hot, 0.956 ff_hot; 0.902 to 1.215 over the crossings.} -400 -760 0 0 0.25 0.25 {}
T {  Mismatch (tt, 30 samples): IB sigma 1.73 %; omega_t*R_u*C_lead sigma 3.0 % (the ota's own tail mirror included).} -400 -735 0 0 0.25 0.25 {}
T {  Supply power 267 uW at tt with one ota and five dummy loads, 343 uW with BW2 = 1 (the first cut's 179 uW); VCM 0.900 V (0.810 at 1.62 V).} -400 -710 0 0 0.25 0.25 {}
T {  Start-up: VDD ramped from 0 V in 1, 10 and 100 us (uic), BW2 low and high: IB reaches its value at the four corners and eight crossings,} -400 -685 0 0 0.25 0.25 {}
T {  X under 15 mV; with MS3 to VBN the cascoded core stayed off at ss_cold (VBNC 0.29 V, IB 15 pA). EN5 = 0: IB5 under 0.3 pA.} -400 -660 0 0 0.25 0.25 {}
T {  BW2 rising at the four corners: IB dips to 0.51 to 0.63 of its value (GP's gates share their charge with VBP) and is within 1 % 1.2 us later.} -400 -635 0 0 0.25 0.25 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=EN5}
C {ipin.sym} -400 -525 0 0 {name=p11 lab=BW2}
C {opin.sym} -400 -510 0 0 {name=p4 lab=IB0}
C {opin.sym} -400 -480 0 0 {name=p5 lab=IB1}
C {opin.sym} -400 -450 0 0 {name=p6 lab=IB2}
C {opin.sym} -400 -420 0 0 {name=p7 lab=IB3}
C {opin.sym} -400 -390 0 0 {name=p8 lab=IB4}
C {opin.sym} -400 -360 0 0 {name=p9 lab=IB5}
C {opin.sym} -400 -330 0 0 {name=p10 lab=VCM}
T {--- core NMOS: the input pair's device (nfet_01v8_lvt L 1, 5 um fingers) at its current density, 0.42 uA/um} 0 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X L=1 W=49.6 nf=10 mult=1}
C {lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 -370 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {M1: W 49.6 nf 10 at 21 uA (the pair's 25 uA in W 60 nf 12): 0.8 % narrower than W 50, so IB is 0.8 % higher and omega_t*R_u*C_lead stays on its design point at tt with the twins on int3's output} 40 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -550 0 0 {name=M1C model=nfet_01v8_lvt spiceprefix=X L=0.5 W=24 nf=4 mult=1}
C {lab_pin.sym} 20 -580 0 0 {name=l5 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 -520 0 0 {name=l6 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 -550 0 0 {name=l7 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 20 -550 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {M1C: cascode, VBN taken at its drain; VDS(M1) 0.16 to 0.28 V} 40 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -400 0 0 {name=M21 model=nfet_01v8_lvt spiceprefix=X L=1 W=50 nf=10 mult=1}
C {lab_pin.sym} 320 -430 0 0 {name=l9 sig_type=std_logic lab=N2}
C {lab_pin.sym} 320 -370 0 0 {name=l10 sig_type=std_logic lab=SR}
C {lab_pin.sym} 280 -400 0 0 {name=l11 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 -400 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -400 0 0 {name=M22 model=nfet_01v8_lvt spiceprefix=X L=1 W=50 nf=10 mult=1}
C {lab_pin.sym} 620 -430 0 0 {name=l13 sig_type=std_logic lab=N2}
C {lab_pin.sym} 620 -370 0 0 {name=l14 sig_type=std_logic lab=SR}
C {lab_pin.sym} 580 -400 0 0 {name=l15 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 -400 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -400 0 0 {name=M23 model=nfet_01v8_lvt spiceprefix=X L=1 W=50 nf=10 mult=1}
C {lab_pin.sym} 920 -430 0 0 {name=l17 sig_type=std_logic lab=N2}
C {lab_pin.sym} 920 -370 0 0 {name=l18 sig_type=std_logic lab=SR}
C {lab_pin.sym} 880 -400 0 0 {name=l19 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 -400 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -400 0 0 {name=M24 model=nfet_01v8_lvt spiceprefix=X L=1 W=50 nf=10 mult=1}
C {lab_pin.sym} 1220 -430 0 0 {name=l21 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1220 -370 0 0 {name=l22 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1180 -400 0 0 {name=l23 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 -400 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {M21..M24: K = 4 copies of M1 (separate instances: each draws its own mismatch)} 340 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -550 0 0 {name=M2C model=nfet_01v8_lvt spiceprefix=X L=0.5 W=96 nf=16 mult=1}
C {lab_pin.sym} 320 -580 0 0 {name=l25 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 -520 0 0 {name=l26 sig_type=std_logic lab=N2}
C {lab_pin.sym} 280 -550 0 0 {name=l27 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 320 -550 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {M2C: cascode; without it DIBL at L 1 moved IB 15 % from 1.62 to 1.98 V} 340 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 -400 0 0 {name=RB1 L=42.34 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -430 0 0 {name=l29 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1500 -370 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 -400 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1650 -400 0 0 {name=RB2 L=42.34 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1650 -430 0 0 {name=l32 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1650 -370 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1630 -400 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 -400 0 0 {name=RB3 L=42.34 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -430 0 0 {name=l35 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1800 -370 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 -400 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1950 -400 0 0 {name=RB4 L=42.34 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1950 -430 0 0 {name=l38 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1950 -370 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1930 -400 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {R_b: four runit-length segments (L 42.34) in parallel = 2.5 k (I*R_b = 53 mV)} 1540 -440 0 0 0.2 0.2 {}
T {--- core PMOS and cascode bias: L 8, W 32 (21 uA: twice each output, so one output device is half the core's)} 0 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3 model=pfet_01v8_lvt spiceprefix=X L=8 W=32 nf=2 mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l42 sig_type=std_logic lab=A3}
C {lab_pin.sym} -20 0 0 0 {name=l43 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 0 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {M3: feeds M1} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=M3C model=pfet_01v8_lvt spiceprefix=X L=0.5 W=32 nf=2 mult=1}
C {lab_pin.sym} 20 120 0 0 {name=l45 sig_type=std_logic lab=A3}
C {lab_pin.sym} 20 180 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 150 0 0 {name=l47 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 150 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {cascode: L 0.5 (small VSG)} 40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X L=8 W=32 nf=2 mult=1}
C {lab_pin.sym} 320 -30 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=l50 sig_type=std_logic lab=A4}
C {lab_pin.sym} 280 0 0 0 {name=l51 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 0 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {M4: VBP taken at its cascode's drain} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 150 0 0 {name=M4C model=pfet_01v8_lvt spiceprefix=X L=0.5 W=32 nf=2 mult=1}
C {lab_pin.sym} 320 120 0 0 {name=l53 sig_type=std_logic lab=A4}
C {lab_pin.sym} 320 180 0 0 {name=l54 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 150 0 0 {name=l55 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 150 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 150 0 0 {name=M5 model=nfet_01v8_lvt spiceprefix=X L=1 W=50 nf=10 mult=1}
C {lab_pin.sym} 620 120 0 0 {name=l57 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 180 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 150 0 0 {name=l59 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 150 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {M5: copy of M1, 21 uA into M6} 640 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M6 model=pfet_01v8_lvt spiceprefix=X L=8 W=10 nf=1 mult=1}
C {lab_pin.sym} 620 -30 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l62 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 580 0 0 0 {name=l63 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 0 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {M6: W 10 (1/3.2 of 32): VBPC = VDD - 1.2 V; mirror VDS ~ 0.5 V} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MOB model=pfet_01v8_lvt spiceprefix=X L=8 W=16 nf=1 mult=1}
C {lab_pin.sym} 920 -30 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 30 0 0 {name=l66 sig_type=std_logic lab=OB}
C {lab_pin.sym} 880 0 0 0 {name=l67 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 0 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 150 0 0 {name=MCB model=pfet_01v8_lvt spiceprefix=X L=0.5 W=16 nf=1 mult=1}
C {lab_pin.sym} 920 120 0 0 {name=l69 sig_type=std_logic lab=OB}
C {lab_pin.sym} 920 180 0 0 {name=l70 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 880 150 0 0 {name=l71 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 150 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 150 0 0 {name=MNBC model=nfet_01v8_lvt spiceprefix=X L=2 W=2 nf=1 mult=1}
C {lab_pin.sym} 1220 120 0 0 {name=l73 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1220 180 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 150 0 0 {name=l75 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1220 150 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {MOB/MCB 10 uA into MNBC (LVT W 2 L 2): VBNC 0.70 to 0.83 V, the NMOS cascodes' gate} 940 -20 0 0 0.2 0.2 {}
T {--- start-up: X high while VBN = 0 turns MS3 (VBP -> VBNC) and MS4 (VBPC -> VSS) on; once M1 runs MS2 pulls X under 15 mV} 1500 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MS1 model=pfet_01v8 spiceprefix=X L=8 W=0.42 nf=1 mult=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 30 0 0 {name=l78 sig_type=std_logic lab=X}
C {lab_pin.sym} 1480 0 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {MS1: weak pull-up, ~0.3 uA (L 8: L 20 fails the ss model's check)} 1540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 150 0 0 {name=MS2 model=nfet_01v8_lvt spiceprefix=X L=1 W=20 nf=4 mult=1}
C {lab_pin.sym} 1520 120 0 0 {name=l81 sig_type=std_logic lab=X}
C {lab_pin.sym} 1520 180 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 150 0 0 {name=l83 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 150 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {MS2: W 20 (VBN is now 0.45 V, moderate inversion): at W 4 MS1 won at ff -40 C 1.98 V and X fed the core} 1540 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MS3 model=nfet_01v8 spiceprefix=X L=0.5 W=1 nf=1 mult=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l85 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1820 30 0 0 {name=l86 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1780 0 0 0 {name=l87 sig_type=std_logic lab=X}
C {lab_pin.sym} 1820 0 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {MS3: VBP -> VBNC starts the PMOS and the NMOS cascodes' gate (to VBN, ss_cold stayed off); VGS < 0 when running} 1840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=MS4 model=nfet_01v8 spiceprefix=X L=0.5 W=1 nf=1 mult=1}
C {lab_pin.sym} 1820 120 0 0 {name=l89 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1820 180 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 150 0 0 {name=l91 sig_type=std_logic lab=X}
C {lab_pin.sym} 1820 150 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {MS4: opens the PMOS cascodes (and so MCB, VBNC) from the zero state} 1840 130 0 0 0.2 0.2 {}
T {--- outputs: mirror MOk (L 8 W 16, half of M3/M4), cascode MCk (L 0.5 W 16)} 0 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MO0 model=pfet_01v8_lvt spiceprefix=X L=8 W=16 nf=1 mult=1}
C {lab_pin.sym} 20 470 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 530 0 0 {name=l94 sig_type=std_logic lab=O0}
C {lab_pin.sym} -20 500 0 0 {name=l95 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 500 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 650 0 0 {name=MC0 model=pfet_01v8_lvt spiceprefix=X L=0.5 W=16 nf=1 mult=1}
C {lab_pin.sym} 20 620 0 0 {name=l97 sig_type=std_logic lab=O0}
C {lab_pin.sym} 20 680 0 0 {name=l98 sig_type=std_logic lab=IB0}
C {lab_pin.sym} -20 650 0 0 {name=l99 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 650 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 500 0 0 {name=MO1 model=pfet_01v8_lvt spiceprefix=X L=8 W=16 nf=1 mult=1}
C {lab_pin.sym} 320 470 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 530 0 0 {name=l102 sig_type=std_logic lab=O1}
C {lab_pin.sym} 280 500 0 0 {name=l103 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 500 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 650 0 0 {name=MC1 model=pfet_01v8_lvt spiceprefix=X L=0.5 W=16 nf=1 mult=1}
C {lab_pin.sym} 320 620 0 0 {name=l105 sig_type=std_logic lab=O1}
C {lab_pin.sym} 320 680 0 0 {name=l106 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 280 650 0 0 {name=l107 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 650 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 500 0 0 {name=MO2 model=pfet_01v8_lvt spiceprefix=X L=8 W=16 nf=1 mult=1}
C {lab_pin.sym} 620 470 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 530 0 0 {name=l110 sig_type=std_logic lab=O2}
C {lab_pin.sym} 580 500 0 0 {name=l111 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 500 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 650 0 0 {name=MC2 model=pfet_01v8_lvt spiceprefix=X L=0.5 W=16 nf=1 mult=1}
C {lab_pin.sym} 620 620 0 0 {name=l113 sig_type=std_logic lab=O2}
C {lab_pin.sym} 620 680 0 0 {name=l114 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 580 650 0 0 {name=l115 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 650 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 500 0 0 {name=MO3 model=pfet_01v8_lvt spiceprefix=X L=8 W=16 nf=1 mult=1}
C {lab_pin.sym} 920 470 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 530 0 0 {name=l118 sig_type=std_logic lab=O3}
C {lab_pin.sym} 880 500 0 0 {name=l119 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 500 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 650 0 0 {name=MC3 model=pfet_01v8_lvt spiceprefix=X L=0.5 W=16 nf=1 mult=1}
C {lab_pin.sym} 920 620 0 0 {name=l121 sig_type=std_logic lab=O3}
C {lab_pin.sym} 920 680 0 0 {name=l122 sig_type=std_logic lab=IB3}
C {lab_pin.sym} 880 650 0 0 {name=l123 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 650 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=MO4 model=pfet_01v8_lvt spiceprefix=X L=8 W=16 nf=1 mult=1}
C {lab_pin.sym} 1220 470 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 530 0 0 {name=l126 sig_type=std_logic lab=O4}
C {lab_pin.sym} 1180 500 0 0 {name=l127 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 500 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 650 0 0 {name=MC4 model=pfet_01v8_lvt spiceprefix=X L=0.5 W=16 nf=1 mult=1}
C {lab_pin.sym} 1220 620 0 0 {name=l129 sig_type=std_logic lab=O4}
C {lab_pin.sym} 1220 680 0 0 {name=l130 sig_type=std_logic lab=IB4}
C {lab_pin.sym} 1180 650 0 0 {name=l131 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1220 650 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 500 0 0 {name=MO5 model=pfet_01v8_lvt spiceprefix=X L=8 W=16 nf=1 mult=1}
C {lab_pin.sym} 1520 470 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 530 0 0 {name=l134 sig_type=std_logic lab=O5}
C {lab_pin.sym} 1480 500 0 0 {name=l135 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1520 500 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 650 0 0 {name=MC5 model=pfet_01v8_lvt spiceprefix=X L=0.5 W=16 nf=1 mult=1}
C {lab_pin.sym} 1520 620 0 0 {name=l137 sig_type=std_logic lab=O5}
C {lab_pin.sym} 1520 680 0 0 {name=l138 sig_type=std_logic lab=IB5}
C {lab_pin.sym} 1480 650 0 0 {name=l139 sig_type=std_logic lab=G5}
C {lab_pin.sym} 1520 650 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {IB5: cascode gate G5 switched by EN5} 1540 630 0 0 0.2 0.2 {}
T {--- EN5 gating (static): EN5 = 1 passes VBPC to G5; EN5 = 0 pulls G5 to VDD and clamps IB5 to VSS} 0 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MI1 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1 mult=1}
C {lab_pin.sym} 20 970 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1030 0 0 {name=l142 sig_type=std_logic lab=EN5B}
C {lab_pin.sym} -20 1000 0 0 {name=l143 sig_type=std_logic lab=EN5}
C {lab_pin.sym} 20 1000 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {EN5 inverter, min size} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1150 0 0 {name=MI2 model=nfet_01v8 spiceprefix=X L=0.15 W=0.42 nf=1 mult=1}
C {lab_pin.sym} 20 1120 0 0 {name=l145 sig_type=std_logic lab=EN5B}
C {lab_pin.sym} 20 1180 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1150 0 0 {name=l147 sig_type=std_logic lab=EN5}
C {lab_pin.sym} 20 1150 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MT1 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1 mult=1}
C {lab_pin.sym} 320 970 0 0 {name=l149 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 1030 0 0 {name=l150 sig_type=std_logic lab=G5}
C {lab_pin.sym} 280 1000 0 0 {name=l151 sig_type=std_logic lab=EN5}
C {lab_pin.sym} 320 1000 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {MT1/MT2: VBPC -> G5 pass gate (no DC current)} 340 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1150 0 0 {name=MT2 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1 mult=1}
C {lab_pin.sym} 320 1120 0 0 {name=l153 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 1180 0 0 {name=l154 sig_type=std_logic lab=G5}
C {lab_pin.sym} 280 1150 0 0 {name=l155 sig_type=std_logic lab=EN5B}
C {lab_pin.sym} 320 1150 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MPU model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1 mult=1}
C {lab_pin.sym} 620 970 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1030 0 0 {name=l158 sig_type=std_logic lab=G5}
C {lab_pin.sym} 580 1000 0 0 {name=l159 sig_type=std_logic lab=EN5}
C {lab_pin.sym} 620 1000 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {MPU: G5 to VDD when EN5 = 0 (MC5 off)} 640 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MSH model=nfet_01v8 spiceprefix=X L=0.5 W=1 nf=1 mult=1}
C {lab_pin.sym} 920 970 0 0 {name=l161 sig_type=std_logic lab=IB5}
C {lab_pin.sym} 920 1030 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 1000 0 0 {name=l163 sig_type=std_logic lab=EN5B}
C {lab_pin.sym} 920 1000 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {MSH: takes MC5's off-leakage (0.22 uA at ff 85 C) so the replica op-amp is fully off; L 0.5: pA when on} 940 980 0 0 0.2 0.2 {}
T {--- VCM = VDD/2: eight res_high_po_1p41 segments, L 129.06 (30 k each), 240 k (7.5 uA at 1.8 V); 6 MIM 29 x 29 um = 10.2 pF to VSS, top plate on VCM} 0 1300 0 0 0.25 0.25 {}
T {No buffer: VCM drives only gates (CMFB reference) and the bench's common mode; Thevenin 60 k with 10.2 pF: 260 kHz corner} 0 1325 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1450 0 0 {name=RV1 L=129.06 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1420 0 0 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1480 0 0 {name=l166 sig_type=std_logic lab=V1}
C {lab_pin.sym} -20 1450 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 150 1450 0 0 {name=RV2 L=129.06 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 150 1420 0 0 {name=l168 sig_type=std_logic lab=V1}
C {lab_pin.sym} 150 1480 0 0 {name=l169 sig_type=std_logic lab=V2}
C {lab_pin.sym} 130 1450 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 1450 0 0 {name=RV3 L=129.06 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1420 0 0 {name=l171 sig_type=std_logic lab=V2}
C {lab_pin.sym} 300 1480 0 0 {name=l172 sig_type=std_logic lab=V3}
C {lab_pin.sym} 280 1450 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 450 1450 0 0 {name=RV4 L=129.06 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 450 1420 0 0 {name=l174 sig_type=std_logic lab=V3}
C {lab_pin.sym} 450 1480 0 0 {name=l175 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 430 1450 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1450 0 0 {name=RV5 L=129.06 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1420 0 0 {name=l177 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 600 1480 0 0 {name=l178 sig_type=std_logic lab=V5}
C {lab_pin.sym} 580 1450 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 750 1450 0 0 {name=RV6 L=129.06 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 750 1420 0 0 {name=l180 sig_type=std_logic lab=V5}
C {lab_pin.sym} 750 1480 0 0 {name=l181 sig_type=std_logic lab=V6}
C {lab_pin.sym} 730 1450 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 1450 0 0 {name=RV7 L=129.06 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1420 0 0 {name=l183 sig_type=std_logic lab=V6}
C {lab_pin.sym} 900 1480 0 0 {name=l184 sig_type=std_logic lab=V7}
C {lab_pin.sym} 880 1450 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1050 1450 0 0 {name=RV8 L=129.06 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1050 1420 0 0 {name=l186 sig_type=std_logic lab=V7}
C {lab_pin.sym} 1050 1480 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1030 1450 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1450 0 0 {name=CV1 model=cap_mim_m3_1 spiceprefix=X W=29 L=29 MF=1}
C {lab_pin.sym} 1300 1420 0 0 {name=l189 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1300 1480 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 1450 0 0 {name=CV2 model=cap_mim_m3_1 spiceprefix=X W=29 L=29 MF=1}
C {lab_pin.sym} 1450 1420 0 0 {name=l191 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1450 1480 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1450 0 0 {name=CV3 model=cap_mim_m3_1 spiceprefix=X W=29 L=29 MF=1}
C {lab_pin.sym} 1600 1420 0 0 {name=l193 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1600 1480 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 1450 0 0 {name=CV4 model=cap_mim_m3_1 spiceprefix=X W=29 L=29 MF=1}
C {lab_pin.sym} 1750 1420 0 0 {name=l195 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1750 1480 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1450 0 0 {name=CV5 model=cap_mim_m3_1 spiceprefix=X W=29 L=29 MF=1}
C {lab_pin.sym} 1900 1420 0 0 {name=l310 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1900 1480 0 0 {name=l311 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2050 1450 0 0 {name=CV6 model=cap_mim_m3_1 spiceprefix=X W=29 L=29 MF=1}
C {lab_pin.sym} 2050 1420 0 0 {name=l312 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2050 1480 0 0 {name=l313 sig_type=std_logic lab=VSS}
T {1.70 pF each; > 5 pF asked. 29 um: the kit's MIM generator draws 30 um at most} 2100 1430 0 0 0.2 0.2 {}
T {--- BW2 legs: a second mirror and cascode on each of IB0..IB4, both gates switched (GP, GC); IB5 is not switched} 0 1650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1850 0 0 {name=MO0B model=pfet_01v8_lvt spiceprefix=X L=8 W=12.8 nf=1 mult=1}
C {lab_pin.sym} 20 1820 0 0 {name=lb1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1880 0 0 {name=lb2 sig_type=std_logic lab=O0B}
C {lab_pin.sym} -20 1850 0 0 {name=lb3 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 1850 0 0 {name=lb4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=MC0B model=pfet_01v8_lvt spiceprefix=X L=0.5 W=12.8 nf=1 mult=1}
C {lab_pin.sym} 20 1970 0 0 {name=lb5 sig_type=std_logic lab=O0B}
C {lab_pin.sym} 20 2030 0 0 {name=lb6 sig_type=std_logic lab=IB0}
C {lab_pin.sym} -20 2000 0 0 {name=lb7 sig_type=std_logic lab=GC}
C {lab_pin.sym} 20 2000 0 0 {name=lb8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2150 0 0 {name=MS0B model=nfet_01v8 spiceprefix=X L=0.5 W=1 nf=1 mult=1}
C {lab_pin.sym} 20 2120 0 0 {name=lb9 sig_type=std_logic lab=O0B}
C {lab_pin.sym} 20 2180 0 0 {name=lb10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 2150 0 0 {name=lb11 sig_type=std_logic lab=BW2B}
C {lab_pin.sym} 20 2150 0 0 {name=lb12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1850 0 0 {name=MO1B model=pfet_01v8_lvt spiceprefix=X L=8 W=12.8 nf=1 mult=1}
C {lab_pin.sym} 320 1820 0 0 {name=lb13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1880 0 0 {name=lb14 sig_type=std_logic lab=O1B}
C {lab_pin.sym} 280 1850 0 0 {name=lb15 sig_type=std_logic lab=GP}
C {lab_pin.sym} 320 1850 0 0 {name=lb16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2000 0 0 {name=MC1B model=pfet_01v8_lvt spiceprefix=X L=0.5 W=12.8 nf=1 mult=1}
C {lab_pin.sym} 320 1970 0 0 {name=lb17 sig_type=std_logic lab=O1B}
C {lab_pin.sym} 320 2030 0 0 {name=lb18 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 280 2000 0 0 {name=lb19 sig_type=std_logic lab=GC}
C {lab_pin.sym} 320 2000 0 0 {name=lb20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 2150 0 0 {name=MS1B model=nfet_01v8 spiceprefix=X L=0.5 W=1 nf=1 mult=1}
C {lab_pin.sym} 320 2120 0 0 {name=lb21 sig_type=std_logic lab=O1B}
C {lab_pin.sym} 320 2180 0 0 {name=lb22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 2150 0 0 {name=lb23 sig_type=std_logic lab=BW2B}
C {lab_pin.sym} 320 2150 0 0 {name=lb24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1850 0 0 {name=MO2B model=pfet_01v8_lvt spiceprefix=X L=8 W=12.8 nf=1 mult=1}
C {lab_pin.sym} 620 1820 0 0 {name=lb25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1880 0 0 {name=lb26 sig_type=std_logic lab=O2B}
C {lab_pin.sym} 580 1850 0 0 {name=lb27 sig_type=std_logic lab=GP}
C {lab_pin.sym} 620 1850 0 0 {name=lb28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2000 0 0 {name=MC2B model=pfet_01v8_lvt spiceprefix=X L=0.5 W=12.8 nf=1 mult=1}
C {lab_pin.sym} 620 1970 0 0 {name=lb29 sig_type=std_logic lab=O2B}
C {lab_pin.sym} 620 2030 0 0 {name=lb30 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 580 2000 0 0 {name=lb31 sig_type=std_logic lab=GC}
C {lab_pin.sym} 620 2000 0 0 {name=lb32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 2150 0 0 {name=MS2B model=nfet_01v8 spiceprefix=X L=0.5 W=1 nf=1 mult=1}
C {lab_pin.sym} 620 2120 0 0 {name=lb33 sig_type=std_logic lab=O2B}
C {lab_pin.sym} 620 2180 0 0 {name=lb34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 2150 0 0 {name=lb35 sig_type=std_logic lab=BW2B}
C {lab_pin.sym} 620 2150 0 0 {name=lb36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1850 0 0 {name=MO3B model=pfet_01v8_lvt spiceprefix=X L=8 W=12.8 nf=1 mult=1}
C {lab_pin.sym} 920 1820 0 0 {name=lb37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1880 0 0 {name=lb38 sig_type=std_logic lab=O3B}
C {lab_pin.sym} 880 1850 0 0 {name=lb39 sig_type=std_logic lab=GP}
C {lab_pin.sym} 920 1850 0 0 {name=lb40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2000 0 0 {name=MC3B model=pfet_01v8_lvt spiceprefix=X L=0.5 W=12.8 nf=1 mult=1}
C {lab_pin.sym} 920 1970 0 0 {name=lb41 sig_type=std_logic lab=O3B}
C {lab_pin.sym} 920 2030 0 0 {name=lb42 sig_type=std_logic lab=IB3}
C {lab_pin.sym} 880 2000 0 0 {name=lb43 sig_type=std_logic lab=GC}
C {lab_pin.sym} 920 2000 0 0 {name=lb44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 2150 0 0 {name=MS3B model=nfet_01v8 spiceprefix=X L=0.5 W=1 nf=1 mult=1}
C {lab_pin.sym} 920 2120 0 0 {name=lb45 sig_type=std_logic lab=O3B}
C {lab_pin.sym} 920 2180 0 0 {name=lb46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 2150 0 0 {name=lb47 sig_type=std_logic lab=BW2B}
C {lab_pin.sym} 920 2150 0 0 {name=lb48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1850 0 0 {name=MO4B model=pfet_01v8_lvt spiceprefix=X L=8 W=12.8 nf=1 mult=1}
C {lab_pin.sym} 1220 1820 0 0 {name=lb49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1880 0 0 {name=lb50 sig_type=std_logic lab=O4B}
C {lab_pin.sym} 1180 1850 0 0 {name=lb51 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1220 1850 0 0 {name=lb52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2000 0 0 {name=MC4B model=pfet_01v8_lvt spiceprefix=X L=0.5 W=12.8 nf=1 mult=1}
C {lab_pin.sym} 1220 1970 0 0 {name=lb53 sig_type=std_logic lab=O4B}
C {lab_pin.sym} 1220 2030 0 0 {name=lb54 sig_type=std_logic lab=IB4}
C {lab_pin.sym} 1180 2000 0 0 {name=lb55 sig_type=std_logic lab=GC}
C {lab_pin.sym} 1220 2000 0 0 {name=lb56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2150 0 0 {name=MS4B model=nfet_01v8 spiceprefix=X L=0.5 W=1 nf=1 mult=1}
C {lab_pin.sym} 1220 2120 0 0 {name=lb57 sig_type=std_logic lab=O4B}
C {lab_pin.sym} 1220 2180 0 0 {name=lb58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 2150 0 0 {name=lb59 sig_type=std_logic lab=BW2B}
C {lab_pin.sym} 1220 2150 0 0 {name=lb60 sig_type=std_logic lab=VSS}
T {MOkB, MCkB: W 12.8, 0.8 of MOk, MCk at the same L, so IB rises 1.8 times and omega_t doubles (2.0 times at tt)} 40 1830 0 0 0.2 0.2 {}
T {GP is switched too: with GC alone at VDD, MCkB leaked 0.13 uA (1 % of IB) into IBk at ff_hot} 40 1980 0 0 0.2 0.2 {}
T {MSkB: with BW2 = 0 holds OkB low, takes MOkB's leakage, and leaves MCkB's gate 1 V above both ends; L 0.5 W 1: pA when on} 40 2130 0 0 0.2 0.2 {}
T {--- BW2 gating (static): BW2 = 1 passes VBP to GP and VBPC to GC; BW2 = 0 pulls both to VDD and OkB to VSS} 0 2300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2500 0 0 {name=MI3 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1 mult=1}
C {lab_pin.sym} 20 2470 0 0 {name=lb61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2530 0 0 {name=lb62 sig_type=std_logic lab=BW2B}
C {lab_pin.sym} -20 2500 0 0 {name=lb63 sig_type=std_logic lab=BW2}
C {lab_pin.sym} 20 2500 0 0 {name=lb64 sig_type=std_logic lab=VDD}
T {BW2 inverter, min size} 40 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2650 0 0 {name=MI4 model=nfet_01v8 spiceprefix=X L=0.15 W=0.42 nf=1 mult=1}
C {lab_pin.sym} 20 2620 0 0 {name=lb65 sig_type=std_logic lab=BW2B}
C {lab_pin.sym} 20 2680 0 0 {name=lb66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 2650 0 0 {name=lb67 sig_type=std_logic lab=BW2}
C {lab_pin.sym} 20 2650 0 0 {name=lb68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 2500 0 0 {name=MTP1 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1 mult=1}
C {lab_pin.sym} 320 2470 0 0 {name=lb69 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 2530 0 0 {name=lb70 sig_type=std_logic lab=GP}
C {lab_pin.sym} 280 2500 0 0 {name=lb71 sig_type=std_logic lab=BW2}
C {lab_pin.sym} 320 2500 0 0 {name=lb72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 2650 0 0 {name=MTP2 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1 mult=1}
C {lab_pin.sym} 320 2620 0 0 {name=lb73 sig_type=std_logic lab=GP}
C {lab_pin.sym} 320 2680 0 0 {name=lb74 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 2650 0 0 {name=lb75 sig_type=std_logic lab=BW2B}
C {lab_pin.sym} 320 2650 0 0 {name=lb76 sig_type=std_logic lab=VDD}
T {MTP1/MTP2: VBP -> GP, MTC1/MTC2: VBPC -> GC (no DC current)} 340 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2500 0 0 {name=MTC1 model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1 mult=1}
C {lab_pin.sym} 620 2470 0 0 {name=lb77 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 2530 0 0 {name=lb78 sig_type=std_logic lab=GC}
C {lab_pin.sym} 580 2500 0 0 {name=lb79 sig_type=std_logic lab=BW2}
C {lab_pin.sym} 620 2500 0 0 {name=lb80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 2650 0 0 {name=MTC2 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1 mult=1}
C {lab_pin.sym} 620 2620 0 0 {name=lb81 sig_type=std_logic lab=GC}
C {lab_pin.sym} 620 2680 0 0 {name=lb82 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 580 2650 0 0 {name=lb83 sig_type=std_logic lab=BW2B}
C {lab_pin.sym} 620 2650 0 0 {name=lb84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 2500 0 0 {name=MPP model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1 mult=1}
C {lab_pin.sym} 920 2470 0 0 {name=lb85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2530 0 0 {name=lb86 sig_type=std_logic lab=GP}
C {lab_pin.sym} 880 2500 0 0 {name=lb87 sig_type=std_logic lab=BW2}
C {lab_pin.sym} 920 2500 0 0 {name=lb88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2500 0 0 {name=MPC model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1 mult=1}
C {lab_pin.sym} 1220 2470 0 0 {name=lb89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2530 0 0 {name=lb90 sig_type=std_logic lab=GC}
C {lab_pin.sym} 1180 2500 0 0 {name=lb91 sig_type=std_logic lab=BW2}
C {lab_pin.sym} 1220 2500 0 0 {name=lb92 sig_type=std_logic lab=VDD}
T {MPP, MPC: GP, GC to VDD when BW2 = 0 (MOkB, MCkB off)} 940 2480 0 0 0.2 0.2 {}