"""High-rejection mode, the model's study: what nulls the output at f_LO -/+ 40 MHz, and at what cost.

The high-rejection mode of the reference ("A 0.7 to 1 GHz Switched-LC N-Path LNA Resilient to FDD-LTE
Self-Interference at >= 40 MHz Offset", Section III) deepens the notch by cancellation: at f_LO -/+ 40 MHz
the output holds the Gm's current, -gm V_RFIN into Z_RF,o, and the switched feed-forward from the input
bank's baseband nodes through C_S to the output bank; the Gm's gain is set until the two cancel on the
chosen side. This module takes the LNA model at one corner (model.lna.Lna, its parameters from the block
simulations) and moves one knob at a time:

  gm           the Gm's active transconductance scaled by s (IBIAS, or fingers switched alike in the Gm and
               its replica: the bias loop follows both); its capacitances, output conductance and R_F stay
               as simulated, which a real knob would move too;
  overlap      every switch's conductance pulse stretched at its trailing edge, into its neighbour's;
  switches     every switch's conductance scaled (a lower VSW: more overdrive);
  path moved   one path's C_SH1 or duty moved by its mismatch;
  C_S          every path's C_S raised and C_SH2 lowered, toward the reference's equal values;
  coupling     the package node LSHk tied by a capacitor to the output bank's node of the opposite path
               (BBR(k+2), an inverted copy) and of a neighbour (BBR(k+1) or BBR(k+3), a quadrature copy),
               with C_SH1 reduced by the same amount to keep the branch on 40 MHz.

Sides: 'left' is the notch at f_LO - 40 MHz against the gain at f_LO + 5 MHz, 'right' the notch at
f_LO + 40 MHz against the gain at f_LO - 5 MHz, as the rows hr_rejection_left and hr_rejection_right
define them. The gain drop is always the default model's gain at f_LO + 5 MHz less the moved model's.

python3 -m model.hr runs the block simulations at the corner (as the model bench does, inside a command
bench) or reads them from a dump (--params FILE.json, written by python3 -m model.blocks --dump), and
prints the study as `name = value` lines.
"""
import argparse
import json
import math
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from .npath import ModelError

OFFSET_NOTCH = 40e6
OFFSET_SIGNAL = 5e6
DROP_LIMIT_DB = 4.2        # row hr_gain_drop
SIDES = ("left", "right")


# THE KNOBS, EACH A COPY OF THE MODEL

def side_freqs(f_lo, side):
    """(signal, notch) frequencies of one side."""
    if side == "left":
        return f_lo + OFFSET_SIGNAL, f_lo - OFFSET_NOTCH
    if side == "right":
        return f_lo - OFFSET_SIGNAL, f_lo + OFFSET_NOTCH
    raise ModelError(f"no side {side!r}")


def stretched(wave, samples):
    """Each pulse of a (paths, samples) conductance table held on for `samples` more at its trailing
    edge: the running maximum of the pulse and its delayed copies."""
    wave = np.asarray(wave, dtype=float)
    if samples < 0 or samples >= wave.shape[-1] // 4:
        raise ModelError(f"stretch of {samples} samples outside 0..{wave.shape[-1] // 4 - 1}")
    out = wave.copy()
    for n in range(1, int(samples) + 1):
        out = np.maximum(out, np.roll(wave, n, axis=-1))
    return out


def with_overlap(lna, seconds):
    """Every switch pulse stretched by `seconds` into the next path's."""
    samples = int(round(seconds * lna.f_lo * lna.g_l.shape[1]))
    return replace(lna, g_l=stretched(lna.g_l, samples), g_r=stretched(lna.g_r, samples), extra={})


def with_gm(lna, scale):
    if not scale > 0:
        raise ModelError(f"gm scale {scale}")
    return replace(lna, gm_scale=scale, extra={})


def with_switches(lna, scale):
    """Every switch's conductance times `scale` (more overdrive from a lower VSW)."""
    return replace(lna, g_l=lna.g_l * scale, g_r=lna.g_r * scale, extra={})


