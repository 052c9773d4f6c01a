# amidcoc_c0 layout: the DCOC capacitor pair as a common-centroid array of cap_cmim units.
# Run from the project's root in Magic (batch: magic -dnull -noconsole -rcfile <kit magicrc>
# scripts/layout_c0.tcl), or source it after the other cells' scripts. Writes build/gds/amidcoc_c0.gds.
#
# Array (6 x 6 units at one pitch, rows bottom to top): a ring of dummy units (D, both plates on
# VSS) round a 4 x 4 checkerboard core, P = XC0P (top XP, bottom AON), N = XC0N (top XN, bottom AOP):
#     D D D D D D
#     D N P N P D        both sides have their centroid at the core's centre, and every core
#     D P N P N D        unit has a unit or a dummy at the same distance on each of its sides
#     D N P N P D
#     D P N P N D
#     D D D D D D
# Wiring: top plates on TopMetal2 stripes (one per side in every core row, TopVia2 onto its own
# units) to a TopMetal2 bus over the left (XP) or right (XN) dummy column, out at the top edge.
# Bottom plates on Metal2 stripes under the same rows (a Via2-Via3-Via4 stack up to their own
# Metal5 plates) to a Metal2 bus under the left (AON) or right (AOP) dummy column, out at the
# bottom edge. So X stays on the top layer and A two levels under the plates, where a stripe
# couples to the other side's plate at a fifth of Metal4's overlap capacitance; the dummies'
# VSS plates lie between the X and A buses. Each side's stripes are the mirror image of the
# other's in length and in units crossed. In core rows 1 to 4
# the XP/AON stripes take the upper, lower, lower, upper half of the row (XN/AOP the other half),
# so each side has one stripe facing the dummies and one facing the core, and the same number near
# the row above as below: the extracted loads of the two sides agree within 0.2%.
# A pSD substrate tie ring round the array carries VSS; every dummy ties its top plate to its
# Metal5 plate through a TopMetal2 jumper on its outer side, and its plate to the ring by a via stack.

# device table: name, w (um), l (um), fingers (units in the array); one unit cell serves all three
set c0_devices {
    XC0P  20.33 20.33  8
    XC0N  20.33 20.33  8
    XDUM  20.33 20.33 20
}
# Unit: eight a side give 4985.7 fF by the kit's model and, with the 12.4 fF that the wiring adds
# between a side's X and A nets (extracted), 4998.1 fF, 0.1% under the 5003.2 fF of the single
# 57.7 um plate; that also keeps each side within 4.5 to 5.5 pF at the kit's bcs and wcs cmim.
foreach {name w l n} $c0_devices {
    if {$w != [lindex $c0_devices 1] || $l != [lindex $c0_devices 2]} {
        error "amidcoc_c0: $name is not the unit of the array"
    }
}
if {[lsort -integer [list [lindex $c0_devices 3] [lindex $c0_devices 7] [lindex $c0_devices 11]]] ne {8 8 20}} {
    error "amidcoc_c0: the array is a 4 x 4 core of eight units a side in a ring of 20 dummies"
}
set c0_w [lindex $c0_devices 1]
set c0_l [lindex $c0_devices 2]

# pitch: Metal5 plates 0.64 um apart (wide Metal5 spacing 0.6 um, the generator's cap_spacing)
set c0_pitch [expr {$c0_w + 1.2 + 0.64}]

proc c0_f {v} { return [format %.3f $v] }

proc c0_paint {layer x1 y1 x2 y2} {
    box values [c0_f [expr {min($x1,$x2)}]]um [c0_f [expr {min($y1,$y2)}]]um \
               [c0_f [expr {max($x1,$x2)}]]um [c0_f [expr {max($y1,$y2)}]]um
    paint $layer
}

# A rectangle given by its span along the side's outward direction (u1..u2 from the unit's centre)
# and across it (t1..t2), for a unit at (cx, cy) whose outer side is dir (w e s n).
proc c0_side {layer cx cy dir u1 u2 t1 t2} {
    switch $dir {
        w { c0_paint $layer [expr {$cx-$u1}] [expr {$cy+$t1}] [expr {$cx-$u2}] [expr {$cy+$t2}] }
        e { c0_paint $layer [expr {$cx+$u1}] [expr {$cy+$t1}] [expr {$cx+$u2}] [expr {$cy+$t2}] }
        s { c0_paint $layer [expr {$cx+$t1}] [expr {$cy-$u1}] [expr {$cx+$t2}] [expr {$cy-$u2}] }
        n { c0_paint $layer [expr {$cx+$t1}] [expr {$cy+$u1}] [expr {$cx+$t2}] [expr {$cy+$u2}] }
    }
}

