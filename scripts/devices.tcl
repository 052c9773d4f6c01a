#!/usr/bin/env tclsh
# amidcoc device note
# Runs ngspice on the kit's sg13_lv devices, rppd and cap_cmim at typical and slow_cold and
# writes doc/devices.md. Run from the project's root: make devices.

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
set run build/devices
file mkdir $run

set corners {
    typical   {tt 1.2 27 typ}
    slow_cold {ss 1.08 -40 wcs}
}
set lengths {0.13 0.5 1 2 4}

# write the start-up file
set fh [open $run/.spiceinit w]
puts $fh "set num_threads=1\nset ng_nomodcheck"
foreach osdi {psp103 r3_cmc} { puts $fh "osdi $kit/osdi/$osdi.osdi" }
close $fh

proc header {process vdd temp passive} {
    global kit
    return [join [list \
        ".lib $kit/models/cornerMOSlv.lib mos_$process" \
        ".lib $kit/models/cornerRES.lib res_$passive" \
        ".lib $kit/models/cornerCAP.lib cap_$passive" \
        ".temp $temp" ".param vdd=$vdd" ".option method=gear reltol=1e-4"] \n]
}

# run one deck and return its 'name = value' lines as a dict
proc simulate {name text} {
    global run
    set fh [open $run/$name.sp w]
    puts $fh $text
    close $fh
    puts "devices: running $name"
    if {[catch {exec sh -c "cd $run && ngspice -b $name.sp" 2>@1} log]} {
        error "ngspice failed on $name:\n$log"
    }
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]} { dict set values $key $value }
    }
    return $values
}

set results [dict create]
dict for {corner setting} $corners {
    lassign $setting process vdd temp passive
    set head [header $process $vdd $temp $passive]

    # MOS: Vgs at 1 uA per square and gm/Id, |Vds| = VDD/2
    foreach type {nmos pmos} {
        foreach vsb {0 0.54} {
            foreach l $lengths {
                set w [expr {10.0*$l}]
                set sign [expr {$type eq "nmos" ? 1 : -1}]
                set deck "$type L=$l\n$head\n"
                if {$type eq "nmos"} {
                    append deck "VD d 0 {vdd/2+$vsb}\nVG g 0 0\nVS s 0 $vsb\n"
                    append deck "XM d g s 0 sg13_lv_nmos w=${w}u l=${l}u ad=[expr {$w*0.3}]p as=[expr {$w*0.3}]p pd=[expr {2*$w+0.6}]u ps=[expr {2*$w+0.6}]u\n"
                } else {
                    append deck "VB b 0 {vdd}\nVD d 0 {vdd/2-$vsb}\nVG g 0 {vdd}\nVS s 0 {vdd-$vsb}\n"
                    append deck "XM d g s b sg13_lv_pmos w=${w}u l=${l}u ad=[expr {$w*0.3}]p as=[expr {$w*0.3}]p pd=[expr {2*$w+0.6}]u ps=[expr {2*$w+0.6}]u\n"
                }
                append deck ".control\n"
                if {$type eq "nmos"} {
                    append deck "dc vg $vsb [expr {$vsb+1.5}] 1m\nlet id = -i(vd)\nlet vgs = v(g)-$vsb\n"
                } else {
                    append deck "dc vg [expr {$vdd-$vsb}] [expr {$vdd-$vsb-1.5}] -1m\nlet id = i(vd)\nlet vgs = v(s)-v(g)\n"
                }
                append deck "let gm = deriv(id)/deriv(vgs)\nlet gmid = gm/id\n"
                append deck "meas dc vgs1 find vgs when id=[expr {$w/$l}]u\n"
                append deck "meas dc gmid1 find gmid when id=[expr {$w/$l}]u\n"
                append deck "meas dc gmid10 find gmid when id=[expr {10*$w/$l}]u\n"
                append deck "echo \"vgs1 = \$&vgs1\"\necho \"gmid1 = \$&gmid1\"\necho \"gmid10 = \$&gmid10\"\n.endc\n.end\n"
                set values [simulate ${type}_${corner}_[string map {. p} $l]_$vsb $deck]
                foreach key {vgs1 gmid1 gmid10} {
                    if {![dict exists $values $key]} { error "$type L=$l at $corner: $key was not measured" }
                }
                dict set results $corner $type $vsb $l $values
            }
        }
    }

    # rppd at w = 2 um, two lengths
    set deck "rppd\n$head\nV1 a 0 1\nV2 b 0 1\nXR1 a 0 0 rppd w=2u l=2u b=0\nXR2 b 0 0 rppd w=2u l=20u b=0\n"
    append deck ".control\nop\nlet r1 = -1/i(v1)\nlet r2 = -1/i(v2)\necho \"r1 = \$&r1\"\necho \"r2 = \$&r2\"\n.endc\n.end\n"
    dict set results $corner rppd [simulate rppd_$corner $deck]

    # cap_cmim, 50 um square, at 1 MHz
    set deck "cmim\n$head\nV1 a 0 dc 0 ac 1\nXC a 0 cap_cmim w=50u l=50u\n"
    append deck ".control\nac lin 1 1meg 1meg\nlet c = abs(imag(i(v1)))/(2*pi*1e6)\necho \"c = \$&c\"\n.endc\n.end\n"
    dict set results $corner cmim [simulate cmim_$corner $deck]

    # triode nMOS, W/L = 0.25 at L = 4 um, drain and source at VDD/2
    set deck "triode\n$head\nVS s 0 {vdd/2}\nVD d 0 {vdd/2+1m}\nVG g 0 0\n"
    append deck "XM d g s 0 sg13_lv_nmos w=1u l=4u ad=0.3p as=0.3p pd=2.6u ps=2.6u\n.control\n"
    set vgs_list {0.30 0.35 0.40 0.45 0.50 0.55 0.60}
    foreach vgs $vgs_list {
        set tag [string map {. p} $vgs]
        append deck "alter vg = [expr {$vdd/2.0+$vgs}]\nop\nlet r$tag = 1m/(-i(vd))\necho \"r$tag = \$&r$tag\"\n"
    }
    append deck ".endc\n.end\n"
    dict set results $corner triode [simulate triode_$corner $deck]
}

