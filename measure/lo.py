"""LO bench: the settled records lo_*.dat and the start records start_*.dat in the folder (columns
time vdd gl0..gl3 gr0..gr3: the switch-gate voltages of the input bank gl and the output bank gr),
default flo 1.0 GHz, T = 1/flo. A start record runs only until its LO has started, so its balance
is not read.

VDD is the last value of vdd; a gate is high above VDD/2 (crossings interpolated linearly).
LO periods: a grid of T-long periods, each starting T/8 before a rising edge of gl0, anchored on the
last rising edge of gl0 and run to the end of the record. A period is good when, on both banks,
each gate rises exactly once in it, the four rise in path order 0, 1, 2, 3, and each pulse (rise to
the next fall) lasts 20-27 % of T. Per record:
  start_ns        = t_start - t90: t90 = first time vdd >= 0.9 VDD; t_start = the gl0 rise of the first
                    period of the final run of good periods (the run that reaches the record end),
                    or t90 if that run reaches back to t90 or to the record start
  duty            = mean pulse length / T of a gate over the last 5 good periods
  duty_spread_pct = largest over the banks of (max - min of the bank's four duties), in %
  skew_ps         = over the last 5 good periods: e = t_rise - k T/4 for the gate of path k, folded
                    into one period about the circular mean of all e, averaged per gate; the largest
                    |e_g - mean of the eight e_g|, in ps (both banks about one common mean)
Prints start_ns, the worst over all records, and duty_spread_pct and skew_ps, the worst over the settled
records; per settled record <stem>_duty_<gate>_pct, <stem>_start_ns, <stem>_duty_spread_pct,
<stem>_skew_ps, and per start record <stem>_ns. Fails if there is no settled record, or if a record never
starts (its last complete period is bad) or holds fewer than 5 good periods in its final run.
"""
import re

import numpy as np

from . import cli
from .wrdata import MeasureError, read

BANKS = {"gl": [f"gl{k}" for k in range(4)], "gr": [f"gr{k}" for k in range(4)]}
GATES = BANKS["gl"] + BANKS["gr"]
DUTY_MIN, DUTY_MAX = 0.20, 0.27
PERIODS = 5


def crossings(t, v, th):
    """Times where v crosses th, rising and falling, linearly interpolated."""
    above = v >= th
    i = np.flatnonzero(above[1:] != above[:-1])
    tc = t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    up = above[i + 1]
    return tc[up], tc[~up]


def _pulses(t, v, th):
    """(rise times, pulse lengths) of one gate; a length is NaN when the record ends before a fall."""
    rise, fall = crossings(t, v, th)
    j = np.searchsorted(fall, rise, side="right")
    length = np.full(len(rise), np.nan)
    ok = j < len(fall)
    length[ok] = fall[j[ok]] - rise[ok]
    return rise, length


def _judge(pulses, start, period, t_end):
    """'good' (with {gate: (rise, length)}), 'bad' or 'open' (undecided at the record end) for one period."""
    found, status = {}, "good"
    for gate in GATES:
        rise, length = pulses[gate]
        k = np.flatnonzero((rise >= start) & (rise < start + period))
        if len(k) != 1:
            return "bad", None
        r, w = rise[k[0]], length[k[0]]
        if np.isnan(w):
            if t_end < r + DUTY_MAX * period:
                status = "open"
                continue
            return "bad", None
        if not DUTY_MIN <= w / period <= DUTY_MAX:
            return "bad", None
        found[gate] = (r, w)
    if status == "good":
        for names in BANKS.values():
            if not all(found[a][0] < found[b][0] for a, b in zip(names, names[1:])):
                return "bad", None
    return status, found


def analyse(path, flo):
    """start_ns, duty_spread_pct, skew_ps and the eight duties (%) of one record."""
    rec = read(path, ["vdd"] + GATES)
    t, T = rec["time"], 1 / flo
    vdd = rec["vdd"][-1]
    if not vdd > 0:
        raise MeasureError(f"{path.name}: final vdd {vdd} is not positive")
    k90 = int(np.argmax(rec["vdd"] >= 0.9 * vdd))
    t90 = t[k90] if k90 == 0 else crossings(t[k90 - 1:k90 + 1], rec["vdd"][k90 - 1:k90 + 1], 0.9 * vdd)[0][0]
    pulses = {g: _pulses(t, rec[g], vdd / 2) for g in GATES}
    if len(pulses["gl0"][0]) == 0:
        raise MeasureError(f"{path.name}: gl0 never rises: the LO never starts")
    anchor = pulses["gl0"][0][-1] - T / 8
    starts = anchor + T * np.arange(-int((anchor - t[0]) // T), int((t[-1] - anchor) // T) + 1)
    starts = starts[(starts >= t[0]) & (starts + T <= t[-1])]           # complete periods only
    run, after_bad = [], False                                         # good periods, latest first
    for s in starts[::-1]:
        status, found = _judge(pulses, s, T, t[-1])
        if status == "open" and not run:
            continue                                                   # undecided at the record end
        if status != "good":
            after_bad = True
            break
        run.append(found)
    if not run:
        raise MeasureError(f"{path.name}: the LO never starts (last complete period not in order)")
    if len(run) < PERIODS:
        raise MeasureError(f"{path.name}: only {len(run)} good LO periods at the end, {PERIODS} needed")
    first = run[-1]["gl0"][0]
    t_start = first if after_bad and first > t90 else t90
    last = run[:PERIODS]
    duty = {g: 100 * np.mean([p[g][1] for p in last]) / T for g in GATES}
    spread = max(max(duty[g] for g in names) - min(duty[g] for g in names) for names in BANKS.values())
    e = {g: np.array([p[g][0] for p in last]) - int(g[2]) * T / 4 for g in GATES}
    ref = np.angle(np.mean(np.exp(2j * np.pi * np.concatenate(list(e.values())) / T))) * T / (2 * np.pi)
    eg = np.array([np.mean(ref + (x - ref + T / 2) % T - T / 2) for x in e.values()])
    skew = np.max(np.abs(eg - eg.mean()))
    out = {"start_ns": 1e9 * (t_start - t90), "duty_spread_pct": spread, "skew_ps": 1e12 * skew}
    out.update({f"duty_{g}_pct": duty[g] for g in GATES})
    return out


def main(argv=None):
    """python3 -m measure.lo [--dir D] [--flo F]"""
    def body(argv):
        args = cli.parser("measure.lo", __doc__, flo_default=1.0e9).parse_args(argv)
        folder, flo = cli.folder(args), cli.flo(args, 1.0e9)
        settled = sorted(folder.glob("lo_*.dat"))
        if not settled:
            raise MeasureError(f"no lo_*.dat in {folder}")
        per = {f.stem: analyse(f, flo) for f in settled}
        starts = {f.stem: analyse(f, flo)["start_ns"] for f in sorted(folder.glob("start_*.dat"))}
        figures = {"start_ns": max([r["start_ns"] for r in per.values()] + list(starts.values()))}
        figures.update({name: max(r[name] for r in per.values()) for name in ("duty_spread_pct", "skew_ps")})
        for stem, r in per.items():
            tag = re.sub(r"\W", "_", stem)
            figures.update({f"{tag}_{name}": value for name, value in r.items()})
        figures.update({re.sub(r"\W", "_", stem) + "_ns": value for stem, value in starts.items()})
        cli.emit(figures)
        return 0
    return cli.run("measure.lo", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
