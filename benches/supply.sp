amidcoc supply bench: idle current after power-up, 30 dB, low range
.include $ROOT/cells/amidcoc.spice
.option num_threads=1

.param ramp=10u

* the bias current is taken from VDD too, so it is counted
VDD vdd 0 PWL(0 0 {ramp} {vdd})
VMID mid 0 PWL(0 0 {ramp} {vdd/2})
IBIAS vdd ibias PWL(0 0 {ramp} 10u)

* 1 kOhm differential source, 20 mV offset
VCM cm 0 PWL(0 0 {ramp} {vdd/2})
VSP emfp cm 10m
VSN emfn cm -10m
RSP emfp inp 500
RSN emfn inn 500

* digital pins: GAIN = 5, HPSEL = 0, through 1 kOhm
VHIGH high 0 PWL(0 0 {ramp} {vdd})
RG0 high gain0 1k
RG1 0 gain1 1k
RG2 high gain2 1k
RHP 0 hpsel 1k

XDUT vdd 0 inp inn outp outn ibias gain0 gain1 gain2 hpsel amidcoc
* no nodeset: the transient starts from 0 V on every source, where the working state is no guess

* loads
CLP outp 0 1p
CLN outn 0 1p
RLP outp mid 20k
RLN outn mid 20k

.save i(vdd)
.tran 0.1u 100u
.control
run
meas tran idd avg i(vdd) from=80u to=100u
let current_ma = abs(idd)*1000
echo "current_ma = $&current_ma"
.endc
.end
