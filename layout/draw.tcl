# draw: procedures of the drawn cells (Magic, sky130A), sourced by layout/CELL.tcl
# Floor plan: a lower row (NMOS, passives) and an upper row (PMOS, passives) about a bus of m4 tracks, one a
# net. In a device, m2 bars join the fingers of a net; an m3 riser takes each net from its bars to its track.
# Risers of the lower row stand on odd 1.2 um slots, those of the upper row on even ones, so none can meet.

# ---------------- units and drawing ----------------
proc i {x} { return [expr {int(round($x * 200.0))}] }
proc g {x} { return [expr {round($x * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1,$x2)}]] [i [expr {min($y1,$y2)}]] [i [expr {max($x1,$x2)}]] [i [expr {max($y1,$y2)}]]
    paint $layer
}
# via1, via2, via3 centred at x y, with the kit's own enclosures
proc via {n x y} {
    set h [dict get {1 0.13 2 0.14 3 0.16} $n]
    box values [i [expr {$x-$h}]] [i [expr {$y-$h}]] [i [expr {$x+$h}]] [i [expr {$y+$h}]]
    sky130::via${n}_draw
}
# a generated cell placed with its origin at x y (the kit's cells are symmetric about their origin)
proc place {inst type x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $inst {*}$args
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    move to [expr {[i $x] - ($x2 - $x1) / 2}] [expr {[i $y] - ($y2 - $y1) / 2}]
    select clear
}

# ---------------- bus ----------------
# tracks: the nets from the lower row's side up; edgeb: the bus side of the lower row
proc bus {tracks edgeb} {
    global SLOT TRACKS YN EDGEB EDGET ytrack reach cursor YP
    set SLOT 1.2
    set TRACKS $tracks
    set YN 0.0              ;# ring centre line of the NMOS row's bottom side (VSS rail)
    set EDGEB $edgeb
    set yb0 [expr {$EDGEB + 1.8}]
    set k 0
    foreach n $TRACKS { set ytrack($n) [g [expr {$yb0 + 0.6 + $k * 1.2}]]; incr k }
    set EDGET [g [expr {$yb0 + $k * 1.2 + 1.8}]]   ;# bus side of the upper row
    set reach {}            ;# net -> list of riser x on its track
    set cursor(n) 0.0
    set cursor(p) 0.0
    set YP 0.0
}

# a riser at x from y1 to the net's track, with its via3
proc riser {net x y1} {
    global ytrack reach
    set yt $ytrack($net)
    if {$y1 < $yt} { rect m3 [expr {$x-0.25}] [expr {$y1-0.2}] [expr {$x+0.25}] [expr {$yt+0.2}] } \
    else           { rect m3 [expr {$x-0.25}] [expr {$y1+0.2}] [expr {$x+0.25}] [expr {$yt-0.2}] }
    via 3 $x $yt
    dict lappend reach $net $x
}

# count slots of a row from x1 on, 2.4 um apart (lower row odd, upper even)
proc slots {row x1 count} {
    global SLOT
    set p [expr {$row eq "n" ? 1 : 0}]
    set k [expr {int(ceil(($x1 + 0.45) / $SLOT))}]
    if {$k % 2 != $p} { incr k }
    set s {}
    while {[llength $s] < $count} { lappend s [g [expr {$k * $SLOT}]]; incr k 2 }
    return $s
}

