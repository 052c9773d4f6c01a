# amidcoc model bench: the measurement around the model, kept apart so that tests/run.tcl can
# check it on known inputs. Every proc raises an error on a missing or garbled input.

# every "name = number" line that a bench echoes, as a dict of name -> list of values in order;
# the lines that ngspice's meas prints itself pad the name with spaces and are left out
proc model_figures {log} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]} { continue }
        if {![string is double -strict $value]} {
            error "model: '$name' is not a number in '$line'"
        }
        dict lappend figures $name $value
    }
    return $figures
}

# the values of one figure, which must appear exactly count times
proc model_need {figures name count} {
    if {![dict exists $figures $name]} { error "model: '$name' is missing" }
    set values [dict get $figures $name]
    if {[llength $values] != $count} {
        error "model: '$name' appears [llength $values] times, not $count"
    }
    return $values
}

# worst absolute difference of two lists of corners, in percent of the transistors' corner
proc model_hp_error {model transistors} {
    if {[llength $model] == 0 || [llength $model] != [llength $transistors]} {
        error "model: [llength $model] model corners against [llength $transistors] transistor corners"
    }
    set worst -1
    foreach m $model t $transistors {
        if {![string is double -strict $m] || ![string is double -strict $t] || $t <= 0 || $m <= 0} {
            error "model: corner '$m' against '$t' is not a pair of positive numbers"
        }
        set e [expr {abs($m - $t) / $t * 100.0}]
        if {$e > $worst} { set worst $e }
    }
    return $worst
}

# ngspice's start-up file in a command bench's run folder: one thread, the kit's compiled devices,
# and any further OSDI files (the model)
proc bench_spiceinit {dir {extra {}}} {
    set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
    set fh [open $dir/.spiceinit w]
    puts $fh "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach lib {mosvar psp103 psp103_nqs r3_cmc} { puts $fh "osdi $kit/$lib.osdi" }
    foreach osdi $extra { puts $fh "osdi $osdi" }
    close $fh
}

# ngspice in batch on the deck NAME.sp of a command bench's run folder dir; returns its log
# (NAME.log there). who names the bench in the error that a failed run raises.
proc bench_ngspice {dir name who} {
    if {[catch {exec sh -c "cd '$dir' && ngspice -b $name.sp > $name.log 2>&1"} err]} {
        error "$who: ngspice failed on $name: $err (see $dir/$name.log)"
    }
    set fh [open $dir/$name.log]
    set log [read $fh]
    close $fh
    return $log
}

# what ngspice's log of one operating point says of how it was reached: a dict of iterations
# (rusage totiter, which the deck must print), stepped (1 if gmin or source stepping ran) and
# fallback (1 if the transient op ran); an error if the iteration count is missing
proc op_route {log} {
    if {![regexp {Total iterations = (\d+)} $log -> iterations]} {
        error "op: no iteration count (rusage totiter) in the log"
    }
    set stepped [regexp {gmin stepping|source stepping} $log]
    set fallback [regexp {Transient op started} $log]
    return [dict create iterations $iterations stepped $stepped fallback $fallback]
}
