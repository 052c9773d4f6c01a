amidcoc offset cancellation loop: phase margin at every gain and range, and in the settle mode
.include $ROOT/cells/amidcoc.spice
.option num_threads=1
* the operating point behind each analysis, for benches/settle_check.ngs
.options keepopinfo

.param code=0 range=0 forced=0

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

* settle mode, forced from the bench
* The chain's SETTLE input is taken off the bias cell's timer and driven through 1 kOhm, high
* (VDD) in the settle case and low otherwise. The timer output keeps its own net and load.
VSET set 0 {vdd*forced}
RSET set settle_chain 1k

* the instances of amidcoc, with the probe between A2's outputs and the Rd network
XBIAS vdd 0 ibias vcm ib_ota ib_a2 ib_rep settle amidcoc_bias
XCTRL vdd 0 gain0 gain1 gain2 hpsel t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 s4 hi amidcoc_ctrl
XGAIN 0 inp inn outp outn aip ain tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 s4 amidcoc_gain_network
XOTA vdd 0 ain aip outp outn vcm ib_ota amidcoc_ota
XCHAIN 0 outp outn xp xn vgc hi settle_chain amidcoc_rc_chain
XA2 vdd 0 xp xn aop aon vcm ib_a2 amidcoc_dcoc_amp
XC0 xp xn aop aon 0 amidcoc_c0
VDP aop_rd aop dc 0 ac 0
VDN aon_rd aon dc 0 ac 0
IDP 0 aop dc 0 ac 0
IDN 0 aon dc 0 ac 0
XRD 0 aop_rd aon_rd tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ t0 t1 t2 t3 t4 t5 amidcoc_rd_network
XREP vdd 0 vcm ib_rep vgc amidcoc_replica
* the estimated wires between the cells, as in amidcoc
XWIRES 0 vgc hi settle_chain aip ain outp outn aop aon vcm amidcoc_wires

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
* 12 gain and range cases, then the settle mode at 0 dB
set codes = ( 0 1 2 3 4 5 0 1 2 3 4 5 0 )
set ranges = ( 0 0 0 0 0 0 1 1 1 1 1 1 0 )
set forces = ( 0 0 0 0 0 0 0 0 0 0 0 0 1 )
* the nodeset's values for this corner's temperature (benches/flat_nodeset.inc)
alterparam ns_temp = $temp
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13
  alterparam code = $codes[$k]
  alterparam range = $ranges[$k]
  alterparam forced = $forces[$k]
  reset

  * inject a differential voltage between A2's outputs and the Rd network
  alter vdp acmag = 0.5
  alter vdn acmag = -0.5
  alter idp acmag = 0
  alter idn acmag = 0
  ac dec 20 1m 100meg
  source $ROOT/benches/settle_check.ngs
  let lg_vd = v(aop) - v(aon)
  let lg_vl = v(aop_rd) - v(aon_rd)
  set lg_vplot = $curplot

  * inject a differential current at A2's side of the same break
  alter vdp acmag = 0
  alter vdn acmag = 0
  alter idp acmag = 0.5
  alter idn acmag = -0.5
  ac dec 20 1m 100meg
  source $ROOT/benches/settle_check.ngs
  * current from A2's outputs through the probe into the Rd network, differential
  let lg_il = -i(vdp) + i(vdn)
  let lg_iinj = 1
  source $ROOT/benches/loop_gain.ngs
  let pm_deg = lg_pm_deg
  let fc_khz = lg_fc/1000
  if lg_fc < 0
    let fc_khz = -999
  end
  echo "pm_deg = $&pm_deg"
  echo "fc_khz = $&fc_khz"
  echo "phase_lf_deg = $&lg_lf_deg"
  echo "gain_lf_db = $&lg_lf_db"
  echo "min_phase_deg = $&lg_min_deg"
  alter idp acmag = 0
  alter idn acmag = 0
end
.endc
.end
