"""lna_core layout: four identical path slices stacked in y, each with its SW_L, SW_R and their last
buffers, between rail dummies; run as `$PYTHON_EXE layout/lna_core.py OUT.gds`, which also writes the LEF
abstract OUT.lef beside it (CLASS BLOCK: a PIN for each port of cells/lna_core.spice on the shapes drawn as
that port's, and all other metal as OBS).

One slice, from its base up: VSS rail on a p-tap strip; the n row BL_N | SW_L | SW_R | BR_N (gate bars
on top); the gate channel (GL and GR in metal 2 over the n gate bars, LO in metal 1 over the p gate
bars); the p row BL_P over SW_L, BR_P over SW_R in n-well (gate bars below); VDD rail on an n-tap strip.
RFIN and RFOUT are metal 3 spines over SW_L and SW_R; VDD and VSS are metal 3 spines at both sides.
"""
import os
import sys

import klayout.db as db

# LAYERS (GDS layer, datatype)
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA1, MET2, VIA2, MET3 = (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM, NPC, LVTN = (93, 44), (94, 20), (95, 20), (125, 44)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
LEF_LAYER = {LI: "li1", MET1: "met1", MET2: "met2", MET3: "met3"}  # the kit's LEF names, from the bottom up

# GEOMETRY RULES (um)
L = 0.15              # gate length
SD = 0.35             # source/drain strip: licon 0.17 + 0.09 to each gate
PITCH = L + SD        # finger pitch
ENDCAP = 0.15         # poly past diffusion (0.13)
BAR_GAP = 0.30        # diffusion to gate bar
BAR_H = 0.50          # gate bar height (poly, li and metal 1)
CUT = {LICON: 0.17, MCON: 0.17, VIA1: 0.15, VIA2: 0.20}
CUT_SPACE = {LICON: 0.17, MCON: 0.19, VIA1: 0.17, VIA2: 0.20}
M1_SD = 0.26          # metal 1 on a source/drain strip (via1 0.15 + 2 x 0.055)
M1_REACH = 0.75       # switch strips: metal 1 over this share of the finger, from its own track's side
IMPLANT = 0.125       # nsdm/psdm past diffusion
LVT_ENC = 0.25        # lvtn past the switch devices
DUMMY_GAP = 0.20      # diffusion end to its dummy poly finger
TIE_GAP = 0.35        # tap strip li to a dummy's poly contact
M3_SPINE = 2.0        # width of the metal 3 spines

# DEVICES (cells/lna_core.spice): fingers; SW_L and SW_R 5 um fingers, buffers 4 um
NF = {"BL_N": 24, "SW_L": 120, "SW_R": 40, "BR_N": 8, "BL_P": 90, "BR_P": 30}
WF_SW, WF_BUF = 5.0, 4.0

# SLICE (um, from the slice base)
N_Y = 2.0             # n row diffusion bottom (switches; buffer n row is 1 um higher, same top)
P_Y = 9.5             # p row diffusion bottom
SLICE_H = 16.0
DEV_GAP = 2.0
X_DEV = 7.0           # first device (BL_N) after the left spines

GRID = 0.005


def snap(v):
    return round(v / GRID) * GRID


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("lna_core")
        self.pins = {}  # port: [(layer, DBox)], the shapes that the LEF gives as its PIN

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(*layer)).insert(box)
        return box

    def pin(self, layer, net, x1, y1, x2, y2):
        """A rectangle that is also a shape of the LEF pin of the port `net`."""
        self.pins.setdefault(net, []).append((layer, self.rect(layer, x1, y1, x2, y2)))

    def cuts(self, layer, x1, y1, x2, y2):
        """Cuts of `layer` centred in a box, as many as fit."""
        c, s = CUT[layer], CUT_SPACE[layer]
        nx, ny = max(1, int((x2 - x1 + s) / (c + s))), max(1, int((y2 - y1 + s) / (c + s)))
        x0 = (x1 + x2) / 2 - (nx * c + (nx - 1) * s) / 2
        y0 = (y1 + y2) / 2 - (ny * c + (ny - 1) * s) / 2
        for i in range(nx):
            for j in range(ny):
                self.rect(layer, x0 + i * (c + s), y0 + j * (c + s), x0 + i * (c + s) + c, y0 + j * (c + s) + c)

    def label(self, layer, name, x, y):
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))

    def via12(self, x1, y1, x2, y2):
        self.cuts(VIA1, x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085)

    def via23(self, x1, y1, x2, y2):
        self.cuts(VIA2, x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085)

    def stack13(self, x1, y1, x2, y2):
        """Metal 1 to metal 3 in a box."""
        self.rect(MET2, x1, y1, x2, y2)
        self.via12(x1, y1, x2, y2)
        self.via23(x1, y1, x2, y2)


