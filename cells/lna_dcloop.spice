* lna_dcloop: bias of lna_gm
* VGN comes from IBIAS (200 uA) through a diode copy of the Gm NMOS. A 1/10 replica of the Gm pair is held
* at VSW by a 5-transistor OTA driving VGP; the main Gm follows the replica open loop. The three parts are
* subcircuits of their own so that the loop bench can break the loop without a copy of the circuit.

* BIAS
.subckt lna_dcloop_bias IBIAS VGN VPB VBN VBP VDD VSS
XRI IBIAS VGN VSS sky130_fd_pr__res_high_po w=2 l=1.85 $ ~500 ohm: keeps the pin's wire off VGN
* 1/42 of the Gm NMOS; about 10 um rather than 5 um because its mismatch sets the Gm current (sigma 6.6 % at
* 5 um); in fingers near the Gm's 2.5 um, since the kit's models differ by finger width (in 5 um fingers the
* Gm drew 13-26 % less current over the corners); 9.5 rather than 10 um gives the Gm 6 % more current, for
* the gm that the drawn Gm's fingers and wiring take (design notes 63). It carries IBIAS, 201 uA at tt.
XMD VGN VGN VSS VBN sky130_fd_pr__nfet_01v8 w=9.5 l=0.2 nf=4 ad=2.066 as=2.066 pd=15.99 ps=15.99
XMB VPB VGN VSS VBN sky130_fd_pr__nfet_01v8 w=1 l=0.2 nf=1 ad=0.435 as=0.435 pd=3.87 ps=3.87 $ OTA tail reference: 16.9 uA at tt (not XMD's 1/9.5: a 1 um finger sits in another model bin)
XMPB VPB VPB VDD VBP sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74
.ends lna_dcloop_bias

* OTA
* INP takes the replica output, INN takes VSW. The pair's source sits at 1.3-1.44 V over the corners, which
* leaves 0.29 V for the tail at ss_cold and keeps M2 saturated at the highest VGP (ff_cold).
.subckt lna_dcloop_ota INP INN OUT VPB VBN VBP VDD VSS
XMT  S VPB VDD VBP sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74
* L = 0.25 um: at 0.18 um the OTA gain of ~12 left 31 mV of offset at RFOUT (ff_cold)
XM1  D1 INP S VBP sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
XM2  OUT INN S VBP sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
XM3  D1 D1 VSS VBN sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.87 as=0.87 pd=6.87 ps=6.87
XM4  OUT D1 VSS VBN sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.87 as=0.87 pd=6.87 ps=6.87
* compensation to VDD, which the PMOS gates follow
XCC  OUT VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
.ends lna_dcloop_ota

* REPLICA
* No coupling caps: they would put the gate RC pole inside the loop.
.subckt lna_dcloop_rep VGN VGP REP VSW VBN VBP VDD VSS
XRGN VGN GNR VSS sky130_fd_pr__res_high_po w=1 l=15
XRGP VGP GPR VSS sky130_fd_pr__res_high_po w=1 l=15
* 1/10 rather than 1/40: the replica's mismatch times the main pair's output resistance moves RFOUT, and
* at 1/40 one of 8 samples put RFOUT 85 mV off VSW. In the Gm's 2.5 um fingers: in 5 um fingers against the
* Gm's 2.5 um (the kit bins its models by finger width) the replica and XMD put RFOUT 206-311 mV off VSW
* over the corners (design notes 62)
XMNR REP GNR VSS VBN sky130_fd_pr__nfet_01v8 w=40 l=0.2 nf=16 ad=6.525 as=6.525 pd=50.22 ps=50.22
XMPR REP GPR VDD VBP sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=24 ad=9.425 as=9.425 pd=72.54 ps=72.54
XRL REP VSW VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ ~10x the main output's DC load (R_F + RB)
.ends lna_dcloop_rep

.subckt lna_dcloop VSW IBIAS VGN VGP VBN VBP VDD VSS
XB IBIAS VGN VPB VBN VBP VDD VSS lna_dcloop_bias
XA REP VSW VGP VPB VBN VBP VDD VSS lna_dcloop_ota
XR VGN VGP REP VSW VBN VBP VDD VSS lna_dcloop_rep
* wires to lna_gm's bias resistors (estimates, about 100 um)
CWVGN VGN VSS 20f
CWVGP VGP VSS 20f
.ends lna_dcloop
