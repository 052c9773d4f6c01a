amidcoc high-pass mismatch bench: corner at 30 dB in both ranges
.include $ROOT/cells/amidcoc.spice
.option num_threads=1
* the operating point behind each analysis, for benches/settle_check.ngs
.options keepopinfo

.param code=0 range=0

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

* XMSLS's current, the slow common-mode path's, is read as the drop across its source resistor
* XRSLS (SLOWL to SLOWS) over that resistor's value at the corner, which an rppd of its size
* measures here with 1 V across it; last in the deck, so that its mismatch draw follows every
* draw of the stage's devices and leaves them as they were
VRPROBE rprobe 0 1
XRPROBE rprobe 0 0 rppd w=0.5u l=15.6u b=0

.control
* where the op's stepping fails, ngspice's last resort is a transient from a supply already up;
* 60 us of it, past the power-up settle pulse, returns the working state rather than the pulse's
* (benches' notes, the operating point)
optran 1 1 1 100n 60u 0
set settle_node = xdut.settle
alterparam code = 5
* the nodeset's values for this corner's temperature (benches/stage_nodeset.inc)
alterparam ns_temp = $temp
foreach hp 0 1
  alterparam range = $hp
  reset
  ac dec 20 100 200k
  source $ROOT/benches/settle_check.ngs
  * at the operating point behind the analysis: the outputs' common mode against VCM, and XMSLS's
  * current, whose margin to zero and to its ceiling is the slow path's range
  setplot previous
  let cm_mv = 1000*((v(outp) + v(outn))/2 - v(xdut.vcm))
  let slow_ua = 1e6*(v(xdut.xota.slowl) - v(xdut.xota.slows))*abs(i(vrprobe))
  if $hp = 0
    echo "cm_low_mv = $&cm_mv"
    echo "slow_low_ua = $&slow_ua"
  else
    echo "cm_high_mv = $&cm_mv"
    echo "slow_high_ua = $&slow_ua"
  end
  setplot next
  let h = db(v(outp,outn)/v(inp,inn))
  meas ac pass find h at=100k
  let edge = pass - 3
  meas ac corner when h=edge cross=1
  let corner_khz = corner/1000
  if $hp = 0
    echo "low_khz = $&corner_khz"
  else
    echo "high_khz = $&corner_khz"
  end
end
.endc
.end
