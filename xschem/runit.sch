v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {runit: one res_high_po unit of the filter and replica, R_u = 30 kOhm at tt} -200 -300 0 0 0.3 0.3 {}
T {w = 1.41 um (res_high_po_1p41), L = 129.06 um: 30.00 kOhm at tt 27 C, 0.9 V, by simulation} -200 -260 0 0 0.25 0.25 {}
T {(the symbol's hand formula gives 30.0 k at L = 129.3; the kit model reads 230 Ohm/um + heads)} -200 -230 0 0 0.25 0.25 {}
T {body (substrate terminal) to VSS} -200 -200 0 0 0.25 0.25 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=B}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 0 0 0 {name=R1 L=129.06 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 0 {name=l4 sig_type=std_logic lab=A}
C {lab_pin.sym} 100 30 0 0 {name=l5 sig_type=std_logic lab=B}
C {lab_pin.sym} 80 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {R_u = 30 kOhm: noise/power trade of review R8 (30 to 40 k)} 160 -20 0 0 0.2 0.2 {}
