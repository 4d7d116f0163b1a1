"""Known answers for layout/lna_gm.py's budgets (gate resistance, source straps), and its drawing and LEF."""
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("lna_gm_layout", ROOT / "layout" / "lna_gm.py")
g = importlib.util.module_from_spec(spec)
spec.loader.exec_module(g)


def test_finger_gate():
    # 48.2 ohm/sq x 5 um / (12 x 0.2 um) = 100.4167 ohm
    assert g.finger_gate(48.2, 5.0, 0.2) == pytest.approx(100.41667, rel=1e-5)


def test_contact_ladder():
    assert g.contact_ladder(90, 30, 1) == pytest.approx(90, rel=1e-9)
    # 90 || (90 + 30) = 51.4286; 90 || (51.4286 + 30) = 42.75
    assert g.contact_ladder(90, 30, 2) == pytest.approx(51.428571, rel=1e-6)
    assert g.contact_ladder(90, 30, 3) == pytest.approx(42.75, rel=1e-6)


def ladder_average(r_line, r1, r2, n=2000):
    """The same line as n segments with equal currents into the n nodes, solved as a resistor network."""
    seg = r_line / n
    gmat = np.zeros((n, n))
    for k in range(n - 1):
        gmat[k, k] += 1 / seg
        gmat[k + 1, k + 1] += 1 / seg
        gmat[k, k + 1] -= 1 / seg
        gmat[k + 1, k] -= 1 / seg
    # the end nodes sit half a segment in from each end, then r1 or r2 to ground
    gmat[0, 0] += 1 / (r1 + seg / 2)
    gmat[-1, -1] += 1 / (r2 + seg / 2)
    v = np.linalg.solve(gmat, np.full(n, 1.0 / n))
    return v.mean()


def test_end_fed():
    assert g.end_fed(1.2, 0, 0) == pytest.approx(0.1, rel=1e-9)             # r / 12
    assert g.end_fed(1.2, 0.3, 1e9) == pytest.approx(0.3 + 0.4, rel=1e-6)   # r1 + r / 3
    # (0.6 + 0.6) / (0.3 + 1.2 + 0.6) x (0.3 + 0.6) - 1.2 / 6 = 0.314286
    assert g.end_fed(1.2, 0.3, 0.6) == pytest.approx(0.3142857, rel=1e-6)
    assert g.end_fed(1.2, 0.3, 0.6) == pytest.approx(ladder_average(1.2, 0.3, 0.6), rel=2e-3)


def test_gate_resistance_by_hand():
    # finger 100 x 2 / (12 x 0.5) = 33.333; each end: neck 100 x 0.075 / 0.5 = 15, bar to the first row
    # 100 x (0.275 - 0.075) / 1.0 = 20, ladder of rows 50 ohm, 34 ohm apart: 50 || 84 = 31.343,
    # 50 || 65.343 = 28.326; end 63.326, halved 31.663; (33.333 + 31.663) / 10 = 6.4996;
    # bars 2 || 2 = 1 ohm, ideal feeds: 1 / 12 = 0.0833; total 6.5830
    r = g.gate_resistance(10, 2.0, 0.5, 1.0, 0.275, 2.0, (2.0, 2.0), (0.0, 0.0), r_sheet=100, r_licon=100)
    assert r == pytest.approx(6.5830, rel=1e-4)


def test_source_strap_by_hand():
    # 0.125 x 4 / 0.5 / 2 / 10 = 0.05; 4.5 / 45 = 0.1; 3.41 / 341 = 0.01; 0.047 x 2 / 0.4 / 10 = 0.0235;
    # 0.047 x 10 / 47 = 0.01; total 0.1935
    assert g.source_strap(10, 4.0, 0.5, 45, 341, 2.0, 0.4, 10.0, 47.0) == pytest.approx(0.1935, rel=1e-6)


