"""lna_gm layout: the inverter Gm, its MIM gate couplers, gate-bias resistors and R_F; run as
`$PYTHON_EXE layout/lna_gm.py build/layout/lna_gm.gds` (also writes lna_gm.lef beside it and prints the budgets).

From the base up: the transistor row: NMOS (p-well in deep n-well, the DNW tied to VDD through an n-well
ring, body taps on VBN) | XRN | R_F | PMOS (n-well, taps on VBP) | XRP. Each device is two rows of 2.5 um
fingers on shared poly, with three gate bars: below, between and above the rows. Sources sit at each row's
outer end, drains at its inner end: the drains of both rows are taken up to one metal 4 sheet over the
middle bar, and OUT is a metal 4 link at mid-height from the NMOS's sheet over R_F's lower head (OUT's pin
runs down from there) to the PMOS's. The upper row's sources go up into the supply sheet (metal 3, VSS or
VDD) above the device, the lower row's down into a metal 3 strip under it, which metal 4 columns over the
gate feeds join to the sheet at both ends. Then a band with the substrate tie (p-tap, VSS) and the DNW's tie
to VDD (metal 2); then the MIM array, 5 x 3 units of 30 x 30 um: GN's bank (7, columns 0-1 and the top of
column 2) and GP's (8). Each bank's bottom plate (metal 3) comes down at both ends of its device as a feed
that meets the three gate bars; the top plates (metal 4) are IN.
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
NPC_ENC = 0.1         # npc round each licon on poly (licon.15); at n+ the bars' npc is then 0.09 from the gates (npc.4)
ROWS = 2              # licon rows on each outer gate bar; the middle bar has 2 ROWS, ROWS for each row's fingers
BAR_M = 0.15          # bar li and metal 1 start this far from the diffusion
MID_M = 0.45          # the middle bar's metal 1 starts this far from either diffusion, away from the drains'
                      # metal that faces it (Magic's sidewall coupling falls only as 1 / (gap + offset)); the
                      # bar's li carries the outer licon rows' current in to it
MID_END = 2.0         # the middle bar's metal 2 only over this much of each end: a bus along the whole bar faced
                      # the drains' metal 2 (3.5 fF more on OUT, all of it to the gates)
CUT = {LICON: 0.17, MCON: 0.17, VIA1: 0.15, VIA2: 0.20, VIA3: 0.20}
CUT_SPACE = {LICON: 0.17, MCON: 0.19, VIA1: 0.17, VIA2: 0.20, VIA3: 0.20}
M1_SD, M2_SD, M3_SD = 0.26, 0.28, 0.33   # metal 1, 2, 3 on a strip: mcon and via1 0.045-0.055 each side, via2 0.04
                      # in metal 2 and 0.065 in metal 3, via3 0.065 in metal 3
S_ZONE = 1.1          # sources' metal 1 and 2, from a row's outer edge this far into the finger; drains' beyond
ZONE_GAP = 0.1        # ... it, from this far on: no source and drain metal side by side
D_IN = 0.29           # drains' metal stops this far from the row's inner edge (1.01 um of it: 3 mcons)
S_V1 = 1.0            # sources' metal 2 only up to this far in (3 via1), their via2 and metal 3 only up to
S_V2 = 0.85           # ... this far (0.35 from the drains' metal 3), so that the drains' metal 4 sheet can reach
SHEET_IN = 1.15       # ... this far towards a row's outer edge
IMPLANT = 0.125       # nsdm/psdm past diffusion
DUMMY_GAP = 0.20      # diffusion end to its dummy poly finger
RING = 0.5            # tap ring width
RING_X = 0.70         # diffusion end to the body tap ring (its p-well then joins the device's in Magic)
RING_GAP = 0.6        # gate bar to the body tap ring, and to the start of the supply sheets (at 0.3, Magic put 4.4 fF
                      # more from GN to VBN and 6.1 fF more from GP to VBP)
FEED_W = 4.5          # gate feeds, metal 3, at both ends of each device; supply columns, metal 4, over them
FEED_GAP = 0.4        # feed to the supply sheets (wide metal 3, met3.3d)
LINK = (6.8, 8.3)     # OUT's link, metal 4, at the height of the middle bars
COL_GAP = 0.6         # a supply column's metal 4 starts this far above OUT's link, where it crosses the link in
                      # metal 3 (the feed below it in metal 2)
V_ZONE = 1.2          # height of the via3 band (column) and of the via2 band (feed) at those changes of metal
RES_SPACE = 0.5       # between resistor stripes
RES_HEAD = 2.08       # poly past the resistor body: licon slot 2.0 + 0.08
RES_RING = 0.6        # resistor poly to its guard ring (xhrpoly to diffusion 0.48)
CAP, CAP_GAP = 30.0, 2.0      # MIM unit and the gap between units
PLATE_M, PLATE_BOT = 0.5, 1.2 # bottom plate past capm; below the bottom row (room for the feeds)

# DEVICES (cells/lna_gm.spice): two rows of nf / 2 fingers each
NMOS = dict(nf=160, wf=2.5, l=0.2)    # XMN 400/0.2
PMOS = dict(nf=240, wf=2.5, l=0.15)   # XMP 600/0.15
RES = {"XRN": (1.0, 7.5), "XRP": (1.0, 7.5), "XRF": (4.0, 4.2)}   # w, l

# PLAN (um)
Y0 = 4.26             # both devices' lower row: diffusion bottom
BAND = 15.5           # substrate tie strip (p-tap, VSS), across the cell
Y_M = 19.4            # MIM array: bottom of row 0's capm
SHEET_TOP = Y_M - 1.6 # supply sheets' top: 0.4 below the plates (met3.3d)
STRIP_LO = 0.3        # bottom of the supply strips under the devices, and of OUT's pin
LINK_Y = (16.5, 17.5) # DNW tie to VDD, metal 2

# KIT VALUES (typical), from $PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical.spice:
# rp1 (poly, ohm/sq), rcp1 (licon on poly, ohm each), rl1 (li, ohm/sq), rcl1 (mcon), rcvia, rcvia2 and rcvia3
# (via1 to via3, ohm each), rm1 to rm4 (ohm/sq), rcn and rcp (licon on n+ and p+ diffusion, ohm each)
KIT = dict(rp1=48.2, rcp1=145.28, rl1=12.2, rcl1=9.3, rcvia=4.5, rcvia2=3.41, rcvia3=3.41,
           rm1=0.125, rm2=0.125, rm3=0.047, rm4=0.047, rcn=182.0, rcp=600.0)
# the same at the kit's high-resistance corner (res_high__cap_high.spice), which ss_hot and ss_cold take
HIGH = dict(rp1=53.52, rcp1=213.88, rl1=14.02, rcl1=18.61, rcvia=11.85, rcvia2=6.623, rcvia3=6.623,
            rm1=0.139, rm2=0.139, rm3=0.0533, rm4=0.0533, rcn=296.1, rcp=789.0)
RP1, RCP1 = KIT["rp1"], KIT["rcp1"]

GRID = 0.005


def snap(v):
    return round(v / GRID) * GRID


def bar_end(pmos):
    """Diffusion edge to an outer gate bar's far edge: 0.05 of poly past the last licon row."""
    return ROW0[pmos] + (ROWS - 1) * 0.34 + 0.17 + 0.05


