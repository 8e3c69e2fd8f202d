v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {runit: one res_high_po unit of the filter and replica, R_u = 10 kOhm at tt} -200 -300 0 0 0.3 0.3 {}
T {w = 1.41 um (res_high_po_1p41), L = 42.34 um: 10.00 kOhm at tt 27 C, 1 uA at 0.9 V, by simulation} -200 -260 0 0 0.25 0.25 {}
T {(the kit model reads 230 Ohm/um plus 262 Ohm of heads)} -200 -230 0 0 0.25 0.25 {}
T {body (substrate terminal) to VSS} -200 -200 0 0 0.25 0.25 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=B}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 0 0 0 {name=R1 L=42.34 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 0 {name=l4 sig_type=std_logic lab=A}
C {lab_pin.sym} 100 30 0 0 {name=l5 sig_type=std_logic lab=B}
C {lab_pin.sym} 80 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {R_u = 10 kOhm: small enough that the ladder's equal-peak ratios are whole units (review F3); the} 160 -20 0 0 0.2 0.2 {}
T {integrators' resistor levels (30 to 120 kOhm) keep the noise/power trade of review R8} 160 10 0 0 0.2 0.2 {}
