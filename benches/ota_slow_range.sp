amidcoc OTA alone: the slow common-mode path's range, the current at GATE that it can answer
* The first stage's common-mode current error reaches the load gate GATE, and the slow path's
* source XMSLS answers it. A current drawn from GATE (up_ua) or pushed into it (down_ua) stands for
* that error: each is the current at which the outputs' common mode has moved 10 mV from its value
* at the operating point, where the slow path has run out and the fast pair alone holds it. With
* --samples each sample's own range is printed, with XMSLS's current at the operating point
* (slow_ua), whose spread is the error's. The OTA is biased and loaded as in ota_block.
.option num_threads=1

VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
IBIAS vdd ib 10u
VCMR vcm 0 {vdd/2}
XOTA vdd 0 vip vim vop vom vcm ib amidcoc_ota
* inputs at VCM; a DC servo of 1 GOhm and 1 F from each output back to the input of the other sign
RFP vom vip 1g
RFN vop vim 1g
CFP vip 0 1
CFN vim 0 1
* the next stage, as in ota_block
RGP vop vcm 32k
RGN vom vcm 32k
RLP vop mid 20k
RLN vom mid 20k
* the current drawn from GATE
IINJ xota.gate 0 dc 0
* XMSLS's current is the drop across its source resistor XRSLS (SLOWL to SLOWS) over the value at
* the corner of an rppd of its size, here with 1 V across it; last in the deck, so that its
* mismatch draw follows the OTA's
VRPROBE rprobe 0 1
XRPROBE rprobe 0 0 rppd w=0.5u l=15.6u b=0

.control
set num_threads=1
op
let slow_ua = 1e6*(v(xota.slowl) - v(xota.slows))*abs(i(vrprobe))
let cm0 = (v(vop) + v(vom))/2 - v(vcm)
set cm0v = "$&cm0"
echo "slow_ua = $&slow_ua"
dc iinj -15u 25u 0.1u
let dcm = 1000*((v(vop) + v(vom))/2 - v(vcm) - $cm0v)
meas dc ilo when dcm=10 cross=last
meas dc ihi when dcm=-10 cross=1
let down_ua = -1e6*ilo
let up_ua = 1e6*ihi
echo "up_ua = $&up_ua"
echo "down_ua = $&down_ua"
.endc
.end
