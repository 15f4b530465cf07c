"""Threshold crossings by linear interpolation between simulated points.

Every measurement refuses (MeasureError, naming what it measured) a waveform it cannot measure: time and
values not two vectors of one length, fewer than two points, a NaN or infinite time or value at any
point, time that decreases, or a NaN or infinite level, time or limit given to it."""
from __future__ import annotations

import numpy as np


class MeasureError(ValueError):
    pass


def _non_finite(a: np.ndarray) -> str | None:
    """'NaN at point k of n (m non-finite)' for the first non-finite value of a, or None."""
    bad = np.nonzero(~np.isfinite(a))[0]
    if len(bad) == 0:
        return None
    k = int(bad[0])
    return f"{'NaN' if np.isnan(a[k]) else 'infinite'} at point {k} of {len(a)} ({len(bad)} non-finite)"


def waveform(t, v, what: str = "signal") -> tuple[np.ndarray, np.ndarray]:
    """(t, v) as float vectors, or MeasureError naming `what` when they cannot be measured."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"{what}: time (shape {t.shape}) and values (shape {v.shape}) are not two vectors "
                           f"of one length")
    if len(t) < 2:
        raise MeasureError(f"{what}: the waveform has {len(t)} points; a measurement needs two")
    for name, a in (("time", t), ("value", v)):
        bad = _non_finite(a)
        if bad is not None:
            raise MeasureError(f"{what}: {name} is {bad}; a non-finite waveform cannot be measured")
    back = np.nonzero(np.diff(t) < 0)[0]
    if len(back):
        raise MeasureError(f"{what}: time decreases at point {int(back[0]) + 1} of {len(t)}")
    return t, v


def _number(x, name: str, what: str, infinite_ok: bool = False) -> float:
    x = float(x)
    if np.isnan(x) or (np.isinf(x) and not infinite_ok):
        raise MeasureError(f"{what}: {name} is {x}; it must be a finite number")
    return x


def crossings(t, v, level: float, edge: str = "either", what: str = "signal") -> np.ndarray:
    """All times where v crosses level, linearly interpolated.  edge: rise, fall, either."""
    t, v = waveform(t, v, what)
    v = v - _number(level, "the level", what)
    s0, s1 = v[:-1], v[1:]
    if edge == "rise":
        idx = np.nonzero((s0 < 0) & (s1 >= 0))[0]
    elif edge == "fall":
        idx = np.nonzero((s0 > 0) & (s1 <= 0))[0]
    elif edge == "either":
        idx = np.nonzero(((s0 < 0) & (s1 >= 0)) | ((s0 > 0) & (s1 <= 0)))[0]
    else:
        raise ValueError(f"edge {edge!r}")
    frac = s0[idx] / (s0[idx] - s1[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def crossing(t, v, level: float, edge: str, after: float = -np.inf, before: float = np.inf,
             what: str = "signal") -> float:
    """The first crossing in (after, before]; MeasureError if there is none."""
    after = _number(after, "the start of the window", what, infinite_ok=True)
    before = _number(before, "the end of the window", what, infinite_ok=True)
    c = crossings(t, v, level, edge, what)
    c = c[(c > after) & (c <= before)]
    if len(c) == 0:
        raise MeasureError(f"{what}: no {edge} crossing of {level:.6g} in ({after:.6g}, {before:.6g}]")
    return float(c[0])


def value_at(t, v, when: float, what: str = "signal") -> float:
    """v linearly interpolated at `when` (held at its end values outside the run)."""
    t, v = waveform(t, v, what)
    return float(np.interp(_number(when, "the time", what), t, v))


def edge_times(t, v, vdd: float, edge: str, after: float, thresholds: dict, before: float = np.inf,
               what: str = "signal") -> tuple[float, float]:
    """(50 % crossing time, 20-80 % transition time) of the first edge after `after`.

    thresholds: fractions {"delay": 0.5, "slew_lower": 0.2, "slew_upper": 0.8} (from the kit header)."""
    t, v = waveform(t, v, what)
    lo, hi = thresholds["slew_lower"] * vdd, thresholds["slew_upper"] * vdd
    mid = thresholds["delay"] * vdd
    tm = crossing(t, v, mid, edge, after, before, what)
    first, second = (lo, hi) if edge == "rise" else (hi, lo)
    c = crossings(t, v, first, edge, what)
    c = c[(c > after) & (c <= tm)]
    if len(c) == 0:
        raise MeasureError(f"{what}: no {edge} crossing of {first:.6g} before its 50 % point")
    t_a = float(c[-1])                      # the last start crossing before the 50 % point
    t_b = crossing(t, v, second, edge, tm, before, what)
    return tm, t_b - t_a


class NotSettled(MeasureError):
    """A node was not settled where a measurement needs it settled: the run was too short."""


# The settling check: a node counts as settled at a rail when it stays within SETTLE_FRACTION of VDD of
# that rail for SETTLE_HOLD.  1 % of VDD (18 mV at 1.8 V) is well inside the 20/80 % slew thresholds, so
# a delay measured from a node settled this far is not shortened by the node's remaining tail; 100 ps is
# fifty print steps of the default deck and longer than the fastest output edge the cells make.
SETTLE_FRACTION = 0.01
SETTLE_HOLD = 100e-12


def check_settled(t, v, vdd: float, high: bool, until: float, what: str, fraction: float = SETTLE_FRACTION,
                  hold: float = SETTLE_HOLD) -> None:
    """Raise NotSettled unless v stays within fraction * vdd of its rail (VDD if high, else 0) over the
    whole window [until - hold, until].  The window must lie inside the simulated time.  A waveform that
    cannot be measured (measure.waveform) is a MeasureError, never a pass and never NotSettled."""
    t, v = waveform(t, v, what)
    for x, name in ((vdd, "VDD"), (until, "the end of the settle window"), (hold, "the hold time"),
                    (fraction, "the settle fraction")):
        _number(x, name, what)
    a, b = until - hold, until
    if a < t[0] or b > t[-1] * (1 + 1e-9):
        raise MeasureError(f"{what}: settle window {a:.6g}..{b:.6g} s is outside the run "
                           f"({t[0]:.6g}..{t[-1]:.6g} s)")
    m = (t > a) & (t < b)
    vals = np.concatenate(([np.interp(a, t, v)], v[m], [np.interp(b, t, v)]))
    rail = vdd if high else 0.0
    dev = float(np.max(np.abs(vals - rail)))
    if dev > fraction * vdd:
        raise NotSettled(f"{what}: not settled at {'VDD' if high else 'ground'} over {a:.6g}..{b:.6g} s: "
                         f"{dev / vdd * 100:.2f} % of VDD off the rail > {fraction * 100:g} %")
