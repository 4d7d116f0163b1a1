# kulan-notch datasheet

kulan-notch is a receive low-noise amplifier IP for the FDD-LTE low bands (f_LO 0.7-1.0 GHz) in SKY130,
with 1.8 V devices and MIM capacitors. It is a gain-boosted 4-path N-path LNA with a complementary inverter
Gm, built after "A 0.7 to 1 GHz Switched-LC N-Path LNA Resilient to FDD-LTE Self-Interference at >= 40 MHz
Offset" (Sections II-A to II-C). Each path's input-side baseband capacitor has an in-package inductor in
series, so the LNA passes a narrow band around f_LO and has a notch at f_LO - 40 MHz, where the transmitter's
leakage sits.

## How it works

- Gm (`lna_gm`): an inverter, NMOS 400/0.2 um and PMOS 600/0.15 um, from RFIN to RFOUT; the feedback
  resistor R_F (444 ohm at tt, 373-517 ohm over the corners) sets the input match.
- N-path: four paths driven by 25 % LO pulses T/4 apart. SW_L k samples RFIN onto BBL k, SW_R k samples
  RFOUT onto BBR k, and C_S (5.5 pF) joins the two, so the Gm's gain multiplies it (gain boosting). In band
  the baseband capacitors look open and the Gm sees the source; out of band they short RFIN.
- Notch: C_SH1 (36.4 pF) at each BBL k runs through pin LSH k to a package inductor (396 nH, Q 20), in
  series resonance at 40 MHz. The switches move that short to f_LO +/- 40 MHz at RFIN.
- LO (`lna_logen`, last buffers in `lna_core`): CLK2X at 2 f_LO, AC-coupled, divided by two and retimed into
  four pulses, with a duty correction loop; all of it on its own supply pin VDDLO.
- Bias (`lna_dcloop`): VGN from IBIAS, and VGP from a 1/10 replica of the Gm held at VSW by an OTA; the
  main Gm follows the replica open loop, so RFOUT's DC sits near VSW (DR7).

## Pins

| pin | what |
|---|---|
| RFIN | RF input; DC at VSW through RB (10 kohm) inside |
| RFOUT | RF output; DC within 100 mV of VSW; AC-couple the next stage |
| CLK2X | clock at 2 f_LO, rail to rail; AC-coupled inside |
| IBIAS | bias current into the pin, 200 uA |
| VSW | switch bias, 0.30 V, from a low impedance (about 1 ohm): RB returns the Gm's DC current into it while the replica loop takes it as its reference |
| VBN, VBP | Gm body biases: VSS and VDD |
| LSH0..LSH3 | to the four in-package inductors (396 nH, Q 20 at 40 MHz), each to VSS |
| VDD | supply of the Gm and its bias loop, 1.8 V +/- 5 % |
| VDDLO | supply of the LO generator and the last buffers, 1.8 V +/- 5 %; a pin of its own, so the LO's edge currents stay off VDD |
| VSS | ground, the exposed paddle |

## Operating conditions

| item | value |
|---|---|
| f_LO | 0.7-1.0 GHz (CLK2X 1.4-2.0 GHz) |
| supplies VDD, VDDLO | 1.71-1.89 V |
| temperature | -40 to 85 C |
| IBIAS, VSW | 200 uA, 0.30 V |
| source and load | 50 ohm; input match off chip: 100 pF DC block, 4.3 pF shunt, 8.2 nH series, with a Q of 30 or more at 0.9 GHz (the figures here are for Q 30 and capacitors of Q 100), to RFIN (the bench's low-pass pi) |

The figures below are at the bench of `benches/lna_bench.inc` and `benches/package.inc`: the match above,
0.3 pF and 0.2 pF pads, a DC block and 50 ohm at RFOUT, 1 nH and 0.3 ohm on each supply pin, VSW 0.30 V
behind 1 ohm, CLK2X with 50 ps edges behind 100 ohm. Corners of the locked limits file:

| corner | devices | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_hot | ss | 1.71 V | 85 C | high |
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_cold | ff | 1.89 V | -40 C | low |

## Results by corner

From the CI run that the README's Results section describes (`.ci/run` on a clean clone: `signoff run` on
`signoff/kulan_notch.toml`, `signoff/lna_core.toml` and `signoff/lna_gm.toml`: SIGNOFF PASS for lna_core and
lna_gm, SIGNOFF OPEN for kulan_notch with one open row, lo_emission_flo_mismatch), as the README's table
gives them. Every whole-LNA row ran Magic's capacitance-only extraction of both drawn leaves, lna_core and
lna_gm, with every other block as its transistor schematic; the column "lna_core / lna_gm" says so. The
rows nf, oob_iip3 and model_agreement come from the model bench (see Model below). Gain is from the
available source voltage to the 50 ohm load. Where a row has an `at` sweep, the values are at f_LO 0.7 / 1.0
GHz; otherwise f_LO is 0.9 GHz. Mismatch runs use the kit's fixed seeds.

