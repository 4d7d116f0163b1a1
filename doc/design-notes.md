# Design notes

Each design failure met on the way, with its cause and fix. "Behavioural" means the ngspice study with ideal
switches and a linear Gm (scratch decks, not in the repository); "schematic" means the transistor netlists in
`cells/` with the bench in `benches/`.

## 1. No input match from the N-path alone (behavioural)
Seen: with the Gm as a plain transconductor, the in-band input impedance at f_LO+5 MHz was 31-j64 ohm and S11
-3.8 dB against the -8 dB row. Cause: in band, the baseband capacitors look open (the Miller-multiplied C_S
holds each path), so RFIN sees only the up-converted baseband reactance and the 4-path harmonic shunt, whose
resistance is several times the source's. Fix: a shunt-feedback resistor R_F (about 270 ohm) from RFOUT to
RFIN inside lna_gm: Z_in ~ (R_F + R_L)/(1 + gm R_L) ~ 45-j16 ohm, S11 -13 to -15 dB, at about 1-3 dB of gain.
R_RFIN is 50 ohm: a higher R_RFIN raised the input-side rejection but left S11 at -6 to -8 dB.

## 2. The notch at f_LO-40 MHz short of its budget with the inductor in series (behavioural)
Seen: at f_LO-40 MHz, Z_RF,i = 5.8-j7.6 ohm and rejection 21.9 dB at nominal values with ideal 3/6 ohm
switches, under the 24 dB design target. Cause: with the package inductor in series with C_SH1, only C_S (in
series with C_SH2) holds each BBLk at the RF offsets away from 40 MHz, and the 4-path sum of the baseband
impedance at f - m f_LO adds a capacitive term. Fix: C_P = 20 pF from each BBLk to
VSS in lna_bbnet (counted in the passband budget): Z_RF,i = 4.2-j2.1 ohm, rejection 26.3 dB at nominal values.

## 3. In-band gain 4.7 dB on the first whole-LNA run (schematic, tone bench, tt)
Seen: gain 4.70 dB against the 5 dB row, with the Gm stage's voltage gain only 1.9. Cause: the bench fed
IBIAS = 100 uA while lna_dcloop was designed for 200 uA, so the Gm ran at about half its current. Fix: the
bench's IBIAS is 200 uA (one value at every corner): gain 6.96 dB in the same run otherwise.

## 4. Bias drifting 20 mV across the window (schematic, tone bench, tt)
Seen: drift_mv 20 mV (DR6 bound 5 mV) once the Gm ran at its full current. A 1.5 us run showed RFOUT at
0.27-0.62 V during the first 60 ns and the baseband nodes starting at 0.12-0.14 V. Cause: with `.nodeset`
only, the operating point (LO static, three of four switches off) put each off switch's baseband node where
its leakage left it, 0.12 V; when the LO started, the switches shared that charge with RFIN, the Gm amplified
the step and the AC-coupled gates took 200 ns to recover. Fix: `.ic` at VSW on every baseband node and 0 V on
LSHk (RFIN and RFOUT still solved, from a `.nodeset`): drift 0.95 mV. What remains is a slow creep of about
1 mV per 100 ns (RB times the baseband capacitance), within the bound.

## 5. Rejection margin at the slow corner (schematic, tone bench)
Seen: with R_F = 270 ohm, C_P = 20 pF and C_SH2 = 80 pF, rejection was 21.5 dB at tt: 13.8 dB from the input
side (|V_RFIN/EMF| 0.47 in band, 0.096 at f_LO-40 MHz) and 7.7 dB from the output side (Gm stage gain 2.7 in
band, 1.1 at f_LO-40 MHz). The output side is small because the in-band load is only about 25 ohm (50 ohm
against the Gm's ~100 ohm output resistance). Single changes at tt: C_P 40 pF +0.7 dB, C_SH2 100 pF +0.7 dB,
R_F 550 ohm +0.4 dB, SW_L 600 um +1.0 dB, SW_R 400 um +0.5 dB. Taken: C_P 40 pF, C_SH2 100 pF, R_F 550 ohm
(23.1 dB at tt). With SW_L 500 um as well, ss_hot gave 19.3 dB (23.9 dB at tt): the input side loses 3.3 dB
there (R_SW and slower LO edges at 1.71 V) and the output side 1.3 dB. Moving the notch impedance down
(C_SH1 60 pF with 264 nH, or 80 pF with 198 nH) gained only 0.3-0.4 dB at ss_hot and made the bias drift
exceed 5 mV there. This is the state that the levers of note 21 start from.

## Gm and replica loop (lna_gm, lna_dcloop; gm, loop and startup benches, schematic)
6. Gm current 3.9-7.5 mA over the corners with the NMOS at L = 0.15 um (gm 92 mS at ff_cold). Cause: DIBL; the
   IBIAS diode runs at Vds ~ 0.8 V against the Gm's 0.35 V. Fix: NMOS L = 0.2 um, 400 um: 6.2-6.7 mA.
7. RFOUT 31-37 mV above VSW at ff_cold. Cause: an OTA gain of about 12 (input pair at L = 0.18 um) and a
   systematic imbalance between VGP and the mirror node. Fix: input pair L = 0.25 um (+9.9 mV now).
8. Start-up 14.4 us at ss_cold with 20 kohm gate-bias resistors. Cause: R_F ties IN to OUT, so the coupling
   caps' RC is multiplied by about (1 + gm Rout). Fix: 5 kohm (5.5 us at ss_cold).
9. RFOUT offset sigma 28 mV (one of 8 samples at 85 mV) with a 1/40 replica. Cause: the replica's current
   mismatch times the main pair's output resistance. Fix: a 1/10 replica (sigma 4.2 mV in the whole-LNA tone
   mismatch run, 8 samples at tt).
10. Gm current sigma 6.6 % with a 5 um IBIAS diode. Fix: a 10 um diode at IBIAS = 200 uA (sigma 4.6 %).
11. `wrdata` after an `op` adds the plot's scale as a column. Fix: startup_op.dat is written with `echo`.

## LO generator and core (lna_logen, lna_core; lo and lo_stop benches, schematic)
12. The divider divided by 3 with minimum TSPC latches and L = 1 um keepers: the P-latch could not flip
    before the clock closed. Fix: 2-4x latch devices, L = 2 um keepers.
13. Divider data landed 140-350 ps after the clock edge against a 250 ps window. Fix: the divider clock two
    stages ahead of CLK, and I/Ib at equal depth.
14. Duty swung from 28 % to 17.5 % while tuning the taper: the wrong devices were weakened (a pulse's
    leading edge is the first taper pfet, the second taper nfet and the buffer pfet). Fix: strength set per
    edge.
15. A splitter of two inverters against a transmission gate and one inverter reached 0.03 % and 1 ps at tt
    but 1.5 % and 5 ps at ss_cold (the gate's mid-rail conductance and the unpaired inverter move with
    temperature). A pseudo-differential splitter was worse (2-3.8 %). Replaced by an AC-coupled receiver with
    a replica-biased trip point and an inverter splitter balanced between CLK and CLKB; ss_cold is still
    1.68 % and 5.1 ps (lo bench under signoff), so the systematic budget is open (signoff/pending).
16. A DC-coupled receiver turns its trip-point error into duty error on the 50 ps input edges. Fix: AC
    coupling with replica bias; a ~15 mV offset (280 kohm to VSS) so that a stopped clock resolves to a rail.
17. ngspice stopped at ff_cold: the kit's ff nfet bin for W 5-7 um at L = 0.15 um has a negative u0 at
    -40 C. Fix: no nfet of 5-7 um per device at L = 0.15 um in these cells.
18. The stopped-clock bench's `.meas ... param=` chain failed on its second evaluation under signoff
    ("insertnumber: fails"), voiding the run. Fix: its figures are control-language measures.

## Measurement code (measure/)
19. The drift fit read RF as drift: a 0.2 V tone at f_LO-40 MHz read 4.2 mV. Cause: a moving average
    sampled on a dense grid leaves RF near the LO. Fix: one value per LO period; the tone now reads 0.0003 mV
    and a true 6 mV ramp 6.000 mV.
20. ngspice's first point after `tstart` is a few fs late, which failed the window check. Fix: a tolerance
    of 1e-4 of the window.

## Corners, supply and the drawn core
21. Rejection 18.7 dB at ss_hot (20 dB row), after the three attempts of note 5. Cause: switch resistance at
    85 C and 1.71 V (about 2.2 dB), the MIM's high corner detuning the notch (0.9 dB) and the supply's gate
    drive (1.3 dB). Fix, all at once: nfet_01v8_lvt in both switch banks, SW_L 600 um with 1.5x last
    buffers, C_SH1 20 units (36.4 pF, so the cap-high corners sit on 39.7 MHz) and VSW 0.30 V. Tone bench,
    schematic, with the package and decap of note 23: 28.2 dB at tt, 22.2 dB at ss_hot, 25.4 dB at ss_cold
    and ff_cold; gain 6.9-8.3 dB; 53.1 mW at 1.0 GHz tt (band bench).
