"""Write the README's results table from a signoff run: one line per row of the specification and of the
project's own rows, the figure at each corner (the `at` points joined by ' / ', a mismatch run as its
smallest..largest), whether the limit is met, and which views of the drawn leaves (lna_core, lna_gm) the
row's bench simulates.

    python3 doc/results_table.py [build/signoff/kulan_notch]  > table.md

Reads spec/values.csv of the run and the limits from signoff/kulan_notch.toml with its included file.
The column "lna_core / lna_gm" is read from the netlists that signoff wrote for the run
(spec/<bench>/<corner>/cells.spice), one word for each drawn leaf: "extracted" where they hold its
extraction, "schematic" where they hold its schematic, "none" where the bench holds no such cell; blank
for a bench the run did not simulate. The other blocks are always schematics.
Fails (exit 1) on a missing file, column or row, a value that is not a number, or a bench whose runs
hold a leaf in different views.
"""
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
LEAVES = ["lna_core", "lna_gm"]     # the drawn leaves


def specs(config="signoff/kulan_notch.toml"):
    """Every [[spec]] row of the configuration and its included file, in order."""
    main = tomllib.loads(Path(config).read_text())
    rows = tomllib.loads(Path(main["include"]).read_text()).get("spec", []) + main.get("spec", [])
    if not rows:
        raise SystemExit(f"results_table: no [[spec]] rows in {config}")
    return rows


def leaf_view(text, leaf):
    """The view of one leaf in a run's netlist text (signoff's cells.spice): "extracted" where signoff put
    an extraction in, "schematic" where it put the schematic, "none" where the run holds no such cell."""
    if f"* {leaf}, extracted" in text:
        return "extracted"
    return "schematic" if re.search(rf"^\.subckt {leaf}\s", text, re.M | re.I) else "none"


def core_view(cells):
    """lna_core's view in one run's netlist file."""
    return leaf_view(cells.read_text(), "lna_core")


def core_views(run, leaves=("lna_core",)):
    """{bench: view} for every bench folder of the run (spec/<bench>/<corner>/cells.spice), the views of
    `leaves` joined by ' / '. Fails where a run folder has no cells.spice, or where one bench's runs
    disagree."""
    out = {}
    for bench in sorted(p for p in (Path(run) / "spec").iterdir() if p.is_dir()):
        found = set()
        for folder in sorted(p for p in bench.iterdir() if p.is_dir()):
            cells = folder / "cells.spice"
            if not cells.is_file():
                raise SystemExit(f"results_table: {cells} is missing")
            text = cells.read_text()
            found.add(" / ".join(leaf_view(text, leaf) for leaf in leaves))
        if len(found) != 1:
            raise SystemExit(f"results_table: the runs of bench {bench.name} hold {' / '.join(leaves)} as "
                             f"{sorted(found) or 'nothing'}")
        out[bench.name] = found.pop()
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


def table(rows, vals, views=None, leaves=("lna_core",)):
    views = views or {}
    head = ("| row | figure | limit | tt | ss_hot | ss_cold | ff_cold | mismatch (fixed seeds) | "
            + " / ".join(leaves) + " | status |")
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
    print(table(specs(), values(run), core_views(run, LEAVES), LEAVES))
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv))
