* lna_decap: on-chip supply decoupling, thin-oxide NMOS capacitors (gate on the supply, channel on VSS)
* VDDLO carries the last buffers' gate-charge pulses (about 2 pC per path and edge); VDD feeds the Gm.
* L = 4 um keeps each finger's channel RC near 30 ps while its series resistance damps the package's
* 1 nH against the array.
.subckt lna_decap VDD VDDLO VSS
* LO SUPPLY, ABOUT 400 PF
XDL VSS VDDLO VSS VSS sky130_fd_pr__nfet_01v8 w=250 l=4 nf=50 ad=37.7 as=37.7 pd=279.5 ps=279.5 m=48
* GM SUPPLY, ABOUT 200 PF
XDG VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=250 l=4 nf=50 ad=37.7 as=37.7 pd=279.5 ps=279.5 m=24
.ends lna_decap
