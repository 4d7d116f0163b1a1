* Board supplies, IBIAS and the settled bias of the RF decks (tone, band, block, swc).
VVDD   vddb   0 {vdd}
VVDDLO vddlob 0 {vdd}
IIB    vddb   ibias {ibiasv}
RIB    vddb   ibias 1meg

* SETTLED BIAS
* RB times the baseband capacitance is microseconds, so the transient starts from the operating point with
* RFIN, RFOUT and every baseband node at VSW and LSHk at 0. With a .nodeset alone the operating point, solved
* with the LO at rest, left the off paths' baseband nodes at 0.12 V and RFIN 4 mV above its running value,
* which the AC-coupled Gm gates turned into a 10 mV dip at RFOUT that was still settling in the window.
.ic v(rfin)={vswv} v(rfout)={vswv}
+ v(xdut.bbl0)={vswv} v(xdut.bbl1)={vswv} v(xdut.bbl2)={vswv} v(xdut.bbl3)={vswv}
+ v(xdut.bbr0)={vswv} v(xdut.bbr1)={vswv} v(xdut.bbr2)={vswv} v(xdut.bbr3)={vswv}
+ v(lsh0)=0 v(lsh1)=0 v(lsh2)=0 v(lsh3)=0
