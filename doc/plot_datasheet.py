"""The datasheet's curves from the logs of `make datasheet-sweeps` (signoff sim's output, one file a run set).

    python3 doc/plot_datasheet.py check DIR           every run there, with its figures; exit 1 if not
    python3 doc/plot_datasheet.py plot DIR [PLOTS]    the PNGs and PLOTS/README (default doc/plots)

DIR holds the four logs below. Each names its bench, corner and swept values on a line of its own
(`passband tt side=-1: gain_m5_db=6.9, ...`), and its last line says which view of lna_core the runs held.

  passband_lc.log  passband deck, f_LO 0.9 GHz, tt and ss_hot, side -1 and +1: the LNA
  passband_sc.log  the same with lpkg = 1 pF and rpkg = 1 mohm: its switched-C copy (every capacitor kept)
  tone_flo.log     tone bench at f_LO 0.70 ... 1.00 GHz, tt and ss_hot (with the LO's emission at RFIN)
  band_power.log   band bench at f_LO 1.0 GHz, tt: power_gm_mw (VDD pin), power_lo_mw (VDDLO pin), power_mw

rejection at an offset = gain at +5 MHz - gain at that offset (passband), rej_db (tone bench).
Fails (exit 1, one line) on a missing or unreadable log, a failed run, a figure that is not a number, a
missing run, corner, offset or figure, and a log that does not say which view of lna_core it ran.
"""
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.sweep import runs  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

CORNERS = ["tt", "ss_hot"]
OFFSETS_MHZ = [5 * k * s for s in (-1, 1) for k in range(1, 13)]
FLO_GHZ = [0.70, 0.75, 0.80, 0.85, 0.90, 0.95, 1.00]
TONE_FIGURES = ("gain_db", "rej_db", "s11_db", "lo_emission_flo_dbm", "lo_emission_dbm")
EMISSION_LIMITS_DBM = (-57, -47)       # at f_LO; at the other harmonics up to 12.75 GHz
SC_PARAMS = {"lpkg": 1e-12, "rpkg": 1e-3}

LOGS = {
    "passband_lc": "passband deck (sweep_passband.sp), f_LO 0.9 GHz, side -1 and +1",
    "passband_sc": "passband deck with lpkg = 1e-12, rpkg = 1e-3 (switched-C copy), f_LO 0.9 GHz",
    "tone_flo": "tone bench (tone.sp), f_LO 0.70-1.00 GHz in 0.05 GHz steps",
    "band_power": "band bench (band.sp), f_LO 1.0 GHz",
}


def _fail(text):
    raise MeasureError(text)


def _read(folder, name):
    path = Path(folder) / f"{name}.log"
    try:
        return path.read_text()
    except OSError as err:
        _fail(f"{path}: cannot read ({err.strerror})")


def core_view(text, name):
    """'extracted' or 'schematic': the view of lna_core that signoff sim says on its last line."""
    return "extracted" if "lna_core" in drawn_view(text, name) else "schematic"


LEAVES = ("lna_core", "lna_gm")     # the drawn leaves


def drawn_view(text, name):
    """The drawn leaves that a log's runs simulated extracted (a tuple, in LEAVES' order), from the list of
    schematics on signoff sim's last line."""
    m = re.search(r"^Not a sign-off\. (.*?); runs in ", text, re.M)
    if not m:
        _fail(f"{name}.log: no line 'Not a sign-off. ...; runs in': the log is cut or not signoff sim's")
    said = m.group(1)
    if said.startswith("Schematic of "):
        cells = [c.strip() for c in said[len("Schematic of "):].split(",")]
        return tuple(leaf for leaf in LEAVES if leaf not in cells)
    if said.startswith("Extracted netlists"):
        return LEAVES
    _fail(f"{name}.log: cannot tell the views of the drawn leaves from {said!r}")


def _runs(text, name, bench):
    """{(corner, {param: float}): figures} of one bench's runs in a log; a run without figures fails."""
    out = []
    for (b, corner, params), figures in runs(text).items():
        if b != bench:
            continue
        where = f"{name}.log: {b} {corner} {' '.join('='.join(p) for p in params)}"
        if not figures:
            _fail(f"{where}: the run failed or printed no figure")
        values = {}
        for key, word in params:
            try:
                values[key] = float(word)
            except ValueError:
                _fail(f"{where}: {key}={word} is not a number")
        out.append((corner, values, figures, where))
    if not out:
        _fail(f"{name}.log: no {bench} run")
    return out


