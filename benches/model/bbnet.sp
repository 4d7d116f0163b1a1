bbnet model bench: lna_bbnet alone, capacitance matrix at 1 MHz, and the top's RB as a resistance
* The twelve pins from DC sources (BBLk, BBRk at VSW, LSHk at 0 V as behind the package inductors), one
* driven at a time (1 V AC). Writes for model.blocks bbnet_<node>.dat (real and imaginary pin currents) and
* bbnet_rb.dat (RB's current at 10 mV across it).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/lna_bbnet.spice
.param vdd=1.8
.param vswv = 0.30

XBB bbl0 bbl1 bbl2 bbl3 bbr0 bbr1 bbr2 bbr3 lsh0 lsh1 lsh2 lsh3 0 lna_bbnet
VBBL0 bbl0 0 {vswv}
VBBL1 bbl1 0 {vswv}
VBBL2 bbl2 0 {vswv}
VBBL3 bbl3 0 {vswv}
VBBR0 bbr0 0 {vswv}
VBBR1 bbr1 0 {vswv}
VBBR2 bbr2 0 {vswv}
VBBR3 bbr3 0 {vswv}
VLSH0 lsh0 0 0
VLSH1 lsh1 0 0
VLSH2 lsh2 0 0
VLSH3 lsh3 0 0

* RB as the top cell (kulan_notch.spice) instantiates it; model.blocks checks that this line matches
XRB VSW RFIN VSS sky130_fd_pr__res_high_po w=1 l=31
VRBA vsw 0 {vswv}
VRBB rfin 0 {vswv+10m}
VRBS vss 0 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let i_rb = -i(vrbb)
let v_rb = v(rfin)-v(vsw)
wrdata bbnet_rb.dat v_rb i_rb
foreach n bbl0 bbl1 bbl2 bbl3 bbr0 bbr1 bbr2 bbr3 lsh0 lsh1 lsh2 lsh3
  alter v{$n} acmag = 1
  ac lin 1 1e6 1e6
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
  let re_lsh0 = real(-i(vlsh0))
  let im_lsh0 = imag(-i(vlsh0))
  let re_lsh1 = real(-i(vlsh1))
  let im_lsh1 = imag(-i(vlsh1))
  let re_lsh2 = real(-i(vlsh2))
  let im_lsh2 = imag(-i(vlsh2))
  let re_lsh3 = real(-i(vlsh3))
  let im_lsh3 = imag(-i(vlsh3))
  wrdata bbnet_{$n}.dat re_bbl0 im_bbl0 re_bbl1 im_bbl1 re_bbl2 im_bbl2 re_bbl3 im_bbl3 re_bbr0 im_bbr0 re_bbr1 im_bbr1 re_bbr2 im_bbr2 re_bbr3 im_bbr3 re_lsh0 im_lsh0 re_lsh1 im_lsh1 re_lsh2 im_lsh2 re_lsh3 im_lsh3
  alter v{$n} acmag = 0
end
.endc
.end
