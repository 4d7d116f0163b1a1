* loop: return ratio of the replica DC loop (lna_dcloop sub-blocks, lna_gm on VGP), broken at the OTA input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/lna_gm.spice
.include ../cells/lna_dcloop.spice
.include ../cells/lna_decap.spice
* for hand runs (signoff sets vdd, models, temperature and corner)
.param vdd=1.8

* SUPPLIES
.param vswv = 0.30
VVDD   vddb   0 {vdd}
VVDDLO vddlob 0 {vdd}
.include package.inc
XDC vdd vddlo vss lna_decap
* VSW from a reference buffer (1 ohm); the pin must be driven from a low impedance, because RB returns
* the Gm's DC current into it while the replica loop takes it as its reference
VVSW vswr 0 {vswv}
RVSW vswr vswb 1
IB   vddb ibias 200u
RIB  vddb ibias 1meg

* the loop, with the break between the replica output (REP, the return) and the OTA's input (X, injected):
* LBRK closes the loop at DC, CINJ injects the AC test at X
XB ibias vgn vpb vbn vbp vdd vss lna_dcloop_bias
XA x vsw vgp vpb vbn vbp vdd vss lna_dcloop_ota
XR vgn vgp rep vsw vbn vbp vdd vss lna_dcloop_rep
LBRK rep x 1e6
CINJ x inj 1
VINJ inj 0 dc 0 ac 1

* the main Gm on VGN/VGP, in its LNA surroundings (RB to VSW, 50 ohm source and load behind DC blocks,
* pad and the four SW_R drains on RFOUT)
XG rfin rfout vgn vgp vbn vbp vdd vss lna_gm
RB  rfin vsw 10k
CSB rfin rs 100p
RS  rs 0 50
CPAD rfout 0 0.2p
CBLK rfout lo 100p
RL   lo 0 50
XS0 rfout vss bb0 vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=30.45 as=30.45 pd=222.6 ps=222.6
XS1 rfout vss bb1 vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=30.45 as=30.45 pd=222.6 ps=222.6
XS2 rfout vss bb2 vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=30.45 as=30.45 pd=222.6 ps=222.6
XS3 rfout vss bb3 vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=30.45 as=30.45 pd=222.6 ps=222.6
VBB0 bb0 vss {vswv}
VBB1 bb1 vss {vswv}
VBB2 bb2 vss {vswv}
VBB3 bb3 vss {vswv}

.save v(rep) v(x)
.control
set num_threads=1
ac dec 20 1 1e9
* return ratio RR = -v(return)/v(injected): positive and large at low frequency
let rr = -v(rep)/v(x)
let re = real(rr)
let im = imag(rr)
set wr_vecnames
set wr_singlescale
wrdata loop.dat re im
.endc
.end
