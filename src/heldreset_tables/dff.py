"""Experiments on a clocked flop with active-low clear (sky130_fd_sc_hd__dfrtp_1).

Pins of the deck template dff_rn.sp: clk, d, rb (RESET_B), q; sources vclk, vd, vrb; load cload.
Every time below is in seconds.  Thresholds come from the kit header (fractions of VDD).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .bisect import Search
from .measure import MeasureError, check_settled, crossing, edge_times
from .sim import Circuit, Run, on_print_grid
from .stimuli import FAST, Wave, alter_cap, alter_pwl

SAVE = ("v(clk)", "v(d)", "v(rb)", "v(q)")
T_RELEASE = 0.2e-9          # RESET_B released after the initial clear
T_PRE_CLK = 0.5e-9          # preamble clock pulse that loads Q = 1
T_PRE_CLK_FALL = 1.0e-9
T_PRE_D = 1.2e-9            # D moves to its test level after the preamble
T_START = 1.5e-9            # first test edge may start here
SETTLE = 1.5e-9             # first length allowed after the last constraint-run edge (checked, see below)
MARGIN = 1.0e-9             # brackets reach this far beyond the ramps
SETTLE_GROWTH = 2.0         # a run found unsettled is made again with its settle time this much longer ...
SETTLE_ROUNDS = 3           # ... at most this many times; then its point fails
# Regeneration time constant of a removal run's late capture, for the interpolating search's score only
# (it places probes; the judgement never uses it): measured on dfrtp_1 at tt (RESET_B and CLK slews
# 0.5 ns), Q's delay after RESET_B grew by 52-70 ps per e-fold fall of the distance to the removal
# constraint, over 0.3-13 ps from it.
REGEN_TAU = 60e-12
REGEN_SPAN = 30e-12         # ... a law seen within about 15 ps of the constraint: used on brackets this wide


def settle_guess(c_farads: float) -> float:
    """First length allowed after a measured edge for the output to settle: 1 ns + 20 ns per pF.  Only a
    first guess: every run's measurement checks that the output settled (measure.check_settled) and a
    run that did not is made again, SETTLE_GROWTH times longer, up to SETTLE_ROUNDS times."""
    return 1.0e-9 + 20e-9 * (c_farads / 1e-12)


@dataclass
class Ctx:
    circuit: Circuit
    vdd: float
    span: float                 # 1 / (slew_upper - slew_lower)
    th: dict                    # {"delay": .5, "slew_lower": .2, "slew_upper": .8}
    tstep: float
    tmax: float
    load: float                 # constraint-run load on Q (F)
    still: float = 0.10         # "Q ends at its rail": Q within this fraction of VDD of the rail at the end
    pushout: float = 0.10       # criterion "pushout": clock-to-Q may grow by this fraction
    glitch: float = 0.10        # criterion "glitch" (removal): Q may move this fraction of VDD off ground

    def wave(self, v0_high: bool) -> Wave:
        return Wave(self.vdd if v0_high else 0.0, self.vdd, self.span)

    def full(self, slew):
        return slew * self.span

    def run(self, clk, d, rb, load, tstop, tag):
        alters = (alter_pwl("vclk", clk), alter_pwl("vd", d), alter_pwl("vrb", rb), alter_cap("cload", load))
        return Run(self.circuit, alters, on_print_grid(tstop, self.tstep), SAVE, self.tstep, self.tmax, tag)


# ---------------------------------------------------------------- clock-to-Q and clear

def clk_to_q_run(cx: Ctx, slew: float, load: float, settle: float, tag=None):
    """D=1, rising CLK edge (Q rises); D=0, second rising edge (Q falls).  `settle` is allowed after
    each Q edge before the next edge starts and before the stop time."""
    full = cx.full(slew)
    t1 = T_START + full / 2
    t1f = t1 + full / 2 + settle + full / 2
    t2 = t1f + full + 0.6e-9
    tstop = t2 + full / 2 + settle
    clk = cx.wave(False).rise(t1, slew).fall(t1f, slew).rise(t2, slew)
    d = cx.wave(True).fall(t1f + full / 2 + 0.3e-9, FAST)
    rb = cx.wave(False).rise(T_RELEASE, FAST)
    r = cx.run(clk, d, rb, load, tstop, tag)
    return r, (t1, t2, full, tstop)


def measure_clk_to_q(cx: Ctx, w: dict, times) -> dict:
    t, q, clk = w["time"], w["v(q)"], w["v(clk)"]
    mid = cx.th["delay"] * cx.vdd
    t1, t2, full, tstop = times
    check_settled(t, q, cx.vdd, False, t1 - full / 2, "Q before the first CLK edge")
    check_settled(t, q, cx.vdd, True, t2 - full / 2, "Q before the second CLK edge")
    check_settled(t, q, cx.vdd, False, tstop, "Q at the end of the run")
    c1 = crossing(t, clk, mid, "rise", t1 - 1e-9, what="CLK")
    q1, tr = edge_times(t, q, cx.vdd, "rise", c1 - full / 2, cx.th, what="Q rise")
    c2 = crossing(t, clk, mid, "rise", t2 - 1e-9, what="CLK")
    q2, tf = edge_times(t, q, cx.vdd, "fall", c2 - full / 2, cx.th, what="Q fall")
    return {"cell_rise": q1 - c1, "rise_transition": tr, "cell_fall": q2 - c2, "fall_transition": tf}


def clear_run(cx: Ctx, slew: float, load: float, settle: float, tag=None):
    """Q loaded with 1 by a preamble clock pulse, CLK low; `settle` after the pulse RESET_B falls with
    the given slew; Q falls, and `settle` is allowed for it before the stop time."""
    full = cx.full(slew)
    clk = cx.wave(False).rise(T_PRE_CLK, FAST).fall(T_PRE_CLK_FALL, FAST)
    d = cx.wave(True)
    tr = T_PRE_CLK + settle + full / 2
    rb = cx.wave(False).rise(T_RELEASE, FAST).fall(tr, slew)
    tstop = tr + full / 2 + settle
    return cx.run(clk, d, rb, load, tstop, tag), (tr, full, tstop)


def measure_clear(cx: Ctx, w: dict, times) -> dict:
    tr, full, tstop = times
    t, q, rb = w["time"], w["v(q)"], w["v(rb)"]
    mid = cx.th["delay"] * cx.vdd
    check_settled(t, q, cx.vdd, True, tr - full / 2, "Q loaded with 1 before RESET_B falls")
    check_settled(t, q, cx.vdd, False, tstop, "Q at the end of the run")
    c = crossing(t, rb, mid, "fall", tr - full / 2 - 1e-12, what="RESET_B")
    qf, tf = edge_times(t, q, cx.vdd, "fall", c - full / 2, cx.th, what="Q fall")
    return {"cell_fall": qf - c, "fall_transition": tf}


# ---------------------------------------------------------------- constraint runs
#
# Each constraint search is returned as a Constraint: the Search (bisect.py), the rail Q must reach
# at the search's passing end, and that run's stop time.  characterize.py checks, on the passing end
# of the bracket, that Q settled at that rail (measure.check_settled) and remakes the search with a
# longer settle time if it did not.
#
# Criteria (spec [criteria]):
#   pushout    setup, hold, recovery: Q makes its edge and ends at its rail, and the clock-to-Q is at
#              most (1 + pushout) times the clock-to-Q at the passing end of the wide bracket (the data or
#              reset edge far from the clock edge), each point's own run, in both searches.
#   pass_fail  setup, hold, recovery: Q makes its edge and ends within `still` of VDD of its rail.
#              removal: Q ends within `still` of VDD of ground (the flop is still cleared at the end).
#              min_pulse_width: Q ends at the rail the pulse must (or must not) leave it at.
#   glitch     removal: Q stays within `glitch` of VDD of ground over the whole run (the clock edge
#              may not move Q by more than that, even for a moment).

@dataclass
class Constraint:
    search: Search
    end_high: bool              # the rail Q must have settled at, at the end of a passing run
    tstop: float


def _q_after(cx: Ctx, w, t_from, edge, final_high):
    """Clock-to-Q metric: time of Q's 50 % crossing in `edge` after t_from, minus t_from;
    None when Q does not make that edge or does not end at the intended rail."""
    t, q = w["time"], w["v(q)"]
    end_ok = (q[-1] > (1 - cx.still) * cx.vdd) if final_high else (q[-1] < cx.still * cx.vdd)
    if not end_ok:
        return None
    try:
        tq = crossing(t, q, cx.th["delay"] * cx.vdd, edge, t_from)
    except MeasureError:
        return None
    return tq - t_from


def _bracket(cx, s1, s2):
    m = MARGIN + (cx.full(s1) + cx.full(s2)) / 2
    return -m, m


def _edge_criterion(criterion: str, what: str) -> str:
    if criterion not in ("pushout", "pass_fail"):
        raise ValueError(f"{what}: criterion {criterion!r} is not built (pushout or pass_fail)")
    return criterion


def setup_search(cx: Ctx, s_clk: float, s_d: float, d_rises: bool, label: str, criterion: str = "pushout",
                 settle: float = SETTLE) -> Constraint:
    """Setup: D moves tau before the CLK edge (50 % to 50 %); smallest passing tau."""
    crit = _edge_criterion(criterion, "setup")
    lo, hi = _bracket(cx, s_clk, s_d)
    t_c = T_START + cx.full(s_d) / 2 + hi + cx.full(s_clk) / 2 + 0.5e-9
    tstop = t_c + cx.full(s_clk) / 2 + -lo + cx.full(s_d) / 2 + settle

    def make(tau):
        clk = cx.wave(False)
        if not d_rises:                              # load Q = 1 first
            clk.rise(T_PRE_CLK, FAST).fall(T_PRE_CLK_FALL, FAST)
        clk.rise(t_c, s_clk)
        d = cx.wave(not d_rises)
        d.edge(t_c - tau, s_d, d_rises)
        rb = cx.wave(False).rise(T_RELEASE, FAST)
        return cx.run(clk, d, rb, cx.load, tstop, (label, tau))

    def measure(w):
        return _q_after(cx, w, t_c, "rise" if d_rises else "fall", d_rises)

    return Constraint(Search(label, lo, hi, make, measure, crit, cx.pushout), d_rises, tstop)


def hold_search(cx: Ctx, s_clk: float, s_d: float, d_rises: bool, label: str, criterion: str = "pushout",
                settle: float = SETTLE) -> Constraint:
    """Hold: D moves tau after the CLK edge; the flop must keep the old D.  Smallest passing tau.
    D rising: old D = 0, Q loaded with 1 and must fall.  D falling: old D = 1, Q cleared and must rise."""
    crit = _edge_criterion(criterion, "hold")
    lo, hi = _bracket(cx, s_clk, s_d)
    t_c = T_START + 0.3e-9 + cx.full(s_d) / 2 + (-lo) + cx.full(s_clk) / 2
    tstop = t_c + hi + cx.full(s_d) / 2 + settle

    def make(tau):
        clk = cx.wave(False)
        if d_rises:                                  # Q = 1, then D low before the edge
            clk.rise(T_PRE_CLK, FAST).fall(T_PRE_CLK_FALL, FAST)
            d = cx.wave(True).fall(T_PRE_D, FAST)
        else:
            d = cx.wave(True)
        clk.rise(t_c, s_clk)
        d.edge(t_c + tau, s_d, d_rises)
        rb = cx.wave(False).rise(T_RELEASE, FAST)
        return cx.run(clk, d, rb, cx.load, tstop, (label, tau))

    def measure(w):
        return _q_after(cx, w, t_c, "fall" if d_rises else "rise", not d_rises)

    return Constraint(Search(label, lo, hi, make, measure, crit, cx.pushout), not d_rises, tstop)


def recovery_search(cx: Ctx, s_clk: float, s_rb: float, label: str, criterion: str = "pushout",
                    settle: float = SETTLE) -> Constraint:
    """Recovery: RESET_B rises tau before the CLK edge; D = 1; the edge must load Q = 1."""
    crit = _edge_criterion(criterion, "recovery")
    lo, hi = _bracket(cx, s_clk, s_rb)
    t_c = T_START + cx.full(s_rb) / 2 + hi + cx.full(s_clk) / 2
    tstop = t_c + (-lo) + cx.full(s_rb) / 2 + cx.full(s_clk) + settle

    def make(tau):
        clk = cx.wave(False).rise(t_c, s_clk)
        d = cx.wave(True)
        rb = cx.wave(False).rise(t_c - tau, s_rb)
        return cx.run(clk, d, rb, cx.load, tstop, (label, tau))

    def measure(w):
        return _q_after(cx, w, t_c, "rise", True)

    return Constraint(Search(label, lo, hi, make, measure, crit, cx.pushout), True, tstop)


def removal_search(cx: Ctx, s_clk: float, s_rb: float, label: str, criterion: str = "glitch",
                   settle: float = SETTLE) -> Constraint:
    """Removal: RESET_B rises tau after the CLK edge (CLK stays high); D = 1; smallest passing tau.
    Criterion glitch: Q stays within cx.glitch of VDD of ground to the end.  pass_fail: Q ends within
    cx.still of VDD of ground."""
    if criterion not in ("glitch", "pass_fail"):
        raise ValueError(f"removal: criterion {criterion!r} is not built (glitch or pass_fail)")
    lo, hi = _bracket(cx, s_clk, s_rb)
    t_c = T_START + cx.full(s_rb) / 2 + (-lo) + cx.full(s_clk) / 2
    tstop = t_c + hi + cx.full(s_rb) / 2 + settle

    def make(tau):
        clk = cx.wave(False).rise(t_c, s_clk)
        d = cx.wave(True)
        rb = cx.wave(False).rise(t_c + tau, s_rb)
        return cx.run(clk, d, rb, cx.load, tstop, (label, tau))

    def measure(w):
        q = w["v(q)"]
        if criterion == "glitch":
            return 0.0 if float(np.max(q)) < cx.glitch * cx.vdd else None
        return 0.0 if q[-1] < cx.still * cx.vdd else None

    def scorer(w):
        """For the interpolating search (search.py) only: on a failing run, exp(-d / REGEN_TAU) with d
        the time from RESET_B's 50 % crossing to Q's; None on a passing run.  Near the constraint Q's delay
        grows as -tau_m ln(tau* - tau) (the latch resolving a near-balanced state), so the score falls
        about linearly to zero at tau*; the secant through two failing runs points at it."""
        if measure(w) is not None:
            return None
        t, q, rb = w["time"], w["v(q)"], w["v(rb)"]
        mid = cx.th["delay"] * cx.vdd
        t_rb = crossing(t, rb, mid, "rise", t_c - 1e-9, what="RESET_B")
        t_q = crossing(t, q, mid, "rise", t_c - 1e-9, what="Q")
        return float(np.exp(-(t_q - t_rb) / REGEN_TAU))

    s = Search(label, lo, hi, make, measure, "pass_fail")
    s.scorer = scorer
    s.score_span = REGEN_SPAN
    return Constraint(s, False, tstop)


def mpw_search(cx: Ctx, which: str, slew: float, label: str, rail_fraction: float,
               settle: float = SETTLE) -> Constraint:
    """Minimum pulse width.  which: clk_high, clk_low, reset_low.  The narrowest pulse that reaches
    both rails is slew / rail_fraction wide at 50 %; the search brackets from there upwards."""
    full = cx.full(slew)
    lo = slew / rail_fraction
    hi = lo + 2.0e-9
    t0 = T_START + full / 2
    tstop = t0 + hi + full / 2 + settle

    def make(w):
        rb = cx.wave(False).rise(T_RELEASE, FAST)
        if which == "clk_high":
            clk = cx.wave(False).rise(t0, slew).fall(t0 + w, slew)
            d = cx.wave(True)
        elif which == "clk_low":
            clk = cx.wave(False).rise(T_PRE_CLK, FAST).fall(t0, slew).rise(t0 + w, slew)
            d = cx.wave(True).fall(T_PRE_D, FAST)
        elif which == "reset_low":
            clk = cx.wave(False).rise(T_PRE_CLK, FAST).fall(T_PRE_CLK_FALL, FAST)
            d = cx.wave(True)
            rb.fall(t0, slew).rise(t0 + w, slew)
        else:
            raise ValueError(which)
        return cx.run(clk, d, rb, cx.load, tstop, (label, w))

    def measure(wv):
        q = wv["v(q)"]
        if which == "clk_high":
            return 0.0 if q[-1] > (1 - cx.still) * cx.vdd else None
        return 0.0 if q[-1] < cx.still * cx.vdd else None

    return Constraint(Search(label, lo, hi, make, measure, "pass_fail", lo_may_pass=True),
                      which == "clk_high", tstop)
