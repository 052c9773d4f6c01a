amidcoc main bench: power-up at 30 dB, high range, 20 mV offset and a 100 kHz tone
.include $ROOT/cells/amidcoc.spice
.option num_threads=1

.param ramp=10u ftone=100k atone=2.5m

* supply and bias, ramped together
VDD vdd 0 PWL(0 0 {ramp} {vdd})
VMID mid 0 PWL(0 0 {ramp} {vdd/2})
IBIAS vdd ibias PWL(0 0 {ramp} 10u)

* 1 kOhm differential source at VDD/2 with 20 mV offset and the tone
VCMP cmp 0 PWL(0 0 {ramp} {vdd/2})
VSP emfp cmp SIN(10m {atone} {ftone} {ramp})
VSN emfn cmp SIN(-10m {-atone} {ftone} {ramp})
RSP emfp inp 500
RSN emfn inn 500

* digital pins: GAIN = 5, HPSEL = 1, through 1 kOhm
VHIGH high 0 PWL(0 0 {ramp} {vdd})
RG0 high gain0 1k
RG1 0 gain1 1k
RG2 high gain2 1k
RHP high hpsel 1k

XDUT vdd 0 inp inn outp outn ibias gain0 gain1 gain2 hpsel amidcoc
* no nodeset: the transient starts from 0 V on every source, where the working state is no guess

* loads
CLP outp 0 1p
CLN outn 0 1p
RLP outp mid 20k
RLN outn mid 20k

* differential output and tone demodulators, bench only
BOD od 0 V = v(outp,outn)
BOS ous 0 V = v(outp,outn)*sin(6.283185307*ftone*(time-ramp))
BOC ouc 0 V = v(outp,outn)*cos(6.283185307*ftone*(time-ramp))
BIS ins 0 V = v(inp,inn)*sin(6.283185307*ftone*(time-ramp))
BIC inc 0 V = v(inp,inn)*cos(6.283185307*ftone*(time-ramp))

.save v(od) v(ous) v(ouc) v(ins) v(inc)
.tran 0.1u 400u 0 0.1u

.control
run

* offset and tone over the last ten periods
meas tran offset_v avg v(od) from=300u to=400u
meas tran out_sin integ v(ous) from=300u to=400u
meas tran out_cos integ v(ouc) from=300u to=400u
meas tran in_sin integ v(ins) from=300u to=400u
meas tran in_cos integ v(inc) from=300u to=400u
let offset_mv = abs(offset_v)*1000
let gain_error_db = 20*log10(sqrt(out_sin^2+out_cos^2)/sqrt(in_sin^2+in_cos^2)) - 30
echo "offset_mv = $&offset_mv"
echo "gain_error_db = $&gain_error_db"
.endc
.end
