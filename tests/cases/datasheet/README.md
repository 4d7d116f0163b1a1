# tests/cases/datasheet

`good/`: hand-written logs in the form that `signoff sim` prints, one per run set of `make datasheet-sweeps`,
for `tests/test_plot_datasheet.py`, which spoils one log at a time.

- passband: gain 8 dB (tt) or 7 dB (ss_hot) less 0.1 dB per MHz from +5 MHz, but at -40 MHz -14 / -10 dB
  (the LNA) and -4 / -3 dB (the switched-C copy): rejection at -40 MHz 22 / 17 dB and 12 / 10 dB.
- tone at f_LO 0.70 + 0.05 k GHz: gain 7 - 0.25 k dB, rejection 20 + k dB at tt and 15 + k dB at ss_hot; LO
  emission into the source at f_LO -70 + k dBm (tt) and -75 + k dBm (ss_hot), at the worst other harmonic
  -55 - k dBm (tt) and -52 - k dBm (ss_hot).
- band at 1.0 GHz, tt: 20.5 mW on VDD, 36.2 mW on VDDLO, 56.7 mW in all.
