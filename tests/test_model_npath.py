import math
from pathlib import Path

import numpy as np
import pytest

from model import lna, npath

ROOT = Path(__file__).resolve().parents[1]
F_LO = 0.9e9


def rect(samples, k, duty=0.25):
    t = np.arange(samples) / samples
    return (((t - k * 0.25) % 1.0) < duty).astype(float)


# PULSE COEFFICIENTS

def test_quarter_pulse_first_harmonic_is_0p203():
    a = npath.ideal_pulse_coefficients([1, -1, 0, 4])
    assert 4 * abs(a[0]) ** 2 == pytest.approx(2 / math.pi ** 2, rel=1e-12)
    assert abs(a[1]) == pytest.approx(abs(a[0]))
    assert a[2] == pytest.approx(0.25)
    assert abs(a[3]) < 1e-15


def test_sampled_pulse_matches_ideal_and_its_delay():
    orders = np.arange(-5, 6)
    sampled = npath.pulse_coefficients(rect(4096, 1), orders)
    ideal = npath.ideal_pulse_coefficients(orders, delay=0.25)
    assert np.allclose(sampled, ideal, atol=1e-3)
    # a delay of T/4 turns a_1 by -90 degrees
    a1 = sampled[orders == 1][0] / npath.pulse_coefficients(rect(4096, 0), [1])[0]
    assert np.angle(a1) == pytest.approx(-math.pi / 2, abs=1e-3)


def test_garbled_pulse_fails():
    with pytest.raises(npath.ModelError):
        npath.pulse_coefficients([0.0, 1.0, float("nan")] * 4, [1])
    with pytest.raises(npath.ModelError):
        npath.pulse_coefficients(rect(16, 0), [12])


# SINGLE PATH, KNOWN R AND C

def test_single_path_always_on_is_rc():
    r, c = 7.0, 20e-12
    circuit = npath.Circuit(["a", "b"], F_LO, 4)
    circuit.add_branch("b", None, lambda f: 2j * math.pi * f * c)
    circuit.add_switch("a", "b", np.full(64, 1 / r))
    f = 30e6
    v = circuit.solve(f, {("a", 0): 1.0})
    zc = 1 / (2j * math.pi * f * c)
    assert v["a"][4] == pytest.approx(r + zc, rel=1e-9)
    assert v["b"][4] == pytest.approx(zc, rel=1e-9)


def test_single_switched_path_down_converts_to_the_lower_sideband():
    # a voltage at f_LO + df through a 25 % switch onto R C >> T: the capacitor holds
    # V a_-1 / D / (1 + j 2 pi df R C / D) at +df and nothing at -df
    r, c, d, df = 10.0, 2e-9, 0.25, 2e6
    circuit = npath.Circuit(["src", "a", "b"], F_LO, 12)
    circuit.add_branch("src", None, lambda f: 1e6)
    circuit.add_branch("b", None, lambda f: 2j * math.pi * f * c)
    circuit.add_switch("src", "b", rect(2048, 0) / r)
    circuit.add_branch("a", None, lambda f: 1.0)
    v = circuit.solve(F_LO + df, {("src", 0): 1e6})
    a_minus1 = npath.ideal_pulse_coefficients([-1])[0]
    expect = a_minus1 / d / (1 + 2j * math.pi * df * r * c / d)
    assert abs(v["b"][12 - 1]) == pytest.approx(abs(expect), rel=0.03)
    assert abs(v["b"][12 + 1]) < 0.05 * abs(expect)


# FOUR PATHS ON IDEAL CAPACITORS

@pytest.mark.parametrize("f", [F_LO + 5e6, F_LO - 40e6, 0.3 * F_LO, 2.2 * F_LO])
def test_four_path_sum_matches_closed_form(f):
    c = 40e-12
    orders = np.arange(-2000, 2001)
    a = npath.ideal_pulse_coefficients(orders)
    z_sum = npath.z_rf(f, F_LO, lambda x: 1 / (2j * math.pi * x * c), a, 3.0, orders)
    z_closed = npath.z_rf_ideal_capacitor(f, F_LO, c, r_sw=3.0)
    assert z_sum == pytest.approx(z_closed, rel=1e-6)


def test_four_path_closed_form_is_0p203_zbb_near_the_lo():
    c = 400e-12
    f = F_LO + 1e6
    z = npath.z_rf_ideal_capacitor(f, F_LO, c)
    z_first = 2 / math.pi ** 2 * (1 / (2j * math.pi * 1e6 * c))
    assert z.imag == pytest.approx(z_first.imag, rel=0.02)
    assert z.imag < 0


