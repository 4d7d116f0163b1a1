"""Known answers for measure.sweep: passband gains, -3 dB edges, the tables from signoff sim's output."""
from pathlib import Path

import numpy as np
import pytest
from conftest import write_dat

from measure.sweep import edges

FLO = 0.9e9
A = 2e-3                                       # -50 dBm available: EMF amplitude


def record(side=-1, gains=None, ramp=0.0, tones=12):
    """A passband.dat record on a 5 ps grid: tone k at f_LO + side k 5 MHz, load = gain x available."""
    t = np.arange(60001) * 5e-12
    src, load = 0 * t, 0 * t
    for k in range(1, tones + 1):
        f = FLO + side * 5e6 * k
        v = A * np.cos(2 * np.pi * f * t - 0.26 * k * (k - 1))
        src += v
        load += (gains or {}).get(k, 1.0) * v / 2
    cols = {"time": t, "src": src, "port": src / 2, "iport": src / 100, "load": load, "vsw": 0.3 + 0 * t}
    for name in ["dc_rfin", "dc_rfout"] + [f"dc_bb{s}{k}" for s in "lr" for k in range(4)]:
        cols[name] = 0.3 + 0.01 * np.cos(2 * np.pi * FLO * t)
    cols["dc_bbl3"] = cols["dc_bbl3"] + ramp * (t - 100e-9) / 200e-9
    return cols


def test_gains_below_lo(tmp_path, measure):
    write_dat(tmp_path / "passband.dat", record(side=-1, gains={1: 2.0, 8: 0.1}))
    code, fig, _ = measure("sweep", "passband", "--dir", tmp_path)
    assert code == 0
    assert fig["gain_m5_db"] == pytest.approx(6.02, abs=0.02)
    assert fig["gain_m40_db"] == pytest.approx(-20.0, abs=0.02)
    assert fig["gain_m60_db"] == pytest.approx(0.0, abs=0.02)
    assert len([n for n in fig if n.startswith("gain_")]) == 12 and "gain_p5_db" not in fig


def test_gains_above_lo(tmp_path, measure):
    write_dat(tmp_path / "passband.dat", record(side=1, gains={1: 0.5, 4: 3.0}))
    code, fig, _ = measure("sweep", "passband", "--dir", tmp_path)
    assert code == 0
    assert fig["gain_p5_db"] == pytest.approx(-6.02, abs=0.02)
    assert fig["gain_p20_db"] == pytest.approx(9.54, abs=0.02)
    assert "gain_m5_db" not in fig


def test_no_tone_fails(tmp_path, measure):
    write_dat(tmp_path / "passband.dat", record(tones=0))
    code, fig, err = measure("sweep", "passband", "--dir", tmp_path)
    assert code == 1 and fig == {} and "no tone" in err


def test_drift_fails_after_figures(tmp_path, measure):
    write_dat(tmp_path / "passband.dat", record(ramp=8e-3))
    code, fig, err = measure("sweep", "passband", "--dir", tmp_path)
    assert code == 1 and fig["drift_mv"] == pytest.approx(8.0, abs=0.1) and "drift" in err


def test_missing_column_fails(tmp_path, measure):
    cols = record()
    del cols["load"]
    write_dat(tmp_path / "passband.dat", cols)
    code, fig, err = measure("sweep", "passband", "--dir", tmp_path)
    assert code == 1 and fig == {} and "'load' missing" in err


OFFS = [5e6 * k for k in range(-12, 13) if k]


def triangle(x):
    return 10 - 0.2 * abs(x - 5e6) / 1e6                         # peak 10 dB at +5 MHz, 0.2 dB/MHz


def test_edges_known():
    lo, hi = edges(OFFS, [triangle(x) for x in OFFS])
    assert lo == pytest.approx(-10e6, abs=1) and hi == pytest.approx(20e6, abs=1)


