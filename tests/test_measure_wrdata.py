"""The wrdata reader: hand-written faulty files in tests/cases must fail with a reason."""
from pathlib import Path

import pytest

from measure.wrdata import MeasureError, read

CASES = Path(__file__).parent / "cases"


def test_good_file_by_name():
    rec = read(CASES / "good.dat", ["vout", "vdd"])
    assert list(rec["vout"]) == [0.0, 0.2, 0.35] and rec["time"][-1] == 2e-6


@pytest.mark.parametrize("name, reason", [
    ("absent.dat", "cannot read"), ("empty.dat", "empty"),
    ("missing_column.dat", "'vout' missing"), ("garbled_token.dat", "non-numeric"),
    ("short_row.dat", "fields"), ("long_row.dat", "fields"), ("nan.dat", "nan"), ("inf.dat", "inf"),
    ("one_row.dat", "rows"), ("time_backwards.dat", "does not increase"),
    ("time_repeated.dat", "does not increase"), ("no_header.dat", "first column"),
    ("repeated_column.dat", "appears 2 times"),
])
def test_faulty_files_fail(name, reason):
    with pytest.raises(MeasureError, match=reason):
        read(CASES / name, ["vdd", "vout"])


def test_operating_point_row_count():
    rec = read(CASES / "ngspice" / "startup_op.dat", ["vout", "vsw"], axis=None, rows=1)
    assert rec["vout"][0] == pytest.approx(0.36)
    with pytest.raises(MeasureError, match="rows"):
        read(CASES / "good.dat", ["vout"], axis=None, rows=1)


def test_cli_fails_on_garbled_input(tmp_path, measure):
    (tmp_path / "startup_op.dat").write_text((CASES / "ngspice" / "startup_op.dat").read_text())
    (tmp_path / "startup.dat").write_text((CASES / "garbled_token.dat").read_text())
    code, fig, err = measure("startup", "--dir", tmp_path)
    assert code == 1 and fig == {} and err.count("\n") == 1 and "non-numeric" in err
