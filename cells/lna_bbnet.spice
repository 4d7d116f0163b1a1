* lna_bbnet: baseband capacitors of the four paths, cap_mim_m3_1 units of 30 x 30 um (1.82 pF at tt)
* C_SH1 is 20 units (36.4 pF), a little under the 40 pF that the 396 nH package inductor tunes to 40 MHz: the
* cap-high corners, where rejection is tightest, then sit on the notch (39.7 MHz) and the cap-low corner,
* with margin to spare, 4.5 MHz above it.
* C_P holds BBLk at RF offsets far from 40 MHz, where the inductor isolates C_SH1; without it the 4-path
* harmonic sum leaves a capacitive term in the input-side impedance at f_LO-40 MHz.
* C_S is kept small: the input node sees C_SH1 + C_P + (1+A) C_S, which sets the +5 MHz passband.
* Each path has its own instances, so a mismatch run draws each path independently.
.subckt lna_bbnet BBL0 BBL1 BBL2 BBL3 BBR0 BBR1 BBR2 BBR3 LSH0 LSH1 LSH2 LSH3 VSS
XCSH1_0 BBL0 LSH0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
XCP_0   BBL0 VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
XCS_0   BBL0 BBR0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
XCSH2_0 BBR0 VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55
XCSH1_1 BBL1 LSH1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
XCP_1   BBL1 VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
XCS_1   BBL1 BBR1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
XCSH2_1 BBR1 VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55
XCSH1_2 BBL2 LSH2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
XCP_2   BBL2 VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
XCS_2   BBL2 BBR2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
XCSH2_2 BBR2 VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55
XCSH1_3 BBL3 LSH3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
XCP_3   BBL3 VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
XCS_3   BBL3 BBR3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
XCSH2_3 BBR3 VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55
* WIRES TO THE SWITCH BANKS (estimates, about 150 um of wide metal)
CWL0 BBL0 VSS 30f
CWL1 BBL1 VSS 30f
CWL2 BBL2 VSS 30f
CWL3 BBL3 VSS 30f
CWR0 BBR0 VSS 30f
CWR1 BBR1 VSS 30f
CWR2 BBR2 VSS 30f
CWR3 BBR3 VSS 30f
.ends lna_bbnet
