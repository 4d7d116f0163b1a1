"""Tone bench (tone.dat): in-band gain, rejection at the TX offset, S11, output DC, bias drift and the
LO's emission at the RF ports.

The record holds a window [t0, t0 + tw] (default 100 ns + 200 ns, so tones sit on 5 MHz bins):
f_sig = flo + foff_sig, f_rej = flo + foff_rej, each an integer number of cycles in the window. The
offsets are the deck's own parameters, which it writes into tones.txt beside the record (lines
`foff_sig = 5E+06`, `foff_rej = -4E+07`). Columns: src (EMF of the 50 ohm source), port (voltage after
it), iport (current from the source into the port), load (voltage across the 50 ohm load), vsw and the
dc_* bias probes. V(f) is the coherent single-bin DFT of a column over the window.

  gain_db   = 20 log10(|V_load(f_sig)| / (|V_src(f_sig)| / 2))      (gain from the available voltage)
  rej_db    = gain at f_sig - gain at f_rej
  s11_db    = 20 log10 |b / a| at f_sig, a = (V + Z0 I)/2, b = (V - Z0 I)/2, V = port, I = iport, Z0 = 50
  dc_out_mv = mean(dc_rfout) - mean(vsw), mV (positive: RFOUT above VSW)
  drift_mv  = largest over the dc_* columns of |slope| * tw, the slope fitted with an offset and
              sinusoids at every multiple of 1/tw up to 100 MHz after a moving average over one LO
              period (see dsp.drift), in mV
  emis_src_h<k>_dbm  = power into the 50 ohm source at k flo, 10 log10(Z0 |I_port(k flo)|^2 / 2 / 1 mW),
                      for every k with k flo <= 12.75 GHz (the source's EMF holds no LO harmonic)
  emis_load_h<k>_dbm = power into the 50 ohm load at k flo, 10 log10(|V_load(k flo)|^2 / (2 Z0) / 1 mW)
  lo_emission_flo_dbm  = emis_src_h1_dbm;   lo_emission_dbm  = largest emis_src_h<k>_dbm, k >= 2
  load_emission_flo_dbm = emis_load_h1_dbm; load_emission_dbm = largest emis_load_h<k>_dbm, k >= 2
  lo_emission_h = the k of lo_emission_dbm
Fails (exit 1, after the figures) when drift_mv > 5 mV (DR6).
"""
import math

import numpy as np

from . import cli, dsp
from .wrdata import MeasureError, read

Z0 = 50.0
DRIFT_MAX_MV = 5.0     # DR6
F_EMISSION_MAX = 12.75e9
OFFSETS = "tones.txt"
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


def read_offsets(folder, names=("foff_sig", "foff_rej")):
    """{name: Hz} of the tone offsets from f_LO that the deck wrote into tones.txt, one `name = value`
    line each; fails on a missing file, a garbled or repeated line, or a missing name."""
    path = folder / OFFSETS
    try:
        text = path.read_text()
    except OSError as err:
        raise MeasureError(f"{OFFSETS}: cannot read ({err.strerror}); the deck writes its tone offsets there") from None
    found = {}
    for line in filter(str.strip, text.splitlines()):
        name, eq, value = line.partition("=")
        name = name.strip()
        if not eq or not name.isidentifier() or name in found:
            raise MeasureError(f"{OFFSETS}: bad or repeated line {line.strip()!r}")
        found[name] = cli.number(value.strip(), f"{OFFSETS} {name}")
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError(f"{OFFSETS}: no {', '.join(missing)}")
    return {n: found[n] for n in names}


def emission(rec, flo, a, b):
    """Power at each LO harmonic up to 12.75 GHz into the source and into the load, in dBm."""
    t, tw = rec["time"], b - a
    orders = range(1, int(F_EMISSION_MAX / flo * (1 + 1e-9)) + 1)
    if len(orders) < 2:
        raise MeasureError(f"flo {flo:.4g} Hz leaves no harmonic below {F_EMISSION_MAX:.4g} Hz")
    per = {}
    for k in orders:
        f = _tone_freq(k * flo, tw)
        i_src = abs(dsp.tone(t, rec["iport"], f, a, b))
        v_load = abs(dsp.tone(t, rec["load"], f, a, b))
        if not i_src > 0 or not v_load > 0:
            raise MeasureError(f"no LO harmonic {k} at all in iport or load: the record is empty there")
        per[f"emis_src_h{k}_dbm"] = 10 * math.log10(Z0 * i_src**2 / 2 / 1e-3)
        per[f"emis_load_h{k}_dbm"] = 10 * math.log10(v_load**2 / (2 * Z0) / 1e-3)
    worst = max(orders[1:], key=lambda k: per[f"emis_src_h{k}_dbm"])
    # the summary first: signoff's one-line digest of a run keeps only the first figures
    out = {"lo_emission_flo_dbm": per["emis_src_h1_dbm"],
           "lo_emission_dbm": per[f"emis_src_h{worst}_dbm"], "lo_emission_h": worst,
           "load_emission_flo_dbm": per["emis_load_h1_dbm"],
           "load_emission_dbm": max(per[f"emis_load_h{k}_dbm"] for k in orders[1:])}
    out.update(per)
    return out


def analyse(path, flo, t0, tw, offsets, rej=True, lo_emission=False):
    """Figures of one tone record: gain_db, rej_db (if rej), s11_db, dc_out_mv, drift_mv, and the
    emission figures (if lo_emission). offsets: {foff_sig, foff_rej} in Hz (read_offsets)."""
    rec = read(path, COLUMNS)
    t = rec["time"]
    dsp.check_window(t, t0, tw)
    a, b = t0, t0 + tw
    fs = _tone_freq(flo + offsets["foff_sig"], tw)
    out = {"gain_db": _gain_db(rec, fs, a, b, "signal")}
    if rej:
        fr = _tone_freq(flo + offsets["foff_rej"], tw)
        out["rej_db"] = out["gain_db"] - _gain_db(rec, fr, a, b, "rejection")
    v = dsp.tone(t, rec["port"], fs, a, b)
    i = dsp.tone(t, rec["iport"], fs, a, b)
    inc, refl = (v + Z0 * i) / 2, (v - Z0 * i) / 2
    if not abs(inc) > 0 or not abs(refl) > 0:
        raise MeasureError("S11 undecided: no incident or no reflected wave at f_sig")
    out["s11_db"] = 20 * math.log10(abs(refl) / abs(inc))
    out["dc_out_mv"] = 1e3 * (dsp.mean(t, rec["dc_rfout"], a, b) - dsp.mean(t, rec["vsw"], a, b))
    out["drift_mv"] = max(1e3 * dsp.drift(t, rec[c], a, b, 1 / flo) for c in DC)
    if lo_emission:
        out.update(emission(rec, flo, a, b))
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
        folder, rej = cli.settled_folder(args), args.tones == "sig,rej"
        offsets = read_offsets(folder, ("foff_sig", "foff_rej") if rej else ("foff_sig",))
        figures = analyse(folder / "tone.dat", cli.flo(args, 0.9e9), t0, tw, offsets, rej=rej,
                          lo_emission=True)
        cli.emit(figures)
        check_drift(figures)
        return 0
    return cli.run("measure.tone", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
