* the working state as the operating point's first guess, for the benches that repeat the instance
* list of amidcoc at their top level (why: the head of benches/stage_nodeset.inc)
.nodeset v(vcm)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2} v(xp)={vdd/2} v(xn)={vdd/2}
+ v(aop)={vdd/2} v(aon)={vdd/2} v(vgc)={vdd-0.2} v(settle)=0
