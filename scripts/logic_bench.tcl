# amidcoc decoder's self-checking bench around the stage's model (the command of bench logic_bench).
# Run from the project's root. Builds the decoder's RTL with Icarus into $SIGNOFF_DIR (build/logic
# without it), beside a copy of the model that make model built, runs benches/logic_bench.sp twice
# for each of the 16 codes {hpsel, gain}, two runs at a time, and checks each code's response:
#   gain at 100 kHz from the input pins     6 min(gain, 5) dB within 0.5 dB (the gain step limit)
#   -3 dB bandwidth                         0.75 to 1.65 times that of the same range's 30 dB code
#                                           (code 5 or 13)
#   high-pass corner                        0.6 to 1.5 kHz (hpsel 0) or 6 to 15 kHz (hpsel 1)
# The bandwidth window comes from the model's AC response at its defaults, with its pins set
# directly: with the right shunt the six gains reach 1.00 to 1.46 times the 30 dB code's bandwidth
# (4.1 MHz); with the shunt missing, which leaves the gain within its limit, 1.88 (24 dB) to 11.2
# (0 dB). 1.65 is the geometric mean of 1.46 and 1.88. A wrong shunt moves the gain by 1.9 dB or
# more (and the bandwidth to 0.10 to 0.87 times, or 2.9 and above), so the gain check catches it;
# 0.75 only gives the 30 dB codes' own 1.00 a margin.
# Prints one line per code and failures = N. Exits non-zero when a tool fails, a run stops short,
# or a figure is missing.

set root [pwd]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out [file normalize $env(SIGNOFF_DIR)]
} else {
    set out [file normalize build/logic]
}
file mkdir $out

proc fail {msg} {
    puts stderr "logic_bench: $msg"
    exit 1
}

# the decoder through its one-vector pins, and the model
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s amidcoc_ctrl_pins -o $out/amidcoc_ctrl_pins.vvp \
        $root/rtl/amidcoc_ctrl.sv $root/benches/amidcoc_ctrl_pins.sv 2>@1} log]} {
    puts $log
    fail "iverilog failed"
}
# the model as make model built it (build/model/amidcoc.osdi), beside the decks that load it
set osdi [file join $root build model amidcoc.osdi]
if {![file exists $osdi]} { fail "$osdi is missing; run make model" }
file copy -force $osdi $out/amidcoc.osdi

# one deck for each code and part: the two marked lines of the bench set
set fh [open $root/benches/logic_bench.sp]
set deck [read $fh]
close $fh
set jobs {}
foreach part {1 2} {
    for {set code 0} {$code < 16} {incr code} {
        set text $deck
        if {[regsub -line {^\.param code = 5$} $text ".param code = $code" text] != 1 ||
            [regsub -line {^\.param part = 1$} $text ".param part = $part" text] != 1} {
            fail "benches/logic_bench.sp lacks its '.param code = 5' or '.param part = 1' line"
        }
        set name [format "logic_bench_c%02d_p%d" $code $part]
        set fh [open $out/$name.sp w]
        puts -nonewline $fh $text
        close $fh
        lappend jobs $name
    }
}

# run them, two at a time, each with its log
cd $out
set running 0
set status [dict create]
proc collect {name chan} {
    global running status logs
    append logs($name) [read $chan]
    if {[eof $chan]} {
        fconfigure $chan -blocking 1
        set rc [catch {close $chan} msg]
        dict set status $name $rc
        set fh [open $name.log w]
        puts -nonewline $fh $logs($name)
        close $fh
        incr running -1
    }
}
foreach name $jobs {
    while {$running >= 2} { vwait running }
    set logs($name) ""
    set chan [open "|ngspice -b $name.sp 2>@1" r]
    fconfigure $chan -blocking 0
    fileevent $chan readable [list collect $name $chan]
    incr running
}
while {$running > 0} { vwait running }
cd $root

# read each run: its end time, the pins and the tones
proc number {x} {
    return [expr {[string is double -strict $x] && $x == $x && abs($x) < 1e30}]
}
foreach name $jobs {
    set log $logs($name)
    if {[dict get $status $name] != 0} { fail "$name: ngspice failed (see $out/$name.log)" }
    foreach bad {rror mismatched {can not be reused} {Cannot open} {d_cosim failed}} {
        if {[string first $bad $log] >= 0} { fail "$name: '$bad' in $out/$name.log" }
    }
    if {![regexp -line {^tend (\S+) (\S+)$} $log -> tend tstop] || ![number $tend] || ![number $tstop] ||
        $tend < $tstop * (1 - 1e-6)} {
        fail "$name: the transient stopped short or printed no end time"
    }
    if {![regexp -line {^pins((?: \S+){12})$} $log -> pins]} { fail "$name: no pins line" }
    set bits ""
    foreach v $pins {
        if {$v eq "1"} { append bits 1 } elseif {$v eq "0"} { append bits 0 } else { append bits x }
    }
    set pinsof($name) $bits
    if {![regexp -line {^tones (\d+)$} $log -> ntone]} { fail "$name: no tones line" }
    set tones {}
    foreach {- f db} [regexp -all -line -inline {^tone (\S+) (\S+)$} $log] {
        if {![number $f] || ![number $db]} { fail "$name: tone '$f $db' is not a number" }
        lappend tones [list $f $db]
    }
    if {[llength $tones] != $ntone || $ntone == 0} { fail "$name: [llength $tones] tones of $ntone" }
    set tonesof($name) $tones
}

