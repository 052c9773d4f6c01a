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

source [file join [file dirname [info script]] layout_procs.tcl]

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

# ---------------------------------------------------------------- this cell's own procs
# (the drawing procs both cells use are in layout_procs.tcl)
# Connect the devices of a row: strips to their tracks (tracks: net -> y offset from ytop),
# gates to gate tracks (gtracks) or to one Metal1 gate line (gline = net).
proc a2_wire_row {row tracks gtracks {gline ""}} {
    global lay_rows lay_dev
    set ytop [dict get $lay_rows($row) ytop]
    foreach inst [dict get $lay_rows($row) insts] {
        set d $lay_dev($inst)
        dict with d {}    ;# the device's x nf sx nets gnet sy1 sy2 hw (see lay_mos)
        set dummy [expr {[lsort -unique [concat $nets $gnet]] eq "VSS" && $gline eq ""}]
        if {$dummy} {
            # dummy finger: strips and gate tied together and up to the tie strip above
            lay_paint m1 [expr {$x - $hw + 0.02}] $sy2 [expr {$x + $hw - 0.02}] [expr {$ytop + 0.08}]
            lay_vw m1 $x $ytop [dict get $lay_rows($row) tiey] 0.4
            continue
        }
        foreach sx [dict get $d sx] net $nets {
            if {$net eq $gnet} {
                # diode: strip joined to the gate bar above it
                lay_vw m1 $sx [expr {$sy2 - 0.3}] [expr {$ytop + 0.08}] 0.26
                continue
            }
            lay_strip $row $inst $tracks $net $sx
        }
        if {$gline ne ""} {
            if {$gnet ne $gline} { error "a2: $inst gate is not on the line $gline" }
        } else {
            set y [expr {$ytop + [dict get $gtracks $gnet]}]
            lay_vw m1 $x [expr {$ytop - 0.08}] [expr {$y + 0.2}] 0.3
            lay_via 1 $x $y
            lay_tap $gnet $x $y
        }
    }
    if {$gline ne ""} { lay_gate_line $row $gline }
}

