"""The interpolating constraint search (search.py) against plain bisection (bisect.py), on fake tables
(no ngspice): every value within the resolution of bisection's, in fewer runs; the bound on the steps;
brackets from the neighbours, their widening and the fall-back to the wide bracket; a failed run, a
failed row reference and a deadlock each end their points as errors, never as values."""
import math

import numpy as np
import pytest

from heldreset_tables import flop as dff, search
from heldreset_tables.bisect import Search
from heldreset_tables.characterize import ArcDef, SearchJob, run_constraints
from heldreset_tables.sim import RunFailure

PS = 1e-12
RES = 0.2 * PS
VDD = 1.8
TSTOP = 10e-9
I1 = [0.01e-9, 0.5e-9, 1.5e-9]
I2 = [0.01e-9, 0.5e-9, 1.5e-9]


class FakeRun:
    def __init__(self, label, x):
        self.tag = (label, x)


class FakeSim:
    """A run is (label, x); its waveform carries x and Q settled at the rail.  fail_at: xs whose run ngspice
    'gives up on'.  Counts runs and rounds."""

    def __init__(self, fail_at=()):
        self.rounds = []
        self.fail_at = set(fail_at)

    def run(self, runs, label=""):
        self.rounds.append(len(runs))
        out = []
        for r in runs:
            lbl, x = r.tag
            if (lbl, x) in self.fail_at:
                out.append(RunFailure(r.tag, "doAnalyses: TRAN: Timestep too small", 3))
                continue
            out.append({"x": x, "time": np.array([0.0, TSTOP]), "v(q)": np.array([VDD, VDD])})
        return out

    transients = 0


def _job(table, i, j, boundary, kind="pushout", tname="rise_constraint", wide=1.5e-9, one_d=False):
    """A SearchJob whose judgement is x >= boundary.  pushout: clock-to-Q = 300 ps + 30 ps * exp(-(x -
    boundary) / 10 ps) for x > boundary - 15 ps (the 10 % limit is reached at x = boundary), no edge
    below; pass_fail: a step.  lo_may_pass for a 1-D pulse-width-like table."""
    label = f"{table} {tname} [{i},{j}]"
    a = ArcDef(table, "D", "CLK", f"{table}_rising", ("rise_constraint", "fall_constraint"))

    def measure(w):
        x = w["x"]
        if kind == "pushout":
            if x <= boundary - 15 * PS:
                return None
            return 300 * PS + 30 * PS * math.exp(-(x - boundary) / (10 * PS))
        return 0.0 if x >= boundary else None

    lo_may_pass = one_d
    lo, hi = (-wide, wide) if not one_d else (0.1e-9, 2.1e-9)

    def factory(settle):
        s = Search(label, lo, hi, lambda x: FakeRun(label, x), measure, kind, 0.10, lo_may_pass=lo_may_pass)
        return dff.Constraint(s, True, TSTOP)

    meta = ("cell", a, "tmpl", I1, None if one_d else I2, i, j, tname)
    return SearchJob(meta, factory, dff.SETTLE, label)


def _table(fn, kind="pushout", table="setup", one_d=False, **kw):
    if one_d:
        return [_job(table, i, 0, fn(i, 0), kind, one_d=True, **kw) for i in range(3)]
    return [_job(table, i, j, fn(i, j), kind, **kw) for i in range(3) for j in range(3)]


def _run(jobs, method, sim=None, bracket=(10 * PS, 4.0, 3), max_it=24):
    sim = sim or FakeSim()
    run_constraints(sim, jobs, RES, max_it, VDD, method=method, bracket=bracket)
    return sim


SMOOTH = lambda i, j: 60 * PS + 110 * PS * j - 70 * PS * i + 8 * PS * i * j + 0.0137 * PS   # noqa: E731


@pytest.mark.parametrize("kind", ["pushout", "pass_fail"])
def test_every_value_within_the_resolution_of_bisection_and_fewer_runs(kind):
    a, b = _table(SMOOTH, kind), _table(SMOOTH, kind)
    _run(a, "itp")
    _run(b, "bisection")
    for ja, jb in zip(a, b):
        assert ja.error is None and jb.error is None, (ja.error, jb.error)
        va, vb = ja.con.search.result, jb.con.search.result
        x = SMOOTH(ja.meta[5], ja.meta[6])
        assert x <= va <= x + RES and x <= vb <= x + RES     # each brackets the true boundary
        assert abs(va - vb) <= RES
    n_itp = sum(j.con.search.transients for j in a)
    n_bis = sum(j.con.search.transients for j in b)
    assert n_itp < n_bis, (n_itp, n_bis)
    if kind == "pushout":                                     # the score's steps: well under bisection's
        assert n_itp <= 0.6 * n_bis, ([j.con.search.transients for j in a], n_bis)


