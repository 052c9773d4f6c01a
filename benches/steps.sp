amidcoc closed-loop steps: source common mode, output common-mode current pulse, differential step
.include $ROOT/cells/amidcoc.spice
.option num_threads=1

* the decoder's state for the nodeset: the pins below select 0 dB, low range
.param code=0 range=0

* supply and bias
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
IBIAS vdd ibias 10u

* 1 kOhm differential source at VDD/2 with 20 mV offset
* 50 mV common-mode step at 2 us, 50 mV differential step at 40 us
VCMP cmp 0 PWL(0 {vdd/2} 2u {vdd/2} 2.01u {vdd/2+0.05})
VSP emfp cmp PWL(0 10m 40u 10m 40.01u 35m)
VSN emfn cmp PWL(0 -10m 40u -10m 40.01u -35m)
RSP emfp inp 500
RSN emfn inn 500

* digital pins: GAIN 0, low range, through 1 kOhm
RG0 0 gain0 1k
RG1 0 gain1 1k
RG2 0 gain2 1k
RHP 0 hpsel 1k

XDUT vdd 0 inp inn outp outn ibias gain0 gain1 gain2 hpsel amidcoc
.include $ROOT/benches/stage_nodeset.inc

* loads
CLP outp 0 1p
CLN outn 0 1p
RLP outp mid 20k
RLN outn mid 20k

* common-mode current pulse, 20 uA into each output for 0.5 us at 20 us
IPP 0 outp PWL(0 0 20u 0 20.01u 20u 20.5u 20u 20.51u 0)
IPN 0 outn PWL(0 0 20u 0 20.01u 20u 20.5u 20u 20.51u 0)
* saturating pulses: 0.5 mA out of each output at 46 us for 1 us, which takes both outputs to VSS,
* then 0.5 mA into each at 54 us, which takes them to VDD; the common-mode loop must recover from both
ISP outp 0 PWL(0 0 46u 0 46.01u 0.5m 47u 0.5m 47.01u 0)
ISN outn 0 PWL(0 0 46u 0 46.01u 0.5m 47u 0.5m 47.01u 0)
IHP 0 outp PWL(0 0 54u 0 54.01u 0.5m 55u 0.5m 55.01u 0)
IHN 0 outn PWL(0 0 54u 0 54.01u 0.5m 55u 0.5m 55.01u 0)

BOC oc 0 V = (v(outp)+v(outn))/2
BOD od 0 V = v(outp,outn)
.save v(oc) v(od) v(xdut.settle)
.tran 5n 62u 0 5n

.control
* where the op's stepping fails, ngspice's last resort is a transient from a supply already up;
* 60 us of it, past the power-up settle pulse, returns the working state rather than the pulse's
* (benches' notes, the operating point)
optran 1 1 1 100n 60u 0
set num_threads=1
* the nodeset's values for this corner's temperature (benches/stage_nodeset.inc)
alterparam ns_temp = $temp
reset
run
* the transient starts from the operating point, whose settle pulse must be off
* (benches/settle_check.ngs says why)
let settle_v = v(xdut.settle)[0]
echo "settle_v = $&settle_v"

* The output common mode before each event is the reference; a step or pulse is settled when the
* common mode stays within 1 mV of it (the common-mode loop holds it at VCM), and the differential
* step when it stays within 1% of the step, taken at 3 us after it, where the high-pass droop of
* the low range is still under 2%.
meas tran oc0 avg v(oc) from=1u to=2u
let dev = abs(v(oc) - oc0)
meas tran cm_step_peak_v max dev from=2u to=20u
let late = (dev gt 1m)*time
meas tran cm_step_last max late from=2u to=20u
let cm_step_peak_mv = cm_step_peak_v*1000
let cm_step_settle_us = (cm_step_last - 2u)*1e6
echo "cm_step_peak_mv = $&cm_step_peak_mv"
echo "cm_step_settle_us = $&cm_step_settle_us"

meas tran oc1 avg v(oc) from=19u to=20u
let dev1 = abs(v(oc) - oc1)
meas tran cm_pulse_peak_v max dev1 from=20u to=40u
let late1 = (dev1 gt 1m)*time
meas tran cm_pulse_last max late1 from=20u to=40u
let cm_pulse_peak_mv = cm_pulse_peak_v*1000
let cm_pulse_settle_us = (cm_pulse_last - 20.5u)*1e6
echo "cm_pulse_peak_mv = $&cm_pulse_peak_mv"
echo "cm_pulse_settle_us = $&cm_pulse_settle_us"

meas tran od0 avg v(od) from=39u to=40u
meas tran od3 find v(od) at=43u
let step = od3 - od0
let rel = (v(od) - od0)/step
meas tran dm_peak max rel from=40u to=43u
let dm_overshoot_pct = (dm_peak - 1)*100
let dev2 = abs(v(od) - od3)/abs(step)
let late2 = (dev2 gt 0.01)*time
meas tran dm_last max late2 from=40u to=43u
let dm_settle_us = (dm_last - 40u)*1e6
let dm_step_mv = abs(step)*1000
echo "dm_step_mv = $&dm_step_mv"
echo "dm_overshoot_pct = $&dm_overshoot_pct"
echo "dm_settle_us = $&dm_settle_us"

* recovery from the saturating pulses, to within 1 mV of the common mode before them
meas tran oc2 avg v(oc) from=45u to=46u
let dev3 = abs(v(oc) - oc2)
meas tran sat_low_min min v(oc) from=46u to=47.5u
let late3 = (dev3 gt 1m)*time
meas tran sat_low_last max late3 from=46u to=54u
meas tran sat_high_max max v(oc) from=54u to=55.5u
let late4 = (dev3 gt 1m)*time
meas tran sat_high_last max late4 from=54u to=62u
let sat_low_min_v = sat_low_min
let sat_high_max_v = sat_high_max
let sat_low_recover_us = (sat_low_last - 47u)*1e6
let sat_high_recover_us = (sat_high_last - 55u)*1e6
echo "sat_low_min_v = $&sat_low_min_v"
echo "sat_high_max_v = $&sat_high_max_v"
echo "sat_low_recover_us = $&sat_low_recover_us"
echo "sat_high_recover_us = $&sat_high_recover_us"
.endc
.end
