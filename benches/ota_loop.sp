amidcoc OTA loops at 0 dB: differential through the gain network, common mode through the CMFB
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

* the instances of amidcoc, with the OTA's outputs broken by 0 V sources
XBIAS vdd 0 ibias vcm ib_ota ib_a2 ib_rep settle amidcoc_bias
XCTRL vdd 0 gain0 gain1 gain2 hpsel t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 s4 hi amidcoc_ctrl
XGAIN 0 inp inn outp outn aip ain tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 s4 amidcoc_gain_network
XOTA vdd 0 ain aip otap otan vcm ib_ota amidcoc_ota
XCHAIN 0 outp outn xp xn vgc hi settle amidcoc_rc_chain
XA2 vdd 0 xp xn aop aon vcm ib_a2 amidcoc_dcoc_amp
XC0 xp xn aop aon 0 amidcoc_c0
XRD 0 aop aon tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ t0 t1 t2 t3 t4 t5 amidcoc_rd_network
XREP vdd 0 vcm ib_rep vgc amidcoc_replica
* the estimated wires between the cells, as in amidcoc
XWIRES 0 vgc hi settle aip ain outp outn aop aon vcm amidcoc_wires

* differential break: V(outp) - V(otap) is the injected voltage, currents go into the OTA side
VDP outp otap dc 0 ac 0
VDN outn otan dc 0 ac 0
IDP 0 otap dc 0 ac 0
IDN 0 otan dc 0 ac 0

* common-mode break across the OTA's CMFB gate resistor, between SENSE and the pair's gate; the
* source shorts that resistor, so the loop measured leaves out its pole with the CMFB pair's gate
* (near 1 GHz), which would take atan(fc/1 GHz) off the margin at the crossover fc
VCB xota.senseg xota.sense dc 0 ac 0
ICB 0 xota.sense dc 0 ac 0

* loads
CLP outp 0 1p
CLN outn 0 1p
RLP outp mid 20k
RLN outn mid 20k

* DC test copy of the gain network for the on-resistances
* The string ends are held at mid-supply through 10 MOhm, low enough that the on switches' gate
* leakage cannot lift the network and high enough that each test current flows through its switch.
XGT 0 endp endn endq endr aipt aint tp0t tp1t tp2t tp3t tp4t tp5t tn0t tn1t tn2t tn3t tn4t tn5t
+ t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 s4 amidcoc_gain_network
RTP endp mid 10meg
RTN endn mid 10meg
RTQ endq mid 10meg
RTR endr mid 10meg
RTA aint mid 10meg
* The copy's other taps meet only off switches, so each is tied to mid-supply through 10 MOhm;
* left open they made the operating point's matrix singular ("Pivot for step ... not found").
RT1 tp1t mid 10meg
RT2 tp2t mid 10meg
RT3 tp3t mid 10meg
RT4 tp4t mid 10meg
RT5 tp5t mid 10meg
RU1 tn1t mid 10meg
RU2 tn2t mid 10meg
RU3 tn3t mid 10meg
RU4 tn4t mid 10meg
RU5 tn5t mid 10meg
* 10 uA each: AIP through the tap switch to TP0, and across the shunt switch S0 at the middle of
* its shunt (the shunts sit across the OTA's inputs, so a current from tap to tap would cross both
* tap switches too)
ITT tp0t aipt dc 10u
IST xgt.smp0 xgt.smn0 dc 10u

.include $ROOT/benches/flat_nodeset.inc

.control
* where the op's stepping fails, ngspice's last resort is a transient from a supply already up;
* 60 us of it, past the power-up settle pulse, returns the working state rather than the pulse's
* (benches' notes, the operating point)
optran 1 1 1 100n 60u 0
set settle_node = settle
set num_threads=1
* the nodeset's values for this corner's temperature (benches/flat_nodeset.inc)
alterparam ns_temp = $temp
reset
op
let ron_tap_ohm = (v(aipt)-v(tp0t))/10u
let ron_shunt_ohm = (v(xgt.smn0)-v(xgt.smp0))/10u
echo "ron_tap_ohm = $&ron_tap_ohm"
echo "ron_shunt_ohm = $&ron_shunt_ohm"

* differential voltage injection
alter vdp acmag = 0.5
alter vdn acmag = -0.5
ac dec 40 0.01 1g
source $ROOT/benches/settle_check.ngs
let lg_vd = v(otap)-v(otan)
let lg_vl = v(outp)-v(outn)
set lg_vplot = $curplot

* differential current injection into the OTA side
alter vdp acmag = 0
alter vdn acmag = 0
alter idp acmag = 0.5
alter idn acmag = -0.5
ac dec 40 0.01 1g
source $ROOT/benches/settle_check.ngs
let lg_il = i(vdn)-i(vdp)
let lg_iinj = 1
source $ROOT/benches/loop_gain.ngs
if lg_fc < 0
  echo "no differential crossover found"
end
let fdm_mhz = lg_fc/1e6
echo "pm_dm_deg = $&lg_pm_deg"
echo "fc_dm_mhz = $&fdm_mhz"
echo "loop_dm_lf_db = $&lg_lf_db"
echo "loop_dm_lf_deg = $&lg_lf_deg"
echo "min_phase_dm_deg = $&lg_min_deg"

* common-mode voltage injection at the CMFB pair's gate
alter idp acmag = 0
alter idn acmag = 0
alter vcb acmag = 1
ac dec 40 0.01 1g
source $ROOT/benches/settle_check.ngs
let lg_vd = v(xota.sense)
let lg_vl = v(xota.senseg)
set lg_vplot = $curplot

* common-mode current injection into SENSE
alter vcb acmag = 0
alter icb acmag = 1
ac dec 40 0.01 1g
source $ROOT/benches/settle_check.ngs
let lg_il = -i(vcb)
let lg_iinj = 1
source $ROOT/benches/loop_gain.ngs
if lg_fc < 0
  echo "no common-mode crossover found"
end
let fcm_mhz = lg_fc/1e6
echo "pm_cm_deg = $&lg_pm_deg"
echo "fc_cm_mhz = $&fcm_mhz"
echo "loop_cm_lf_db = $&lg_lf_db"
echo "loop_cm_lf_deg = $&lg_lf_deg"
echo "min_phase_cm_deg = $&lg_min_deg"
.endc
.end
