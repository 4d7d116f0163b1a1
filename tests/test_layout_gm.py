"""Known answers for layout/lna_gm.py's budgets (gate, drain and source resistance), and its drawing and LEF."""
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
    # 100 x (0.275 - 0.075) / 1.0 = 20, ladder of two rows of 50 ohm, 34 ohm apart: 50 || 84 = 31.343;
    # end 66.343, halved 33.172; (33.333 + 33.172) / 10 = 6.6505; bars 2 || 2 = 1 ohm, ideal feeds:
    # 1 / 12 = 0.0833; total 6.7338 (with three rows, as before: 50 || 65.343 = 28.326, 6.5830)
    r = g.gate_resistance(10, 2.0, 0.5, 1.0, 0.275, 2.0, (2.0, 2.0), (0.0, 0.0), rows=2, r_sheet=100, r_licon=100)
    assert r == pytest.approx(6.7338, rel=1e-4)
    r3 = g.gate_resistance(10, 2.0, 0.5, 1.0, 0.275, 2.0, (2.0, 2.0), (0.0, 0.0), rows=3, r_sheet=100, r_licon=100)
    assert r3 == pytest.approx(6.5830, rel=1e-4)
    # three bars, the middle one half the others' ohms and carrying half the current, fed through 0.1 and
    # 0.3 ohm: in proportion, so end_fed(2 || 1 || 2 = 0.5, 0.1, 0.3) = 0.6111 x 0.35 - 0.0833 = 0.1306
    r = g.gate_resistance(10, 2.0, 0.5, 1.0, 0.275, 2.0, (2.0, 1.0, 2.0), (0.1, 0.3), shares=(0.25, 0.5, 0.25),
                          rows=2, r_sheet=100, r_licon=100)
    assert r == pytest.approx(6.6505 + 0.1306, rel=1e-4)


def test_bars_fed():
    # one bar: end_fed's answer
    assert g.bars_fed((1.2,), (1.0,), 0.3, 0.6) == pytest.approx(0.3142857, rel=1e-6)
    # shares in proportion to the conductances: the bars in parallel, 2 || 1 || 2 = 0.5:
    # (0.6 + 0.25) / 1.4 x (0.3 + 0.25) - 0.5 / 6 = 0.250595
    assert g.bars_fed((2.0, 1.0, 2.0), (0.25, 0.5, 0.25), 0.3, 0.6) == pytest.approx(0.250595, rel=1e-5)
    # equal bars, unequal shares, ideal feeds: (0.25^2 + 0.75^2) x 1 / 12 = 0.052083 (equal shares: 0.041667)
    assert g.bars_fed((1.0, 1.0), (0.25, 0.75), 0.0, 0.0) == pytest.approx(0.0520833, rel=1e-6)
    # equal feeds: half of each feed, 0.2 / 2 = 0.1, + 2 x (0.0625 + 0.25 + 0.0625) / 12 = 0.0625
    assert g.bars_fed((2.0, 2.0, 2.0), (0.25, 0.5, 0.25), 0.2, 0.2) == pytest.approx(0.1625, rel=1e-9)
    with pytest.raises(ValueError):
        g.bars_fed((1.0, 1.0), (0.5, 0.6), 0.0, 0.0)     # shares that do not add up to the current
    with pytest.raises(ValueError):
        g.bars_fed((1.0, 1.0), (0.5, 0.5), -0.1, 0.0)


def test_li_runs():
    # 17 ohm/sq over 0.17 um: 100 ohm/um; metal 1 over the middle half of a 2 um strip: two runs of 0.5 um,
    # 100 x (0.125 + 0.125) / (3 x 4) = 2.0833; metal 1 over one half: one run of 1 um, 8.3333 (cubic)
    assert g.li_runs(17.0, 2.0, 0.5, 1.5) == pytest.approx(2.083333, rel=1e-6)
    assert g.li_runs(17.0, 2.0, 0.0, 1.0) == pytest.approx(8.333333, rel=1e-6)
    assert g.li_runs(17.0, 2.0, 0.0, 2.0) == 0
    with pytest.raises(ValueError):
        g.li_runs(17.0, 2.0, 1.5, 0.5)