# Dummy unit: top plate to its own Metal5 plate and the plate to the tie ring, all on its outer side.
proc c0_dummy_tie {cx cy dir hpad hm5 ring_in} {
    set pin [expr {$hpad + 1.64}]         ;# TopMetal1 piece 1.64 um from the pad, 1.44 um from the MIM
    set pout [expr {$pin + 3.0}]
    c0_side via6 $cx $cy $dir [expr {$hpad - 2.5}] [expr {$hpad - 0.5}] -3 3   ;# TopVia2 on the pad
    c0_side m7   $cx $cy $dir [expr {$hpad - 2.5}] $pout -3 3                  ;# TopMetal2 jumper
    c0_side m6   $cx $cy $dir $pin $pout -5 5                                  ;# TopMetal1 piece
    c0_side via6 $cx $cy $dir $pin $pout -3 3                                  ;# TopVia2 on the piece
    c0_side via5 $cx $cy $dir [expr {$pin + 0.42}] [expr {$pout - 0.42}] -4.58 -3.5 ;# TopVia1
    c0_side via5 $cx $cy $dir [expr {$pin + 0.42}] [expr {$pout - 0.42}] 3.5 4.58
    c0_side m5   $cx $cy $dir [expr {$hm5 - 0.1}] [expr {$ring_in + 1.0}] -5.5 5.5  ;# Metal5 tab
    foreach v {via1 via2 via3 via4} {                                          ;# stack to the ring
        c0_side $v $cx $cy $dir [expr {$ring_in + 0.2}] [expr {$ring_in + 0.7}] -2.4 2.4
    }
    foreach m {m2 m3 m4} {                                                     ;# its end enclosures
        c0_side $m $cx $cy $dir [expr {$ring_in + 0.1}] [expr {$ring_in + 0.8}] -2.5 2.5
    }
}

# A bottom plate's stack from a Metal2 stripe (x1 y1 x2 y2) up to its Metal5 plate
proc c0_up {x1 y1 x2 y2} {
    set dy [expr {$y2 > $y1 ? 0.1 : -0.1}]
    foreach v {via2 via3 via4} { c0_paint $v $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 - $dy}] }
    foreach m {m3 m4} { c0_paint $m [expr {$x1 - 0.1}] $y1 [expr {$x2 + 0.1}] $y2 }
}