def mid_height(pmos):
    """The middle gate bar, diffusion to diffusion: ROWS licon rows for each row's fingers, each set row0
    from its own row's diffusion (so each finger sees the same contacts at both its ends)."""
    return 2 * ROW0[pmos] + (2 * ROWS - 1) * 0.34 + 0.17


# BUDGETS: ohms from drawn geometry

def positive(*numbers):
    """Geometry and counts must be positive numbers: anything else is a garbled input."""
    for v in numbers:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0 or v == float("inf"):
            raise ValueError(f"expected a positive number, got {v!r}")


def feeds_ok(*ohms):
    if not all(isinstance(r, (int, float)) and not isinstance(r, bool) and 0 <= r < float("inf") for r in ohms):
        raise ValueError(f"feed resistances must be finite and not negative, got {ohms!r}")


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
    feeds_ok(r1, r2)
    i_1 = (r2 + r_line / 2) / (r1 + r_line + r2)
    return i_1 * (r1 + r_line / 2) - r_line / 6


def bars_fed(r_bars, shares, r1, r2):
    """Gate bars side by side, bar k a line of r_bars[k] ohms carrying shares[k] of the gate's current,
    drawn evenly along it, all joined at their left ends to a feed of r1 ohms and at their right ends to
    one of r2: the average drop over the total current, (r1 (1/2 + d G) + r2 (1/2 - d G)) / 2 +
    sum(share^2 r_bar) / 12, G the bars' conductance in all, d = (r2 - r1) / (2 (1 + (r1 + r2) G)). One
    bar gives end_fed; shares in proportion to the bars' conductances give end_fed of the bars in parallel."""
    positive(*r_bars, *shares)
    feeds_ok(r1, r2)
    if len(r_bars) != len(shares) or abs(sum(shares) - 1) > 1e-9:
        raise ValueError(f"one share for each bar, summing to 1, got {shares!r}")
    g = sum(1 / r for r in r_bars)
    d = (r2 - r1) / (2 * (1 + (r1 + r2) * g))
    return (r1 * (0.5 + d * g) + r2 * (0.5 - d * g)) / 2 + sum(x * x * r for x, r in zip(shares, r_bars)) / 12


