# amidcoc_replica (the chain's gate bias: reference bridge, replica device MR1 and its amplifier):
# drawn core in Magic.
#
# Run alone:  magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/layout_replica.tcl
# or source it after another cell's script; it makes cell amidcoc_replica and writes
# build/gds/amidcoc_replica.gds.
#
# Floorplan (x = 0 is the axis), top to bottom:
#   bridge   every rppd unit of the bridge standing in one row at 2 um, a dummy at each end:
#            D RB14..RB1 RR2 RR1 RF6..RF1 | RS1..RS6 RA11..RA1 D, joined in series at alternate
#            ends; the sense arm RS and the reference arm RF mirror each other about TOP, RR's
#            two units sit together in the middle
#   N1       MR1: ten units of the chain's device, drawn as the chain draws them (same generator
#            call, same orientation, SENSE on the left), a dummy at each end
#   N2       the amplifier's pair, common centroid: D A B B A D (A = XMIA, gate REF; B = XMIB,
#            gate SENSE), one finger each, the two fingers of a side mirrored
#   N3       XMT XMS XMB XMBT XMSC, the bias, gates at NBOT and IBN
#   P        XMPA XMPB (the mirror load) and XMPO, in an NWell with an nSD tie ring to VDD
#   bottom   XCC as 2 x 2 units of 20 um, XRZ and XRG standing at its right
# Wiring: Metal1 in the devices, Metal2 tracks, Metal3 drops, Metal4 to TopMetal1 only at the
# capacitor. A pSD tie strip under every nMOS row, in a ring round the cell, carries VSS. Magic
# writes rppd without EXTBlock (111/0): the cell's MASKHINTS_EXTBLOCK property adds it.

source [file join [file dirname [info script]] layout_procs.tcl]

# ---- device table: name, kind, total w (um), l (um), fingers (as in the schematic) ----
set rep_table {
    U     nmos 0.6 4 1
    XMIA  nmos 8   4 2
    XMIB  nmos 8   4 2
    XDP   nmos 4   4 1
    XMB   nmos 10  2 5
    XMBT  nmos 10  2 5
    XMT   nmos 2   2 1
    XMS   nmos 6   2 3
    XMSC  nmos 6   2 3
    XMPA  pmos 4   2 1
    XMPB  pmos 4   2 1
    XMPO  pmos 24  2 6
}
# passives: name, w, l (the bridge's unit, the zero and isolation resistors, the capacitor's unit)
set rep_unit {1 63.64}
set rep_rz {1 58}
set rep_rg {1 7.5}
set rep_cc 20
# the bridge's row, left to right: name {bottom-end net, top-end net}; D = dummy
set rep_bridge {
    D    {VSS VSS}
    XRB14 {VSS B13}  XRB13 {B12 B13}  XRB12 {B12 B11}  XRB11 {B10 B11}  XRB10 {B10 B9}
    XRB9 {B8 B9}     XRB8 {B8 B7}     XRB7 {B6 B7}     XRB6 {B6 B5}     XRB5 {B4 B5}
    XRB4 {B4 B3}     XRB3 {B2 B3}     XRB2 {B2 B1}     XRB1 {BOT B1}
    XRR2 {BOT VCM}   XRR1 {REF VCM}
    XRF6 {REF F5}    XRF5 {F4 F5}     XRF4 {F4 F3}     XRF3 {F2 F3}     XRF2 {F2 F1}
    XRF1 {TOP F1}
    XRS1 {TOP S1}    XRS2 {S2 S1}     XRS3 {S2 S3}     XRS4 {S4 S3}     XRS5 {S4 S5}
    XRS6 {SENSE S5}
    XRA11 {TOP A10}  XRA10 {A9 A10}   XRA9 {A9 A8}     XRA8 {A7 A8}     XRA7 {A7 A6}
    XRA6 {A5 A6}     XRA5 {A5 A4}     XRA4 {A3 A4}     XRA3 {A3 A2}     XRA2 {A1 A2}
    XRA1 {A1 VDD}
    D    {VSS VSS}
}

