lo bench: LO generator, last buffers and switches on the baseband network, start-up from each divider state
* lna_logen, lna_core, lna_bbnet and lna_decap (lo_dut.inc); RFIN/RFOUT held at VSW through 50 ohm, no RF.
* Supply ramps 0 -> {vdd} in 1 ns from t = 0; CLK2X (2 f_LO, 50 % duty, 50 ps edges) from a 100 ohm source.
* DR9: the divider comes up in the state that the first clock edges on the supply ramp leave it in, so the
* cases start the clock 0, 1/4, 1/2 and 3/4 of an LO period (0 to 1.5 input periods) after t = 0 (s0..s3:
* both divider phases against the clock, each from a rising and a falling first edge) and 5 ns after the
* supply (late: the divider sits in its static power-up state first). Case s0 runs 40 ns, for the duty loop to
* settle, and writes lo_s0.dat (duty spread, skew and start); the other cases only show the start and write
* start_<case>.dat. Columns time vdd gl0 gl1 gl2 gl3 gr0 gr1 gr2 gr3, read by 'python3 -m measure.lo'.
* Prints power_lo_mw (average supply power over the last 10 ns of case s0).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param flo=1e9
.param tclk0=0
.param tdfrac=0
* the kit's mismatch switch, 1 in a mismatch sample
.csparam mismatch = {MC_MM_SWITCH}
.include ../cells/lna_logen.spice
.include ../cells/lna_core.spice
.include ../cells/lna_bbnet.spice
.include ../cells/lna_decap.spice

VVDD vddb 0 PWL(0 0 1n {vdd})
VCK ck_src 0 PULSE(0 {vdd} {tclk0+tdfrac/(2*flo)} 50p 50p {0.5/(2*flo)-50p} {1/(2*flo)})
RCK ck_src clk2x 100
.include lo_dut.inc

.save v(vdd) i(vvdd) v(xcore.gl0) v(xcore.gl1) v(xcore.gl2) v(xcore.gl3)
+ v(xcore.gr0) v(xcore.gr1) v(xcore.gr2) v(xcore.gr3)



.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* case s0: clock from t = 0; also gives the LO power. 5 ps steps read what 2 ps steps do (tt: 0.266 against
* 0.268 %, 0.346 against 0.349 ps) in half the time
tran 1p 40n 0 5p
set wrfile = lo_s0.dat
.include lo_wrdata.inc
meas tran vdd_avg avg v(vdd) from=30n to=40n
meas tran idd_avg avg i(vvdd) from=30n to=40n
let power_lo_mw = -1000*vdd_avg*idd_avg
print power_lo_mw
* start cases, 28 ns: a start up to 20 ns (row lo_start) and five good periods after it; 10 ps steps give the
* starts of 40 ns runs at 2 ps within 0.002 ns at tt and ss_cold. A mismatch sample skips them: its rows
* (duty_spread, skew) read s0 alone, and lo_start runs at the corners without mismatch.
if const.mismatch eq 0
* cases s1..s3: clock start delayed by 1, 2, 3 input periods' halves (quarter LO periods)
alterparam tdfrac=0.5
reset
tran 1p 28n 0 10p
set wrfile = start_s1.dat
.include lo_wrdata.inc
alterparam tdfrac=1
reset
tran 1p 28n 0 10p
set wrfile = start_s2.dat
.include lo_wrdata.inc
alterparam tdfrac=1.5
reset
tran 1p 28n 0 10p
set wrfile = start_s3.dat
.include lo_wrdata.inc
* case late: clock 5 ns after the supply starts
alterparam tdfrac=0
alterparam tclk0=5n
reset
tran 1p 28n 0 10p
set wrfile = start_late.dat
.include lo_wrdata.inc
end
.endc
.end
