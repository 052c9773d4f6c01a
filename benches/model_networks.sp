amidcoc model block: the strings' resistances and the switches at the corner, for the model
.option num_threads=1

.param tap=0

VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}

* main strings, every switch off: 20 mV from input to output; the tap nodes read the division
VINP inp vcm 10m
VOUTP outp vcm -10m
VINN inn vcm 10m
VOUTN outn vcm -10m
XGAIN 0 inp inn outp outn aip ain tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ 0 0 0 0 0 0 0 0 0 0 0 amidcoc_gain_network

* Rd strings, the selected injection switch on, its tap node held at VCM
VT0 t0 0 {vdd*(tap==0)}
VT1 t1 0 {vdd*(tap==1)}
VT2 t2 0 {vdd*(tap==2)}
VT3 t3 0 {vdd*(tap==3)}
VT4 t4 0 {vdd*(tap==4)}
VT5 t5 0 {vdd*(tap==5)}
VAOP aop vcm 10m
VAON aon vcm 10m
VD0 d0 vcm 0
VD1 d1 vcm 0
VD2 d2 vcm 0
VD3 d3 vcm 0
VD4 d4 vcm 0
VD5 d5 vcm 0
XRD 0 aop aon d0 d1 d2 d3 d4 d5 d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 amidcoc_rd_network

* a second gain network with every string pin at VCM, for its switches: tap 0 on alone, or
* shunt k on alone, with 20 mV across the OTA's inputs
.param shunt=-1
VSW0 sw0 0 {vdd*(shunt==-1)}
VSH0 sh0 0 {vdd*(shunt==0)}
VSH1 sh1 0 {vdd*(shunt==1)}
VSH2 sh2 0 {vdd*(shunt==2)}
VSH3 sh3 0 {vdd*(shunt==3)}
VSH4 sh4 0 {vdd*(shunt==4)}
VAIPS aips vcm 10m
VAINS ains vcm -10m
XSW 0 vcm vcm vcm vcm aips ains sp0 sp1 sp2 sp3 sp4 sp5 sn0 sn1 sn2 sn3 sn4 sn5
+ sw0 0 0 0 0 0 sh0 sh1 sh2 sh3 sh4 amidcoc_gain_network

.control
op
* the tap switch's on resistance, from the OTA's input to tap 0
let ron_tap = (v(aips) - v(sp0))/(-i(vaips))
echo "ron_tap_ohm = $&ron_tap"
let rt = 20m/(-i(vinp))
echo "rt_ohm = $&rt"
foreach k 0 1 2 3 4 5
  let ra = (v(inp) - v(tp$k))/(-i(vinp))
  echo "ra_ohm = $&ra"
end
foreach k 0 1 2 3 4 5
  alterparam tap = $k
  reset
  op
  let rd = 10m/(-i(vaop))
  echo "rd_ohm = $&rd"
end
* each shunt across the OTA's inputs, both halves and its switch
foreach k 0 1 2 3 4
  alterparam shunt = $k
  reset
  op
  let rsh = 20m/(-i(vaips))
  echo "rsh_ohm = $&rsh"
end
.endc
.end
