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
| source and load | 50 ohm; input match off chip: 100 pF DC block, 4.3 pF shunt, 8.8 nH series to RFIN (the bench's low-pass pi) |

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
`signoff/kulan_notch.toml` and `signoff/lna_core.toml`, SIGNOFF PASS for both), as the README's table
gives them. Every whole-LNA row ran Magic's capacitance-only extraction of the drawn lna_core with every
other block as its transistor schematic; the lna_core column says so. The rows nf, oob_iip3 and
model_agreement come from the model bench (see Model below). Gain is from the available source voltage
to the 50 ohm load. Where a row has an `at` sweep, the values are at f_LO 0.7 / 1.0 GHz; otherwise f_LO is
0.9 GHz. Mismatch runs use the kit's fixed seeds.

| row | figure | limit | tt | ss_hot | ss_cold | ff_cold | mismatch (fixed seeds) | lna_core | status |
|---|---|---|---|---|---|---|---|---|---|
| gain_0p9 | tone.gain_db | >= 5 dB | 6.835 | 6.799 | 8.017 | 6.723 |  | extracted | met |
| gain_band | band.gain_db | >= 5 dB | 7.684 / 6.346 | 7.667 / 6.346 | 8.887 / 7.552 | 7.522 / 6.273 |  | extracted | met |
| rejection | tone.rej_db | >= 20 dB | 26.64 | 21.46 | 23.81 | 25.25 |  | extracted | met |
| rejection_mismatch | tone.rej_db | >= 20 dB |  |  |  |  | 26.5..26.9 (8 samples) | extracted | met |
| lc_advantage | swc.advantage_db | >= 3 dB | 8.685 |  |  |  |  | extracted | met |
| blocker | block.gain_drop_db | <= 1 dB | 0.05391 | 0.1022 | 0.055 | 0.05888 |  | extracted | met |
| s11 | tone.s11_db | <= -8 dB | -10.75 | -8.963 | -9.548 | -11.65 |  | extracted | met |
| power | band.power_mw | <= 60 mW | 56.71 |  |  |  |  | extracted | met |
| nf | model.nf_db | <= 8 dB | 4.807 | 4.681 | 4.237 | 4.661 |  | extracted | met |
| oob_iip3 | model.oob_iip3_dbm | >= 15 dBm | 29.34 | 27.32 | 28.14 | 27.63 |  | extracted | met |
| model_agreement | model.gain_error_db | <= 1 dB | 0.03938 | 0.02346 | 0.05682 | 0.1264 |  | extracted | met |
| duty_spread | lo.duty_spread_pct | <= 1 % |  |  |  |  | 0.08932..0.5122 (30 samples) | extracted | met |
| skew | lo.skew_ps | <= 5 ps |  |  |  |  | 0.4067..2.077 (30 samples) | extracted | met |
| bias_start | startup.settle_us | <= 20 us | 2.772 | 3.041 | 3.065 | 2.362 |  | none | met |
| lo_start | lo.start_ns | <= 20 ns | 11.14 | 12.47 | 12.69 | 7.82 |  | extracted | met |
| dc_out | tone.dc_out_mv | >= -100 and <= 100 mV | 3.862 | 1.768 | -1.165 | 6.638 |  | extracted | met |
| clock_stop_current | lo_stop.stop_hi_ma | <= 17 mA |  | 0.3602 |  |  |  | extracted | met |
| clock_restart | lo_stop.restart_ns | <= 20 ns |  | 2.289 |  |  |  | extracted | met |

- rejection is the gain at f_LO + 5 MHz less the gain at f_LO - 40 MHz (two -40 dBm tones); blocker is the
  in-band gain drop under a -5 dBm tone at f_LO - 40 MHz.
- lc_advantage: the rejection less that of the switched-C copy (package inductors shorted, every capacitor
  kept).
- bias_start is lna_dcloop with lna_gm alone (`none`: no lna_core in the bench). The README holds every row,
  the project's own included.

