"""Bisection of many constraint points at once, one round of transients per step.

Each Search holds a bracket (lo must fail, hi must pass), a run maker and a judge.  All
searches advance together: a round renders one transient per unfinished search and hands
the whole round to the simulator, so the models load once per worker per round.  A search
stops when hi - lo <= resolution and reports hi (the passing side).  A bracket that does not
hold one pass and one fail, a measurement that cannot be made, a transient that ngspice gave up
on (a sim.RunFailure, after the simulator's own retries), or a search that reaches the
iteration count is an error for that point, never a value; the other searches go on.

Coincident breakpoints.  A symmetric bracket [-m, m] puts its first midpoint at tau = 0, where
two sources' edges can start or end at the same instant.  Before a run is handed to the
simulator, the breakpoints of its different PWL sources are compared (sim.Run.coincident_breakpoints);
if two lie closer than BREAKPOINT_GAP, x is moved by NUDGE_STEP and the run made again, at most
NUDGE_TRIES moves: a midpoint is moved to x0 + s, x0 - s, x0 + 2s, x0 - 2s, ... (s = NUDGE_STEP),
each strictly inside (lo, hi), so a step still shrinks the bracket; a bracket end is moved outward
(lo down, hi up), which keeps a failing end failing and a passing end passing, except the low end of
a lo_may_pass search (the rail-limited pulse width, which is the answer if it passes): it moves up,
to a wider pulse.  The x actually run is what the search records (history, lo, hi, result); each
move is listed in `nudges`.  A point where NUDGE_TRIES moves find no clear x, or whose run cannot be
made (make raises ValueError or SimError), is an error.  Runs that are not sim.Run objects (test
doubles) have no PWL sources to compare and are never moved.

Measured on this machine (ngspice 45, the kit's CDL netlist of dfrtp_1, removal run at CLK slew
0.01 ns, RESET_B slew 0.5 ns, tau = 0, at ss_100C_1v60 and at tt): "Timestep too small" came at the
stop time (6.69166666666667 ns), with no two sources' breakpoints within 0.4 ns of each other; the
same sources with stop times of 6.69, 6.6905, 6.6916666 or 6.7 ns ran through, 6.59166666666667 and
7.19166666666667 ns failed the same way.  That case is not one this check sees; the simulator's retry
with a smaller largest step (sim.Simulator) carries it (tmax / 4 ran through; so did tau = +-0.1 ps).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable

from .sim import RunFailure, SimError

BREAKPOINT_GAP = 0.05e-12       # s: two sources' breakpoints closer than this count as coincident
NUDGE_STEP = 0.1e-12            # s: one move of x; below the spec's 0.2 ps resolution
NUDGE_TRIES = 8                 # moves of x tried before the point is an error
SCORE_OFFSET = 0.02             # d of Search.score, as a fraction of the reference clock-to-Q


class SearchError(RuntimeError):
    pass


@dataclass
class Search:
    label: str
    lo: float                              # must fail (or, with lo_may_pass, may be the answer)
    hi: float                              # must pass
    make: Callable                         # x -> sim.Run
    measure: Callable                      # waveform dict -> metric (float) or None when the flop failed
    criterion: str                         # "pushout" or "pass_fail"
    fraction: float = 0.10
    lo_may_pass: bool = False              # pulse width: the rail-limited width is the answer if it passes
    ref: float | None = None
    result: float | None = None
    error: str | None = None
    iterations: int = 0
    rail_limited: bool = False
    history: list = field(default_factory=list)      # (x run, metric, passed)
    nudges: list = field(default_factory=list)       # (what, x asked, x run)
    transients: int = 0                              # distinct decks run for this point (search.py counts them)
    scorer: Callable | None = None                   # waveform -> score, for criteria whose metric has none
    score_span: float | None = None                  # the scorer is used on brackets at most this wide (s)

    def judge(self, metric) -> bool:
        if metric is None:
            return False
        if self.criterion == "pass_fail":
            return True
        if self.criterion == "pushout":
            return metric <= (1.0 + self.fraction) * self.ref
        raise SearchError(f"{self.label}: unknown criterion {self.criterion!r}")

    def score(self, metric):
        """A continuous value whose sign is the judgement (<= 0 passes), for the interpolating search
        (search.py); None where there is nothing to interpolate.  Pushout: the log of clock-to-Q's
        excess over its settled value, log((metric - ref + d) / (limit - ref + d)) with d = SCORE_OFFSET x
        ref.  Near the constraint the excess grows about exponentially as the edge nears the clock (the
        latch's regeneration), so its log is nearly a straight line in the edge time; d keeps it finite
        where clock-to-Q dips below its settled value (seen: 4 ps below at 0.09 ns past the setup
        constraint of dfrtp_1 at tt).  The score only places probes; judge() alone decides pass or fail.
        Other criteria (pass-fail, removal's glitch bound, pulse widths) have no score: Q ends at one
        rail or the other."""
        if metric is None or self.criterion != "pushout" or self.ref is None:
            return None
        d = SCORE_OFFSET * self.ref
        v = metric - self.ref + d
        if not v > 0:
            return None
        return math.log(v) - math.log(self.fraction * self.ref + d)


class _NoClearX(Exception):
    pass


def _clash(run, gap: float):
    """The first pair of coincident breakpoints of a run, or None.  Runs without PWL sources
    (objects that are not sim.Run) have none."""
    f = getattr(run, "coincident_breakpoints", None)
    if f is None:
        return None
    pairs = f(gap)
    return pairs[0] if pairs else None


def _made(s: Search, x: float, what: str):
    """s.make(x) and its first coincident pair; a run that cannot be made (a ramp overlapping another,
    a PWL alter that does not parse) is an error of this search."""
    try:
        run = s.make(x)
        return run, _clash(run, BREAKPOINT_GAP)
    except (ValueError, SimError) as e:
        raise _NoClearX(f"{s.label}: cannot make the run at {what} x = {x:.6g} s: {e}") from None


def _place(s: Search, x0: float, offsets, inside, what: str):
    """Make the run at x0, or at the first x0 + offset (offsets: NUDGE_TRIES of them, in order) whose
    sources share no breakpoint; offsets that leave `inside` are counted and skipped."""
    run, c = _made(s, x0, what)
    if c is None:
        return x0, run
    first = c
    for off in offsets:
        x = x0 + off
        if not inside(x):
            continue
        run, c = _made(s, x, what)
        if c is None:
            s.nudges.append((what, x0, x))
            return x, run
    a, ta, b, tb = first
    raise _NoClearX(f"{s.label}: {what} {x0:.6g} s puts breakpoints of {a} ({ta:.12g} s) and {b} ({tb:.12g} s) "
                    f"within {BREAKPOINT_GAP:.3g} s, and {NUDGE_TRIES} moves of {NUDGE_STEP:.3g} s found no clear x")


def _mid_offsets():
    out = []
    for k in range(1, NUDGE_TRIES + 1):
        out.append(((k + 1) // 2) * NUDGE_STEP * (1 if k % 2 else -1))
    return out


def _out_offsets(sign: float):
    return [sign * k * NUDGE_STEP for k in range(1, NUDGE_TRIES + 1)]


def _failed(s: Search, what: str, x: float, f: RunFailure) -> str:
    return (f"{s.label}: ngspice failed at {what} x = {x:.6g} s after {f.attempts} attempt(s): "
            f"{f.message}")


def run_searches(sim, searches: list[Search], resolution: float, max_iterations: int, label: str = "bisection",
                 on_done=None):
    """Advance all searches to their end; sets result or error on each.  on_done(n): called with the
    number of searches that finished, after each round (progress)."""
    if resolution <= 0:
        raise SearchError(f"resolution must be > 0, got {resolution}")
    # round 0: both ends of every bracket
    runs, owners = [], []
    for s in searches:
        try:
            hi, r_hi = _place(s, s.hi, _out_offsets(+1.0), lambda x: True, "bracket end hi")
            lo_off = _out_offsets(+1.0 if s.lo_may_pass else -1.0)
            lo, r_lo = _place(s, s.lo, lo_off, lambda x, hi=hi: x < hi, "bracket end lo")
        except _NoClearX as e:
            s.error = str(e)
            continue
        s.hi, s.lo = hi, lo
        runs += [r_hi, r_lo]
        owners.append(s)
    res = sim.run(runs, f"{label} brackets") if runs else []
    for k, s in enumerate(owners):
        w_hi, w_lo = res[2 * k], res[2 * k + 1]
        if isinstance(w_hi, RunFailure):
            s.error = _failed(s, "bracket end hi", s.hi, w_hi)
            continue
        if isinstance(w_lo, RunFailure):
            s.error = _failed(s, "bracket end lo", s.lo, w_lo)
            continue
        try:
            m_hi = s.measure(w_hi)
            m_lo = s.measure(w_lo)
        except Exception as e:
            s.error = f"{s.label}: measurement failed at the bracket: {e}"
            continue
        if m_hi is None:
            s.error = f"{s.label}: bracket end {s.hi:.6g} s does not pass"
            continue
        s.ref = m_hi
        pass_lo = s.judge(m_lo)
        s.history += [(s.hi, m_hi, True), (s.lo, m_lo, pass_lo)]
        if pass_lo:
            if s.lo_may_pass:
                s.result = s.lo
                s.rail_limited = True
            else:
                s.error = f"{s.label}: bracket end {s.lo:.6g} s passes; the bracket holds no fail"
        elif s.hi - s.lo <= resolution:
            s.result = s.hi
    live = [s for s in owners if s.error is None and s.result is None]
    if on_done is not None:
        on_done(len(searches) - len(live))
    rnd = 0
    while live:
        rnd += 1
        runs, xs, stepping = [], [], []
        for s in live:
            x0 = 0.5 * (s.lo + s.hi)
            try:
                x, r = _place(s, x0, _mid_offsets(), lambda x, s=s: s.lo < x < s.hi, "midpoint")
            except _NoClearX as e:
                s.error = str(e)
                continue
            s.iterations += 1
            runs.append(r)
            xs.append(x)
            stepping.append(s)
        res = sim.run(runs, f"{label} round {rnd} ({len(runs)} points)") if runs else []
        nxt = []
        for s, x, w in zip(stepping, xs, res):
            if isinstance(w, RunFailure):
                s.error = _failed(s, "midpoint", x, w)
                continue
            try:
                m = s.measure(w)
            except Exception as e:
                s.error = f"{s.label}: measurement failed at {x:.6g} s: {e}"
                continue
            ok = s.judge(m)
            s.history.append((x, m, ok))
            if ok:
                s.hi = x
            else:
                s.lo = x
            if s.hi - s.lo <= resolution:
                s.result = s.hi
            elif s.iterations >= max_iterations:
                s.error = (f"{s.label}: undecided after {s.iterations} iterations "
                           f"(bracket {s.lo:.6g}..{s.hi:.6g} s)")
            else:
                nxt.append(s)
        if on_done is not None:
            on_done(len(live) - len(nxt))
        live = nxt
    return searches
