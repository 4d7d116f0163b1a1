"""Known answers for measure.tone, band, block and swc on synthetic records."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import write_dat

ROOT = Path(__file__).resolve().parents[1]
A = 6.32e-3                                   # -40 dBm available: EMF amplitude of the 50 ohm source


@pytest.fixture(autouse=True)
def offsets(tmp_path):
    """The tone offsets that a deck writes beside its record (tones.txt), as the tone deck's."""
    path = tmp_path / "tones.txt"
    path.write_text("foff_sig = 5E+06\nfoff_rej = -4E+07\n")
    return path


def record(flo=0.9e9, g_sig=1.0, g_rej=0.1, z=50.0, iport_sign=1, dc_out=0.012, ramp=0.0,
           ramp_col="dc_bbr3", t_end=300e-9, rej=True, ramps=None, f_rej_offset=-40e6, lo_out=None,
           lo_load=None, step=8e-12):
    """A tone.dat record: a resistive port z, load = gain x available voltage at each tone, bias
    probes with baseband tones (5 and 40 MHz) and RF ripple, and linear ramps over the window
    (`ramp` volts on `ramp_col`, or {column: volts}). lo_out {k: amperes}: a current at k flo that the
    IP sends out into the source (iport, which flows into the port, goes negative); lo_load {k: volts}:
    a voltage at k flo across the load. Time steps are uniform on 0.5-1.5 x `step`."""
    rng = np.random.default_rng(7)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(step / 2, 1.5 * step, int(t_end / step) + 10))))
    t = t[t <= t_end]
    t[-1] = t_end
    fs, fr = flo + 5e6, flo + f_rej_offset
    sig = A * np.cos(2 * np.pi * fs * t + 0.3)
    rjt = A * np.cos(2 * np.pi * fr * t + 1.1) if rej else 0 * t
    src = sig + rjt
    cols = {"time": t, "src": src, "port": src * z / (z + 50), "iport": iport_sign * src / (z + 50),
            "load": g_sig * sig / 2 + g_rej * np.roll(rjt, 3) / 2, "vsw": 0.35 + 0 * t}
    for k, name in enumerate(["dc_rfin", "dc_rfout"] + [f"dc_bb{s}{k}" for s in "lr" for k in range(4)]):
        bb = 5e-3 * np.sin(2 * np.pi * 5e6 * t + k) + 3e-3 * np.cos(2 * np.pi * 40e6 * t + k)
        cols[name] = 0.5 + bb + 0.02 * np.cos(2 * np.pi * fs * t + k)
    cols["dc_rfout"] += 0.35 + dc_out - 0.5
    for k, amps in (lo_out or {}).items():
        cols["iport"] = cols["iport"] - amps * np.cos(2 * np.pi * k * flo * t + 0.2 * k)
    for k, volts in (lo_load or {}).items():
        cols["load"] = cols["load"] + volts * np.sin(2 * np.pi * k * flo * t)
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
    assert code == 0 and "rej_db" not in fig
    assert {"gain_db", "s11_db", "dc_out_mv", "drift_mv", "lo_emission_dbm"} <= set(fig)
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


def test_offsets_come_from_the_deck(tmp_path, measure, offsets):
    write_dat(tmp_path / "tone.dat", record(g_rej=0.05, f_rej_offset=-45e6))
    code, fig, _ = measure("tone", "--dir", tmp_path)                  # the file says -40 MHz: no tone
    assert code == 1 and fig == {}
    offsets.write_text("foff_sig = 5E+06\nfoff_rej = -4.5E+07\n")
    code, fig, _ = measure("tone", "--dir", tmp_path)
    assert code == 0 and fig["rej_db"] == pytest.approx(26.02, abs=0.05)


@pytest.mark.parametrize("text", [None, "foff_sig = 5E+06\n", "foff_sig = 5E+06\nfoff_rej = \n",
                                  "foff_sig = 5E+06\nfoff_rej = -4E+07\nfoff_rej = -4E+07\n",
                                  "foff_sig 5E+06\nfoff_rej = -4E+07\n"])
def test_offsets_missing_or_garbled_fail(tmp_path, measure, offsets, text):
    write_dat(tmp_path / "tone.dat", record())
    if text is None:
        offsets.unlink()
    else:
        offsets.write_text(text)
    code, fig, err = measure("tone", "--dir", tmp_path)
    assert code == 1 and fig == {} and "tones.txt" in err


def test_emission_known_powers(tmp_path, measure):
    # 2 mA into 50 ohm: 25 ohm x 4e-6 A^2 = 0.1 mW = -10 dBm; 1 mA: -16.02 dBm; 0.1 V on 50 ohm: -10 dBm
    write_dat(tmp_path / "tone.dat", record(lo_out={1: 0.5e-3, 4: 2e-3, 8: 1e-3}, lo_load={4: 0.1}, step=2e-12))
    code, fig, _ = measure("tone", "--dir", tmp_path)
    assert code == 0
    assert fig["emis_src_h4_dbm"] == pytest.approx(-10.0, abs=0.05)
    assert fig["emis_src_h8_dbm"] == pytest.approx(-16.02, abs=0.05)
    assert fig["lo_emission_flo_dbm"] == pytest.approx(-22.04, abs=0.05)
    assert fig["lo_emission_dbm"] == pytest.approx(-10.0, abs=0.05) and fig["lo_emission_h"] == 4
    assert fig["emis_load_h4_dbm"] == pytest.approx(-10.0, abs=0.05)
    assert fig["load_emission_dbm"] == pytest.approx(-10.0, abs=0.05)
    assert fig["emis_src_h3_dbm"] < -100
    assert max(int(n[len("emis_src_h"):-len("_dbm")]) for n in fig if n.startswith("emis_src_h")) == 14


@pytest.mark.parametrize("lo_out, worst, k", [({2: 1e-3, 12: 2e-3}, -10.0, 12), ({2: 2e-3, 12: 1e-3}, -10.0, 2)])
def test_emission_worst_harmonic_either_order(tmp_path, measure, lo_out, worst, k):
    write_dat(tmp_path / "tone.dat", record(lo_out={1: 4e-3, **lo_out}, step=2e-12))   # f_LO itself is not in the worst
    code, fig, _ = measure("tone", "--dir", tmp_path)
    assert code == 0 and fig["lo_emission_dbm"] == pytest.approx(worst, abs=0.05) and fig["lo_emission_h"] == k
    assert fig["lo_emission_flo_dbm"] == pytest.approx(-3.98, abs=0.05)


def test_emission_harmonics_follow_flo(tmp_path, measure):
    write_dat(tmp_path / "tone.dat", record(flo=0.7e9, lo_out={18: 2e-3}, step=2e-12))    # 12.6 GHz, the last one
    code, fig, _ = measure("tone", "--dir", tmp_path, "--flo", "0.7e9")
    assert code == 0 and fig["lo_emission_dbm"] == pytest.approx(-10.0, abs=0.1) and fig["lo_emission_h"] == 18
    assert "emis_src_h19_dbm" not in fig