def test_drain_resistance_by_hand():
    # a strip: li 5 + mcons 9.3 / 2 + via1 4.5 / 2 + via2 3.41 + via3 3.41 = 18.72, ten strips 1.872;
    # the sheet 0.047 x 30 / (3 x 3) = 0.15667; total 2.02867
    assert g.drain_resistance(10, 5.0, (2, 2, 1, 1), 30.0, 3.0) == pytest.approx(2.028667, rel=1e-6)
    # the kit's high-resistance values: 5 + 18.61 / 2 + 11.85 / 2 + 2 x 6.623 = 33.476; 3.3476 + 0.0533 x 30 / 9
    assert g.drain_resistance(10, 5.0, (2, 2, 1, 1), 30.0, 3.0, kit=g.HIGH) == pytest.approx(3.5253, rel=1e-4)


def test_source_strap_by_hand():
    # a strip: via1 4.5 / 2 + via2 3.41 / 2 = 3.955; up: (3.955 + 0.047 x 2 / 0.33) / 10 = 0.42398;
    # down: (3.955 + 0.047 x 3 / 0.33) / 10 = 0.43823, and the lower strip, 0.047 x 45 / 2.35 = 0.9 ohm fed
    # through 0.2 at both ends: 0.5 x 0.65 - 0.15 = 0.175; (0.42398 + 0.61323) / 4 = 0.25930; the sheet
    # 0.047 x 5 / 47 = 0.005; total 0.26430
    r = g.source_strap(10, (2, 2), 2.0, 3.0, (45.0, 2.35), (0.2, 0.2), (5.0, 47.0))
    assert r == pytest.approx(0.264303, rel=1e-5)


def test_column_by_hand():
    # 3.41 / 20 + 3.41 / 40 + 0.047 x 10 / 4.5 = 0.36019; with 4.5 um of metal 3 where the link crosses, + 0.047
    assert g.column(20, 40, 10.0, 0.0) == pytest.approx(0.360194, rel=1e-5)
    assert g.column(20, 40, 10.0, 4.5) == pytest.approx(0.407194, rel=1e-5)


def test_licon_span():
    # 2.5 um: 7 licons, 7 x 0.34 - 0.17 = 2.21 um, from 0.145; 5 um: 14, from 0.205
    n, e0, e1 = g.licon_span(2.5)
    assert n == 7 and e0 == pytest.approx(0.145) and e1 == pytest.approx(2.355)
    assert g.licon_span(5.0)[:2] == (14, pytest.approx(0.205))


@pytest.mark.parametrize("bad", [0, -1.0, float("nan"), float("inf"), "5", None])
def test_garbled_geometry_fails(bad):
    with pytest.raises(ValueError):
        g.finger_gate(48.2, bad, 0.2)
    with pytest.raises(ValueError):
        g.source_strap(10, (2, bad), 2.0, 3.0, (45.0, 2.35), (0.2, 0.2), (5.0, 47.0))
    with pytest.raises(ValueError):
        g.drain_resistance(10, 5.0, (2, 2, bad, 1), 30.0, 3.0)
    with pytest.raises(ValueError):
        g.li_runs(17.0, bad, 0.0, 1.0)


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


# The drawn figures (ohm), as printed: (typical, res_high). Hand checks of their largest parts: the NMOS's
# fingers alone, 48.2 x 2.5 / (12 x 0.2) / 160 = 0.3138 (53.52: 0.3484), the PMOS's 48.2 x 2.5 / (12 x
# 0.15) / 240 = 0.2789 (0.3097); each end (neck, bar, two licon rows) about as much again.
DRAWN = {"XMN": {"gate": (0.888, 1.065), "drain": (0.331, 0.473), "strap": (0.0992, 0.1685)},
         "XMP": {"gate": (0.841, 0.992), "drain": (0.328, 0.437), "strap": (0.0903, 0.1439)}}
FINGERS = {"XMN": (0.3138, 0.3484), "XMP": (0.2789, 0.3097)}
LIMITS = {"gate": 2.0, "drain": 0.5, "strap": 0.2}