def with_duty(wave, path, fraction):
    """Path `path`'s pulse lengthened (fraction > 0) or shortened at its trailing edge by `fraction` of T."""
    wave = np.array(wave, dtype=float)
    n = int(round(abs(fraction) * wave.shape[1]))
    if n == 0:
        return wave
    row = wave[path]
    if fraction > 0:
        wave[path] = stretched(row[None, :], n)[0]
    else:
        # shortening: the pulse is the running minimum of itself and its copy advanced by n samples
        out = row.copy()
        for i in range(1, n + 1):
            out = np.minimum(out, np.roll(row, -i))
        wave[path] = out
    return wave


def _add_cap(c, a, b, value):
    """A capacitor `value` between nodes a and b of a capacitance matrix (b None: to VSS)."""
    c[a, a] += value
    if b is not None:
        c[b, b] += value
        c[a, b] -= value
        c[b, a] -= value


# lna_bbnet's node order in the model: BBL0..3, BBR0..3, LSH0..3
def _bbl(k):
    return k % 4


def _bbr(k):
    return 4 + k % 4


def _lsh(k):
    return 8 + k % 4


def with_path_caps(lna, path, d_c_sh1=0.0):
    """One path's C_SH1 (BBL to LSH) moved by d_c_sh1 farads."""
    c = np.array(lna.c_bbnet, dtype=float)
    _add_cap(c, _bbl(path), _lsh(path), d_c_sh1)
    return replace(lna, c_bbnet=c, extra={})


def with_series_cap(lna, d_c_s, d_c_sh2):
    """Every path's C_S (BBL to BBR) moved by d_c_s and its C_SH2 (BBR to VSS) by d_c_sh2 farads."""
    c = np.array(lna.c_bbnet, dtype=float)
    for k in range(4):
        _add_cap(c, _bbl(k), _bbr(k), d_c_s)
        _add_cap(c, _bbr(k), None, d_c_sh2)
    return replace(lna, c_bbnet=c, extra={})


def with_coupling(lna, c_half, c_quarter, quarter_step):
    """LSHk to BBR(k+2) by c_half and LSHk to BBR(k+quarter_step) by c_quarter (quarter_step 1 or 3), for
    every path, with C_SH1 less by their sum."""
    if quarter_step not in (1, 3):
        raise ModelError(f"quarter step {quarter_step}, 1 or 3")
    if c_half < 0 or c_quarter < 0:
        raise ModelError("coupling capacitors must be positive")
    c = np.array(lna.c_bbnet, dtype=float)
    for k in range(4):
        _add_cap(c, _lsh(k), _bbr(k + 2), c_half)
        _add_cap(c, _lsh(k), _bbr(k + quarter_step), c_quarter)
        _add_cap(c, _bbl(k), _lsh(k), -(c_half + c_quarter))
    return replace(lna, c_bbnet=c, extra={})


# FIGURES OF A SIDE

def side_figures(lna, side, g_default_db):
    """{rej_db, drop_db, notch_mag}: the side's rejection, the gain drop at f_LO + 5 MHz against the
    default model's g_default_db, and |V_load / EMF| at the notch."""
    f_sig, f_notch = side_freqs(lna.f_lo, side)
    circuit = lna.circuit()
    g_sig = lna.gain_db(f_sig, circuit)
    g_plus5 = g_sig if side == "left" else lna.gain_db(lna.f_lo + OFFSET_SIGNAL, circuit)
    v_notch = abs(lna.response(f_notch, circuit)["load"][lna.sidebands])
    if not v_notch > 0:
        raise ModelError(f"no output at the {side} notch")
    return {"rej_db": g_sig - 20 * math.log10(v_notch / 0.5), "drop_db": g_default_db - g_plus5,
            "notch_mag": v_notch}


def minimise_log(fn, lo, hi, points=25, rounds=3):
    """The x in [lo, hi] (lo > 0) where fn(x) is smallest: a log-spaced grid, then finer grids about
    the best point. Returns (x, fn(x))."""
    if not 0 < lo < hi:
        raise ModelError(f"search range {lo}..{hi}")
    a, b = math.log(lo), math.log(hi)
    best = None
    for _ in range(rounds):
        xs = np.exp(np.linspace(a, b, points))
        values = [fn(x) for x in xs]
        i = int(np.argmin(values))
        best = (float(xs[i]), float(values[i])) if best is None or values[i] < best[1] else best
        step = (b - a) / (points - 1)
        a, b = max(math.log(lo), math.log(xs[i]) - step), min(math.log(hi), math.log(xs[i]) + step)
    return best


