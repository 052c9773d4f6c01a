amidcoc OTA alone, loaded by its next stage: open-loop gain and unity-gain frequency
.option num_threads=1

VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
IBIAS vdd ib 10u
VCMR vcm 0 {vdd/2}

* inputs at VCM; a DC servo of 1 GOhm and 1 F from each output back to the input of the other
* sign holds the operating point and opens the loop above a microhertz
XOTA vdd 0 vip vim vop vom vcm ib amidcoc_ota
RFP vom vipf 1g
RFN vop vimf 1g
CFP vipf 0 1
CFN vimf 0 1
VIAP vip vipf dc 0 ac 0.5
VIAM vim vimf dc 0 ac -0.5

* the next stage: the 32 kOhm gain string to the source's common mode, 20 kOhm and 1 pF of the
* output pins, and about 0.3 pF of string, chain and wiring
RGP vop vcm 32k
RGN vom vcm 32k
RLP vop mid 20k
RLN vom mid 20k
CLP vop 0 1.3p
CLN vom 0 1.3p

.control
set num_threads=1
op
ac dec 40 1 1g
let a = (v(vop)-v(vom))/(v(vip)-v(vim))
let a_db = db(a)
meas ac dc_gain_db find a_db at=10
* gain-bandwidth product where the response falls at 20 dB a decade (1 MHz), which sets the stage's
* closed-loop bandwidth; the unity-gain frequency lies lower, where the second pole has set in
meas ac a1m_db find a_db at=1e6
let gbw_mhz = 10^(a1m_db/20)
let fu = -1
meas ac fu when a_db=0 fall=1
let unity_mhz = fu/1e6
echo "dc_gain_db = $&dc_gain_db"
echo "gbw_mhz = $&gbw_mhz"
echo "unity_mhz = $&unity_mhz"
.endc
.end