22. The first decap cell gave 0.12 pF per device where 8 pF was meant (an AC run of the cell alone). Cause:
    the gate was wired to VSS (kit port order is D G S B). Fix: gate on the supply; 190 pF on VDD and 380 pF
    on VDDLO measured the same way.
23. The IP had no supply decoupling and the benches an ideal VDD. Fix: the package model on every supply
    pin (1 nH and 0.3 ohm; the paddle 0.1 nH and 0.03 ohm on VSS), a separate LO supply pin VDDLO, and
    lna_decap beside the blocks.
24. With VSW behind 50 ohm the loop bench at ss_cold read positive feedback (return ratio -1316 at 1 Hz).
    Cause: a second DC loop, VGP -> main Gm -> RFOUT -> R_F -> RFIN -> RB -> VSW pin -> the OTA's inverting
    input, with a gain of about 0.032 x A_OTA x (R_source / 50 ohm), above 1 at ss_cold. Fix: VSW is a
    low-impedance pin (1 ohm and the pin's package in the benches; PM 104.9 deg at ss_cold), stated with
    the pins.
25. Hand runs of a deck gave other figures than signoff's runs of the same deck. Cause: signoff repeats its
    corner's .param vdd after the deck, and in ngspice 45 the last definition stands (ngbehavior=hsa
    included, a two-line deck shows it); a plain ngspice run takes the deck's own .param vdd = 1.8 instead.
    Fix: hand runs of a signoff deck go through `signoff sim`, which writes the same deck. The model
    bench's own decks drop their .param vdd and keep the corner's.
26. Bias drift in the window at ss_hot: 4.4 mV on the tone bench and 6.65 mV with the blocker (5 mV
    bound). First taken for the operating point, solved with the LO at rest, which put RFIN about 4 mV above
    its running value; `.ic` at VSW on RFIN and RFOUT changed nothing (4.16 mV). The cause is in note 32.
27. DRC failed on the first drawn core (8 errors in the kit's KLayout deck, 48 in Magic's rules): wide
    metal-2 spacing. Cause: a buffer nfet's drain track merged with the gate line into a metal-2 shape wider
    than 3 um, 0.2 um from the BBL track (0.28 um needed). Fix: 0.3 um between the switch tracks.
28. LVS failed first. Cause: the schematic still held the estimated gate-line capacitors, which no layout
    draws. Fix: removed once the extraction carries the gate lines (199 fF on each GLk, 67 fF on each GRk).
29. The extracted core made every bench 15-30 times slower. Cause: Magic extracts one transistor a finger
    (1408 in all). Fix: `layout/merge_fingers.py` joins each device's fingers into one instance (24) for
    kulan_notch's benches (`make layout-pex`, signoff's `extracted` key, checked against the schematic);
    `signoff/lna_core.toml` keeps Magic's per-finger netlist for its own sign-off.
30. With fingers merged the lo bench still took twice the schematic's time. Cause: 48 floating dummy-poly
    nets, each held by a huge resistor. Fix: dummies tied through a poly contact to the tap strips.
31. The extracted core lost 0.6 dB of gain and 2.3 dB of S11 at tt. Cause: 123 fF from RFIN to each BBLk
    through facing metal-1 source and drain strips. Partial fix: metal 1 over three quarters of each strip,
    from its own track's side (93 fF left); the contact strips' coupling remains.
32. The whole-LNA benches failed their 5 mV drift bound under the blocker at ss_hot (6.65 mV, then 5.25 mV
    after the gate-bias change below). Cause: the LO's first, unordered pulses sample RFIN at random phases
    and kick the 40 MHz notch resonators (Q 20, 160 ns), and with the notch on 39.7 MHz the blocker rings
    them up as well; 100 ns after a common start they are still ringing. Fix: the RF sources start 100 ns
    after the LO (the LO runs before any signal, as in a receiver), and the window keeps its 100 ns of
    settling after the tones start (200-400 ns): 0.18 and 2.41 mV. The Gm's gate-bias resistors went from
    5 to 2.5 kohm on the way (RFOUT's recovery from a DC step follows their R C; 4.4 -> 3.4 mV on the tone
    bench at ss_hot).
33. The LO's systematic balance at ss_cold (note 15: 1.68 % and 5.1 ps). Fix in lna_logen: the receiver's
    offset resistor goes to VDD (600 kohm, XIN about 10 mV above the replica's trip point) instead of to
    VSS; the CLK driver's pfet is 2.5 um narrower than CLKB's (37.5 against 40 um); the divider keepers are
    0.42/1 um; the data buffers are twice as wide. lo bench (extracted core, last-buffer pfets 480 and
    160 um; `signoff sim ... lo`, one corner a run): duty spread 0.037, 0.319, 0.353 and 0.403 % and skew
    0.55, 1.02, 1.19 and 0.84 ps at tt, ss_hot, ss_cold and ff_cold; the locked mismatch rows at tt (30
    samples) 0.034-0.870 % and 0.48-2.50 ps.
34. Supply power 60.35 mW at f_LO 1.0 GHz, tt, on the first extracted core (row power: 60 mW; band bench).
    Cause: the extracted gate lines (199 fF on each GLk, 67 fF on each GRk) and the larger taper of note 33;
    ammeters in a copy of the lo circuit at tt gave 14.6 mA into lna_logen and 11.8 mA into lna_core.
    Fix: the last buffers' pfets from 5 to 3.75 times their nfet (SW_L buffer 480 -> 360 um, SW_R buffer
    160 -> 120 um), which takes gate load off the generator's taper. Narrowing the SW_L buffer alone gave
    57.96 mW but raised core_skew from 0.13 to 2.6-3.3 ps: GL rose later than GR, and the skew rows judge
    both banks about one mean; with both buffers at the same ratio core_skew is 0.07-0.18 ps. Figures
    (extracted core, signoff sim): 56.37 mW and gain 6.31 dB at 1.0 GHz tt; rejection 21.57 dB at ss_hot
    (22.48 dB before), S11 -9.0 dB there; lo at tt 0.034 % and 0.47 ps.
35. The project row lo_duty_spread_mm_ss_cold (lo_mm, 30 samples at ss_cold, 1 %) missed: 0.125-1.317 %, 2
    of 30 above. Cause: the splitter. The pattern is even against odd paths (worst sample: 25.97, 24.73,
    25.92, 24.81 %), i.e. CLK's duty at 2 f_LO: in that sample CLK is high 249.1 ps and CLKB 236.6 ps
    (246.1 and 240.3 ps without mismatch), while the paths' own NAND, taper and buffer mismatch adds
    about 0.1 %. Attempt 1: every splitter device (replica, A1-A4, B1-B3, BD, X1, X2) twice as wide: worst
    1.222 % (1 of 30 above) and 3.4 mW more at tt (lo bench 51.2 against 47.8 mW), which the power row
    can't carry; not kept.
36. Attempt 2 on note 35: a duty correction loop in lna_logen. The sense is the LO pulses themselves: SP, the
    mean of LO1, LO3, lp0 and lp2, against SN, the mean of LO0, LO2, lp1 and lp3 (each path at both of its
    taper nodes, so both inputs sit at VDD/2; 18 mV per % of even-against-odd duty), through two RC poles
    into a 5-transistor OTA whose output VC, on a 62 fF integrator with 180 kohm in series, starves a
    pull-down beside A2 and one beside B2. The loop trims drive strength and never a DC level on XIN: with
    the clock stopped VC only goes to a rail. Failures on the way: sensing the CLK/CLKB averages left 0.5 %
    at ss_cold (CLK's average is not the NAND's pulse width); LO0-LO3 alone put the OTA inputs at 0.75 VDD,
    where its mirror node fell onto the tail; a pfet in the trim was off above VC 0.8 V at ss_cold and
    stuck the loop; the start-up excursion (package ringing, 33 mV of XIN drift) ran VC to 1.4-1.6 V and
    left 16 of 30 samples out at 30 ns, mended by starting VC at 0.17 VDD (the integrator split 4:1 to the
    rails) and the 180 kohm proportional path. Figures (extracted core of note 34, signoff sim): lo duty
    spread 0.274, 0.367, 0.440 and 0.230 % and skew 0.35, 0.71, 0.45 and 0.74 ps at tt, ss_hot, ss_cold and
    ff_cold; lo_mm at ss_cold 0.078-0.860 % and 0.38-1.99 ps (30 samples, met); lo_stop at ss_hot 0.012 mV,
    0.36 mA, restart 2.29 ns; 0.32 mW more at tt. Four times the first filter capacitor changed nothing
    (0.294 and 0.443 % at tt and ss_cold): the residual even-against-odd duty is not ripple. Attempt 3:
    the OTA's input pair and mirror at L = 1 um (about twice its gain) gave 0.331 and 0.449 %, and at twice
    the width as well 0.382 and 0.447 %: nor is it the loop's gain. What is left is the gap between the
    sensed taper-node averages and the switch-gate duties; the cell keeps the L = 0.5 um OTA.

