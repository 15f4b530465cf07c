"""The surrogate in the main job (surrogate_job.py), without ngspice: the planner and the constraint search are
replaced by fakes that answer each searched point from synthetic tables (in seconds, corners all different),
so that the driver's own logic is checked: every table and method sampled in lockstep, the corners searched
once for both methods, each later point seeded with the fit's prediction, transients counted per method
against the direct table's, a failed point that stops its own table's fit only, a miss not offered, and the
verdict of a fit replayed from the recorded values (surrogate_job.replay)."""
from types import SimpleNamespace

import numpy as np
import pytest

from heldreset_tables import surrogate as sg
from heldreset_tables import surrogate_job as sj
from heldreset_tables.characterize import Outcome
from heldreset_tables.flop import ArcDef
from heldreset_tables.model import Table

NS = 1e-9
CELL = "cellx"
AX7 = [x * NS for x in (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)]
AX13 = list(np.geomspace(0.01, 1.5, 13) * NS)
SETUP = ArcDef("setup", "D", "CLK", "setup_rising", ("rise_constraint", "fall_constraint"))
REMOVAL = ArcDef("removal", "RESET_B", "CLK", "removal_rising", ("rise_constraint",))
MPW = ArcDef("min_pulse_width", "CLK", "CLK", "min_pulse_width", ("rise_constraint",))


def smooth(shift):
    """A smooth table in log(slew + 30 ps), in s: its corners all differ."""
    def f(x1, x2=None):
        u = np.log(x1 / NS + 0.03)
        v = 0.0 if x2 is None else np.log(x2 / NS + 0.03)
        return (150 + shift + 40 * u + 25 * v + 6 * u * v + 3 * u * u) * 1e-12
    return f


def key(a, tname):
    return (CELL, a.pin, a.related_pin, a.timing_type, a.when, tname)


TRUTH = {key(SETUP, "rise_constraint"): smooth(0), key(SETUP, "fall_constraint"): smooth(70),
         key(REMOVAL, "rise_constraint"): smooth(300), key(MPW, "rise_constraint"): smooth(20)}
ARCS = {k: a for a in (SETUP, REMOVAL, MPW) for k in TRUTH if k[1:4] == a.key[:3]}


def table_of(k):
    a = ARCS[k]
    if a.arc == "min_pulse_width":
        return Table("constraint_13_0_1", AX13, np.array([TRUTH[k](x) for x in AX13]))
    return Table("vio_7_7_1", AX7, np.array([[TRUTH[k](x, y) for y in AX7] for x in AX7]), AX7)


def outcome(direct_transients=9):
    out = Outcome()
    for k in TRUTH:
        out.tables[k] = (ARCS[k], table_of(k))
    out.stats = {"search": {"per_table": {k: direct_transients * out.tables[k][1].values.size for k in TRUTH}}}
    return out


def spec(baseline=True):
    return SimpleNamespace(
        surrogate={"arcs": ["setup", "removal", "min_pulse_width"], "held_out_rel": 0.05, "held_out_abs": 2e-12,
                   "held_out_removal": 3e-12, "baseline": baseline},
        reference_grids={"setup": {"template": "vio_7_7_1"}, "removal": {"template": "vio_7_7_1"},
                         "min_pulse_width": {"template": "constraint_13_0_1"}},
        resolution=0.2e-12, max_iterations=24, vdd=1.8, bracket_half_width=10e-12, widen_factor=4, widen_times=3)


class Fakes:
    """plan() and run_constraints() for surrogate_job: each search's value is the truth at its point (a clock
    pulse width takes two variants, the second 1 ps wider: the point's value is the larger); 12 transients
    without a seed, 6 with one; `fail` names points whose search fails."""

    def __init__(self, fail=(), wider="capture 1"):
        self.fail = set(fail)
        self.wider = wider
        self.searched, self.seeds, self.rounds = [], [], 0

    def plan(self, spec_, netlists, only_arcs=None, points=None):
        jobs = []
        for (cell, arc), pts in points.items():
            for k, a in ARCS.items():
                if a.arc != arc:
                    continue
                t = table_of(k)
                for i, j in pts:
                    for var in (("capture 0", "capture 1") if a.arc == "min_pulse_width" else ("",)):
                        jobs.append(SimpleNamespace(meta=(cell, a, t.template, t.index_1, t.index_2, i, j, k[5]),
                                                    factory=None, settle=1.0, label=f"{k[5]} {i},{j}", variant=var))
        return [], jobs

    def run_constraints(self, sim, jobs, resolution, max_it, vdd, label="", method="", bracket=None):
        assert method == "itp" and bracket == (10e-12, 4, 3)
        self.rounds += 1
        for j in jobs:
            cell, a, _, i1, i2, i, jj, tname = j.meta
            k = (cell, a.pin, a.related_pin, a.timing_type, a.when, tname)
            pt = (i,) if i2 is None else (i, jj)
            self.searched.append((k, pt, j.variant))
            self.seeds.append((k, pt, j.seed))
            v = TRUTH[k](i1[i]) if i2 is None else TRUTH[k](i1[i], i2[jj])
            v += 1e-12 if j.variant == self.wider else 0.0
            j.error = f"{j.label}: planted failure" if (k, pt) in self.fail else None
            j.con = SimpleNamespace(search=SimpleNamespace(result=None if j.error else v,
                                                           transients=12 if j.seed is None else 6))
        return jobs


