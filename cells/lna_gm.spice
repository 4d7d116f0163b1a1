* lna_gm: complementary inverter transconductor, RFIN -> RFOUT, with the input-match feedback resistor R_F.
*
* Both gates are AC-coupled from IN by MIM and biased through res_high_po: the NMOS from VGN (mirror of
* IBIAS in lna_dcloop), the PMOS from VGP (driven by lna_dcloop's OTA so that a 1/10 replica of this pair
* sits at VSW). IN and OUT both sit at VSW = 0.35 V at DC.
* Budget (DR3): gm >= 90 mS at ss_hot with about 6-7 mA; coupling loss <= 0.7 dB at 0.7 GHz.
* L: 0.2 um NMOS (see below), 0.15 um PMOS (most gm per gate capacitance; its current is set by the loop,
* not by a mirror). The NMOS stays saturated at its 0.35 V drain in moderate inversion.
* Junction estimate for nf fingers of width wf: ad = as = (nf/2+1)*wf*0.29, pd = ps = (nf/2+1)*(2*wf+0.58).
.subckt lna_gm IN OUT VGN VGP VBN VBP VDD VSS
* NMOS: 400 um (80 x 5 um), L = 0.2 um, ~6.5 mA at gm/Id ~ 9-10 S/A: ~60 mS of the 100 mS at ss_hot.
* L = 0.2 rather than 0.15: its mirror diode runs at Vds ~ 0.8 V against this device's 0.35 V, and DIBL at
* 0.15 um made the current spread 3.9-7.5 mA over the corners (4.0 mA at ff_cold); at 0.2 um it is 6.1-6.9 mA.
XMN OUT GN VSS VBN sky130_fd_pr__nfet_01v8 w=400 l=0.2 nf=80 ad=59.45 as=59.45 pd=433.8 ps=433.8
* PMOS: 600 um (120 x 5 um), twice the NMOS width so that it runs at gm/Id ~ 7-8 S/A (~45 mS) while its
* Vsg keeps VGP within the 5-transistor OTA's output range (VGP 0.63-1.04 V over the corners).
XMP OUT GP VDD VBP sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=120 ad=88.45 as=88.45 pd=645.4 ps=645.4
* Coupling caps: >= 12x the gate's effective capacitance (incl. Miller) for <= 0.7 dB loss.
* NMOS gate ~0.9 pF -> 7 x (30 um x 30 um) = 12.7 pF; PMOS gate ~1.1 pF -> 8 x 1.82 pF = 14.6 pF.
* Simulated loss 0.33-0.47 dB per gate over the corners at 0.7 GHz (benches/gm.sp prints it).
XCN IN GN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=7
XCP IN GP sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8
* Gate bias resistors, ~5 kohm (w=1, l=15): >> 12-18 ohm reactance of the coupling caps at 0.7 GHz (their
* noise reaches the gate divided by ~100). Not larger: R_F ties IN to OUT, so the gates' R*C is multiplied
* by ~(1 + gm*Rout) in the start-up settling of RFIN/RFOUT; 20 kohm took 14.4 us at ss_cold against the
* 20 us budget, 10 kohm 9.0 us, 5 kohm 5.4 us.
XRN VGN GN VSS sky130_fd_pr__res_high_po w=1 l=15
XRP VGP GP VSS sky130_fd_pr__res_high_po w=1 l=15
* R_F: input-match feedback, ~550 ohm (w=4 so the head stays small; l=4.2). Behavioural study: without it
* Z_in is 31-j64 ohm (S11 -3.8 dB). Whole LNA at tt (schematic, tone bench, scratch runs): 270 ohm gave 7.3 dB
* of gain and S11 -16.9 dB (a run whose bias still drifted), 400 ohm 8.15 dB and -16.6 dB, 550 ohm 8.7 dB and
* -15.3 dB; 550 ohm also adds 0.4 dB of rejection over 400 ohm (less feed-forward of the TX tone to RFOUT).
XRF OUT IN VSS sky130_fd_pr__res_high_po w=4 l=4.2
.ends lna_gm