## Sweeps (outside CI; extracted core, the cells of notes 33 and 34, the LO before note 36)
37. VSW (`make vsw-sweep`, tone bench, tt and ss_hot): rejection falls about 0.8 dB for each 50 mV of VSW
    while the gain rises 0.35-0.45 dB; at ss_hot 21.57, 20.86, 20.09 and 19.25 dB at 0.30, 0.35, 0.40 and
    0.45 V (26.77-24.43 dB at tt), S11 -9.0 dB at ss_hot throughout, dc_out within 4 mV, drift below 0.7 mV.
    VSW = 0.30 V, the bottom of the range, keeps the most rejection margin; 0.45 V misses the row at ss_hot.
38. Passband (`make passband-sweep`, twelve -50 dBm tones a side, tt and ss_hot): gain 6.80 and 6.77 dB at
    +5 MHz, -3 dB edges at -10.4/+11.1 MHz (tt) and -8.9/+9.6 MHz (ss_hot); notches 26.8 and 23.6 dB below
    the peak at -40 and +40 MHz at tt, 21.5 and 22.5 dB at ss_hot. The edges meet the input-node budget of
    +/-8 MHz at both corners.

## Crossings and whole-LNA start-up (outside CI)
39. Crossings (`make crossings`: ss devices at -40 C and 1.89 V; ff at 85 C and 1.71 V; ss devices with res
    and cap low at 85 C and 1.71 V; ff devices with res and cap high at -40 C and 1.89 V; extracted core).
    gm, loop and startup: gm_budget 97.7-123.1 mS, loop_pm 117-133 deg, bias_start 2.0-3.1 us. tone (the
    final cells): rejection 21.19 dB at the worst (ss devices, passives low) and 24.1-27.9 dB elsewhere,
    gain 6.07-7.55 dB, S11 -9.9 dB at the worst, dc_out 10.3 mV at the most, drift 2.6 mV at the most;
    every row met.
    lo: with the LO before note 36 the systematic duty spread was 0.607 % at ff, 85 C, 1.71 V (0.5 %
    budget; review table R4-3); with the duty correction loop 0.232-0.318 % and skew 0.25-0.97 ps at the
    four crossings, lo_start at most 12.5 ns.
40. Whole-LNA start-up (`make startup-lna`; schematic of every block, lna_logen before note 36, and at
    ss_cold the SW_R buffer pfet still at 160 um, the intermediate step of note 34): both board
    supplies ramp over 1 us, IBIAS from a resistor-referenced PMOS mirror on the board supply (186 uA at
    tt, 132 uA at ss_cold once settled), the clock running from t = 0 and no `.ic`. RFIN, RFOUT and the
    eight baseband nodes are within 5 mV of their settled values (one-LO-period averages) after 4.04 us at
    tt and 3.97 us at ss_cold; the last 1 us holds within 0.05 mV; RFOUT settles 11.4 mV below VSW. Each
    corner took about 77 min of CPU, so the run stays out of CI; bias_start, the locked row, is shown on
    lna_dcloop with lna_gm (startup bench).

## Model (`model/`, the `model` bench; block parameters from the extracted core and the schematics of the others)
41. The first periodically time-varying nodal solution, 24 sidebands, read |Z| at the switch node 2.5 %
    low against trapezoidal integration of the same circuit in time (four paths, 30 ps edges, 40 pF, 2 pF
    and 1 kohm at the shared node; a scratch script). Cause: the sidebands truncate the steps that each
    switch's edges put on the shared node. Fix: 40 sidebands in the bench; at 48 the two agree within
    0.15 % (the unit test holds them to 1 %).
42. R_F is 444 ohm at tt (373-517 ohm over the corners), where the cell's comment and the README said
    about 550 ohm since the first cut. The gm block's `.noise` (4kT over R_F's share) and an operating-point
    check of the resistor agree within 0.1 ohm. Only the comments were wrong: every figure was measured on
    the cell as it is. Fix: the comments.
