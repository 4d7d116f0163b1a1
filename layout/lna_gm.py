"""lna_gm layout: the inverter Gm, its MIM gate couplers, gate-bias resistors and R_F; run as
`$PYTHON_EXE layout/lna_gm.py build/layout/lna_gm.gds` (also writes lna_gm.lef beside it and prints the budgets).

From the base up: OUT, a metal 4 bus along the bottom; the transistor row: NMOS (p-well in deep n-well, the
DNW tied to VDD through an n-well ring, body taps on VBN) | XRN | PMOS (n-well, taps on VBP) | XRP, R_F;
drains up into metal 4 sheets strapped down to OUT, sources up into the VSS and VDD sheets (metal 3); a
band with the substrate tie (p-tap, VSS) and the DNW's tie to VDD (metal 2); then the MIM array, 5 x 3
units of 30 x 30 um: GN's bank (7, columns 0-1 and the top of column 2) and GP's (8). Each bank's bottom
plate (metal 3) comes down at both ends of its device as a feed that meets both gate bars; the top plates
(metal 4) are IN.
"""
import sys
from pathlib import Path

import klayout.db as db

# LAYERS (GDS layer, datatype)
DNWELL, NWELL, DIFF, TAP, POLY = (64, 18), (64, 20), (65, 20), (65, 44), (66, 20)
POLYRES, LICON, LI, MCON, MET1 = (66, 13), (66, 44), (67, 20), (67, 44), (68, 20)
VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM, RPM, NSDM, PSDM, NPC = (89, 44), (86, 20), (93, 44), (94, 20), (95, 20)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
LEF_METALS = {LI: "li1", MET1: "met1", MET2: "met2", MET3: "met3", MET4: "met4"}

# GEOMETRY RULES (um)
SD = 0.35             # source/drain strip: licon 0.17 + 0.09 to each gate
NECK = 0.075          # diffusion to gate bar (poly spacing to diffusion)
ROW0 = {False: 0.19, True: 0.235}   # diffusion to the bar's first licon row: n+ (licon.14), p+ (licon.9 + psdm.5a)
ROWS = 3              # licon rows on each gate bar, 0.34 um apart
BAR_M = 0.15          # bar li and metal 1 start this far from the diffusion
CUT = {LICON: 0.17, MCON: 0.17, VIA1: 0.15, VIA2: 0.20, VIA3: 0.20}
CUT_SPACE = {LICON: 0.17, MCON: 0.19, VIA1: 0.17, VIA2: 0.20, VIA3: 0.20}
M1_SD = 0.26          # metal 1 on a source/drain strip
M1_REACH = 0.75       # ... over this share of the finger, from its own side: the drains' too, as the drains'
                      # series ohms cost gain (2.2 ohm in series with each device's drain: 0.16 dB in the tone bench)
D_M1 = 0.3            # drains' metal 1 from this far above the diffusion (away from the bottom gate bar's)
D_VIA = 0.5           # drains' via1 to via3 and their metal 2 and 3 from this far above the diffusion
STRAP_W, STRAP_PITCH = 2.0, 10.0   # metal 4 straps from each drain sheet across the bottom gate bar to OUT's bus
M23_W = 0.4           # metal 2 and metal 3 fingers over a strip's own half
IMPLANT = 0.125       # nsdm/psdm past diffusion
DUMMY_GAP = 0.20      # diffusion end to its dummy poly finger
RING = 0.5            # tap ring width
RING_X = 0.70         # diffusion end to the body tap ring (its p-well then joins the device's in Magic)
RING_GAP = 0.6        # gate bar to the body tap ring, and to the start of the supply sheets (at 0.3, Magic put 4.4 fF
                      # more from GN to VBN and 6.1 fF more from GP to VBP)
FEED_W = 4.5          # gate feeds, metal 3, at both ends of each device
FEED_GAP = 0.4        # feed to the supply sheets (wide metal 3, met3.3d)
RES_SPACE = 0.5       # between resistor stripes
RES_HEAD = 2.08       # poly past the resistor body: licon slot 2.0 + 0.08
RES_RING = 0.6        # resistor poly to its guard ring (xhrpoly to diffusion 0.48)
CAP, CAP_GAP = 30.0, 2.0      # MIM unit and the gap between units
PLATE_M, PLATE_BOT = 0.5, 1.2 # bottom plate past capm; below the bottom row (room for the feeds)

# DEVICES (cells/lna_gm.spice)
NMOS = dict(nf=80, wf=5.0, l=0.2)     # XMN 400/0.2
PMOS = dict(nf=120, wf=5.0, l=0.15)   # XMP 600/0.15
RES = {"XRN": (1.0, 7.5), "XRP": (1.0, 7.5), "XRF": (4.0, 4.2)}   # w, l