proc c0_label {name layer x1 y1 x2 y2} {
    c0_paint $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

proc c0_draw {} {
    global c0_w c0_l c0_pitch
    set p $c0_pitch
    set hpad [expr {$c0_w / 2.0 - 0.2}]    ;# TopMetal1 over the MIM contact
    set hm5 [expr {$c0_w / 2.0 + 0.6}]     ;# Metal5 plate
    set ring_in [expr {$hpad + 6.02}]      ;# tie ring, 2 um wide, 1.4 um out of the dummies' jumpers
    set o [expr {$ring_in + 2.0}]          ;# centre of the lower-left dummy; the cell starts at 0

    load amidcoc_c0
    select top cell
    erase *
    select area
    delete

    set unit [magic::gencell_makecell sg13g2::cap_cmim w $c0_w l $c0_l doports 0]

    set np 0
    set nn 0
    set nd 0
    for {set j 0} {$j < 6} {incr j} {
        for {set i 0} {$i < 6} {incr i} {
            set cx [expr {$o + $i * $p}]
            set cy [expr {$o + $j * $p}]
            getcell $unit child 0 0 parent [c0_f $cx]um [c0_f $cy]um
            if {$i == 0 || $i == 5 || $j == 0 || $j == 5} {
                identify XDUM[incr nd]
                if {$i == 0} { set dir w } elseif {$i == 5} { set dir e } elseif {$j == 0} {
                    set dir s } else { set dir n }
                c0_dummy_tie $cx $cy $dir $hpad $hm5 $ring_in
            } elseif {($i + $j) % 2 == 0} {
                identify XC0P[incr np]
            } else {
                identify XC0N[incr nn]
            }
        }
    }

    # The dummy ring's Metal5 plates as one piece
    set lo [expr {$o - $hm5}]
    set hi [expr {$o + 5 * $p + $hm5}]
    foreach {x1 y1 x2 y2} [list $lo $lo $hi [expr {$o + $hm5}] \
            $lo [expr {$o + 5 * $p - $hm5}] $hi $hi \
            $lo $lo [expr {$o + $hm5}] $hi \
            [expr {$o + 5 * $p - $hm5}] $lo $hi $hi] {
        c0_paint m5 $x1 $y1 $x2 $y2
    }

    # Core rows: per row r one stripe per side, the XP/AON pair on one half, the XN/AOP on the other
    set xl [expr {$o}]
    set xr [expr {$o + 5 * $p}]
    for {set r 0} {$r < 4} {incr r} {
        set cy [expr {$o + ($r + 1) * $p}]
        set s [lindex {1 -1 -1 1} $r]
        set pcols {}
        set ncols {}
        for {set c 0} {$c < 4} {incr c} {
            if {($r + $c) % 2 == 0} { lappend pcols $c } else { lappend ncols $c }
        }
        set pend [expr {$o + ([lindex $pcols end] + 1) * $p + 5}]
        set nbeg [expr {$o + ([lindex $ncols 0] + 1) * $p - 5}]
        c0_paint m7 [expr {$xl + 2}] [expr {$cy + $s * 1.5}] $pend [expr {$cy + $s * 4.5}]
        c0_paint m7 $nbeg [expr {$cy - $s * 1.5}] [expr {$xr - 2}] [expr {$cy - $s * 4.5}]
        c0_paint m2 [expr {$xl - 6}] [expr {$cy + $s * 6}] $pend [expr {$cy + $s * 9}]
        c0_paint m2 $nbeg [expr {$cy - $s * 6}] [expr {$xr + 6}] [expr {$cy - $s * 9}]
        foreach c $pcols {
            set cx [expr {$o + ($c + 1) * $p}]
            c0_paint via6 [expr {$cx - 5}] [expr {$cy + $s * 1.5}] [expr {$cx + 5}] [expr {$cy + $s * 4.5}]
            c0_up [expr {$cx - 5}] [expr {$cy + $s * 6}] [expr {$cx + 5}] [expr {$cy + $s * 9}]
        }
        foreach c $ncols {
            set cx [expr {$o + ($c + 1) * $p}]
            c0_paint via6 [expr {$cx - 5}] [expr {$cy - $s * 1.5}] [expr {$cx + 5}] [expr {$cy - $s * 4.5}]
            c0_up [expr {$cx - 5}] [expr {$cy - $s * 6}] [expr {$cx + 5}] [expr {$cy - $s * 9}]
        }
    }

    # Buses: X up over the outer dummy columns to the top edge, A down under them to the bottom
    set top [expr {$o + 5 * $p + $ring_in + 2.0}]
    set xbot [expr {$o + $p - 4.5}]
    set atop [expr {$o + 4 * $p + 9}]
    c0_paint m7 [expr {$xl + 2}] $xbot [expr {$xl + 6}] $top
    c0_paint m7 [expr {$xr - 6}] $xbot [expr {$xr - 2}] $top
    c0_paint m2 [expr {$xl - 6}] 0 [expr {$xl - 2}] $atop
    c0_paint m2 [expr {$xr + 2}] 0 [expr {$xr + 6}] $atop

    # Substrate tie ring (pSD on the p substrate), Metal1 over it; contacts on its outer half
    set a [expr {$o - $ring_in - 2.0}]
    set b [expr {$o + 5 * $p + $ring_in + 2.0}]
    foreach {k1 k2 layer} {0 2 m1 1 2 psd 1.25 1.75 psc} {
        set e [expr {2 - $k2}]
        c0_paint $layer [expr {$a + $e}] [expr {$a + 2 - $k1}] [expr {$b - $e}] [expr {$a + 2 - $k2}]
        c0_paint $layer [expr {$a + $e}] [expr {$b - 2 + $k1}] [expr {$b - $e}] [expr {$b - 2 + $k2}]
        c0_paint $layer [expr {$a + 2 - $k1}] [expr {$a + $e}] [expr {$a + 2 - $k2}] [expr {$b - $e}]
        c0_paint $layer [expr {$b - 2 + $k1}] [expr {$a + $e}] [expr {$b - 2 + $k2}] [expr {$b - $e}]
    }

    # Ports, in the schematic's order
    c0_label XP m7 [expr {$xl + 2}] [expr {$top - 2}] [expr {$xl + 6}] $top
    c0_label XN m7 [expr {$xr - 6}] [expr {$top - 2}] [expr {$xr - 2}] $top
    c0_label AOP m2 [expr {$xr + 2}] 0 [expr {$xr + 6}] 2
    c0_label AON m2 [expr {$xl - 6}] 0 [expr {$xl - 2}] 2
    c0_label VSS m1 [expr {$o + 2.5 * $p - 2}] 0 [expr {$o + 2.5 * $p + 2}] 2

    select top cell
    file mkdir build/gds
    gds write build/gds/amidcoc_c0.gds
}

c0_draw

# Alone on Magic's command line, leave; sourced by scripts/layout.tcl, return to it.
if {[string match *layout_c0.tcl [lindex $::argv end]]} { quit -noprompt }