# ---------------------------------------------------------------- this cell's own procs
# Connect the devices of a lay_row row (after ota_wire_row in layout_ota.tcl): strips to their
# tracks, the supply sup by Metal1 straight down to the tie strip at tiey, diodes to their gate
# bar, gates to gate tracks; a device with every terminal on sup is a dummy, Metal1 over it all.
proc rep_wire_row {row tracks gtracks sup tiey} {
    global lay_rows lay_dev
    set ytop [dict get $lay_rows($row) ytop]
    foreach inst [dict get $lay_rows($row) insts] {
        set d $lay_dev($inst)
        dict with d {}
        if {[lsort -unique [concat $nets $gnet]] eq $sup} {
            lay_paint m1 [expr {$x - $hw + 0.02}] [expr {$tiey - 0.1}] [expr {$x + $hw - 0.02}] [expr {$ytop + 0.08}]
            continue
        }
        foreach sx [dict get $d sx] net $nets {
            if {$net eq $sup} {
                lay_vw m1 $sx [expr {$tiey - 0.1}] [expr {$sy1 + 0.3}] 0.26
            } elseif {$net eq $gnet} {
                lay_vw m1 $sx [expr {$sy2 - 0.3}] [expr {$ytop + 0.08}] 0.26
            } else {
                lay_strip $row $inst $tracks $net $sx
            }
        }
        set y [expr {$ytop + [dict get $gtracks $gnet]}]
        lay_vw m1 $x [expr {$ytop - 0.08}] [expr {$y + 0.2}] 0.3
        lay_via 1 $x $y
        lay_tap $gnet $x $y
    }
}