# ---------------- MOS ----------------
# gates: a net per finger ("-" for a dummy, tied to its outer diffusion); diffs: a net per diffusion.
# Lower row: ring bottoms on YN, gates taken at the top (bus side). Upper row: ring tops on YP, gates at the bottom.
# A second gate net (the pairs) is taken at the far side.
proc mos {row inst type nf w l gates diffs} {
    global cursor YN YP
    set dx [expr {$l + 0.29}]
    set pd [expr {[string match p* $type] ? 0.32 : 0.275}]     ;# poly contact centre beyond the diffusion
    set rg [expr {[string match p* $type] ? 0.83 : 0.785}]     ;# guard ring centre beyond the diffusion
    set xr [expr {(($nf - 1) * $dx + $l + 0.58) / 2.0 + 0.425}]  ;# guard ring centre from the device's centre
    set x1 $cursor($row)
    set cx [g [expr {$x1 + $xr + 0.265}]]
    set s [expr {$row eq "n" ? 1 : -1}]                          ;# towards the bus
    if {$row eq "n"} { set cy [g [expr {$YN + $w/2.0 + $rg}]] } else { set cy [g [expr {$YP - $w/2.0 - $rg}]] }
    set args [list w $w l $l nf $nf guard 1 topc 1 botc 1]
    if {$row eq "n"} { lappend args viagb 100 } else { lappend args viagt 100 }
    place $inst $type $cx $cy {*}$args

    set sx {}; for {set k 0} {$k <= $nf} {incr k} { lappend sx [g [expr {$cx + ($k - $nf/2.0) * $dx}]] }
    set fx {}; for {set k 0} {$k < $nf} {incr k} { lappend fx [g [expr {$cx + ($k + 0.5 - $nf/2.0) * $dx}]] }
    set ybus [g [expr {$cy + $s * ($w/2.0 + $pd + 0.015)}]]
    set yfar [g [expr {$cy - $s * ($w/2.0 + $pd + 0.015)}]]
    set hp [expr {$l/2.0 - 0.02}]

    # nets: gate nets first (bus side, then far side), then diffusion nets
    set gn {}
    foreach n $gates { if {$n ne "-" && [lsearch $gn $n] < 0} { lappend gn $n } }
    set dn {}
    foreach n $diffs { if {[lsearch $dn $n] < 0} { lappend dn $n } }
    set nets $gn
    foreach n $dn { if {[lsearch $nets $n] < 0} { lappend nets $n } }
    set x2 [expr {2 * $cx - $x1}]
    set sl [slots $row $x1 [llength $nets]]
    set x2 [expr {max($x2, [lindex $sl end] + 0.45)}]
    set cursor($row) [expr {$x2 + 1.0}]
    set bl [expr {$x1 + 0.1}]; set br [expr {$x2 - 0.1}]

    # bars: y of each net's bars
    set k 0
    foreach n $dn {
        set y [g [expr {$cy - $w/2.0 + ($k + 0.5) * $w / [llength $dn]}]]
        dict lappend bars $n $y
        rect m2 $bl [expr {$y-0.25}] $br [expr {$y+0.25}]
        incr k
    }
    for {set k 0} {$k <= $nf} {incr k} {
        via 1 [lindex $sx $k] [lindex [dict get $bars [lindex $diffs $k]] 0]
    }
    set k 0
    foreach n $gn {
        set y [expr {$k == 0 ? $ybus : $yfar}]
        dict lappend bars $n $y
        rect m2 $bl [expr {$y-0.25}] $br [expr {$y+0.25}]
        foreach f [lsearch -all -exact $gates $n] { via 1 [lindex $fx $f] $y }
        if {[llength $gn] == 1} {
            set f [lsearch -all -exact $gates $n]
            set yp [g [expr {$cy + $s * ($w/2.0 + $pd)}]]
            rect m1 [expr {[lindex $fx [lindex $f 0]] - $hp}] [expr {$yp-0.115}] \
                    [expr {[lindex $fx [lindex $f end]] + $hp}] [expr {$yp+0.115}]
        }
        incr k
    }
    # dummies: gate to the outer diffusion, on the far side
    set yp [g [expr {$cy - $s * ($w/2.0 + $pd)}]]
    set ye [g [expr {$cy - $s * ($w/2.0 - 0.3)}]]
    if {[lindex $gates 0] eq "-"} {
        rect m1 [expr {[lindex $sx 0] - 0.115}] [expr {$yp - $s*0.115}] [lindex $fx 0] $ye
    }
    if {[lindex $gates end] eq "-"} {
        rect m1 [lindex $fx end] [expr {$yp - $s*0.115}] [expr {[lindex $sx end] + 0.115}] $ye
    }
    risers $row $nets $sl $bars
}

