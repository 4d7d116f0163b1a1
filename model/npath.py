"""N-path equations of the LNA: pulse coefficients, the baseband two-port, Z_RF and its harmonic shunt,
and the periodically time-varying nodal solution of the whole circuit.

Names follow the analysis of the switched-LC N-path LNA ("A 0.7 to 1 GHz Switched-LC N-Path LNA Resilient
to FDD-LTE Self-Interference at >= 40 MHz Offset", Sections II-A to II-C). A switching function s(t) of
period T = 1/f_LO has the Fourier coefficients a_m, s(t) = sum_m a_m exp(j m w_LO t); path k's pulse is
path 0's delayed by k T/4. Frequencies may be negative: every network here is real, so Y(-f) = conj Y(f).
"""
import numpy as np

K_B = 1.380649e-23
N_PATHS = 4


class ModelError(Exception):
    """A model figure that cannot be made; the message is the reason."""


# PULSE SHAPE

def pulse_coefficients(wave, orders):
    """a_m of one period of a waveform sampled uniformly (first sample at t = 0), for each m in orders."""
    wave = np.asarray(wave, dtype=float)
    if wave.ndim != 1 or len(wave) < 8 or not np.all(np.isfinite(wave)):
        raise ModelError("pulse: one finite period of at least 8 samples is needed")
    spectrum = np.fft.fft(wave) / len(wave)
    orders = np.asarray(orders, dtype=int)
    if np.max(np.abs(orders)) >= len(wave) // 2:
        raise ModelError(f"pulse: order {np.max(np.abs(orders))} needs more than {len(wave)} samples")
    return spectrum[orders % len(wave)]


def ideal_pulse_coefficients(orders, duty=0.25, delay=0.0):
    """a_m of a rectangular 0/1 pulse of the given duty that starts at delay (a fraction of T)."""
    m = np.asarray(orders, dtype=float)
    a = np.empty(m.shape, dtype=complex)
    zero = m == 0
    a[zero] = duty
    mm = m[~zero]
    a[~zero] = (1 - np.exp(-2j * np.pi * mm * duty)) / (2j * np.pi * mm)
    return a * np.exp(-2j * np.pi * m * delay)


# BASEBAND NETWORK

def y_baseband(f, c_path, l_pkg, r_pkg):
    """Two-port admittance of one path's baseband network, ports (BBL, BBR), at frequency f.

    c_path: 3x3 capacitance matrix of nodes (BBL, BBR, LSH) to VSS (diagonal: total capacitance of the
    node, off-diagonal: minus the coupling). LSH goes to VSS through the package inductor (l_pkg in series
    with r_pkg) and is eliminated.
    """
    w = 2 * np.pi * f
    y = 1j * w * np.asarray(c_path, dtype=complex)
    y[2, 2] += 1 / (r_pkg + 1j * w * l_pkg)
    return y[:2, :2] - np.outer(y[:2, 2], y[2, :2]) / y[2, 2]


def z_baseband(f, c_path, l_pkg, r_pkg):
    """Z_BB: the inverse of y_baseband (2x2)."""
    return np.linalg.inv(y_baseband(f, c_path, l_pkg, r_pkg))


# INPUT-SIDE IMPEDANCE

def z_rf(f, f_lo, z_bb, a, r_sw, orders):
    """Z_RF at f of one N-path bank driven by a current, no harmonic termination:

        Z_RF(f) = R_SW + N sum_m |a_m|^2 Z_BB(f - m f_LO)

    The m = +-1 terms give the familiar R_SW + 0.203 Z_BB(f - f_LO) for 25 % pulses (N |a_1|^2 = 2/pi^2);
    the others are the harmonic terms (m = 0 is where C_P holds BBL at RF offsets).
    z_bb: a function of frequency (scalar), a: a_m for each m in orders.
    """
    total = r_sw + 0j
    for m, am in zip(orders, a):
        total += N_PATHS * abs(am) ** 2 * z_bb(f - m * f_lo)
    return total


