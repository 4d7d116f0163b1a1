# Review table

Each finding of the plan's design review (DR1-DR11) and of the second review of the plan (R2-1 to R2-3), with
the test or run that shows it handled, or `open` with the part that it waits for. A run named here is a bench
of `signoff/kulan_notch.toml` (schematic netlists); the figures are in the README's table and in the CI log.

| id | finding | fix in the design | shown by | status |
|---|---|---|---|---|
| DR1 | rejection misses at the slow corner | SW_L 400/0.15 um (3.7 ohm at ss_hot, simulated), SW_R 200/0.15 um; VSW 0.35 V; R_RFIN 50 ohm; C_P on BBLk (R2-1) | `tone` bench at every corner (rows rejection, function_rejection) | open: 23.1 dB at tt, 18.7 dB at ss_hot (pending, with three attempts in design-notes 5); the VSW sweep and the crossing runs wait for the corners issue |
| DR2 | passband set by the whole input node | C_SH1 40 pF, C_P 20 pF, C_S 5.5 pF, C_SH2 80 pF (lna_bbnet) | `tone` and `band` benches (gain at f_LO+5 MHz at every corner) | run: 7.8-9.9 dB over corners and bands; the gain-versus-offset sweep (make target) is open (pending) |
| DR3 | Gm budget | gm 101 mS at ss_hot, 6.65 mA (lna_gm) | `gm` bench (project row gm_budget) and `band` at every corner | met: 102 mS at ss_hot, 111 mS at tt |
| DR4 | LO power once the switches grow | last buffers sized per switch; LO power printed by the `lo` bench | `band` bench, power_mw at 1.0 GHz tt (row power); power_lo_mw printed by the `lo` bench | met: 47.3 mW in all, 34.2 mW of it LO (lo bench); the split in the datasheet waits for the datasheet |
| DR5 | duty and skew fail before mismatch | every pulse retimed on CLK or CLKB from a matched splitter (lna_logen) | `lo` bench at every corner without mismatch (its per-case duty and skew lines) | open: systematic spread 0.53 % at tt, 0.66 % at ss_hot, 1.68 % at ss_cold, 0.74 % at ff_cold against the 0.5 % budget; skew 1.6-5.1 ps against 2.5 ps; row duty_spread pending |
| DR6 | benches measured before the bias settled | RF decks start from the operating point with `.nodeset` at VSW; `measure.tone` fails a window whose dc_* nodes drift more than 5 mV, and a run whose operating point fell back to a transient | `tests/test_measure_tone.py` (drifting records at 3 and 6 mV); drift_mv printed by every RF bench | done |
| DR7 | main Gm output DC in no loop | 1/10 replica (own instances) | dc_out_mv printed by `tone` at every corner and in the 8-sample mismatch run (project rows dc_out, dc_out_mismatch) | met: -1.0 to +4.2 mV over corners, -4.7 to +6.7 mV over 8 samples |
| DR8 | a stopped clock leaves a crowbar | static (keeper) outputs after the TSPC divider | `lo_stop` bench at ss_hot (project rows clock_stop_rails, clock_stop_rails_low, clock_stop_current, clock_stop_current_low, clock_restart) | met: gates within 0.0014 mV of a rail, 0.20 mA held, restart 2.7 ns. Path 3's gates rest high during a hold (its switches on), which the finding allows |
| DR9 | start-up shown from one state only | lo_start is the worst over starts from each divider state and with a late clock | `lo` bench (cases s0-s3 and late, written as lo_*.dat; `measure.lo` takes the worst; tests in `tests/test_measure_lo.py`) | met: lo_start 5.9-7.5 ns |
| DR10 | CI time | lo runs the LO generator, core and baseband network alone for 40 ns; faults aim at short benches | `.ci/run`'s wall time, written in the README (907 s on 8 cores; the `signoff run` in it 880 s of spec) | run; faults open (not built) |
| DR11 | model leaves out the coupling that sets in-band gain | baseband network as a two-port carrying the Gm gain | model bench's agreement figure | open: waits for the model |
| R2-1 | with the inductor in series, only C_S holds BBLk at RF offsets | C_P = 20 pF from each BBLk to VSS (lna_bbnet) | behavioural study (design-notes 2: 21.9 -> 26.3 dB at nominal values); `tone` bench at every corner | fixed; the model's harmonic terms wait for the model |
| R2-2 | duty and skew probed on four gates of eight | `lo` bench records all eight gates; duty spread of the worse bank, skew of all eight edges about one common mean, start on both banks | `tests/test_measure_lo.py` (an output-bank gate 15 ps late: spread 1.5 %, skew 13.1 ps) | fixed |
| R2-3 | bias start-up passes with the output stuck at the supply | final value from a separate operating point at the same corner; it must lie within 100 mV of VSW; the ramped output must reach and stay within 10 mV of it | `tests/test_measure_startup.py` (a record stuck at the supply fails); `startup` bench | fixed |