def test_every_point_measures_its_own_reference_under_pushout():
    """As bisection, from the same deck: each point's first run is its wide bracket's passing end."""
    jobs = _table(SMOOTH)
    _run(jobs, "itp")
    for j in jobs:
        x0, m0, ok0 = j.con.search.history[0]
        assert x0 == pytest.approx(1.5e-9) and ok0 and j.con.search.ref == m0
    far = [x for j in jobs for x, _, _ in j.con.search.history if x >= 1.4e-9]
    assert len(far) == 9


def test_steps_stay_within_the_itp_bound_on_a_step_function():
    """Pass-fail has no score: every step is a midpoint; from the wide bracket the steps are bisection's."""
    jobs = [_job("removal", 0, 0, 0.123456e-9, "pass_fail")]
    _run(jobs, "itp")
    s = jobs[0].con.search
    need = math.ceil(math.log2((3e-9) / RES))
    assert s.iterations <= need + search.N_SLACK
    assert s.result - RES <= 0.123456e-9 <= s.result


def test_a_bracket_that_does_not_hold_is_widened_by_the_factor():
    """(0,1) sits 500 ps above (0,0), its one neighbour: its first half width is 10 ps x 4**2 (one
    neighbour, search.START_LEVEL), so the first bracket (20 +- 160 ps) fails at both ends and moves up by
    10 x 4**3 = 640 ps, where it holds."""
    assert search.START_LEVEL["one"] == 2
    fn = lambda i, j: (20 * PS if j == 0 else 520 * PS) - 50 * PS * i          # noqa: E731
    jobs = _table(fn, "pass_fail")
    _run(jobs, "itp")
    j01 = next(j for j in jobs if j.meta[5] == 0 and j.meta[6] == 1)
    xs = [x for x, _, _ in j01.con.search.history[:3]]
    assert xs[0] == pytest.approx(180 * PS) and xs[1] == pytest.approx(-140 * PS)   # pred 20 +- 160, both fail
    assert xs[2] == pytest.approx(820 * PS)                                          # +640: holds
    assert j01.error is None and abs(j01.con.search.result - 520 * PS) <= RES


def test_after_the_widenings_the_wide_end_is_taken():
    fn = lambda i, j: (0.0 if j == 0 else 1.4e-9)                                  # noqa: E731
    jobs = _table(fn, "pass_fail")
    _run(jobs, "itp", bracket=(10 * PS, 2.0, 1))
    j01 = next(j for j in jobs if j.meta[5] == 0 and j.meta[6] == 1)
    xs = [x for x, _, _ in j01.con.search.history[:4]]
    assert xs[3] == pytest.approx(1.5e-9)                    # 10 + 20 ps up, then the wide end
    assert j01.error is None and abs(j01.con.search.result - 1.4e-9) <= RES


def test_rail_limited_pulse_width_costs_one_run():
    fn = lambda i, j: 0.05e-9                               # noqa: E731  every width from the wide lo passes
    jobs = _table(fn, "pass_fail", table="mpw", one_d=True)
    _run(jobs, "itp")
    for j in jobs:
        s = j.con.search
        assert s.rail_limited and s.result == pytest.approx(0.1e-9) and s.transients == 1


def test_searched_pulse_width_takes_its_neighbour_s_bracket():
    fn = lambda i, j: 0.3e-9 + 0.05e-9 * i                  # noqa: E731
    jobs = _table(fn, "pass_fail", table="mpw", one_d=True)
    _run(jobs, "itp")
    for j in jobs:
        assert j.error is None and abs(j.con.search.result - fn(j.meta[5], 0)) <= RES
    assert jobs[2].con.search.transients < jobs[0].con.search.transients


def test_a_failed_run_fails_its_point_only():
    jobs = _table(SMOOTH, "pass_fail")
    bad = jobs[4]
    # the first run of (1,1) is its bracket's hi end: pred + 10 ps
    sim = FakeSim()
    real = sim.run

    def run(runs, label=""):
        out = real(runs, label)
        return [RunFailure(r.tag, "Timestep too small", 3) if r.tag[0] == bad.label else o
                for r, o in zip(runs, out)]
    sim.run = run
    _run(jobs, "itp", sim)
    assert bad.error and "Timestep too small" in bad.error and bad.con.search.result is None or bad.error
    others = [j for j in jobs if j is not bad]
    assert all(j.error is None for j in others if (j.meta[5], j.meta[6]) not in ((1, 2), (2, 1), (2, 2)))
    for j in others:
        if j.error is None:
            assert abs(j.con.search.result - SMOOTH(j.meta[5], j.meta[6])) <= RES


