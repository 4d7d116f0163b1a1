"""Known answers for measure.tone, band, block and swc on synthetic records."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import write_dat

ROOT = Path(__file__).resolve().parents[1]
A = 6.32e-3                                   # -40 dBm available: EMF amplitude of the 50 ohm source


def record(flo=0.9e9, g_sig=1.0, g_rej=0.1, z=50.0, iport_sign=1, dc_out=0.012, ramp=0.0,
           ramp_col="dc_bbr3", t_end=300e-9, rej=True, ramps=None):
    """A tone.dat record: a resistive port z, load = gain x available voltage at each tone, bias
    probes with baseband tones (5 and 40 MHz) and RF ripple, and linear ramps over the window
    (`ramp` volts on `ramp_col`, or {column: volts})."""
    rng = np.random.default_rng(7)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(4e-12, 12e-12, int(t_end / 8e-12) + 10))))
    t = t[t <= t_end]
    t[-1] = t_end
    fs, fr = flo + 5e6, flo - 40e6
    sig = A * np.cos(2 * np.pi * fs * t + 0.3)
    rjt = A * np.cos(2 * np.pi * fr * t + 1.1) if rej else 0 * t
    src = sig + rjt
    cols = {"time": t, "src": src, "port": src * z / (z + 50), "iport": iport_sign * src / (z + 50),
            "load": g_sig * sig / 2 + g_rej * np.roll(rjt, 3) / 2, "vsw": 0.35 + 0 * t}
    for k, name in enumerate(["dc_rfin", "dc_rfout"] + [f"dc_bb{s}{k}" for s in "lr" for k in range(4)]):
        bb = 5e-3 * np.sin(2 * np.pi * 5e6 * t + k) + 3e-3 * np.cos(2 * np.pi * 40e6 * t + k)
        cols[name] = 0.5 + bb + 0.02 * np.cos(2 * np.pi * fs * t + k)
    cols["dc_rfout"] += 0.35 + dc_out - 0.5
    for col, volts in (ramps or {ramp_col: ramp}).items():
        cols[col] = cols[col] + volts * (t - 100e-9) / 200e-9
    return cols


def test_gain_0db_and_6db(tmp_path, measure):
    write_dat(tmp_path / "tone.dat", record(g_sig=1.0))
    code, fig, _ = measure("tone", "--dir", tmp_path)
    assert code == 0 and fig["gain_db"] == pytest.approx(0.0, abs=0.02)
    write_dat(tmp_path / "tone.dat", record(g_sig=2.0))
    code, fig, _ = measure("tone", "--dir", tmp_path)
    assert code == 0 and fig["gain_db"] == pytest.approx(6.02, abs=0.02)


def test_rejection_known(tmp_path, measure):
    write_dat(tmp_path / "tone.dat", record(g_sig=2.0, g_rej=0.05))     # 6.02 dB - (-26.02 dB)
    code, fig, _ = measure("tone", "--dir", tmp_path)
    assert code == 0 and fig["rej_db"] == pytest.approx(32.04, abs=0.05)


@pytest.mark.parametrize("z", [100.0, 25.0])
def test_s11_known_reflection(tmp_path, measure, z):
    write_dat(tmp_path / "tone.dat", record(z=z))
    code, fig, _ = measure("tone", "--dir", tmp_path)
    assert code == 0 and fig["s11_db"] == pytest.approx(-9.54, abs=0.02)


def test_s11_sign_of_iport_matters(tmp_path, measure):
    write_dat(tmp_path / "tone.dat", record(z=100.0, iport_sign=-1))
    code, fig, _ = measure("tone", "--dir", tmp_path)
    assert code == 0 and fig["s11_db"] == pytest.approx(+9.54, abs=0.02)


@pytest.mark.parametrize("offset", [0.012, -0.012])
def test_dc_out_signed(tmp_path, measure, offset):
    write_dat(tmp_path / "tone.dat", record(dc_out=offset))
    code, fig, _ = measure("tone", "--dir", tmp_path)
    assert code == 0 and fig["dc_out_mv"] == pytest.approx(1e3 * offset, abs=0.05)


@pytest.mark.parametrize("col", ["dc_rfin", "dc_bbr3"])
def test_drift_fails_at_6mv_passes_at_3mv(tmp_path, measure, col):
    write_dat(tmp_path / "tone.dat", record(ramp=6e-3, ramp_col=col))
    code, fig, err = measure("tone", "--dir", tmp_path)
    assert code == 1 and fig["drift_mv"] == pytest.approx(6.0, abs=0.3) and "drift" in err
    write_dat(tmp_path / "tone.dat", record(ramp=-3e-3, ramp_col=col))
    code, fig, _ = measure("tone", "--dir", tmp_path)
    assert code == 0 and fig["drift_mv"] == pytest.approx(3.0, abs=0.3)


@pytest.mark.parametrize("ramps", [{"dc_rfin": 6e-3, "dc_bbl2": 3e-3}, {"dc_rfin": 3e-3, "dc_bbl2": -6e-3}])
def test_drift_is_the_largest_column(tmp_path, measure, ramps):
    write_dat(tmp_path / "tone.dat", record(ramps=ramps))
    code, fig, _ = measure("tone", "--dir", tmp_path)
    assert code == 1 and fig["drift_mv"] == pytest.approx(6.0, abs=0.3)


def test_blocker_on_a_probe_is_not_drift(tmp_path, measure):
    cols = record()
    cols["dc_rfin"] += 0.2 * np.cos(2 * np.pi * 0.86e9 * cols["time"] + 0.8)   # -5 dBm at the port
    write_dat(tmp_path / "tone.dat", cols)
    code, fig, _ = measure("tone", "--dir", tmp_path)
    assert code == 0 and fig["drift_mv"] < 0.1


def test_single_tone_option(tmp_path, measure):
    write_dat(tmp_path / "tone.dat", record(rej=False, g_sig=2.0))
    code, fig, _ = measure("tone", "--dir", tmp_path, "--tones", "sig")
    assert code == 0 and set(fig) == {"gain_db", "s11_db", "dc_out_mv", "drift_mv"}
    assert fig["gain_db"] == pytest.approx(6.02, abs=0.02)
    code, fig, err = measure("tone", "--dir", tmp_path)               # no tone at f_rej
    assert code == 1 and fig == {} and "rejection" in err


def test_flo_from_env_and_option(tmp_path, measure, monkeypatch):
    write_dat(tmp_path / "tone.dat", record(flo=1.0e9, g_sig=2.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FLO", "1.0e9")
    assert measure("tone")[1]["gain_db"] == pytest.approx(6.02, abs=0.02)
    code, fig, err = measure("tone", "--flo", "0.9e9")                # wrong flo: no tone there
    assert code == 1 and fig == {}


def test_window_not_covered_or_not_coherent(tmp_path, measure):
    write_dat(tmp_path / "tone.dat", record(t_end=250e-9))
    code, fig, err = measure("tone", "--dir", tmp_path)
    assert code == 1 and fig == {} and "window" in err
    write_dat(tmp_path / "tone.dat", record())
    code, fig, err = measure("tone", "--dir", tmp_path, "--tw", "190e-9")   # 171.95 cycles
    assert code == 1 and fig == {} and "integer" in err


BAND_LOG = """Initial Transient Solution
band_ivdd           =  -1.10000e-02 from=  2.00000e-07 to=  4.00000e-07
band_ivddlo         =  -2.00000e-02 from=  2.00000e-07 to=  4.00000e-07
band_vdd            =  1.80000e+00 from=  2.00000e-07 to=  4.00000e-07
power_mw = 5.58000e+01
"""


def test_band_needs_flo(tmp_path, measure):
    (tmp_path / "run.log").write_text(BAND_LOG)
    write_dat(tmp_path / "band.dat", record(flo=0.7e9, rej=False, g_sig=2.0))
    code, fig, err = measure("band", "--dir", tmp_path)
    assert code == 1 and fig == {} and "LO frequency" in err
    code, fig, _ = measure("band", "--dir", tmp_path, "--flo", "0.7e9")
    assert code == 0 and set(fig) == {"gain_db", "s11_db", "dc_out_mv", "drift_mv", "power_gm_mw", "power_lo_mw"}
    assert fig["gain_db"] == pytest.approx(6.02, abs=0.02)


def test_band_power_split(tmp_path, measure):
    (tmp_path / "run.log").write_text(BAND_LOG)
    write_dat(tmp_path / "band.dat", record(flo=1.0e9, rej=False))
    code, fig, _ = measure("band", "--dir", tmp_path, "--flo", "1.0e9")
    assert code == 0
    assert fig["power_gm_mw"] == pytest.approx(19.8) and fig["power_lo_mw"] == pytest.approx(36.0)   # 11, 20 mA x 1.8 V
    assert fig["power_gm_mw"] + fig["power_lo_mw"] == pytest.approx(55.8)                           # the deck's power_mw


@pytest.mark.parametrize("spoil", [lambda s: s.replace("band_ivddlo ", "band_ivddlx "),
                                   lambda s: s.replace("1.80000e+00", "nan"),
                                   lambda s: s + "band_vdd = 1.8\n"])
def test_band_power_missing_or_garbled_measure_fails(tmp_path, measure, spoil):
    (tmp_path / "run.log").write_text(spoil(BAND_LOG))
    write_dat(tmp_path / "band.dat", record(flo=1.0e9, rej=False))
    code, fig, err = measure("band", "--dir", tmp_path, "--flo", "1.0e9")
    assert code == 1 and fig == {} and ("band_" in err)


@pytest.mark.parametrize("drifting", ["block_ref.dat", "block_blk.dat"])
def test_block_drop_and_drift_of_both(tmp_path, measure, drifting):
    write_dat(tmp_path / "block_ref.dat", record(rej=False, g_sig=2.0))
    write_dat(tmp_path / "block_blk.dat", record(g_sig=1.5))           # blocker at f_LO - 40 MHz
    code, fig, _ = measure("block", "--dir", tmp_path)
    assert code == 0 and fig["gain_drop_db"] == pytest.approx(2.499, abs=0.02)
    assert fig["gain_ref_db"] == pytest.approx(6.02, abs=0.02)
    write_dat(tmp_path / drifting, record(rej=drifting.endswith("blk.dat"), g_sig=2, ramp=6e-3))
    code, fig, err = measure("block", "--dir", tmp_path)
    assert code == 1 and max(fig["drift_ref_mv"], fig["drift_blk_mv"]) == pytest.approx(6, abs=0.3)


@pytest.mark.parametrize("lc, sc", [(0.03, 0.1), (0.1, 0.03)])
def test_swc_advantage_both_orders(tmp_path, measure, lc, sc):
    write_dat(tmp_path / "swc_lc.dat", record(g_rej=lc))
    write_dat(tmp_path / "swc_sc.dat", record(g_rej=sc))
    code, fig, _ = measure("swc", "--dir", tmp_path)
    assert code == 0 and fig["advantage_db"] == pytest.approx(20 * np.log10(sc / lc), abs=0.05)
    assert fig["rej_lc_db"] == pytest.approx(-20 * np.log10(lc), abs=0.05)


def test_cli_exit_code_and_one_line_reason(tmp_path):
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")   # a clean log, no tone.dat
    run = subprocess.run([sys.executable, "-m", "measure.tone", "--dir", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0 and run.stdout == "" and len(run.stderr.strip().splitlines()) == 1
    assert "tone.dat" in run.stderr


def test_operating_point_fallback_or_no_log_fails(tmp_path, measure):
    write_dat(tmp_path / "tone.dat", record(g_sig=2.0))
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    code, fig, err = measure("tone", "--dir", tmp_path)
    assert code == 1 and fig == {} and "transient" in err
    (tmp_path / "run.log").unlink()
    code, fig, err = measure("tone", "--dir", tmp_path)
    assert code == 1 and fig == {} and "run.log" in err
