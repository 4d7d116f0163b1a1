* Board supplies, IBIAS, the settled bias and the LO's start of the RF decks (tone, band, block, swc), and
* their tolerances.
VVDD   vddb   0 {vdd}
VVDDLO vddlob 0 {vdd}
IIB    vddb   ibias {ibiasv}
RIB    vddb   ibias 1meg

* SETTLED BIAS
* RB times the baseband capacitance is microseconds, so the transient starts from a settled bias: RFIN and the
* input-side baseband nodes BBLk at vst_in, RFOUT and the output-side BBRk at vst_out, LSHk at 0. The deck's
* .control sets vst_in and vst_out to RFIN's and RFOUT's DC in an operating point solved just before
* (lna_start.inc), which holds the sample's own offset: 35 mV in tone sample 7 at tt on the first cut of the
* drawn Gm, where a start at VSW left RFOUT still rising by 4 mV through the window (design notes 61). The operating point is
* not itself the start: solved with the LO at rest, it leaves the off paths' baseband nodes at 0.12 V, which
* the AC-coupled Gm gates turned into a 10 mV dip at RFOUT that was still settling in the window.
.param vst_in = {vswv}
.param vst_out = {vswv}
.ic v(rfin)={vst_in} v(rfout)={vst_out}
+ v(xdut.bbl0)={vst_in} v(xdut.bbl1)={vst_in} v(xdut.bbl2)={vst_in} v(xdut.bbl3)={vst_in}
+ v(xdut.bbr0)={vst_out} v(xdut.bbr1)={vst_out} v(xdut.bbr2)={vst_out} v(xdut.bbr3)={vst_out}
+ v(lsh0)=0 v(lsh1)=0 v(lsh2)=0 v(lsh3)=0

* LO START
* CLK2X is low at t = 0 and rises first. XIN starts at its low rail, the divider in the state of that half
* period (N-latch holding NQ high, P-latch open, PQ = NQ: path 1 on, path 2 next) and the duty loop at its
* working point (VC, its integrator and both sense nodes at VDD/2). The pulses then come in order from the
* first; VC dips for about 10 ns while XIN's average rises to VB. Solved with the clock at rest, the operating
* point put XIN on its trip point and VC on a rail: a first pulse of 1.25 ns, and VC back after 20 ns.
.ic v(xdut.xlo.xin)=0 v(xdut.xlo.na)={vdd} v(xdut.xlo.nq)={vdd} v(xdut.xlo.nqb)=0
+ v(xdut.xlo.pa)=0 v(xdut.xlo.pq)={vdd} v(xdut.xlo.pqb)=0
+ v(xdut.xlo.vc)={vdd/2} v(xdut.xlo.vcz)={vdd/2} v(xdut.xlo.sp)={vdd/2} v(xdut.xlo.sn)={vdd/2}
+ v(xdut.xlo.sp1)={vdd/2} v(xdut.xlo.sn1)={vdd/2}

* TOLERANCES
* reltol 3e-3 and trtol 20 against the defaults 1e-3 and 7, held on the tone deck at tt: gain, rejection and
* S11 within 0.01 dB, drift within 0.03 mV, the LO emission figures within 0.04 dB, a third less CPU
.option reltol=3e-3 trtol=20
