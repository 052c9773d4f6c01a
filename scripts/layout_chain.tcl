# amidcoc_rc_chain (the two triode chains of the offset loop, with their range and settle bypasses):
# drawn core in Magic.
#
# Run alone:  magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/layout_chain.tcl
# or source it after another cell's script; it makes cell amidcoc_rc_chain and writes
# build/gds/amidcoc_rc_chain.gds.
#
# Floorplan: the units of both chains in rows of ch_per_row units a side, P and N units alternating
# (P N P N ...), every unit drawn the same way, a dummy at each end of every row, and the last row
# filled up with dummies. The chains run as a serpentine: even rows left to right, odd rows right
# to left, each unit's source on the side the current comes from; in every row the P and N units run
# the same way. The P units take the even columns in even rows and the odd columns in odd rows, and
# the P chain's Metal2 track is the upper one in even rows and the lower one in odd rows, so neither
# side sits nearer the array's edges or the other side's stubs on average.
#   top      the bypass switches (XMSN XMSP XMHP XMHN), each on its chain's tap, gates at HI and SETTLE
#   rows     8 rows of 12 + 12 units (the last with 8 + 8), from the bottom: OUTP/OUTN at row 0's left
#            end, XP/XN at the last unit
# Wiring: Metal1 stubs from every strip down to its chain's track, Metal2 tracks under each row,
# Metal3 drops between rows at the row ends, to the switches, and out to the top edge (VGC, XP,
# XN, OUTP, OUTN). One Metal1 gate line a row joins the units' gates (VGC). A pSD tie strip under
# every row, in a ring round the cell, carries VSS; the dummies tie to it.

source [file join [file dirname [info script]] layout_procs.tcl]

# ---- device table: name, kind, total w (um), l (um), fingers (as in the schematic) ----
set ch_table {
    U     nmos 0.6 4   1
    XMHP  nmos 2   0.5 1
    XMHN  nmos 2   0.5 1
    XMSP  nmos 4   0.5 1
    XMSN  nmos 4   0.5 1
}
# units a side, units the range bypass leaves, units the settle bypass leaves, units a row a side
set ch_units 92
set ch_high 10
set ch_settle 1
set ch_per_row 12

# ---------------------------------------------------------------- this cell's own procs
# row r: y of the gate bar, and of its two Metal2 tracks (upper, lower)
set ch_pitch 4.0
set ch_col 5.28
proc ch_ytop {r} { global ch_pitch; return [expr {3.2 + $r * $ch_pitch}] }
proc ch_xcol {c} { global ch_col; return [expr {$c * $ch_col}] }
proc ch_track {r chain} {
    set upper [expr {($chain eq "P") == ($r % 2 == 0)}]
    return [expr {[ch_ytop $r] - ($upper ? 1.3 : 2.0)}]
}
# column of unit j (0-based in its row) of a chain in row r
proc ch_column {r chain j} {
    global ch_per_row
    set par [expr {($chain eq "P") == ($r % 2 == 0) ? 0 : 1}]
    if {$r % 2 == 0} { return [expr {2 * $j + $par}] }
    return [expr {2 * ($ch_per_row - 1 - $j) + $par}]
}
# net between unit k and unit k + 1 of a chain (k = 0: the chain's input, k = units: its end)
proc ch_net {chain k} {
    global ch_units
    if {$k == 0} { return [expr {$chain eq "P" ? "OUTP" : "OUTN"}] }
    if {$k == $ch_units} { return [expr {$chain eq "P" ? "XP" : "XN"}] }
    return $chain$k
}

# a dummy unit at column c of row r: strips and gate tied together and down to the row's tie strip
proc ch_dummy {r c} {
    set x [ch_xcol $c]
    set yt [ch_ytop $r]
    lay_mos XD_${r}_$c U 1 $x $yt VSS {VSS VSS}
    lay_paint m1 [expr {$x - 2.32}] [expr {$yt - 3.2 + 0.3}] [expr {$x + 2.32}] [expr {$yt + 0.08}]
}

