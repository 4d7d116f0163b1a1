"""Signal arithmetic on non-uniform transient records, taken as piecewise linear between samples.

Every integral below is exact for that piecewise-linear record, so no resampling grid is chosen.
"""
import numpy as np

from .wrdata import MeasureError


def check_window(t, t0, tw):
    """Fail unless the record covers [t0, t0 + tw], to 1e-4 of the window (20 fs in 200 ns: ngspice's
    first point after a tstart falls a few fs late); a gap that small is filled with the end value."""
    if not tw > 0:
        raise MeasureError(f"window length {tw} is not positive")
    tol = 1e-4 * tw
    if t[0] > t0 + tol or t[-1] < t0 + tw - tol:
        raise MeasureError(f"record {t[0]:.4g}..{t[-1]:.4g} s does not cover the window "
                           f"{t0:.4g}..{t0 + tw:.4g} s")


def _clip(t, y, a, b):
    """The record on [a, b]: samples strictly inside plus interpolated end points."""
    inside = (t > a) & (t < b)
    ts = np.concatenate(([a], t[inside], [b]))
    ys = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return ts, ys


def mean(t, y, a, b):
    """Mean of y over [a, b]: (1/(b-a)) * integral of y dt."""
    ts, ys = _clip(t, y, a, b)
    return float(np.sum(np.diff(ts) * (ys[:-1] + ys[1:]) / 2) / (b - a))


def _weights(theta):
    """E0 = int_0^1 exp(-j theta u) du and E1 = int_0^1 u exp(-j theta u) du, per segment."""
    z = -1j * theta
    small = np.abs(theta) < 1e-2
    zs = np.where(small, 1.0, z)                     # closed form, away from theta = 0
    e0 = (np.exp(zs) - 1) / zs
    e1 = (np.exp(zs) - e0) / zs
    zt = np.where(small, z, 0.0)                     # Taylor series near theta = 0
    e0t = 1 + zt / 2 + zt**2 / 6 + zt**3 / 24 + zt**4 / 120 + zt**5 / 720
    e1t = 1 / 2 + zt / 3 + zt**2 / 8 + zt**3 / 30 + zt**4 / 144 + zt**5 / 840
    return np.where(small, e0t, e0), np.where(small, e1t, e1)


def tone(t, y, f, a, b):
    """Coherent single-bin DFT: the complex amplitude (2/(b-a)) * int_a^b y exp(-j 2 pi f (t-a)) dt.

    A tone A cos(2 pi f t + phi) with an integer number of cycles in [a, b] reads |A|.
    """
    ts, ys = _clip(t, y, a, b)
    h = np.diff(ts)
    e0, e1 = _weights(2 * np.pi * f * h)
    seg = h * np.exp(-2j * np.pi * f * (ts[:-1] - a)) * (ys[:-1] * (e0 - e1) + ys[1:] * e1)
    return complex(2 * np.sum(seg) / (b - a))


def _cumulative(t, y, tq):
    """int_{t[0]}^{tq} y dt at the points tq (within the record), exact for the piecewise-linear y."""
    h = np.diff(t)
    c = np.concatenate(([0.0], np.cumsum(h * (y[:-1] + y[1:]) / 2)))
    i = np.clip(np.searchsorted(t, tq, side="right") - 1, 0, len(t) - 2)
    d = tq - t[i]
    return c[i] + y[i] * d + (y[i + 1] - y[i]) * d**2 / (2 * h[i])


def moving_average(t, y, period, tq):
    """Centred moving average over one period: (1/P) * int_{tq-P/2}^{tq+P/2} y dt."""
    return (_cumulative(t, y, tq + period / 2) - _cumulative(t, y, tq - period / 2)) / period


def drift(t, y, a, b, period, fmax=100e6):
    """Bias drift over the window [a, b]: |fitted slope| * (b - a), in the unit of y.

    y is averaged over one period (the LO period) and the average taken once per period, at
    a + P/2 + n P up to b - P/2; that series is fitted (least squares) with an offset, a slope and a
    cosine and a sine at every multiple of 1/(b-a) up to fmax. The average nulls the LO and its
    harmonics; tones on the 1/(b-a) grid near them fold, by the once-per-period sampling, onto
    baseband sinusoids of the fit, as do the baseband tones themselves, so none reads as drift.
    """
    w = b - a
    tq = a + period / 2 + period * np.arange(int(np.floor((w - period) / period * (1 + 1e-9))) + 1)
    k = np.arange(1, int(np.floor(fmax * w + 1e-9)) + 1)
    if len(tq) < 2 * len(k) + 4:
        raise MeasureError(f"window {w:.4g} s holds too few LO periods ({len(tq)}) for the drift fit")
    m = moving_average(t, y, period, tq)
    arg = 2 * np.pi * np.outer(tq - a, k) / w
    basis = np.column_stack([np.ones_like(tq), tq - (a + b) / 2, np.cos(arg), np.sin(arg)])
    coef = np.linalg.lstsq(basis, m, rcond=None)[0]
    return float(abs(coef[1]) * w)