# risers at the slots sl: each net from its farthest bar to its track; the rail's net also down to the rail
proc risers {row nets sl bars} {
    global YN YP
    set rail [expr {$row eq "n" ? "VSS" : "VDD"}]
    foreach n $nets x $sl {
        set ys [dict get $bars $n]
        foreach y $ys { via 2 $x $y }
        set y0 [expr {$row eq "n" ? [tcl::mathfunc::min {*}$ys] : [tcl::mathfunc::max {*}$ys]}]
        if {$n eq $rail} {
            set y0 [expr {$row eq "n" ? $YN - 0.3 : $YP + 0.3}]
            via 1 $x $y0
            via 2 $x $y0
        }
        riser $n $x $y0
    }
}

# a differential pair in one device: units of two fingers about a shared drain, dummies at both ends
proc pairfingers {pattern ga da gb db src} {
    set gates {-}; set diffs [list $src $src]
    foreach u [split $pattern ""] {
        if {$u eq "A"} { lappend gates $ga $ga; lappend diffs $da $src } \
        else           { lappend gates $gb $gb; lappend diffs $db $src }
    }
    lappend gates -; lappend diffs $src
    return [list $gates $diffs]
}
# one device of nf fingers, sources at the ends (even nf)
proc fingers {nf g d s} {
    set gates {}; set diffs {}
    for {set k 0} {$k < $nf} {incr k} { lappend gates $g }
    for {set k 0} {$k <= $nf} {incr k} { lappend diffs [expr {$k % 2 ? $d : $s}] }
    return [list $gates $diffs]
}

# ---------------- passives ----------------
# MIM of side x side um: top plate (m4) and bottom plate (m3) each by a riser from the bus side
# the last device's right edge; the row's passives start a micron past it
proc endrow {row} {
    global cursor
    set end [expr {$cursor($row) - 1.0}]
    set cursor($row) [expr {$cursor($row) + 1.0}]
    return $end
}

proc mim {row inst side top bot} {
    global cursor EDGEB EDGET
    set x1 [g $cursor($row)]
    set cx [g [expr {$x1 + $side/2.0 + 0.93}]]
    set s [expr {$row eq "n" ? 1 : -1}]
    set e [expr {$row eq "n" ? $EDGEB : $EDGET}]
    set cy [g [expr {$e - $s * ($side/2.0 + 0.2)}]]
    place $inst cap_mim_m3_1 $cx $cy w $side l $side
    set tl [expr {$cx - 0.73 - $side/2.0 + 0.2}]
    lassign [slots $row [expr {$tl + 0.5}] 2] xt xb
    # top plate: m4 out past the m3 plate, down to m3 by a via3 1.34 um clear of capm (capm.11, capm.2b)
    set yv [g [expr {$e + $s * 1.45}]]
    rect m4 [expr {$xt-0.3}] [expr {$e - $s*1.0}] [expr {$xt+0.3}] [expr {$yv + $s*0.2}]
    via 3 $xt $yv
    riser $top $xt $yv
    riser $bot $xb [expr {$e - $s*0.6}]
    set cursor($row) [expr {$x1 + $side + 1.86 + 1.5}]
}
# a resistor head at xh yh to its track through a slot xs: via1, an m2 stub, via2, riser
proc head {xh yh net xs} {
    via 1 $xh $yh
    rect m2 [expr {min($xh,$xs)-0.18}] [expr {$yh-0.25}] [expr {max($xh,$xs)+0.18}] [expr {$yh+0.25}]
    via 2 $xs $yh
    riser $net $xs $yh
}
# one poly resistor, upright: head a on the bus side, b on the far side
set RHEAD {res_high_po_0p35 {0.35 0.125} res_high_po_1p41 {1.41 0.655}}
proc res {row inst type l a b} {
    global cursor EDGEB EDGET RHEAD
    lassign [dict get $RHEAD $type] wr hm
    set x1 $cursor($row)
    set s [expr {$row eq "n" ? 1 : -1}]
    set e [expr {$row eq "n" ? $EDGEB : $EDGET}]
    set hy [expr {$l/2.0 - 0.08 + 1.0775}]              ;# head contact centre from the body's centre
    set cy [g [expr {$e - $s * ($l/2.0 - 0.08 + 2.16 + 0.3)}]]
    set x [g [expr {$x1 + $wr/2.0 + 0.5}]]
    place $inst $type $x $cy w $wr l $l guard 0
    lassign [slots $row $x1 2] sa sb
    head $x [g [expr {$cy + $s*$hy}]] $a $sa
    head $x [g [expr {$cy - $s*$hy}]] $b $sb
    set cursor($row) [expr {max($x + $wr/2.0 + 0.5, $sb + 0.45) + 1.5}]
}
# res_high_po_0p35 drawn by the kit as a snake of nx strips (even nx: both heads at one end, turned to the bus);
# the kit draws no contacts on a snake's heads, so mcon and m1 are added as on its straight resistors
proc rsnake {row inst l nx a b} {
    global cursor EDGEB EDGET
    set x1 $cursor($row)
    set s [expr {$row eq "n" ? 1 : -1}]
    set e [expr {$row eq "n" ? $EDGEB : $EDGET}]
    set hw [expr {($nx - 1) * 0.83 / 2.0}]              ;# strips 0.83 um apart
    set cx [g [expr {$x1 + 0.5 + $hw + 0.175}]]
    set cy [g [expr {$e - $s * ($l/2.0 + 0.3)}]]
    place $inst res_high_po_0p35 $cx $cy l $l nx $nx snake 1 guard 0
    if {$row eq "n"} { select cell $inst; upsidedown; select clear }
    set yh [g [expr {$cy + $s * ($l/2.0 - 1.08)}]]
    set sa [slots $row $x1 1]
    set sb [slots $row [expr {$cx + $hw - 1.2}] 1]
    foreach xh [list [g [expr {$cx - $hw}]] [g [expr {$cx + $hw}]]] n [list $a $b] xs [list $sa $sb] {
        box values [i [expr {$xh-0.095}]] [i [expr {$yh-0.99}]] [i [expr {$xh+0.095}]] [i [expr {$yh+0.99}]]
        sky130::mcon_draw
        head $xh $yh $n $xs
    }
    set cursor($row) [expr {max($cx + $hw + 0.175 + 0.5, $sb + 0.45) + 1.5}]
}


