"""layout/merge_fingers.py on a hand-written Magic-style netlist: fingers of one device merge (w summed,
junctions swapped where a finger's drain is the first one's source), passives pass, a strange line fails."""
import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py")
mf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mf)

NETLIST = """.subckt cell A Y G VDD VSS
X0 Y G VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1 as=2 pd=3 ps=4
X1 VSS G Y VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=5 as=6 pd=7 ps=8
X2 Y G VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1 as=1 pd=1 ps=1
X3 A Y sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X4 A G VSS sky130_fd_pr__res_high_po w=1 l=7.5
C0 A VSS 1.5f
.ends
""".splitlines(keepends=True)


def test_fingers_merge_with_their_junctions():
    out = "".join(mf.merge(NETLIST)).splitlines()
    n = [x for x in out if "nfet" in x]
    assert len(n) == 1
    assert n[0].split()[:6] == ["X0", "Y", "G", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    # X1's drain is VSS, X0's source: X1's as (6) joins X0's ad (1), X1's ad (5) joins X0's as (2)
    assert "w=8 " in n[0] and "nf=2 " in n[0] and "ad=7 " in n[0] and "as=7 " in n[0]
    assert "pd=11 " in n[0] and n[0].endswith("ps=11")            # 3 + 8 and 4 + 7
    assert sum("pfet" in x for x in out) == 1


def test_passives_and_other_lines_pass_unchanged():
    out = "".join(mf.merge(NETLIST))
    assert "X3 A Y sky130_fd_pr__cap_mim_m3_1 w=30 l=30\n" in out
    assert "X4 A G VSS sky130_fd_pr__res_high_po w=1 l=7.5\n" in out
    assert "C0 A VSS 1.5f\n" in out


def test_unknown_device_line_fails():
    with pytest.raises(ValueError):
        mf.merge(["X9 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=2\n"])
