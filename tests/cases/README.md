# tests/cases

Small inputs for the measure tests, written by the project.

- `*.dat` here: hand-written wrdata files, one fault each (named after it), and `good.dat`.
- `ngspice/`: two decks with answers computed by hand in their comments (`loop.sp`, `startup.sp`) and the
  wrdata files ngspice 45 wrote from them (`cd tests/cases/ngspice && ngspice -b loop.sp`, the same for
  `startup.sp`), so that the reader is tested on ngspice's own output format.
