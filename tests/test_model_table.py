"""doc/model_table.py: known logs into known lines; a missing, garbled or incomplete log fails."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_table", ROOT / "doc" / "model_table.py")
mt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mt)


def write_logs(tmp_path, per_corner):
    for corner, text in per_corner.items():
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return tmp_path


def full_log(gain):
    lines = [f"{name} = {gain + k * 0.5}" for k, (_, name, _) in enumerate(mt.LINES)]
    return "ngspice finished\n" + "\n".join(lines) + "\nmodel: NF is a .noise estimate\n"


def test_known_table(tmp_path):
    run = write_logs(tmp_path, {c: full_log(g) for c, g in zip(mt.CORNERS, (6.0, 7.0, 8.0, 9.0))})
    lines = mt.table(run).splitlines()
    assert lines[0].startswith("| figure | unit | tt | ss_hot")
    assert lines[2] == "| gain at f_LO+5 MHz, model | dB | 6 | 7 | 8 | 9 |"
    assert lines[3] == "| gain at f_LO+5 MHz, transistors | dB | 6.5 | 7.5 | 8.5 | 9.5 |"


def test_missing_log_fails(tmp_path):
    run = write_logs(tmp_path, {c: full_log(6.0) for c in mt.CORNERS[:3]})
    with pytest.raises(SystemExit):
        mt.table(run)


@pytest.mark.parametrize("bad", ["nf_db = fast\n", "nf_db = nan\n", "nf_db = 3\nnf_db = 4\n"])
def test_garbled_log_fails(tmp_path, bad):
    (tmp_path / "command.log").write_text(bad)
    with pytest.raises(SystemExit):
        mt.figures(tmp_path / "command.log")


def test_missing_figure_fails(tmp_path):
    text = full_log(6.0).replace("nf_db", "nf_xx")
    run = write_logs(tmp_path, {c: text for c in mt.CORNERS})
    with pytest.raises(SystemExit):
        mt.table(run)