# f3: first tone of the comb (1 MHz up) below ref; fc: highest tone below ref, from part 2.
# Both interpolate in log frequency; a crossing outside the tones is a bound, which fails.
set db3 [expr {20 * log10(sqrt(2))}]
proc crossing {a b ref} {
    lassign $a fa da
    lassign $b fb db
    return [expr {$fa * pow(double($fb) / $fa, ($ref - $da) / ($db - $da))}]
}

set failures 0
set checks 0
proc judge {ok} {
    global failures checks
    incr checks
    if {!$ok} { incr failures; return FAIL }
    return pass
}

for {set code 0} {$code < 16} {incr code} {
    set p1 [format "logic_bench_c%02d_p1" $code]
    set p2 [format "logic_bench_c%02d_p2" $code]
    set tones1 $tonesof($p1)
    lassign [lindex $tones1 0] f100 g100
    if {$f100 != 1e5} { fail "$p1: its first tone is not 100 kHz" }
    set ref [expr {$g100 - $db3}]

    # bandwidth
    set comb [lrange $tones1 1 end]
    set f3 ""
    set bound ""
    for {set i 0} {$i < [llength $comb]} {incr i} {
        if {[lindex $comb $i 1] < $ref} {
            if {$i == 0} { set bound [format "below %.3f MHz" [expr {[lindex $comb 0 0] / 1e6}]] } else {
                set f3 [crossing [lindex $comb [expr {$i - 1}]] [lindex $comb $i] $ref]
            }
            break
        }
    }
    if {$f3 eq "" && $bound eq ""} { set bound [format "above %.3f MHz" [expr {[lindex $comb end 0] / 1e6}]] }
    set f3of($code) $f3
    set boundof($code) $bound

    # high-pass corner
    set tones2 $tonesof($p2)
    set fc ""
    set cbound ""
    for {set i [expr {[llength $tones2] - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $tones2 $i 1] < $ref} {
            if {$i == [llength $tones2] - 1} { set cbound [format "above %.3f kHz" [expr {[lindex $tones2 end 0] / 1e3}]] } else {
                set fc [crossing [lindex $tones2 $i] [lindex $tones2 [expr {$i + 1}]] $ref]
            }
            break
        }
    }
    if {$fc eq "" && $cbound eq ""} { set cbound [format "below %.3f kHz" [expr {[lindex $tones2 0 0] / 1e3}]] }
    set g100of($code) $g100
    set fcof($code) $fc
    set cboundof($code) $cbound
}

for {set code 0} {$code < 16} {incr code} {
    set hpsel [expr {$code / 8}]
    set gain [expr {$code % 8}]
    set nominal [expr {6 * min($gain, 5)}]
    set g100 $g100of($code)
    set gok [judge [expr {abs($g100 - $nominal) <= 0.5}]]

    set top [expr {8 * $hpsel + 5}]
    set f3 $f3of($code)
    set f30 $f3of($top)
    if {$f3 ne "" && $f30 ne ""} {
        set ratio [expr {$f3 / $f30}]
        set bok [judge [expr {$ratio >= 0.75 && $ratio <= 1.65}]]
        set btext [format "bandwidth %.3f MHz, %.2f of code %d's" [expr {$f3 / 1e6}] $ratio $top]
    } else {
        set bok [judge 0]
        set btext "bandwidth "
        if {$f3 eq ""} { append btext $boundof($code) } else { append btext [format "%.3f MHz" [expr {$f3 / 1e6}]] }
        append btext ", code $top's [expr {$f30 eq "" ? $boundof($top) : [format "%.3f MHz" [expr {$f30 / 1e6}]]}]"
    }

    set lo [expr {$hpsel ? 6e3 : 0.6e3}]
    set hi [expr {$hpsel ? 15e3 : 1.5e3}]
    set fc $fcof($code)
    if {$fc ne ""} {
        set cok [judge [expr {$fc >= $lo && $fc <= $hi}]]
        set ctext [format "corner %.3f kHz" [expr {$fc / 1e3}]]
    } else {
        set cok [judge 0]
        set ctext "corner $cboundof($code)"
    }
    set p1 [format "logic_bench_c%02d_p1" $code]
    puts [format "code %2d: hpsel %d gain %d, pins {hi s4..s0 t5..t0} %s; gain %.3f dB (%d) %s; %s (0.75 to 1.65) %s; %s (%g to %g) %s" \
        $code $hpsel $gain $pinsof($p1) $g100 $nominal $gok $btext $bok $ctext [expr {$lo / 1e3}] [expr {$hi / 1e3}] $cok]
}
if {$checks != 48} { fail "$checks checks made, not 48" }
puts "failures = $failures"
exit 0