# ---------------------------------------------------------------- the cell
proc ch_build {} {
    global ch_table ch_units ch_high ch_settle ch_per_row lay_lines lay_dev lay_hints

    # the schematic's count must be the one drawn
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {![file exists [file join $root cells amidcoc_rc_chain.spice]]} { set root [pwd] }
    set f [open [file join $root cells amidcoc_rc_chain.spice]]
    set n 0
    foreach line [split [read $f] \n] { if {[regexp {^XMP[0-9]+ } $line]} { incr n } }
    close $f
    if {$n != $ch_units} { error "amidcoc_rc_chain: the schematic has $n units a side, the script draws $ch_units" }

    set saveunits [lay_begin amidcoc_rc_chain $ch_table 0]
    set U $ch_per_row
    set R [expr {($ch_units + $U - 1) / $U}]
    set cmax [expr {2 * $U}]

    # ---- units and dummies, row by row
    set xa [expr {[ch_xcol 0] - 2.19}]
    set xb [expr {[ch_xcol [expr {$cmax - 1}]] + 2.19}]
    for {set r 0} {$r < $R} {incr r} {
        set yt [ch_ytop $r]
        set used {}
        set cfirst $cmax; set clast -1
        foreach chain {P N} {
            set ty [ch_track $r $chain]
            for {set j 0} {$j < $U} {incr j} {
                set k [expr {$r * $U + $j}]
                if {$k >= $ch_units} break
                set c [ch_column $r $chain $j]
                lappend used $c
                set cfirst [expr {min($cfirst, $c)}]; set clast [expr {max($clast, $c)}]
                set x [ch_xcol $c]
                set nin [ch_net $chain $k]
                set nout [ch_net $chain [expr {$k + 1}]]
                # source on the side the current comes from
                set nets [expr {$r % 2 == 0 ? [list $nin $nout] : [list $nout $nin]}]
                lay_mos XM$chain[expr {$k + 1}] U 1 $x $yt VGC $nets
                foreach sx [dict get $lay_dev(XM$chain[expr {$k + 1}]) sx] net $nets {
                    lay_vw m1 $sx [expr {$yt - 0.7}] $ty 0.26
                    lay_via 1 $sx $ty
                    lay_tap $net $sx $ty
                }
            }
        }
        for {set c -1} {$c <= $cmax} {incr c} {
            if {[lsearch $used $c] < 0} { ch_dummy $r $c }
        }
        # gate line over the row's units
        set ga [expr {[ch_xcol $cfirst] - 2.19}]
        set gb [expr {[ch_xcol $clast] + 2.19}]
        lay_paint m1 $ga [expr {$yt - 0.08}] $gb [expr {$yt + 0.28}]
        lappend lay_lines(VGC) [list [expr {$yt + 0.1}] $ga $gb]
    }

    # ---- row ends: the net leaving row r joins row r + 1 over the end dummy (right end after
    # an even row, left end after an odd one)
    for {set r 0} {$r < $R - 1} {incr r} {
        set k [expr {($r + 1) * $U}]
        if {$k >= $ch_units} break
        set xe [expr {$r % 2 == 0 ? [ch_xcol $cmax] : [ch_xcol -1]}]
        lay_drop [ch_net P $k] [expr {$xe - 1.0}]
        lay_drop [ch_net N $k] [expr {$xe + 1.0}]
    }

    # ---- bypass switches in a row above the last row, each with its tap strip on its tap's drop
    set ys [expr {[ch_ytop [expr {$R - 1}]] + 6.0}]
    foreach sw {XMSN XMSP XMHP XMHN} chain {N P P N} left {1 1 0 0} {
        set keep [expr {[string index $sw 2] eq "H" ? $ch_high : $ch_settle}]
        set k [expr {$ch_units - $keep}]
        # the tap net runs between unit k and k + 1: from the strip of unit k to that of k + 1,
        # over the other chain's unit between; its drop at that unit's centre
        set r [expr {($k - 1) / $U}]
        set r2 [expr {$k / $U}]
        if {$r != $r2} { error "amidcoc_rc_chain: tap $chain$k falls on a row end" }
        set j [expr {($k - 1) % $U}]
        set c1 [ch_column $r $chain $j]
        set c2 [ch_column $r $chain [expr {$j + 1}]]
        set xt [ch_xcol [expr {($c1 + $c2) / 2}]]
        set tap [ch_net $chain $k]
        set out [ch_net $chain 0]
        set gate [expr {$keep == $ch_high ? "HI" : "SETTLE"}]
        # strips: the tap on the right, the chain's input on the left
        lay_mos $sw $sw 1 [expr {$xt - 0.44}] $ys $gate [list $out $tap]
        lay_via 1 $xt [expr {$ys - 1.9}]
        lay_tap $tap $xt [expr {$ys - 1.9}]
        lay_drop $tap $xt
        set xo [expr {$xt - 0.88}]
        set oy [expr {$out eq "OUTP" ? -0.6 : -1.25}]
        lay_via 1 $xo [expr {$ys + $oy}]
        lay_tap $out $xo [expr {$ys + $oy}]
        # gate up to its track
        set gy [expr {$ys + ($gate eq "HI" ? 0.6 : 1.4)}]
        lay_vw m1 [expr {$xt - 0.44}] [expr {$ys - 0.08}] [expr {$gy + 0.2}] 0.3
        lay_via 1 [expr {$xt - 0.44}] $gy
        lay_tap $gate [expr {$xt - 0.44}] $gy
        set swx($sw) [expr {$xt - 0.44}]
    }
    foreach a {XMSN XMSP XMHP XMHN} {
        foreach b {XMSN XMSP XMHP XMHN} {
            if {$a ne $b && abs($swx($a) - $swx($b)) < 2.5} { error "amidcoc_rc_chain: switches $a and $b overlap" }
        }
    }

    # ---- the cell's edges: ring, tie strips under every row and under the switches
    set x1 [expr {[ch_xcol -1] - 2.34 - 5.0}]
    set x2 [expr {[ch_xcol $cmax] + 2.34 + 3.0}]
    set y1 [expr {[ch_ytop 0] - 3.2}]
    set y2 [expr {$ys + 2.6}]
    set strips {}
    for {set r 1} {$r < $R} {incr r} { lappend strips [expr {[ch_ytop $r] - 3.2}] }
    lappend strips [expr {$ys - 5.4}]
    lay_ring psd psc $x1 $y1 $x2 $y2 $strips

    # ---- chain ends and gate out to the top edge
    set ytopm [expr {$y2 - 0.3}]
    set xl [ch_xcol -1]
    # the inputs: from row 0 left along its tracks to drops outside the left dummies
    lay_drop OUTP [expr {$xl - 3.14}] [list $ytopm]
    lay_drop OUTN [expr {$xl - 4.14}] [list $ytopm]
    # the ends: along the last row's tracks to drops over its dummies (or past its end)
    set rl [expr {$R - 1}]
    set last [expr {$ch_units - 1 - $rl * $U}]
    foreach chain {P N} dx {-1.0 1.0} {
        set c [ch_column $rl $chain $last]
        set xe [expr {$rl % 2 == 0 ? [ch_xcol [expr {$c + 2}]] : [ch_xcol [expr {$c - 2}]]}]
        set net [ch_net $chain $ch_units]
        lay_drop $net [expr {$xe + $dx}] [list $ytopm]
    }
    lay_drop VGC [expr {([ch_xcol [expr {$cmax - 2}]] + [ch_xcol [expr {$cmax - 1}]]) / 2.}] [list $ytopm]
    lay_tracks 0.3

    # ---- labels: ports in the schematic's order
    set i 0
    set xvgc [expr {([ch_xcol [expr {$cmax - 2}]] + [ch_xcol [expr {$cmax - 1}]]) / 2.}]
    foreach chain {P N} dx {-1.0 1.0} {
        set c [ch_column $rl $chain $last]
        set xend($chain) [expr {($rl % 2 == 0 ? [ch_xcol [expr {$c + 2}]] : [ch_xcol [expr {$c - 2}]]) + $dx}]
    }
    set hiy [expr {$ys + 0.6}]
    set sty [expr {$ys + 1.4}]
    foreach {net layer x y} [list \
        VSS m1 [expr {($x1 + $x2) / 2.}] [expr {$y1 + 0.3}] \
        OUTP m3 [expr {$xl - 3.14}] $ytopm \
        OUTN m3 [expr {$xl - 4.14}] $ytopm \
        XP m3 $xend(P) $ytopm \
        XN m3 $xend(N) $ytopm \
        VGC m3 $xvgc $ytopm \
        HI m2 $swx(XMHP) $hiy \
        SETTLE m2 $swx(XMSP) $sty] {
        lay_label $net $layer $x $y [incr i]
    }

    lay_end $saveunits
}

ch_build
# Run alone, as Magic's own command-line script: leave Magic when done (sourced, stay).
if {[info exists ::argv] && [file tail [lindex $::argv end]] eq [file tail [info script]]} {
    quit -noprompt
}
