"""doc/results_table.py: known rows into known table lines; a garbled or missing values file fails."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("results_table", ROOT / "doc" / "results_table.py")
rt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rt)

ROWS = [{"name": "gain", "figure": "tone.gain_db", "min": 5, "unit": "dB"},
        {"name": "band", "figure": "band.gain_db", "min": 5, "unit": "dB"},
        {"name": "spread", "figure": "lo.duty_spread_pct", "max": 1, "unit": "%"},
        {"name": "nf", "figure": "model.nf_db", "max": 8, "unit": "dB"}]


def write(tmp_path, text):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + text)
    return tmp_path


def test_known_table(tmp_path):
    run = write(tmp_path, "gain,tt,8.25,dB,schematic\ngain,ss_hot,4.9,dB,schematic\n"
                          "band,tt flo=700000000.0,8.8,dB,schematic\nband,tt flo=1000000000.0,7.9,dB,schematic\n"
                          "spread,tt sample 1,1.2,%,schematic\nspread,tt sample 2,0.3,%,schematic\n")
    lines = rt.table(ROWS, rt.values(run)).splitlines()
    assert lines[2] == "| gain | tone.gain_db | >= 5 dB | 8.25 | 4.9 |  |  |  | missed at ss_hot |"
    assert lines[3] == "| band | band.gain_db | >= 5 dB | 8.8 / 7.9 |  |  |  |  | met |"
    assert lines[4] == "| spread | lo.duty_spread_pct | <= 1 % |  |  |  |  | 0.3..1.2 (2 samples) | missed at tt mismatch |"
    assert lines[5].endswith("| not measured |")


@pytest.mark.parametrize("text", ["gain,tt,eight,dB,schematic\n", "gain,tt,nan,dB,schematic\n"])
def test_garbled_value_fails(tmp_path, text):
    with pytest.raises(SystemExit):
        rt.values(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        rt.values(tmp_path)
