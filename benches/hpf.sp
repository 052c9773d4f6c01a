amidcoc high-pass bench: corner at every gain and range, tap and injection currents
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
VSP emfp cm dc 10m ac 0.5
VSN emfn cm dc -10m ac -0.5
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

* the instances of amidcoc, with ammeters at the OTA inputs and at A2's outputs
XBIAS vdd 0 ibias vcm ib_ota ib_a2 ib_rep settle amidcoc_bias
XCTRL vdd 0 gain0 gain1 gain2 hpsel t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 s4 hi amidcoc_ctrl
XGAIN 0 inp inn outp outn aip ain tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 s4 amidcoc_gain_network
VTAPP aip aip_ota 0
VTAPN ain ain_ota 0
XOTA vdd 0 ain_ota aip_ota outp outn vcm ib_ota amidcoc_ota
XCHAIN 0 outp outn xp xn vgc hi settle amidcoc_rc_chain
XA2 vdd 0 xp xn aop aon vcm ib_a2 amidcoc_dcoc_amp
XC0 xp xn aop aon 0 amidcoc_c0
VRDP aop aop_rd 0
VRDN aon aon_rd 0
XRD 0 aop_rd aon_rd tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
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
let lows = vector(6)
let highs = vector(6)
* the nodeset's values for this corner's temperature (benches/flat_nodeset.inc)
alterparam ns_temp = $temp
foreach hp 0 1
  foreach c 0 1 2 3 4 5
    alterparam range = $hp
    alterparam code = $c
    reset
    ac dec 40 20 1meg
    source $ROOT/benches/settle_check.ngs
    let h = db(v(outp,outn)/v(inp,inn))
    * the curve for the datasheet (gain_r<range>_c<code>.data in the run folder; scripts/plots.py)
    wrdata gain_r{$hp}_c{$c}.data h
    source $ROOT/benches/hp_corner.ngs
    let itap_mag = mag(i(vtapp))
    let ird_mag = mag(i(vrdp))
    let vrdsw_mag = mag(v(xrd.dp$c)-v(tp$c))
    meas ac itap find itap_mag at=corner
    meas ac ird find ird_mag at=corner
    meas ac vrdsw find vrdsw_mag at=corner
    let tap_share_pct = 100*itap/ird
    let ron_rd_ohm = vrdsw/ird
    echo "ron_rd_ohm = $&ron_rd_ohm"
    let corner_khz = corner/1000
    if $hp = 0
      echo "low_khz = $&corner_khz"
      let lows[$c] = corner_khz
    else
      echo "high_khz = $&corner_khz"
      let highs[$c] = corner_khz
    end
    echo "tap_share_pct = $&tap_share_pct"
  end
end
let spread_low = vecmax(lows)/vecmin(lows)
let spread_high = vecmax(highs)/vecmin(highs)
echo "spread_low = $&spread_low"
echo "spread_high = $&spread_high"
.endc
.end
