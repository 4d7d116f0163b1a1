"""The whole LNA as an N-path circuit (model.npath.Circuit) built from block parameters, and its figures:
gain, rejection, S11, noise figure, blocker gain drop and out-of-band IIP3.

The bench around the IP comes from the bench's own files (benches/lna_bench.inc: source, match, pads,
load, package inductors) and the top cell (its wire capacitors), so the harmonic terminations at RFIN and
RFOUT are the real ones; the blocks come from their simulations at the corner (model.blocks).
"""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .npath import K_B, Circuit, ModelError, pulse_coefficients, switch_noise_psd, y_baseband, z_rf

Z0 = 50.0
PATHS = range(4)
CORE_NODES = ["rfin", "rfout"] + [f"bbl{k}" for k in PATHS] + [f"bbr{k}" for k in PATHS]
BBNET_NODES = [f"bbl{k}" for k in PATHS] + [f"bbr{k}" for k in PATHS] + [f"lsh{k}" for k in PATHS]
NODES = ["pin", "mnet", "rfin", "rfout", "load"] + CORE_NODES[2:] + [f"lsh{k}" for k in PATHS]


# BENCH NETWORK FROM ITS SPICE FILES

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
           "f": 1e-15}
_NUMBER = re.compile(r"(?<![A-Za-z_])(\d+\.?\d*(?:e[+-]?\d+)?)(meg|[tgkmunpf])?(?![A-Za-z_0-9])", re.I)