43. The Gm's noise split with 1 ohm shorts at IN and OUT gave R_F about 20 % too much, because gm times
    1 ohm is not small. Fix: 1 mohm noiseless shorts (ngspice's `noisy=0`).
44. The core's capacitance with path 0 on read 84 fF one way and 207 fF the other between the on switch's
    own pins: next to 0.69 S of conductance Im(Y) is no capacitance. Fix: the model keeps the off state's
    coupling between those two pins and lets the switch's conductance carry the rest; the on state's other
    changes are turned to each path in turn and averaged.
45. The symmetry check of the core's capacitance matrix failed at ss_hot with a 1 % bound: RFIN-BBL0 reads
    102 fF one way and 86 fF the other (the transistor model's charge partition). Fix: the check allows 5 %
    of the entry plus 3 % of sqrt(Cii Cjj).
46. The first model run refused the switch's conductance curve: the off state reads a few nS below zero
    (it is the difference of two currents). Fix: values below zero within 1e-6 of the on conductance are
    taken as zero; anything larger still fails.

## Datasheet sweeps (`make datasheet-sweeps`; extracted core, the cells of this tree)
47. S11 at f_LO 1.0 GHz is -7.29 dB at ss_hot (-8.79 dB at tt), and -8.05 dB at 0.95 GHz at ss_hot, on
    the bench's fixed match (10 nH shunt, 100 pF series); from 0.7 to 0.9 GHz it is -8.96 dB or better at
    both corners. The specification's s11 row is at f_LO 0.9 GHz and is met at every corner. Cause: the
    match resonates below the band (S11 -20.9 dB at 0.7 GHz, tt), so the upper band edge sees the input
    capacitance untuned. Not mended here: the match belongs to the board, and a smaller shunt inductor
    would move every RF figure of the sign-off run. Listed in `signoff/pending` (s11_band_edge) until the
    low-pass match of note 50 mended it.
48. The notch is narrow: 40 MHz below f_LO the switched-LC LNA rejects 26.6 dB at tt against 18.0 dB for
    its switched-C copy, but from 50 to 60 MHz below f_LO it rejects 10.8-14.5 dB, less than the copy's
    19.9-23.5 dB (at +40 MHz 23.5 dB against 15.8 dB). The series resonance of C_SH1 and the package
    inductor is a short only near 40 MHz and an inductive branch above it. No row of the specification
    covers offsets other than -40 MHz; the datasheet's rejection curve shows it.

## CI time
49. `.ci/run` with the model took 2936 s and 365 min of CPU on 8 cores, against the aim of 30 min and
    200 min (the README's Run time). Cause: the machine of that run ran the same benches about twice as
    slowly as the one of the previous CI run (tone bench alone at tt: 4 min 54 s of CPU against about
    2.75 min; lo bench 3 min 45 s against about 1.6 min), and the model bench adds five runs of about
    5-6 min each (four corners and the fault's run at tt; its own tone transient is most of each). The
    fault is held to one corner (row nf_tt) for this reason. Not mended: no bench or row was cut. Open in
    `signoff/pending` (ci_time) until the cuts of note 52.

## LO emission at the RF ports
50. The LO's harmonics left the IP at RFIN 13-17 dB above the receiver spurious-emission limits at the
    antenna ("3GPP TS 36.101, E-UTRA UE radio transmission and reception", Section 7.9: -57 dBm below 1 GHz,
    -47 dBm above). The tone bench's records (extracted core, f_LO 0.9 GHz, no mismatch) gave, into the
    50 ohm source, -33.4, -33.1 and -34.6 dBm at 4, 8 and 12 f_LO, -46.1 dBm at 2 f_LO, -46.2 dBm at
    14 f_LO and -65.4 dBm at f_LO at tt (`measure.tone` now prints these as emis_src_h<k>_dbm).
    Cause, shown in a scratch copy of the lo bench's circuit at tt (f_LO 1.0 GHz, RFIN held at VSW through
    50 ohm, its current recorded over the last five periods): every hand-over from path k to path k+1 draws
    38-42 fC from RFIN within T/8 of the edge, and the switches return it between edges. The four
    hand-overs are alike, so the packets add at 4 f_LO and its multiples (160 uA at 4 f_LO and 163 uA at
    8 f_LO into the 50 ohm), and their small even-against-odd difference (the CLK and CLKB paths) gives
    2 f_LO (27 uA). The packets have one sign at every hand-over, so they are more than the residue of
    two opposite edges that fail to cancel; at the gates the rise is 53 ps and the fall 47 ps (10-90 %),
    and the pulses overlap by 2.8 ps at 0.75 V (VSW plus the threshold) and leave a 5.8 ps gap at VDD/2.
    Equal edges and compensating charge were not tried. The old match (10 nH
    shunt at the board side, 100 pF in series) is a high-pass and handed it to the source: in the model's
    nodal solution a current at RFIN reaches the source 28.0 dB down at 4 f_LO at tt.
    Fix: a low-pass pi match, 4.3 pF shunt at the board side and 8.8 nH in series to RFIN, whose own
    5.6 pF (Gm gates, switch drains, pad) closes the pi; CB (100 pF) still blocks DC. It was sized on the
    model (RFIN is about 44 ohm || 5.6 pF in band at tt), for the worst S11 over 0.7-1.0 GHz at the four
    corners while keeping the rejection at 0.9 GHz and cutting 2 f_LO by at least 6 dB and 4 f_LO by at
    least 20 dB. In the model a current at RFIN now reaches the source 53.3 dB down at 4 f_LO (tt).
    Tone bench (extracted core, `signoff sim ... tone`): at tt gain 7.16 dB (6.83 before), rejection
    27.30 dB (26.64), S11 -18.4 dB (-10.75); at ss_hot 7.19 dB, 22.00 dB (21.46) and -16.1 dB (-8.96).
    Into the source at tt: -65.6 dBm at f_LO, -55.9 at 2 f_LO, -58.3 at 4 f_LO, -70.2 at 8 f_LO,
    -78.9 at 12 f_LO; at ss_hot -71.5, -56.1, -54.6, -67.4 and -78.2 dBm. Into the load the LO's 4 f_LO
    multiples stay at -30 to -36 dBm (printed as load_emission_dbm; the next stage's input filter is
    the place for them). At ss_hot S11 is -9.53 dB at f_LO 0.7 GHz and -10.0 dB at 1.0 GHz, so the upper
    band edge of note 47 is mended too; rejection there is 21.99 and 21.90 dB.
51. The new row lo_emission_flo_mismatch (the tone bench's 8 samples at tt, -57 dBm at f_LO) misses: -54.27,
    -55.81 and -55.57 dBm in samples 3, 5 and 7, against -65.6 dBm without mismatch. f_LO lies in the band,
    so no match can filter it. Cause, read from the same records: the baseband nodes of the four paths settle
    at different DC levels, because each samples RFIN's hand-over waveform over its own window, and the
    switches turn that pattern back into a square wave at RFIN behind their own few ohms. Without mismatch
    the pattern is even against odd (BBL 294.9, 292.1, 295.3, 292.3 mV, the CLK and CLKB paths, whose duties
    differ by 0.27 %), which gives 2 f_LO; mismatch breaks the symmetry of paths 0 and 2 or 1 and 3 (sample
    3: BBL 290.1, 288.2, 291.6, 288.7 mV), which gives f_LO. A 1.5 mV pattern behind the match's source
    impedance accounts for about -53 dBm, close to the -54.3 dBm measured. Attempts, each on the tone bench
    at tt with samples 1-3 (scratch copies of the top cell and the bench):
    - attempt 1, the low-pass match of note 50: sample 3 -54.27 dBm with it and -54.16 dBm on the long deck
      before the CI cuts; the match does not reach f_LO.
    - attempt 2, 5 pF more at RFIN (a plain capacitor in the top cell), the match unchanged: sample 3
      -59.65 dBm and -71.3 dBm without mismatch, but gain 3.44 dB and S11 -5.8 dB (rows gain_0p9 and s11
      missed). Not kept.
    - attempt 3, 3 pF more at RFIN and the pi re-tuned on the model for it (6.2 pF, 7.0 nH): sample 3
      -57.24 dBm, met by 0.24 dB, but gain 5.70 dB and rejection 24.66 dB at tt (7.16 and 27.30 dB
      without it), and the model puts the worst S11 over 0.7-1.0 GHz near -6 dB. 1.46 dB less gain leaves
      too little of the 5 dB gain rows at f_LO 1.0 GHz. Not kept.
    What is left is the LO's path-to-path timing (duty and skew mismatch), which sets the baseband
    offsets; tighter LO matching costs LO power, against the power row's 3.3 mW of margin. The row stays
    in `signoff/pending` with its figure from the CI run.

## CI time
52. The CI run of note 49 took 365 min of CPU against 180. Runs counted from the configurations: tone 12
    (four corners and 8 samples), band 8, block 4 (two transients each), swc 1 (two), model 5 (four corners
    and the fault gm_rf_tenth at tt, each with its own tone transient), lo 38 (four corners, 30 samples at
    tt, and the fault logic_retime_wrong_phase at four corners), lo_mm 30, and the short benches. The
    whole-LNA transients (35, about 4.7 min of CPU each at tt) and the lo runs (38, about 2.6 min) were
    about three quarters of it. Cuts, each held against the deck it replaced, with the same cells and
    match (`signoff sim`, one corner a run):
    - Whole-LNA decks (tone, band, block, swc, and the model's tone transient): `.option reltol=3e-3
      trtol=20` (defaults 1e-3 and 7) in `lna_settled.inc`; the LO started in order by `.ic` at design
      values (divider latches in the state of the clock's first half period, the receiver's input at its
      low rail, the duty loop's integrator and sense nodes at VDD/2), so the tones start with the LO and
      the window is 100-300 ns instead of 200-400 ns. tone at tt: 283 to 135 s of CPU; gain 7.1646 to
      7.1543 dB, rejection 27.304 to 27.297 dB, S11 -18.44 to -18.38 dB, dc_out 3.70 to 3.50 mV, drift
      0.48 to 1.81 mV, lo_emission -55.94 to -56.09 dBm, lo_emission_flo -65.64 to -65.66 dBm. block at tt:
      drop 0.0635 to 0.0571 dB; swc 8.320 to 8.308 dB; band at 1.0 GHz gain 6.348 to 6.350 dB, power 56.70
      to 56.71 mW. The drift grows (3.74 mV at the most, block at ss_cold, against 5 mV): the baseband
      capacitors still settle onto the switches' running offset in the first 100 ns, which the `.ic` at
      VSW does not hold; their running values would come from an earlier run and are not used. Tried and
      not kept: `bypass=1` (gain +0.07 dB, S11 -0.38 dB, emission +1.4 dB), `abstol=1e-10` (no gain),
      a larger step limit (the LO's edges set the step), KLU (no gain), gear (slower).
    - lo: case s0 at a 5 ps step limit (2 ps before); the start cases s1, s2, s3 and late run 28 ns at
      10 ps and write start_*.dat, which measure.lo reads for the start only; duty spread and skew come
      from the settled case s0. 165 to 44 s a run at tt. Held at tt: duty spread 0.2743 to 0.2664 %,
      skew 0.3493 to 0.3463 ps, start 11.142 to 11.141 ns, LO power 44.22 to 44.23 mW. At the other corners
      the worst-of-five figure of the old deck took an unsettled case (late, whose clock runs 5 ns less):
      ss_hot skew 0.709 ps on the old deck against 0.460 ps now (s0 alone 0.446 ps at 2 ps steps), ss_cold
      0.440 to 0.423 % and 0.452 to 0.388 ps, ff_cold 0.230 to 0.219 % and 0.744 to 0.654 ps. Three mismatch
      samples at tt move by 0.02 % and 0.04 ps at the most. `reltol=3e-3` saved 9 % here and was left out.
    - lo_mm and core: 5 ps step limit (2 ps before); lo_mm at tt 29 to 20 s, three samples at ss_cold
      within 0.001 % and 0.015 ps; core at tt 0.109 to 0.110 ps.
    - lo_stop (4 us) stays as it was: a 100 ps step limit moved restart_ns from 2.29 to 3.27 ns.
    The fault logic_retime_wrong_phase still fails lo_skew_sys on the new lo deck (38.4 ps at tt).
    `.ci/run` on a clean clone of d8887b3 with these cuts took 1695 s and 188.3 min of CPU: over 180 min.
    The lo bench's 30 samples still ran the four start cases, which no mismatch row reads (lo_start runs
    at the corners). Fix: the deck reads the kit's mismatch switch (MC_MM_SWITCH, through `.csparam`) and
    a sample runs case s0 alone; three samples at tt gave the same duty spread and skew as before. `.ci/run`
    on a clean clone of c3c6ea4: 1505 s and 169.7 min of CPU (README, Run time). Cutting the core bench
    to 9 ns was tried and not kept: its skew read 0.252 ps against 0.110 ps at 12 ns.
53. lo_start at ss_hot reads 12.70 ns on the new lo deck against 12.47 ns before (limit 20 ns). In cases s1
    and s3 a pulse of gl1 near 13.1 ns lasts 20.0 % of T, the measure's lower bound for a good period, so
    picosecond differences (step size, or the old 40 ns record cut at another length) move the start by
    one or two periods. It comes from the circuit and the 20 % bound, not from the shorter record.

## Datasheet sweeps on the low-pass match (`make datasheet-sweeps`, the decks of note 52)
54. The lower -3 dB edge of the passband at ss_hot moved from -8.9 to -7.5 MHz with the low-pass match of
    note 50 (6.22 dB at -5 MHz and 2.14 dB at -10 MHz against 7.19 dB at +5 MHz, read on the 5 MHz grid),
    short of the input node's budget of a -3 dB passband of at least +/-8 MHz; the upper edge is +9.6 MHz, and at tt -8.9 / +11.2 MHz.
    The switched-C copy moved alike (-7.7 MHz), so the cause is the match's source impedance off the band
    centre, not the notch. No row covers it (the gain rows sit at +5 MHz); open in `signoff/pending`
    (passband_edge). S11 over 0.7-1.0 GHz is -9.5 dB or better at tt and ss_hot, rejection 21.9-22.0 dB
    at ss_hot over the band, and the LO's worst harmonic -51.7 dBm at f_LO 0.7 GHz, ss_hot (2 f_LO).

## High-rejection mode, the model first (`make hr-study`; `model/hr.py` on the model bench's block simulations: extracted core, the other blocks' schematics, 40 sidebands)
55. The high-rejection mode as planned (a Gm gain knob that the bias loop follows, a preset LO overlap, a
    lower VSW; >= 45 dB on either side with at most 4.2 dB less gain at f_LO+5 MHz) is out of reach of this
    design. The reference's mode ("A 0.7 to 1 GHz Switched-LC N-Path LNA Resilient to FDD-LTE
    Self-Interference at >= 40 MHz Offset", Sections II-A and III) cancels, at f_LO -/+ 40 MHz, the Gm's
    current into Z_RF,o against the switched feed-forward through C_S; there C_S and C_SH2 are both 52 pF.
    Here C_S is 5.5 pF against C_SH2's 100 pF (C_S is Miller-multiplied at the input node and sets the
    +5 MHz passband, DR2), and the feed-forward starts at BBLk, the very node that the package inductor
    shorts at 40 MHz. So the Gm's path carries the output at the notch alone. `make hr-study` (the
    `hr_study` bench of `signoff/crossings/kulan_notch_crossings.toml`, four corners, build/hr_study.log)
    printed, as tt / ss_hot / ss_cold / ff_cold:
    - default model: rejection left 26.4 / 22.3 / 24.7 / 25.4 dB, right 25.2 / 23.5 / 26.0 / 21.1 dB
      (the tone bench's transistors: 27.3 / 22.0 / 24.3 / 26.1 dB left);
    - the gm that nulls the output at the notch: s = 0.041 / 0.033 / 0.033 / 0.051 of the Gm's
      transconductance on the left, 0.034-0.046 on the right. That is the null of the Gm's current against
      R_F's own feed-through (gm s = 1/R_F plus the switched path's share), it falls on every frequency
      alike and costs 28-33 dB of gain, so the rejection there stays 11-46 dB: no side-selective null
      exists in the knob's range;
    - the most rejection with the Gm knob alone within 4.2 dB of gain drop (s from 0.5 to 1.5 in 0.05
      steps; the model scales the Gm's transconductance alone, its capacitances and output conductance
      stay): s = 0.6 every time, left 27.1 / 22.9 / 25.4 / 26.3 dB, right 25.8 / 24.0 / 26.5 / 21.8 dB;
      0.4-0.9 dB more than the default mode;
    - LO overlap (each switch pulse stretched at its trailing edge into the next path's, s = 1): 10 ps
      gives +1.2 / +1.0 / +1.1 / -0.8 dB on the left at 0.4-0.7 dB of gain drop; 20 ps gives +1.5 / +1.9 /
      +2.1 / -3.7 dB at 0.8-3.2 dB; 40 ps loses at tt and ff_cold. The same stretch helps at the slow corners
      and hurts at ff_cold, where the gate edges are fastest;
    - every switch's conductance 20 % higher: +1.1 / +1.1 / +0.9 / +0.3 dB left. That is more than a lower
      VSW gives: the core's conductance rises about 8 % per 0.1 V of gate overdrive at tt (its g(V_G)
      curve, before the body effect), and VSW 0.30 V is already the floor of R6-2;
    - one path moved by three sigma of its mismatch at s = 0.6 (C_SH1 by 0.047 %, the kit's cap_mim_m3_1
      term as the simulations use it, 4.7e-3 over the square root of one 30 x 30 um unit, since the m = 20
      copies of an instance share one draw; the duty by 0.45 % of T, a sigma of 0.15 % estimated from the
      lo bench's 30 samples): the rejection moves by 0.004 dB for C_SH1 and 0.16 dB for the duty. Mismatch does not
      limit a notch this shallow; it would limit one at 45 dB, which is what the knob's tolerance would
      have been set from;
    - an added lever, the package node LSHk tied to the output bank's node of the opposite path BBR(k+2)
      (an inverted copy, Q times BBLk's swing at 40 MHz, and small in band) with C_SH1 lower by the same
      capacitance: 4-12 pF with the best s within the drop gives up to 32.3 dB left and 30.5 dB right at
      tt, but at most 22.9 / 25.6 dB at ss_hot and 27.4 / 21.8 dB at ff_cold: the branch that it loads is
      the notch itself.
    Three attempts at the rows' figures (hr_rejection_left and _right >= 45 dB, hr_gain_drop <= 4.2 dB),
    each the best over the Gm knob within the drop, printed by the same run as attempt<n>_<side>_rej_db,
    left / right at tt, ss_hot, ss_cold, ff_cold:
    - attempt 1, the plan's knob alone (the Gm's gain): 27.1 / 25.8, 22.9 / 24.0, 25.4 / 26.5,
      26.3 / 21.8 dB;
    - attempt 2, the reference's three moves together (overlap 20 ps, switches 20 % stronger, the Gm
      knob): 29.2 / 26.4, 25.9 / 27.3, 28.3 / 29.6, 21.1 / 18.0 dB;
    - attempt 3, attempt 2 with 8 pF from LSHk to BBR(k+2): 37.7 / 29.0, 25.1 / 29.5, 27.7 / 33.9,
      20.6 / 17.4 dB.
    The best is 7 dB short of 45 dB at tt, 16-18 dB short at ss_hot and 24 dB short at ff_cold. A
    cancellation deep enough needs a feed-forward as strong as the Gm's path at 40 MHz: C_S near C_SH2, or
    a Gm near 1/R_F, both of which cost 8-30 dB of gain at +5 MHz here. With C_S 85.5 pF and C_SH2 50 pF
    (cs_null_*) the left null sits at s = 0.30 / 0.14 / 0.16 / 0.51 with 12.2 / 17.2 / 16.3 / 8.4 dB of
    gain drop, and is 40.8 dB deep at tt only. So the mode's circuit parts (the HR pin, overlap, knob,
    calibration, mode-change bench and its fault) are not built: no knob of the plan moves the rejection
    by more than about 2 dB, all three together by 3.8 dB at the most and they lose 3-4 dB at ff_cold;
    that is no mode against the default mode's risk and CI's CPU. They stay in `signoff/pending`
    (hr_mode) with these figures. What would reach 45 dB is a change of the default mode's baseband
    network (a C_S comparable to C_SH2 with the passband row moved, or a separate feed-forward from RFIN
    with its own N-path band-stop), a decision beyond this mode.

## The LO at f_LO without mismatch (first runs; extracted core unless stated)
56. The fixed part of the f_LO emission (lo_emission_flo -65.7 dBm at tt, -62.8 dBm at ff_cold, before any
    mismatch sample) is not the layout's: `signoff sim signoff/kulan_notch.toml tone --corner tt,ff_cold
    --samples 0`, and the same with `--schematic`, give -65.66 / -62.76 dBm extracted and -65.74 / -61.75 dBm
    on the schematic core. The baseband nodes' means over the window (read from the runs' tone.dat) repeat
    it: BBL0-BBL2 and BBL1-BBL3 are -0.35 and -0.25 mV at tt (-0.35 and -0.24 on the schematic), BBR0-BBR2
    and BBR1-BBR3 +0.69 and +0.66 mV (+0.74 and +0.63), at ff_cold BBR +1.00 and +0.98 mV (+1.26 and
    +1.05). Both pairs have the same sign: a pattern high on paths 0 and 1 and low on 2 and 3, which is
    the shape of the divider's I output (it falls after path 1's pulse and rises after path 3's). At the
    switch gates (`signoff sim ... lo --corner tt,ff_cold --samples 0`, lo_s0.dat, f_LO 1.0 GHz, crossings
    at VDD/2 and at 0.75 V over the last five periods) paths 0 and 2 match within 0.08 ps on both edges,
    while path 1's pulse ends 0.45-0.52 ps before path 3's at tt and ff_cold on both banks: the end of the
    CLKB paths' pulses coincides with the N-latch's I and IB outputs switching, and those two reach the
    retimers through different buffers (an inverter for I, the always-on transmission gate and an
    inverter for IB). Which of the two, the I-shaped pattern or the 1-3 edge, sets the fixed term, and its
    fix, were not found in these runs (note 57 finds them); a scratch copy of the lo circuit at 0.9 GHz
    with its RFIN and RFOUT held at VSW through 50 ohm did not show the tone bench's BBR pattern (the Gm
    drives RFOUT there).
57. The fixed f_LO term of note 56 came from the retiming gates' data racing the end of their own pulse.
    Runs: a scratch copy of the lo bench's circuit (extracted core, f_LO 1.0 GHz, case s0 run 60 ns at
    2 ps steps, crossings at VDD/2 averaged over the last 19 periods, the retimer's nodes saved) at tt,
    ss_hot and ss_cold. Without the fix, path 3's pulse ended 0.42, 0.30 and 0.44 ps later than path 1's
    (against 500 ps), while paths 0 and 2 matched within 0.10 ps. At tt IB rose 23 ps after CLKB crossed
    VDD/2 (CLKB's fall, which ends path 1's pulse, not yet complete) and I fell 57 ps after it, 15 ps after
    nd1 crossed: path 1's NAND saw its data pfet turn on and its data nfet turn off, and path 3's clock
    nfet's source pulled down, while nd1 was still rising, so path 1's pulse ended early. Path 3's end saw
    its data move 82-92 ps after CLKB; the Q and QB edges came 75-124 ps after CLK. The pulse ends' shift
    is even against odd in time but lands as a 1-3 difference, and the 1-2 hand-over against the 3-0 one
    moves paths 2 and 0 too: hence both pairs with one sign, the I-shaped pattern of note 56. Variants
    (same scratch circuit, tt): the four data pfets as weak holders (0.42/1 um) left 1-3 at -0.09 ps but
    0-2 at -0.17 ps; two more inverters on I and IB alone, -0.05 and -0.07 ps; two more inverters on all
    four data lines, -0.05 and -0.02 ps (ss_hot -0.02 / -0.04, ss_cold -0.05 / -0.00). Tone bench at tt
    (scratch copies with signoff's start-up file), f_LO into the source: -65.66 dBm before, -81.1 dBm with
    the I and IB inverters alone, -87.2 dBm with all four; BBR0-BBR2 and BBR1-BBR3 +0.69 / +0.66 mV before,
    -0.03 / -0.03 mV after. Fix: lna_logen's four data lines each end in two more inverters (2/5 um each;
    DI, DIB, DQ, DQB), about 50 ps at tt, so every data edge comes 73-176 ps after the clock edge that ends
    its pulse at tt, 1.0 GHz (23-124 ps before). The later the data, the closer to the next pulse's start: Q
    now falls 77 ps (tt), 46 ps (ss_hot) and 60 ps (ss_cold) before the next CLK edge at 1.0 GHz. A first
    cut with the first inverter at 1/2.5 um put -91.95 dBm at f_LO at tt but -67.54 dBm at ss_hot, 1.0 GHz
    (`make datasheet-sweeps`; -72.81 dBm before the fix): its data came too near the next start there. At
    2/5 um (scratch tone runs, then the sweeps again) f_LO reads -86.20 dBm at tt and -72.36 dBm at ss_hot,
    1.0 GHz, the worst of the band at both corners. The retimer's output nd dips by at most 0.20-0.23 V
    below its peak outside its pulse at tt, ss_hot and ss_cold, with the fix as without it (the clock's
    coupling). Under signoff (`signoff sim signoff/kulan_notch.toml tone --corner tt`, then ss_hot and
    ff_cold, 8 mismatch samples each, extracted core): lo_emission_flo -86.20 / -84.06 / -85.09 dBm at tt /
    ss_hot / ff_cold (-65.66 / -71.68 / -62.76 before); gain 7.153 / 7.185 / 6.993 dB, rejection 27.30 /
    22.01 / 26.08 dB, S11 -18.37 / -16.11 dB at tt / ss_hot, all as before within 0.02 dB; the band bench's
    power at 1.0 GHz, tt, 57.08 mW (56.71 before). The mismatch samples are a new draw, since the 16 new
    devices take their own random numbers: worst -52.50 dBm at tt (3 of 8 above -57), -53.08 at ss_hot (3 of
    8), -52.80 at ff_cold (3 of 8); note 58 takes up the random part, on runs of the first cut (1/2.5 um),
    whose worst samples read within 0.2 dB of these.
58. The random part of the f_LO emission, after note 57, and why -60 dBm over 8 samples is out of reach
    inside the power row. Runs: scratch copies of the tone bench's runs (extracted core, f_LO 0.9 GHz, the
    eight switch gates saved; the f_LO phasor of the port current over the 200 ns window, gate crossings at
    0.9 V), one bank's last buffer of path 0 weakened by 8 % in its pfet or nfet, four runs a corner solved
    for the phasor per ps of each edge (paths k = 1-3 rotated by -k 90 degrees; checked at tt on path 1's
    start, within 4 %):

    | corner | L start | L end | R start | R end | RFIN / RFOUT folded, pp | L gates' gap at 0.9 / 0.75 V | L rise / fall 10-90 % |
    |---|---|---|---|---|---|---|---|
    | tt | 6.7 uA/ps | 6.2 | 1.0 | 0.5 | 53.0 / 38.2 mV | +5.1 to +6.6 / -3.6 to -2.1 ps | 52.9 / 48.3 ps |
    | ss_hot | 4.3 | 4.4 | 0.7 | 0.4 | 63.9 / 58.5 mV | +13.4 to +17.0 / +2.1 to +5.8 ps | 79.9 / 64.9 ps |
    | ff_cold | 11.2 | 9.6 | 1.5 | 0.6 | 46.6 / 35.2 mV | +0.1 to +1.0 / -6.5 to -5.7 ps | 39.0 / 34.7 ps |

    -57 dBm into the source is 8.9 uA at f_LO and -60 dBm 6.3 uA, so one ps on one input-bank edge is about
    -60 dBm at tt and -56 dBm at ff_cold; 0.1 % of duty (1.1 ps at 0.9 GHz) is as much. The start and end
    phasors lie 74 degrees apart at tt; the input bank carries 90 % of it (the output bank's pattern is
    RFIN's f_LO amplified by the Gm, BBR about -2.2 times BBL in every sample). The mechanism, as estimated
    (not simulated apart): each path's gate couples its switch's overlap and channel charge into RFIN, some
    0.7 pC an edge or 1.8 mA at f_LO a path, which the four phases cancel; a path's edge late by dt leaves
    about omega dt of it. The edges measured in samples 1, 2, 3 and 5 at tt (same runs with the gates
    saved), times these sensitivities, give 75-90 % of each sample's measured phasor, within 10 degrees: the
    rest is not timing, so a proxy row built on the lo bench's edges would read 1-2.5 dB low and fails
    R7-2's 1 dB (not built). Opposite-path edge differences in those samples: 0.55 ps rms on the starts and
    0.71 ps on the ends, 0.39 and 0.50 ps a path. Which stages set them (scratch lo circuit at tt, 10 mV in
    series with one device's gate, times the kit's Vt sigma of that device, 3.356 mV um / sqrt(W L) nfet and
    5.856 mV um pfet): the first taper's pfet 0.21 ps (start), the NAND's clock pfet 0.19 ps (end) and clock
    nfet 0.16 ps (start), the first taper's nfet 0.12 ps (end), the second taper 0.10 / 0.08 ps, the core's
    buffers 0.04-0.05 ps, the data nfet 0.04 ps: 0.29 ps a start and 0.25 ps an end from Vt alone; the
    measured spread is 1.3-2 times that, so other mismatch parameters, or stages not perturbed here, carry
    the rest. Attempts on the random part (tone bench at tt, the same 8 samples, the same draws since only
    widths change):
    - attempt 1, the first taper twice as wide (+1.38 mW of LO at 1.0 GHz in the lo circuit): worst -48.07
      dBm, 4 of 8 above -57 (the first cut of note 57: -52.54, 3 of 8): the pulses came 3 ps wider and the
      NAND drives twice the load. Not kept.
    - attempt 2, a smaller hand-over waveform from equal, simultaneous edges: the first taper's pfet at 44
      um closes the gap at 0.9 V to +0.5 ps; RFIN's hand-over falls from 53.0 to 33.8 mV pp but the
      sensitivity rises 18 % (end edge 6.0 to 7.1 uA/ps) and gain falls 0.30 dB; at 50 and 60 um (8.6 and
      18.8 ps of overlap) 24 and 21 mV pp, +35 % and +23 %, gain 6.37 and 5.22 dB. The other way, 36 and 32
      um (gaps of 13 and 21 ps): -22 % and -46 %, with rejection 26.19 and 24.75 dB at tt (27.30), where
      ss_hot has 2.0 dB of margin. Not kept.
    - attempt 3, the NAND and the first taper twice as wide with the taper's pfet at 1.8x to hold the width
      (+2.62 mW): every sample 2.0-5.6 dB lower, worst -56.11 dBm, 1 of 8 above -57; but the band bench
      reads 59.62 mW at 1.0 GHz (row: 60 mW) and the lo bench at ss_cold 0.504 % of duty spread (row
      lo_duty_spread_sys: 0.5 %), with a 0-2 and 1-3 duty difference of 0.10 and 0.15 % back at ss_cold
      without mismatch. Not kept.
    Why -60 dBm is out of reach in the power row: the worst of 8 samples needs 2.4 times less (14.9 to 6.3
    uA). By area that is 5.8 times every per-path stage (sigma goes as 1/sqrt(W L)); twice the NAND and the
    first taper already cost 2.6 mW of the 2.9 mW left (57.08 mW at 1.0 GHz, tt, with note 57), and the
    second taper has 198 um of gate a path against their 90 um. Cancelling the gate charge (a capacitor from
    each path's inverted gate to RFIN, an estimated 0.35 pF a path) charges 0.35 pF at f_LO four times:
    about 4.5 mW by C V^2 f, and 1.4 pF more at RFIN (note 51: 3-5 pF there cost 1.5-3.7 dB of gain). A loop
    that pairs 0 with 2 and 1 with 3 needs both the start and the end differences of each pair held (two
    phasors 74 degrees apart: four controls) to about 0.1 ps, 0.01 % of duty, below the 0.02 % that R7-1
    sets for its own offset. A wider gap halves the sensitivity only at a rejection cost the slow corner
    does not have. The row stays open with the figures of note 57's design: -52.50 dBm at tt, and on the
    same draw -53.08 and -52.80 dBm at ss_hot and ff_cold (note 57).

## The drawn Gm (`layout/lna_gm.py`; `signoff run signoff/lna_gm.toml`, Magic's C-only extraction)
59. Drawing lna_gm (159.6 x 113.0 um: the NMOS in a p-well inside deep n-well tapped to VBN, the DNW on
    VDD through an n-well ring; the PMOS in its n-well on VBP; 15 MIM units of 30 x 30 um; R_F and the gate
    resistors in poly with shorted dummies on VSS). Failures on the way, each with its fix: duplicate
    contacts where a resistor's guard ring lay on the substrate strip (the rings drawn open on that side);
    psdm.1 between a resistor's implant and its ring's (psdm over the whole ring, groups 1.0 um apart);
    met3 wider than 3 um needing 0.4 um of space (every such gap 0.4 um); licon.9 and psdm.5a on the PMOS
    bars' first contact row (0.235 um from p+ diffusion); licon.15 on every gate bar's first contact row, the
    npc 0.09 um past it where 0.1 is the rule (npc now 0.1 um round every licon on poly; neither Magic, which
    reads no npc from GDS, nor KLayout's sky130A_mr.drc checks it, so `tests/test_layout_gm.py` does); 44
    via2 cuts 0.205 um long where a cut array's corner fell off the 5 nm grid (the array's corner snapped,
    not each edge). Budgets from the geometry
    (the kit's typical sheet and contact resistances, `tests/test_layout_gm.py` on known answers): gate
    1.89 ohm (NMOS) and 1.70 ohm (PMOS) against 2 ohm, source straps 0.071 and 0.048 ohm against 0.2 ohm;
    with the kit's high-resistance corner (res_high__cap_high, which ss_hot and ss_cold take) the NMOS gate
    reads 2.17 ohm, over the budget (open in signoff/pending), the PMOS 1.94 ohm, the straps 0.121 and
    0.082 ohm. Most of the NMOS gate is its fingers' poly (5 um fingers at L = 0.2 um, 1.39 ohm there). The
    extracted Gm's gm within 2 % of the schematic's at every corner (gm_drawn: 107.1 / 97.8 / 119.2 / 120.6
    mS at tt / ss_hot / ss_cold / ff_cold against 108.4 / 99.4 / 121.6 / 121.1, on the first cut).
    In the whole LNA the extracted Gm first cost 0.77 dB of gain (tone bench at tt: 7.15 to 6.38 dB, S11
    -18.4 to -14.8 dB, rejection 27.30 to 26.69 dB). Capacitors removed group by group from the extracted
    netlist (scratch runs): all of them, 7.13 dB; the gates' capacitance to the rails and bodies (gn 139 fF
    to VSS, gp 121 fF, most of it the MIM bottom plates' 103 and 116 fF to the substrate, which the kit's
    MIM model does not hold) 0.37 dB; OUT to the gates (55 fF, times the Miller gain) 0.26 dB; moving the
    plates' 260 fF onto IN instead (as if the MIMs were flipped) 6.41 dB, no better. Fix, as far as it
    went: the drains taken up to a metal 4 sheet over each device, clear of the bottom gate bar, the gate
    buses no taller than the bars, the body ring 0.6 um from the bars: OUT to the gates 40 fF, OUT 192 fF
    in all (214), gain 6.50 dB at tt (0.65 dB under the schematic Gm), rejection 26.79 dB, S11 -15.28 dB.
    Contacting the drains over half the finger cut OUT to 111 fF but a hand estimate of its drain
    resistance, 2.2 ohm a device put into the extracted netlist, cost 0.16 dB, more than the capacitance
    saved; not kept (a C-only extraction cannot show it). OUT's budget of 100 fF inside the cell stays
    open (signoff/pending): about 107 fF of it is the fingers' drain-to-source sidewalls of li and metal 1.
    One tone run at tt (f_LO 0.9 GHz, nominal), run side by side on an idle machine: 103.4 s of CPU with
    the first cut's extracted Gm against 102.7 s with its schematic.
    With the drawn Gm the datasheet's sweeps (`make datasheet-sweeps`, both leaves extracted) read gain
    6.49 / 6.51 dB at +5 MHz and rejection 26.78 / 21.60 dB at -40 MHz at tt / ss_hot, S11 -8.76 / -8.63 dB
    at f_LO 1.0 GHz (-9.96 / -10.00 with the schematic Gm; the match is not re-tuned), and the lower -3 dB
    edge at ss_hot at -8.2 MHz (-7.5 before), inside the +/-8 MHz budget only because the in-band gain fell.
60. The CI run of b441263 (lna_gm's layout key in signoff/kulan_notch.toml) ended SIGNOFF FAIL twice over.
    (a) The model bench stopped: model/blocks.py found R_F's and the gate resistors' noise by their
    schematic names (xrf, xrn, xrp), which the extraction numbers (x21, x27, x132). Fix: the roles come from
    the netlist itself, R_F being the resistor between IN and OUT and a bias resistor the one on VGN or VGP
    (`gm_resistor_roles`, tested on an extraction and on the schematic); with it the model bench at tt
    reads NF 4.94 dB and model_agreement 0.036 dB on the drawn Gm. (b) Tone sample 7 at tt was voided:
    its output DC is 15.3 mV off VSW (the new draw: the extraction's 15 MIM units and 8 resistors take their
    own random numbers), and the bench starts RFIN, RFOUT and the baseband nodes at VSW, so RFIN and the
    input bank's capacitance were still charging through R_F in the window: RFOUT rose 13.2 to 17.2 mV over
    100-275 ns, drift 5.68 mV against DR6's 5 mV. The same sample with 100 ns more settling (400 ns run)
    reads 4.91 mV, too close to the bound to stand, and costs a third more CPU on every tone run. Not fixed
    here: the layout key is taken out of kulan_notch.toml again, so the LNA's rows run on the schematic Gm
    as before, while lna_gm stays drawn and signed off alone; the key waits in signoff/pending
    (lna_gm_in_lna) for a start that settles a sample's own offset, and for the 0.65 dB of gain that the
    drawn Gm's wiring takes. The datasheet's curves are from the schematic Gm again (a new `make
    datasheet-sweeps`), so passband_edge (-7.5 MHz at ss_hot) stays open.

## The RF decks' start (`benches/lna_start.inc`; tone bench at tt, nominal and the 8 samples)
61. Tone sample 7's drift of note 60 was the bench's, not the Gm's. Every RF deck (tone, band, block, swc,
    the passband sweep) started RFIN, RFOUT and the baseband nodes at VSW, but a sample's bias settles at
    its own offset, the main Gm's current against its replica's through R_F and RB, and RB times the
    baseband capacitance is microseconds: at VSW the window caught the first part of that settling in
    every run. Without mismatch the window's dc_out read 3.50 mV, about half of the settled 7.40 mV. Fix:
    an operating point solved first (the LO at rest) gives RFIN's and RFOUT's DC, and the deck's .control
    sets the start to them (op, alterparam vst_in and vst_out, reset, then the run; signoff keeps a sample's
    mismatch across reset). These runs hold the first cut of the drawn Gm (note 59) and the 8.8 nH match;
    the CI run of 25745a6 (the Gm of note 62, the cells of note 63) reads drift 0.87-1.15 mV over the 8
    samples at tt and 3.47 mV at most over every RF run (block with the blocker, ss_hot), against 3.7 mV at
    most before. In sample 7 on that first cut the operating point reads RFIN 335.2 mV and RFOUT
    336.7 mV; from there the window reads dc_out 37.47 mV with drift 1.00 mV (was 15.3 mV and 5.68 mV, still
    rising), and without mismatch 7.38 mV with 1.16 mV (was 3.43 and 1.86 mV). The 8 samples at tt on the
    drawn Gm: drift 1.00-1.35 mV, dc_out -20.9 to 37.5 mV (inside the rows' +/-100 mV; the old start read
    -5.2 to 9.4 mV on the schematic Gm, not settled). The block bench at ss_cold, where the old start
    drifted most (3.7 mV with the blocker): 2.07 mV without and 2.74 mV with it, gain drop 0.049 dB. Gain, rejection and S11 move by 0.03 dB or less at tt
    (schematic Gm: 7.15 to 7.18 dB, 27.30 to 27.25 dB, -18.37 to -18.43 dB). The four tone runs at tt,
    side by side on a shared machine: 110.3 s of CPU (schematic Gm, start at VSW), 105.6 s (schematic,
    settled start), 111.4 s (drawn Gm, VSW), 115.7 s (drawn, settled): within the 5 % that runs side by
    side differ by here. A board re-tune for the drawn Gm's input capacitance was tried and not kept: LM 8.0
    nH in place of 8.8 nH gives 6.68 dB of gain (+0.15) and S11 -19.7 dB at tt, but 0.6 dB less rejection,
    which ss_hot (22.0 dB on the schematic Gm) can't spare; LM 8.4 nH with CM 4.0 or 4.3 pF, and CM 4.0 pF
    alone, were in between or worse.

## The drawn Gm in 2.5 um fingers (`layout/lna_gm.py`; `signoff run signoff/lna_gm.toml`, Magic's C-only extraction)
62. The NMOS gate's 2.17 ohm at the kit's high-resistance corner (note 59) was the 5 um fingers' own poly.
    Each device is now two rows of 2.5 um fingers sharing their poly, with three gate bars (the middle one
    with a licon row for each row's fingers), drains at each row's inner end and sources at its outer end, so
    that drain and source metal never run side by side; both rows' drains go up to one metal 4 sheet over
    the middle bar, and OUT is a metal 4 link from the NMOS sheet over R_F to the PMOS sheet. 159.6 x 113.9
    um. From the geometry (typical / high-resistance values, printed by the script, known-answer tests in
    `tests/test_layout_gm.py`): gate 0.888 / 1.065 ohm (NMOS) and 0.841 / 0.992 ohm (PMOS) against 2 ohm;
    source straps (metal) 0.099 / 0.169 and 0.090 / 0.144 ohm against 0.2 ohm; a new drain figure, li, mcons,
    vias and the sheet from each finger's drain to OUT, 0.331 / 0.473 and 0.328 / 0.437 ohm against the 0.5
    ohm set for it here (0.16 dB of gain for 2.2 ohm, note 59). The licons on the diffusion are the device's
    own contacts and are not in that figure; the script prints them beside it (0.325 ohm NMOS, 0.714 ohm
    PMOS at typical values; with minimum strips the PMOS's can't go much under 0.7 ohm). Failures on the
    way: the first two-row cut put 0.595 ohm in the NMOS drain at the high corner (the sheet spread its
    current to one end only, through 2 mcons and 2 vias a strip; fix: the sources' via2 and metal 3 only
    over their outer 0.85 um, a drain zone of 3 mcons and 3 via1); the source strap then read 0.198 ohm at
    the high corner (two via1 a strip and a 22-cut via3 band; fix: 3 via1 and a 1.2 um band of 33 cuts).
    The schematic says what is drawn (nf 160 and 240, ad/as/pd/ps from 80 / 120 drain and 82 / 122 source
    strips); that put RFOUT 206-311 mV off VSW in the gm bench, because the kit bins its models by finger
    width and lna_dcloop's diode and replica stayed in 5 um fingers (the replica alone changed left the Gm
    13-26 % short of its current); XMD, XMNR and XMPR are now in 2.5 um fingers too, and RFOUT sits 6.5 /
    2.6 / -4.7 / 9.7 mV off VSW at tt / ss_hot / ss_cold / ff_cold. The OTA's tail reference XMB now shares
    XMD's bin and carries 16.0 uA at tt (13.4 uA before; its comment's design value is 20 uA). Hand runs of
    the gm deck without `set ngbehavior=hsa` read 58-81 mV where signoff's read 206-311 mV: signoff's runs
    carry that setting in their .spiceinit, and a hand run must too (benches/gm.sp, README).
    OUT's wiring inside the cell, from the extraction: 192.3 to 150.7 fF, against 100 fF, after three
    recorded attempts: the two-row device with inner drains, 149.3 fF (not kept: the NMOS drain 0.595 ohm);
    a longer drain zone with the sources' metal 3 over their outer 0.85 um only, 154.5 fF; the middle bar's
    metal 2 at its ends only and shorter source metal 2, 150.0 fF, then a taller via3 band and three source
    via1 for the strap, 150.7 fF. Of it 46.6 fF is to the gates (was 40.0: twice the finger ends and drain
    stacks) and 104.2 fF to the rails, bodies and IN. Measured and not kept: wider source strips (-0.5 to
    -0.8 fF a device), the drains collected in metal 3 (+2 fF), metal 4 over the drain zones only (-1.4 fF,
    too resistive), a narrower link (-0.7 fF). Out of reach with this device: the drain strips' li alone,
    facing the sources' li, gives 36.3 fF (NMOS) + 58.1 fF (PMOS) = 94.4 fF, so the wiring above them leaves
    no room under 100 fF; the budget stays open (signoff/pending, gm_out_wiring) with 150.7 fF as its best.
    IN: 21.2 fF (50 fF). gm_drawn on the extraction (XMD at 10 um, before note 63), with the schematic's gm
    in the same decks: 104.09 /
    95.37 / 116.34 / 115.61 mS against 105.46 / 97.67 / 119.87 / 114.82 mS at tt / ss_hot / ss_cold / ff_cold
    (-1.30 / -2.36 / -2.94 / +0.69 %, within 3 % but with 0.06 % to spare at ss_cold): of that about -1.2 to
    -1.4 % is the wiring, the rest the kit's continuous model, which scales a corner's threshold shift with
    each instance's width (signoff's lna_gm extraction keeps every 2.5 um finger an instance; the schematic's
    device is one of 400 um).

## The drawn Gm in the LNA (`signoff sim signoff/kulan_notch.toml`, both drawn leaves extracted, no mismatch)
63. With lna_gm's layout key in the LNA's configuration and the Gm of note 62, the gain fell more than the
    first cut's 0.65 dB at f_LO 0.9 GHz: tone at tt 6.32 dB (7.15 on the 5 um schematic Gm), and at f_LO 1.0
    GHz the band bench read 5.38 dB at tt and 5.08 dB at ff_cold against the 5 dB row (6.35 and 6.14 before),
    S11 -8.6 and -8.3 dB. Two causes: the 2.5 um fingers' model bin gives the Gm 2.7 % (tt) to 5.1 % (ff_cold)
    less gm at the mirror's current, and the drawn gates carry 0.43 pF to the rails and bodies (most of it
    the MIM bottom plates), which the couplers bring to RFIN, so the board's match (tuned to RFIN's 5.6 pF)
    sat low in the band. Fixes, each measured alone at ff_cold, f_LO 1.0 GHz (band bench): lna_dcloop's
    diode XMD 9.5 um in place of 10 um, 6 % more Gm current, +0.15 dB (9 um: +0.30 dB, but 1.5 mW more at tt
    against the power row's 2.3 mW of room); the match's LM 8.4 / 8.2 / 8.0 nH in place of 8.8 nH, +0.24 /
    +0.35 / +0.46 dB, costing rejection at ss_hot (tone bench: 21.66 dB at 8.8 nH, 21.39 at 8.4, 21.08 at
    8.0). Kept: XMD 9.5 um and LM 8.2 nH, which centres S11 on the band at tt (-10.3 dB at 0.7 GHz, -11.1 dB
    at 1.0 GHz). Together: gain at f_LO 1.0 GHz 5.88 dB at tt and 5.59 dB at ff_cold (7.14 and 7.06 at 0.7
    GHz), supply power 58.44 mW at tt, 1.0 GHz (row: 60 mW), rejection 21.16 dB and gain 6.63 dB at ss_hot
    (f_LO 0.9 GHz); loop_pm 110.6-120.6 degrees, bias_start 2.24-3.08 us, the Gm's gm on the LNA's merged
    extraction 107.3 / 99.3 / 122.4 / 116.9 mS at tt / ss_hot / ss_cold / ff_cold. Against the schematic Gm
    with the same XMD (`signoff sim signoff/lna_gm.toml gm` with and without `--schematic`): 108.7 / 100.5 /
    123.8 / 118.6 mS, so the drawn Gm is -1.3 / -1.2 / -1.2 / -1.4 % off it with its fingers merged, and
    -1.3 / -2.3 / -2.8 / +0.6 % in lna_gm.toml's own extraction, where every finger is an instance of 2.5 um
    and the kit's continuous model scales a corner's shift with each instance's width. Since the LNA's gm
    bench (row gm_budget) now simulates the drawn Gm too, the comparison is a bench of lna_gm.toml of its
    own: gmviews (`model/gm_views.py`) runs benches/gm.sp on the extraction and on the schematic at each
    corner, and row gm_drawn_vs_schematic holds their difference within +/-3 % (first run: -1.30 / -2.26 /
    -2.82 / +0.57 %). The datasheet's sweeps on both drawn leaves (`make datasheet-sweeps`, XMD 9.5 um, LM
    8.2 nH): gain at +5 MHz 6.59 / 6.64 dB and rejection at -40 MHz 26.20 / 21.09 dB at tt / ss_hot, the
    lower -3 dB edge at ss_hot -8.3 MHz (inside the +/-8 MHz budget; -7.5 MHz on the schematic Gm with 8.8
    nH, so passband_edge is off the pending list), S11 -10.3 dB or better over the band at tt and -8.4 dB
    at ss_hot, 0.7 GHz, the band's worst now.
64. The CI run of 712699c (both drawn leaves in the LNA's configuration) ended SIGNOFF FAIL on one item:
    the planted fault gm_rf_tenth sized R_F 40 um wide in cells/lna_gm.spice only, and with the Gm drawn
    signoff found build/layout/lna_gm.pex.spice no extraction of the patched cell (XRF 40 um in the
    schematic, 4 um in the layout) and gave nf_tt no value. Every row and the other faults held: spec
    OPEN on lo_emission_flo_mismatch alone (-54.97 dBm in sample 3), lna_core and lna_gm SIGNOFF PASS.
    Fix: the patch makes the same slip in both views (layout/lna_gm.py's RES and the schematic), so LVS of
    the faulty Gm still matches (run on a copy), and the fault rebuilds the copy with `make layout-pex`.
    On that copy the model bench at tt reads NF 9.73 dB against nf_tt's 8 dB; R_F is 44.7 ohm there
    against 444.1 ohm (a .op of the two resistors at tt).
