"""Threshold crossings by linear interpolation between simulated points."""
from __future__ import annotations

import numpy as np


class MeasureError(ValueError):
    pass


def crossings(t, v, level: float, edge: str = "either") -> np.ndarray:
    """All times where v crosses level, linearly interpolated.  edge: rise, fall, either."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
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
    c = crossings(t, v, level, edge)
    c = c[(c > after) & (c <= before)]
    if len(c) == 0:
        raise MeasureError(f"{what}: no {edge} crossing of {level:.6g} in ({after:.6g}, {before:.6g}]")
    return float(c[0])


def value_at(t, v, when: float) -> float:
    return float(np.interp(when, t, v))


def edge_times(t, v, vdd: float, edge: str, after: float, thresholds: dict, before: float = np.inf,
               what: str = "signal") -> tuple[float, float]:
    """(50 % crossing time, 20-80 % transition time) of the first edge after `after`.

    thresholds: fractions {"delay": 0.5, "slew_lower": 0.2, "slew_upper": 0.8} (from the kit header)."""
    lo, hi = thresholds["slew_lower"] * vdd, thresholds["slew_upper"] * vdd
    mid = thresholds["delay"] * vdd
    tm = crossing(t, v, mid, edge, after, before, what)
    first, second = (lo, hi) if edge == "rise" else (hi, lo)
    c = crossings(t, v, first, edge)
    c = c[(c > after) & (c <= tm)]
    if len(c) == 0:
        raise MeasureError(f"{what}: no {edge} crossing of {first:.6g} before its 50 % point")
    t_a = float(c[-1])                      # the last start crossing before the 50 % point
    t_b = crossing(t, v, second, edge, tm, before, what)
    return tm, t_b - t_a
