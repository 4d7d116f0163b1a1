"""Write the README's results table from a signoff run: one line per row of the specification and of the
project's own rows, the figure at each corner (the `at` points joined by ' / ', a mismatch run as its
smallest..largest), whether the limit is met, and which view of lna_core the row's bench simulates.

    python3 doc/results_table.py [build/signoff/kulan_notch]  > table.md

Reads spec/values.csv of the run and the limits from signoff/kulan_notch.toml with its included file.
The lna_core column follows the bench's deck and the files it includes: "extracted" where they reach
cells/lna_core.spice or cells/kulan_notch.spice (which holds lna_core) and the configuration gives
lna_core a layout, "schematic" where they reach it without one, "none" where the bench holds no
lna_core; blank for a bench the configuration lacks. The other blocks are always schematics.
Fails (exit 1) on a missing file, column or row, or a value that is not a number.
"""
import csv
import math
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def specs(config="signoff/kulan_notch.toml"):
    """Every [[spec]] row of the configuration and its included file, in order."""
    main = tomllib.loads(Path(config).read_text())
    rows = tomllib.loads(Path(main["include"]).read_text()).get("spec", []) + main.get("spec", [])
    if not rows:
        raise SystemExit(f"results_table: no [[spec]] rows in {config}")
    return rows


def includes(deck, seen=None):
    """The deck and every file it reaches through .include or .inc lines, as resolved paths."""
    seen = set() if seen is None else seen
    deck = deck.resolve()
    if deck in seen:
        return seen
    if not deck.is_file():
        raise SystemExit(f"results_table: {deck} is missing")
    seen.add(deck)
    for line in deck.read_text().splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() in (".include", ".inc"):
            includes(deck.parent / tok[1].strip("'\""), seen)
    return seen


def core_views(config, root):
    """{bench name: "extracted" | "schematic" | "none"} for every [[bench]] of the configuration."""
    drawn = any(c.get("name") == "lna_core" and "layout" in c for c in config.get("cell", []))
    out = {}
    for bench in config.get("bench", []):
        names = {p.name for p in includes(root / bench["deck"])}
        holds = bool(names & {"lna_core.spice", "kulan_notch.spice"})
        out[bench["name"]] = ("extracted" if drawn else "schematic") if holds else "none"
    return out


def values(run):
    """{row: [(where, value)]} from the run's spec/values.csv."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"results_table: {path} is missing")
    out = {}
    with path.open() as f:
        for rec in csv.DictReader(f):
            if not {"row", "where", "value"} <= set(rec):
                raise SystemExit(f"results_table: {path} lacks the columns row, where, value")
            try:
                v = float(rec["value"])
            except ValueError:
                raise SystemExit(f"results_table: {rec['row']} at {rec['where']}: {rec['value']!r} is no number")
            if not math.isfinite(v):
                raise SystemExit(f"results_table: {rec['row']} at {rec['where']} is {v}")
            out.setdefault(rec["row"], []).append((rec["where"], v))
    return out


def met(spec, v):
    return ("min" not in spec or v >= spec["min"]) and ("max" not in spec or v <= spec["max"])


def limit(spec):
    parts = ([f">= {spec['min']:g}"] if "min" in spec else []) + ([f"<= {spec['max']:g}"] if "max" in spec else [])
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def cell(points):
    return " / ".join(f"{v:.4g}" for _, v in points) if points else ""


def table(rows, vals, views=None):
    views = views or {}
    head = "| row | figure | limit | tt | ss_hot | ss_cold | ff_cold | mismatch (fixed seeds) | lna_core | status |"
    lines = [head, "|" + "---|" * 10]
    for spec in rows:
        got = vals.get(spec["name"], [])
        by = {c: [p for p in got if p[0] == c or p[0].startswith(c + " flo=")] for c in CORNERS}
        mm = [v for w, v in got if " sample " in w]
        if not got:
            status = "not measured" + (" (stretch)" if spec.get("stretch") else "")
        elif all(met(spec, v) for _, v in got):
            status = "met"
        else:
            bad = sorted({w.split(" sample")[0] + (" mismatch" if " sample " in w else "")
                          for w, v in got if not met(spec, v)})
            status = "missed at " + ", ".join(bad)
        mism = f"{min(mm):.4g}..{max(mm):.4g} ({len(mm)} samples)" if mm else ""
        lines.append(f"| {spec['name']} | {spec['figure']} | {limit(spec)} | "
                     + " | ".join(cell(by[c]) for c in CORNERS)
                     + f" | {mism} | {views.get(spec['figure'].split('.')[0], '')} | {status} |")
    return "\n".join(lines)


def main(argv):
    run = argv[1] if len(argv) > 1 else "build/signoff/kulan_notch"
    config = "signoff/kulan_notch.toml"
    views = core_views(tomllib.loads(Path(config).read_text()), Path("."))
    print(table(specs(config), values(run), views))
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv))
