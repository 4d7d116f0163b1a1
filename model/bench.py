"""The model bench: block simulations at the corner, the model built from them, and the whole LNA's own
tone transient to hold the model against.

Run by signoff as a command bench (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_TEMP set), from
the project's root. Prints `name = value` figures; exits non-zero when a simulation or a figure fails.

  nf_db              NF at f_LO+5 MHz, model: a .noise estimate (devices at their bias point, thermal
                     noise of the switches modulated by their conductance), reciprocal mixing excluded
  gain_error_db      |model gain - transistor gain| at f_LO+5 MHz
  oob_iip3_dbm       out-of-band IIP3, tones at f_LO-40 and f_LO-85 MHz, model
  model_gain_db, tr_gain_db           gain at f_LO+5 MHz, model and transistors (tone transient)
  model_gain_m40_db, tr_gain_m40_db   gain at f_LO-40 MHz
  model_rej_db, tr_rej_db             rejection
  model_s11_db, tr_s11_db             S11 at f_LO+5 MHz
  model_blocker_drop_db               gain drop under a -5 dBm blocker at f_LO-40 MHz, model
  model_rej_no_cp_db                  rejection with C_P taken out of the baseband network, model
  noise_<source>_pct                  each source's share of the output noise at f_LO+5 MHz, model
  zrf_in_m40_ohm, zrf_out_m40_ohm     |Z_RF| of each bank at f_LO-40 MHz by the 4-path sum
  r_sw_l_ohm, r_sw_r_ohm, gm1_ms, gm3_ma_v3, duty_spread_pct, skew_ps   parameters, for the record
"""
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import blocks
from .lna import Lna, bench_network, z_rf_view
from .npath import K_B, ModelError

F_LO = 0.9e9
F_SIG = F_LO + 5e6
F_TX = F_LO - 40e6
F_TX2 = F_LO - 85e6
P_BLOCKER_DBM = -5.0
SIDEBANDS = 40
TONE_T0, TONE_TW = 100e-9, 200e-9


def conductance_waves(gate_waves, vg_curve, g_curve):
    """Each switch's conductance over one LO period from its gate waveform (the mean of the periods
    recorded) and the DC curve of conductance against gate voltage."""
    gate_waves = np.asarray(gate_waves, dtype=float)
    per_period = gate_waves.shape[1] // 2
    mean_period = (gate_waves[:, :per_period] + gate_waves[:, per_period:2 * per_period]) / 2
    order = np.argsort(vg_curve)
    vg, g = np.asarray(vg_curve)[order], np.asarray(g_curve)[order]
    # the off state reads a few nS either side of zero (a current over 2 mV)
    if np.min(g) < -1e-6 * np.max(g):
        raise ModelError(f"switch conductance reads {np.min(g):.3g} S")
    g = np.clip(g, 0, None)
    return np.interp(mean_period, vg, g, left=g[0], right=g[-1])


def core_capacitance(c_off, c_on0):
    """Time average of the core's capacitance matrix: one path on at a time, path 0's on-state change
    turned to each path in turn (node order RFIN RFOUT BBL0..3 BBR0..3). Between the on switch's own
    pins the off state's coupling stays."""
    c_off, c_on0 = np.asarray(c_off), np.asarray(c_on0)
    delta = c_on0 - c_off
    # across an on switch Im(Y) is no capacitance beside its conductance: the switch model carries it
    for i, j in ((0, 2), (1, 6)):
        delta[i, j] = delta[j, i] = 0.0
    total = c_off.copy()
    for k in range(4):
        # path k on: the paths turned by k, BBLj and BBRj taking path (j - k)'s place
        perm = [0, 1] + [2 + (j - k) % 4 for j in range(4)] + [6 + (j - k) % 4 for j in range(4)]
        total += 0.25 * delta[np.ix_(perm, perm)]
    return total


def build_model(params, root, temp_c):
    core, bb, gm, lo = params["core"], params["bbnet"], params["gm"], params["lo"]
    g_l = conductance_waves(lo["gl"], core["vg_l"], core["g_l"])
    g_r = conductance_waves(lo["gr"], core["vg_r"], core["g_r"])
    kt4 = 4 * K_B * (temp_c + 273.15)
    excess = core["sw_noise_l_v2"] / (kt4 * core["r_on_l"])
    h = (np.asarray(gm["h_gn"]) + np.asarray(gm["h_gp"])) / 2
    return Lna(f_lo=F_LO, temp_c=temp_c, bench=bench_network(root), rb_ohm=bb["rb_ohm"],
               c_core=core_capacitance(core["c_off"], core["c_on0"]), c_bbnet=np.asarray(bb["c"]),
               g_l=g_l, g_r=g_r, gm_f=np.asarray(gm["f"]), gm_y=np.asarray(gm["y"]), gm_h=h,
               noise_f=np.asarray(gm["f_noise"]), noise_rf=np.asarray(gm["noise_rf_a2"]),
               noise_gm=np.asarray(gm["noise_d_a2"]) + np.asarray(gm["noise_bias_a2"]),
               gm_dv=np.asarray(gm["dv"]), gm_i=np.asarray(gm["i_out"]), gm3=gm["gm3"],
               sw_excess=excess, sidebands=SIDEBANDS)


