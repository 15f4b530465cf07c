"""Gates pinned at their limits: each is driven at the limit itself and just past it on each side, so that
a gate whose comparison, bound or default is changed fails here (tests/faults/ holds one such change per
gate, each a patch that a test of this file must catch).

1. The kit gate's verdict (kitgate.judge): a median relative error exactly equal to the bound is met.
2. The characteriser's own criteria (flop.py: _q_after, _stays, _ends through the Searches that
   removal_search, non_seq_search and setup_search return), on synthetic waveforms (no ngspice): Q off its
   rail by just inside, exactly and just past `glitch` of VDD over the run, and by `still` of VDD at its end.
3. The settle check on the passing runs of the interpolating search (search._judge_run), through
   characterize.run_constraints with a fake simulator whose Q is off its rail at the end of the run by just
   inside, exactly and just past measure.SETTLE_FRACTION of VDD.
4. The Simulator's default retry count (2, README: "retried twice"), which the main job's Simulator uses.
"""
import ast
import inspect
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from heldreset_tables import flop, kitgate
from heldreset_tables import sim as simmod
from heldreset_tables.bisect import Search
from heldreset_tables.characterize import ArcDef, SearchJob, run_constraints
from heldreset_tables.kit import kit_cell_info
from heldreset_tables.kitgate import KitGateError
from heldreset_tables.spec import load

ROOT = Path(__file__).resolve().parent.parent
SPEC = load(ROOT / "spec" / "tt.toml", tools=())
P = "sky130_fd_sc_hd__"


# ================================================================ 1. the kit gate at its bound

BOUND = 0.10                     # spec/tt.toml [kit_gate]: the median relative error is at most 10 %
KIT = 10.0                       # |ours - kit| / |kit| with kit 10 and ours 11 or 9 is 0.1 in floating point


def _frame(ours_by_class: dict) -> pd.DataFrame:
    """Compared points of one cell "c": kit value KIT, ours as given, rel_err as kitgate.rel_err gives it."""
    rows = []
    for cls, ours in ours_by_class.items():
        for n, o in enumerate(ours):
            rows.append(dict(cell="c", pin="p", related_pin="r", timing_type="t", when="", table="x", cls=cls,
                             i=n, j=0, index_1=0.0, index_2=0.0, ours=o, kit=KIT,
                             rel_err=float(kitgate.rel_err(o, KIT))))
    return pd.DataFrame(rows)


def _others():
    return {c: [10.2, 10.5, 10.8] for c in kitgate.CLASSES if c != "recovery"}     # medians 5 %


@pytest.mark.parametrize("at", [11.0, 9.0], ids=["ours_above_kit", "ours_below_kit"])
def test_kit_gate_median_exactly_at_the_bound_is_met(at):
    assert SPEC.kit_median_bound == BOUND and not SPEC.kit_class_bounds
    assert float(kitgate.rel_err(at, KIT)) == 0.1                 # exactly the bound, in floating point
    df = _frame(dict(_others(), recovery=[10.0, at, 10.0 + 2 * (at - 10.0) * 3]))
    v = kitgate.judge(df, BOUND)
    assert v.classes.loc["recovery", "median"] == 0.1
    assert v.class_met("recovery") and v.cell_met("c", "recovery") and v.met, v.fails
    kitgate.gate(df, BOUND)


@pytest.mark.parametrize("at", [11.0, 9.0], ids=["ours_above_kit", "ours_below_kit"])
@pytest.mark.parametrize("side", ["inside", "past"])
def test_kit_gate_one_step_from_the_bound(at, side):
    """ours one floating-point step from 11 (or 9): just inside the bound is met, just past is not, for the
    class and for the (cell, class), and the gate names both."""
    away = at + (at - KIT)                                          # 12 or 8: the direction of a larger error
    ours = np.nextafter(at, away if side == "past" else KIT)
    e = float(kitgate.rel_err(ours, KIT))
    assert (e > 0.1) if side == "past" else (e < 0.1)
    df = _frame(dict(_others(), recovery=[10.0, ours, away + (at - KIT) * 3]))
    v = kitgate.judge(df, BOUND)
    assert v.classes.loc["recovery", "median"] == e
    if side == "inside":
        assert v.met, v.fails
        kitgate.gate(df, BOUND)
        return
    assert not v.class_met("recovery") and not v.cell_met("c", "recovery")
    assert v.fails == ["recovery: median 10.00 % > 10 % over 3 points",
                       "c recovery: median 10.00 % > 10 % over 3 points"]
    with pytest.raises(KitGateError, match="recovery: median 10.00 %"):
        kitgate.gate(df, BOUND)