def gm_null(lna, side, g_default_db, lo=0.005, hi=2.0):
    """The gm scale that nulls the output at the side's notch, and the side's figures there."""
    scale, _ = minimise_log(lambda s: side_figures(with_gm(lna, s), side, g_default_db)["notch_mag"], lo, hi)
    return scale, side_figures(with_gm(lna, scale), side, g_default_db)


def best_within_drop(lna, side, g_default_db, scales, limit=DROP_LIMIT_DB):
    """(scale, figures) of the most rejection over the gm scales whose gain drop is within `limit`;
    None where none is."""
    best = None
    for s in scales:
        fig = side_figures(with_gm(lna, s), side, g_default_db)
        if fig["drop_db"] <= limit and (best is None or fig["rej_db"] > best[1]["rej_db"]):
            best = (float(s), fig)
    return best


# THE STUDY AT ONE CORNER

GM_SCALES = np.round(np.arange(0.5, 1.51, 0.05), 3)
OVERLAPS = (5e-12, 10e-12, 20e-12, 40e-12)
SWITCH_SCALES = (1.1, 1.2)
# one path's duty, a fraction of T: an estimate from the lo bench's 30 samples at tt, whose spread of the
# four paths reaches 0.08-0.51 %
DUTY_SIGMA = 0.0015
# C_SH1 of one path: the kit's cap_mim_m3_1 as the simulations use it (libs.tech/combined, sw_mm_cmim =
# 4.7e-3 over sqrt(w l mult)); an instance's m = 20 copies share one draw, so the sigma is that of one
# 30 x 30 um unit
C_SH1_SIGMA_REL = 4.7e-3 / math.sqrt(30 * 30)
COUPLINGS = ((4e-12, 0.0), (8e-12, 0.0), (12e-12, 0.0), (8e-12, 2e-12))
# the three attempts at the rows, each the best over the Gm knob within the drop: the knob alone; with the
# reference's overlap and stronger switches; and with the LSH coupling on top
ATTEMPT_OVERLAP, ATTEMPT_SWITCHES, ATTEMPT_COUPLING = 20e-12, 1.2, 8e-12
# C_S near C_SH2, as in the reference: the null that the feed-forward then gives, and its gain
CS_MOVE = (80e-12, -50e-12)


