"""Sweeps of the whole LNA: the passband record and the tables of the vsw-sweep and passband-sweep targets.

  python3 -m measure.sweep passband [--dir D] [--flo F] [--t0 S] [--tw S]
      passband.dat (the columns of tone.dat): the source holds tones at some of f_LO +/- 5, 10 ... 60 MHz.
      For each tone found in src: gain_<m|p><offset>_db = 20 log10(|V_load(f)| / (|V_src(f)| / 2)) (m: below
      f_LO, p: above), and drift_mv as in measure.tone. Fails if src holds none of those tones, and (after
      the figures) when drift_mv > 5 mV.
  python3 -m measure.sweep table-passband LOG...
  python3 -m measure.sweep table-vsw LOG...
      read the lines of `signoff sim`'s output that give one run's figures (bench, corner, swept values,
      then name=value pairs) and print a Markdown table; table-passband adds
      the -3 dB edges (from +5 MHz out, 3 dB below the largest gain), the notch depths and the rejection gain(+5) - gain(-40).
"""
import math
import re
import sys

import numpy as np

from . import cli, dsp, tone
from .wrdata import MeasureError, read

STEP = 5e6
OFFSETS = [STEP * k * s for s in (-1, 1) for k in range(1, 13)]


def offset_name(offset):
    """gain_m40_db for -40 MHz, gain_p5_db for +5 MHz."""
    mhz = round(offset / 1e6)
    return f"gain_{'m' if mhz < 0 else 'p'}{abs(mhz)}_db"


def passband(path, flo, t0, tw):
    """Gain at every tone of the record, and the bias drift."""
    rec = read(path, tone.COLUMNS)
    t = rec["time"]
    dsp.check_window(t, t0, tw)
    a, b = t0, t0 + tw
    peak = np.max(np.abs(rec["src"][(t >= a) & (t <= b)]), initial=0.0)
    out = {}
    for offset in OFFSETS:
        f = tone._tone_freq(flo + offset, tw)
        vs = abs(dsp.tone(t, rec["src"], f, a, b))
        if not vs > 1e-3 * peak:
            continue
        vl = abs(dsp.tone(t, rec["load"], f, a, b))
        if not vl > 0:
            raise MeasureError(f"no load tone at {f:.6g} Hz")
        out[offset_name(offset)] = 20 * math.log10(vl / (vs / 2))
    if not out:
        raise MeasureError("src holds no tone at f_LO +/- 5 ... 60 MHz")
    out["drift_mv"] = max(1e3 * dsp.drift(t, rec[c], a, b, 1 / flo) for c in tone.DC)
    return out


def edges(offsets, gains, anchor=5e6, drop=3.0):
    """(lower edge, upper edge) in Hz: going out from the in-band point `anchor`, where the gain, linear in
    dB between points, first falls `drop` dB below the largest gain of the sweep. An edge beyond the
    sweep is None. Fails if the anchor is not a point of the sweep or is itself below that level."""
    order = np.argsort(offsets)
    x, g = np.asarray(offsets, float)[order], np.asarray(gains, float)[order]
    if len(x) < 2 or np.any(np.diff(x) <= 0):
        raise MeasureError("the sweep needs two or more distinct offsets")
    level = g.max() - drop
    hit = np.flatnonzero(np.isclose(x, anchor, rtol=0, atol=1.0))
    if len(hit) != 1:
        raise MeasureError(f"no sweep point at {anchor / 1e6:+g} MHz")
    start = int(hit[0])
    if g[start] < level:
        raise MeasureError(f"the gain at {anchor / 1e6:+g} MHz is more than {drop:g} dB below the peak")
    found = []
    for step in (-1, 1):
        i, edge = start, None
        while 0 <= i + step < len(x):
            j = i + step
            if g[j] < level:
                edge = x[i] + (x[j] - x[i]) * (g[i] - level) / (g[i] - g[j])
                break
            i = j
        found.append(edge)
    return found[0], found[1]


# ---- tables from signoff sim's output ----

RUN = re.compile(r"^(\w+) (\w+)((?: \w+=[^\s:]+)*): (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")


def runs(text):
    """{(bench, corner, ((param, value), ...)): {figure: value}} from signoff sim's lines of the form
    `tone tt vswv=0.3: gain_db=7.1089, rej_db=28.121`; a run whose line holds no figure (a failed
    post) is kept with none."""
    out = {}
    for line in text.splitlines():
        m = RUN.match(line.strip())
        if not m or m.group(1) == "row":
            continue
        params = tuple(tuple(p.split("=", 1)) for p in m.group(3).split())
        figures = {}
        for item in m.group(4).split(", "):
            f = FIGURE.match(item.strip())
            if f:
                figures[f.group(1)] = cli.number(f.group(2), f.group(1))
        key = (m.group(1), m.group(2), params)
        if key in out:
            raise MeasureError(f"run {' '.join(key[:2])} {params} appears twice")
        out[key] = figures
    return out