def test_kit_gate_at_the_bound_with_garbled_input_fails():
    df = _frame(dict(_others(), recovery=[10.0, 11.0, 16.0]))
    bad = df.copy()
    bad.loc[bad.index[-2], "rel_err"] = np.nan                      # the median point's error
    with pytest.raises(KitGateError, match="not a number"):
        kitgate.judge(bad, BOUND)
    with pytest.raises(KitGateError, match="lack the column 'rel_err'"):
        kitgate.judge(df.drop(columns=["rel_err"]), BOUND)


# ================================================================ 2. the characteriser's own criteria

TH = {"delay": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}
STEP = 1e-6                      # V: "just inside" and "just past" are this far from the limit


def _ctx(cell: str, glitch: float = SPEC.glitch_fraction) -> flop.Ctx:
    """A flop.Ctx of the kit cell's roles with no circuit: its Searches are made, never run."""
    r = flop.roles(kit_cell_info(SPEC.kit_liberty, P + cell))
    return flop.Ctx(None, r, SPEC.vdd, 1 / (TH["slew_upper"] - TH["slew_lower"]), TH, SPEC.tstep, SPEC.tmax,
                    SPEC.constraint_load, glitch=glitch)


def test_the_criteria_fractions_are_the_specs():
    assert SPEC.glitch_fraction == 0.10                             # spec/tt.toml [criteria] glitch_fraction
    cx = _ctx("dfrtp_1")
    assert cx.glitch == 0.10 and cx.still == 0.10 and cx.vdd == 1.8


def _wave(tstop: float, rail: float, peak: float, end: float) -> dict:
    """Q at `rail`, at `peak` at a third of the run, back at the rail at two thirds, at `end` at tstop."""
    t = np.linspace(0.0, tstop, 301)
    q = np.full_like(t, rail)
    q[100] = peak
    q[-1] = end
    return {"time": t, "v(q)": q}


def _judged(con: flop.Constraint, w: dict) -> bool:
    s = con.search
    return s.judge(s.measure(w))


# removal: RESET_B of dfrtp_1 holds Q low, SET_B of dfstp_4 holds it high
REMOVALS = [("dfrtp_1", "RESET_B", False), ("dfstp_4", "SET_B", True)]


def _glitch_peak(cx, high: bool, where: str) -> float:
    """Q's farthest point off its rail: just inside, exactly at or just past cx.glitch of VDD off it, as
    flop._stays states the limit (min(q) > (1 - glitch) * vdd; max(q) < glitch * vdd)."""
    lim = (1 - cx.glitch) * cx.vdd if high else cx.glitch * cx.vdd
    off = {"inside": -STEP, "at": 0.0, "past": +STEP}[where]
    return lim - off if high else lim + off


@pytest.mark.parametrize("glitch", [0.10, 0.20], ids=["spec_10pct", "20pct"])
@pytest.mark.parametrize("cell,pin,high", REMOVALS, ids=["clear", "preset"])
@pytest.mark.parametrize("where,passes", [("inside", True), ("at", False), ("past", False)])
def test_removal_glitch_criterion_at_its_limit(cell, pin, high, glitch, where, passes):
    """Criterion glitch: Q may leave the pin's rail by less than `glitch` of VDD over the whole run; at
    exactly that distance it fails (the comparison is strict).  Q ends at its rail in every case, so an
    end-of-run judgement would pass them all."""
    cx = _ctx(cell, glitch)
    con = flop.removal_search(cx, pin, 0.5e-9, 0.5e-9, "removal", criterion="glitch")
    assert con.end_high is high
    rail = cx.vdd if high else 0.0
    w = _wave(con.tstop, rail, _glitch_peak(cx, high, where), rail)
    assert _judged(con, w) is passes
    assert con.search.measure(w) == (0.0 if passes else None)


