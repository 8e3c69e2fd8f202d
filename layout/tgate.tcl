# tgate: layout of xschem/tgate.sch from the kit's device generators (Magic, sky130A)
# The cell is the unit switch (WN = WP = 5 um). A wider switch is an array of units placed with m=K in the
# netlists, never drawn here.

set out build/layout
file mkdir $out
snap internal
load tgate -force
box values 0 0 0 0

source layout/draw.tcl
bus {VSS EN A B EN_B VDD} 7.2

# Stretch the far-side gate contact of a short single finger toward its ring, because the kit's m1 there
# (0.29 by 0.23 um) is under m1's minimum area. The device starts at x1, and rg and pd are the ring's and the
# contact's distances beyond the diffusion, as in mos.
proc farpad {row x1 l rg pd} {
    global YN YP
    set cx [g [expr {$x1 + ($l + 0.58) / 2.0 + 0.425 + 0.265}]]
    set hw [expr {$l > 0.29 ? $l / 2.0 - 0.02 : 0.145}]
    if {$row eq "n"} { rect m1 [expr {$cx - $hw}] [expr {$YN + 0.3}] [expr {$cx + $hw}] [expr {$YN + $rg - $pd + 0.115}] } \
    else             { rect m1 [expr {$cx - $hw}] [expr {$YP - $rg + $pd - 0.115}] [expr {$cx + $hw}] [expr {$YP - 0.3}] }
}

# lower row: the switch's NMOS, then the inverter's
set nstart $cursor(n)
mos n xMN nfet_01v8_lvt 1 5 0.15 {EN} {A B}
farpad n $nstart 0.15 0.785 0.275
mosrail n xMNI nfet_01v8 0.42 0.15 EN EN_B
set nend [endrow n]

# upper row: the switch's PMOS, then the inverter's
set pstart $cursor(p)
set YP [g [expr {$EDGET + 0.3 + 5 + 2*0.83}]]   ;# ring tops: the 5 um device's ring 0.3 um off the bus side
mos p xMP pfet_01v8_lvt 1 5 0.35 {EN_B} {A B}
farpad p $pstart 0.35 0.83 0.32
mosrail p xMPI pfet_01v8 1 0.15 EN EN_B
set pend [endrow p]

finish tgate {A B EN VDD VSS} $nstart $nend $pstart $pend
