"""Known answers for measure.lo: duty, skew, start and the worst over banks and records."""
import numpy as np
import pytest
from conftest import write_dat

T = 1e-9                    # f_LO = 1 GHz
EDGE = 20e-12               # linear edges, centred on the crossing times


def lo_record(periods=30, late=None, swapped=0, wide=0, t_lo=5e-9, vdd=1.8):
    """lo_*.dat columns: vdd ramps 0 -> vdd in 2 ns (t90 = 1.8 ns); from t_lo, gate k of each bank
    pulses from m T + k T/4 for T/4; late = {gate: s} delays that gate's rising edge only; in the
    first `swapped` periods paths 1 and 2 trade places (out of order); in the first `wide` periods
    each pulse lasts 0.3 T."""
    late = late or {}
    corners = {}
    for bank in ("gl", "gr"):
        for k in range(4):
            gate = f"{bank}{k}"
            pts = [(0.0, 0.0)]
            for m in range(periods):
                slot = {1: 2, 2: 1}.get(k, k) if m < swapped else k
                rise = t_lo + m * T + slot * T / 4 + late.get(gate, 0.0)
                fall = t_lo + m * T + slot * T / 4 + (0.3 if m < wide else 0.25) * T
                pts += [(rise - EDGE / 2, 0), (rise + EDGE / 2, vdd),
                        (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0)]
            corners[gate] = np.array(pts)
    t_end = t_lo + periods * T + 0.5 * T
    corners["vdd"] = np.array([(0.0, 0.0), (2e-9, vdd)])
    t = np.concatenate([c[:, 0] for c in corners.values()] + [np.arange(0, t_end, 10e-12), [t_end]])
    t = np.unique(np.round(t, 14))                                      # distinct in %.8e
    cols = {"time": t, "vdd": np.interp(t, *corners["vdd"].T)}
    for gate in [f"g{b}{k}" for b in "lr" for k in range(4)]:
        cols[gate] = np.interp(t, *corners[gate].T)
    return cols


def test_late_output_gate(tmp_path, measure):
    write_dat(tmp_path / "lo_a.dat", lo_record(late={"gr2": 15e-12}))
    code, fig, _ = measure("lo", "--dir", tmp_path)
    assert code == 0
    assert fig["duty_spread_pct"] == pytest.approx(1.5, abs=0.02)
    assert fig["lo_a_duty_gr2_pct"] == pytest.approx(23.5, abs=0.02)
    assert fig["skew_ps"] == pytest.approx(15 * 7 / 8, abs=0.2)        # about the mean of eight
    assert fig["start_ns"] == pytest.approx(5 - 1.8, abs=0.01)


def test_clean_lo_reads_zero(tmp_path, measure):
    write_dat(tmp_path / "lo_a.dat", lo_record())
    code, fig, _ = measure("lo", "--dir", tmp_path)
    assert code == 0 and fig["skew_ps"] < 0.05 and fig["duty_spread_pct"] < 0.01
    assert fig["lo_a_duty_gl0_pct"] == pytest.approx(25.0, abs=0.01)


@pytest.mark.parametrize("gl, gr", [(5e-12, 15e-12), (15e-12, 5e-12)])
def test_worse_bank_either_order(tmp_path, measure, gl, gr):
    write_dat(tmp_path / "lo_a.dat", lo_record(late={"gl1": gl, "gr3": gr}))
    code, fig, _ = measure("lo", "--dir", tmp_path)
    assert code == 0 and fig["duty_spread_pct"] == pytest.approx(1.5, abs=0.02)
    assert fig["lo_a_duty_spread_pct"] == pytest.approx(1.5, abs=0.02)
    assert fig["skew_ps"] == pytest.approx(15 - 20 / 8, abs=0.2)


