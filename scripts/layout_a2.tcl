# amidcoc_dcoc_amp (A2, the DCOC amplifier): drawn core in Magic.
#
# Run alone:  magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/layout_a2.tcl
# or source it after another cell's script; it makes cell amidcoc_dcoc_amp and writes
# build/gds/amidcoc_dcoc_amp.gds.
#
# Floorplan (x = 0 is the axis; the P side, XM1/XM3/XM7/XM9/XCC1/XRS1..., on the left, the N side
# mirrored on the right; bias and CMFB devices on the axis):
#   top      XCC1 | XCC2 Miller capacitors (2 x 2 units each), XRZ1 | XRZ2 below them
#   P2       XM7 XM3 XMC3 XMPB | XMPD XMC4 XM4 XM8        sources at VDD
#   P1       XM3C XMC3C XMPC XMC4C XM4C                    gates at CASCP
#   N3       XM1C XMC1 XMD XMC2 XM2C
#   N2       XM11 XM12 dummy ABBAABBA dummy XM12 XM11      the input pair, common centroid
#   N1       XM9 XMC0 XMB2 XM0 | XMB XM0B XMB3 XM10        gates at IBN, sources at VSS
#   bottom   XRS1 | XRG | XRS2 sense resistors in straight segments, XCS1 | XCS2 below
# Wiring: Metal1 in the devices, Metal2 horizontal tracks, Metal3 vertical drops, Metal4/5 and
# TopMetal1 only at the capacitors.  nMOS rows sit in a pSD tie ring to VSS, pMOS rows in one
# NWell with an nSD tie ring to VDD.  Magic writes rppd without EXTBlock (111/0); the cell's
# MASKHINTS_EXTBLOCK property adds it (the poly of each resistor grown by 0.18 um).

# ---- device table: name, kind, total w (um), l (um), fingers (as in the schematic) ----
set a2_table {
    XMB   nmos 20 2   2
    XMB2  nmos  5 2   1
    XMB3  nmos  5 2   1
    XMPB  pmos  5 2   1
    XM1   nmos 40 2   4
    XM2   nmos 40 2   4
    XM0   nmos 20 2   2
    XM0B  nmos  5 2   1
    XM11  nmos 80 2   8
    XM12  nmos 80 2   8
    XM1C  nmos 40 2   4
    XM2C  nmos 40 2   4
    XMD   nmos  2 2   1
    XMPD  pmos  5 2   1
    XM3   pmos 32 2   4
    XM4   pmos 32 2   4
    XM3C  pmos 40 1   4
    XM4C  pmos 40 1   4
    XMPC  pmos  3 4   1
    XM7   pmos 32 0.5 4
    XM8   pmos 32 0.5 4
    XM9   nmos 44 2   4
    XM10  nmos 44 2   4
    XMC1  nmos  4 2   1
    XMC2  nmos  4 2   1
    XMC0  nmos 10 2   1
    XMC3  pmos 16 2   2
    XMC3C pmos 20 1   2
    XMC4  pmos 16 2   2
    XMC4C pmos 20 1   2
    XDUM  nmos 10 2   1
}
# passives: name, kind, w, l, units (capacitor units are nx x ny of w x l; resistor segments in series)
set a2_passives {
    XCC1 cap  20.37 20.37 2x2
    XCC2 cap  20.37 20.37 2x2
    XCS1 cap  12    12    1x1
    XCS2 cap  12    12    1x1
    XRZ1 rppd 1     15    1
    XRZ2 rppd 1     15    1
    XRS1 rppd 0.5   36.67 21
    XRS2 rppd 0.5   36.67 21
    XRG  rppd 1     4     1
}

# ---------------------------------------------------------------- small procs
proc a2_g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc a2_box {x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [a2_g $x1]um [a2_g $y1]um [a2_g $x2]um [a2_g $y2]um
}
proc a2_paint {layer x1 y1 x2 y2} { a2_box $x1 $y1 $x2 $y2; paint $layer }
proc a2_hw {layer y x1 x2 {w 0.3}} { a2_paint $layer $x1 [expr {$y - $w/2.}] $x2 [expr {$y + $w/2.}] }
proc a2_vw {layer x y1 y2 {w 0.3}} { a2_paint $layer [expr {$x - $w/2.}] $y1 [expr {$x + $w/2.}] $y2 }
proc a2_sq {layer x y s} { a2_paint $layer [expr {$x - $s/2.}] [expr {$y - $s/2.}] [expr {$x + $s/2.}] [expr {$y + $s/2.}] }

