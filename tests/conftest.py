"""Shared helpers for the measure tests: write wrdata files, run a measure CLI in-process."""
import importlib
import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # a shared machine: no BLAS thread pool

import numpy as np  # noqa: E402
import pytest  # noqa: E402


def write_dat(path, columns):
    """Write {name: array} as an ngspice wrdata file (header of names, rows of %.8e numbers), and a clean
    ngspice log (run.log, no fallback of the operating point) beside it unless one is there."""
    names = list(columns)
    data = np.column_stack([np.atleast_1d(np.asarray(columns[n], dtype=float)) for n in names])
    with open(path, "w") as f:
        f.write(" ".join(f"{n:<15}" for n in names) + "\n")
        np.savetxt(f, data, fmt="% .8e")
    log = path.parent / "run.log"          # the whole-LNA CLIs read ngspice's log beside the data
    if not log.exists():
        log.write_text("Initial Transient Solution\n")
    return path


@pytest.fixture
def measure(capsys):
    """measure(module, *argv) -> (exit code, {figure: value}, stderr) of `python3 -m measure.<module>`."""
    def run(module, *argv):
        code = importlib.import_module(f"measure.{module}").main([str(a) for a in argv])
        out, err = capsys.readouterr()
        figures = {}
        for line in out.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return code, figures, err
    return run


@pytest.fixture(autouse=True)
def _clean_env(monkeypatch):
    """No test sees the caller's SIGNOFF_DIR or SIGNOFF_FLO."""
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_FLO", raising=False)