## Curves

All four come from one run of `make datasheet-sweeps` (23 whole-LNA runs of `signoff sim`, logs in
`$(OUT)/datasheet/`) on this tree's cells, benches and extracted core, drawn by `make datasheet-plots`
(`doc/plot_datasheet.py`). Every run held the extracted lna_core with the other blocks as schematics.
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
| switched-LC: gain at +5 MHz | 7.15 dB | 7.19 dB |
| switched-LC: -3 dB edges | -8.9 / +11.2 MHz | -7.5 / +9.6 MHz |
| switched-LC: rejection at -40 MHz | 27.31 dB | 21.95 dB |
| switched-LC: rejection at +40 MHz | 25.00 dB | 23.89 dB |
| switched-C copy: gain at +5 MHz | 7.16 dB | 7.18 dB |
| switched-C copy: rejection at -40 MHz | 18.98 dB | 18.97 dB |
| switched-LC less switched-C at -40 MHz | 8.33 dB | 2.97 dB |

- The passband is nearly the same in both (edges within 0.3 MHz). The notch adds 8.3 dB of rejection at
  -40 MHz at tt. At ss_hot it is shallower and flat (21.8 dB at -35 MHz, 22.0 dB at -40 MHz) and adds
  3.0 dB; review finding DR1 names the causes, the switch resistance at 85 C and 1.71 V and the cap-high
  corner, which puts the resonance at 39.7 MHz.
- The lower -3 dB edge at ss_hot is -7.5 MHz, short of the input node's budget of at least +/-8 MHz
  (-8.9 MHz on the shunt-L, series-C match); it is read on the 5 MHz grid (6.22 dB at -5 MHz, 2.14 dB at -10 MHz). The
  gain rows sit at +5 MHz. Open in `signoff/pending` (passband_edge).
- Past the notch the gain comes back up: at -50 to -60 MHz the switched-LC rejection is 12.0-14.7 dB at tt,
  below the copy's 22.0-24.2 dB. The protection is a notch around f_LO +/- 40 MHz, not a wider stop band.
- The tt rejection at -40 MHz (27.31 dB, -50 dBm tones) agrees with the tone bench's 27.3 dB (-40 dBm).

### Gain and rejection against f_LO

![gain and rejection against f_LO](plots/flo_sweep.png)

The tone bench (`benches/tone.sp`) with `--at flo=0.7e9,...,1.0e9`: -40 dBm tones at f_LO + 5 MHz and
f_LO - 40 MHz, tt and ss_hot.

| f_LO | gain at +5 MHz, tt / ss_hot | rejection at -40 MHz, tt / ss_hot | S11, tt / ss_hot |
|---|---|---|---|
| 0.70 GHz | 7.73 / 7.52 dB | 27.27 / 22.01 dB | -11.91 / -9.54 dB |
| 0.85 GHz | 7.40 / 7.36 dB | 27.21 / 21.97 dB | -22.61 / -16.02 dB |
| 1.00 GHz | 6.35 / 6.50 dB | 27.34 / 21.91 dB | -9.97 / -9.99 dB |

- Gain falls about 1.0-1.4 dB from 0.7 to 1.0 GHz. Rejection is flat over the band (27.2-27.3 dB at tt,
  21.9-22.0 dB at ss_hot).
- The low-pass pi match centres on 0.85 GHz; S11 is -9.5 dB or better over the band at both corners,
  so the upper band edge of the shunt-L, series-C match (-7.29 dB at 1.0 GHz, ss_hot) is mended.

### LO emission at RFIN

![LO emission against f_LO](plots/emission.png)

The same tone runs, from `measure.tone`: the power into the 50 ohm source at f_LO and at every LO harmonic
up to 12.75 GHz, without mismatch. The limits are the receiver spurious-emission limits at the antenna
connector ("3GPP TS 36.101, E-UTRA UE radio transmission and reception", Section 7.9), counting no loss
between the IP and the antenna: -57 dBm below 1 GHz and -47 dBm above.

