# tests/cases

Small inputs for the measure tests, written by the project.

- `*.dat` here: hand-written wrdata files, one fault each (named after it), and `good.dat`.
- `ngspice/`: two decks with answers computed by hand in their comments (`loop.sp`, `startup.sp`) and the
  wrdata files ngspice 45 wrote from them (`cd tests/cases/ngspice && ngspice -b loop.sp`, the same for
  `startup.sp`), so that the reader is tested on ngspice's own output format.
- `sweep_vsw.log`, `sweep_vsw_failed.log`, `sweep_passband.log`: hand-written lines in the form that
  `signoff sim` prints for each run (`bench corner param=value: figure=value, ...`), for the table modes of
  `measure.sweep`. The passband case holds the gain 8 - 0.08 |offset - 5 MHz| dB with -14 dB at -40 MHz and
  -12 dB at +40 MHz, whose edges and notch depths the test states.
- `match_noise/`: `match_noise.sp`, the bench's lossy pi match between a noiseless source and a noiseless load
  with each loss resistor's .noise part, which `tests/test_model_match_noise.py` runs with ngspice in a
  temporary folder and holds the model's match-noise formula against; `good.dat`, and hand-written faults
  (a missing column, a negative density) for the test's record reader, which is measure.wrdata's.
- `xschem/kulan_notch_tb.sch`: one instance of `xschem/kulan_notch.sym` with a labelled net on each pin, which
  `tests/test_xschem_symbol.py` netlists with xschem to check the instance line's port order.