# via n joins metal n to metal n+1 (n = 1..4); pads of 0.4 um keep the minimum metal areas
proc a2_via {n x y} {
    set m1 [expr {$n == 1 ? 0.3 : 0.4}]
    a2_paint m$n [expr {$x - $m1/2.}] [expr {$y - 0.2}] [expr {$x + $m1/2.}] [expr {$y + 0.2}]
    a2_sq m[expr {$n + 1}] $x $y 0.4
    a2_sq via$n $x $y 0.2
}
proc a2_stack {n1 n2 x y} { for {set n $n1} {$n < $n2} {incr n} { a2_via $n $x $y } }
# TopVia1 between Metal5 and TopMetal1
proc a2_via5 {x y} { a2_sq m5 $x $y 0.7; a2_sq m6 $x $y 1.7; a2_sq via5 $x $y 0.62 }

proc a2_mkdev {type params} {
    set p [magic::gencell_defaults $type sg13g2 $params]
    set p [sg13g2::${type}_check $p]
    set g ${type}_[magic::get_gencell_hash $p]
    if {[cellname list exists $g] == 0 || [cellname list exists $g] == ""} {
        cellname create $g
        load $g
        sg13g2::${type}_draw $p
        property library sg13g2
        property gencell $type
        property parameters $p
    }
    return $g
}