# ---------------- rails, well, tracks, ports ----------------
# rails along each row's devices, one well over the upper row, the tracks labelled, the ports numbered in order
proc finish {cell ports nstart nend pstart pend} {
    global YN YP EDGET TRACKS reach ytrack cursor
    rect m1 [expr {$nstart - 0.2}] [expr {$YN - 0.6}] $nend [expr {$YN + 0.115}]
    rect m1 [expr {$pstart - 0.2}] [expr {$YP - 0.115}] $pend [expr {$YP + 0.6}]
    rect nwell $pstart [expr {$EDGET + 0.3 - 0.265}] $pend [expr {$YP + 0.265}]   ;# one well: no 1.27 um gaps
    foreach n $TRACKS {
        set xs [dict get $reach $n]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
        set y $ytrack($n)
        rect m4 $x1 [expr {$y-0.3}] $x2 [expr {$y+0.3}]
        box values [i $x1] [i [expr {$y-0.3}]] [i [expr {$x1+0.6}]] [i [expr {$y+0.3}]]
        label $n FreeSans 0.3um 0 0 0 c metal4
        set idx [lsearch $ports $n]
        if {$idx >= 0} { port make [expr {$idx + 1}] }
    }

    select top cell
    box values 0 0 0 0
    puts "$cell: rows end at $cursor(n) (lower) and $cursor(p) (upper) um"
    gds write build/layout/$cell.gds
    quit -noprompt
}

