"""Whole-LNA start-up (startup_lna.dat): RFIN, RFOUT and the eight baseband nodes from a supply ramp at
t = 0, with the LO running. Columns: time, vsw, ibias (current into the IBIAS pin) and the nodes rfin,
rfout, bbl0..bbl3, bbr0..bbr3.

Each column is averaged over one LO period (1/flo), once per period, which removes the LO ripple. A
node's final value is the mean of its period averages over the last 1 us of the record; the reference
is the settled end of the run, because an operating point of the same circuit holds the LO static (one
path on, three off) and is not the running bias.
  settle_<node>_us = the time after which the node's period average stays within 5 mV of its final
                     value, interpolated where it enters the band, in us
  settle_us        = the latest settle_<node>_us
  tail_mv          = the largest departure of any node's period average from its final value within the
                     last 1 us; fails above 1 mV (the record ends before the bias has settled)
  dc_out_mv        = final rfout - final vsw;  dc_in_mv = final rfin - final vsw
  bb_max_mv        = the largest |final bb node - final vsw| over the eight baseband nodes
  ibias_ua         = mean IBIAS current over the last 1 us
Fails if the record is shorter than three tail lengths.
"""
import numpy as np

from . import cli, dsp
from .wrdata import MeasureError, read

NODES = ["rfin", "rfout"] + [f"bbl{k}" for k in range(4)] + [f"bbr{k}" for k in range(4)]
BAND_V = 5e-3      # settling band about the final value
TAIL_S = 1e-6      # final value: the last 1 us
TAIL_MAX_V = 1e-3  # largest departure allowed within the tail


def period_averages(t, y, period):
    """(times, averages): y averaged over consecutive periods from the record start, at their centres."""
    n = int(np.floor((t[-1] - t[0]) / period * (1 + 1e-9)))
    if n < 2:
        raise MeasureError(f"record of {t[-1] - t[0]:.4g} s holds fewer than two LO periods")
    tq = t[0] + period / 2 + period * np.arange(n)
    return tq, dsp.moving_average(t, y, period, tq)


def settle_time(tq, avg, final, band=BAND_V):
    """The time after which avg stays within band of final, interpolated where it enters the band."""
    err = avg - final
    out = np.abs(err) > band
    if not out.any():
        return float(tq[0])
    i = len(out) - 1 - int(out[::-1].argmax())
    if i == len(out) - 1:
        raise MeasureError("the last period average is outside the band: never settles")
    edge = band if err[i] > 0 else -band
    return float(tq[i] + (tq[i + 1] - tq[i]) * (err[i] - edge) / (err[i] - err[i + 1]))


def analyse(path, flo):
    """Figures of one start-up record (see the module's description)."""
    rec = read(path, ["vsw", "ibias"] + NODES)
    t = rec["time"]
    if t[-1] - t[0] < 3 * TAIL_S:
        raise MeasureError(f"record of {1e6 * (t[-1] - t[0]):.3g} us is shorter than {3e6 * TAIL_S:.3g} us")
    period = 1 / flo
    out, final, tail = {}, {}, 0.0
    for name in ["vsw", "ibias"] + NODES:
        tq, avg = period_averages(t, rec[name], period)
        last = tq >= tq[-1] - TAIL_S
        final[name] = float(np.mean(avg[last]))
        if name in NODES:
            tail = max(tail, float(np.max(np.abs(avg[last] - final[name]))))
            out[f"settle_{name}_us"] = 1e6 * settle_time(tq, avg, final[name])
    if tail > TAIL_MAX_V:
        raise MeasureError(f"a node moves {1e3 * tail:.3g} mV within the last {1e6 * TAIL_S:g} us: "
                           "the record ends before the bias has settled")
    out["settle_us"] = max(out[f"settle_{name}_us"] for name in NODES)
    out["tail_mv"] = 1e3 * tail
    out["dc_out_mv"] = 1e3 * (final["rfout"] - final["vsw"])
    out["dc_in_mv"] = 1e3 * (final["rfin"] - final["vsw"])
    out["bb_max_mv"] = 1e3 * max(abs(final[n] - final["vsw"]) for n in NODES if n.startswith("bb"))
    out["ibias_ua"] = 1e6 * final["ibias"]
    return out


def main(argv=None):
    """python3 -m measure.startup_lna [--dir D] [--flo F]"""
    def body(argv):
        args = cli.parser("measure.startup_lna", __doc__, flo_default=0.9e9).parse_args(argv)
        folder = cli.folder(args)
        cli.emit(analyse(folder / "startup_lna.dat", cli.flo(args, 0.9e9)))
        return 0
    return cli.run("measure.startup_lna", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
