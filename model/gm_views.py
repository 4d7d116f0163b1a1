"""The drawn Gm against its schematic at one corner: a command bench of signoff/lna_gm.toml.

benches/gm.sp runs twice in $SIGNOFF_DIR: drawn/ on the netlist that signoff gives, whose lna_gm is the
drawn cell's extraction, and schematic/ on the same netlist with lna_gm's subcircuit taken from
cells/lna_gm.spice, each through Corner.simulate (model/blocks.py). The leaves that the netlist lacks (the
deck's lna_dcloop and lna_decap among them) come from cells/ in both runs. Prints
  gm_drawn_ms, gm_schematic_ms   each run's gm_ms (benches/gm.sp: |i_sc / v(RFIN)| at 0.9 GHz), in mS
  gm_error_pct                   100 (gm_drawn / gm_schematic - 1), in %
Exits 1 when a run fails, prints no gm_ms or runs at another temperature than the corner's (Corner.simulate's
check), or when the netlist's lna_gm is the schematic itself (nothing would be compared).
"""
import math
import re
import sys

from .blocks import LEAVES, ROOT, BlockError, Corner

CELL = "lna_gm"
DECK = ROOT / "benches" / "gm.sp"


def _subckt_span(text, name):
    """(start, end) of the one `.subckt name ... .ends` block in text; raises unless there is exactly one."""
    spans = [m.span() for m in re.finditer(rf"(?ims)^[ \t]*\.subckt[ \t]+{re.escape(name)}\b.*?^[ \t]*\.ends\b[^\n]*(\n|\Z)",
                                            text)]
    if len(spans) != 1:
        raise BlockError(f"{len(spans)} definitions of subcircuit {name}, one needed")
    return spans[0]


def subckt(text, name):
    """The text of the one definition of subcircuit `name` in text."""
    a, b = _subckt_span(text, name)
    return text[a:b]


def swap_subckt(text, name, cell_text):
    """text with its definition of `name` replaced by the one in cell_text."""
    a, b = _subckt_span(text, name)
    new = subckt(cell_text, name)
    return text[:a] + new.rstrip("\n") + "\n" + text[b:]


def same_cell(a, b):
    """True when two subcircuit texts hold the same lines, comments, blank lines, case and spacing aside."""
    def lines(t):
        out = []
        for line in t.splitlines():
            line = line.split("$")[0].strip().lower()
            if line and not line.startswith("*"):
                out.append(" ".join(line.split()))
        return out
    return lines(a) == lines(b)


def with_leaves(netlist_text, leaves=LEAVES, cells=ROOT / "cells"):
    """netlist_text with the schematic of each of `leaves` that it does not define appended."""
    out = netlist_text.rstrip("\n") + "\n"
    for leaf in leaves:
        if not re.search(rf"(?im)^[ \t]*\.subckt[ \t]+{re.escape(leaf)}\b", netlist_text):
            out += (cells / f"{leaf}.spice").read_text().rstrip("\n") + "\n"
    return out


def gm_of(log):
    """The one gm_ms that benches/gm.sp printed, in mS; raises when there is none, more than one, or it is
    not a positive finite number."""
    found = re.findall(r"(?m)^gm_ms\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise BlockError(f"{len(found)} gm_ms lines in the log, one needed")
    try:
        value = float(found[0])
    except ValueError:
        raise BlockError(f"gm_ms is not a number: {found[0]!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise BlockError(f"gm_ms is {value}, a positive number needed")
    return value


def error_pct(drawn, schematic):
    """100 (drawn / schematic - 1): negative where the drawn Gm has less gm."""
    return 100.0 * (drawn / schematic - 1.0)


def main():
    try:
        corner = Corner()
        netlist = corner.netlist.read_text()
        schematic = (ROOT / "cells" / f"{CELL}.spice").read_text()
        if same_cell(subckt(netlist, CELL), subckt(schematic, CELL)):
            raise BlockError(f"the netlist's {CELL} is its schematic, not the drawn cell's extraction")
        views = {"drawn": with_leaves(netlist), "schematic": with_leaves(swap_subckt(netlist, CELL, schematic))}
        gm = {}
        for view, text in views.items():
            cells = corner.dir / view / "cells.spice"
            cells.parent.mkdir(parents=True, exist_ok=True)
            cells.write_text(text)
            _, log, _ = corner.simulate("gm", view, (), source=DECK, netlist=cells)
            gm[view] = gm_of(log)
    except (BlockError, OSError) as err:
        print(f"model.gm_views: {err}", file=sys.stderr)
        return 1
    print(f"gm_drawn_ms = {gm['drawn']:.6g}")
    print(f"gm_schematic_ms = {gm['schematic']:.6g}")
    print(f"gm_error_pct = {error_pct(gm['drawn'], gm['schematic']):.4g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
