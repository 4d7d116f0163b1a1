lo_stop bench: stopped clock (DR8), held high then held low for 2 us each, and the restart
* lna_logen + lna_core + lna_bbnet as in lo.sp, f_LO = 1.0 GHz. CLK2X runs 10 ns, is held high for 2 us, runs
* 20 ns, is held low for 2 us and runs 20 ns again. At the end of each hold the bench prints the largest
* distance of any switch gate from its nearest rail (mV) and the supply current (mA); after each restart it
* prints the time from the end of the hold to the rise of gate 3 of both banks (the last of the four).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param flo=1e9
.param thold=2u
.param t1={10n}
.param t2={10n+thold}
.param t3={10n+thold+20n}
.param t4={10n+2*thold+20n}
.param tend={10n+2*thold+40n}
.include ../cells/lna_logen.spice
.include ../cells/lna_core.spice
.include ../cells/lna_bbnet.spice
.include ../cells/lna_decap.spice

VVDD vddb 0 PWL(0 0 1n {vdd})
* CLOCK: three bursts and the high hold, in series on the board (2 f_LO, 50 ps edges, fixed pulse counts). The
* hold falls while the second burst rises, so CLK2X stays high across t2 and the first edge after it is a fall.
VK1 ck_src ck_a PULSE(0 {vdd} 0 50p 50p {0.5/(2*flo)-50p} {1/(2*flo)} {10n*2*flo})
VHI ck_a ck_b PULSE(0 {vdd} {t1} 50p 50p {thold-50p} {4*thold})
VK2 ck_b ck_c PULSE(0 {vdd} {t2} 50p 50p {0.5/(2*flo)-50p} {1/(2*flo)} {20n*2*flo})
VK3 ck_c 0 PULSE(0 {vdd} {t4} 50p 50p {0.5/(2*flo)-50p} {1/(2*flo)} {20n*2*flo})
RCK ck_src clk2x 100
.include lo_dut.inc

.save v(vdd) i(vvdd) v(xcore.gl0) v(xcore.gl1) v(xcore.gl2) v(xcore.gl3)
+ v(xcore.gr0) v(xcore.gr1) v(xcore.gr2) v(xcore.gr3)
.tran 1p {tend} 0 20p

.control
set num_threads=1
run
* figures, in control-language measures (times follow the parameters above: t2 = 2.010 us, t4 = 4.030 us)
meas tran hi_vdd find v(vdd) at=2.009u
meas tran lo_vdd find v(vdd) at=4.029u
meas tran hi_idd avg i(vvdd) from=1.910u to=2.010u
meas tran lo_idd avg i(vvdd) from=3.930u to=4.030u
let stop_hi_gate_max_mv = 0
let stop_lo_gate_max_mv = 0
foreach g gl0 gl1 gl2 gl3 gr0 gr1 gr2 gr3
  meas tran hi_$g find v(xcore.$g) at=2.009u
  meas tran lo_$g find v(xcore.$g) at=4.029u
  let dh = abs(hi_$g)
  if abs(hi_vdd - hi_$g) < dh
    let dh = abs(hi_vdd - hi_$g)
  end
  let dl = abs(lo_$g)
  if abs(lo_vdd - lo_$g) < dl
    let dl = abs(lo_vdd - lo_$g)
  end
  if 1000*dh > stop_hi_gate_max_mv
    let stop_hi_gate_max_mv = 1000*dh
  end
  if 1000*dl > stop_lo_gate_max_mv
    let stop_lo_gate_max_mv = 1000*dl
  end
end
let stop_hi_ma = -1000*hi_idd
let stop_lo_ma = -1000*lo_idd
* restart: from the end of each hold to the rise (at VDD/2) of the later of gl3 and gr3
let half = hi_vdd/2
meas tran hi_tgl3 when v(xcore.gl3)=$&half rise=1 from=2.010u
meas tran hi_tgr3 when v(xcore.gr3)=$&half rise=1 from=2.010u
meas tran lo_tgl3 when v(xcore.gl3)=$&half rise=1 from=4.030u
meas tran lo_tgr3 when v(xcore.gr3)=$&half rise=1 from=4.030u
let restart_ns = 1e9*(hi_tgl3 - 2.010u)
if 1e9*(hi_tgr3 - 2.010u) > restart_ns
  let restart_ns = 1e9*(hi_tgr3 - 2.010u)
end
if 1e9*(lo_tgl3 - 4.030u) > restart_ns
  let restart_ns = 1e9*(lo_tgl3 - 4.030u)
end
if 1e9*(lo_tgr3 - 4.030u) > restart_ns
  let restart_ns = 1e9*(lo_tgr3 - 4.030u)
end
print stop_hi_gate_max_mv stop_lo_gate_max_mv stop_hi_ma stop_lo_ma restart_ns
.endc
.end
