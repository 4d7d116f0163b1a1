"""model.blocks without ngspice: deck preparation, the readers on hand-made records in tests/cases/model,
the two-port and noise arithmetic, the transfer fit, and duty and skew of synthetic gate pulses."""
from pathlib import Path

import numpy as np
import pytest

from model import blocks
from model.blocks import BlockError

CASES = Path(__file__).parent / "cases" / "model"
NODES = ("a", "b", "c")
K4T27 = 4 * 1.380649e-23 * 300.15


# PREPARE_DECK

def test_prepare_deck(tmp_path):
    root = tmp_path / "benches" / "model"
    text = blocks.prepare_deck((CASES / "deck.sp").read_text(), CASES / "header.spice", "/run/cells.spice", root,
                               params={"vswv": 0.25}, devices={"XRB": "XRB VSW RFIN VSS res w=1 l=31"})
    lines = text.splitlines()
    assert lines[0] == "test deck: a hand-runnable model deck"
    assert lines[1] == f".include {CASES / 'header.spice'}"
    assert [l for l in lines if "cells" in l] == [".include /run/cells.spice"]
    assert f".include {tmp_path / 'benches' / 'package.inc'}" in lines
    assert ".param vswv = 0.25" in lines and "XRB VSW RFIN VSS res w=1 l=31" in lines
    assert not any("vdd=" in l.replace(" ", "") for l in lines)
    assert "V1 a 0 {vdd}" in lines and lines[-1] == ".end"


@pytest.mark.parametrize("edit, kw, reason", [
    (lambda t: t.replace(".lib /opt", "* .lib /opt"), {}, "0 .lib lines"),
    (lambda t: "\n".join(l for l in t.splitlines() if "cells/" not in l), {}, "no leaf cell and not the top"),
    (lambda t: t, {"params": {"flo": 1e9}}, "no .param flo"),
    (lambda t: t, {"devices": {"XCORE": "x"}}, "no instance xcore"),
])
def test_prepare_deck_fails(edit, kw, reason):
    with pytest.raises(BlockError, match=reason):
        blocks.prepare_deck(edit((CASES / "deck.sp").read_text()), CASES / "header.spice", "n", "/r", **kw)


def test_prepare_deck_of_the_top_cell(tmp_path):
    # a whole-LNA deck includes the top cell only: the leaves still come right after the header
    deck = "\n".join(l for l in (CASES / "deck.sp").read_text().splitlines() if "cells/" not in l)
    deck = deck.replace(".param vdd=1.8", ".param vdd=1.8\n.include ../cells/kulan_notch.spice")
    root = tmp_path / "benches"
    lines = blocks.prepare_deck(deck, CASES / "header.spice", "/run/cells.spice", root).splitlines()
    assert lines[1:3] == [f".include {CASES / 'header.spice'}", ".include /run/cells.spice"]
    assert f".include {tmp_path / 'cells' / 'kulan_notch.spice'}" in lines


def test_prepare_deck_needs_the_header_vdd(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(BlockError, match="no .param vdd"):
        blocks.prepare_deck((CASES / "deck.sp").read_text(), header, "n", "/r")


def test_bench_param_and_top_instance():
    assert blocks.bench_param("vswv") == pytest.approx(0.30)
    assert blocks.top_instance("XRB").split()[1:4] == ["VSW", "RFIN", "VSS"]
    with pytest.raises(BlockError, match="no no_such_param"):
        blocks.bench_param("no_such_param")


# RUN (ngspice's log judged without ngspice)

@pytest.mark.parametrize("line", ["Error: no such vector v(x)", "ERROR: unknown subckt", "doAnalyses: error: x",
                                  "Warning: singular matrix:  check node x", "Timestep too small",
                                  "Note: Transient op started"])
def test_error_lines(line):
    assert blocks._ERROR.search(line)


def test_clean_lines():
    for line in ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "No. of Data Rows : 1",
                 "vdd_deck = 1.8", "Note: Simulation executed from .control section"]:
        assert not blocks._ERROR.search(line)


