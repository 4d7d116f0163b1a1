* lna_core: the eight N-path switches and their last buffers.
*
* POLARITY: LOk at the ports is ACTIVE-LOW (from lna_logen); each last buffer is one inverter, so GLk and
* GRk (the switch gates, probed as v(X.gl0) etc.) carry a positive 25 % pulse in phase k, high = VDD.
* SW_L k: RFIN -> BBLk, W = 400 um, nf = 80 (given: 3.7 ohm at ss_hot with the source at 0.35 V, budget 4 ohm).
* SW_R k: RFOUT -> BBRk, W = 200 um, nf = 40 (budget 8 ohm). Bodies at VSS. Every path has its own devices.
* Gate charge (simulated, tt, 0 -> 1.8 V, source/drain at 0.35 V): SW_L 0.83 pC (0.46 pF), SW_R 0.40 pC.
* Junctions estimated as ad = as = (nf/2+1)*wf*0.29, pd = ps = (nf/2+1)*(2*wf+0.58), wf = W/nf.
* Estimated wire loads (plain capacitors, estimates until the core is drawn): 40 fF on each LO line
* (about 200 um from the generator to the buffers), 40 fF on each GLk, 30 fF on each GRk.
.subckt lna_core RFIN RFOUT BBL0 BBL1 BBL2 BBL3 BBR0 BBR1 BBR2 BBR3 LO0 LO1 LO2 LO3 VDD VSS
* estimated wire loads (plain capacitors, estimates until the core is drawn): RFIN and RFOUT run along their
* banks of four switches and on to the Gm, about 400 um of wide metal each
CWRFIN  RFIN  VSS 100f
CWRFOUT RFOUT VSS 100f
* ---- path 0
CWLO0 LO0 VSS 40f $ estimated wire load, LO line
XBL0N GL0 LO0 VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=10.4 as=10.4 pd=77.2 ps=77.2 $ SW_L buffer pull-down: turn-off edge 55 ps (10-90) at ss_hot, budget 60 ps
XBL0P GL0 LO0 VDD VDD sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=80 ad=47.6 as=47.6 pd=352 ps=352 $ SW_L buffer pull-up, 5x the nfet: the turn-on edge charges the gate as the channel forms (most of the 0.83 pC); 55 ps at ss_hot
XBR0N GR0 LO0 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ SW_R buffer: half the SW_L buffer for half the gate (56-58 ps at ss_hot)
XBR0P GR0 LO0 VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=40 ad=24.4 as=24.4 pd=180 ps=180
CWGL0 GL0 VSS 40f $ estimated wire load, SW_L gate line
CWGR0 GR0 VSS 30f $ estimated wire load, SW_R gate line
XSWL0 RFIN GL0 BBL0 VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=59.4 as=59.4 pd=434 ps=434 $ SW_L: size given by the plan (3.7 ohm at ss_hot, budget 4 ohm)
XSWR0 RFOUT GR0 BBR0 VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=30.4 as=30.4 pd=222 ps=222 $ SW_R: size given by the plan (budget 8 ohm at ss_hot)
* ---- path 1
CWLO1 LO1 VSS 40f $ estimated wire load, LO line
XBL1N GL1 LO1 VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=10.4 as=10.4 pd=77.2 ps=77.2 $ SW_L buffer pull-down: turn-off edge 55 ps (10-90) at ss_hot, budget 60 ps
XBL1P GL1 LO1 VDD VDD sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=80 ad=47.6 as=47.6 pd=352 ps=352 $ SW_L buffer pull-up, 5x the nfet: the turn-on edge charges the gate as the channel forms (most of the 0.83 pC); 55 ps at ss_hot
XBR1N GR1 LO1 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ SW_R buffer: half the SW_L buffer for half the gate (56-58 ps at ss_hot)
XBR1P GR1 LO1 VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=40 ad=24.4 as=24.4 pd=180 ps=180
CWGL1 GL1 VSS 40f $ estimated wire load, SW_L gate line
CWGR1 GR1 VSS 30f $ estimated wire load, SW_R gate line
XSWL1 RFIN GL1 BBL1 VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=59.4 as=59.4 pd=434 ps=434 $ SW_L: size given by the plan (3.7 ohm at ss_hot, budget 4 ohm)
XSWR1 RFOUT GR1 BBR1 VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=30.4 as=30.4 pd=222 ps=222 $ SW_R: size given by the plan (budget 8 ohm at ss_hot)
* ---- path 2
CWLO2 LO2 VSS 40f $ estimated wire load, LO line
XBL2N GL2 LO2 VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=10.4 as=10.4 pd=77.2 ps=77.2 $ SW_L buffer pull-down: turn-off edge 55 ps (10-90) at ss_hot, budget 60 ps
XBL2P GL2 LO2 VDD VDD sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=80 ad=47.6 as=47.6 pd=352 ps=352 $ SW_L buffer pull-up, 5x the nfet: the turn-on edge charges the gate as the channel forms (most of the 0.83 pC); 55 ps at ss_hot
XBR2N GR2 LO2 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ SW_R buffer: half the SW_L buffer for half the gate (56-58 ps at ss_hot)
XBR2P GR2 LO2 VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=40 ad=24.4 as=24.4 pd=180 ps=180
CWGL2 GL2 VSS 40f $ estimated wire load, SW_L gate line
CWGR2 GR2 VSS 30f $ estimated wire load, SW_R gate line
XSWL2 RFIN GL2 BBL2 VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=59.4 as=59.4 pd=434 ps=434 $ SW_L: size given by the plan (3.7 ohm at ss_hot, budget 4 ohm)
XSWR2 RFOUT GR2 BBR2 VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=30.4 as=30.4 pd=222 ps=222 $ SW_R: size given by the plan (budget 8 ohm at ss_hot)
* ---- path 3
CWLO3 LO3 VSS 40f $ estimated wire load, LO line
XBL3N GL3 LO3 VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=10.4 as=10.4 pd=77.2 ps=77.2 $ SW_L buffer pull-down: turn-off edge 55 ps (10-90) at ss_hot, budget 60 ps
XBL3P GL3 LO3 VDD VDD sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=80 ad=47.6 as=47.6 pd=352 ps=352 $ SW_L buffer pull-up, 5x the nfet: the turn-on edge charges the gate as the channel forms (most of the 0.83 pC); 55 ps at ss_hot
XBR3N GR3 LO3 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ SW_R buffer: half the SW_L buffer for half the gate (56-58 ps at ss_hot)
XBR3P GR3 LO3 VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=40 ad=24.4 as=24.4 pd=180 ps=180
CWGL3 GL3 VSS 40f $ estimated wire load, SW_L gate line
CWGR3 GR3 VSS 30f $ estimated wire load, SW_R gate line
XSWL3 RFIN GL3 BBL3 VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=59.4 as=59.4 pd=434 ps=434 $ SW_L: size given by the plan (3.7 ohm at ss_hot, budget 4 ohm)
XSWR3 RFOUT GR3 BBR3 VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=30.4 as=30.4 pd=222 ps=222 $ SW_R: size given by the plan (budget 8 ohm at ss_hot)
.ends lna_core