| f_LO | at f_LO, tt / ss_hot | worst other harmonic, tt / ss_hot |
|---|---|---|
| 0.70 GHz | -67.11 / -72.38 dBm | -54.44 / -51.70 dBm |
| 0.85 GHz | -65.77 / -71.35 dBm | -55.20 / -54.46 dBm |
| 1.00 GHz | -65.25 / -72.81 dBm | -57.37 / -54.67 dBm |

- Each hand-over from one path to the next draws about 40 fC from RFIN. The four hand-overs are alike,
  so the current sits at 4 f_LO and its multiples; the even-against-odd difference of the CLK and CLKB
  paths adds 2 f_LO. The low-pass pi sends it into RFIN's own capacitance: 25 dB less at 4 f_LO than the
  shunt-L, series-C match (design notes 50).
- At f_LO, which lies in the band, mismatch between the paths' timing sets the emission. Over the tone
  bench's 8 mismatch samples it reaches about -54 dBm, above -57 dBm; this row is open (design notes 51).
- Into the 50 ohm load at RFOUT, the 4 f_LO multiples stay at -30 to -36 dBm; the next stage's input
  filter must take them.

## Power split

The band bench at f_LO 1.0 GHz, tt, from `make datasheet-sweeps` (extracted lna_core). `measure.band`
splits the deck's power_mw by pin from the deck's own measures (mean current of each board supply over
100-300 ns, times the board voltage):

| supply pin | what it feeds | power |
|---|---|---|
| VDD | Gm and its bias loop | 12.84 mW |
| VDDLO | LO generator and the last buffers | 43.87 mW |
| total | the row power (<= 60 mW) | 56.71 mW |

The LO side (the generator and the last buffers that switch the gates of SW_L and SW_R at f_LO) takes
77 % of the supply power. Review finding DR4 (`doc/design_review.rst`) is this budget: its fix, the last
buffers' pfets at 3.75 times their nfet (design notes 34), keeps the total at 56.71 mW, the same as the
row power in the signoff run.

## Layout

![lna_core layout](layout_lna_core.png)