# CAPACITANCE MATRIX

def test_admittance_matrix_known_capacitances():
    y = blocks.admittance_matrix([CASES / f"y_{n}.txt" for n in NODES], NODES, 100e6)
    c = y.imag / (2 * np.pi * 100e6)
    want = np.array([[3.0, -1.0, -0.5], [-1.0, 2.0, 0.0], [-0.5, 0.0, 1.0]]) * 1e-12
    assert np.allclose(c, want, rtol=1e-9, atol=1e-18)
    assert y[0, 0].real == pytest.approx(1e-6)


@pytest.mark.parametrize("name, reason", [("y_b_garbled.txt", "non-numeric"), ("y_b_missing.txt", "'im_c' missing"),
                                          ("y_empty.txt", "empty"), ("y_absent.txt", "cannot read")])
def test_admittance_matrix_faulty(name, reason):
    with pytest.raises(BlockError, match=reason):
        blocks.admittance_matrix([CASES / "y_a.txt", CASES / name, CASES / "y_c.txt"], NODES, 100e6)


def test_admittance_matrix_wrong_frequency():
    with pytest.raises(BlockError, match="not 1000000.0 Hz"):
        blocks.admittance_matrix([CASES / f"y_{n}.txt" for n in NODES], NODES, 1e6)


def test_not_reciprocal_fails():
    y = 1j * np.array([[3.0, -1.0], [-1.3, 2.0]])
    with pytest.raises(BlockError, match="not reciprocal"):
        blocks.check_symmetric(y)
    blocks.check_symmetric(1j * np.array([[3.0, -1.0], [-1.02, 2.0]]))


def test_path_caps():
    c = np.zeros((12, 12))
    for k in range(4):
        sh1, p, s, sh2 = (36 + k) * 1e-12, 40e-12, 5.5e-12, 100e-12
        c[k, k], c[k + 4, k + 4], c[k + 8, k + 8] = sh1 + p + s, s + sh2, sh1
        c[k, k + 8] = c[k + 8, k] = -sh1
        c[k, k + 4] = c[k + 4, k] = -s
    caps = blocks.path_caps(c)
    assert np.allclose(caps["c_sh1"], [36e-12, 37e-12, 38e-12, 39e-12])
    assert np.allclose(caps["c_p"], 40e-12) and np.allclose(caps["c_s"], 5.5e-12) and np.allclose(caps["c_sh2"], 100e-12)


# SWITCH CURVES

def test_switch_curves():
    sw = blocks.switch_curves(CASES / "core_sw.txt", 1.8, step=0.45)
    assert sw["r_on_l"] == pytest.approx(2.0) and sw["r_on_r"] == pytest.approx(4.0)
    assert list(sw["vg_l"]) == pytest.approx([0, 0.45, 0.9, 1.35, 1.8])


@pytest.mark.parametrize("name, reason", [("core_sw_garbled.txt", "non-numeric"), ("core_sw_missing.txt", "'g_r' missing"),
                                          ("core_sw_empty.txt", "empty")])
def test_switch_curves_faulty(name, reason):
    with pytest.raises(BlockError, match=reason):
        blocks.switch_curves(CASES / name, 1.8, step=0.45)


def test_switch_curves_wrong_rows():
    with pytest.raises(BlockError, match="rows"):
        blocks.switch_curves(CASES / "core_sw.txt", 1.8, step=0.01)


# GM: TWO-PORT, FIT, NOISE

def test_two_port_known_y():
    tp = blocks.two_port([CASES / "gm_ac1.txt", CASES / "gm_ac2.txt"], rows=2)
    want = np.array([[2 + 3j, -1 - 0.5j], [100 - 5j, 10 + 2j]]) * 1e-3
    assert np.allclose(tp["y"], want[None], rtol=1e-9, atol=1e-12)
    assert np.allclose(tp["h_gn"], 0.95 + 0.01j) and np.allclose(tp["h_gp"], 0.9 - 0.02j)


