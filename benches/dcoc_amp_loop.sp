amidcoc DCOC amplifier loops: differential loop through C0 and CMFB loop
.include $ROOT/cells/amidcoc.spice
.option num_threads=1
* the operating point behind each analysis, for benches/settle_check.ngs
.options keepopinfo

.param code=0 range=0

VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
IBIAS vdd ibias 10u

* 1 kOhm differential source, 20 mV offset
VCM cm 0 {vdd/2}
VSP emfp cm 10m
VSN emfn cm -10m
RSP emfp inp 500
RSN emfn inn 500

* digital pins through 1 kOhm
VG0 g0 0 {vdd*(code-2*floor(code/2))}
VG1 g1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VG2 g2 0 {vdd*floor(code/4)}
VHP hp 0 {vdd*range}
RG0 g0 gain0 1k
RG1 g1 gain1 1k
RG2 g2 gain2 1k
RHP hp hpsel 1k

* the instances of amidcoc, with probes at A2's inputs and inside its CMFB loop
XBIAS vdd 0 ibias vcm ib_ota ib_a2 ib_rep settle amidcoc_bias
XCTRL vdd 0 gain0 gain1 gain2 hpsel t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 s4 hi amidcoc_ctrl
XGAIN 0 inp inn outp outn aip ain tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 s4 amidcoc_gain_network
XOTA vdd 0 ain aip outp outn vcm ib_ota amidcoc_ota
XCHAIN 0 outp outn xp xn vgc hi settle amidcoc_rc_chain
XC0 xp xn aop aon 0 amidcoc_c0
VPP xpa xp dc 0 ac 0
VPN xna xn dc 0 ac 0
IPP 0 xp dc 0 ac 0
IPN 0 xn dc 0 ac 0
XA2 vdd 0 xpa xna aop aon vcm ib_a2 amidcoc_dcoc_amp
* The CM probe reaches A2's inner nets SENSE and SENSEG by name. It sits across the gate
* resistor between them, which it shorts, so neither run sees that resistor.
VPC xa2.senseg xa2.sense dc 0 ac 0
IPC 0 xa2.sense dc 0 ac 0
XRD 0 aop aon tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ t0 t1 t2 t3 t4 t5 amidcoc_rd_network
XREP vdd 0 vcm ib_rep vgc amidcoc_replica
* the estimated wires between the cells, as in amidcoc
XWIRES 0 vgc hi settle aip ain outp outn aop aon vcm amidcoc_wires

* loads
CLP outp 0 1p
CLN outn 0 1p
RLP outp mid 20k
RLN outn mid 20k

.include $ROOT/benches/flat_nodeset.inc

.control
* where the op's stepping fails, ngspice's last resort is a transient from a supply already up;
* 60 us of it, past the power-up settle pulse, returns the working state rather than the pulse's
* (benches' notes, the operating point)
optran 1 1 1 100n 60u 0
set settle_node = settle
* the nodeset's values for this corner's temperature (benches/flat_nodeset.inc)
alterparam ns_temp = $temp
foreach hp 0 1
  foreach c 0 5
    alterparam range = $hp
    alterparam code = $c
    reset

    * inject a differential voltage in series with A2's inputs
    alter vpp acmag = 0.5
    alter vpn acmag = -0.5
    alter ipp acmag = 0
    alter ipn acmag = 0
    ac dec 40 0.01 1g
    source $ROOT/benches/settle_check.ngs
    let lg_vd = v(xp)-v(xn)
    let lg_vl = v(xpa)-v(xna)
    set lg_vplot = $curplot

    * inject a differential current at the X side of the same break
    alter vpp acmag = 0
    alter vpn acmag = 0
    alter ipp acmag = 0.5
    alter ipn acmag = -0.5
    ac dec 40 0.01 1g
    source $ROOT/benches/settle_check.ngs
    let lg_il = i(vpn)-i(vpp)
    let lg_iinj = 1
    source $ROOT/benches/loop_gain.ngs
    let ugf_dm_mhz = lg_fc/1e6
    echo "pm_dm_deg = $&lg_pm_deg"
    echo "ugf_dm_mhz = $&ugf_dm_mhz"
    echo "min_phase_dm_deg = $&lg_min_deg"

    * inject a voltage between A2's CM sense node and its CMFB pair
    alter ipp acmag = 0
    alter ipn acmag = 0
    alter vpc acmag = 1
    ac dec 40 0.01 1g
    source $ROOT/benches/settle_check.ngs
    let lg_vd = v(xa2.sense)
    let lg_vl = v(xa2.senseg)
    set lg_vplot = $curplot

    * inject a current at the sense side
    alter vpc acmag = 0
    alter ipc acmag = 1
    ac dec 40 0.01 1g
    source $ROOT/benches/settle_check.ngs
    let lg_il = -i(vpc)
    let lg_iinj = 1
    source $ROOT/benches/loop_gain.ngs
    let ugf_cm_mhz = lg_fc/1e6
    alter ipc acmag = 0
    echo "pm_cm_deg = $&lg_pm_deg"
    echo "ugf_cm_mhz = $&ugf_cm_mhz"
    echo "min_phase_cm_deg = $&lg_min_deg"
  end
end
.endc
.end
