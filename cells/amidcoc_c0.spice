* amidcoc DCOC capacitor pair

.subckt amidcoc_c0 XP XN AOP AON VSS

* C0 of each side as eight equal units, interleaved in a 4 x 4 checkerboard (scripts/layout_c0.tcl)
* so that both sides share the array's centre as centroid; every unit has a unit or a dummy at the
* same distance on each of its sides.
* A ring of 20 dummy units round the core has both plates on VSS; LVS drops them, so they are not
* listed. VSS is the dummies' and the substrate tie ring's net.
* Top plates face X, so each bottom plate's load (Metal5 over the substrate) falls on an A2 output,
* which drives it.
* Unit: 20.33 um square (under the generator's 30 um limit), 413.3 um2 at 1.5 fF/um2 plus 81.3 um
* of edge at 0.04 fF/um, 623.2 fF; eight a side give 4985.7 fF, and the extracted wiring adds
* 12.4 fF from X to A: 4998.1 fF, 0.1% under the 57.7 um plate (5003.2 fF) that set the high-pass
* corner, and inside 4.5 to 5.5 pF at the kit's bcs and wcs cmim. Separate instances, so that
* each unit's edge counts.

* row 1, column 1 (core corner), twin across the centre XC0P8
XC0P1 XP AON cap_cmim w=20.33u l=20.33u
* row 1, column 3 (core edge), twin across the centre XC0P7
XC0P2 XP AON cap_cmim w=20.33u l=20.33u
* row 2, column 2 (core centre), twin across the centre XC0P6
XC0P3 XP AON cap_cmim w=20.33u l=20.33u
* row 2, column 4 (core edge), twin across the centre XC0P5
XC0P4 XP AON cap_cmim w=20.33u l=20.33u
* row 3, column 1 (core edge), twin across the centre XC0P4
XC0P5 XP AON cap_cmim w=20.33u l=20.33u
* row 3, column 3 (core centre), twin across the centre XC0P3
XC0P6 XP AON cap_cmim w=20.33u l=20.33u
* row 4, column 2 (core edge), twin across the centre XC0P2
XC0P7 XP AON cap_cmim w=20.33u l=20.33u
* row 4, column 4 (core corner), twin across the centre XC0P1
XC0P8 XP AON cap_cmim w=20.33u l=20.33u

* row 1, column 2 (core edge), twin across the centre XC0N8
XC0N1 XN AOP cap_cmim w=20.33u l=20.33u
* row 1, column 4 (core corner), twin across the centre XC0N7
XC0N2 XN AOP cap_cmim w=20.33u l=20.33u
* row 2, column 1 (core edge), twin across the centre XC0N6
XC0N3 XN AOP cap_cmim w=20.33u l=20.33u
* row 2, column 3 (core centre), twin across the centre XC0N5
XC0N4 XN AOP cap_cmim w=20.33u l=20.33u
* row 3, column 2 (core centre), twin across the centre XC0N4
XC0N5 XN AOP cap_cmim w=20.33u l=20.33u
* row 3, column 4 (core edge), twin across the centre XC0N3
XC0N6 XN AOP cap_cmim w=20.33u l=20.33u
* row 4, column 1 (core corner), twin across the centre XC0N2
XC0N7 XN AOP cap_cmim w=20.33u l=20.33u
* row 4, column 3 (core edge), twin across the centre XC0N1
XC0N8 XN AOP cap_cmim w=20.33u l=20.33u

.ends amidcoc_c0
