"""model/bench.py: the parameter steps between the block simulations and the model, and its failures."""
import numpy as np
import pytest

from model import bench


def test_core_capacitance_spreads_the_on_state_over_the_paths():
    c_off = np.eye(10) * 2e-12
    c_on0 = c_off.copy()
    c_on0[0, 0] += 0.8e-12                 # RFIN: the on switch's channel
    c_on0[0, 2] = c_on0[2, 0] = -0.4e-12   # RFIN-BBL0 through it
    c_on0[0, 3] = c_on0[3, 0] = -0.2e-12   # RFIN-BBL1, an off path beside it
    total = bench.core_capacitance(c_off, c_on0)
    assert total[0, 0] == pytest.approx(2.8e-12, rel=1e-9, abs=0)
    for k in range(4):
        # RFIN-BBL0 of the on path stays the off state's (zero here); the off path's change is spread
        assert total[0, 2 + k] == pytest.approx(-0.05e-12, rel=1e-9, abs=0)
        assert total[2 + k, 2 + k] == pytest.approx(2e-12, rel=1e-9, abs=0)
    assert np.allclose(total, total.T)


def test_conductance_waves_from_gate_voltage():
    vg = np.linspace(0, 1.8, 181)
    g = np.clip(vg - 0.6, 0, None) / 1.2 * 0.5      # 0.5 S at 1.8 V
    gates = np.zeros((4, 8))
    gates[0] = [0, 1.8, 1.8, 0, 0, 1.8, 0.9, 0]      # two periods of four samples
    out = bench.conductance_waves(gates, vg[::-1], g[::-1])
    assert out.shape == (4, 4)
    assert out[0] == pytest.approx([0, 0.5, (0.5 + 0.125) / 2, 0])
    assert np.all(out[1:] == 0)


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 2
    assert "environment" in capsys.readouterr().err


def test_emit_refuses_a_number_that_is_not_finite(capsys):
    with pytest.raises(bench.ModelError):
        bench.emit({"nf_db": float("nan")})


def test_a_failed_simulation_fails_the_bench(monkeypatch, tmp_path, capsys):
    class Corner:
        header, netlist, dir = tmp_path / "h.spice", tmp_path / "cells.spice", tmp_path

    def failed_run(*args, **kwargs):
        raise bench.blocks.BlockError("tone: ngspice exit code 1")

    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(bench.blocks, "Corner", Corner)
    monkeypatch.setattr(bench, "tone_deck", lambda *args: "deck\n")
    monkeypatch.setattr(bench.blocks, "run", failed_run)
    monkeypatch.setattr(bench.blocks, "BLOCKS", {"core": lambda corner: failed_run()})
    assert bench.main() == 1
    assert "ngspice exit code 1" in capsys.readouterr().err


def test_a_garbled_block_record_fails_the_bench(monkeypatch, tmp_path, capsys):
    class Corner:
        header, netlist, dir = tmp_path / "h.spice", tmp_path / "cells.spice", tmp_path

    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(bench.blocks, "Corner", Corner)
    monkeypatch.setattr(bench, "tone_deck", lambda *args: "deck\n")
    monkeypatch.setattr(bench.blocks, "run", lambda *args, **kwargs: "")
    # a block whose conductance curve reads a large negative value
    params = {"core": {"vg_l": [0.0, 1.8], "g_l": [-0.2, 0.5]}}
    monkeypatch.setattr(bench.blocks, "BLOCKS", {name: (lambda corner, v=v: v) for name, v in params.items()})
    monkeypatch.setattr(bench, "build_model", lambda params, root, temp: bench.conductance_waves(
        [[0.0, 1.8]], params["core"]["vg_l"], params["core"]["g_l"]))
    assert bench.main() == 1
    assert "conductance" in capsys.readouterr().err
