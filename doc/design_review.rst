Design review
=============

Each finding of the design reviews, with its severity, the fix in the design (or the reason for none) and
the test or run that covers it. A run named here is a bench of ``signoff/kulan_notch.toml`` or
``signoff/lna_core.toml``; its figures are in the README's results table and in the CI log. Severity:
*high* breaks a binding row, *medium* breaks a budget or hides a fault from the benches, *low* is wording
or upkeep.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - DR1
     - Rejection misses at the slow corner: switch resistance at ss_hot and the cap-high notch off centre
       leave about 17-19 dB.
     - high
     - Low-Vt switches in both banks, SW_L 600/0.15 um, C_SH1 20 units (notch on 39.7 MHz at the cap-high
       corners), VSW 0.30 V chosen by the sweep (the most rejection in 0.30-0.45 V), R_RFIN 50 ohm.
     - ``tone`` at every corner on the extracted core (rows rejection, function_rejection); ``make
       vsw-sweep`` and ``make crossings`` (design notes 37 and 39)
   * - DR2
     - The +5 MHz gain sees C_SH1 + C_P + (1+A) C_S at each BBL node, not C_S alone.
     - high
     - C_SH1 36.4 pF with 396 nH, C_S 5.5 pF, C_SH2 100 pF, C_P 40 pF; -3 dB edges at -8.9/+9.6 MHz at
       ss_hot.
     - ``tone`` and ``band`` at every corner; ``make passband-sweep`` (design notes 38)
   * - DR3
     - 60 mS of Gm leaves the gain at 3.5-4.3 dB.
     - high
     - Gm >= 90 mS at ss_hot (NMOS 400/0.2 um, PMOS 600/0.15 um, 6.2-6.7 mA).
     - ``gm`` at every corner (project row gm_budget); ``band`` at every corner
   * - DR4
     - LO power outgrows its budget once the switches grow.
     - medium
     - Last buffers sized per switch, their pfets 3.75 times the nfet (design notes 34); the power row holds
       at 1.0 GHz on both drawn leaves' extractions.
     - ``band`` at 1.0 GHz, tt (row power), which also prints the split by pin (power_gm_mw, power_lo_mw);
       the datasheet's power split (``make datasheet-sweeps``: 14.21 mW on VDD, 44.23 mW on VDDLO)
   * - DR5
     - Duty and skew fail before any mismatch when a pulse's two edges come from different latches.
     - high
     - Every pulse is retimed on CLK or CLKB from a matched splitter; a duty correction loop holds the
       even paths' pulses equal to the odd paths' (design notes 36).
     - ``lo`` at every corner (project rows lo_duty_spread_sys, lo_skew_sys); ``make crossings``
   * - DR6
     - A bench measures before the bias has settled.
     - medium
     - RF decks start from the operating point with ``.ic`` at VSW; a window whose bias nodes drift more
       than 5 mV, or a run whose operating point fell back to a transient, fails.
     - ``tests/test_measure_tone.py``; drift_mv of every RF bench
   * - DR7
     - The main Gm's output DC follows its replica open loop.
     - medium
     - 1/10 replica with its own instances.
     - ``tone`` (project rows dc_out, dc_out_mismatch)
   * - DR8
     - A stopped clock leaves the last buffers in a crowbar.
     - medium
     - Keepers on the divider's outputs.
     - ``lo_stop`` at ss_hot (project rows clock_stop_*, clock_restart)
   * - DR9
     - Start-up of the LO shown from one divider state only.
     - medium
     - lo_start is the worst over four divider states and a late clock.
     - ``lo`` (row lo_start); ``tests/test_measure_lo.py``
   * - DR10
     - CI time.
     - medium
     - The LO benches run the generator, core and baseband network alone; faults aim at short benches (the
       model's fault at one corner, row nf_tt); the three configurations run side by side.
     - CI wall and CPU time in the README: 778 s and 83.9 min of CPU on 8 cores for 16e2021 (119 bench
       runs); 653 s and 68.8 min for d47225c, 1505 s and 169.7 min for the same runs of c3c6ea4 after the
       cuts of R6-4 (design notes 52; 2936 s and 365 min before)
   * - DR11
     - A one-port model drops the coupling that sets the in-band gain.
     - medium
     - The model (``model/``) solves the whole circuit on 40 sidebands: each path's baseband network is a
       two-port between the banks, the Gm's measured two-port closes the loop through C_S, and every
       sideband sees the bench's own match, pads and load. It is checked at +5 and -40 MHz.
     - ``model`` at every corner (row model_agreement at +5 MHz; model and transistors at -40 MHz in the
       datasheet's model table); ``tests/test_model_npath.py``
   * - R2-1
     - With the inductor in series, only C_S holds BBLk at RF offsets far from 40 MHz.
     - high
     - C_P 40 pF from each BBLk to VSS.
     - ``tone`` at every corner; ``model`` prints the rejection with C_P taken out (model_rej_no_cp_db,
       6-8 dB below the model's rejection with it at the four corners; datasheet)
   * - R2-2
     - Duty and skew probed on four gates of eight.
     - medium
     - The ``lo`` records hold all eight gates; spread of the worse bank, skew of all eight edges.
     - ``tests/test_measure_lo.py``
   * - R2-3
     - Bias start-up passes with the output stuck at the supply.
     - medium
     - Final value from a separate operating point, within 100 mV of VSW.
     - ``tests/test_measure_startup.py``
   * - R3-1
     - No supply decoupling, hidden by an ideal VDD.
     - high
     - Package model (1 nH, 0.3 ohm) on every supply pin in every bench; a separate LO supply pin VDDLO;
       lna_decap (190 pF on VDD, 380 pF on VDDLO, thin-oxide MOS).
     - every bench at every corner
   * - R3-2
     - Systematic LO duty and skew at ss_cold judged by no row.
     - high
     - Project rows on ``lo`` at every corner at the DR5 budgets (0.5 %, 2.5 ps), and on ``lo_mm`` over 30
       fixed-seed samples at ss_cold; the duty correction loop of DR5 (design notes 35 and 36).
     - ``lo`` rows lo_duty_spread_sys and lo_skew_sys at every corner; ``lo_mm`` rows
       lo_duty_spread_mm_ss_cold and lo_skew_mm_ss_cold
   * - R3-3
     - Bias start-up shown on an incomplete circuit with an ideal IBIAS.
     - medium
     - Whole-LNA start-up from a supply ramp with IBIAS from a PMOS mirror that rises with the supply, the
       clock running and no ``.ic`` (schematic; about 80 min of CPU a corner, so outside CI).
     - ``make startup-lna`` (design notes 40); bias_start stays on ``startup`` (lna_dcloop with lna_gm)
   * - R3-4
     - Wire loads between blocks inside the leaf to be drawn; probed gates not labelled.
     - medium
     - Loads between blocks in the top cell; GL0-GL3 and GR0-GR3 labelled in the layout.
     - ``signoff/lna_core.toml`` (lvs, core_skew); ``lo`` on the extracted core
   * - R3-5
     - Wording about how the work was organised; stale values; runt pulses in the stopped-clock bench.
     - low
     - Design facts only; values from the cells; 50 ps edges on the holds; lna_core and lna_logen trimmed to
       labels and the unexpected reasons.
     - a search (grep) of cells/, benches/, layout/, measure/, signoff/ and doc/ for such wording, none
       left; ``lo_stop`` at ss_hot
   * - R3-6
     - The review table was not where the project keeps its documents.
     - low
     - This table, in ``doc/``.
     - this file
   * - R4-1
     - VSW behind 50 ohm closes a positive DC loop (VGP, main Gm, R_F, RB, VSW pin, OTA input) whose gain
       exceeded 1 at ss_cold.
     - high
     - VSW must come from a low impedance (the benches use 1 ohm and the pin's package); stated with the pins.
     - ``loop`` at every corner (row loop_pm)
   * - R4-2
     - The extracted core's gate lines and the larger taper put the supply power at 60.35 mW (1.0 GHz, tt)
       against 60 mW.
     - high
     - Last-buffer pfets 480 -> 360 um and 160 -> 120 um, equal ratios in both banks (design notes 34).
     - ``band`` at 1.0 GHz, tt (row power); ``core`` (row core_skew)
   * - R4-3
     - At the crossing ff, 85 C, 1.71 V the systematic duty spread was 0.607 % against the 0.5 % budget.
     - medium
     - The duty correction loop of DR5 (0.318 % there). The crossing is no corner of the locked file, so the
       case is listed here and in the design notes rather than kept as a CI row.
     - ``make crossings`` (design notes 39)
   * - R5-1
     - S11 at the upper band edge on the bench's fixed match: -7.29 dB at f_LO 1.0 GHz and -8.05 dB at
       0.95 GHz at ss_hot. The s11 row, at 0.9 GHz, is met.
     - medium
     - Mended by the low-pass pi match of R6-6 (4.3 pF shunt, 8.8 nH series): -9.53 dB at f_LO 0.7 GHz
       and -10.0 dB at 1.0 GHz at ss_hot (design notes 50).
     - ``make datasheet-sweeps`` (the tone bench over f_LO 0.7-1.0 GHz, tt and ss_hot)
   * - R5-2
     - The cell and the README gave R_F as about 550 ohm. It is 444 ohm at tt and 373-517 ohm over the
       corners.
     - low
     - Comments corrected (design notes 42). Every figure was measured on the cell as it is.
     - ``model`` (the gm block's ``.noise``, and an operating-point check of the resistor)
   * - R5-3
     - The notch is narrow. From 50 to 60 MHz below f_LO the LNA rejects 10.8-14.5 dB at tt, less than the
       switched-C copy's 19.9-23.5 dB.
     - low
     - None. The series L-C branch is a short only near 40 MHz, and no row covers other offsets. The
       datasheet shows it (design notes 48).
     - ``make datasheet-sweeps`` (the passband deck on the LNA and its switched-C copy)
   * - R5-4
     - The model bench timed the LO with a crossing finder and a per-bank skew of its own, beside
       measure.lo's; the same figure name had two definitions. It also patched a leaf include into the
       tone deck, and read lna_bench.inc with a second parser.
     - low
     - The model's LO timing comes from measure.lo (skew of all eight edges, the last five good periods);
       prepare_deck takes a deck of the top cell; one reader of the bench files.
     - ``tests/test_model_blocks.py`` (gate timing with unequal duties and edges in both orders, decks of
       a leaf and of the top cell)
   * - R6-1
     - A body-bias knob that the replica loop undoes: VBP moves gm by about 2 %, far short of the corner
       spread and the left-right swap.
     - high
     - The model was asked first what gm the null needs: none in any knob's range. The output's null in gm
       sits at 3-5 % of the Gm's transconductance (the Gm's current against R_F's feed-through, on every
       frequency alike, 28-33 dB of gain lost); within the row's 4.2 dB of gain drop a knob that the loop
       follows (IBIAS, or fingers in the Gm and its replica) gives 0.4-0.9 dB more rejection. No knob is
       built, VBP least of all (design notes 55).
     - ``make hr-study`` (model/hr.py at the four corners, design notes 55); ``tests/test_model_hr.py``
       (the null of a Gm against its feedback resistor at gm s = 1/R_F)
   * - R6-2
     - A lower VSW for the high-rejection mode against the bias loop's headroom at ss_cold and ff_cold.
     - high
     - No lower VSW: 20 % more switch conductance, more than the headroom allows, adds 0.3-1.1 dB of
       rejection in the model. VSW stays 0.30 V in the only mode built, so the headroom of DR3 and the
       rows dc_out and loop_pm stand as they were.
     - ``make hr-study`` (switches_x1p2_*, design notes 55)
   * - R6-3
     - An overlap that nothing holds: the duty loop does not see a common stretch, a delay-made stretch
       triples from 0.7 GHz ff_cold to 1.0 GHz ss_hot, and the switches conduct from VSW + Vth.
     - high
     - No overlap is built. In the model a 20 ps stretch of every pulse gives +1.5 to +2.1 dB at tt and
       the slow corners and -3.7 dB at ff_cold (its fastest edges), at 0.8-3.2 dB of gain drop; 40 ps loses
       at tt. A preset stretch helps at one end of the corners and hurts at the other.
     - ``make hr-study`` (overlap_*, design notes 55)
   * - R6-4
     - CI's CPU: 365 min against 180, before any high-rejection search is added; a shortening held to
       0.1 dB at 26.6 dB of rejection says little at 45 dB, and notch-width tones at 37.5 and 42.5 MHz sit
       off the 200 ns window's 5 MHz grid.
     - high
     - A count of every bench's runs and their CPU first (design notes 52, README Run time). The
       whole-LNA decks start the LO in order from design values and run 300 ns with looser time-step
       tolerances; the lo bench's start cases run 28 ns, duty and skew from its settled case; no row,
       corner, sample, fault or extracted view went. Each cut held against the deck it replaced at tt.
       The high-rejection mode is not built (design notes 55: out of reach in the model), so no HR search
       or row runs in CI; its model study runs outside CI (``make hr-study``, about 5 min of wall for the
       four corners side by side).
     - ``.ci/run`` (the CPU and wall time it prints; README Run time, from ``doc/run_time_table.py``)
   * - R6-5
     - The drawn Gm's budgets are invisible to a capacitance-only extraction (gate and source-strap
       resistance), and its wires between blocks would go.
     - high
     - layout/lna_gm.py computes each device's gate resistance (fingers strapped from both ends), source
       strap and drain wiring from the drawn geometry and the kit's sheet and contact resistances, with
       its typical and its high-resistance values, and prints them. The 5 um fingers of the first cut put
       2.17 ohm in the NMOS gate at the high corner (design notes 59); in two rows of 2.5 um fingers the
       gates read 0.888 / 1.065 ohm (NMOS, typical / high) and 0.841 / 0.992 ohm (PMOS) against 2 ohm, the
       source straps 0.099 / 0.169 and 0.090 / 0.144 ohm against 0.2 ohm, the drains 0.331 / 0.473 and
       0.328 / 0.437 ohm against the 0.5 ohm set for them, since a C-only extraction can't show what
       cutting OUT's capacitance costs there (design notes 62). The top keeps CWRFIN and CWRFOUT.
     - ``tests/test_layout_gm.py`` (the budgets on known answers, a factor of 2 caught); cells/kulan_notch.spice
   * - R6-6
     - The LO's emission at RFIN, measured by no row: -33.4 dBm at 4 f_LO into the 50 ohm source at tt
       (-29.9 dBm at ss_hot), 13-17 dB above the receiver spurious-emission limits at the antenna.
     - high
     - Cause shown on the lo bench's circuit: every path hand-over draws 38-42 fC from RFIN, alike at all
       four, so they add at 4 f_LO and its multiples, and the shunt-L, series-C match was a high-pass.
       The match is now a low-pass pi (4.3 pF shunt, 8.8 nH series to RFIN's own 5.6 pF): 25 dB less at
       4 f_LO, -54.6 dBm at the worst harmonic at ss_hot. At f_LO, in band, mismatch of the paths' timing
       leaves up to -54.27 dBm in 8 samples (limit -57 dBm): open after three attempts (design notes 50
       and 51); taken up again under R7-1.
     - ``tone`` at every corner and its 8 mismatch samples (rows lo_emission_flo, lo_emission,
       lo_emission_flo_mismatch, lo_emission_mismatch); ``tests/test_measure_tone.py`` (emission on known
       powers)
   * - R7-1
     - No single lever reaches -60 dBm at f_LO over the tone samples inside the power row: the fixed part
       (about 0.45 mV) and the random part (about 1.1 mV) of the baseband pattern line up in a sample.
     - high
     - The fixed part removed first: the retimers' data edges raced the end of their own pulse; two more
       inverters on each data line (lna_logen) take f_LO without mismatch from -65.66 to -86.20 dBm at
       tt, -71.68 to -84.06 at ss_hot, -62.76 to -85.09 at ff_cold (design notes 57). Each lever on the
       random part measured and costed before keeping it (design notes 58): twice the first taper, worse
       (-48.07 dBm); equal, simultaneous edges raise the sensitivity 18 %; twice the NAND and first taper,
       -56.11 dBm at 59.62 mW of the 60 mW row and lo_duty_spread_sys missed at ss_cold; charge
       cancellation about 4.5 mW; a loop pairing 0 with 2 and 1 with 3 needs four controls held to about
       0.01 % of duty. None kept; the row stays pending, out of reach as analysed: -52.50 dBm (3 of 8) on the
       schematic Gm, -54.97 dBm (2 of 8) on both drawn leaves with the settled start (design notes 61-63).
     - ``tone`` at every corner (row lo_emission_flo) and its 8 samples at tt (lo_emission_flo_mismatch,
       pending); ``band`` (row power); the lo circuit and tone runs of design notes 57 and 58
   * - R7-2
     - A proxy row from "dB per ps of one path" passes failing samples and misses the worst corner.
     - high
     - Measured as asked: the phasor per ps of each edge at tt, ss_hot and ff_cold, both banks, sign kept
       (design notes 58). The edges of four samples times those sensitivities give 75-90 % of the
       measured phasor, so such a proxy reads 1-2.5 dB low, outside the 1 dB bar: not built. The samples
       at ss_hot and ff_cold were run once (-53.08 and -52.80 dBm); no CI row holds them, for CPU (pending
       lo_emission_mismatch_corners).
     - the sensitivity runs and sample runs of design notes 57 and 58; ``signoff/pending``
   * - R7-3
     - HR's stretch lands in the opposite-path difference, and no emission row runs in HR.
     - high
     - The high-rejection mode is not built (design notes 55, pending hr_mode, which lists its emission
       rows); nothing in the default mode stretches a path.
     - ``signoff/pending`` (hr_mode)
   * - R7-4
     - Items 2b, 3 and 4 together overrun CI's 180 min of CPU.
     - high
     - No bench run is added by the emission work: the fix is in lna_logen, and its rows are the tone
       bench's that ran before. The corners' samples stay out of CI (pending lo_emission_mismatch_corners,
       about 24-60 min of CPU). The drawn Gm's tone run was timed before its key went in, its fingers
       merged and dummies tied: the first cut 103.4 s of CPU against 102.7 s with its schematic (design
       notes 59); the key then came out after CI voided a tone sample on the bench's start (design notes
       60). With the start solved first (design notes 61) and the Gm of design notes 62-63: 86.8 s
       against 86.7 s, side by side on an idle machine, and the key is in the LNA's configuration.
     - ``.ci/run`` (its printed CPU and wall; README Run time)
   * - R7-5
     - The drawn Gm's body pin VBN would short to VSS through the substrate.
     - high
     - The drawn Gm's NMOS sits in a p-well inside deep n-well (the DNW on VDD through an n-well ring),
       tapped to VBN; the substrate tie is VSS. Magic's extraction keeps VBN a net of its own (the NMOS
       body on VBN, not VSS), and LVS matches the schematic's ports (design notes 59).
     - ``signoff run signoff/lna_gm.toml`` (drc, lvs, pex, lef, gm_drawn)
   * - R7-6
     - Both banks carry the f_LO pattern, and RFIN's hand-over waveform is large.
     - medium
     - Both banks measured: the output bank's pattern is RFIN's f_LO through the Gm (BBR about -2.2 times
       BBL in each sample), and its own edges weigh 6-17 % of the input bank's. RFIN and RFOUT folded over
       the LO period: 53.0 / 38.2 mV pp at tt, 63.9 / 58.5 at ss_hot, 46.6 / 35.2 at ff_cold; smaller with
       overlapped edges (33.8 mV at a 0.5 ps gap) but the sensitivity rises, so not kept (design notes 58).
     - the sensitivity runs of design notes 58
