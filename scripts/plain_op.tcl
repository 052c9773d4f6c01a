#!/usr/bin/env tclsh
# amidcoc in a user's plain testbench (command bench "plain_op", run by signoff at each corner): the
# stage with the benches' source, pins and load, no nodeset, and only the configuration's options
# (through $SIGNOFF_HEADER), at GAIN 0 and 5 in both ranges, one ngspice run a case. Each case's
# operating point prints its Newton iterations (rusage totiter) and the settle pulse's voltage;
# the corner prints how many of the four cases needed gmin or source stepping (stepped_cases) and
# how many fell back to ngspice's transient op (fallback_cases), which returns with SETTLE high.
# It exits non-zero when a run fails or its log lacks the iteration count or the settle voltage.
set root [pwd]
source [file join $root scripts model_procs.tcl]
foreach var {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($var)]} { puts stderr "plain_op: $var is not set"; exit 1 }
}
set dir $::env(SIGNOFF_DIR)
bench_spiceinit $dir

set deck {amidcoc in a plain testbench: GAIN @CODE@, HPSEL @RANGE@, no nodeset
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/amidcoc.spice
.option num_threads=1
.param code=@CODE@ range=@RANGE@
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
IBIAS vdd ibias 10u
VCM cm 0 {vdd/2}
VSP emfp cm 10m
VSN emfn cm -10m
RSP emfp inp 500
RSN emfn inn 500
VG0 g0 0 {vdd*(code-2*floor(code/2))}
VG1 g1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VG2 g2 0 {vdd*floor(code/4)}
VHP hp 0 {vdd*range}
RG0 g0 gain0 1k
RG1 g1 gain1 1k
RG2 g2 gain2 1k
RHP hp hpsel 1k
XDUT vdd 0 inp inn outp outn ibias gain0 gain1 gain2 hpsel amidcoc
CLP outp 0 1p
CLN outn 0 1p
RLP outp mid 20k
RLN outn mid 20k
.control
op
rusage totiter
let settle_v = v(xdut.settle)
echo "settle_v = $&settle_v"
.endc
.end
}

if {[catch {
    set stepped 0
    set fallback 0
    foreach code {0 5} {
        foreach range {0 1} {
            set name plain_c${code}_r$range
            set fh [open $dir/$name.sp w]
            puts -nonewline $fh [string map [list @CODE@ $code @RANGE@ $range @ROOT@ $root \
                @HEADER@ $::env(SIGNOFF_HEADER) @NETLIST@ $::env(SIGNOFF_NETLIST)] $deck]
            close $fh
            set log [bench_ngspice $dir $name plain_op]
            set route [op_route $log]
            set settle [model_need [model_figures $log] settle_v 1]
            puts "plain_op: GAIN $code, HPSEL $range: [dict get $route iterations] iterations,\
                stepping [dict get $route stepped], fallback [dict get $route fallback], SETTLE $settle V"
            puts "op_iterations = [dict get $route iterations]"
            puts "settle_v = $settle"
            incr stepped [dict get $route stepped]
            incr fallback [dict get $route fallback]
        }
    }
    puts "stepped_cases = $stepped"
    puts "fallback_cases = $fallback"
} err]} {
    puts stderr $err
    exit 1
}