@pytest.mark.parametrize("cell,pin,high", REMOVALS, ids=["clear", "preset"])
def test_removal_glitch_criterion_is_not_the_end_of_the_run(cell, pin, high):
    """A glitch to mid-rail and back fails under glitch and passes under pass_fail; a run that stays on
    the rail and leaves it at the end fails under both."""
    cx = _ctx(cell)
    rail, other = (cx.vdd, 0.0) if high else (0.0, cx.vdd)
    mid = cx.vdd / 2
    g = flop.removal_search(cx, pin, 0.5e-9, 0.5e-9, "removal", criterion="glitch")
    pf = flop.removal_search(cx, pin, 0.5e-9, 0.5e-9, "removal", criterion="pass_fail")
    back = _wave(g.tstop, rail, mid, rail)
    assert not _judged(g, back) and _judged(pf, back)
    away = _wave(g.tstop, rail, rail, other)
    assert not _judged(g, away) and not _judged(pf, away)


def _end_value(cx, high: bool, where: str) -> float:
    """Q at the end of the run: just inside, exactly at or just past cx.still of VDD off its rail, as
    flop._ends states the limit (q[-1] > (1 - still) * vdd; q[-1] < still * vdd)."""
    lim = (1 - cx.still) * cx.vdd if high else cx.still * cx.vdd
    off = {"inside": -STEP, "at": 0.0, "past": +STEP}[where]
    return lim - off if high else lim + off


@pytest.mark.parametrize("cell,pin,high", REMOVALS, ids=["clear", "preset"])
@pytest.mark.parametrize("where,passes", [("inside", True), ("at", False), ("past", False)])
def test_removal_pass_fail_still_limit(cell, pin, high, where, passes):
    """Criterion pass_fail: Q ends within `still` of VDD of the pin's rail (strict); a glitch past
    `glitch` of VDD earlier in the run does not count."""
    cx = _ctx(cell)
    con = flop.removal_search(cx, pin, 0.5e-9, 0.5e-9, "removal", criterion="pass_fail")
    rail = cx.vdd if high else 0.0
    w = _wave(con.tstop, rail, cx.vdd / 2, _end_value(cx, high, where))
    assert _judged(con, w) is passes


# non_seq of dfbbp_1 (Q = 1 with both asserted): RESET_B's setup against SET_B ends in SET_B's state (Q
# stays high: the glitch bound applies), its hold ends in RESET_B's (Q must fall: it must end low)
@pytest.mark.parametrize("where,passes", [("inside", True), ("at", False), ("past", False)])
def test_non_seq_glitch_where_q_stays(where, passes):
    cx = _ctx("dfbbp_1")
    con = flop.non_seq_search(cx, "non_seq_setup", "RESET_B", "SET_B", 0.5e-9, 0.5e-9, "ns", criterion="glitch")
    assert con.end_high is True
    w = _wave(con.tstop, cx.vdd, _glitch_peak(cx, True, where), cx.vdd)
    assert _judged(con, w) is passes


@pytest.mark.parametrize("where,passes", [("inside", True), ("at", False), ("past", False)])
def test_non_seq_where_q_moves_judges_its_end(where, passes):
    cx = _ctx("dfbbp_1")
    con = flop.non_seq_search(cx, "non_seq_hold", "RESET_B", "SET_B", 0.5e-9, 0.5e-9, "ns", criterion="glitch")
    assert con.end_high is False
    w = _wave(con.tstop, cx.vdd, cx.vdd, _end_value(cx, False, where))   # from Q = 1 down to the end value
    w["v(q)"][150:-1] = 0.0
    assert _judged(con, w) is passes


@pytest.mark.parametrize("where,passes", [("inside", True), ("at", False), ("past", False)])
def test_clock_to_q_needs_q_to_end_within_still_of_its_rail(where, passes):
    """_q_after (setup, D rising: Q must rise after the clock edge): a clock-to-Q only where Q ends within
    `still` of VDD of VDD."""
    cx = _ctx("dfrtp_1")
    con = flop.setup_search(cx, 0.5e-9, 0.5e-9, True, "setup", criterion="pass_fail")
    t = np.linspace(0.0, con.tstop, 1001)
    t_q = con.tstop - 0.5e-9                                       # after the clock edge (>= 1.5 ns before tstop)
    q = np.where(t < t_q, 0.0, cx.vdd)
    q[-1] = _end_value(cx, True, where)
    m = con.search.measure({"time": t, "v(q)": q})
    assert (m is not None) is passes
    if passes:
        assert 0 < m < con.tstop


