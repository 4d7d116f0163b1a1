* lna_gm: complementary inverter transconductor, IN -> OUT, with the input-match feedback resistor R_F
* Both gates are AC-coupled from IN; VGN comes from the IBIAS mirror and VGP from the replica loop in
* lna_dcloop, which holds a 1/10 copy of this pair at VSW. IN and OUT sit at VSW at DC.
.subckt lna_gm IN OUT VGN VGP VBN VBP VDD VSS
* GM PAIR
* L = 0.2 um on the NMOS: its mirror diode runs at Vds ~ 0.8 V against this device's VSW, and DIBL at 0.15 um
* spread the current over 3.9-7.5 mA across the corners (6.1-6.9 mA at 0.2 um).
* Fingers of 2.5 um, drawn as two rows of nf/2 with a gate bar between the rows: 5 um fingers put 2.17 ohm in the
* NMOS gate at the kit's high-resistance corner (budget 2 ohm). Two rows of 80 (120) fingers hold 80 (120) drain
* strips and 82 (122) source strips, 0.29 um of diffusion a um of width each (ad, as).
XMN OUT GN VSS VBN sky130_fd_pr__nfet_01v8 w=400 l=0.2 nf=160 ad=58 as=59.45 pd=446.4 ps=457.56 $ ~6.5 mA, ~60 mS at ss_hot
XMP OUT GP VDD VBP sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=240 ad=87 as=88.45 pd=669.6 ps=680.76 $ twice the NMOS: keeps VGP inside the OTA's output range

* GATE COUPLING AND BIAS
* 12x the gate's effective capacitance (Miller included): 0.33-0.47 dB of loss per gate at 0.7 GHz
* Top plate (capm, metal 4) first, on IN; the bottom plate (metal 3) on the gate: its capacitance to the
* substrate then loads the gate, behind the coupler, and not the input node
XCN IN GN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=7
XCP IN GP sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8
* 2.5 kohm: this R C (about 35 ns) sets how fast a DC step at IN, such as the LO starting or a blocker's
* even-order product, leaves OUT; 5 kohm left 4-6 mV of drift 100 ns after the start at ss_hot. Not less: both
* resistors load IN through the coupling caps (1.25 kohm against the 50 ohm source, about 0.17 dB)
XRN VGN GN VSS sky130_fd_pr__res_high_po w=1 l=7.5
XRP VGP GP VSS sky130_fd_pr__res_high_po w=1 l=7.5

* INPUT MATCH
XRF OUT IN VSS sky130_fd_pr__res_high_po w=4 l=4.2 $ R_F 444 ohm at tt, 373-517 ohm over the corners
.ends lna_gm