def test_two_port_missing_run():
    with pytest.raises(BlockError, match="empty"):
        blocks.two_port([CASES / "gm_ac1.txt", CASES / "y_empty.txt"], rows=2)


def test_transfer_fit():
    dv = np.arange(-0.4, 0.4001, 5e-3)
    i = 1e-4 + 0.11 * dv - 0.08 * dv ** 2 - 0.3 * dv ** 3
    i0, g1, g2, g3 = blocks.transfer_fit(dv, i, 50e-3)
    assert (i0, g1, g2, g3) == pytest.approx((1e-4, 0.11, -0.08, -0.3), rel=1e-6)


def test_noise_split_known_parts():
    out = blocks.noise_split(blocks.read_raw(CASES / "gm_noise_raw.txt", rows=2), 27.0, sense_ohm=1e-3)
    assert out["noise_rf_a2"] == pytest.approx([4e-23, 4e-23], rel=1e-9, abs=0)
    assert out["noise_bias_a2"] == pytest.approx([5e-24, 5e-24], rel=1e-9, abs=0)
    assert out["noise_d_a2"] == pytest.approx([3.1e-21, 3.1e-21], rel=1e-9, abs=0)
    assert out["noise_a2"] == pytest.approx([3.145e-21, 3.145e-21], rel=1e-9, abs=0)
    assert out["r_f_ohm"] == pytest.approx(K4T27 / 4e-23, rel=1e-6)


@pytest.mark.parametrize("name, reason", [("gm_noise_garbled_raw.txt", "not a number"),
                                          ("gm_noise_missing_raw.txt", "no frequency or onoise_spectrum"),
                                          ("gm_noise_empty_raw.txt", "not an ngspice rawfile")])
def test_noise_faulty(name, reason):
    with pytest.raises(BlockError, match=reason):
        blocks.noise_split(blocks.read_raw(CASES / name, rows=2), 27.0, sense_ohm=1e-3)


def test_noise_parts_must_add_up():
    rec = blocks.read_raw(CASES / "gm_noise_raw.txt", rows=2)
    rec["onoise_spectrum"] = 2 * rec["onoise_spectrum"]
    with pytest.raises(BlockError, match="add up"):
        blocks.noise_split(rec, 27.0, sense_ohm=1e-3)


def test_noise_raw_point_count():
    with pytest.raises(BlockError, match="2 points, 44 needed"):
        blocks.read_raw(CASES / "gm_noise_raw.txt", rows=44)


# LO: DUTY AND SKEW

T = 1e-9


def gate_record(duty, err, periods=8, edge=20e-12):
    """Trapezoid pulses 0..1.8 V: gate k rises (mid-edge) at p T + k T/4 + err[k] for pulse width duty[k] T."""
    t = np.arange(0, periods * T, 1e-12)
    rec = {"time": t, "vdd": np.full(t.size, 1.8)}
    for b in "lr":
        for k in range(4):
            v = np.zeros(t.size)
            for p in range(periods):
                r = p * T + k * T / 4 + err[k] + T / 8
                f = r + duty[k] * T
                v = np.maximum(v, np.clip(np.minimum((t - r) / edge + 0.5, (f - t) / edge + 0.5), 0, 1))
            rec[f"g{b}{k}"] = 1.8 * v
    return rec


@pytest.mark.parametrize("duty, err, skew", [
    ((0.24, 0.25, 0.23, 0.26), (1e-12, -3e-12, 0.5e-12, 1.5e-12), 3e-12),
    ((0.26, 0.23, 0.25, 0.24), (4e-12, -1e-12, -2e-12, -1e-12), 4e-12),
])
def test_duty_and_skew(tmp_path, duty, err, skew):
    from conftest import write_dat
    path = write_dat(tmp_path / "lo_gates.dat", gate_record(duty, err))
    out = blocks.gate_timing(path, 1 / T)
    for b in "lr":
        assert out[f"duty_{b}"] == pytest.approx(duty, abs=1e-4)
    assert out["duty_spread"] == pytest.approx(0.03, abs=1e-4)
    assert out["skew"] == pytest.approx(skew, abs=0.05e-12)


