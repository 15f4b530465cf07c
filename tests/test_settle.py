"""The settling check and what characterise() does with a run that did not settle or that ngspice gave
up on.  The settling check is measured (measure.check_settled), just past its limit on each side and
on each rail; characterise() runs through a fake simulator whose output node is a first-order response
of time constant TAU to the inverted input, so that whether a run settled is known in advance.  No
ngspice runs here (tests/test_sim.py and tests/test_bisect.py plant real ngspice failures)."""
from pathlib import Path

import numpy as np
import pytest

from heldreset_tables import flop as dff
from heldreset_tables.characterize import characterise
from heldreset_tables.measure import SETTLE_FRACTION, SETTLE_HOLD, MeasureError, NotSettled, check_settled
from heldreset_tables.pipeline import judge_tables
from heldreset_tables.sim import RunFailure
from heldreset_tables.spec import load

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
INV = "sky130_fd_sc_hd__inv_1"


# ---------------------------------------------------------------- the check itself

def _wave(dev_frac, high):
    t = np.linspace(0, 1e-9, 1001)
    rail = VDD if high else 0.0
    v = np.full_like(t, rail)
    v[950] = rail + (-1 if high else 1) * dev_frac * VDD        # one sample inside the last 100 ps
    return t, v


@pytest.mark.parametrize("high", [True, False], ids=["at_vdd", "at_ground"])
def test_settle_check_just_past_its_limit_fails(high):
    t, v = _wave(SETTLE_FRACTION * 1.01, high)
    with pytest.raises(NotSettled, match="1.01 % of VDD off the rail"):
        check_settled(t, v, VDD, high, 1e-9, "Q")


@pytest.mark.parametrize("high", [True, False], ids=["at_vdd", "at_ground"])
def test_settle_check_just_inside_its_limit_passes(high):
    t, v = _wave(SETTLE_FRACTION * 0.99, high)
    check_settled(t, v, VDD, high, 1e-9, "Q")


def test_settle_check_looks_at_the_whole_hold_window_and_only_it():
    t, v = _wave(0.5, True)                                      # a big excursion 50 ps before the end
    with pytest.raises(NotSettled):
        check_settled(t, v, VDD, True, 1e-9, "Q")
    check_settled(t, v, VDD, True, 1e-9 - 60e-12, "Q", hold=SETTLE_HOLD - 50e-12)   # window ends before it
    t2, v2 = _wave(0.0, True)
    v2[1000 - int(SETTLE_HOLD / 1e-12) - 2] = 0.0               # just before the window: not looked at
    check_settled(t2, v2, VDD, True, 1e-9, "Q")


def test_settle_check_at_the_wrong_rail_fails():
    t, v = _wave(0.0, True)
    with pytest.raises(NotSettled):
        check_settled(t, v, VDD, False, 1e-9, "Q")


def test_settle_window_outside_the_run_is_an_error_not_a_pass():
    t, v = _wave(0.0, True)
    with pytest.raises(MeasureError, match="outside the run"):
        check_settled(t, v, VDD, True, 2e-9, "Q")
    with pytest.raises(MeasureError, match="outside the run"):
        check_settled(t, v, VDD, True, 50e-12, "Q")


# ---------------------------------------------------------------- through characterise()

class FakeCache:
    hits = 0