# PLAN (um)
Y0 = 4.6              # both devices' diffusion bottom
BAND = 14.6           # substrate tie strip (p-tap, VSS), across the cell
Y_M = 18.5            # MIM array: bottom of row 0's capm
SHEET_TOP = Y_M - 1.6 # supply sheets' top: 0.4 below the plates (met3.3d)
OUT_BUS = (0.3, 3.0)  # OUT, metal 4
LINK_Y = (15.6, 16.6) # DNW tie to VDD, metal 2

# KIT VALUES (typical), from $PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical.spice:
# rp1 (poly, ohm/sq), rcp1 (licon on poly, ohm each), rcvia and rcvia2 (via1, via2, ohm each), rm1 to rm3
RP1, RCP1 = 48.2, 145.28
RCVIA, RCVIA2 = 4.5, 3.41
RM1, RM2, RM3 = 0.125, 0.125, 0.047
# the same at the kit's high-resistance corner (res_high__cap_high.spice), which ss_hot and ss_cold take
HIGH = dict(rp1=53.52, rcp1=213.88, rcvia=11.85, rcvia2=6.623, rm1=0.139, rm2=0.139, rm3=0.0533)

GRID = 0.005


def snap(v):
    return round(v / GRID) * GRID


def bar_end(pmos):
    """Diffusion edge to the gate bar's far edge: 0.05 of poly past the last licon row."""
    return ROW0[pmos] + (ROWS - 1) * 0.34 + 0.17 + 0.05


# BUDGETS: ohms from drawn geometry

def positive(*numbers):
    """Geometry and counts must be positive numbers: anything else is a garbled input."""
    for v in numbers:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0 or v == float("inf"):
            raise ValueError(f"expected a positive number, got {v!r}")


def par(*ohms):
    positive(*ohms)
    return 1 / sum(1 / r for r in ohms)


def finger_gate(r_sheet, w_f, l):
    """One finger strapped at both ends: its distributed gate resistance, R_sheet W_f / (12 L)."""
    positive(r_sheet, w_f, l)
    return r_sheet * w_f / (12 * l)


def contact_ladder(r_row, r_step, rows):
    """Rows of licons one behind another on a gate bar: each row r_row, r_step of bar poly between rows."""
    positive(r_row, r_step, rows)
    z = r_row
    for _ in range(rows - 1):
        z = par(r_row, z + r_step)
    return z


def end_fed(r_line, r1, r2):
    """A line of r_line ohms loaded evenly along its length, fed at its ends through r1 and r2: the
    average drop over the total current (r_line / 12 with ideal ends, r1 + r_line / 3 with one open)."""
    positive(r_line)
    if not all(isinstance(r, (int, float)) and 0 <= r < float("inf") for r in (r1, r2)):
        raise ValueError(f"feed resistances must be finite and not negative, got {r1!r}, {r2!r}")
    i_1 = (r2 + r_line / 2) / (r1 + r_line + r2)
    return i_1 * (r1 + r_line / 2) - r_line / 6


def gate_resistance(nf, w_f, l, pitch, row0, n_row, r_bars, r_feeds, r_sheet=RP1, r_licon=RCP1):
    """A device's gate: each finger's distributed part, and at each end its neck (NECK of finger poly), the
    bar poly on to the first licon row, row0 from the diffusion (one pitch wide), and the licon rows (n_row
    licons of a row to a finger) as a ladder; the two ends in parallel; the fingers in parallel; then the two
    gate bars in parallel (lateral r_bars each), fed at both ends through r_feeds (left, right)."""
    positive(nf, w_f, l, pitch, row0 - NECK, n_row, r_sheet, r_licon)
    step = r_sheet * 0.34 / pitch
    end = r_sheet * NECK / l + r_sheet * (row0 - NECK) / pitch + contact_ladder(r_licon / n_row, step, ROWS)
    finger = finger_gate(r_sheet, w_f, l) + end / 2
    return finger / nf + end_fed(par(*r_bars), *r_feeds)


