v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trimbank: C(TOP,BOT) = (FIX + code*0.65/31)*CNOM, code = D4..D0, D = 1 adds the bit; code 0 = least C} -400 -700 0 0 0.3 0.3 {}
T {TOP = MIM top plate (c0), op-amp output side; BOT = virtual-ground side. Bit switches on the BOT side,} -400 -660 0 0 0.25 0.25 {}
T {so their parasitics hang on the virtual ground and carry no signal swing.} -400 -635 0 0 0.25 0.25 {}
T {Sizes follow CNOM by expression. cap_mim_m3_1 at tt: C = 2 fF/um^2 (W-0.025)^2 + 0.19 fF/um 4(W-0.025), so a square} -400 -600 0 0 0.25 0.25 {}
T {  of C has W = (sqrt(0.5776 + 8 C/1fF) - 0.76)/4 + 0.025 um. Each part (the fixed FIX*CNOM and bit k, 2^k LSB) is the fewest} -400 -575 0 0 0.25 0.25 {}
T {  equal squares of at most 1.8 pF (30 um a side, the generator's limit), but bit 4 is two squares of bit 3's size: the} -400 -550 0 0 0.25 0.25 {}
T {  perimeter term, whose share the cap corners move (0.03 to 0.35 fF/um), stays small in every bank at every code (review} -400 -525 0 0 0.25 0.25 {}
T {  R1, F5), and the 15-16 step keeps bits 3 and 4 alike (one square for bit 4 gave a 2.7 % step at cap low; design failures).} -400 -500 0 0 0.25 0.25 {}
T {Switches: LVT transmission gates (nfet_01v8_lvt L 0.15, pfet_01v8_lvt L 0.35, Wn = Wp) scaled with the bit:} -400 -465 0 0 0.25 0.25 {}
T {  W = max(6, 65 um/pF * C_bit): Ron*C_bit at most 0.21 ns at ss_cold, where the gate drive at mid-rail is least, and 0.05 ns} -400 -440 0 0 0.25 0.25 {}
T {  at tt (bank bench, tau_sw_ns). The 2 MHz mode budgets 0.25 ns (design review M1, M3); at 8 um/pF it was 5.3 ns. Under 6 um the} -400 -420 0 0 0.25 0.25 {}
T {  narrow devices have twice the Ron*W, so the smallest bits take 6 um.} -400 -400 0 0 0.25 0.25 {}
T {  Local inverters (min size) give Dk_B for the PMOS gate.} -400 -380 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=TOP}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=BOT}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=D0}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=D1}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=D2}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=D3}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=D4}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 100 0 0 {name=CF model=cap_mim_m3_1 spiceprefix=X W="\{(sqrt(0.5776+8e15*FIX*CNOM/ceil(FIX*CNOM/1.8e-12))-0.76)/4+0.025\}" L="\{(sqrt(0.5776+8e15*FIX*CNOM/ceil(FIX*CNOM/1.8e-12))-0.76)/4+0.025\}" MF="\{ceil(FIX*CNOM/1.8e-12)\}"}
C {lab_pin.sym} -100 70 0 0 {name=l10 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -100 130 0 0 {name=l11 sig_type=std_logic lab=BOT}
T {fixed FIX*CNOM: ceil(FIX*CNOM/1.8p) equal squares} -40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=CU0 model=cap_mim_m3_1 spiceprefix=X W="\{(sqrt(0.5776+8e15*1*CNOM*0.65/31/ceil(1*CNOM*0.65/31/1.8e-12))-0.76)/4+0.025\}" L="\{(sqrt(0.5776+8e15*1*CNOM*0.65/31/ceil(1*CNOM*0.65/31/1.8e-12))-0.76)/4+0.025\}" MF="\{ceil(1*CNOM*0.65/31/1.8e-12)\}"}
C {lab_pin.sym} 300 -130 0 0 {name=l12 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 300 -70 0 0 {name=l13 sig_type=std_logic lab=N0}
T {bit 0: 1 LSB, fewest squares <= 1.8 pF} 360 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MN0 model=nfet_01v8_lvt spiceprefix=X L=0.15 W="\{max(6, 65e12*1*CNOM*0.65/31)\}" nf=1 mult=1}
C {lab_pin.sym} 320 70 0 0 {name=l14 sig_type=std_logic lab=N0}
C {lab_pin.sym} 280 100 0 0 {name=l15 sig_type=std_logic lab=D0}
C {lab_pin.sym} 320 130 0 0 {name=l16 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 320 100 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {switch, width ~ bit C} 360 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 250 0 0 {name=MP0 model=pfet_01v8_lvt spiceprefix=X L=0.35 W="\{max(6, 65e12*1*CNOM*0.65/31)\}" nf=1 mult=1}
C {lab_pin.sym} 320 280 0 0 {name=l18 sig_type=std_logic lab=N0}
C {lab_pin.sym} 280 250 0 0 {name=l19 sig_type=std_logic lab=D0_B}
C {lab_pin.sym} 320 220 0 0 {name=l20 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 320 250 0 0 {name=l21 sig_type=std_logic lab=VDD}
T {LVT PMOS: L 0.35 is its minimum} 360 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPI0 model=pfet_01v8 spiceprefix=X L=0.15 W=0.84 nf=1 mult=1}
C {lab_pin.sym} 320 430 0 0 {name=l22 sig_type=std_logic lab=D0_B}
C {lab_pin.sym} 280 400 0 0 {name=l23 sig_type=std_logic lab=D0}
C {lab_pin.sym} 320 370 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 400 0 0 {name=l25 sig_type=std_logic lab=VDD}
T {local inverter, min size (static)} 360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 550 0 0 {name=MNI0 model=nfet_01v8 spiceprefix=X L=0.15 W=0.42 nf=1 mult=1}
C {lab_pin.sym} 320 520 0 0 {name=l26 sig_type=std_logic lab=D0_B}
C {lab_pin.sym} 280 550 0 0 {name=l27 sig_type=std_logic lab=D0}
C {lab_pin.sym} 320 580 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 550 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -100 0 0 {name=CU1 model=cap_mim_m3_1 spiceprefix=X W="\{(sqrt(0.5776+8e15*2*CNOM*0.65/31/ceil(2*CNOM*0.65/31/1.8e-12))-0.76)/4+0.025\}" L="\{(sqrt(0.5776+8e15*2*CNOM*0.65/31/ceil(2*CNOM*0.65/31/1.8e-12))-0.76)/4+0.025\}" MF="\{ceil(2*CNOM*0.65/31/1.8e-12)\}"}
C {lab_pin.sym} 750 -130 0 0 {name=l30 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 750 -70 0 0 {name=l31 sig_type=std_logic lab=N1}
T {bit 1: 2 LSB, fewest squares <= 1.8 pF} 810 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 100 0 0 {name=MN1 model=nfet_01v8_lvt spiceprefix=X L=0.15 W="\{max(6, 65e12*2*CNOM*0.65/31)\}" nf=1 mult=1}
C {lab_pin.sym} 770 70 0 0 {name=l32 sig_type=std_logic lab=N1}
C {lab_pin.sym} 730 100 0 0 {name=l33 sig_type=std_logic lab=D1}
C {lab_pin.sym} 770 130 0 0 {name=l34 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 770 100 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {switch, width ~ bit C} 810 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 250 0 0 {name=MP1 model=pfet_01v8_lvt spiceprefix=X L=0.35 W="\{max(6, 65e12*2*CNOM*0.65/31)\}" nf=1 mult=1}
C {lab_pin.sym} 770 280 0 0 {name=l36 sig_type=std_logic lab=N1}
C {lab_pin.sym} 730 250 0 0 {name=l37 sig_type=std_logic lab=D1_B}
C {lab_pin.sym} 770 220 0 0 {name=l38 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 770 250 0 0 {name=l39 sig_type=std_logic lab=VDD}
T {LVT PMOS: L 0.35 is its minimum} 810 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 400 0 0 {name=MPI1 model=pfet_01v8 spiceprefix=X L=0.15 W=0.84 nf=1 mult=1}
C {lab_pin.sym} 770 430 0 0 {name=l40 sig_type=std_logic lab=D1_B}
C {lab_pin.sym} 730 400 0 0 {name=l41 sig_type=std_logic lab=D1}
C {lab_pin.sym} 770 370 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 400 0 0 {name=l43 sig_type=std_logic lab=VDD}
T {local inverter, min size (static)} 810 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 550 0 0 {name=MNI1 model=nfet_01v8 spiceprefix=X L=0.15 W=0.42 nf=1 mult=1}
C {lab_pin.sym} 770 520 0 0 {name=l44 sig_type=std_logic lab=D1_B}
C {lab_pin.sym} 730 550 0 0 {name=l45 sig_type=std_logic lab=D1}
C {lab_pin.sym} 770 580 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 550 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -100 0 0 {name=CU2 model=cap_mim_m3_1 spiceprefix=X W="\{(sqrt(0.5776+8e15*4*CNOM*0.65/31/ceil(4*CNOM*0.65/31/1.8e-12))-0.76)/4+0.025\}" L="\{(sqrt(0.5776+8e15*4*CNOM*0.65/31/ceil(4*CNOM*0.65/31/1.8e-12))-0.76)/4+0.025\}" MF="\{ceil(4*CNOM*0.65/31/1.8e-12)\}"}
C {lab_pin.sym} 1200 -130 0 0 {name=l48 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1200 -70 0 0 {name=l49 sig_type=std_logic lab=N2}
T {bit 2: 4 LSB, fewest squares <= 1.8 pF} 1260 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=MN2 model=nfet_01v8_lvt spiceprefix=X L=0.15 W="\{max(6, 65e12*4*CNOM*0.65/31)\}" nf=1 mult=1}
C {lab_pin.sym} 1220 70 0 0 {name=l50 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1180 100 0 0 {name=l51 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1220 130 0 0 {name=l52 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 1220 100 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {switch, width ~ bit C} 1260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 250 0 0 {name=MP2 model=pfet_01v8_lvt spiceprefix=X L=0.35 W="\{max(6, 65e12*4*CNOM*0.65/31)\}" nf=1 mult=1}
C {lab_pin.sym} 1220 280 0 0 {name=l54 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1180 250 0 0 {name=l55 sig_type=std_logic lab=D2_B}
C {lab_pin.sym} 1220 220 0 0 {name=l56 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 1220 250 0 0 {name=l57 sig_type=std_logic lab=VDD}
T {LVT PMOS: L 0.35 is its minimum} 1260 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPI2 model=pfet_01v8 spiceprefix=X L=0.15 W=0.84 nf=1 mult=1}
C {lab_pin.sym} 1220 430 0 0 {name=l58 sig_type=std_logic lab=D2_B}
C {lab_pin.sym} 1180 400 0 0 {name=l59 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1220 370 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 400 0 0 {name=l61 sig_type=std_logic lab=VDD}
T {local inverter, min size (static)} 1260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 550 0 0 {name=MNI2 model=nfet_01v8 spiceprefix=X L=0.15 W=0.42 nf=1 mult=1}
C {lab_pin.sym} 1220 520 0 0 {name=l62 sig_type=std_logic lab=D2_B}
C {lab_pin.sym} 1180 550 0 0 {name=l63 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1220 580 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 550 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 -100 0 0 {name=CU3 model=cap_mim_m3_1 spiceprefix=X W="\{(sqrt(0.5776+8e15*8*CNOM*0.65/31/ceil(8*CNOM*0.65/31/1.8e-12))-0.76)/4+0.025\}" L="\{(sqrt(0.5776+8e15*8*CNOM*0.65/31/ceil(8*CNOM*0.65/31/1.8e-12))-0.76)/4+0.025\}" MF="\{ceil(8*CNOM*0.65/31/1.8e-12)\}"}
C {lab_pin.sym} 1650 -130 0 0 {name=l66 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1650 -70 0 0 {name=l67 sig_type=std_logic lab=N3}
T {bit 3: 8 LSB, fewest squares <= 1.8 pF} 1710 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 100 0 0 {name=MN3 model=nfet_01v8_lvt spiceprefix=X L=0.15 W="\{max(6, 65e12*8*CNOM*0.65/31)\}" nf=1 mult=1}
C {lab_pin.sym} 1670 70 0 0 {name=l68 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1630 100 0 0 {name=l69 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1670 130 0 0 {name=l70 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 1670 100 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {switch, width ~ bit C} 1710 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1650 250 0 0 {name=MP3 model=pfet_01v8_lvt spiceprefix=X L=0.35 W="\{max(6, 65e12*8*CNOM*0.65/31)\}" nf=1 mult=1}
C {lab_pin.sym} 1670 280 0 0 {name=l72 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1630 250 0 0 {name=l73 sig_type=std_logic lab=D3_B}
C {lab_pin.sym} 1670 220 0 0 {name=l74 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 1670 250 0 0 {name=l75 sig_type=std_logic lab=VDD}
T {LVT PMOS: L 0.35 is its minimum} 1710 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1650 400 0 0 {name=MPI3 model=pfet_01v8 spiceprefix=X L=0.15 W=0.84 nf=1 mult=1}
C {lab_pin.sym} 1670 430 0 0 {name=l76 sig_type=std_logic lab=D3_B}
C {lab_pin.sym} 1630 400 0 0 {name=l77 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1670 370 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1670 400 0 0 {name=l79 sig_type=std_logic lab=VDD}
T {local inverter, min size (static)} 1710 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 550 0 0 {name=MNI3 model=nfet_01v8 spiceprefix=X L=0.15 W=0.42 nf=1 mult=1}
C {lab_pin.sym} 1670 520 0 0 {name=l80 sig_type=std_logic lab=D3_B}
C {lab_pin.sym} 1630 550 0 0 {name=l81 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1670 580 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1670 550 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -100 0 0 {name=CU4 model=cap_mim_m3_1 spiceprefix=X W="\{(sqrt(0.5776+8e15*16*CNOM*0.65/31/max(2,ceil(16*CNOM*0.65/31/1.8e-12)))-0.76)/4+0.025\}" L="\{(sqrt(0.5776+8e15*16*CNOM*0.65/31/max(2,ceil(16*CNOM*0.65/31/1.8e-12)))-0.76)/4+0.025\}" MF="\{max(2,ceil(16*CNOM*0.65/31/1.8e-12))\}"}
C {lab_pin.sym} 2100 -130 0 0 {name=l84 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 2100 -70 0 0 {name=l85 sig_type=std_logic lab=N4}
T {bit 4: 16 LSB, two squares of bit 3 (at least)} 2160 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 100 0 0 {name=MN4 model=nfet_01v8_lvt spiceprefix=X L=0.15 W="\{max(6, 65e12*16*CNOM*0.65/31)\}" nf=1 mult=1}
C {lab_pin.sym} 2120 70 0 0 {name=l86 sig_type=std_logic lab=N4}
C {lab_pin.sym} 2080 100 0 0 {name=l87 sig_type=std_logic lab=D4}
C {lab_pin.sym} 2120 130 0 0 {name=l88 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 2120 100 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {switch, width ~ bit C} 2160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 250 0 0 {name=MP4 model=pfet_01v8_lvt spiceprefix=X L=0.35 W="\{max(6, 65e12*16*CNOM*0.65/31)\}" nf=1 mult=1}
C {lab_pin.sym} 2120 280 0 0 {name=l90 sig_type=std_logic lab=N4}
C {lab_pin.sym} 2080 250 0 0 {name=l91 sig_type=std_logic lab=D4_B}
C {lab_pin.sym} 2120 220 0 0 {name=l92 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 2120 250 0 0 {name=l93 sig_type=std_logic lab=VDD}
T {LVT PMOS: L 0.35 is its minimum} 2160 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=MPI4 model=pfet_01v8 spiceprefix=X L=0.15 W=0.84 nf=1 mult=1}
C {lab_pin.sym} 2120 430 0 0 {name=l94 sig_type=std_logic lab=D4_B}
C {lab_pin.sym} 2080 400 0 0 {name=l95 sig_type=std_logic lab=D4}
C {lab_pin.sym} 2120 370 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 400 0 0 {name=l97 sig_type=std_logic lab=VDD}
T {local inverter, min size (static)} 2160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 550 0 0 {name=MNI4 model=nfet_01v8 spiceprefix=X L=0.15 W=0.42 nf=1 mult=1}
C {lab_pin.sym} 2120 520 0 0 {name=l98 sig_type=std_logic lab=D4_B}
C {lab_pin.sym} 2080 550 0 0 {name=l99 sig_type=std_logic lab=D4}
C {lab_pin.sym} 2120 580 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 550 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 450 -20 0 0 {name=CW0
m=1
value=20f
device="wire load"}
C {lab_pin.sym} 450 -50 0 0 {name=lw0a sig_type=std_logic lab=N0}
C {lab_pin.sym} 450 10 0 0 {name=lw0b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 900 -20 0 0 {name=CW1
m=1
value=20f
device="wire load"}
C {lab_pin.sym} 900 -50 0 0 {name=lw1a sig_type=std_logic lab=N1}
C {lab_pin.sym} 900 10 0 0 {name=lw1b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1350 -20 0 0 {name=CW2
m=1
value=20f
device="wire load"}
C {lab_pin.sym} 1350 -50 0 0 {name=lw2a sig_type=std_logic lab=N2}
C {lab_pin.sym} 1350 10 0 0 {name=lw2b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1800 -20 0 0 {name=CW3
m=1
value=20f
device="wire load"}
C {lab_pin.sym} 1800 -50 0 0 {name=lw3a sig_type=std_logic lab=N3}
C {lab_pin.sym} 1800 10 0 0 {name=lw3b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2250 -20 0 0 {name=CW4
m=1
value=20f
device="wire load"}
C {lab_pin.sym} 2250 -50 0 0 {name=lw4a sig_type=std_logic lab=N4}
C {lab_pin.sym} 2250 10 0 0 {name=lw4b sig_type=std_logic lab=VSS}
T {CW0..CW4: wire load of each bit plate, 200 um (20 fF) by the ladder's one rule (spice/ladder.spice, review F8)} -400 -360 0 0 0.25 0.25 {}
