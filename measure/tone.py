"""Tone bench (tone.dat): in-band gain, rejection at the TX offset, S11, output DC and bias drift.

The record holds a window [t0, t0 + tw] (default 100 ns + 200 ns, so tones sit on 5 MHz bins):
f_sig = flo + 5 MHz, f_rej = flo - 40 MHz, each an integer number of cycles in the window.
Columns: src (EMF of the 50 ohm source), port (voltage after it), iport (current from the source into
the port), load (voltage across the 50 ohm load), vsw and the dc_* bias probes. V(f) is the coherent
single-bin DFT of a column over the window.

  gain_db   = 20 log10(|V_load(f_sig)| / (|V_src(f_sig)| / 2))      (gain from the available voltage)
  rej_db    = gain at f_sig - gain at f_rej
  s11_db    = 20 log10 |b / a| at f_sig, a = (V + Z0 I)/2, b = (V - Z0 I)/2, V = port, I = iport, Z0 = 50
  dc_out_mv = mean(dc_rfout) - mean(vsw), mV (positive: RFOUT above VSW)
  drift_mv  = largest over the dc_* columns of |slope| * tw, the slope fitted with an offset and
              sinusoids at every multiple of 1/tw up to 100 MHz after a moving average over one LO
              period (see dsp.drift), in mV
Fails (exit 1, after the figures) when drift_mv > 5 mV (DR6).
"""
import math

import numpy as np

from . import cli, dsp
from .wrdata import MeasureError, read

Z0 = 50.0
F_SIG = 5e6            # f_sig - flo
F_REJ = -40e6          # f_rej - flo
DRIFT_MAX_MV = 5.0     # DR6
DC = ["dc_rfin", "dc_rfout"] + [f"dc_bbl{k}" for k in range(4)] + [f"dc_bbr{k}" for k in range(4)]
COLUMNS = ["src", "port", "iport", "load", "vsw"] + DC


def _tone_freq(f, tw):
    """f, after checking that it is positive and an integer number of cycles in the window."""
    cycles = f * tw
    if f <= 0 or abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError(f"tone {f:.6g} Hz is not an integer number of cycles in {tw:.4g} s")
    return f


def _gain_db(rec, f, a, b, name):
    """20 log10(|V_load(f)| / (|V_src(f)| / 2)); fails if the source holds no tone at f (none within
    80 dB of its peak in the window) or the load reads exactly nothing."""
    t = rec["time"]
    vs = abs(dsp.tone(t, rec["src"], f, a, b))
    vl = abs(dsp.tone(t, rec["load"], f, a, b))
    peak = np.max(np.abs(rec["src"][(t >= a) & (t <= b)]), initial=0.0)
    if not vs > 1e-4 * peak or not vl > 0:
        raise MeasureError(f"no {name} tone at {f:.6g} Hz in src or load")
    return 20 * math.log10(vl / (vs / 2))


def analyse(path, flo, t0, tw, rej=True):
    """Figures of one tone record: gain_db, rej_db (if rej), s11_db, dc_out_mv, drift_mv."""
    rec = read(path, COLUMNS)
    t = rec["time"]
    dsp.check_window(t, t0, tw)
    a, b = t0, t0 + tw
    fs = _tone_freq(flo + F_SIG, tw)
    out = {"gain_db": _gain_db(rec, fs, a, b, "signal")}
    if rej:
        fr = _tone_freq(flo + F_REJ, tw)
        out["rej_db"] = out["gain_db"] - _gain_db(rec, fr, a, b, "rejection")
    v = dsp.tone(t, rec["port"], fs, a, b)
    i = dsp.tone(t, rec["iport"], fs, a, b)
    inc, refl = (v + Z0 * i) / 2, (v - Z0 * i) / 2
    if not abs(inc) > 0 or not abs(refl) > 0:
        raise MeasureError("S11 undecided: no incident or no reflected wave at f_sig")
    out["s11_db"] = 20 * math.log10(abs(refl) / abs(inc))
    out["dc_out_mv"] = 1e3 * (dsp.mean(t, rec["dc_rfout"], a, b) - dsp.mean(t, rec["vsw"], a, b))
    out["drift_mv"] = max(1e3 * dsp.drift(t, rec[c], a, b, 1 / flo) for c in DC)
    return out


def check_drift(figures):
    """Fail if any *drift*_mv figure exceeds 5 mV (DR6); call after printing the figures."""
    for name, value in figures.items():
        if "drift" in name and value > DRIFT_MAX_MV:
            raise MeasureError(f"{name} = {value:.3g} > {DRIFT_MAX_MV:g} mV: "
                               "the bias drifts in the window (DR6)")


def main(argv=None):
    """python3 -m measure.tone [--dir D] [--flo F] [--t0 S] [--tw S] [--tones sig|sig,rej]"""
    def body(argv):
        p = cli.parser("measure.tone", __doc__, flo_default=0.9e9, window=True)
        p.add_argument("--tones", default="sig,rej", choices=["sig", "sig,rej"],
                       help="sig: a single-tone record (no rej_db)")
        args = p.parse_args(argv)
        t0, tw = cli.window(args)
        figures = analyse(cli.settled_folder(args) / "tone.dat", cli.flo(args, 0.9e9), t0, tw,
                          rej=args.tones == "sig,rej")
        cli.emit(figures)
        check_drift(figures)
        return 0
    return cli.run("measure.tone", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
