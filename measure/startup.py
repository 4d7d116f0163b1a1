"""Start-up bench: startup_op.dat (columns vout vsw, one row: the operating point at the same
corner) and startup.dat (columns time vdd vout, a supply ramp from t = 0).

  final_mv  = (vout_op - vsw) in mV; fails if |vout_op - vsw| > 0.1 V (not a working bias)
  settle_us = the time after which vout stays within 10 mV of vout_op to the end of the record,
              interpolated where it enters the band, in us; fails if it never does
"""
from . import cli
from .wrdata import MeasureError, read

BIAS_MAX_V = 0.1     # |vout_op - vsw| of a working bias
BAND_V = 10e-3       # settling band about vout_op


def analyse(op_path, ramp_path):
    """settle_us and final_mv from the operating point and the supply-ramp record."""
    op = read(op_path, ["vout", "vsw"], axis=None, rows=1)
    vout_op, vsw = float(op["vout"][0]), float(op["vsw"][0])
    if abs(vout_op - vsw) > BIAS_MAX_V:
        raise MeasureError(f"operating point vout = {vout_op:.4g} V is {vout_op - vsw:+.3g} V from "
                           f"vsw = {vsw:.4g} V: not a working bias")
    rec = read(ramp_path, ["vdd", "vout"])
    t, err = rec["time"], rec["vout"] - vout_op
    if abs(err[-1]) > BAND_V:
        raise MeasureError(f"vout ends {1e3 * err[-1]:+.1f} mV from the operating point: never settles")
    out = abs(err) > BAND_V
    if not out.any():
        settle = t[0]
    else:
        i = len(out) - 1 - int(out[::-1].argmax())  # the last sample outside the band
        edge = BAND_V if err[i] > 0 else -BAND_V
        settle = t[i] + (t[i + 1] - t[i]) * (err[i] - edge) / (err[i] - err[i + 1])
    return {"settle_us": 1e6 * settle, "final_mv": 1e3 * (vout_op - vsw)}


def main(argv=None):
    """python3 -m measure.startup [--dir D]"""
    def body(argv):
        args = cli.parser("measure.startup", __doc__).parse_args(argv)
        folder = cli.folder(args)
        cli.emit(analyse(folder / "startup_op.dat", folder / "startup.dat"))
        return 0
    return cli.run("measure.startup", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
