amidcoc model records: output offset after a gain step and an HPSEL change, on the model
.option num_threads=1 noinit

* scripts/model_records.tcl includes the corner's model_params.inc (amidcoc_params, vdd, temp)
* after the title line and runs this deck in the corner's folder.
* Each case holds state A (codea, hia) from the operating point, steps to state B (codeb, hib) at
* t1 and back to A at t2, every decoder line with a 100 ns edge; state selects the dc values for
* the reference operating point of A (0) or B (1). With 1 ns edges the transient stops
* ('timestep too small') at an edge in some cases; the kick settles in microseconds, so the
* 100 ns edge does not set it. With 10 ns edges, too, the transient stopped at typical once A2's
* swing was taken at the 30 dB load.
.param codea=0 codeb=5 hia=0 hib=0 state=0 edge=100n t1=0.1m t2=2.6m

VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}

* 1 kOhm differential source at VDD/2, 20 mV offset
VCM cm 0 {vdd/2}
VSP emfp cm 10m
VSN emfn cm -10m
RSP emfp inp 500
RSN emfn inn 500

* the decoder's lines: one-hot tap T0..T5 and the matching shunt S0..S4 (none at 30 dB), and HI
VT0 t0 0 dc {vdd*((state==0)*(codea==0)+(state==1)*(codeb==0))}
+ PWL(0 {vdd*(codea==0)} {t1} {vdd*(codea==0)} {t1+edge} {vdd*(codeb==0)}
+ {t2} {vdd*(codeb==0)} {t2+edge} {vdd*(codea==0)})
VT1 t1 0 dc {vdd*((state==0)*(codea==1)+(state==1)*(codeb==1))}
+ PWL(0 {vdd*(codea==1)} {t1} {vdd*(codea==1)} {t1+edge} {vdd*(codeb==1)}
+ {t2} {vdd*(codeb==1)} {t2+edge} {vdd*(codea==1)})
VT2 t2 0 dc {vdd*((state==0)*(codea==2)+(state==1)*(codeb==2))}
+ PWL(0 {vdd*(codea==2)} {t1} {vdd*(codea==2)} {t1+edge} {vdd*(codeb==2)}
+ {t2} {vdd*(codeb==2)} {t2+edge} {vdd*(codea==2)})
VT3 t3 0 dc {vdd*((state==0)*(codea==3)+(state==1)*(codeb==3))}
+ PWL(0 {vdd*(codea==3)} {t1} {vdd*(codea==3)} {t1+edge} {vdd*(codeb==3)}
+ {t2} {vdd*(codeb==3)} {t2+edge} {vdd*(codea==3)})
VT4 t4 0 dc {vdd*((state==0)*(codea==4)+(state==1)*(codeb==4))}
+ PWL(0 {vdd*(codea==4)} {t1} {vdd*(codea==4)} {t1+edge} {vdd*(codeb==4)}
+ {t2} {vdd*(codeb==4)} {t2+edge} {vdd*(codea==4)})
VT5 t5 0 dc {vdd*((state==0)*(codea==5)+(state==1)*(codeb==5))}
+ PWL(0 {vdd*(codea==5)} {t1} {vdd*(codea==5)} {t1+edge} {vdd*(codeb==5)}
+ {t2} {vdd*(codeb==5)} {t2+edge} {vdd*(codea==5)})
VS0 s0 0 dc {vdd*((state==0)*(codea==0)+(state==1)*(codeb==0))}
+ PWL(0 {vdd*(codea==0)} {t1} {vdd*(codea==0)} {t1+edge} {vdd*(codeb==0)}
+ {t2} {vdd*(codeb==0)} {t2+edge} {vdd*(codea==0)})
VS1 s1 0 dc {vdd*((state==0)*(codea==1)+(state==1)*(codeb==1))}
+ PWL(0 {vdd*(codea==1)} {t1} {vdd*(codea==1)} {t1+edge} {vdd*(codeb==1)}
+ {t2} {vdd*(codeb==1)} {t2+edge} {vdd*(codea==1)})
VS2 s2 0 dc {vdd*((state==0)*(codea==2)+(state==1)*(codeb==2))}
+ PWL(0 {vdd*(codea==2)} {t1} {vdd*(codea==2)} {t1+edge} {vdd*(codeb==2)}
+ {t2} {vdd*(codeb==2)} {t2+edge} {vdd*(codea==2)})
VS3 s3 0 dc {vdd*((state==0)*(codea==3)+(state==1)*(codeb==3))}
+ PWL(0 {vdd*(codea==3)} {t1} {vdd*(codea==3)} {t1+edge} {vdd*(codeb==3)}
+ {t2} {vdd*(codeb==3)} {t2+edge} {vdd*(codea==3)})
VS4 s4 0 dc {vdd*((state==0)*(codea==4)+(state==1)*(codeb==4))}
+ PWL(0 {vdd*(codea==4)} {t1} {vdd*(codea==4)} {t1+edge} {vdd*(codeb==4)}
+ {t2} {vdd*(codeb==4)} {t2+edge} {vdd*(codea==4)})
VHI hi 0 dc {vdd*((state==0)*hia+(state==1)*hib)}
+ PWL(0 {vdd*hia} {t1} {vdd*hia} {t1+edge} {vdd*hib} {t2} {vdd*hib} {t2+edge} {vdd*hia})
* the settle pulse is over
VSETTLE settle 0 0

NDUT vdd 0 inp inn outp outn t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 s4 hi settle amidcoc_params

* loads
CLP outp 0 1p
CLN outn 0 1p
RLP outp mid 20k
RLN outn mid 20k

.save v(outp) v(outn) v(inp) v(inn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* cases: the gain step 0 -> 30 -> 0 dB in the low and the high range, then HPSEL low -> high ->
* low at 30 dB
set names = ( gain_low gain_high hpsel )
set codesa = ( 0 0 5 )
set codesb = ( 5 5 5 )
set hisa = ( 0 1 0 )
set hisb = ( 0 1 1 )
foreach k 1 2 3
  set name = $names[$k]
  alterparam codea = $codesa[$k]
  alterparam codeb = $codesb[$k]
  alterparam hia = $hisa[$k]
  alterparam hib = $hisb[$k]
  echo "case = $k"
  * the references: the operating points of state B and of state A, with the input pins' offset
  alterparam state = 1
  reset
  op
  let ref_b_mv = (v(outp)-v(outn))*1000
  let pin_b_mv = (v(inp)-v(inn))*1000
  echo "ref_b_mv = $&ref_b_mv"
  echo "pin_b_mv = $&pin_b_mv"
  destroy all
  alterparam state = 0
  reset
  op
  let ref_a_mv = (v(outp)-v(outn))*1000
  let pin_a_mv = (v(inp)-v(inn))*1000
  echo "ref_a_mv = $&ref_a_mv"
  echo "pin_a_mv = $&pin_a_mv"
  tran 0.2u 5.1m 0 0.5u
  let vod_mv = (v(outp)-v(outn))*1000
  set fn = "step_{$name}.dat"
  wrdata $fn vod_mv
  let np = length(time)
  echo "points = $&np"
  destroy all
end
.endc
.end