def study(lna):
    """Figures of the study at one corner, as {name: value}."""
    out = {}
    circuit = lna.circuit()
    g0 = lna.gain_db(lna.f_lo + OFFSET_SIGNAL, circuit)
    out["gain_db"] = g0
    for side in SIDES:
        base = side_figures(lna, side, g0)
        out[f"rej_{side}_db"] = base["rej_db"]
        scale, fig = gm_null(lna, side, g0)
        out[f"null_{side}_gm_scale"] = scale
        out[f"null_{side}_rej_db"] = fig["rej_db"]
        out[f"null_{side}_drop_db"] = fig["drop_db"]
        best = best_within_drop(lna, side, g0, GM_SCALES)
        if best is None:
            raise ModelError(f"no gm scale within {DROP_LIMIT_DB} dB of drop on the {side}")
        out[f"best_{side}_gm_scale"] = best[0]
        out[f"best_{side}_rej_db"] = best[1]["rej_db"]
        out[f"best_{side}_drop_db"] = best[1]["drop_db"]
        for s in (0.6, 0.8, 1.2):
            fig = side_figures(with_gm(lna, s), side, g0)
            tag = f"{s:.1f}".replace(".", "p")
            out[f"gm_{tag}_{side}_rej_db"] = fig["rej_db"]
            out[f"gm_{tag}_{side}_drop_db"] = fig["drop_db"]
        for t in OVERLAPS:
            fig = side_figures(with_overlap(lna, t), side, g0)
            out[f"overlap_{t * 1e12:.0f}ps_{side}_rej_db"] = fig["rej_db"]
            out[f"overlap_{t * 1e12:.0f}ps_{side}_drop_db"] = fig["drop_db"]
        for k in SWITCH_SCALES:
            fig = side_figures(with_switches(lna, k), side, g0)
            out[f"switches_x{k:.1f}_{side}_rej_db".replace(".", "p")] = fig["rej_db"]
        # one path moved by three sigma of its mismatch, at the best scale within the drop
        moved = with_gm(lna, best[0])
        c_sh1 = -lna.c_bbnet[_bbl(0), _lsh(0)]
        fig = side_figures(with_path_caps(moved, 0, 3 * C_SH1_SIGMA_REL * c_sh1), side, g0)
        out[f"csh1_3sigma_{side}_rej_db"] = fig["rej_db"]
        duty = replace(moved, g_l=with_duty(moved.g_l, 0, 3 * DUTY_SIGMA),
                       g_r=with_duty(moved.g_r, 0, 3 * DUTY_SIGMA), extra={})
        fig = side_figures(duty, side, g0)
        out[f"duty_3sigma_{side}_rej_db"] = fig["rej_db"]
        step = 3 if side == "left" else 1
        for c_half, c_quarter in COUPLINGS:
            coupled = with_coupling(lna, c_half, c_quarter, step)
            best_c = best_within_drop(coupled, side, g0, GM_SCALES)
            tag = f"couple_{c_half * 1e12:.0f}p_{c_quarter * 1e12:.0f}p_{side}"
            out[f"{tag}_rej_db"] = best_c[1]["rej_db"] if best_c else float("nan")
            out[f"{tag}_gm_scale"] = best_c[0] if best_c else float("nan")
        moved = with_switches(with_overlap(lna, ATTEMPT_OVERLAP), ATTEMPT_SWITCHES)
        for n, model in ((2, moved), (3, with_coupling(moved, ATTEMPT_COUPLING, 0.0, step))):
            best_n = best_within_drop(model, side, g0, GM_SCALES)
            out[f"attempt{n}_{side}_rej_db"] = best_n[1]["rej_db"] if best_n else float("nan")
            out[f"attempt{n}_{side}_drop_db"] = best_n[1]["drop_db"] if best_n else float("nan")
            out[f"attempt{n}_{side}_gm_scale"] = best_n[0] if best_n else float("nan")
        scale, fig = gm_null(with_series_cap(lna, *CS_MOVE), side, g0, lo=0.05)
        out[f"cs_null_{side}_gm_scale"] = scale
        out[f"cs_null_{side}_rej_db"] = fig["rej_db"]
        out[f"cs_null_{side}_drop_db"] = fig["drop_db"]
    return out


# PARAMETERS FROM A DUMP

def params_from_json(data):
    """model.blocks' dump back into parameters: the Gm's complex tables from [re, im] pairs."""
    gm = dict(data["gm"])
    for key in ("y", "h_gn", "h_gp"):
        a = np.asarray(gm[key], dtype=float)
        if a.shape[-1] != 2:
            raise ModelError(f"gm {key}: not [re, im] pairs")
        gm[key] = a[..., 0] + 1j * a[..., 1]
    return {**data, "gm": gm}


def main(argv=None):
    from . import blocks
    from .bench import SIDEBANDS, build_model
    p = argparse.ArgumentParser(prog="python3 -m model.hr", description=__doc__.split("\n\n")[0])
    p.add_argument("--params", help="a dump of model.blocks (else the blocks are simulated at the corner)")
    p.add_argument("--temp", type=float, help="temperature in C, with --params (else SIGNOFF_TEMP)")
    p.add_argument("--sidebands", type=int, default=SIDEBANDS)
    args = p.parse_args(argv)
    root = Path(__file__).resolve().parents[1]
    try:
        if args.params:
            params = params_from_json(json.loads(Path(args.params).read_text()))
            temp_c = args.temp if args.temp is not None else float(os.environ["SIGNOFF_TEMP"])
        else:
            corner = blocks.Corner()
            temp_c = float(os.environ["SIGNOFF_TEMP"])
            params = {name: make(corner) for name, make in blocks.BLOCKS.items()}
        lna = replace(build_model(params, root, temp_c), sidebands=args.sidebands)
        figures = study(lna)
    except (blocks.BlockError, ModelError, KeyError, ValueError, OSError) as err:
        print(f"model.hr: {type(err).__name__}: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model.hr: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
