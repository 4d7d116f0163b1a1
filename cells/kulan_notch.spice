* kulan_notch: receive LNA for FDD-LTE low bands (0.7-1.0 GHz), gain-boosted 4-path switched-LC N-path
* VDD feeds the Gm and its bias loop; VDDLO feeds the LO generator and the last buffers, so the LO's edge
* currents never pass the Gm's supply pin. Decks include this file; signoff supplies the six leaf cells.
.subckt kulan_notch RFIN RFOUT CLK2X IBIAS VSW VBN VBP LSH0 LSH1 LSH2 LSH3 VDD VDDLO VSS
XGM    RFIN RFOUT VGN VGP VBN VBP VDD VSS lna_gm
XDL    VSW IBIAS VGN VGP VBN VBP VDD VSS lna_dcloop
XLO    CLK2X LO0 LO1 LO2 LO3 VDDLO VSS lna_logen
XCORE  RFIN RFOUT BBL0 BBL1 BBL2 BBL3 BBR0 BBR1 BBR2 BBR3 LO0 LO1 LO2 LO3 VDDLO VSS lna_core
XBB    BBL0 BBL1 BBL2 BBL3 BBR0 BBR1 BBR2 BBR3 LSH0 LSH1 LSH2 LSH3 VSS lna_bbnet
XDC    VDD VDDLO VSS lna_decap
* 10 kohm: loads the 50 ohm input by less than 0.1 dB
XRB    VSW RFIN VSS sky130_fd_pr__res_high_po w=1 l=31

* WIRES BETWEEN BLOCKS (estimates)
CWRFIN  RFIN  VSS 100f $ switch bank to the Gm, about 400 um of wide metal
CWRFOUT RFOUT VSS 100f
CWLO0   LO0   VSS 40f $ generator to the last buffers, about 200 um
CWLO1   LO1   VSS 40f
CWLO2   LO2   VSS 40f
CWLO3   LO3   VSS 40f
.ends kulan_notch