def _trapezoid_conductance(t, k, edge, r_sw):
    tc = (t - k / 4 / F_LO) % (1 / F_LO)
    up = np.clip(tc / edge + 0.5, 0, 1)
    down = np.clip((0.25 / F_LO - tc) / edge + 0.5, 0, 1)
    return np.minimum(up, down) / r_sw


def test_nodal_solution_matches_a_time_domain_run():
    # four paths with 30 ps edges on 40 pF, current e^(jwt) into a node of 2 pF and 200 ohm: the
    # periodically time-varying nodal solution against trapezoidal integration of the same circuit
    c, c_in, r_in, r_sw, s, samples = 40e-12, 2e-12, 200.0, 2.0, 48, 1024
    period = 1 / F_LO
    t = np.arange(samples) / samples * period
    f = F_LO + 5e6
    circuit = npath.Circuit(["in", "b0", "b1", "b2", "b3"], F_LO, s)
    circuit.add_branch("in", None, lambda x: 2j * math.pi * x * c_in + 1 / r_in)
    for k in range(4):
        circuit.add_branch(f"b{k}", None, lambda x: 2j * math.pi * x * c)
        circuit.add_switch("in", f"b{k}", _trapezoid_conductance(t, k, 30e-12, r_sw))
    z_nodal = circuit.solve(f, {("in", 0): 1.0})["in"][s]

    dt = period / samples
    cap = np.diag([c_in, c, c, c, c])
    steps = []
    for i in range(samples):
        g = np.zeros((5, 5))
        g[0, 0] = 1 / r_in
        for k in range(4):
            gk = _trapezoid_conductance(np.array([i * dt]), k, 30e-12, r_sw)[0]
            g[np.ix_([0, k + 1], [0, k + 1])] += gk * np.array([[1, -1], [-1, 1]])
        steps.append(g)
    forward = [cap / dt - steps[i] / 2 for i in range(samples)]
    backward = [np.linalg.inv(cap / dt + steps[(i + 1) % samples] / 2) for i in range(samples)]
    w = 2 * math.pi * f
    x = np.zeros(5, dtype=complex)
    total, count = 0j, 0
    periods = 150
    for i in range(periods * samples):
        j = i % samples
        u = (np.exp(1j * w * i * dt) + np.exp(1j * w * (i + 1) * dt)) / 2
        x = backward[j] @ (forward[j] @ x + np.array([u, 0, 0, 0, 0]))
        if i >= (periods - 40) * samples:
            total += x[0] * np.exp(-1j * w * (i + 1) * dt)
            count += 1
    z_time = total / count
    assert z_nodal == pytest.approx(z_time, rel=0.01)


def test_harmonic_shunt_tends_to_the_ideal_closed_form():
    c = 400e-12
    orders = np.arange(-200, 201)
    a = npath.ideal_pulse_coefficients(orders)
    zbb = lambda x: 1 / (2j * math.pi * x * c)
    f = F_LO + 1e5
    z_diag = npath.z_rf(f, F_LO, zbb, a, 5.0, orders)
    z_term = npath.z_rf_terminated(f, F_LO, zbb, a, 5.0, lambda x: 1 / 50.0, 24, orders)
    z_sh = npath.harmonic_shunt(z_diag, z_term)
    assert z_sh.real == pytest.approx(npath.harmonic_shunt_ideal(50.0, 5.0), rel=0.05)
    assert abs(z_sh.imag) < 0.05 * z_sh.real


# BASEBAND TWO-PORT

def test_baseband_two_port_resonance_and_coupling():
    c_sh1, c_p, c_s, c_sh2, l, r = 40e-12, 20e-12, 5e-12, 100e-12, 396e-9, 5.0
    cm = np.array([[c_sh1 + c_p + c_s, -c_s, -c_sh1],
                   [-c_s, c_s + c_sh2, 0.0],
                   [-c_sh1, 0.0, c_sh1]])
    f_res = 1 / (2 * math.pi * math.sqrt(l * c_sh1))
    y = npath.y_baseband(f_res, cm, l, r)
    w = 2 * math.pi * f_res
    assert y[0, 0] == pytest.approx(1 / r + 1j * w * (c_p + c_s), rel=1e-9)
    assert y[0, 1] == pytest.approx(-1j * w * c_s, rel=1e-9)
    assert y[1, 1] == pytest.approx(1j * w * (c_s + c_sh2), rel=1e-9)
    z = npath.z_baseband(1e6, cm, l, r)
    assert np.allclose(z @ npath.y_baseband(1e6, cm, l, r), np.eye(2))


# SWITCH NOISE

