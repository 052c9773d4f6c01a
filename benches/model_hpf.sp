amidcoc model: high-pass corner at every gain and range, the bench of hpf around the model
.option num_threads=1

.param code=0 range=0

VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}

* 1 kOhm differential source, 20 mV offset
VCM cm 0 {vdd/2}
VSP emfp cm dc 10m ac 0.5
VSN emfn cm dc -10m ac -0.5
RSP emfp inp 500
RSN emfn inn 500

* the decoder's lines for the code, as amidcoc_ctrl drives them
VT0 t0 0 {vdd*(code==0)}
VT1 t1 0 {vdd*(code==1)}
VT2 t2 0 {vdd*(code==2)}
VT3 t3 0 {vdd*(code==3)}
VT4 t4 0 {vdd*(code==4)}
VT5 t5 0 {vdd*(code==5)}
VS0 s0 0 {vdd*(code==0)}
VS1 s1 0 {vdd*(code==1)}
VS2 s2 0 {vdd*(code==2)}
VS3 s3 0 {vdd*(code==3)}
VS4 s4 0 {vdd*(code==4)}
VHI hi 0 {vdd*range}
VSETTLE settle 0 0

* the model; its parameters at this corner come from the model bench (model_params.inc)
NDUT vdd 0 inp inn outp outn t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 s4 hi settle amidcoc_params

* loads
CLP outp 0 1p
CLN outn 0 1p
RLP outp mid 20k
RLN outn mid 20k

.control
* the output offset at 30 dB in the low range, as benches/model_offset.sp reads the transistors'
alterparam code = 5
reset
op
let offset_mv = (v(outp)-v(outn))*1000
echo "model_offset_mv = $&offset_mv"
foreach hp 0 1
  foreach c 0 1 2 3 4 5
    alterparam range = $hp
    alterparam code = $c
    reset
    ac dec 40 20 1meg
    let h = db(v(outp,outn)/v(inp,inn))
    source $ROOT/benches/hp_corner.ngs
    let corner_khz = corner/1000
    if $hp = 0
      echo "model_low_khz = $&corner_khz"
    else
      echo "model_high_khz = $&corner_khz"
    end
  end
end
.endc
.end