# ---------------- single narrow fingers ----------------
# One finger too narrow for mos's bars (W under about 1.3 um): source and drain each by an m1 tab 0.3 um
# out from its contact strip (at L 0.15 the strips are too close for two via1 pads), a via1 and a short m2
# stub to its own slot, source left of the gate and drain right. The gate is taken by a via1 beyond its
# bus-side poly contact and a bar to the third slot; the far contact's m1 is widened to its minimum area.
proc mos1 {row inst type w l g d s} {
    global cursor YN YP
    set pd [expr {[string match p* $type] ? 0.32 : 0.275}]
    set rg [expr {[string match p* $type] ? 0.83 : 0.785}]
    set xr [expr {($l + 0.58) / 2.0 + 0.425}]
    set x1 $cursor($row)
    set s1 [expr {$row eq "n" ? 1 : -1}]
    lassign [slots $row [expr {$x1 + 0.6}] 3] xs xd xg
    set cx [g [expr {($xs + $xd) / 2.0}]]
    if {$row eq "n"} { set cy [g [expr {$YN + $w/2.0 + $rg}]] } else { set cy [g [expr {$YP - $w/2.0 - $rg}]] }
    set args [list w $w l $l nf 1 guard 1 topc 1 botc 1]
    if {$row eq "n"} { lappend args viagb 100 } else { lappend args viagt 100 }
    place $inst $type $cx $cy {*}$args

    # gate
    set dx [expr {($l + 0.29) / 2.0}]
    set yp [g [expr {$cy + $s1 * ($w/2.0 + $pd)}]]
    set yg [g [expr {$yp + $s1 * 0.45}]]
    rect m1 [expr {$cx - 0.115}] $yp [expr {$cx + 0.115}] $yg
    via 1 $cx $yg
    rect m2 [expr {$cx - 0.13}] [expr {$yg-0.25}] [expr {$xg + 0.18}] [expr {$yg+0.25}]
    set yf [g [expr {$cy - $s1 * ($w/2.0 + $pd)}]]
    rect m1 [expr {$cx - 0.3}] [expr {$yf-0.115}] [expr {$cx + 0.3}] [expr {$yf+0.115}]

    # source and drain
    set rail [expr {$row eq "n" ? "VSS" : "VDD"}]
    foreach n [list $s $d] xv [list [g [expr {$cx - $dx}]] [g [expr {$cx + $dx}]]] xt [list $xs $xd] o {-1 1} {
        set xp [g [expr {$xv + $o * 0.3}]]
        rect m1 [expr {min($xv,$xp)}] [expr {$cy-0.13}] [expr {max($xv,$xp)}] [expr {$cy+0.13}]
        via 1 $xp $cy
        rect m2 [expr {min($xp,$xt)-0.13}] [expr {$cy-0.18}] [expr {max($xp,$xt)+0.13}] [expr {$cy+0.18}]
        via 2 $xt $cy
        set y0 $cy
        if {$n eq $rail} {
            set y0 [expr {$row eq "n" ? $YN - 0.3 : $YP + 0.3}]
            via 1 $xt $y0
            via 2 $xt $y0
            rect m3 [expr {$xt-0.25}] [expr {min($cy,$y0)-0.2}] [expr {$xt+0.25}] [expr {max($cy,$y0)+0.2}]
        }
        riser $n $xt $y0
    }
    via 2 $xg $yg
    riser $g $xg $yg
    set cursor($row) [expr {max($cx + $xr + 0.6, $xg + 0.45) + 1.0}]
}

# ---------------- resistor chains ----------------
# count strips of one poly resistor type, each of length l, in series: strip k is joined to strip k+1 by m1
# at its far head (k even) or its bus head (k odd). taps: {node net ...}, node j lying between strips j-1
# and j; only even nodes are on the bus side, where they are taken to their tracks.
proc rchain {row inst type l count pitch taps} {
    global cursor EDGEB EDGET RHEAD
    lassign [dict get $RHEAD $type] wr hm
    set x1 $cursor($row)
    set s [expr {$row eq "n" ? 1 : -1}]
    set e [expr {$row eq "n" ? $EDGEB : $EDGET}]
    set hy [expr {$l/2.0 - 0.08 + 1.0775}]
    set cy [g [expr {$e - $s * ($l/2.0 - 0.08 + 2.16 + 0.3)}]]
    set yb [g [expr {$cy + $s*$hy}]]
    set yf [g [expr {$cy - $s*$hy}]]
    set x0 [g [expr {$x1 + 1.2 + $wr/2.0}]]
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        set x [g [expr {$x0 + $k * $pitch}]]
        lappend xs $x
        place $inst$k $type $x $cy w $wr l $l guard 0
    }
    for {set k 0} {$k < $count - 1} {incr k} {
        set y [expr {$k % 2 ? $yb : $yf}]
        rect m1 [expr {[lindex $xs $k] - $wr/2.0}] [expr {$y-0.25}] [expr {[lindex $xs $k+1] + $wr/2.0}] [expr {$y+0.25}]
    }
    foreach {j net} $taps {
        set xh [lindex $xs [expr {min($j, $count - 1)}]]
        set xt [lindex [slots $row [expr {$xh - 1.2}] 1] 0]
        head $xh $yb $net $xt
        set xmax $xt
    }
    set cursor($row) [expr {max([lindex $xs end] + $wr/2.0 + 0.5, $xmax + 0.45) + 1.5}]
}

