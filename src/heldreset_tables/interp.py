"""Table look-up as OpenSTA 3.1 does it: linear in one index, bilinear in two.

OpenSTA (liberty/TableModel.cc, Table1::findValue and Table2::findValue) picks, on each axis, the
grid interval that holds the value; a value at or below the first grid point uses the first
interval and a value at or above the last grid point uses the last interval.  Outside the grid the
value is therefore extrapolated linearly from the first or last interval, in both axes at once
(the bilinear formula with weights below 0 or above 1).  An axis with one grid point makes the
table constant along that axis.  tests/test_interp.py compares these functions with the "Table
value" lines of OpenSTA's report_dcalc and with its pulse-width report, inside and outside the grid.

OpenSTA computes in single precision (relative rounding about 6e-8 per operation); these functions
compute in double precision.  For table values of a few ns the difference stays near 1e-6 ns or
below, far inside the 1e-4 ns the sign-off check allows; the OpenSTA comparisons in the tests use
2e-6 ns (the reports print six decimals).

strict=True refuses to extrapolate: a value outside [first, last] of its axis raises OutOfGrid.
"""
from __future__ import annotations

import bisect
import math

import numpy as np

from . import model


class OutOfGrid(ValueError):
    """strict mode: a look-up value lies outside the table's grid."""


def _axis(values, what: str) -> list[float]:
    xs = [float(v) for v in values]
    if not xs:
        raise ValueError(f"{what}: empty index")
    if not all(math.isfinite(v) for v in xs):
        raise ValueError(f"{what}: index has a value that is not finite: {xs}")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise ValueError(f"{what}: index is not strictly increasing: {xs}")
    return xs


def _interval(xs: list[float], x: float, strict: bool, what: str) -> tuple[int, float]:
    """(i, t): the look-up uses points i and i+1 with weight t on point i+1 (t may be < 0 or > 1
    outside the grid).  For a one-point axis: (0, 0.0)."""
    if not math.isfinite(x):
        raise ValueError(f"{what}: look-up value {x!r} is not finite")
    if strict and not xs[0] <= x <= xs[-1]:
        raise OutOfGrid(f"{what}: {x!r} is outside the grid [{xs[0]!r}, {xs[-1]!r}]")
    n = len(xs)
    if n == 1:
        return 0, 0.0
    if x <= xs[0]:
        i = 0
    elif x >= xs[-1]:
        i = n - 2
    else:
        i = bisect.bisect_right(xs, x) - 1
    lo, hi = xs[i], xs[i + 1]
    return i, (x - lo) / (hi - lo)


def interp1(table: model.Table, x1: float, *, strict: bool = False) -> float:
    """Value of a one-index table at x1 (linear; extrapolated from the end interval outside the grid
    unless strict)."""
    if table.index_2 is not None:
        raise ValueError(f"table {table.template}: has two indices; use interp2")
    xs = _axis(table.index_1, f"table {table.template} index_1")
    v = np.asarray(table.values, dtype=float)
    if v.shape != (len(xs),):
        raise ValueError(f"table {table.template}: values shape {v.shape} != ({len(xs)},)")
    i, t = _interval(xs, float(x1), strict, f"table {table.template} index_1")
    if len(xs) == 1:
        return float(v[0])
    return float((1.0 - t) * v[i] + t * v[i + 1])


def interp2(table: model.Table, x1: float, x2: float, *, strict: bool = False) -> float:
    """Value of a two-index table at (x1 on index_1, x2 on index_2): bilinear inside the grid,
    extrapolated from the end intervals outside it unless strict."""
    if table.index_2 is None:
        raise ValueError(f"table {table.template}: has one index; use interp1")
    xs1 = _axis(table.index_1, f"table {table.template} index_1")
    xs2 = _axis(table.index_2, f"table {table.template} index_2")
    v = np.asarray(table.values, dtype=float)
    if v.shape != (len(xs1), len(xs2)):
        raise ValueError(f"table {table.template}: values shape {v.shape} != ({len(xs1)}, {len(xs2)})")
    i, t = _interval(xs1, float(x1), strict, f"table {table.template} index_1")
    j, u = _interval(xs2, float(x2), strict, f"table {table.template} index_2")
    i1 = i + 1 if len(xs1) > 1 else i
    j1 = j + 1 if len(xs2) > 1 else j
    return float((1.0 - t) * (1.0 - u) * v[i, j]
                 + t * (1.0 - u) * v[i1, j]
                 + t * u * v[i1, j1]
                 + (1.0 - t) * u * v[i, j1])
