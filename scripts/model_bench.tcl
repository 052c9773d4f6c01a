#!/usr/bin/env tclsh
# amidcoc model bench (command bench "model", run by signoff at each corner): simulates the blocks
# at the corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes the model's parameters,
# runs the model and the transistors' high-pass bench at every gain and range, and prints
# hp_error_pct, the worst absolute difference of the two corners in percent of the transistors';
# with the argument "corners" it prints the model's own corners, model_low_khz and model_high_khz,
# one for each gain.
# It exits non-zero when a simulation fails or a figure is missing.
set root [pwd]
source [file join $root scripts model_procs.tcl]
foreach var {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists ::env($var)]} { puts stderr "model: $var is not set"; exit 1 }
}
set dir $::env(SIGNOFF_DIR)
# "compare" (the command bench model): the model against the transistors' hpf; "corners" (the
# command bench model_corners): the model's own high-pass corners alone, without the stage's
# offset and the transistors' hpf, so a slip in a block shows in the model's figures at the cost
# of the block benches alone
set mode [expr {[llength $argv] ? [lindex $argv 0] : "compare"}]
if {$mode ni {compare corners}} { puts stderr "model: unknown mode '$mode'"; exit 1 }
set osdi [file join $root build model amidcoc.osdi]
if {![file exists $osdi]} { puts stderr "model: $osdi is missing; run make model"; exit 1 }

# ngspice start-up in the run folder: the kit's compiled devices and the model
bench_spiceinit $dir [list $osdi]

# run one bench of benches/ in the run folder, with the corner's header and netlist or, for the
# model, the corner's parameters; return its figures
proc run {bench args} {
    global root dir
    set fh [open $root/benches/$bench.sp]
    set text [string map [list {$ROOT} $root] [read $fh]]
    close $fh
    set nl [string first \n $text]
    set deck [string range $text 0 $nl]
    foreach inc $args { append deck ".include $inc\n" }
    append deck [string range $text [expr {$nl + 1}] end]
    set fh [open $dir/$bench.sp w]
    puts -nonewline $fh $deck
    close $fh
    set log [bench_ngspice $dir $bench model]
    if {[regexp -line {^.*(Error|error:).*$} $log line]} { error "model: $bench: $line" }
    return [model_figures $log]
}

# the model's parameters at this corner, as a .model card for benches/model_hpf.sp
proc write_params {p} {
    global dir
    set fh [open $dir/model_params.inc w]
    puts $fh "* amidcoc model parameters at $::env(SIGNOFF_CORNER), written by scripts/model_bench.tcl"
    puts -nonewline $fh ".model amidcoc_params amidcoc_model"
    dict for {k v} $p { puts -nonewline $fh "\n+ $k=$v" }
    puts $fh "\n.param vdd=$::env(SIGNOFF_VDD)\n.temp $::env(SIGNOFF_TEMP)"
    close $fh
}

if {[catch {
    set hdr $::env(SIGNOFF_HEADER)
    set net $::env(SIGNOFF_NETLIST)
    # blocks at the corner
    set ota [run ota_block $hdr $net]
    set a0_db [model_need $ota dc_gain_db 1]
    set gbw_mhz [model_need $ota gbw_mhz 1]
    set a2f [run a2_gain $hdr $net]
    set a2_db [model_need $a2f a0_db 1]
    set c0f [run c0_cap $hdr $net]
    lassign [model_need $c0f cp_pf 1] cp
    lassign [model_need $c0f cn_pf 1] cn
    set chain [run model_chain $hdr $net]
    set rc_low [model_need $chain rc_low_mohm 1]
    set rc_high [model_need $chain rc_high_mohm 1]
    set rc_settle [model_need $chain rc_settle_mohm 1]
    set c_chain [model_need $chain c_chain_pf 1]
    set netw [run model_networks $hdr $net]
    set rt [model_need $netw rt_ohm 1]
    set ra [model_need $netw ra_ohm 6]
    set rd [model_need $netw rd_ohm 6]
    set ron_tap [model_need $netw ron_tap_ohm 1]
    set rsh [model_need $netw rsh_ohm 5]
    set sw [run model_a2_swing $hdr $net]
    set a2_swing [model_need $sw a2_swing_v 1]
    # the stage's output offset sets A2's input offset in the model; it does not enter the corner
    set offset_mv 0
    if {$mode eq "compare"} {
        set off [run model_offset $hdr $net]
        set offset_mv [model_need $off offset_mv 1]
    }

    # parameters: string segments from the tap divisions, Rd segments from the injection paths,
    # whose first segment is the path to tap 0 less the injection switch's typical Ron (the Rd
    # network's cell comment), which the model keeps as ron_rd: the measured paths fix every Rd_k
    # whatever share of it the switch takes. The tap switch and the shunts come from the corner.
    # Nominal at every corner: ron_rd (that share), and the OTA's headroom vhead and slew limit sr,
    # which shape only large transients, not the corner or the gain.
    set ron_rd 175
    set a0 [expr {pow(10, $a0_db / 20.0)}]
    set p [dict create \
        a0 $a0 fp [expr {$gbw_mhz * 1e6 / $a0}] a2 [expr {pow(10, $a2_db / 20.0)}] \
        a2_swing $a2_swing vos2 [expr {$offset_mv / 1000.0}] \
        c0 [expr {($cp + $cn) / 2 * 1e-12}] c_chain [expr {$c_chain * 1e-12}] \
        rc_low [expr {$rc_low * 1e6}] rc_high [expr {$rc_high * 1e6}] rc_settle [expr {$rc_settle * 1e6}] \
        rs5 [lindex $ra 5] rsf [expr {$rt - [lindex $ra 0]}] ron_rd $ron_rd ron_tap $ron_tap \
        rdf [expr {[lindex $rd 0] - $ron_rd}]]
    foreach k {0 1 2 3 4} {
        dict set p rsh$k [lindex $rsh $k]
        dict set p rs$k [expr {[lindex $ra $k] - [lindex $ra [expr {$k + 1}]]}]
        dict set p rd$k [expr {[lindex $rd [expr {$k + 1}]] - [lindex $rd $k]}]
    }
    write_params $p
    set mod [run model_hpf $dir/model_params.inc]
    set ml [model_need $mod model_low_khz 6]
    set mh [model_need $mod model_high_khz 6]
    if {$mode eq "corners"} {
        dict for {k v} $p { puts "model_$k = $v" }
        foreach a $ml { puts "model_low_khz = $a" }
        foreach a $mh { puts "model_high_khz = $a" }
        exit 0
    }
    # A2's input offset: the model's output offset is vos2 plus the source offset over 1 + L0, so
    # one run with vos2 at the transistors' output offset gives the correction for the second
    dict set p vos2 [expr {[dict get $p vos2] + ($offset_mv - [model_need $mod model_offset_mv 1]) / 1000.0}]
    write_params $p
    dict for {k v} $p { puts "model_$k = $v" }

    # the model and the transistors at every gain and range
    set mod [run model_hpf $dir/model_params.inc]
    puts "model: output offset [model_need $mod model_offset_mv 1] mV against transistors' $offset_mv mV"
    set tr [run hpf $hdr $net]
    set m [concat [model_need $mod model_low_khz 6] [model_need $mod model_high_khz 6]]
    set t [concat [model_need $tr low_khz 6] [model_need $tr high_khz 6]]
    foreach a $m b $t { puts "model: corner $a kHz against transistors' $b kHz" }
    puts "hp_error_pct = [model_hp_error $m $t]"
} err]} {
    puts stderr $err
    exit 1
}
