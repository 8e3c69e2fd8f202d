v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate: transmission gate A-B, EN = 1 closes it; own inverter makes EN_B} -400 -500 0 0 0.3 0.3 {}
T {LVT devices: nfet_01v8_lvt L 0.15, pfet_01v8_lvt L 0.35 (its minimum): at mid-rail the standard nfet has} -400 -460 0 0 0.25 0.25 {}
T {3.4x the Ron*W of the LVT one (13.5 vs 4.0 kOhm*um at 0.9 V, tt); the sensor switches sit at VCM and at REF.} -400 -435 0 0 0.25 0.25 {}
T {Ron*W at tt with WN = WP = 1 um: 1.18 k (0.5 V), 3.20 k (0.9 V), 6.89 k (1.3 V) Ohm*um.} -400 -410 0 0 0.25 0.25 {}
T {The cell is one unit, WN = WP = 5 um: Ron 0.53 k (tt), 2.39 k (ss_cold) at VCM. A wider switch is K units (m=K).} -400 -385 0 0 0.25 0.25 {}
T {Inverter: nfet 0.42/0.15, pfet 1.0/0.15, one in every unit, so each drives a single 5 um PMOS gate.} -400 -360 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN model=nfet_01v8_lvt spiceprefix=X L=0.15 W=5 nf=1 mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l8 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {NMOS half: conducts best toward VSS (REFN side)} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MP model=pfet_01v8_lvt spiceprefix=X L=0.35 W=5 nf=1 mult=1}
C {lab_pin.sym} 20 230 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 200 0 0 {name=l11 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 20 170 0 0 {name=l12 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 200 0 0 {name=l13 sig_type=std_logic lab=VDD}
T {PMOS half: conducts best toward VDD (REFP side)} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MPI model=pfet_01v8 spiceprefix=X L=0.15 W=1 nf=1 mult=1}
C {lab_pin.sym} 520 30 0 0 {name=l14 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 480 0 0 0 {name=l15 sig_type=std_logic lab=EN}
C {lab_pin.sym} 520 -30 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 0 0 0 {name=l17 sig_type=std_logic lab=VDD}
T {EN inverter} 560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MNI model=nfet_01v8 spiceprefix=X L=0.15 W=0.42 nf=1 mult=1}
C {lab_pin.sym} 520 170 0 0 {name=l18 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 480 200 0 0 {name=l19 sig_type=std_logic lab=EN}
C {lab_pin.sym} 520 230 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 200 0 0 {name=l21 sig_type=std_logic lab=VSS}
