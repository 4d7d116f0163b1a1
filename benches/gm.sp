* gm: lna_gm biased by lna_dcloop, with the LNA's output load; gm at 0.9 GHz, Gm supply current, RFOUT DC
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/lna_gm.spice
.include ../cells/lna_dcloop.spice
.include ../cells/lna_decap.spice
* for hand runs (signoff sets vdd, models, temperature and corner); a hand run needs `set ngbehavior=hsa` in
* ngspice's .spiceinit, as signoff's runs have: without it the kit's models read wrong here (RFOUT 58-81 mV
* off VSW where signoff's runs read 206-311 mV, on a trial Gm; design notes 62)
.param vdd=1.8

* SUPPLIES
* board rails behind the package (package.inc), the IP's decoupling on its pins; VSNS reads the Gm's
* current alone
.param vswv = 0.30
VVDD   vddb   0 {vdd}
VVDDLO vddlob 0 {vdd}
.include package.inc
XDC vdd vddlo vss lna_decap
VSNS vdd vddg 0
* VSW from a reference buffer (1 ohm); the pin must be driven from a low impedance, because RB returns
* the Gm's DC current into it while the replica loop takes it as its reference
VVSW vswr 0 {vswv}
RVSW vswr vswb 1
IB   vddb ibias 200u
RIB  vddb ibias 1meg

XL vsw ibias vgn vgp vbn vbp vdd vss lna_dcloop
XG rfin rfout vgn vgp vbn vbp vddg vss lna_gm

* RFIN: RB = 10 kohm to VSW as in the top cell; the AC test voltage through a DC block
RB  rfin vsw 10k
CIN rfin ain 1u
VIN ain 0 dc 0 ac 1
* RFOUT load of the LNA: 0.2 pF pad, DC block to 50 ohm, drains of four SW_R switches (200 um nfet each, off)
CPAD rfout 0 0.2p
CBLK rfout lo 100p
RL   lo 0 50
XS0 rfout vss bb0 vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=30.45 as=30.45 pd=222.6 ps=222.6
XS1 rfout vss bb1 vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=30.45 as=30.45 pd=222.6 ps=222.6
XS2 rfout vss bb2 vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=30.45 as=30.45 pd=222.6 ps=222.6
XS3 rfout vss bb3 vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=30.45 as=30.45 pd=222.6 ps=222.6
VBB0 bb0 0 {vswv}
VBB1 bb1 0 {vswv}
VBB2 bb2 0 {vswv}
VBB3 bb3 0 {vswv}
* short-circuit output current for gm: an AC short (1 uF) at RFOUT through the 0 V sense source.
* gm_ms is the whole cell's |i_sc / v(RFIN)|: it includes the gate coupling and R_F's feed-forward current
* (about -1/R_F = -2.3 mS at tt), so it reads a little below the transistors' own gm.
CSC rfout sc 1u
VSC sc 0 0

.control
set num_threads=1
op
let id_ma = i(vsns)*1000
let vout_dc_mv = (v(rfout)-v(vsw))*1000
let vgn_v = v(vgn)
let vgp_v = v(vgp)
print id_ma vout_dc_mv vgn_v vgp_v
ac lin 1 0.9e9 0.9e9
let gm_ms = abs(i(vsc)/v(rfin))*1000
print gm_ms
* gate-coupling loss at 0.7 GHz (budget 0.7 dB), each gate against RFIN
ac lin 1 0.7e9 0.7e9
let gloss_n_db = -db(v(xg.gn)/v(rfin))
let gloss_p_db = -db(v(xg.gp)/v(rfin))
print gloss_n_db gloss_p_db
.endc
.end