| row | figure | limit | tt | ss_hot | ss_cold | ff_cold | mismatch (fixed seeds) | lna_core / lna_gm | status |
|---|---|---|---|---|---|---|---|---|---|
| function_gain | tone.gain_db | >= 5 dB | 6.599 |  |  |  |  | extracted / extracted | met |
| function_rejection | tone.rej_db | >= 20 dB | 26.24 |  |  |  |  | extracted / extracted | met |
| gain_0p9 | tone.gain_db | >= 5 dB | 6.599 | 6.634 | 7.8 | 6.371 |  | extracted / extracted | met |
| gain_band | band.gain_db | >= 5 dB | 7.138 / 5.885 | 6.933 / 6.09 | 8.266 / 7.13 | 7.056 / 5.591 |  | extracted / extracted | met |
| rejection | tone.rej_db | >= 20 dB | 26.24 | 21.16 | 23.53 | 25.2 |  | extracted / extracted | met |
| lc_advantage | swc.advantage_db | >= 3 dB | 8.315 |  |  |  |  | extracted / extracted | met |
| blocker | block.gain_drop_db | <= 1 dB | 0.04738 | 0.09578 | 0.04685 | 0.05811 |  | extracted / extracted | met |
| s11 | tone.s11_db | <= -8 dB | -18.41 | -14.63 | -15.64 | -19.27 |  | extracted / extracted | met |
| nf | model.nf_db | <= 8 dB | 4.812 | 4.667 | 4.233 | 4.724 |  | extracted / extracted | met |
| power | band.power_mw | <= 60 mW | 58.44 |  |  |  |  | extracted / extracted | met |
| oob_iip3 | model.oob_iip3_dbm | >= 15 dBm | 30.37 | 27.8 | 28.86 | 28.88 |  | extracted / extracted | met |
| model_agreement | model.gain_error_db | <= 1 dB | 0.002546 | 0.007572 | 0.07336 | 0.06956 |  | extracted / extracted | met |
| duty_spread | lo.duty_spread_pct | <= 1 % |  |  |  |  | 0.09987..0.5065 (30 samples) | extracted / none | met |
| skew | lo.skew_ps | <= 5 ps |  |  |  |  | 0.5713..1.886 (30 samples) | extracted / none | met |
| rejection_mismatch | tone.rej_db | >= 20 dB |  |  |  |  | 25.7..26.5 (8 samples) | extracted / extracted | met |
| loop_pm | loop.pm_deg | >= 45 deg | 118 | 116.4 | 110.6 | 120.6 |  | none / extracted | met |
| bias_start | startup.settle_us | <= 20 us | 2.736 | 3.08 | 2.844 | 2.237 |  | none / extracted | met |
| lo_start | lo.start_ns | <= 20 ns | 11.14 | 13.94 | 12.68 | 7.815 |  | extracted / none | met |
| gm_budget | gm.gm_ms | >= 90 mS | 107.3 | 99.35 | 122.4 | 116.9 |  | none / extracted | met |
| dc_out | tone.dc_out_mv | >= -100 and <= 100 mV | 6.935 | 2.659 | -4.56 | 10.48 |  | extracted / extracted | met |
| dc_out_mismatch | tone.dc_out_mv | >= -100 and <= 100 mV |  |  |  |  | -17.31..44.81 (8 samples) | extracted / extracted | met |
| lo_emission_flo | tone.lo_emission_flo_dbm | <= -57 dBm | -86.41 | -84.6 | -85.7 | -85.02 |  | extracted / extracted | met |
| lo_emission | tone.lo_emission_dbm | <= -47 dBm | -57.57 | -54.13 | -56.41 | -60.84 |  | extracted / extracted | met |
| lo_emission_flo_mismatch | tone.lo_emission_flo_dbm | <= -57 dBm |  |  |  |  | -70..-54.97 (8 samples) | extracted / extracted | missed at tt mismatch |
| lo_emission_mismatch | tone.lo_emission_dbm | <= -47 dBm |  |  |  |  | -58.39..-53.72 (8 samples) | extracted / extracted | met |
| clock_stop_rails | lo_stop.stop_hi_gate_max_mv | <= 50 mV |  | 0.01186 |  |  |  | extracted / none | met |
| clock_stop_rails_low | lo_stop.stop_lo_gate_max_mv | <= 50 mV |  | 0.01186 |  |  |  | extracted / none | met |
| clock_stop_current | lo_stop.stop_hi_ma | <= 17 mA |  | 0.3602 |  |  |  | extracted / none | met |
| clock_stop_current_low | lo_stop.stop_lo_ma | <= 17 mA |  | 0.3602 |  |  |  | extracted / none | met |
| clock_restart | lo_stop.restart_ns | <= 20 ns |  | 2.283 |  |  |  | extracted / none | met |
| lo_duty_spread_sys | lo.duty_spread_pct | <= 0.5 % | 0.2338 | 0.3473 | 0.4093 | 0.1869 |  | extracted / none | met |
| lo_skew_sys | lo.skew_ps | <= 2.5 ps | 0.3867 | 0.6082 | 0.4932 | 0.6965 |  | extracted / none | met |
| lo_duty_spread_mm_ss_cold | lo_mm.duty_spread_pct | <= 1 % |  |  |  |  | 0.08324..0.9163 (30 samples) | extracted / none | met |
| lo_skew_mm_ss_cold | lo_mm.skew_ps | <= 5 ps |  |  |  |  | 0.6878..2.158 (30 samples) | extracted / none | met |
| nf_tt | model.nf_db | <= 8 dB | 4.812 |  |  |  |  | extracted / extracted | met |