# MOS instance: centre x, top gate bar at ytop; nets: one per diffusion strip, left to right.
proc a2_mos {inst dev nf x ytop gnet nets} {
    global a2_size a2_dev a2_top
    lassign $a2_size($dev) kind w l tnf
    set wf [expr {double($w) / $tnf}]
    set type [expr {$kind eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set c [a2_mkdev $type [list w $wf l $l nf $nf guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0]]
    load $a2_top
    set oy [expr {$ytop - $wf/2. - 0.22}]
    box values 0 0 0 0
    getcell $c child 0 0 parent [a2_g $x]um [a2_g $oy]um
    identify $inst
    set p [expr {$l + 0.38}]
    set sx {}
    for {set k 0} {$k <= $nf} {incr k} { lappend sx [expr {$x + ($k - $nf/2.) * $p}] }
    if {[llength $nets] != $nf + 1} { error "a2: $inst needs [expr {$nf + 1}] strip nets" }
    set a2_dev($inst) [list x $x ytop $ytop wf $wf nf $nf p $p sx $sx nets $nets gnet $gnet \
        sy1 [expr {$ytop - $wf - 0.15}] sy2 [expr {$ytop - 0.29}] hw [expr {$nf * $p / 2. + 0.15}]]
}

# A row: devices packed left to right, centred on the axis, with gap um between diffusions.
# spec: {inst dev nf gnet nets} ...
proc a2_row {row ytop gap spec} {
    global a2_size a2_rows
    set tot [expr {-$gap}]
    foreach d $spec {
        lassign $d inst dev nf
        lassign $a2_size($dev) kind w l
        set tot [expr {$tot + $nf * ($l + 0.38) + 0.3 + $gap}]
    }
    set x [expr {-$tot / 2.}]
    set insts {}
    foreach d $spec {
        lassign $d inst dev nf gnet nets
        lassign $a2_size($dev) kind w l
        set hw [expr {$nf * ($l + 0.38) / 2. + 0.15}]
        a2_mos $inst $dev $nf [expr {$x + $hw}] $ytop $gnet $nets
        lappend insts $inst
        set x [expr {$x + 2 * $hw + $gap}]
    }
    set a2_rows($row) [list ytop $ytop insts $insts]
}

# Metal2 track segments: a2_seg(y,net) gathers the x of every tap; drawn at the end.
proc a2_tap {net x y} {
    global a2_seg
    lappend a2_seg([a2_g $y],$net) $x
}

# Connect the devices of a row: strips to their tracks (tracks: net -> y offset from ytop),
# gates to gate tracks (gtracks) or to one Metal1 gate line (gline = net).
proc a2_wire_row {row tracks gtracks {gline ""}} {
    global a2_rows a2_dev a2_lines
    set ytop [dict get $a2_rows($row) ytop]
    foreach inst [dict get $a2_rows($row) insts] {
        set d $a2_dev($inst)
        set gnet [dict get $d gnet]
        set x [dict get $d x]
        set sy1 [dict get $d sy1]
        set sy2 [dict get $d sy2]
        set hw [dict get $d hw]
        set nets [dict get $d nets]
        set dummy [expr {[lsort -unique [concat $nets $gnet]] eq "VSS" && $gline eq ""}]
        if {$dummy} {
            # dummy finger: strips and gate tied together and up to the tie strip above
            a2_paint m1 [expr {$x - $hw + 0.02}] $sy2 [expr {$x + $hw - 0.02}] [expr {$ytop + 0.08}]
            a2_vw m1 $x $ytop [dict get $a2_rows($row) tiey] 0.4
            continue
        }
        foreach sx [dict get $d sx] net $nets {
            if {$net eq $gnet} {
                # diode: strip joined to the gate bar above it
                a2_vw m1 $sx [expr {$sy2 - 0.3}] [expr {$ytop + 0.08}] 0.26
                continue
            }
            if {![dict exists $tracks $net]} { error "a2: no track for $net in row $row ($inst)" }
            set y [expr {$ytop + [dict get $tracks $net]}]
            if {$y < $sy1 + 0.15 || $y > $sy2 - 0.15} { error "a2: track $net misses $inst" }
            a2_via 1 $sx $y
            a2_tap $net $sx $y
        }
        if {$gline ne ""} {
            if {$gnet ne $gline} { error "a2: $inst gate is not on the line $gline" }
        } else {
            set y [expr {$ytop + [dict get $gtracks $gnet]}]
            a2_vw m1 $x [expr {$ytop - 0.08}] [expr {$y + 0.2}] 0.3
            a2_via 1 $x $y
            a2_tap $gnet $x $y
        }
    }
    if {$gline ne ""} {
        # one Metal1 line over all the gate bars of the row
        set i0 [lindex [dict get $a2_rows($row) insts] 0]
        set i1 [lindex [dict get $a2_rows($row) insts] end]
        set xa [expr {[dict get $a2_dev($i0) x] - [dict get $a2_dev($i0) hw] + 0.15}]
        set xb [expr {[dict get $a2_dev($i1) x] + [dict get $a2_dev($i1) hw] - 0.15}]
        a2_paint m1 $xa [expr {$ytop - 0.08}] $xb [expr {$ytop + 0.28}]
        set a2_lines($gline) [list [expr {$ytop + 0.1}] $xa $xb]
    }
}

# Metal3 drop of a net at x: joins every track of the net that it crosses (all of them,
# and every extra y given, which the caller connects itself).
proc a2_drop {net x {extra {}}} {
    global a2_seg a2_lines a2_m3
    set ys $extra
    foreach key [array names a2_seg *,$net] {
        set y [lindex [split $key ,] 0]
        lappend ys $y
        a2_via 2 $x $y
        lappend a2_seg($key) $x
    }
    if {[info exists a2_lines($net)]} {
        lassign $a2_lines($net) y xa xb
        if {$x < $xa || $x > $xb} { error "a2: drop $net off its gate line" }
        a2_stack 1 3 $x $y
        lappend ys $y
    }
    set ys [lsort -real $ys]
    a2_vw m3 $x [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}]
    lappend a2_m3 [list $net $x [lindex $ys 0] [lindex $ys end]]
}

# draw the Metal2 tracks, and refuse two nets that touch on one track or one drop column
proc a2_tracks {} {
    global a2_seg a2_m3
    set byy {}
    foreach key [array names a2_seg] {
        lassign [split $key ,] y net
        set xs [lsort -real $a2_seg($key)]
        set x1 [expr {[lindex $xs 0] - 0.3}]
        set x2 [expr {[lindex $xs end] + 0.3}]
        a2_hw m2 $y $x1 $x2
        dict lappend byy $y [list $x1 $x2 $net]
    }
    dict for {y segs} $byy {
        set segs [lsort -real -index 0 $segs]
        for {set i 1} {$i < [llength $segs]} {incr i} {
            lassign [lindex $segs [expr {$i - 1}]] a1 a2 an
            lassign [lindex $segs $i] b1 b2 bn
            if {$b1 < $a2 + 0.25} { error "a2: tracks $an and $bn meet at y $y" }
        }
    }
    foreach a $a2_m3 {
        foreach b $a2_m3 {
            lassign $a an ax ay1 ay2
            lassign $b bn bx by1 by2
            if {$an ne $bn && abs($ax - $bx) < 0.6 && $ay1 < $by2 + 0.6 && $by1 < $ay2 + 0.6} {
                error "a2: drops $an and $bn meet at x $ax"
            }
        }
    }
}

# Tie ring: diffusion type dt with contact ct, outer box, and extra horizontal strips (bottoms).
proc a2_ring {dt ct x1 y1 x2 y2 strips} {
    set t 0.6
    set rects [list [list $x1 $y1 [expr {$x1 + $t}] $y2] [list [expr {$x2 - $t}] $y1 $x2 $y2] \
                    [list $x1 $y1 $x2 [expr {$y1 + $t}]] [list $x1 [expr {$y2 - $t}] $x2 $y2]]
    foreach s $strips { lappend rects [list $x1 $s $x2 [expr {$s + $t}]] }
    foreach r $rects {
        lassign $r a b c d
        a2_paint $dt $a $b $c $d
        a2_paint m1 [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    }
    foreach r $rects {
        lassign $r a b c d
        a2_paint $ct [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
    }
}

# rppd segment: centre, rotated (1: lying along x). Returns the two head centres.
proc a2_rppd {inst w l x y rot} {
    global a2_top a2_hints
    set c [a2_mkdev rppd [list w $w l $l bar 0 guard 0 vias 0]]
    load $a2_top
    box values 0 0 0 0
    if {$rot} {
        getcell $c 90 child 0 0 parent [a2_g $x]um [a2_g $y]um
    } else {
        getcell $c child 0 0 parent [a2_g $x]um [a2_g $y]um
    }
    identify $inst
    set h [expr {$l / 2. + 0.24}]
    # EXTBlock: the poly (heads included, as the generator rounds them) grown by 0.18 um,
    # rounded outwards to the grid
    set ex [expr {ceil(($w / 2. + 0.18) / 0.005 - 1e-6) * 0.005}]
    set ey [expr {ceil(($l / 2. + 0.43) / 0.005 - 1e-6) * 0.005 + 0.18}]
    if {$rot} {
        lappend a2_hints [a2_g [expr {$x - $ey}]] [a2_g [expr {$y - $ex}]] [a2_g [expr {$x + $ey}]] [a2_g [expr {$y + $ex}]]
        return [list [list [expr {$x - $h}] $y] [list [expr {$x + $h}] $y]]
    }
    lappend a2_hints [a2_g [expr {$x - $ex}]] [a2_g [expr {$y - $ey}]] [a2_g [expr {$x + $ex}]] [a2_g [expr {$y + $ey}]]
    return [list [list $x [expr {$y + $h}]] [list $x [expr {$y - $h}]]]
}

proc a2_cap {inst w nx ny x y} {
    global a2_top
    set c [a2_mkdev cap_cmim [list w $w l $w nx $nx ny $ny]]
    load $a2_top
    box values 0 0 0 0
    getcell $c child 0 0 parent [a2_g $x]um [a2_g $y]um
    identify $inst
}

proc a2_label {name layer x y {port 0}} {
    a2_box $x $y $x $y
    label $name c $layer
    if {$port > 0} { port make $port }
}

# ---------------------------------------------------------------- the cell
proc a2_build {} {
    global a2_table a2_passives a2_size a2_top a2_dev a2_rows a2_seg a2_lines a2_m3 a2_hints
    set a2_top amidcoc_dcoc_amp
    catch {unset a2_size}; catch {unset a2_dev}; catch {unset a2_rows}
    catch {unset a2_seg}; catch {unset a2_lines}
    set a2_m3 {}
    set a2_hints {}
    foreach {n k w l nf} $a2_table { set a2_size($n) [list $k $w $l $nf] }
    set saveunits [units]
    units microns
    if {[cellname list exists $a2_top] != 0 && [cellname list exists $a2_top] != ""} {
        error "a2: cell $a2_top exists already in this session"
    }
    cellname create $a2_top
    load $a2_top

    # ---- rows (y of the top gate bar) and tie strips
    set yN1 12.8; set yN2 25.5; set yN3 40.3; set yP1 56.7; set yP2 67.4
    set XR 40.0

    a2_row N1 $yN1 1.0 {
        {XM9  XM9  4 IBN {VOP VSS VOP VSS VOP}}
        {XMC0 XMC0 1 IBN {CMTAIL VSS}}
        {XMB2 XMB2 1 IBN {VSS PBIAS}}
        {XM0  XM0  2 IBN {TAIL VSS TAIL}}
        {XMB  XMB  2 IBN {IBN VSS IBN}}
        {XM0B XM0B 1 IBN {TAIL VSS}}
        {XMB3 XMB3 1 IBN {CASCP VSS}}
        {XM10 XM10 4 IBN {VOM VSS VOM VSS VOM}}
    }
    # input pair row: XM1 = A (VIP, PAIRP), XM2 = B (VIM, PAIRN), ABBAABBA between dummies,
    # the tail takeovers split in halves at both ends (common centroid, mirror symmetric)
    a2_row N2 $yN2 0.6 {
        {XM11_0 XM11 4 IBN {PAIRP TAIL PAIRP TAIL PAIRP}}
        {XM12_0 XM12 4 IBN {PAIRN TAIL PAIRN TAIL PAIRN}}
        {XDUM_0 XDUM 1 VSS {VSS VSS}}
        {XM1_0 XM1 1 VIP {PAIRP TAIL}}
        {XM2_0 XM2 1 VIM {PAIRN TAIL}}
        {XM2_1 XM2 1 VIM {PAIRN TAIL}}
        {XM1_1 XM1 1 VIP {PAIRP TAIL}}
        {XM1_2 XM1 1 VIP {TAIL PAIRP}}
        {XM2_2 XM2 1 VIM {TAIL PAIRN}}
        {XM2_3 XM2 1 VIM {TAIL PAIRN}}
        {XM1_3 XM1 1 VIP {TAIL PAIRP}}
        {XDUM_1 XDUM 1 VSS {VSS VSS}}
        {XM12_1 XM12 4 IBN {PAIRN TAIL PAIRN TAIL PAIRN}}
        {XM11_1 XM11 4 IBN {PAIRP TAIL PAIRP TAIL PAIRP}}
    }
    dict set a2_rows(N2) tiey 28.6
    a2_row N3 $yN3 1.0 {
        {XM1C XM1C 4 CASCN {FIRSTP PAIRP FIRSTP PAIRP FIRSTP}}
        {XMC1 XMC1 1 SENSEG {CMCTRL CMTAIL}}
        {XMD  XMD  1 CASCN {CASCN TAIL}}
        {XMC2 XMC2 1 VCM {CMTAIL CMREF}}
        {XM2C XM2C 4 CASCN {FIRSTN PAIRN FIRSTN PAIRN FIRSTN}}
    }
    a2_row P1 $yP1 1.0 {
        {XM3C  XM3C  4 CASCP {FIRSTP LOADP FIRSTP LOADP FIRSTP}}
        {XMC3C XMC3C 2 CASCP {CMCTRL CMCTRLC CMCTRL}}
        {XMPC  XMPC  1 CASCP {CASCP VDD}}
        {XMC4C XMC4C 2 CASCP {CMREF CMREFC CMREF}}
        {XM4C  XM4C  4 CASCP {FIRSTN LOADN FIRSTN LOADN FIRSTN}}
    }
    a2_row P2 $yP2 1.0 {
        {XM7  XM7  4 FIRSTP {VOP VDD VOP VDD VOP}}
        {XM3  XM3  4 CMCTRL {LOADP VDD LOADP VDD LOADP}}
        {XMC3 XMC3 2 CMCTRL {CMCTRLC VDD CMCTRLC}}
        {XMPB XMPB 1 PBIAS {PBIAS VDD}}
        {XMPD XMPD 1 PBIAS {CASCN VDD}}
        {XMC4 XMC4 2 CMREF {CMREFC VDD CMREFC}}
        {XM4  XM4  4 CMCTRL {LOADN VDD LOADN VDD LOADN}}
        {XM8  XM8  4 FIRSTN {VOM VDD VOM VDD VOM}}
    }

    a2_wire_row N1 {VOP -1.0 CMTAIL -1.0 PBIAS -1.0 TAIL -1.0 CASCP -1.0 VOM -1.0 VSS -2.5} {} IBN
    a2_wire_row N2 {TAIL -3.0 PAIRP -5.0 PAIRN -7.0} {VIP 0.6 VIM 1.4 IBN 2.2}
    a2_wire_row N3 {FIRSTP -0.8 CMCTRL -0.8 CMREF -0.8 FIRSTN -0.8 TAIL -1.5 CMTAIL -3.0 PAIRP -6.0 PAIRN -6.0} \
        {CASCN 0.6 SENSEG 1.4 VCM 2.2}
    a2_wire_row P1 {FIRSTP -0.8 CMCTRL -0.8 CMREF -0.8 FIRSTN -0.8 VDD -1.6 LOADP -4.0 CMCTRLC -4.0 \
        CMREFC -4.0 LOADN -4.0} {} CASCP
    a2_wire_row P2 {VOP -1.0 LOADP -1.0 CMCTRLC -1.0 CASCN -1.0 CMREFC -1.0 LOADN -1.0 VOM -1.0 VDD -2.5} \
        {CMCTRL 0.6 FIRSTP 1.4 PBIAS 1.4 FIRSTN 1.4 CMREF 2.2}

    # ties: pSD ring round the nMOS rows, NWell with an nSD ring round the pMOS rows
    a2_ring psd psc -$XR 0 $XR 43.9 {13.7 28.5}
    a2_paint nwell [expr {-$XR - 0.5}] 44.6 [expr {$XR + 0.5}] 71.3
    a2_ring nsd nsc [expr {-$XR + 0.2}] 44.9 [expr {$XR - 0.2}] 71.0 {57.6}
    # supplies to the rings: the source tracks run out to the ring sides
    foreach x [list [expr {-$XR + 0.3}] [expr {$XR - 0.3}]] {
        a2_via 1 $x [expr {$yN1 - 2.5}]
        a2_tap VSS $x [expr {$yN1 - 2.5}]
    }
    foreach x [list [expr {-$XR + 0.5}] [expr {$XR - 0.5}]] {
        a2_via 1 $x [expr {$yP2 - 2.5}]
        a2_tap VDD $x [expr {$yP2 - 2.5}]
    }
    a2_via 1 [expr {$XR - 0.5}] [expr {$yP1 - 1.6}]
    a2_tap VDD [expr {$XR - 0.5}] [expr {$yP1 - 1.6}]

    # ---- passives (sizes from a2_passives; the offsets below follow the generators' drawings)
    foreach {n k w l u} $a2_passives { set a2_pas($n) [list $k $w $l $u] }
    # Miller branches: XRZ lying under its capacitor block, XCC of 2 x 2 units
    lassign $a2_pas(XCC1) k cw cl cu
    if {$cu ne "2x2" || $cw != $cl} { error "a2: the Miller capacitor is drawn as 2 x 2 square units" }
    lassign $a2_pas(XRZ1) k zw zl
    set hx [expr {$cw + 1.5}]
    set hy [expr {$cw + 1.8}]
    set yz 73.5
    set yc [expr {$yz + 1.2 + 0.6 + $hy}]
    set hz [expr {$zl / 2. + 0.24}]
    foreach s {-1 1} rz {XRZ1 XRZ2} cc {XCC1 XCC2} f {FIRSTP FIRSTN} z {ZEROP ZERON} {
        # FIRST node at the inner head, on the drop of FIRSTP/FIRSTN
        a2_rppd $rz $zw $zl [expr {$s * (14.0 + $hz)}] $yz 1
        a2_stack 1 3 [expr {$s * 14.0}] $yz
        set xc [expr {$s * ($hx + 0.63)}]
        a2_cap $cc $cw 2 2 $xc $yc
        # the two columns of units: bottom plates joined in the gap, top plates by a bar below
        # (the generator's tabs, 1.64 um wide at each column's centre, are lengthened so that the
        # bar keeps 1.64 um from the unit plates)
        a2_paint m5 [expr {$xc - 0.3}] [expr {$yc - $hy}] [expr {$xc + 0.3}] [expr {$yc + $hy}]
        foreach t [list [expr {-$cw / 2. - 0.9}] [expr {$cw / 2. + 0.9}]] {
            a2_paint m6 [expr {$xc + $t - 0.82}] [expr {$yc - $hy - 0.6}] [expr {$xc + $t + 0.82}] [expr {$yc - $hy}]
        }
        set tb [expr {$cw + 0.7}]
        a2_paint m6 [expr {$xc - $tb}] [expr {$yc - $hy - 3.0}] [expr {$xc + $tb}] [expr {$yc - $hy - 0.6}]
        # zero node: outer head of XRZ straight up to the top plate bar
        set xo [expr {$s * (14.0 + 2 * $hz)}]
        if {abs($xo - $xc) > $tb - 0.9} { error "a2: XRZ's outer head misses the top plate bar" }
        a2_stack 1 5 $xo $yz
        a2_via5 $xo $yz
        # bottom plate tab for the output, above the gap between the columns (Magic joins its own
        # Metal5 there; a tab overlapping the generated plate is not joined), Metal4 to the drop
        set xv [expr {$s * 26.0}]
        set yv [expr {$yc + $hy + 1.06}]
        a2_paint m5 [expr {$xc - 0.5}] [expr {$yc + $hy}] [expr {$xc + 0.5}] [expr {$yc + $hy + 1.6}]
        a2_via 4 $xc $yv
        a2_hw m4 $yv $xc $xv 0.4
        a2_via 3 $xv $yv
    }
    set ytab [expr {$yc + $hy + 1.06}]

    # sense resistors: straight segments in series, VOP at the outer end of the top segment,
    # SENSE at the inner end of the bottom one (an odd count puts the two ends on opposite sides)
    lassign $a2_pas(XRS1) k sw sl ns
    if {$ns % 2 == 0} { error "a2: XRS needs an odd number of segments" }
    set hs [expr {$sl / 2. + 0.24}]
    foreach s {-1 1} rs {XRS1 XRS2} {
        for {set k 0} {$k < $ns} {incr k} {
            set y [expr {-2.0 - 2.0 * $k}]
            set heads [a2_rppd ${rs}_$k $sw $sl [expr {$s * (2.425 + $hs)}] $y 1]
            # heads sorted outer, inner
            set hl [lsort -real -index 0 $heads]
            if {$s > 0} { set hl [lreverse $hl] }
            set outer [lindex $hl 0]; set inner [lindex $hl 1]
            if {$k > 0} {
                set h [expr {$k % 2 ? $inner : $outer}]
                lassign $h hx0 hy0
                a2_vw m1 $hx0 [expr {$hy0 - 0.23}] [expr {$hy0 + 2.23}] 0.29
            }
            if {$k == 0} { set vo $outer }
            if {$k == $ns - 1} { set se $inner }
        }
        set a2_sense($s) $se
        set a2_vout($s) $vo
    }
    set ysb [expr {-2.0 - 2.0 * ($ns - 1)}]
    # SENSE strap between the inner ends, down to XRG
    a2_hw m1 $ysb [lindex $a2_sense(-1) 0] [lindex $a2_sense(1) 0] 0.46
    lassign $a2_pas(XRG) k gw gl
    set rg [a2_rppd XRG $gw $gl 0 [expr {$ysb - $gl / 2. - 1.5}] 0]
    lassign [lindex $rg 0] gx gyt
    lassign [lindex $rg 1] gx gyb
    a2_vw m1 0 $ysb $gyt 0.4
    # SENSEG from the lower head of XRG up to XMC1's gate track
    set xsg [dict get $a2_dev(XMC1) x]
    a2_via 1 0 $gyb
    a2_hw m2 $gyb [expr {$xsg - 0.3}] 0.2 0.4
    a2_via 2 $xsg $gyb
    a2_drop SENSEG $xsg [list $gyb]

    # sense capacitors below: bottom plates (SENSE) joined through the axis, top plates (VOUT)
    # out to the side through TopVia1, then Metal4 to the output's drop
    lassign $a2_pas(XCS1) k pw
    set hp [expr {$pw / 2. + 0.6}]
    set ycs [expr {$ysb - $pw / 2. - 6.0}]
    foreach s {-1 1} cs {XCS1 XCS2} {
        set xc [expr {$s * (2.4 + $hp)}]
        a2_cap $cs $pw 1 1 $xc $ycs
        set xi [expr {$xc + $s * ($hp + 1.3)}]
        a2_paint m6 [expr {$xc + $s * ($pw / 2. - 1.0)}] [expr {$ycs - 0.85}] $xi [expr {$ycs + 0.85}]
        a2_via5 $xi $ycs
        a2_via 4 $xi $ycs
        a2_hw m4 $ycs $xi [expr {$s * 26.0}] 0.4
        a2_via 3 [expr {$s * 26.0}] $ycs
    }
    a2_hw m5 $ycs -2.6 2.6 0.6
    a2_vw m5 0 $ycs $ysb 0.6
    a2_stack 1 5 0 $ysb

    # ---- drops
    foreach s {-1 1} vo {VOP VOM} f {FIRSTP FIRSTN} ld {LOADP LOADN} pr {PAIRP PAIRN} c {CMCTRLC CMREFC} {
        # output: XRS outer end by Metal2 at the top segment
        lassign $a2_vout($s) hx hy
        a2_via 1 $hx $hy
        a2_tap $vo $hx $hy
        a2_drop $vo [expr {$s * 26.0}] [list $ycs $ytab]
        a2_drop $f  [expr {$s * 14.0}] [list $yz]
        a2_drop $ld [expr {$s * 11.0}]
        a2_drop $pr [expr {$s * 9.7}]
        a2_drop $c  [expr {$s * 7.9}]
    }
    a2_drop CMTAIL [lindex [dict get $a2_dev(XMC0) sx] 0]
    a2_drop PBIAS  [lindex [dict get $a2_dev(XMB2) sx] 1]
    a2_drop CMCTRL [lindex [dict get $a2_dev(XMC1) sx] 0]
    a2_drop CMREF  [lindex [dict get $a2_dev(XMC2) sx] 1]
    a2_drop TAIL   [lindex [dict get $a2_dev(XM0) sx] 2]
    a2_drop CASCN  [lindex [dict get $a2_dev(XMPD) sx] 0]
    a2_drop IBN    3.0
    a2_drop CASCP  [lindex [dict get $a2_dev(XMB3) sx] 0]
    a2_tracks

    # ---- EXTBlock over every rppd
    property MASKHINTS_EXTBLOCK {*}$a2_hints

    # ---- labels: ports in the schematic's order, then the probed inner nets
    set i 0
    foreach {net layer x y} [list \
        VDD m1 0 [expr {71.0 - 0.3}] \
        VSS m1 0 0.3 \
        VIP m2 0 [expr {$yN2 + 0.6}] \
        VIM m2 0 [expr {$yN2 + 1.4}] \
        VOP m3 -26.0 [expr {$yP2 + 2.0}] \
        VOM m3 26.0 [expr {$yP2 + 2.0}] \
        VCM m2 [dict get $a2_dev(XMC2) x] [expr {$yN3 + 2.2}] \
        IBN m2 0 [expr {$yN2 + 2.2}]] {
        a2_label $net $layer $x $y [incr i]
    }
    a2_label SENSE m1 0 $ysb
    a2_label SENSEG m2 -2.0 $gyb
    a2_label TAIL m2 0 [expr {$yN2 - 3.0}]
    a2_label CMCTRL m2 0 [expr {$yP2 + 0.6}]

    select top cell
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {![file exists [file join $root cells amidcoc_dcoc_amp.spice]]} { set root [pwd] }
    file mkdir [file join $root build gds]
    gds write [file join $root build gds amidcoc_dcoc_amp.gds]
    units {*}$saveunits
}

a2_build
# Run alone, as Magic's own command-line script: leave Magic when done (sourced, stay).
if {[info exists ::argv] && [file tail [lindex $::argv end]] eq [file tail [info script]]} {
    quit -noprompt
}