# ================================================================ 3. the itp search's settle check

PS = 1e-12
RES = 0.2 * PS
VDD = 1.8
TSTOP = 10e-9
I1 = [0.01e-9, 0.5e-9, 1.5e-9]
SETTLE_FRACTION = 0.01           # measure.check_settled: within 1 % of VDD of the rail (README) ...
SETTLE_HOLD = 100e-12            # ... over the last 100 ps of the run


class _Run:
    def __init__(self, x, settle):
        self.tag = ("settle", x, settle)


class _SettleSim:
    """Q on its rail except one sample 50 ps before the stop time (inside the settle window), `dev` of VDD
    off it, on runs made with a settle time below `settled_from` (None: on every run)."""

    def __init__(self, high: bool, dev: float, settled_from=None):
        self.high, self.dev, self.settled_from = high, dev, settled_from
        self.settles = []

    def run(self, runs, label=""):
        out = []
        for r in runs:
            _, x, settle = r.tag
            self.settles.append(settle)
            rail = VDD if self.high else 0.0
            off = self.dev * VDD if (self.settled_from is None or settle < self.settled_from) else 0.0
            q = np.array([rail, rail, rail - off if self.high else rail + off, rail])
            t = np.array([0.0, TSTOP - 2 * SETTLE_HOLD, TSTOP - SETTLE_HOLD / 2, TSTOP])
            out.append({"x": x, "time": t, "v(q)": q})
        return out

    transients = 0


BOUNDARY = 0.123456e-9


def _settle_job(high: bool) -> SearchJob:
    """One pass-fail point (passing where x >= BOUNDARY), judged output Q ending at VDD (high) or ground."""
    a = ArcDef("removal", "RESET_B", "CLK", "removal_rising", ("rise_constraint", "fall_constraint"))

    def factory(settle):
        s = Search("settle [0,0]", -1.5e-9, 1.5e-9, lambda x: _Run(x, settle),
                   lambda w: 0.0 if w["x"] >= BOUNDARY else None, "pass_fail")
        return flop.Constraint(s, high, TSTOP)

    return SearchJob(("cell", a, "tmpl", I1, I1, 0, 0, "rise_constraint"), factory, flop.SETTLE, "settle [0,0]")


def _itp(job, sim):
    run_constraints(sim, [job], RES, 24, VDD, method="itp", bracket=(10 * PS, 4.0, 3))


def test_settle_limits_are_the_readmes():
    from heldreset_tables import measure
    assert measure.SETTLE_FRACTION == SETTLE_FRACTION and measure.SETTLE_HOLD == SETTLE_HOLD
    assert flop.SETTLE_GROWTH == 2.0 and flop.SETTLE_ROUNDS == 3       # "the time doubled, at most three times"


@pytest.mark.parametrize("high", [True, False], ids=["at_vdd", "at_ground"])
def test_itp_passing_run_just_inside_the_settle_limit_is_kept(high):
    job = _settle_job(high)
    sim = _SettleSim(high, 0.99 * SETTLE_FRACTION)
    _itp(job, sim)
    assert job.error is None, job.error
    assert job.settle_runs == 0 and job.settle == flop.SETTLE and set(sim.settles) == {flop.SETTLE}
    assert BOUNDARY <= job.con.search.result <= BOUNDARY + RES


def test_itp_passing_run_exactly_at_the_settle_limit_is_kept():
    """At ground the deviation is the sample itself, so it equals the limit exactly (check_settled's
    comparison, dev > fraction * vdd, is strict: at the limit is settled)."""
    assert SETTLE_FRACTION * VDD - 0.0 == SETTLE_FRACTION * VDD
    job = _settle_job(False)
    sim = _SettleSim(False, SETTLE_FRACTION)
    _itp(job, sim)
    assert job.error is None, job.error
    assert job.settle_runs == 0 and set(sim.settles) == {flop.SETTLE}
    assert BOUNDARY <= job.con.search.result <= BOUNDARY + RES


