"""Known answer for the noise of the input match's losses (model.lna.Lna.noise_parts, part "match"), against
ngspice's .noise of the same network (tests/cases/match_noise/match_noise.sp, run here in a temporary folder).

The network is the bench's lossy pi (benches/lna_bench.inc) between the 50 ohm source and a 44 ohm || 5.6 pF
load at RFIN, with an ideal 20 mS transconductor into the bench's output side. The source and both loads are
noiseless in the deck (noisy=0), and only the three loss resistors' part of the model is compared, so both
sides hold the same three sources: RCB, RCM and RLM. The model's side is

    sum over branches |h[a] - h[node]|^2 4 k T r / |z(f)|^2

with h the adjoint transfer of model.npath.Circuit and the branches of Lna.match_branches: on a three-node
circuit with the output at RFIN and at the port (each branch and the sum), and through Lna.noise_parts itself
with the output at the load. No switches: the circuit is time-invariant and only the centre sideband counts.
"""
import math
import os
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from measure import wrdata
from measure.wrdata import MeasureError
from model import lna, npath

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "match_noise"
DECK = CASES / "match_noise.sp"
COLUMNS = ["frequency", "onoise_spectrum", "onoise_rcb", "onoise_rcm", "onoise_rlm"]
LOSSES = ["rcb", "rcm", "rlm"]          # in the order of Lna.match_branches
MATCH = ["rs", "cb", "rcb", "cm", "rcm", "lm", "rlm"]
OUTPUT_SIDE = ["cpado", "cdc", "rload"]
R_LOAD_IN, C_LOAD_IN = 44.0, 5.6e-12   # the deck's RLD and CLD at RFIN
GM = 20e-3                             # the deck's GM
TEMP_C = 27.0                          # the deck's .temp
KT4 = 4 * npath.K_B * (TEMP_C + 273.15)
FREQS = [0.7e9, 0.9e9, 1.0e9, 4.0e9]
TOL = 0.02


class RecordError(Exception):
    """An ngspice run or record that cannot be read; the message is the reason."""


# NGSPICE SIDE

def read_record(path):
    """{column: array} of one wrdata record of the deck, read by the project's reader (measure.wrdata, whose
    own tests hold its faults), and noise densities that are not negative."""
    try:
        rec = wrdata.read(path, COLUMNS[1:], axis="frequency")
    except MeasureError as err:
        raise RecordError(str(err)) from None
    if any(np.any(rec[c] < 0) for c in COLUMNS[1:]) or rec["frequency"][0] <= 0:
        raise RecordError(f"{Path(path).name}: a negative noise density or frequency")
    return rec


def run_deck(workdir):
    """Run the deck with ngspice -b in workdir; {output: record} for rfin, port and load."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise RecordError("ngspice is not on PATH")
    shutil.copy(DECK, workdir)
    done = subprocess.run([exe, "-b", DECK.name], cwd=workdir, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    if done.returncode != 0:
        raise RecordError(f"ngspice exit code {done.returncode}: {done.stderr[-500:]}")
    if "singular matrix" in done.stdout + done.stderr:
        raise RecordError("ngspice: singular matrix at the operating point")
    return {out: read_record(Path(workdir) / f"{out}.dat") for out in ("rfin", "port", "load")}


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("match_noise"))


def near(expected, rel):
    """pytest.approx with the relative tolerance alone (its default absolute 1e-12 would pass any PSD)."""
    return pytest.approx(expected, rel=rel, abs=0)


def at(record, f):
    """Row index of frequency f in a record; the deck's sweep must hold it."""
    i = int(np.argmin(np.abs(record["frequency"] - f)))
    assert record["frequency"][i] == near(f, 1e-9), f"{f:.4g} Hz not in the sweep"
    return i


# MODEL SIDE

def bench_values(names=MATCH + OUTPUT_SIDE):
    return lna.read_elements(ROOT / "benches" / "lna_bench.inc", names)


def branches():
    """Lna.match_branches on the bench's values (the method reads only self.bench)."""
    return lna.Lna.match_branches(SimpleNamespace(bench=bench_values()))


def match_circuit():
    """pin, mnet, rfin: RS to VSS, the match's branches, the deck's load at RFIN; no switches."""
    b = bench_values()
    c = npath.Circuit(["pin", "mnet", "rfin"], 0.9e9, 0)
    c.add_branch("pin", None, lambda f: 1 / b["rs"])
    for a, node, _, z in branches():
        c.add_branch(a, node, lambda f, z=z: 1 / z(f))
    c.add_branch("rfin", None, lambda f: 1 / R_LOAD_IN + 2j * np.pi * f * C_LOAD_IN)
    return c


def branch_noise(h, fn, kt4=KT4, sign=-1):
    """Each branch's output PSD, the expression of Lna.noise_parts; kt4 and sign to make the wrong variants."""
    return [float(np.sum(np.abs(h[a] + sign * (h[node] if node else 0)) ** 2 * kt4 * r / np.abs(z(fn)) ** 2))
            for a, node, r, z in branches()]