@pytest.mark.parametrize("order", [("lo_a.dat", "lo_b.dat"), ("lo_b.dat", "lo_a.dat")])
def test_worst_file_either_order(tmp_path, measure, order):
    write_dat(tmp_path / order[0], lo_record(late={"gr2": 15e-12}))
    write_dat(tmp_path / order[1], lo_record(late={"gl0": 5e-12}, swapped=3))
    code, fig, _ = measure("lo", "--dir", tmp_path)
    assert code == 0
    assert fig["skew_ps"] == pytest.approx(15 * 7 / 8, abs=0.2)
    assert fig["duty_spread_pct"] == pytest.approx(1.5, abs=0.02)
    assert fig["start_ns"] == pytest.approx(5 + 3 - 1.8, abs=0.01)     # first 3 periods out of order


@pytest.mark.parametrize("later", ["lo_a", "start_b"])
def test_start_records_give_start_only(tmp_path, measure, later):
    swaps = {"lo_a": 6, "start_b": 3} if later == "lo_a" else {"lo_a": 3, "start_b": 6}
    write_dat(tmp_path / "lo_a.dat", lo_record(late={"gr2": 15e-12}, swapped=swaps["lo_a"]))
    write_dat(tmp_path / "start_b.dat", lo_record(late={"gl1": 40e-12}, swapped=swaps["start_b"]))
    code, fig, _ = measure("lo", "--dir", tmp_path)
    assert code == 0
    assert fig["start_ns"] == pytest.approx(5 + 6 - 1.8, abs=0.01)     # the later of the two
    assert fig["lo_a_start_ns"] == pytest.approx(5 + swaps["lo_a"] - 1.8, abs=0.01)
    assert fig["start_b_ns"] == pytest.approx(5 + swaps["start_b"] - 1.8, abs=0.01)
    assert fig["duty_spread_pct"] == pytest.approx(1.5, abs=0.02)     # lo_a's balance, not start_b's 4 %
    assert fig["skew_ps"] == pytest.approx(15 * 7 / 8, abs=0.2)
    assert [name for name in fig if name.startswith("start_b")] == ["start_b_ns"]


def test_start_record_alone_or_bad(tmp_path, measure):
    write_dat(tmp_path / "start_b.dat", lo_record())
    code, fig, err = measure("lo", "--dir", tmp_path)
    assert code == 1 and fig == {} and "lo_*.dat" in err
    write_dat(tmp_path / "lo_a.dat", lo_record())
    write_dat(tmp_path / "start_b.dat", lo_record(periods=12, swapped=8))
    code, fig, err = measure("lo", "--dir", tmp_path)
    assert code == 1 and fig == {} and "start_b.dat" in err and "good LO periods" in err
    cols = lo_record()
    del cols["gr3"]
    write_dat(tmp_path / "start_b.dat", cols)
    code, fig, err = measure("lo", "--dir", tmp_path)
    assert code == 1 and fig == {} and "gr3" in err


@pytest.mark.parametrize("bad", [{"swapped": 4}, {"wide": 4}])
def test_start_after_bad_periods(tmp_path, measure, bad):
    write_dat(tmp_path / "lo_a.dat", lo_record(**bad))
    code, fig, _ = measure("lo", "--dir", tmp_path)
    assert code == 0 and fig["start_ns"] == pytest.approx(5 + 4 - 1.8, abs=0.01)


def test_never_starts_or_too_few_periods(tmp_path, measure):
    write_dat(tmp_path / "lo_a.dat", lo_record(swapped=30))
    code, fig, err = measure("lo", "--dir", tmp_path)
    assert code == 1 and fig == {} and "never starts" in err
    write_dat(tmp_path / "lo_a.dat", lo_record(periods=12, swapped=8))
    code, fig, err = measure("lo", "--dir", tmp_path)
    assert code == 1 and fig == {} and "good LO periods" in err


def test_stuck_gate_is_not_a_start(tmp_path, measure):
    cols = lo_record()
    cols["gr1"] = np.where(cols["time"] > 20e-9, 1.8, cols["gr1"])     # gr1 stuck high from 20 ns
    write_dat(tmp_path / "lo_a.dat", cols)
    code, fig, err = measure("lo", "--dir", tmp_path)
    assert code == 1 and fig == {} and "never starts" in err


def test_no_files(tmp_path, measure):
    code, fig, err = measure("lo", "--dir", tmp_path)
    assert code == 1 and fig == {} and "lo_*.dat" in err
