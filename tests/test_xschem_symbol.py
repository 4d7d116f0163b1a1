"""xschem/kulan_notch.sym against the .subckt line of cells/kulan_notch.spice: the symbol's pins in the
subcircuit's order, and xschem's own SPICE netlist of tests/cases/xschem/kulan_notch_tb.sch (one instance,
each pin on a net n_<port>) connecting those nets in that order. xschem runs in batch with an empty HOME."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SUBCKT = ROOT / "cells" / "kulan_notch.spice"
SYMBOL = ROOT / "xschem" / "kulan_notch.sym"
SCHEMATIC = ROOT / "tests" / "cases" / "xschem" / "kulan_notch_tb.sch"


def spice_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports():
    for line in spice_lines(SUBCKT.read_text()):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "kulan_notch":
            return [word for word in words[2:] if "=" not in word]
    raise AssertionError(f"no .subckt kulan_notch line in {SUBCKT}")


def symbol_pins(text):
    """[(name, dir)] of the pin boxes (B 5), in the file's order: the order of xschem's @pinlist."""
    pins = []
    for attrs in re.findall(r"^B 5 (?:\S+ ){4}\{(.*?)\}", text, re.M | re.S):
        found = dict(re.findall(r"(\w+)=(\S+)", attrs))
        pins.append((found.get("name"), found.get("dir")))
    return pins


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """The SPICE netlist that xschem writes of the test schematic, in a temporary folder."""
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    kit_rc = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.tech" / "xschem" / "xschemrc"
    assert kit_rc.is_file(), f"the kit's xschemrc is missing: {kit_rc}"
    tmp = tmp_path_factory.mktemp("xschem")
    home, out = tmp / "home", tmp / "out"
    (home / ".xschem").mkdir(parents=True)
    out.mkdir()
    rc = tmp / "xschemrc"   # the kit's settings, and the project's symbols after them
    rc.write_text(f"source {{{kit_rc}}}\nappend XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}\n")
    env = dict(os.environ, HOME=str(home))
    env.pop("DISPLAY", None)
    run = subprocess.run([xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", "set undo_type memory",
                          "-o", str(out), str(SCHEMATIC)],
                         cwd=tmp, env=env, capture_output=True, text=True, timeout=120)
    # Its exit status is no verdict: xschem 3.4.7 exited 10 here both on a good netlist and on a missing symbol.
    path = out / "kulan_notch_tb.spice"
    log = f"xschem exit {run.returncode}\nstdout:\n{run.stdout}\nstderr:\n{run.stderr}"
    assert path.is_file(), f"xschem wrote no netlist {path.name}\n{log}"
    text = path.read_text()
    assert text.strip(), f"xschem wrote an empty netlist\n{log}"
    return text, log


def test_subckt_line_read():
    ports = subckt_ports()
    assert len(ports) == len(set(ports)) > 0, ports


def test_symbol_pins_are_the_subckt_ports_in_order():
    text = SYMBOL.read_text()
    pins = symbol_pins(text)
    assert [name for name, _ in pins] == subckt_ports()
    assert all(direction in ("in", "out", "inout") for _, direction in pins), pins
    head = re.search(r"^K \{(.*?)\n\}", text, re.M | re.S)
    assert head, "the symbol has no K block"
    assert re.search(r"^type=subcircuit$", head[1], re.M), head[1]
    assert re.search(r'^format="@name @pinlist kulan_notch"$', head[1], re.M), head[1]


def test_netlist_instance_connects_the_ports_in_order(netlist):
    text, log = netlist
    assert "IS MISSING" not in text, f"xschem did not find a symbol\n{text}\n{log}"
    instances = [line.split() for line in spice_lines(text) if re.match(r"x\S*\s", line, re.I)]
    assert len(instances) == 1, f"one instance line was expected\n{text}\n{log}"
    words = instances[0]
    assert words[-1] == "kulan_notch", words
    ports = subckt_ports()
    assert words[1:-1] == [f"n_{port.lower()}" for port in ports], f"nets {words[1:-1]}, ports {ports}"