@pytest.fixture
def fakes(monkeypatch):
    f = Fakes()
    monkeypatch.setattr(sj, "plan", f.plan)
    monkeypatch.setattr(sj, "run_constraints", f.run_constraints)
    return f


@pytest.fixture(scope="module")
def default_run():
    """One run of the driver on the four tables with both methods (the fits take seconds each)."""
    f = Fakes()
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(sj, "plan", f.plan)
        mp.setattr(sj, "run_constraints", f.run_constraints)
        res = sj.run(spec(), {}, None, outcome(direct_transients=9))
    return f, res


def only(arc, out):
    """The spec and Outcome cut to the tables of one arc kind."""
    sp = spec()
    sp.surrogate = dict(sp.surrogate, arcs=[arc])
    out.tables = {k: v for k, v in out.tables.items() if v[0].arc == arc}
    return sp, out


def test_every_table_is_sampled_in_lockstep_and_judged(default_run):
    fakes, res = default_run
    rows = {r["table"]: r for r in res["tables"]}
    assert len(rows) == 4
    for k in TRUTH:
        r = rows[sj.table_name(k)]
        n = r["points"]
        assert r["budget"] == n // 4
        for m in ("surrogate", "baseline"):
            assert len(r[m]["sampled"]) == n // 4
            assert r[m]["sampled"][:len(sg.corners(r["shape"]))] == [list(c) for c in sg.corners(r["shape"])]
            assert r[m]["held_out"] == n - n // 4
        assert r["offered"] == r["surrogate"]["met"]
    # one round for the corners, then one per added point: 12 points of a 7x7 table are 4 corners and 8 more
    assert res["rounds"] == 9


def test_corners_are_searched_once_for_both_methods_and_later_points_are_seeded(default_run):
    fakes, _ = default_run
    corner_searches = [(k, pt) for k, pt, s in fakes.seeds if s is None]
    assert len(corner_searches) == len(set((k, pt, v) for k, pt, v in fakes.searched
                                           if (k, pt) in set(corner_searches)))
    # every point past the corners carries the fit's prediction as its seed
    for k, pt, s in fakes.seeds:
        if s is None:
            assert pt in [tuple(c) for c in sg.corners(table_of(k).values.shape)]
        else:
            assert abs(s - (TRUTH[k](*[ax[i] for ax, i in zip(
                [table_of(k).index_1] + ([table_of(k).index_2] if table_of(k).index_2 else []), pt)]))) < 200e-12


def test_transients_are_counted_per_method_against_the_direct_table(default_run):
    _, res = default_run
    for r in res["tables"]:
        variants = 2 if r["kind"] == "min_pulse_width" else 1
        ncorner = len(sg.corners(r["shape"]))
        for m in ("surrogate", "baseline"):
            want = variants * (12 * ncorner + 6 * (r["budget"] - ncorner))
            assert r[m]["transients"] == want
            assert r[m]["ratio"] == pytest.approx(want / (9 * r["points"]))
        assert r["direct_transients"] == 9 * r["points"]


