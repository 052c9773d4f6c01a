amidcoc bandwidth at 30 dB, from the input pins
.include $ROOT/cells/amidcoc.spice
.option num_threads=1
* the operating point behind each analysis, for benches/settle_check.ngs
.options keepopinfo

.param code=5 range=0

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

XDUT vdd 0 inp inn outp outn ibias gain0 gain1 gain2 hpsel amidcoc
.include $ROOT/benches/stage_nodeset.inc

* loads
CLP outp 0 1p
CLN outn 0 1p
RLP outp mid 20k
RLN outn mid 20k

.control
* where the op's stepping fails, ngspice's last resort is a transient from a supply already up;
* 60 us of it, past the power-up settle pulse, returns the working state rather than the pulse's
* (benches' notes, the operating point)
optran 1 1 1 100n 60u 0
set num_threads=1
set settle_node = xdut.settle
* the nodeset's values for this corner's temperature (benches/stage_nodeset.inc)
alterparam ns_temp = $temp
reset
ac dec 50 10k 100meg
source $ROOT/benches/settle_check.ngs
let gdb = db(v(outp,outn)/v(inp,inn))
meas ac g100k find gdb at=100k
let glim = g100k-3
let f3 = -1
meas ac f3 when gdb=glim fall=last
if f3 > 100k
  let f3db_mhz = f3/1e6
else
  let f3db_mhz = 0
  echo "no -3 dB point above 100 kHz"
end
meas ac peak_db max gdb from=100k to=100meg
let peaking_db = peak_db-g100k
echo "f3db_mhz = $&f3db_mhz"
echo "gain_100k_db = $&g100k"
echo "peaking_db = $&peaking_db"
.endc
.end
