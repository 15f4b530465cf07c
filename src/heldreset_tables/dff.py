"""Experiments on a clocked flop with active-low clear (sky130_fd_sc_hd__dfrtp_1).

Pins of the deck template dff_rn.sp: clk, d, rb (RESET_B), q; sources vclk, vd, vrb; load cload.
Every time below is in seconds.  Thresholds come from the kit header (fractions of VDD).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .bisect import Search
from .measure import MeasureError, crossing, edge_times
from .sim import Circuit, Run
from .stimuli import FAST, Wave, alter_cap, alter_pwl

SAVE = ("v(clk)", "v(d)", "v(rb)", "v(q)")
T_RELEASE = 0.2e-9          # RESET_B released after the initial clear
T_PRE_CLK = 0.5e-9          # preamble clock pulse that loads Q = 1
T_PRE_CLK_FALL = 1.0e-9
T_PRE_D = 1.2e-9            # D moves to its test level after the preamble
T_START = 1.5e-9            # first test edge may start here
SETTLE = 1.5e-9             # after the last constraint-run edge
MARGIN = 1.0e-9             # brackets reach this far beyond the ramps


def settle_for_load(c_farads: float) -> float:
    """Time allowed after a measured edge for the output to settle: 1 ns + 20 ns per pF."""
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
    still: float = 0.10         # "Q does not move": Q stays within this fraction of VDD of its rail
    pushout: float = 0.10

    def wave(self, v0_high: bool) -> Wave:
        return Wave(self.vdd if v0_high else 0.0, self.vdd, self.span)

    def full(self, slew):
        return slew * self.span

    def run(self, clk, d, rb, load, tstop, tag):
        alters = (alter_pwl("vclk", clk), alter_pwl("vd", d), alter_pwl("vrb", rb), alter_cap("cload", load))
        return Run(self.circuit, alters, tstop, SAVE, self.tstep, self.tmax, tag)


# ---------------------------------------------------------------- clock-to-Q and clear

def clk_to_q_run(cx: Ctx, slew: float, load: float, tag=None):
    """D=1, rising CLK edge (Q rises); D=0, second rising edge (Q falls)."""
    full = cx.full(slew)
    st = settle_for_load(load)
    t1 = T_START + full / 2
    t1f = t1 + full / 2 + st + full / 2
    t2 = t1f + full + 0.6e-9
    tstop = t2 + full / 2 + st
    clk = cx.wave(False).rise(t1, slew).fall(t1f, slew).rise(t2, slew)
    d = cx.wave(True).fall(t1f + full / 2 + 0.3e-9, FAST)
    rb = cx.wave(False).rise(T_RELEASE, FAST)
    r = cx.run(clk, d, rb, load, tstop, tag)
    return r, (t1, t2, full)


def measure_clk_to_q(cx: Ctx, w: dict, times) -> dict:
    t, q, clk = w["time"], w["v(q)"], w["v(clk)"]
    mid = cx.th["delay"] * cx.vdd
    t1, t2, full = times
    c1 = crossing(t, clk, mid, "rise", t1 - 1e-9, what="CLK")
    q1, tr = edge_times(t, q, cx.vdd, "rise", c1 - full / 2, cx.th, what="Q rise")
    c2 = crossing(t, clk, mid, "rise", t2 - 1e-9, what="CLK")
    q2, tf = edge_times(t, q, cx.vdd, "fall", c2 - full / 2, cx.th, what="Q fall")
    return {"cell_rise": q1 - c1, "rise_transition": tr, "cell_fall": q2 - c2, "fall_transition": tf}


def clear_run(cx: Ctx, slew: float, load: float, tag=None):
    """Q loaded with 1, CLK low; RESET_B falls with the given slew; Q falls."""
    full = cx.full(slew)
    st = settle_for_load(load)
    clk = cx.wave(False).rise(T_PRE_CLK, FAST).fall(T_PRE_CLK_FALL, FAST)
    d = cx.wave(True)
    tr = T_START + full / 2 + settle_for_load(load) - 1.0e-9   # Q has settled high under the load
    rb = cx.wave(False).rise(T_RELEASE, FAST).fall(tr, slew)
    return cx.run(clk, d, rb, load, tr + full / 2 + st, tag), (tr, full)


def measure_clear(cx: Ctx, w: dict, times) -> dict:
    tr, full = times
    t, q, rb = w["time"], w["v(q)"], w["v(rb)"]
    mid = cx.th["delay"] * cx.vdd
    if np.interp(tr - full / 2 - 1e-12, t, q) < (1 - cx.still) * cx.vdd:
        raise MeasureError("Q was not loaded with 1 before RESET_B fell")
    c = crossing(t, rb, mid, "fall", tr - 3e-9, what="RESET_B")
    qf, tf = edge_times(t, q, cx.vdd, "fall", c - full / 2, cx.th, what="Q fall")
    return {"cell_fall": qf - c, "fall_transition": tf}


# ---------------------------------------------------------------- constraint runs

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


def setup_search(cx: Ctx, s_clk: float, s_d: float, d_rises: bool, label: str) -> Search:
    """Setup: D moves tau before the CLK edge (50 % to 50 %); smallest passing tau."""
    lo, hi = _bracket(cx, s_clk, s_d)
    t_c = T_START + cx.full(s_d) / 2 + hi + cx.full(s_clk) / 2 + 0.5e-9
    tstop = t_c + cx.full(s_clk) / 2 + -lo + cx.full(s_d) / 2 + SETTLE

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

    return Search(label, lo, hi, make, measure, "pushout", cx.pushout)


def hold_search(cx: Ctx, s_clk: float, s_d: float, d_rises: bool, label: str) -> Search:
    """Hold: D moves tau after the CLK edge; the flop must keep the old D.  Smallest passing tau.
    D rising: old D = 0, Q loaded with 1 and must fall.  D falling: old D = 1, Q cleared and must rise."""
    lo, hi = _bracket(cx, s_clk, s_d)
    t_c = T_START + 0.3e-9 + cx.full(s_d) / 2 + (-lo) + cx.full(s_clk) / 2
    tstop = t_c + hi + cx.full(s_d) / 2 + SETTLE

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

    return Search(label, lo, hi, make, measure, "pushout", cx.pushout)


def recovery_search(cx: Ctx, s_clk: float, s_rb: float, label: str, criterion: str) -> Search:
    """Recovery: RESET_B rises tau before the CLK edge; D = 1; the edge must load Q = 1."""
    lo, hi = _bracket(cx, s_clk, s_rb)
    t_c = T_START + cx.full(s_rb) / 2 + hi + cx.full(s_clk) / 2
    tstop = t_c + (-lo) + cx.full(s_rb) / 2 + cx.full(s_clk) + SETTLE

    def make(tau):
        clk = cx.wave(False).rise(t_c, s_clk)
        d = cx.wave(True)
        rb = cx.wave(False).rise(t_c - tau, s_rb)
        return cx.run(clk, d, rb, cx.load, tstop, (label, tau))

    def measure(w):
        return _q_after(cx, w, t_c, "rise", True)

    return Search(label, lo, hi, make, measure, criterion, cx.pushout)


def removal_search(cx: Ctx, s_clk: float, s_rb: float, label: str, criterion: str) -> Search:
    """Removal: RESET_B rises tau after the CLK edge (CLK stays high); D = 1.  The clock edge must
    not move Q: Q stays within `still` of VDD of ground to the end."""
    lo, hi = _bracket(cx, s_clk, s_rb)
    t_c = T_START + cx.full(s_rb) / 2 + (-lo) + cx.full(s_clk) / 2
    tstop = t_c + hi + cx.full(s_rb) / 2 + SETTLE

    def make(tau):
        clk = cx.wave(False).rise(t_c, s_clk)
        d = cx.wave(True)
        rb = cx.wave(False).rise(t_c + tau, s_rb)
        return cx.run(clk, d, rb, cx.load, tstop, (label, tau))

    def measure(w):
        q = w["v(q)"]
        return 0.0 if float(np.max(q)) < cx.still * cx.vdd else None

    if criterion != "pass_fail":
        raise ValueError("removal: only the pass_fail criterion (the clock edge must not move Q) is built")
    return Search(label, lo, hi, make, measure, "pass_fail")


def mpw_search(cx: Ctx, which: str, slew: float, label: str, rail_fraction: float) -> Search:
    """Minimum pulse width.  which: clk_high, clk_low, reset_low.  The narrowest pulse that reaches
    both rails is slew / rail_fraction wide at 50 %; the search brackets from there upwards."""
    full = cx.full(slew)
    lo = slew / rail_fraction
    hi = lo + 2.0e-9
    t0 = T_START + full / 2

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
        tstop = t0 + hi + full / 2 + SETTLE
        return cx.run(clk, d, rb, cx.load, tstop, (label, w))

    def measure(wv):
        q = wv["v(q)"]
        if which == "clk_high":
            return 0.0 if q[-1] > (1 - cx.still) * cx.vdd else None
        return 0.0 if q[-1] < cx.still * cx.vdd else None

    return Search(label, lo, hi, make, measure, "pass_fail", lo_may_pass=True)