@pytest.mark.parametrize("wider", ["capture 1", "capture 0"])
def test_a_pulse_width_sample_takes_the_larger_of_its_searches(monkeypatch, wider):
    """Either variant the wider one (both orders): the sample is the larger value."""
    f = Fakes(wider=wider)
    monkeypatch.setattr(sj, "plan", f.plan)
    monkeypatch.setattr(sj, "run_constraints", f.run_constraints)
    sp, out = only("min_pulse_width", outcome())
    sp.surrogate["baseline"] = False
    res = sj.run(sp, {}, None, out)
    r = next(r for r in res["tables"] if r["kind"] == "min_pulse_width")
    for p, v in zip(r["surrogate"]["sampled"], r["surrogate"]["sampled_values_s"]):
        assert v == pytest.approx(TRUTH[key(MPW, "rise_constraint")](AX13[p[0]]) + 1e-12, abs=1e-18)


def test_a_failed_point_stops_its_own_table_only_and_is_never_given_a_value(monkeypatch):
    bad = (key(SETUP, "fall_constraint"), (6, 6))
    f = Fakes(fail=[bad])
    monkeypatch.setattr(sj, "plan", f.plan)
    monkeypatch.setattr(sj, "run_constraints", f.run_constraints)
    sp, out = only("setup", outcome())
    res = sj.run(sp, {}, None, out)
    rows = {r["table"]: r for r in res["tables"]}
    assert len(rows) == 2
    r = rows[sj.table_name(bad[0])]
    for m in ("surrogate", "baseline"):
        assert "(6, 6)" in r[m]["error"] and "planted failure" in r[m]["error"]
        assert r[m]["met"] is False and "predicted_s" not in r[m]
    assert r["offered"] is False
    others = [x for n, x in rows.items() if n != sj.table_name(bad[0])]
    assert all("error" not in x["surrogate"] and len(x["surrogate"]["sampled"]) == x["budget"] for x in others)


def test_without_the_baseline_only_the_method_runs(fakes):
    sp, out = only("min_pulse_width", outcome())
    sp.surrogate["baseline"] = False
    res = sj.run(sp, {}, None, out)
    assert res["methods"] == {"surrogate": "disagreement"}
    assert all("baseline" not in r for r in res["tables"])


def test_a_table_that_misses_is_not_offered(fakes, default_run):
    """The removal table's 3 ps bound, with the direct table moved 4 ps at one held-out point: that table alone
    misses, names the point, and is not offered; the others are judged as before."""
    _, first = default_run
    sp, out = only("removal", outcome())
    k = key(REMOVAL, "rise_constraint")
    r0 = next(r for r in first["tables"] if r["table"] == sj.table_name(k))
    held = next((i, j) for i in range(7) for j in range(7) if [i, j] not in r0["surrogate"]["sampled"])
    pred = np.asarray(r0["surrogate"]["predicted_s"])
    a, t = out.tables[k]
    vals = t.values.copy()
    vals[held] = pred[held] + 3e-12 * 1.0001 + 0.0
    out.tables[k] = (a, Table(t.template, t.index_1, vals, t.index_2))
    res = sj.run(sp, {}, None, out)
    r = next(r for r in res["tables"] if r["table"] == sj.table_name(k))
    assert r["surrogate"]["sampled"] == r0["surrogate"]["sampled"]       # the held-out point was never sampled
    assert r["surrogate"]["met"] is False and r["offered"] is False
    assert tuple(r["surrogate"]["worst_index"]) == held
    assert r["surrogate"]["worst_abs_s"] == pytest.approx(3e-12 * 1.0001, rel=1e-6)
    vals[held] = pred[held] + 3e-12 * 0.9999
    out.tables[k] = (a, Table(t.template, t.index_1, vals, t.index_2))
    res = sj.run(sp, {}, None, out)
    r = next(r for r in res["tables"] if r["table"] == sj.table_name(k))
    assert r["surrogate"]["met"] == r0["surrogate"]["met"]


def test_a_fit_replayed_from_its_recorded_values_gives_the_same_verdict(default_run):
    _, res = default_run
    for r in res["tables"]:
        for m in ("surrogate", "baseline"):
            f, gate = sj.replay(r, res["bounds"], m)
            assert np.array_equal(f.predict_grid(), np.asarray(r[m]["predicted_s"]))
            assert gate["met"] == r[m]["met"] and gate["worst_index"] == tuple(r[m]["worst_index"])


def test_a_replay_that_asks_for_another_point_is_refused(default_run):
    import copy
    _, res = default_run
    r = copy.deepcopy(res["tables"][0])
    r["surrogate"]["sampled"][5], r["surrogate"]["sampled"][6] = r["surrogate"]["sampled"][6], r["surrogate"]["sampled"][5]
    with pytest.raises(sg.SurrogateError, match="asks for"):
        sj.replay(r, res["bounds"], "surrogate")
