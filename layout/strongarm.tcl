# strongarm: layout of xschem/strongarm.sch from the kit's device generators (Magic, sky130A)
# Floor plan (layout/draw.tcl): the latch's core mirror-symmetric about an axis, its P side drawn and its Q
# side placed as the mirror image; the SR latch and output inverters to the right of it.

set out build/layout
file mkdir $out
snap internal
load strongarm -force
box values 0 0 0 0

source layout/draw.tcl
# supplies between the core's two halves, so XP and XN, P and Q see equal neighbours
bus {INP INN T CLK VSS XP P Q XN VDD XPB XNB LQ OUTB LQN OBN OUT NA NB} 6.2

# a device of the P side, drawn and kept for its mirror image
proc side {row script} {
    global cursor drawn
    lappend drawn $row $cursor($row) $script
    uplevel 1 $script
}
set drawn {}

# ---------------- core, P side: XP inverter, M3, half the input pair, half the tail ----------------
set nstart $cursor(n)
side n { mosnarrow n xI2 nfet_01v8 0.5 0.15 XP VSS XPB }
side n { mosfar n xM3 nfet_01v8 2 4 0.3 {XN XN} {P XP P} }                 ;# W 8 as two fingers
lassign [pairfingers ABBA INP P INN Q T] g d
side n [list mos n xM12a nfet_01v8_lvt 10 4 0.5 $g $d]                  ;# M1 (A) M2 (B), half of each
side n { mosfar n xM0a nfet_01v8 1 4 0.15 {CLK} {VSS T} }                  ;# half the tail (W 4 of 8)

set pstart $cursor(p)
set YP [g [expr {$EDGET + 0.3 + 4 + 2*0.83}]]   ;# ring tops: the 4 um fingers' rings 0.3 um off the bus side
side p { mosnarrow p xI1 pfet_01v8 1 0.15 XP VDD XPB }
side p { mosfar p xS3 pfet_01v8 1 2 0.15 {CLK} {VDD P} }
side p { mosfar p xS1 pfet_01v8 1 2 0.15 {CLK} {VDD XP} }
side p { mosfar p xM5 pfet_01v8 2 4 0.3 {XN XN} {VDD XP VDD} }

# ---------------- core, Q side: the mirror image, every P-side net exchanged for its twin ----------------
set axis [expr {1.2 * ceil((max($cursor(n), $cursor(p)) - 0.5) / 1.2)}]
puts "strongarm: axis at $axis um"
set twin {xI2 xI4 xM3 xM4 xM12a xM12b xM0a xM0b xI1 xI3 xS1 xS2 xS3 xS4 xM5 xM6 XP XN XN XP P Q Q P INP INN INN INP}
foreach {row x1 script} $drawn { mirror $row $axis $x1 [string map $twin $script] }


# ---------------- SR latch and output inverters ----------------
set cursor(n) [set cursor(p) [expr {max($cursor(n), $cursor(p))}]]
mosnarrow n xA3 nfet_01v8 0.5 0.15 XNB VSS LQ
mosnarrow n xA4 nfet_01v8 0.5 0.15 OUTB VSS LQ
mosnarrow n xB3 nfet_01v8 0.5 0.15 XPB VSS OUTB
mosnarrow n xB4 nfet_01v8 0.5 0.15 LQ VSS OUTB
mosnarrow n xIQN nfet_01v8 0.5 0.15 LQ VSS LQN
mosnarrow n xIBN nfet_01v8 0.5 0.15 OUTB VSS OBN
mosnarrow n xION nfet_01v8 1 0.15 LQN VSS OUT
mos p xA12 pfet_01v8 2 2 0.15 {XNB OUTB} {VDD NA LQ}                    ;# A1 and A2 in series
mos p xB12 pfet_01v8 2 2 0.15 {XPB LQ} {VDD NB OUTB}                    ;# B1 and B2 in series
mosnarrow p xIQP pfet_01v8 1 0.15 LQ VDD LQN
mosnarrow p xIBP pfet_01v8 1 0.15 OUTB VDD OBN
mosfar p xIOP pfet_01v8 1 2 0.15 {LQN} {VDD OUT}
set nend [endrow n]
set pend [endrow p]

finish strongarm {VDD VSS CLK INP INN OUT} $nstart $nend $pstart $pend