def source_strap(n_strips, strip_len, strip_w, n_via1, n_via2, finger_len, finger_w, sheet_len, sheet_w, kit=None):
    """Metal from the source strips to the supply sheet's far edge: each metal 1 strip (strip_len of it)
    as if its current, fed along its length, left at one end (half its end-to-end ohms), in parallel over
    the strips; the via1 and via2 arrays; each strip's metal 3 finger, finger_len long, as a whole, in
    parallel; the metal 3 sheet, sheet_len by sheet_w."""
    positive(n_strips, strip_len, strip_w, n_via1, n_via2, finger_len, finger_w, sheet_len, sheet_w)
    k = kit or dict(rm1=RM1, rcvia=RCVIA, rcvia2=RCVIA2, rm3=RM3)
    return (k["rm1"] * strip_len / strip_w / 2 / n_strips + k["rcvia"] / n_via1 + k["rcvia2"] / n_via2
            + k["rm3"] * finger_len / finger_w / n_strips + k["rm3"] * sheet_len / sheet_w)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("lna_gm")
        self.pins = {}        # port: [(layer, box)], the LEF's PORT shapes

    def rect(self, layer, x1, y1, x2, y2, pin=None):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(*layer)).insert(box)
        if pin:
            self.pins.setdefault(pin, []).append((layer, box))
        return box

    def cuts(self, layer, x1, y1, x2, y2):
        """Cuts of `layer` centred in a box, as many as fit; returns how many."""
        c, s = CUT[layer], CUT_SPACE[layer]
        nx, ny = max(1, int((x2 - x1 + s) / (c + s) + 1e-6)), max(1, int((y2 - y1 + s) / (c + s) + 1e-6))
        # the array's corner on the grid, so that no cut is snapped to a size 0.005 off
        x0 = snap((x1 + x2) / 2 - (nx * c + (nx - 1) * s) / 2)
        y0 = snap((y1 + y2) / 2 - (ny * c + (ny - 1) * s) / 2)
        for i in range(nx):
            for j in range(ny):
                self.rect(layer, x0 + i * (c + s), y0 + j * (c + s), x0 + i * (c + s) + c, y0 + j * (c + s) + c)
        return nx * ny

    def label(self, layer, name, x, y):
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))

    def via12(self, x1, y1, x2, y2):
        return self.cuts(VIA1, x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085)

    def via23(self, x1, y1, x2, y2):
        return self.cuts(VIA2, x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085)

    def via34(self, x1, y1, x2, y2):
        return self.cuts(VIA3, x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09)

    def stack(self, top, x1, y1, x2, y2):
        """From metal 1 up to metal `top` (2, 3 or 4) in a box."""
        for n, (metal, via) in enumerate(((MET2, self.via12), (MET3, self.via23), (MET4, self.via34)), 2):
            if n > top:
                break
            self.rect(metal, x1, y1, x2, y2)
            via(x1, y1, x2, y2)

    def contacted(self, x1, y1, x2, y2, on_poly=False):
        """li and metal 1 over a box, with licons and mcons (a tap or a poly pad)."""
        self.rect(LI, x1, y1, x2, y2)
        self.rect(MET1, x1, y1, x2, y2)
        self.cuts(LICON, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
        self.cuts(MCON, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
        if on_poly:
            self.rect(NPC, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)


def tap_ring(d, x1, y1, x2, y2, ntap, w=RING, top=True):
    """A tap ring, outer box x1..x2, y1..y2, with li and metal 1 over it (top=False: no top side, where a
    strip that is drawn apart closes it)."""
    sides = [(x1, y1, x2, y1 + w), (x1, y1 + w, x1 + w, y2 - w), (x2 - w, y1 + w, x2, y2 - w)] + [(x1, y2 - w, x2, y2)] * top
    for box in sides:
        d.rect(TAP, *box)
        d.contacted(*box)
    imp = NSDM if ntap else PSDM
    d.rect(imp, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y1 + w + IMPLANT)
    d.rect(imp, x1 - IMPLANT, y2 - w - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    d.rect(imp, x1 - IMPLANT, y1, x1 + w + IMPLANT, y2)
    d.rect(imp, x2 - w - IMPLANT, y1, x2 + IMPLANT, y2)


def gate_bar(d, bx0, bx1, y_edge, up, bus_x, row0, end):
    """A gate bar beyond the diffusion edge at y_edge (up: above it): poly, ROWS licon rows, npc, li and
    metal 1 with mcons, via1 to a metal 2 bus over bus_x, no taller than the bar's metal 1 (a taller bus
    ran under the supply sheet and OUT's fingers). Returns the licons of its first row and the bar's metal 1
    box."""
    s = 1 if up else -1
    y = lambda v: y_edge + s * v
    d.rect(POLY, bx0, y(NECK), bx1, y(end))
    first = 0
    for k in range(ROWS):
        r0 = row0 + k * 0.34
        n = d.cuts(LICON, bx0 + 0.08, y(r0), bx1 - 0.08, y(r0 + 0.17))
        first = first or n
    d.rect(NPC, bx0 - 0.1, y(row0 - 0.09), bx1 + 0.1, y(end + 0.1))
    d.rect(LI, bx0, y(BAR_M), bx1, y(end))
    m1 = d.rect(MET1, bx0, y(BAR_M), bx1, y(end))
    d.cuts(MCON, bx0 + 0.06, y(BAR_M + 0.03), bx1 - 0.06, y(end - 0.03))
    d.via12(bx0, y(BAR_M), bx1, y(end))
    d.rect(MET2, bus_x[0], y(BAR_M), bus_x[1], y(end))
    return first, m1


def mos(d, x0, y0, nf, wf, l, pmos, source_to):
    """A device of nf fingers, sources on even strips (both ends), drains on odd ones; gate bars at both ends
    of the fingers, each under a metal 2 bus that reaches the metal 3 gate feeds at both ends of the device;
    drains taken up to a metal 4 sheet over their half of the device, sources up to source_to; dummy fingers
    at both ends, tied to the body tap ring around the device. Returns the numbers the budgets need."""
    pitch = l + SD
    length = nf * pitch + SD
    x1, y1 = x0 + length, y0 + wf
    be = bar_end(pmos)
    d.rect(DIFF, x0, y0, x1, y1)
    d.rect(PSDM if pmos else NSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    gx = [x0 + SD + i * pitch for i in range(nf)]
    for g in gx:
        d.rect(POLY, g, y0 - be, g + l, y1 + be)
    gap = FEED_GAP + 0.025    # the sheets reach 0.025 past the diffusion
    feeds = ((x0 - gap - FEED_W, x0 - gap), (x1 + gap, x1 + gap + FEED_W))
    bus_x = (feeds[0][0], feeds[1][1])
    bx = (gx[0] - 0.1, gx[-1] + l + 0.1)
    n_lo, bar_lo = gate_bar(d, *bx, y0, False, bus_x, ROW0[pmos], be)
    n_hi, bar_hi = gate_bar(d, *bx, y1, True, bus_x, ROW0[pmos], be)
    # FEEDS: metal 3 from above down to the bottom bus, via2 onto both buses
    for fx0, fx1 in feeds:
        d.rect(MET3, fx0, y0 - be, fx1, SHEET_TOP + 1.0)
        d.via23(fx0, y0 - be, fx1, y0 - BAR_M)
        d.via23(fx0, y1 + BAR_M, fx1, y1 + be)
    # DUMMY FINGERS, tied through a poly pad and li to the body tap ring
    for xd, ring_side in ((x0 - DUMMY_GAP - l, x0 - RING_X), (x1 + DUMMY_GAP, x1 + RING_X)):
        xc = xd + l / 2 + (-0.05 if xd < x0 else 0.05)    # the pad's licon 0.24 from the diffusion
        d.rect(POLY, xd, y0 - 0.3, xd + l, y1 + 0.3)
        yc = (y0 + y1) / 2
        d.rect(POLY, xc - 0.165, yc - 0.165, xc + 0.165, yc + 0.165)
        d.rect(LICON, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        d.rect(NPC, xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
        xa, xb = sorted((ring_side, xc + (0.165 if xd < x0 else -0.165)))
        d.rect(LI, xa, yc - 0.165, xb, yc + 0.165)
    # BODY TAP RING (VBN in the p-well, VBP in the n-well)
    ring = (x0 - RING_X - RING, y0 - be - RING_GAP - RING, x1 + RING_X + RING, y1 + be + RING_GAP + RING)
    tap_ring(d, *ring, pmos)
    # SOURCE/DRAIN STRIPS: sources: licons and li along the whole finger, metal 1 over M1_REACH of it from
    # the top, metal 2 and metal 3 fingers (M23_W) over the top half that run on past the top gate bar into
    # the supply sheet (up to source_to). Drains: licons and li along the whole finger, metal 1 from D_M1
    # up to M1_REACH of it, metal 2 and 3 fingers over the bottom half from D_VIA, via3 up to a metal 4
    # sheet (OUT) over the diffusion, joined to OUT's bus by a few metal 4 straps across the bottom gate
    # bar: metal 3 fingers across the bar, or a sheet over all of it, coupled OUT to the gate (Miller).
    strips = [x0 + SD / 2 + i * pitch for i in range(nf + 1)]
    ym = (y0 + y1) / 2
    sheet_hi = y1 + be + RING_GAP
    vias, vias2 = [0, 0], [0, 0]
    for i, xc in enumerate(strips):
        drain = i % 2
        d.cuts(LICON, xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06)
        d.rect(LI, xc - 0.085, y0 + 0.04, xc + 0.085, y1 - 0.04)
        m0, m1 = (y0 + D_M1, y0 + M1_REACH * wf) if drain else (y1 - M1_REACH * wf, y1 - 0.04)
        d.cuts(MCON, xc - 0.085, m0 + 0.06, xc + 0.085, m1 - 0.06)
        d.rect(MET1, xc - M1_SD / 2, m0, xc + M1_SD / 2, m1)
        ya, yb = (y0 + D_VIA, ym - 0.2) if drain else (ym + 0.2, y1 - 0.1)
        vias[drain] += d.cuts(VIA1, xc - 0.075, ya + 0.085, xc + 0.075, yb - 0.085)
        d.rect(MET2, xc - M23_W / 2, ya, xc + M23_W / 2, yb)
        vias2[drain] += d.cuts(VIA2, xc - 0.1, ya + 0.085, xc + 0.1, yb - 0.085)
        d.rect(MET3, xc - M23_W / 2, ya, xc + M23_W / 2, yb if drain else sheet_hi)
        if drain:
            d.cuts(VIA3, xc - 0.1, ya + 0.09, xc + 0.1, yb - 0.09)
    sx = (strips[0] - M23_W / 2, strips[-1] + M23_W / 2)
    d.rect(MET4, sx[0], y0 + D_VIA - 0.1, sx[1], ym - 0.2)
    n_strap = max(2, round((sx[1] - sx[0]) / STRAP_PITCH) + 1)
    for k in range(n_strap):
        xs = sx[0] + k * (sx[1] - sx[0] - STRAP_W) / (n_strap - 1)
        d.rect(MET4, xs, OUT_BUS[0], xs + STRAP_W, y0 + D_VIA)
    d.rect(MET3, sx[0], sheet_hi, sx[1], source_to)
    return {"x": (x0, x1), "y": (y0, y1), "strips": strips, "ring": ring, "feeds": feeds, "sheet_x": sx,
            "pitch": pitch, "n_row": n_lo / nf, "bars": (bar_lo, bar_hi), "via1_s": vias[0], "via2_s": vias2[0], "sheet_hi": sheet_hi,
            "bus_x": bus_x, "pmos": pmos}


def resistor(d, xc, yb, w, l):
    """One res_high_po stripe centred at xc, body from yb up, l long: poly with heads, the poly resistor
    marker, licon slots (0.19 x 2.0 at 0.71 um pitch, 0.08 inside the poly), li and metal 1 on each head.
    Returns the heads' metal 1 boxes (bottom, top)."""
    d.rect(POLY, xc - w / 2, yb - RES_HEAD, xc + w / 2, yb + l + RES_HEAD)
    d.rect(POLYRES, xc - w / 2, yb, xc + w / 2, yb + l)
    n = max(1, int((w - 0.16 + 0.52) / 0.71 + 1e-6))
    boxes = []
    for y_a, y_b in ((yb - 2.0, yb), (yb + l, yb + l + 2.0)):
        for k in range(n):
            x = xc - (n * 0.19 + (n - 1) * 0.52) / 2 + k * 0.71
            d.rect(LICON, x, y_a, x + 0.19, y_b)
        d.rect(LI, xc - w / 2, y_a - 0.08, xc + w / 2, y_b + 0.08)
        boxes.append(d.rect(MET1, xc - w / 2, y_a, xc + w / 2, y_b))
        d.cuts(MCON, xc - w / 2 + 0.06, y_a + 0.06, xc + w / 2 - 0.06, y_b - 0.06)
    return boxes


def res_group(d, x0, yb, stripes, ring_top):
    """Resistor stripes side by side from x0 (poly), bodies from yb: [(name, w, l)], the first and last
    dummies; one rpm and npc over the stripes, a p-tap guard ring (VSS) RES_RING outside the poly up to
    ring_top (the band strip closes it), psdm over both, each dummy's heads tied to the ring.
    Returns ({name: (xc, head boxes)}, the ring's outer box)."""
    found, x = {}, x0
    for name, w, l in stripes:
        found[name] = (x + w / 2, resistor(d, x + w / 2, yb, w, l))
        x += w + RES_SPACE
    x1 = x - RES_SPACE
    ytop = yb + max(l for _, _, l in stripes) + RES_HEAD
    d.rect(RPM, x0 - 0.2, yb - RES_HEAD - 0.2, x1 + 0.2, ytop + 0.2)
    d.rect(NPC, x0 - 0.095, yb - RES_HEAD - 0.095, x1 + 0.095, ytop + 0.095)
    ring = (x0 - RES_RING - RING, yb - RES_HEAD - RES_RING - RING, x1 + RES_RING + RING, ring_top)
    tap_ring(d, *ring, False, top=False)
    d.rect(PSDM, ring[0] - IMPLANT, ring[1] - IMPLANT, ring[2] + IMPLANT, ring[3])
    for name, side in ((stripes[0][0], ring[0] + RING), (stripes[-1][0], ring[2] - RING)):
        for head in found[name][1]:
            xa, xb = sorted((side, head.center().x))
            d.rect(MET1, xa, head.bottom, xb, head.top)
    return found, ring


def mim_array(d):
    """5 x 3 units: capm, via3 and metal 4 (the top plate, IN) on each, metal 4 bridges between all of
    them, and each bank's bottom plate in metal 3. Returns the columns' and rows' capm edges, and the unit
    that IN's label and LEF pin take."""
    cols = [1.0 + k * (CAP + CAP_GAP) for k in range(5)]
    rows = [Y_M + k * (CAP + CAP_GAP) for k in range(3)]
    gn = [(0, 0), (0, 1), (0, 2), (1, 0), (1, 1), (1, 2), (2, 2)]
    gp = [(2, 0), (2, 1), (3, 0), (3, 1), (3, 2), (4, 0), (4, 1), (4, 2)]
    box = lambda c, r: (cols[c], rows[r], cols[c] + CAP, rows[r] + CAP)
    for c, r in gn + gp:
        x1, y1, x2, y2 = box(c, r)
        d.rect(CAPM, x1, y1, x2, y2)
        d.cuts(VIA3, x1 + 0.3, y1 + 0.3, x2 - 0.3, y2 - 0.3)
        d.rect(MET4, x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2)
    # TOP PLATES (IN): metal 4 bridges between every two neighbours
    units = gn + gp
    for c, r in units:
        if (c + 1, r) in units:
            yc = rows[r] + CAP / 2
            d.rect(MET4, cols[c] + CAP - 0.2, yc - 3, cols[c + 1] + 0.2, yc + 3)
        if (c, r + 1) in units:
            xc = cols[c] + CAP / 2
            d.rect(MET4, xc - 3, rows[r] + CAP - 0.2, xc + 3, rows[r + 1] + 0.2)
    # BOTTOM PLATES: each bank's units, the gaps between them, and a deeper margin under row 0
    for bank in (gn, gp):
        for c, r in bank:
            x1, y1, x2, y2 = box(c, r)
            d.rect(MET3, x1 - PLATE_M, y1 - (PLATE_BOT if r == 0 else PLATE_M), x2 + PLATE_M, y2 + PLATE_M)
            if (c + 1, r) in bank:
                d.rect(MET3, x2, y1 - (PLATE_BOT if r == 0 else PLATE_M), cols[c + 1], y2 + PLATE_M)
            if (c, r + 1) in bank:
                d.rect(MET3, x1 - PLATE_M, y2, x2 + PLATE_M, rows[r + 1])
    return cols, rows, box(1, 1)


def main(out):
    d = Drawing()
    cols, rows, in_unit = mim_array(d)
    gn_plate = (cols[0] - PLATE_M, cols[1] + CAP + PLATE_M)
    gp_plate = (cols[2] - PLATE_M, cols[4] + CAP + PLATE_M)

    # NMOS in its p-well: x from the GN plate's left edge, feed first
    nx0 = gn_plate[0] + FEED_W + FEED_GAP + 0.025
    n = mos(d, nx0, Y0, **NMOS, pmos=False, source_to=SHEET_TOP)
    # DEEP N-WELL, its n-well ring and n-tap ring (VDD)
    r = n["ring"]
    ow = (r[0] - 2.35, r[1] - 2.35, r[2] + 2.35, r[3] + 2.35)      # n-well ring, outer
    iw = (r[0] - 0.35, r[1] - 0.35, r[2] + 0.35, r[3] + 0.35)      # n-well ring, inner
    for box in ((ow[0], ow[1], ow[2], iw[1]), (ow[0], iw[3], ow[2], ow[3]), (ow[0], iw[1], iw[0], iw[3]), (iw[2], iw[1], ow[2], iw[3])):
        d.rect(NWELL, *box)
    d.rect(DNWELL, ow[0] + 0.4, ow[1] + 0.4, ow[2] - 0.4, ow[3] - 0.4)
    nt = (iw[0] - 0.75 - RING, iw[1] - 0.75 - RING, iw[2] + 0.75 + RING, iw[3] + 0.75 + RING)
    tap_ring(d, *nt, True)

    # PMOS in its n-well: its left feed under the GP plate
    px0 = gp_plate[0] + FEED_W + FEED_GAP + 0.025
    p = mos(d, px0, Y0, **PMOS, pmos=True, source_to=SHEET_TOP)
    pxa, pxb = p["x"]
    pr = p["ring"]
    d.rect(NWELL, pr[0] - 0.5, pr[1] - 0.5, pr[2] + 0.5, pr[3] + 0.5)

    # SUPPLY SHEETS: the labels and the LEF's pins on their tops
    for dev, net in ((n, "VSS"), (p, "VDD")):
        d.rect(MET3, dev["sheet_x"][0], SHEET_TOP - 1.0, dev["sheet_x"][1], SHEET_TOP, pin=net)
        d.label(MET3, net, sum(dev["sheet_x"]) / 2, SHEET_TOP - 0.5)

    # SUBSTRATE TIE (VSS): a p-tap strip across the cell in the band, via stacks into the VSS sheet
    right = cols[4] + CAP + PLATE_M
    band = (gn_plate[0], BAND, right, BAND + RING)
    d.rect(TAP, *band)
    d.contacted(*band)
    d.rect(PSDM, band[0] - IMPLANT, band[1] - IMPLANT, band[2] + IMPLANT, band[3] + IMPLANT)
    sx = n["sheet_x"]
    for k in range(8):
        xa = sx[0] + 1.0 + k * (sx[1] - sx[0] - 3.0) / 7
        d.rect(MET2, xa, band[1] - 0.05, xa + 1.0, band[3] + 0.05)
        d.via12(xa, band[1], xa + 1.0, band[3])
        d.via23(xa, band[1] - 0.05, xa + 1.0, band[3] + 0.05)

    # DNW TIE: the n-tap ring's top-right corner, metal 2 through the band to the VDD sheet
    cx0, cy0 = nt[2] - RING, nt[3] - RING
    d.rect(MET2, cx0, cy0, nt[2], LINK_Y[1])
    d.via12(cx0, cy0, nt[2], nt[3])
    d.rect(MET2, cx0, LINK_Y[0], p["sheet_x"][0] + 3.0, LINK_Y[1])
    d.via23(p["sheet_x"][0] + 0.5, LINK_Y[0], p["sheet_x"][0] + 3.0, LINK_Y[1])

    # BODY PINS: VBN from the p-tap ring's left side to the cell's left edge, VBP from the n-tap ring's
    # right side down to the bottom edge (metal 2)
    r, ym = n["ring"], Y0 + NMOS["wf"] / 2
    d.via12(r[0], ym - 0.5, r[0] + RING, ym + 0.5)
    d.rect(MET2, 0.0, ym - 0.5, r[0] + RING, ym + 0.5)
    d.rect(MET2, 0.0, ym - 0.5, 1.0, ym + 0.5, pin="VBN")
    d.label(MET2, "VBN", 0.5, ym)
    vbp_x = p["feeds"][1][1] + 0.5
    d.via12(pr[2] - RING, ym - 0.5, pr[2], ym + 0.5)
    d.rect(MET2, pr[2] - RING, ym - 0.5, vbp_x + 0.5, ym + 0.5)
    d.rect(MET2, vbp_x, 0.0, vbp_x + 0.5, ym + 0.5)
    d.rect(MET2, vbp_x, 0.0, vbp_x + 0.5, 1.0, pin="VBP")
    d.label(MET2, "VBP", vbp_x + 0.25, 0.5)

    # RESISTORS: XRN between the NMOS and PMOS, XRP and R_F right of the PMOS
    yb = 2.1 + RES_HEAD
    ring_top = BAND + RING
    w, l = RES["XRN"]
    xrn_x0 = (n["feeds"][1][1] + p["feeds"][0][0]) / 2 - (3 * w + 2 * RES_SPACE) / 2
    gxrn, _ = res_group(d, xrn_x0, yb, [("DN0", w, l), ("XRN", w, l), ("DN1", w, l)], ring_top)
    xrp_x0 = vbp_x + 0.5 + 1.0 + RES_RING + RING
    gxrp, ring_p = res_group(d, xrp_x0, yb, [("DP0", w, l), ("XRP", w, l), ("DP1", w, l)], ring_top)
    wf_, lf = RES["XRF"]
    gxrf, _ = res_group(d, ring_p[2] + 1.0 + RES_RING + RING, yb, [("DF0", 1.0, lf), ("XRF", wf_, lf), ("DF1", 1.0, lf)], ring_top)
    # gate ends: metal 3 from each top head to its device's feed
    for (xc, (lo, hi)), feed_x in ((gxrn["XRN"], n["feeds"][1][1]), (gxrp["XRP"], p["feeds"][1][1])):
        d.stack(3, lo.left, hi.bottom, lo.right, hi.top)
        xa, xb = sorted((feed_x - 0.5, hi.right))
        d.rect(MET3, xa, hi.bottom, xb, hi.top)
    # bias ends: metal 2 from each bottom head down to the bottom edge
    for (xc, (lo, hi)), net in ((gxrn["XRN"], "VGN"), (gxrp["XRP"], "VGP")):
        d.rect(MET2, lo.left, 0.0, lo.right, lo.top)
        d.via12(lo.left, lo.bottom, lo.right, lo.top)
        d.rect(MET2, lo.left, 0.0, lo.right, 1.0, pin=net)
        d.label(MET2, net, xc, 0.5)
    # R_F: bottom head up to OUT's metal 4, top head up to IN's
    xc, (lo, hi) = gxrf["XRF"]
    d.stack(4, lo.left, lo.bottom, lo.right, lo.top)
    d.rect(MET4, lo.left, OUT_BUS[0], lo.right, lo.top)
    d.stack(4, hi.left, hi.bottom, hi.right, hi.top)
    d.rect(MET4, xc - 1.5, hi.bottom, xc + 1.5, rows[0] + 0.5)
    d.label(MET4, "IN", (in_unit[0] + in_unit[2]) / 2, (in_unit[1] + in_unit[3]) / 2)
    d.rect(MET4, in_unit[0] + 0.2, in_unit[1] + 0.2, in_unit[2] - 0.2, in_unit[3] - 0.2, pin="IN")

    # OUT: metal 4 bus along the bottom, joining both drain sheets, to R_F's bottom head
    d.rect(MET4, n["sheet_x"][0], OUT_BUS[0], lo.right, OUT_BUS[1], pin="OUT")
    d.label(MET4, "OUT", (pxa + pxb) / 2, (OUT_BUS[0] + OUT_BUS[1]) / 2)

    d.layout.write(out)
    box = d.top.dbbox()
    print(f"lna_gm: {box.width():.2f} x {box.height():.2f} um -> {out}")
    lef(d, Path(out).with_suffix(".lef"))
    budgets(n, p)


def budgets(n, p):
    """Gate resistance and source straps, from the drawn numbers: with the kit's typical values (the budget's
    lines), then with its high-resistance corner's, printed apart."""
    typical = dict(rp1=RP1, rcp1=RCP1, rcvia=RCVIA, rcvia2=RCVIA2, rm1=RM1, rm2=RM2, rm3=RM3)
    for corner, k in (("typical", typical), ("res_high", HIGH)):
        for name, dev, spec in (("XMN", n, NMOS), ("XMP", p, PMOS)):
            bars = [k["rm1"] * b.width() / b.height() for b in dev["bars"]]
            buses = [k["rm2"] * (dev["bus_x"][1] - dev["bus_x"][0]) / b.height() for b in dev["bars"]]
            r_bars = [par(a, b) for a, b in zip(bars, buses)]
            # feeds: metal 3 from the plate's edge down to the device's middle height, between its two bars
            y_mid = Y0 + spec["wf"] / 2
            r_feed = k["rm3"] * (Y_M - PLATE_BOT - y_mid) / FEED_W
            rg = gate_resistance(spec["nf"], spec["wf"], spec["l"], dev["pitch"], ROW0[dev["pmos"]], dev["n_row"],
                                 r_bars, (r_feed, r_feed), r_sheet=k["rp1"], r_licon=k["rcp1"])
            sx = dev["sheet_x"]
            y1 = Y0 + spec["wf"]
            strap = source_strap(spec["nf"] // 2 + 1, M1_REACH * spec["wf"], M1_SD, dev["via1_s"], dev["via2_s"],
                                 dev["sheet_hi"] - (y1 - spec["wf"] / 4), M23_W, SHEET_TOP - dev["sheet_hi"],
                                 sx[1] - sx[0], kit=k)
            if corner == "typical":
                print(f"{name}: gate {rg:.3f} ohm (limit 2), source strap {strap:.4f} ohm (limit 0.2)")
            else:
                print(f"{name} at the kit's res_high corner: gate {rg:.3f} ohm{' (over the 2 ohm budget)' if rg > 2 else ''}, "
                      f"source strap {strap:.4f} ohm")


def lef(d, path):
    """The LEF abstract: each port's tagged shapes as its PIN, the rest of every metal as OBS."""
    layout, top = d.layout, d.top
    box = top.dbbox()
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "MACRO lna_gm", "  CLASS BLOCK ;",
             "  FOREIGN lna_gm ;", f"  ORIGIN {-box.left + 0:g} {-box.bottom + 0:g} ;", f"  SIZE {box.width():g} BY {box.height():g} ;"]
    use = {"VDD": "POWER", "VSS": "GROUND"}
    direction = {"IN": "INPUT", "OUT": "OUTPUT"}
    rect = lambda b: f"RECT {b.left:g} {b.bottom:g} {b.right:g} {b.top:g} ;"
    for pin, shapes in d.pins.items():
        lines += [f"  PIN {pin}", f"    DIRECTION {direction.get(pin, 'INOUT')} ;", f"    USE {use.get(pin, 'SIGNAL')} ;", "    PORT"]
        for layer, b in shapes:
            lines += [f"      LAYER {LEF_METALS[layer]} ;", f"        {rect(b)}"]
        lines += ["    END", f"  END {pin}"]
    lines.append("  OBS")
    for layer, name in LEF_METALS.items():
        region = db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
        region -= db.Region([b.to_itype(layout.dbu) for shapes in d.pins.values() for one, b in shapes if one == layer])
        if region.is_empty():
            continue
        lines.append(f"    LAYER {name} ;")
        for poly in region.each():
            if poly.is_box():
                lines.append(f"      {rect(poly.bbox().to_dtype(layout.dbu))}")
            else:
                pts = " ".join(f"{pt.x * layout.dbu:g} {pt.y * layout.dbu:g}" for pt in poly.to_simple_polygon().each_point())
                lines.append(f"      POLYGON {pts} ;")
    lines += ["  END", "END lna_gm", "END LIBRARY"]
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1])
