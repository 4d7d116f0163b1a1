"""Known answers for measure.startup: settle time, final offset, stuck and unsettled records."""
import math
from pathlib import Path

import numpy as np
import pytest
from conftest import write_dat

NGSPICE = Path(__file__).parent / "cases" / "ngspice"


def write_case(path, vout_op, vsw, vout):
    t = np.linspace(0, 10e-6, 2001)
    write_dat(path / "startup_op.dat", {"vdd": [1.8], "vout": [vout_op], "vsw": [vsw]})
    write_dat(path / "startup.dat", {"time": t, "vdd": np.minimum(1.8, t / 1e-6 * 1.8), "vout": vout(t)})


def test_exponential_settles_at_known_time(tmp_path, measure):
    write_case(tmp_path, 0.352, 0.35, lambda t: 0.352 * (1 - np.exp(-t / 1e-6)))
    code, fig, _ = measure("startup", "--dir", tmp_path)
    assert code == 0 and fig["settle_us"] == pytest.approx(math.log(35.2), abs=0.01)   # 3.561 us
    assert fig["final_mv"] == pytest.approx(2.0, abs=1e-6)


def test_overshoot_settles_after_last_excursion(tmp_path, measure):
    write_case(tmp_path, 0.34, 0.35, lambda t: 0.34 + 0.05 * np.exp(-t / 2e-6) * np.cos(2 * np.pi * t / 1e-6))
    code, fig, _ = measure("startup", "--dir", tmp_path)
    t = np.linspace(0, 10e-6, 200001)
    late = t[np.abs(0.05 * np.exp(-t / 2e-6) * np.cos(2 * np.pi * t / 1e-6)) > 0.01][-1]
    assert code == 0 and fig["settle_us"] == pytest.approx(1e6 * late, abs=0.01)
    assert fig["final_mv"] == pytest.approx(-10.0, abs=1e-6)


def test_ngspice_ramp(measure):
    code, fig, _ = measure("startup", "--dir", NGSPICE)                 # hand answer in startup.sp
    assert code == 0 and fig["settle_us"] == pytest.approx(4.125, abs=0.01)
    assert fig["final_mv"] == pytest.approx(10.0, abs=1e-3)


def test_stuck_at_supply_fails(tmp_path, measure):
    write_case(tmp_path, 1.8, 0.35, lambda t: np.minimum(1.8, t / 1e-6 * 1.8))
    code, fig, err = measure("startup", "--dir", tmp_path)
    assert code == 1 and fig == {} and "not a working bias" in err


def test_never_settles_fails(tmp_path, measure):
    write_case(tmp_path, 0.35, 0.35, lambda t: 0.35 * (1 - np.exp(-t / 5e-6)))
    code, fig, err = measure("startup", "--dir", tmp_path)
    assert code == 1 and fig == {} and "never settles" in err


def test_missing_file_fails(tmp_path, measure):
    write_case(tmp_path, 0.35, 0.35, lambda t: 0.35 + 0 * t)
    (tmp_path / "startup_op.dat").unlink()
    code, fig, err = measure("startup", "--dir", tmp_path)
    assert code == 1 and fig == {} and "startup_op.dat" in err