- Over the stated ranges the gain at f_LO 1.0 GHz is least at fast devices, 85 C and 1.71 V, which is not
  among these four corners.
- rejection is the gain at f_LO + 5 MHz less the gain at f_LO - 40 MHz (two -40 dBm tones); blocker is the
  in-band gain drop under a -5 dBm tone at f_LO - 40 MHz.
- lc_advantage: the rejection less that of the switched-C copy (package inductors shorted, every capacitor
  kept).
- bias_start is lna_dcloop with lna_gm alone (`none`: no lna_core in the bench). The README holds every row,
  the project's own included.

## Curves

All four come from one run of `make datasheet-sweeps` (23 whole-LNA runs of `signoff sim`, logs in
`$(OUT)/datasheet/`) on this tree's cells, benches and both drawn leaves' extractions, drawn by `make
datasheet-plots` (`doc/plot_datasheet.py`). Every run held the extracted lna_core and lna_gm with the other
blocks as schematics.
`doc/plots/README.md`, written by the generator, lists each plot's run and the figures below.

### Gain and rejection against the RF offset

![gain against offset](plots/passband_gain.png)

![rejection against offset](plots/passband_rejection.png)

The passband deck (`benches/sweep_passband.sp`, bench `passband` of
`signoff/crossings/kulan_notch_crossings.toml`): f_LO 0.9 GHz, twelve -50 dBm tones at 5 to 60 MHz on one
side of f_LO a run, tt and ss_hot. The switched-C copy is the same deck with `--at lpkg=1e-12 --at
rpkg=1e-3`, as the swc bench does. Rejection at an offset is the gain at +5 MHz less the gain there.

| figure | tt | ss_hot |
|---|---|---|
| switched-LC: gain at +5 MHz | 6.59 dB | 6.64 dB |
| switched-LC: -3 dB edges | -9.9 / +11.5 MHz | -8.3 / +9.9 MHz |
| switched-LC: rejection at -40 MHz | 26.20 dB | 21.09 dB |
| switched-LC: rejection at +40 MHz | 23.95 dB | 22.98 dB |
| switched-C copy: gain at +5 MHz | 6.61 dB | 6.65 dB |
| switched-C copy: -3 dB edges | -10.3 / +11.6 MHz | -8.6 / +10.1 MHz |
| switched-C copy: rejection at -40 MHz | 17.90 dB | 17.88 dB |
| switched-LC less switched-C at -40 MHz | 8.30 dB | 3.21 dB |

- The passband is nearly the same in both (edges within 0.4 MHz). The notch adds 8.3 dB of rejection at
  -40 MHz at tt. At ss_hot it is shallower and flat (21.07 dB at -35 MHz, 21.09 dB at -40 MHz) and adds
  3.2 dB; review finding DR1 names the causes, the switch resistance at 85 C and 1.71 V and the cap-high
  corner, which puts the resonance at 39.7 MHz.