def spice_value(text, params):
    """Value of a SPICE number or {expression} of numbers, + - * / ( ) and known .param names."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]

    def number(match):
        scale = _SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
        return repr(float(match.group(1)) * scale)

    expr = _NUMBER.sub(number, text)
    name = re.compile(r"(?<![\d.])[A-Za-z_]\w*")
    for word in name.findall(expr):
        if word.lower() not in params:
            raise ModelError(f"unknown name {word!r} in {text!r}")
    expr = name.sub(lambda m: f"({params[m.group(0).lower()]!r})", expr)
    if not re.fullmatch(r"[0-9eE+\-*/(). ]+", expr):
        raise ModelError(f"cannot evaluate {text!r}")
    try:
        value = float(eval(expr, {"__builtins__": {}}, {}))
    except (SyntaxError, ZeroDivisionError, TypeError) as err:
        raise ModelError(f"cannot evaluate {text!r}: {err}") from None
    if not math.isfinite(value):
        raise ModelError(f"{text!r} is not finite")
    return value


def read_elements(path, names):
    """{name: value} of the two-terminal elements (and .params) named, from a SPICE file; all must be there."""
    params, values = {}, {}
    lines = Path(path).read_text().splitlines()
    for line in lines:
        m = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)", line, re.I)
        if m:
            params[m.group(1).lower()] = spice_value(m.group(2), params)
    for line in lines:
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower() in names:
            values[fields[0].lower()] = spice_value(fields[3], params)
    for name in names:
        if name in params:
            values[name] = params[name]
    missing = [n for n in names if n not in values]
    if missing:
        raise ModelError(f"{Path(path).name}: no {', '.join(missing)}")
    return values


BENCH_ELEMENTS = ["rs", "cb", "rcb", "cm", "rcm", "lm", "rlm", "cpadi", "cpado", "cdc", "rload", "lpkg", "rpkg",
                  "vswv"]
TOP_ELEMENTS = ["cwrfin", "cwrfout"]


def bench_network(root):
    root = Path(root)
    values = read_elements(root / "benches" / "lna_bench.inc", BENCH_ELEMENTS)
    values.update(read_elements(root / "cells" / "kulan_notch.spice", TOP_ELEMENTS))
    return values


# THE LNA

@dataclass
class Lna:
    """Parameters of the model at one corner (SI units); see model.blocks for where each comes from."""
    f_lo: float
    temp_c: float
    bench: dict            # bench_network()
    rb_ohm: float
    c_core: np.ndarray     # 10x10, CORE_NODES, time-averaged (one path on at a time)
    c_bbnet: np.ndarray    # 12x12, BBNET_NODES
    g_l: np.ndarray        # (4, samples): SW_L k conductance over one LO period
    g_r: np.ndarray        # (4, samples)
    gm_f: np.ndarray       # Gm two-port table: frequencies
    gm_y: np.ndarray       # (nf, 2, 2), ports IN, OUT
    gm_h: np.ndarray       # gate coupling v(gate)/v(IN), mean of both gates, on gm_f
    noise_f: np.ndarray    # Gm noise tables, short-circuit current at OUT, A^2/Hz
    noise_rf: np.ndarray
    noise_gm: np.ndarray   # drain and gate-bias noise
    gm_dv: np.ndarray      # DC transfer: gate offset and OUT current
    gm_i: np.ndarray
    gm3: float
    sw_excess: float = 1.0  # switch noise over 4kT g, from the switch's .noise
    sidebands: int = 24
    gm_scale: float = 1.0   # active part of y21, for compression
    extra: dict = field(default_factory=dict)

    # networks

    def gm_two_port(self, f):
        y = _interp_complex(self.gm_f, self.gm_y.reshape(len(self.gm_f), 4), f).reshape(2, 2)
        if self.gm_scale != 1.0:
            y[1, 0] = y[0, 1] + (y[1, 0] - y[0, 1]) * self.gm_scale
        return y

    def circuit(self):
        b = self.bench
        c = Circuit(NODES, self.f_lo, self.sidebands)
        c.add_branch("pin", None, lambda f: 1 / b["rs"])
        for a, node, _, z in self.match_branches():
            c.add_branch(a, node, lambda f, z=z: 1 / z(f))
        c.add_branch("rfin", None, lambda f: 2j * np.pi * f * (b["cpadi"] + b["cwrfin"]) + 1 / self.rb_ohm)
        c.add_branch("rfout", None, lambda f: 2j * np.pi * f * (b["cpado"] + b["cwrfout"]))
        c.add_branch("rfout", "load", lambda f: 2j * np.pi * f * b["cdc"])
        c.add_branch("load", None, lambda f: 1 / b["rload"])
        c.add_matrix(CORE_NODES, lambda f: 2j * np.pi * f * self.c_core)
        c.add_matrix(BBNET_NODES, lambda f: 2j * np.pi * f * self.c_bbnet)
        for k in PATHS:
            c.add_branch(f"lsh{k}", None, lambda f: 1 / (b["rpkg"] + 2j * np.pi * f * b["lpkg"]))
        c.add_matrix(["rfin", "rfout"], self.gm_two_port)
        for k in PATHS:
            c.add_switch("rfin", f"bbl{k}", self.g_l[k])
            c.add_switch("rfout", f"bbr{k}", self.g_r[k])
        return c

    def match_branches(self):
        """The bench's match as branches (node, node or None for VSS, loss resistance, impedance of f):
        CB from the port, CM to VSS, LM on to RFIN, each with its loss resistor in series."""
        b = self.bench
        return [("pin", "mnet", b["rcb"], lambda f: b["rcb"] + 1 / (2j * np.pi * f * b["cb"])),
                ("mnet", None, b["rcm"], lambda f: b["rcm"] + 1 / (2j * np.pi * f * b["cm"])),
                ("mnet", "rfin", b["rlm"], lambda f: b["rlm"] + 2j * np.pi * f * b["lm"])]

    # small-signal figures

    def response(self, f, circuit=None):
        """Node voltages at f for a unit EMF of the 50 ohm source."""
        circuit = circuit or self.circuit()
        return circuit.solve(f, {("pin", 0): 1 / self.bench["rs"]})

    def gain_db(self, f, circuit=None):
        """20 log10 |V_load / (EMF/2)| at f, as the tone bench measures it."""
        v = self.response(f, circuit)
        return 20 * math.log10(abs(v["load"][self.sidebands]) / 0.5)

    def s11_db(self, f, circuit=None):
        v = self.response(f, circuit)
        v_pin = v["pin"][self.sidebands]
        i_port = (1 - v_pin) / self.bench["rs"]
        z = v_pin / i_port
        return 20 * math.log10(abs((z - Z0) / (z + Z0)))

    def rfin_per_emf(self, f, circuit=None):
        return self.response(f, circuit)["rfin"][self.sidebands]

    # noise

    def noise_figure_db(self, f):
        """NF at f from the thermal noise of the source, the match's and package's losses, RB, the
        switches (cyclostationary) and the Gm (its .noise, R_F apart), each through the periodically
        time-varying transfer to the load, summed over every sideband. The 50 ohm load is the next stage
        and adds nothing here. A .noise estimate: the devices' noise is that of their bias point, and
        reciprocal mixing is not included."""
        parts = self.noise_parts(f)
        return 10 * math.log10(sum(parts.values()) / parts["source"])

    def noise_parts(self, f):
        b = self.bench
        kt4 = 4 * K_B * (self.temp_c + 273.15)
        circuit = self.circuit()
        h = circuit.adjoint(f, "load")
        fn = circuit.sideband_freqs(f)
        w = 2 * np.pi * fn
        s0 = self.sidebands
        src = np.abs(h["pin"]) ** 2 * kt4 / b["rs"]
        parts = {"source": src[s0], "source_sidebands": np.sum(src) - src[s0]}
        parts["match"] = sum(np.sum(np.abs(h[a] - (h[node] if node else 0)) ** 2 * kt4 * r / np.abs(z(fn)) ** 2)
                             for a, node, r, z in self.match_branches())
        parts["rb"] = np.sum(np.abs(h["rfin"]) ** 2) * kt4 / self.rb_ohm
        parts["package"] = sum(np.sum(np.abs(h[f"lsh{k}"]) ** 2 * kt4 * b["rpkg"]
                                      / np.abs(b["rpkg"] + 1j * w * b["lpkg"]) ** 2) for k in PATHS)
        temp = self.temp_c + 273.15
        parts["switch_l"] = sum(switch_noise_psd(h["rfin"] - h[f"bbl{k}"], self.g_l[k], temp, self.sw_excess)
                                for k in PATHS)
        parts["switch_r"] = sum(switch_noise_psd(h["rfout"] - h[f"bbr{k}"], self.g_r[k], temp, self.sw_excess)
                                for k in PATHS)
        af = np.abs(fn)
        parts["r_f"] = np.sum(np.abs(h["rfout"] - h["rfin"]) ** 2 * _interp_log(self.noise_f, self.noise_rf, af, True))
        parts["gm"] = np.sum(np.abs(h["rfout"]) ** 2 * _interp_log(self.noise_f, self.noise_gm, af, True))
        return {k: float(np.real(v)) for k, v in parts.items()}

    # large signal

    def gm_describing(self, v_peak):
        """Mean small-signal transconductance of the DC transfer over a sinusoid of v_peak at the gates."""
        theta = np.linspace(0, 2 * np.pi, 721)[:-1]
        dv = v_peak * np.cos(theta)
        if np.max(np.abs(dv)) > np.max(np.abs(self.gm_dv)) * 0.999:
            raise ModelError(f"gate swing {v_peak:.3g} V beyond the DC sweep")
        slope = np.gradient(self.gm_i, self.gm_dv)
        return float(np.mean(np.interp(dv, self.gm_dv, slope)))

    def blocker_gain_drop_db(self, f_sig, f_blk, p_blk_dbm):
        """In-band gain drop with a blocker: its swing at the gates (through Z_RF and the match) sets the
        Gm's describing-function transconductance, with which the small-signal gain is solved again."""
        emf = available_emf(p_blk_dbm)
        v = self.response(f_blk)
        v_gate = abs(v["rfin"][self.sidebands] * emf * _interp_complex(self.gm_f, self.gm_h, f_blk))
        self.extra["blocker_rfout_mv"] = 1e3 * abs(v["rfout"][self.sidebands] * emf)
        small = self.gm_describing(1e-4)
        large = self.gm_describing(v_gate)
        base = self.gain_db(f_sig)
        squeezed = Lna(**{**self.__dict__, "gm_scale": large / small})
        self.extra["blocker_gate_mv"] = 1e3 * v_gate
        return base - squeezed.gain_db(f_sig)

    def oob_iip3_dbm(self, f1, f2, p_in_dbm=-30.0):
        """IIP3 referred to the available input power, tones at f1 and f2, product at 2 f1 - f2: each tone
        reaches the gates through Z_RF, the Gm makes i3 = 3/4 gm3 v1^2 v2*, which the circuit carries to
        the load like any current at RFOUT; against an in-band tone of the same power at 2 f1 - f2."""
        f3 = 2 * f1 - f2
        emf = available_emf(p_in_dbm)
        v1 = self.rfin_per_emf(f1) * emf * _interp_complex(self.gm_f, self.gm_h, f1)
        v2 = self.rfin_per_emf(f2) * emf * _interp_complex(self.gm_f, self.gm_h, f2)
        i3 = im3_current(self.gm3, v1, v2)
        circuit = self.circuit()
        v_im3 = abs(circuit.solve(f3, {("rfout", 0): i3})["load"][self.sidebands])
        v_fund = abs(self.response(f3, circuit)["load"][self.sidebands]) * emf
        self.extra.update({"iip3_v1_mv": 1e3 * abs(v1), "iip3_v2_mv": 1e3 * abs(v2)})
        return iip3_dbm(p_in_dbm, v_fund, v_im3)