def z_rf_terminated(f, f_lo, z_bb, a, r_sw, y_term, sidebands, orders):
    """Z_RF at f with the bank's own port terminated by y_term at the other sidebands f + 4 q f_LO.

    Only sidebands 4q reach the port of a symmetric 4-path bank. Between them the bank is the matrix
        Z[q, p] = R_SW delta_qp + N sum_m a_(4(q-p)+m) a_(-m) Z_BB(f + 4 p f_LO - m f_LO)
    and the port's termination takes the current of every sideband but q = 0. Returns V(q=0)/I.
    """
    qs = list(range(-sidebands, sidebands + 1))
    lookup = dict(zip(orders, a))
    z = np.zeros((len(qs), len(qs)), dtype=complex)
    for iq, q in enumerate(qs):
        for ip, p in enumerate(qs):
            total = r_sw if q == p else 0j
            for m in orders:
                k = 4 * (q - p) + m
                if k in lookup and -m in lookup:
                    total += N_PATHS * lookup[k] * lookup[-m] * z_bb(f + 4 * p * f_lo - m * f_lo)
            z[iq, ip] = total
    yt = np.diag([0 if q == 0 else y_term(f + 4 * q * f_lo) for q in qs])
    excitation = np.zeros(len(qs), dtype=complex)
    excitation[sidebands] = 1
    v = np.linalg.solve(np.eye(len(qs)) + z @ yt, z @ excitation)
    return v[sidebands]


def harmonic_shunt(z_rf_diag, z_rf_term):
    """Z_sh: the impedance that, across Z_RF, turns the unterminated value into the terminated one."""
    return 1 / (1 / z_rf_term - 1 / z_rf_diag)


def harmonic_shunt_ideal(r_source, r_sw, n=N_PATHS):
    """The ideal-switch closed form Z_sh = N gamma (R_S + R_SW) / (1 - N gamma), gamma = sin^2(pi/N) N/pi^2 / N."""
    n_gamma = n ** 2 / np.pi ** 2 * np.sin(np.pi / n) ** 2
    return n_gamma * (r_source + r_sw) / (1 - n_gamma)


def z_rf_ideal_capacitor(f, f_lo, c, r_sw=0.0):
    """Closed form of a 4-path bank of ideal 25 % switches on capacitors C, current drive: each capacitor
    integrates the input over its quarter period and holds the rest, so in steady state
        v0(0) = (e^(jwT/4) - 1) / (jwC (e^(jwT) - 1))
        Z = R_SW + (4/T) [ (v0(0) - 1/(jwC)) (1 - e^(-jwT/4)) / (jw) + T / (4 jwC) ]
    """
    w = 2 * np.pi * f
    t = 1 / f_lo
    v0 = (np.exp(1j * w * t / 4) - 1) / (1j * w * c * (np.exp(1j * w * t) - 1))
    return r_sw + 4 / t * ((v0 - 1 / (1j * w * c)) * (1 - np.exp(-1j * w * t / 4)) / (1j * w)
                           + t / (4j * w * c))


# PERIODICALLY TIME-VARYING NODAL SOLUTION

