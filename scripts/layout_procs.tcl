# Drawing procs shared by the drawn cells' scripts (layout_a2.tcl, layout_ota.tcl); each script
# sources this file. Plain Magic Tcl, lengths in um on the 5 nm grid.
#
# The cell being drawn keeps its state in these globals, which lay_begin resets (the cells are
# drawn one after the other, so one set serves):
#   lay_top    the cell's name
#   lay_botc   1: MOS devices with the generator's bottom gate contacts, 0: without
#   lay_size   array: device -> {kind w l fingers}, from the cell's device table
#   lay_dev    array: instance -> dict {x ytop wf nf p sx nets gnet sy1 sy2 hw}
#   lay_rows   array: row -> dict {ytop insts tiey xa xb}
#   lay_seg    array: "y,net" -> the x of every tap on that Metal2 track
#   lay_lines  array: net -> its Metal1 gate lines {y xa xb} (filled by the cell's wire_row)
#   lay_m3     list of the Metal3 drops {net x y1 y2}
#   lay_hints  rectangles for the cell's MASKHINTS_EXTBLOCK property

proc lay_g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc lay_box {x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [lay_g $x1]um [lay_g $y1]um [lay_g $x2]um [lay_g $y2]um
}
proc lay_paint {layer x1 y1 x2 y2} { lay_box $x1 $y1 $x2 $y2; paint $layer }
proc lay_hw {layer y x1 x2 {w 0.3}} { lay_paint $layer $x1 [expr {$y - $w/2.}] $x2 [expr {$y + $w/2.}] }
proc lay_vw {layer x y1 y2 {w 0.3}} { lay_paint $layer [expr {$x - $w/2.}] $y1 [expr {$x + $w/2.}] $y2 }
proc lay_sq {layer x y s} { lay_paint $layer [expr {$x - $s/2.}] [expr {$y - $s/2.}] [expr {$x + $s/2.}] [expr {$y + $s/2.}] }

# via n joins metal n to metal n+1 (n = 1..4); pads of 0.4 um keep the minimum metal areas
proc lay_via {n x y} {
    set m1 [expr {$n == 1 ? 0.3 : 0.4}]
    lay_paint m$n [expr {$x - $m1/2.}] [expr {$y - 0.2}] [expr {$x + $m1/2.}] [expr {$y + 0.2}]
    lay_sq m[expr {$n + 1}] $x $y 0.4
    lay_sq via$n $x $y 0.2
}
proc lay_stack {n1 n2 x y} { for {set n $n1} {$n < $n2} {incr n} { lay_via $n $x $y } }
# TopVia1 between Metal5 and TopMetal1
proc lay_via5 {x y} { lay_sq m5 $x $y 0.7; lay_sq m6 $x $y 1.7; lay_sq via5 $x $y 0.62 }

# Start the cell top (an error if it exists in this session), with the device table
# {name kind w l fingers ...}; returns Magic's units to give back to lay_end.
proc lay_begin {top table {botc 1}} {
    global lay_top lay_botc lay_size lay_dev lay_rows lay_seg lay_lines lay_m3 lay_hints
    set lay_top $top
    set lay_botc $botc
    foreach v {lay_size lay_dev lay_rows lay_seg lay_lines} { catch {unset $v} }
    set lay_m3 {}
    set lay_hints {}
    foreach {n k w l nf} $table { set lay_size($n) [list $k $w $l $nf] }
    set saveunits [units]
    units microns
    if {[cellname list exists $top] != 0 && [cellname list exists $top] != ""} {
        error "layout: cell $top exists already in this session"
    }
    cellname create $top
    load $top
    return $saveunits
}

# Write the cell to build/gds/<cell>.gds under the project's root and give back Magic's units.
proc lay_end {saveunits} {
    global lay_top
    select top cell
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {![file exists [file join $root cells $lay_top.spice]]} { set root [pwd] }
    file mkdir [file join $root build gds]
    gds write [file join $root build gds $lay_top.gds]
    units {*}$saveunits
}

