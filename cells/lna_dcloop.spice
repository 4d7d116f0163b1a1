* lna_dcloop: bias of lna_gm. VGN comes from IBIAS through a diode-connected copy of the Gm's NMOS; a 1/10
* replica of the Gm pair is held at VSW by a 5-transistor OTA (PMOS input pair) driving VGP, and the main Gm
* follows the replica open loop (same VGN, same VGP, same drain voltage -> same current density).
* IBIAS = 200 uA (bench: ideal source into the IBIAS pin). The diode is 1/40 of the Gm NMOS, but it runs at
* Vds = Vgs ~ 0.85 V against the Gm's 0.35 V, and DIBL costs ~18 %: main Gm 6.1-6.9 mA over the corners,
* replica (1/10) ~ 0.65 mA, OTA tail ~ 20 uA.
* Split into sub-blocks so that benches/loop.sp can break the loop between the replica output and the OTA
* input without a copy of the circuit: lna_dcloop_bias, lna_dcloop_ota, lna_dcloop_rep, joined in lna_dcloop.
* Junction estimate for nf fingers of width wf: ad = as = (nf/2+1)*wf*0.29, pd = ps = (nf/2+1)*(2*wf+0.58).

* ---- bias: IBIAS -> VGN diode, and the OTA tail bias VPB ----
.subckt lna_dcloop_bias IBIAS VGN VPB VBN VBP VDD VSS
* ~500 ohm between the pin and the diode: keeps the IBIAS wire's capacitance off VGN; 0.1 V drop, so the
* pin sits at ~1.0 V (0.99 V at ss_cold), leaving >= 0.7 V for the current source that feeds it.
XRI IBIAS VGN VSS sky130_fd_pr__res_high_po w=2 l=1.85
* Diode: a 1/40 copy of the Gm NMOS (2 x 5 um of its 80 x 5 um), same L and finger width, 200 uA. 10 um
* rather than 5 um: its mismatch sets the Gm current (5 um gave sigma 6.6 % of id_ma, 8 samples at tt).
XMD VGN VGN VSS VBN sky130_fd_pr__nfet_01v8 w=10 l=0.2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* OTA tail reference: 1 um of the same NMOS -> 20 uA into the PMOS diode MPB.
XMB VPB VGN VSS VBN sky130_fd_pr__nfet_01v8 w=1 l=0.2 nf=1 ad=0.435 as=0.435 pd=3.87 ps=3.87
* PMOS diode, L = 0.5 um for a tail that mirrors it with little Vds error; 20 um keeps Vsd,sat ~ 0.15 V.
XMPB VPB VPB VDD VBP sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74
.ends lna_dcloop_bias

* ---- 5-transistor OTA, PMOS input pair, output OUT = VGP, compensation on OUT ----
* INP (non-inverting, drain on the mirror diode) takes the replica output; INN takes VSW.
* Replica high -> OUT (VGP) high -> less PMOS current -> replica low: negative feedback.
* Headroom: input CM 0.35 V; the pair's source sits at 1.3-1.44 V over the corners, leaving 0.29 V for the
* tail at ss_cold (1.71 V) and 0.38 V above the highest VGP (1.06 V at ff_cold) for M2.
.subckt lna_dcloop_ota INP INN OUT VPB VBN VBP VDD VSS
* Tail: copy of MPB, 20 uA.
XMT  S VPB VDD VBP sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74
* Input pair: L = 0.25 um, 16 um (4 x 4 um), weak inversion at 10 uA: Vsg low enough for the tail's headroom
* at ss_cold, yet high enough (body at VBP) that the source stays 0.38 V above VGP at ff_cold. L = 0.18 um
* gave an OTA gain of ~12 and a systematic offset of 31 mV at RFOUT (ff_cold); 0.25 um halves it.
XM1  D1 INP S VBP sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
XM2  OUT INN S VBP sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
* NMOS mirror load, L = 1 um for output resistance (OTA gain), 2 um wide.
XM3  D1 D1 VSS VBN sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.87 as=0.87 pd=6.87 ps=6.87
XM4  OUT D1 VSS VBN sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.87 as=0.87 pd=6.87 ps=6.87
* Compensation on VGP, to VDD (the PMOS gates follow VDD): 3 x 1.82 pF = 5.5 pF.
XCC  OUT VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
.ends lna_dcloop_ota

* ---- 1/10 replica of lna_gm's pair (own instances, same L, finger width and bias resistors) ----
* No coupling caps: the replica sees no RF, and caps here would put the gate RC pole inside the loop.
.subckt lna_dcloop_rep VGN VGP REP VSW VBN VBP VDD VSS
XRGN VGN GNR VSS sky130_fd_pr__res_high_po w=1 l=15
XRGP VGP GPR VSS sky130_fd_pr__res_high_po w=1 l=15
* 8 x 5 um of the Gm NMOS's 80 x 5 um; 12 x 5 um of the PMOS's 120 x 5 um. 1/10 rather than 1/40: the
* replica's current mismatch against the (much larger) main pair moves RFOUT by dI x Rout_main; at 1/40 the
* RFOUT offset had sigma 28 mV (8 samples at tt, one at 85 mV) against the 100 mV bound (DR7).
XMNR REP GNR VSS VBN sky130_fd_pr__nfet_01v8 w=40 l=0.2 nf=8 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMPR REP GPR VDD VBP sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=10.15 as=10.15 pd=74.06 ps=74.06
* DC load like the main output's: RFOUT sees R_F + RB (~10.6 kohm) to VSW at DC, so the replica sees
* about 10 x 10.6 kohm; 100 kohm (w=0.35, l=100) is within 6 % of it, a few uA of a 0.65 mA replica.
XRL REP VSW VSS sky130_fd_pr__res_high_po w=0.35 l=100
.ends lna_dcloop_rep

.subckt lna_dcloop VSW IBIAS VGN VGP VBN VBP VDD VSS
XB IBIAS VGN VPB VBN VBP VDD VSS lna_dcloop_bias
XA REP VSW VGP VPB VBN VBP VDD VSS lna_dcloop_ota
XR VGN VGP REP VSW VBN VBP VDD VSS lna_dcloop_rep
* estimated wire loads (plain capacitors): VGN and VGP run to lna_gm's bias resistors, about 100 um each
CWVGN VGN VSS 20f
CWVGP VGP VSS 20f
.ends lna_dcloop
