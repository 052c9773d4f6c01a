amidcoc nodeset probe: the stage's working state at one corner, for scripts/nodeset.tcl
.include $ROOT/cells/amidcoc.spice
.option num_threads=1

* 30 dB, each range, the source and load of the stage benches, nominal devices. The probe starts
* from the nine-node guess that the stage benches used before the generated nodesets (SETTLE low,
* the loops' nodes at mid-supply, VGC below VDD), never from the generated files, so that a stale
* file cannot steer its own successor.
.param code=5 range=0

VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
IBIAS vdd ibias 10u

VCM cm 0 {vdd/2}
VSP emfp cm dc 10m
VSN emfn cm dc -10m
RSP emfp inp 500
RSN emfn inn 500

VG0 g0 0 {vdd*(code-2*floor(code/2))}
VG1 g1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VG2 g2 0 {vdd*floor(code/4)}
VHP hp 0 {vdd*range}
RG0 g0 gain0 1k
RG1 g1 gain1 1k
RG2 g2 gain2 1k
RHP hp hpsel 1k

XDUT vdd 0 inp inn outp outn ibias gain0 gain1 gain2 hpsel amidcoc
.nodeset v(xdut.vcm)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.xp)={vdd/2} v(xdut.xn)={vdd/2}
+ v(xdut.aop)={vdd/2} v(xdut.aon)={vdd/2} v(xdut.vgc)={vdd-0.2} v(xdut.settle)=0

CLP outp 0 1p
CLN outn 0 1p
RLP outp mid 20k
RLN outn mid 20k

.control
* each range: X and the nets of A2's input pair move with the range (the chain's drop)
foreach hp 0 1
  alterparam range = $hp
  reset
  op
  * the working state, not the power-up state of ngspice's fallback
  let settle_v = v(xdut.settle)
  echo "settle_v = $&settle_v"
  * every node's voltage, as .ic lines, into the run's folder
  if $hp = 0
    wrnodev nodes_r0.ic
  else
    wrnodev nodes_r1.ic
  end
end
echo "probe_temp = $temp"
.endc
.end