def test_a_failed_reference_fails_its_point_only():
    jobs = _table(SMOOTH)
    bad = jobs[3]                                             # (1,0)
    sim = FakeSim()
    real = sim.run

    def run(runs, label=""):
        out = real(runs, label)
        return [RunFailure(r.tag, "no convergence", 3) if r.tag[0] == bad.label and r.tag[1] > 1.4e-9 else o
                for r, o in zip(runs, out)]
    sim.run = run
    _run(jobs, "itp", sim)
    assert bad.error and "no convergence" in bad.error
    for j in jobs:
        if j is not bad:
            assert j.error is None and abs(j.con.search.result - SMOOTH(j.meta[5], j.meta[6])) <= RES


def test_waiting_on_a_point_that_never_finishes_is_an_error():
    def stuck():
        while True:
            yield []
    with pytest.raises(RuntimeError, match="wait on points that never finish"):
        search.drive(FakeSim(), [stuck()], "t")


@pytest.mark.parametrize("order", [0, 1])
def test_parallelogram_prediction_uses_unequal_neighbours(order):
    """Corners all differ; the prediction is v(i-1,j) + v(i,j-1) - v(i-1,j-1), in either order of
    registration."""
    t = search.Tables()
    jobs = _table(lambda i, j: (i * 3 + j ** 2) * PS)
    for j in (jobs if order == 0 else list(reversed(jobs))):
        t.add(j)
    key = lambda i, j: ((0, "cell", jobs[0].meta[1].key, "rise_constraint", ""), i, j)  # noqa: E731
    t.values[key(0, 0)] = 1 * PS
    t.values[key(0, 1)] = 5 * PS
    t.values[key(1, 0)] = 11 * PS
    j11 = next(j for j in jobs if j.meta[5] == 1 and j.meta[6] == 1)
    assert t.predict(j11) == pytest.approx(15 * PS)
    j02 = next(j for j in jobs if j.meta[5] == 0 and j.meta[6] == 2)
    # along the row: 5 + (5 - 1) * (1.5 - 0.5) / (0.5 - 0.01)
    assert t.predict(j02) == pytest.approx(5 * PS + 4 * PS * 1.0 / 0.49)


def test_a_failing_side_scorer_cuts_the_steps_and_keeps_the_answer():
    """Removal-like: pass-fail, and on failing runs a score that falls linearly to zero at the boundary
    (the latch's log law, exp(-d / tau) with d = -tau ln(b - x)).  With the scorer the same table takes
    fewer runs; every value stays within the resolution of the boundary."""
    fn = lambda i, j: (280 + 135 * j + 130 * i + 3 * i * j) * PS + 0.0137 * PS      # noqa: E731
    plain, scored = _table(fn, "pass_fail"), _table(fn, "pass_fail")
    for job in scored:
        b = fn(job.meta[5], job.meta[6])
        f0 = job.factory

        def factory(settle, f0=f0, b=b):
            con = f0(settle)
            con.search.scorer = lambda w, b=b: None if w["x"] >= b else (b - w["x"]) / PS
            con.search.score_span = 30 * PS
            return con
        job.factory = factory
    _run(plain, "itp")
    _run(scored, "itp")
    for j in scored:
        assert j.error is None and 0 <= j.con.search.result - fn(j.meta[5], j.meta[6]) <= RES
    assert (sum(j.con.search.transients for j in scored) < sum(j.con.search.transients for j in plain))


@pytest.mark.parametrize("off", [0.0, 25 * PS, -300 * PS])
def test_a_seeded_point_brackets_its_seed_first_and_keeps_bisections_answer(off):
    """A point with a seed (SearchJob.seed: the surrogate's prediction) waits for no neighbour and brackets the
    seed first, +- bracket_half_width x widen_factor ** START_LEVEL["seed"]; a seed far off is widened as any
    prediction.  The answer stays within the resolution of the true boundary, as bisection's."""
    h = 10 * PS * 4.0 ** search.START_LEVEL["seed"]
    a = _table(SMOOTH, "pass_fail")
    for j in a:
        j.seed = SMOOTH(j.meta[5], j.meta[6]) + off
    sim = _run(a, "itp")
    for j in a:
        s = j.con.search
        x = SMOOTH(j.meta[5], j.meta[6])
        assert j.error is None and x <= s.result <= x + RES
        first = sorted(x_ for x_, _, _ in s.history[:2])
        assert first == pytest.approx([j.seed - h, j.seed + h], abs=1e-15)
    # every point starts in the first round: none waited for a neighbour
    assert sim.rounds[0] == 2 * len(a)
    b = _table(SMOOTH, "pass_fail")
    _run(b, "bisection")
    assert all(abs(ja.con.search.result - jb.con.search.result) <= RES for ja, jb in zip(a, b))
