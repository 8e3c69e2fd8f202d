* tgate_arrays: arrays of unit switches against the single devices they replace, closed, at VCM
.option num_threads=1
VDD VDD 0 {vdd}
VEN EN 0 {vdd}

* the switch before the unit: one NMOS and one PMOS of width W, its own inverter. Keep m=1 on these lines,
* because ngspice carries an X line's m (the arrays below) into a kit device only where that device is
* instantiated with an m of its own somewhere in the deck; ratio_m below checks that it did.
.subckt tgate_single A B EN VDD VSS W=4
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W={W} nf=1 ad={W*0.29} as={W*0.29} pd={2*(W+0.29)} ps={2*(W+0.29)} nrd={0.29/W} nrs={0.29/W} m=1
XMP A EN_B B VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W={W} nf=1 ad={W*0.29} as={W*0.29} pd={2*(W+0.29)} ps={2*(W+0.29)} nrd={0.29/W} nrs={0.29/W} m=1
XMPI EN_B EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=1
XMNI EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 m=1
.ends tgate_single

* one place: the single device (S) and K units (U) side by side, A at VCM and B 1 mV below
.subckt place VDD EN W=4 K=1
XS SA SB EN VDD 0 tgate_single W={W}
VSA SA 0 {vdd/2}
VSB SB 0 {vdd/2 - 1m}
XU UA UB EN VDD 0 tgate m={K}
VUA UA 0 {vdd/2}
VUB UB 0 {vdd/2 - 1m}
.ends place

* one unit twice, the second as an array of one by m, to check the multiplier
Xm1 VDD EN place W=5 K=1
Xm4 VDD EN place W=5 K=4

* sensor: XSVP/N, XSPP/N, XSFP/N and XSOP/N, XSRP/N
Xsv VDD EN place W=4 K=1
Xsp VDD EN place W=10 K=3
Xsf VDD EN place W=20 K=5
Xsr VDD EN place W=40 K=9
* the bank bench's gates XGC, XGO, XGK
Xbank VDD EN place W=75 K=17
* the twins' gates of N-unit strings, W = 225/N
Xt3 VDD EN place W={225/3} K=17
Xt4 VDD EN place W={225/4} K=13
Xt6 VDD EN place W={225/6} K=9
Xt7 VDD EN place W={225/7} K=8
Xt9 VDD EN place W={225/9} K=6
Xt12 VDD EN place W={225/12} K=5

.control
set num_threads=1
op

* Ron of each, and the units' against the single device's (at most 1)
let ratio_max = 0
foreach s m1 m4 sv sp sf sr bank t3 t4 t6 t7 t9 t12
  let ron_single_{$s} = -1m / i(v.x{$s}.vsa)
  let ron_units_{$s} = -1m / i(v.x{$s}.vua)
  let ratio_{$s} = ron_units_{$s} / ron_single_{$s}
  print ron_single_{$s} ron_units_{$s} ratio_{$s}
  let r = ratio_{$s}
  if r > ratio_max
    let ratio_max = r
  end
end
print ratio_max

* a unit's Ron over an array of four's, over 4 (1 when m reached every device)
let ratio_m = ron_units_m1 / ron_units_m4 / 4
print ratio_m

* each twin's share of its string's 2 MHz resistance N*R_u/2 (R_u 10 kOhm)
foreach n 3 4 6 7 9 12
  let share_pct_t{$n} = 100 * ron_units_t{$n} / ($n * 5e3)
  print share_pct_t{$n}
end
.endc
.end
