"""Bisection of many constraint points at once, one round of transients per step.

Each Search holds a bracket (lo must fail, hi must pass), a run maker and a judge.  All
searches advance together: a round renders one transient per unfinished search and hands
the whole round to the simulator, so the models load once per worker per round.  A search
stops when hi - lo <= resolution and reports hi (the passing side).  A bracket that does not
hold one pass and one fail, a measurement that cannot be made, or a search that reaches the
iteration count is an error for that point, never a value.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable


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
    history: list = field(default_factory=list)

    def judge(self, metric) -> bool:
        if metric is None:
            return False
        if self.criterion == "pass_fail":
            return True
        if self.criterion == "pushout":
            return metric <= (1.0 + self.fraction) * self.ref
        raise SearchError(f"{self.label}: unknown criterion {self.criterion!r}")


def run_searches(sim, searches: list[Search], resolution: float, max_iterations: int, label: str = "bisection"):
    """Advance all searches to their end; sets result or error on each."""
    if resolution <= 0:
        raise SearchError(f"resolution must be > 0, got {resolution}")
    # round 0: both ends of every bracket
    runs = []
    for s in searches:
        runs.append(s.make(s.hi))
        runs.append(s.make(s.lo))
    res = sim.run(runs, f"{label} brackets")
    for k, s in enumerate(searches):
        try:
            m_hi = s.measure(res[2 * k])
            m_lo = s.measure(res[2 * k + 1])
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
    live = [s for s in searches if s.error is None and s.result is None]
    rnd = 0
    while live:
        rnd += 1
        runs = []
        for s in live:
            s.iterations += 1
            runs.append(s.make(0.5 * (s.lo + s.hi)))
        res = sim.run(runs, f"{label} round {rnd} ({len(live)} points)")
        nxt = []
        for s, r in zip(live, res):
            x = 0.5 * (s.lo + s.hi)
            try:
                m = s.measure(r)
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
        live = nxt
    return searches