# write the note
proc fmt {value format} { return [format $format $value] }
set fh [open doc/devices.md w]
puts $fh "# Devices\n"
puts $fh "Generated by \`make devices\` (scripts/devices.tcl), which runs ngspice on the kit's models at"
puts $fh "typical (tt, 1.2 V, 27 C) and slow_cold (ss, 1.08 V, -40 C, wcs passives). Do not edit by hand.\n"
foreach type {nmos pmos} {
    foreach vsb {0 0.54} {
        puts $fh "## sg13_lv_$type, |Vsb| = $vsb V, |Vds| = VDD/2, W/L = 10\n"
        puts $fh "Vgs is taken at 1 uA per square; gm/Id at 1 and 10 uA per square.\n"
        puts $fh "| L (um) | Vgs typical (V) | Vgs slow_cold (V) | gm/Id 1 uA/sq typical (1/V) | gm/Id 1 uA/sq slow_cold | gm/Id 10 uA/sq typical | gm/Id 10 uA/sq slow_cold |"
        puts $fh "|---|---|---|---|---|---|---|"
        foreach l $lengths {
            set t [dict get $results typical $type $vsb $l]
            set s [dict get $results slow_cold $type $vsb $l]
            puts $fh "| $l | [fmt [dict get $t vgs1] %.3f] | [fmt [dict get $s vgs1] %.3f] | [fmt [dict get $t gmid1] %.1f] | [fmt [dict get $s gmid1] %.1f] | [fmt [dict get $t gmid10] %.1f] | [fmt [dict get $s gmid10] %.1f] |"
        }
        puts $fh ""
    }
}
set passives [dict create]
puts $fh "## Passives\n"
puts $fh "| Quantity | typical | slow_cold |"
puts $fh "|---|---|---|"
foreach corner {typical slow_cold} {
    set r [dict get $results $corner rppd]
    set slope [expr {([dict get $r r2]-[dict get $r r1])/18.0}]
    dict set passives $corner sheet [expr {$slope*2.006}]
    dict set passives $corner head [expr {[dict get $r r1]-2.0*$slope}]
    dict set passives $corner cap [expr {[dict get $results $corner cmim c]/2500.0*1e15}]
}
puts $fh "| rppd sheet resistance, w = 2 um (Ohm/sq) | [fmt [dict get $passives typical sheet] %.1f] | [fmt [dict get $passives slow_cold sheet] %.1f] |"
puts $fh "| rppd heads of one resistor, w = 2 um (Ohm) | [fmt [dict get $passives typical head] %.1f] | [fmt [dict get $passives slow_cold head] %.1f] |"
puts $fh "| cap_cmim, 50 um square (fF/um2) | [fmt [dict get $passives typical cap] %.3f] | [fmt [dict get $passives slow_cold cap] %.3f] |"
puts $fh ""
puts $fh "## Triode sg13_lv_nmos, W = 1 um, L = 4 um, Vds = 1 mV at VDD/2, body at VSS\n"
puts $fh "| Vgs (V) | R typical (MOhm) | R slow_cold (MOhm) |"
puts $fh "|---|---|---|"
foreach vgs $vgs_list {
    set tag [string map {. p} $vgs]
    puts $fh "| $vgs | [fmt [expr {[dict get $results typical triode r$tag]/1e6}] %.3f] | [fmt [expr {[dict get $results slow_cold triode r$tag]/1e6}] %.3f] |"
}
close $fh
puts "devices: wrote doc/devices.md"
