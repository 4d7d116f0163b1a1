"""Known answers for measure.loop: phase margin, unity-gain frequency, failures."""
import math
from pathlib import Path

import numpy as np
import pytest
from conftest import write_dat

NGSPICE = Path(__file__).parent / "cases" / "ngspice"


def write_loop(path, rr, f):
    write_dat(path / "loop.dat", {"frequency": f, "re": rr.real, "im": rr.imag})


def two_pole_by_hand(a0, p1, p2):
    """|RR| = 1 solved as a quadratic in f^2; PM = 180 - atan(f/p1) - atan(f/p2)."""
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - a0**2
    f = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return f, 180 - math.degrees(math.atan(f / p1) + math.atan(f / p2))


def test_two_pole_loop(tmp_path, measure):
    f = np.logspace(0, 9, 901)
    write_loop(tmp_path, 1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e6)), f)
    ugf, pm = two_pole_by_hand(1000, 1e3, 1e6)                          # 786 kHz, 51.9 deg
    code, fig, _ = measure("loop", "--dir", tmp_path)
    assert code == 0 and fig["pm_deg"] == pytest.approx(pm, abs=0.1)
    assert fig["ugf_hz"] == pytest.approx(ugf, rel=2e-3) and fig["dc_gain_db"] == pytest.approx(60, abs=0.01)


def test_three_pole_unstable_loop_unwraps(tmp_path, measure):
    f = np.logspace(3, 9, 601)
    write_loop(tmp_path, 100 / (1 + 1j * f / 1e6) ** 3, f)
    x = math.sqrt(100 ** (2 / 3) - 1)                                   # |RR| = 1 at f = x MHz
    code, fig, _ = measure("loop", "--dir", tmp_path)
    assert code == 0 and fig["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.2)
    assert fig["pm_deg"] < 0


def test_ngspice_two_pole_loop(measure):
    code, fig, _ = measure("loop", "--dir", NGSPICE)                    # hand answer in loop.sp
    assert code == 0 and fig["pm_deg"] == pytest.approx(51.90, abs=0.1)
    assert fig["ugf_hz"] == pytest.approx(786.2e3, rel=2e-3)


@pytest.mark.parametrize("rr, reason", [
    (lambda f: -1000 / (1 + 1j * f / 1e3), "not negative feedback"),
    (lambda f: 0.5 / (1 + 1j * f / 1e3), "not above 1"),
    (lambda f: 1000 / (1 + 1j * f / 1e12), "never falls"),
])
def test_loop_failures(tmp_path, measure, rr, reason):
    f = np.logspace(0, 9, 91)
    write_loop(tmp_path, rr(f), f)
    code, fig, err = measure("loop", "--dir", tmp_path)
    assert code == 1 and fig == {} and reason in err
