# amidcoc_ota (the main OTA): drawn core in Magic, in the manner of layout_a2.tcl.
#
# Run alone:  magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/layout_ota.tcl
# or source it after another cell's script; it makes cell amidcoc_ota and writes
# build/gds/amidcoc_ota.gds.
#
# Floorplan (x = 0 is the axis; the P side, XM1/XMCP/XMPCP/XMLP/XMOP/XMQP/XMSP/XMBLP/XRZP/XCMP/
# XRSP/XCSP, on the left, the N side mirrored on the right; bias, reference and CMFB devices on the
# axis). Rows from the top:
#   top      XCSL (2 x 2 units); XCMP | XCMN Miller capacitors (2 x 2 units), XRZP | XRZN below them
#   P3       XMGLP XMSLS XMSLD XMSLM XMGLR XMGD XMPD XMGLN XMSLC  small pMOS
#   P2       XMOP XMPR XMLP XMPG | XMLN XMPM XMON              sources at VDD
#   P1       XMPCP XMPGC | XMPCN                               gates at VPC
#   N3       XMGP XMCP XMRC XMGR | XMCN XMGN                   cascodes and their boosters
#   N2b      dummy BAABBAAB N ABBAABBA dummy                   the input pair (A = XM1, B = XM2) and
#   N2a      dummy ABBAABBA P BAABBAAB dummy                   its reference fingers P = XMRP,
#                                                              N = XMRN: common centroid
#   N1       XMSP XMGS XMT XMBP XMB XMSN                       gates at IBN, sources at VSS
#   N0c      XMBLP XMSLT XMSLK XMBLR XMBLN                     gates at IBN (bleeds of L = 12 um in
#   N0b,N0a  XMBLP | XMBLN                                     three rows)
#   N4       XMQP XMSD XMSLA XMCTS XMCS | XMCR XMCTR XMSLB XMQN  sink cascodes, CMFB pair side by
#                                                              side on the axis, slow pair
#   bottom   rppd field: XRSB | XRSC XRSLS; XRDG (half in each column); XRSP | XRSN with XRSG and
#            XCSP | XCSN under them; XRSL (half in each column)
# Wiring: Metal1 in the devices and from supply strips straight down to the tie strip under each
# row (the devices have no lower gate contacts), Metal2 horizontal tracks, Metal3 vertical drops,
# Metal4/5 and TopMetal1 only at the capacitors. nMOS rows sit in a pSD tie ring to VSS with a
# strip under every row, pMOS rows in one NWell with an nSD tie ring to VDD. Magic writes rppd
# without EXTBlock (111/0); the cell's MASKHINTS_EXTBLOCK property adds it.

source [file join [file dirname [info script]] layout_procs.tcl]

