* The bench around kulan-notch, shared by every whole-LNA deck (tone, band, block, swc).
* One value of each bias at every corner (no trim). Nodes: vddb and vddlob (board supplies), vdd, vddlo,
* vss (the IP's pins, behind package.inc), src (EMF of the 50 ohm source,
* set by the deck), port, pin, rfin, rfout, load, lsh0..3.
* The deck defines .param flo (LO frequency) before including this file, and the board supplies vddb and
* vddlob and the IBIAS source: the RF decks through lna_settled.inc, the start-up deck ramped.

* ---- supplies and biases ----
.param vswv = 0.30
.param ibiasv = 200u
* RF sources start at trf, with the LO, which lna_settled.inc starts in order; each deck's window begins
* 100 ns after the tones (100-300 ns). From the settled start (lna_start.inc) the LO's start still moves
* the bias a little (the baseband capacitors settle to the switches' running offset through RFIN and the
* Gm): in the CI run of 25745a6, 0.87-1.15 mV at tt over the tone bench's 8 samples and 3.47 mV at most over
* every RF run (the blocker at ss_hot), within DR6's 5 mV (design notes 61)
.param trf = 0
* VSW from a reference buffer (1 ohm); the pin must be driven from a low impedance, because RB returns
* the Gm's DC current into it while the replica loop takes it as its reference
VVSW vswr 0 {vswv}
RVSW vswr vswb 1

* ---- package: 1 nH and 0.3 ohm on each supply pin, ten down-bonds in parallel on VSS (the paddle) ----
.include package.inc

* ---- CLK2X: rail-to-rail square at 2 f_LO, 50 % duty at mid-swing, 50 ps edges, behind 100 ohm ----
VCLK  clks 0 pulse(0 {vdd} 0 50p 50p {0.25/flo-50p} {0.5/flo})
RCLK  clks clk2x 100

* ---- input: 50 ohm source (RS), current probe, fixed matching network, pad ----
* A low-pass pi: CM at the board side, LM in series, RFIN's own 5.6 pF (Gm gates, switch drains, pad) at
* the IP side, with CB blocking DC. The in-band input resistance comes from the Gm's feedback resistor
* (RFIN is about 44 ohm || 5.6 pF); the pi matches it over 0.7-1.0 GHz and sends the LO's harmonics
* (4 f_LO and up, from the switch edges) into RFIN's own capacitance rather than the antenna: 25 dB
* less at 4 f_LO than the shunt-L, series-C network it replaced. Inductor Q 30 at 0.9 GHz, capacitors
* Q 100. LM 8.2 nH, 8.8 nH before the Gm was drawn: the drawn Gm's gates carry 0.43 pF to the rails and
* bodies (most of it the MIM bottom plates), which the couplers bring to RFIN; with 8.8 nH that left S11 at
* -8.6 dB and the gain 1 dB down at f_LO 1.0 GHz (design notes 63).
RS    src port 50
VPORT port pin dc 0
CB    pin cbr 100p
RCB   cbr mnet {1/(2*3.14159265*0.9e9*100p*100)}
CM    mnet cmr {cmatch}
RCM   cmr 0 {1/(2*3.14159265*0.9e9*cmatch*100)}
LM    mnet lmr {lmatch}
RLM   lmr rfin {2*3.14159265*0.9e9*lmatch/30}
CPADI rfin 0 0.3p
.param cmatch = 4.3p
.param lmatch = 8.2n

* ---- output: pad, DC block, 50 ohm load (the next stage's input and the test port) ----
CPADO rfout 0 0.2p
CDC   rfout load 100p
RLOAD load 0 50

* ---- package inductors: 396 nH (40 MHz with the nominal 40 pF C_SH1), Q 20 at 40 MHz: R = 2 pi 40 MHz L / 20
* = 4.976 ohm, fixed at every corner (the cap corners move the resonance) ----
* The switched-C copy (swc bench) sets lpkg and rpkg to a short and keeps every capacitor.
.param lpkg = 396n
.param rpkg = 4.976
LP0 lsh0 lp0 {lpkg}
RP0 lp0 0 {rpkg}
LP1 lsh1 lp1 {lpkg}
RP1 lp1 0 {rpkg}
LP2 lsh2 lp2 {lpkg}
RP2 lp2 0 {rpkg}
LP3 lsh3 lp3 {lpkg}
RP3 lp3 0 {rpkg}

* ---- the IP ----
XDUT rfin rfout clk2x ibias vsw vbn vbp lsh0 lsh1 lsh2 lsh3 vdd vddlo vss kulan_notch

* ---- the vectors that lna_wrdata.inc writes (a deck may .save more)
.save i(vvdd) i(vvddlo) v(src) v(port) i(vport) v(load) v(vsw) v(rfin) v(rfout)
+ v(xdut.bbl0) v(xdut.bbl1) v(xdut.bbl2) v(xdut.bbl3) v(xdut.bbr0) v(xdut.bbr1) v(xdut.bbr2) v(xdut.bbr3)
