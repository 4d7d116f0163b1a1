lo_mm bench: LO generator, last buffers and switches on the baseband network, one start, for mismatch runs
* The circuit of the lo bench (lo_dut.inc) at f_LO = 1.0 GHz: supply ramp 0 -> {vdd} in 1 ns from t = 0,
* CLK2X (2 f_LO, 50 % duty, 50 ps edges) from a 100 ohm source starting at t = 0, 30 ns: the supply behind
* its package settles by about 25 ns at ss_cold. Writes lo_s0.dat (time vdd gl0..gl3 gr0..gr3) for
* 'python3 -m measure.lo': duty spread and skew over the last five LO periods.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param flo=1e9
.include ../cells/lna_logen.spice
.include ../cells/lna_core.spice
.include ../cells/lna_bbnet.spice
.include ../cells/lna_decap.spice

VVDD vddb 0 PWL(0 0 1n {vdd})
VCK ck_src 0 PULSE(0 {vdd} 0 50p 50p {0.5/(2*flo)-50p} {1/(2*flo)})
RCK ck_src clk2x 100
.include lo_dut.inc

.save v(vdd) v(xcore.gl0) v(xcore.gl1) v(xcore.gl2) v(xcore.gl3)
+ v(xcore.gr0) v(xcore.gr1) v(xcore.gr2) v(xcore.gr3)

.control
set num_threads=1
* 5 ps steps, as case s0 of the lo bench
tran 1p 30n 0 5p
set wrfile = lo_s0.dat
.include lo_wrdata.inc
.endc
.end