# TWO-TONE ALGEBRA

def available_emf(p_dbm, r=Z0):
    """Peak EMF of a source of r ohm with p_dbm available."""
    return math.sqrt(8 * r * 1e-3 * 10 ** (p_dbm / 10))


def im3_current(gm3, v1, v2):
    """Phasor at 2 f1 - f2 of gm3 v^3 for v = Re(v1 e^(j w1 t) + v2 e^(j w2 t))."""
    return 0.75 * gm3 * v1 * v1 * np.conj(v2)


def iip3_dbm(p_in_dbm, v_fund, v_im3):
    """Input IP3 from one tone's output amplitude and the third-order product's, both at p_in_dbm."""
    if not v_fund > 0 or not v_im3 > 0:
        raise ModelError("IIP3 undecided: no fundamental or no product")
    return p_in_dbm + 20 * math.log10(v_fund / v_im3) / 2


def iip3_amplitude(a1, a3):
    """Input amplitude at which the extrapolated fundamental and third-order product meet, y = a1 x + a3 x^3."""
    return math.sqrt(4 / 3 * abs(a1 / a3))


# INTERPOLATION OF TABLES

def _interp_log(f_table, values, f, flat_above=False):
    """Table at |f|, linear in log f. flat_above: beyond the table's top the last value holds (white noise)."""
    f = np.abs(np.atleast_1d(f))
    if np.min(f) < f_table[0] * 0.999 or (np.max(f) > f_table[-1] * 1.001 and not flat_above):
        raise ModelError(f"{np.min(f):.3g}-{np.max(f):.3g} Hz outside the table {f_table[0]:.3g}-{f_table[-1]:.3g} Hz")
    return np.interp(np.log(f), np.log(f_table), values)


