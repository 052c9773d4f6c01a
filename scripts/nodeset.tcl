# amidcoc nodesets: writes benches/stage_nodeset.inc and benches/flat_nodeset.inc from the stage's
# working state at the five corners (make nodeset). Usage: tclsh scripts/nodeset.tcl [CORES]
#
# The bench nodeset_probe solves the stage's operating point at each corner (nominal devices, 30
# dB, each range) and writes every node's voltage. From it this script keeps the nodes that steer
# Newton: the stage's loop and bias nets with the IBIAS pin (without it Newton fails at fast_cold,
# nominal devices), the named inner nets of the OTA, A2 and the bias cell,
# whose transistors start far from their state at ngspice's default start, and the chains' unit
# nodes, without which Newton fails in the high range (seen at fast_cold); the decoder's lines
# are needed too, its inner nets are not. Extracted nets
# (net_*) and device-internal nodes are left out, so the same lines serve the schematic and the
# extracted cells. Each value picks its corner from the supply and the temperature; the decoder's
# lines follow the bench's code and range. Where a guess is off (another corner, a fault) Newton
# fails as before and ngspice steps its sources: the nodeset speeds the operating point, it is
# never needed for it.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set cores [expr {$argc > 0 ? [lindex $argv 0] : 5}]
set corners {typical slow_hot slow_cold fast_hot fast_cold}
set out build/nodeset

if {[catch {exec signoff sim signoff/amidcoc.toml nodeset_probe --corner [join $corners ,] \
        -j $cores --out $out 2>@1} log]} {
    puts $log
    puts stderr "nodeset: signoff sim nodeset_probe failed"
    exit 1
}

proc slurp {path} {
    if {![file exists $path]} { error "nodeset: $path is missing" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# the bounds of the pick function that the files define: supply (1.08, 1.2, 1.32 V) and temperature
set vfast 1.26
set vslow 1.14
set tcold 20
# the class of a corner under those bounds, as the pick function sorts it
proc corner_class {vdd temp} {
    if {$vdd > $::vfast} { set s fast } elseif {$vdd < $::vslow} { set s slow } else { return typical }
    return [expr {$temp < $::tcold ? "${s}_cold" : "${s}_hot"}]
}

# node -> list of values in the order of $corners
set kept {}
set values [dict create]
foreach c $corners {
    set dir $out/spec/nodeset_probe/$c
    set deck [slurp $dir/run.sp]
    if {![regexp -line {^\.param vdd=([0-9.]+)} $deck -> vdd]} { error "nodeset: no supply in $dir/run.sp" }
    if {![regexp -line {^\.temp (-?[0-9.]+)} $deck -> temp]} { error "nodeset: no temperature in $dir/run.sp" }
    if {[corner_class $vdd $temp] ne $c} {
        error "nodeset: corner $c ($vdd V, $temp C) does not fall in its own class of the pick function"
    }
    set log [slurp $dir/run.log]
    set settles [regexp -all -inline -line {^settle_v = (\S+)} $log]
    if {[llength $settles] != 4} { error "nodeset: $dir/run.log has not one settle_v a range" }
    foreach {- settle} $settles {
        if {$settle > $vdd / 2} { error "nodeset: $c returned the power-up state (SETTLE $settle V)" }
    }
    set n 0
    foreach r {0 1} {
        foreach line [split [slurp $dir/nodes_r$r.ic] \n] {
            if {![regexp {^\.ic v\(([^)]+)\) = (\S+)$} $line -> node v]} continue
            set keep [regexp {^(outp|outn|ibias|xdut\.(vcm|vgc|xp|xn|aop|aon|settle|ib_ota|ib_a2|ib_rep))$} $node]
            if {[regexp {^xdut\.(xota|xa2|xbias|xchain)\.([a-z][a-z0-9_]*)$} $node -> cell name]
                    && ![string match net_* $name]} {
                set keep 1
            }
            if {!$keep} continue
            if {$c eq [lindex $corners 0] && $r == 0} { lappend kept $node }
            dict lappend values $node,$r $v
            incr n
        }
    }
    if {$n == 0} { error "nodeset: no node of the stage in $dir/nodes_r0.ic or nodes_r1.ic" }
}
foreach node $kept {
    foreach r {0 1} {
        if {![dict exists $values $node,$r] || [llength [dict get $values $node,$r]] != [llength $corners]} {
            error "nodeset: $node is not a node at every corner in range $r"
        }
    }
}

# ns_pick of a node's values; a node that moves by more than 1 mV between the ranges at some
# corner gets a value a range in each argument (ngspice's parameter expressions do not take a
# function call inside a conditional)
proc pick {node} {
    set moves 0
    foreach a [dict get $::values $node,0] b [dict get $::values $node,1] {
        if {abs($a - $b) > 1e-3} { set moves 1 }
    }
    set vals {}
    foreach a [dict get $::values $node,0] b [dict get $::values $node,1] {
        if {$moves} {
            lappend vals "range > 0 ? [format %.6g $b] : [format %.6g $a]"
        } else {
            lappend vals [format %.6g $a]
        }
    }
    return "ns_pick([join $vals {, }])"
}

proc header {path what} {
    set fh [open $path w]
    puts $fh "* amidcoc $what: the stage's working state as the operating point's first guess"
    puts $fh "* Generated by scripts/nodeset.tcl (make nodeset) from the bench nodeset_probe at the five"
    puts $fh "* corners, nominal devices, OTA, A2 and C0 extracted; do not edit. A bench that includes it"
    puts $fh "* defines code and range (the decoder's lines) and sets ns_temp to the corner's temperature"
    puts $fh "* (alterparam ns_temp = \$temp, then reset) before its first analysis. Values are picked"
    puts $fh "* by supply and temperature; a guess off the working state only makes ngspice step its"
    puts $fh "* sources, as it does without a nodeset. Why each net: scripts/nodeset.tcl."
    puts $fh "* ns_on = 0 sets every guess to 0 V: with uic, ngspice starts a transient from the nodeset."
    puts $fh ".param ns_temp=27 ns_on=1"
    puts $fh ".func ns_pick(tt, sh, sc, fh, fc) {ns_on * (vdd > $::vfast ? (ns_temp < $::tcold ? fc : fh) : (vdd < $::vslow ? (ns_temp < $::tcold ? sc : sh) : tt))}"
    return $fh
}

# prefix "xdut." for the benches that instantiate amidcoc, none for those that repeat its instances
foreach {path what prefix} [list benches/stage_nodeset.inc "stage benches" xdut. \
        benches/flat_nodeset.inc "benches that repeat the stage's instance list" ""] {
    set fh [header $path $what]
    foreach node $kept {
        set name [expr {[string match xdut.* $node] ? "$prefix[string range $node 5 end]" : $node}]
        puts $fh ".nodeset v($name)={[pick $node]}"
    }
    # the decoder's lines for the bench's code (6 and 7 act as 5) and range
    for {set k 0} {$k < 6} {incr k} {
        set cond [expr {$k < 5 ? "code == $k" : "code >= 5"}]
        puts $fh ".nodeset v(${prefix}t$k)={ns_on * vdd * ($cond)}"
    }
    for {set k 0} {$k < 5} {incr k} { puts $fh ".nodeset v(${prefix}s$k)={ns_on * vdd * (code == $k)}" }
    puts $fh ".nodeset v(${prefix}hi)={ns_on * vdd * (range > 0)}"
    close $fh
    puts "nodeset: wrote $path ([llength $kept] nets at [llength $corners] corners, 12 decoder lines)"
}
