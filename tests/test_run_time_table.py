"""Known answers for doc/run_time_table.py on run folders with set file times."""
import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run_time_table", ROOT / "doc" / "run_time_table.py")
run_time_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_time_table)

T0 = 1.8e9


def run_folder(root, rel, seconds, start="run.log.cmd"):
    folder = root / rel
    folder.mkdir(parents=True)
    for name, t in ((start, T0), ("run.sp", T0 - 1), ("post.log", T0 + seconds)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (t, t))
    return folder


def test_runs_and_minutes(tmp_path):
    root = tmp_path / "kulan_notch"
    run_folder(root, "spec/tone/tt", 300)
    run_folder(root, "spec/tone/tt_sample_1", 180)
    run_folder(root, "spec/lo/tt", 60)
    model = run_folder(root, "spec/model/tt", 30, start="command.log.cmd")
    (model / "gm").mkdir()
    late = model / "gm" / "gm.log"
    late.write_text("x\n")
    os.utime(late, (T0 + 420, T0 + 420))                        # a block folder's file ends the run
    found = run_time_table.runs([root])
    assert found[("kulan_notch", "tone")] == pytest.approx([300, 180])
    assert found[("kulan_notch", "model")] == pytest.approx([420])
    text = run_time_table.table(found)
    lines = text.splitlines()
    assert lines[2] == "| kulan_notch | tone | 2 | 4.00 | 8.0 |"       # the largest total first
    assert lines[3] == "| kulan_notch | model | 1 | 7.00 | 7.0 |"
    assert lines[-1] == "| all | | 4 | | 16.0 |"


def test_fault_runs_count_under_the_fault(tmp_path):
    root = tmp_path / "kulan_notch"
    run_folder(root, "spec/lo/tt", 60)
    run_folder(root, "faults/logic_retime_wrong_phase", 150)                 # the fault's wrapper: left out
    run_folder(root, "faults/logic_retime_wrong_phase/run/spec/lo/tt", 120)
    found = run_time_table.runs([root])
    assert found[("kulan_notch, fault logic_retime_wrong_phase", "lo")] == pytest.approx([120])
    assert found[("kulan_notch", "lo")] == pytest.approx([60])


def test_no_run_or_no_later_file_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(SystemExit):
        run_time_table.runs([tmp_path / "empty"])
    root = tmp_path / "kulan_notch"
    run_folder(root, "spec/tone/tt", -5)                             # every file older than the start
    with pytest.raises(SystemExit):
        run_time_table.runs([root])


def test_only_bench_runs_count(tmp_path):
    root = tmp_path / "lna_core"
    run_folder(root, "cells/lna_core", 60)                                   # extraction, not a bench run
    with pytest.raises(SystemExit):
        run_time_table.runs([root])
    run_folder(root, "spec/core/tt", 30)
    assert run_time_table.runs([root]) == {("lna_core", "core"): pytest.approx([30])}
