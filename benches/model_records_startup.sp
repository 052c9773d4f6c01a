amidcoc model records: output offset after power-up at every gain and range, on the model
.option num_threads=1 noinit

* scripts/model_records.tcl includes the corner's model_params.inc (amidcoc_params, vdd, temp)
* after the title line and runs this deck in the corner's folder.
.param code=0 range=0 ramp=10u settle_end=35u

* the supply ramps from 0 to VDD in 10 us; the dc values serve the reference operating point
VDD vdd 0 dc {vdd} PWL(0 0 {ramp} {vdd})
VMID mid 0 dc {vdd/2} PWL(0 0 {ramp} {vdd/2})

* 1 kOhm differential source at VDD/2, rising with the supply, 20 mV offset from the start
VCM cm 0 dc {vdd/2} PWL(0 0 {ramp} {vdd/2})
VSP emfp cm 10m
VSN emfn cm -10m
RSP emfp inp 500
RSN emfn inn 500

* the decoder's lines for the code, rising with the supply as amidcoc_ctrl's outputs do
VT0 t0 0 dc {vdd*(code==0)} PWL(0 0 {ramp} {vdd*(code==0)})
VT1 t1 0 dc {vdd*(code==1)} PWL(0 0 {ramp} {vdd*(code==1)})
VT2 t2 0 dc {vdd*(code==2)} PWL(0 0 {ramp} {vdd*(code==2)})
VT3 t3 0 dc {vdd*(code==3)} PWL(0 0 {ramp} {vdd*(code==3)})
VT4 t4 0 dc {vdd*(code==4)} PWL(0 0 {ramp} {vdd*(code==4)})
VT5 t5 0 dc {vdd*(code==5)} PWL(0 0 {ramp} {vdd*(code==5)})
VS0 s0 0 dc {vdd*(code==0)} PWL(0 0 {ramp} {vdd*(code==0)})
VS1 s1 0 dc {vdd*(code==1)} PWL(0 0 {ramp} {vdd*(code==1)})
VS2 s2 0 dc {vdd*(code==2)} PWL(0 0 {ramp} {vdd*(code==2)})
VS3 s3 0 dc {vdd*(code==3)} PWL(0 0 {ramp} {vdd*(code==3)})
VS4 s4 0 dc {vdd*(code==4)} PWL(0 0 {ramp} {vdd*(code==4)})
VHI hi 0 dc {vdd*range} PWL(0 0 {ramp} {vdd*range})

* the power-up settle pulse: the model has no timer, so this deck drives SETTLE with the supply
* and ends it 25 us after the ramp, just before the bias cell's 25.5 to 33.5 us (22.9 to 27.7 us
* when the records were made); its fall takes 100 ns,
* as with a 1 ns fall the transient stops ('timestep too small') just after the edge in some cases
VSETTLE settle 0 dc 0 PWL(0 0 {ramp} {vdd} {settle_end} {vdd} {settle_end+100n} 0)

NDUT vdd 0 inp inn outp outn t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 s4 hi settle amidcoc_params

* loads
CLP outp 0 1p
CLN outn 0 1p
RLP outp mid 20k
RLN outn mid 20k

.save v(outp) v(outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach hp 0 1
  foreach c 0 1 2 3 4 5
    alterparam range = $hp
    alterparam code = $c
    reset
    * the reference: the operating point at the full supply with the settle pulse over
    op
    let ref_mv = (v(outp)-v(outn))*1000
    echo "case = $hp$c"
    echo "ref_offset_mv = $&ref_mv"
    * 5 ms from the start of the ramp; the step limit resolves the settle pulse's end
    tran 0.2u 5.01m 0 0.5u
    let vod_mv = (v(outp)-v(outn))*1000
    set fn = "startup_r{$hp}_c{$c}.dat"
    wrdata $fn vod_mv
    let np = length(time)
    echo "points = $&np"
    destroy all
  end
end
.endc
.end
