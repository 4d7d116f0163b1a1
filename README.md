# kulan-notch

kulan-notch is a receive low-noise amplifier IP for FDD-LTE low bands (0.7-1.0 GHz) in SKY130, with 1.8 V
devices and MIM capacitors. It is a gain-boosted 4-path N-path LNA with a complementary inverter Gm. Each
input-side baseband capacitor C_SH1 has an in-package inductor in series, resonant at 40 MHz; the input
switches move that short to f_LO +/- 40 MHz, so the transmit leakage 40 MHz below the LO meets a notch at
RFIN. The design follows "A 0.7 to 1 GHz Switched-LC N-Path LNA Resilient to FDD-LTE Self-Interference at >=
40 MHz Offset" (Sections II-A to II-C). Every block is a hand-written transistor netlist in `cells/`; the
switch core `lna_core` and the Gm `lna_gm` are also drawn (`layout/lna_core.py`, `layout/lna_gm.py`); every
bench that holds either simulates its extraction. A Python model (`model/`) takes its parameters
from simulations of the blocks at each corner and gives the noise figure, the out-of-band IIP3 and the gain
against the transistors. The datasheet is `doc/datasheet.md`.

## Block diagram

```
 50 ohm --[low-pass match: 4.3 pF, 8.2 nH]----- RFIN --+---[ lna_gm: inverter Gm, R_F 444 ohm ]---+-- RFOUT --[DC block]-- 50 ohm
                                          RB to VSW   |     ^ VGN (IBIAS mirror)  ^ VGP (DC loop)  |
                                                      +--[SW_L k]-- BBLk --C_SH1k (36.4 pF)-- LSHk --(package 396 nH, Q 20)-- VSS
                                                      |              |-- C_Pk (40 pF) -- VSS
                                                      |             C_Sk (5.5 pF)
                                                      |              |
                                                      |             BBRk --C_SH2k (100 pF)-- VSS
                                                      |              +------------[SW_R k]-------------+
 CLK2X --[ lna_logen (VDDLO): AC-coupled receiver, CLK/CLKB splitter, TSPC /2, 4 NAND retimers, taper ]-- LO0..3 (active low)
       --[ last buffers in lna_core (VDDLO) ]-- gates of SW_L k (600/0.15 um) and SW_R k (200/0.15 um), low Vt, 25 % pulses, T/4 apart
 IBIAS, VSW --[ lna_dcloop: IBIAS diode, 1/10 Gm replica, 5-transistor OTA ]-- VGN, VGP          (k = 0..3)
 VDD, VDDLO --[ lna_decap: 190 pF on VDD, 380 pF on VDDLO ]-- VSS
```

| cell | file | what it holds |
|---|---|---|
| `lna_gm` | `cells/lna_gm.spice`, drawn by `layout/lna_gm.py` | inverter Gm (NMOS 400/0.2 um, PMOS 600/0.15 um), MIM gate coupling, res_high_po gate bias (2.5 kohm), R_F from OUT to IN (input match) |
| `lna_dcloop` | `cells/lna_dcloop.spice` | VGN from IBIAS (200 uA), a 1/10 replica of the Gm pair held at VSW by a PMOS-input OTA driving VGP |
| `lna_logen` | `cells/lna_logen.spice` | CLK2X receiver, CLK/CLKB splitter with a duty correction loop, TSPC divide-by-two with static outputs, four retiming NANDs, taper |
| `lna_core` | `cells/lna_core.spice`, drawn by `layout/lna_core.py` | SW_L 0..3, SW_R 0..3 (nfet_01v8_lvt) and one last buffer per switch, each its own instance |
| `lna_bbnet` | `cells/lna_bbnet.spice` | per path C_SH1, C_P, C_S, C_SH2 (cap_mim_m3_1, 0.36 mm^2 in all) |
| `lna_decap` | `cells/lna_decap.spice` | thin-oxide NMOS decoupling on VDD and VDDLO |
| `kulan_notch` | `cells/kulan_notch.spice` | the top: the six blocks, RB (10 kohm) and the estimated wires between blocks |

## Pins and operating conditions