def _need(figures, name, where):
    if name not in figures:
        raise MeasureError(f"{where}: no figure {name}")
    return figures[name]


def table_vsw(found):
    """Markdown rows: corner, vswv, gain, rejection, S11, dc_out, drift (tone bench runs)."""
    rows = ["| corner | VSW (V) | gain (dB) | rejection (dB) | S11 (dB) | dc_out (mV) | drift (mV) |",
            "|---|---|---|---|---|---|---|"]
    picked = sorted((k for k in found if k[0] == "tone"),
                    key=lambda k: (k[1], cli.number(dict(k[2]).get("vswv", "nan"), "vswv")))
    if not picked:
        raise MeasureError("no tone runs in the input")
    for bench, corner, params in picked:
        where = f"{bench} {corner} {params}"
        vsw = dict(params).get("vswv")
        f = found[(bench, corner, params)]
        vals = [_need(f, n, where) for n in ("gain_db", "rej_db", "s11_db", "dc_out_mv", "drift_mv")]
        rows.append(f"| {corner} | {vsw} | " + " | ".join(f"{v:.2f}" for v in vals) + " |")
    return rows


def table_passband(found):
    """Markdown rows of gain against offset per corner, then the edges and notch depths."""
    corners = {}
    for (bench, corner, params), f in found.items():
        if bench != "passband":
            continue
        for name, value in f.items():
            m = re.fullmatch(r"gain_([mp])(\d+)_db", name)
            if m:
                offset = (-1 if m.group(1) == "m" else 1) * float(m.group(2)) * 1e6
                corners.setdefault(corner, {})[offset] = value
    if not corners:
        raise MeasureError("no passband runs in the input")
    names = sorted(corners)
    offsets = sorted(set().union(*corners.values()))
    rows = ["| offset (MHz) | " + " | ".join(f"gain {c} (dB)" for c in names) + " |",
            "|---|" + "---|" * len(names)]
    for x in offsets:
        cells = [f"{corners[c][x]:.2f}" if x in corners[c] else "" for c in names]
        rows.append(f"| {x / 1e6:+.0f} | " + " | ".join(cells) + " |")
    rows += ["", "| corner | peak (dB) at (MHz) | -3 dB edges (MHz) | notch -40 MHz below peak (dB) "
             "| notch +40 MHz below peak (dB) | gain(+5) - gain(-40) (dB) |", "|---|---|---|---|---|---|"]
    for c in names:
        g = corners[c]
        for x in (-40e6, 40e6, 5e6):
            if x not in g:
                raise MeasureError(f"passband {c}: no gain at {x / 1e6:+.0f} MHz")
        xs = sorted(g)
        lo, hi = edges(xs, [g[x] for x in xs])
        peak_at = max(g, key=g.get)
        side = [f"{e / 1e6:+.1f}" if e is not None else "beyond the sweep" for e in (lo, hi)]
        rows.append(f"| {c} | {g[peak_at]:.2f} at {peak_at / 1e6:+.0f} | {side[0]} / {side[1]} | "
                    f"{g[peak_at] - g[-40e6]:.2f} | {g[peak_at] - g[40e6]:.2f} | {g[5e6] - g[-40e6]:.2f} |")
    return rows


def main(argv=None):
    """python3 -m measure.sweep passband|table-vsw|table-passband ..."""
    def body(argv):
        if not argv or argv[0] not in ("passband", "table-vsw", "table-passband"):
            raise MeasureError("first argument: passband, table-vsw or table-passband")
        if argv[0] == "passband":
            p = cli.parser("measure.sweep passband", __doc__, flo_default=0.9e9, window=True)
            args = p.parse_args(argv[1:])
            t0, tw = cli.window(args)
            figures = passband(cli.settled_folder(args) / "passband.dat", cli.flo(args, 0.9e9), t0, tw)
            cli.emit(figures)
            tone.check_drift(figures)
            return 0
        if len(argv) < 2:
            raise MeasureError(f"{argv[0]}: name one or more files of signoff sim's output")
        found = {}
        for name in argv[1:]:
            try:
                text = open(name).read()
            except OSError as err:
                raise MeasureError(f"{name}: cannot read ({err.strerror})") from None
            for key, figures in runs(text).items():
                if key in found:
                    raise MeasureError(f"run {' '.join(key[:2])} {key[2]} appears twice")
                found[key] = figures
        rows = table_vsw(found) if argv[0] == "table-vsw" else table_passband(found)
        print("\n".join(rows))
        sys.stdout.flush()
        return 0
    return cli.run("measure.sweep", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
