# amidcoc_ota layout: the main OTA, drawn on the kit's device generators with every wire by hand.
# Run alone:  magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#             scripts/layout_ota.tcl
# Writes build/gds/amidcoc_ota.gds. The cell's vertical axis is x = 0: P half at x < 0, N half at x > 0.
#
# Floorplan, bottom to top:
#   VSS rail A
#   R1  IBN row: sinks XMSP/XMSN, tail XMT, bias diode XMB, bleeds (all gates IBN, sources VSS)
#   R2  pair row: XM1/XM2/XMRP/XMRN interdigitated with end dummies, boosters XMGP/XMGN/XMGR,
#       sink cascodes XMQP/XMQN
#   R3  nMOS cascodes XMCP/XMRC/XMCN, XMSD
#   NWell: VDD tap, R4 pMOS cascodes (XMPCP/XMPGC/XMPCN, XMPD), R5 loads and output pMOS,
#          VDD rail, R6 CMFB and bias pMOS
#   R7  CMFB and slow-path nMOS, IBN copies, then VSS rail B
#   above: resistor arrays, the slow-path capacitor; at the sides: Miller and sense networks

# ---------------------------------------------------------------- device table
# name  type  w (per finger, um)  l (um)  fingers
set ota_table {
    XMB    nmos 5     1   1
    XMGS   nmos 2.5   2   1
    XMGD   pmos 2.5   2   1
    XMBP   nmos 2.5   1   1
    XMPD   pmos 0.8   1   1
    XMSD   nmos 2.5   1   1
    XMT    nmos 5     1   23
    PAIR   nmos 10    1   36
    XMCP   nmos 7.5   1   16
    XMCN   nmos 7.5   1   16
    XMGP   nmos 10    1   1
    XMGN   nmos 10    1   1
    XMGLP  pmos 0.5   2   1
    XMGLN  pmos 0.5   2   1
    XMPCP  pmos 7     0.5 16
    XMPCN  pmos 7     0.5 16
    XMLP   pmos 3.4   0.5 16
    XMLN   pmos 3.4   0.5 16
    XMRC   nmos 7.5   1   2
    XMGR   nmos 10    1   1
    XMGLR  pmos 0.5   2   1
    XMPGC  pmos 7     0.5 2
    XMPG   pmos 3.4   0.5 2
    XMBLP  nmos 1     1   1
    XMBLN  nmos 1     1   1
    XMBLR  nmos 1     12  1
    XMOP   pmos 8.335 0.5 6
    XMON   pmos 8.335 0.5 6
    XMQP   nmos 5     1   10
    XMQN   nmos 5     1   10
    XMSP   nmos 5     1   10
    XMSN   nmos 5     1   10
    XMCTS  nmos 5     1   1
    XMCTR  nmos 5     1   1
    XMCS   nmos 8     2   2
    XMCR   nmos 8     2   2
    XMPR   pmos 5     0.5 1
    XMPM   pmos 5     0.5 1
    XMSLT  nmos 1     8   1
    XMSLA  nmos 10    4   2
    XMSLB  nmos 10    4   2
    XMSLD  pmos 1     8   1
    XMSLM  pmos 1     8   1
    XMSLS  pmos 3     1   1
    XMSLK  nmos 1     1   1
}
# PAIR: XM1 16 fingers, XM2 16, XMRP 1, XMRN 1, and one dummy finger at each end (gate, source
# and drain on TAIL, so it changes no net).
# rppd arrays: name  w  l (of a segment)  segments. An array's segments are joined in series by
# Metal2 (a resistor's total length is the sum of its arrays'; the schematic keeps one resistor).
set ota_res {
    XRSB   0.5 19.57 10
    XRSC   0.5 14.65 4
    XRZP   2   9.0   1
    XRZN   2   9.0   1
    XRSP   0.5 43.5  9
    XRSN   0.5 43.5  9
    XRDGA  0.5 39.13 6
    XRDGB  0.5 39.11 2
    XRSG   1   7.6   1
    XRSL   0.5 39.14 50
    XRSLS  0.5 29.3  2
}
# cap_cmim: name w l nx ny (units above 30 um a side, the schematic lists the same units)
set ota_caps {
    XCMP 17.725 17.725 2 2
    XCMN 17.725 17.725 2 2
    XCSP 8.1    8.1    1 1
    XCSN 8.1    8.1    1 1
    XCSL 20.375 20.375 2 2
}

# ---------------------------------------------------------------- small procs
proc ota_g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc ota_box {x1 y1 x2 y2} {
    set a [ota_g [expr {min($x1, $x2)}]]; set b [ota_g [expr {min($y1, $y2)}]]
    set c [ota_g [expr {max($x1, $x2)}]]; set d [ota_g [expr {max($y1, $y2)}]]
    box values ${a}um ${b}um ${c}um ${d}um
}
proc ota_paint {layer x1 y1 x2 y2} { ota_box $x1 $y1 $x2 $y2; paint $layer }
# horizontal and vertical wires, centred on the given line
proc ota_hw {layer y x1 x2 {wd 0.4}} {
    set h [expr {$wd / 2.0}]
    ota_paint $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}
proc ota_vw {layer x y1 y2 {wd 0.4}} {
    set h [expr {$wd / 2.0}]
    ota_paint $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}
