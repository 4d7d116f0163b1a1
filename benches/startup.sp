* startup: lna_dcloop + lna_gm from a supply ramp; RFOUT DC settling against its operating point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/lna_gm.spice
.include ../cells/lna_dcloop.spice
.include ../cells/lna_decap.spice
* for hand runs (signoff sets vdd, models, temperature and corner)
.param vdd=1.8

* SUPPLIES
* board rails: DC value {vdd} for the operating point; in the transient (uic) a ramp 0 -> {vdd} in 1 us
.param vswv = 0.30
VVDD   vddb   0 dc {vdd} pwl(0 0 1u {vdd})
VVDDLO vddlob 0 dc {vdd} pwl(0 0 1u {vdd})
.include package.inc
XDC vdd vddlo vss lna_decap
* VSW from a reference buffer (1 ohm); the pin must be driven from a low impedance, because RB returns
* the Gm's DC current into it while the replica loop takes it as its reference
VVSW vswr 0 {vswv}
RVSW vswr vswb 1
* IBIAS (200 uA) and VSW present from the start
IB   vddb ibias 200u
RIB  vddb ibias 1meg

XL vsw ibias vgn vgp vbn vbp vdd vss lna_dcloop
XG rfin rfout vgn vgp vbn vbp vdd vss lna_gm
* RFIN: RB = 10 kohm to VSW as in the LNA; the 50 ohm source behind a DC block
RB  rfin vsw 10k
CSB rfin rs 100p
RS  rs 0 50
* RFOUT: pad, DC-blocked 50 ohm load (R_F is inside lna_gm)
CPAD rfout 0 0.2p
CBLK rfout lo 100p
RL   lo 0 50

.save v(rfout) v(vsw) v(vdd)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let vout = v(rfout)
let vsw = v(vsw)
* two columns, vout and vsw, written by echo: wrdata would add the op plot's scale as a third column
echo "vout vsw" > startup_op.dat
echo "$&vout $&vsw" >> startup_op.dat
tran 10n 40u uic
let vdd = v(vdd)
let vout = v(rfout)
wrdata startup.dat vdd vout
.endc
.end
