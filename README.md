# kulan-notch

kulan-notch is a receive low-noise amplifier IP for FDD-LTE low bands (0.7-1.0 GHz) in SKY130, with 1.8 V
devices and MIM capacitors. It is a gain-boosted 4-path N-path LNA with a complementary inverter Gm. Each
input-side baseband capacitor C_SH1 has an in-package inductor in series, resonant at 40 MHz; the input
switches move that short to f_LO +/- 40 MHz, so the transmit leakage 40 MHz below the LO meets a notch at
RFIN. The design follows "A 0.7 to 1 GHz Switched-LC N-Path LNA Resilient to FDD-LTE Self-Interference at
>= 40 MHz Offset" (Sections II-A to II-C). Every block is a hand-written transistor netlist in `cells/`.

## Block diagram

```
 50 ohm --[match: 10 nH shunt, 100 pF series]-- RFIN --+---[ lna_gm: inverter Gm, R_F 550 ohm ]---+-- RFOUT --[DC block]-- 50 ohm
                                          RB to VSW   |     ^ VGN (IBIAS mirror)  ^ VGP (DC loop)  |
                                                      +--[SW_L k]-- BBLk --C_SH1k (40 pF)-- LSHk --(package 396 nH, Q 20)-- VSS
                                                      |              |-- C_Pk (40 pF) -- VSS
                                                      |             C_Sk (5.5 pF)
                                                      |              |
                                                      |             BBRk --C_SH2k (100 pF)-- VSS
                                                      |              +------------[SW_R k]-------------+
 CLK2X --[ lna_logen: AC-coupled receiver, CLK/CLKB splitter, TSPC /2, 4 NAND retimers, taper ]-- LO0..3 (active low)
       --[ last buffers in lna_core ]-- gates of SW_L k (400/0.15 um) and SW_R k (200/0.15 um), 25 % pulses, T/4 apart
 IBIAS, VSW --[ lna_dcloop: IBIAS diode, 1/10 Gm replica, 5-transistor OTA ]-- VGN, VGP          (k = 0..3)
```

| cell | file | what it holds |
|---|---|---|
| `lna_gm` | `cells/lna_gm.spice` | inverter Gm (NMOS 400/0.2 um, PMOS 600/0.15 um), MIM gate coupling, res_high_po gate bias, R_F from OUT to IN (input match) |
| `lna_dcloop` | `cells/lna_dcloop.spice` | VGN from IBIAS (200 uA), a 1/10 replica of the Gm pair held at VSW by a PMOS-input OTA driving VGP, 5.5 pF on VGP |
| `lna_logen` | `cells/lna_logen.spice` | CLK2X receiver, matched CLK/CLKB splitter, TSPC divide-by-two with static outputs, four retiming NANDs, taper |
| `lna_core` | `cells/lna_core.spice` | SW_L 0..3, SW_R 0..3 and one last buffer per switch, each its own instance |
| `lna_bbnet` | `cells/lna_bbnet.spice` | per path C_SH1, C_P, C_S, C_SH2 (cap_mim_m3_1, 0.37 mm^2 in all) |
| `kulan_notch` | `cells/kulan_notch.spice` | the top: the five blocks and RB (10 kohm) |

The bench around the IP (`benches/lna_bench.inc`) holds the 50 ohm source, the matching network (R_RFIN =
50 ohm), the RFOUT pad, DC block and 50 ohm load, the four package inductors, CLK2X (2 f_LO, 50 ps edges,
behind 100 ohm), IBIAS = 200 uA, VSW = 0.35 V, VBN = VSS and VBP = VDD, one value each at every corner.

## Results

Every figure below comes from the schematic netlists (transistors; no block is drawn yet), from one run of
`signoff run signoff/kulan_notch.toml` on this commit's cells and benches (the CI job's sign-off), which
ended **SIGNOFF OPEN**: all that failed is on `signoff/pending`. The table was generated from that run's
`build/signoff/kulan_notch/spec/values.csv` by `python3 docs/results_table.py`. Where a row has an `at`
sweep, the values are at f_LO = 0.7 / 1.0 GHz; mismatch runs are at tt with the kit's fixed seeds; the
project's own rows (gm_budget to clock_restart) keep design-review findings as rows. Figures of the
model (nf, model_agreement, oob_iip3) do not exist yet.