# ---- device table: name, kind, total w (um), l (um), fingers (as in the schematic) ----
set ota_table {
    XMB   nmos   5    1   1
    XMGS  nmos   2.5  2   1
    XMGD  pmos   2.5  2   1
    XMBP  nmos   2.5  1   1
    XMPD  pmos   0.8  1   1
    XMSD  nmos   2.5  1   1
    XMT   nmos 115    1  23
    XM1   nmos 112    1  16
    XM2   nmos 112    1  16
    XMCP  nmos 120    1  16
    XMCN  nmos 120    1  16
    XMGP  nmos  10    1   1
    XMGN  nmos  10    1   1
    XMGLP pmos   0.5  2   1
    XMGLN pmos   0.5  2   1
    XMPCP pmos 112    0.5 16
    XMPCN pmos 112    0.5 16
    XMLP  pmos  54.4  0.5 16
    XMLN  pmos  54.4  0.5 16
    XMRP  nmos   7    1   1
    XMRN  nmos   7    1   1
    XMRC  nmos  15    1   2
    XMGR  nmos  10    1   1
    XMGLR pmos   0.5  2   1
    XMPGC pmos  14    0.5 2
    XMPG  pmos   6.8  0.5 2
    XMBLP nmos   8   12   8
    XMBLN nmos   8   12   8
    XMBLR nmos   1   12   1
    XMOP  pmos  49.98 0.5 6
    XMON  pmos  49.98 0.5 6
    XMQP  nmos  50    1  10
    XMQN  nmos  50    1  10
    XMSP  nmos  50    1  10
    XMSN  nmos  50    1  10
    XMCTS nmos   5    1   1
    XMCTR nmos   5    1   1
    XMCS  nmos  16    2   2
    XMCR  nmos  16    2   2
    XMPR  pmos   5    0.5 1
    XMPM  pmos   5    0.5 1
    XMSLT nmos   0.5 12   1
    XMSLA nmos  20    4   2
    XMSLB nmos  20    4   2
    XMSLD pmos   0.5  8   1
    XMSLM pmos   0.5  8   1
    XMSLS pmos  21    1   7
    XMSLK nmos   2.2  1   1
    XMSLC pmos  10    2   4
    XDUM  nmos   7    1   1
}
# XDUM: the pair rows' end dummies, every terminal on VSS (LVS drops them; not in the schematic)
# XMOP/XMON: 50 um in six fingers is no whole number of 5 nm grid steps a finger; 8.33 um fingers
# give 49.98 um (0.04%).
# passives: name, kind, w, l, units (capacitor units are nx x ny of w x l; resistor segments in
# series, of the schematic's total length)
set ota_passives {
    XCMP  cap  17.725 17.725 2x2
    XCMN  cap  17.725 17.725 2x2
    XCSL  cap  20.37  20.37  2x2
    XCSP  cap   8.1    8.1   1x1
    XCSN  cap   8.1    8.1   1x1
    XRZP  rppd 2       9.0   1
    XRZN  rppd 2       9.0   1
    XRSG  rppd 1       7.6   1
    XRSP  rppd 0.5    43.5   9
    XRSN  rppd 0.5    43.5   9
    XRSB  rppd 0.5    39.14  5
    XRSC  rppd 0.5    29.3   2
    XRSLS rppd 0.5     7.8   2
    XRDG  rppd 0.5    39.125 8
    XRSL  rppd 0.5    39.14 50
}

# ---------------------------------------------------------------- this cell's own procs
# (the drawing procs both cells use are in layout_procs.tcl)
# Connect the devices of a row: strips to their tracks (tracks: net -> y offset from ytop), the
# supply (sup) by Metal1 straight down to the tie strip under the row, gates to gate tracks
# (gtracks) or to one Metal1 gate line (gline = net). A device with every terminal on sup is a
# dummy: Metal1 over it all, down to the tie strip.
proc ota_wire_row {row tracks gtracks {gline ""} {sup ""} {gext 0}} {
    global lay_rows lay_dev
    set ytop [dict get $lay_rows($row) ytop]
    set tiey [dict get $lay_rows($row) tiey]
    foreach inst [dict get $lay_rows($row) insts] {
        set d $lay_dev($inst)
        dict with d {}    ;# the device's x nf sx nets gnet sy1 sy2 hw (see lay_mos)
        if {[lsort -unique [concat $nets $gnet]] eq $sup} {
            lay_paint m1 [expr {$x - $hw + 0.02}] [expr {$tiey - 0.1}] [expr {$x + $hw - 0.02}] [expr {$ytop + 0.08}]
            continue
        }
        set diode 0
        foreach sx [dict get $d sx] net $nets {
            if {$net eq $sup} {
                lay_vw m1 $sx [expr {$tiey - 0.1}] [expr {$sy1 + 0.3}] 0.26
                continue
            }
            if {$net eq $gnet} {
                # diode: strip joined to the gate bar above it
                lay_vw m1 $sx [expr {$sy2 - 0.3}] [expr {$ytop + 0.08}] 0.26
                set diode $sx
                continue
            }
            lay_strip $row $inst $tracks $net $sx
        }
        if {$gline ne ""} {
            if {$gnet ne $gline} { error "ota: $inst gate is not on the line $gline" }
        } else {
            lay_gate_track $row $inst $gtracks $gnet $x $diode $nf
        }
    }
    if {$gline ne ""} { lay_gate_line $row $gline $gext }
}

