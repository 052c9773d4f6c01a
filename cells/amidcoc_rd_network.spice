* amidcoc injection network

.subckt amidcoc_rd_network VSS AOP AON TP0 TP1 TP2 TP3 TP4 TP5 TN0 TN1 TN2 TN3 TN4 TN5
+ T0 T1 T2 T3 T4 T5

* P string, a copy of the Rb part of the gain string
* The first segment is short by one switch's typical Ron (175 Ohm), so Rd_k plus its switch
* equals Rb_k at typical for every k.
XRDPF AOP DP0 VSS rppd w=2u l=122.191u b=0
* 15824.6 Ohm
XRDP0 DP0 DP1 VSS rppd w=2u l=40.871u b=0
XRDP1 DP1 DP2 VSS rppd w=2u l=32.689u b=0
XRDP2 DP2 DP3 VSS rppd w=2u l=21.754u b=0
XRDP3 DP3 DP4 VSS rppd w=2u l=12.721u b=0
XRDP4 DP4 DP5 VSS rppd w=2u l=6.835u b=0

* N string
XRDNF AON DN0 VSS rppd w=2u l=122.191u b=0
XRDN0 DN0 DN1 VSS rppd w=2u l=40.871u b=0
XRDN1 DN1 DN2 VSS rppd w=2u l=32.689u b=0
XRDN2 DN2 DN3 VSS rppd w=2u l=21.754u b=0
XRDN3 DN3 DN4 VSS rppd w=2u l=12.721u b=0
XRDN4 DN4 DN5 VSS rppd w=2u l=6.835u b=0

* injection switches into the tap nodes, on the string side of the tap switches
* W/L = 50 at L = 1 um: 175 Ohm typical, 317 Ohm at slow_hot, at most 2% of Rd_0 = 16 kOhm.
* One size for every tap, so the same Ron correction serves all six.
XMDP0 DP0 T0 TP0 VSS sg13_lv_nmos w=50u l=1u ng=5 ad=15p as=15p pd=101u ps=101u
XMDP1 DP1 T1 TP1 VSS sg13_lv_nmos w=50u l=1u ng=5 ad=15p as=15p pd=101u ps=101u
XMDP2 DP2 T2 TP2 VSS sg13_lv_nmos w=50u l=1u ng=5 ad=15p as=15p pd=101u ps=101u
XMDP3 DP3 T3 TP3 VSS sg13_lv_nmos w=50u l=1u ng=5 ad=15p as=15p pd=101u ps=101u
XMDP4 DP4 T4 TP4 VSS sg13_lv_nmos w=50u l=1u ng=5 ad=15p as=15p pd=101u ps=101u
XMDP5 DP5 T5 TP5 VSS sg13_lv_nmos w=50u l=1u ng=5 ad=15p as=15p pd=101u ps=101u
XMDN0 DN0 T0 TN0 VSS sg13_lv_nmos w=50u l=1u ng=5 ad=15p as=15p pd=101u ps=101u
XMDN1 DN1 T1 TN1 VSS sg13_lv_nmos w=50u l=1u ng=5 ad=15p as=15p pd=101u ps=101u
XMDN2 DN2 T2 TN2 VSS sg13_lv_nmos w=50u l=1u ng=5 ad=15p as=15p pd=101u ps=101u
XMDN3 DN3 T3 TN3 VSS sg13_lv_nmos w=50u l=1u ng=5 ad=15p as=15p pd=101u ps=101u
XMDN4 DN4 T4 TN4 VSS sg13_lv_nmos w=50u l=1u ng=5 ad=15p as=15p pd=101u ps=101u
XMDN5 DN5 T5 TN5 VSS sg13_lv_nmos w=50u l=1u ng=5 ad=15p as=15p pd=101u ps=101u

* wire loads: the lines from A2's outputs (AOP, AON) are estimated in amidcoc_wires
* (cells/amidcoc.spice), with the other lines between the cells

.ends amidcoc_rd_network
