"""The direct constraint search of the spec's `[search] method = "itp"`: the same answers as plain
bisection (bisect.py) to the resolution, from fewer transients a point.

A point's search keeps a bracket (lo fails, hi passes) and stops, like bisection, when hi - lo is at
most the spec's resolution; its result is hi, the passing end.  Every run is judged by the same
Search.judge as bisection's; what changes is where the runs are placed:

1. Brackets from the neighbours.  The points of a table are searched in waves: a point starts when the
   points before it in its row and column are finished, and its first bracket is the value they predict
   plus and minus a half width: the parallelogram rule v(i-1, j) + v(i, j-1) - v(i-1, j-1) where those
   three are known, otherwise a straight line through the two nearest values of its row or column (in the
   axis values), otherwise the one known neighbour.  The half width is the spec's `bracket_half_width`
   times widen_factor ** START_LEVEL[how it was predicted] (0 for the parallelogram, 1 for a line, 2 for
   one neighbour).  A point with no finished neighbour (the first of each table) takes the experiment's
   own wide bracket, except the first point of a fall_constraint table, which takes the finished value
   of the same point of the arc's rise_constraint table (the same race, with the other data edge; level 1).
   Both ends are run.  If both fail, the bracket moves up: the old hi is the new lo (a known fail) and the
   new hi lies h * widen_factor**k higher; if both pass it moves down the same way, except that under
   pushout, where both passing ends carry a score, the new lo is the score's line through them at zero
   less h, when that is nearer than the factor's step.  At most `widen_times` times, then the
   experiment's wide end is taken on that side.  A bracket whose lo passes and hi fails (the table is not
   monotone there) falls back to the wide bracket.  Every end is clipped to the wide bracket, whose runs
   the experiment knows how to make.
2. Steps from a continuous score.  Where the criterion has one (pushout: the log of clock-to-Q's excess
   over its settled value, Search.score; removal: on failing runs, the late capture's delay turned into a
   value that falls about linearly to zero at the constraint, Search.scorer, used on brackets at most
   Search.score_span wide), each step estimates the score's zero: inverse quadratic interpolation through
   the three latest scored runs, else the secant through the two latest, else the line through the
   bracket's ends.  An estimate within the resolution of an end puts the probe CLOSE x resolution from
   that end, so that the bracket closes if the estimate is right; otherwise the probe goes PROBE_OFFSET x
   resolution past the estimate, away from the end that moved last.  The probe is kept within ITP's
   projection radius around the midpoint (Oliveira and Takahashi, 2020: r = res/2 * 2**(n_max - j) -
   (hi - lo)/2, n_max = ceil(log2(w0 / res)) + N_SLACK), which bounds the number of steps by
   N_SLACK more than bisection needs from the same bracket.  Where no estimate can be made (no score, or
   Q did not make its edge), or after SLOW_STEPS steps in a row that did not halve the bracket, the step
   is the midpoint.
3. Reference.  Under the pushout criterion, each point first measures clock-to-Q with its data or reset
   edge at its wide bracket's passing end (1 ns and the ramps away from the clock), as bisection does
   with its bracket's first run: the same deck, so the same reference.  One value per row would save a
   run a point, but it is not the same quantity: on dfrtp_1 at tt, recovery's far-end clock-to-Q still
   moved by about 1 ps with the RESET_B slew of the same row (a slow RESET_B ramp ends only 1 ns before
   the clock edge), and through recovery's shallow pushout curve a shared reference moved the constraint
   by up to 8.7 ps (run tt_025C_1v80-20261217T174944Z-ff01a688, against the library bisected before it).  That run is also the point's settle check; every passing run is checked for settling too
   (measure.check_settled), and a point whose passing run did not settle is started again with a longer
   settle time.
4. Pulse widths (lo_may_pass): the rail-limited width is run first; if it passes it is the answer.
   Otherwise it is the bracket's lo, and hi is the neighbour's prediction plus h (at least 2 h above lo)
   or, with no neighbour, lo + 2 h, widened upwards as above.

Breakpoints are kept apart as in bisect.py (bisect._place).  A point fails, never gets a value, when
bisection's point would: a run ngspice gave up on, a measurement, a bracket that holds no pass or no
fail at the wide ends, the iteration count (max_iterations counts the steps after the bracket holds).

Counting: Search.transients is the number of distinct decks a point's search made (a run repeated from
the cache is not counted again), its reference run included.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from . import flop
from .bisect import _NoClearX, _failed, _mid_offsets, _out_offsets, _place
from .measure import MeasureError, NotSettled, check_settled
from .sim import RunFailure

PROBE_OFFSET = 0.45     # a probe beside the score's root sits this fraction of the resolution from it
CLOSE = 0.95            # a root estimated within the resolution of an end: the probe goes this fraction of the
                        # resolution from that end, so that the bracket closes if the estimate is right
SLOW_STEPS = 3          # steps in a row that do not halve the bracket before a midpoint is forced
N_SLACK = 2             # ITP's n0: steps allowed beyond bisection's count from the same bracket
# The first half width is bracket_half_width x widen_factor ** START_LEVEL[how the value was predicted]: a
# parallelogram of three neighbours predicts best, a line of two less well, one neighbour or the arc's
# other table least (on dfrtp_1's 3x3 tables at tt, one neighbour was 80-150 ps off, a parallelogram
# 2-15 ps).
START_LEVEL = {"three": 0, "line": 1, "one": 2, "partner": 1, "seed": 1}
# A point may carry a seed (SearchJob.seed, s): a value predicted for it from elsewhere (the surrogate's fit,
# surrogate_job.py).  It is taken before any neighbour, at the level of a line of two.


class _Restart(Exception):
    """A passing run did not settle: the point starts again with a longer settle time."""


@dataclass
class Tables:
    """The state shared by the points of a run: the finished value of each (table, i, j)."""
    values: dict = field(default_factory=dict)       # (table, i, j) -> value, or None when the point failed
    members: dict = field(default_factory=dict)      # (table, i, j) -> SearchJob

    @staticmethod
    def key(job):
        """((plan, cell, arc, table), i, j): the criterion study runs several plans of one cell at once, each
        with its own tables."""
        cell, a, tmpl, i1, i2, i, j, tname = job.meta
        return (getattr(job, "group", 0), cell, a.key, tname, getattr(job, "variant", "")), i, (j if i2 else 0)

    def add(self, job):
        t, i, j = self.key(job)
        self.members[(t, i, j)] = job

    def parents(self, job):
        t, i, j = self.key(job)
        return [(t, a, b) for a, b in ((i - 1, j), (i, j - 1), (i - 1, j - 1))
                if a >= 0 and b >= 0 and (t, a, b) in self.members]

    def partner(self, job):
        """The same grid point of the arc's other table (fall_constraint for rise_constraint's first point
        waits on nothing; rise_constraint's first point is the seed of fall_constraint's), or None."""
        (grp, cell, akey, tname, var), i, j = self.key(job)
        if tname != "fall_constraint":
            return None
        k = ((grp, cell, akey, "rise_constraint", var), i, j)
        return k if k in self.members else None

    def ready(self, job) -> bool:
        if getattr(job, "seed", None) is not None:
            return True
        ps = self.parents(job)
        if not ps and self.partner(job) is not None:
            ps = [self.partner(job)]
        return all(p in self.values for p in ps)

    def predict(self, job):
        """The value the finished neighbours predict for this point (s), or None."""
        return self.prediction(job)[0]

    def prediction(self, job):
        """(value, how): how is "three" (the parallelogram), "line" (two along a row or column), "one" (a
        single neighbour), "partner" (the arc's other table) or None (no prediction)."""
        if getattr(job, "seed", None) is not None:
            return float(job.seed), "seed"
        t, i, j = self.key(job)
        _, _, _, i1, i2, _, _, _ = job.meta
        v = self.values
        g = lambda a, b: v.get((t, a, b))                               # noqa: E731
        if i > 0 and j > 0 and None not in (g(i - 1, j), g(i, j - 1), g(i - 1, j - 1)):
            return g(i - 1, j) + g(i, j - 1) - g(i - 1, j - 1), "three"
        for line in (((i, j - 1), (i, j - 2), i2, j), ((i - 1, j), (i - 2, j), i1, i)):
            (a1, b1), (a2, b2), axis, k = line
            if axis is None or min(a1, b1, a2, b2) < 0:
                continue
            y1, y2 = g(a1, b1), g(a2, b2)
            if y1 is not None and y2 is not None:
                x1, x2 = axis[k - 1], axis[k - 2]
                return y1 + (y1 - y2) * (axis[k] - x1) / (x1 - x2), "line"
        for a, b in ((i, j - 1), (i - 1, j)):
            if a >= 0 and b >= 0 and g(a, b) is not None:
                return g(a, b), "one"
        pk = self.partner(job)
        if pk is not None and not self.parents(job) and v.get(pk) is not None:
            return v.get(pk), "partner"
        return None, None


def _judge_run(job, s, x, w, what, vdd):
    """(passed, score) of one finished run, or raises: _Fail (message), _Restart (not settled)."""
    if isinstance(w, RunFailure):
        raise _Fail(_failed(s, what, x, w))
    try:
        m = s.measure(w)
    except Exception as e:                                      # noqa: BLE001 - any measurement error fails the point
        raise _Fail(f"{s.label}: measurement failed at {what} x = {x:.6g} s: {e}") from None
    ok = s.judge(m)
    if ok:
        try:
            check_settled(w["time"], w[f"v({flop.node(job.con.judged)})"], vdd, job.con.end_high, job.con.tstop,
                          "Q at the end of a passing run")
        except NotSettled:
            raise _Restart() from None
        except MeasureError as e:
            raise _Fail(f"{s.label}: {e}") from None
    s.history.append((x, m, ok))
    if s.scorer is not None:
        try:
            return ok, s.scorer(w)
        except MeasureError:
            return ok, None
    return ok, s.score(m)


class _Fail(Exception):
    pass


def point_search(job, tables: Tables, resolution: float, max_iterations: int, vdd: float,
                 half_width: float, widen_factor: float, widen_times: int):
    """The search of one point as a generator: yields a list of runs (empty: waiting for neighbours),
    receives their results in the same order.  Sets job.error or the
    search's result."""
    t, i, j = tables.key(job)
    rounds = 0
    job.con.search.transients = 0
    while True:
        try:
            yield from _search_once(job, tables, resolution, max_iterations, vdd, half_width, widen_factor,
                                    widen_times)
            break
        except _Restart:
            rounds += 1
            n = job.con.search.transients
            if rounds > flop.SETTLE_ROUNDS:
                job.error = f"{job.label}: a passing run is not settled after {rounds - 1} longer runs"
                break
            job.settle *= flop.SETTLE_GROWTH
            job.con = job.factory(job.settle)
            job.con.search.transients = n
            job.settle_runs = getattr(job, "settle_runs", 0) + 1
        except _Fail as e:
            job.error = str(e)
            break
        except _NoClearX as e:
            job.error = str(e)
            break
    s = job.con.search
    if job.error:
        s.error = job.error
    tables.values[(t, i, j)] = None if job.error else s.result


def _search_once(job, tables, res, max_it, vdd, h0, factor, times):
    s = job.con.search
    t, i, j = tables.key(job)
    known = {}                                       # x -> (passed, score)

    def run_at(xs_whats):
        """Place and run the given (x, what, outward sign or None for a midpoint) in one round."""
        placed = []
        for x0, what, sign, inside in xs_whats:
            offs = _mid_offsets() if sign is None else _out_offsets(sign)
            x, r = _place(s, x0, offs, inside, what)
            placed.append((x, r, what))
        s.transients += len(placed)
        res_ = yield [r for _, r, _ in placed]
        out = []
        for (x, _, what), w in zip(placed, res_):
            known[x] = _judge_run(job, s, x, w, what, vdd)
            out.append((x, known[x]))
        return out

    everywhere = lambda x: True                     # noqa: E731
    # -- the point's reference (pushout)
    if s.criterion == "pushout":
        s.ref = None
        x, r = _place(s, s.hi, _out_offsets(+1.0), everywhere, "bracket end hi")
        s.transients += 1
        [w] = yield [r]
        if isinstance(w, RunFailure):
            raise _Fail(_failed(s, "bracket end hi", x, w))
        try:
            m = s.measure(w)
            check_settled(w["time"], w[f"v({flop.node(job.con.judged)})"], vdd, job.con.end_high, job.con.tstop,
                          "Q at the end of the reference run")
        except NotSettled:
            raise _Restart() from None
        except Exception as e:                       # noqa: BLE001
            raise _Fail(f"{s.label}: measurement failed at the bracket end hi x = {x:.6g} s: {e}") from None
        if m is None:
            raise _Fail(f"{s.label}: bracket end {x:.6g} s does not pass")
        s.ref = m
        s.hi = x                                     # the wide passing end, as run
        s.history.append((x, m, True))
        known[x] = (True, s.score(m))
    # -- wait for the neighbours
    while not tables.ready(job):
        yield []
    wide_lo, wide_hi = s.lo, s.hi
    pred, how = tables.prediction(job)
    h0 = h0 * factor ** START_LEVEL.get(how, 0)

    if s.lo_may_pass:                                # pulse width: the rail-limited width first
        [(x, (ok, _))] = yield from run_at([(wide_lo, "bracket end lo", +1.0, lambda x: x < wide_hi)])
        if ok:
            s.result, s.rail_limited = x, True
            return
        lo = x
        # no neighbour: widen upwards from the rail-limited width by the factor, as a bracket that does
        # not hold, before the wide end
        hi = min(wide_hi, lo + 2 * h0) if pred is None else min(wide_hi, max(pred + h0, lo + 2 * h0))
    elif pred is None:
        lo, hi = wide_lo, wide_hi
    else:
        lo, hi = pred - h0, pred + h0
        if lo < wide_lo:                              # a prediction near a wide end: the same width inside
            lo, hi = wide_lo, min(wide_hi, wide_lo + 2 * h0)
        elif hi > wide_hi:
            lo, hi = max(wide_lo, wide_hi - 2 * h0), wide_hi
    # -- check the ends, widen where they do not hold
    todo = []
    if not _has(known, hi):
        todo.append(("hi", (hi, "bracket end hi", +1.0, everywhere)))
    if not _has(known, lo):
        todo.append(("lo", (lo, "bracket end lo", -1.0, lambda x, hi=hi: x < hi)))
    placed = yield from run_at([t_ for _, t_ in todo])
    for (which, _), (x, _) in zip(todo, placed):
        if which == "hi":
            hi = x
        else:
            lo = x
    lo, hi = _key(known, lo), _key(known, hi)
    k = 0
    while True:
        p_lo, p_hi = known[lo][0], known[hi][0]
        if not p_lo and p_hi:
            break
        if p_lo and not p_hi:                         # not monotone here: the wide bracket
            todo = [(n, (x, f"bracket end {n}", sg, everywhere)) for x, n, sg in
                    ((wide_lo, "lo", -1.0), (wide_hi, "hi", +1.0)) if not _has(known, x)]
            placed = yield from run_at([t_ for _, t_ in todo])
            lo, hi = _key(known, wide_lo), _key(known, wide_hi)
            for (which, _), (x, _) in zip(todo, placed):
                if which == "hi":
                    hi = x
                else:
                    lo = x
            p_lo, p_hi = known[lo][0], known[hi][0]
            if p_lo or not p_hi:
                raise _Fail(_wide_fail(s, lo, hi, p_lo, p_hi))
            break
        k += 1
        step = h0 * factor ** k
        if p_lo:                                      # both pass: the answer lies below lo
            if lo <= wide_lo:
                raise _Fail(_wide_fail(s, lo, hi, True, True))
            f_lo, f_hi = known[lo][1], known[hi][1]
            nl = wide_lo if k > times else max(wide_lo, lo - step)
            if k <= times and f_lo is not None and f_hi is not None and f_lo > f_hi:
                # both ends scored (pushout: clock-to-Q already pushed out at lo): the line through them
                # reaches zero at e; the new lo is e less h0, if that is closer than the factor's step
                e = lo - f_lo * (lo - hi) / (f_lo - f_hi)
                nl = max(nl, min(lo - 0.5 * h0, e - h0))
            hi = lo
            [(lo, _)] = yield from run_at([(nl, "bracket end lo", -1.0, lambda x, hi=hi: x < hi)])
        else:                                         # both fail: the answer lies above hi
            if hi >= wide_hi:
                raise _Fail(_wide_fail(s, lo, hi, False, False))
            lo = hi
            nh = wide_hi if k > times else min(wide_hi, hi + step)
            [(hi, _)] = yield from run_at([(nh, "bracket end hi", +1.0, lambda x, lo=lo: x > lo)])
    # -- steps
    w0 = hi - lo
    n_max = max(0, math.ceil(math.log2(w0 / res))) + N_SLACK if w0 > res else 0
    it, slow, last = 0, 0, None
    probes = [(x, known[x][1]) for x in (lo, hi)]            # (x, score) in the order run
    while hi - lo > res:
        if it >= max_it:
            raise _Fail(f"{s.label}: undecided after {it} iterations (bracket {lo:.6g}..{hi:.6g} s)")
        width = hi - lo
        mid = 0.5 * (lo + hi)
        usable = slow < SLOW_STEPS and (s.score_span is None or width <= s.score_span)
        e = _estimate(probes, lo, hi, known[lo][1], known[hi][1]) if usable else None
        if e is None:
            x0, slow = mid, 0
        else:
            off = PROBE_OFFSET * res
            if e < lo + res:                          # near lo: a probe that closes the bracket if it passes
                x0 = lo + CLOSE * res
            elif e > hi - res:                        # near hi: one that closes it if it fails
                x0 = hi - CLOSE * res
            else:
                x0 = e + off if last == "lo" else e - off if last == "hi" else e
            x0 = min(max(x0, lo + 0.05 * res), hi - 0.05 * res)
            r = 0.5 * res * 2.0 ** (n_max - it) - 0.5 * width
            if abs(x0 - mid) > r:
                x0 = mid + math.copysign(max(r, 0.0), x0 - mid)
        [(x, (ok, f))] = yield from run_at([(x0, "midpoint", None, lambda x, lo=lo, hi=hi: lo < x < hi)])
        probes.append((x, f))
        it += 1
        s.iterations = it
        if ok:
            hi, last = x, "hi"
        else:
            lo, last = x, "lo"
        slow = slow + 1 if (hi - lo) > 0.5 * width else 0
    s.result = hi


def _estimate(probes, lo, hi, f_lo, f_hi):
    """Where the score crosses zero: inverse quadratic interpolation through the three latest probes with
    scores (Brent's step), if they have distinct scores and it falls inside (lo, hi); otherwise the
    secant through the two latest, if inside; otherwise the line through the bracket's ends; None when
    none can say."""
    scored = [(x, f) for x, f in probes if f is not None]
    if len(scored) >= 3:
        (a, fa), (b, fb), (c, fc) = scored[-3:]
        if fa != fb and fb != fc and fa != fc:
            e = (a * fb * fc / ((fa - fb) * (fa - fc)) + b * fa * fc / ((fb - fa) * (fb - fc))
                 + c * fa * fb / ((fc - fa) * (fc - fb)))
            if lo < e < hi:
                return e
    if len(scored) >= 2:
        (x1, f1), (x2, f2) = scored[-2], scored[-1]
        if f1 != f2:
            e = x2 - f2 * (x2 - x1) / (f2 - f1)
            if lo < e < hi:
                return e
    if f_lo is not None and f_hi is not None and f_lo != f_hi:
        return hi - f_hi * (hi - lo) / (f_hi - f_lo)
    return None


def _has(known, x):
    return any(abs(k - x) <= 1e-18 for k in known)


def _key(known, x):
    for k in known:
        if abs(k - x) <= 1e-18:
            return k
    raise KeyError(x)


def _wide_fail(s, lo, hi, p_lo, p_hi):
    if not p_hi:
        return f"{s.label}: bracket end {hi:.6g} s does not pass"
    return f"{s.label}: bracket end {lo:.6g} s passes; the bracket holds no fail"


def drive(sim, gens: list, label: str, progress=None) -> int:
    """Advance every generator together: each round runs the transients they ask for in one batch (the
    simulator spreads it over its workers), then every generator that was waiting checks again.  A round
    in which every live generator waits and none moves is an error of the waves (a point waiting on a
    point that never finishes) and ends them all.  Returns the rounds."""
    live = {}

    def step(g, value):
        """Send value to g (None: start it); keep its next request, or drop it when it has finished."""
        try:
            live[g] = next(g) if value is None else g.send(value)
        except StopIteration:
            del live[g]
            if progress:
                progress.update()

    for g in gens:
        live[g] = None
        step(g, None)
    rounds = 0
    while live:
        owners = [(g, req) for g, req in live.items() if req]
        waiting = [g for g, req in live.items() if not req]
        if owners:
            rounds += 1
            batch = [r for _, req in owners for r in req]
            res = sim.run(batch, f"{label} round {rounds} ({len(batch)} transients)")
            k = 0
            for g, req in owners:
                step(g, res[k:k + len(req)])
                k += len(req)
        for g in waiting:
            step(g, [])
        if not owners and not any(g not in live or live[g] for g in waiting):
            for g in list(live):
                g.close()
            raise RuntimeError(f"{label}: {len(live)} point(s) wait on points that never finish")
    return rounds