def _figure(figures, key, where):
    if key not in figures:
        _fail(f"{where}: no figure {key}")
    return figures[key]


def passband(text, name, switched_c):
    """{corner: {offset MHz: gain dB}} at tt and ss_hot, every offset of both sides. switched_c: the runs
    must carry lpkg and rpkg at the copy's values; else neither."""
    out = {}
    for corner, params, figures, where in _runs(text, name, "passband"):
        for key, value in SC_PARAMS.items():
            if switched_c and not math.isclose(params.get(key, math.nan), value, rel_tol=1e-6):
                _fail(f"{where}: not the switched-C copy ({key} = {value:g} expected)")
            if not switched_c and key in params:
                _fail(f"{where}: {key} is set, but this is the LNA's sweep")
        gains = out.setdefault(corner, {})
        for fig, value in figures.items():
            m = re.fullmatch(r"gain_([mp])(\d+)_db", fig)
            if m:
                mhz = (-1 if m.group(1) == "m" else 1) * int(m.group(2))
                if mhz in gains:
                    _fail(f"{where}: gain at {mhz:+d} MHz twice")
                gains[mhz] = value
    for corner in CORNERS:
        missing = [x for x in OFFSETS_MHZ if x not in out.get(corner, {})]
        if missing:
            _fail(f"{name}.log: passband {corner}: no gain at {', '.join(f'{x:+d}' for x in missing)} MHz")
    return {c: dict(sorted(out[c].items())) for c in CORNERS}


def rejection(gains):
    """{offset MHz: gain(+5 MHz) - gain(offset)}."""
    return {x: gains[5] - g for x, g in gains.items()}


def tone_flo(text, name):
    """{corner: {f_LO GHz: (gain_db, rej_db, s11_db, lo_emission_flo_dbm, lo_emission_dbm)}} at tt and
    ss_hot, every f_LO of FLO_GHZ."""
    out = {}
    for corner, params, figures, where in _runs(text, name, "tone"):
        if "flo" not in params:
            _fail(f"{where}: no flo")
        ghz = round(params["flo"] / 1e9, 4)
        out.setdefault(corner, {})[ghz] = tuple(_figure(figures, k, where) for k in TONE_FIGURES)
    for corner in CORNERS:
        missing = [f for f in FLO_GHZ if f not in out.get(corner, {})]
        if missing:
            _fail(f"{name}.log: tone {corner}: no run at f_LO {', '.join(f'{f:g}' for f in missing)} GHz")
    return {c: dict(sorted(out[c].items())) for c in CORNERS}


def band_power(text, name):
    """{power_gm_mw, power_lo_mw, power_mw} of the band run at tt, f_LO 1.0 GHz."""
    found = [(figures, where) for corner, params, figures, where in _runs(text, name, "band")
             if corner == "tt" and math.isclose(params.get("flo", math.nan), 1.0e9, rel_tol=1e-6)]
    if len(found) != 1:
        _fail(f"{name}.log: {len(found)} band runs at tt, f_LO 1.0 GHz; one needed")
    figures, where = found[0]
    return {k: _figure(figures, k, where) for k in ("power_gm_mw", "power_lo_mw", "power_mw")}


def load(folder):
    """Every curve and the view of lna_core in each log: {name: (data, view)}."""
    texts = {name: _read(folder, name) for name in LOGS}
    return {
        "passband_lc": (passband(texts["passband_lc"], "passband_lc", False), drawn_view(texts["passband_lc"], "passband_lc")),
        "passband_sc": (passband(texts["passband_sc"], "passband_sc", True), drawn_view(texts["passband_sc"], "passband_sc")),
        "tone_flo": (tone_flo(texts["tone_flo"], "tone_flo"), drawn_view(texts["tone_flo"], "tone_flo")),
        "band_power": (band_power(texts["band_power"], "band_power"), drawn_view(texts["band_power"], "band_power")),
    }


# ---- plots ----

STYLE = {"tt": dict(color="tab:blue"), "ss_hot": dict(color="tab:red")}


def _view_words(*views):
    """How the runs held the drawn leaves (each view a tuple of the leaves extracted); the other blocks are
    always schematics."""
    def one(v):
        return ("extracted " + " and ".join(v) + ", other blocks schematic") if v else "every block schematic"
    views = sorted(set(views))
    return one(views[0]) if len(views) == 1 else "runs differ: " + "; ".join(one(v) for v in views)