# A column of rppd segments lying along x, n of them, from y0 down at pitch 2 um, between inner
# x xi and the outer side s (-1 left, 1 right); joined in series by Metal1 at alternate ends,
# the first join at the inner end (first = inner) or the outer one. Returns the free ends: the
# first segment's and the last one's.
proc ota_rcol {name w l n s xi y0 {first inner}} {
    global lay_hints
    set h0 [llength $lay_hints]
    set hs [expr {$l / 2. + 0.24}]
    set ends {}
    set prev {}
    for {set k 0} {$k < $n} {incr k} {
        set y [expr {$y0 - 2.0 * $k}]
        set heads [lay_rppd ${name}_$k $w $l [expr {$s * ($xi + $hs)}] $y 1]
        set hl [lsort -real -index 0 $heads]
        if {$s > 0} { set hl [lreverse $hl] }
        # hl: outer, inner
        set join [expr {($k % 2 == 1) == ($first eq "inner") ? 1 : 0}]
        if {$k > 0} {
            lassign [lindex $hl $join] hx0 hy0
            lay_vw m1 $hx0 [expr {$hy0 - 0.23}] [expr {$hy0 + 2.23}] 0.29
        }
        if {$k == 0} { lappend ends [lindex $hl [expr {$first eq "inner" ? 0 : 1}]] }
        if {$k == $n - 1} { lappend ends [lindex $hl [expr {1 - $join}]] }
    }
    # one EXTBlock rectangle over the whole column (Magic's property takes 200 arguments at most)
    set b [lrange $lay_hints $h0 end]
    set xs {}; set ys {}
    foreach {a c d e} $b { lappend xs $a $d; lappend ys $c $e }
    set lay_hints [lreplace $lay_hints $h0 end [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    return $ends
}

# ---------------------------------------------------------------- the cell
# next row over the cursor: its tie strip (bottom y) and the y of its gate bar, for devices of
# diffusion width W and G gate tracks above
proc ota_next {W G} {
    global ota_cur
    set tie [expr {$ota_cur + 0.5}]
    set ytop [expr {$tie + 1.6 + $W + 0.22}]
    set ota_cur [expr {$ytop + ($G > 0 ? 0.6 + 0.8 * ($G - 1) + 0.25 : 0.35)}]
    return [list $tie $ytop]
}
# strip nets of a device of nf fingers whose strips alternate a b a b ..., from the left
proc ota_alt {a b nf} {
    set nets [list $a]
    for {set k 1} {$k <= $nf} {incr k} { lappend nets [expr {$k % 2 ? $b : $a}] }
    return $nets
}

proc ota_rows {} {
    global ota_cur ota_ties ota_pties ota_ntop ota_nwb ota_ptop ota_nwt
    set ota_ties {}
    # ---- nMOS rows, from the bottom (y = 0, the pSD ring's lower edge, is N4's tie strip)
    set ota_cur -0.5
    lassign [ota_next 10 5] tie yN4
    # CMFB pair XMCS | XMCR side by side on the axis, their tails beside them, the slow pair's
    # halves beyond, the sink cascodes at the ends
    lay_row N4 $yN4 1.0 [expr {$tie + 0.5}] {
        {XMQP  XMQP  10 VSC    {SINKP VOP SINKP VOP SINKP VOP SINKP VOP SINKP VOP SINKP}}
        {XMSD  XMSD   1 VSC    {VSC SCR}}
        {XMSLA XMSLA  2 SLOWG  {SLOWD SLOWT SLOWD}}
        {XMCTS XMCTS  1 IBN    {VSS SENSET}}
        {XMCS  XMCS   2 SENSEG {GATE SENSET GATE}}
        {XMCR  XMCR   2 VCM    {REFD REFT REFD}}
        {XMCTR XMCTR  1 IBN    {REFT VSS}}
        {XMSLB XMSLB  2 VCM    {SLOWO SLOWT SLOWO}}
        {- 1.68}
        {XMQN  XMQN  10 VSC    {SINKN VOM SINKN VOM SINKN VOM SINKN VOM SINKN VOM SINKN}}
    }
    ota_wire_row N4 {VOP -0.9 GATE -0.9 REFD -0.9 SLOWD -0.9 SLOWO -0.9 VOM -0.9 \
        SINKP -2.2 SCR -2.2 SENSET -2.2 REFT -2.2 SINKN -2.2 SLOWT -3.5} \
        {VSC 0.6 SENSEG 1.4 VCM 2.2 SLOWG 3.0 IBN 3.8} "" VSS
    # bleeds: three rows of long fingers, P half left, N half right
    foreach r {N0a N0b N0c} k {0 1 2} {
        lassign [ota_next [expr {$k < 2 ? 1 : 2.2}] 0] tie y
        lappend ota_ties $tie
        if {$k < 2} {
            lay_row $r $y 1.0 [expr {$tie + 0.5}] [list \
                [list XMBLP_$k XMBLP 3 IBN {VSS CASP VSS CASP}] \
                [list XMBLN_$k XMBLN 3 IBN {CASN VSS CASN VSS}]]
        } else {
            lay_row $r $y 1.0 [expr {$tie + 0.5}] {
                {XMBLP_2 XMBLP 2 IBN {VSS CASP VSS}}
                {XMSLT   XMSLT 1 IBN {SLOWT VSS}}
                {XMSLK   XMSLK 1 IBN {GATE VSS}}
                {XMBLR   XMBLR 1 IBN {VSS REFC}}
                {XMBLN_2 XMBLN 2 IBN {VSS CASN VSS}}
            }
        }
        ota_wire_row $r {CASP -0.7 CASN -0.7 SLOWT -0.47 REFC -0.7 GATE -0.7} {} IBN VSS
    }
    # IBN row
    lassign [ota_next 5 0] tie yN1
    lappend ota_ties $tie
    lay_row N1 $yN1 1.0 [expr {$tie + 0.5}] [list \
        {XMSP  XMSP  10 IBN {VSS SINKP VSS SINKP VSS SINKP VSS SINKP VSS SINKP VSS}} \
        {XMGS  XMGS   1 IBN {BOOSTB VSS}} \
        [list XMT XMT 23 IBN [ota_alt TAIL VSS 23]] \
        {XMBP  XMBP   1 IBN {VSS VPC}} \
        {XMB   XMB    1 IBN {VSS IBN}} \
        {XMSN  XMSN  10 IBN {VSS SINKN VSS SINKN VSS SINKN VSS SINKN VSS SINKN VSS}}]
    ota_wire_row N1 {SINKP -0.9 BOOSTB -0.9 TAIL -0.9 VPC -0.9 SINKN -0.9} {} IBN VSS
    # input pair: two rows, A = XM1 (VIP, CASP), B = XM2 (VIM, CASN), P = XMRP, N = XMRN (REFC);
    # each device has four fingers in each half of each row, mirrored, so its centroid is on the
    # axis between the rows; the reference fingers sit on the axis, one in each row
    set fing {A {XM1 VIP CASP} B {XM2 VIM CASN} P {XMRP VIP REFC} N {XMRN VIM REFC}}
    foreach r {N2a N2b} pat {ABBAABBAPBAABBAAB BAABBAABNABBAABBA} {
        lassign [ota_next 7 2] tie y
        lappend ota_ties $tie
        set spec [list [list ${r}_D0 XDUM 1 VSS {VSS VSS}]]
        set i 0
        foreach c [split $pat ""] {
            lassign [dict get $fing $c] dev g dn
            # strips: drain outside, source (TAIL) towards the axis
            set nets [expr {$i < 8 ? [list $dn TAIL] : [list TAIL $dn]}]
            lappend spec [list ${dev}_${r}_$i $dev 1 $g $nets]
            incr i
        }
        lappend spec [list ${r}_D1 XDUM 1 VSS {VSS VSS}]
        lay_row $r $y 0.6 [expr {$tie + 0.5}] $spec
        ota_wire_row $r {TAIL -1.0 CASP -2.6 CASN -4.2 REFC -5.8} {VIP 0.6 VIM 1.4} "" VSS
    }
    # cascodes and boosters
    lassign [ota_next 10 2] tie yN3
    lappend ota_ties $tie
    lay_row N3 $yN3 1.0 [expr {$tie + 0.5}] [list \
        {XMGP XMGP  1 CASP   {BOOSTP TAIL}} \
        [list XMCP XMCP 16 BOOSTP [ota_alt FIRSTP CASP 16]] \
        {XMRC XMRC  2 BOOSTR {GATE REFC GATE}} \
        {XMGR XMGR  1 REFC   {TAIL BOOSTR}} \
        [list XMCN XMCN 16 BOOSTN [ota_alt FIRSTN CASN 16]] \
        {XMGN XMGN  1 CASN   {TAIL BOOSTN}}]
    ota_wire_row N3 {FIRSTP -0.9 GATE -0.9 FIRSTN -0.9 BOOSTP -0.9 BOOSTR -0.9 BOOSTN -0.9 \
        CASP -2.5 REFC -2.5 CASN -2.5 TAIL -4.1} {BOOSTP 0.6 BOOSTR 0.6 BOOSTN 0.6 CASP 1.4 REFC 1.4 CASN 1.4}
    set ota_cur [expr {$ota_cur + 0.5}]
    set ota_ntop [expr {$ota_cur + 0.6}]

    # ---- pMOS rows in one NWell, from its nSD ring's lower edge (P1's tie strip)
    set ota_nwb [expr {$ota_ntop + 0.7}]
    set ota_cur [expr {$ota_nwb + 0.3 - 0.5}]
    set ota_pties {}
    lassign [ota_next 7 0] tie yP1
    lay_row P1 $yP1 1.0 [expr {$tie + 0.5}] [list \
        [list XMPCP XMPCP 16 VPC [ota_alt FIRSTP LOADP 16]] \
        {XMPGC XMPGC 2 VPC {GATE LOADREF GATE}} \
        [list XMPCN XMPCN 16 VPC [ota_alt FIRSTN LOADN 16]]]
    # the gate line runs on to VPC's drop beyond the devices
    ota_wire_row P1 {FIRSTP -0.9 GATE -0.9 FIRSTN -0.9 LOADP -2.5 LOADREF -2.5 LOADN -2.5} {} VPC "" 2.5
    lassign [ota_next 8.33 3] tie yP2
    lappend ota_pties $tie
    lay_row P2 $yP2 1.0 [expr {$tie + 0.5}] [list \
        {XMOP XMOP 6 FIRSTP {VOP VDD VOP VDD VOP VDD VOP}} \
        {XMPR XMPR 1 REFD   {REFD VDD}} \
        [list XMLP XMLP 16 GATE [ota_alt LOADP VDD 16]] \
        {XMPG XMPG 2 GATE   {LOADREF VDD LOADREF}} \
        [list XMLN XMLN 16 GATE [ota_alt LOADN VDD 16]] \
        {XMPM XMPM 1 REFD   {VDD GATE}} \
        {XMON XMON 6 FIRSTN {VOM VDD VOM VDD VOM VDD VOM}}]
    ota_wire_row P2 {VOP -0.9 LOADP -0.9 LOADREF -0.9 LOADN -0.9 GATE -0.9 VOM -0.9} \
        {FIRSTP 0.6 FIRSTN 0.6 GATE 1.4 REFD 2.2} "" VDD
    lassign [ota_next 3 4] tie yP3
    lappend ota_pties $tie
    lay_row P3 $yP3 1.0 [expr {$tie + 0.5}] {
        {XMGLP XMGLP 1 BOOSTB {BOOSTP VDD}}
        {XMSLS XMSLS 7 SLOWO  {SLOWS GATE SLOWS GATE SLOWS GATE SLOWS GATE}}
        {XMSLD XMSLD 1 SLOWD  {SLOWD VDD}}
        {XMSLM XMSLM 1 SLOWD  {VDD SLOWO}}
        {XMGLR XMGLR 1 BOOSTB {VDD BOOSTR}}
        {XMGD  XMGD  1 BOOSTB {BOOSTB VDD}}
        {XMPD  XMPD  1 VPC    {VPC VDD}}
        {XMGLN XMGLN 1 BOOSTB {VDD BOOSTN}}
        {XMSLC XMSLC 4 BOOSTB {VDD SLOWL VDD SLOWL VDD}}
    } -3.08
    ota_wire_row P3 {GATE -0.47 SLOWO -0.47 BOOSTP -0.47 BOOSTR -0.47 BOOSTN -0.47 SLOWL -1.4 \
        SLOWS -2.33} \
        {SLOWO 0.6 SLOWD 1.4 BOOSTB 2.2 VPC 3.0} "" VDD
    set ota_cur [expr {$ota_cur + 0.5}]
    set ota_ptop [expr {$ota_cur + 0.6}]
    set ota_nwt [expr {$ota_ptop + 0.3}]
}

proc ota_build {} {
    global ota_table ota_passives lay_dev lay_rows lay_hints
    global ota_ties ota_pties ota_ntop ota_nwb ota_ptop ota_nwt
    # MOS devices without bottom gate contacts, so that the space under the diffusion stays free
    # for the supply strips' Metal1
    set saveunits [lay_begin amidcoc_ota $ota_table 0]
    foreach {n k w l u} $ota_passives { set pas($n) [list $k $w $l $u] }
    ota_rows
    set XR 44.0
    if {[info exists ::ota_debug]} {
        foreach r [lsort [array names lay_rows]] {
            puts "row $r ytop [dict get $lay_rows($r) ytop] x [format %.2f [dict get $lay_rows($r) xa]] .. [format %.2f [dict get $lay_rows($r) xb]]"
        }
        foreach i [lsort [array names lay_dev]] {
            puts "dev $i x [format %.2f [dict get $lay_dev($i) x]] hw [format %.2f [dict get $lay_dev($i) hw]] sx [lmap v [dict get $lay_dev($i) sx] {format %.2f $v}]"
        }
    }
    # ties: pSD ring round the nMOS rows, NWell with an nSD ring round the pMOS rows
    lay_ring psd psc -$XR 0 $XR $ota_ntop $ota_ties
    lay_paint nwell [expr {-$XR - 0.5}] $ota_nwb [expr {$XR + 0.5}] $ota_nwt
    set ynr [expr {$ota_nwb + 0.6}]
    lay_ring nsd nsc [expr {-$XR + 0.2}] [expr {$ota_nwb + 0.3}] [expr {$XR - 0.2}] [expr {$ota_nwt - 0.3}] $ota_pties

    # ---- rppd field under the pSD ring: segments lying along x, two columns from x = +-2.425,
    # pitch 2 um; resistors in series by Metal1 at alternate ends
    set xi 2.425
    # XRSB (VDD at the outer top end, VSC at the inner bottom end) left; XRSC (VSS at the top,
    # SCR) and XRSLS (SLOWL at the top, SLOWS) right
    lassign $pas(XRSB) k w l n
    lassign [ota_rcol XRSB $w $l $n -1 $xi -2.0] rb_vdd rb_vsc
    lassign $pas(XRSC) k w l n
    lassign [ota_rcol XRSC $w $l $n 1 $xi -2.0] rc_vss rc_scr
    lassign $pas(XRSLS) k w l n
    lassign [ota_rcol XRSLS $w $l $n 1 $xi -6.0] rl_slowl rl_slows
    # XRDG: half in each column, SENSET and REFT at the inner top ends, joined at the inner
    # bottom ends across the axis
    lassign $pas(XRDG) k w l n
    set h [expr {$n / 2}]
    lassign [ota_rcol XRDG_P $w $l $h -1 $xi -12.0 outer] rd_st rd_b1
    lassign [ota_rcol XRDG_N $w $l $h 1 $xi -12.0 outer] rd_rt rd_b2
    lay_hw m1 [lindex $rd_b1 1] [lindex $rd_b1 0] [lindex $rd_b2 0] 0.46
    # XRSP | XRSN: outputs at the outer top ends, SENSE strap between the inner bottom ends
    lassign $pas(XRSP) k w l n
    set y0 [expr {-12.0 - 2.0 * $h}]
    lassign [ota_rcol XRSP $w $l $n -1 $xi $y0] rs_vop rs_sp
    lassign [ota_rcol XRSN $w $l $n 1 $xi $y0] rs_vom rs_sn
    set ysb [lindex $rs_sp 1]
    lay_hw m1 $ysb [lindex $rs_sp 0] [lindex $rs_sn 0] 0.46
    # XRSG on the axis under the strap, SENSEG at its lower head
    lassign $pas(XRSG) k gw gl
    set rg [lay_rppd XRSG $gw $gl 0 [expr {$ysb - $gl / 2. - 1.5}] 0]
    set gyt [lindex $rg 0 1]
    set gyb [lindex $rg 1 1]
    lay_vw m1 0 $ysb $gyt 0.4
    # XCSP | XCSN beside XRSG: top plates (SENSE) joined across the axis on TopMetal1 and down to
    # the strap; bottom plates (outputs) out to the sides on Metal5, Metal4 to the output drops
    lassign $pas(XCSP) k pw
    set hp [expr {$pw / 2. + 0.6}]
    set ycs [expr {$ysb - 1.0 - $hp}]
    foreach s {-1 1} cs {XCSP XCSN} {
        set xc [expr {$s * (2.4 + $hp)}]
        lay_cap $cs $pw 1 1 $xc $ycs
        set xo [expr {$xc + $s * ($hp + 1.3)}]
        lay_paint m5 [expr {$xc + $s * ($hp - 0.2)}] [expr {$ycs - 0.85}] $xo [expr {$ycs + 0.85}]
        lay_via 4 $xo $ycs
        lay_hw m4 $ycs $xo [expr {$s * 40.5}] 0.4
        lay_via 3 [expr {$s * 40.5}] $ycs
    }
    lay_paint m6 [expr {-(2.4 + $pw / 2. + 0.6 + $pw / 2. - 1.0)}] [expr {$ycs - 0.85}] \
        [expr {2.4 + $pw / 2. + 0.6 + $pw / 2. - 1.0}] [expr {$ycs + 0.85}]
    lay_via5 0 $ycs
    lay_vw m5 0 $ycs $ysb 0.6
    lay_stack 1 5 0 $ysb
    # XRSL: half in each column, SENSEG at the left outer top end, SLOWG at the right one, joined
    # at the inner bottom ends across the axis
    lassign $pas(XRSL) k w l n
    set h [expr {$n / 2}]
    set yd0 [expr {$ycs - $hp - 2.0}]
    lassign [ota_rcol XRSL_P $w $l $h -1 $xi $yd0] rl_sg rl_b1
    lassign [ota_rcol XRSL_N $w $l $h 1 $xi $yd0] rl_slg rl_b2
    lay_hw m1 [lindex $rl_b1 1] [lindex $rl_b1 0] [lindex $rl_b2 0] 0.46
    set ::ota_ybot [expr {[lindex $rl_b1 1] - 1.0}]

    # resistor ends to their drops: Via1 on the head, a Metal2 stub to the drop
    foreach {net hd} [list VDD $rb_vdd VSC $rb_vsc SCR $rc_scr SLOWL $rl_slowl SLOWS $rl_slows \
            SENSET $rd_st REFT $rd_rt VOP $rs_vop VOM $rs_vom SENSEG $rl_sg SLOWG $rl_slg] {
        lassign $hd hx hy
        lay_via 1 $hx $hy
        lay_tap $net $hx $hy
    }
    lay_via 1 0 $gyb
    lay_tap SENSEG 0 $gyb
    # XRSC's VSS end straight up to the ring
    lassign $rc_vss hx hy
    lay_vw m1 $hx [expr {$hy - 0.2}] 0.3 0.29

    # ---- Miller branches over the pMOS rows: XRZ lying under its capacitor block of 2 x 2
    # units (as in layout_a2.tcl)
    lassign $pas(XCMP) k cw cl cu
    if {$cu ne "2x2" || $cw != $cl} { error "ota: the Miller capacitor is drawn as 2 x 2 square units" }
    lassign $pas(XRZP) k zw zl
    set yz [expr {$ota_nwt + 2.5}]
    foreach s {-1 1} rz {XRZP XRZN} cc {XCMP XCMN} {
        set ytab [lay_miller $rz $cc $s $zw $zl $cw $yz 14.0 [expr {$s * 40.5}]]
    }
    # XCSL above them: top plates (SLOWO) by the bar below, down to SLOWO's drop; bottom plates
    # (VDD) by a tab above, Metal4 to VDD's right drop
    lassign $pas(XCSL) k lw
    set ly [expr {$lw + 1.8}]
    set ycl [expr {$ytab + 1.0 + 3.0 + $ly}]
    set ylt [lay_capblock XCSL $lw 0 $ycl 42.6]
    set ysl [expr {$ycl - $ly - 1.8}]
    set xslo 9.39
    lay_stack 3 5 $xslo $ysl
    lay_via5 $xslo $ysl
    set ::ota_ytop [expr {$ylt + 1.0}]

    # ---- supplies: VDD taps on the nSD ring's lower edge for the resistors' VDD drops
    foreach x {-42.6 42.6} {
        lay_via 1 $x $ynr
        lay_tap VDD $x $ynr
    }

    # ---- drops (Metal3), x chosen clear of one another (lay_tracks checks)
    foreach s {-1 1} p {P N} {
        set vo [expr {$s > 0 ? "VOM" : "VOP"}]
        lay_drop $vo [expr {$s * 40.5}] [list $ycs $ytab]
        lay_drop SINK$p [expr {$s * 30.0}]
        lay_drop CAS$p [expr {$s * 26.0}]
        lay_drop BOOST$p [expr {$s * 28.78}]
        lay_drop FIRST$p [expr {$s * 14.0}] [list $yz]
        lay_drop LOAD$p [expr {$s * 11.0}]
        lay_drop TAIL [expr {$s * 7.5}]
    }
    lay_drop VDD -42.6
    lay_drop VDD 42.6 [list $ylt]
    lay_drop SLOWS 41.8
    lay_drop SLOWL 38.9
    lay_drop IBN -34.5
    lay_drop VIP -11.0
    lay_drop VIM 11.0
    lay_drop VSC -7.5
    lay_drop SENSET [lay_x XMCS]
    lay_drop REFT [lay_x XMCR]
    lay_drop SCR [lay_sx XMSD 1]
    lay_drop SENSEG -12.0
    lay_drop SLOWG 12.0
    lay_drop SLOWT -13.0
    lay_drop SLOWD -16.39
    set yP2 [dict get $lay_rows(P2) ytop]
    lay_drop GATE [lay_sx XMCS 2] {} -1e9 1e9 [list [lay_g [expr {$yP2 - 0.9}]]]
    lay_drop GATE [lay_sx XMPM 1] {} [expr {$yP2 - 1}] [expr {$yP2 + 2}]
    lay_drop REFC 1.5
    lay_drop BOOSTR 2.72
    lay_drop REFD [lay_sx XMCR 2]
    lay_drop LOADREF [lay_sx XMPG 2]
    lay_drop VPC [lay_sx XMBP 1]
    lay_drop BOOSTB [lay_sx XMGS 0]
    set yP3 [dict get $lay_rows(P3) ytop]
    lay_drop SLOWO [lay_sx XMSLM 1] {} [expr {$yP3 - 1}] [expr {$yP3 + 1}]
    lay_drop SLOWO $xslo [list $ysl] -1e9 1e9 [list [lay_g [expr {$yP3 - 0.47}]]]
    lay_tracks 0.4

    # ---- EXTBlock over every rppd
    property MASKHINTS_EXTBLOCK {*}$lay_hints

    # ---- labels: ports in the schematic's order, then the nets a bench probes
    set yN2a [dict get $lay_rows(N2a) ytop]
    set yN4 [dict get $lay_rows(N4) ytop]
    set i 0
    foreach {net layer x y} [list \
        VDD m1 0 [expr {$ota_nwt - 0.6}] \
        VSS m1 0 0.3 \
        VIP m2 [lay_x XMRP_N2a_8] [expr {$yN2a + 0.6}] \
        VIM m2 [lay_x XMRP_N2a_8] [expr {$yN2a + 1.4}] \
        VOP m3 -40.5 [expr {$yN4 - 0.9}] \
        VOM m3 40.5 [expr {$yN4 - 0.9}] \
        VCM m2 [lay_x XMCR] [expr {$yN4 + 2.2}] \
        IBN m2 [lay_x XMCTS] [expr {$yN4 + 3.8}]] {
        lay_label $net $layer $x $y [incr i]
    }
    set yN3 [dict get $lay_rows(N3) ytop]
    set yP1 [dict get $lay_rows(P1) ytop]
    set yP2 [dict get $lay_rows(P2) ytop]
    lay_label GATE m2 0 [expr {$yP2 + 1.4}]
    lay_label SENSE m1 0 $ysb
    lay_label SENSEG m2 [lay_x XMCS] [expr {$yN4 + 1.4}]
    lay_label BOOSTP m2 [lay_x XMCP] [expr {$yN3 + 0.6}]
    lay_label CASP m2 [lay_sx XMCP 1] [expr {$yN3 - 2.5}]
    lay_label FIRSTP m2 [lay_sx XMCP 0] [expr {$yN3 - 0.9}]
    lay_label LOADP m2 [lay_sx XMPCP 1] [expr {$yP1 - 2.5}]
    lay_label REFC m2 [lay_x XMRC] [expr {$yN3 - 2.5}]
    lay_label TAIL m2 [lay_sx XMGR 0] [expr {$yN3 - 4.1}]
    lay_label VPC m1 0 [expr {$yP1 + 0.1}]

    lay_end $saveunits
}

ota_build
# Run alone, as Magic's own command-line script: leave Magic when done (sourced, stay).
if {[info exists ::argv] && [file tail [lindex $::argv end]] eq [file tail [info script]]} {
    quit -noprompt
}