- The lower -3 dB edge at ss_hot is -8.3 MHz, inside the input node's budget of at least +/-8 MHz; it is
  read on the 5 MHz grid against the gain at +5 MHz (6.64 dB; 6.15 dB at -5 MHz, 2.38 dB at -10 MHz). On
  the schematic Gm with the 8.8 nH match it read -7.5 MHz (7.19 dB at +5 MHz, 6.22 at -5, 2.14 at -10): the
  drawn Gm and the re-tuned match (design notes 63) flatten the response about f_LO by lowering the gain
  at +5 MHz more than beside it. The gain rows sit at +5 MHz.
- Past the notch the gain comes back up: at -50 to -60 MHz the switched-LC rejection is 11.6-14.1 dB at tt,
  below the copy's 20.9-23.1 dB. The protection is a notch around f_LO +/- 40 MHz, not a wider stop band.
- The tt rejection at -40 MHz (26.20 dB, -50 dBm tones) agrees with the tone bench's 26.24 dB (-40 dBm).

### Gain and rejection against f_LO

![gain and rejection against f_LO](plots/flo_sweep.png)

The tone bench (`benches/tone.sp`) with `--at flo=0.7e9,...,1.0e9`: -40 dBm tones at f_LO + 5 MHz and
f_LO - 40 MHz, tt and ss_hot.

| f_LO | gain at +5 MHz, tt / ss_hot | rejection at -40 MHz, tt / ss_hot | S11, tt / ss_hot |
|---|---|---|---|
| 0.70 GHz | 7.14 / 6.93 dB | 26.46 / 21.38 dB | -10.34 / -8.43 dB |
| 0.85 GHz | 6.82 / 6.78 dB | 26.20 / 21.16 dB | -17.90 / -13.43 dB |
| 1.00 GHz | 5.88 / 6.09 dB | 26.24 / 21.06 dB | -11.14 / -10.85 dB |

- Gain falls about 0.8-1.3 dB from 0.7 to 1.0 GHz. Rejection is flat over the band (26.2-26.5 dB at tt,
  21.1-21.4 dB at ss_hot).
- The low-pass pi match (LM 8.2 nH) centres on 0.9 GHz at tt; S11 is -10.3 dB or better over the band at
  tt and -8.4 dB or better at ss_hot, whose worst is now the band's low end (0.7 GHz). With the 8.8 nH of
  the schematic Gm the drawn Gm's gate capacitance left S11 at -8.6 dB at 1.0 GHz (design notes 63).

### LO emission at RFIN

![LO emission against f_LO](plots/emission.png)

The same tone runs, from `measure.tone`: the power into the 50 ohm source at f_LO and at every LO harmonic
up to 12.75 GHz, without mismatch. The limits are the receiver spurious-emission limits at the antenna
connector ("3GPP TS 36.101, E-UTRA UE radio transmission and reception", Section 7.9), counting no loss
between the IP and the antenna: -57 dBm below 1 GHz and -47 dBm above.

| f_LO | at f_LO, tt / ss_hot | worst other harmonic, tt / ss_hot |
|---|---|---|
| 0.70 GHz | -89.06 / -93.14 dBm | -55.83 / -52.35 dBm |
| 0.85 GHz | -90.17 / -89.37 dBm | -56.79 / -53.98 dBm |
| 1.00 GHz | -89.37 / -72.96 dBm | -58.32 / -54.10 dBm |

- Each hand-over from one path to the next draws about 40 fC from RFIN. The four hand-overs are alike,
  so the current sits at 4 f_LO and its multiples; the even-against-odd difference of the CLK and CLKB
  paths adds 2 f_LO. The low-pass pi sends it into RFIN's own capacitance: 25 dB less at 4 f_LO than the
  shunt-L, series-C match (design notes 50).
- At f_LO, which lies in the band, the nominal figure is small since the retimers' data no longer race the
  ends of their own pulses (design notes 57); it rises toward 1.0 GHz at ss_hot, where the data come
  close to the next pulse's start. Mismatch between the paths' edges sets the emission at f_LO: over the
  tone bench's 8 mismatch samples it reaches -54.97 dBm (2 of 8 above -57 dBm); this row is open, out of reach
  inside the power row (design notes 58).
- Into the 50 ohm load at RFOUT, the 4 f_LO multiples stay at -30 to -36 dBm; the next stage's input
  filter must take them.

## Power split

