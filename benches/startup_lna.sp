kulan-notch whole-LNA start-up: board supplies ramped from 0 V, IBIAS from a PMOS mirror, clock running
* Figures (python3 -m measure.startup_lna): settle_us and each node's settle time, tail_mv, dc_out_mv,
* dc_in_mv, bb_max_mv, ibias_ua.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* hand runs only: signoff replaces the models and sets vdd, temperature and corner itself
.param vdd = 1.8
.include ../cells/kulan_notch.spice
.param flo = 0.9e9
.include lna_bench.inc

* BOARD SUPPLIES, 1 US RAMP
VVDD   vddb   0 dc {vdd} pwl(0 0 1u {vdd})
VVDDLO vddlob 0 dc {vdd} pwl(0 0 1u {vdd})

* IBIAS SOURCE
* A resistor-referenced PMOS mirror on vddb, so IBIAS rises with the supply: about 200 uA at 1.8 V and
* 27 C, and (vdd - Vsg)/R elsewhere, so it moves with the corner.
XMREF iref  iref vddb vddb sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74
RREF  iref  0 3k
XMOUT ibm   iref vddb vddb sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74
VIBS  ibm   ibias 0
CWIB  ibias 0 0.5p $ IBIAS wire

* NO RF: SOURCE EMF AT 0 V
VSRC src 0 0

.save v(vsw) v(rfin) v(rfout) i(vibs) v(xdut.bbl0) v(xdut.bbl1) v(xdut.bbl2) v(xdut.bbl3)
+ v(xdut.bbr0) v(xdut.bbr1) v(xdut.bbr2) v(xdut.bbr3)

* Eight points per LO period (138.9 ps at f_LO 0.9 GHz): the measure averages each node over one LO
* period, which nulls the LO ripple up to its seventh harmonic. The step limit of 50 ps still resolves
* the 50 ps clock edges that set the switches' charge sharing.
.param tstop = 12u
.tran 138.8889p {tstop} 0 50p uic
.control
set num_threads=1
run
linearize
let vsw = v(vsw)
let ibias = i(vibs)
let rfin = v(rfin)
let rfout = v(rfout)
let bbl0 = v(xdut.bbl0)
let bbl1 = v(xdut.bbl1)
let bbl2 = v(xdut.bbl2)
let bbl3 = v(xdut.bbl3)
let bbr0 = v(xdut.bbr0)
let bbr1 = v(xdut.bbr1)
let bbr2 = v(xdut.bbr2)
let bbr3 = v(xdut.bbr3)
set wr_vecnames
set wr_singlescale
wrdata startup_lna.dat vsw ibias rfin rfout bbl0 bbl1 bbl2 bbl3 bbr0 bbr1 bbr2 bbr3
.endc
.end