| row | figure | limit | tt | ss_hot | ss_cold | ff_cold | mismatch (fixed seeds) | status |
|---|---|---|---|---|---|---|---|---|
| function_gain | tone.gain_db | >= 5 dB | 8.258 |  |  |  |  | met |
| function_rejection | tone.rej_db | >= 20 dB | 23.11 |  |  |  |  | met |
| gain_0p9 | tone.gain_db | >= 5 dB | 8.258 | 8.21 | 9.399 | 8.128 |  | met |
| gain_band | band.gain_db | >= 5 dB | 8.786 / 7.926 | 8.719 / 7.934 | 9.928 / 9.102 | 8.619 / 7.803 |  | met |
| rejection | tone.rej_db | >= 20 dB | 23.11 | 18.67 | 20.24 | 25.96 |  | missed at ss_hot |
| lc_advantage | swc.advantage_db | >= 3 dB | 4.549 |  |  |  |  | met |
| blocker | block.gain_drop_db | <= 1 dB | 0.06482 | 0.12 | 0.06568 | 0.03364 |  | met |
| s11 | tone.s11_db | <= -8 dB | -13.11 | -10.39 | -11.23 | -15.3 |  | met |
| nf | model.nf_db | <= 8 dB |  |  |  |  |  | not measured |
| power | band.power_mw | <= 60 mW | 47.32 |  |  |  |  | met |
| oob_iip3 | model.oob_iip3_dbm | >= 15 dBm |  |  |  |  |  | not measured (stretch) |
| model_agreement | model.gain_error_db | <= 1 dB |  |  |  |  |  | not measured |
| duty_spread | lo.duty_spread_pct | <= 1 % |  |  |  |  | 0.1691..1.219 (30 samples) | missed at tt mismatch |
| skew | lo.skew_ps | <= 5 ps |  |  |  |  | 1.082..3.4 (30 samples) | met |
| rejection_mismatch | tone.rej_db | >= 20 dB |  |  |  |  | 23.07..23.22 (8 samples) | met |
| loop_pm | loop.pm_deg | >= 45 deg | 106 | 102.9 | 103.6 | 111 |  | met |
| bias_start | startup.settle_us | <= 20 us | 2.769 | 1.01 | 5.482 | 2.699 |  | met |
| lo_start | lo.start_ns | <= 20 ns | 6.961 | 7.545 | 7.532 | 5.883 |  | met |
| gm_budget | gm.gm_ms | >= 90 mS | 111.5 | 102.2 | 124.9 | 124.5 |  | met |
| dc_out | tone.dc_out_mv | >= -100 and <= 100 mV | 2.01 | 0.4608 | -1.043 | 4.226 |  | met |
| dc_out_mismatch | tone.dc_out_mv | >= -100 and <= 100 mV |  |  |  |  | -4.722..6.748 (8 samples) | met |
| clock_stop_rails | lo_stop.stop_hi_gate_max_mv | <= 50 mV |  | 0.0014 |  |  |  | met |
| clock_stop_rails_low | lo_stop.stop_lo_gate_max_mv | <= 50 mV |  | 0.0014 |  |  |  | met |
| clock_stop_current | lo_stop.stop_hi_ma | <= 17 mA |  | 0.2024 |  |  |  | met |
| clock_stop_current_low | lo_stop.stop_lo_ma | <= 17 mA |  | 0.2021 |  |  |  | met |
| clock_restart | lo_stop.restart_ns | <= 20 ns |  | 2.684 |  |  |  | met |

Unmet: **rejection at ss_hot** (18.7 dB against 20 dB; 20.2 dB at ss_cold) and **duty_spread** in one of 30
mismatch samples (1.22 % against 1 %). Both are open in `signoff/pending` with the attempts made; the corners
and mismatch are the next piece of work. NF, the model's agreement and the stretch OOB IIP3 wait for the model.

Run time (DR10, budget: simulation within 25 minutes on 8 cores): one whole-LNA transient (the tone bench at
tt, 300 ns, `make demo`) takes 1 min 59 s of wall time on one thread; the whole `signoff run` took 14 min 7 s of wall time on 8 cores
(100 min of CPU), and `.ci/run` on a clean clone with an empty HOME took 907 s (15 min 7 s; 104 min of CPU)
on this 8-core machine, the time that it prints as its last line. On a 2-core machine expect about four
times as long.

## Commands

Set up and run the main job (the tone bench at the typical corner: gain, rejection and S11 of the whole LNA):

    python3 -m pip install -r requirements.txt && make demo

Pass the tests (the unit tests of `measure/`, then `signoff run` on every configuration in `signoff/`):

    make test

`make sim BENCH=lo CORNER=ss_hot` runs one bench at one corner while designing.

The project needs `signoff`, the sign-off command installed on this kind of machine, together with ngspice 45
and the SKY130 kit under `$PDK_ROOT`. `signoff run` prints one verdict as its last line; only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the open list `signoff/pending`, which CI
prints; SIGNOFF FAIL fails CI.

## Layout of the repository

`cells/` (one block a file), `benches/` (plain ngspice decks and the shared bench include), `measure/`
(Python measurements: coherent FFT, S11 from the port waves, duty and skew at the switch gates, phase margin,
settling; product code with tests in `tests/`), `signoff/` (the configuration, the copy of the locked limits,
`pending`), `docs/` (`design-notes.md`: each design failure with its cause and fix; `review.md`: the review
table), `Makefile`, `.ci/run`.

Not built yet, and listed in `signoff/pending`: the model (`model/`) and its bench (rows nf, model_agreement
and the stretch row oob_iip3), the drawn core (`layout/`), the planted faults, the datasheet.