class FakeSim:
    """Simulator stand-in for the comb deck: input 'a' from the run's PWL alter, output 'y' a first-order
    response (time constant tau(run)) to VDD - a.  fail: tags to answer with a RunFailure."""

    def __init__(self, tau, fail=()):
        self.tau, self.fail = tau, set(fail)
        self.transients = self.processes = 0
        self.workers = 1
        self.cache = FakeCache()
        self.settles = []

    def run(self, runs, label=""):
        out = []
        for r in runs:
            self.transients += 1
            if r.tag in self.fail:
                out.append(RunFailure(tag=r.tag, message="doAnalyses: TRAN:  Timestep too small; trouble with "
                                      "node \"y\"", attempts=3))
                continue
            pwl = next(a for a in r.alters if a.startswith("alter @va[pwl]"))
            nums = [float(x) for x in pwl.split("= [", 1)[1].rsplit("]", 1)[0].split()]
            pts = np.array(nums).reshape(-1, 2)
            t = np.append(np.arange(0.0, r.tstop - 0.5e-12, 1e-12), r.tstop)   # ends at the stop time
            a = np.interp(t, pts[:, 0], pts[:, 1])
            tau = self.tau(r)
            y = np.empty_like(t)
            y[0] = VDD - a[0]
            k = 1 - np.exp(-1e-12 / tau)
            for n in range(1, len(t)):
                y[n] = y[n - 1] + (VDD - a[n] - y[n - 1]) * k
            out.append({"time": t, "v(a)": a, "v(y)": y})
        return out


@pytest.fixture
def spec():
    s = load(ROOT / "spec" / "tt.toml", tools=())
    s.cells = [c for c in s.cells if c.name == INV]
    s.cells[0].arcs = ["combinational"]
    return s


PTS = {(INV, "combinational"): [(0, 0), (0, 6), (3, 4)]}


def _load_of(run):
    return float(next(a for a in run.alters if a.startswith("alter cload")).split("=")[1])


def test_an_unsettled_run_is_made_again_longer_and_then_measured(spec):
    # tau = first guess / 4: exp(-4) = 1.8 % is left at the first settle time, exp(-8) at the second
    sim = FakeSim(lambda r: dff.settle_guess(_load_of(r)) / 4)
    out = characterise(spec, {INV: "unused"}, sim, points=PTS)
    assert not out.errors and not out.failed_points
    assert sim.transients == 2 * len(PTS[(INV, "combinational")])      # every run made twice
    t = out.tables[(INV, "Y", "A", "combinational", None, "cell_fall")][1]
    assert np.isfinite(t.values[0, 0]) and np.isnan(t.values[1, 1])     # only the asked points


def test_a_run_that_never_settles_fails_its_point_only(spec):
    slow = {(INV, "A", 3, 4)}
    sim = FakeSim(lambda r: 1.0 if r.tag in slow else 5e-12)            # 1 s: never settles
    out = characterise(spec, {INV: "unused"}, sim, points=PTS)
    assert len(out.failed_points) == 1 and f"{INV} A->Y [3,4]" in out.failed_points[0]["item"]
    assert "not settled after 3 longer runs" in out.failed_points[0]["reason"]
    t = out.tables[(INV, "Y", "A", "combinational", None, "cell_rise")][1]
    assert np.isnan(t.values[3, 4]) and np.isfinite(t.values[0, 0]) and np.isfinite(t.values[0, 6])


def test_a_run_ngspice_gave_up_on_fails_its_point_only_with_the_message(spec):
    sim = FakeSim(lambda r: 5e-12, fail={(INV, "A", 0, 6)})
    out = characterise(spec, {INV: "unused"}, sim, points=PTS)
    assert len(out.failed_points) == 1
    f = out.failed_points[0]
    assert "[0,6]" in f["item"] and "Timestep too small" in f["reason"] and "ngspice failed" in f["reason"]
    t = out.tables[(INV, "Y", "A", "combinational", None, "cell_fall")][1]
    assert np.isnan(t.values[0, 6]) and np.isfinite(t.values[0, 0]) and np.isfinite(t.values[3, 4])
    assert sim.transients == 3                                           # no settle round for the others


def test_the_failed_point_leaves_its_tables_out_and_names_itself(spec):
    sim = FakeSim(lambda r: 5e-12, fail={(INV, "A", 0, 6)})
    out = characterise(spec, {INV: "unused"}, sim)                       # every point of the arc
    stats, misses, verdict, cells_out = judge_tables(spec, out)
    left = dict(misses)
    for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        why = left[(INV, "Y", "A", "combinational", None, t)]
        assert why.startswith("not measured:") and "[0,6]" in why and "Timestep too small" in why
