"""Loop bench (loop.dat, columns frequency re im): the return ratio RR = re + j im of the replica
DC loop, large and positive at low frequency for negative feedback.

  dc_gain_db = 20 log10 |RR| at the lowest frequency (must be above 0 dB)
  ugf_hz     = the first frequency where |RR| falls through 1, interpolated in log f (dB against log f)
  pm_deg     = 180 + phase(RR) at ugf_hz, the phase unwrapped from the lowest frequency and
               interpolated in log f
Fails if |RR| is not above 1 at the lowest frequency or never falls below 1, or if the phase at the
lowest frequency is beyond +-135 deg (an inverted loop, not negative feedback).
"""
import math

import numpy as np

from . import cli
from .wrdata import MeasureError, read


def analyse(path):
    """pm_deg, ugf_hz and dc_gain_db of the return ratio in `path`."""
    rec = read(path, ["re", "im"], axis="frequency")
    f = rec["frequency"]
    if f[0] <= 0:
        raise MeasureError(f"frequency {f[0]} is not positive")
    rr = rec["re"] + 1j * rec["im"]
    mag = np.abs(rr)
    if not mag[0] > 1:
        raise MeasureError(f"|RR| = {mag[0]:.3g} at the lowest frequency is not above 1")
    phase = np.degrees(np.unwrap(np.angle(rr)))
    if abs(phase[0]) > 135:
        raise MeasureError(f"phase(RR) = {phase[0]:.0f} deg at the lowest frequency: not negative feedback")
    below = np.flatnonzero(mag <= 1)
    if len(below) == 0:
        raise MeasureError("|RR| never falls below 1")
    i = below[0] - 1                                # mag[i] > 1 >= mag[i + 1]
    x, db = np.log10(f[i:i + 2]), 20 * np.log10(mag[i:i + 2])
    u = db[0] / (db[0] - db[1])                     # fraction of the step where |RR| = 0 dB
    ugf = 10 ** (x[0] + u * (x[1] - x[0]))
    pm = 180 + phase[i] + u * (phase[i + 1] - phase[i])
    return {"pm_deg": pm, "ugf_hz": ugf, "dc_gain_db": 20 * math.log10(mag[0])}


def main(argv=None):
    """python3 -m measure.loop [--dir D]"""
    def body(argv):
        args = cli.parser("measure.loop", __doc__).parse_args(argv)
        cli.emit(analyse(cli.folder(args) / "loop.dat"))
        return 0
    return cli.run("measure.loop", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
