amidcoc model block: the strings' resistances at the corner, for the model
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

.control
op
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
.endc
.end
