* lna_core: the eight N-path switches and their last buffers
* LOk is active low; each buffer is one inverter, so GLk and GRk carry positive 25 % pulses.
* Gate lines GL0-GL3 and GR0-GR3 are probed by the benches and labelled in the layout.
.subckt lna_core RFIN RFOUT BBL0 BBL1 BBL2 BBL3 BBR0 BBR1 BBR2 BBR3 LO0 LO1 LO2 LO3 VDD VSS
* PATH 0
XBL0N GL0 LO0 VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=15.08 as=15.08 pd=111.5 ps=111.5 $ SW_L buffer
XBL0P GL0 LO0 VDD VDD sky130_fd_pr__pfet_01v8 w=360 l=0.15 nf=90 ad=53.07 as=53.07 pd=392.6 ps=392.6 $ 3.75x the nfet, as in the SW_R buffer: equal edges on both banks
XBR0N GR0 LO0 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ SW_R buffer
XBR0P GR0 LO0 VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=30 ad=18.27 as=18.27 pd=135.2 ps=135.2
XSWL0 RFIN GL0 BBL0 VSS sky130_fd_pr__nfet_01v8_lvt w=600 l=0.15 nf=120 ad=88.45 as=88.45 pd=645.4 ps=645.4 $ low Vt: 1.1 dB more rejection at ss_hot
XSWR0 RFOUT GR0 BBR0 VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=30.45 as=30.45 pd=222.2 ps=222.2
* PATH 1
XBL1N GL1 LO1 VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=15.08 as=15.08 pd=111.5 ps=111.5
XBL1P GL1 LO1 VDD VDD sky130_fd_pr__pfet_01v8 w=360 l=0.15 nf=90 ad=53.07 as=53.07 pd=392.6 ps=392.6
XBR1N GR1 LO1 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9
XBR1P GR1 LO1 VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=30 ad=18.27 as=18.27 pd=135.2 ps=135.2
XSWL1 RFIN GL1 BBL1 VSS sky130_fd_pr__nfet_01v8_lvt w=600 l=0.15 nf=120 ad=88.45 as=88.45 pd=645.4 ps=645.4
XSWR1 RFOUT GR1 BBR1 VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=30.45 as=30.45 pd=222.2 ps=222.2
* PATH 2
XBL2N GL2 LO2 VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=15.08 as=15.08 pd=111.5 ps=111.5
XBL2P GL2 LO2 VDD VDD sky130_fd_pr__pfet_01v8 w=360 l=0.15 nf=90 ad=53.07 as=53.07 pd=392.6 ps=392.6
XBR2N GR2 LO2 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9
XBR2P GR2 LO2 VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=30 ad=18.27 as=18.27 pd=135.2 ps=135.2
XSWL2 RFIN GL2 BBL2 VSS sky130_fd_pr__nfet_01v8_lvt w=600 l=0.15 nf=120 ad=88.45 as=88.45 pd=645.4 ps=645.4
XSWR2 RFOUT GR2 BBR2 VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=30.45 as=30.45 pd=222.2 ps=222.2
* PATH 3
XBL3N GL3 LO3 VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=15.08 as=15.08 pd=111.5 ps=111.5
XBL3P GL3 LO3 VDD VDD sky130_fd_pr__pfet_01v8 w=360 l=0.15 nf=90 ad=53.07 as=53.07 pd=392.6 ps=392.6
XBR3N GR3 LO3 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9
XBR3P GR3 LO3 VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=30 ad=18.27 as=18.27 pd=135.2 ps=135.2
XSWL3 RFIN GL3 BBL3 VSS sky130_fd_pr__nfet_01v8_lvt w=600 l=0.15 nf=120 ad=88.45 as=88.45 pd=645.4 ps=645.4
XSWR3 RFOUT GR3 BBR3 VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=30.45 as=30.45 pd=222.2 ps=222.2
.ends lna_core
