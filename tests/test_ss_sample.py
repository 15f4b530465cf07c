"""A fixed sample of points at the kit's ss_100C_1v60 corner (spec/ss.toml), run with ngspice through
characterise(): the recovery points whose symmetric bracket [-m, m] puts the first midpoint at tau = 0
with equal slews (the two ramps would start and end together; at this corner ngspice 45 once stopped
there with "Timestep too small", and the whole run with it), and the clear points at the largest load of
the clear table (whose fixed settle time was once too short).  Each must run through to a value.

The ss corner itself is not built and stands on UNMET.md; these points are not compared with the kit."""
from pathlib import Path

import numpy as np
import pytest

from conftest import flop_arcs
from heldreset_tables.characterize import characterise, grid_of
from heldreset_tables.layout import extract_all
from heldreset_tables.sim import Simulator, cores
from heldreset_tables.spec import load

ROOT = Path(__file__).resolve().parent.parent
DFF = "sky130_fd_sc_hd__dfrtp_1"


@pytest.fixture(scope="module")
def ss(tmp_path_factory):
    spec = load(ROOT / "spec" / "ss.toml")
    d = tmp_path_factory.mktemp("ss")
    nets = extract_all([DFF], spec.pdk_root, d / "layout", pdk=spec.pdk, library=spec.library,
                       stress=spec.stress_parameters)
    _, i1, i2 = grid_of(spec, DFF, flop_arcs()["recovery"])
    assert i1 == i2                                       # equal slews on the diagonal
    _, c1, c2 = grid_of(spec, DFF, flop_arcs()["clear"])
    last = len(c2) - 1
    points = {(DFF, "recovery"): [(0, 0), (2, 2)], (DFF, "clear"): [(0, last), (len(c1) - 1, last)]}
    sim = Simulator(d / "runs", d / "cache", min(cores(), 4))
    out = characterise(spec, nets, sim, only_arcs={DFF: ["recovery", "clear"]}, points=points)
    return spec, out, points, sim


def test_the_sample_runs_through_with_no_failed_point(ss):
    spec, out, points, sim = ss
    assert not out.failed_points, out.failed_points
    assert not out.errors


def test_recovery_points_with_a_symmetric_bracket_get_values(ss):
    spec, out, points, _ = ss
    t = out.tables[(DFF, "RESET_B", "CLK", "recovery_rising", None, "rise_constraint")][1]
    for i, j in points[(DFF, "recovery")]:
        v = t.values[i, j]
        assert np.isfinite(v) and -2e-9 < v < 3e-9, (i, j, v)


def test_largest_load_clear_points_get_values(ss):
    spec, out, points, _ = ss
    for tname in ("cell_fall", "fall_transition"):
        t = out.tables[(DFF, "Q", "RESET_B", "clear", None, tname)][1]
        for i, j in points[(DFF, "clear")]:
            assert np.isfinite(t.values[i, j]) and 0 < t.values[i, j] < 10e-9, (tname, i, j, t.values[i, j])