def test_drawn_budgets(drawn):
    _, printed = drawn
    pattern = r"(XM[NP]) \((typical|res_high)\): gate ([\d.]+) ohm .*drain ([\d.]+) ohm .*strap ([\d.]+) ohm"
    found = {(m[1], m[2]): {"gate": float(m[3]), "drain": float(m[4]), "strap": float(m[5])}
             for m in re.finditer(pattern, printed)}
    assert set(found) == {(d, c) for d in ("XMN", "XMP") for c in ("typical", "res_high")}
    assert "OVER" not in printed
    for (dev, corner), figures in found.items():
        k = 0 if corner == "typical" else 1
        for what, value in figures.items():
            assert 0 < value <= LIMITS[what]
            assert value == pytest.approx(DRAWN[dev][what][k], rel=0.01)
        assert FINGERS[dev][k] < figures["gate"] < 4 * FINGERS[dev][k]
    for dev in ("XMN", "XMP"):
        for what in LIMITS:     # the high-resistance corner is the higher, by less than the kit's ratios
            typ, high = found[dev, "typical"][what], found[dev, "res_high"][what]
            assert 1.05 * typ < high < 2.1 * typ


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
    assert gates.count() == 400          # 160 + 240 fingers of 2.5 um
    assert all(b.height() == 2500 for b in (p.bbox() for p in gates.each()))
    labels = {shape.text.string for layer in (68, 69, 70, 71) for shape in top.shapes(layout.layer(layer, 5)).each()
              if shape.is_text()}
    assert labels == {"IN", "OUT", "VGN", "VGP", "VBN", "VBP", "VDD", "VSS"}
    lef = out.with_suffix(".lef").read_text()
    assert "CLASS BLOCK" in lef and "SIZE" in lef and "OBS" in lef
    assert set(re.findall(r"PIN (\S+)", lef)) == labels


def npc_shortfall(layout, top):
    """The kit's licon.15 on a drawn cell: npc must enclose each licon on poly by 0.1 um. Returns the licons
    on poly, the edges closer than 0.1 um to the npc's edge, and the licons on poly that npc doesn't cover.
    Neither deck that signoff runs checks it here: Magic reads no npc from GDS, and KLayout's sky130A_mr.drc
    checks npc round poly licons only inside areaid.ce; the kit's sky130A.lydrc does, with its FEOL rules on."""
    import klayout.db as db
    region = lambda ld: db.Region(top.begin_shapes_rec(layout.layer(*ld)))
    poly_licons = region(g.LICON) & region(g.POLY).merged()
    npc = region(g.NPC).merged()
    short = npc.enclosing_check(poly_licons, round(0.1 / layout.dbu), False, db.Metrics.Euclidian)
    return poly_licons.count(), short.count(), (poly_licons - npc).count()


@pytest.mark.parametrize("margins, expect", [
    ((0.10, 0.10, 0.10, 0.10), (1, 0, 0)),
    ((0.09, 0.09, 0.09, 0.09), (1, 4, 0)),
    ((0.09, 0.10, 0.10, 0.10), (1, 1, 0)),      # left only
    ((0.10, 0.10, 0.10, 0.09), (1, 1, 0)),      # top only
    ((0.10, 0.10, 0.10, -0.01), (1, 0, 1)),     # the npc stops 0.01 short of the licon's top
    (None, (1, 0, 1)),                          # no npc at all
])
def test_npc_shortfall_known_answers(margins, expect):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("t")
    box = lambda ld, x1, y1, x2, y2: top.shapes(layout.layer(*ld)).insert(db.DBox(x1, y1, x2, y2))
    box(g.POLY, -1.0, -1.0, 1.0, 1.0)
    box(g.LICON, -0.085, -0.085, 0.085, 0.085)
    box(g.DIFF, 3.0, -1.0, 4.0, 1.0)
    box(g.LICON, 3.415, -0.085, 3.585, 0.085)        # a licon on diffusion: not licon.15's
    if margins:
        left, bottom, right, top_ = margins
        box(g.NPC, -0.085 - left, -0.085 - bottom, 0.085 + right, 0.085 + top_)
    assert npc_shortfall(layout, top) == expect


