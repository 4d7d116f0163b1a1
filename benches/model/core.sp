core model bench: lna_core alone on DC bias; switch conductance, capacitance matrices, switch noise
* The supply pins through the package (package.inc) with lna_decap on them; LO0..LO3 (active low) and the
* ten signal pins from DC sources, so every signal pin is an AC ground unless its source drives it.
* Writes for model.blocks:
*   core_sw.dat     LO0 swept VDD -> 0 (10 mV): gate voltages and SW_L0 / SW_R0 small-signal conductance
*   core_c_<state>_<node>.dat   100 MHz, one node driven (1 V AC), real and imaginary pin currents
*   core_noise_l.dat, core_noise_r.dat   RFIN (RFOUT) open at AC, path 0 on: output noise at 0.9 GHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/lna_core.spice
.include ../../cells/lna_decap.spice
.param vdd=1.8
.param vswv = 0.30
.csparam vdd_c = {vdd}

* SUPPLIES
VVDD   vddb   0 {vdd}
VVDDLO vddlob 0 {vdd}
VVSW   vswr   0 {vswv}
RVSW   vswr   vswb 1
.include ../package.inc
XDC vdd vddlo vss lna_decap

* DUT
XCORE rfin rfout bbl0 bbl1 bbl2 bbl3 bbr0 bbr1 bbr2 bbr3 lo0 lo1 lo2 lo3 vddlo vss lna_core
VLO0 lo0 0 {vdd}
VLO1 lo1 0 {vdd}
VLO2 lo2 0 {vdd}
VLO3 lo3 0 {vdd}
* +-1 mV across SW_L0 and SW_R0, symmetric about VSW: i / 2 mV is the conductance at VSW
VRFIN  rfins  0 {vswv+1m}
VRFOUT rfouts 0 {vswv+1m}
* 1 mohm for the sweeps and the matrices, 1 Gohm (the open pin) for the noise runs
RRFIN  rfins  rfin  1m noisy=0
RRFOUT rfouts rfout 1m noisy=0
VBBL0 bbl0 0 {vswv-1m}
VBBL1 bbl1 0 {vswv}
VBBL2 bbl2 0 {vswv}
VBBL3 bbl3 0 {vswv}
VBBR0 bbr0 0 {vswv-1m}
VBBR1 bbr1 0 {vswv}
VBBR2 bbr2 0 {vswv}
VBBR3 bbr3 0 {vswv}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
echo vdd_deck = $&vdd_c
* SWITCH CONDUCTANCE
dc vlo0 $&vdd_c 0 -10m
let vg_l = v(xcore.gl0)
let vg_r = v(xcore.gr0)
let g_l = i(vbbl0)/2m
let g_r = i(vbbr0)/2m
wrdata core_sw.dat vg_l g_l vg_r g_r
* CAPACITANCE MATRICES: paths off, then path 0 on
foreach state off on0
  foreach n rfin rfout bbl0 bbl1 bbl2 bbl3 bbr0 bbr1 bbr2 bbr3
    alter v{$n} acmag = 1
    ac lin 1 100e6 100e6
    let re_rfin = real(-i(vrfin))
    let im_rfin = imag(-i(vrfin))
    let re_rfout = real(-i(vrfout))
    let im_rfout = imag(-i(vrfout))
    let re_bbl0 = real(-i(vbbl0))
    let im_bbl0 = imag(-i(vbbl0))
    let re_bbl1 = real(-i(vbbl1))
    let im_bbl1 = imag(-i(vbbl1))
    let re_bbl2 = real(-i(vbbl2))
    let im_bbl2 = imag(-i(vbbl2))
    let re_bbl3 = real(-i(vbbl3))
    let im_bbl3 = imag(-i(vbbl3))
    let re_bbr0 = real(-i(vbbr0))
    let im_bbr0 = imag(-i(vbbr0))
    let re_bbr1 = real(-i(vbbr1))
    let im_bbr1 = imag(-i(vbbr1))
    let re_bbr2 = real(-i(vbbr2))
    let im_bbr2 = imag(-i(vbbr2))
    let re_bbr3 = real(-i(vbbr3))
    let im_bbr3 = imag(-i(vbbr3))
    wrdata core_c_{$state}_{$n}.dat re_rfin im_rfin re_rfout im_rfout re_bbl0 im_bbl0 re_bbl1 im_bbl1 re_bbl2 im_bbl2 re_bbl3 im_bbl3 re_bbr0 im_bbr0 re_bbr1 im_bbr1 re_bbr2 im_bbr2 re_bbr3 im_bbr3
    alter v{$n} acmag = 0
  end
  alter vlo0 dc = 0
end
* SWITCH NOISE: path 0 on (still from the matrices), the pin held at DC only, V^2/Hz
set sqrnoise
alter rrfin = 1e9
noise v(rfin) vbbl0 lin 1 0.9e9 0.9e9 1
let sw_noise_l = onoise_spectrum
wrdata core_noise_l.dat sw_noise_l
alter rrfin = 1m
alter rrfout = 1e9
noise v(rfout) vbbr0 lin 1 0.9e9 0.9e9 1
let sw_noise_r = onoise_spectrum
wrdata core_noise_r.dat sw_noise_r
.endc
.end
