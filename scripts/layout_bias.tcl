# amidcoc_bias (the IBIAS mirrors, the VCM divider and the power-up settle timer): drawn core in
# Magic, in the manner of layout_ota.tcl.
#
# Run alone:  magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/layout_bias.tcl
# or source it after another cell's script; it makes cell amidcoc_bias and writes
# build/gds/amidcoc_bias.gds.
#
# Floorplan (x = 0 is the axis of the transistor rows; the capacitors stand in a column at the
# right). From the bottom:
#   divider  XRV1 | XRV2 as 16 unit rppd each (1 um x 29 um, standing at 2 um), interleaved
#            A B A B ... A B | B A B A ... B A between two dummies, so both halves have their
#            centroid on the axis; XCV (2 x 2 units of 26 um) at its right
#   NM1      D A B B A D: XMN0 (A) and XMN1 (B), two fingers a unit, gates at NB
#   NM2      D A B B A D: XMNT (A) and XMNC (B) straight above their lower devices, gates at IBIAS
#   T5..T1   the timer's stacks, one row a level: XMDk in 12 and 13 fingers with the sink XMSk and
#            the detector bias XMQk (one finger each) between them, a dummy at each end; every
#            row the same, so the 1/25 ratio holds level by level; in T5 the sink's enable XMSG,
#            of the dummy's size, stands in for the left dummy, its gate on a drop of AL
#   NL       XMAL XMOC: the disarm XMOC under the O drop, XMAL under the TD drop
#   ND2      XMC3 XMC4 (the comparator's mirror, side by side, same orientation), XMI XMN3 XMN2,
#            XMAS XMA
#   ND1      D E E | S | E E E D: the reference diode XMER (E) round the sensing diode XMED (S)
#   PW       XM1 in an NWell on X, XMC1 XMC2 (side by side, same orientation) in an NWell on CT
#   P0       XMPK XMPG2 XMPF2 XMPF1: the power-on level, at the bottom of the NWell
#   P4       XMPA XMPT XMPI (gates at PGATE), XMPU XMPG XMP5 XMP6
#   P3a/P3b  XMPS (32 fingers in four parts) round XMPR and XMPB: S R B R S / S S
#   P1/P2    the outputs, two fingers a unit, common centroid over the two rows:
#            D A B C E 4 E C B A D / D C E A B - B A E C D (A = XMP0, B = XMP1, C = XMP2,
#            E = XMP3, 4 = XMP4, one finger of XMP0's size, at the centre)
#   right    XCS (2 x 2 units of 16.65 um) and XCD (2 x 2 units of 26 um) over XCV, and XCF (one
#            unit of 15.5 x 25.8 um) beside XCS; its plates reach the D drop and the ring's right
#            side (VSS) by Metal4 and Metal3 risers outside the ring; XCAL (12 um) over NL and T1
#            on the AL drop
# Wiring: Metal1 in the devices, from supply strips down to the tie strip under each row and
# from strips down to tracks under narrow devices; Metal2 horizontal tracks, Metal3 vertical
# drops (VCM's from the divider to XMPF1 inside the ring's right side), Metal4 from the
# capacitors' plates to the drops, Metal5 and TopMetal1 only at the capacitors. nMOS rows and
# the divider sit in a pSD tie ring to VSS with a strip under every row, pMOS rows in one NWell
# with an nSD tie ring to VDD. Magic writes rppd without EXTBlock (111/0); the cell's
# MASKHINTS_EXTBLOCK property adds it. The NWell ends under the top of XCS: 135.5 x 165.8 um.

source [file join [file dirname [info script]] layout_procs.tcl]

# ---- device table: name, kind, total w (um), l (um), fingers (as in the schematic) ----
set bias_table {
    XMN0  nmos 32   2    4
    XMNT  nmos 32   2    4
    XMN1  nmos 32   2    4
    XMNC  nmos 32   2    4
    XMP0  pmos 64   2    8
    XMP1  pmos 64   2    8
    XMP2  pmos 64   2    8
    XMP3  pmos 64   2    8
    XMP4  pmos  8   2    1
    XMD   nmos 25   2   25
    XMS   nmos  1   2    1
    XMQ   nmos  1   2    1
    XMPS  pmos 32   2   32
    XMPB  pmos  1   2    1
    XMPR  pmos  8   2    8
    XMPA  pmos  4   4    4
    XMPT  pmos  1   4    1
    XMPI  pmos  1   4    1
    XM1   pmos  4   1    1
    XMA   nmos  1  32    1
    XMAS  nmos  4   1    1
    XMED  nmos  0.5 8    1
    XMER  nmos  2.5 8    5
    XMC1  pmos  2   1    1
    XMC2  pmos  2   1    1
    XMC3  nmos  1   8    1
    XMC4  nmos  1.2 8    1
    XMI   nmos  3   0.13 1
    XMOC  nmos  0.5 2    1
    XMPU  pmos  0.5 1    1
    XMPG  pmos  1   1    1
    XMSG  nmos  1   2    1
    XMAL  nmos  1   8    1
    XMPG2 pmos  1   1    1
    XMPF1 pmos  4   1    1
    XMPF2 pmos  1   1    1
    XMPK  pmos  1   8    1
    XMN2  nmos  0.3 2    1
    XMP5  pmos  0.6 2    1
    XMN3  nmos  1   0.13 1
    XMP6  pmos  2   0.13 1
    XDN   nmos  8   2    1
    XDP   pmos  8   2    1
    XDT   nmos  1   2    1
    XDS   pmos  1   2    1
    XDE   nmos  0.5 8    1
}
# XD*: dummies, every terminal on the row's supply (LVS drops them; not in the schematic)
# passives: the divider's unit (w, l: 16 in series make each 464 um half), the capacitors' units
# (w of a square unit, four units each in a 2 x 2 block, as the schematic lists them)
set bias_runit {1 29.0 16}
set bias_cv 26.0
set bias_cs 16.65
set bias_cd 26.0
set bias_cf {15.5 25.8}