The drawn switch core `lna_core` (`layout/lna_core.py`, plotted by `make layout-png`): 117.4 x 70.0 um, the
eight switches (SW_L 600/0.15 um, SW_R 200/0.15 um, nfet_01v8_lvt) with one last buffer each. From
`signoff run signoff/lna_core.toml` (SIGNOFF PASS, the README's run): DRC clean in KLayout's and Magic's
decks, LVS matched, core_skew 0.109 / 0.130 / 0.179 / 0.073 ps at tt / ss_hot / ss_cold / ff_cold (limit
5 ps). The other blocks are not drawn; every figure above simulates this core's extraction.

## Model

The model (`model/`, described in the README) solves the whole LNA on 40 sidebands from block simulations
at the corner: the switch core and the baseband network alone, the Gm on its bias loop, and the LO's gate
waveforms at f_LO 0.9 GHz. The `model` bench runs these simulations, evaluates the model and, in the same
run, simulates the whole LNA on transistors with the tone bench's deck (`benches/tone.sp`). The table comes
from that bench in the CI run above (`python3 doc/model_table.py build/signoff/kulan_notch`).
The transistor lines are the extracted lna_core with the other blocks as schematics; the model lines take
their parameters from the same netlists.

| figure | unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gain at f_LO+5 MHz, model | dB | 6.874 | 6.822 | 8.074 | 6.849 |
| gain at f_LO+5 MHz, transistors | dB | 6.835 | 6.799 | 8.017 | 6.723 |
| model less transistors (row model_agreement, absolute) | dB | 0.03938 | 0.02346 | 0.05682 | 0.1264 |
| gain at f_LO-40 MHz, model | dB | -18.87 | -14.9 | -16.08 | -17.71 |
| gain at f_LO-40 MHz, transistors | dB | -19.81 | -14.66 | -15.79 | -18.53 |
| rejection, model | dB | 25.74 | 21.73 | 24.16 | 24.56 |
| rejection, transistors | dB | 26.64 | 21.46 | 23.81 | 25.25 |
| S11 at f_LO+5 MHz, model | dB | -10.16 | -8.205 | -8.939 | -11.64 |
| S11 at f_LO+5 MHz, transistors | dB | -10.75 | -8.963 | -9.548 | -11.65 |
| NF at f_LO+5 MHz, model (.noise estimate) | dB | 4.807 | 4.681 | 4.237 | 4.661 |
| OOB IIP3, tones at f_LO-40 and -85 MHz, model | dBm | 29.34 | 27.32 | 28.14 | 27.63 |
| gain drop under a -5 dBm blocker at f_LO-40 MHz, model | dB | 0.01735 | 0.02967 | 0.02536 | 0.0227 |
| rejection without C_P, model | dB | 17.44 | 15.75 | 16.93 | 17.93 |
| output noise from the source at f_LO+5 MHz | % | 33.06 | 34.03 | 37.7 | 34.19 |
| ... from the source at the other sidebands | % | 4.393 | 3.789 | 4.718 | 4.994 |
| ... from the Gm (drain and gate bias) | % | 42.13 | 43.77 | 38.32 | 40.82 |
| ... from R_F | % | 6.943 | 6.067 | 6.578 | 8.406 |
| ... from SW_L | % | 11.49 | 10.16 | 10.69 | 9.71 |
| ... from SW_R | % | 0.7654 | 0.9507 | 0.6138 | 0.5925 |
| ... from the match's losses | % | 0.9951 | 1.023 | 1.134 | 1.03 |
| Z_RF of the input bank at f_LO-40 MHz, magnitude (4-path sum) | ohm | 2.178 | 2.943 | 2.319 | 2.832 |
| Z_RF of the output bank at f_LO-40 MHz, magnitude (4-path sum) | ohm | 7.136 | 7.677 | 6.201 | 7.593 |
| SW_L on-resistance | ohm | 1.444 | 2.074 | 1.376 | 0.9954 |
| SW_R on-resistance | ohm | 4.329 | 6.219 | 4.126 | 2.984 |

- In-band gain at f_LO+5 MHz agrees within 0.13 dB at every corner (row model_agreement, 1 dB). At
  f_LO-40 MHz, where the gain is set by Z_RF of both banks and the harmonic terms, the two agree within
  0.94 dB, so the model's rejection is within 0.9 dB of the transistors'.
- NF is a `.noise` estimate: every part's thermal noise is taken at its bias point, the switches' noise is
  modulated by their conductance, and reciprocal mixing (the LO's phase noise) is excluded. Of the output
  noise the source gives 33-38 %. The Gm's drain and gate-bias noise is the largest added share (38-44 %),
  then SW_L (9.7-11.5 %), R_F (6.1-8.4 %) and the source's noise folded from the other sidebands
  (3.8-5.0 %).
- The OOB IIP3 (stretch row, 15 dBm) is high because the two tones at f_LO-40 and f_LO-85 MHz reach the Gm's
  gates only through the low Z_RF of the input bank. The model counts the Gm's third-order term alone, not
  the switches' nor second-order terms fed back through R_F.
- Without C_P (review finding R2-1), the model's rejection falls by 6.0-8.3 dB at every corner. The harmonic
  terms of the 4-path sum (m = 0 among them) then leave BBLk unheld at RF offsets.
- The model's S11 reads 0.0-0.8 dB above the transistors', and its blocker gain drop (0.02-0.03 dB) is
  below the block bench's (0.05-0.10 dB). The model leaves out the Gm's output nonlinearity, the blocker's
  swing at RFOUT and the switches' own nonlinearity.
