* kulan_notch: receive LNA for FDD-LTE low bands (0.7-1.0 GHz), gain-boosted 4-path switched-LC N-path.
* The top level: the five blocks and the switch-bias resistor RB.
*
*  RFIN  --+-- lna_gm (inverter Gm, R_F match) --+-- RFOUT
*          +-- SW_L k -- BBLk --C_SH1k-- LSHk (package L to VSS, in the bench)
*          |              +-- C_Pk -- VSS, C_Sk -- BBRk -- C_SH2k -- VSS
*          +------------------------------ SW_R k -- BBRk
*  CLK2X -- lna_logen -- LO0..3 -- last buffers in lna_core -- switch gates
*  IBIAS, VSW -- lna_dcloop -- VGN, VGP (Gm bias)
*
* Decks include this file; signoff supplies the five leaf cells (cells/lna_*.spice).
.subckt kulan_notch RFIN RFOUT CLK2X IBIAS VSW VBN VBP LSH0 LSH1 LSH2 LSH3 VDD VSS
XGM    RFIN RFOUT VGN VGP VBN VBP VDD VSS lna_gm
XDL    VSW IBIAS VGN VGP VBN VBP VDD VSS lna_dcloop
XLO    CLK2X LO0 LO1 LO2 LO3 VDD VSS lna_logen
XCORE  RFIN RFOUT BBL0 BBL1 BBL2 BBL3 BBR0 BBR1 BBR2 BBR3 LO0 LO1 LO2 LO3 VDD VSS lna_core
XBB    BBL0 BBL1 BBL2 BBL3 BBR0 BBR1 BBR2 BBR3 LSH0 LSH1 LSH2 LSH3 VSS lna_bbnet
* RB: holds RFIN (and through the switches every baseband node) at VSW; 10 kohm so that it loads the
* 50 ohm input by < 0.1 dB; res_high_po, w = 1 um, 31 squares (~320 ohm/sq).
XRB    VSW RFIN VSS sky130_fd_pr__res_high_po w=1 l=31
* The estimated wire loads sit in the leaves that own the long nets: RFIN, RFOUT and the LO and gate lines in
* lna_core, the baseband nodes in lna_bbnet, VGN and VGP in lna_dcloop.
.ends kulan_notch