def gate_resistance(nf, w_f, l, pitch, row0, n_row, r_bars, r_feeds, shares=None, rows=ROWS, r_sheet=RP1, r_licon=RCP1):
    """A device's gate: each finger's distributed part, and at each end its neck (NECK of finger poly), the
    bar poly on to the first licon row, row0 from the diffusion (one pitch wide), and the licon rows (n_row
    licons of a row to a finger) as a ladder; the two ends in parallel; the fingers in parallel; then the gate
    bars (lateral r_bars each, carrying shares of the current, equal by default), fed at both ends through
    r_feeds (left, right). A middle bar between two rows of fingers holds twice `rows` licon rows: each half
    feeds the fingers on its own side, so that each finger has the same end at both ends, and the middle bar
    carries half the current."""
    positive(nf, w_f, l, pitch, row0 - NECK, n_row, r_sheet, r_licon)
    step = r_sheet * 0.34 / pitch
    end = r_sheet * NECK / l + r_sheet * (row0 - NECK) / pitch + contact_ladder(r_licon / n_row, step, rows)
    finger = finger_gate(r_sheet, w_f, l) + end / 2
    shares = shares or [1 / len(r_bars)] * len(r_bars)
    return finger / nf + bars_fed(r_bars, shares, *r_feeds)


def li_runs(r_li, span, m0, m1, width=0.17):
    """One strip's li: current taken up evenly from its licons over span (0 to span), carried to the metal 1
    over m0..m1 (measured from the same end): r_li / width ohm per um, each run's length^3 / (3 span^2)."""
    positive(r_li, span, width)
    if not (isinstance(m0, (int, float)) and isinstance(m1, (int, float)) and 0 <= m0 < m1 <= span):
        raise ValueError(f"metal 1 must lie on the strip, got {m0!r}..{m1!r} on {span!r}")
    return r_li / width * (m0 ** 3 + (span - m1) ** 3) / (3 * span ** 2)


def drain_resistance(n_strips, li, cuts, sheet_len, sheet_h, kit=None):
    """From the drain strips' licons (their own ohms are the device's contacts, printed apart) to the end of
    the metal 4 sheet where OUT's link leaves: each strip's li runs (li ohms), its mcons, via1s, via2s and
    via3s (cuts: their numbers on one strip) in series, the strips in parallel; then the sheet, taking their
    currents evenly along its sheet_len and giving them up at one end (a third of its end-to-end ohms)."""
    k = kit or KIT
    positive(n_strips, li, sheet_len, sheet_h, *cuts)
    n_mcon, n_via1, n_via2, n_via3 = cuts
    strip = li + k["rcl1"] / n_mcon + k["rcvia"] / n_via1 + k["rcvia2"] / n_via2 + k["rcvia3"] / n_via3
    return strip / n_strips + k["rm4"] * sheet_len / (3 * sheet_h)


def source_strap(n_strips, cuts, finger_up, finger_down, strip, columns, sheet, kit=None):
    """Metal from the source strips' metal 1 to the supply sheet's top edge (their li and mcons are printed
    apart, as the first cut's figure held metal alone), half the current from each row: each strip's via1s and via2s
    (cuts) and its metal 3 finger (finger_up, finger_down: lengths, M3_SD wide), in parallel over a row's
    n_strips; the lower row's strip (length, height) under the device, loaded evenly and fed at both ends
    by the columns (ohms each); the sheet (height, width), which the whole current crosses. Half the current
    through R_a and half through R_b: (R_a + R_b) / 4."""
    k = kit or KIT
    positive(n_strips, finger_up, finger_down, *cuts, *strip, *sheet)
    n_via1, n_via2 = cuts
    stack = k["rcvia"] / n_via1 + k["rcvia2"] / n_via2
    r_up = (stack + k["rm3"] * finger_up / M3_SD) / n_strips
    r_down = (stack + k["rm3"] * finger_down / M3_SD) / n_strips + end_fed(k["rm3"] * strip[0] / strip[1], *columns)
    return (r_up + r_down) / 4 + k["rm3"] * sheet[0] / sheet[1]


