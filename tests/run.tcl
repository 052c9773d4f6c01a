#!/usr/bin/env tclsh
# amidcoc tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases $root/tests/cases
set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set work [file join $root build tests]
file mkdir $work
set passed 0
set failed 0

proc report {name ok detail} {
    global passed failed
    if {$ok} { incr passed; puts "PASS $name" } else { incr failed; puts "FAIL $name: $detail" }
}

# run the netlist converter on one case
proc convert {name} {
    global root cases cells work
    set out $work/$name.spice
    file delete -force $out
    set status [catch {exec tclsh $root/scripts/ctrl_spice.tcl $cases/$name.v $cells $out 2>@1} log]
    return [list $status $log $out]
}

# body lines of a SPICE file, without comments and the subcircuit frame
proc body {path} {
    set fh [open $path]
    set lines {}
    foreach line [split [read $fh] \n] {
        if {$line eq "" || [string match {\**} $line] || [string match -nocase {.subckt*} $line] || [string match -nocase {.ends*} $line]} { continue }
        lappend lines $line
    }
    close $fh
    return $lines
}

# known answer, pins given out of order
puts "tests: converter known answer"
lassign [convert ctrl_known] status log out
if {$status} {
    report ctrl_known 0 $log
} else {
    set got [body $out]
    set want [body $cases/ctrl_known.spice]
    report ctrl_known [expr {$got eq $want}] "got {$got}, want {$want}"
    set fh [open $out]
    set frame {}
    while {[gets $fh line] >= 0} { if {[string match -nocase {.subckt*} $line]} { set frame $line } }
    close $fh
    report ctrl_ports [expr {$frame eq ".subckt amidcoc_ctrl VDD VSS GAIN0 GAIN1 GAIN2 HPSEL T0 T1 T2 T3 T4 T5 S0 S1 S2 S3 S4 HI"}] "frame '$frame'"
}

# broken netlists must fail and write nothing
foreach name {ctrl_unknown_cell ctrl_open_pin ctrl_assign ctrl_unknown_net ctrl_garbled} {
    puts "tests: converter must refuse $name"
    lassign [convert $name] status log out
    report $name [expr {$status != 0 && ![file exists $out]}] "exit $status, output [expr {[file exists $out] ? {written} : {absent}}]: $log"
}

# the built decoder netlist
puts "tests: built decoder netlist"
set built $root/build/ctrl/amidcoc_ctrl.spice
if {![file exists $built]} {
    report ctrl_built 0 "$built is missing; run make first"
} else {
    set lines [body $built]
    set cellsok [expr {[llength $lines] > 0}]
    foreach line $lines { if {![regexp {^X\S+( \S+)+ VDD VSS sg13g2_\w+$} $line]} { set cellsok 0 } }
    report ctrl_built $cellsok "unexpected lines in $built"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