@pytest.mark.parametrize("high", [True, False], ids=["at_vdd", "at_ground"])
def test_itp_passing_run_just_past_the_settle_limit_is_made_again_longer(high):
    """Runs made with the first settle time end 1.01 % of VDD off the rail; those made with it doubled
    are settled.  The point starts again once, with the settle time doubled, and finds the same value."""
    job = _settle_job(high)
    sim = _SettleSim(high, 1.01 * SETTLE_FRACTION, settled_from=2 * flop.SETTLE)
    _itp(job, sim)
    assert job.error is None, job.error
    assert job.settle_runs == 1 and job.settle == 2 * flop.SETTLE
    assert flop.SETTLE in sim.settles and sim.settles[-1] == 2 * flop.SETTLE
    assert BOUNDARY <= job.con.search.result <= BOUNDARY + RES
    assert all(ok is (x >= BOUNDARY) for x, _, ok in job.con.search.history)


@pytest.mark.parametrize("high", [True, False], ids=["at_vdd", "at_ground"])
def test_itp_passing_run_never_settled_fails_its_point(high):
    job = _settle_job(high)
    sim = _SettleSim(high, 1.01 * SETTLE_FRACTION)
    _itp(job, sim)
    assert job.error == f"settle [0,0]: a passing run is not settled after {flop.SETTLE_ROUNDS} longer runs"
    assert job.con.search.result is None and job.con.search.error == job.error
    assert sorted(set(sim.settles)) == [flop.SETTLE * 2 ** k for k in range(flop.SETTLE_ROUNDS + 1)]


# ================================================================ 4. the Simulator's default retry count

RETRIES = 2                      # README: "retried twice with the largest step divided by 4 each time"
CASES = ROOT / "tests" / "cases"


def test_simulator_default_retries_is_two():
    assert inspect.signature(simmod.Simulator.__init__).parameters["retries"].default == RETRIES


def test_the_main_jobs_simulator_takes_the_default_retries():
    """Every Simulator(...) call in pipeline.py (the main job) passes no retries, neither by name nor by
    position (it is the seventh parameter after self), and no **kwargs that could carry it."""
    params = list(inspect.signature(simmod.Simulator.__init__).parameters)
    pos = params.index("retries") - 1                              # arguments before it, self left out
    tree = ast.parse((ROOT / "src" / "heldreset_tables" / "pipeline.py").read_text())
    calls = [n for n in ast.walk(tree) if isinstance(n, ast.Call)
             and getattr(n.func, "id", getattr(n.func, "attr", None)) == "Simulator"]
    assert calls, "pipeline.py makes no Simulator"
    for c in calls:
        assert len(c.args) < pos and not any(isinstance(a, ast.Starred) for a in c.args), ast.dump(c)
        assert all(k.arg not in ("retries", None) for k in c.keywords), ast.dump(c)


def test_a_simulator_made_without_retries_retries_a_failing_run_twice(tmp_path, monkeypatch):
    """A stand-in for ngspice (sim._run_chunk) that fails every run it is given: the run is tried three
    times, each with the largest step divided by 4, and comes back as a RunFailure after them."""
    seen = []

    def failing(runs, folder, ngspice):
        seen.append([r.tmax for r in runs])
        return [simmod._Failed(f"stand-in failure {len(seen)}") for _ in runs], 0

    monkeypatch.setattr(simmod, "_run_chunk", failing)
    ring = simmod.Circuit(str(CASES / "rc_ring.sp"), (), (), ("@v1[pwl]", "@ven[pwl]"))
    run = simmod.Run(ring, ("alter @v1[pwl] = [ 0 0 1e-09 0 1.1e-09 1.8 ]", "alter @ven[pwl] = [ 0 0 ]"), 4e-9,
                     ("v(out)",), 1e-12, 2e-12, "failing")
    with simmod.Simulator(tmp_path / "w", tmp_path / "c", 1, progress=False, sessions=False) as sim:
        [f] = sim.run([run], "default retries")
    assert isinstance(f, simmod.RunFailure)
    assert f.attempts == 1 + RETRIES and len(f.messages) == 1 + RETRIES
    assert f.tmax == pytest.approx((2e-12, 0.5e-12, 0.125e-12), rel=1e-12)
    assert seen == [[2e-12], [0.5e-12], [0.125e-12]]
    assert sim.retries == RETRIES and sim.failures == 1
