"""CI re-bisects a fixed sample of the dense reference points afresh and compares them with the committed
reference library (libs/ungated/heldreset_tables__tt_025C_1v80_dense.lib, every measured table of
spec/tt_dense.toml) within the bisection's resolution.

The committed values come from the spec's interpolating search (search.py); the fresh ones from plain
bisection of the experiment's wide bracket (bisect.py), on the netlist that CI's fresh run extracted
(tests/conftest.py fresh_run), from that run's empty cache.  Both searches end on a bracket at most the
resolution wide around the same edge and report its passing end, so on a monotone table the two lie within
one resolution of each other.  The sample is fixed: three points of each two-dimensional table, most of them
off the kit's 3x3 grid and one in its last row or column, and three of each pulse-width table.  The
comparison itself is checked just past its limit on both sides, and on garbled input, without ngspice."""
import copy
from pathlib import Path

import numpy as np
import pytest

from heldreset_tables.characterize import characterise
from heldreset_tables.kit import read_written_table_si
from heldreset_tables.sim import Simulator, cores
from heldreset_tables.spec import load

ROOT = Path(__file__).resolve().parent.parent
DENSE = ROOT / "spec" / "tt_dense.toml"
UNGATED = ROOT / "libs" / "ungated" / "heldreset_tables__tt_025C_1v80_dense.lib"
DFF = "sky130_fd_sc_hd__dfrtp_1"
# arc kind -> the (index_1, index_2) points re-bisected (pulse widths: (index_1, 0)); every table of the arc
SAMPLE = {"setup": [(0, 6), (3, 3), (6, 1)], "hold": [(1, 5), (4, 2), (6, 6)],
          "recovery": [(0, 0), (2, 4), (5, 6)], "removal": [(0, 3), (3, 0), (6, 4)],
          "min_pulse_width": [(0, 0), (5, 0), (12, 0)]}


def differences(fresh: dict, committed: dict, resolution: float) -> list[str]:
    """Each sampled point whose fresh value is more than one resolution from the committed one, or that has no
    finite value on either side (a check that cannot run is a failure, never a pass).  fresh, committed:
    {(table name, point): value s}; the two must hold the same points."""
    bad = []
    if set(fresh) != set(committed):
        bad.append(f"points differ: only fresh {sorted(set(fresh) - set(committed))}, only committed "
                   f"{sorted(set(committed) - set(fresh))}")
    for k in sorted(set(fresh) & set(committed)):
        a, b = fresh[k], committed[k]
        if not (np.isfinite(a) and np.isfinite(b)):
            bad.append(f"{k}: no value (fresh {a}, committed {b})")
        elif abs(a - b) > resolution * (1 + 1e-9):
            bad.append(f"{k}: fresh {a * 1e12:.3f} ps, committed {b * 1e12:.3f} ps, "
                       f"|difference| {abs(a - b) * 1e12:.3f} ps > {resolution * 1e12:.1f} ps")
    if not fresh:
        bad.append("no point compared")
    return bad


def test_differences_just_past_the_resolution_on_each_side():
    res = 0.2e-12
    base = {("t", (0, 0)): 100e-12, ("t", (1, 1)): -50e-12}
    for sign in (+1, -1):
        over = dict(base)
        over[("t", (1, 1))] += sign * res * 1.01
        assert differences(over, base, res) and "(1, 1)" in differences(over, base, res)[0]
        under = dict(base)
        under[("t", (1, 1))] += sign * res * 0.99
        assert differences(under, base, res) == []
    assert differences(base, base, res) == []


def test_differences_refuse_garbled_or_missing_points():
    res = 0.2e-12
    base = {("t", (0, 0)): 100e-12, ("t", (1, 1)): -50e-12}
    assert differences({**base, ("t", (1, 1)): float("nan")}, base, res)
    assert differences(base, {**base, ("t", (0, 0)): float("inf")}, res)
    assert differences({("t", (0, 0)): 100e-12}, base, res)
    assert differences({}, {}, res)


@pytest.mark.slow
def test_a_fixed_sample_of_reference_points_rebisected_afresh_agrees_within_the_resolution(fresh_run, tmp_path):
    spec = copy.copy(load(DENSE))
    spec.search_method = "bisection"                  # plain bisection of the wide bracket, afresh
    net = fresh_run["netlists"][DFF]
    points = {(DFF, arc): pts for arc, pts in SAMPLE.items()}
    with Simulator(tmp_path / "runs", tmp_path / "cache", cores()) as sim:
        out = characterise(spec, {DFF: net}, sim, only_arcs={DFF: list(SAMPLE)}, points=points)
    assert not out.failed_points, out.failed_points
    fresh, committed = {}, {}
    for key, (a, tab) in out.tables.items():
        cell, pin, rel, ttype, when, tname = key
        if a.arc not in SAMPLE:
            continue
        assert tab.template == spec.reference_grids[a.arc]["template"]
        ref = read_written_table_si(UNGATED, cell, pin, rel, ttype, tname, when)
        assert np.allclose(ref.index_1, tab.index_1, rtol=1e-9)
        v = np.atleast_2d(np.asarray(tab.values).T).T
        r = np.atleast_2d(np.asarray(ref.values).T).T
        for i, j in SAMPLE[a.arc]:
            name = f"{rel}->{pin} {ttype}{' when ' + when if when else ''} {tname}"
            fresh[(name, (i, j))] = float(v[i, j])
            committed[(name, (i, j))] = float(r[i, j])
    # every table of the sampled arcs is there: setup and hold two each, recovery and removal one, three pulse widths
    assert len({k[0] for k in fresh}) == 9, sorted({k[0] for k in fresh})
    bad = differences(fresh, committed, spec.resolution)
    assert not bad, "\n".join(bad)
