# tgate: layout of xschem/tgate.sch from the kit's device generators (Magic, sky130A)
# The cell is the unit switch (WN = WP = 5 um). A wider switch is an array of units placed with m=K in the
# netlists, never drawn here.

set out build/layout
file mkdir $out
snap internal
load tgate -force
box values 0 0 0 0

source layout/draw.tcl

# One row, left to right: the inverter's PMOS, the switch's PMOS and NMOS, the inverter's NMOS. The switch
# NMOS is connected mirrored (B on its left diffusion), so B is one short m2 link between the two devices and
# A rises in m3 over the top, never beside B or across it: every fF on B is multiplied by the array on a
# virtual ground, and A to B coupling across an open gate is a feed-forward capacitor into it. The rings'
# tops (VDD) and bottoms (VSS) are in line.
set xpi -2.3
set xp 0.0
set xn 2.8
set xni 5.0
set yvdd 3.33        ;# ring centres: 2.5 + 0.83 (pfet), 2.5 + 0.785 (nfet)
set yvss -3.285

# ---------------- devices ----------------
# the switch's m1 covers the upper half of A's contacts and the lower half of B's, so the two columns never
# face each other; the contacts' li still runs the whole width and carries the other half's current
place xMP  pfet_01v8_lvt $xp  0 w 5 l 0.35 nf 1 guard 1 topc 1 botc 1 viagt 100 viasrc +50 viadrn -50
place xMN  nfet_01v8_lvt $xn  0 w 5 l 0.15 nf 1 guard 1 topc 1 botc 1 viagb 100 viasrc -50 viadrn +50
# the inverter's fingers have a gate contact on one side only, so the source can run straight to the rail;
# the kit then draws the ring (half heights 1.155 and 0.84 um) about the cell's centre, which lies 0.18 um
# (pfet) and 0.155 um (nfet) off the diffusion's
place xMPI pfet_01v8 $xpi [expr {$yvdd - 1.155}] w 1 l 0.15 nf 1 guard 1 topc 0 botc 1 viagt 100
place xMNI nfet_01v8 $xni [expr {$yvss + 0.84}] w 0.42 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100
set ypi [g [expr {$yvdd - 1.155 + 0.18}]]      ;# inverter PMOS: diffusion centre, gate contact below
set ypig [g [expr {$ypi - 0.5 - 0.32}]]
set yni [g [expr {$yvss + 0.84 - 0.155}]]      ;# inverter NMOS: diffusion centre, gate contact above
set ynig [g [expr {$yni + 0.21 + 0.275}]]

# ---------------- A and B ----------------
set ya 3.9
foreach x [list [expr {$xp - 0.32}] [expr {$xn + 0.22}]] {
    via 1 $x 2.0
    via 2 $x 2.0
    rect m3 [expr {$x - 0.2}] 1.86 [expr {$x + 0.2}] [expr {$ya + 0.2}]
}
rect m3 [expr {$xp - 0.52}] [expr {$ya - 0.2}] [expr {$xn + 0.42}] [expr {$ya + 0.2}]
set yb -1.5
via 1 [expr {$xp + 0.32}] $yb
via 1 [expr {$xn - 0.22}] $yb
rect m2 [expr {$xp + 0.32 - 0.13}] [expr {$yb - 0.15}] [expr {$xn - 0.22 + 0.13}] [expr {$yb + 0.15}]

# ---------------- EN_B: inverter drains to the switch PMOS's upper gate contact ----------------
set yeb 2.82
via 1 [expr {$xpi + 0.22}] $ypi
via 1 $xp $yeb
via 1 [expr {$xni + 0.22}] $yni
rect m2 [expr {$xpi + 0.22 - 0.13}] $ypi [expr {$xpi + 0.22 + 0.13}] $yeb
rect m2 [expr {$xpi + 0.22 - 0.13}] [expr {$yeb - 0.15}] [expr {$xni + 0.22 + 0.13}] [expr {$yeb + 0.15}]
rect m2 [expr {$xni + 0.22 - 0.13}] $yni [expr {$xni + 0.22 + 0.13}] $yeb

# ---------------- EN: below the rings to the inverter PMOS, in m1 to the NMOS gates ----------------
set yen -3.8
set xj 3.9
via 1 $xpi $ypig
rect m2 [expr {$xpi - 0.13}] [expr {$yen - 0.15}] [expr {$xpi + 0.13}] $ypig
rect m2 [expr {$xpi - 0.13}] [expr {$yen - 0.15}] [expr {$xj + 0.13}] [expr {$yen + 0.15}]
rect m2 [expr {$xj - 0.13}] [expr {$yen - 0.15}] [expr {$xj + 0.13}] $ynig
via 1 $xj $ynig
rect m1 [expr {$xj - 0.115}] [expr {$ynig - 0.115}] [expr {$xni + 0.145}] [expr {$ynig + 0.115}]
rect m1 [expr {$xj - 0.115}] -2.89 [expr {$xj + 0.115}] [expr {$ynig + 0.115}]
rect m1 [expr {$xn - 0.145}] -2.89 [expr {$xj + 0.115}] -2.66

# the unused gate contacts (0.29 by 0.23 um of m1, under m1's minimum area) stretched toward their rings
rect m1 [expr {$xn - 0.145}] 2.66 [expr {$xn + 0.145}] 3.0
rect m1 [expr {$xp - 0.155}] -3.05 [expr {$xp + 0.155}] -2.705

# ---------------- rails and the inverter's sources ----------------
rect m1 [expr {$xpi - 0.765}] [expr {$yvdd - 0.115}] [expr {$xp + 0.865}] [expr {$yvdd + 0.115}]
rect m1 [expr {$xn - 0.765}] [expr {$yvss - 0.115}] [expr {$xni + 0.765}] [expr {$yvss + 0.115}]
rect m1 [expr {$xpi - 0.22 - 0.115}] $ypi [expr {$xpi - 0.22 + 0.115}] $yvdd
rect m1 [expr {$xni - 0.22 - 0.115}] $yvss [expr {$xni - 0.22 + 0.115}] $yni

# one well over both PMOS
rect nwell [expr {$xpi - 1.155}] [expr {-$yvdd - 0.265}] [expr {$xp + 1.155}] [expr {$yvdd + 0.265}]

# ---------------- labels ----------------
# ports in the schematic's order, EN_B labelled as well
set k 0
foreach {net layer x y} [list A metal3 1.35 $ya B metal2 1.45 $yb EN metal2 0.0 $yen \
                             VDD metal1 -1.2 $yvdd VSS metal1 4.0 $yvss EN_B metal2 -1.0 $yeb] {
    box values [i [expr {$x - 0.1}]] [i [expr {$y - 0.1}]] [i [expr {$x + 0.1}]] [i [expr {$y + 0.1}]]
    label $net FreeSans 0.3um 0 0 0 c $layer
    if {$net ne "EN_B"} { port make [incr k] }
}

select top cell
box values 0 0 0 0
gds write $out/tgate.gds
quit -noprompt
