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

# loop gain script: known loops run through benches/loop_gain.ngs, which every loop bench sources
# run a deck from the project's root, with its .param lines replaced, and read its name = number lines
proc ngrun {name params} {
    global root cases work
    set fh [open $cases/$name.sp]
    set text [read $fh]
    close $fh
    dict for {key value} $params { regsub -line "^\\.param $key=.*\$" $text ".param $key=$value" text }
    set deck $work/$name[join [dict values $params] _].sp
    set fh [open $deck w]
    puts -nonewline $fh $text
    close $fh
    if {[catch {exec ngspice -b $deck 2>@1} log]} { return [list 1 $log {}] }
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value] && [string is double -strict $value]} { dict set figures $key $value }
    }
    return [list 0 $log $figures]
}

# each figure within tol of its expected value (a relative tolerance where rel is set)
proc near {name figures expected} {
    set bad {}
    foreach {key want tol} $expected {
        if {![dict exists $figures $key]} { lappend bad "$key missing"; continue }
        set got [dict get $figures $key]
        if {abs($got - $want) > $tol} { lappend bad "$key = $got, want $want +- $tol" }
    }
    report $name [expr {[llength $bad] == 0}] [join $bad "; "]
}

cd $root
puts "tests: loop gain script on known loops"
# T = 4 at DC: 12.04 dB, 104.48 deg at 924.9 kHz; a factor of 2 moves the gain by 6 dB and the
# crossover by half an octave, and a sign error moves the low-frequency phase by 180 deg (the
# negative loop sits below -180 deg wherever its gain is above 0 dB)
set known {lf_db 12.041 0.02 lf_deg 0 0.5 fc_hz 924914 2000 pm_deg 104.48 0.3 min_deg -75.0 0.3}
foreach {name params expected} [list \
        loop_se {tsign 1} $known \
        loop_se {tsign -1} {lf_db 12.041 0.02 lf_deg -180 0.5 fc_hz 924914 2000 min_deg -255.0 0.3} \
        loop_dm {} $known] {
    lassign [ngrun $name $params] status log figures
    set label $name[join [dict values $params] _]
    if {$status} { report $label 0 $log } else { near $label $figures $expected }
}

puts "tests: high-pass corner search on a known first-order high-pass"
foreach {rscale want} {1 1002.4 2 501.2} {
    lassign [ngrun hp_known [dict create rscale $rscale]] status log figures
    if {$status} { report hp_known$rscale 0 $log } else { near hp_known$rscale $figures [list corner_hz $want [expr {$want * 0.005}] pass_db 0 0.01] }
}

puts "tests: tone gain in a transient, on a known first-order high-pass"
# -0.9691 dB at twice the corner and -0.2633 dB at four times; a factor of 2 in the resistor
# moves the gain by 0.7 dB
foreach {rscale want} {1 -0.9691 2 -0.2633} {
    lassign [ngrun tone_known [dict create rscale $rscale]] status log figures
    if {$status} { report tone_known$rscale 0 $log } else { near tone_known$rscale $figures [list gain_db $want 0.05] }
}
# no tone at the input, and a window that ends after the run: no gain may be printed
foreach {label params} {tone_missing {atone 0} tone_late {wend 1100u}} {
    lassign [ngrun tone_known $params] status log figures
    report $label [expr {!$status && ![dict exists $figures gain_db]}] "exit $status, figures {$figures}"
}

puts "tests: the model bench's figures and error"
source $root/scripts/model_procs.tcl
# known error: 10% either side, and a factor of 2 reads 100%
foreach {label model tran want} {
    error_high {1.1 9.5} {1.0 9.5} 10.0
    error_low {0.9 9.5} {1.0 9.5} 10.0
    error_factor2 {2.0} {1.0} 100.0
    worst_second {1.05 12.0} {1.0 10.0} 20.0
    worst_first {12.0 1.05} {10.0 1.0} 20.0
} {
    if {[catch {model_hp_error $model $tran} got]} {
        report $label 0 $got
    } else {
        report $label [expr {abs($got - $want) < 1e-9}] "got $got, want $want"
    }
}
# inputs that must fail
foreach {label model tran} {
    error_empty {} {}
    error_lengths {1.0 2.0} {1.0}
    error_garbled {1.0 x} {1.0 2.0}
    error_zero {1.0} {0}
} {
    report $label [catch {model_hp_error $model $tran}] "no error on {$model} against {$tran}"
}
set log "rt_ohm = 32000\nra_ohm              =  1.6e+04\nra_ohm = 16000\nra_ohm = 980.8"
set figures [model_figures $log]
report figures_echo_only [expr {[dict get $figures ra_ohm] eq {16000 980.8}}] "ra_ohm [dict get $figures ra_ohm]"
report figures_count [catch {model_need $figures ra_ohm 6}] "two values of ra_ohm passed as six"
report figures_missing [catch {model_need $figures rd_ohm 6}] "a missing rd_ohm passed"
report figures_garbled [catch {model_figures "rt_ohm = 3.2.1"}] "a garbled number passed"

puts "tests: how an operating point was reached, from ngspice's log"
foreach {label log iterations stepped fallback} {
    route_newton "Using SPARSE 1.3 as Direct Linear Solver\nTotal iterations = 23\nsettle_v = 5.7e-08" 23 0 0
    route_source "Note: Starting source stepping\nNote: Source stepping completed\nTotal iterations = 746" 746 1 0
    route_gmin "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nTotal iterations = 336" 336 1 0
    route_fallback "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\nTotal iterations = 7956" 7956 1 1
} {
    if {[catch {op_route [subst -nocommands -novariables $log]} got]} {
        report $label 0 $got
    } else {
        set want [dict create iterations $iterations stepped $stepped fallback $fallback]
        report $label [expr {$got eq $want}] "got {$got}, expected {$want}"
    }
}
report route_missing [catch {op_route "Note: Starting source stepping\nsettle_v = 0"}] "a log without the iteration count passed"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
