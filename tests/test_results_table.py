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
    views = {"tone": "extracted", "band": "none"}
    lines = rt.table(ROWS, rt.values(run), views).splitlines()
    assert lines[2] == "| gain | tone.gain_db | >= 5 dB | 8.25 | 4.9 |  |  |  | extracted | missed at ss_hot |"
    assert lines[3] == "| band | band.gain_db | >= 5 dB | 8.8 / 7.9 |  |  |  |  | none | met |"
    assert lines[4] == "| spread | lo.duty_spread_pct | <= 1 % |  |  |  |  | 0.3..1.2 (2 samples) |  | missed at tt mismatch |"
    assert lines[5].endswith("| not measured |")


def bench_runs(tmp_path, bench, texts):
    """spec/<bench>/<corner>/cells.spice with the given texts, one run folder each."""
    for k, text in enumerate(texts):
        folder = tmp_path / "spec" / bench / f"corner_{k}"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(text)


EXTRACTED = "* The cells of bench lo\n* lna_core, extracted by the project\n* lna_core\n.subckt lna_core A B\n.ends\n"
SCHEMATIC = "* The cells of bench lo\n* lna_core\n.subckt lna_core A B\n.ends\n"
NONE = "* The cells of bench gm\n* lna_gm\n.subckt lna_gm A B\n.ends\n"


def test_core_view_from_the_run(tmp_path):
    bench_runs(tmp_path, "tone", [EXTRACTED, EXTRACTED])
    bench_runs(tmp_path, "lo", [SCHEMATIC])
    bench_runs(tmp_path, "gm", [NONE, NONE])
    assert rt.core_views(tmp_path) == {"gm": "none", "lo": "schematic", "tone": "extracted"}


@pytest.mark.parametrize("texts", [[EXTRACTED, SCHEMATIC], [SCHEMATIC, EXTRACTED], [NONE, EXTRACTED]])
def test_core_view_mixed_runs_fail(tmp_path, texts):
    bench_runs(tmp_path, "tone", texts)
    with pytest.raises(SystemExit):
        rt.core_views(tmp_path)


def test_core_view_missing_netlist_fails(tmp_path):
    bench_runs(tmp_path, "tone", [EXTRACTED])
    (tmp_path / "spec" / "tone" / "corner_1").mkdir()
    with pytest.raises(SystemExit):
        rt.core_views(tmp_path)


@pytest.mark.parametrize("text", ["gain,tt,eight,dB,schematic\n", "gain,tt,nan,dB,schematic\n"])
def test_garbled_value_fails(tmp_path, text):
    with pytest.raises(SystemExit):
        rt.values(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        rt.values(tmp_path)


def test_both_drawn_leaves_are_read(tmp_path):
    gm_ext = "* The cells of bench tone\n* lna_gm, extracted by the project\n* lna_gm\n.subckt lna_gm A B\n.ends\n"
    bench_runs(tmp_path, "tone", [gm_ext + EXTRACTED, EXTRACTED + gm_ext])
    bench_runs(tmp_path, "gm", [gm_ext])
    bench_runs(tmp_path, "lo", [SCHEMATIC])
    assert rt.core_views(tmp_path, rt.LEAVES) == {"gm": "none / extracted", "lo": "schematic / none",
                                                   "tone": "extracted / extracted"}
    head = rt.table([], {}, {}, rt.LEAVES).splitlines()[0]
    assert head.endswith("| lna_core / lna_gm | status |")


def test_one_leaf_in_two_views_fails(tmp_path):
    gm_ext = "* lna_gm, extracted by the project\n.subckt lna_gm A B\n.ends\n"
    gm_sch = "* lna_gm\n.subckt lna_gm A B\n.ends\n"
    bench_runs(tmp_path, "tone", [EXTRACTED + gm_ext, EXTRACTED + gm_sch])
    with pytest.raises(SystemExit):
        rt.core_views(tmp_path, rt.LEAVES)
