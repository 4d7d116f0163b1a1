lo model bench: the switch-gate waveforms at f_LO = 0.9 GHz, for the model's pulse coefficients
* The circuit of benches/lo_mm.sp (lo_dut.inc: lna_logen, lna_core, lna_bbnet, lna_decap, package): supply
* ramp 0 -> {vdd} in 1 ns, CLK2X at 2 f_LO (50 % duty, 50 ps edges) from 100 ohm, 30 ns. Writes for
* model.blocks lo_gates.dat: time vdd gl0..gl3 gr0..gr3 from 22 ns (seven LO periods, of which measure.lo
* takes the last five good ones), linearized on a 1 ps grid.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param flo=0.9e9
.include ../../cells/lna_logen.spice
.include ../../cells/lna_core.spice
.include ../../cells/lna_bbnet.spice
.include ../../cells/lna_decap.spice

VVDD vddb 0 PWL(0 0 1n {vdd})
VCK ck_src 0 PULSE(0 {vdd} 0 50p 50p {0.5/(2*flo)-50p} {1/(2*flo)})
RCK ck_src clk2x 100
.include ../lo_dut.inc

.save v(vdd) v(xcore.gl0) v(xcore.gl1) v(xcore.gl2) v(xcore.gl3)
+ v(xcore.gr0) v(xcore.gr1) v(xcore.gr2) v(xcore.gr3)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 1p 30n 22n 2p
linearize
let gl0 = v(xcore.gl0)
let gl1 = v(xcore.gl1)
let gl2 = v(xcore.gl2)
let gl3 = v(xcore.gl3)
let gr0 = v(xcore.gr0)
let gr1 = v(xcore.gr1)
let gr2 = v(xcore.gr2)
let gr3 = v(xcore.gr3)
wrdata lo_gates.dat vdd gl0 gl1 gl2 gl3 gr0 gr1 gr2 gr3
.endc
.end
