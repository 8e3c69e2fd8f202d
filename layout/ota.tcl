# ota: layout of xschem/ota.sch from the kit's device generators (Magic, sky130A)
# Floor plan (layout/draw.tcl): RS, NMOS, RB and CB in the lower row; PMOS, RZ and CC in the upper row.

set out build/layout
file mkdir $out
snap internal
load ota -force
box values 0 0 0 0

source layout/draw.tcl
bus {VSS VCMS VCM INP INN TAIL IB G7 G8 CT CB NC VBS OUTP OUTN D1 D2 CA Z1 Z2 VDD} 8.2   ;# lower row's nets low

# ---------------- lower row: RS beside the CMFB pair (VCMS short), NMOS, then RB and CB ----------------
rsnake n xRS1 20.3 10 OUTP VCMS         ;# 10 strips of 20.3 um: L 200.0 as Magic extracts the bends
rsnake n xRS2 20.3 10 OUTN VCMS
set nstart $cursor(n)
mos n xMC12 nfet_01v8_lvt 6 2.5 1 {- VCMS VCM VCM VCMS -} {CA CA CT CB CT CA CA} ;# MC1 MC2 (W 5 each) as ABBA, dummies
lassign [fingers 6 IB CT VSS] g d;   mos n xMCT  nfet_01v8     6  4   1   $g $d   ;# CMFB tail
lassign [fingers 2 IB IB VSS] g d;   mos n xMNB  nfet_01v8     2  4   1   $g $d   ;# IB diode
lassign [fingers 8 IB TAIL VSS] g d; mos n xMT   nfet_01v8     8  5   1   $g $d   ;# tail
lassign [pairfingers ABBAABBAABBA INP D1 INN D2 TAIL] g d
mos n xM12 nfet_01v8_lvt 26 5 1 $g $d                                        ;# M1 (A) M2 (B): common centroid, dummies
mos n xMB12 nfet_01v8 4 4 2 {IB IB IB IB} {VSS D1 VSS D2 VSS}                 ;# bleeds MB1 MB2 side by side (start-up only)
mos n xMND  nfet_01v8 1 6 0.5 {NC}  {NC VSS}
mos n xMND2 nfet_01v8 1 6 0.5 {VBS} {VBS VSS}
lassign [fingers 10 NC OUTP VSS] g d; mos n xM7A nfet_01v8 10 5 0.5 $g $d
lassign [fingers 10 G7 OUTP VSS] g d; mos n xM7B nfet_01v8 10 5 0.5 $g $d
lassign [fingers 10 NC OUTN VSS] g d; mos n xM8A nfet_01v8 10 5 0.5 $g $d
lassign [fingers 10 G8 OUTN VSS] g d; mos n xM8B nfet_01v8 10 5 0.5 $g $d
set nend [endrow n]
foreach s {7 8} d {D1 D2} {
    res n xRB$s res_high_po_0p35 20 G$s VBS
    mim n xCB$s 22.21 $d G$s
}

# ---------------- upper row: PMOS, then RZ and CC ----------------
# over RS1 and RS2: the MIMs across them, top plates on VCMS
set cursor(p) 0.0
mim p xCS1 6.91 VCMS OUTP
mim p xCS2 6.91 VCMS OUTN
set cursor(p) [expr {max($cursor(p), 16.0)}]
set pstart $cursor(p)
set YP [g [expr {$EDGET + 0.3 + 5 + 2*0.83}]]   ;# ring tops: the 5 um devices' rings 0.3 um off the bus side
lassign [fingers 4 CA CA VDD] g d;  mos p xMC3 pfet_01v8_lvt 4 4.62 1.4 $g $d   ;# 4.62: 4.625 (W 18.5) falls off the 5 nm grid
lassign [fingers 4 CB CB VDD] g d;  mos p xMC4 pfet_01v8_lvt 4 4.62 1.4 $g $d
lassign [fingers 4 CA NC VDD] g d;  mos p xMC5 pfet_01v8_lvt 4 5 1.4 $g $d
lassign [fingers 4 CA VBS VDD] g d; mos p xMC6 pfet_01v8_lvt 4 5 1.4 $g $d
lassign [pairfingers ABBAABBA CA D1 CA D2 VDD] g d
mos p xMP12 pfet_01v8_lvt 18 5 1.4 $g $d                                     ;# MP1 (A) MP2 (B): common centroid, dummies
lassign [fingers 28 D1 OUTP VDD] g d; mos p xM5 pfet_01v8_lvt 28 5 0.7 $g $d
lassign [fingers 28 D2 OUTN VDD] g d; mos p xM6 pfet_01v8_lvt 28 5 0.7 $g $d
set pend [endrow p]
foreach s {1 2} d {D1 D2} o {OUTP OUTN} {
    res p xRZ$s res_high_po_1p41 8.5 $o Z$s
    mim p xCC$s 29 $d Z$s
}

finish ota {VDD VSS INP INN OUTP OUTN VCM IB} $nstart $nend $pstart $pend
