# strongarm: layout of xschem/strongarm.sch from the kit's device generators (Magic, sky130A)
# Floor plan (layout/draw.tcl): the P side is drawn from the left up to the axis and the Q side is placed as
# its mirror image, with the SR latch's halves outermost and the output inverter beside LQ's own inverter.

set out build/layout
file mkdir $out
snap internal
load strongarm -force
box values 0 0 0 0

source layout/draw.tcl
# Each pair of twin nets lies on adjacent tracks between two shields (SH*, tied to VSS), so that both nets of
# a pair see the same neighbours. Nets without a twin lie below every pair, so the risers of each net cross
# both tracks of a pair alike.
bus {T CLK OUT VSS INP INN SH1 P Q SH2 XP XN SH3 XPB XNB SH4 LQ OUTB SH5 NA NB SH6 LQN OBN VDD} 6.2

# a device of the P side, drawn and kept for its mirror image
proc side {row script} {
    global cursor drawn
    lappend drawn $row $cursor($row) $script
    uplevel 1 $script
}
set drawn {}

# ---------------- P side: output inverter, latch half A, XP inverter, M3, half the input pair, half the tail ----------------
# 2.4 um kept free at the left for the shields' riser
set cursor(n) 2.4
set nstart 0.0
mosnarrow n xION nfet_01v8 1 0.15 LQN VSS OUT
side n { mosnarrow n xIQN nfet_01v8 0.5 0.15 LQ VSS LQN }
side n { mosnarrow n xA4 nfet_01v8 0.5 0.15 OUTB VSS LQ }
side n { mosnarrow n xA3 nfet_01v8 0.5 0.15 XNB VSS LQ }
side n { mosnarrow n xI2 nfet_01v8 0.5 0.15 XP VSS XPB }
side n { mosfar n xM3 nfet_01v8 2 4 0.3 {XN XN} {P XP P} }              ;# W 8 as two fingers
lassign [pairfingers ABBA INP P INN Q T] g d
side n [list mos n xM12a nfet_01v8_lvt 10 4 0.5 $g $d]                  ;# M1 (A) M2 (B), half of each
side n { mosfar n xM0a nfet_01v8 1 4 0.15 {CLK} {VSS T} }               ;# half the tail (W 4 of 8)

# Draw single fingers at L 0.15. The kit staggers short gates' contacts between the two sides, so a
# two-finger device there must take one gate net a side (A12, B12).
set cursor(p) 2.4
set pstart 0.0
set YP [g [expr {$EDGET + 0.3 + 4 + 2*0.83}]]   ;# ring tops: the 4 um fingers' rings 0.3 um off the bus side
mosfar p xIOP pfet_01v8 1 2 0.15 {LQN} {VDD OUT}
side p { mosnarrow p xIQP pfet_01v8 1 0.15 LQ VDD LQN }
side p { mos p xA12 pfet_01v8 2 2 0.15 {XNB OUTB} {VDD NA LQ} }        ;# A1 and A2 in series
side p { mosnarrow p xI1 pfet_01v8 1 0.15 XP VDD XPB }
side p { mosfar p xS3 pfet_01v8 1 2 0.15 {CLK} {VDD P} }
side p { mosfar p xS1 pfet_01v8 1 2 0.15 {CLK} {VDD XP} }
side p { mosfar p xM5 pfet_01v8 2 4 0.3 {XN XN} {VDD XP VDD} }

# ---------------- Q side: the mirror image, every P-side net exchanged for its twin ----------------
set axis [expr {1.2 * ceil((max($cursor(n), $cursor(p)) - 0.5) / 1.2)}]
puts "strongarm: axis at $axis um"
set twin {
    xIQN xIBN xIQP xIBP xA12 xB12 xA3 xB3 xA4 xB4 xI2 xI4 xI1 xI3 xM3 xM4 xM12a xM12b xM0a xM0b xS1 xS2 xS3 xS4 xM5 xM6
    LQN OBN LQ OUTB OUTB LQ NA NB XP XN XN XP INP INN INN INP P Q Q P
}
foreach {row x1 script} $drawn { mirror $row $axis $x1 [string map $twin $script] }

# ---------------- risers of each pair evened ----------------
# The lower net of a pair reaches its track by shorter risers from the lower row and longer ones from the
# upper row than its twin. Every riser of a pair is therefore carried across both of the pair's tracks: the
# lower net's risers from the lower row (odd slots) up past the upper track, the upper net's risers from
# the upper row down past the lower track.
foreach {lo up} {INP INN P Q XP XN XPB XNB LQ OUTB NA NB LQN OBN} {
    foreach x [dict get $reach $lo] {
        if {round($x / 1.2) % 2} { rect m3 [expr {$x-0.25}] $ytrack($lo) [expr {$x+0.25}] [expr {$ytrack($up) + 0.2}] }
    }
    foreach x [dict get $reach $up] {
        if {!(round($x / 1.2) % 2)} { rect m3 [expr {$x-0.25}] $ytrack($up) [expr {$x+0.25}] [expr {$ytrack($lo) - 0.2}] }
    }
}

# ---------------- shields ----------------
set xright [expr {2 * $axis - 1.2}]
set cursor(n) [set cursor(p) [expr {$xright + 1.2}]]
shields {SH1 SH2 SH3 SH4 SH5 SH6} 0.8 [expr {$xright + 0.4}] [list 1.2 $xright]
set nend [endrow n]
set pend [endrow p]

finish strongarm {VDD VSS CLK INP INN OUT} $nstart $nend $pstart $pend