class Circuit:
    """Nodes with linear branches (admittance functions of f) and switches (conductance waveforms of one
    LO period). Unknowns are node voltages at the sidebands f + n f_LO, n = -sidebands..sidebands; a
    switch of conductance g(t) = sum_n g_n exp(j n w_LO t) couples sideband p to sideband n through g_(n-p).
    """

    def __init__(self, nodes, f_lo, sidebands):
        self.nodes = list(nodes)
        self.index = {name: i for i, name in enumerate(self.nodes)}
        self.f_lo = f_lo
        self.sidebands = sidebands
        self.linear = []      # (node indices, function f -> admittance matrix)
        self.switches = []    # (a, b, conductance waveform)

    def node(self, name):
        if name not in self.index:
            raise ModelError(f"no node {name}")
        return self.index[name]

    def add_matrix(self, names, y_of_f):
        """y_of_f(f) -> len(names) square admittance matrix between the named nodes and ground."""
        self.linear.append(([self.node(n) for n in names], y_of_f))

    def add_branch(self, a, b, y_of_f):
        """A two-terminal admittance y_of_f(f) from a to b (b None: to ground)."""
        if b is None:
            self.add_matrix([a], lambda f: np.array([[y_of_f(f)]]))
        else:
            self.add_matrix([a, b], lambda f: y_of_f(f) * np.array([[1, -1], [-1, 1]]))

    def add_switch(self, a, b, conductance):
        """A switch between a and b whose conductance over one LO period is the uniform sample list."""
        g = np.asarray(conductance, dtype=float)
        if np.any(g < 0):
            raise ModelError("negative switch conductance")
        self.switches.append((self.node(a), self.node(b), g))

    def sideband_freqs(self, f):
        return f + self.f_lo * np.arange(-self.sidebands, self.sidebands + 1)

    def matrix(self, f):
        """The system matrix, unknown (node i, sideband n) at row i * S + n + sidebands."""
        s = 2 * self.sidebands + 1
        size = len(self.nodes) * s
        a = np.zeros((size, size), dtype=complex)
        for ni, fn in enumerate(self.sideband_freqs(f)):
            for idx, y_of_f in self.linear:
                y = y_of_f(fn)
                for r, i in enumerate(idx):
                    for c, j in enumerate(idx):
                        a[i * s + ni, j * s + ni] += y[r, c]
        orders = np.arange(-2 * self.sidebands, 2 * self.sidebands + 1)
        for i, j, g in self.switches:
            gn = pulse_coefficients(g, orders)
            toeplitz = gn[(np.arange(s)[:, None] - np.arange(s)[None, :]) + 2 * self.sidebands]
            for r, c, sign in ((i, i, 1), (i, j, -1), (j, i, -1), (j, j, 1)):
                a[r * s:(r + 1) * s, c * s:(c + 1) * s] += sign * toeplitz
        return a

    def unknown(self, name, n=0):
        return self.node(name) * (2 * self.sidebands + 1) + n + self.sidebands

    def solve(self, f, currents):
        """Node voltages (dict name -> array over sidebands) for currents {(node, n): amps into node}."""
        a = self.matrix(f)
        rhs = np.zeros(a.shape[0], dtype=complex)
        for (name, n), value in currents.items():
            rhs[self.unknown(name, n)] += value
        v = np.linalg.solve(a, rhs)
        return self._split(v)

    def adjoint(self, f, name, n=0):
        """Transfer from a unit current into every (node, sideband) to the voltage of one (node, n)."""
        a = self.matrix(f)
        e = np.zeros(a.shape[0], dtype=complex)
        e[self.unknown(name, n)] = 1
        return self._split(np.linalg.solve(a.T, e))

    def _split(self, v):
        s = 2 * self.sidebands + 1
        if not np.all(np.isfinite(v)):
            raise ModelError("the nodal solution is not finite")
        return {name: v[i * s:(i + 1) * s] for i, name in enumerate(self.nodes)}


def switch_noise_psd(transfer, conductance, temperature, excess=1.0):
    """Output PSD of a switch's thermal noise, a white current modulated by sqrt(4 k T g(t)).

    transfer: H_n from a unit current across the switch at sideband n to the output (n = -S..S).
    The noise at sideband n is sum_j m_(n-j) W_j with m(t) = sqrt(4 k T excess g(t)), W_j independent
    unit white components; the output is sum_j |sum_n H_n m_(n-j)|^2.
    """
    transfer = np.asarray(transfer)
    s = (len(transfer) - 1) // 2
    m = np.sqrt(4 * K_B * temperature * excess * np.asarray(conductance, dtype=float))
    orders = np.arange(-4 * s, 4 * s + 1)
    mn = pulse_coefficients(m, orders)
    n = np.arange(-s, s + 1)
    total = 0.0
    for j in range(-3 * s, 3 * s + 1):
        total += abs(np.sum(transfer * mn[n - j + 4 * s])) ** 2
    return total