The band bench at f_LO 1.0 GHz, tt, from `make datasheet-sweeps` (extracted lna_core and lna_gm). `measure.band`
splits the deck's power_mw by pin from the deck's own measures (mean current of each board supply over
100-300 ns, times the board voltage):

| supply pin | what it feeds | power |
|---|---|---|
| VDD | Gm and its bias loop | 14.21 mW |
| VDDLO | LO generator and the last buffers | 44.23 mW |
| total | the row power (<= 60 mW) | 58.44 mW |

The LO side (the generator and the last buffers that switch the gates of SW_L and SW_R at f_LO) takes 76 %
of the supply power. Review finding DR4 (`doc/design_review.rst`) is this budget: its fix, the last buffers'
pfets at 3.75 times their nfet (design notes 34), keeps the total under 60 mW; the retimers' data delays of
design notes 57 add about 0.3 mW, and VDD's 14.21 mW (12.84 mW before the Gm was drawn) carries the Gm's
extra current from its 2.5 um fingers' model bin and from XMD at 9.5 um (design notes 62-63).

## Layout

![lna_core layout](layout_lna_core.png)

The drawn switch core `lna_core` (`layout/lna_core.py`, plotted by `make layout-png`): 117.4 x 70.0 um, the
eight switches (SW_L 600/0.15 um, SW_R 200/0.15 um, nfet_01v8_lvt) with one last buffer each. From
`signoff run signoff/lna_core.toml` (SIGNOFF PASS, the README's run): DRC clean in KLayout's sky130A_mr.drc and
Magic's decks, LVS matched, core_skew 0.110 / 0.131 / 0.179 / 0.075 ps at tt / ss_hot / ss_cold / ff_cold (limit
5 ps).

![lna_gm layout](layout_lna_gm.png)

The drawn Gm `lna_gm` (`layout/lna_gm.py`, plotted by `make layout-png`): 159.6 x 113.9 um. The NMOS (400/0.2
um, 160 fingers of 2.5 um in two rows) sits in a p-well inside deep n-well, tapped to VBN, the deep n-well on
VDD through an n-well ring; the PMOS (600/0.15 um, 240 fingers of 2.5 um in two rows) in its n-well on VBP;
each device's three gate bars strap every finger from both ends, the drains meet in a metal 4 sheet over
the middle bar and OUT links the two sheets; the 15 MIM units of the gate couplers above, their top plates
(metal 4) on IN, their bottom plates on the gates; R_F and the gate resistors in poly with shorted dummies.
From the drawn geometry (printed by the script, with the kit's typical / high-resistance values): gate
resistance 0.888 / 1.065 ohm (NMOS) and 0.841 / 0.992 ohm (PMOS), budget 2 ohm; source straps 0.099 /
0.169 and 0.090 / 0.144 ohm (0.2 ohm); drain wiring 0.331 / 0.473 and 0.328 / 0.437 ohm (0.5 ohm). Wiring
capacitance inside the cell, from Magic's extraction: IN 21.2 fF (budget 50 fF), OUT 150.7 fF (budget 100
fF, out of reach with this device: the drain strips' li alone gives 94.4 fF; open, design notes 62). Every
whole-LNA figure above simulates the extractions of both drawn leaves, lna_core and lna_gm, fingers merged;
against the Gm's schematic the drawn Gm reads 0.6-0.7 dB less gain at f_LO 0.9 GHz, tt (6.60 against 7.28
dB side by side, design notes 63), most of it its gates' capacitance at RFIN.

Views for integration (README, Views): the subcircuits in `cells/`, the symbol `xschem/kulan_notch.sym`,
and from `make layout` the GDS and LEF abstract of each drawn leaf.

## Model

The model (`model/`, described in the README) solves the whole LNA on 40 sidebands from block simulations
at the corner: the switch core and the baseband network alone, the Gm on its bias loop, and the LO's gate
waveforms at f_LO 0.9 GHz. The `model` bench runs these simulations, evaluates the model and, in the same
run, simulates the whole LNA on transistors with the tone bench's deck (`benches/tone.sp`). The table comes
from that bench in the CI run above (`python3 doc/model_table.py build/signoff/kulan_notch`).
The transistor lines are the extracted lna_core and lna_gm with the other blocks as schematics; the model lines take
their parameters from the same netlists.