def mos(d, x0, y0, nf, wf, pmos, bar_top, y_tie, lvt=False):
    """A multi-finger device: sources on even strips (both ends), drains on odd strips. Each strip gets
    licons, li and a metal 1 strip over the diffusion (a switch's: sources from the bottom, drains from
    the top, over M1_REACH of the finger); returns the strips' x centres, the diffusion box and the gate
    bar's y range (metal 1 there)."""
    length = nf * PITCH + SD
    x1, y1 = x0 + length, y0 + wf
    d.rect(DIFF, x0, y0, x1, y1)
    d.rect(PSDM if pmos else NSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    bar = (y1 + BAR_GAP, y1 + BAR_GAP + BAR_H) if bar_top else (y0 - BAR_GAP - BAR_H, y0 - BAR_GAP)
    gx = [x0 + SD + i * PITCH for i in range(nf)]
    for g in gx:
        d.rect(POLY, g, (y0 - ENDCAP) if bar_top else bar[0], g + L, bar[1] if bar_top else (y1 + ENDCAP))
    # DUMMY FINGERS, tied through a poly contact and li to the tap strip at y_tie
    for xd in (x0 - DUMMY_GAP - L, x1 + DUMMY_GAP):
        xc = xd + L / 2
        pad = (y_tie + TIE_GAP, y_tie + TIE_GAP + 0.33) if bar_top else (y_tie - TIE_GAP - 0.33, y_tie - TIE_GAP)
        d.rect(POLY, xd, min(y0 - ENDCAP, pad[0]), xd + L, max(y1 + ENDCAP, pad[1]))
        d.rect(POLY, xc - 0.165, pad[0], xc + 0.165, pad[1])
        yc = (pad[0] + pad[1]) / 2
        d.rect(LICON, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        d.rect(NPC, xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
        d.rect(LI, xc - 0.085, min(y_tie - 0.1, yc - 0.165), xc + 0.085, max(y_tie + 0.1, yc + 0.165))
    # GATE BAR
    bx = (gx[0] - 0.1, gx[-1] + L + 0.1)
    d.rect(POLY, bx[0], bar[0], bx[1], bar[1])
    yc = (bar[0] + bar[1]) / 2
    d.rect(NPC, bx[0] - 0.1, yc - 0.185, bx[1] + 0.1, yc + 0.185)
    for g in gx:
        xc = g + L / 2
        d.rect(LICON, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        d.rect(MCON, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    d.rect(LI, bx[0], bar[0], bx[1], bar[1])
    d.rect(MET1, bx[0], bar[0], bx[1], bar[1])
    # SOURCE/DRAIN STRIPS
    strips = [x0 + SD / 2 + i * PITCH for i in range(nf + 1)]
    for i, xc in enumerate(strips):
        d.cuts(LICON, xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06)
        d.rect(LI, xc - 0.085, y0 + 0.04, xc + 0.085, y1 - 0.04)
        m0, m1 = y0 + 0.04, y1 - 0.04
        if lvt:
            # less source-drain sidewall: facing metal 1 only over the middle of the finger
            m0, m1 = (m0, y0 + M1_REACH * wf) if i % 2 == 0 else (y1 - M1_REACH * wf, m1)
        d.cuts(MCON, xc - 0.085, m0 + 0.06, xc + 0.085, m1 - 0.06)
        d.rect(MET1, xc - M1_SD / 2, m0, xc + M1_SD / 2, m1)
    if lvt:
        d.rect(LVTN, x0 - DUMMY_GAP - L - LVT_ENC, min(y0 - ENDCAP, bar[0]) - LVT_ENC,
               x1 + DUMMY_GAP + L + LVT_ENC, max(y1 + ENDCAP, bar[1]) + LVT_ENC)
    return {"strips": strips, "box": (x0, y0, x1, y1), "bar": bar, "gx": bx}


def track(d, dev, parity, ya, yb):
    """A metal 2 track over the device from ya to yb, with via1 on the strips of one parity
    (0: sources, 1: drains)."""
    s = dev["strips"]
    d.rect(MET2, s[0] - 0.2, ya, s[-1] + 0.2, yb)
    for xc in s[parity::2]:
        d.cuts(VIA1, xc - 0.075, ya + 0.1, xc + 0.075, yb - 0.1)


def to_rail(d, dev, parity, y_rail):
    """Metal 1 from the strips of one parity to a rail at y_rail."""
    _, y0, _, y1 = dev["box"]
    for xc in dev["strips"][parity::2]:
        d.rect(MET1, xc - M1_SD / 2, y_rail, xc + M1_SD / 2, (y0 + y1) / 2)


def tap_strip(d, x0, x1, y, ntap):
    """A tap strip (0.5 um of diffusion) under a 1 um metal 1 rail from y to y + 1."""
    d.rect(MET1, x0, y, x1, y + 1.0)
    d.rect(LI, x0 + 0.3, y + 0.25, x1 - 0.3, y + 0.75)
    d.rect(TAP, x0 + 0.3, y + 0.25, x1 - 0.3, y + 0.75)
    d.rect(NSDM if ntap else PSDM, x0 + 0.3 - IMPLANT, y + 0.25 - IMPLANT, x1 - 0.3 + IMPLANT, y + 0.75 + IMPLANT)
    d.cuts(LICON, x0 + 0.42, y + 0.33, x1 - 0.42, y + 0.67)
    d.cuts(MCON, x0 + 0.42, y + 0.33, x1 - 0.42, y + 0.67)


def main(out):
    d = Drawing()
    # X PLAN OF A SLICE
    size = {name: nf * PITCH + SD for name, nf in NF.items()}
    bln_x = X_DEV
    swl_x = bln_x + size["BL_N"] + DEV_GAP
    swr_x = swl_x + size["SW_L"] + DEV_GAP
    brn_x = swr_x + size["SW_R"] + DEV_GAP
    right = brn_x + size["BR_N"] + X_DEV
    well_x0, well_x1 = swl_x - 1.5, swr_x + size["SW_R"] + 1.5
    spines = {"VSS": (1.0, 1.0 + M3_SPINE, right - 1.0 - M3_SPINE, right - 1.0),
              "VDD": (3.5, 3.5 + M3_SPINE, right - 3.5 - M3_SPINE, right - 3.5)}
    rails = {"VSS": [], "VDD": []}

    # END DUMMY BELOW: the n-tap rail and well that each slice sees under its p-tap
    base0 = 2.0
    nw_y = base0 - 1.5
    d.rect(NWELL, well_x0, nw_y - 0.5, well_x1, base0 - 0.5)
    tap_strip(d, well_x0 + 0.3, well_x1 - 0.3, nw_y - 0.25, True)
    d.rect(MET1, 0.0, nw_y - 0.25, right, nw_y + 0.75)
    rails["VDD"].append(nw_y - 0.25)

    for k in range(4):
        yb = base0 + k * SLICE_H
        # RAILS AND TAPS
        tap_strip(d, 0.0, right, yb, False)
        rails["VSS"].append(yb)
        d.rect(NWELL, well_x0, yb + P_Y - 1.2, well_x1, yb + SLICE_H - 0.5)
        tap_strip(d, well_x0 + 0.3, well_x1 - 0.3, yb + P_Y + WF_BUF + 1.0, True)
        d.rect(MET1, 0.0, yb + P_Y + WF_BUF + 1.0, right, yb + P_Y + WF_BUF + 2.0)
        rails["VDD"].append(yb + P_Y + WF_BUF + 1.0)
        # N ROW
        ny = yb + N_Y
        vss_li, vdd_li = yb + 0.75, yb + P_Y + WF_BUF + 1.25
        bln = mos(d, bln_x, ny + 1.0, NF["BL_N"], WF_BUF, False, True, vss_li)
        swl = mos(d, swl_x, ny, NF["SW_L"], WF_SW, False, True, vss_li, lvt=True)
        swr = mos(d, swr_x, ny, NF["SW_R"], WF_SW, False, True, vss_li, lvt=True)
        brn = mos(d, brn_x, ny + 1.0, NF["BR_N"], WF_BUF, False, True, vss_li)
        # P ROW
        py = yb + P_Y
        blp = mos(d, swl_x, py, NF["BL_P"], WF_BUF, True, False, vdd_li)
        brp = mos(d, swr_x, py, NF["BR_P"], WF_BUF, True, False, vdd_li)
        # SUPPLIES: buffer sources to their rails
        to_rail(d, bln, 0, yb + 0.5)
        to_rail(d, brn, 0, yb + 0.5)
        to_rail(d, blp, 0, py + WF_BUF + 1.5)
        to_rail(d, brp, 0, py + WF_BUF + 1.5)
        # SWITCH TRACKS: drains (RFIN, RFOUT) upper, sources (BBL, BBR) lower
        t_lo, t_mid, t_hi = ny + 0.1, ny + 2.3, ny + 2.6
        track(d, swl, 0, t_lo, t_mid)
        track(d, swl, 1, t_hi, ny + WF_SW - 0.1)
        track(d, swr, 0, t_lo, t_mid)
        track(d, swr, 1, t_hi, ny + WF_SW - 0.1)
        d.pin(MET2, f"BBL{k}", 0.3, t_lo, swl["strips"][0], t_mid)
        d.pin(MET2, f"BBR{k}", swr["strips"][-1], t_lo, right - 0.3, t_mid)
        d.label(MET2, f"BBL{k}", 0.5, (t_lo + t_mid) / 2)
        d.label(MET2, f"BBR{k}", right - 0.5, (t_lo + t_mid) / 2)
        # GATE LINES: GL and GR in metal 2 over the n gate bars, from the buffer drains
        nbar = swl["bar"]
        g_lo, g_hi = nbar[0] - 0.1, nbar[1] + 0.1
        track(d, bln, 1, t_hi, ny + WF_SW - 0.1)
        track(d, brn, 1, t_hi, ny + WF_SW - 0.1)
        d.rect(MET2, bln["strips"][0] - 0.2, t_hi, bln["strips"][-1] + 0.2, g_hi)
        d.rect(MET2, brn["strips"][0] - 0.2, t_hi, brn["strips"][-1] + 0.2, g_hi)
        d.rect(MET2, bln["strips"][0] - 0.2, g_lo, swl["strips"][-1], g_hi)
        d.rect(MET2, swr["strips"][0], g_lo, brn["strips"][-1] + 0.2, g_hi)
        for dev in (swl, swr):
            for i in range(5, len(dev["strips"]) - 5, 10):
                xc = dev["strips"][i] + PITCH / 2
                d.cuts(VIA1, xc - 0.075, nbar[0] + 0.085, xc + 0.075, nbar[1] - 0.085)
        # p drains down to the gate line, across the p gate bar (LO, metal 1)
        for dev in (blp, brp):
            track(d, dev, 1, py + 0.1, py + WF_BUF - 0.1)
            s = dev["strips"]
            for i in range(3, len(s) - 3, 10):
                d.rect(MET2, s[i] - 0.5, g_lo, s[i] + 0.5, py + 0.5)
        d.label(MET2, f"GL{k}", bln["strips"][0] + 0.5, (g_lo + g_hi) / 2)
        d.label(MET2, f"GR{k}", brn["strips"][-1] - 0.5, (g_lo + g_hi) / 2)
        # LO: p gate bar in metal 1 across the slice, down to the buffer n gate bars at both ends
        pbar = blp["bar"]
        d.pin(MET1, f"LO{k}", bln["gx"][0], pbar[0], brn["gx"][1], pbar[1])
        d.rect(MET1, bln["gx"][0], bln["bar"][0], bln["gx"][1], pbar[1])
        d.rect(MET1, brn["gx"][0], brn["bar"][0], brn["gx"][1], pbar[1])
        d.label(MET1, f"LO{k}", bln["gx"][0] + 0.3, (pbar[0] + pbar[1]) / 2)
        # RF SPINES: metal 3 down to the switch drain tracks
        for dev, n in ((swl, 6), (swr, 2)):
            s = dev["strips"]
            for i in range(n):
                xc = s[0] + (i + 0.5) * (s[-1] - s[0]) / n
                d.via23(xc - M3_SPINE / 2, t_hi, xc + M3_SPINE / 2, ny + WF_SW - 0.1)

    # END DUMMY ABOVE: the p-tap rail that each slice sees over its n-tap
    ytop = base0 + 4 * SLICE_H
    tap_strip(d, 0.0, right, ytop, False)
    rails["VSS"].append(ytop)

    # SUPPLY SPINES
    y_lo, y_hi = rails["VDD"][0], ytop + 1.0
    for net, (a0, a1, b0, b1) in spines.items():
        for xa, xb in ((a0, a1), (b0, b1)):
            d.pin(MET3, net, xa, y_lo, xb, y_hi)
            for yr in rails[net]:
                d.stack13(xa, yr, xb, yr + 1.0)
        d.label(MET3, net, (a0 + a1) / 2 if net == "VSS" else (b0 + b1) / 2, y_hi - 0.5)
    # RF SPINES AND THEIR HEADS above the top rail
    head = ytop + 2.0
    for swx, nf, n, net in ((swl_x, NF["SW_L"], 6, "RFIN"), (swr_x, NF["SW_R"], 2, "RFOUT")):
        s0, s1 = swx + SD / 2, swx + SD / 2 + nf * PITCH
        xs = [s0 + (i + 0.5) * (s1 - s0) / n for i in range(n)]
        for xc in xs:
            d.pin(MET3, net, xc - M3_SPINE / 2, base0 + N_Y, xc + M3_SPINE / 2, head + 2.0)
        d.pin(MET3, net, xs[0] - M3_SPINE / 2, head, xs[-1] + M3_SPINE / 2, head + 2.0)
        d.label(MET3, net, (xs[0] + xs[-1]) / 2, head + 1.0)
    d.layout.write(out)
    lef = os.path.splitext(out)[0] + ".lef"
    write_lef(d, lef)
    box = d.top.dbbox()
    print(f"lna_core: {box.width():.2f} x {box.height():.2f} um -> {out}, {lef}")


# LEF ABSTRACT: the pins in the order of the .subckt line of cells/lna_core.spice, with (DIRECTION, USE)
PINS = [("RFIN", "INPUT", "ANALOG"), ("RFOUT", "OUTPUT", "ANALOG"),
        *((f"BBL{k}", "INOUT", "ANALOG") for k in range(4)),   # baseband nodes: the capacitors outside
        *((f"BBR{k}", "INOUT", "ANALOG") for k in range(4)),
        *((f"LO{k}", "INPUT", "SIGNAL") for k in range(4)),    # the buffers' inputs, from lna_logen
        ("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]


def write_lef(d, path):
    """MACRO lna_core, CLASS BLOCK, over the cell's bounding box; the PINs on the shapes that d.pin drew
    and, per metal, the rest of that metal as OBS (rectangles, or a polygon where a piece is none); all in
    the layout's own coordinates, so ORIGIN is minus the box's lower left corner."""
    um = d.layout.dbu
    box = d.top.bbox()
    missing = [name for name, _, _ in PINS if name not in d.pins]
    if missing or set(d.pins) - {name for name, _, _ in PINS}:
        raise SystemExit(f"lna_core.lef: pins drawn {sorted(d.pins)}, ports {[name for name, _, _ in PINS]}")

    def rect(b):
        return f"RECT {b.left * um:.3f} {b.bottom * um:.3f} {b.right * um:.3f} {b.top * um:.3f} ;"

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO lna_core",
             "  CLASS BLOCK ;", "  FOREIGN lna_core ;",
             f"  ORIGIN {-box.left * um:.3f} {-box.bottom * um:.3f} ;",
             f"  SIZE {box.width() * um:.3f} BY {box.height() * um:.3f} ;", "  SYMMETRY X Y ;"]
    pinned = {layer: db.Region() for layer in LEF_LAYER}
    for name, direction, use in PINS:
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer in LEF_LAYER:
            boxes = [dbox.to_itype(um) for on, dbox in d.pins[name] if on == layer]
            lines += [f"      LAYER {LEF_LAYER[layer]} ;"] * bool(boxes) + [f"        {rect(b)}" for b in boxes]
            for b in boxes:
                pinned[layer].insert(b)
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for layer, lef_name in LEF_LAYER.items():
        rest = (db.Region(d.top.shapes(d.layout.layer(*layer))) - pinned[layer]).merged()
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {lef_name} ;")
        for piece in rest.decompose_convex_to_region().each():
            if piece.is_box():
                lines.append(f"      {rect(piece.bbox())}")
            else:
                points = " ".join(f"{p.x * um:.3f} {p.y * um:.3f}" for p in piece.each_point_hull())
                lines.append(f"      POLYGON {points} ;")
    lines += ["  END", "END lna_core", "", "END LIBRARY", ""]
    with open(path, "w") as f:
        f.write("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1])
