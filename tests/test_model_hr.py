"""model.hr: the high-rejection study's knobs, its searches and a known null."""
import math

import numpy as np
import pytest

from model import hr, lna
from model.npath import ModelError

F_LO = 0.9e9
SAMPLES = 256


def rect(k, duty=0.25, samples=SAMPLES):
    t = np.arange(samples) / samples
    return (((t - k * 0.25) % 1.0) < duty).astype(float)


def edges(row):
    """(first on sample, number on) of one pulse that does not wrap."""
    on = np.flatnonzero(row > 0.25)
    return int(on[0]), len(on)


def small_lna(gm=0.1, r_f=400.0, c_s=0.0):
    """A four-path LNA of ideal parts: 0.5 S switches with 25 % pulses, C_SH1 40 pF with the package
    inductor, C_P 40 pF, C_SH2 100 pF, C_S c_s, and a Gm of transconductance gm with R_F from OUT to IN."""
    bench = {"rs": 50.0, "cb": 100e-12, "rcb": 0.01, "cm": 4.3e-12, "rcm": 0.01, "lm": 8.8e-9, "rlm": 0.1,
             "cpadi": 0.3e-12, "cpado": 0.2e-12, "cdc": 100e-12, "rload": 50.0, "lpkg": 396e-9,
             "rpkg": 4.976, "cwrfin": 0.0, "cwrfout": 0.0}
    c = np.zeros((12, 12))
    for k in range(4):
        hr._add_cap(c, k, 8 + k, 40e-12)
        hr._add_cap(c, k, None, 40e-12)
        hr._add_cap(c, 4 + k, None, 100e-12)
        if c_s:
            hr._add_cap(c, k, 4 + k, c_s)
    g = 0.5 * np.array([rect(k) for k in range(4)])
    y = np.array([[1 / r_f, -1 / r_f], [gm - 1 / r_f, 1 / r_f + 1e-3]], dtype=complex)
    f = np.array([1e5, 1e11])
    return lna.Lna(f_lo=F_LO, temp_c=27.0, bench=bench, rb_ohm=1e4, c_core=np.zeros((10, 10)), c_bbnet=c,
                   g_l=g, g_r=g.copy(), gm_f=f, gm_y=np.array([y, y]), gm_h=np.ones(2, dtype=complex),
                   noise_f=f, noise_rf=np.zeros(2), noise_gm=np.zeros(2), gm_dv=np.array([-0.1, 0.1]),
                   gm_i=np.array([-0.01, 0.01]), gm3=0.0, sidebands=4)


# KNOBS