def test_drawn_poly_licons_inside_npc(drawn):
    # every licon on poly (gate bars, the dummy fingers' pads, the resistors' heads) 0.1 um inside npc: licon.15
    import klayout.db as db
    out, _ = drawn
    layout = db.Layout()
    layout.read(str(out))
    n, short, uncovered = npc_shortfall(layout, layout.cell("lna_gm"))
    assert n > 1000 and short == 0 and uncovered == 0


def test_unwritable_output_fails(tmp_path):
    with pytest.raises(Exception):
        g.main(str(tmp_path / "no" / "such" / "folder" / "lna_gm.gds"))


@pytest.fixture(scope="module", params=[(g.NMOS, False), (g.PMOS, True)], ids=["nmos", "pmos"])
def device(request):
    import klayout.db as db
    spec, pmos = request.param
    d = g.Drawing()
    dev = g.mos(d, 10.0, g.Y0, **spec, pmos=pmos, links=(False, True), source_to=g.SHEET_TOP)
    region = lambda layer: db.Region(d.top.begin_shapes_rec(d.layout.layer(*layer))).merged()
    return d, dev, spec, region


def column_spans(region, layer, xc, y0, y1):
    """The y spans of a layer's shapes over x = xc (a 10 nm wide probe), between y0 and y1 (um)."""
    import klayout.db as db
    probe = db.Region(db.Box(round((xc - 0.005) * 1000), round(y0 * 1000), round((xc + 0.005) * 1000), round(y1 * 1000)))
    return sorted((p.bbox().bottom / 1000, p.bbox().top / 1000) for p in (region(layer) & probe).each())


def test_drains_and_sources_never_side_by_side(device):
    # on neighbouring strips no source and drain metal at the same height (that cost 48 fF on OUT), and the
    # drains' metal stops D_IN short of the middle bar
    d, dev, spec, region = device
    for r0, r1 in (dev["ya"], dev["yb"]):
        for layer in (g.MET1, g.MET2, g.MET3):
            s_spans = column_spans(region, layer, dev["strips"][2], r0, r1)
            d_spans = column_spans(region, layer, dev["strips"][3], r0, r1)
            assert s_spans and d_spans
            for sa, sb in s_spans:
                for da, db_ in d_spans:
                    assert sb <= da or db_ <= sa, (layer, (sa, sb), (da, db_))
        inner = r1 if r0 == dev["ya"][0] else r0
        for da, db_ in column_spans(region, g.MET1, dev["strips"][3], r0, r1):
            assert min(abs(da - inner), abs(db_ - inner)) >= g.D_IN - 1e-6


def test_drains_contacted_along_the_whole_finger(device):
    # every drain strip holds as many licons as fit in its finger (7 in 2.5 um): the contacts are the device's own
    import klayout.db as db
    d, dev, spec, region = device
    n = g.licon_span(spec["wf"])[0]
    licons = db.Region(d.top.begin_shapes_rec(d.layout.layer(*g.LICON)))
    for r0, r1 in (dev["ya"], dev["yb"]):
        for xc in dev["strips"][1::2]:
            probe = db.Region(db.Box(round((xc - 0.1) * 1000), round(r0 * 1000), round((xc + 0.1) * 1000), round(r1 * 1000)))
            assert (licons & probe).count() == n


def test_out_clear_of_the_outer_bars(device):
    # OUT's metal 4 sheet lies over the middle bar (between the outer drain strips), none over the outer bars;
    # no metal 3 over the middle bar;
    # the gate buses no taller than the bars (a taller one ran under the supply sheet)
    import klayout.db as db
    d, dev, spec, region = device
    dbu = d.layout.dbu
    lo, mid, hi = (db.Region(b.to_itype(dbu)) for b in dev["bars"])
    sheet = db.Region(dev["out"].to_itype(dbu))
    assert (sheet & lo).is_empty() and (sheet & hi).is_empty()
    assert (sheet & mid).area() > 0.98 * mid.area()
    assert (region(g.MET3) & mid).is_empty()
    for bar in (lo, hi):
        assert (region(g.MET2) & bar).area() == bar.area()
    assert region(g.MET2).bbox().height() * dbu < dev["yb"][1] - dev["ya"][0] + 2 * g.bar_end(spec is g.PMOS) + 0.01