# ---------------------------------------------------------------- the cell
proc a2_build {} {
    global a2_table a2_passives lay_hints
    set saveunits [lay_begin amidcoc_dcoc_amp $a2_table]

    # ---- rows (y of the top gate bar) and tie strips
    set yN1 12.8; set yN2 25.5; set yN3 40.3; set yP1 56.7; set yP2 67.4
    set XR 40.0

    lay_row N1 $yN1 1.0 {} {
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
    # the tail takeovers split in halves at both ends (common centroid, mirror symmetric); the
    # dummies tie up to the tie strip at y = 28.6
    lay_row N2 $yN2 0.6 28.6 {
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
    lay_row N3 $yN3 1.0 {} {
        {XM1C XM1C 4 CASCN {FIRSTP PAIRP FIRSTP PAIRP FIRSTP}}
        {XMC1 XMC1 1 SENSEG {CMCTRL CMTAIL}}
        {XMD  XMD  1 CASCN {CASCN TAIL}}
        {XMC2 XMC2 1 VCM {CMTAIL CMREF}}
        {XM2C XM2C 4 CASCN {FIRSTN PAIRN FIRSTN PAIRN FIRSTN}}
    }
    lay_row P1 $yP1 1.0 {} {
        {XM3C  XM3C  4 CASCP {FIRSTP LOADP FIRSTP LOADP FIRSTP}}
        {XMC3C XMC3C 2 CASCP {CMCTRL CMCTRLC CMCTRL}}
        {XMPC  XMPC  1 CASCP {CASCP VDD}}
        {XMC4C XMC4C 2 CASCP {CMREF CMREFC CMREF}}
        {XM4C  XM4C  4 CASCP {FIRSTN LOADN FIRSTN LOADN FIRSTN}}
    }
    lay_row P2 $yP2 1.0 {} {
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
    lay_ring psd psc -$XR 0 $XR 43.9 {13.7 28.5}
    lay_paint nwell [expr {-$XR - 0.5}] 44.6 [expr {$XR + 0.5}] 71.3
    lay_ring nsd nsc [expr {-$XR + 0.2}] 44.9 [expr {$XR - 0.2}] 71.0 {57.6}
    # supplies to the rings: the source tracks run out to the ring sides
    foreach x [list [expr {-$XR + 0.3}] [expr {$XR - 0.3}]] {
        lay_via 1 $x [expr {$yN1 - 2.5}]
        lay_tap VSS $x [expr {$yN1 - 2.5}]
    }
    foreach x [list [expr {-$XR + 0.5}] [expr {$XR - 0.5}]] {
        lay_via 1 $x [expr {$yP2 - 2.5}]
        lay_tap VDD $x [expr {$yP2 - 2.5}]
    }
    lay_via 1 [expr {$XR - 0.5}] [expr {$yP1 - 1.6}]
    lay_tap VDD [expr {$XR - 0.5}] [expr {$yP1 - 1.6}]

    # ---- passives (sizes from a2_passives; the offsets below follow the generators' drawings)
    foreach {n k w l u} $a2_passives { set a2_pas($n) [list $k $w $l $u] }
    # Miller branches: XRZ lying under its capacitor block, XCC of 2 x 2 units
    lassign $a2_pas(XCC1) k cw cl cu
    if {$cu ne "2x2" || $cw != $cl} { error "a2: the Miller capacitor is drawn as 2 x 2 square units" }
    lassign $a2_pas(XRZ1) k zw zl
    # FIRST node at the inner head of XRZ, on the drop of FIRSTP/FIRSTN (x = -+14); the zero node
    # at the outer head, up to the top plate bar; the bottom plates to the output drop (x = -+26)
    set yz 73.5
    foreach s {-1 1} rz {XRZ1 XRZ2} cc {XCC1 XCC2} {
        set ytab [lay_miller $rz $cc $s $zw $zl $cw $yz 14.0 [expr {$s * 26.0}]]
    }

    # sense resistors: straight segments in series, VOP at the outer end of the top segment,
    # SENSE at the inner end of the bottom one (an odd count puts the two ends on opposite sides)
    lassign $a2_pas(XRS1) k sw sl ns
    if {$ns % 2 == 0} { error "a2: XRS needs an odd number of segments" }
    set hs [expr {$sl / 2. + 0.24}]
    foreach s {-1 1} rs {XRS1 XRS2} {
        for {set k 0} {$k < $ns} {incr k} {
            set y [expr {-2.0 - 2.0 * $k}]
            set heads [lay_rppd ${rs}_$k $sw $sl [expr {$s * (2.425 + $hs)}] $y 1]
            # heads sorted outer, inner
            set hl [lsort -real -index 0 $heads]
            if {$s > 0} { set hl [lreverse $hl] }
            set outer [lindex $hl 0]; set inner [lindex $hl 1]
            if {$k > 0} {
                set h [expr {$k % 2 ? $inner : $outer}]
                lassign $h hx0 hy0
                lay_vw m1 $hx0 [expr {$hy0 - 0.23}] [expr {$hy0 + 2.23}] 0.29
            }
            if {$k == 0} { set vo $outer }
            if {$k == $ns - 1} { set se $inner }
        }
        set a2_sense($s) $se
        set a2_vout($s) $vo
    }
    set ysb [expr {-2.0 - 2.0 * ($ns - 1)}]
    # SENSE strap between the inner ends, down to XRG
    lay_hw m1 $ysb [lindex $a2_sense(-1) 0] [lindex $a2_sense(1) 0] 0.46
    lassign $a2_pas(XRG) k gw gl
    set rg [lay_rppd XRG $gw $gl 0 [expr {$ysb - $gl / 2. - 1.5}] 0]
    lassign [lindex $rg 0] gx gyt
    lassign [lindex $rg 1] gx gyb
    lay_vw m1 0 $ysb $gyt 0.4
    # SENSEG from the lower head of XRG up to XMC1's gate track
    set xsg [lay_x XMC1]
    lay_via 1 0 $gyb
    lay_hw m2 $gyb [expr {$xsg - 0.3}] 0.2 0.4
    lay_via 2 $xsg $gyb
    lay_drop SENSEG $xsg [list $gyb]

    # sense capacitors below: bottom plates (SENSE) joined through the axis, top plates (VOUT)
    # out to the side through TopVia1, then Metal4 to the output's drop
    lassign $a2_pas(XCS1) k pw
    set hp [expr {$pw / 2. + 0.6}]
    set ycs [expr {$ysb - $pw / 2. - 6.0}]
    foreach s {-1 1} cs {XCS1 XCS2} {
        set xc [expr {$s * (2.4 + $hp)}]
        lay_cap $cs $pw 1 1 $xc $ycs
        set xi [expr {$xc + $s * ($hp + 1.3)}]
        lay_paint m6 [expr {$xc + $s * ($pw / 2. - 1.0)}] [expr {$ycs - 0.85}] $xi [expr {$ycs + 0.85}]
        lay_via5 $xi $ycs
        lay_via 4 $xi $ycs
        lay_hw m4 $ycs $xi [expr {$s * 26.0}] 0.4
        lay_via 3 [expr {$s * 26.0}] $ycs
    }
    lay_hw m5 $ycs -2.6 2.6 0.6
    lay_vw m5 0 $ycs $ysb 0.6
    lay_stack 1 5 0 $ysb

    # ---- drops
    foreach s {-1 1} vo {VOP VOM} f {FIRSTP FIRSTN} ld {LOADP LOADN} pr {PAIRP PAIRN} c {CMCTRLC CMREFC} {
        # output: XRS outer end by Metal2 at the top segment
        lassign $a2_vout($s) hx hy
        lay_via 1 $hx $hy
        lay_tap $vo $hx $hy
        lay_drop $vo [expr {$s * 26.0}] [list $ycs $ytab]
        lay_drop $f  [expr {$s * 14.0}] [list $yz]
        lay_drop $ld [expr {$s * 11.0}]
        lay_drop $pr [expr {$s * 9.7}]
        lay_drop $c  [expr {$s * 7.9}]
    }
    lay_drop CMTAIL [lay_sx XMC0 0]
    lay_drop PBIAS  [lay_sx XMB2 1]
    lay_drop CMCTRL [lay_sx XMC1 0]
    lay_drop CMREF  [lay_sx XMC2 1]
    lay_drop TAIL   [lay_sx XM0 2]
    lay_drop CASCN  [lay_sx XMPD 0]
    lay_drop IBN    3.0
    lay_drop CASCP  [lay_sx XMB3 0]
    lay_tracks 0.3

    # ---- EXTBlock over every rppd
    property MASKHINTS_EXTBLOCK {*}$lay_hints

    # ---- labels: ports in the schematic's order, then the probed inner nets
    set i 0
    foreach {net layer x y} [list \
        VDD m1 0 [expr {71.0 - 0.3}] \
        VSS m1 0 0.3 \
        VIP m2 0 [expr {$yN2 + 0.6}] \
        VIM m2 0 [expr {$yN2 + 1.4}] \
        VOP m3 -26.0 [expr {$yP2 + 2.0}] \
        VOM m3 26.0 [expr {$yP2 + 2.0}] \
        VCM m2 [lay_x XMC2] [expr {$yN3 + 2.2}] \
        IBN m2 0 [expr {$yN2 + 2.2}]] {
        lay_label $net $layer $x $y [incr i]
    }
    lay_label SENSE m1 0 $ysb
    lay_label SENSEG m2 -2.0 $gyb
    lay_label TAIL m2 0 [expr {$yN2 - 3.0}]
    lay_label CMCTRL m2 0 [expr {$yP2 + 0.6}]

    lay_end $saveunits
}

a2_build
# Run alone, as Magic's own command-line script: leave Magic when done (sourced, stay).
if {[info exists ::argv] && [file tail [lindex $::argv end]] eq [file tail [info script]]} {
    quit -noprompt
}
