# amidcoc drawn core: runs each drawn cell's script in one Magic session and writes the GDS of
# the drawn cells into build/gds/: A2 (amidcoc_dcoc_amp), C0, the OTA, the triode chains, the
# replica and the bias cell.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/layout.tcl
# Each script fails the session on its own errors; a missing GDS afterwards fails it here.
set here [file dirname [info script]]
foreach script {layout_a2.tcl layout_c0.tcl layout_ota.tcl layout_chain.tcl layout_replica.tcl layout_bias.tcl} {
    if {[catch {source [file join $here $script]} msg]} {
        puts stderr "layout: $script failed: $msg"
        quit -noprompt
        exit 1
    }
}
foreach cell {amidcoc_dcoc_amp amidcoc_c0 amidcoc_ota amidcoc_rc_chain amidcoc_replica amidcoc_bias} {
    if {![file exists build/gds/$cell.gds]} {
        puts stderr "layout: build/gds/$cell.gds was not written"
        exit 1
    }
}
quit -noprompt
