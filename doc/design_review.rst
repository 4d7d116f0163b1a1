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
       corners), VSW 0.30 V chosen by the sweep, R_RFIN 50 ohm.
     - ``tone`` at every corner (rows rejection, function_rejection); ``make vsw-sweep``; ``make crossings``
   * - DR2
     - The +5 MHz gain sees C_SH1 + C_P + (1+A) C_S at each BBL node, not C_S alone.
     - high
     - C_SH1 36.4 pF with 396 nH, C_S 5.5 pF, C_SH2 100 pF, C_P 40 pF.
     - ``tone`` and ``band`` at every corner; ``make passband-sweep``
   * - DR3
     - 60 mS of Gm leaves the gain at 3.5-4.3 dB.
     - high
     - Gm >= 90 mS at ss_hot (NMOS 400/0.2 um, PMOS 600/0.15 um, 6.2-6.7 mA).
     - ``gm`` at every corner (project row gm_budget); ``band`` at every corner
   * - DR4
     - LO power outgrows its budget once the switches grow.
     - medium
     - Last buffers sized per switch; the power row holds at 1.0 GHz.
     - ``band`` at 1.0 GHz, tt (row power); ``lo`` prints power_lo_mw
   * - DR5
     - Duty and skew fail before any mismatch when a pulse's two edges come from different latches.
     - high
     - Every pulse is retimed on CLK or CLKB from a matched splitter.
     - ``lo`` at every corner (project rows lo_duty_spread_sys, lo_skew_sys)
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
     - The LO benches run the generator, core and baseband network alone; faults aim at short benches.
     - CI wall time in the README
   * - DR11
     - A one-port model drops the coupling that sets the in-band gain.
     - medium
     - Open: the model is not built yet.
     - ``signoff/pending`` (model)
   * - R2-1
     - With the inductor in series, only C_S holds BBLk at RF offsets far from 40 MHz.
     - high
     - C_P 40 pF from each BBLk to VSS.
     - ``tone`` at every corner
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
     - See DR5.
     - ``lo`` rows at every corner; ``lo_mm`` 30 samples at ss_cold
   * - R3-3
     - Bias start-up shown on an incomplete circuit with an ideal IBIAS.
     - medium
     - Whole-LNA start-up from a supply ramp with a real IBIAS source and the clock running.
     - ``make startup-lna``
   * - R3-4
     - Wire loads between blocks inside the leaf to be drawn; probed gates not labelled.
     - medium
     - Loads between blocks in the top cell; GL0-GL3 and GR0-GR3 labelled in the layout.
     - ``signoff/lna_core.toml`` (lvs); ``lo`` on the extracted core
   * - R3-5
     - Wording about how the work was organised; stale values; runt pulses in the stopped-clock bench.
     - low
     - Design facts only; values from the cells; 50 ps edges on the holds.
     - reading of the files; ``lo_stop``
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