| pin | what | at the bench |
|---|---|---|
| RFIN | RF input; DC at VSW through RB | 50 ohm source through the match (100 pF DC block, 4.3 pF shunt, 8.2 nH series: a low-pass pi with RFIN's own 5.6 pF), 0.3 pF pad |
| RFOUT | RF output; DC within 100 mV of VSW | 0.2 pF pad, DC block, 50 ohm (the next stage) |
| CLK2X | clock at 2 f_LO, rail to rail; AC-coupled inside | 50 ps edges behind 100 ohm |
| IBIAS | bias current into the pin, 200 uA | a current source from the board's VDD with 1 Mohm across it; in the whole-LNA start-up a resistor-referenced PMOS mirror that rises with the supply |
| VSW | switch bias, 0.30 V; must come from a low impedance (about 1 ohm): RB returns the Gm's DC current into it while the replica loop takes it as its reference (design notes 24) | 0.30 V behind 1 ohm and the pin's package |
| VBN, VBP | Gm body biases | VSS and VDD |
| LSH0..LSH3 | to the in-package inductors of the four paths (396 nH, Q 20) | inductors to VSS |
| VDD | supply of the Gm and its bias loop, 1.8 V +/- 5 % | 1 nH and 0.3 ohm from the board |
| VDDLO | supply of the LO generator and the last buffers, 1.8 V +/- 5 %; a pin of its own, so the LO's edge currents (tens of mA) never pass the Gm's supply pin | 1 nH and 0.3 ohm from the board |
| VSS | ground, the exposed paddle | ten down-bonds, 0.1 nH and 0.03 ohm |

f_LO 0.7-1.0 GHz; -40 to 85 C; the corners are those of the locked limits file (tt; ss at 85 C and at
-40 C with 1.71 V; ff at -40 C with 1.89 V; passives moving with the transistors).

The bench around the IP (`benches/lna_bench.inc`, `benches/package.inc`) holds all of the above. The RF decks
(`lna_settled.inc`, `lna_start.inc`) start from the settled bias (`.ic` on RFIN, RFOUT and the baseband nodes
at RFIN's and RFOUT's DC from an operating point solved first, so each mismatch sample starts at its own
offset; design notes 61) with the LO in order (`.ic` on its divider latches and duty loop at design values),
start the tones with the LO and measure over 100-300 ns. A deck run by hand (`cd benches && ngspice -b
tone.sp`) needs `set ngbehavior=hsa` in ngspice's `.spiceinit`, as signoff's own runs have; without it the
kit's models read wrong (design notes 62).

## Results

Every figure below comes from one run of `.ci/run` with an empty HOME on a clean clone of commit 81e9747,
which holds this commit's cells, benches, model and configurations, and its layouts but for the drawn Gm's
npc (the later commits change only that npc, a test and the documents). Magic reads no npc from GDS, so no
extraction depends on it: the CI run of 4648880, with the npc as drawn now, gave the results table below
and the datasheet's model table line for line (`doc/results_table.py` and `doc/model_table.py` on its
build). The run of 81e9747 ran `make test`: the unit tests, and `signoff run` on `signoff/kulan_notch.toml`,
`signoff/lna_core.toml` and `signoff/lna_gm.toml` side by side. It ended **SIGNOFF PASS** for lna_core and
lna_gm and **SIGNOFF OPEN** for kulan_notch: every row of the specification is met at every corner but one,
lo_emission_flo_mismatch (the LO's power at f_LO into the source over the 8 mismatch samples at tt,
-54.97 dBm in the worst against -57 dBm), which is in `signoff/pending`, out of reach inside the power
row after three recorded attempts (design notes 57 and 58; 2 of the 8 samples are above the limit). The table was generated from that run's
`build/signoff/kulan_notch/spec/values.csv` by `python3 doc/results_table.py build/signoff/kulan_notch`. The
column "lna_core / lna_gm" says which view of each drawn leaf the row's bench simulated, read from the
netlists that signoff wrote for that run: `extracted` is Magic's capacitance-only extraction of the drawn
cell (fingers merged, `make layout-pex`), `schematic` its transistor netlist, `none` a bench without it;
every other block is its transistor schematic. The LNA's benches hold both drawn leaves as their extractions,
lna_core and lna_gm (design notes 61-63). The model's rows (nf, oob_iip3,
model_agreement, nf_tt) come from the `model` bench, whose block simulations and tone transient hold the
same netlists. Where a row has an `at` sweep, the values are at f_LO = 0.7 / 1.0 GHz; mismatch runs use
the kit's fixed seeds; the project's own rows (gm_budget to nf_tt) keep design-review findings as rows,
and nf_tt is the row of the model's planted fault.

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

