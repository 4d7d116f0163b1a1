* lna_logen: the LO generator of the 4-path N-path LNA.
*
* CLK2X (rail-to-rail, 2 f_LO, 50 % duty) -> AC-coupled receiver biased at its own trip point (replica) ->
* inverter-only CLK/CLKB splitter (four stages against three, outputs tied by a cross-coupled pair) -> four
* NAND2 gates that retime each pulse on one clock phase (DR5) -> two taper inverters -> LOk.
* A TSPC divide-by-two (an N-latch open on CKD high and a P-latch open on CKD low, single-phase clock CKD
* from its own branch of the receiver) gives I (changes after CLK rises) and Q (changes after CLK falls);
* I and Q are gated by the clock phase in which they are steady:
*   LO0 = Qb.CLK, LO1 = I.CLKB, LO2 = Q.CLK, LO3 = Ib.CLKB, so pulse k follows pulse k-1 by T/4.
* Both edges of a pulse come from one clock (CLK or CLKB), so the divider's delay sets neither; the divider
* only has to settle inside the other half period (CKD leads CLK by about two stages to centre it).
* Pulse widths: paths 0,2 take the CLK high time, paths 1,3 the CLKB high time, so the splitter sets the
* duty spread (1 ps of CLK/CLKB width difference = 0.1 %) and the CLK-to-CLKB spacing sets the skew.
* Static outputs (DR8): each latch output carries a keeper (forward inverter plus a weak L=2 um feedback
* inverter) and each first-stage node a half keeper, so a stopped clock leaves the divider static; the
* receiver input is set ~15 mV off the trip point (RD) so that a stopped clock resolves to rails too.
*
* POLARITY: LOk at the ports is ACTIVE-LOW (low for 25 % of T in phase k); the last buffer in lna_core is
* one inverter, so the switch gates GLk/GRk carry positive 25 % pulses.
* Sizes: widths in um, L = 0.15 um unless noted; W/nf <= 4 um. Junctions estimated as in the project rule:
*   ad = as = (nf/2+1)*wf*0.29, pd = ps = (nf/2+1)*(2*wf+0.58), wf = W/nf (integer nf/2).
* Clock-path inverters use Wp/Wn = 2.5; the splitter balance moves with it in opposite ways at ss_cold and
* ff_cold, and 2.5 was the best of 2.0-3.0; ss_cold stays the worst corner (lo bench under signoff, no
* mismatch: 1.68 % spread and 5.1 ps skew against the 0.5 % and 2.5 ps budgets; open in signoff/pending).
* No nfet has a total width of 5-7 um at L = 0.15 um: that bin of the kit's ff model has a negative
* mobility at -40 C and stops ngspice (ff_cold).
.subckt lna_logen CLK2X LO0 LO1 LO2 LO3 VDD VSS
* ---- receiver: CLK2X is AC-coupled (CC, 0.2 pF) onto XIN, which RB (5 k) holds at VB, the trip point of the
*      shorted replica inverter RP (equal to A1/B1). The input edges then cross the first stages' trip point at
*      their midpoints at every corner, so the 50 ps input ramps add no pulse-width error (a DC-coupled inverter
*      with its trip point 50 mV off would: 1.4 ps per 50 mV per edge). CVB filters VB.
XCC CLK2X XIN sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF coupling: XIN swings ~90 % of CLK2X (25 fF of gates)
XRB VB XIN VSS sky130_fd_pr__res_high_po w=0.35 l=5.5 $ ~5 k: with CC a 1.1 ns bias time constant (start-up); 20x the 0.4 k of CC at 2 GHz
XCVB VB VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF: holds VB against the clock current through RB
XRD XIN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ ~280 k: sets XIN ~15 mV below VB, so a stopped clock leaves A1/B1/D1 off-centre
* (their outputs then go to rails within three stages, DR8); the cost is ~0.3 ps per edge, 0.1 % of duty spread
XRPN VB VB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of A1/B1, input tied to output: VB = their trip point
XRPP VB VB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2
* ---- splitter, inverters only, both paths from XIN with fan-out 2 per unit delay d:
*        CLK  = A4(A3(A2(A1(XIN))))   A1..A3 fan-out 2 (delay d each)
*        CLKB = B3(B2(B1(XIN)))       B1 = A1, B2 = A2 with fan-out 4 (2d), B3 = A4
*      An inverter widens its output-high pulse by about k times its delay (k from the pfet/nfet balance, which
*      moves with corner and temperature). CLK high = T/2 - A1 + A2 - A3 + A4, CLKB high = T/2 + B1 - B2 + B3 (in
*      units of k d): both T/2 + A4 - d, and both paths take 3d + d(A4): equal widths and half a period of spacing
*      at every corner to first order.
XA1N c1a XIN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CLK path 1: equal to B1 (same input, same load)
XA1P c1a XIN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2
XB1N c1b XIN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CLKB path 1: equal to A1
XB1P c1b XIN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2
XA2N c2a c1a VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CLK path 2: fan-out 2 (delay d)
XA2P c2a c1a VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=3 ad=1.93 as=1.93 pd=14.5 ps=14.5
XB2N c2b c1b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CLKB path 2: equal to A2 with fan-out 4 (delay 2d)
XB2P c2b c1b VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=3 ad=1.93 as=1.93 pd=14.5 ps=14.5
XA3N c3a c2a VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ CLK path 3: fan-out 2 (delay d)
XA3P c3a c2a VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7
XA4N CLK c3a VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.7 ps=25.7 $ CLK driver: two NAND clock inputs (48 um) and the cross-couple
XA4P CLK c3a VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=6.96 as=6.96 pd=51.5 ps=51.5
XB3N CLKB c2b VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.7 ps=25.7 $ CLKB driver, equal to A4 (equal loads)
XB3P CLKB c2b VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=6.96 as=6.96 pd=51.5 ps=51.5
XBDN c2bd c2b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy load on B2 (output unused): trims d(B2) to d(A2) + d(A3), parasitics included
XBDP c2bd c2b VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2
XX1N CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ cross-couple at half the driver: holds CLK and CLKB complementary, crossing together
XX1P CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7
XX2N CLK CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ cross-couple, mirror of X1
XX2P CLK CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7
* ---- divider clock CKD = D2(D1(XIN)), in phase with CLK and about two stages ahead of it (the divider data
*      settle early in the window that the NAND gates use)
XD1N ckd1 XIN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ divider clock branch
XD1P ckd1 XIN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2
XD2N CKD ckd1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ drives the four clocked devices of the divider (36 um)
XD2P CKD ckd1 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7
* ---- TSPC divide-by-two: N-latch (open on CKD high), D = PQB
XNP1 NA PQB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.2 ps=13.2 $ N-latch input stage: NA = !D while CKD high
XNN1 NA CKD nm1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ clocked foot: two stacked nfets, 8 um each (no nfet of 5-7 um: see header)
XNN2 nm1 PQB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XNP2 NQ NA VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=3 ad=1.93 as=1.93 pd=14.5 ps=14.5 $ N-latch output stage: NQ = !NA while CKD high; drives 4 gates
XNN3 NQ CKD nm2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XNN4 nm2 NA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XNKA NA NQ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half keeper: holds NA high while NQ is low (stopped clock)
XNK1N NQB NQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output keeper, forward inverter; also drives I
XNK1P NQB NQ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNK2N NQ NQB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output keeper, weak feedback (L = 2 um): loses to the latch
XNK2P NQ NQB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- P-latch (open on CKD low), D = NQ
XPP1 pm1 NQ VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ P-latch input stage: PA = !D while CKD low; stacked pfets 12 um
XPP2 PA CKD pm1 VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2
XPN1 PA NQ VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPP3 pm2 PA VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ P-latch output stage: PQ = !PA while CKD low; stacked pfets 12 um
XPP4 PQ CKD pm2 VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2
XPN2 PQ PA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPKA PA PQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half keeper: holds PA low while PQ is high (stopped clock)
XPK1N PQB PQ VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output keeper, forward inverter; also drives Q and the N-latch input
XPK1P PQB PQ VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XPK2N PQ PQB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output keeper, weak feedback (L = 2 um)
XPK2P PQ PQB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- data buffers to the NAND data inputs
XOIN I NQB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I  = NQ, changes after CLK rises: used with CLKB
XOIP I NQB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN NQ VDD nqt VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always-on TG: matches the keeper inverter delay, so I and Ib leave NQ equally late
XMIP NQ VSS nqt VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOIBN IB nqt VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ib = !NQ
XOIBP IB nqt VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOQN Q PQB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Q  = PQ, changes after CLK falls: used with CLK
XOQP Q PQB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQN PQ VDD pqt VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always-on TG: delay match for Qb
XMQP PQ VSS pqt VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOQBN QB pqt VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Qb = !PQ
XOQBP QB pqt VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- retiming NAND2 (clock on the device next to the output) and taper; path k has its own devices
* path 0: LO0 low while QB and CLK are high
XG0NC nd0 CLK ns0 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ NAND clock nfet (top of the stack)
XG0ND ns0 QB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ NAND data nfet, settled before the clock phase
XG0PC nd0 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.7 ps=25.7 $ NAND clock pfet: ends the pulse; strong so the trailing edge keeps up
XG0PD nd0 QB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ data pfet only holds the output: data move while the clock pfet is on
XT0AN lp0 nd0 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ taper 1 (fan-out ~3.5)
XT0AP lp0 nd0 VDD VDD sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=7 ad=4.47 as=4.47 pd=33.2 ps=33.2
XT0BN LO0 lp0 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ taper 2: drives two last-buffer inputs (576 um of gate) and the LO line
XT0BP LO0 lp0 VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=25 ad=15.1 as=15.1 pd=112 ps=112
* path 1: LO1 low while I and CLKB are high
XG1NC nd1 CLKB ns1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ NAND clock nfet (top of the stack)
XG1ND ns1 I VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ NAND data nfet, settled before the clock phase
XG1PC nd1 CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.7 ps=25.7 $ NAND clock pfet: ends the pulse; strong so the trailing edge keeps up
XG1PD nd1 I VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ data pfet only holds the output: data move while the clock pfet is on
XT1AN lp1 nd1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ taper 1 (fan-out ~3.5)
XT1AP lp1 nd1 VDD VDD sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=7 ad=4.47 as=4.47 pd=33.2 ps=33.2
XT1BN LO1 lp1 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ taper 2: drives two last-buffer inputs (576 um of gate) and the LO line
XT1BP LO1 lp1 VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=25 ad=15.1 as=15.1 pd=112 ps=112
* path 2: LO2 low while Q and CLK are high
XG2NC nd2 CLK ns2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ NAND clock nfet (top of the stack)
XG2ND ns2 Q VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ NAND data nfet, settled before the clock phase
XG2PC nd2 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.7 ps=25.7 $ NAND clock pfet: ends the pulse; strong so the trailing edge keeps up
XG2PD nd2 Q VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ data pfet only holds the output: data move while the clock pfet is on
XT2AN lp2 nd2 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ taper 1 (fan-out ~3.5)
XT2AP lp2 nd2 VDD VDD sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=7 ad=4.47 as=4.47 pd=33.2 ps=33.2
XT2BN LO2 lp2 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ taper 2: drives two last-buffer inputs (576 um of gate) and the LO line
XT2BP LO2 lp2 VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=25 ad=15.1 as=15.1 pd=112 ps=112
* path 3: LO3 low while IB and CLKB are high
XG3NC nd3 CLKB ns3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ NAND clock nfet (top of the stack)
XG3ND ns3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ NAND data nfet, settled before the clock phase
XG3PC nd3 CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.7 ps=25.7 $ NAND clock pfet: ends the pulse; strong so the trailing edge keeps up
XG3PD nd3 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ data pfet only holds the output: data move while the clock pfet is on
XT3AN lp3 nd3 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ taper 1 (fan-out ~3.5)
XT3AP lp3 nd3 VDD VDD sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=7 ad=4.47 as=4.47 pd=33.2 ps=33.2
XT3BN LO3 lp3 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ taper 2: drives two last-buffer inputs (576 um of gate) and the LO line
XT3BP LO3 lp3 VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=25 ad=15.1 as=15.1 pd=112 ps=112
.ends lna_logen
