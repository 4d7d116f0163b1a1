"""Write the README's results table from a signoff run: one line per row of the specification and of the
project's own rows, the figure at each corner (the `at` points joined by ' / ', a mismatch run as its
smallest..largest) and whether the limit is met.

    python3 doc/results_table.py [build/signoff/kulan_notch]  > table.md

Reads spec/values.csv of the run and the limits from signoff/kulan_notch.toml with its included file.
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


def table(rows, vals):
    head = "| row | figure | limit | tt | ss_hot | ss_cold | ff_cold | mismatch (fixed seeds) | status |"
    lines = [head, "|" + "---|" * 9]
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
                     + " | ".join(cell(by[c]) for c in CORNERS) + f" | {mism} | {status} |")
    return "\n".join(lines)


def main(argv):
    run = argv[1] if len(argv) > 1 else "build/signoff/kulan_notch"
    print(table(specs(), values(run)))
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv))