# a via, or a stack of vias from metal m to metal n, centred at x y; the metals in between get
# pads of 0.42 um (minimum area)
proc ota_via {x y m n {sx 0.2} {sy 0.2}} {
    for {set k [expr {$m + 1}]} {$k < $n} {incr k} {
        set h [expr {$k == 5 ? 0.5 : 0.21}]
        ota_paint metal$k [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    if {$m == 1} { ota_paint metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] }
    for {set k $m} {$k < $n} {incr k} {
        if {$k == 5} { set s 0.62 } else { set s 0 }
        set hx [expr {max($sx, $s) / 2.0}]; set hy [expr {max($sy, $s) / 2.0}]
        ota_paint via$k [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
}
# a pad of metal k (0.42 um square) with a via up from it
proc ota_pad {layer x y {h 0.21}} {
    ota_paint $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# ---------------------------------------------------------------- devices
proc ota_cell {type params} {
    set p [magic::gencell_defaults $type sg13g2 [dict create {*}$params]]
    set gname ${type}_[magic::get_gencell_hash $p]
    if {[cellname list exists $gname] == 0} {
        set gname [magic::gencell_makecell sg13g2::$type {*}$params]
    }
    return $gname
}
proc ota_place {name cell x y} {
    ota_box $x $y $x $y
    set inst [getcell $cell child 0 0]
    select cell $inst
    identify $name
    select clear
}
# a MOS from the table, the centre of its diffusion at x y; args: generator options (topc, botc ...)
proc ota_dev {name x y args} {
    global ota_table ota_d
    set i [lsearch -exact $ota_table $name]
    lassign [lrange $ota_table [expr {$i + 1}] [expr {$i + 4}]] type w l nf
    set cell [ota_cell sg13_lv_$type [list w $w l $l nf $nf guard 0 doports 0 {*}$args]]
    # the generator centres its cell on the pads too: one row of gate pads moves the diffusion
    # by 0.095 um away from it
    set o [dict merge {topc 1 botc 1} $args]
    set sh [expr {0.095 * ([dict get $o botc] - [dict get $o topc])}]
    ota_place $name $cell $x [expr {$y - $sh}]
    set ota_d($name) [list $x $y $w $l $nf [expr {$l + 0.38}]]
}
# the same, placed by its top (align t) or bottom (align b) diffusion edge
proc ota_devt {name x yt args} {
    global ota_table
    set i [lsearch -exact $ota_table $name]
    set w [lindex $ota_table [expr {$i + 2}]]
    ota_dev $name $x [expr {$yt - $w / 2.0}] {*}$args
}
proc ota_devb {name x yb args} {
    global ota_table
    set i [lsearch -exact $ota_table $name]
    set w [lindex $ota_table [expr {$i + 2}]]
    ota_dev $name $x [expr {$yb + $w / 2.0}] {*}$args
}
# geometry of a placed MOS
proc ota_sx {name i} {   ;# x of source/drain stripe i (0 .. nf, left to right)
    global ota_d; lassign $ota_d($name) x y w l nf p
    return [expr {$x + ($i - $nf / 2.0) * $p}]
}
proc ota_gx {name f} {   ;# x of gate finger f (0 .. nf-1)
    global ota_d; lassign $ota_d($name) x y w l nf p
    return [expr {$x + ($f + 0.5 - $nf / 2.0) * $p}]
}
proc ota_top {name} { global ota_d; lassign $ota_d($name) x y w; return [expr {$y + $w / 2.0}] }
proc ota_bot {name} { global ota_d; lassign $ota_d($name) x y w; return [expr {$y - $w / 2.0}] }
proc ota_gy {name side} {   ;# centre of the gate pads, top (t) or bottom (b)
    global ota_d; lassign $ota_d($name) x y w
    if {$side eq "t"} { return [expr {$y + $w / 2.0 + 0.22}] } else { return [expr {$y - $w / 2.0 - 0.22}] }
}
proc ota_nf {name} { global ota_d; return [lindex $ota_d($name) 4] }
proc ota_left {name} { return [expr {[ota_sx $name 0] - 0.15}] }
proc ota_right {name} { return [expr {[ota_sx $name [ota_nf $name]] + 0.15}] }
# Metal1 bar over the gate pads of fingers f1..f2 on one side
proc ota_gbar {name side {f1 0} {f2 -1}} {
    global ota_d; lassign $ota_d($name) x y w l
    if {$f2 < 0} { set f2 [expr {[ota_nf $name] - 1}] }
    set yc [ota_gy $name $side]
    set hl [expr {max(($l - 0.22) / 2.0 + 0.05, 0.19)}]
    ota_paint metal1 [expr {[ota_gx $name $f1] - $hl}] [expr {$yc - 0.105}] \
        [expr {[ota_gx $name $f2] + $hl}] [expr {$yc + 0.105}]
    # short-gate pads are too small for Metal2's minimum area: lengthen them away from the channel
    if {$l < 0.75} {
        set d [expr {$side eq "t" ? 1 : -1}]
        for {set f $f1} {$f <= $f2} {incr f} {
            set x [ota_gx $name $f]
            ota_paint metal2 [expr {$x - 0.14}] [expr {$yc + $d * 0.145}] [expr {$x + 0.14}] [expr {$yc + $d * 0.4}]
        }
    }
}
# Metal2 of stripe i lengthened by dy beyond the diffusion (narrow devices, minimum area)
proc ota_sext {name i dy} {
    global ota_d; lassign $ota_d($name) x y w
    set sx [ota_sx $name $i]
    if {$dy < 0} { set y0 [expr {$y - $w / 2.0 + 0.03}] } else { set y0 [expr {$y + $w / 2.0 - 0.03}] }
    ota_paint metal2 [expr {$sx - 0.1}] $y0 [expr {$sx + 0.1}] [expr {$y0 + $dy}]
}
# stripes i (a list) run on Metal2 to the line y (a rail), from the end nearest to it
proc ota_sdrop {name stripes y} {
    global ota_d; lassign $ota_d($name) x yc w
    set e [expr {$w / 2.0 - 0.03}]
    foreach i $stripes {
        set sx [ota_sx $name $i]
        if {$y < $yc} { set y0 [expr {$yc - $e}] } else { set y0 [expr {$yc + $e}] }
        ota_paint metal2 [expr {$sx - 0.1}] $y [expr {$sx + 0.1}] $y0
    }
}
# a Metal3 strap at height y across stripes (a list), with a via2 on each
proc ota_strap {name stripes y {wd 0.4} {ext 0}} {
    set xs {}
    foreach i $stripes { set sx [ota_sx $name $i]; lappend xs $sx; ota_via $sx $y 2 3 0.2 [expr {max($wd, 0.2)}] }
    ota_hw metal3 $y [expr {[tcl::mathfunc::min {*}$xs] - $ext}] [expr {[tcl::mathfunc::max {*}$xs] + $ext}] $wd
}
# a net's label on metal at x y; ports get their index in the schematic's order
proc ota_label {name layer x y {index 0}} {
    ota_box $x $y $x $y
    label $name c $layer
    if {$index > 0} { port make $index }
}
proc ota_even {n} { set r {}; for {set i 0} {$i <= $n} {incr i 2} { lappend r $i }; return $r }
proc ota_odd {n} { set r {}; for {set i 1} {$i <= $n} {incr i 2} { lappend r $i }; return $r }
# via2 on stripes (a list) at height y, no strap
proc ota_vias {name stripes y} {
    foreach i $stripes { ota_via [ota_sx $name $i] $y 2 3 }
}
# via2 on the gate pad of finger f (L of 1 um and more), with a Metal3 pad over it
proc ota_gvia {name f side} {
    set x [ota_gx $name $f]; set y [ota_gy $name $side]
    ota_paint metal3 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    ota_via $x $y 2 3
}
# Metal2 from the gate pad of finger f into the channel, down (or up) to y, with a via2 there
proc ota_gchan {name f side y} {
    set x [ota_gx $name $f]; set yp [ota_gy $name $side]
    set ye [expr {$y < $yp ? $y - 0.1 : $y + 0.1}]
    ota_vw metal2 $x $ye $yp 0.2
    ota_via $x $y 2 3
}

# substrate and well taps (with Metal1 and Metal2 over them)
proc ota_ptap {x1 y1 x2 y2 {m2 1}} {
    ota_paint psd $x1 $y1 $x2 $y2
    ota_paint psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    ota_paint metal1 $x1 $y1 $x2 $y2
    if {$m2} {
        ota_paint via1 [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    }
}
proc ota_ntap {x1 y1 x2 y2 {m2 1}} {
    ota_paint nsd $x1 $y1 $x2 $y2
    ota_paint nsc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    ota_paint metal1 $x1 $y1 $x2 $y2
    if {$m2} {
        ota_paint via1 [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    }
}


# ---------------------------------------------------------------- passives
# an rppd array from the table, centred at x y; its segments are 0.98 um apart
proc ota_rarr {name x y} {
    global ota_res ota_r ota_ext
    set i [lsearch -exact $ota_res $name]
    lassign [lrange $ota_res [expr {$i + 1}] [expr {$i + 3}]] w l n
    set cell [ota_cell rppd [list w $w l $l nx $n bar 0 guard 0 doports 0]]
    ota_place $name $cell $x $y
    set p [expr {$w + 0.48}]
    set ota_r($name) [list $x $y $w $l $n $p]
    # EXTBlock (111/0), which Magic does not write for rppd: 0.18 um around the poly
    set hx [expr {($n - 1) * $p / 2.0 + $w / 2.0 + 0.18}]
    set hy [expr {$l / 2.0 + 0.43 + 0.18}]
    lappend ota_ext [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}
proc ota_rx {name k} { global ota_r; lassign $ota_r($name) x y w l n p; return [expr {$x + ($k - ($n - 1) / 2.0) * $p}] }
proc ota_ry {name side} {   ;# centre of the end pads, top (t) or bottom (b)
    global ota_r; lassign $ota_r($name) x y w l
    return [expr {$side eq "t" ? $y + $l / 2.0 + 0.24 : $y - $l / 2.0 - 0.24}]
}
# Metal2 joining the end pads of segment k of a and segment j of b on one side
proc ota_rjoin {a k b j side} {
    global ota_r; set hw [expr {[lindex $ota_r($a) 2] / 2.0 - 0.07}]
    set y1 [ota_ry $a $side]; set y2 [ota_ry $b $side]
    ota_paint metal2 [expr {[ota_rx $a $k] - $hw}] [expr {min($y1, $y2) - 0.14}] \
        [expr {[ota_rx $b $j] + $hw}] [expr {max($y1, $y2) + 0.14}]
}
# the segments of an array in series: tops joined after even segments, bottoms after odd ones
proc ota_rserp {name} {
    global ota_r; set n [lindex $ota_r($name) 4]
    for {set k 0} {$k < $n - 1} {incr k} {
        ota_rjoin $name $k $name [expr {$k + 1}] [expr {$k % 2 ? "b" : "t"}]
    }
}
# a terminal: via2 on the end pad of segment k, with the pad's Metal2 lengthened outward
proc ota_rterm {name k side} {
    global ota_r; set hw [expr {[lindex $ota_r($name) 2] / 2.0 - 0.07}]
    set x [ota_rx $name $k]; set y [ota_ry $name $side]
    set d [expr {$side eq "t" ? 0.45 : -0.45}]
    ota_paint metal2 [expr {$x - $hw}] [expr {$y - 0.14}] [expr {$x + $hw}] [expr {$y + $d}]
    ota_paint metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    ota_via $x $y 2 3
}
# a cap_cmim from the table, centred at x y. e: half-size of the bottom plate; t: the tabs'
# offset from the centre (one unit: the centre)
proc ota_carr {name x y} {
    global ota_caps ota_c
    set i [lsearch -exact $ota_caps $name]
    lassign [lrange $ota_caps [expr {$i + 1}] [expr {$i + 4}]] w l nx ny
    set cell [ota_cell cap_cmim [list w $w l $l nx $nx ny $ny doports 0]]
    ota_place $name $cell $x $y
    if {$nx == 1} { set e [expr {$w / 2.0 + 0.6}]; set t 0.0 } else {
        set e [expr {$w + 1.5}]; set t [expr {0.3 + ($w + 1.2) / 2.0}] }
    set ota_c($name) [list $x $y $e $t]
}
# top plate (TopMetal1) out through the top (t) or bottom (b) edge at x offset dx, down to Metal4
proc ota_ctop {name dx side} {
    global ota_c; lassign $ota_c($name) x y e
    set s [expr {$side eq "t" ? 1 : -1}]
    set xc [expr {$x + $dx}]
    ota_paint metal6 [expr {$xc - 0.82}] [expr {$y + $s * ($e - 1.0)}] [expr {$xc + 0.82}] [expr {$y + $s * ($e + 2.4)}]
    set yv [expr {$y + $s * ($e + 1.8)}]
    ota_via $xc $yv 4 6 0.62 0.62
    return [list $xc $yv]
}
# bottom plate (Metal5) out through an edge at x offset dx, down to Metal4
proc ota_cbot {name dx side} {
    global ota_c; lassign $ota_c($name) x y e
    set s [expr {$side eq "t" ? 1 : -1}]
    set xc [expr {$x + $dx}]
    ota_paint metal5 [expr {$xc - 0.5}] [expr {$y + $s * ($e - 0.5)}] [expr {$xc + 0.5}] [expr {$y + $s * ($e + 1.5)}]
    set yv [expr {$y + $s * ($e + 1.0)}]
    ota_via $xc $yv 4 5 0.4 0.4
    return [list $xc $yv]
}

# ---------------------------------------------------------------- start the cell
set ota_units [units]
units microns
load amidcoc_ota

# ---------------------------------------------------------------- placement
# VSS rail A: y 0 .. 2
set ota_yA 0.0
# R1: IBN row, tops at 8.5, gates on top, sources dropped to rail A
set ota_y1 8.5
ota_devt XMT     0.0   $ota_y1 botc 0
ota_devt XMBLR -23.86  $ota_y1 botc 0
ota_devt XMB    18.36  $ota_y1 botc 0
ota_devt XMBLP -32.54  $ota_y1 botc 0
ota_devt XMBLN  32.54  $ota_y1 botc 0
ota_devt XMSP  -41.93  $ota_y1 botc 0
ota_devt XMSN   41.93  $ota_y1 botc 0

# R2: pair row, centre y 17, gates on both sides (VIP on top, VIM below)
set ota_y2 17.0
ota_dev PAIR    0.0   $ota_y2
ota_dev XMGP  -28.44  $ota_y2 botc 0
ota_dev XMGN   28.44  $ota_y2 botc 0
ota_dev XMGR   31.12  $ota_y2 botc 0
ota_dev XMQP  -40.5   $ota_y2 botc 0
ota_dev XMQN   40.5   $ota_y2 botc 0

# R3: nMOS cascodes, bottoms at 25.85, gates below
set ota_y3 25.85
ota_devb XMCP  -14.22 $ota_y3 topc 0
ota_devb XMRC    0.0  $ota_y3 topc 0
ota_devb XMCN   14.22 $ota_y3 topc 0
ota_devb XMSD  -36.0  $ota_y3 botc 0

# R4: pMOS cascodes, bottoms at 39.2, gates below (VPC)
set ota_y4 39.2
ota_devb XMPCP -14.22 $ota_y4 topc 0
ota_devb XMPD   -4.5  $ota_y4 botc 0
ota_devb XMPGC   0.0  $ota_y4 topc 0
ota_devb XMPCN  14.22 $ota_y4 topc 0
ota_devb XMGLP -24.0  $ota_y4 botc 0
ota_devb XMGLR   4.5  $ota_y4 botc 0
ota_devb XMGLN  24.0  $ota_y4 botc 0

# R5: loads and output pMOS, tops at 52, gates below, sources up to the VDD rail
set ota_y5 52.0
ota_devt XMLP  -14.22 $ota_y5 topc 0
ota_devt XMPG    0.0  $ota_y5 topc 0
ota_devt XMLN   14.22 $ota_y5 topc 0
ota_devt XMOP  -27.5  $ota_y5 topc 0
ota_devt XMON   27.5  $ota_y5 topc 0

# R6: CMFB and bias pMOS, tops at 62, gates on top, sources down to the VDD rail
set ota_y6 62.0
ota_devt XMSLD -22.26 $ota_y6 botc 0
ota_devt XMSLM -12.38 $ota_y6 botc 0
ota_devt XMGD   -1.8  $ota_y6 botc 0
ota_devt XMPM    8.63 $ota_y6 botc 0
ota_devt XMPR   11.01 $ota_y6 botc 0
ota_devt XMSLS  13.94 $ota_y6 botc 0

# R7: CMFB and slow-path nMOS, bottoms at 66, gates below, sources up to VSS rail B
set ota_y7 67.0
ota_devb XMCS   -3.0  $ota_y7 topc 0
ota_devb XMCR    3.0  $ota_y7 topc 0
ota_devb XMCTS  -7.57 $ota_y7 topc 0
ota_devb XMCTR   7.57 $ota_y7 topc 0
ota_devb XMSLA -14.44 $ota_y7 topc 0
ota_devb XMSLB  14.44 $ota_y7 topc 0
ota_devb XMSLT -24.81 $ota_y7 topc 0
ota_devb XMSLK  21.31 $ota_y7 topc 0
ota_devb XMGS   24.69 $ota_y7 topc 0
ota_devb XMBP   28.07 $ota_y7 topc 0

# ---------------------------------------------------------------- rails, taps and wells
set ota_xr 50.0
# VSS rail A (substrate tie, Metal1 and Metal2)
ota_ptap -$ota_xr 0.3 $ota_xr 1.7
ota_paint metal2 -$ota_xr 0.0 $ota_xr 2.0
# ties beside the pair (they also take the dummies' gates)
ota_ptap -26.6 12.0 -25.6 22.0
ota_ptap  25.6 12.0  26.6 22.0
# tie above the cascodes
ota_ptap -26.6 34.0 26.6 34.8 0
# NWell over R4 .. R6
ota_paint nwell -33.0 35.6 33.0 63.0
ota_ntap -32.6 36.4 32.6 37.2 0
ota_ntap -32.6 53.6 32.6 55.4
ota_paint metal2 -32.6 53.5 32.6 55.5
# VSS rail B
ota_ptap -$ota_xr 78.1 $ota_xr 79.9
ota_paint metal2 -$ota_xr 78.0 $ota_xr 80.0


# ---------------------------------------------------------------- wiring, R1 .. R3
# A/B/R units of the pair row, left to right; unit k holds fingers 2k+1 and 2k+2 around drain
# stripe 2k+2. A = XM1 (CASP, VIP), B = XM2 (CASN, VIM), R = XMRP (VIP) and XMRN (VIM) on REFC.
set ota_units {A B B A A B B A R A B B A A B B A}
set ota_dA {}; set ota_dB {}; set ota_gP {}; set ota_gM {}
for {set k 0} {$k < 17} {incr k} {
    set u [lindex $ota_units $k]
    set f1 [expr {2 * $k + 1}]; set f2 [expr {2 * $k + 2}]
    switch $u {
        A { lappend ota_dA $f2; lappend ota_gP $f1 $f2 }
        B { lappend ota_dB $f2; lappend ota_gM $f1 $f2 }
        R { lappend ota_gP $f1; lappend ota_gM $f2 }
    }
}
set ota_tailS [concat 0 [ota_odd 36] 36]

# R1: IBN bar over the top pads, sources down to rail A
set y [ota_gy XMT t]
ota_paint metal1 [expr {[ota_gx XMSP 0] - 0.44}] [expr {$y - 0.105}] [expr {[ota_gx XMSN 9] + 0.44}] [expr {$y + 0.105}]
ota_sdrop XMT  [ota_even 23] 1.0
ota_sdrop XMSP [ota_even 10] 1.0
ota_sdrop XMSN [ota_even 10] 1.0
ota_sdrop XMBLP {0} 1.0
ota_sdrop XMBLN {1} 1.0
ota_sdrop XMBLR {0} 1.0
ota_sdrop XMB   {0} 1.0
# XMB: drain to its gate
ota_gvia XMB 0 t
ota_vias XMB {1} 7.8
ota_paint metal3 [expr {[ota_gx XMB 0] - 0.2}] 7.6 [expr {[ota_sx XMB 1] + 0.2}] [expr {[ota_gy XMB t] + 0.15}]

# TAIL: XMT drains, two straps, up to the pair's sources on M4
ota_strap XMT [ota_odd 23] 5.0 0.6
ota_strap XMT [ota_odd 23] 7.0 0.6
set ota_xTail {-14.0 -9.0 -3.5 3.5 9.0 14.0}
# pair row straps
ota_hw metal3 12.8 [ota_sx XMGP 0] [ota_sx XMGR 1] 0.6
ota_hw metal3 21.2 [ota_sx XMGP 0] [ota_sx XMGR 1] 0.6
foreach yy {12.8 21.2} {
    foreach i $ota_tailS { ota_via [ota_sx PAIR $i] $yy 2 3 0.2 0.6 }
    ota_via [ota_sx XMGP 0] $yy 2 3 0.2 0.6
    ota_via [ota_sx XMGN 1] $yy 2 3 0.2 0.6
    ota_via [ota_sx XMGR 1] $yy 2 3 0.2 0.6
}
foreach x $ota_xTail {
    ota_vw metal4 $x 5.0 21.2 0.6
    foreach yy {5.0 7.0 12.8 21.2} { ota_via $x $yy 3 4 0.4 0.4 }
}
# pair drains
ota_hw metal3 15.0 [ota_gx XMGP 0] [ota_sx PAIR 34] 0.6
foreach i $ota_dA { ota_via [ota_sx PAIR $i] 15.0 2 3 0.2 0.6 }
ota_hw metal3 17.0 [ota_sx PAIR 2] [ota_gx XMGN 0] 0.6
foreach i $ota_dB { ota_via [ota_sx PAIR $i] 17.0 2 3 0.2 0.6 }
ota_hw metal3 19.0 [ota_sx XMBLR 1] [ota_gx XMGR 0] 0.6
ota_via [ota_sx PAIR 18] 19.0 2 3 0.2 0.6
# boosters' gates through their channels
ota_gchan XMGP 0 t 15.0
ota_gchan XMGN 0 t 17.0
ota_gchan XMGR 0 t 19.0
# pair gates: VIP on the top pads, VIM on the bottom pads
ota_hw metal3 [ota_gy PAIR t] [ota_gx PAIR 1] [ota_gx PAIR 34] 0.3
foreach f $ota_gP { ota_via [ota_gx PAIR $f] [ota_gy PAIR t] 2 3 }
ota_hw metal3 [ota_gy PAIR b] [ota_gx PAIR 1] [ota_gx PAIR 34] 0.3
foreach f $ota_gM { ota_via [ota_gx PAIR $f] [ota_gy PAIR b] 2 3 }
# dummies: gate, source and drain on TAIL
foreach f {0 35} {
    ota_gvia PAIR $f t
    ota_vw metal3 [ota_gx PAIR $f] 21.2 [ota_gy PAIR t] 0.3
}

# VSS spines (M4) from rail A to rail B, through the ties beside the pair and above the cascodes
foreach x {-26.1 26.1} {
    ota_vw metal4 $x 0.6 79.4 0.6
    ota_via $x 1.0 2 4 0.4 0.4
    ota_via $x 79.0 2 4 0.4 0.4
    ota_via $x 34.4 1 4 0.4 0.4
}
ota_via -26.1 18.0 1 4 0.4 0.4
ota_via 26.1 15.0 1 4 0.4 0.4

# R2 output sink cascodes: SINKP/SINKN down to the sinks, VOP/VOM straps, VSC on the gates
foreach {q s xs} {XMQP XMSP {-44.0 -38.5} XMQN XMSN {44.0 38.5}} {
    ota_strap $q [ota_even 10] 15.0 0.6
    ota_strap $s [ota_odd 10] 6.0 0.6
    foreach x $xs {
        ota_vw metal4 $x 6.0 15.0 0.6
        ota_via $x 6.0 3 4 0.4 0.4
        ota_via $x 15.0 3 4 0.4 0.4
    }
    ota_strap $q [ota_odd 10] 18.8 0.6
    ota_gbar $q t
}
# bleeds: drains up on M4 (CASP, CASN to the cascodes' source straps, REFC to the pair's strap)
foreach {b i} {XMBLP 1 XMBLN 0 XMBLR 1} {
    set x [ota_sx $b $i]
    ota_via $x 8.0 2 4 0.2 0.2
}
ota_vw metal4 [ota_sx XMBLP 1] 8.0 27.0 0.6
ota_vw metal4 [ota_sx XMBLN 0] 8.0 27.0 0.6
ota_vw metal4 [ota_sx XMBLR 1] 8.0 19.0 0.6
ota_via [ota_sx XMBLR 1] 19.0 3 4 0.4 0.4

# R3 cascodes
ota_strap XMCP [ota_even 16] 27.0 0.6
ota_strap XMCN [ota_even 16] 27.0 0.6
ota_hw metal3 27.0 [ota_sx XMBLP 1] [ota_sx XMCP 16] 0.6
ota_hw metal3 27.0 [ota_sx XMCN 0] [ota_sx XMBLN 0] 0.6
ota_via [ota_sx XMBLP 1] 27.0 3 4 0.4 0.4
ota_via [ota_sx XMBLN 0] 27.0 3 4 0.4 0.4
foreach x {-21.4 -11.5 -6.2} {
    ota_vw metal4 $x 15.0 27.0 0.6
    ota_via $x 15.0 3 4 0.4 0.4
    ota_via $x 27.0 3 4 0.4 0.4
    ota_vw metal4 [expr {-$x}] 17.0 27.0 0.6
    ota_via [expr {-$x}] 17.0 3 4 0.4 0.4
    ota_via [expr {-$x}] 27.0 3 4 0.4 0.4
}
ota_strap XMCP [ota_odd 16] 32.2 0.6
ota_strap XMCN [ota_odd 16] 32.2 0.6
ota_gbar XMCP b
ota_gbar XMCN b
ota_gbar XMRC b
# XMRC: sources REFC (from the pair's REFC strap), drain GATE
ota_strap XMRC {0 2} 27.0 0.6
ota_vw metal4 -1.0 19.0 27.0 0.6
ota_via -1.0 19.0 3 4 0.4 0.4
ota_via -1.0 27.0 3 4 0.4 0.4
ota_strap XMRC {1} 31.0 0.6
ota_hw metal3 31.0 [ota_sx XMRC 1] 2.0 0.6

# BOOSTP / BOOSTN: booster drain up to the cascode gates and on to the booster loads (R4)
foreach {g c l sg sl fc} {XMGP XMCP XMGLP 1 1 0 XMGN XMCN XMGLN 0 0 15} {
    set x [ota_sx $g $sg]
    ota_via $x 13.8 2 4 0.2 0.2
    ota_pad metal3 $x 13.8
    ota_vw metal4 $x 13.8 [ota_gy $c b] 0.6
    ota_via $x [ota_gy $c b] 3 4 0.4 0.4
    set xl [ota_sx $l $sl]
    ota_hw metal3 [ota_gy $c b] $x $xl 0.3
    ota_gvia $c $fc b
    ota_via $xl [ota_gy $c b] 3 4 0.4 0.4
    ota_vw metal4 $xl [ota_gy $c b] [expr {[ota_bot $l] + 0.25}] 0.6
    ota_via $xl [expr {[ota_bot $l] + 0.25}] 2 4 0.2 0.2
}
# BOOSTR: XMGR drain to the XMRC gate and the load XMGLR
set x [ota_sx XMGR 0]
ota_via $x 13.8 2 4 0.2 0.2
ota_pad metal3 $x 13.8
ota_vw metal4 $x 13.8 24.5 0.6
ota_via $x 24.5 3 4 0.4 0.4
set xl [ota_sx XMGLR 0]
ota_hw metal3 24.5 [ota_gx XMRC 1] $x 0.3
ota_vw metal3 [ota_gx XMRC 1] 24.5 [ota_gy XMRC b] 0.3
ota_gvia XMRC 1 b
ota_via $xl 24.5 3 4 0.4 0.4
ota_vw metal4 $xl 24.5 [expr {[ota_bot XMGLR] + 0.25}] 0.6
ota_via $xl [expr {[ota_bot XMGLR] + 0.25}] 2 4 0.2 0.2


# ---------------------------------------------------------------- wiring, R4 .. R7
# R4: pMOS cascodes. FIRSTP/FIRSTN drains up from the nMOS cascodes, LOADP/LOADN sources
ota_gbar XMPCP b
ota_gbar XMPGC b
ota_gbar XMPCN b
set y [ota_gy XMPCP b]
ota_paint metal1 [expr {[ota_sx XMPCP 0] - 0.6}] [expr {$y - 0.105}] [expr {[ota_sx XMPCN 16] + 0.6}] [expr {$y + 0.105}]
foreach {c n xs} {XMCP XMPCP {-20.0 -14.22 -8.5} XMCN XMPCN {20.0 14.22 8.5}} {
    ota_strap $n [ota_odd 16] 41.0 0.6
    ota_strap $n [ota_even 16] 45.2 0.6
    foreach x $xs {
        ota_vw metal4 $x 32.2 41.0 0.6
        ota_via $x 32.2 3 4 0.4 0.4
        ota_via $x 41.0 3 4 0.4 0.4
    }
}
# XMPGC: sources LOADREF, drain GATE (to the GATE spine at x = 2)
ota_strap XMPGC {0 2} 45.2 0.6
ota_strap XMPGC {1} 41.0 0.6
ota_hw metal3 41.0 [ota_sx XMPGC 1] 2.0 0.6
# XMPD: VPC diode, gate on top; its source and the booster loads' sources down to the VDD tap
ota_gvia XMPD 0 t
ota_vias XMPD {1} 39.6
ota_paint metal3 [expr {[ota_gx XMPD 0] - 0.2}] 39.45 [expr {[ota_sx XMPD 1] + 0.15}] [expr {[ota_gy XMPD t] + 0.15}]
ota_via -3.0 $y 1 3
ota_hw metal3 39.6 [ota_sx XMPD 1] -3.0 0.3
ota_vw metal3 -3.0 $y 39.6 0.3
foreach {d i} {XMPD 0 XMGLP 0 XMGLR 1 XMGLN 1} {
    ota_sdrop $d [list $i] 36.6
    ota_via [ota_sx $d $i] 36.8 1 2
}
# VDD tap strip to the VDD rail at both ends
foreach x {-32.2 32.2} {
    ota_vw metal2 $x 36.8 54.5 0.4
    ota_via $x 36.8 1 2 0.2 0.2
}
# VPC from XMBP (R7) down the right side to the cascode gate bar
set xv [expr {[ota_sx XMPCN 16] + 0.6}]
ota_via $xv $y 1 3
ota_vw metal3 $xv 38.3 $y 0.3
set xb [ota_sx XMBP 0]
ota_hw metal3 38.3 $xv $xb 0.3
ota_via $xb 38.3 3 4 0.4 0.4
ota_vw metal4 $xb 38.3 68.25 0.6
ota_via $xb 68.25 2 4 0.2 0.2
foreach {d i} {XMGLP 1 XMGLN 0 XMGLR 0} { ota_sext $d $i -0.3 }
# booster loads' gates: BOOSTB on Metal5 across R4
set yg [ota_gy XMGLP t]
foreach d {XMGLP XMGLR XMGLN} {
    ota_gvia $d 0 t
    ota_via [ota_gx $d 0] $yg 3 5 0.4 0.4
}
ota_hw metal5 $yg [ota_gx XMGLP 0] [ota_gx XMGLN 0] 0.6
ota_via -1.5 $yg 4 5 0.4 0.4
ota_vw metal4 -1.5 $yg 64.85 0.6

# R5: loads and output pMOS; sources up to the VDD rail
ota_sdrop XMLP [ota_even 16] 54.5
ota_sdrop XMLN [ota_even 16] 54.5
ota_sdrop XMPG {0 2} 54.5
ota_sdrop XMOP [ota_even 6] 54.5
ota_sdrop XMON [ota_even 6] 54.5
foreach {n l xs} {XMPCP XMLP {-20.0 -14.22 -8.5} XMPCN XMLN {20.0 14.22 8.5}} {
    ota_strap $l [ota_odd 16] 49.6 0.6
    foreach x $xs {
        ota_vw metal4 $x 45.2 49.6 0.6
        ota_via $x 45.2 3 4 0.4 0.4
        ota_via $x 49.6 3 4 0.4 0.4
    }
}
# GATE bar over the loads and XMPG, reached from the GATE spine
ota_gbar XMLP b
ota_gbar XMPG b
ota_gbar XMLN b
set y [ota_gy XMLP b]
ota_paint metal1 [ota_gx XMLP 0] [expr {$y - 0.105}] [ota_gx XMLN 15] [expr {$y + 0.105}]
ota_via 2.0 $y 1 4
# LOADREF
ota_strap XMPG {1} 49.6 0.6
ota_hw metal3 49.6 [ota_sx XMPG 1] 0.88 0.6
ota_vw metal4 0.88 45.2 49.6 0.6
ota_via 0.88 45.2 3 4 0.4 0.4
ota_via 0.88 49.6 3 4 0.4 0.4
# GATE spine: XMRC (R3), XMPGC (R4), the load bar (R5), R6 and R7
ota_vw metal4 2.0 31.0 71.5 0.4
foreach yy {31.0 41.0 62.9 67.5 71.5} { ota_via 2.0 $yy 3 4 0.4 0.4 }
# output pMOS: FIRSTP/FIRSTN on the gates from the cascode drain strap, VOP/VOM drain straps
foreach {o n s} {XMOP XMPCP -1 XMON XMPCN 1} {
    ota_gbar $o b
    set yo [ota_gy $o b]
    if {$s < 0} { set xe [expr {[ota_sx $o 6] + 0.6}]; set xf [ota_sx $n 0] } else { set xe [expr {[ota_sx $o 0] - 0.6}]; set xf [ota_sx $n 16] }
    set x0 [expr {$s < 0 ? [ota_gx $o 0] - 0.19 : [ota_gx $o 5] + 0.19}]
    ota_paint metal1 $x0 [expr {$yo - 0.105}] $xe [expr {$yo + 0.105}]
    ota_via $xe $yo 1 3
    ota_hw metal3 41.0 $xf $xe 0.6
    ota_vw metal3 $xe 41.0 $yo 0.3
    ota_strap $o [ota_odd 6] 47.0 0.6
}

# R6: sources down to the VDD rail
ota_sdrop XMSLD {0} 54.5
ota_sdrop XMSLM {0} 54.5
ota_sdrop XMGD  {0} 54.5
ota_sdrop XMPM  {1} 54.5
ota_sdrop XMPR  {1} 54.5
# SLOWD: XMSLD diode, the mirror's gate bar, up to XMSLA's drain
ota_gbar XMSLD t
ota_gbar XMSLM t
set y [ota_gy XMSLD t]
ota_paint metal1 [ota_gx XMSLD 0] [expr {$y - 0.105}] [ota_gx XMSLM 0] [expr {$y + 0.105}]
ota_via -18.6 $y 2 3
ota_vias XMSLD {1} 61.5
ota_paint metal3 -18.8 61.35 [expr {[ota_sx XMSLD 1] + 0.2}] [expr {$y + 0.15}]
ota_via -18.3 61.8 3 4 0.4 0.4
ota_vw metal4 -18.3 61.8 74.5 0.6
# BOOSTB diode XMGD
ota_gvia XMGD 0 t
ota_vias XMGD {1} 61.0
ota_paint metal3 -1.7 60.85 [expr {[ota_sx XMGD 1] + 0.2}] [expr {[ota_gy XMGD t] + 0.15}]
ota_via -1.5 [ota_gy XMGD t] 3 4 0.4 0.4
# REFD: XMPR diode and XMPM's gate
ota_gbar XMPM t
ota_gbar XMPR t
set y [ota_gy XMPM t]
ota_paint metal1 [expr {[ota_gx XMPM 0] - 0.19}] [expr {$y - 0.105}] [expr {[ota_gx XMPR 0] + 0.19}] [expr {$y + 0.105}]
ota_via 9.82 $y 1 4
ota_vias XMPR {0} 61.0
ota_hw metal3 61.0 9.82 [ota_sx XMPR 0] 0.3
ota_vw metal3 9.82 61.0 $y 0.3
ota_vw metal4 9.82 $y 64.2 0.4
ota_via 9.82 64.2 3 4 0.4 0.4
# GATE from XMPM and XMSLS drains to the GATE track
foreach {d i yv} {XMPM 0 60.0 XMSLS 1 60.5} {
    set x [ota_sx $d $i]
    ota_via $x $yv 2 4 0.2 0.2
    ota_vw metal4 $x $yv 62.9 0.4
    ota_via $x 62.9 3 4 0.4 0.4
}
# XMSLS: gate SLOWO, source SLOWS
ota_gvia XMSLS 0 t
ota_via [ota_gx XMSLS 0] [ota_gy XMSLS t] 3 4 0.4 0.4
ota_vw metal4 [ota_gx XMSLS 0] [ota_gy XMSLS t] 74.5 0.4
# SLOWO from the mirror XMSLM
set x [ota_sx XMSLM 1]
ota_via $x 61.5 2 4 0.2 0.2
ota_vw metal4 $x 61.5 63.55 0.4
ota_via $x 63.55 3 4 0.4 0.4
ota_via [ota_gx XMSLS 0] 63.55 3 4 0.4 0.4

# channel tracks between R6 and R7 (Metal3)
ota_hw metal3 62.9 2.0 [ota_sx XMSLS 1] 0.3
ota_hw metal3 63.55 [ota_sx XMSLM 1] [ota_gx XMSLS 0] 0.3
ota_hw metal3 64.2 3.0 9.82 0.3
ota_hw metal3 64.85 -1.5 [ota_sx XMGS 0] 0.3
ota_hw metal3 65.5 [ota_gx XMSLT 0] [ota_gx XMBP 0] 0.3
ota_via -1.5 64.85 3 4 0.4 0.4

# R7
foreach {d i} {XMCTS 0 XMCTR 1 XMSLT 0 XMSLK 1 XMGS 1 XMBP 1} { ota_sdrop $d [list $i] 79.0 }
# IBN: pads down to the IBN track
ota_gbar XMSLK b
ota_gbar XMGS b
ota_gbar XMBP b
ota_gbar XMCTS b
ota_gbar XMCTR b
ota_gbar XMSLT b
set y [ota_gy XMSLK b]
ota_paint metal1 [ota_gx XMSLK 0] [expr {$y - 0.105}] [ota_gx XMBP 0] [expr {$y + 0.105}]
foreach d {XMCTS XMCTR XMSLT XMSLK} {
    ota_gvia $d 0 b
    ota_vw metal3 [ota_gx $d 0] 65.5 $y 0.3
}
# IBN up from XMB (R1)
ota_via [ota_gx XMB 0] [ota_gy XMB t] 3 4 0.4 0.4
ota_vw metal4 [ota_gx XMB 0] [ota_gy XMB t] 65.5 0.4
ota_via [ota_gx XMB 0] 65.5 3 4 0.4 0.4
# SENSET and REFT
ota_strap XMCTS {1} 68.5 0.6
ota_strap XMCS {0 2} 68.5 0.6
ota_hw metal3 68.5 [ota_sx XMCTS 1] [ota_sx XMCS 0] 0.6
ota_strap XMCR {0 2} 68.5 0.6
ota_strap XMCTR {0} 68.5 0.6
ota_hw metal3 68.5 [ota_sx XMCR 2] [ota_sx XMCTR 0] 0.6
# GATE: XMCS drain and XMSLK drain
ota_strap XMCS {1} 71.5 0.6
ota_hw metal3 71.5 [ota_sx XMCS 1] 2.0 0.6
ota_vias XMSLK {0} 67.5
ota_hw metal3 67.5 [ota_sx XMSLK 0] 2.0 0.3
# REFD: XMCR drain
ota_vw metal4 3.0 64.2 73.0 0.4
ota_via 3.0 64.2 3 4 0.4 0.4
ota_via 3.0 73.0 2 4 0.2 0.2
# BOOSTB: XMGS drain down to its track
set x [ota_sx XMGS 0]
ota_via $x 68.25 2 4 0.2 0.2
ota_vw metal4 $x 64.85 68.25 0.4
ota_via $x 64.85 3 4 0.4 0.4
# SLOWT
ota_strap XMSLA {0 2} 70.0 0.6
ota_strap XMSLB {0 2} 70.0 0.6
ota_hw metal3 70.0 [ota_sx XMSLT 1] [ota_sx XMSLB 2] 0.6
ota_vias XMSLT {1} 67.5
ota_vw metal3 [ota_sx XMSLT 1] 67.5 70.0 0.3
# SLOWD and SLOWO drains
ota_strap XMSLA {1} 74.5 0.6
ota_hw metal3 74.5 -18.3 [ota_sx XMSLA 1] 0.6
ota_via -18.3 74.5 3 4 0.4 0.4
ota_strap XMSLB {1} 74.5 0.6
ota_hw metal3 74.5 [ota_gx XMSLS 0] [ota_sx XMSLB 1] 0.6
ota_via [ota_gx XMSLS 0] 74.5 3 4 0.4 0.4
# gates going up: SENSEG (XMCS), VCM (XMCR, XMSLB), SLOWG (XMSLA)
ota_gbar XMCS b
ota_gbar XMCR b
ota_gbar XMSLA b
ota_gbar XMSLB b
foreach {d f} {XMCS 0 XMCR 1 XMSLA 1 XMSLB 0} {
    set x [ota_gx $d $f]; set y [ota_gy $d b]
    ota_via $x $y 2 4 0.2 0.2
    ota_vw metal4 $x $y 81.0 0.4
}


# ---------------------------------------------------------------- passives and their wiring
set ota_ext {}
# lower left: VSC bias resistors
ota_rarr XRSC -67.0 10.54
ota_rarr XRSB -59.0 13.0
ota_rserp XRSC
ota_rserp XRSB
ota_paint metal2 -69.0 0.0 -50.0 2.0
ota_rterm XRSC 0 b
ota_paint metal2 [expr {[ota_rx XRSC 0] - 0.18}] 1.0 [expr {[ota_rx XRSC 0] + 0.18}] [ota_ry XRSC b]
ota_rterm XRSC 3 b
ota_rterm XRSB 0 b
ota_rterm XRSB 9 b
# VDD to XRSB down the left VDD spine; VSC and SCR up on Metal4 and across on Metal3
foreach x {-49.5 49.5} {
    ota_paint metal2 [expr {$x < 0 ? $x - 0.3 : 32.6}] 53.5 [expr {$x < 0 ? -32.6 : $x + 0.3}] 55.5
    ota_via $x 54.5 2 4 0.4 0.4
}
ota_vw metal4 -49.5 [ota_ry XRSB b] 54.5 0.6
ota_hw metal3 [ota_ry XRSB b] [ota_rx XRSB 9] -49.5 0.4
ota_via -49.5 [ota_ry XRSB b] 3 4 0.4 0.4
foreach {x yl} [list [ota_rx XRSC 3] 23.8 [ota_rx XRSB 0] 23.0] {
    ota_via $x [ota_ry XRSB b] 3 4 0.4 0.4
    ota_vw metal4 $x [ota_ry XRSB b] $yl 0.4
    ota_via $x $yl 3 4 0.4 0.4
}
# SCR to the source of XMSD
set x [ota_sx XMSD 0]
ota_hw metal3 23.8 [ota_rx XRSC 3] $x 0.3
ota_vw metal3 $x 23.8 26.3 0.3
ota_vias XMSD {0} 26.3
# VSC: XMSD diode, XMQP/XMQN gates (Metal5 across the core), XRSB
ota_hw metal3 23.0 [ota_rx XRSB 0] -34.29 0.3
ota_gvia XMSD 0 t
ota_vias XMSD {1} 27.5
ota_paint metal3 [expr {[ota_gx XMSD 0] - 0.15}] 27.35 -34.14 27.65
ota_vw metal3 [ota_gx XMSD 0] 27.5 [ota_gy XMSD t] 0.3
foreach q {XMQP XMQN} {
    set f [expr {$q eq "XMQP" ? 9 : 0}]
    set x [ota_gx $q $f]
    ota_gvia $q $f t
    ota_vw metal3 $x [ota_gy $q t] 27.5 0.3
    ota_via $x 24.0 3 5 0.4 0.4
}
ota_hw metal5 24.0 [ota_gx XMQP 9] [ota_gx XMQN 0] 0.6

# VOP / VOM: the output straps joined on Metal4 beside the core, out to the Miller and sense networks
foreach {s q o} {-1 XMQP XMOP 1 XMQN XMON} {
    set xv [expr {$s * 33.0}]
    ota_hw metal3 18.8 [expr {$s < 0 ? [ota_sx $q 9] : [ota_sx $q 1]}] $xv 0.6
    ota_hw metal3 47.0 [expr {$s < 0 ? [ota_sx $o 1] : [ota_sx $o 5]}] $xv 0.6
    ota_vw metal4 $xv 18.8 65.0 0.6
    foreach yy {18.8 47.0 65.0} { ota_via $xv $yy 3 4 0.4 0.4 }
}
# Miller branches: XRZP/XRZN from FIRSTP/FIRSTN to the top plates (ZEROP/ZERON)
foreach {s rz cm rs cs} {-1 XRZP XCMP XRSP XCSP 1 XRZN XCMN XRSN XCSN} {
    ota_rarr $rz [expr {$s * 46.0}] 46.0
    ota_carr $cm [expr {$s * 72.0}] 44.0
    ota_carr $cs [expr {$s * 76.0}] 73.0
    ota_rarr $rs [expr {$s * 63.5}] 90.75
    lassign $ota_c($cm) cx cy ce ct
    # FIRSTP/FIRSTN
    ota_hw metal3 41.0 [expr {$s * 24.26}] [expr {$s * 46.0}] 0.6
    ota_rterm $rz 0 b
    ota_vw metal3 [expr {$s * 46.0}] 41.0 [ota_ry $rz b] 0.4
    # ZEROP/ZERON: resistor top, Metal4 up, Metal5 across to the top plate
    ota_rterm $rz 0 t
    ota_via [expr {$s * 46.0}] [ota_ry $rz t] 3 4 0.4 0.4
    lassign [ota_ctop $cm [expr {-$s * $ct}] t] xz yz
    ota_vw metal4 [expr {$s * 46.0}] [ota_ry $rz t] $yz 0.6
    ota_via [expr {$s * 46.0}] $yz 4 5 0.4 0.4
    ota_hw metal5 $yz $xz [expr {$s * 46.0}] 1.0
    # VOP/VOM: bottom plates, the sense resistor's lower end, along Metal3 at 65
    lassign [ota_cbot $cm [expr {$s * $ct}] t] xb yb
    ota_via $xb 65.0 3 4 0.4 0.4
    ota_vw metal4 $xb $yb 65.0 0.62
    lassign [ota_cbot $cs 0.0 b] xs ys
    ota_vw metal4 $xs $ys 65.0 0.62
    ota_via $xs 65.0 3 4 0.4 0.4
    ota_hw metal3 65.0 $xb [expr {$s * 33.0}] 0.6
    ota_rserp $rs
    set k0 [expr {$s < 0 ? 0 : 8}]; set k1 [expr {$s < 0 ? 8 : 0}]
    ota_rterm $rs $k0 b
    ota_vw metal3 [ota_rx $rs $k0] 65.0 [ota_ry $rs b] 0.3
    # SENSE: the resistor's top end and the sense capacitor's top plate, to the SENSE line
    ota_rterm $rs $k1 t
    ota_vw metal3 [ota_rx $rs $k1] [ota_ry $rs t] 114.0 0.3
    lassign [ota_ctop $cs 0.0 t] xt yt
    ota_vw metal4 $xt $yt 114.0 0.62
    ota_via $xt 114.0 3 4 0.4 0.4
}
ota_hw metal3 114.0 -76.0 76.0 0.6

# top block: slow-path resistor, gate resistor, CMFB degeneration, slow source resistor, slow cap
ota_rarr XRSL  -27.0 102.5
ota_rarr XRSG   -0.5 86.6
ota_rarr XRDGA   5.0 102.5
ota_rarr XRDGB  10.94 102.5
ota_rarr XRSLS  14.0 97.59
ota_carr XCSL   37.0 104.5
ota_rserp XRSL
ota_rserp XRDGA
ota_rserp XRDGB
ota_rjoin XRDGA 5 XRDGB 0 b
ota_rserp XRSLS
# SLOWG and SENSEG along Metal3 at 81.5
ota_rterm XRSL 0 b
ota_rterm XRSL 49 b
ota_rterm XRSG 0 b
ota_rterm XRSG 0 t
ota_hw metal3 81.5 [ota_rx XRSL 0] [ota_gx XMSLA 1] 0.3
ota_vw metal3 [ota_rx XRSL 0] 81.5 [ota_ry XRSL b] 0.3
ota_via [ota_gx XMSLA 1] 81.5 3 4 0.4 0.4
ota_hw metal3 81.5 [ota_gx XMCS 0] [ota_rx XRSG 0] 0.3
ota_vw metal3 [ota_rx XRSL 49] 81.5 [ota_ry XRSL b] 0.3
ota_vw metal3 [ota_rx XRSG 0] 81.5 [ota_ry XRSG b] 0.3
ota_via [ota_gx XMCS 0] 81.5 3 4 0.4 0.4
# SENSE: XRSG top up to the SENSE line
ota_via [ota_rx XRSG 0] [ota_ry XRSG t] 3 4 0.4 0.4
ota_vw metal4 [ota_rx XRSG 0] [ota_ry XRSG t] 114.0 0.6
ota_via [ota_rx XRSG 0] 114.0 3 4 0.4 0.4
# SENSET and REFT to XRDG
ota_rterm XRDGA 0 b
ota_rterm XRDGB 1 b
ota_via -1.5 68.5 3 4 0.4 0.4
ota_vw metal4 -1.5 68.5 83.5 0.4
ota_via -1.5 83.5 3 4 0.4 0.4
ota_hw metal3 83.5 -1.5 [ota_rx XRDGA 0] 0.3
ota_vw metal3 [ota_rx XRDGA 0] [ota_ry XRDGA b] 83.5 0.3
ota_via 6.0 68.5 3 4 0.4 0.4
ota_vw metal4 6.0 68.5 81.5 0.4
ota_via 6.0 81.5 3 4 0.4 0.4
ota_hw metal3 81.5 6.0 [ota_rx XRDGB 1] 0.3
ota_vw metal3 [ota_rx XRDGB 1] 81.5 [ota_ry XRDGB b] 0.3
# VCM: XMCR and XMSLB gates joined above rail B
ota_hw metal3 80.5 [ota_gx XMCR 1] [ota_gx XMSLB 0] 0.3
ota_via [ota_gx XMCR 1] 80.5 3 4 0.4 0.4
ota_via [ota_gx XMSLB 0] 80.5 3 4 0.4 0.4
# SLOWS: XMSLS source up to XRSLS; XRSLS's other end and XCSL's bottom plate to the right VDD spine
set x [ota_sx XMSLS 0]
ota_via $x 60.5 2 4 0.2 0.2
ota_vw metal4 $x 60.5 81.5 0.4
ota_via $x 81.5 3 4 0.4 0.4
ota_rterm XRSLS 0 b
ota_rterm XRSLS 1 b
ota_hw metal3 81.5 $x [ota_rx XRSLS 0] 0.3
ota_vw metal3 [ota_rx XRSLS 0] 81.5 [ota_ry XRSLS b] 0.3
ota_hw metal3 81.5 [ota_rx XRSLS 1] 49.5 0.3
ota_vw metal3 [ota_rx XRSLS 1] 81.5 [ota_ry XRSLS b] 0.3
ota_vw metal4 49.5 54.5 81.5 0.6
ota_via 49.5 81.5 3 4 0.4 0.4
lassign $ota_c(XCSL) cx cy ce ct
lassign [ota_cbot XCSL $ct b] xb yb
ota_hw metal5 $yb $xb 49.5 1.0
ota_via 49.5 $yb 4 5 0.4 0.4
# SLOWO: XCSL's top plate over Metal5 to the slow mirror's output (Metal4 at XMSLS's gate)
lassign [ota_ctop XCSL [expr {-$ct}] b] xt yt
set x [ota_gx XMSLS 0]
ota_hw metal5 $yt $xt $x 1.0
ota_via $x $yt 4 5 0.4 0.4
ota_vw metal4 $x 74.5 $yt 0.4

# EXTBlock over every rppd array, written by Magic as a mask hint of the top cell
set ota_h {}
foreach v $ota_ext { lappend ota_h [expr {round($v * 200.0)}] }
property MASKHINTS_EXTBLOCK [join $ota_h]

# ---------------------------------------------------------------- labels
ota_label VDD metal2 0.0 54.5 1
ota_label VSS metal2 0.0 1.0 2
ota_label VIP metal3 0.0 [ota_gy PAIR t] 3
ota_label VIM metal3 0.0 [ota_gy PAIR b] 4
ota_label VOP metal3 -40.5 18.8 5
ota_label VOM metal3 40.5 18.8 6
ota_label VCM metal4 [ota_gx XMCR 1] 80.5 7
ota_label IBN metal3 [ota_gx XMB 0] [ota_gy XMB t] 8
ota_label SENSE metal3 0.0 114.0
ota_label SENSEG metal3 -2.0 81.5
ota_label GATE metal4 2.0 50.0

# ---------------------------------------------------------------- write
select top cell
puts "ota: bbox [box values]"
file mkdir build/gds
gds write build/gds/amidcoc_ota.gds
units {*}$ota_units