def test_switch_noise_of_a_pulse_is_its_mean_conductance():
    """A unit transfer at the centre sideband reads sum |m_k|^2 over the orders the sum keeps (|k| <= 3 S),
    which Parseval's sum of the whole spectrum, 4 k T mean(g), bounds from above. An ideal rectangle's tail
    beyond order K holds about 1 / (pi^2 K duty) of it: 1.7 % at S = 8, 0.34 % at the model's 40 sidebands."""
    g = rect(1024, 0) * 0.4
    spectrum = np.fft.fft(np.sqrt(4 * npath.K_B * 300.0 * g)) / 1024
    for s, short in ((8, (0.012, 0.022)), (40, (0.002, 0.005))):
        transfer = np.zeros(2 * s + 1, dtype=complex)
        transfer[s] = 1.0
        psd = npath.switch_noise_psd(transfer, g, 300.0)
        kept = np.arange(-3 * s, 3 * s + 1)
        assert psd == pytest.approx(np.sum(np.abs(spectrum[kept % 1024]) ** 2), rel=1e-9, abs=0)
        deficit = 1 - psd / (4 * npath.K_B * 300.0 * 0.1)
        assert short[0] < deficit < short[1]
    assert npath.switch_noise_psd(transfer, np.full(1024, 0.4), 300.0) == pytest.approx(
        4 * npath.K_B * 300.0 * 0.4, rel=1e-9, abs=0)


# TWO-TONE ALGEBRA: A KNOWN CUBIC

def test_im3_of_a_known_cubic():
    a1, a3 = 2.0, -0.8
    n, k1, k2 = 4096, 40, 47          # tones on bins; 2 k1 - k2 = 33
    t = np.arange(n) / n
    v1, v2 = 0.3 * np.exp(0.4j), 0.2 * np.exp(-1.1j)
    x = np.real(v1 * np.exp(2j * math.pi * k1 * t) + v2 * np.exp(2j * math.pi * k2 * t))
    y = a1 * x + a3 * x ** 3
    spectrum = 2 * np.fft.fft(y) / n
    assert spectrum[2 * k1 - k2] == pytest.approx(lna.im3_current(a3, v1, v2), rel=1e-9)
    amp = lna.iip3_amplitude(a1, a3)
    assert a1 * amp == pytest.approx(0.75 * abs(a3) * amp ** 3, rel=1e-12)


def test_iip3_dbm_from_amplitudes():
    a1, a3 = 3.0, 0.05
    p_in = -30.0
    e = lna.available_emf(p_in)
    got = lna.iip3_dbm(p_in, a1 * e, 0.75 * a3 * e ** 3)
    amp = lna.iip3_amplitude(a1, a3)
    assert got == pytest.approx(10 * math.log10(amp ** 2 / (8 * 50) / 1e-3), abs=1e-9)
    with pytest.raises(npath.ModelError):
        lna.iip3_dbm(p_in, a1 * e, 0.0)


def test_available_emf():
    assert lna.available_emf(-40.0) == pytest.approx(6.325e-3, rel=1e-3)


# BENCH NETWORK FROM ITS FILES

def test_bench_network_values():
    b = lna.bench_network(ROOT)
    assert b["rs"] == 50 and b["rload"] == 50
    assert b["lm"] == pytest.approx(8.2e-9, rel=1e-9, abs=0) and b["cm"] == pytest.approx(4.3e-12, rel=1e-9, abs=0)
    assert b["rlm"] == pytest.approx(2 * math.pi * 0.9e9 * 8.2e-9 / 30, rel=1e-6)
    assert b["rcm"] == pytest.approx(1 / (2 * math.pi * 0.9e9 * 4.3e-12 * 100), rel=1e-6)
    assert b["rcb"] == pytest.approx(1 / (2 * math.pi * 0.9e9 * 100e-12 * 100), rel=1e-6)
    assert b["cpadi"] == pytest.approx(0.3e-12, rel=1e-9, abs=0) and b["cpado"] == pytest.approx(0.2e-12, rel=1e-9, abs=0)
    assert b["lpkg"] == pytest.approx(396e-9) and b["rpkg"] == pytest.approx(4.976)
    assert b["cwrfin"] == pytest.approx(100e-15, rel=1e-9, abs=0)


def test_spice_values_and_garbled_expressions():
    assert lna.spice_value("2.2meg", {}) == pytest.approx(2.2e6)
    assert lna.spice_value("{2*x/4}", {"x": 3e-9}) == pytest.approx(1.5e-9)
    for bad in ("{2*y}", "{__import__}", "{1/0}", "abc"):
        with pytest.raises(npath.ModelError):
            lna.spice_value(bad, {})


def test_missing_element_fails(tmp_path):
    deck = tmp_path / "net.inc"
    deck.write_text("RS src port 50\n")
    with pytest.raises(npath.ModelError):
        lna.read_elements(deck, ["rs", "lm"])
