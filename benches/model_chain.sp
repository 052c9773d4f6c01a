amidcoc model block: chain resistance in each mode and the chain's own capacitance, for the model
.option num_threads=1

.param range=0 settle=0

VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* the bias cell and the replica set VGC as in the stage; the chain's ends sit at VCM
XBIAS vdd 0 ibias vcm ib_ota ib_a2 ib_rep settle_unused amidcoc_bias
XREP vdd 0 vcm ib_rep vgc amidcoc_replica
VHI hi 0 {vdd*range}
VST st 0 {vdd*settle}
XCHAIN 0 outp outn xp xn vgc hi st amidcoc_rc_chain

* the working state as the first guess, as in the stage benches (benches/flat_nodeset.inc)
.nodeset v(vcm)={vdd/2} v(vgc)={vdd-0.2} v(settle_unused)=0

* the X end at VCM, the output end at VCM plus a test step; both ends of a side carry the same AC
* drive, opposite on the two sides, as in the stage's differential mode, so VGC carries no AC current
EOP outp_e 0 vcm 0 1
VOP outp outp_e dc 0 ac 1
EON outn_e 0 vcm 0 1
VON outn outn_e dc 0 ac -1
EXP xp_e 0 vcm 0 1
VXP xp xp_e dc 0 ac 1
EXN xn_e 0 vcm 0 1
VXN xn xn_e dc 0 ac -1

.control
* Rc is the chain's transfer resistance: the output end steps by +-1 mV and the current that
* arrives at the X end, held at VCM, is read. The chain's gate current grows with its channel
* potential, a conductance spread along the chain to VGC, so the current into the stepped end reads
* about 6% more than the one that arrives (typical), and only the latter sets the loop's corner.
* The step is small and taken in both signs, because the chain is nonlinear (1.7% per mV of channel
* potential at typical); the difference cancels the standing gate current out of its ends.
foreach mode 0 1 2
  if $mode = 1
    alterparam range = 1
    alterparam settle = 0
  end
  if $mode = 2
    alterparam range = 0
    alterparam settle = 1
  end
  reset
  alter VOP dc = 1m
  op
  echo "model_chain: vgc $&v(vgc) vcm $&v(vcm)"
  let iup = i(vxp)
  set iup = $&iup
  alter VOP dc = -1m
  op
  let rc = 2m/($iup - i(vxp))
  let rc_mohm = rc/1e6
  if $mode = 0
    echo "rc_low_mohm = $&rc_mohm"
  end
  if $mode = 1
    echo "rc_high_mohm = $&rc_mohm"
  end
  if $mode = 2
    echo "rc_settle_mohm = $&rc_mohm"
  end
end

* the chain's capacitance a side in the low range: both ends driven together, so no current flows
* along it and the current into its ends charges its gate and junction capacitance
alterparam range = 0
alterparam settle = 0
reset
alter VOP dc = 0
ac lin 1 100 100
let cch = -(imag(i(vop)) + imag(i(vxp)))/(2*pi*100)
let c_chain_pf = cch/1e-12
echo "c_chain_pf = $&c_chain_pf"
.endc
.end
