* amidcoc DCOC capacitor pair

.subckt amidcoc_c0 XP XN AOP AON

* matched pair
* Top plates face X, so each bottom plate's load falls on an A2 output, which drives it.
* 57.7 um square: 3329 um2 at 1.5 fF/um2 plus 9 fF of perimeter, 5.0 pF
XC0P XP AON cap_cmim w=57.7u l=57.7u
XC0N XN AOP cap_cmim w=57.7u l=57.7u

* bottom plate loads
* The cell has no VSS port, so the estimated plate loads return to node 0.
* Metal5 plate of about 3470 um2 at 7.1 aF/um2 plus fringe
XCPP AON 0 cparasitic c=30f
XCPN AOP 0 cparasitic c=30f

.ends amidcoc_c0
