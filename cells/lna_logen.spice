* lna_logen: LO generator of the 4-path LNA
* LO0 = Qb.CLK, LO1 = I.CLKB, LO2 = Q.CLK, LO3 = Ib.CLKB, active low; pulse k follows pulse k-1 by T/4
* Widths in um, L = 0.15 um unless noted; no nfet of 5-7 um at L = 0.15 um (the kit's ff bin stops at -40 C)
.subckt lna_logen CLK2X LO0 LO1 LO2 LO3 VDD VSS
* RECEIVER
* XIN sits ~10 mV above the trip point of A1/B1 (replica RP), near the middle of both input ramps;
* the offset centres the CLK/CLKB balance over the corners and rails a stopped clock (DR8)
XCC CLK2X XIN sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
XRB VB XIN VSS sky130_fd_pr__res_high_po w=0.35 l=5.5 $ ~6 k, 1.3 ns with CC
XRU VDD XIN VSS sky130_fd_pr__res_high_po w=0.35 l=600 $ ~600 k
XCVB VB VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF
XRPN VB VB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of A1/B1
XRPP VB VB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2
* SPLITTER
* CLK = A4(A3(A2(A1(XIN)))), CLKB = B3(B2(B1(XIN))); B2 at fan-out 4 matches the CLK path's delay
XA1N c1a XIN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to B1
XA1P c1a XIN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2
XB1N c1b XIN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1P c1b XIN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2
XA2N c2a c1a VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out 2
XA2P c2a c1a VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.4 ps=17.4 $ 12, not 10: CLK runs long with the trim off, so the trim has range both ways
XB2N c2b c1b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out 4
XB2P c2b c1b VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.4 ps=17.4
* duty trim: a VC-starved pull-down beside A2 and one beside B2; VC up makes CLK fall and CLKB rise earlier
* (CLK high time down, CLKB high time up), about 8 %/V of LO duty near the working point (VC 0.9-1.1 V).
* nfet only: a VC-gated pfet would be off above VC 0.8 V at ss_cold
XA2TN c2a c1a a2tn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA2SN a2tn VC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ starved by VC
XB2TN c2b c1b b2tn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2SN b2tn VC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBDN c2bd c2b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy load
XBDP c2bd c2b VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2
XA3N c3a c2a VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XA3P c3a c2a VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7
XA4N CLK c3a VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.7 ps=25.7 $ CLK driver
XA4P CLK c3a VDD VDD sky130_fd_pr__pfet_01v8 w=37.5 l=0.15 nf=10 ad=6.53 as=6.53 pd=48.5 ps=48.5 $ 2.5 um under B3P: centres the CLK/CLKB balance over the corners
XB3N CLKB c2b VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.7 ps=25.7 $ CLKB driver
XB3P CLKB c2b VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=6.96 as=6.96 pd=51.5 ps=51.5
XX1N CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ cross-couple
XX1P CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7
XX2N CLK CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XX2P CLK CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7
* DUTY CORRECTION
* SP = mean of LO1, LO3, lp0, lp2 and SN = mean of LO0, LO2, lp1, lp3 (each path at both taper nodes; both at VDD/2);
* SP - SN = VDD (duty of paths 0, 2 - duty of paths 1, 3), 18 mV per %. VC integrates it and trims CLK's high
* time against CLKB's until the pulse pairs are equal. A stopped clock only drives VC to a rail: the trim sets
* drive strength, never a DC level on XIN
XRFP0 lp0 sp1 VSS sky130_fd_pr__res_high_po w=0.35 l=90 $ ~100 k each: 65 uW for the eight
XRFP1 LO1 sp1 VSS sky130_fd_pr__res_high_po w=0.35 l=90
XRFP2 lp2 sp1 VSS sky130_fd_pr__res_high_po w=0.35 l=90
XRFP3 LO3 sp1 VSS sky130_fd_pr__res_high_po w=0.35 l=90
XCFP1 sp1 VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 12.5 fF, 0.3 ns with the four inputs
XRFP4 sp1 SP VSS sky130_fd_pr__res_high_po w=0.35 l=9 $ 10 k into 25 fF and the OTA gate: 0.6 ns
XCFP2 SP VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XRFN0 LO0 sn1 VSS sky130_fd_pr__res_high_po w=0.35 l=90
XRFN1 lp1 sn1 VSS sky130_fd_pr__res_high_po w=0.35 l=90
XRFN2 LO2 sn1 VSS sky130_fd_pr__res_high_po w=0.35 l=90
XRFN3 lp3 sn1 VSS sky130_fd_pr__res_high_po w=0.35 l=90
XCFN1 sn1 VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XRFN4 sn1 SN VSS sky130_fd_pr__res_high_po w=0.35 l=9
XCFN2 SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XROB VDD NBO VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ ~12 uA
XOBN NBO NBO VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ wide: the tail saturates at 0.1 V
XOTN ot NBO VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=3.48 as=3.48 pd=25.7 ps=25.7 $ 24 uA tail
XOIA om SP ot VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ weak inversion; random offset ~2.5 mV, 0.15 %
XOIB VC SN ot VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XOMA om om VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ wide: om stays above ot
XOMB VC om VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XRVZ VC vcz VSS sky130_fd_pr__res_high_po w=0.35 l=160 $ 180 k: proportional path; tracks the start-up drift by 25 ns at ss_cold
XCVL vcz VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ integrator, 62 fF in all; split 4:1 to the rails so that VC comes up
XCVH vcz VDD sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ near VDD/5: the start-up duty error then lifts it to its point, not past
* DIVIDER CLOCK
* CKD = D2(D1(XIN)) leads CLK by two stages
XD1N ckd1 XIN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1P ckd1 XIN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2
XD2N CKD ckd1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ 40 um of clocked gates
XD2P CKD ckd1 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7
* TSPC DIVIDE-BY-TWO
* N-latch, open on CKD high, D = PQB
XNP1 NA PQB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.2 ps=13.2
XNN1 NA CKD nm1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XNN2 nm1 PQB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XNP2 NQ NA VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=3 ad=1.93 as=1.93 pd=14.5 ps=14.5
XNN3 NQ CKD nm2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XNN4 nm2 NA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XNKA NA NQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half keeper
XNK1N NQB NQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeper, forward
XNK1P NQB NQ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNK2N NQ NQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak feedback, small gate load
XNK2P NQ NQB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* P-latch, open on CKD low, D = NQ
XPP1 pm1 NQ VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2
XPP2 PA CKD pm1 VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2
XPN1 PA NQ VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPP3 pm2 PA VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2
XPP4 PQ CKD pm2 VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2
XPN2 PQ PA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPKA PA PQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half keeper
XPK1N PQB PQ VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ keeper, forward
XPK1P PQB PQ VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XPK2N PQ PQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak feedback
XPK2P PQ PQB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* DATA BUFFERS
* Each data line ends in two more inverters (DI, DIB, DQ, DQB), about 50 ps at tt, so that every data edge comes
* 73-176 ps after the clock edge that ends its pulse at tt, 1.0 GHz, not 23-124 ps: IB rose while CLKB was still
* falling and I fell while nd1 was still rising, which ended path 1's pulse 0.42 ps before path 3's and left a
* fixed 0-2/1-3 offset on the baseband nodes, f_LO at RFIN (design notes 57). The later, the closer to the next
* pulse's start: Q falls 77 ps (tt), 46 ps (ss_hot) before the next CLK edge at 1.0 GHz. The first inverter at
* 2/5 um, not 1/2.5 um, balances the two: -72.4 against -67.5 dBm of f_LO at ss_hot, 1.0 GHz
XOIN i0 NQB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ I = NQ
XOIP i0 NQB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2
XDI1N i1 i0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay
XDI1P i1 i0 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2
XDI2N I i1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the retimers' data gates
XDI2P I i1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2
XMIN NQ VDD nqt VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always-on TG: delay of the keeper inverter
XMIP NQ VSS nqt VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XOIBN ib0 nqt VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Ib = !NQ
XOIBP ib0 nqt VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2
XDIB1N ib1 ib0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay
XDIB1P ib1 ib0 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2
XDIB2N IB ib1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the retimers' data gates
XDIB2P IB ib1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2
XOQN q0 PQB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Q = PQ
XOQP q0 PQB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2
XDQ1N q1 q0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay
XDQ1P q1 q0 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2
XDQ2N Q q1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the retimers' data gates
XDQ2P Q q1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2
XMQN PQ VDD pqt VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always-on TG
XMQP PQ VSS pqt VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XOQBN qb0 pqt VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Qb = !PQ
XOQBP qb0 pqt VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2
XDQB1N qb1 qb0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay
XDQB1P qb1 qb0 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2
XDQB2N QB qb1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the retimers' data gates
XDQB2P QB qb1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2
* RETIMING AND TAPER
* clock nfet next to the output; the clock pfet ends the pulse, the data pfet only holds
* PATH 0
XG0NC nd0 CLK ns0 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XG0ND ns0 QB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XG0PC nd0 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.7 ps=25.7
XG0PD nd0 QB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT0AN lp0 nd0 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.7 ps=25.7
XT0AP lp0 nd0 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=6.96 as=6.96 pd=51.5 ps=51.5
XT0BN LO0 lp0 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=8.12 as=8.12 pd=60.1 ps=60.1 $ 768 um of last-buffer gates: <= 60 ps at the switch gates, ss_hot
XT0BP LO0 lp0 VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=38 ad=22.9 as=22.9 pd=169.5 ps=169.5
* PATH 1
XG1NC nd1 CLKB ns1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XG1ND ns1 I VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XG1PC nd1 CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.7 ps=25.7
XG1PD nd1 I VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1AN lp1 nd1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.7 ps=25.7
XT1AP lp1 nd1 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=6.96 as=6.96 pd=51.5 ps=51.5
XT1BN LO1 lp1 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=8.12 as=8.12 pd=60.1 ps=60.1
XT1BP LO1 lp1 VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=38 ad=22.9 as=22.9 pd=169.5 ps=169.5
* PATH 2
XG2NC nd2 CLK ns2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XG2ND ns2 Q VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XG2PC nd2 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.7 ps=25.7
XG2PD nd2 Q VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2AN lp2 nd2 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.7 ps=25.7
XT2AP lp2 nd2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=6.96 as=6.96 pd=51.5 ps=51.5
XT2BN LO2 lp2 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=8.12 as=8.12 pd=60.1 ps=60.1
XT2BP LO2 lp2 VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=38 ad=22.9 as=22.9 pd=169.5 ps=169.5
* PATH 3
XG3NC nd3 CLKB ns3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XG3ND ns3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XG3PC nd3 CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.7 ps=25.7
XG3PD nd3 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3AN lp3 nd3 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.7 ps=25.7
XT3AP lp3 nd3 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=6.96 as=6.96 pd=51.5 ps=51.5
XT3BN LO3 lp3 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=8.12 as=8.12 pd=60.1 ps=60.1
XT3BP LO3 lp3 VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=38 ad=22.9 as=22.9 pd=169.5 ps=169.5
.ends lna_logen