def without_cp(lna):
    """The model with C_P taken out of each BBL node (its capacitance to VSS), for what C_P does."""
    c = np.array(lna.c_bbnet)
    for k in range(4):
        c[k, k] -= np.sum(c[k])
    return replace(lna, c_bbnet=c, extra={})


def model_figures(lna):
    circuit = lna.circuit()
    out = {"model_gain_db": lna.gain_db(F_SIG, circuit), "model_gain_m40_db": lna.gain_db(F_TX, circuit)}
    out["model_rej_db"] = out["model_gain_db"] - out["model_gain_m40_db"]
    out["model_s11_db"] = lna.s11_db(F_SIG, circuit)
    parts = lna.noise_parts(F_SIG)
    total = sum(parts.values())
    out["nf_db"] = 10 * math.log10(total / parts["source"])
    for name, value in parts.items():
        out[f"noise_{name}_pct"] = 100 * value / total
    out["oob_iip3_dbm"] = lna.oob_iip3_dbm(F_TX, F_TX2)
    out["model_blocker_drop_db"] = lna.blocker_gain_drop_db(F_SIG, F_TX, P_BLOCKER_DBM)
    bare = without_cp(lna)
    bare_circuit = bare.circuit()
    out["model_rej_no_cp_db"] = bare.gain_db(F_SIG, bare_circuit) - bare.gain_db(F_TX, bare_circuit)
    out["zrf_in_m40_ohm"] = abs(z_rf_view(lna, F_TX, "l"))
    out["zrf_out_m40_ohm"] = abs(z_rf_view(lna, F_TX, "r"))
    return out


def tone_deck(root, header, netlist):
    """benches/tone.sp, the tone bench's own deck, made runnable at the corner."""
    return blocks.prepare_deck((root / "benches" / "tone.sp").read_text(), header, netlist, root / "benches")


def tone_figures(folder):
    """The transistors' figures from the tone record, as the tone bench's measurement makes them; the
    deck's tone offsets must be the ones the model is solved at."""
    from measure.tone import analyse, check_drift, read_offsets
    offsets = read_offsets(folder)
    if not (math.isclose(F_LO + offsets["foff_sig"], F_SIG) and math.isclose(F_LO + offsets["foff_rej"], F_TX)):
        raise ModelError(f"the tone deck's offsets {offsets} are not the model's {F_SIG - F_LO:g}, {F_TX - F_LO:g} Hz")
    figures = analyse(folder / "tone.dat", F_LO, TONE_T0, TONE_TW, offsets)
    check_drift(figures)
    return {"tr_gain_db": figures["gain_db"], "tr_gain_m40_db": figures["gain_db"] - figures["rej_db"],
            "tr_rej_db": figures["rej_db"], "tr_s11_db": figures["s11_db"]}


def emit(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


def main():
    root = Path.cwd()
    try:
        corner = blocks.Corner()
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (blocks.BlockError, KeyError, ValueError) as err:
        print(f"model: the bench's environment is incomplete ({err})", file=sys.stderr)
        return 2
    try:
        started = time.time()
        deck = tone_deck(root, corner.header, corner.netlist)
        # the whole LNA's transient runs beside the block simulations, one ngspice thread each
        with ThreadPoolExecutor(max_workers=1) as pool:
            tone = pool.submit(blocks.run, deck, corner.dir / "tone", "tone", ("tone.dat", "tones.txt"))
            params = {name: make(corner) for name, make in blocks.BLOCKS.items()}
            lna = build_model(params, root, temp_c)
            figures = model_figures(lna)
            tone.result()
        figures.update({name: lna.extra[name] for name in ("blocker_gate_mv", "blocker_rfout_mv")})
        figures.update(tone_figures(corner.dir / "tone"))
        figures["gain_error_db"] = abs(figures["model_gain_db"] - figures["tr_gain_db"])
        core, gm, lo = params["core"], params["gm"], params["lo"]
        figures.update({"r_sw_l_ohm": core["r_on_l"], "r_sw_r_ohm": core["r_on_r"],
                        "gm1_ms": 1e3 * gm["gm1"], "gm3_ma_v3": 1e3 * gm["gm3"],
                        "duty_spread_pct": 100 * lo["duty_spread"],
                        "skew_ps": 1e12 * lo["skew"]})
        emit(figures)
        print(f"model: NF is a .noise estimate (reciprocal mixing excluded); {time.time() - started:.0f} s",
              file=sys.stderr)
        return 0
    except Exception as err:  # a failed simulation, a garbled record or a figure the model cannot make
        print(f"model: {type(err).__name__}: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    raise SystemExit(main())
