amidcoc OTA alone: first-stage headroom, each cascode's and pair device's Vds less its Vdsat
* Schematic only (signoff sim --schematic): it reads device quantities, which an extracted netlist
* renumbers. The OTA is biased and loaded as in ota_block.
.option num_threads=1

VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
IBIAS vdd ib 10u
VCMR vcm 0 {vdd/2}
XOTA vdd 0 vip vim vop vom vcm ib amidcoc_ota
RFP vom vip 1g
RFN vop vim 1g
CFP vip 0 1
CFN vim 0 1
RGP vop vcm 32k
RGN vom vcm 32k
RLP vop mid 20k
RLN vom mid 20k

.control
set num_threads=1
op
print v(xota.tail) v(xota.casp) v(xota.firstp) v(xota.boostp) v(xota.loadp) v(xota.vpc) v(xota.gate) v(xota.refc) v(vop)
* nMOS: xm1 pair, xmcp cascode, xmrp reference finger, xmrc its cascode, xmt tail, xmgp booster
* pMOS: xmlp load, xmpcp cascode, xmpg reference load, xmpgc its cascode, xmglp and xmglr booster loads
let xm1_margin_mv = (@n.xota.xm1.nsg13_lv_nmos[vds] - @n.xota.xm1.nsg13_lv_nmos[vdss])*1000
echo "xm1_margin_mv = $&xm1_margin_mv"
let xmcp_margin_mv = (@n.xota.xmcp.nsg13_lv_nmos[vds] - @n.xota.xmcp.nsg13_lv_nmos[vdss])*1000
echo "xmcp_margin_mv = $&xmcp_margin_mv"
let xmrp_margin_mv = (@n.xota.xmrp.nsg13_lv_nmos[vds] - @n.xota.xmrp.nsg13_lv_nmos[vdss])*1000
echo "xmrp_margin_mv = $&xmrp_margin_mv"
let xmrc_margin_mv = (@n.xota.xmrc.nsg13_lv_nmos[vds] - @n.xota.xmrc.nsg13_lv_nmos[vdss])*1000
echo "xmrc_margin_mv = $&xmrc_margin_mv"
let xmt_margin_mv = (@n.xota.xmt.nsg13_lv_nmos[vds] - @n.xota.xmt.nsg13_lv_nmos[vdss])*1000
echo "xmt_margin_mv = $&xmt_margin_mv"
let xmgp_margin_mv = (@n.xota.xmgp.nsg13_lv_nmos[vds] - @n.xota.xmgp.nsg13_lv_nmos[vdss])*1000
echo "xmgp_margin_mv = $&xmgp_margin_mv"
let xmlp_margin_mv = (@n.xota.xmlp.nsg13_lv_pmos[vds] - @n.xota.xmlp.nsg13_lv_pmos[vdss])*1000
echo "xmlp_margin_mv = $&xmlp_margin_mv"
let xmpcp_margin_mv = (@n.xota.xmpcp.nsg13_lv_pmos[vds] - @n.xota.xmpcp.nsg13_lv_pmos[vdss])*1000
echo "xmpcp_margin_mv = $&xmpcp_margin_mv"
let xmpg_margin_mv = (@n.xota.xmpg.nsg13_lv_pmos[vds] - @n.xota.xmpg.nsg13_lv_pmos[vdss])*1000
echo "xmpg_margin_mv = $&xmpg_margin_mv"
let xmpgc_margin_mv = (@n.xota.xmpgc.nsg13_lv_pmos[vds] - @n.xota.xmpgc.nsg13_lv_pmos[vdss])*1000
echo "xmpgc_margin_mv = $&xmpgc_margin_mv"
let xmglp_margin_mv = (@n.xota.xmglp.nsg13_lv_pmos[vds] - @n.xota.xmglp.nsg13_lv_pmos[vdss])*1000
echo "xmglp_margin_mv = $&xmglp_margin_mv"
let xmglr_margin_mv = (@n.xota.xmglr.nsg13_lv_pmos[vds] - @n.xota.xmglr.nsg13_lv_pmos[vdss])*1000
echo "xmglr_margin_mv = $&xmglr_margin_mv"
.endc
.end