# ---------------------------------------------------------------- the cell
proc rep_build {} {
    global rep_table rep_unit rep_rz rep_rg rep_cc rep_bridge lay_dev lay_lines lay_hints

    set saveunits [lay_begin amidcoc_replica $rep_table 0]

    # ---- bridge: units standing at x = -40 + 2p, centred on y = 0
    lassign $rep_unit uw ul
    set h [expr {$ul / 2. + 0.24}]
    set yT $h
    set yB [expr {-$h}]
    set np [expr {[llength $rep_bridge] / 2}]
    set x0 [expr {-($np - 1)}]
    set p 0
    set prev {}
    set h0 [llength $lay_hints]
    # tracks under (TOP SENSE REF BOT VSS) and over (VCM VDD) the row
    set btr {TOP -1.0 SENSE -1.7 REF -2.4 BOT -3.1 VSS -3.8}
    set ttr {VCM 1.0 VDD 1.7}
    set nd 0
    foreach {name ends} $rep_bridge {
        set x [expr {$x0 + 2.0 * $p}]
        set inst [expr {$name eq "D" ? "XRD[incr nd]" : $name}]
        lay_rppd $inst $uw $ul $x 0 0
        lassign $ends nb nt
        set cur [list $x $nb $nt]
        if {$name eq "D"} {
            # dummy: both heads on Metal2, down to the VSS track
            lay_via 1 $x $yT
            lay_via 1 $x $yB
            lay_vw m2 $x $yB $yT 0.4
        }
        # join to the unit on the left where they share a net, at that end
        if {$prev ne {}} {
            lassign $prev px pnb pnt
            foreach pe [list $pnb $pnt] ce [list $nb $nt] yh [list $yB $yT] {
                if {$pe eq $ce && $pe ne "VSS"} {
                    lay_hw m1 $yh [expr {$px - 0.2}] [expr {$x + 0.2}] 0.29
                    set mid [expr {($px + $x) / 2.}]
                    if {[dict exists $btr $pe] && $yh < 0} {
                        set ty [expr {$yB + [dict get $btr $pe]}]
                        lay_vw m1 $mid $yB $ty 0.3
                        lay_via 1 $mid $ty
                        lay_tap $pe $mid $ty
                    }
                    if {[dict exists $ttr $pe] && $yh > 0} {
                        set ty [expr {$yT + [dict get $ttr $pe]}]
                        lay_vw m1 $mid $yT $ty 0.3
                        lay_via 1 $mid $ty
                        lay_tap $pe $mid $ty
                    }
                }
            }
        }
        # free ends that leave the row: straight down or up to their track
        foreach e [list $nb $nt] yh [list $yB $yT] side {b t} {
            set joined 0
            if {$prev ne {}} {
                lassign $prev px pnb pnt
                if {($side eq "b" && $pnb eq $e) || ($side eq "t" && $pnt eq $e)} { set joined 1 }
            }
            set nxt [lrange $rep_bridge [expr {2 * $p + 2}] [expr {2 * $p + 3}]]
            if {$nxt ne {}} {
                lassign [lindex $nxt 1] nnb nnt
                if {($side eq "b" && $nnb eq $e) || ($side eq "t" && $nnt eq $e)} { set joined 1 }
            }
            if {$joined && $e ne "VSS"} continue
            if {$side eq "b" && [dict exists $btr $e]} {
                set ty [expr {$yB + [dict get $btr $e]}]
                lay_vw m1 $x $yB $ty 0.3
                lay_via 1 $x $ty
                lay_tap $e $x $ty
            } elseif {$side eq "t" && [dict exists $ttr $e]} {
                set ty [expr {$yT + [dict get $ttr $e]}]
                lay_vw m1 $x $yT $ty 0.3
                lay_via 1 $x $ty
                lay_tap $e $x $ty
            } elseif {$name ne "D" && !$joined} {
                error "amidcoc_replica: $name's end $e leaves the row with no track"
            }
        }
        set prev $cur
        incr p
    }
    # one EXTBlock rectangle over the whole row (Magic's property takes 200 arguments at most)
    set b [lrange $lay_hints $h0 end]
    set xs {}; set ys {}
    foreach {a c d e} $b { lappend xs $a $d; lappend ys $c $e }
    set lay_hints [lreplace $lay_hints $h0 end [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]

    # ---- N1: MR1, ten chain units and two dummies at 5.28 um, stubs down to SENSE and BOT
    set yN1 -37.0
    for {set i 0} {$i < 12} {incr i} {
        set x [expr {($i - 5.5) * 5.28}]
        if {$i == 0 || $i == 11} {
            lay_mos XDM$i U 1 $x $yN1 VSS {VSS VSS}
            lay_paint m1 [expr {$x - 2.32}] [expr {$yN1 - 3.2 + 0.3}] [expr {$x + 2.32}] [expr {$yN1 + 0.08}]
            continue
        }
        lay_mos XMR$i U 1 $x $yN1 VGC {SENSE BOT}
        foreach sx [dict get $lay_dev(XMR$i) sx] net {SENSE BOT} ty {-1.3 -2.0} {
            lay_vw m1 $sx [expr {$yN1 - 0.7}] [expr {$yN1 + $ty}] 0.26
            lay_via 1 $sx [expr {$yN1 + $ty}]
            lay_tap $net $sx [expr {$yN1 + $ty}]
        }
    }
    set ga [expr {-4.5 * 5.28 - 2.19}]
    lay_paint m1 $ga [expr {$yN1 - 0.08}] [expr {-$ga}] [expr {$yN1 + 0.28}]
    lappend lay_lines(VGC) [list [expr {$yN1 + 0.1}] $ga [expr {-$ga}]]

    # ---- N2: the pair, D A B B A D
    set yN2 -42.2
    lay_row N2 $yN2 0.6 {} {
        {XDP_0  XDP  1 VSS  {VSS VSS}}
        {XMIA_0 XMIA 1 REF  {D1 TAIL}}
        {XMIB_0 XMIB 1 SENSE {TAIL O1}}
        {XMIB_1 XMIB 1 SENSE {O1 TAIL}}
        {XMIA_1 XMIA 1 REF  {TAIL D1}}
        {XDP_1  XDP  1 VSS  {VSS VSS}}
    }
    rep_wire_row N2 {D1 -0.6 O1 -1.3 TAIL -2.0} {REF 0.6 SENSE 1.4} VSS [expr {$yN2 - 5.4 + 0.3}]

    # ---- N3: the bias
    set yN3 -49.6
    lay_row N3 $yN3 1.0 {} {
        {XMT  XMT  1 NBOT {TAIL VSS}}
        {XMS  XMS  3 NBOT {SC VSS SC VSS}}
        {XMB  XMB  5 NBOT {VSS NBOT VSS NBOT VSS NBOT}}
        {XMBT XMBT 5 IBN  {NBOT IBN NBOT IBN NBOT IBN}}
        {XMSC XMSC 3 IBN  {SC VA SC VA}}
    }
    rep_wire_row N3 {NBOT -0.6 SC -1.25 TAIL -1.9 VA -1.9} {NBOT 0.6 IBN 1.4} VSS [expr {$yN3 - 3.2 + 0.3}]

    # ---- P: the mirror load and the output device, in an NWell
    set yP -56.4
    lay_row P $yP 1.0 {} {
        {XMPA XMPA 1 D1 {D1 VDD}}
        {XMPB XMPB 1 D1 {VDD O1}}
        {XMPO XMPO 6 O1 {VDD VA VDD VA VDD VA VDD}}
    }
    rep_wire_row P {O1 -1.3 VA -2.0} {D1 0.6 O1 1.4} VDD [expr {$yP - 5.4 + 0.3}]

    # ---- capacitor: 2 x 2 units, top plates (O1) on the bar below, bottom plates (CZ) to x = 30
    set xc 5.0
    set yc -86.0
    set yv [lay_capblock XCC $rep_cc $xc $yc 30.0]
    set ybar [expr {$yc - $rep_cc - 1.8 - 1.8}]
    set xs [expr {$xc - $rep_cc - 0.7 + 1.0}]
    lay_stack 1 5 $xs $ybar
    lay_via5 $xs $ybar
    lay_hw m3 $ybar -19.0 $xs 0.4

    # ---- XRZ (VA at the top, CZ at the bottom) and XRG (VA at the top, VGC at the bottom)
    lassign $rep_rz zw zl
    set hz [expr {$zl / 2. + 0.24}]
    lay_rppd XRZ $zw $zl 34.0 $yc 0
    set yzt [expr {$yc + $hz}]
    set yzb [expr {$yc - $hz}]
    lay_via 1 34.0 $yzt
    lay_tap VA 34.0 $yzt
    lay_via 1 34.0 $yzb
    lay_tap CZ 34.0 $yzb
    lassign $rep_rg gw gl
    set hg [expr {$gl / 2. + 0.24}]
    set ygc [expr {-60.0}]
    lay_rppd XRG $gw $gl 37.0 $ygc 0
    lay_via 1 37.0 [expr {$ygc + $hg}]
    lay_tap VA 37.0 [expr {$ygc + $hg}]
    lay_via 1 37.0 [expr {$ygc - $hg}]
    lay_tap VGC 37.0 [expr {$ygc - $hg}]

    # ---- ties: pSD ring round the cell with a strip under every nMOS row; NWell and nSD ring
    set x1 -43.5; set x2 43.5
    set ybot [expr {$yzb - 2.3}]
    lay_ring psd psc $x1 $ybot $x2 35.0 [list [expr {$yN1 - 3.2}] [expr {$yN2 - 5.4}] [expr {$yN3 - 3.2}]]
    set nx 13.5
    lay_paint nwell [expr {-$nx - 0.3}] [expr {$yP - 5.4 - 0.3}] [expr {$nx + 0.3}] -53.5
    lay_ring nsd nsc -$nx [expr {$yP - 5.4}] $nx -53.8 {}
    # supplies: VSS from the bridge's track to the ring sides, VDD from the NWell ring to its drop
    foreach x [list [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]] {
        lay_via 1 $x [expr {$yB - 3.8}]
        lay_tap VSS $x [expr {$yB - 3.8}]
    }
    lay_via 1 [expr {$nx - 0.3}] -54.1
    lay_tap VDD [expr {$nx - 0.3}] -54.1

    # ---- drops
    lay_drop SENSE 17.0
    lay_drop REF -7.0
    lay_drop BOT -11.0
    lay_drop VGC 25.0
    lay_drop VA 35.5
    lay_drop VDD 39.5
    lay_drop CZ 30.0 [list $yv]
    lay_drop O1 -19.0 [list $ybar]
    lay_drop TAIL -24.0
    lay_drop D1 -12.5
    lay_drop NBOT [expr {([lay_x XMB] + [lay_x XMBT]) / 2.}]
    lay_tracks 0.3

    # ---- EXTBlock over every rppd
    property MASKHINTS_EXTBLOCK {*}$lay_hints

    # ---- labels: ports in the schematic's order, then the probed inner net
    set i 0
    foreach {net layer x y} [list \
        VDD m1 0 -54.1 \
        VSS m1 0 [expr {$ybot + 0.3}] \
        VCM m2 [expr {$x0 + 15.5 * 2}] [expr {$yT + 1.0}] \
        IBN m2 [lay_x XMBT] [expr {$yN3 + 1.4}] \
        VGC m3 25.0 [expr {$yN1 - 5.0}]] {
        lay_label $net $layer $x $y [incr i]
    }
    lay_label VA m3 35.5 [expr {$yN3 - 4.0}]

    lay_end $saveunits
}

rep_build
# Run alone, as Magic's own command-line script: leave Magic when done (sourced, stay).
if {[info exists ::argv] && [file tail [lindex $::argv end]] eq [file tail [info script]]} {
    quit -noprompt
}