| figure | unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gain at f_LO+5 MHz, model | dB | 6.596 | 6.627 | 7.874 | 6.441 |
| gain at f_LO+5 MHz, transistors | dB | 6.599 | 6.634 | 7.8 | 6.371 |
| model less transistors (row model_agreement, absolute) | dB | 0.002546 | 0.007572 | 0.07336 | 0.06956 |
| gain at f_LO-40 MHz, model | dB | -18.78 | -14.79 | -15.91 | -17.95 |
| gain at f_LO-40 MHz, transistors | dB | -19.64 | -14.53 | -15.73 | -18.83 |
| rejection, model | dB | 25.38 | 21.41 | 23.78 | 24.39 |
| rejection, transistors | dB | 26.24 | 21.16 | 23.53 | 25.2 |
| S11 at f_LO+5 MHz, model | dB | -17.49 | -13.37 | -14.8 | -20.51 |
| S11 at f_LO+5 MHz, transistors | dB | -18.41 | -14.63 | -15.64 | -19.27 |
| NF at f_LO+5 MHz, model (.noise estimate) | dB | 4.812 | 4.667 | 4.233 | 4.724 |
| OOB IIP3, tones at f_LO-40 and -85 MHz, model | dBm | 30.37 | 27.8 | 28.86 | 28.88 |
| gain drop under a -5 dBm blocker at f_LO-40 MHz, model | dB | 0.01287 | 0.02516 | 0.02015 | 0.01607 |
| rejection without C_P, model | dB | 16.84 | 15.22 | 16.31 | 17.48 |
| output noise from the source at f_LO+5 MHz | % | 33.02 | 34.14 | 37.73 | 33.69 |
| ... from the source at the other sidebands | % | 0.03124 | 0.03066 | 0.03445 | 0.0326 |
| ... from the Gm (drain and gate bias) | % | 41.52 | 42.01 | 37.45 | 42.17 |
| ... from R_F | % | 7.293 | 6.397 | 6.898 | 8.755 |
| ... from SW_L | % | 13.88 | 12.95 | 13.34 | 11.11 |
| ... from SW_R | % | 0.936 | 1.049 | 0.737 | 0.8128 |
| ... from the match's losses | % | 3.1 | 3.203 | 3.541 | 3.163 |
| Z_RF of the input bank at f_LO-40 MHz, magnitude (4-path sum) | ohm | 2.178 | 2.942 | 2.319 | 2.832 |
| Z_RF of the output bank at f_LO-40 MHz, magnitude (4-path sum) | ohm | 7.135 | 7.675 | 6.202 | 7.592 |
| SW_L on-resistance | ohm | 1.444 | 2.074 | 1.376 | 0.9954 |
| SW_R on-resistance | ohm | 4.329 | 6.219 | 4.126 | 2.984 |

- In-band gain at f_LO+5 MHz agrees within 0.08 dB at every corner (row model_agreement, 1 dB). At
  f_LO-40 MHz, where the gain is set by Z_RF of both banks and the harmonic terms, the two agree within
  0.88 dB, so the model's rejection is within 0.86 dB of the transistors'.
- NF is a `.noise` estimate: every part's thermal noise is taken at its bias point, the switches' noise is
  modulated by their conductance, and reciprocal mixing (the LO's phase noise) is excluded. Of the output
  noise the source gives 33-38 %. The Gm's drain and gate-bias noise is the largest added share (37-42 %),
  then SW_L (11.1-13.9 %), R_F (6.4-8.8 %) and the match's losses (3.1-3.5 %, the series inductor's Q of
  30). The low-pass match keeps the source's noise at the other sidebands out (0.03-0.04 %, against
  3.8-5.0 % on the shunt-L, series-C match).
  The source's noise is taken at the corner's temperature, not at 290 K, so the 85 C figure reads low and
  the -40 C figures high.
- The OOB IIP3 (stretch row, 15 dBm) is high because the two tones at f_LO-40 and f_LO-85 MHz reach the Gm's
  gates only through the low Z_RF of the input bank. The model counts the Gm's third-order term alone, not
  the switches' nor second-order terms fed back through R_F, so the model's OOB IIP3 is an upper bound; no
  two-tone run is made on the transistors.
- Without C_P (review finding R2-1), the model's rejection falls by 6.2-8.5 dB at every corner. The harmonic
  terms of the 4-path sum (m = 0 among them) then leave BBLk unheld at RF offsets.
- The model's S11 reads within 1.3 dB of the transistors' (at -13 to -21 dB small impedance differences
  read large), and its blocker gain drop (0.013-0.025 dB) is below the block bench's (0.047-0.096 dB).
  The model leaves out the Gm's output nonlinearity, the blocker's swing at RFOUT and the switches' own
  nonlinearity.
