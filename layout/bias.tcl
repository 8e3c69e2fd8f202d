# bias: layout of xschem/bias.sch from the kit's device generators (Magic, sky130A)
# Floor plan (layout/draw.tcl): NMOS, R_b, the VCM divider and its MIMs in the lower row; PMOS in the upper row.

set out build/layout
file mkdir $out
snap internal
load bias -force
box values 0 0 0 0

source layout/draw.tcl
bus {VSS SR N1 N2 VCM VBN VBNC X EN5 EN5B BW2 BW2B G5 GP GC VBP VBPC O0B O1B O2B O3B O4B
     IB5 IB0 IB1 IB2 IB3 IB4 O0 O1 O2 O3 O4 O5 A3 A4 OB VDD} 8.2

# ---------------- lower row: core, cascodes, start-up, switches, then R_b, the divider and its MIMs ----------------
# The core is M21 M22 M1 M23 M24 in one line: M1 in the middle, two copies a side, so the centroids
# coincide. M1 is drawn apart because its fingers are 4.96 um against the copies' 5.
set cursor(n) 0.0
set nstart $cursor(n)
foreach m {M21 M22 M1 M23 M24} {
    if {$m eq "M1"} {
        lassign [fingers 10 VBN N1 VSS] g d; mos n xM1 nfet_01v8_lvt 10 4.96 1 $g $d
    } else {
        lassign [fingers 10 VBN N2 SR] g d;  mos n x$m nfet_01v8_lvt 10 5 1 $g $d
    }
}
lassign [fingers 4 VBNC VBN N1] g d;   mos n xM1C nfet_01v8_lvt 4 6 0.5 $g $d
lassign [fingers 16 VBNC VBP N2] g d;  mos n xM2C nfet_01v8_lvt 16 6 0.5 $g $d
lassign [fingers 10 VBN VBPC VSS] g d; mos n xM5  nfet_01v8_lvt 10 5 1 $g $d
lassign [fingers 4 VBN X VSS] g d;     mos n xMS2 nfet_01v8_lvt 4 5 1 $g $d
mos n xMNBC nfet_01v8_lvt 1 2 2 {VBNC} {VBNC VSS}
mosnarrow n xMS3 nfet_01v8 1 0.5 X VBNC VBP
mosnarrow n xMS4 nfet_01v8 1 0.5 X VSS VBPC
mosnarrow n xMI2 nfet_01v8 0.42 0.15 EN5 VSS EN5B
mosnarrow n xMT1 nfet_01v8 1 0.15 EN5 G5 VBPC
mosnarrow n xMSH nfet_01v8 1 0.5 EN5B VSS IB5
mosnarrow n xMI4 nfet_01v8 0.42 0.15 BW2 VSS BW2B
mosnarrow n xMTP1 nfet_01v8 1 0.15 BW2 GP VBP
mosnarrow n xMTC1 nfet_01v8 1 0.15 BW2 GC VBPC
foreach k {0 1 2 3 4} { mosnarrow n xMS${k}B nfet_01v8 1 0.5 BW2B VSS O${k}B }
set nend [endrow n]

# R_b's four segments side by side
foreach k {1 2 3 4} { res n xRB$k res_high_po_1p41 42.34 SR VSS }
# RV1..RV8 as 24 straight strips of L 43.02 in series, three a segment (LVS merges series resistors), taps
# at VDD, VCM and VSS only
rchain n xRV res_high_po_1p41 43.02 24 3.0 {0 VDD 12 VCM 24 VSS}
foreach k {1 2 3 4 5 6} { mim n xCV$k 29 VCM VSS }

# ---------------- upper row: core PMOS, the outputs, the cascodes, then the switches ----------------
# Every mirror finger is drawn at least 7 um wide, in the model bin of the schematic's, so that the
# extracted outputs keep the schematic's ratio to M3 and M4 (fingers of 4 um moved IB 1.4 %).
set cursor(p) 0.0
set pstart $cursor(p)
set YP [g [expr {$EDGET + 0.3 + 12.8 + 2*0.83}]]   ;# ring tops: the 12.8 um fingers' rings 0.3 um off the bus side
lassign [fingers 4 VBP A3 VDD] g d;    mos p xM3  pfet_01v8_lvt 4 8 8 $g $d
lassign [fingers 4 VBP A4 VDD] g d;    mos p xM4  pfet_01v8_lvt 4 8 8 $g $d
lassign [fingers 4 VBPC VBN A3] g d;   mos p xM3C pfet_01v8_lvt 4 8 0.5 $g $d
lassign [fingers 4 VBPC VBP A4] g d;   mos p xM4C pfet_01v8_lvt 4 8 0.5 $g $d
mos p xM6 pfet_01v8_lvt 1 10 8 {VBPC} {VDD VBPC}
lassign [fingers 2 VBP OB VDD] g d;    mos p xMOB pfet_01v8_lvt 2 8 8 $g $d
lassign [fingers 2 VBPC VBNC OB] g d;  mos p xMCB pfet_01v8_lvt 2 8 0.5 $g $d
mosnarrow p xMS1 pfet_01v8 0.42 8 VSS VDD X

# Each output's mirror is two fingers of 8 um in pairs about a shared source, ordered O0..O5 then
# O5..O0, so every output has its centroid in the middle. The BW2 legs sit in the middle as single
# fingers of 12.8 um (a narrower finger changes the model bin), so their centroids lie within 25 um of it.
foreach {a b} {O0 O1 O2 O3 O4 O5} { mos p xMO$a$b pfet_01v8_lvt 2 8 8 {VBP VBP} [list $a VDD $b] }
mos p xMOB01 pfet_01v8_lvt 2 12.8 8 {GP GP} {O0B VDD O1B}
mos p xMOB4  pfet_01v8_lvt 1 12.8 8 {GP} {VDD O4B}
mos p xMOB23 pfet_01v8_lvt 2 12.8 8 {GP GP} {O2B VDD O3B}
foreach {a b} {O5 O4 O3 O2 O1 O0} { mos p xMO$a$b pfet_01v8_lvt 2 8 8 {VBP VBP} [list $a VDD $b] }
foreach k {0 1 2 3 4} { lassign [fingers 2 VBPC IB$k O$k] g d; mos p xMC$k pfet_01v8_lvt 2 8 0.5 $g $d }
lassign [fingers 2 G5 IB5 O5] g d; mos p xMC5 pfet_01v8_lvt 2 8 0.5 $g $d
foreach k {0 1 2 3 4} { mos p xMC${k}B pfet_01v8_lvt 1 12.8 0.5 {GC} [list O${k}B IB$k] }

mosnarrow p xMI1 pfet_01v8 1 0.15 EN5 VDD EN5B
mosnarrow p xMT2 pfet_01v8 1 0.15 EN5B VBPC G5
mosnarrow p xMPU pfet_01v8 1 0.15 EN5 VDD G5
mosnarrow p xMI3 pfet_01v8 1 0.15 BW2 VDD BW2B
mosnarrow p xMTP2 pfet_01v8 1 0.15 BW2B GP VBP
mosnarrow p xMTC2 pfet_01v8 1 0.15 BW2B GC VBPC
mosnarrow p xMPP pfet_01v8 1 0.15 BW2 VDD GP
mosnarrow p xMPC pfet_01v8 1 0.15 BW2 VDD GC
set pend [endrow p]

finish bias {VDD VSS EN5 BW2 IB0 IB1 IB2 IB3 IB4 IB5 VCM} $nstart $nend $pstart $pend
