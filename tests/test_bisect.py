"""The bisection: the pushout judge at its limit, the stopping rule and iteration count (a fake
simulator, no ngspice), the breakpoint rule (midpoints and bracket ends moved off coincident
breakpoints), and searches that meet a transient ngspice gives up on (the RC-and-ring test deck,
real ngspice runs)."""
import math
from pathlib import Path

import numpy as np
import pytest

from heldreset_tables import bisect as bis
from heldreset_tables import sim as simmod
from heldreset_tables.bisect import Search, run_searches
from heldreset_tables.sim import Circuit, Run

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12


# ------------------------------------------------------------------ the judge

def test_pushout_judge_exactly_at_its_limit():
    for ref, fraction in ((100.0, 0.10), (123.456e-12, 0.10), (0.3e-9, 0.25)):
        s = Search("p", 0, 1, lambda x: x, lambda w: w, "pushout", fraction=fraction)
        s.ref = ref
        limit = (1 + fraction) * ref
        assert s.judge(limit)
        assert not s.judge(math.nextafter(limit, math.inf))
        assert s.judge(math.nextafter(limit, -math.inf))
        assert not s.judge(None)


# ------------------------------------------------------------------ stopping rule (fake simulator)

class ThresholdSim:
    """Stands in for Simulator: a run is its x (or a sim.Run tagged (label, x)); passes when x >= boundary."""

    def __init__(self, boundary):
        self.boundary = boundary
        self.rounds = []

    def run(self, runs, label=""):
        self.rounds.append(list(runs))
        out = []
        for r in runs:
            x = r.tag[1] if isinstance(r, Run) else r
            out.append({"x": x, "pass": x >= self.boundary})
        return out


def _measure(w):
    return 0.0 if w["pass"] else None


def _threshold_search(lo, hi, make=lambda x: x, label="s"):
    return Search(label, lo, hi, make, _measure, "pass_fail")


CASES_W = [(0.0, 1.0, 2.0 ** -10, 0.3),                # width / resolution a power of two (1024)
           (-1.425e-9, 1.425e-9, 0.2 * PS, 0.123456e-9),  # a dff-like symmetric bracket
           (-1.425e-9, 1.425e-9, 0.2 * PS, -1.4e-9),
           (0.8333e-9, 2.8333e-9, 0.2 * PS, 2.8e-9),
           (-3e-9, 5e-9, 0.7 * PS, 1e-9)]


@pytest.mark.parametrize("lo,hi,res,boundary", CASES_W)
def test_bisection_stops_at_the_asked_resolution(lo, hi, res, boundary):
    s = _threshold_search(lo, hi)
    sim = ThresholdSim(boundary)
    run_searches(sim, [s], res, 64)
    assert s.error is None and s.result == s.hi
    assert res / 2 < s.hi - s.lo <= res                       # neither coarser nor finer than asked
    assert s.iterations == math.ceil(math.log2((hi - lo) / res))
    assert s.lo < boundary <= s.hi
    assert [h[0] for h in s.history[2:]] == [r[0] for r in sim.rounds[1:]]    # the x's run, one per round
    assert not s.nudges


def test_the_stopping_check_catches_a_bisection_that_goes_finer():
    """The checks above reject a search run to half the resolution: such a bisection would be caught."""
    lo, hi, res, b = CASES_W[1]
    s = _threshold_search(lo, hi)
    run_searches(ThresholdSim(b), [s], res / 2, 64)
    assert not (res / 2 < s.hi - s.lo <= res)
    assert s.iterations != math.ceil(math.log2((hi - lo) / res))


def test_bracket_already_within_resolution_takes_no_iteration():
    s = _threshold_search(0.0, 0.15 * PS)
    run_searches(ThresholdSim(0.1 * PS), [s], 0.2 * PS, 24)
    assert s.error is None and s.result == 0.15 * PS and s.iterations == 0


def test_undecided_search_is_an_error_never_a_value():
    lo, hi, res, b = CASES_W[1]
    need = math.ceil(math.log2((hi - lo) / res))
    s = _threshold_search(lo, hi)
    run_searches(ThresholdSim(b), [s], res, need - 1)
    assert s.result is None and f"undecided after {need - 1} iterations" in s.error
    s2 = _threshold_search(lo, hi)
    run_searches(ThresholdSim(b), [s2], res, need)
    assert s2.error is None and s2.result is not None and s2.iterations == need