The drawn core (`signoff/lna_core.toml`, SIGNOFF PASS): 117.4 x 70.0 um, DRC clean in the decks that signoff
runs (KLayout's sky130A_mr.drc and Magic's), LVS matched, its LEF abstract held against the layout by the lef
check, core_skew 0.110 / 0.131 / 0.179 / 0.075
ps at tt / ss_hot / ss_cold / ff_cold (limit 5 ps). The drawn Gm (`signoff/lna_gm.toml`, SIGNOFF PASS): 159.6 x
113.9 um, DRC clean in both decks, LVS matched, lef check passed; gm_drawn on its extraction 107.3 / 98.3 / 120.3 / 119.3 mS
at tt / ss_hot / ss_cold / ff_cold (limit 90 mS). The same Gm in the LNA's configuration, its fingers merged (row
gm_budget): 107.3 / 99.3 / 122.4 / 116.9 mS. Against the schematic Gm in the same run (108.7 / 100.5 / 123.8 / 118.6 mS, lna_gm.toml's gmviews bench):
row gm_drawn_vs_schematic -1.30 / -2.26 / -2.82 / +0.57 % (limit +/-3 %; each 2.5 um finger an instance), and
-1.3 / -1.2 / -1.2 / -1.4 % with the fingers merged as the LNA simulates them (design notes 63). Neither deck
checks licon.15 here (npc 0.1 um round every licon on poly); `tests/test_layout_gm.py` holds it on the Gm as
drawn now. Every planted fault is
caught: core_buffer_wrong_lo and layout_gate_strap by LVS (lna_core.toml), layout_rf_half (R_F drawn at half its
length) by LVS (lna_gm.toml), logic_retime_wrong_phase by lo_skew_sys, and gm_rf_tenth (R_F sized 40 um wide
in the Gm's schematic and layout alike, a tenth of its value) by the model's NF row nf_tt (kulan_notch.toml).

![lna_core layout](doc/layout_lna_core.png)

Start-up: the locked row bias_start is shown on lna_dcloop with lna_gm (the `startup` bench, IBIAS at its
full value while VDD ramps). The whole LNA from the supply ramp, with IBIAS from a PMOS mirror that rises
with the supply, the clock running and no `.ic` (`make startup-lna`, schematic of every block) settles
within 5 mV in 4.04 us at tt and 3.97 us at ss_cold (design notes 40, which name the cell versions of that
run: the LO before its duty correction loop); it takes about 77 min of CPU a corner and is not part of CI.
The VSW sweep, the passband sweep and the crossings are in design notes 37-39; the datasheet's sweeps are
in `doc/datasheet.md` and design notes 47-48, 54 and 63 (the first ran before the low-pass match of note
50, the last on both drawn leaves).
Open items are in `signoff/pending`: the LO's emission at f_LO under mismatch (out of reach inside the
power row after three recorded attempts, design notes 58; its samples at ss_hot and ff_cold were run once
and are not in CI, for CPU), the drawn Gm's wiring capacitance on OUT (150.7 fF against a budget of 100 fF,
out of reach with this device after three recorded attempts: the drain strips' li alone gives 94.4 fF, design
notes 62), a find in the kit's models, and the
high-rejection mode, which is not built: the model puts the planned knobs (the Gm's gain, LO overlap, a
lower VSW) at most 3.8 dB above the default mode's rejection within the 4.2 dB gain drop, far from the
45 dB aimed at, because C_S (5.5 pF, kept small for the passband) leaves almost no feed-forward to cancel
the Gm's path at f_LO -/+ 40 MHz (design notes 55).

