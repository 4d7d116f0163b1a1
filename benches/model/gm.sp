gm model bench: lna_gm on lna_dcloop's bias, without the RFOUT load; two-port Y, gate coupling, DC transfer
* The bias of benches/gm.sp (package, decoupling, VSW behind 1 ohm, IBIAS 200 uA with 1 Mohm across); IN at
* VSW through an ideal feed (1 H) in place of RB, which the model adds, as it adds the output load.
* Port k is driven through a 1 F DC block from VPk; the two AC runs (port 1, then port 2 driven) give
* Y = I V^-1 from the port voltages and currents, exact whatever the blocks' impedance.
* A second lna_gm (XG2) on ideal sources at the first's operating point, its VGN and VGP pins moved by a
* common dv: GN and GP follow (its coupling caps are open at DC), IN and OUT held.
* Writes for model.blocks: gm_op.dat, gm_ac1.dat, gm_ac2.dat (1 MHz-40 GHz, 20 a decade), gm_dc.dat.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/lna_gm.spice
.include ../../cells/lna_dcloop.spice
.include ../../cells/lna_decap.spice
.param vdd=1.8
.param vswv = 0.30
.csparam vdd_c = {vdd}

* SUPPLIES AND BIAS
VVDD   vddb   0 {vdd}
VVDDLO vddlob 0 {vdd}
.include ../package.inc
XDC vdd vddlo vss lna_decap
VSNS vdd vddg 0
VVSW vswr 0 {vswv}
RVSW vswr vswb 1
IB   vddb ibias 200u
RIB  vddb ibias 1meg
XL vsw ibias vgn vgp vbn vbp vdd vss lna_dcloop
XG in out vgn vgp vbn vbp vddg vss lna_gm

* PORTS
LFEED in vsw 1
CB1 in p1 1
VP1 p1 0 dc 0 ac 0
CB2 out p2 1
VP2 p2 0 dc 0 ac 0

* DC TRANSFER COPY (sources set from the operating point in .control)
XG2 in2 out2 gn2 gp2 vbn2 vbp2 vdd2 vss2 lna_gm
VIN2  in2  0 0
VOUT2 out2 0 0
VDD2  vdd2 0 0
VSS2  vss2 0 0
VBN2  vbn2 0 0
VBP2  vbp2 0 0
VGN2  gn2a 0 0
VGP2  gp2a 0 0
VDV   dv   0 0
EGN2  gn2 gn2a dv 0 1
EGP2  gp2 gp2a dv 0 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
echo vdd_deck = $&vdd_c
op
let vdd_pin = v(vddg)-v(vss)
let v_in = v(in)
let v_out = v(out)
let v_gn = v(vgn)
let v_gp = v(vgp)
let v_vddg = v(vddg)
let v_vss = v(vss)
let v_vbn = v(vbn)
let v_vbp = v(vbp)
let id = i(vsns)
wrdata gm_op.dat vdd_pin v_in v_out v_gn v_gp id
alter vin2 dc = $&v_in
alter vout2 dc = $&v_out
alter vdd2 dc = $&v_vddg
alter vss2 dc = $&v_vss
alter vbn2 dc = $&v_vbn
alter vbp2 dc = $&v_vbp
alter vgn2 dc = $&v_gn
alter vgp2 dc = $&v_gp
* TWO-PORT, port 1 then port 2 driven
foreach k 1 2
  alter vp{$k} acmag = 1
  ac dec 20 1e6 40e9
  let re_v1 = real(v(in))
  let im_v1 = imag(v(in))
  let re_v2 = real(v(out))
  let im_v2 = imag(v(out))
  let re_i1 = real(-i(vp1))
  let im_i1 = imag(-i(vp1))
  let re_i2 = real(-i(vp2))
  let im_i2 = imag(-i(vp2))
  let re_gn = real(v(xg.gn))
  let im_gn = imag(v(xg.gn))
  let re_gp = real(v(xg.gp))
  let im_gp = imag(v(xg.gp))
  wrdata gm_ac{$k}.dat re_v1 im_v1 re_v2 im_v2 re_i1 im_i1 re_i2 im_i2 re_gn im_gn re_gp im_gp
  alter vp{$k} acmag = 0
end
* DC TRANSFER: i_out into XG2's OUT pin, i_dd out of its VDD pin (the PMOS current)
dc vdv -0.4 0.4 5m
let i_out = -i(vout2)
let i_dd = -i(vdd2)
let gn_check = v(xg2.gn)-v(gn2a)
wrdata gm_dc.dat i_out i_dd gn_check
.endc
.end
