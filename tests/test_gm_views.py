"""model.gm_views: the drawn Gm against its schematic (subcircuit swap, leaves, gm_ms parsing, error sign)."""
import pytest

from model import blocks
from model import gm_views as gv
from model.blocks import BlockError

NETLIST = """* extracted
.subckt lna_gm IN OUT VGN VGP VBN VBP VDD VSS
X0 OUT gp VDD VBP sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=240
Cw0 IN OUT 2.5e-16
.ends
.subckt lna_core RFIN RFOUT
R1 RFIN RFOUT 1
.ends lna_core
"""

SCHEMATIC = """* lna_gm: the schematic
.subckt lna_gm IN OUT VGN VGP VBN VBP VDD VSS
XMN OUT GN VSS VBN sky130_fd_pr__nfet_01v8 w=400 l=0.2 nf=160 $ a comment
.ends lna_gm
"""


def test_swap_replaces_only_the_named_cell():
    out = gv.swap_subckt(NETLIST, "lna_gm", SCHEMATIC)
    assert "XMN OUT GN" in out and "X0 OUT gp" not in out and "Cw0" not in out
    assert ".subckt lna_core RFIN RFOUT\nR1 RFIN RFOUT 1\n.ends lna_core" in out
    assert out.startswith("* extracted\n.subckt lna_gm")
    assert gv.subckt(out, "lna_gm") == gv.subckt(SCHEMATIC, "lna_gm")


def test_subckt_needs_exactly_one_definition():
    with pytest.raises(BlockError, match="0 definitions"):
        gv.subckt(NETLIST, "lna_logen")
    with pytest.raises(BlockError, match="2 definitions"):
        gv.subckt(NETLIST + SCHEMATIC, "lna_gm")
    with pytest.raises(BlockError, match="0 definitions"):   # no .ends: not a definition
        gv.subckt(".subckt lna_gm IN OUT\nR1 IN OUT 1\n", "lna_gm")


def test_subckt_name_is_whole_word():
    text = ".subckt lna_gm_copy A B\nR1 A B 1\n.ends\n" + SCHEMATIC
    assert "XMN" in gv.subckt(text, "lna_gm")


def test_same_cell_ignores_comments_and_spacing_only():
    sch = gv.subckt(SCHEMATIC, "lna_gm")
    spaced = sch.replace("XMN OUT GN", "xmn  out   gn").replace("$ a comment", "") + "* trailing\n"
    assert gv.same_cell(sch, spaced)
    assert not gv.same_cell(sch, sch.replace("w=400", "w=200"))
    assert not gv.same_cell(gv.subckt(NETLIST, "lna_gm"), sch)


def test_with_leaves_appends_only_missing_cells(tmp_path):
    (tmp_path / "lna_dcloop.spice").write_text(".subckt lna_dcloop A\n.ends\n")
    (tmp_path / "lna_core.spice").write_text(".subckt lna_core X\n* the schematic\n.ends\n")
    out = gv.with_leaves(NETLIST, ["lna_dcloop", "lna_core"], cells=tmp_path)
    assert out.count(".subckt lna_dcloop") == 1 and out.count(".subckt lna_core") == 1
    assert "* the schematic" not in out
    with pytest.raises(FileNotFoundError):
        gv.with_leaves(NETLIST, ["lna_decap"], cells=tmp_path)


def test_gm_of_reads_the_one_value():
    log = "id_ma = 6.96\nvout_dc_mv = 6.01\ngm_ms = 1.073300e+02\ngloss_n_db = 0.53\n"
    assert gv.gm_of(log) == pytest.approx(107.33, rel=1e-9, abs=0)


@pytest.mark.parametrize("log, message", [
    ("id_ma = 6.96\n", "0 gm_ms lines"),
    ("gm_ms = 107.3\ngm_ms = 99.1\n", "2 gm_ms lines"),
    ("gm_ms = 1.07e+02x\n", "not a number"),
    ("gm_ms = nan\n", "positive"),
    ("gm_ms = -107.3\n", "positive"),
    ("gm_ms = 0\n", "positive"),
])
def test_gm_of_fails_on_bad_logs(log, message):
    with pytest.raises(BlockError, match=message):
        gv.gm_of(log)


def test_error_sign_and_size():
    # less gm drawn reads negative; 3 % off reads 3, not 0.03 or 6
    assert gv.error_pct(97.0, 100.0) == pytest.approx(-3.0, rel=1e-12, abs=0)
    assert gv.error_pct(100.0, 97.0) == pytest.approx(3.0927835, rel=1e-6, abs=0)
    assert gv.error_pct(104.09, 105.46) == pytest.approx(-1.2991, rel=1e-4, abs=0)


def test_simulate_checks_the_temperature(tmp_path, monkeypatch):
    # Corner.simulate, which gm_views runs each view through, holds the log to the corner's temperature
    (tmp_path / "h.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "deck.sp").write_text("title\n.lib x tt\n.include ../cells/lna_gm.spice\n.end\n")
    corner = blocks.Corner({"SIGNOFF_HEADER": str(tmp_path / "h.spice"), "SIGNOFF_NETLIST": str(tmp_path / "n.spice"),
                            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_TEMP": "-40"})
    logs = {"at the corner": "Doing analysis at TEMP = -40.000000 and TNOM = 27\ngm_ms = 107.3\n",
            "another": "Doing analysis at TEMP = 27.000000 and TNOM = 27\n",
            "two": "Doing analysis at TEMP = -40.0 and TNOM = 27\nDoing analysis at TEMP = 27.0 and TNOM = 27\n"}
    seen = {}
    def fake_run(text, folder, name, outputs=()):
        seen["text"] = text
        return logs[seen["which"]]
    monkeypatch.setattr(blocks, "run", fake_run)
    seen["which"] = "at the corner"
    _, log, temp = corner.simulate("gm", "drawn", (), source=tmp_path / "deck.sp", netlist=tmp_path / "other.spice")
    assert temp == -40.0 and gv.gm_of(log) == pytest.approx(107.3, rel=1e-12, abs=0)
    assert f".include {tmp_path / 'other.spice'}" in seen["text"] and "n.spice" not in seen["text"]
    seen["which"] = "another"
    with pytest.raises(BlockError, match="the corner is at -40"):
        corner.simulate("gm", "drawn", (), source=tmp_path / "deck.sp")
    seen["which"] = "two"
    with pytest.raises(BlockError, match="2 analysis temperatures"):
        corner.simulate("gm", "drawn", (), source=tmp_path / "deck.sp")


def test_main_fails_outside_signoff(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert gv.main() == 1
    assert "not under signoff" in capsys.readouterr().err


def test_main_refuses_a_schematic_netlist(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((gv.ROOT / "cells" / "lna_gm.spice").read_text())
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert gv.main() == 1
    assert "is its schematic" in capsys.readouterr().err