def _interp_complex(f_table, values, f):
    """Complex table at f (scalar), log-frequency interpolation, conjugate for f < 0."""
    values = np.asarray(values)
    af = abs(f)
    if values.ndim == 1:
        out = _interp_log(f_table, values.real, af)[0] + 1j * _interp_log(f_table, values.imag, af)[0]
    else:
        out = np.array([_interp_log(f_table, values[:, i].real, af)[0]
                        + 1j * _interp_log(f_table, values[:, i].imag, af)[0] for i in range(values.shape[1])])
    return np.conj(out) if f < 0 else out


# EQUATION VIEW

def z_rf_view(lna, f, bank="l"):
    """Z_RF of one bank at f by the 4-path sum, R_SW + 4 sum_m |a_m|^2 Z_BB(f - m f_LO), from path 0's
    conductance pulse and the path's baseband network seen from that bank with the other bank's node at
    AC ground: the equation the design was sized with."""
    orders = np.arange(-lna.sidebands, lna.sidebands + 1)
    g = lna.g_l[0] if bank == "l" else lna.g_r[0]
    g_on = np.max(g)
    a = pulse_coefficients(g / g_on, orders)
    idx = [BBNET_NODES.index(n) for n in ("bbl0", "bbr0", "lsh0")]
    c_path = lna.c_bbnet[np.ix_(idx, idx)]
    port = 0 if bank == "l" else 1

    def z_bb(fx):
        return 1 / y_baseband(fx, c_path, lna.bench["lpkg"], lna.bench["rpkg"])[port, port]

    return z_rf(f, lna.f_lo, z_bb, a, 1 / g_on, orders)