# ---------------------------------------------------------------- this cell's own procs
# Connect the devices of a lay_row row: strips on a supply of sups by Metal1 straight down to
# the row's tie strip; diode strips up to their gate bar (and to their track too where the net
# has one); other strips to their track (tracks: net -> y offset from ytop), by Via1 where the
# track crosses the strip, else by Metal1 down to the track under the device. Gates of net gline
# share one Metal1 line over their bars; other gates go up to their gate track (gtracks). A device
# with every terminal on one supply is a dummy: Metal1 over it all, down to the tie strip.
proc bias_wire_row {row tracks gtracks sups {gline ""}} {
    global lay_rows lay_dev lay_lines lay_top
    set ytop [dict get $lay_rows($row) ytop]
    set tiey [dict get $lay_rows($row) tiey]
    set gi {}
    foreach inst [dict get $lay_rows($row) insts] {
        set d $lay_dev($inst)
        dict with d {}    ;# the device's x nf sx nets gnet sy1 sy2 hw (see lay_mos)
        set all [lsort -unique [concat $nets $gnet]]
        if {[llength $all] == 1 && [lsearch -exact $sups $all] >= 0} {
            lay_paint m1 [expr {$x - $hw + 0.02}] [expr {$tiey - 0.1}] [expr {$x + $hw - 0.02}] [expr {$ytop + 0.08}]
            continue
        }
        set diode 0
        # a line from below joins a strip up to 0.3 um into it, or up to its top on a narrow device
        set sj [expr {min($sy1 + 0.3, $sy2)}]
        foreach s [dict get $d sx] net $nets {
            if {[lsearch -exact $sups $net] >= 0} {
                lay_vw m1 $s [expr {$tiey - 0.1}] $sj 0.26
                continue
            }
            if {$net eq $gnet} {
                lay_vw m1 $s [expr {$sy2 - 0.3}] [expr {$ytop + 0.08}] 0.26
                set diode $s
                if {![dict exists $tracks $net]} continue
            }
            if {![dict exists $tracks $net]} { error "$lay_top: no track for $net in row $row ($inst)" }
            set y [expr {$ytop + [dict get $tracks $net]}]
            if {$y > $sy2 - 0.15} { error "$lay_top: track $net above the strips of $inst" }
            if {$y < $sy1 + 0.15} { lay_vw m1 $s [expr {$y - 0.2}] $sj 0.26 }
            lay_via 1 $s $y
            lay_tap $net $s $y
        }
        if {$gnet eq $gline} {
            lappend gi $inst
        } elseif {[dict exists $gtracks $gnet] && [dict get $gtracks $gnet] eq "bar"} {
            # a gate of its own in a row without gate tracks: Metal1 over its bar, for a drop
            set xa [expr {$x - $hw + 0.15}]
            set xb [expr {$x + $hw - 0.15}]
            lay_paint m1 $xa [expr {$ytop - 0.08}] $xb [expr {$ytop + 0.28}]
            lappend lay_lines($gnet) [list [expr {$ytop + 0.1}] $xa $xb]
        } else {
            lay_gate_track $row $inst $gtracks $gnet $x $diode $nf
        }
    }
    if {$gi ne {}} {
        set i0 [lindex $gi 0]
        set i1 [lindex $gi end]
        set xa [expr {[dict get $lay_dev($i0) x] - [dict get $lay_dev($i0) hw] + 0.15}]
        set xb [expr {[dict get $lay_dev($i1) x] + [dict get $lay_dev($i1) hw] - 0.15}]
        lay_paint m1 $xa [expr {$ytop - 0.08}] $xb [expr {$ytop + 0.28}]
        lappend lay_lines($gline) [list [expr {$ytop + 0.1}] $xa $xb]
    }
}

# next row over the cursor: its tie strip (bottom y) and the y of its gate bar, for devices of
# diffusion width W, G gate tracks above and B tracks under the devices
proc bias_next {W G B} {
    global bias_cur
    set tie [expr {$bias_cur + 0.5}]
    set ytop [expr {$tie + 0.6 + 1.0 + 0.7 * $B + $W + 0.22}]
    set bias_cur [expr {$ytop + ($G > 0 ? 0.6 + 0.8 * ($G - 1) + 0.25 : 0.35)}]
    return [list $tie $ytop]
}
# offset from ytop of track k (0, 1, ...) under devices of diffusion width W
proc bias_under {W k} { return [expr {-($W + 0.22 + 0.35 + 0.7 * $k)}] }
# strip nets of a device of nf fingers whose strips alternate a b a b ..., from the left
proc bias_alt {a b nf} {
    set nets [list $a]
    for {set k 1} {$k <= $nf} {incr k} { lappend nets [expr {$k % 2 ? $b : $a}] }
    return $nets
}

