"""Block simulations that the LNA model takes its parameters from, at one corner.

Each parameter function runs its decks from benches/model/ (complete decks a designer can also run by
hand) at the corner that signoff gives in the environment (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR),
reads what they wrote strictly and returns plain numbers and NumPy arrays in SI units:
  core_params    lna_core: switch conductance against gate voltage, capacitance matrices (paths off,
                 path 0 on), switch noise
  bbnet_params   lna_bbnet: capacitance matrix; the top's RB as a resistance
  gm_params      lna_gm on lna_dcloop's bias: two-port Y, gate coupling, DC transfer and its
                 polynomial, short-circuit output noise split by device, R_F
  lo_params      the switch-gate waveforms at f_LO = 0.9 GHz: two periods, duty, skew
python3 -m model.blocks --dump FILE.json runs all four and writes every parameter (complex as [re, im]).
"""
import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from measure import lo as lo_bench
from measure.wrdata import MeasureError, read

from .lna import read_elements
from .npath import ModelError

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
LEAVES = ("lna_gm", "lna_dcloop", "lna_logen", "lna_core", "lna_bbnet", "lna_decap")
TOP = "kulan_notch"
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")
K_B = 1.380649e-23

CORE_NODES = ("rfin", "rfout", "bbl0", "bbl1", "bbl2", "bbl3", "bbr0", "bbr1", "bbr2", "bbr3")
BBNET_NODES = ("bbl0", "bbl1", "bbl2", "bbl3", "bbr0", "bbr1", "bbr2", "bbr3", "lsh0", "lsh1", "lsh2", "lsh3")
F_CORE_C = 100e6
F_BBNET_C = 1e6
F_SW_NOISE = 0.9e9
LO_STEP = 10e-3            # core.sp: LO0 sweep step
DV = (-0.4, 0.4, 5e-3)     # gm.sp: DC transfer sweep
GM_FIT = 50e-3             # |dv| of the polynomial fit
GM_SENSE = 1e-3            # gm_noise.sp: the shorts' noiseless resistance
F_LO = 0.9e9
LO_SAMPLES = 1024          # a period
SYM_REL, SYM_ABS = 0.05, 0.03   # Y symmetry: of the entry, of the geometric mean of the two diagonals


class BlockError(Exception):
    """A block parameter that cannot be made; the message is the one-line reason."""


# DECKS

def prepare_deck(text, header, netlist, root, params=None, devices=None):
    """The bench's deck from a hand-runnable one: the `.lib` line becomes `.include header` and `.include
    netlist` (the leaves, as signoff's own runs put them), the deck's leaf-cell includes go, other relative
    includes (the top cell among them) become absolute from `root` (the folder that the deck's relative
    paths start from, its own). The deck must include a leaf cell or the top cell.

    The deck's `.param vdd` lines go (the header's stands: in ngspice the last definition wins).
    params: {name: value} for single `.param name = value` lines to be set (each must be there).
    devices: {instance: line} for instance lines to be replaced (each must be there).
    """
    header, netlist, root = Path(header), Path(netlist), Path(root)
    try:
        header_text = header.read_text()
    except OSError as err:
        raise BlockError(f"header {header}: cannot read ({err.strerror})") from None
    if not re.search(r"(?im)^\.param\s+vdd\s*=", header_text):
        raise BlockError(f"header {header} sets no .param vdd")
    params = dict(params or {})
    devices = {name.lower(): line for name, line in (devices or {}).items()}
    out, libs, cells = [], 0, 0
    for line in text.splitlines():
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".lib":
            libs += 1
            out += [f".include {header}", f".include {netlist}"]
        elif first == ".include" and len(words) == 2:
            path = Path(words[1].strip("'\""))
            if path.stem in LEAVES:
                cells += 1
            elif path.stem == TOP:
                cells += 1
                out.append(f".include {(root / path).resolve()}")
            elif path.is_absolute():
                out.append(line)
            else:
                out.append(f".include {(root / path).resolve()}")
        elif first == ".param" and re.fullmatch(r"(?i)\.param\s+vdd\s*=\s*\S+\s*", line):
            continue
        elif first == ".param" and (m := re.fullmatch(r"(?i)\.param\s+(\w+)\s*=\s*\S+\s*", line)) and \
                m[1].lower() in {k.lower() for k in params}:
            name = next(k for k in params if k.lower() == m[1].lower())
            out.append(f".param {m[1]} = {params.pop(name)!r}")
        elif words and first in devices:
            out.append(devices.pop(first))
        else:
            out.append(line)
    if libs != 1:
        raise BlockError(f"deck has {libs} .lib lines, one needed")
    if cells == 0:
        raise BlockError("deck includes no leaf cell and not the top cell")
    if params:
        raise BlockError(f"deck sets no .param {', '.join(params)}")
    if devices:
        raise BlockError(f"deck has no instance {', '.join(devices)}")
    return "\n".join(out) + "\n"


_ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|singular|Timestep too small|"
                    r"no convergence|simulation\(s\) aborted|interrupted due to error|no such vector|"
                    r"no such command|Unable to open|Undefined parameter|is not a valid|is not available|"
                    r"Too (few|many) parameters|unknown (subckt|model)|Could not find|can't find|"
                    r"Transient op started|Warning from checkvalid", re.I)


def run(deck_text, workdir, name, outputs=()):
    """Write deck_text to workdir/name.sp and run ngspice there with the start-up file of signoff's own
    decks (workdir/.spiceinit); the log is workdir/name.log, returned as text. Raises when ngspice exits
    non-zero, when the log has an error line, or when one of `outputs` (file names) is not written."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (workdir / f"{name}.sp").write_text(deck_text)
    for out in outputs:
        (workdir / out).unlink(missing_ok=True)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(workdir))
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, env=env, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as err:
        raise BlockError(f"{name}: cannot start ngspice ({err.strerror})") from None
    log = done.stdout
    (workdir / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BlockError(f"{name}: ngspice exit code {done.returncode}; see {workdir / name}.log")
    bad = [line.strip() for line in log.splitlines() if _ERROR.search(line)]
    if bad:
        raise BlockError(f"{name}: ngspice: {bad[0][:200]}; see {workdir / name}.log")
    missing = [out for out in outputs if not (workdir / out).is_file()]
    if missing:
        raise BlockError(f"{name}: ngspice wrote no {', '.join(missing)}")
    return log


class Corner:
    """The corner of the environment: header, netlist and run folder, as signoff sets them."""

    def __init__(self, env=None):
        env = os.environ if env is None else env
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not env.get(k)]
        if missing:
            raise BlockError(f"not under signoff: {', '.join(missing)} unset")
        self.header, self.netlist = Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"])
        self.dir = Path(env["SIGNOFF_DIR"])
        self.vdd = _env_number(env, "SIGNOFF_VDD")
        self.temp = _env_number(env, "SIGNOFF_TEMP")

    def simulate(self, deck, block, outputs, params=None, devices=None, source=None, netlist=None):
        """Run benches/model/<deck>.sp (or the deck at `source`, on `netlist` in place of the corner's) in
        <dir>/<block>/; returns (folder, log, temperature in C)."""
        source = DECKS / f"{deck}.sp" if source is None else Path(source)
        netlist = self.netlist if netlist is None else Path(netlist)
        text = prepare_deck(source.read_text(), self.header, netlist, source.parent, params, devices)
        folder = self.dir / block
        log = run(text, folder, deck, outputs)
        temps = {float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
        if len(temps) != 1:
            raise BlockError(f"{deck}: {len(temps)} analysis temperatures in the log, one needed")
        temp = temps.pop()
        if self.temp is not None and abs(temp - self.temp) > 1e-6:
            raise BlockError(f"{deck}: simulated at {temp} C, the corner is at {self.temp} C")
        deck_vdd = re.findall(r"(?m)^vdd_deck = (\S+)", log)
        if self.vdd is not None and deck_vdd and abs(float(deck_vdd[0]) - self.vdd) > 1e-9:
            raise BlockError(f"{deck}: vdd is {deck_vdd[0]} in the deck, the corner's is {self.vdd}")
        return folder, log, temp


def _env_number(env, key):
    text = env.get(key)
    if text is None or text == "":
        return None
    try:
        value = float(text)
    except ValueError:
        raise BlockError(f"{key} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BlockError(f"{key} is {value}")
    return value


def bench_param(name, path=ROOT / "benches" / "lna_bench.inc"):
    """The value of `.param name` in a bench include, read as the model reads the bench network."""
    try:
        return read_elements(path, [name.lower()])[name.lower()]
    except ModelError as err:
        raise BlockError(str(err)) from None


def top_instance(name, path=ROOT / "cells" / "kulan_notch.spice"):
    """The instance line `name` of the top cell, as it stands there."""
    found = [line.strip() for line in Path(path).read_text().splitlines() if line.split()[:1] == [name]]
    if len(found) != 1:
        raise BlockError(f"{Path(path).name}: instance {name} found {len(found)} times, once needed")
    return found[0]


# READERS

def table(path, names, axis=None, rows=None):
    """measure.wrdata.read, failing as a BlockError."""
    try:
        return read(path, names, axis=axis, rows=rows)
    except MeasureError as err:
        raise BlockError(str(err)) from None


def admittance_column(path, nodes, f):
    """The driven node's column of Y from one AC record: columns re_<node>, im_<node> (the current into each
    node, A per V of drive) at the single frequency f."""
    names = [f"{part}_{n}" for n in nodes for part in ("re", "im")]
    rec = table(path, names, axis="frequency", rows=1)
    if not math.isclose(rec["frequency"][0], f, rel_tol=1e-9):
        raise BlockError(f"{Path(path).name}: at {rec['frequency'][0]} Hz, not {f} Hz")
    return np.array([rec[f"re_{n}"][0] + 1j * rec[f"im_{n}"][0] for n in nodes])


def admittance_matrix(paths, nodes, f):
    """Y (n x n, complex) from one record per driven node, in the order of nodes; checked reciprocal."""
    if len(paths) != len(nodes):
        raise BlockError(f"{len(paths)} records for {len(nodes)} nodes")
    y = np.column_stack([admittance_column(p, nodes, f) for p in paths])
    check_symmetric(y, Path(paths[0]).name)
    return y


def check_symmetric(y, what="matrix"):
    """|Y_ij - Y_ji| within SYM_REL of the larger entry plus SYM_ABS of sqrt(|Y_ii Y_jj|), and a positive
    capacitive diagonal."""
    y = np.asarray(y)
    d = np.abs(np.diag(y))
    if not np.all(np.diag(y).imag > 0):
        raise BlockError(f"{what}: a diagonal entry is not capacitive")
    tol = SYM_REL * np.maximum(np.abs(y), np.abs(y.T)) + SYM_ABS * np.sqrt(np.outer(d, d))
    bad = np.abs(y - y.T) > tol
    if np.any(bad):
        i, j = np.argwhere(bad)[0]
        raise BlockError(f"{what}: Y[{i},{j}] = {y[i, j]:.4g} but Y[{j},{i}] = {y[j, i]:.4g}: not reciprocal")


def read_raw(path, rows=None):
    """{name: real column} of an ngspice ASCII rawfile with one real plot; fails on a missing or empty file,
    a wrong count of variables or points, a non-number, NaN or inf."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise BlockError(f"{path.name}: cannot read ({err.strerror})") from None
    head = {}
    k = 0
    while k < len(lines) and not lines[k].startswith("Variables:"):
        key, _, value = lines[k].partition(":")
        head[key.strip()] = value.strip()
        k += 1
    try:
        nvar, npts = int(head["No. Variables"]), int(head["No. Points"])
    except (KeyError, ValueError):
        raise BlockError(f"{path.name}: not an ngspice rawfile (no variable or point count)") from None
    if head.get("Flags") != "real":
        raise BlockError(f"{path.name}: flags {head.get('Flags')!r}, a real plot needed")
    names = []
    for line in lines[k + 1:k + 1 + nvar]:
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise BlockError(f"{path.name}: garbled variable line {line!r}")
        names.append(fields[1])
    if len(names) != nvar or len(set(names)) != nvar or k + 1 + nvar >= len(lines) or \
            lines[k + 1 + nvar].strip() != "Values:":
        raise BlockError(f"{path.name}: {len(names)} distinct variables listed, {nvar} announced")
    tokens = " ".join(lines[k + 2 + nvar:]).split()
    if len(tokens) != npts * (nvar + 1):
        raise BlockError(f"{path.name}: {len(tokens)} values, {npts} points of {nvar} announced")
    if npts < 1 or (rows is not None and npts != rows):
        raise BlockError(f"{path.name}: {npts} points, {rows} needed")
    block = np.array(tokens, dtype=object).reshape(npts, nvar + 1)
    if list(block[:, 0]) != [str(i) for i in range(npts)]:
        raise BlockError(f"{path.name}: garbled point index")
    try:
        data = block[:, 1:].astype(float)
    except ValueError:
        raise BlockError(f"{path.name}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        r, c = np.argwhere(~np.isfinite(data))[0]
        raise BlockError(f"{path.name}: point {r}: {names[c]} is {data[r, c]}")
    return {name: data[:, i] for i, name in enumerate(names)}


def sweep_rows(start, stop, step):
    """Points of an ngspice sweep from start to stop by step, both ends included."""
    return int(round((stop - start) / step)) + 1


# CORE

def core_params(corner):
    """lna_core alone on DC bias, in SI units.

    vg_l, g_l, vg_r, g_r: gate voltage of SW_L0 (SW_R0) and its conductance RFIN-BBL0 (RFOUT-BBR0) at VSW,
    LO0 from VDD to 0 in 10 mV steps (so the gate voltage rises); r_on_l, r_on_r at full gate drive.
    c_off, c_on0: 10x10 capacitance matrices Im(Y)/omega at 100 MHz, node order CORE_NODES, all paths off
    and path 0 on; g_on0_l, g_on0_r: the on switches' conductance in Re(Y) of the second.
    sw_noise_l_v2, sw_noise_r_v2: noise voltage density at RFIN (RFOUT), path 0 on, BBL0 (BBR0) at AC
    ground, the pin otherwise open, at 0.9 GHz (V^2/Hz).
    """
    files = ["core_sw.dat", "core_noise_l.dat", "core_noise_r.dat"]
    files += [f"core_c_{s}_{n}.dat" for s in ("off", "on0") for n in CORE_NODES]
    folder, log, temp = corner.simulate("core", "core", files, params={"vswv": bench_param("vswv")})
    vdd = _deck_vdd(log)
    out = switch_curves(folder / "core_sw.dat", vdd)
    y_off = admittance_matrix([folder / f"core_c_off_{n}.dat" for n in CORE_NODES], CORE_NODES, F_CORE_C)
    y_on0 = admittance_matrix([folder / f"core_c_on0_{n}.dat" for n in CORE_NODES], CORE_NODES, F_CORE_C)
    w = 2 * np.pi * F_CORE_C
    out.update(c_off=y_off.imag / w, c_on0=y_on0.imag / w,
               g_on0_l=-y_on0[0, 2].real, g_on0_r=-y_on0[1, 6].real)
    for side, pin in (("l", "rfin"), ("r", "rfout")):
        g_on = out[f"g_on0_{side}"]
        if not 0.8 < g_on * out[f"r_on_{side}"] < 1.25:
            raise BlockError(f"core: SW_{side.upper()}0 conducts {g_on:.4g} S at 100 MHz, "
                             f"1/r_on = {1 / out[f'r_on_{side}']:.4g} S at DC")
        v2 = single_point(folder / f"core_noise_{side}.dat", f"sw_noise_{side}", F_SW_NOISE)
        ref = 4 * K_B * (temp + 273.15) * out[f"r_on_{side}"]
        if not 0.5 < v2 / ref < 2:
            raise BlockError(f"core: noise at {pin} is {v2:.4g} V^2/Hz, 4kT r_on is {ref:.4g}: not within 2x")
        out[f"sw_noise_{side}_v2"] = v2
    return out


def _deck_vdd(log):
    found = re.findall(r"(?m)^vdd_deck = (\S+)", log)
    if len(found) != 1:
        raise BlockError("the deck's log does not echo vdd_deck once")
    try:
        vdd = float(found[0])
    except ValueError:
        raise BlockError(f"vdd_deck is not a number: {found[0]!r}") from None
    if not 1.0 < vdd < 2.5:
        raise BlockError(f"vdd_deck is {vdd}")
    return vdd


def switch_curves(path, vdd, step=LO_STEP):
    """vg_l, g_l, vg_r, g_r, r_on_l, r_on_r from a core_sw record (columns v-sweep vg_l g_l vg_r g_r, LO0
    from VDD to 0 by step): the gates must run rail to rail and the conductance rise to its full-drive
    value, 1/r_on."""
    sw = table(path, ["v-sweep", "vg_l", "g_l", "vg_r", "g_r"], rows=sweep_rows(vdd, 0, -step))
    lo = sw["v-sweep"]
    if not (np.all(np.diff(lo) < 0) and math.isclose(lo[0], vdd, abs_tol=1e-6) and abs(lo[-1]) < 1e-6):
        raise BlockError(f"{Path(path).name}: LO0 does not fall from {vdd} to 0 V")
    out = {}
    for side in ("l", "r"):
        vg, g = sw[f"vg_{side}"], sw[f"g_{side}"]
        if not (vg[0] < 0.05 * vdd and vg[-1] > 0.95 * vdd):
            raise BlockError(f"{Path(path).name}: gate {side} runs {vg[0]:.3g} to {vg[-1]:.3g} V, not rail to rail")
        if not (g[-1] > 0 and g[-1] > 1e3 * abs(g[0])):
            raise BlockError(f"{Path(path).name}: g_{side} {g[0]:.3g} S off, {g[-1]:.3g} S on: not a switch")
        out[f"vg_{side}"], out[f"g_{side}"], out[f"r_on_{side}"] = vg, g, 1 / g[-1]
    return out


def single_point(path, name, f):
    """The value of column `name` in a one-row record at frequency f."""
    rec = table(path, [name], axis="frequency", rows=1)
    if not math.isclose(rec["frequency"][0], f, rel_tol=1e-9):
        raise BlockError(f"{Path(path).name}: at {rec['frequency'][0]} Hz, not {f} Hz")
    return rec[name][0]


# BBNET

def bbnet_params(corner):
    """lna_bbnet alone: c (12x12 at 1 MHz, node order BBNET_NODES) and, per path k, c_sh1 (BBLk-LSHk),
    c_p (BBLk to VSS), c_s (BBLk-BBRk), c_sh2 (BBRk to VSS), arrays of 4; rb_ohm, the top's RB at 10 mV."""
    files = ["bbnet_rb.dat"] + [f"bbnet_{n}.dat" for n in BBNET_NODES]
    folder, _, _ = corner.simulate("bbnet", "bbnet", files, params={"vswv": bench_param("vswv")},
                                   devices={"XRB": top_instance("XRB")})
    y = admittance_matrix([folder / f"bbnet_{n}.dat" for n in BBNET_NODES], BBNET_NODES, F_BBNET_C)
    c = y.imag / (2 * np.pi * F_BBNET_C)
    rb = table(folder / "bbnet_rb.dat", ["v_rb", "i_rb"], rows=1)
    if not rb["i_rb"][0] > 0:
        raise BlockError(f"bbnet_rb.dat: RB carries {rb['i_rb'][0]} A at {rb['v_rb'][0]} V")
    out = {"c": c, "rb_ohm": rb["v_rb"][0] / rb["i_rb"][0]}
    out.update(path_caps(c))
    return out


def path_caps(c):
    """C_SH1, C_P, C_S, C_SH2 of each path from the 12x12 matrix (node order BBNET_NODES): a coupling is
    minus its off-diagonal entry, a capacitance to VSS the sum of its row."""
    c = np.asarray(c)
    k = np.arange(4)
    return {"c_sh1": -c[k, k + 8], "c_p": c[k].sum(axis=1), "c_s": -c[k, k + 4], "c_sh2": c[k + 4].sum(axis=1)}


# GM

def gm_params(corner):
    """lna_gm on lna_dcloop's bias, no output load.

    op: {vdd_pin, v_in, v_out, v_gn, v_gp, id} at the operating point (V, A; id: the Gm's supply current).
    f (1 MHz-40 GHz, 20 a decade), y (nf, 2, 2): port 1 = IN, port 2 = OUT; h_gn, h_gp: v(GN)/v(IN),
    v(GP)/v(IN) with OUT shorted. dv, i_out (current into the OUT pin of a copy whose gates are moved by
    dv, IN and OUT held at the operating point), i_dd (its supply current), gm1, gm2, gm3 (fit over
    |dv| <= 50 mV). f_noise (1 MHz-20 GHz, 10 a decade), noise_a2 (the short-circuit noise current at OUT,
    A^2/Hz) split into noise_rf_a2 (R_F), noise_bias_a2 (the gate-bias resistors) and noise_d_a2 (the rest);
    r_f_ohm = 4kT / noise_rf_a2 at 905 MHz.
    """
    vsw = bench_param("vswv")
    files = ["gm_op.dat", "gm_ac1.dat", "gm_ac2.dat", "gm_dc.dat"]
    folder, log, _ = corner.simulate("gm", "gm", files, params={"vswv": vsw})
    vdd = _deck_vdd(log)
    op = table(folder / "gm_op.dat", ["vdd_pin", "v_in", "v_out", "v_gn", "v_gp", "id"], rows=1)
    op = {k: v[0] for k, v in op.items() if k in ("vdd_pin", "v_in", "v_out", "v_gn", "v_gp", "id")}
    if not (0.9 * vdd < op["vdd_pin"] <= vdd and abs(op["v_out"] - vsw) < 0.1 and abs(op["v_in"] - vsw) < 0.01):
        raise BlockError(f"gm_op.dat: not biased (VDD pin {op['vdd_pin']:.4g}, IN {op['v_in']:.4g}, "
                         f"OUT {op['v_out']:.4g} V)")
    out = {"op": op}
    out.update(two_port([folder / "gm_ac1.dat", folder / "gm_ac2.dat"], sweep_rows(0, 4 + math.log10(4), 1 / 20)))
    dc = table(folder / "gm_dc.dat", ["i_out", "i_dd", "gn_check"], axis="v-sweep", rows=sweep_rows(*DV))
    dv = dc["v-sweep"]
    if np.max(np.abs(dc["gn_check"] - dv)) > 1e-6:
        raise BlockError("gm_dc.dat: the copy's gate does not follow VGN + dv")
    out.update(dv=dv, i_out=dc["i_out"], i_dd=dc["i_dd"])
    out.update(dict(zip(("gm1", "gm2", "gm3"), transfer_fit(dv, dc["i_out"], GM_FIT)[1:])))

    nfolder, nlog, temp = corner.simulate("gm_noise", "gm", ["gm_noise.raw"],
                                         params={"vswv": vsw, "rsense": GM_SENSE})
    out.update(noise_split(read_raw(nfolder / "gm_noise.raw", rows=sweep_rows(0, 4 + math.log10(2), 1 / 10)),
                           temp, sense_ohm=GM_SENSE, roles=gm_resistor_roles(corner.netlist.read_text())))
    k = int(np.argmin(np.abs(out["f"] - 100e6)))
    if not math.isclose(out["f"][k], 100e6, rel_tol=0.01):
        raise BlockError("gm: no AC point within 1 % of 100 MHz")
    h = (out["h_gn"][k] + out["h_gp"][k]) / 2
    gm_ac = ((out["y"][k, 1, 0] + 1 / out["r_f_ohm"]) / h).real
    if not abs(out["gm1"] / gm_ac - 1) < 0.15:
        raise BlockError(f"gm: DC gm1 {out['gm1']:.4g} S, AC (y21 + 1/R_F) / h {gm_ac:.4g} S at 100 MHz: "
                         "not within 15 %")
    return out


def two_port(paths, rows):
    """f, y (nf, 2, 2), h_gn, h_gp from the two AC records (port 1 driven, then port 2): with V and I the
    2x2 matrices of port voltages and currents of the two runs, Y = I V^-1; the gate coupling likewise."""
    names = [f"{p}_{q}" for q in ("v1", "v2", "i1", "i2", "gn", "gp") for p in ("re", "im")]
    recs = [table(p, names, axis="frequency", rows=rows) for p in paths]
    f = recs[0]["frequency"]
    if not np.array_equal(f, recs[1]["frequency"]):
        raise BlockError("gm_ac1.dat and gm_ac2.dat are not on the same frequencies")

    def c(rec, q):
        return rec[f"re_{q}"] + 1j * rec[f"im_{q}"]

    v = np.stack([np.stack([c(r, "v1"), c(r, "v2")], axis=-1) for r in recs], axis=-1)   # (nf, port, run)
    i = np.stack([np.stack([c(r, "i1"), c(r, "i2")], axis=-1) for r in recs], axis=-1)
    g = np.stack([np.stack([c(r, "gn"), c(r, "gp")], axis=-1) for r in recs], axis=-1)
    if np.min(np.abs(np.linalg.det(v))) < 1e-6:
        raise BlockError("gm: the two port drives are not independent")
    vinv = np.linalg.inv(v)
    y = i @ vinv
    hg = g @ vinv
    return {"f": f, "y": y, "h_gn": hg[:, 0, 0], "h_gp": hg[:, 1, 0]}


def transfer_fit(dv, i, span):
    """(i0, gm1, gm2, gm3) of the least-squares cubic i = i0 + gm1 dv + gm2 dv^2 + gm3 dv^3 over |dv| <= span."""
    dv, i = np.asarray(dv, dtype=float), np.asarray(i, dtype=float)
    if dv.shape != i.shape or dv.ndim != 1:
        raise BlockError("transfer fit: dv and i differ in shape")
    sel = np.abs(dv) <= span * (1 + 1e-9)
    if sel.sum() < 8:
        raise BlockError(f"transfer fit: {sel.sum()} points within {span} V, 8 needed")
    return tuple(np.polynomial.polynomial.polyfit(dv[sel], i[sel], 3))


_GENERATOR = re.compile(r"[._](1overf|thermal|id|igs|igd|igb|rbdb|rbpb|rbpd|rbps|rbsb|rd|rs|rg|shot|flicker)$")


SCHEMATIC_ROLES = {"xrf": "rf", "xrn": "bias", "xrp": "bias"}


def gm_resistor_roles(netlist):
    """{instance: "rf" or "bias"} of lna_gm's poly resistors in a netlist text (its schematic or its
    extraction, whose instances are numbered): R_F is the one between IN and OUT, a gate-bias resistor the
    one on VGN or VGP; others (the drawn dummies, shorted) have no role. Both roles must be found."""
    m = re.search(r"^\.subckt\s+lna_gm\s+(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not m:
        raise BlockError("netlist: no .subckt lna_gm")
    roles = {}
    for line in m.group(1).splitlines():
        f = line.split()
        if len(f) >= 5 and f[0][0] in "Xx" and any("res_" in w for w in f[3:5]):
            nets = {n.upper() for n in f[1:3]}
            if nets == {"IN", "OUT"}:
                roles[f[0].lower()] = "rf"
            elif nets & {"VGN", "VGP"}:
                roles[f[0].lower()] = "bias"
    for key in ("rf", "bias"):
        if key not in roles.values():
            raise BlockError(f"netlist: lna_gm has no {key} resistor")
    return roles


def noise_split(rec, temp, sense_ohm, roles=None):
    """Short-circuit output noise of the gm_noise record (V^2/Hz across the sense resistor), in A^2/Hz:
    total and per device group; the per-device totals must add up to the total within 1 %, and no
    noiseless bench resistor may appear. roles: lna_gm's resistors by instance (gm_resistor_roles; the
    schematic's names by default). r_f_ohm from R_F's part at 905 MHz."""
    roles = SCHEMATIC_ROLES if roles is None else roles
    if "frequency" not in rec or "onoise_spectrum" not in rec:
        raise BlockError("gm_noise.raw: no frequency or onoise_spectrum")
    f = rec["frequency"]
    if np.any(np.diff(f) <= 0):
        raise BlockError("gm_noise.raw: frequency does not increase")
    devices = {n: v for n, v in rec.items() if n.startswith("onoise") and n != "onoise_spectrum"
               and not _GENERATOR.search(n)}
    if not devices:
        raise BlockError("gm_noise.raw: no per-device noise (points per summary not set?)")
    quiet = [n for n in devices if re.search(r"(^onoise_|\.)(rs[io]|rpv\w+|rvsw|rib)$", n)]
    if quiet:
        raise BlockError(f"gm_noise.raw: noiseless resistor {quiet[0]} has noise")
    total = rec["onoise_spectrum"]
    parts = sum(devices.values())
    if np.max(np.abs(parts / total - 1)) > 0.01:
        raise BlockError("gm_noise.raw: the devices' noise does not add up to the total")
    groups = {"rf": [], "bias": [], "d": []}
    for name in devices:
        inst = re.search(r"\.xg\.(x[^.]+)\.", name)
        key = roles.get(inst.group(1), "d") if inst else "d"
        groups[key].append(name)
    for key in ("rf", "bias"):
        if not groups[key]:
            raise BlockError(f"gm_noise.raw: no noise vector of the {key} resistor(s)")
    s = 1 / sense_ohm ** 2
    out = {"f_noise": f, "noise_a2": total * s}
    for key, names in groups.items():
        out[f"noise_{key}_a2"] = sum(devices[n] for n in names) * s
    rf = np.exp(np.interp(np.log(905e6), np.log(f), np.log(out["noise_rf_a2"])))
    out["r_f_ohm"] = 4 * K_B * (temp + 273.15) / rf
    return out


# LO

def lo_params(corner):
    """The switch-gate waveforms at f_LO = 0.9 GHz (see gate_periods): T, t, gl (4, 2048), gr (4, 2048),
    t0 (the window's start in the run); and their timing as the lo bench defines it (see gate_timing):
    duty_l, duty_r, duty_spread, skew."""
    folder, _, _ = corner.simulate("lo", "lo", ["lo_gates.dat"], params={"flo": F_LO})
    path = folder / "lo_gates.dat"
    out = gate_periods(read_lo(path), 1 / F_LO)
    out.update(gate_timing(path, F_LO))
    return out


def read_lo(path):
    """{time, vdd, gl0..gl3, gr0..gr3} of a gate record on a uniform time grid."""
    rec = table(path, ["vdd"] + [f"g{b}{k}" for b in "lr" for k in range(4)], axis="time")
    step = np.diff(rec["time"])
    if np.ptp(step) > 1e-3 * step.mean():
        raise BlockError(f"{Path(path).name}: not on a uniform time grid (no linearize?)")
    return rec


def gate_timing(path, flo):
    """Duty of each gate (fractions), duty spread (fraction) and skew (s) of a gate record, by measure.lo,
    the lo bench's own measurement: the last five good periods, each gate rising once a period in path
    order with 20-27 % duty on both banks, skew of all eight rising edges about their mean."""
    try:
        r = lo_bench.analyse(Path(path), flo)
    except MeasureError as err:
        raise BlockError(str(err)) from None
    return {"duty_l": np.array([r[f"duty_gl{k}_pct"] for k in range(4)]) / 100,
            "duty_r": np.array([r[f"duty_gr{k}_pct"] for k in range(4)]) / 100,
            "duty_spread": r["duty_spread_pct"] / 100, "skew": r["skew_ps"] * 1e-12}


def gate_periods(rec, period, periods=2):
    """The last `periods` full LO periods of a gate record ({time, vdd, gl0..gl3, gr0..gr3}), resampled at
    LO_SAMPLES points a period from a start T/8 before a rising edge of gl0 that leaves T/2 of record
    after the window (the last pulses' falls)."""
    t, vdd = rec["time"], float(np.mean(rec["vdd"]))
    rise0 = lo_bench.crossings(t, rec["gl0"], vdd / 2)[0]
    ok = rise0[(rise0 - period / 8 >= t[0]) & (rise0 - period / 8 + (periods + 0.5) * period <= t[-1])]
    if len(ok) == 0:
        raise BlockError(f"LO record: no {periods} full periods after a rise of gl0")
    t0 = ok[-1] - period / 8
    grid = t0 + np.arange(periods * LO_SAMPLES) * period / LO_SAMPLES
    out = {"T": period, "t0": t0, "vdd": vdd, "t": grid - t0}
    for b in "lr":
        out[f"g{b}"] = np.array([np.interp(grid, t, rec[f"g{b}{k}"]) for k in range(4)])
    return out


# CLI

BLOCKS = {"core": core_params, "bbnet": bbnet_params, "gm": gm_params, "lo": lo_params}


def jsonable(value):
    """Plain JSON of a parameter: arrays as lists, complex numbers as [re, im]."""
    if isinstance(value, dict):
        return {k: jsonable(v) for k, v in value.items()}
    if isinstance(value, np.ndarray):
        return jsonable(value.tolist())
    if isinstance(value, (list, tuple)):
        return [jsonable(v) for v in value]
    if isinstance(value, (complex, np.complexfloating)):
        return [float(value.real), float(value.imag)]
    if isinstance(value, (np.floating, np.integer, float, int)):
        if not math.isfinite(value):
            raise BlockError(f"parameter value {value}")
        return float(value) if isinstance(value, (np.floating, float)) else int(value)
    raise BlockError(f"parameter of type {type(value).__name__}")


def main(argv=None):
    """python3 -m model.blocks --dump FILE.json [--only core,gm]"""
    p = argparse.ArgumentParser(prog="python3 -m model.blocks", description=__doc__.split("\n\n")[0])
    p.add_argument("--dump", required=True, help="JSON file of every parameter")
    p.add_argument("--only", help="comma-separated blocks (default: " + ",".join(BLOCKS) + ")")
    args = p.parse_args(argv)
    try:
        names = args.only.split(",") if args.only else list(BLOCKS)
        unknown = [n for n in names if n not in BLOCKS]
        if unknown:
            raise BlockError(f"unknown block {', '.join(unknown)}")
        corner = Corner()
        params = {"corner": os.environ.get("SIGNOFF_CORNER", "")}
        for name in names:
            wall, cpu = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
            params[name] = jsonable(BLOCKS[name](corner))
            used = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"model.blocks: {name} took {time.monotonic() - wall:.1f} s wall, "
                  f"{used.ru_utime + used.ru_stime - cpu.ru_utime - cpu.ru_stime:.1f} s CPU of ngspice", flush=True)
        Path(args.dump).write_text(json.dumps(params) + "\n")
    except BlockError as err:
        print(f"model.blocks: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
