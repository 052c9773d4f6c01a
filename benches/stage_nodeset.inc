* amidcoc stage benches: the working state as the operating point's first guess
* The settle timer's RAMP is held at DC by its sink alone. Where Newton's gmin and source stepping
* fail (seen at ff, 1.32 V, -40 C, GAIN 1, high range) ngspice falls back to a transient op of
* 10 us, far shorter than the settle timer, and the op returns with SETTLE high: the chains' bypass
* on, and a gain 2 dB low at 100 kHz. SETTLE low and the
* loops' nodes near mid-supply point the solver at the working state; nothing is forced.
.nodeset v(xdut.vcm)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.xp)={vdd/2} v(xdut.xn)={vdd/2}
+ v(xdut.aop)={vdd/2} v(xdut.aon)={vdd/2} v(xdut.vgc)={vdd-0.2} v(xdut.settle)=0
