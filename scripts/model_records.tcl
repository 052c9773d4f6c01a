#!/usr/bin/env tclsh
# amidcoc model records (make model-records, outside CI): the long transients and sweeps on the
# Verilog-A model at each recorded corner, written to doc/model_records.md, with the waveforms as
# data files for plots in build/model_records/CORNER/ (not committed).
#
#   tclsh scripts/model_records.tcl CONFIG CORNERS JOBS ?SIM?
#
# CONFIG is the signoff configuration holding the command bench "model", CORNERS a comma list,
# JOBS the cores for the model bench. Without SIM it runs the model bench at the corners into
# build/model_records/sim; with SIM it reads the model parameters of that earlier run.
# Records, each from the model with the corner's parameters (model_params.inc):
#   1. the output offset after power-up at every gain and range (benches/model_records_startup.sp)
#   2. the kick and settling after a gain step 0 -> 30 -> 0 dB in both ranges and an HPSEL change
#      low -> high -> low at 30 dB (benches/model_records_steps.sp)
#   3. the output offset against the source offset at 30 dB, low range, and the ceiling where it
#      first exceeds the offset limit (benches/model_records_ceiling.sp)
# A run that fails, stops early, prints an error or leaves a figure or data file missing makes the
# script exit non-zero and write no document. A figure that misses a limit is written as a miss.

set root [pwd]
set osdi [file join $root build model amidcoc.osdi]
set out [file join $root build model_records]
set docfile [file join $root doc model_records.md]

# limits and bands (the specification's figures, in the units that the names end with)
set offset_limit_mv 6.0   ;# residual output offset, at most
set band_mv 1.0           ;# settling band around the final value
set startup_limit_us 50.0 ;# start-up row: self-biased nodes within 1% at most 50 us after the ramp
set low_khz {0.6 1.5}     ;# high-pass corner, low range
set high_khz {6 15}       ;# high-pass corner, high range
# the decks' timing, which must match benches/model_records_startup.sp and _steps.sp
set ramp_s 10e-6
set settle_end_s 35e-6
set startup_end_s 5.01e-3
set step_t1_s 0.1e-3
set step_t2_s 2.6e-3
set step_end_s 5.1e-3
# how far a record's final value may stand from the operating point of the same state before the
# record counts as not settled (mV)
set settled_mv 0.05

proc fail {msg} { puts stderr "model-records: $msg"; exit 1 }

if {[llength $argv] < 3 || [llength $argv] > 4} {
    fail "usage: tclsh scripts/model_records.tcl CONFIG CORNERS JOBS ?SIM?"
}
lassign $argv config corner_arg jobs sim
set corners [split $corner_arg ,]
if {[llength $corners] == 0 || [lsearch -exact $corners ""] >= 0} { fail "no corners in '$corner_arg'" }
if {![string is integer -strict $jobs] || $jobs < 1} { fail "jobs '$jobs' is not a positive integer" }
if {![file exists $osdi]} { fail "$osdi is missing; run make model" }
file mkdir $out

# ---------------------------------------------------------------- reading figures and data
# a deck's echoed figures: model_figures and model_need of scripts/model_procs.tcl
source [file join $root scripts model_procs.tcl]

# a wrdata file of one vector (wr_singlescale, wr_vecnames): lists of the scale and the vector;
# it must reach the scale value 'last' (within a part in a thousand)
proc read_data {file last} {
    if {![file exists $file] || [file size $file] == 0} { error "$file is missing or empty" }
    set fh [open $file]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    set xs {}
    set ys {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 2} { error "$file: '$line' is not a pair of numbers" }
        lassign $line x y
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "$file: '$line' is not a pair of numbers"
        }
        lappend xs $x
        lappend ys $y
    }
    if {[llength $xs] < 10} { error "$file holds [llength $xs] points" }
    if {[lindex $xs end] < $last * 0.999} {
        error "$file stops at [lindex $xs end], before $last"
    }
    return [list $xs $ys]
}

# index of the last point at or before t
proc index_at {xs t} {
    set i -1
    foreach x $xs {
        if {$x > $t} { break }
        incr i
    }
    if {$i < 0} { error "no point at or before $t" }
    return $i
}