@pytest.mark.parametrize("bad", [0, -1.0, float("nan"), float("inf"), "5", None])
def test_garbled_geometry_fails(bad):
    with pytest.raises(ValueError):
        g.finger_gate(48.2, bad, 0.2)
    with pytest.raises(ValueError):
        g.source_strap(10, 4.0, 0.5, bad, 341, 2.0, 0.4, 10.0, 47.0)


def test_negative_feed_fails():
    with pytest.raises(ValueError):
        g.end_fed(1.0, -0.1, 0.0)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("gm") / "lna_gm.gds"
    import contextlib
    import io
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        g.main(str(out))
    return out, text.getvalue()


def test_drawn_budgets(drawn):
    _, printed = drawn
    found = {m[1]: (float(m[2]), float(m[3])) for m in re.finditer(r"(XM[NP]): gate ([\d.]+) ohm .*strap ([\d.]+) ohm", printed)}
    assert set(found) == {"XMN", "XMP"}
    for gate, strap in found.values():
        assert 1.0 < gate <= 2.0         # the fingers' part alone is 1.26 (NMOS) and 1.12 ohm (PMOS)
        assert 0.0 < strap <= 0.2


def test_drawn_devices_and_ports(drawn):
    import klayout.db as db
    out, _ = drawn
    layout = db.Layout()
    layout.read(str(out))
    top = layout.cell("lna_gm")
    region = lambda *ld: db.Region(top.begin_shapes_rec(layout.layer(*ld))).merged()
    caps = [p.bbox() for p in region(*g.CAPM).each()]
    assert len(caps) == 15 and all(b.width() == b.height() == 30000 for b in caps)
    bodies = sorted((b.width() / 1000, b.height() / 1000) for b in (p.bbox() for p in region(*g.POLYRES).each()))
    assert (4.0, 4.2) in bodies and bodies.count((1.0, 7.5)) == 6      # XRN, XRP and their four dummies
    gates = region(*g.POLY) & region(*g.DIFF)
    assert gates.count() == 200
    labels = {shape.text.string for layer in (68, 69, 70, 71) for shape in top.shapes(layout.layer(layer, 5)).each()
              if shape.is_text()}
    assert labels == {"IN", "OUT", "VGN", "VGP", "VBN", "VBP", "VDD", "VSS"}
    lef = out.with_suffix(".lef").read_text()
    assert "CLASS BLOCK" in lef and "SIZE" in lef and "OBS" in lef
    assert set(re.findall(r"PIN (\S+)", lef)) == labels


def test_unwritable_output_fails(tmp_path):
    with pytest.raises(Exception):
        g.main(str(tmp_path / "no" / "such" / "folder" / "lna_gm.gds"))


@pytest.mark.parametrize("spec, pmos", [(g.NMOS, False), (g.PMOS, True)])
def test_drains_cross_the_gate_bar_high(spec, pmos):
    # OUT crosses the bottom gate bar in metal 4 straps only: no metal 3 over the bar's metal 1 (drain fingers
    # there coupled OUT to the gate, Miller-multiplied), and the straps cover less than half of it
    import klayout.db as db
    d = g.Drawing()
    dev = g.mos(d, 10.0, g.Y0, **spec, pmos=pmos, source_to=g.SHEET_TOP)
    region = lambda layer: db.Region(d.top.begin_shapes_rec(d.layout.layer(*layer))).merged()
    bar = db.Region(dev["bars"][0].to_itype(d.layout.dbu))
    assert (region(g.MET3) & bar).is_empty()
    assert 0 < (region(g.MET4) & bar).area() < 0.5 * bar.area()
    # the gate buses are no taller than the bars (a taller one ran under the supply sheet)
    for b in dev["bars"]:
        assert (region(g.MET2) & db.Region(b.to_itype(d.layout.dbu))).area() == db.Region(b.to_itype(d.layout.dbu)).area()
    assert region(g.MET2).bbox().height() * d.layout.dbu < spec["wf"] + 2 * g.bar_end(pmos) + 0.01