def test_gate_periods_resample_from_a_gl0_edge():
    out = blocks.gate_periods(gate_record((0.25,) * 4, (0, 0, 0, 0)), T)
    assert out["gl"].shape == (4, 2048) and out["t"][1] == pytest.approx(T / 1024)
    assert out["gl"][0][128 + 40] == pytest.approx(1.8) and out["gl"][0][128 - 40] == pytest.approx(0)


def test_gates_out_of_order_fail(tmp_path):
    from conftest import write_dat
    rec = gate_record((0.25,) * 4, (0, 0, 0, 0))
    rec["gl1"], rec["gl2"] = rec["gl2"], rec["gl1"]
    with pytest.raises(BlockError, match="never starts"):
        blocks.gate_timing(write_dat(tmp_path / "lo_gates.dat", rec), 1 / T)


def test_duty_out_of_range_fails(tmp_path):
    from conftest import write_dat
    rec = gate_record((0.25, 0.25, 0.29, 0.25), (0, 0, 0, 0))
    with pytest.raises(BlockError, match="never starts"):
        blocks.gate_timing(write_dat(tmp_path / "lo_gates.dat", rec), 1 / T)


def test_lo_record_missing_column(tmp_path):
    from conftest import write_dat
    rec = gate_record((0.25,) * 4, (0, 0, 0, 0), periods=1)
    del rec["gr3"]
    path = write_dat(tmp_path / "lo_gates.dat", rec)
    with pytest.raises(BlockError, match="'gr3' missing"):
        blocks.read_lo(path)


EXTRACTED_GM = """.subckt lna_gm IN OUT VGN VGP VBN VBP VDD VSS
X3 VSS VSS VSS sky130_fd_pr__res_high_po w=1 l=4.2
X21 IN OUT VSS sky130_fd_pr__res_high_po w=4 l=4.2
X27 gn VGN VSS sky130_fd_pr__res_high_po w=1 l=7.5
X132 gp VGP VSS sky130_fd_pr__res_high_po w=1 l=7.5
X26 IN gn sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends
"""


def test_resistor_roles_of_an_extraction_and_of_the_schematic():
    assert blocks.gm_resistor_roles(EXTRACTED_GM) == {"x21": "rf", "x27": "bias", "x132": "bias"}
    schematic = (Path(__file__).resolve().parents[1] / "cells" / "lna_gm.spice").read_text()
    assert blocks.gm_resistor_roles(schematic) == blocks.SCHEMATIC_ROLES


@pytest.mark.parametrize("text, reason", [(EXTRACTED_GM.replace("X21 IN OUT", "X21 IN VSS"), "no rf"),
                                          (EXTRACTED_GM.replace("gn VGN", "gn VSS").replace("gp VGP", "gp VSS"), "no bias"),
                                          ("* no cell here\n", "no .subckt lna_gm")])
def test_resistor_roles_fail(text, reason):
    with pytest.raises(BlockError, match=reason):
        blocks.gm_resistor_roles(text)


def test_noise_split_on_extracted_names():
    rec = blocks.read_raw(CASES / "gm_noise_raw.txt", rows=2)
    renamed = {k.replace(".xg.xrf.", ".xg.x21.").replace(".xg.xrn.", ".xg.x27.").replace(".xg.xrp.", ".xg.x132."): v
               for k, v in rec.items()}
    out = blocks.noise_split(renamed, 27.0, sense_ohm=1e-3, roles=blocks.gm_resistor_roles(EXTRACTED_GM))
    assert out["noise_rf_a2"] == pytest.approx([4e-23, 4e-23], rel=1e-9, abs=0)
    assert out["noise_bias_a2"] == pytest.approx([5e-24, 5e-24], rel=1e-9, abs=0)
    with pytest.raises(BlockError, match="no noise vector of the rf"):
        blocks.noise_split(renamed, 27.0, sense_ohm=1e-3)       # the schematic's names find no R_F here