# within [from, to]: the last time at which |y - ref| is above band, interpolated to the crossing
# into the band; from itself when it never is, empty when it is still outside at to
proc last_out {xs ys from to ref band} {
    set i0 [index_at $xs $from]
    set i1 [index_at $xs $to]
    set last -1
    for {set i $i0} {$i <= $i1} {incr i} {
        if {abs([lindex $ys $i] - $ref) > $band} { set last $i }
    }
    if {$last < 0} { return $from }
    if {$last == $i1} { return "" }
    set xa [lindex $xs $last]
    set xb [lindex $xs [expr {$last + 1}]]
    set da [expr {abs([lindex $ys $last] - $ref)}]
    set db [expr {abs([lindex $ys [expr {$last + 1}]] - $ref)}]
    if {$da == $db} { return $xb }
    return [expr {$xa + ($xb - $xa) * ($da - $band) / ($da - $db)}]
}

# within [from, to]: the signed deviation from ref of largest magnitude
proc peak_dev {xs ys from to ref} {
    set i0 [index_at $xs $from]
    set i1 [index_at $xs $to]
    set peak 0.0
    for {set i $i0} {$i <= $i1} {incr i} {
        set d [expr {[lindex $ys $i] - $ref}]
        if {abs($d) > abs($peak)} { set peak $d }
    }
    return $peak
}

# a probe's data file: the scale value it reaches, however short
proc data_end {file} {
    if {![file exists $file] || [file size $file] == 0} { error "$file is missing or empty" }
    set fh [open $file]
    set last [lindex [split [string trim [read $fh]] \n] end]
    close $fh
    set x [lindex $last 0]
    if {![string is double -strict $x]} { error "$file ends in '$last'" }
    return $x
}

# within [from, to]: the steepest slope of y, absolute, in y units per microsecond
proc max_slope {xs ys from to} {
    set i0 [index_at $xs $from]
    set i1 [index_at $xs $to]
    set m 0.0
    for {set i $i0} {$i < $i1} {incr i} {
        set dx [expr {[lindex $xs [expr {$i + 1}]] - [lindex $xs $i]}]
        if {$dx <= 0} { continue }
        set s [expr {abs([lindex $ys [expr {$i + 1}]] - [lindex $ys $i]) / $dx * 1e-6}]
        if {$s > $m} { set m $s }
    }
    return $m
}

# the first scale value where y rises above level, interpolated; empty when it never does
proc first_above {xs ys level} {
    set prev_x {}
    set prev_y {}
    foreach x $xs y $ys {
        if {$y > $level} {
            if {$prev_x eq {}} { return $x }
            return [expr {$prev_x + ($x - $prev_x) * ($level - $prev_y) / ($y - $prev_y)}]
        }
        set prev_x $x
        set prev_y $y
    }
    return {}
}

proc fmt {v {d 2}} {
    set s [format "%.${d}f" $v]
    if {[regexp {^-0\.?0*$} $s]} { set s [string range $s 1 end] }
    return $s
}

