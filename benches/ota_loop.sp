amidcoc OTA loops at 0 dB: differential through the gain network, common mode through the CMFB
.option num_threads=1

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
XC0 xp xn aop aon amidcoc_c0
XRD 0 aop aon tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ t0 t1 t2 t3 t4 t5 amidcoc_rd_network
XREP vdd 0 vcm ib_rep vgc amidcoc_replica

* differential break: V(outp) - V(otap) is the injected voltage, currents go into the OTA side
VDP outp otap dc 0 ac 0
VDN outn otan dc 0 ac 0
IDP 0 otap dc 0 ac 0
IDN 0 otan dc 0 ac 0

* common-mode break across the OTA's CMFB gate resistor, between SENSE and the pair's gate; the
* resistor then carries only a current that circulates through the source, so the break is exact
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
* 10 uA each, AIP through the tap switch to TP0 and TN0 through the shunt to TP0
ITT tp0t aipt dc 10u
IST tp0t tn0t dc 10u

.control
set num_threads=1
op
let ron_tap_ohm = (v(aipt)-v(tp0t))/10u
let ron_shunt_ohm = (v(xgt.smn0)-v(xgt.smp0))/10u
echo "ron_tap_ohm = $&ron_tap_ohm"
echo "ron_shunt_ohm = $&ron_shunt_ohm"

* differential voltage injection
alter vdp acmag = 0.5
alter vdn acmag = -0.5
ac dec 40 1k 1g
let tv = -(v(otap)-v(otan))/(v(outp)-v(outn))
set dmv = $curplot

* differential current injection
alter vdp acmag = 0
alter vdn acmag = 0
alter idp acmag = 0.5
alter idn acmag = -0.5
ac dec 40 1k 1g
let iy = -(i(vdp)-i(vdn))/2
let ti = (0.5-iy)/iy
let tvv = {$dmv}.tv
let t = (tvv*ti-1)/(tvv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let fdm = -1
meas ac fdm when tdb=0 fall=1
meas ac phdm find tph at=fdm
meas ac dm_lf_db find tdb at=1e3
* cph starts from the 1 kHz phase, so the margin is folded into -180 to 180 degrees
if fdm > 0
  let pm_dm_deg = 180+phdm
  if pm_dm_deg > 180
    let pm_dm_deg = pm_dm_deg-360
  end
  if pm_dm_deg < -180
    let pm_dm_deg = pm_dm_deg+360
  end
else
  let pm_dm_deg = 0
  echo "no differential crossover found"
end
let fdm_mhz = fdm/1e6
echo "pm_dm_deg = $&pm_dm_deg"
echo "fc_dm_mhz = $&fdm_mhz"
echo "loop_dm_1k_db = $&dm_lf_db"

* common-mode voltage injection at the CMFB pair's gate
alter idp acmag = 0
alter idn acmag = 0
alter vcb acmag = 1
ac dec 40 1k 1g
let tv = -v(xota.sense)/v(xota.senseg)
set cmv = $curplot

* common-mode current injection into SENSE
alter vcb acmag = 0
alter icb acmag = 1
ac dec 40 1k 1g
let iy = -i(vcb)
let ti = (1-iy)/iy
let tvv = {$cmv}.tv
let t = (tvv*ti-1)/(tvv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let fcm = -1
meas ac fcm when tdb=0 fall=1
meas ac phcm find tph at=fcm
meas ac cm_lf_db find tdb at=1e3
if fcm > 0
  let pm_cm_deg = 180+phcm
  if pm_cm_deg > 180
    let pm_cm_deg = pm_cm_deg-360
  end
  if pm_cm_deg < -180
    let pm_cm_deg = pm_cm_deg+360
  end
else
  let pm_cm_deg = 0
  echo "no common-mode crossover found"
end
let fcm_mhz = fcm/1e6
echo "pm_cm_deg = $&pm_cm_deg"
echo "fc_cm_mhz = $&fcm_mhz"
echo "loop_cm_1k_db = $&cm_lf_db"
.endc
.end
