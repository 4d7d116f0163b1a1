core bench: lna_core alone, four equal LO drivers, f_LO 1.0 GHz, switch-gate skew
* Writes lo_core.dat (columns time vdd gl0..gl3 gr0..gr3) for 'python3 -m measure.lo'.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param flo=1e9
.param vswv=0.30
.include ../cells/lna_core.spice

* SUPPLY: board rail, one bond wire and lead, the LO half of lna_decap on the pin; VSS through the paddle
VVDD vddb 0 {vdd}
LPVDD vddb vdd_l 1n
RPVDD vdd_l vdd 0.3
LPVSS 0 vss_l 0.1n
RPVSS vss_l vss 0.03
XDL vss vdd vss vss sky130_fd_pr__nfet_01v8 w=250 l=4 nf=50 ad=37.7 as=37.7 pd=279.5 ps=279.5 m=48 $ as lna_decap VDDLO

* LO DRIVERS: active-low 25 % pulses T/4 apart behind 100 ohm, then an inverter pair sized as lna_logen's taper
.param tlo={0.25/flo-50p}
VP0 p0 0 PULSE({vdd} 0 {1n+0.00/flo} 50p 50p {tlo} {1/flo})
VP1 p1 0 PULSE({vdd} 0 {1n+0.25/flo} 50p 50p {tlo} {1/flo})
VP2 p2 0 PULSE({vdd} 0 {1n+0.50/flo} 50p 50p {tlo} {1/flo})
VP3 p3 0 PULSE({vdd} 0 {1n+0.75/flo} 50p 50p {tlo} {1/flo})
RP0 p0 q0 100
RP1 p1 q1 100
RP2 p2 q2 100
RP3 p3 q3 100
XT0AN m0 q0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2
XT0AP m0 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=7 ad=4.47 as=4.47 pd=33.2 ps=33.2
XT0BN lo0 m0 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9
XT0BP lo0 m0 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=25 ad=15.1 as=15.1 pd=112 ps=112
XT1AN m1 q1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2
XT1AP m1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=7 ad=4.47 as=4.47 pd=33.2 ps=33.2
XT1BN lo1 m1 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9
XT1BP lo1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=25 ad=15.1 as=15.1 pd=112 ps=112
XT2AN m2 q2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2
XT2AP m2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=7 ad=4.47 as=4.47 pd=33.2 ps=33.2
XT2BN lo2 m2 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9
XT2BP lo2 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=25 ad=15.1 as=15.1 pd=112 ps=112
XT3AN m3 q3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2
XT3AP m3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=7 ad=4.47 as=4.47 pd=33.2 ps=33.2
XT3BN lo3 m3 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9
XT3BP lo3 m3 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=25 ad=15.1 as=15.1 pd=112 ps=112
CWLO0 lo0 vss 40f $ LO line between the blocks, as in the top
CWLO1 lo1 vss 40f
CWLO2 lo2 vss 40f
CWLO3 lo3 vss 40f

* SWITCH LOADS: RF ports through 50 ohm to VSW, each baseband node on C_SH1 + C_P or C_SH2
VSW vsw 0 {vswv}
RIN rfin vsw 50
ROUT rfout vsw 50
CBL0 bbl0 vss 76p
CBL1 bbl1 vss 76p
CBL2 bbl2 vss 76p
CBL3 bbl3 vss 76p
CBR0 bbr0 vss 100p
CBR1 bbr1 vss 100p
CBR2 bbr2 vss 100p
CBR3 bbr3 vss 100p
.ic v(bbl0)={vswv} v(bbl1)={vswv} v(bbl2)={vswv} v(bbl3)={vswv}
+ v(bbr0)={vswv} v(bbr1)={vswv} v(bbr2)={vswv} v(bbr3)={vswv}

XCORE rfin rfout bbl0 bbl1 bbl2 bbl3 bbr0 bbr1 bbr2 bbr3 lo0 lo1 lo2 lo3 vdd vss lna_core

.save v(vdd) v(xcore.gl0) v(xcore.gl1) v(xcore.gl2) v(xcore.gl3)
+ v(xcore.gr0) v(xcore.gr1) v(xcore.gr2) v(xcore.gr3)

.control
set num_threads=1
* 10 LO periods: the measure takes the last 5 good ones; 5 ps steps read the skew of 2 ps steps (tt: 0.110
* against 0.109 ps) in half the time
tran 1p 12n 0 5p
let gl0 = v(xcore.gl0)
let gl1 = v(xcore.gl1)
let gl2 = v(xcore.gl2)
let gl3 = v(xcore.gl3)
let gr0 = v(xcore.gr0)
let gr1 = v(xcore.gr1)
let gr2 = v(xcore.gr2)
let gr3 = v(xcore.gr3)
set wr_vecnames
set wr_singlescale
wrdata lo_core.dat vdd gl0 gl1 gl2 gl3 gr0 gr1 gr2 gr3
.endc
.end
