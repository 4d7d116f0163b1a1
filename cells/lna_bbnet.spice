* lna_bbnet: the baseband capacitors of the four paths (switched-LC N-path network).
*
* Per path k (k = 0..3), all cap_mim_m3_1 in units of 30 um x 30 um (1.82 pF each at tt, +/-11.5 % at the
* cap corners), top plate (first terminal) on the switched baseband node:
*   C_SH1k  BBLk-LSHk  22 units, 40.0 pF: resonates with the ~396 nH package inductor at 40 MHz; kept at about
*                      40 pF (not the 80-100 pF a switched-C design would use) so that the input node
*                      C_SH1 + C_P + (1+A) C_S keeps a -3 dB passband of about +/-8 MHz (DR2).
*   C_Pk    BBLk-VSS   22 units, 40.0 pF: with the inductor in series, only this and C_S hold BBLk at RF
*                      offsets far from 40 MHz; without it the 4-path sum adds about -j8 ohm to Z_RF,i at
*                      f_LO-40 MHz and the notch misses its 6 ohm budget (second plan review, case 1;
*                      behavioural study: rejection 22 dB -> 26 dB at tt with ideal switches with 20 pF;
*                      schematic at tt: 20 -> 40 pF adds 0.7 dB of rejection for 0.15 dB of gain).
*   C_Sk    BBLk-BBRk   3 units,  5.5 pF: the gain-boost coupling; the input node sees (1+A) C_S, so it is
*                      kept <= 6-8 pF for the +5 MHz gain row (DR2).
*   C_SH2k  BBRk-VSS   55 units, 100 pF: output-side shunt; its up-converted impedance sets Z_RF,o at
*                      f_LO-40 MHz (about 0.203 x 40 ohm + R_SW,R), at the top of the <= 100 pF budget
*                      (schematic at tt: 80 -> 100 pF adds 0.6 dB of output-side rejection).
* MIM area: 4 x 102 units x 900 um^2 = 0.37 mm^2 (budget 0.4 mm^2).
* Estimated wire loads on the baseband nodes (plain capacitors, estimates until the core is drawn):
*   30 fF on each BBLk and BBRk (about 150 um of wide metal from the switch bank to the MIM array).
* Each path has its own instances, so the mismatch run draws each path's capacitors independently.
.subckt lna_bbnet BBL0 BBL1 BBL2 BBL3 BBR0 BBR1 BBR2 BBR3 LSH0 LSH1 LSH2 LSH3 VSS
XCSH1_0 BBL0 LSH0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
XCP_0   BBL0 VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
XCS_0   BBL0 BBR0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
XCSH2_0 BBR0 VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55
XCSH1_1 BBL1 LSH1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
XCP_1   BBL1 VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
XCS_1   BBL1 BBR1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
XCSH2_1 BBR1 VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55
XCSH1_2 BBL2 LSH2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
XCP_2   BBL2 VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
XCS_2   BBL2 BBR2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
XCSH2_2 BBR2 VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55
XCSH1_3 BBL3 LSH3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
XCP_3   BBL3 VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
XCS_3   BBL3 BBR3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
XCSH2_3 BBR3 VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55
* estimated wire loads (removed once the core is drawn and extracted)
CWL0 BBL0 VSS 30f
CWL1 BBL1 VSS 30f
CWL2 BBL2 VSS 30f
CWL3 BBL3 VSS 30f
CWR0 BBR0 VSS 30f
CWR1 BBR1 VSS 30f
CWR2 BBR2 VSS 30f
CWR3 BBR3 VSS 30f
.ends lna_bbnet
