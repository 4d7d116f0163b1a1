"""Plot of a flat GDS (boundaries and texts of the drawing layers): python3 layout/plot_layout.py IN.gds OUT.png"""
import struct
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# GDS RECORDS
BOUNDARY, TEXT, LAYER, DATATYPE, TEXTTYPE, XY, ENDEL, STRING, UNITS = (
    0x08, 0x0C, 0x0D, 0x0E, 0x16, 0x10, 0x11, 0x19, 0x03)

# drawn bottom to top: (layer, datatype): name, colour, alpha
STYLE = {
    (64, 18): ("dnwell", "#e6e6a0", 0.35),
    (64, 20): ("nwell", "#c8c8c8", 0.35),
    (65, 20): ("diff", "#2e8b57", 0.7),
    (65, 44): ("tap", "#8fbc8f", 0.7),
    (66, 20): ("poly", "#d62728", 0.7),
    (67, 20): ("li1", "#9467bd", 0.35),
    (68, 20): ("met1", "#1f77b4", 0.35),
    (69, 20): ("met2", "#ff7f0e", 0.35),
    (70, 20): ("met3", "#8c564b", 0.30),
    (71, 20): ("met4", "#17becf", 0.25),
}


def _real8(b):
    """GDS eight-byte real (excess-64 base-16)."""
    sign = -1 if b[0] & 0x80 else 1
    exp = (b[0] & 0x7F) - 64
    mant = int.from_bytes(b[1:], "big") / 2 ** 56
    return sign * mant * 16 ** exp


def read_gds(path):
    """{(layer, datatype): [polygon in um]}, [(text, x, y)] of a flat GDS."""
    data = open(path, "rb").read()
    polys, texts, dbu = {}, [], 1e-3
    pos, elem, key, xy, string = 0, None, None, None, None
    while pos + 4 <= len(data):
        size, rtype = struct.unpack(">HB", data[pos:pos + 3])
        if size < 4:
            raise ValueError(f"{path}: bad record at byte {pos}")
        body = data[pos + 4:pos + size]
        pos += size
        if rtype == UNITS:
            dbu = _real8(body[:8])
        elif rtype in (BOUNDARY, TEXT):
            elem, key, xy, string = rtype, [0, 0], None, None
        elif rtype == LAYER and elem:
            key[0] = struct.unpack(">h", body)[0]
        elif rtype in (DATATYPE, TEXTTYPE) and elem:
            key[1] = struct.unpack(">h", body)[0]
        elif rtype == XY and elem:
            v = struct.unpack(f">{len(body) // 4}i", body)
            xy = [(v[i] * dbu, v[i + 1] * dbu) for i in range(0, len(v), 2)]
        elif rtype == STRING and elem:
            string = body.rstrip(b"\0").decode()
        elif rtype == ENDEL and elem:
            if elem == BOUNDARY:
                polys.setdefault(tuple(key), []).append(xy)
            elif string:
                texts.append((string, *xy[0]))
            elem = None
    if not polys:
        raise ValueError(f"{path}: no boundaries")
    return polys, texts


def main(gds, png):
    polys, texts = read_gds(gds)
    fig, ax = plt.subplots(figsize=(9, 6), dpi=110)
    for key, (name, colour, alpha) in STYLE.items():
        if key in polys:
            ax.add_collection(PolyCollection(polys[key], facecolors=colour, edgecolors="none",
                                             alpha=alpha, label=name))
    for name, x, y in texts:
        ax.annotate(name, (x, y), fontsize=5, ha="center", va="center")
    ax.autoscale()
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    cell = Path(gds).stem
    ax.set_title(f"{cell} layout (drawn by layout/{cell}.py; plot by layout/plot_layout.py)", fontsize=9)
    ax.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7)
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
