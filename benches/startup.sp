amidcoc start-up bench: supply ramp to every watched node within 1% of its operating point
.include $ROOT/cells/amidcoc.spice
.option num_threads=1

.param ramp=10u code=0 range=0

* ramp the supply and bias together; the dc values serve the reference operating point
VDD vdd 0 dc {vdd} PWL(0 0 {ramp} {vdd})
VMID mid 0 dc {vdd/2} PWL(0 0 {ramp} {vdd/2})
IBIAS vdd ibias dc 10u PWL(0 0 {ramp} 10u)

* drive a 1 kOhm differential source at VDD/2 with 20 mV offset
VCMS cms 0 dc {vdd/2} PWL(0 0 {ramp} {vdd/2})
VSP emfp cms 10m
VSN emfn cms -10m
RSP emfp inp 500
RSN emfn inn 500

* drive the digital pins through 1 kOhm, rising with the supply
VG0 g0 0 dc {vdd*(code-2*floor(code/2))} PWL(0 0 {ramp} {vdd*(code-2*floor(code/2))})
VG1 g1 0 dc {vdd*(floor(code/2)-2*floor(code/4))} PWL(0 0 {ramp} {vdd*(floor(code/2)-2*floor(code/4))})
VG2 g2 0 dc {vdd*floor(code/4)} PWL(0 0 {ramp} {vdd*floor(code/4)})
VHP hp 0 dc {vdd*range} PWL(0 0 {ramp} {vdd*range})
RG0 g0 gain0 1k
RG1 g1 gain1 1k
RG2 g2 gain2 1k
RHP hp hpsel 1k

XDUT vdd 0 inp inn outp outn ibias gain0 gain1 gain2 hpsel amidcoc
* the working state, for the reference operating point; the uic transient ignores it
.include $ROOT/benches/stage_nodeset.inc

* load each output
CLP outp 0 1p
CLN outn 0 1p
RLP outp mid 20k
RLN outn mid 20k

.save v(vdd) v(outp) v(outn) v(xdut.aop) v(xdut.aon) v(xdut.vgc) v(xdut.vcm)
+ v(xdut.xota.gate) v(xdut.xa2.cmctrl) v(xdut.settle) v(xdut.xp) v(xdut.xn)

.control
set num_threads=1
* watch VGC, the OTA's and A2's CMFB controls, VCM, both outputs and A2's outputs
set nodes = ( xdut.vgc xdut.xota.gate xdut.xa2.cmctrl xdut.vcm outp outn xdut.aop xdut.aon )

* cases: HPSEL 0 and 1 at GAIN 0 and 5 on the 10 us ramp, then GAIN 5 in the low range on a 1 ms
* ramp, whose settling is printed from the end of the ramp as settle_slow_us
set hps = ( 0 0 1 1 0 )
set codes = ( 0 5 0 5 5 )
set ramps = ( 10u 10u 10u 10u 1m )
* the nodeset's values for this corner's temperature (benches/stage_nodeset.inc)
alterparam ns_temp = $temp
foreach k 1 2 3 4 5
    set hp = $hps[$k]
    set c = $codes[$k]
    set r = $ramps[$k]
    alterparam range = $hp
    alterparam code = $c
    alterparam ramp = $r
    alterparam ns_on = 1
    reset

    * find the reference operating point of the same circuit at the full supply
    op
    let fin = vector(8)*0 - 1e3
    let k = 0
    foreach node $nodes
      let fin[$&k] = v($node)
      let k = k + 1
    end
    set opplot = $curplot

    * check that the reference is the working state
    let ocm = (v(outp) + v(outn))/2 - v(xdut.vcm)
    let odm = v(outp) - v(outn)
    let vcm_err = v(xdut.vcm) - v(vdd)/2
    let a2cm = (v(xdut.aop) + v(xdut.aon))/2 - v(xdut.vcm)
    let suspect = 0
    let supply = @vdd[dc]
    if abs(v(vdd) - supply) > 1m
      let suspect = 1
      echo "startup: hpsel $hp gain $c: the reference operating point did not converge"
    end
    if abs(ocm) > 20m
      let suspect = 1
      echo "startup: hpsel $hp gain $c: reference output common mode $&ocm V off VCM"
    end
    if abs(odm) > 50m
      let suspect = 1
      echo "startup: hpsel $hp gain $c: reference differential output $&odm V"
    end
    if abs(vcm_err) > 10m
      let suspect = 1
      echo "startup: hpsel $hp gain $c: reference VCM $&vcm_err V off VDD/2"
    end
    if abs(a2cm) > 0.2
      let suspect = 1
      echo "startup: hpsel $hp gain $c: reference A2 common mode $&a2cm V off VCM"
    end
    if v(xdut.vgc) > v(vdd) - 0.05
      let suspect = 1
      echo "startup: hpsel $hp gain $c: reference VGC at the rail"
    end

    * power up from every node at 0 V, X included, and watch 250 us past the end of the ramp, which
    * takes in the end of the settle pulse
    * A run that stops early leaves vend at 1e3 and counts as locked.
    let tstop = $r + 250u
    set tstop = $&tstop
    * with uic ngspice starts the transient from the nodeset, so its guesses go to 0 V first
    alterparam ns_on = 0
    reset
    if $k < 5
      tran 20n $tstop 0 50n uic
    else
      tran 100n $tstop 0 200n uic
    end
    let fin = {$opplot}.fin
    let k = 0
    let last = 0
    let locked = {$opplot}.suspect
    foreach node $nodes
      let f = fin[$&k]
      if f < -1e2
        let locked = 1
        echo "startup: $node is not a node of the circuit"
      end
      let band = 0.01*abs(f)
      let up = f + band
      let down = f - band
      let tup = 0
      meas tran tup when v($node)=$&up cross=last
      let tdown = 0
      meas tran tdown when v($node)=$&down cross=last
      let vend = 1e3
      meas tran vend find v($node) at=$tstop
      if tup > last
        let last = tup
      end
      if tdown > last
        let last = tdown
      end
      if abs(vend - f) > band
        let locked = 1
        echo "startup: hpsel $hp gain $c: $node ends at $&vend V, its operating point is $&f V"
      end
      let k = k + 1
    end

    * time the settle pulse from the end of the ramp
    let half = @vdd[dc]/2
    let tpulse = 0
    meas tran tpulse when v(xdut.settle)=$&half fall=last
    let pulse_us = (tpulse - $r)*1e6
    if tpulse < $r
      let pulse_us = 1e4
      echo "startup: hpsel $hp gain $c: the settle pulse did not outlast the ramp"
    end
    echo "settle_pulse_us = $&pulse_us"

    * report the settling time, from the start of the 10 us ramp and from the end of the 1 ms one;
    * a node that never reaches its value reads 1e4 us
    echo "hpsel $hp gain $c ramp $r"
    if $k < 5
      let settle_us = last*1e6
      if locked > 0
        let settle_us = 1e4
      end
      echo "settle_us = $&settle_us"
    else
      * nodes that are within their bands before the ramp ends read 0
      let settle_slow_us = (last - $r)*1e6
      if settle_slow_us < 0
        let settle_slow_us = 0
      end
      if locked > 0
        let settle_slow_us = 1e4
      end
      echo "settle_slow_us = $&settle_slow_us"
    end
    destroy all
end
.endc
.end