# ------------------------------------------------------------------ breakpoint rule

CIRC = Circuit("flop.sp", (), (), ())           # never rendered: the fake simulator reads only tags
T_C = 5e-9


def _ramp(t50, full, v=1.8):
    return [(0.0, 0.0), (t50 - full / 2, 0.0), (t50 + full / 2, v)]


def _edge_make(label, full_a, full_b, extra=None):
    """Source A's edge at T_C, source B's at T_C - tau (a setup-like run); equal ramps coincide at tau = 0."""
    def make(tau):
        alters = [f"alter @va[pwl] = [ {simmod.pwl(_ramp(T_C, full_a))} ]",
                  f"alter @vb[pwl] = [ {simmod.pwl(_ramp(T_C - tau, full_b))} ]",
                  "alter cload = 5e-16"]
        if extra:
            alters.append(extra)
        return Run(CIRC, tuple(alters), 10e-9, ("v(q)",), 1e-12, 2e-12, (label, tau))
    return make


def test_symmetric_bracket_midpoint_moves_off_tau_zero():
    m = 1.0e-9 + 16.7e-12
    s = _threshold_search(-m, m, _edge_make("eq", 16.7e-12, 16.7e-12), "eq")
    assert s.make(0.0).coincident_breakpoints(bis.BREAKPOINT_GAP)        # the unmoved midpoint clashes
    sim = ThresholdSim(0.123e-9)
    run_searches(sim, [s], 0.2 * PS, 24)
    first_mid = sim.rounds[1][0]
    x = first_mid.tag[1]
    assert x != 0.0 and x == bis.NUDGE_STEP and -m < x < m
    assert s.nudges[0] == ("midpoint", 0.0, bis.NUDGE_STEP)
    assert s.history[2][0] == x                                        # the x actually run is recorded
    for rnd in sim.rounds:                                               # no run handed over clashes
        for r in rnd:
            assert r.coincident_breakpoints(bis.BREAKPOINT_GAP) == []
    assert s.error is None and s.hi - s.lo <= 0.2 * PS and s.lo < 0.123e-9 <= s.result


def test_sources_without_shared_breakpoints_are_not_moved():
    m = 1.0e-9 + 0.5e-9
    s = _threshold_search(-m, m, _edge_make("ne", 16.7e-12, 0.8333e-9), "ne")
    sim = ThresholdSim(0.123e-9)
    run_searches(sim, [s], 0.2 * PS, 24)
    assert sim.rounds[1][0].tag[1] == 0.0 and s.history[2][0] == 0.0
    assert not s.nudges and s.error is None


def test_bracket_end_moves_outward():
    m = 1.0e-9
    # a third source with an edge where source B's edge lies at tau = m (the passing end)
    extra = f"alter @vx[pwl] = [ {simmod.pwl(_ramp(T_C - m, 16.7e-12))} ]"
    s = _threshold_search(-m, m, _edge_make("end", 16.7e-12, 16.7e-12, extra), "end")
    sim = ThresholdSim(0.3e-9)
    run_searches(sim, [s], 0.2 * PS, 24)
    hi_run, lo_run = sim.rounds[0]
    assert hi_run.tag[1] == pytest.approx(m + bis.NUDGE_STEP, abs=1e-24) and lo_run.tag[1] == -m
    assert s.nudges[0][0] == "bracket end hi"
    assert s.history[0][0] == hi_run.tag[1]
    assert s.error is None and s.hi - s.lo <= 0.2 * PS


def test_no_clear_x_is_an_error():
    # two fixed sources that coincide whatever x is: no move clears them
    clash = (f"alter @vx[pwl] = [ {simmod.pwl(_ramp(2e-9, 16.7e-12))} ]",
             f"alter @vy[pwl] = [ {simmod.pwl(_ramp(2e-9, 16.7e-12))} ]")
    s = _threshold_search(-1e-9, 1e-9, lambda x: Run(CIRC, clash, 10e-9, (), tag=("c", x)), "c")
    ok = _threshold_search(-1e-9, 1e-9, label="ok")
    run_searches(ThresholdSim(0.0), [s, ok], 0.2 * PS, 24)
    assert s.result is None and "no clear x" in s.error and "bracket end hi" in s.error
    assert ok.error is None and ok.result is not None