def test_edges_mirrored_and_shuffled():
    order = np.random.default_rng(3).permutation(len(OFFS))
    x = [-OFFS[i] for i in order]
    lo, hi = edges(x, [triangle(OFFS[i]) for i in order])
    assert lo == pytest.approx(-20e6, abs=1) and hi == pytest.approx(10e6, abs=1)


def test_edge_beyond_sweep_is_none():
    lo, hi = edges(OFFS, [10 - 0.01 * abs(x) / 1e6 for x in OFFS])
    assert lo is None and hi is None


def test_edges_stop_at_the_first_crossing():
    # a notch at -40 MHz, a recovery below it: the lower edge is the one between the peak and the notch
    g = {x: 10.0 for x in OFFS}
    g[-35e6], g[-40e6], g[-45e6] = 8.0, -10.0, 9.5
    lo, hi = edges(OFFS, [g[x] for x in OFFS])
    assert lo == pytest.approx(-35e6 - 5e6 * 1.0 / 18.0, abs=1) and hi is None


def test_anchor_below_level_fails():
    from measure.wrdata import MeasureError
    with pytest.raises(MeasureError, match="more than 3 dB below"):
        edges(OFFS, [triangle(x + 30e6) for x in OFFS])


CASES = Path(__file__).parent / "cases"


def table(capsys, *argv):
    from measure.sweep import main
    code = main([str(a) for a in argv])
    out, err = capsys.readouterr()
    return code, out, err


def test_table_vsw_sorted_by_corner_and_vsw(capsys):
    code, out, _ = table(capsys, "table-vsw", CASES / "sweep_vsw.log")
    rows = [r for r in out.splitlines() if r.startswith("| ss_hot") or r.startswith("| tt")]
    assert code == 0 and rows == [
        "| ss_hot | 0.45 | 8.40 | 19.60 | -10.30 | -0.50 | 1.40 |",
        "| tt | 0.3 | 7.10 | 28.10 | -12.50 | 3.20 | 2.10 |",
        "| tt | 0.45 | 8.20 | 25.60 | -12.90 | 2.10 | 1.00 |"]


def test_table_vsw_failed_run_fails(capsys):
    code, out, err = table(capsys, "table-vsw", CASES / "sweep_vsw_failed.log")
    assert code == 1 and out == "" and "no figure gain_db" in err


def test_table_vsw_repeated_run_fails(capsys):
    code, out, err = table(capsys, "table-vsw", CASES / "sweep_vsw.log", CASES / "sweep_vsw.log")
    assert code == 1 and out == "" and "twice" in err


def test_table_vsw_missing_file_fails(capsys, tmp_path):
    code, out, err = table(capsys, "table-vsw", tmp_path / "none.log")
    assert code == 1 and out == "" and "cannot read" in err


def test_table_vsw_no_runs_fails(capsys, tmp_path):
    (tmp_path / "empty.log").write_text("Not a sign-off.\n")
    code, out, err = table(capsys, "table-vsw", tmp_path / "empty.log")
    assert code == 1 and out == "" and "no tone runs" in err


def test_table_passband_edges_and_notches(capsys):
    # gain 8 - 0.08 |x - 5 MHz| dB, -14 dB at -40 MHz, -12 dB at +40 MHz
    code, out, _ = table(capsys, "table-passband", CASES / "sweep_passband.log")
    assert code == 0
    assert "| +5 | 8.00 |" in out and "| -40 | -14.00 |" in out
    assert "| tt | 8.00 at +5 | -32.5 / +35.2 | 22.00 | 20.00 | 22.00 |" in out


def test_table_passband_missing_notch_point_fails(capsys, tmp_path):
    text = (CASES / "sweep_passband.log").read_text().replace("gain_m40_db=-14, ", "")
    (tmp_path / "p.log").write_text(text)
    code, out, err = table(capsys, "table-passband", tmp_path / "p.log")
    assert code == 1 and out == "" and "-40 MHz" in err