# ---------------- narrow MOS and mirror images ----------------
# one finger under 1.3 um wide, where the bars of mos would meet: the gate taken at the bus side, the right
# diffusion at the device's centre, the left one carried in m1 past the far edge of the diffusion. Under
# 0.6 um the far pad leaves no room for a guard ring's m1, so such a device has none and a substrate tap
# under the rail below it keeps its diffusion within the latch-up distance of a tap.
proc mosnarrow {row inst type w l gate a b} {
    global cursor YN YP
    set pd [expr {[string match p* $type] ? 0.32 : 0.275}]
    set rg [expr {[string match p* $type] ? 0.83 : 0.785}]
    set xr [expr {($l + 0.58) / 2.0 + 0.425}]
    set x1 $cursor($row)
    set cx [g [expr {$x1 + $xr + 0.265}]]
    set s [expr {$row eq "n" ? 1 : -1}]
    set ring [expr {$w < 0.6 ? 0 : 1}]
    if {$row eq "n"} {
        set cy [g [expr {$YN + $w/2.0 + $rg}]]
        place $inst $type $cx $cy w $w l $l nf 1 guard $ring topc 1 botc 0 viagb 100
    } else {
        set cy [g [expr {$YP - $w/2.0 - $rg}]]
        place $inst $type $cx $cy w $w l $l nf 1 guard $ring topc 0 botc 1 viagt 100
    }
    if {!$ring && $row eq "n"} { ptap $cx }
    set dx [expr {$l + 0.29}]
    set xa [g [expr {$cx - $dx/2.0}]]
    set xb [g [expr {$cx + $dx/2.0}]]
    set ybus [g [expr {$cy + $s * ($w/2.0 + $pd + 0.05)}]]
    set ymid [g [expr {$cy + $s * min(0.05, $w/2.0 - 0.265)}]]   ;# 0.14 um clear of the gate contact's m1
    set yfar [g [expr {$ymid - $s * max(0.52, $w/2.0 + 0.25)}]]
    set hp [expr {$l/2.0 - 0.02}]

    set nets [list $gate]
    foreach n [list $a $b] { if {[lsearch $nets $n] < 0} { lappend nets $n } }
    set sl [slots $row $x1 [llength $nets]]
    set x2 [expr {max(2 * $cx - $x1, [lindex $sl end] + 0.45)}]
    set cursor($row) [expr {$x2 + 1.0}]
    set bl [expr {$x1 + 0.1}]; set br [expr {$x2 - 0.1}]

    # gate contact, left diffusion carried out, vias
    set yp [g [expr {$cy + $s * ($w/2.0 + $pd)}]]
    rect m1 [expr {$cx - $hp}] [expr {$yp-0.115}] [expr {$cx + $hp}] [expr {$yp+0.115}]
    rect m1 [expr {$xa - 0.115}] $cy [expr {$xa + 0.115}] $yfar
    via 1 $cx $ybus
    via 1 $xa $yfar
    via 1 $xb $ymid
    dict lappend bars $gate $ybus
    dict lappend bars $a $yfar
    dict lappend bars $b $ymid
    foreach y [list $ybus $yfar $ymid] { rect m2 $bl [expr {$y-0.185}] $br [expr {$y+0.185}] }

    risers $row $nets $sl $bars
}

