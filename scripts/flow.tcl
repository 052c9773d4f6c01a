# amidcoc_ctrl through the kit's stock OpenROAD flow (ihp-sg13g2), then its routed timing at the
# slow and fast corners alone and the violations left by detailed routing.
# Run from the project's root: tclsh scripts/flow.tcl. Work folder build/flow; nothing is written
# under $FLOW_HOME. Prints slack_slow_ns, slack_fast_ns and route_violations, or exits non-zero.

proc fail {msg} {
    puts stderr "flow: $msg"
    exit 1
}

if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set to a folder"
}
foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}
set rtl [file normalize rtl/amidcoc_ctrl.sv]
if {![file readable $rtl]} { fail "run from the project's root: $rtl is missing" }

set run [file normalize build/flow]
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set slow_lib $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
set fast_lib $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
foreach f [list $slow_lib $fast_lib] {
    if {![file readable $f]} { fail "$f is missing" }
}
# every run starts afresh: no result of an earlier run is reused
file delete -force $run
file mkdir $run

proc write_file {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# The decoder's constraints, read by the flow at every step and again by the timing below.
write_file $run/constraint.sdc {# amidcoc_ctrl: pin-to-switch paths against a virtual clock of 20 ns
current_design amidcoc_ctrl

set clk_period 20.0
create_clock -name vclk -period $clk_period

# The gain word comes from a register on the 20 ns clock: 20% of the period (4 ns) is its
# clock-to-output and its wire to the stage. The outputs keep 20% (4 ns) for the switches to
# turn before the next edge, which leaves the decoder 12 ns.
set io_pct 0.2
set_input_delay [expr {$clk_period * $io_pct}] -clock vclk [all_inputs]
set_output_delay [expr {$clk_period * $io_pct}] -clock vclk [all_outputs]

# Host side: a 4x buffer drives each pin.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# Switch side: a tap drives two 40/1 um gain-string and two 50/1 um Rd-string switches, 1.78 pF
# of gate charge from 0 to 1.2 V with the channels at 0 V (tt); shunt 0's 120/1 um switch is
# 1.18 pF. 2 pF on every tap and shunt covers them with their wire. hi drives two 2/0.5 um gates
# and 20 fF of wire.
set_load 2.0 [get_ports {tap[*] shunt[*]}]
set_load 0.05 [get_ports hi]

# 5% derate on cells and nets, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
}

# The design's configuration for the stock flow. Some 40 cells and 16 pins: the block gets a
# 100 um core, the least that the platform's power ring takes, 20 um inside the die.
write_file $run/config.mk [string map [list @RTL@ $rtl @RUN@ $run @SLOW@ $slow_lib @FAST@ $fast_lib] {export DESIGN_NAME = amidcoc_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = @RTL@
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = @RUN@/constraint.sdc

# repair at both corners, not the typical one alone
export CORNERS = slow fast
export SLOW_LIB_FILES = @SLOW@
export FAST_LIB_FILES = @FAST@
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.3
# Keep synthesis's buffer from hpsel to hi: the timing-driven placer's remove_buffers deletes it,
# and buffer_ports then leaves the two ports on one net.
export GPL_TIMING_DRIVEN = 0

# filler alone: the decap cells break the kit's rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
}]

# The stock flow through detailed routing and the final report, two threads, one make job.
set log $run/flow.log
set start [clock seconds]
# Yosys's abc hangs on a long TMPDIR where TERM is unset
set env(TMPDIR) /tmp
if {[catch {exec make -C $run -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$run/config.mk \
        WORK_HOME=$run FLOW_HOME=$::env(FLOW_HOME) NUM_CORES=2 finish >& $log} err]} {
    fail "the flow stopped (see $log): [lindex [split $err \n] end]"
}
puts stderr "flow: the stock flow took [expr {[clock seconds] - $start}] s"

set results $run/results/ihp-sg13g2/amidcoc_ctrl/base
set reports $run/reports/ihp-sg13g2/amidcoc_ctrl/base
set logs $run/logs/ihp-sg13g2/amidcoc_ctrl/base
foreach f [list $results/6_final.odb $results/6_final.spef $logs/5_2_route.json] {
    if {![file readable $f]} { fail "$f is missing" }
}

# Timing of the routed design with one corner's Liberty loaded at a time, the same SDC (derate
# included) and the final report's OpenRCX parasitics (the platform has one rule set, so both
# corners take it). Every driver must be annotated and every output port end a constrained path.
set sta_script {
proc bad {msg} { puts "flow_error $msg"; exit 1 }
if {[catch {
    read_db $::env(FLOW_ODB)
    read_liberty $::env(FLOW_LIB)
    read_sdc $::env(FLOW_SDC)
    read_spef $::env(FLOW_SPEF)
} err]} { bad "reading the routed design: $err" }
report_parasitic_annotation
foreach mm {max min} {
    set timed 0
    set worst ""
    foreach port [all_outputs] {
        set ends [find_timing_paths -to $port -path_delay $mm -group_path_count 1]
        if {[llength $ends] != 1} { continue }
        set pe [lindex $ends 0]
        if {[$pe is_unconstrained] || ![$pe is_output_delay]} { continue }
        incr timed
        set s [sta::time_sta_ui [$pe slack]]
        if {$worst eq "" || $s < $worst} { set worst $s }
    }
    set n [llength [all_outputs]]
    if {$n != 12 || $timed != $n} { bad "$mm: $timed of $n outputs timed" }
    set ws [sta::worst_slack -$mm]
    if {abs($ws - $worst) > 1e-6} { bad "$mm: worst slack $ws against $worst by ports" }
    puts [format "flow_timed %s %d" $mm $timed]
    puts [format "flow_slack %s %.4f" $mm $worst]
}
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
}
write_file $run/sta.tcl $sta_script

proc corner_slack {corner lib} {
    global run results
    set ::env(FLOW_ODB) $results/6_final.odb
    set ::env(FLOW_LIB) $lib
    set ::env(FLOW_SDC) $run/constraint.sdc
    set ::env(FLOW_SPEF) $results/6_final.spef
    set log $run/sta_$corner.log
    set status [catch {exec openroad -no_init -no_splash -threads 1 -exit $run/sta.tcl >& $log}]
    set fh [open $log]
    set text [read $fh]
    close $fh
    set slack [dict create]
    set annotated 0
    foreach line [split $text \n] {
        if {[regexp {^flow_error (.*)} $line -> msg]} { fail "$corner: $msg" }
        if {[regexp {^flow_timed (max|min) (\d+)$} $line -> mm n]} {
            puts stderr "flow: $corner $mm: $n endpoints timed"
        }
        if {[regexp {^Found (\d+) (partially )?unannotated drivers} $line -> n]} {
            if {$n != 0} { fail "$corner: $n drivers without parasitics (see $log)" }
            incr annotated
        }
        if {[regexp {^flow_slack (max|min) (-?[0-9.]+)$} $line -> mm s]} {
            dict set slack $mm $s
        }
    }
    if {$status || $annotated != 2 || ![dict exists $slack max] || ![dict exists $slack min]} {
        fail "$corner: no slack read (see $log)"
    }
    return $slack
}

# slow: worst setup slack; fast: the worse of setup and hold
set slow [corner_slack slow $slow_lib]
set fast [corner_slack fast $fast_lib]
set slack_slow [dict get $slow max]
set slack_fast [expr {min([dict get $fast max], [dict get $fast min])}]
puts stderr "flow: hold at slow [dict get $slow min] ns, setup at fast [dict get $fast max] ns, hold at fast [dict get $fast min] ns"

# Violations left by detailed routing, from the route step's metrics.
package require json
set fh [open $logs/5_2_route.json]
set metrics [json::json2dict [read $fh]]
close $fh
set key detailedroute__route__drc_errors
if {![dict exists $metrics $key] || ![string is integer -strict [dict get $metrics $key]]} {
    fail "$key is not in $logs/5_2_route.json"
}
set violations [dict get $metrics $key]
# The route's own DRC report must agree.
if {![file readable $reports/5_route_drc.rpt]} { fail "$reports/5_route_drc.rpt is missing" }
set fh [open $reports/5_route_drc.rpt]
set listed [regexp -all -line {^\s*violation type:} [read $fh]]
close $fh
if {$listed != $violations} {
    fail "the route's DRC report lists $listed violations, its metrics $violations"
}

puts "slack_slow_ns = $slack_slow"
puts "slack_fast_ns = $slack_fast"
puts "route_violations = $violations"