# ---------------------------------------------------------------- the model's parameters
set stamp [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
# the sources the run used: the commit, and whether the tree held changes
if {[catch {exec git -C $root rev-parse --short HEAD} commit]} { fail "git: $commit" }
if {[catch {exec git -C $root status --porcelain -- model benches scripts} dirty]} { fail "git: $dirty" }
set commit [expr {$dirty eq "" ? "commit $commit" : "commit $commit with uncommitted changes to the model, benches or scripts"}]
if {$sim eq ""} {
    set sim [file join $out sim]
    set sim_how "run by this script"
    puts "model-records: model bench at $corner_arg into $sim"
    set cmd [list signoff sim $config model --corner $corner_arg -j $jobs --out $sim]
    if {[catch {exec {*}$cmd > [file join $out sim.log] 2>@1} err]} {
        fail "the model bench failed: $err (see [file join $out sim.log])"
    }
} else {
    set sim [file normalize $sim]
    set sim_how "read from an earlier run of it"
}
set params [dict create]
foreach c $corners {
    set inc [file join $sim spec model $c model_params.inc]
    if {![file exists $inc]} { fail "$inc is missing" }
    set fh [open $inc]
    set text [read $fh]
    close $fh
    if {![regexp "^\\* amidcoc model parameters at $c," $text]} { fail "$inc is not for corner $c" }
    if {![regexp {\.model amidcoc_params amidcoc_model} $text]} { fail "$inc holds no amidcoc_params card" }
    if {![regexp -line {^\.param vdd=(\S+)$} $text -> vdd]} { fail "$inc sets no vdd" }
    if {![regexp -line {^\.temp (\S+)$} $text -> temp]} { fail "$inc sets no temperature" }
    if {![regexp -line {^\+ fp=(\S+)$} $text -> fp]} { fail "$inc sets no fp" }
    # vhead stays at the model's default (0.15 V) unless the card sets it
    if {![regexp -line {^\+ vhead=(\S+)$} $text -> vhead]} { set vhead 0.15 }
    dict set params $c [dict create inc $inc vdd $vdd temp $temp fp $fp vhead $vhead \
        written [clock format [file mtime $inc] -format "%Y-%m-%d %H:%M UTC" -gmt 1]]
    # the model bench's own log at this corner: its high-pass corners against the transistors'
    set cl [file join $sim spec model $c command.log]
    if {![file exists $cl]} { fail "$cl is missing" }
    set fh [open $cl]
    set log [read $fh]
    close $fh
    if {![regexp -line {^hp_error_pct = (\S+)$} $log -> e] || ![string is double -strict $e]} {
        fail "$cl holds no hp_error_pct"
    }
    set hp {}
    foreach {- m} [regexp -all -inline -line {^model: corner (\S+) kHz against} $log] { lappend hp $m }
    if {[llength $hp] != 12} { fail "$cl holds [llength $hp] model corners, not 12" }
    dict set params $c hp_error $e
    dict set params $c hp_low [lsort -real [lrange $hp 0 5]]
    dict set params $c hp_high [lsort -real [lrange $hp 6 11]]
}

# ---------------------------------------------------------------- the runs
# run one deck of benches/ in the corner's folder with the corner's parameters; return its log
# A probe (sub, a folder in the corner's, and edits, pairs of text and its replacement) runs the
# deck changed; a transient that stops there is its finding, so only a failure to start is an error.
proc run_deck {corner bench {sub ""} {edits {}}} {
    global root out params
    set dir [file join $out $corner $sub]
    if {$sub ne ""} {
        file mkdir $dir
        file copy -force [file join $out $corner .spiceinit] $dir
    }
    set fh [open [file join $root benches $bench.sp]]
    set text [string map [list {$ROOT} $root] [read $fh]]
    close $fh
    foreach {from to} $edits {
        if {[string first $from $text] < 0} { error "$bench holds no '$from' to change" }
        set text [string map [list $from $to] $text]
    }
    set nl [string first \n $text]
    set deck [string range $text 0 $nl]
    append deck ".include [dict get $params $corner inc]\n"
    append deck [string range $text [expr {$nl + 1}] end]
    set fh [open [file join $dir $bench.sp] w]
    puts -nonewline $fh $deck
    close $fh
    set rc [catch {exec sh -c "cd '$dir' && ngspice -b $bench.sp > $bench.log 2>&1"} err]
    if {![file exists [file join $dir $bench.log]]} { error "ngspice did not start on $bench at $corner: $err" }
    set fh [open [file join $dir $bench.log]]
    set log [read $fh]
    close $fh
    if {$sub ne ""} { return $log }
    if {$rc} { error "ngspice failed on $bench at $corner: $err (see $dir/$bench.log)" }
    foreach pat {{^.*(Error|error:).*$} {^.*[Tt]imestep too small.*$} {^.*simulation\(s\) aborted.*$}} {
        if {[regexp -line $pat $log line]} { error "$bench at $corner: $line (see $dir/$bench.log)" }
    }
    return $log
}

set gains {0 6 12 18 24 30}
set records [dict create]
set misses {}
set disagree {}
foreach c $corners {
    set dir [file join $out $c]
    file delete -force $dir
    file mkdir $dir
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi $osdi"
    close $fh
    puts "model-records: $c"
    if {[catch {
        # 1. power-up
        set f [model_figures [run_deck $c model_records_startup]]
        set refs [model_need $f ref_offset_mv 12]
        model_need $f points 12
        set k 0
        foreach r {0 1} {
            foreach code {0 1 2 3 4 5} {
                lassign [read_data [file join $dir startup_r${r}_c${code}.dat] $startup_end_s] xs ys
                set ref [lindex $refs $k]
                incr k
                set fin [lindex $ys end]
                set t1 [last_out $xs $ys 0 $startup_end_s $fin $band_mv]
                set t6 [last_out $xs $ys 0 $startup_end_s 0.0 $offset_limit_mv]
                set peak [peak_dev $xs $ys $ramp_s $startup_end_s 0.0]
                # outside +-6 mV at 5 ms: no time, and the final offset below is a miss
                set t6_us [expr {$t6 eq "" ? "" : max(0.0, ($t6 - $ramp_s) * 1e6)}]
                dict set records $c startup $r $code [dict create \
                    t1_us [expr {max(0.0, ($t1 - $ramp_s) * 1e6)}] t6_us $t6_us \
                    final_mv $fin ref_mv $ref peak_mv $peak]
            }
        }
        # 2. gain step and HPSEL change
        set f [model_figures [run_deck $c model_records_steps]]
        set ref_a [model_need $f ref_a_mv 3]
        set ref_b [model_need $f ref_b_mv 3]
        set pin_a [model_need $f pin_a_mv 3]
        set pin_b [model_need $f pin_b_mv 3]
        model_need $f points 3
        # the input pins' share of the source offset at 30 dB (the input network is linear)
        dict set records $c pin_ratio [expr {[lindex $pin_b 0] / 20.0}]
        set k 0
        foreach {name code_a code_b} {gain_low 0 5 gain_high 0 5 hpsel 5 5} {
            lassign [read_data [file join $dir step_$name.dat] $step_end_s] xs ys
            # window 1: A -> B at t1, to t2; window 2: B -> A at t2, to the end
            foreach w {1 2} from [list $step_t1_s $step_t2_s] to [list $step_t2_s $step_end_s] \
                    ref [list [lindex $ref_b $k] [lindex $ref_a $k]] \
                    g_old [list [expr {pow(10, 6 * $code_a / 20.0)}] [expr {pow(10, 6 * $code_b / 20.0)}]] \
                    g_new [list [expr {pow(10, 6 * $code_b / 20.0)}] [expr {pow(10, 6 * $code_a / 20.0)}]] \
                    p_old [list [lindex $pin_a $k] [lindex $pin_b $k]] \
                    p_new [list [lindex $pin_b $k] [lindex $pin_a $k]] {
                set fin [lindex $ys [index_at $xs $to]]
                set kick [peak_dev $xs $ys $from $to $fin]
                set ts [last_out $xs $ys $from $to $fin $band_mv]
                dict set records $c step $name $w [dict create \
                    kick_mv $kick settle_us [expr {($ts - $from) * 1e6}] final_mv $fin ref_mv $ref \
                    expect_mv [expr {-($g_new * $p_new - $g_old * $p_old)}] \
                    slew [max_slope $xs $ys $from [expr {$from + 30e-6}]] \
                    pin_mv [lindex $pin_b $k]]
            }
            incr k
        }
        # 3. the ceiling
        set f [model_figures [run_deck $c model_records_ceiling]]
        model_need $f points 1
        lassign [read_data [file join $dir ceiling.dat] 0.06] xs ys
        set xs_mv {}
        foreach x $xs { lappend xs_mv [expr {$x * 1000}] }
        dict set records $c ceiling [dict create mv [first_above $xs_mv $ys $offset_limit_mv] \
            at0_mv [lindex $ys 0] at20_mv [lindex $ys [index_at $xs_mv 20.0]]]
        # 4. probe: the step and power-up decks with 1 ns edges, each case's transient end
        set log [run_deck $c model_records_steps edges_1ns {edge=100n edge=1n}]
        set n [llength [regexp -all -inline -line {[Tt]imestep too small} $log]]
        if {[llength [regexp -all -inline -line {^case = } $log]] != 3} { error "1 ns probe of the steps at $c did not run its 3 cases" }
        foreach name {gain_low gain_high hpsel} {
            dict set records $c probe step_$name [data_end [file join $dir edges_1ns step_$name.dat]]
        }
        set log [run_deck $c model_records_startup edges_1ns {{settle_end+100n} {settle_end+1n}}]
        incr n [llength [regexp -all -inline -line {[Tt]imestep too small} $log]]
        dict set records $c probe reports $n
        if {[llength [regexp -all -inline -line {^case = } $log]] != 12} { error "1 ns probe of the power-up at $c did not run its 12 cases" }
        foreach r {0 1} {
            foreach code {0 1 2 3 4 5} {
                dict set records $c probe startup_r${r}_c$code [data_end [file join $dir edges_1ns startup_r${r}_c${code}.dat]]
            }
        }
    } err]} {
        fail $err
    }
}

# ---------------------------------------------------------------- the transistors' ceiling
# the figure of make offset-ceiling as the design review records it (read, not rerun)
set tr_ceiling ""
set review [file join $root doc design_review.rst]
if {[file exists $review]} {
    set fh [open $review]
    set text [regsub -all {\s+} [read $fh] " "]
    close $fh
    if {[regexp {residual stays at ([0-9.]+) mV up to ([0-9.]+) mV at the source and reaches ([0-9.]+) mV at ([0-9.]+) mV} \
            $text -> r_low s_low r_high s_high]} {
        set tr_ceiling [list $r_low $s_low $r_high $s_high]
    }
}

# the source offsets that the transistors' bench steps through
set fh [open [file join $root benches offset_ceiling.sp]]
set text [read $fh]
close $fh
if {[regexp -line {^foreach mv ([0-9. ]+)$} $text -> pts]} {
    set tr_points "there at [join [lrange $pts 0 end-1] {, }] and [lindex $pts end] mV"
} else {
    set tr_points "whose source offsets this script could not read from its bench"
}

# ---------------------------------------------------------------- the document
proc verdict {ok} { return [expr {$ok ? "met" : "**miss**"}] }
set d {}
lappend d "# amidcoc model records" ""
set sim_shown [expr {[string first $root/ $sim] == 0 ? [string range $sim [string length $root/] end] : $sim}]
lappend d "Generated by scripts/model_records.tcl (\`make model-records\`, outside CI) on $stamp;"
lappend d "do not edit by hand. Every figure here comes from the Verilog-A model (module amidcoc_model),"
lappend d "not from the transistors, in the run of $stamp (called *this run* below), at $commit,"
lappend d "at the corners [join $corners {, }]. The model's parameters at each corner are those of the"
lappend d "command bench \`model\` of configuration \`$config\`, $sim_how ($sim_shown). The"
lappend d "high-pass corners in the table are the model bench's own, printed in its log at each of the six"
lappend d "gains; they come from the model's AC run in that bench, not from this script's runs."
lappend d ""
lappend d "| corner | VDD (V) | temperature (C) | parameters written | HP corner, model against transistors (at most 10 %) | model's low-range corner (0.6 to 1.5 kHz) | model's high-range corner (6 to 15 kHz) |"
lappend d "|---|---|---|---|---|---|---|"
foreach c $corners {
    set e [dict get $params $c hp_error]
    set lo [dict get $params $c hp_low]
    set hi [dict get $params $c hp_high]
    set ok_e [expr {$e <= 10}]
    set ok_lo [expr {[lindex $lo 0] >= [lindex $low_khz 0] && [lindex $lo end] <= [lindex $low_khz 1]}]
    set ok_hi [expr {[lindex $hi 0] >= [lindex $high_khz 0] && [lindex $hi end] <= [lindex $high_khz 1]}]
    if {!$ok_e} { lappend misses "$c: the model's HP corner stands [fmt $e] % from the transistors'" }
    if {!$ok_lo} { lappend misses "$c: the model's low-range corner spans [fmt [lindex $lo 0] 3] to [fmt [lindex $lo end] 3] kHz" }
    if {!$ok_hi} { lappend misses "$c: the model's high-range corner spans [fmt [lindex $hi 0] 3] to [fmt [lindex $hi end] 3] kHz" }
    lappend d "| $c | [dict get $params $c vdd] | [dict get $params $c temp] | [dict get $params $c written] | [fmt $e] %, [verdict $ok_e] | [fmt [lindex $lo 0] 3] to [fmt [lindex $lo end] 3] kHz, [verdict $ok_lo] | [fmt [lindex $hi 0] 3] to [fmt [lindex $hi end] 3] kHz, [verdict $ok_hi] |"
}
lappend d ""
lappend d "Source and load as in the model's high-pass bench: 500 Ohm a leg at VDD/2 with a 20 mV differential"
lappend d "source offset, 1 pF to VSS and 20 kOhm to mid-supply on each output. The output offset is"
lappend d "V(OUTP, OUTN). The waveforms are in build/model_records/CORNER/ (not committed)."
lappend d ""

# 1. power-up
lappend d "## 1. Output offset after power-up" ""
lappend d "The supply ramps from 0 to VDD in 10 us, with the source's common mode and the decoder's lines"
lappend d "rising with it. The model has no timer, so the deck drives SETTLE high through the ramp and"
lappend d "ends it [fmt [expr {($settle_end_s - $ramp_s) * 1e6}] 0] us after the ramp (a 100 ns fall), just before the 25.5 to 33.5 us at which the"
lappend d "bias cell's pulse ends on the transistors (CI run of 3ee96b9). 5 ms from the start of the ramp. Times are from the end"
lappend d "of the ramp: *t(1 mV)* when the output offset last leaves +-1 mV of its final value (its"
lappend d "value at 5 ms), *t(6 mV)* when it last leaves +-6 mV of zero, the offset limit. 0 means"
lappend d "inside the band from the end of the ramp on. The final offset is judged against the residual"
lappend d "offset limit (at most 6 mV, absolute). The start-up row's [fmt $startup_limit_us 0] us judges the transistors'"
lappend d "self-biased nodes, not the output offset; it is a bound to read t(6 mV) against, not a limit"
lappend d "of this record. *Op* is the operating point"
lappend d "at the full supply, the settled value the run must reach."
lappend d ""
foreach c $corners {
    lappend d "### $c (from the model, this run)" ""
    lappend d "| range | gain (dB) | t(1 mV) (us) | t(6 mV) (us) | peak offset after the ramp (mV) | final offset (mV) | op (mV) | final offset against 6 mV |"
    lappend d "|---|---|---|---|---|---|---|---|"
    foreach r {0 1} {
        foreach code {0 1 2 3 4 5} {
            set x [dict get $records $c startup $r $code]
            set fin [dict get $x final_mv]
            set ok [expr {abs($fin) <= $offset_limit_mv}]
            set settled [expr {abs($fin - [dict get $x ref_mv]) <= $settled_mv}]
            set note [verdict $ok]
            if {!$ok} { lappend misses "$c: power-up, [lindex {low high} $r] range, [lindex $gains $code] dB: final offset [fmt $fin 3] mV" }
            if {!$settled} {
                append note ", **not settled** (final against op)"
                lappend misses "$c: power-up, [lindex {low high} $r] range, [lindex $gains $code] dB: not settled at 5 ms"
            }
            set t6 [dict get $x t6_us]
            set t6 [expr {$t6 eq "" ? "outside at 5 ms" : [fmt $t6 1]}]
            lappend d "| [lindex {low high} $r] | [lindex $gains $code] | [fmt [dict get $x t1_us] 1] | $t6 | [fmt [dict get $x peak_mv] 1] | [fmt $fin 3] | [fmt [dict get $x ref_mv] 3] | $note |"
        }
    }
    lappend d ""
}

# 2. steps
lappend d "## 2. Gain step and HPSEL change" ""
lappend d "From the operating point of the first state, the decoder's lines step at 0.1 ms and step back"
lappend d "at 2.6 ms (run to 5.1 ms), each line with a 100 ns edge (see the notes). The *kick* is the"
lappend d "peak output excursion from the final value after the step (signed), the *final* value the"
lappend d "output offset just before the next step or at the end, and *settling* the time from the step"
lappend d "until it stays within +-1 mV of the final value. The specification's statement, that a gain"
lappend d "step shifts the output by the change of gain times the input offset, gives the *expected*"
lappend d "kick: the nominal gain times the offset at the input pins, after the step less before (the"
lappend d "pins' offset changes with the shunt), negative for a rising gain as the stage inverts. *Tau* is"
lappend d "settling over ln(|kick| / 1 mV), to set beside the time constant of the range (the low"
lappend d "range's is 9.2 times the high range's: 92 chain units against 10). No limit of the specification applies to the"
lappend d "kick or its settling; the final offset is judged against the residual offset limit."
lappend d ""
set step_names {gain_low {0 -> 30 dB, low range} gain_high {0 -> 30 dB, high range} hpsel {HPSEL low -> high, 30 dB}}
set back_names {gain_low {30 -> 0 dB, low range} gain_high {30 -> 0 dB, high range} hpsel {HPSEL high -> low, 30 dB}}
foreach c $corners {
    lappend d "### $c (from the model, this run)" ""
    lappend d "| step | kick (mV) | expected kick (mV) | settling to +-1 mV (us) | tau (us) | final offset (mV) | op (mV) | final offset against 6 mV |"
    lappend d "|---|---|---|---|---|---|---|---|"
    foreach name {gain_low gain_high hpsel} {
        foreach w {1 2} {
            set x [dict get $records $c step $name $w]
            set label [dict get [expr {$w == 1 ? $step_names : $back_names}] $name]
            set kick [dict get $x kick_mv]
            set tau [expr {abs($kick) > $band_mv ? [fmt [expr {[dict get $x settle_us] / log(abs($kick) / $band_mv)}] 1] : "-"}]
            set expect [expr {$name eq "hpsel" ? "0" : [fmt [dict get $x expect_mv] 1]}]
            set fin [dict get $x final_mv]
            set ok [expr {abs($fin) <= $offset_limit_mv}]
            set note [verdict $ok]
            if {!$ok} { lappend misses "$c: $label: final offset [fmt $fin 3] mV" }
            if {abs($fin - [dict get $x ref_mv]) > $settled_mv} {
                append note ", **not settled** (final against op)"
                lappend misses "$c: $label: not settled before the next step"
            }
            lappend d "| $label | [fmt $kick 1] | $expect | [fmt [dict get $x settle_us] 1] | $tau | [fmt $fin 3] | [fmt [dict get $x ref_mv] 3] | $note |"
        }
    }
    lappend d ""
    set slew [dict get $records $c step gain_low 1 slew]
    set sr [expr {2 * 3.141592653589793 * [dict get $params $c fp] * ([dict get $params $c vdd] - 2 * [dict get $params $c vhead]) * 1e-3}]
    lappend d "The output takes the kick at no more than [fmt $slew 1] mV/us (steepest slope in the first 30 us"
    lappend d "after the rising gain step, low range), the model OTA's slew rate: its single pole follows"
    lappend d "the tanh limit of its output, so it slews at 2 pi fp (VDD - 2 vhead) = [fmt $sr 1] mV/us with"
    lappend d "this corner's parameters. The loop pulls the output back while it slews, which is why the"
    lappend d "high range's kick falls short of the expected one. The transistors' slew rate is not"
    lappend d "compared here."
    lappend d ""
}

# 3. ceiling
lappend d "## 3. Correctable source offset at 30 dB, low range" ""
lappend d "A DC sweep of the source offset from 0 to 60 mV in 0.1 mV steps; the ceiling is the source"
lappend d "offset at which the output offset (absolute) first exceeds the offset limit of 6 mV, the"
lappend d "definition of \`make offset-ceiling\` on the transistors ($tr_points)."
lappend d ""
lappend d "| corner | output offset at 0 mV (mV) | at 20 mV (mV) | ceiling (mV at the source) | the same at the input pins (mV) |"
lappend d "|---|---|---|---|---|"
foreach c $corners {
    set x [dict get $records $c ceiling]
    set m [dict get $x mv]
    if {$m eq ""} {
        set m "above 60"
        set mp "above [fmt [expr {60 * [dict get $records $c pin_ratio]}] 1]"
    } else {
        set mp [fmt [expr {$m * [dict get $records $c pin_ratio]}] 1]
        set m [fmt $m 1]
    }
    lappend d "| $c (from the model, this run) | [fmt [dict get $x at0_mv] 3] | [fmt [dict get $x at20_mv] 3] | $m | $mp |"
}
lappend d ""
set c0 [lindex $corners 0]
lappend d "The pins' figure scales the ceiling by the pins' share of the source offset at 30 dB in the"
lappend d "operating point of the step record ([fmt [expr {[dict get $records $c0 pin_ratio] * 100}] 1] % at $c0)."
lappend d ""
if {$tr_ceiling ne ""} {
    lassign $tr_ceiling r_low s_low r_high s_high
    lappend d "The transistors' figure was read, not rerun: the design review (the case 'A2's swing caps the"
    lappend d "correctable offset near 26 mV at the source at slow_cold') records \`make offset-ceiling\` at"
    lappend d "slow_cold on the schematic, without mismatch: $r_low mV of output offset up to $s_low mV at the"
    lappend d "source and $r_high mV at $s_high mV, so its ceiling lies between $s_low and $s_high mV."
    if {[lsearch -exact $corners slow_cold] >= 0} {
        set m [dict get $records slow_cold ceiling mv]
        if {$m eq ""} {
            lappend d "The model's ceiling at slow_cold is above 60 mV."
        } elseif {$m >= $s_low && $m <= $s_high} {
            lappend d "The model's ceiling at slow_cold, [fmt $m 1] mV, lies inside that interval."
        } else {
            lappend d "The model's ceiling at slow_cold, [fmt $m 1] mV, lies outside that interval: the model and"
            lappend d "the transistors disagree on the ceiling (the model's A2 output swing, a2_swing, is the"
            lappend d "parameter that sets it)."
            lappend disagree "slow_cold: the model's offset ceiling, [fmt $m 1] mV at the source, lies outside the transistors' $s_low to $s_high mV (design review, read)"
        }
        if {$m ne ""} {
            lappend d "The plan's estimate is near 26 mV at the source at slow_cold; the model's ceiling there is"
            lappend d "[fmt [expr {$m * [dict get $records slow_cold pin_ratio]}] 1] mV at the input pins."
        }
    }
} else {
    lappend d "No transistor figure of \`make offset-ceiling\` was found in the design review; none was rerun."
}
lappend d ""

# 4. HD3
lappend d "## 4. HD3: no record" ""
lappend d "No HD3 record is made on the model. The model carries no nonlinearity of the signal chain:"
lappend d "the strings, switches and shunts are linear conductances, and the only nonlinear terms are"
lappend d "the tanh limits of the OTA's output and of A2's output. The transistors' distortion (the"
lappend d "OTA's input pair and output stage, the switches' on resistance against signal) is not in"
lappend d "it, so a model HD3 would only measure how far the tanh limit sits from the signal, not the"
lappend d "stage's distortion. HD3 is judged on the transistors."
lappend d ""

# notes and misses
lappend d "## Notes" ""
lappend d "- Edges. The records use 100 ns edges on the decoder's lines and a 100 ns fall of SETTLE. This"
lappend d "  run also ran the same decks with 1 ns edges and a 1 ns fall, as a probe of the model. The"
set reports 0
foreach c $corners { incr reports [dict get $records $c probe reports] }
lappend d "  probe's logs hold $reports reports of 'timestep too small'; the transients that stopped before"
lappend d "  their end were:"
set stops {}
foreach c $corners {
    foreach {key label end} [list step_gain_low {gain step, low range} $step_end_s \
            step_gain_high {gain step, high range} $step_end_s step_hpsel {HPSEL change} $step_end_s] {
        set x [dict get $records $c probe $key]
        if {$x < $end * 0.999} { lappend stops "$c, $label, at [fmt [expr {$x * 1e3}] 4] ms" }
    }
    foreach r {0 1} {
        foreach code {0 1 2 3 4 5} {
            set x [dict get $records $c probe startup_r${r}_c$code]
            if {$x < $startup_end_s * 0.999} {
                lappend stops "$c, power-up, [lindex {low high} $r] range, [lindex $gains $code] dB, at [fmt [expr {$x * 1e6}] 2] us"
            }
        }
    }
}
if {[llength $stops] == 0} {
    lappend d "  none."
} else {
    lappend d "  [join $stops {; }]."
}
lappend d "  The kick settles over microseconds and longer, so the 100 ns edges do not set the"
lappend d "  records' figures."
lappend d "- The model has no charge injection of the switches: the HPSEL change and the gain step"
lappend d "  show the loop's response alone."
lappend d ""
lappend d "## Misses against the specification's limits" ""
if {[llength $misses] == 0} {
    lappend d "None: every final output offset above is within the limit and settled, and the model"
    lappend d "bench's high-pass corners are within theirs."
} else {
    foreach m $misses { lappend d "- $m" }
}
lappend d ""
lappend d "## Disagreements with the transistors" ""
if {[llength $disagree] == 0} {
    lappend d "None among the figures compared here."
} else {
    foreach m $disagree { lappend d "- $m" }
}
lappend d ""

set fh [open $docfile w]
puts -nonewline $fh [join $d \n]
close $fh
puts "model-records: wrote $docfile ([llength $misses] misses)"
foreach m $misses { puts "model-records: miss: $m" }
