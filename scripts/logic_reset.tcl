# amidcoc decoder reset bench: compile benches/logic_reset.sv with the decoder and its pins in Icarus, run it,
# and pass on its unknown_outputs line. Exits non-zero if Icarus fails or the line is missing.
# Run from the project's root; builds into $SIGNOFF_DIR, or build/logic without it.

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out $env(SIGNOFF_DIR)
} else {
    set out build/logic
}
file mkdir $out
set vvp [file join $out logic_reset.vvp]
file delete -force $vvp

if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s logic_reset -o $vvp rtl/amidcoc_ctrl.sv benches/amidcoc_ctrl_pins.sv benches/logic_reset.sv 2>@1} log]} {
    puts $log
    puts stderr "logic_reset: iverilog failed"
    exit 1
}
if {$log ne ""} { puts $log }
if {[catch {exec vvp -n $vvp 2>@1} log]} {
    puts $log
    puts stderr "logic_reset: vvp failed"
    exit 1
}
puts $log
if {![regexp -line {^unknown_outputs = (\d+)$} $log -> count]} {
    puts stderr "logic_reset: no unknown_outputs line"
    exit 1
}
exit 0
