"""Magic's flat netlist with each MOS device's fingers merged into one instance (w summed, nf = fingers,
junctions summed), so benches evaluate one model instance per device as the schematic does; wiring
capacitors, the kit's MIM capacitors and poly resistors, and every other line are kept as they are.
python3 layout/merge_fingers.py IN.spice OUT.spice"""
import sys

JUNCTIONS = ("ad", "as", "pd", "ps")
PASSIVES = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2", "sky130_fd_pr__res_high_po")


def merge(lines):
    out, devices, order = [], {}, []
    for line in lines:
        f = line.split()
        if not f or not f[0][0] in "Xx" or len(f) < 6:
            out.append(line)
            continue
        if any(model.startswith(PASSIVES) for model in f[3:5]):
            out.append(line)                                # a capacitor (two pins) or resistor (three)
            continue
        d, g, s, b, model = f[1:6]
        p = dict(kv.split("=", 1) for kv in f[6:])
        if set(p) != set(JUNCTIONS) | {"w", "l"}:
            raise ValueError(f"unexpected device line: {line.strip()}")
        key = (min(d, s), g, max(d, s), b, model, p["w"], p["l"])
        if key not in devices:
            devices[key] = {"name": f[0], "d": d, "s": s, "n": 0, **{j: 0.0 for j in JUNCTIONS}}
            order.append(key)
            out.append(key)
        m = devices[key]
        same = d == m["d"]                                  # fingers alternate source and drain
        m["ad"] += float(p["ad"] if same else p["as"])
        m["as"] += float(p["as"] if same else p["ad"])
        m["pd"] += float(p["pd"] if same else p["ps"])
        m["ps"] += float(p["ps"] if same else p["pd"])
        m["n"] += 1
    text = []
    for item in out:
        if isinstance(item, tuple):
            m = devices[item]
            _, g, _, b, model, w, l = item
            text.append(f"{m['name']} {m['d']} {g} {m['s']} {b} {model} w={m['n'] * float(w):.6g} l={l} "
                        f"nf={m['n']} " + " ".join(f"{j}={m[j]:.6g}" for j in JUNCTIONS) + "\n")
        else:
            text.append(item)
    return text


def main(src, dst):
    with open(src) as f:
        lines = f.readlines()
    if not any(line.startswith(".subckt") for line in lines):
        raise SystemExit(f"{src}: no .subckt")
    with open(dst, "w") as f:
        f.writelines(merge(lines))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