The LO's emission at RFIN: the rows lo_emission_flo (-57 dBm at f_LO) and lo_emission (-47 dBm at every
other LO harmonic up to 12.75 GHz) hold the power into the 50 ohm source to the receiver spurious-emission
limits at the antenna ("3GPP TS 36.101, E-UTRA UE radio transmission and reception", Section 7.9), counting
no loss between the IP and the antenna. The bench's match is a low-pass pi (4.3 pF shunt, 8.2 nH series to
RFIN) that sends the switch edges' current at 4 f_LO and above into RFIN's own capacitance (design notes
50); into the 50 ohm load the 4 f_LO multiples stay at -30 to -36 dBm, for the next stage's filter. At
f_LO, in band, nothing filters: without mismatch the retimers' data once raced the end of their own
pulses and left a fixed term (-62.8 dBm at ff_cold); the data lines now switch well after that end
(design notes 57), and what is left is the paths' edge mismatch, 4-11 uA at f_LO per ps of one
input-bank edge (design notes 58).

### Run time

This `.ci/run` took 710 s (11.8 min) of wall time and 73.6 min of CPU (72.8 min user and 0.8 min system
for its children, as `times` printed) on this 8-core machine, within CI's 30 min and 180 min; the unit
tests ran for 84 s beside the sign-off runs. Earlier runs of this kind took 653-1505 s and 68.8-169.7 min
of CPU: the time of one run moves by a factor of about 2.5 between runs on machines of this kind. At 2.5
times this run's CPU the total would be about 184 min, over the 180 min: an estimate from one slow run, not a
measurement. Every whole-LNA run now holds the drawn Gm's extraction (fingers merged, dummies tied, `make
layout-pex`) and starts from an operating point solved first (design notes 61). One tone run at tt, timed
side by side on an idle machine before this run: 86.8 s of CPU on the drawn Gm against 86.7 s on its
schematic (both with that start and the cells of design notes 63). Against the CI run of 16e2021 (schematic
Gm, start at VSW) a tone run here took 1.61 min on the mean (1.97 then) and a band run 1.68 min (2.17); runs
side by side (design notes 61) put the start's own effect within the 5 % that such runs differ by, so most
of that difference is the machine's, not a measured gain. The table below was generated from this run's
folders by `python3 doc/run_time_table.py build/signoff/kulan_notch build/signoff/lna_core
build/signoff/lna_gm`: each bench run's time from its start to its last file. A run is one ngspice thread (the
model bench runs two), but eight ran at once on eight cores, so these times add up to more than the CPU
total; signoff's own DRC, LVS and extraction are not in it. `make hr-study` and `make datasheet-sweeps` run
outside CI and add nothing here.

| configuration | bench | runs | minutes a run (mean) | minutes in all |
|---|---|---|---|---|
| kulan_notch | tone | 12 | 1.61 | 19.3 |
| kulan_notch | band | 8 | 1.68 | 13.5 |
| kulan_notch | block | 4 | 2.87 | 11.5 |
| kulan_notch | lo | 34 | 0.23 | 7.8 |
| lna_core | core | 4 | 1.58 | 6.3 |
| kulan_notch | model | 4 | 1.47 | 5.9 |
| kulan_notch | lo_mm | 30 | 0.15 | 4.5 |
| kulan_notch | swc | 1 | 2.87 | 2.9 |
| kulan_notch | lo_stop | 1 | 2.44 | 2.4 |
| kulan_notch, fault logic_retime_wrong_phase | lo | 4 | 0.56 | 2.2 |
| kulan_notch, fault gm_rf_tenth | model | 1 | 1.44 | 1.4 |
| lna_gm | gmviews | 4 | 0.08 | 0.3 |
| lna_gm | gm | 4 | 0.06 | 0.2 |
| kulan_notch | startup | 4 | 0.01 | 0.1 |
| kulan_notch | loop | 4 | 0.01 | 0.0 |
| kulan_notch | gm | 4 | 0.00 | 0.0 |
| all | | 123 | | 78.4 |

Where the CPU went before, and the cuts, each held against the deck it replaced (design notes 52): the
whole-LNA decks start the LO in order from design values with the tones, run 300 ns instead of 400 ns and
take reltol 3e-3 and trtol 20 (tone at tt: 283 to 135 s of CPU alone, gain and rejection within 0.01 dB);
the lo bench runs its start cases 28 ns at a 10 ps step, its settled case at 5 ps, and a mismatch sample its
settled case alone (165 to 44 s at tt, alone on the machine); lo_mm and core take 5 ps steps. No row,
corner, sample count, fault or extracted view went. On a 2-core machine the same run needs about 45 min of
wall time at this run's CPU total, and about 105 min at 2.5 times it, inside CI's 120 min; those are
estimates, not measurements.

## Model

The model solves the whole LNA as a periodically time-varying circuit. Its equations are in
`model/npath.py`, named as in the reference's analysis (Section II):
- each switch is a conductance over one LO period, read from its gate waveform and its conductance against
  gate voltage; a_m are the Fourier coefficients of that pulse;
- each path's baseband network (C_SH1 with the package inductor, C_P, C_S, C_SH2) is a two-port between
  BBLk and BBRk;
- one bank driven by a current sees Z_RF = R_SW + 4 sum_m |a_m|^2 Z_BB(f - m f_LO), which is
  R_SW + 0.203 Z_BB(f - f_LO) for the m = +-1 terms of 25 % pulses. The other terms are the harmonic ones
  (m = 0 is what C_P holds). The port's own terminations at f + 4q f_LO add the harmonic shunt;
- the figures come from the nodal solution of the whole circuit on 40 sidebands either side of f
  (`Circuit`). The switches couple the sidebands, and every other part is an admittance at each sideband:
  the Gm's measured two-port, the bench's match, pads and load, and the package inductors. So the Gm's gain
  reaches the input node through C_S (the input node sees C_SH1 + C_P + (1+A) C_S), and the harmonic
  terminations are the bench's real networks.

`model/lna.py` builds that circuit and gives gain, rejection and S11. It gives NF from the thermal noise of
each part through its transfer from every sideband to the load. The switches' noise is modulated by their
conductance, and the Gm's noise is split by device from its `.noise`. NF is a `.noise` estimate, and
reciprocal mixing is excluded. The source's noise is taken at the corner's temperature, not at 290 K, so
the 85 C figure reads low and the -40 C figures high. The blocker's gain drop comes from the Gm's
describing-function transconductance at the blocker's gate swing, and the OOB IIP3 from gm3 and the swing
of the two tones at the gates.

The parameters come from `model/blocks.py`. Its decks in `benches/model/` run at the corner:
- lna_core alone: switch conductance against gate voltage, capacitance matrices, switch noise;
- lna_bbnet alone: its capacitance matrix, and the top's RB;
- lna_gm on lna_dcloop's bias: the two-port Y from 1 MHz to 40 GHz, the gate coupling, the DC transfer with
  gm1-gm3, and `.noise` split by device;
- lna_logen with the core: the eight gate waveforms at f_LO 0.9 GHz.

The bench network comes from `benches/lna_bench.inc`, and the top's wire capacitors from
`cells/kulan_notch.spice`. The `model` bench (`python3 -m model.bench`) runs all of this. Beside it, the
same bench runs `benches/tone.sp` on the whole LNA and prints the model next to the transistors. The unit
tests hold the equations to known answers:
- a single path with known R and C;
- the 4-path sum against its closed form for ideal capacitors;
- the nodal solution against a time-domain integration;
- the harmonic shunt against its ideal closed form;
- a two-tone product of a known cubic.

In the CI run of the Results section the model's in-band gain is within 0.003-0.073 dB of the transistors'
at the four corners (row model_agreement, 1 dB), its gain at f_LO-40 MHz within 0.18-0.88 dB, NF is
4.23-4.81 dB (row nf, 8 dB) and the OOB IIP3 27.8-30.4 dBm (stretch row, 15 dBm). It counts the Gm's
third-order term alone, so the model's OOB IIP3 is an upper bound; no two-tone run is made on the
transistors. With C_P taken out, the model's rejection falls by 6.2-8.5 dB. The whole table is in
`doc/datasheet.md`.

## Views

What an integrator takes to place the IP, and where each comes from:

| view | file | made by |
|---|---|---|
| SPICE subcircuits, one block a file, and the top | `cells/*.spice` | written by hand |
| schematic symbol of the top, pins in the subcircuit's order | `xschem/kulan_notch.sym` | written by hand; `tests/test_xschem_symbol.py` netlists a schematic holding it with xschem and checks the instance line |
| layout of the switch core and of the Gm | `build/layout/lna_core.gds`, `lna_gm.gds` | `make layout` (`layout/lna_core.py`, `layout/lna_gm.py`); not committed |
| LEF abstracts of the drawn leaves (size, pins on their own metal, the rest as obstruction) | `build/layout/lna_core.lef`, `lna_gm.lef` | the same scripts, in the same run; signoff's lef check holds each against its layout |
| extracted netlists (capacitance only) | `build/layout/lna_core.pex.spice`, `lna_gm.pex.spice` (fingers merged, dummies tied: what the LNA's benches simulate) | `make layout-pex` (`signoff extract`, then `layout/merge_fingers.py`) |

The other four blocks (lna_logen, lna_dcloop, lna_bbnet, lna_decap) and the top are not drawn; the top keeps
its estimated wires between blocks (CWRFIN, CWRFOUT, CWLO0-3) until a drawn top replaces them.

## Commands

Set up and run the main job (the tone bench at the typical corner on the drawn leaves' extractions: gain, rejection
and S11 of the whole LNA):

    python3 -m pip install -r requirements.txt && make demo

Pass the tests (the unit tests of `measure/`, `model/` and `doc/`, and beside them `signoff run` on every
configuration in `signoff/`):

    make test

The project needs `signoff`, the sign-off command installed on this kind of machine, together with ngspice 45,
KLayout's Python module (`$PYTHON_EXE`) and the SKY130 kit under `$PDK_ROOT`. `signoff run` prints one verdict
as its last line; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
open list `signoff/pending`, which CI prints; SIGNOFF FAIL fails CI.

While designing:
- `make sim BENCH=lo CORNER=ss_hot` runs one bench at one corner (no mismatch samples).
- Another f_LO: `signoff sim signoff/kulan_notch.toml tone --corner tt --samples 0 --at flo=0.8e9` (a list
  such as `--at flo=0.7e9,0.8e9,0.9e9` sweeps it); `--schematic` simulates lna_core's schematic in place of
  its extraction.
- `make layout` draws the core and the Gm into `build/layout/lna_core.gds` and `lna_gm.gds`, each with its
  LEF abstract beside it (`.lef`), and prints the Gm's gate and strap resistances; `make layout-pex`
  extracts the core (capacitance only) and merges each device's fingers, for the whole-LNA benches; `make
  layout-png` redraws `doc/layout_lna_core.png` and `doc/layout_lna_gm.png`.
- Outside CI, with their results in `doc/design-notes.md`: `make startup-lna` (the whole LNA from the
  supply ramp), `make vsw-sweep`, `make passband-sweep` and `make crossings`.
- `make hr-study` runs the high-rejection mode's model study (`model/hr.py`: the model bench's block
  simulations, then one knob at a time: the Gm's gain, LO overlap, switch conductance, one path's mismatch,
  C_S, a coupling from the package nodes to the output bank) at the four corners side by side, about 5 min
  of wall; its figures are in design notes 55.
- `make sim BENCH=model` runs the model bench at one corner. `python3 -m model.blocks --dump FILE.json`,
  run inside a command bench, writes every block parameter.
- The datasheet's curves: `make datasheet-sweeps` (23 whole-LNA runs, about 130 min of CPU) and then `make
  datasheet-plots`. Its model table comes from `python3 doc/model_table.py build/signoff/kulan_notch`, run
  after `make signoff`.

## Layout of the repository

`cells/` (one block a file), `layout/` (the core's and the Gm's drawing scripts, the plot, the finger merge),
`xschem/` (the top's symbol, `kulan_notch.sym`),
`benches/` (plain ngspice decks and the shared bench includes), `measure/` (Python measurements: coherent
FFT, S11 from the port waves, duty and skew at the switch gates, phase margin, settling, sweeps; product
code with tests in `tests/`), `model/` (the N-path model, its block simulations and its bench),
`signoff/` (the configurations, the copies of the locked limits, `pending`, and `crossings/`, which CI does
not run), `doc/` (`datasheet.md` and its plots in `plots/`; `design-notes.md`: each design failure with its
cause and fix, and the sweeps; `design_review.rst`: the review table; the table generators; the layout
plot), `Makefile`, `.ci/run`.
