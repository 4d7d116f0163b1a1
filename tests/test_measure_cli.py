"""The shared command line: folder and LO frequency must be given and sane, reasons are one line."""
import pytest


def test_no_folder(measure):
    code, fig, err = measure("loop")
    assert code == 1 and fig == {} and "SIGNOFF_DIR" in err and err.count("\n") == 1


def test_folder_from_env(tmp_path, measure, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "nowhere"))
    code, fig, err = measure("loop")
    assert code == 1 and fig == {} and "does not exist" in err


@pytest.mark.parametrize("flo", ["abc", "nan", "inf", "-1e9", "0"])
def test_bad_flo_is_not_replaced_by_the_default(tmp_path, measure, monkeypatch, flo):
    monkeypatch.setenv("SIGNOFF_FLO", flo)
    code, fig, err = measure("lo", "--dir", tmp_path)
    assert code == 1 and fig == {} and "LO frequency" in err


def test_bad_option_is_one_line(tmp_path, measure):
    code, fig, err = measure("tone", "--dir", tmp_path, "--tones", "rej")
    assert code == 1 and fig == {} and err.count("\n") == 1 and "bad arguments" in err