def column(v3_lo, v3_hi, m4_len, m3_len, kit=None):
    """A supply column over a feed, FEED_W wide, from the lower strip to the sheet: metal 3 up from the strip
    (m3_len, where OUT's link crosses the column; 0 where none does), v3_lo via3s up to its metal 4 (m4_len),
    v3_hi via3s down onto the sheet."""
    k = kit or KIT
    positive(v3_lo, v3_hi, m4_len)
    if m3_len < 0:
        raise ValueError(f"metal 3 length must not be negative, got {m3_len!r}")
    return k["rcvia3"] / v3_lo + k["rcvia3"] / v3_hi + (k["rm4"] * m4_len + k["rm3"] * m3_len) / FEED_W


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
    d.rect(NPC, bx0 - 0.1, y(row0 - NPC_ENC), bx1 + 0.1, y(end + 0.1))
    d.rect(LI, bx0, y(BAR_M), bx1, y(end))
    m1 = d.rect(MET1, bx0, y(BAR_M), bx1, y(end))
    d.cuts(MCON, bx0 + 0.06, y(BAR_M + 0.03), bx1 - 0.06, y(end - 0.03))
    d.via12(bx0, y(BAR_M), bx1, y(end))
    d.rect(MET2, bus_x[0], y(BAR_M), bus_x[1], y(end))
    return first, m1


def mid_bar(d, bx0, bx1, y_lo, y_hi, bus_x, row0):
    """The gate bar between the two rows of fingers, diffusion edges y_lo below and y_hi above: poly, 2 ROWS
    licon rows, npc, li over all of them, metal 1 with mcons MID_M from each diffusion, and via1 up to metal
    2 only at the bar's ends, MID_END of them, that reaches the feeds (bus_x). Returns the licons of its
    first row and its metal 1 box."""
    d.rect(POLY, bx0, y_lo + NECK, bx1, y_hi - NECK)
    first = 0
    for k in range(2 * ROWS):
        r0 = y_lo + row0 + k * 0.34
        n = d.cuts(LICON, bx0 + 0.08, r0, bx1 - 0.08, r0 + 0.17)
        first = first or n
    d.rect(NPC, bx0 - 0.1, y_lo + row0 - NPC_ENC, bx1 + 0.1, y_hi - row0 + NPC_ENC)
    d.rect(LI, bx0, y_lo + BAR_M, bx1, y_hi - BAR_M)
    m1 = d.rect(MET1, bx0, y_lo + MID_M, bx1, y_hi - MID_M)
    d.cuts(MCON, bx0 + 0.06, y_lo + MID_M + 0.03, bx1 - 0.06, y_hi - MID_M - 0.03)
    for xa, xb, ma, mb in ((bx0, bx0 + MID_END, bus_x[0], bx0 + MID_END), (bx1 - MID_END, bx1, bx1 - MID_END, bus_x[1])):
        d.via12(xa, y_lo + MID_M, xb, y_hi - MID_M)
        d.rect(MET2, ma, y_lo + MID_M, mb, y_hi - MID_M)
    return first, m1