def test_low_end_of_a_pulse_width_search_moves_up():
    """lo_may_pass: the low end (the rail-limited width) is the answer if it passes, so it is moved to a
    wider pulse, never a narrower one."""
    lo = 0.8333e-9
    extra = f"alter @vx[pwl] = [ {simmod.pwl(_ramp(T_C + lo, 16.7e-12))} ]"     # B's edge at tau = -lo
    make = _edge_make("pw", 16.7e-12, 16.7e-12, extra)
    s = Search("pw", -lo, 2e-9, make, _measure, "pass_fail", lo_may_pass=True)
    sim = ThresholdSim(-5e-9)                                                  # everything passes
    run_searches(sim, [s], 0.2 * PS, 24)
    lo_run = sim.rounds[0][1]
    assert lo_run.tag[1] == pytest.approx(-lo + bis.NUDGE_STEP, abs=1e-24)
    assert s.rail_limited and s.result == lo_run.tag[1] and s.nudges == [("bracket end lo", -lo, lo_run.tag[1])]


def test_a_run_that_cannot_be_made_is_an_error_of_its_search():
    def make(x):
        if x == 0.0:
            raise ValueError("edge overlaps the previous point")
        return x
    s = Search("m", -1e-9, 1e-9, make, _measure, "pass_fail")
    ok = _threshold_search(-1e-9, 1e-9, label="ok")
    run_searches(ThresholdSim(0.3e-9), [s, ok], 0.2 * PS, 24)
    assert s.result is None
    assert s.error == "m: cannot make the run at midpoint x = 0 s: edge overlaps the previous point"
    assert ok.error is None and ok.result is not None


# ------------------------------------------------------------------ failed transients (real ngspice)

RING = Circuit(str(CASES / "rc_ring.sp"), (), (), ("@v1[pwl]", "@ven[pwl]"))


def _ring_make(label, bad):
    """V1 rises at 2 ns - x (a larger x is an earlier edge); where bad(x), EN rises at 3 ns and ngspice
    aborts the transient there."""
    def make(x):
        t1 = 2e-9 - x
        v1 = simmod.pwl([(0, 0), (t1, 0), (t1 + 0.1e-9, 1.8)])
        ven = simmod.pwl([(0, 0), (3e-9, 0), (3.1e-9, 1.8)]) if bad(x) else "0 0"
        return Run(RING, (f"alter @v1[pwl] = [ {v1} ]", f"alter @ven[pwl] = [ {ven} ]"), 4e-9, ("v(out)",),
                   1e-12, 2e-12, (label, x))
    return make


def _ring_measure(w):
    """Passes when OUT crosses 0.9 V by 3.5 ns (V1 early enough)."""
    t, v = w["time"], w["v(out)"]
    return 0.0 if np.any((t <= 3.5e-9) & (v > 0.9)) else None


def test_failed_transient_stops_its_search_only(tmp_path):
    lo, hi, res = -1e-9, 1.5e-9, 1 * PS
    good = Search("good", lo, hi, _ring_make("good", lambda x: False), _ring_measure, "pass_fail")
    mid = Search("midfail", lo, hi, _ring_make("midfail", lambda x: lo < x < hi), _ring_measure, "pass_fail")
    end = Search("endfail", lo, hi, _ring_make("endfail", lambda x: x == hi), _ring_measure, "pass_fail")
    sim = simmod.Simulator(tmp_path / "w", tmp_path / "c", 1, retries=1, progress=False)
    run_searches(sim, [good, mid, end], res, 24)
    assert mid.result is None
    assert mid.error.startswith("midfail: ngspice failed at midpoint x = 2.5e-10 s")
    assert "after 2 attempt(s)" in mid.error and "Timestep too small" in mid.error and "trouble with node" in mid.error
    assert mid.iterations == 1
    assert end.result is None and end.error.startswith("endfail: ngspice failed at bracket end hi x = 1.5e-09 s")
    assert "Timestep too small" in end.error
    assert good.error is None
    assert good.hi - good.lo <= res and good.iterations == math.ceil(math.log2((hi - lo) / res))
    assert good.history[0][2] and not good.history[1][2]
    # the passing side: a run at good.result passes, one at good.lo fails (both were run)
    assert any(h[0] == good.result and h[2] for h in good.history)
    assert any(h[0] == good.lo and not h[2] for h in good.history)
    assert sim.failures == 2 and sim.retries == 2
