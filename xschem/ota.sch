v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: fully differential two-stage Miller op-amp of the filter's five integrators and the replica; OUTP-OUTN = A (INP-INN)} -400 -900 0 0 0.3 0.3 {}
T {IB: 10 uA sourced from VDD by the bias cell's PMOS mirror, sunk by MNB; every current here is a ratio of it (constant-gm bias):} -400 -860 0 0 0.25 0.25 {}
T {  tail 50 uA, bleeds 2 x 5 uA, stage-1 loads 2 x 30 uA, stage 2 2 x 300 uA, CMFB 30 + 2 x 16 uA: 0.71 mA from VDD at tt (1.29 mW).} -400 -835 0 0 0.25 0.25 {}
T {Stage 1: NMOS LVT pair (PMOS LVT would need 0.85 + 0.81 V > 1.62 V at ss_cold), PMOS LVT loads MP1/MP2 mirrored from the CMFB} -400 -800 0 0 0.25 0.25 {}
T {  diode MC3 (gate CA): no resistive load on D1/D2, so stage 1 keeps its gain and its CM has no slow RC pole.} -400 -775 0 0 0.25 0.25 {}
T {Stage 2: PMOS LVT common source M5/M6 (DC gain) plus NMOS M7B/M8B driven from D1/D2 through CB (push-pull above} -400 -740 0 0 0.25 0.25 {}
T {  ~7 MHz = 1/(2 pi RB (CB + Cgs)), i.e. at the unity-gain frequency where p2 needs it). M7A/M8A on NC. Miller Cc = 1.7 pF MIM in series} -400 -715 0 0 0.25 0.25 {}
T {  with Rz = 2.3 kOhm res_high_po (LHP zero near the loaded second pole): GBW ~ gm1/(2 pi Cc) tracks 1/(R_b Cc) of the bias.} -400 -690 0 0 0.25 0.25 {}
T {CMFB: RS1/RS2 (200 kOhm each) sense the output CM at VCMS; pair MC1/MC2 against VCM; diode MC3 (CA) drives three paths at once:} -400 -655 0 0 0.25 0.25 {}
T {  the stage-1 loads (MP1/MP2: sets D1/D2's CM, Miller-compensated by Cc like the difference), the A sinks (MC5->MND->NC, fast)} -400 -630 0 0 0.25 0.25 {}
T {  and the B sinks' DC bias (MC6->MND2->VBS->RB, 25 ns). Wake-up (IB 0 -> 10 uA, replica): output CM within 2 mV of final and the} -400 -605 0 0 0.25 0.25 {}
T {  precharge 0.11 mV from settled at 300 ns (was 0.45 V / 5.4 mV with RB 300 k from NC and RC1/RC2 400 k on stage 1: two slow CM poles).} -400 -580 0 0 0.25 0.25 {}
T {Start-up (review case 1): bleeds MB1/MB2 keep stage 1 and M5/M6 conducting with the input pair off. Outputs low: MC1 off, CA at} -400 -545 0 0 0.25 0.25 {}
T {  VDD - Vt, loads and sinks off, M5/M6 pull up. Outputs high: MC1 takes the 30 uA, loads pull D1/D2 up, sinks pull down.} -400 -520 0 0 0.25 0.25 {}
T {  Shown by benches/startup_ota.sp (two otas wired as int1/int2, from 0 V and from VDD). Sizes checked at tt by benches/ota.sp.} -400 -495 0 0 0.25 0.25 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -280 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -250 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=VCM}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=IB}
T {---- bias and stage 1 ----} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNB model=nfet_01v8 spiceprefix=X L=1 W=8 nf=2 mult=1}
C {lab_pin.sym} 20 570 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 600 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 630 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {IB diode: 10 uA, 1.25 uA/sq for a low Vdsat (~0.11 V)} -60 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MT model=nfet_01v8 spiceprefix=X L=1 W=40 nf=8 mult=1}
C {lab_pin.sym} 320 570 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 600 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 320 630 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {tail 5 x IB = 50 uA; saturated at VDS 0.2 V (ss_cold)} 240 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X L=1 W=60 nf=12 mult=1}
C {lab_pin.sym} 320 370 0 1 {name=l9 sig_type=std_logic lab=D1}
C {lab_pin.sym} 280 400 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 320 430 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 400 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=M2 model=nfet_01v8_lvt spiceprefix=X L=1 W=60 nf=12 mult=1}
C {lab_pin.sym} 620 370 0 1 {name=l13 sig_type=std_logic lab=D2}
C {lab_pin.sym} 580 400 0 0 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 430 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 400 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {input pair: 25 uA each in weak inversion, gm1 ~ 0.5 mS; 60 um^2 each for offset and 1/f; LVT: source ~0.2 V above VSS at ss_cold} 240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MB1 model=nfet_01v8 spiceprefix=X L=2 W=8 nf=2 mult=1}
C {lab_pin.sym} 920 570 0 1 {name=l17 sig_type=std_logic lab=D1}
C {lab_pin.sym} 880 600 0 0 {name=l18 sig_type=std_logic lab=IB}
C {lab_pin.sym} 920 630 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=MB2 model=nfet_01v8 spiceprefix=X L=2 W=8 nf=2 mult=1}
C {lab_pin.sym} 1120 570 0 1 {name=l21 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1080 600 0 0 {name=l22 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1120 630 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 600 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {bleeds 5 uA each: stage 1 and M5/M6 stay on with the pair off (start-up); long for matching} 840 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MP1 model=pfet_01v8_lvt spiceprefix=X L=1.4 W=40 nf=8 mult=1}
C {lab_pin.sym} 320 70 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 100 0 0 {name=l26 sig_type=std_logic lab=CA}
C {lab_pin.sym} 320 130 0 1 {name=l27 sig_type=std_logic lab=D1}
C {lab_pin.sym} 320 100 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 100 0 0 {name=MP2 model=pfet_01v8_lvt spiceprefix=X L=1.4 W=40 nf=8 mult=1}
C {lab_pin.sym} 620 70 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 100 0 0 {name=l30 sig_type=std_logic lab=CA}
C {lab_pin.sym} 620 130 0 1 {name=l31 sig_type=std_logic lab=D2}
C {lab_pin.sym} 620 100 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {loads 30 uA each, 2x MC3 (gate CA, the CMFB); 56 um^2 (largest offset term, gm 0.28 mS); L 1.4 for gain} 240 -20 0 0 0.2 0.2 {}
T {---- stage 2 and compensation ----} 1400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 100 0 0 {name=M5 model=pfet_01v8_lvt spiceprefix=X L=0.7 W=140 nf=28 mult=1}
C {lab_pin.sym} 1520 70 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 100 0 0 {name=l40 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1520 130 0 1 {name=l41 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1520 100 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 100 0 0 {name=M6 model=pfet_01v8_lvt spiceprefix=X L=0.7 W=140 nf=28 mult=1}
C {lab_pin.sym} 2120 70 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 100 0 0 {name=l44 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2120 130 0 1 {name=l45 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2120 100 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {300 uA, gm 2.9 mS; L 0.7: pfet_lvt at 0.35 has ro 3 kOhm; W/L set by simulation for 10x the load} 1440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M7A model=nfet_01v8 spiceprefix=X L=0.5 W=50 nf=10 mult=1}
C {lab_pin.sym} 1520 470 0 1 {name=l47 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1480 500 0 0 {name=l48 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1520 530 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 500 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 500 0 0 {name=M7B model=nfet_01v8 spiceprefix=X L=0.5 W=50 nf=10 mult=1}
C {lab_pin.sym} 1720 470 0 1 {name=l51 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1680 500 0 0 {name=l52 sig_type=std_logic lab=G7}
C {lab_pin.sym} 1720 530 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 500 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=M8A model=nfet_01v8 spiceprefix=X L=0.5 W=50 nf=10 mult=1}
C {lab_pin.sym} 2120 470 0 1 {name=l55 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2080 500 0 0 {name=l56 sig_type=std_logic lab=NC}
C {lab_pin.sym} 2120 530 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 500 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 500 0 0 {name=M8B model=nfet_01v8 spiceprefix=X L=0.5 W=50 nf=10 mult=1}
C {lab_pin.sym} 2320 470 0 1 {name=l59 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2280 500 0 0 {name=l60 sig_type=std_logic lab=G8}
C {lab_pin.sym} 2320 530 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 500 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {sinks 2 x 150 uA a side (8.3x MND / MND2): A on NC (CMFB), B on VBS through RB plus AC from D1/D2 (push-pull)} 1440 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 400 0 0 {name=CB7 model=cap_mim_m3_1 spiceprefix=X W=22.21 L=22.21 MF=1}
C {lab_pin.sym} 1300 370 0 1 {name=l63 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1300 430 0 1 {name=l64 sig_type=std_logic lab=G7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 400 0 0 {name=CB8 model=cap_mim_m3_1 spiceprefix=X W=22.21 L=22.21 MF=1}
C {lab_pin.sym} 1900 370 0 1 {name=l65 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1900 430 0 1 {name=l66 sig_type=std_logic lab=G8}
T {CB 1 pF: ~80% of the D swing reaches the sink gate} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 750 0 0 {name=RB7 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 720 0 1 {name=l67 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 1700 780 0 1 {name=l68 sig_type=std_logic lab=G7}
C {lab_pin.sym} 1680 750 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 750 0 0 {name=RB8 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 720 0 1 {name=l70 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 2300 780 0 1 {name=l71 sig_type=std_logic lab=G8}
C {lab_pin.sym} 2280 750 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {RB 20 kOhm from VBS: tau 25 ns with CB + Cgs, so G7/G8 recover from the wake-up kick of D1 (0.7 V) well inside 300 ns} 1640 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 100 0 0 {name=CC1 model=cap_mim_m3_1 spiceprefix=X W=29 L=29 MF=1}
C {lab_pin.sym} 1300 70 0 1 {name=l73 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1300 130 0 1 {name=l74 sig_type=std_logic lab=Z1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 100 0 0 {name=CC2 model=cap_mim_m3_1 spiceprefix=X W=29 L=29 MF=1}
C {lab_pin.sym} 1900 70 0 1 {name=l75 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1900 130 0 1 {name=l76 sig_type=std_logic lab=Z2}
T {Cc 1.7 pF MIM (tracks C_lead): GBW = gm1/(2 pi Cc) ~ 34 MHz into 18 pF} 1240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 -200 0 0 {name=RZ1 L=8.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -230 0 1 {name=l77 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1400 -170 0 1 {name=l78 sig_type=std_logic lab=Z1}
C {lab_pin.sym} 1380 -200 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 -200 0 0 {name=RZ2 L=8.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -230 0 1 {name=l80 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2000 -170 0 1 {name=l81 sig_type=std_logic lab=Z2}
C {lab_pin.sym} 1980 -200 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {Rz 2.3 kOhm: LHP zero ~ 45 MHz near the loaded p2; PM 70 deg into 18 pF + 15 kOhm (65 at ss_cold)} 1440 -150 0 0 0.2 0.2 {}
T {---- common-mode feedback ----} 2600 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 0 0 0 {name=RS1 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -30 0 1 {name=l83 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2700 30 0 1 {name=l84 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 2680 0 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 0 0 0 {name=RS2 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 -30 0 1 {name=l86 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2900 30 0 1 {name=l87 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 2880 0 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {CM sense 200 kOhm each (>= 100 k: no load on the output)} 2640 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 0 0 0 {name=CS1 model=cap_mim_m3_1 spiceprefix=X W=6.91 L=6.91 MF=1}
C {lab_pin.sym} 3200 -30 0 1 {name=l200 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 3200 30 0 1 {name=l201 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 0 0 0 {name=CS2 model=cap_mim_m3_1 spiceprefix=X W=6.91 L=6.91 MF=1}
C {lab_pin.sym} 3400 -30 0 1 {name=l202 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 3400 30 0 1 {name=l203 sig_type=std_logic lab=OUTN}
T {CS 100 fF each across RS: the sense node's pole (24 to 35 MHz with the gate and wiring) cancelled; top plate on VCMS} 3140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 400 0 0 {name=MC1 model=nfet_01v8_lvt spiceprefix=X L=1 W=5 nf=2 mult=1}
C {lab_pin.sym} 2720 370 0 1 {name=l89 sig_type=std_logic lab=CA}
C {lab_pin.sym} 2680 400 0 0 {name=l90 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 2720 430 0 1 {name=l91 sig_type=std_logic lab=CT}
C {lab_pin.sym} 2720 400 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 400 0 0 {name=MC2 model=nfet_01v8_lvt spiceprefix=X L=1 W=5 nf=2 mult=1}
C {lab_pin.sym} 3020 370 0 1 {name=l93 sig_type=std_logic lab=CB}
C {lab_pin.sym} 2980 400 0 0 {name=l94 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3020 430 0 1 {name=l95 sig_type=std_logic lab=CT}
C {lab_pin.sym} 3020 400 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {CMFB pair 15 uA each, LVT for the 0.81 V CM at ss_cold; W 5 (from 10): less CM loop gain, so its crossover stays under the sense pole} 2640 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2850 650 0 0 {name=MCT model=nfet_01v8 spiceprefix=X L=1 W=24 nf=6 mult=1}
C {lab_pin.sym} 2870 620 0 1 {name=l97 sig_type=std_logic lab=CT}
C {lab_pin.sym} 2830 650 0 0 {name=l98 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2870 680 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2870 650 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {CMFB tail 3 x IB = 30 uA: NC spans 0 to 2x nominal, sinks 0 to 600 uA a side} 2790 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 200 0 0 {name=MC3 model=pfet_01v8_lvt spiceprefix=X L=1.4 W=18.5 nf=4 mult=1}
C {lab_pin.sym} 2720 170 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 200 0 0 {name=l102 sig_type=std_logic lab=CA}
C {lab_pin.sym} 2720 230 0 1 {name=l103 sig_type=std_logic lab=CA}
C {lab_pin.sym} 2720 200 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 200 0 0 {name=MC4 model=pfet_01v8_lvt spiceprefix=X L=1.4 W=18.5 nf=4 mult=1}
C {lab_pin.sym} 3020 170 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 200 0 0 {name=l106 sig_type=std_logic lab=CB}
C {lab_pin.sym} 3020 230 0 1 {name=l107 sig_type=std_logic lab=CB}
C {lab_pin.sym} 3020 200 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 200 0 0 {name=MC5 model=pfet_01v8_lvt spiceprefix=X L=1.4 W=20 nf=4 mult=1}
C {lab_pin.sym} 3320 170 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3280 200 0 0 {name=l110 sig_type=std_logic lab=CA}
C {lab_pin.sym} 3320 230 0 1 {name=l111 sig_type=std_logic lab=NC}
C {lab_pin.sym} 3320 200 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {MC3: half of MP1 (same L) so MP1/MP2 carry 2x its 15 uA = tail/2 + bleed; W 18.5 trims the ratio for output CM error 3 mV. MC5/MC6 16 uA} 2640 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 500 0 0 {name=MND model=nfet_01v8 spiceprefix=X L=0.5 W=6 nf=1 mult=1}
C {lab_pin.sym} 3320 470 0 1 {name=l113 sig_type=std_logic lab=NC}
C {lab_pin.sym} 3280 500 0 0 {name=l114 sig_type=std_logic lab=NC}
C {lab_pin.sym} 3320 530 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 500 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {NC, VBS diodes 16 uA: outputs high -> MC1 more -> CA down -> loads and sinks more (negative CM loop)} 3240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 200 0 0 {name=MC6 model=pfet_01v8_lvt spiceprefix=X L=1.4 W=20 nf=4 mult=1}
C {lab_pin.sym} 3620 170 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 200 0 0 {name=l118 sig_type=std_logic lab=CA}
C {lab_pin.sym} 3620 230 0 1 {name=l119 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 3620 200 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 500 0 0 {name=MND2 model=nfet_01v8 spiceprefix=X L=0.5 W=6 nf=1 mult=1}
C {lab_pin.sym} 3620 470 0 1 {name=l121 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 3580 500 0 0 {name=l122 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 3620 530 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 500 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {VBS: own diode, so the CB kick at wake-up and the B path's RB*CB stay out of NC (the fast CM path)} 3540 560 0 0 0.2 0.2 {}