# a substrate tap at x under the lower row's rail
proc ptap {x} {
    global YN
    rect psd [expr {$x - 0.5}] [expr {$YN - 0.37}] [expr {$x + 0.5}] [expr {$YN - 0.03}]
    rect psc [expr {$x - 0.4}] [expr {$YN - 0.285}] [expr {$x + 0.4}] [expr {$YN - 0.115}]
    rect locali [expr {$x - 0.48}] [expr {$YN - 0.285}] [expr {$x + 0.48}] [expr {$YN - 0.115}]
    box values [i [expr {$x - 0.4}]] [i [expr {$YN - 0.285}]] [i [expr {$x + 0.4}]] [i [expr {$YN - 0.115}]]
    sky130::mcon_draw
}

# mos for a device of one gate net and short fingers: the far side's gate contacts joined in m1, since
# the kit's pads there are below the minimum area and take no via
proc mosfar {row inst type nf w l gates diffs} {
    global cursor YN YP
    set x1 $cursor($row)
    mos $row $inst $type $nf $w $l $gates $diffs
    set dx [expr {$l + 0.29}]
    set pd [expr {[string match p* $type] ? 0.32 : 0.275}]
    set rg [expr {[string match p* $type] ? 0.83 : 0.785}]
    set xr [expr {(($nf - 1) * $dx + $l + 0.58) / 2.0 + 0.425}]
    set cx [g [expr {$x1 + $xr + 0.265}]]
    if {$row eq "n"} { set yp [g [expr {$YN + $w/2.0 + $rg - $w/2.0 - $pd}]] } \
    else             { set yp [g [expr {$YP - $w/2.0 - $rg + $w/2.0 + $pd}]] }
    set half [expr {max(($nf - 1) * $dx / 2.0 + $l/2.0 + 0.07, 0.225)}]
    rect m1 [expr {$cx - $half}] [expr {$yp - 0.115}] [expr {$cx + $half}] [expr {$yp + 0.115}]
}

# the device that script (mos or mosnarrow) draws from x1 on in a row, placed as its mirror image about the
# axis xaxis (a multiple of 1.2 um, so the risers stay on their row's slots): drawn far to the right,
# flipped, moved back. select area takes paint only, so the device's own cell is added by name.
proc mirror {row xaxis x1 script} {
    global cursor reach
    set keep $cursor($row)
    set before $reach
    set d [expr {2.4 * ceil((1000.0 - $x1) / 2.4)}]
    set cursor($row) [expr {$x1 + $d}]
    uplevel 1 $script
    set xend $cursor($row)

    box values [i [expr {$x1 + $d - 0.6}]] [i -50] [i [expr {$xend + 0.6}]] [i 200]
    select area
    select more cell [lindex $script 2]
    sideways
    lassign [select bbox] l b r t
    # x goes to l + r - x in the flip; the mirror image wants 2 xaxis + d - x
    set shift [expr {[i [expr {2 * $xaxis + $d}]] - $l - $r}]
    box values $l $b $r $t
    move to [expr {$l + $shift}] $b
    select clear

    dict for {n xs} $reach {
        set old [expr {[dict exists $before $n] ? [llength [dict get $before $n]] : 0}]
        set new [lrange $xs 0 [expr {$old - 1}]]
        foreach x [lrange $xs $old end] { lappend new [g [expr {2 * $xaxis + $d - $x}]] }
        dict set reach $n $new
    }
    set cursor($row) [expr {max($keep, 2 * $xaxis - $x1 + 1.0)}]
}

# ---------------- shield tracks ----------------
# tracks of the bus tied to the lower row's rail (VSS) and left unlabelled: from x1 to x2, each joined to the
# rail by a riser at every x of xs (odd slots clear of the lower row's risers)
proc shields {nets x1 x2 xs} {
    global TRACKS ytrack YN
    foreach x $xs {
        via 1 $x [expr {$YN - 0.3}]
        via 2 $x [expr {$YN - 0.3}]
        foreach n $nets { riser $n $x [expr {$YN - 0.3}] }
    }
    foreach n $nets {
        set y $ytrack($n)
        rect m4 $x1 [expr {$y-0.3}] $x2 [expr {$y+0.3}]
        set k [lsearch -exact $TRACKS $n]
        set TRACKS [lreplace $TRACKS $k $k]
    }
}
