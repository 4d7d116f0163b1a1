"""Known answers for measure.startup_lna: settle time through LO ripple, the latest node, an unsettled
end, missing and garbled records."""
import math

import numpy as np
import pytest
from conftest import write_dat

from measure.startup_lna import NODES

FLO = 0.9e9
VSW = 0.30


def record(settle=None, final=None, length=6e-6, ripple=0.02):
    """A start-up record on 8 points per LO period: each node rises as final - A exp(-t / tau) with
    A = final and a 20 mV ripple at f_LO; settle maps a node to tau."""
    t = np.arange(int(round(length * 8 * FLO)) + 1) / (8 * FLO)
    cols = {"time": t, "vsw": np.full_like(t, VSW), "ibias": 200e-6 * (1 - np.exp(-t / 0.3e-6))}
    for k, name in enumerate(NODES):
        tau = (settle or {}).get(name, 0.2e-6)
        level = (final or {}).get(name, VSW)
        cols[name] = level * (1 - np.exp(-t / tau)) + ripple * np.cos(2 * np.pi * FLO * t + k)
    return cols


def test_exponential_through_ripple(tmp_path, measure):
    write_dat(tmp_path / "startup_lna.dat", record(settle={"rfout": 0.5e-6},
                                                   final={"rfout": 0.31, "bbl2": 0.28}))
    code, fig, _ = measure("startup_lna", "--dir", tmp_path)
    assert code == 0
    assert fig["settle_rfout_us"] == pytest.approx(0.5 * math.log(0.31 / 5e-3), abs=0.005)   # 2.063 us
    assert fig["settle_bbl2_us"] == pytest.approx(0.2 * math.log(0.28 / 5e-3), abs=0.005)    # 0.805 us
    assert fig["settle_us"] == fig["settle_rfout_us"]
    assert fig["dc_out_mv"] == pytest.approx(10.0, abs=0.01)
    assert fig["dc_in_mv"] == pytest.approx(0.0, abs=0.01)
    assert fig["bb_max_mv"] == pytest.approx(20.0, abs=0.01)
    assert fig["ibias_ua"] == pytest.approx(200.0, abs=0.01)
    assert fig["tail_mv"] < 0.01


@pytest.mark.parametrize("slow, fast", [("rfin", "bbr3"), ("bbr3", "rfin")])
def test_latest_node_in_both_orders(tmp_path, measure, slow, fast):
    write_dat(tmp_path / "startup_lna.dat", record(settle={slow: 0.6e-6, fast: 0.1e-6}))
    code, fig, _ = measure("startup_lna", "--dir", tmp_path)
    assert code == 0
    assert fig["settle_us"] == pytest.approx(0.6 * math.log(VSW / 5e-3), abs=0.005)          # 2.457 us
    assert fig[f"settle_{slow}_us"] == fig["settle_us"]
    assert fig[f"settle_{fast}_us"] == pytest.approx(0.1 * math.log(VSW / 5e-3), abs=0.005)


def test_undershoot_counts_from_below(tmp_path, measure):
    cols = record()
    t = cols["time"]
    cols["bbl1"] = VSW - 0.05 * np.exp(-t / 0.5e-6)              # starts 50 mV low, from below
    write_dat(tmp_path / "startup_lna.dat", cols)
    code, fig, _ = measure("startup_lna", "--dir", tmp_path)
    assert code == 0 and fig["settle_bbl1_us"] == pytest.approx(0.5 * math.log(10), abs=0.005)    # 1.151 us


def test_unsettled_end_fails(tmp_path, measure):
    write_dat(tmp_path / "startup_lna.dat", record(settle={"bbr0": 2e-6}))
    code, fig, err = measure("startup_lna", "--dir", tmp_path)
    assert code == 1 and fig == {} and "before the bias has settled" in err


def test_short_record_fails(tmp_path, measure):
    write_dat(tmp_path / "startup_lna.dat", record(length=2e-6))
    code, fig, err = measure("startup_lna", "--dir", tmp_path)
    assert code == 1 and fig == {} and "shorter" in err


def test_missing_column_fails(tmp_path, measure):
    cols = record()
    del cols["bbr2"]
    write_dat(tmp_path / "startup_lna.dat", cols)
    code, fig, err = measure("startup_lna", "--dir", tmp_path)
    assert code == 1 and fig == {} and "'bbr2' missing" in err


def test_garbled_token_fails(tmp_path, measure):
    path = write_dat(tmp_path / "startup_lna.dat", record())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    code, fig, err = measure("startup_lna", "--dir", tmp_path)
    assert code == 1 and fig == {} and "non-numeric" in err


def test_missing_file_fails(tmp_path, measure):
    code, fig, err = measure("startup_lna", "--dir", tmp_path)
    assert code == 1 and fig == {} and "startup_lna.dat" in err