def mos(d, x0, y0, nf, wf, l, pmos, links, source_to):
    """A device of nf fingers in two rows of nf / 2, A from y0 up and B above the middle gate bar: sources
    on the even strips (both ends), drains on the odd ones; the poly fingers run through both rows and three
    gate bars (below A, between, above B), the outer two under metal 2 buses that reach the gate feeds at
    both ends, the middle one with metal 2 at its ends only; dummy fingers at both ends, tied to the body tap
    ring around the device. Sources take each row's outer end (A's go down into the supply strip under the
    device, B's up to source_to), drains the inner end,
    next to the middle bar, where one metal 4 sheet over both rows' drain ends and the bar takes them (drains
    and sources never side by side in metal, which cost 48 fF on OUT in the first cut). links: (left,
    right), whether OUT's link crosses that end. Returns the numbers the budgets and main() need."""
    pitch = l + SD
    half = nf // 2
    x1 = x0 + half * pitch + SD
    gx = [x0 + SD + i * pitch for i in range(half)]
    strips = [x0 + SD / 2 + i * pitch for i in range(half + 1)]
    be, hm = bar_end(pmos), mid_height(pmos)
    ya = (y0, y0 + wf)
    yb = (ya[1] + hm, ya[1] + hm + wf)
    for r0, r1 in (ya, yb):
        d.rect(DIFF, x0, r0, x1, r1)
        d.rect(PSDM if pmos else NSDM, x0 - IMPLANT, r0 - IMPLANT, x1 + IMPLANT, r1 + IMPLANT)
    for g in gx:
        d.rect(POLY, g, ya[0] - be, g + l, yb[1] + be)
    gap = FEED_GAP + 0.025    # the sheets reach 0.025 past the diffusion
    feeds = ((x0 - gap - FEED_W, x0 - gap), (x1 + gap, x1 + gap + FEED_W))
    bus_x = (feeds[0][0], feeds[1][1])
    bx = (gx[0] - 0.1, gx[-1] + l + 0.1)
    n_lo, bar_lo = gate_bar(d, *bx, ya[0], False, bus_x, ROW0[pmos], be)
    n_mid, bar_mid = mid_bar(d, *bx, ya[1], yb[0], bus_x, ROW0[pmos])
    n_hi, bar_hi = gate_bar(d, *bx, yb[1], True, bus_x, ROW0[pmos], be)
    sheet_lo, sheet_hi = ya[0] - be - RING_GAP, yb[1] + be + RING_GAP   # the supply strip's top, the sheet's bottom
    sx = (strips[0] - 0.2, strips[-1] + 0.2)
    # FEEDS: metal 3 from the plate down to the lower bar, via2 onto the three buses. SUPPLY COLUMNS: metal 4
    # over each feed from the strip under the device (via3) up over the sheet's end (via3). Where OUT's link
    # crosses an end, the column is metal 3 from the strip up to COL_GAP over the link and the feed under it
    # metal 2 up to the upper bar's bus: the link's metal 4 then faces the supply, not the gate.
    top = SHEET_TOP + 1.0
    ends = []
    for (fx0, fx1), crossed, inward in zip(feeds, links, (1, -1)):
        if crossed:
            c3 = LINK[1] + COL_GAP + V_ZONE
            f3 = c3 + FEED_GAP
            d.rect(MET2, fx0, ya[0] - be, fx1, yb[1] + be)
            d.rect(MET3, fx0, f3, fx1, top)
            v2 = d.via23(fx0, f3, fx1, yb[1] + be)
            d.rect(MET3, fx0, STRIP_LO, fx1, c3)
            m4_lo, v3_lo = c3 - V_ZONE, d.via34(fx0, c3 - V_ZONE, fx1, c3)
            m3_len = c3 - V_ZONE / 2 - (STRIP_LO + sheet_lo) / 2
            feed = {"f3": f3, "v2": v2}
        else:
            d.rect(MET3, fx0, ya[0] - be, fx1, top)
            for bar in (bar_lo, bar_mid, bar_hi):
                d.via23(fx0, bar.bottom, fx1, bar.top)
            m4_lo, v3_lo, m3_len = STRIP_LO, d.via34(fx0, STRIP_LO, fx1, sheet_lo), 0.0
            feed = None
        d.rect(MET4, fx0, m4_lo, fx1, SHEET_TOP)
        # over the sheet's end, 3 um in from the feed
        ix0, ix1 = sorted((fx1 if inward > 0 else fx0, (sx[0] + 3.0) if inward > 0 else (sx[1] - 3.0)))
        d.rect(MET4, ix0, sheet_hi + 0.5, ix1, SHEET_TOP)
        jx0, jx1 = sorted((sx[0] if inward > 0 else sx[1], (sx[0] + 3.0) if inward > 0 else (sx[1] - 3.0)))
        v3_hi = d.via34(jx0, sheet_hi + 0.5, jx1, SHEET_TOP)
        # the column's metal 4 from its lower via3 band's middle to the upper band's middle
        m4_len = (sheet_hi + 0.5 + SHEET_TOP) / 2 - ((c3 - V_ZONE / 2) if crossed else (STRIP_LO + sheet_lo) / 2)
        ends.append({"v3_lo": v3_lo, "v3_hi": v3_hi, "m4": m4_len, "m3": m3_len, "feed": feed})
    # DUMMY FINGERS, tied through a poly pad and li to the body tap ring (the pad beside row A)
    for xd, ring_side in ((x0 - DUMMY_GAP - l, x0 - RING_X), (x1 + DUMMY_GAP, x1 + RING_X)):
        xc = xd + l / 2 + (-0.05 if xd < x0 else 0.05)    # the pad's licon 0.24 from the diffusion
        d.rect(POLY, xd, ya[0] - 0.3, xd + l, yb[1] + 0.3)
        yc = (ya[0] + ya[1]) / 2
        d.rect(POLY, xc - 0.165, yc - 0.165, xc + 0.165, yc + 0.165)
        d.rect(LICON, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        d.rect(NPC, xc - 0.085 - NPC_ENC, yc - 0.085 - NPC_ENC, xc + 0.085 + NPC_ENC, yc + 0.085 + NPC_ENC)
        xa, xb = sorted((ring_side, xc + (0.165 if xd < x0 else -0.165)))
        d.rect(LI, xa, yc - 0.165, xb, yc + 0.165)
    # BODY TAP RING (VBN in the p-well, VBP in the n-well)
    ring = (x0 - RING_X - RING, ya[0] - be - RING_GAP - RING, x1 + RING_X + RING, yb[1] + be + RING_GAP + RING)
    tap_ring(d, *ring, pmos)
    # SOURCE/DRAIN STRIPS: licons and li along the whole finger. Sources: metal 1 and 2 over the row's outer
    # S_ZONE, via2 up to a metal 3 finger that runs on past the outer bar into the strip (A) or the sheet
    # (B). Drains: from S_ZONE + ZONE_GAP to D_IN from the inner edge, metal 1, 2 and 3 pads and via3 into
    # the metal 4 sheet over both rows' drain ends and the middle bar.
    d_zone = (S_ZONE + ZONE_GAP, wf - D_IN)
    counts = [None, None]
    for row, (r0, r1) in enumerate((ya, yb)):
        for i, xc in enumerate(strips):
            drain = i % 2
            d.cuts(LICON, xc - 0.085, r0 + 0.06, xc + 0.085, r1 - 0.06)
            d.rect(LI, xc - 0.085, r0 + 0.04, xc + 0.085, r1 - 0.04)
            t0, t1 = d_zone if drain else (0.04, S_ZONE)
            ya_, yb_ = sorted((r0 + t0, r0 + t1) if row == 0 else (r1 - t0, r1 - t1))
            # sources' metal 2 only over the zone's outer S_V1 (their via1), metal 3 over S_V2 (their via2)
            zone = lambda t: sorted((r0 + 0.04, r0 + t) if row == 0 else (r1 - 0.04, r1 - t))
            w0, w1 = (ya_, yb_) if drain else zone(S_V1)
            v0, v1 = (ya_, yb_) if drain else zone(S_V2)
            d.rect(MET1, xc - M1_SD / 2, ya_, xc + M1_SD / 2, yb_)
            d.rect(MET2, xc - M2_SD / 2, w0, xc + M2_SD / 2, w1)
            n = (d.cuts(MCON, xc - 0.085, ya_ + 0.06, xc + 0.085, yb_ - 0.06),
                 d.cuts(VIA1, xc - 0.075, w0 + 0.085, xc + 0.075, w1 - 0.085))
            if drain:
                d.rect(MET3, xc - M3_SD / 2, ya_, xc + M3_SD / 2, yb_)
                n += (d.cuts(VIA2, xc - 0.1, ya_ + 0.085, xc + 0.1, yb_ - 0.085),
                      d.cuts(VIA3, xc - 0.1, ya_ + 0.09, xc + 0.1, yb_ - 0.09))
            else:
                n += (d.cuts(VIA2, xc - 0.1, v0 + 0.085, xc + 0.1, v1 - 0.085),)
                d.rect(MET3, xc - M3_SD / 2, sheet_lo if row == 0 else v0, xc + M3_SD / 2, v1 if row == 0 else sheet_hi)
            if counts[drain] not in (None, n):
                raise RuntimeError(f"strips of one kind drawn with different cuts: {counts[drain]} and {n}")
            counts[drain] = n
    out = d.rect(MET4, strips[1] - 0.2, ya[0] + SHEET_IN, strips[-2] + 0.2, yb[1] - SHEET_IN)
    d.rect(MET3, bus_x[0], STRIP_LO, bus_x[1], sheet_lo)
    d.rect(MET3, sx[0], sheet_hi, sx[1], source_to)
    return {"x": (x0, x1), "ya": ya, "yb": yb, "strips": strips, "ring": ring, "feeds": feeds, "sheet_x": sx,
            "pitch": pitch, "n_row": n_lo / half, "bars": (bar_lo, bar_mid, bar_hi), "cuts_s": counts[0],
            "cuts_d": counts[1], "out": out, "sheet_lo": sheet_lo, "sheet_hi": sheet_hi, "bus_x": bus_x,
            "pmos": pmos, "ends": ends, "d_zone": d_zone, "wf": wf, "nf": nf}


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

    # NMOS in its p-well: x from the GN plate's left edge, feed first; OUT leaves it to the right
    nx0 = gn_plate[0] + FEED_W + FEED_GAP + 0.025
    n = mos(d, nx0, Y0, **NMOS, pmos=False, links=(False, True), source_to=SHEET_TOP)
    # DEEP N-WELL, its n-well ring and n-tap ring (VDD)
    r = n["ring"]
    ow = (r[0] - 2.35, r[1] - 2.35, r[2] + 2.35, r[3] + 2.35)      # n-well ring, outer
    iw = (r[0] - 0.35, r[1] - 0.35, r[2] + 0.35, r[3] + 0.35)      # n-well ring, inner
    for box in ((ow[0], ow[1], ow[2], iw[1]), (ow[0], iw[3], ow[2], ow[3]), (ow[0], iw[1], iw[0], iw[3]), (iw[2], iw[1], ow[2], iw[3])):
        d.rect(NWELL, *box)
    d.rect(DNWELL, ow[0] + 0.4, ow[1] + 0.4, ow[2] - 0.4, ow[3] - 0.4)
    nt = (iw[0] - 0.75 - RING, iw[1] - 0.75 - RING, iw[2] + 0.75 + RING, iw[3] + 0.75 + RING)
    tap_ring(d, *nt, True)

    # RESISTORS: XRN and R_F between the NMOS and PMOS (R_F's lower head on OUT's link), XRP right of the PMOS
    yb = 2.1 + RES_HEAD
    ring_top = BAND + RING
    w, l = RES["XRN"]
    xrn_x0 = n["feeds"][1][1] + 1.8 + RES_RING + RING
    gxrn, ring_n = res_group(d, xrn_x0, yb, [("DN0", w, l), ("XRN", w, l), ("DN1", w, l)], ring_top)
    wf_, lf = RES["XRF"]
    yb_f = (LINK[0] + LINK[1]) / 2 + 1.0        # R_F's lower head (2 um) centred on the link
    gxrf, ring_f = res_group(d, ring_n[2] + 1.0 + RES_RING + RING, yb_f, [("DF0", 1.0, lf), ("XRF", wf_, lf), ("DF1", 1.0, lf)], ring_top)

    # PMOS in its n-well: its left feed under the GP plate, 0.4 right of R_F's ring; OUT comes in from the left
    px0 = max(gp_plate[0], ring_f[2] + 0.4) + FEED_W + FEED_GAP + 0.025
    p = mos(d, px0, Y0, **PMOS, pmos=True, links=(True, False), source_to=SHEET_TOP)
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
    # right side down to the bottom edge (metal 2), at the height of the lower rows, clear of the gate buses
    r, ym = n["ring"], (n["ya"][0] + n["ya"][1]) / 2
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

    xrp_x0 = vbp_x + 0.5 + 1.0 + RES_RING + RING
    gxrp, _ = res_group(d, xrp_x0, yb, [("DP0", w, l), ("XRP", w, l), ("DP1", w, l)], ring_top)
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
    # R_F: lower head up to OUT's metal 4 link, top head up to IN's
    xc, (lo, hi) = gxrf["XRF"]
    d.stack(4, lo.left, lo.bottom, lo.right, lo.top)
    d.stack(4, hi.left, hi.bottom, hi.right, hi.top)
    d.rect(MET4, xc - 1.5, hi.bottom, xc + 1.5, rows[0] + 0.5)
    d.label(MET4, "IN", (in_unit[0] + in_unit[2]) / 2, (in_unit[1] + in_unit[3]) / 2)
    d.rect(MET4, in_unit[0] + 0.2, in_unit[1] + 0.2, in_unit[2] - 0.2, in_unit[3] - 0.2, pin="IN")

    # OUT: the metal 4 link from the NMOS's drain sheet over R_F's lower head to the PMOS's, and the pin
    # down from that head to the bottom of the cell
    d.rect(MET4, n["out"].right, LINK[0], p["out"].left, LINK[1])
    d.rect(MET4, lo.left, STRIP_LO, lo.right, lo.bottom)
    d.rect(MET4, lo.left, STRIP_LO, lo.right, STRIP_LO + 2.7, pin="OUT")
    d.label(MET4, "OUT", xc, STRIP_LO + 1.35)

    d.layout.write(out)
    box = d.top.dbbox()
    print(f"lna_gm: {box.width():.2f} x {box.height():.2f} um -> {out}")
    lef(d, Path(out).with_suffix(".lef"))
    budgets(n, p)


def licon_span(wf):
    """Where a strip's licons lie, from its end: as many as fit in the finger less 0.06 at each end, centred."""
    n = int((wf - 0.12 + 0.17) / 0.34 + 1e-6)
    span = n * 0.34 - 0.17
    return n, (wf - span) / 2, (wf + span) / 2


def device_budgets(dev, spec, k):
    """One device's gate, drain and source figures with kit values k (a dict like KIT)."""
    nf, wf, l, pmos = spec["nf"], spec["wf"], spec["l"], dev["pmos"]
    span = dev["bus_x"][1] - dev["bus_x"][0]
    lo, mid, hi = dev["bars"]
    r_bars = [par(k["rm1"] * b.width() / b.height(), k["rm2"] * span / b.height()) for b in (lo, hi)]
    r_bars.insert(1, k["rm1"] * mid.width() / mid.height())       # the middle bar: metal 1 alone
    # feeds: metal 3 from the plate's edge down to the middle bar; where OUT's link crosses, metal 3 to the
    # via2 band and metal 2 on from there
    y_mid = dev["bars"][1].center().y
    r_feeds = []
    for e in dev["ends"]:
        f = e["feed"]
        if f is None:
            r_feeds.append(k["rm3"] * (Y_M - PLATE_BOT - y_mid) / FEED_W)
        else:
            r_feeds.append(k["rm3"] * (Y_M - PLATE_BOT - f["f3"]) / FEED_W + k["rcvia2"] / f["v2"]
                           + k["rm2"] * (f["f3"] - y_mid) / FEED_W)
    gate = gate_resistance(nf, wf, l, dev["pitch"], ROW0[pmos], dev["n_row"], r_bars, r_feeds, shares=(0.25, 0.5, 0.25),
                           r_sheet=k["rp1"], r_licon=k["rcp1"])
    n_licon, e0, e1 = licon_span(wf)
    dz = dev["d_zone"]
    li_d = li_runs(k["rl1"], e1 - e0, dz[0] - e0, min(dz[1], e1) - e0)
    n_d = nf // 2                                   # drain strips, both rows
    out = dev["out"]
    drain = drain_resistance(n_d, li_d, dev["cuts_d"], out.width(), out.height(), kit=k)
    n_s = nf // 4 + 1                               # source strips in one row
    ya, yb = dev["ya"], dev["yb"]
    cols = [column(e["v3_lo"], e["v3_hi"], e["m4"], e["m3"], kit=k) for e in dev["ends"]]
    feeds = dev["feeds"]
    strip = ((feeds[1][0] + feeds[1][1]) / 2 - (feeds[0][0] + feeds[0][1]) / 2, dev["sheet_lo"] - STRIP_LO)
    strap = source_strap(n_s, dev["cuts_s"][1:3], dev["sheet_hi"] - (yb[1] - S_V2 / 2), ya[0] + S_V2 / 2 - dev["sheet_lo"],
                         strip, cols, (SHEET_TOP - dev["sheet_hi"], dev["sheet_x"][1] - dev["sheet_x"][0]), kit=k)
    # beside the budgets: the sources' li and mcons, and both terminals' licons (the device's own contacts)
    li_s = li_runs(k["rl1"], e1 - e0, 0.0, S_ZONE - e0)
    source_li = (li_s + k["rcl1"] / dev["cuts_s"][0]) / (2 * n_s)
    r_con = k["rcp" if pmos else "rcn"]
    return {"gate": gate, "drain": drain, "strap": strap, "source_li": source_li,
            "licon_d": r_con / (n_licon * n_d), "licon_s": r_con / (n_licon * 2 * n_s)}


def budgets(n, p):
    """Gate resistance (limit 2 ohm), drain resistance (0.5 ohm) and source straps (0.2 ohm) from the drawn
    numbers, with the kit's typical values and with its high-resistance corner's; printed, and returned as
    {(device, corner): figures}."""
    found = {}
    for corner, k in (("typical", KIT), ("res_high", HIGH)):
        for name, dev, spec in (("XMN", n, NMOS), ("XMP", p, PMOS)):
            b = found[name, corner] = device_budgets(dev, spec, k)
            over = [what for what, limit in (("gate", 2.0), ("drain", 0.5), ("strap", 0.2)) if b[what] > limit]
            print(f"{name} ({corner}): gate {b['gate']:.3f} ohm (limit 2), drain {b['drain']:.3f} ohm (limit 0.5), "
                  f"source strap {b['strap']:.4f} ohm (limit 0.2)" + (f" OVER: {', '.join(over)}" if over else ""))
    for name in ("XMN", "XMP"):
        b = found[name, "typical"]
        print(f"{name} (typical), beside the budgets: sources' li and mcons {b['source_li']:.3f} ohm; licons on the "
              f"diffusion {b['licon_d']:.3f} ohm (drains), {b['licon_s']:.3f} ohm (sources)")
    return found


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