def _save(fig, path):
    fig.savefig(path, dpi=100, metadata={"Software": None})
    import matplotlib.pyplot as plt
    plt.close(fig)


def plot(data, plots):
    """Write the PNGs and README into `plots`; returns the README's text."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plots = Path(plots)
    plots.mkdir(parents=True, exist_ok=True)
    lc, lc_view = data["passband_lc"]
    sc, sc_view = data["passband_sc"]
    flo, flo_view = data["tone_flo"]
    power, power_view = data["band_power"]
    pb_view = _view_words(lc_view, sc_view)
    files = []

    fig, ax = plt.subplots(figsize=(7, 4.5))
    for c in CORNERS:
        ax.plot(list(lc[c]), list(lc[c].values()), "o-", ms=3, label=f"switched-LC, {c}", **STYLE[c])
        ax.plot(list(sc[c]), list(sc[c].values()), "s--", ms=3, label=f"switched-C copy, {c}", **STYLE[c])
    ax.axvline(-40, color="0.6", lw=0.8)
    ax.set(xlabel="RF offset from f_LO (MHz)", ylabel="gain (dB)")
    ax.set_title(f"Gain against offset, f_LO 0.9 GHz, -50 dBm tones\n"
                 f"passband deck, tt and ss_hot, {pb_view} (make datasheet-sweeps)", fontsize=8.5)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="lower center")
    fig.tight_layout()
    _save(fig, plots / "passband_gain.png")
    files.append(("passband_gain.png", "gain against the RF offset from f_LO, the LNA and its switched-C copy",
                  f"passband_lc.log, passband_sc.log: passband deck, f_LO 0.9 GHz, tt and ss_hot, {pb_view}"))

    fig, ax = plt.subplots(figsize=(7, 4.5))
    for c in CORNERS:
        for d, mark, what in ((lc, "o-", "switched-LC"), (sc, "s--", "switched-C copy")):
            r = rejection(d[c])
            ax.plot(list(r), list(r.values()), mark, ms=3, label=f"{what}, {c}", **STYLE[c])
    ax.axvline(-40, color="0.6", lw=0.8)
    ax.axhline(20, color="0.6", lw=0.8, ls=":")
    ax.set(xlabel="RF offset from f_LO (MHz)", ylabel="gain(+5 MHz) - gain(offset) (dB)")
    ax.set_title(f"Rejection against offset, f_LO 0.9 GHz, -50 dBm tones\n"
                 f"passband deck, tt and ss_hot, {pb_view} (make datasheet-sweeps)", fontsize=8.5)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="upper center")
    fig.tight_layout()
    _save(fig, plots / "passband_rejection.png")
    files.append(("passband_rejection.png", "rejection (gain at +5 MHz less gain at the offset), the LNA and its switched-C copy",
                  f"passband_lc.log, passband_sc.log: passband deck, f_LO 0.9 GHz, tt and ss_hot, {pb_view}"))

    fig, axes = plt.subplots(3, 1, figsize=(7, 4.5), sharex=True)
    for c in CORNERS:
        xs = list(flo[c])
        for k, ax in enumerate(axes):
            ax.plot(xs, [flo[c][x][k] for x in xs], "o-", ms=3, label=c, **STYLE[c])
    for ax, limit, label in zip(axes, (5, 20, -8), ("gain +5 MHz\n(dB)", "rejection\n-40 MHz (dB)", "S11 at\n+5 MHz (dB)")):
        ax.axhline(limit, color="0.6", lw=0.8, ls=":")
        ax.set_ylabel(label, fontsize=8)
        ax.tick_params(labelsize=8)
        ax.grid(alpha=0.3)
    axes[0].set_title(f"Gain, rejection and S11 against f_LO, -40 dBm tones at f_LO+5 and f_LO-40 MHz\n"
                      f"tone bench, tt and ss_hot, {_view_words(flo_view)} (make datasheet-sweeps)", fontsize=8.5)
    axes[-1].set_xlabel("f_LO (GHz)")
    axes[0].legend(fontsize=8)
    fig.tight_layout()
    _save(fig, plots / "flo_sweep.png")
    files.append(("flo_sweep.png", "gain and S11 at f_LO+5 MHz, rejection at f_LO-40 MHz, against f_LO",
                  f"tone_flo.log: tone bench, f_LO 0.70-1.00 GHz, tt and ss_hot, {_view_words(flo_view)}"))

    fig, ax = plt.subplots(figsize=(7, 4))
    for c in CORNERS:
        xs = list(flo[c])
        ax.plot(xs, [flo[c][x][3] for x in xs], "o-", ms=3, label=f"at f_LO, {c}", **STYLE[c])
        ax.plot(xs, [flo[c][x][4] for x in xs], "s--", ms=3, label=f"worst other harmonic, {c}", **STYLE[c])
    for limit in EMISSION_LIMITS_DBM:
        ax.axhline(limit, color="0.6", lw=0.8, ls=":")
    ax.set(xlabel="f_LO (GHz)", ylabel="power into the 50 ohm source (dBm)")
    ax.set_title(f"LO emission at RFIN, harmonics up to 12.75 GHz, no mismatch; limits -57 and -47 dBm\n"
                 f"tone bench, tt and ss_hot, {_view_words(flo_view)} (make datasheet-sweeps)", fontsize=8.5)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    _save(fig, plots / "emission.png")
    files.append(("emission.png", "LO power into the 50 ohm source at f_LO and at the worst other harmonic, against f_LO",
                  f"tone_flo.log: tone bench, f_LO 0.70-1.00 GHz, tt and ss_hot, {_view_words(flo_view)}"))

    lines = ["# doc/plots", "",
             "Generated by doc/plot_datasheet.py (make datasheet-plots) from the logs of make datasheet-sweeps; "
             "do not edit by hand.", "",
             "| file | what | run |", "|---|---|---|"]
    lines += [f"| {f} | {what} | {run} |" for f, what, run in files]
    lines += ["", "Key figures of those runs:", "",
              "| figure | tt | ss_hot |", "|---|---|---|"]
    for label, d in (("switched-LC", lc), ("switched-C copy", sc)):
        lines.append(f"| {label}: gain at +5 MHz (dB) | " + " | ".join(f"{d[c][5]:.2f}" for c in CORNERS) + " |")
        lines.append(f"| {label}: rejection at -40 MHz (dB) | "
                     + " | ".join(f"{rejection(d[c])[-40]:.2f}" for c in CORNERS) + " |")
    lines.append("| LC less switched-C rejection at -40 MHz (dB) | "
                 + " | ".join(f"{rejection(lc[c])[-40] - rejection(sc[c])[-40]:.2f}" for c in CORNERS) + " |")
    for ghz in (0.70, 0.85, 1.00):
        lines.append(f"| tone bench, f_LO {ghz:.2f} GHz: gain / rejection / S11 (dB) | "
                     + " | ".join(" / ".join(f"{v:.2f}" for v in flo[c][ghz][:3]) for c in CORNERS) + " |")
    for ghz in (0.70, 0.85, 1.00):
        lines.append(f"| tone bench, f_LO {ghz:.2f} GHz: LO emission at f_LO / worst other harmonic (dBm) | "
                     + " | ".join(" / ".join(f"{v:.2f}" for v in flo[c][ghz][3:]) for c in CORNERS) + " |")
    lines += ["", f"Power split (band_power.log: band bench, f_LO 1.0 GHz, tt, {_view_words(power_view)}):", "",
              "| supply pin | power (mW) |", "|---|---|",
              f"| VDD (Gm and its bias loop) | {power['power_gm_mw']:.2f} |",
              f"| VDDLO (LO generator and last buffers) | {power['power_lo_mw']:.2f} |",
              f"| total (the deck's power_mw) | {power['power_mw']:.2f} |"]
    text = "\n".join(lines) + "\n"
    (plots / "README.md").write_text(text)
    return text


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) < 2 or argv[0] not in ("check", "plot") or (argv[0] == "check" and len(argv) != 2) \
                or len(argv) > 3:
            _fail("usage: plot_datasheet.py check DIR | plot DIR [PLOTS]")
        data = load(argv[1])
        if argv[0] == "check":
            print(f"plot_datasheet: {argv[1]}: every run there, with its figures")
            return 0
        print(plot(data, argv[2] if len(argv) == 3 else ROOT / "doc" / "plots"), end="")
        return 0
    except MeasureError as err:
        print(f"plot_datasheet: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    raise SystemExit(main())
