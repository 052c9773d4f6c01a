# amidcoc drawn core: runs each drawn cell's script in one Magic session and writes
# build/gds/amidcoc_dcoc_amp.gds, amidcoc_c0.gds and amidcoc_ota.gds.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/layout.tcl
# Each script fails the session on its own errors; a missing GDS afterwards fails it here.
set here [file dirname [info script]]
foreach script {layout_a2.tcl layout_c0.tcl layout_ota.tcl} {
    if {[catch {source [file join $here $script]} msg]} {
        puts stderr "layout: $script failed: $msg"
        quit -noprompt
        exit 1
    }
}
foreach cell {amidcoc_dcoc_amp amidcoc_c0 amidcoc_ota} {
    if {![file exists build/gds/$cell.gds]} {
        puts stderr "layout: build/gds/$cell.gds was not written"
        exit 1
    }
}
quit -noprompt