def model_lna():
    """An Lna without switches, whose Gm is an ideal 20 mS transconductor from RFIN to RFOUT and whose RFIN
    load (RB, pad) is the deck's 44 ohm || 5.6 pF; the output side is the bench's."""
    bench = {**bench_values(MATCH + OUTPUT_SIDE + ["lpkg", "rpkg"]), "cpadi": C_LOAD_IN, "cwrfin": 0.0,
             "cwrfout": 0.0}
    table_f = np.array([1e6, 1e11])
    gm_y = np.zeros((2, 2, 2), dtype=complex)
    gm_y[:, 1, 0] = GM
    return lna.Lna(f_lo=0.9e9, temp_c=TEMP_C, bench=bench, rb_ohm=R_LOAD_IN,
                   c_core=np.zeros((10, 10)), c_bbnet=np.eye(12) * 1e-12,
                   g_l=np.zeros((4, 64)), g_r=np.zeros((4, 64)),
                   gm_f=table_f, gm_y=gm_y, gm_h=np.ones(2, dtype=complex),
                   noise_f=table_f, noise_rf=np.zeros(2), noise_gm=np.zeros(2),
                   gm_dv=np.array([-0.1, 0.1]), gm_i=GM * np.array([-0.1, 0.1]), gm3=0.0, sidebands=0)


# THE BENCH'S VALUES

def test_loss_resistors_are_the_bench_q():
    # Q 100 at 0.9 GHz for CB and CM, Q 30 for LM: R = 1/(w C Q), R = w L / Q
    b = bench_values()
    w = 2 * math.pi * 0.9e9
    assert b["rcb"] == near(1 / (w * 100e-12 * 100), 1e-6)       # 0.01768 ohm
    assert b["rcm"] == near(1 / (w * 4.3e-12 * 100), 1e-6)       # 0.4113 ohm
    assert b["rlm"] == near(w * 8.2e-9 / 30, 1e-6)               # 1.546 ohm
    assert (b["rs"], b["cb"], b["cm"], b["lm"]) == near((50, 100e-12, 4.3e-12, 8.2e-9), 1e-12)


def test_deck_holds_the_bench_elements():
    assert lna.read_elements(DECK, MATCH + OUTPUT_SIDE) == near(bench_values(), 1e-12)


# THE FORMULA AGAINST NGSPICE

@pytest.mark.parametrize("f", FREQS)
@pytest.mark.parametrize("out", ["rfin", "port"])
def test_match_noise_matches_ngspice_per_branch(spice, out, f):
    c = match_circuit()
    h = c.adjoint(f, "rfin" if out == "rfin" else "pin")
    model = branch_noise(h, c.sideband_freqs(f))
    rec = spice[out]
    i = at(rec, f)
    for name, psd in zip(LOSSES, model):
        assert psd == near(rec[f"onoise_{name}"][i] ** 2, TOL), name
    assert sum(model) == near(rec["onoise_spectrum"][i] ** 2, TOL)


@pytest.mark.parametrize("out", ["rfin", "port"])
def test_match_noise_matches_ngspice_over_the_sweep(spice, out):
    c = match_circuit()
    rec = spice[out]
    model = [sum(branch_noise(c.adjoint(f, "rfin" if out == "rfin" else "pin"), c.sideband_freqs(f)))
             for f in rec["frequency"]]
    assert np.allclose(model, rec["onoise_spectrum"] ** 2, rtol=TOL, atol=0)


@pytest.mark.parametrize("f", FREQS)
@pytest.mark.parametrize("out", ["rfin", "port"])
def test_wrong_variants_miss(spice, out, f):
    # 2 k T r in place of 4 k T r, and h[a] + h[node] in place of h[a] - h[node]: each misses by more than TOL,
    # in the sum and in each branch between two nodes (CB, LM; CM goes to VSS, where the sign does not act)
    c = match_circuit()
    h = c.adjoint(f, "rfin" if out == "rfin" else "pin")
    fn = c.sideband_freqs(f)
    rec = spice[out]
    i = at(rec, f)
    truth = rec["onoise_spectrum"][i] ** 2
    half = sum(branch_noise(h, fn, kt4=KT4 / 2))
    swapped = branch_noise(h, fn, sign=+1)
    assert half / truth == near(0.5, TOL)
    assert abs(half / truth - 1) > TOL
    assert abs(sum(swapped) / truth - 1) > TOL
    for name, psd in zip(LOSSES, swapped):
        if name != "rcm":
            assert abs(psd / rec[f"onoise_{name}"][i] ** 2 - 1) > TOL, name


# LNA.NOISE_PARTS ITSELF

@pytest.mark.parametrize("f", FREQS)
def test_noise_parts_match_is_ngspice_at_the_load(spice, f):
    parts = model_lna().noise_parts(f)
    rec = spice["load"]
    i = at(rec, f)
    assert parts["match"] == near(rec["onoise_spectrum"][i] ** 2, TOL)


# FAILURES

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RecordError, match="not on PATH"):
        run_deck(tmp_path)


@pytest.mark.parametrize("name, reason", [("no_such.dat", "cannot read"), ("missing_column.dat", "column .onoise_rlm. missing"),
                                          ("negative.dat", "negative")])
def test_bad_record_fails(name, reason):
    with pytest.raises(RecordError, match=reason):
        read_record(CASES / name)


def test_good_record_reads():
    rec = read_record(CASES / "good.dat")
    assert rec["frequency"] == near([0.9e9, 1.0e9], 1e-9)
    assert rec["onoise_rlm"] == near([9.0e-11, 8.0e-11], 1e-9)
