v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm: StrongARM latch (CLK = 1 evaluates, CLK = 0 precharges), inverters, NOR SR latch; OUT = 1 when INP > INN, held through precharge} -400 -900 0 0 0.3 0.3 {}
T {Input pair nfet_01v8_lvt: at ss_cold the common mode is 0.81 V, so the pair needs the low Vt to leave the tail its VDS.} -400 -860 0 0 0.25 0.25 {}
T {All internal nodes (P, Q, XP, XN) precharge to VDD, so no decision is remembered into the next one.} -400 -835 0 0 0.25 0.25 {}
T {XP / XN drive two equal inverters, not the SR gates directly: a NAND latch on XP/XN loads them by its state (hysteresis: a 10.8 mV} -400 -810 0 0 0.25 0.25 {}
T {apparent offset with no mismatch was measured that way); the inverters give both sides the same load in every cycle.} -400 -785 0 0 0.25 0.25 {}
T {Offset, benches/cmp.sp through signoff sim, 30 seeded samples: sigma 2.24 mV tt on the schematic, 1.81 mV tt extracted; drawn cell with no mismatch -0.02 mV (strongarm_alone).} -400 -750 0 0 0.25 0.25 {}
T {  Pair dVGS sigma by device (80 samples, 20 uA): lvt W 16 L 0.5: 2.57 mV; nfet W 4 L 0.3: 5.47; pfet W 4 L 0.3: 7.37 mV.} -400 -725 0 0 0.25 0.25 {}
T {  Scratch runs (30 samples): input W 16 / latch W 4 gave 3.64 mV; input W 32 L 0.5 with latch W 8 L 0.3 gave 2.38 mV (aim 3, limit 4).} -400 -700 0 0 0.25 0.25 {}
T {Delay CLK to OUT at 1 mV overdrive, extracted (strongarm_alone): 2.42 ns tt, 4.21 ns ss_cold, 1.74 ns ff_hot, the latch's long tracks on W 0.5 NMOS; CMP is read 50 ns after CLK rises.} -400 -675 0 0 0.25 0.25 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=INN}
C {opin.sym} -400 -450 0 0 {name=p6 lab=OUT}
T {--- latch core} 0 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M0 model=nfet_01v8 spiceprefix=X L=0.15 W=8 nf=1 mult=1}
C {lab_pin.sym} 320 270 0 0 {name=l1 sig_type=std_logic lab=T}
C {lab_pin.sym} 280 300 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 320 330 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {M0 tail: W 8, min L (fast; with the pair's 64 um width, 0.9 ns at ss_cold)} 340 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X L=0.5 W=32 nf=1 mult=1}
C {lab_pin.sym} 20 120 0 0 {name=l5 sig_type=std_logic lab=P}
C {lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 180 0 0 {name=l7 sig_type=std_logic lab=T}
C {lab_pin.sym} 20 150 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {M1/M2 input pair: LVT, W 32 L 0.5 (16 um^2: dVGS sigma ~1.8 mV, the larger part of the offset)} 40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 150 0 0 {name=M2 model=nfet_01v8_lvt spiceprefix=X L=0.5 W=32 nf=1 mult=1}
C {lab_pin.sym} 620 120 0 0 {name=l9 sig_type=std_logic lab=Q}
C {lab_pin.sym} 580 150 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 180 0 0 {name=l11 sig_type=std_logic lab=T}
C {lab_pin.sym} 620 150 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 model=nfet_01v8 spiceprefix=X L=0.3 W=8 nf=1 mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l13 sig_type=std_logic lab=XP}
C {lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 30 0 0 {name=l15 sig_type=std_logic lab=P}
C {lab_pin.sym} 20 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {M3/M4 latch NMOS: W 8 L 0.3 (2.4 um^2; referred to the input they weigh about 1/3 of their own dVGS)} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 model=nfet_01v8 spiceprefix=X L=0.3 W=8 nf=1 mult=1}
C {lab_pin.sym} 620 -30 0 0 {name=l17 sig_type=std_logic lab=XN}
C {lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=XP}
C {lab_pin.sym} 620 30 0 0 {name=l19 sig_type=std_logic lab=Q}
C {lab_pin.sym} 620 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M5 model=pfet_01v8 spiceprefix=X L=0.3 W=8 nf=1 mult=1}
C {lab_pin.sym} 20 -230 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l22 sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 -170 0 0 {name=l23 sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 -200 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {M5/M6 latch PMOS: W 8 L 0.3, as the NMOS (matching)} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M6 model=pfet_01v8 spiceprefix=X L=0.3 W=8 nf=1 mult=1}
C {lab_pin.sym} 620 -230 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l26 sig_type=std_logic lab=XP}
C {lab_pin.sym} 620 -170 0 0 {name=l27 sig_type=std_logic lab=XN}
C {lab_pin.sym} 620 -200 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {--- precharge (CLK = 0): W 2, min L; reset XP, XN, P, Q to VDD within a few ns} 900 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=S1 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1 mult=1}
C {lab_pin.sym} 920 -430 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -400 0 0 {name=l30 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 920 -370 0 0 {name=l31 sig_type=std_logic lab=XP}
C {lab_pin.sym} 920 -400 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=S2 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1 mult=1}
C {lab_pin.sym} 1120 -430 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -400 0 0 {name=l34 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1120 -370 0 0 {name=l35 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1120 -400 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=S3 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1 mult=1}
C {lab_pin.sym} 1320 -430 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -400 0 0 {name=l38 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1320 -370 0 0 {name=l39 sig_type=std_logic lab=P}
C {lab_pin.sym} 1320 -400 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=S4 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1 mult=1}
C {lab_pin.sym} 1520 -430 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -400 0 0 {name=l42 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1520 -370 0 0 {name=l43 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1520 -400 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {--- equal buffers: XPB = not XP, XNB = not XN (both 0 in precharge)} 900 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=I1 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1 mult=1}
C {lab_pin.sym} 920 -30 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l46 sig_type=std_logic lab=XP}
C {lab_pin.sym} 920 30 0 0 {name=l47 sig_type=std_logic lab=XPB}
C {lab_pin.sym} 920 0 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=I2 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1 mult=1}
C {lab_pin.sym} 920 120 0 0 {name=l49 sig_type=std_logic lab=XPB}
C {lab_pin.sym} 880 150 0 0 {name=l50 sig_type=std_logic lab=XP}
C {lab_pin.sym} 920 180 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 150 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=I3 model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1 mult=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 0 0 0 {name=l54 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1120 30 0 0 {name=l55 sig_type=std_logic lab=XNB}
C {lab_pin.sym} 1120 0 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=I4 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1 mult=1}
C {lab_pin.sym} 1120 120 0 0 {name=l57 sig_type=std_logic lab=XNB}
C {lab_pin.sym} 1080 150 0 0 {name=l58 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1120 180 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 150 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {--- SR latch of NOR gates: LQ = nor(XNB, OUTB), OUTB = nor(XPB, LQ); PMOS W 2 (two in series), NMOS W 0.5} 900 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=A1 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1 mult=1}
C {lab_pin.sym} 920 470 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 500 0 0 {name=l62 sig_type=std_logic lab=XNB}
C {lab_pin.sym} 920 530 0 0 {name=l63 sig_type=std_logic lab=NA}
C {lab_pin.sym} 920 500 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 650 0 0 {name=A2 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1 mult=1}
C {lab_pin.sym} 920 620 0 0 {name=l65 sig_type=std_logic lab=NA}
C {lab_pin.sym} 880 650 0 0 {name=l66 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 920 680 0 0 {name=l67 sig_type=std_logic lab=LQ}
C {lab_pin.sym} 920 650 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=A3 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1 mult=1}
C {lab_pin.sym} 920 770 0 0 {name=l69 sig_type=std_logic lab=LQ}
C {lab_pin.sym} 880 800 0 0 {name=l70 sig_type=std_logic lab=XNB}
C {lab_pin.sym} 920 830 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 800 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=A4 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1 mult=1}
C {lab_pin.sym} 1120 770 0 0 {name=l73 sig_type=std_logic lab=LQ}
C {lab_pin.sym} 1080 800 0 0 {name=l74 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1120 830 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 800 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=B1 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1 mult=1}
C {lab_pin.sym} 1420 470 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 500 0 0 {name=l78 sig_type=std_logic lab=XPB}
C {lab_pin.sym} 1420 530 0 0 {name=l79 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1420 500 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 650 0 0 {name=B2 model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1 mult=1}
C {lab_pin.sym} 1420 620 0 0 {name=l81 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1380 650 0 0 {name=l82 sig_type=std_logic lab=LQ}
C {lab_pin.sym} 1420 680 0 0 {name=l83 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1420 650 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=B3 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1 mult=1}
C {lab_pin.sym} 1420 770 0 0 {name=l85 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1380 800 0 0 {name=l86 sig_type=std_logic lab=XPB}
C {lab_pin.sym} 1420 830 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 800 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=B4 model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1 mult=1}
C {lab_pin.sym} 1620 770 0 0 {name=l89 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1580 800 0 0 {name=l90 sig_type=std_logic lab=LQ}
C {lab_pin.sym} 1620 830 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 800 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {--- output: equal inverters on LQ and OUTB, so the latch's two nodes carry the same load whatever OUT drives (with} 900 1000 0 0 0.25 0.25 {}
T {OUT on the latch, its wire to the logic made the latch keep its last state: 7 mV of hysteresis in the whole circuit; design failures)} 900 1025 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1150 0 0 {name=IQP model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1 mult=1}
C {lab_pin.sym} 920 1120 0 0 {name=lIQ1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 1150 0 0 {name=lIQ2 sig_type=std_logic lab=LQ}
C {lab_pin.sym} 920 1180 0 0 {name=lIQ3 sig_type=std_logic lab=LQN}
C {lab_pin.sym} 920 1150 0 0 {name=lIQ4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=IQN model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1 mult=1}
C {lab_pin.sym} 920 1270 0 0 {name=lIQ5 sig_type=std_logic lab=LQN}
C {lab_pin.sym} 880 1300 0 0 {name=lIQ6 sig_type=std_logic lab=LQ}
C {lab_pin.sym} 920 1330 0 0 {name=lIQ7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1300 0 0 {name=lIQ8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1150 0 0 {name=IBP model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1 mult=1}
C {lab_pin.sym} 1220 1120 0 0 {name=lIB1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1150 0 0 {name=lIB2 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1220 1180 0 0 {name=lIB3 sig_type=std_logic lab=OBN}
C {lab_pin.sym} 1220 1150 0 0 {name=lIB4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=IBN model=nfet_01v8 spiceprefix=X L=0.15 W=0.5 nf=1 mult=1}
C {lab_pin.sym} 1220 1270 0 0 {name=lIB5 sig_type=std_logic lab=OBN}
C {lab_pin.sym} 1180 1300 0 0 {name=lIB6 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1220 1330 0 0 {name=lIB7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1300 0 0 {name=lIB8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1150 0 0 {name=IOP model=pfet_01v8 spiceprefix=X L=0.15 W=2 nf=1 mult=1}
C {lab_pin.sym} 1520 1120 0 0 {name=lIO1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 1150 0 0 {name=lIO2 sig_type=std_logic lab=LQN}
C {lab_pin.sym} 1520 1180 0 0 {name=lIO3 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1520 1150 0 0 {name=lIO4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1300 0 0 {name=ION model=nfet_01v8 spiceprefix=X L=0.15 W=1 nf=1 mult=1}
C {lab_pin.sym} 1520 1270 0 0 {name=lIO5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1480 1300 0 0 {name=lIO6 sig_type=std_logic lab=LQN}
C {lab_pin.sym} 1520 1330 0 0 {name=lIO7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1300 0 0 {name=lIO8 sig_type=std_logic lab=VSS}