# a device from the kit's generator, made once for each set of parameters
proc lay_mkdev {type params} {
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
# Without bottom gate contacts (lay_botc 0) the device sits 0.095 um higher for the same ytop.
proc lay_mos {inst dev nf x ytop gnet nets} {
    global lay_size lay_dev lay_top lay_botc
    lassign $lay_size($dev) kind w l tnf
    set wf [expr {double($w) / $tnf}]
    set wf [expr {round($wf / 0.005) * 0.005}]
    set type [expr {$kind eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set c [lay_mkdev $type [list w $wf l $l nf $nf guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 botc $lay_botc]]
    load $lay_top
    set oy [expr {$ytop - $wf/2. - 0.22}]
    if {!$lay_botc} { set oy [expr {$oy + 0.095}] }
    box values 0 0 0 0
    getcell $c child 0 0 parent [lay_g $x]um [lay_g $oy]um
    identify $inst
    set p [expr {$l + 0.38}]
    set sx {}
    for {set k 0} {$k <= $nf} {incr k} { lappend sx [expr {$x + ($k - $nf/2.) * $p}] }
    if {[llength $nets] != $nf + 1} { error "$lay_top: $inst needs [expr {$nf + 1}] strip nets" }
    set lay_dev($inst) [list x $x ytop $ytop wf $wf nf $nf p $p sx $sx nets $nets gnet $gnet \
        sy1 [expr {$ytop - $wf - 0.15}] sy2 [expr {$ytop - 0.29}] hw [expr {$nf * $p / 2. + 0.15}]]
}
# x of strip k of a device, and its centre
proc lay_sx {inst k} { global lay_dev; return [lindex [dict get $lay_dev($inst) sx] $k] }
proc lay_x {inst} { global lay_dev; return [dict get $lay_dev($inst) x] }

# A row: devices packed left to right, centred on the axis (moved by shift), with gap um between
# diffusions. spec: {inst dev nf gnet nets} ..., or {- width} for an empty place; tiey: the y of
# the row's tie strip that its wire_row uses ({} where none)
proc lay_row {row ytop gap tiey spec {shift 0}} {
    global lay_size lay_rows
    set tot [expr {-$gap}]
    foreach d $spec {
        lassign $d inst dev nf
        if {$inst eq "-"} { set tot [expr {$tot + $dev + $gap}]; continue }
        lassign $lay_size($dev) kind w l
        set tot [expr {$tot + $nf * ($l + 0.38) + 0.3 + $gap}]
    }
    set x [expr {-$tot / 2. + $shift}]
    set insts {}
    foreach d $spec {
        lassign $d inst dev nf gnet nets
        if {$inst eq "-"} { set x [expr {$x + $dev + $gap}]; continue }
        lassign $lay_size($dev) kind w l
        set hw [expr {$nf * ($l + 0.38) / 2. + 0.15}]
        lay_mos $inst $dev $nf [expr {$x + $hw}] $ytop $gnet $nets
        lappend insts $inst
        set x [expr {$x + 2 * $hw + $gap}]
    }
    set lay_rows($row) [list ytop $ytop insts $insts tiey $tiey xa [expr {-$tot / 2. + $shift}] xb [expr {$tot / 2. + $shift}]]
}

# Metal2 track segments: lay_seg(y,net) gathers the x of every tap; drawn by lay_tracks.
proc lay_tap {net x y} {
    global lay_seg
    lappend lay_seg([lay_g $y],$net) $x
}

# The parts of a cell's wire_row that both cells share. lay_strip: strip (or gate contact) at x
# of device inst in row, Via1 up to the track of net (tracks: net -> y offset from the row's ytop).
proc lay_strip {row inst tracks net x} {
    global lay_rows lay_dev lay_top
    if {![dict exists $tracks $net]} { error "$lay_top: no track for $net in row $row ($inst)" }
    set y [expr {[dict get $lay_rows($row) ytop] + [dict get $tracks $net]}]
    set d $lay_dev($inst)
    if {$y < [dict get $d sy1] + 0.15 || $y > [dict get $d sy2] - 0.15} { error "$lay_top: track $net misses $inst" }
    lay_via 1 $x $y
    lay_tap $net $x $y
}
# lay_gate_track: the gate of device inst (at x, nf fingers) in row up to its gate track
# (gtracks: net -> y offset from the row's ytop); a single-finger diode (diode: the x of its
# strip joined to the gate, else 0) takes its gate up on that strip's Metal1. A diode without a
# gate track needs none; any other gate does.
proc lay_gate_track {row inst gtracks gnet x diode nf} {
    global lay_rows lay_top
    set ytop [dict get $lay_rows($row) ytop]
    if {[dict exists $gtracks $gnet]} {
        set y [expr {$ytop + [dict get $gtracks $gnet]}]
        set xg [expr {$diode != 0 && $nf == 1 ? $diode : $x}]
        lay_vw m1 $xg [expr {$ytop - 0.08}] [expr {$y + 0.2}] 0.3
        lay_via 1 $xg $y
        lay_tap $gnet $xg $y
    } elseif {$diode == 0} {
        error "$lay_top: no gate track for $gnet in row $row ($inst)"
    }
}
# lay_gate_line: one Metal1 line of net over all the gate bars of row, gext um beyond them
proc lay_gate_line {row net {gext 0}} {
    global lay_rows lay_dev lay_lines
    set ytop [dict get $lay_rows($row) ytop]
    set i0 [lindex [dict get $lay_rows($row) insts] 0]
    set i1 [lindex [dict get $lay_rows($row) insts] end]
    set xa [expr {[dict get $lay_dev($i0) x] - [dict get $lay_dev($i0) hw] + 0.15 - $gext}]
    set xb [expr {[dict get $lay_dev($i1) x] + [dict get $lay_dev($i1) hw] - 0.15 + $gext}]
    lay_paint m1 $xa [expr {$ytop - 0.08}] $xb [expr {$ytop + 0.28}]
    lappend lay_lines($net) [list [expr {$ytop + 0.1}] $xa $xb]
}

# Metal3 drop of a net at x: joins every track of the net between ylo and yhi but those at the
# y in skip (extended to x), every gate line of the net there, and every extra y given, which
# the caller connects.
proc lay_drop {net x {extra {}} {ylo -1e9} {yhi 1e9} {skip {}}} {
    global lay_seg lay_lines lay_m3 lay_top
    set ys $extra
    foreach key [array names lay_seg *,$net] {
        set y [lindex [split $key ,] 0]
        if {$y < $ylo || $y > $yhi} continue
        if {[lsearch -exact $skip $y] >= 0} continue
        lappend ys $y
        lay_via 2 $x $y
        lappend lay_seg($key) $x
    }
    if {[info exists lay_lines($net)]} {
        foreach ln $lay_lines($net) {
            lassign $ln y xa xb
            if {$y < $ylo || $y > $yhi} continue
            if {$x < $xa + 0.2 || $x > $xb - 0.2} { error "$lay_top: drop $net at $x off its gate line at $y" }
            lay_stack 1 3 $x $y
            lappend ys $y
        }
    }
    if {[llength $ys] < 2} { error "$lay_top: drop $net at $x joins nothing" }
    set ys [lsort -real $ys]
    lay_vw m3 $x [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}]
    lappend lay_m3 [list $net $x [lindex $ys 0] [lindex $ys end]]
}

# Draw the Metal2 tracks, w um wide, and refuse two nets that touch on one track, on
# neighbouring tracks or in one drop column.
proc lay_tracks {w} {
    global lay_seg lay_m3 lay_top
    set byy {}
    foreach key [array names lay_seg] {
        lassign [split $key ,] y net
        set xs [lsort -real $lay_seg($key)]
        set x1 [expr {[lindex $xs 0] - 0.3}]
        set x2 [expr {[lindex $xs end] + 0.3}]
        lay_hw m2 $y $x1 $x2 $w
        dict lappend byy $y [list $x1 $x2 $net]
    }
    set ys [lsort -real [dict keys $byy]]
    dict for {y segs} $byy {
        set segs [lsort -real -index 0 $segs]
        for {set i 1} {$i < [llength $segs]} {incr i} {
            lassign [lindex $segs [expr {$i - 1}]] a1 a2 an
            lassign [lindex $segs $i] b1 b2 bn
            if {$b1 < $a2 + 0.25} { error "$lay_top: tracks $an and $bn meet at y $y" }
        }
    }
    foreach ya $ys {
        foreach yb $ys {
            if {$yb <= $ya || $yb - $ya >= 0.62} continue
            foreach a [dict get $byy $ya] {
                foreach b [dict get $byy $yb] {
                    lassign $a a1 a2 an
                    lassign $b b1 b2 bn
                    if {$an ne $bn && $a1 < $b2 + 0.3 && $b1 < $a2 + 0.3} {
                        error "$lay_top: tracks $an at $ya and $bn at $yb too close"
                    }
                }
            }
        }
    }
    foreach a $lay_m3 {
        foreach b $lay_m3 {
            lassign $a an ax ay1 ay2
            lassign $b bn bx by1 by2
            if {$an ne $bn && abs($ax - $bx) < 0.6 && $ay1 < $by2 + 0.6 && $by1 < $ay2 + 0.6} {
                error "$lay_top: drops $an and $bn meet at x $ax"
            }
        }
    }
}

# Tie ring: diffusion type dt with contact ct, outer box, and extra horizontal strips (bottoms).
proc lay_ring {dt ct x1 y1 x2 y2 strips} {
    set t 0.6
    set rects [list [list $x1 $y1 [expr {$x1 + $t}] $y2] [list [expr {$x2 - $t}] $y1 $x2 $y2] \
                    [list $x1 $y1 $x2 [expr {$y1 + $t}]] [list $x1 [expr {$y2 - $t}] $x2 $y2]]
    foreach s $strips { lappend rects [list $x1 $s $x2 [expr {$s + $t}]] }
    foreach r $rects {
        lassign $r a b c d
        lay_paint $dt $a $b $c $d
        lay_paint m1 [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    }
    foreach r $rects {
        lassign $r a b c d
        lay_paint $ct [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
    }
}

# rppd segment: centre, rotated (1: lying along x). Returns the two head centres.
proc lay_rppd {inst w l x y rot} {
    global lay_top lay_hints
    set c [lay_mkdev rppd [list w $w l $l bar 0 guard 0 vias 0]]
    load $lay_top
    box values 0 0 0 0
    if {$rot} {
        getcell $c 90 child 0 0 parent [lay_g $x]um [lay_g $y]um
    } else {
        getcell $c child 0 0 parent [lay_g $x]um [lay_g $y]um
    }
    identify $inst
    set h [expr {$l / 2. + 0.24}]
    # EXTBlock: the poly (heads included, as the generator rounds them) grown by 0.18 um,
    # rounded outwards to the grid
    set ex [expr {ceil(($w / 2. + 0.18) / 0.005 - 1e-6) * 0.005}]
    set ey [expr {ceil(($l / 2. + 0.43) / 0.005 - 1e-6) * 0.005 + 0.18}]
    if {$rot} {
        lappend lay_hints [lay_g [expr {$x - $ey}]] [lay_g [expr {$y - $ex}]] [lay_g [expr {$x + $ey}]] [lay_g [expr {$y + $ex}]]
        return [list [list [expr {$x - $h}] $y] [list [expr {$x + $h}] $y]]
    }
    lappend lay_hints [lay_g [expr {$x - $ex}]] [lay_g [expr {$y - $ey}]] [lay_g [expr {$x + $ex}]] [lay_g [expr {$y + $ey}]]
    return [list [list $x [expr {$y + $h}]] [list $x [expr {$y - $h}]]]
}

# cap_cmim block of nx x ny units of w um (l um long, square by default), centred at x y
proc lay_cap {inst w nx ny x y {l ""}} {
    global lay_top
    if {$l eq ""} { set l $w }
    set c [lay_mkdev cap_cmim [list w $w l $l nx $nx ny $ny]]
    load $lay_top
    box values 0 0 0 0
    getcell $c child 0 0 parent [lay_g $x]um [lay_g $y]um
    identify $inst
}

# label at a point; port > 0 makes it that port
proc lay_label {name layer x y {port 0}} {
    lay_box $x $y $x $y
    label $name c $layer
    if {$port > 0} { port make $port }
}

# A block of 2 x 2 square cap_cmim units of w um centred at xc yc, its plates joined: the
# bottom plates (Metal5) in the gap between the two columns, the top plates (TopMetal1) by a
# bar below (the generator's tabs, 1.64 um wide at each column's centre, lengthened so that the
# bar keeps 1.64 um from the unit plates). The bottom plates' tab above the gap (Magic joins its
# own Metal5 there; a tab overlapping the generated plate is not joined) runs on Metal4 to a
# Via3 at x = xv. Returns the y of that Metal4.
proc lay_capblock {inst w xc yc xv} {
    set hy [expr {$w + 1.8}]
    lay_cap $inst $w 2 2 $xc $yc
    lay_paint m5 [expr {$xc - 0.3}] [expr {$yc - $hy}] [expr {$xc + 0.3}] [expr {$yc + $hy}]
    # the generator's column centres, on its 5 nm grid
    set tc [lay_g [expr {$w / 2. + 0.9}]]
    foreach t [list -$tc $tc] {
        lay_paint m6 [expr {$xc + $t - 0.82}] [expr {$yc - $hy - 0.6}] [expr {$xc + $t + 0.82}] [expr {$yc - $hy}]
    }
    set tb [expr {$w + 0.7}]
    lay_paint m6 [expr {$xc - $tb}] [expr {$yc - $hy - 3.0}] [expr {$xc + $tb}] [expr {$yc - $hy - 0.6}]
    set yv [expr {$yc + $hy + 1.06}]
    lay_paint m5 [expr {$xc - 0.5}] [expr {$yc + $hy}] [expr {$xc + 0.5}] [expr {$yc + $hy + 1.6}]
    lay_via 4 $xc $yv
    lay_hw m4 $yv $xc $xv 0.4
    lay_via 3 $xv $yv
    return $yv
}

# One Miller branch on side s (-1 left, 1 right): the zero resistor rz (zw x zl) lying along x
# at yz, its inner head on the FIRST node's drop at x = s * xf (Via1 and Via2 there), its outer
# head straight up (Via1 to TopVia1) to the top plate bar of the capacitor block cc of 2 x 2
# units of cw um above it; the bottom plates go to the output's drop at x = xv. Returns the y of
# the bottom plates' Metal4.
proc lay_miller {rz cc s zw zl cw yz xf xv} {
    global lay_top
    set hx [expr {$cw + 1.5}]
    set hy [expr {$cw + 1.8}]
    set yc [expr {$yz + 1.2 + 0.6 + $hy}]
    set hz [expr {$zl / 2. + 0.24}]
    lay_rppd $rz $zw $zl [expr {$s * ($xf + $hz)}] $yz 1
    lay_stack 1 3 [expr {$s * $xf}] $yz
    set xc [expr {$s * ($hx + 0.63)}]
    set yv [lay_capblock $cc $cw $xc $yc $xv]
    set xo [expr {$s * ($xf + 2 * $hz)}]
    if {abs($xo - $xc) > $cw + 0.7 - 0.9} { error "$lay_top: $rz's outer head misses the top plate bar" }
    lay_stack 1 5 $xo $yz
    lay_via5 $xo $yz
    return $yv
}