# A row of single-finger devices at given centres x, each under the drops it joins: spec
# {inst dev gnet nets x} ...
proc bias_place {row ytop tiey spec} {
    global lay_rows lay_dev
    set insts {}
    foreach d $spec {
        lassign $d inst dev gnet nets x
        lay_mos $inst $dev 1 $x $ytop $gnet $nets
        lappend insts $inst
    }
    set d0 $lay_dev([lindex $insts 0])
    set d1 $lay_dev([lindex $insts end])
    set xa [expr {[dict get $d0 x] - [dict get $d0 hw]}]
    set xb [expr {[dict get $d1 x] + [dict get $d1 hw]}]
    set lay_rows($row) [list ytop $ytop insts $insts tiey $tiey xa $xa xb $xb]
}

# The divider: two chains of n units (w x l) standing at 2 um, bottom heads at yB; chain A (XRV1,
# VDD to VCM) and chain B (XRV2, VCM to VSS) interleaved A B A B .. | .. B A B A, so both have
# their centroid on the axis; a dummy at each end. Consecutive units of a chain are joined at
# alternate ends by Metal2 (chain A 1.0 um beyond the heads, chain B 1.7 um), the free ends at
# the bottom: VDD and VSS at the left, VCM at the right, on a track 2.4 um under the heads (VSS
# by Metal1 down to the ring). Returns {yT xvdd xvcm} (the top heads' y and the VDD and VCM
# ends' x).
proc bias_divider {w l n yB} {
    global lay_hints lay_top
    set h [expr {$l / 2. + 0.24}]
    set yc [expr {$yB + $h}]
    set yT [expr {$yc + $h}]
    set x0 [expr {-($n - 0.5) * 2.0}]
    set aseq {}; set bseq {}
    for {set i 0} {$i < $n / 2} {incr i} {
        lappend aseq [expr {2 * $i}]
        lappend bseq [expr {2 * $i + 1}]
    }
    for {set i 0} {$i < $n / 2} {incr i} {
        lappend bseq [expr {$n + 2 * $i}]
        lappend aseq [expr {$n + 2 * $i + 1}]
    }
    set bseq [lreverse $bseq]
    set h0 [llength $lay_hints]
    # units: position -1 and 2n are the dummies
    for {set p -1} {$p <= 2 * $n} {incr p} {
        set x [expr {$x0 + 2.0 * $p}]
        set ia [lsearch -exact $aseq $p]
        set ib [lsearch -exact $bseq $p]
        if {$ia >= 0} {
            set inst XRV1_$ia
        } elseif {$ib >= 0} {
            set inst XRV2_$ib
        } else {
            set inst XRVD_[expr {$p < 0 ? 0 : 1}]
        }
        lay_rppd $inst $w $l $x $yc 0
        if {$ia < 0 && $ib < 0} {
            # dummy: both heads joined on Metal2, the bottom one down to the ring
            lay_via 1 $x $yT
            lay_via 1 $x $yB
            lay_vw m2 $x $yB $yT 0.4
            lay_vw m1 $x 0.3 $yB 0.3
        }
    }
    foreach seq [list $aseq $bseq] c {A B} lev {1.0 1.7} {
        for {set j 0} {$j < [llength $seq] - 1} {incr j} {
            set top [expr {$j % 2 == 0}]
            set y [expr {$top ? $yT + $lev : $yB - $lev}]
            foreach p [lrange $seq $j [expr {$j + 1}]] {
                set x [expr {$x0 + 2.0 * $p}]
                lay_vw m1 $x [expr {$top ? $yT : $y}] [expr {$top ? $y : $yB}] 0.3
                lay_via 1 $x $y
                lay_tap R$c$j $x $y
            }
        }
        if {[llength $seq] % 2 != 0} { error "$lay_top: the divider's free ends need an even count" }
    }
    # free ends, all at the bottom
    set yf [expr {$yB - 2.4}]
    set xvdd [expr {$x0 + 2.0 * [lindex $aseq 0]}]
    set xvss [expr {$x0 + 2.0 * [lindex $bseq end]}]
    set xa [expr {$x0 + 2.0 * [lindex $aseq end]}]
    set xb [expr {$x0 + 2.0 * [lindex $bseq 0]}]
    foreach x [list $xvdd $xa $xb] net {VDD VCM VCM} {
        lay_vw m1 $x $yf $yB 0.3
        lay_via 1 $x $yf
        lay_tap $net $x $yf
    }
    lay_vw m1 $xvss 0.3 $yB 0.3
    # one EXTBlock rectangle over the whole row
    set b [lrange $lay_hints $h0 end]
    set xs {}; set ys {}
    foreach {a c d e} $b { lappend xs $a $d; lappend ys $c $e }
    set lay_hints [lreplace $lay_hints $h0 end [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    return [list $yT $xvdd [expr {max($xa, $xb)}]]
}

# The top plates' bar of a lay_capblock block (units of w um, centred at xc yc) down to Metal4 at
# x = xs under the bar; returns the bar's y.
proc bias_capbar {w xc yc xs} {
    set ybar [expr {$yc - ($w + 1.8) - 1.8}]
    lay_stack 4 5 $xs $ybar
    lay_via5 $xs $ybar
    return $ybar
}

# An NWell island on net for the devices insts of a row: the NWell round them and an nSD tie strip
# (bottom at tie) under them.
proc bias_island {insts tie} {
    global lay_dev
    set i0 [lindex $insts 0]
    set i1 [lindex $insts end]
    set xa [expr {[dict get $lay_dev($i0) x] - [dict get $lay_dev($i0) hw] - 0.3}]
    set xb [expr {[dict get $lay_dev($i1) x] + [dict get $lay_dev($i1) hw] + 0.3}]
    set ytop [dict get $lay_dev($i0) ytop]
    lay_paint nwell [expr {$xa - 0.4}] [expr {$tie - 0.4}] [expr {$xb + 0.4}] [expr {$ytop + 0.3}]
    lay_paint nsd $xa $tie $xb [expr {$tie + 0.6}]
    lay_paint m1 [expr {$xa + 0.1}] [expr {$tie + 0.1}] [expr {$xb - 0.1}] [expr {$tie + 0.5}]
    lay_paint nsc [expr {$xa + 0.2}] [expr {$tie + 0.2}] [expr {$xb - 0.2}] [expr {$tie + 0.4}]
}

# ---------------------------------------------------------------- the cell
proc bias_build {} {
    global bias_table bias_runit bias_cv bias_cs bias_cd bias_cur lay_dev lay_rows lay_hints lay_lines
    set saveunits [lay_begin amidcoc_bias $bias_table 0]

    # ---- the divider at the bottom, inside the pSD ring (its lower edge at y = 0)
    lassign $bias_runit rw rl rn
    set yB 4.0
    lassign [bias_divider $rw $rl $rn $yB] yT xrvdd xrvcm
    set ties {}
    set bias_cur [expr {$yT + 1.7 + 0.15}]

    # ---- NM1, NM2: the input diodes and their turn copies
    lassign [bias_next 8 0 0] tie y
    lappend ties $tie
    lay_row NM1 $y 0.6 [expr {$tie + 0.5}] {
        {XDN_0  XDN  1 VSS {VSS VSS}}
        {XMN0_0 XMN0 2 NB  {VSS NB VSS}}
        {XMN1_0 XMN1 2 NB  {VSS NC VSS}}
        {XMN1_1 XMN1 2 NB  {VSS NC VSS}}
        {XMN0_1 XMN0 2 NB  {VSS NB VSS}}
        {XDN_1  XDN  1 VSS {VSS VSS}}
    }
    bias_wire_row NM1 {NC -1.0} {} VSS NB
    lassign [bias_next 8 0 0] tie y
    lappend ties $tie
    lay_row NM2 $y 0.6 [expr {$tie + 0.5}] {
        {XDN_2  XDN  1 VSS    {VSS VSS}}
        {XMNT_0 XMNT 2 IBIAS  {NB IBIAS NB}}
        {XMNC_0 XMNC 2 IBIAS  {NC PGATE NC}}
        {XMNC_1 XMNC 2 IBIAS  {NC PGATE NC}}
        {XMNT_1 XMNT 2 IBIAS  {NB IBIAS NB}}
        {XDN_3  XDN  1 VSS    {VSS VSS}}
    }
    bias_wire_row NM2 {NB -0.9 NC -1.6 PGATE -2.3} {} VSS IBIAS

    # ---- T5 .. T1: the timer's stacks, level k = 5 at the bottom. XMSk and XMQk alternate their
    # orientation from row to row, so that each inner node of the sink and the detector bias
    # stacks drops straight from one row's strip to the next one's.
    set du0 [bias_under 1 0]
    set du1 [bias_under 1 1]
    foreach k {5 4 3 2 1} {
        lassign [bias_next 1 0 2] tie y
        lappend ties $tie
        set dn [expr {$k == 5 ? "VSS" : "D$k"}]
        set dp [expr {$k == 1 ? "TD" : "D[expr {$k - 1}]"}]
        set sn "S$k"
        set sp [expr {$k == 1 ? "RAMP" : "S[expr {$k - 1}]"}]
        set qn [expr {$k == 5 ? "VSS" : "Q$k"}]
        set qp [expr {$k == 1 ? "PS" : "Q[expr {$k - 1}]"}]
        set snets [expr {$k % 2 ? [list $sp $sn] : [list $sn $sp]}]
        set qnets [expr {$k % 2 ? [list $qn $qp] : [list $qp $qn]}]
        set left [expr {$k == 5 ? {XMSG XMSG 1 AL {VSS S5}} : [list XDT_${k}0 XDT 1 VSS {VSS VSS}]}]
        lay_row T$k $y 0.6 [expr {$tie + 0.5}] [list \
            $left \
            [list XMD${k}_0 XMD 12 TD [bias_alt $dn $dp 12]] \
            [list XMS$k XMS 1 TD $snets] \
            [list XMQ$k XMQ 1 TD $qnets] \
            [list XMD${k}_1 XMD 13 TD [bias_alt $dn $dp 13]] \
            [list XDT_${k}1 XDT 1 VSS {VSS VSS}]]
        set tr [dict create $sp -0.7 $sn -0.7 $qp -0.7 $qn -0.7]
        if {$k > 1} { dict set tr $dp $du0 }
        if {$k < 5} { dict set tr $dn $du1 }
        if {$k == 5} { dict set tr S5 $du1 }
        bias_wire_row T$k $tr {AL bar} VSS TD
    }

    # ---- NL: the disarm XMOC under the O drop, and XMAL under the TD drop, which joins its gate
    # line
    lassign [bias_next 3 2 0] tie y
    lappend ties $tie
    bias_place NL $y [expr {$tie + 0.5}] {
        {XMAL XMAL TD     {VSS AL}  -24.0}
        {XMOC XMOC TRIP   {O VSS}   -12.31}
    }
    bias_wire_row NL {AL -1.4 O -0.7} {TRIP 0.6} VSS TD

    # ---- ND2: the comparator's mirror, the inverters' nMOS, the regulation amplifier
    lassign [bias_next 4 3 1] tie y
    lappend ties $tie
    lay_row ND2 $y 1.0 [expr {$tie + 0.5}] {
        {XMC3 XMC3 1 CM   {CM VSS}}
        {XMC4 XMC4 1 CM   {O VSS}}
        {XMI  XMI  1 O    {SLOW VSS}}
        {XMN3 XMN3 1 TRIP {SETTLE VSS}}
        {XMN2 XMN2 1 RAMP {TRIP VSS}}
        {XMAS XMAS 1 AS   {VSS AS}}
        {XMA  XMA  1 X    {AS A}}
    }
    bias_wire_row ND2 [dict create O -0.7 SLOW -0.7 SETTLE -0.7 AS -0.7 A -0.7 TRIP [bias_under 4 0]] \
        {CM 0.6 O 1.4 TRIP 2.2 RAMP 0.6 X 0.6} VSS

    # ---- ND1: the detector's diodes, XMED between the fingers of XMER
    lassign [bias_next 0.5 2 0] tie y
    lappend ties $tie
    lay_row ND1 $y 0.6 [expr {$tie + 0.5}] {
        {XDE_0  XDE  1 VSS {VSS VSS}}
        {XMER_0 XMER 2 DR  {VSS DR VSS}}
        {XMED   XMED 1 D   {D VSS}}
        {XMER_1 XMER 3 DR  {VSS DR VSS DR}}
        {XDE_1  XDE  1 VSS {VSS VSS}}
    }
    bias_wire_row ND1 {} {DR 0.6 D 1.4} VSS

    # ---- PW: XM1 (body X) and the comparator's pair (body CT) in NWell islands, with nSD tie
    # strips under them on X and CT
    lassign [bias_next 4 3 0] tiepw y
    lay_row PW $y 3.0 [expr {$tiepw + 0.5}] {
        {XM1  XM1  1 A  {D X}}
        {XMC1 XMC1 1 D  {CM CT}}
        {XMC2 XMC2 1 DR {O CT}}
    }
    bias_wire_row PW {D -0.9 CM -0.9 O -1.6} {A 0.6 D 1.4 DR 2.2} {X CT}
    bias_island XM1 $tiepw
    bias_island {XMC1 XMC2} $tiepw
    set bias_cur [expr {$bias_cur + 0.5}]
    set ntop [expr {$bias_cur + 0.6}]

    # ---- pMOS rows in one NWell, from its nSD ring's lower edge (P0's tie strip)
    set nwb [expr {$ntop + 1.4}]
    set bias_cur [expr {$nwb + 0.3 - 0.5}]
    set pties {}
    # P0: the power-on level; the shift puts XMPK's gate under the AL drop (x = -7.3), XMPG2's
    # next to the A drop
    lassign [bias_next 4 2 0] tie y
    lay_row P0 $y 1.0 [expr {$tie + 0.5}] {
        {XMPK  XMPK  1 AL   {VDD RAMP}}
        {XMPG2 XMPG2 1 A    {VDD AL}}
        {XMPF2 XMPF2 1 RAMP {AL F}}
        {XMPF1 XMPF1 1 VCM  {F VDD}}
    } -3.28
    bias_wire_row P0 {AL -0.7 F -0.7 RAMP -1.4} {AL 0.6 A 0.6 RAMP 0.6 VCM 1.4} VDD
    lassign [bias_next 2 4 0] tie y
    lappend pties $tie
    lay_row P4 $y 1.0 [expr {$tie + 0.5}] {
        {XMPA XMPA 4 PGATE {A VDD A VDD A}}
        {XMPT XMPT 1 PGATE {CT VDD}}
        {XMPI XMPI 1 PGATE {SLOW VDD}}
        {XMPU XMPU 1 SLOW  {RAMP RG}}
        {XMPG XMPG 1 A     {RG VDD}}
        {XMP5 XMP5 1 RAMP  {TRIP VDD}}
        {XMP6 XMP6 1 TRIP  {SETTLE VDD}}
    }
    bias_wire_row P4 {A -0.47 CT -0.47 SLOW -0.47 RAMP -0.47 RG -0.47 TRIP -0.47 SETTLE -0.47} \
        {SLOW 0.6 A 1.4 RAMP 2.2 TRIP 3.0} VDD PGATE
    lassign [bias_next 1 0 1] tie y
    lappend pties $tie
    lay_row P3a $y 0.6 [expr {$tie + 0.5}] [list \
        {XDS_0 XDS 1 VDD {VDD VDD}} \
        [list XMPS_0 XMPS 8 PS [bias_alt VDD PS 8]] \
        [list XMPR_0 XMPR 4 PS [bias_alt VDD DR 4]] \
        {XMPB XMPB 1 PS {VDD X}} \
        [list XMPR_1 XMPR 4 PS [bias_alt VDD DR 4]] \
        [list XMPS_1 XMPS 8 PS [bias_alt VDD PS 8]] \
        {XDS_1 XDS 1 VDD {VDD VDD}}]
    bias_wire_row P3a [dict create X -0.7 DR [bias_under 1 0]] {} VDD PS
    lassign [bias_next 1 0 0] tie y
    lappend pties $tie
    lay_row P3b $y 0.6 [expr {$tie + 0.5}] [list \
        {XDS_2 XDS 1 VDD {VDD VDD}} \
        [list XMPS_2 XMPS 8 PS [bias_alt VDD PS 8]] \
        [list XMPS_3 XMPS 8 PS [bias_alt VDD PS 8]] \
        {XDS_3 XDS 1 VDD {VDD VDD}}]
    bias_wire_row P3b {} {} VDD PS
    set fing {A {XMP0 PGATE} B {XMP1 IB_OTA} C {XMP2 IB_A2} E {XMP3 IB_REP}}
    set ptr {IB_OTA -0.9 IB_A2 -1.6 IB_REP -2.3 TD -3.0}
    foreach r {P1 P2} pat {ABCE4ECBA CEAB-BAEC} {
        lassign [bias_next 8 0 0] tie y
        lappend pties $tie
        set spec [list [list XDP_${r}0 XDP 1 VDD {VDD VDD}]]
        set i 0
        foreach c [split $pat ""] {
            if {$c eq "4"} {
                lappend spec {XMP4 XMP4 1 PGATE {TD VDD}}
            } elseif {$c eq "-"} {
                lappend spec {- 2.68}
            } else {
                lassign [dict get $fing $c] dev dn
                lappend spec [list ${dev}_${r}_$i $dev 2 PGATE [list VDD $dn VDD]]
            }
            incr i
        }
        lappend spec [list XDP_${r}1 XDP 1 VDD {VDD VDD}]
        lay_row $r $y 0.6 [expr {$tie + 0.5}] $spec
        bias_wire_row $r $ptr {} VDD PGATE
    }
    set bias_cur [expr {$bias_cur + 0.5}]
    set ptop [expr {$bias_cur + 0.6}]
    set nwt [expr {$ptop + 0.3}]

    if {[info exists ::bias_debug]} {
        foreach r [lsort [array names lay_rows]] {
            puts "row $r ytop [dict get $lay_rows($r) ytop] x [format %.2f [dict get $lay_rows($r) xa]] .. [format %.2f [dict get $lay_rows($r) xb]]"
        }
        foreach i [lsort [array names lay_dev]] {
            puts "dev $i x [format %.2f [dict get $lay_dev($i) x]] hw [format %.2f [dict get $lay_dev($i) hw]] sx [lmap v [dict get $lay_dev($i) sx] {format %.2f $v}]"
        }
        puts "yT $yT ntop $ntop nwb $nwb nwt $nwt"
    }
    set ::bias_geo [list $yT $ntop $nwb $nwt $xrvdd $xrvcm $ties $pties]
    bias_finish $saveunits
}

# Metal4 line of a net at y between the drops at xs (Via3 on each but those in bare)
proc bias_m4 {y xs {bare {}}} {
    set xs [lsort -real $xs]
    lay_hw m4 $y [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] 0.4
    foreach x $xs { if {[lsearch -exact $bare $x] < 0} { lay_via 3 $x $y } }
}

# Ties, capacitors, drops and labels, over the rows that bias_build placed
proc bias_finish {saveunits} {
    global bias_cv bias_cs bias_cd bias_cf lay_hints
    lassign $::bias_geo yT ntop nwb nwt xrvdd xrvcm ties pties
    set XR 38.5

    # ---- ties: pSD ring round the divider and the nMOS rows, NWell with an nSD ring round the
    # pMOS rows
    lay_ring psd psc -$XR 0 $XR $ntop $ties
    lay_paint nwell [expr {-$XR - 0.5}] $nwb [expr {$XR + 0.5}] $nwt
    set ynr [expr {$nwb + 0.6}]
    lay_ring nsd nsc [expr {-$XR + 0.2}] [expr {$nwb + 0.3}] [expr {$XR - 0.2}] [expr {$nwt - 0.3}] $pties
    foreach x [list [expr {-$XR + 0.5}] [expr {$XR - 0.5}]] {
        lay_via 1 $x $ynr
        lay_tap VDD $x $ynr
    }
    lay_via 1 [expr {$XR - 0.3}] 0.3
    lay_tap VSS [expr {$XR - 0.3}] 0.3
    # the NWell islands' ties: X under XM1, CT under XMC1 and XMC2
    set ypw [expr {[dict get $::lay_rows(PW) tiey] - 0.2}]
    lay_via 1 [lay_x XM1] $ypw
    lay_tap X [lay_x XM1] $ypw
    lay_via 1 2.0 $ypw
    lay_tap CT 2.0 $ypw

    # ---- capacitors in a column at the right, each 2 x 2 units: XCV (VCM over VSS) with its top
    # plates' bar on the divider's VCM track, XCD (X over VDD), XCS (RAMP over VDD); top plates
    # by Metal4 to their drops, bottom plates by Metal4 to the VSS and VDD drops at the ring's side
    set xsup [expr {$XR - 0.3}]
    set xvdd [expr {$XR - 0.5}]
    set yvcm [expr {4.0 - 2.4}]
    set xc [expr {$XR + 3.0 + $bias_cv + 1.5}]
    set yc [expr {$yvcm + 1.8 + $bias_cv + 1.8}]
    set yvV [lay_capblock XCV $bias_cv $xc $yc $xsup]
    set xs [expr {$xc - 20.0}]
    lay_stack 2 5 $xs $yvcm
    lay_via5 $xs $yvcm
    lay_tap VCM $xs $yvcm
    # XCD
    set ybD 64.0
    set xc [expr {$XR + 3.0 + $bias_cd + 1.5}]
    set yc [expr {$ybD + 1.8 + $bias_cd + 1.8}]
    set yvD [lay_capblock XCD $bias_cd $xc $yc $xvdd]
    set xsD [expr {$xc - 20.0}]
    bias_capbar $bias_cd $xc $yc $xsD
    # XCS
    set ybS [expr {$yvD + 3.0}]
    set xc [expr {$XR + 3.0 + $bias_cs + 1.5}]
    set yc [expr {$ybS + 1.8 + $bias_cs + 1.8}]
    set yvS [lay_capblock XCS $bias_cs $xc $yc $xvdd]
    set xsS [expr {$xc - 10.0}]
    bias_capbar $bias_cs $xc $yc $xsS
    set ::bias_top [expr {$yvS + 1.0}]
    # XCF, right-aligned with XCD: its bottom plate (VSS) by a Metal5 tab above it to Metal4 at yvF,
    # its top plate (D) by a TopMetal1 tab below it to TopVia1 and Via4 at ybF; both Metal4 lines
    # run under XCS to their risers (below)
    lassign $bias_cf fw fl
    set hfx [expr {$fw / 2. + 0.6}]
    set hfy [expr {$fl / 2. + 0.6}]
    set xcF [expr {$XR + 3.0 + 2 * ($bias_cd + 1.5) - $hfx}]
    set ybF [expr {$ybS + 1.1}]
    set ycF [expr {$ybF + 2.0 + $hfy}]
    lay_cap XCF $fw 1 1 $xcF $ycF $fl
    lay_paint m5 [expr {$xcF - 0.5}] [expr {$ycF + $hfy - 0.2}] [expr {$xcF + 0.5}] \
        [expr {$ycF + $hfy + 1.6}]
    set yvF [expr {$ycF + $hfy + 1.06}]
    lay_via 4 $xcF $yvF
    lay_paint m6 [expr {$xcF - 0.82}] $ybF [expr {$xcF + 0.82}] [expr {$ycF - $hfy + 1.1}]
    lay_via5 $xcF $ybF
    lay_via 4 $xcF $ybF

    # ---- drops (Metal3), and Metal4 where a net's drops of two regions meet
    lay_drop VDD [expr {-$XR + 0.5}] {} -1e9 [expr {$nwb + 1}]
    lay_drop VDD $xvdd [list $yvD $yvS] [expr {$nwb}] 1e9
    # VSS up the ring's right side to yS, there by Metal4 out to the riser at xrS, up to XCF's
    # bottom plate
    set yS [expr {$ntop - 1.8}]
    set xrS [expr {$XR + 2.7}]
    lay_drop VSS $xsup [list $yvV $yS]
    bias_m4 $yS [list $xsup $xrS]
    lay_drop VSS $xrS [list $yS $yvF] [expr {$yvF + 1}]
    bias_m4 $yvF [list $xrS $xcF] [list $xcF]
    lay_drop NB -7.3
    lay_drop NC -2.0
    lay_drop PGATE -14.3
    lay_drop TD -24.0
    foreach k {1 2 3 4} x {-28.0 28.0 -28.0 28.0} { lay_drop D$k $x }
    foreach k {1 2 3 4} xs_ {-1.64 -4.02 -1.64 -4.02} xq {-0.74 1.64 -0.74 1.64} {
        lay_drop S$k $xs_
        lay_drop Q$k $xq
    }
    lay_drop PS 3.0
    lay_drop X -4.68 [list $ybD]
    bias_m4 $ybD [list -4.68 $xsD] [list $xsD]
    # RAMP: T1 and ND2 at x = -6, P0, P4 and XCS at x = 10.32, joined by Metal4 at ND1's tie
    # strip (yR); the Metal4 lines below run over PW (from ym)
    set yT1 [dict get $::lay_rows(T1) ytop]
    set yT5 [dict get $::lay_rows(T5) ytop]
    set yNL [dict get $::lay_rows(NL) ytop]
    set yN2 [dict get $::lay_rows(ND2) ytop]
    set yP0 [dict get $::lay_rows(P0) ytop]
    set yP4 [dict get $::lay_rows(P4) ytop]
    set ym [expr {[dict get $::lay_rows(ND1) ytop] + 2.0}]
    set yR [expr {$ym - 4.3}]
    lay_drop RAMP -6.0 [list $yR] [expr {$yT1 - 2}] [expr {$yN2 + 1}]
    lay_drop RAMP 10.32 [list $yR $ybS] [expr {$yP0 - 2}] [expr {$yP4 + 3}]
    bias_m4 $yR {-6.0 10.32}
    bias_m4 $ybS [list 10.32 $xsS] [list $xsS]
    # the detector's and the driver's nets between NL and P4
    set yup [expr {$ym + 3.7}]
    foreach {net dy xlo xhi} {TRIP 0 -8.6 15.68 SETTLE 0.7 -9.69 19.36 SLOW 1.4 -12.2 4.64 \
            A 2.2 30.86 -2.34 CM 3.0 -16.0 -0.69} {
        set y [expr {$ym + $dy}]
        lay_drop $net $xlo [list $y] $yNL [expr {$yN2 + 3}]
        if {$net eq "A"} {
            lay_drop $net $xhi [list $y] $yup [expr {$yP4 + 3}]
        } elseif {$net eq "CM"} {
            lay_drop $net $xhi [list $y] $yup [expr {$yP4 - 3}]
        } else {
            lay_drop $net $xhi [list $y] [expr {$yP4 - 1}] [expr {$yP4 + 4}]
        }
        bias_m4 $y [list $xlo $xhi]
    }
    # AL from NL to P0 and from XMSG's gate in T5 to NL; VCM from the divider's track at the
    # bottom to P0, past the rows' right ends
    # XCAL over NL and T1, on the AL drop: its bottom plate (AL) by a Metal5 tab up to a stack onto
    # the drop at yA1, its top plate (VSS) by a TopMetal1 tab down to TopVia1 and Via4 at yA0, and
    # Metal4 there to the VSS drop
    set cA 12.0
    set hA [expr {$cA / 2. + 0.6}]
    set xA -7.3
    set yA1 [expr {$yN2 - 1.0}]
    set yAc [expr {$yA1 - 1.5 - $hA}]
    lay_cap XCAL $cA 1 1 $xA $yAc
    lay_paint m5 [expr {$xA - 0.5}] [expr {$yAc + $hA - 0.2}] [expr {$xA + 0.5}] $yA1
    lay_stack 3 5 $xA $yA1
    set yA0 [expr {$yAc - $hA - 1.5}]
    lay_paint m6 [expr {$xA - 0.85}] $yA0 [expr {$xA + 0.85}] [expr {$yAc - $hA + 1.1}]
    lay_via5 $xA $yA0
    lay_via 4 $xA $yA0
    bias_m4 $yA0 [list $xA $xsup] [list $xA]
    lay_drop AL -7.3 [list $yA1] [expr {$yNL - 2}]
    lay_drop AL [lay_x XMSG] {} [expr {$yT5 - 1}] $yNL
    lay_drop VCM 36.0
    lay_drop O -13.5
    lay_drop CT 2.0
    # D: its drop, and by Metal4 over PW (yD) to the riser at xrD, up to XCF's Metal4 at ybF
    set yD [expr {[dict get $::lay_rows(PW) ytop] - 1.55}]
    set xrD [expr {$XR + 1.7}]
    lay_drop D -3.99 [list $yD]
    bias_m4 $yD [list -3.99 $xrD]
    lay_drop D $xrD [list $yD $ybF] [expr {$ybF + 1}]
    bias_m4 $ybF [list $xrD $xcF] [list $xcF]
    lay_drop DR 5.8
    foreach net {IB_OTA IB_A2 IB_REP} x {-17.0 -18.0 -19.0} { lay_drop $net $x }
    lay_tracks 0.3

    # ---- EXTBlock over the divider
    property MASKHINTS_EXTBLOCK {*}$lay_hints

    # ---- labels: ports in the schematic's order, then the nets the benches and the lead probe
    set yP1 [dict get $::lay_rows(P1) ytop]
    set i 0
    foreach {net layer x y} [list \
        VDD m1 0 [expr {$nwt - 0.6}] \
        VSS m1 0 0.3 \
        IBIAS m1 0 [expr {[dict get $::lay_rows(NM2) ytop] + 0.1}] \
        VCM m2 [expr {$xrvcm + 2.0}] $yvcm \
        IB_OTA m2 [lay_sx XMP1_P1_7 1] [expr {$yP1 - 0.9}] \
        IB_A2 m2 [lay_sx XMP2_P1_6 1] [expr {$yP1 - 1.6}] \
        IB_REP m2 [lay_sx XMP3_P1_5 1] [expr {$yP1 - 2.3}] \
        SETTLE m2 [lay_sx XMP6 0] [expr {$yP4 - 0.47}]] {
        lay_label $net $layer $x $y [incr i]
    }
    lay_label RAMP m2 [lay_sx XMS1 0] [expr {[dict get $::lay_rows(T1) ytop] - 0.7}]
    lay_label PGATE m2 0 [expr {[dict get $::lay_rows(NM2) ytop] - 2.3}]
    lay_label TD m2 [lay_sx XMP4 0] [expr {$yP1 - 3.0}]
    lay_label X m3 -4.68 80.0
    lay_label NB m2 0 [expr {[dict get $::lay_rows(NM2) ytop] - 0.9}]

    lay_end $saveunits
}

bias_build
# Run alone, as Magic's own command-line script: leave Magic when done (sourced, stay).
if {[info exists ::argv] && [file tail [lindex $::argv end]] eq [file tail [info script]]} {
    quit -noprompt
}