def test_stretch_moves_the_trailing_edge_only():
    wave = np.array([rect(k) for k in range(4)])
    out = hr.stretched(wave, 10)
    for k in range(4):
        first, width = edges(np.roll(out[k], -k * SAMPLES // 4 + 5))
        assert (first, width) == (5, SAMPLES // 4 + 10)
    with pytest.raises(ModelError):
        hr.stretched(wave, SAMPLES // 4)
    with pytest.raises(ModelError):
        hr.stretched(wave, -1)


def test_duty_of_one_path_moves_alone_both_ways():
    wave = np.array([rect(k) for k in range(4)])
    longer = hr.with_duty(wave, 1, 8 / SAMPLES)
    shorter = hr.with_duty(wave, 1, -8 / SAMPLES)
    assert edges(longer[1]) == (64, 72)
    assert edges(shorter[1]) == (64, 56)
    for k in (0, 2, 3):
        assert np.array_equal(longer[k], wave[k]) and np.array_equal(shorter[k], wave[k])


def test_overlap_in_seconds():
    model = small_lna()
    moved = hr.with_overlap(model, 10 / (F_LO * SAMPLES))
    assert edges(moved.g_l[1]) == (64, 74) and edges(moved.g_r[2]) == (128, 74)


def test_coupling_goes_to_the_opposite_and_quarter_paths():
    model = small_lna()
    left = hr.with_coupling(model, 8e-12, 2e-12, 3)
    c = left.c_bbnet
    assert c[8, 6] == pytest.approx(-8e-12, rel=1e-9, abs=0) and c[6, 8] == pytest.approx(-8e-12, rel=1e-9, abs=0)     # LSH0 - BBR2
    assert c[8, 7] == pytest.approx(-2e-12, rel=1e-9, abs=0)                                         # LSH0 - BBR3
    assert c[9, 4] == pytest.approx(-2e-12, rel=1e-9, abs=0) and c[9, 7] == pytest.approx(-8e-12, rel=1e-9, abs=0)     # LSH1 - BBR0, BBR3
    assert c[0, 8] == pytest.approx(-30e-12, rel=1e-9, abs=0)                                        # C_SH1 40 - 10 pF
    assert np.allclose(c.sum(axis=1), model.c_bbnet.sum(axis=1))                  # nothing more to VSS
    right = hr.with_coupling(model, 8e-12, 2e-12, 1).c_bbnet
    assert right[8, 5] == pytest.approx(-2e-12, rel=1e-9, abs=0) and right[8, 7] == 0
    with pytest.raises(ModelError):
        hr.with_coupling(model, 8e-12, 2e-12, 2)
    with pytest.raises(ModelError):
        hr.with_coupling(model, -1e-12, 0.0, 1)


def test_path_caps_move_one_path():
    model = small_lna()
    c = hr.with_path_caps(model, 2, 1e-12).c_bbnet
    assert c[2, 10] == pytest.approx(-41e-12, rel=1e-9, abs=0) and c[0, 8] == pytest.approx(-40e-12, rel=1e-9, abs=0)


# SEARCHES

def test_minimise_log_finds_a_known_minimum():
    x, value = hr.minimise_log(lambda s: abs(math.log(s / 0.3)), 0.01, 2.0)
    assert x == pytest.approx(0.3, rel=0.01) and value < 0.01
    x, _ = hr.minimise_log(lambda s: abs(math.log(s / 1.7)), 0.01, 2.0)
    assert x == pytest.approx(1.7, rel=0.01)
    with pytest.raises(ModelError):
        hr.minimise_log(lambda s: s, 0.0, 1.0)


def test_best_within_drop_picks_the_most_rejection_in_either_order(monkeypatch):
    table = {0.5: (40.0, 5.0), 0.7: (30.0, 3.0), 0.9: (35.0, 1.0)}
    monkeypatch.setattr(hr, "side_figures", lambda model, side, g0: dict(
        zip(("rej_db", "drop_db"), table[round(model.gm_scale, 3)])))
    model = small_lna()
    for scales in ([0.5, 0.7, 0.9], [0.9, 0.7, 0.5]):
        scale, fig = hr.best_within_drop(model, "left", 0.0, scales)
        assert scale == 0.9 and fig["rej_db"] == 35.0
    assert hr.best_within_drop(model, "left", 0.0, [0.5]) is None


def test_side_frequencies():
    assert hr.side_freqs(F_LO, "left") == (F_LO + 5e6, F_LO - 40e6)
    assert hr.side_freqs(F_LO, "right") == (F_LO - 5e6, F_LO + 40e6)
    with pytest.raises(ModelError):
        hr.side_freqs(F_LO, "both")


def test_gm_null_of_a_gm_against_its_feedback_resistor():
    """Without C_S nothing but the two-port carries the input to the output: the null sits where the
    Gm's current cancels R_F's, gm s = 1 / R_F, at every frequency (so the rejection itself stays)."""
    model = small_lna(gm=0.1, r_f=400.0)
    g0 = model.gain_db(F_LO + 5e6)
    for side in hr.SIDES:
        scale, fig = hr.gm_null(model, side, g0)
        assert scale == pytest.approx(1 / (0.1 * 400.0), rel=0.02)
        assert fig["notch_mag"] < 1e-2 * hr.side_figures(model, side, g0)["notch_mag"]
        assert fig["drop_db"] > 20
    # with C_S the switched feed-forward adds to R_F's current: the null moves up in gm
    scale_cs, _ = hr.gm_null(small_lna(gm=0.1, r_f=400.0, c_s=20e-12), "left", g0)
    assert scale_cs > 1 / (0.1 * 400.0) * 1.05


# PARAMETERS FROM A DUMP

def test_params_from_json_pairs_and_garbled():
    data = {"gm": {"y": [[[[1.0, 2.0]]]], "h_gn": [[0.5, -0.5]], "h_gp": [[1.0, 0.0]], "gm1": 0.1}, "core": {}}
    out = hr.params_from_json(data)
    assert out["gm"]["y"][0, 0, 0] == 1 + 2j and out["gm"]["h_gn"][0] == 0.5 - 0.5j
    assert out["gm"]["gm1"] == 0.1
    data["gm"]["h_gp"] = [[1.0, 0.0, 3.0]]
    with pytest.raises(ModelError):
        hr.params_from_json(data)


def test_cli_fails_on_a_missing_dump(tmp_path, capsys):
    assert hr.main(["--params", str(tmp_path / "none.json"), "--temp", "27"]) == 1
    assert "model.hr" in capsys.readouterr().err


def test_series_cap_moves_c_s_and_c_sh2():
    model = small_lna(c_s=5e-12)
    c = hr.with_series_cap(model, 10e-12, -20e-12).c_bbnet
    assert c[1, 5] == pytest.approx(-15e-12, rel=1e-9, abs=0) and c[5, 1] == pytest.approx(-15e-12, rel=1e-9, abs=0)
    assert c[5].sum() == pytest.approx(80e-12, rel=1e-9, abs=0) and c[1].sum() == pytest.approx(40e-12, rel=1e-9, abs=0)
