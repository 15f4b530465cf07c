"""Flops from their own function (flop.py): the roles read from each kit cell's ff group and pins, the
timing groups mapped to procedures (and refused where the function does not give them), the stimuli of
each procedure read back from the runs it makes (no simulation), every run on its own cell's deck, and the
worst of a point's searches written."""
import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from heldreset_tables import flop
from heldreset_tables.characterize import SearchJob, assemble, plan
from heldreset_tables.kit import kit_cell_info
from heldreset_tables.model import FFGroup
from heldreset_tables.spec import load

ROOT = Path(__file__).resolve().parent.parent
SPEC = load(ROOT / "spec" / "tt.toml", tools=())
KIT = SPEC.kit_liberty
P = "sky130_fd_sc_hd__"
FLOPS = [c.name for c in SPEC.cells if c.kind == "flop"]


def info(cell):
    return kit_cell_info(KIT, P + cell)


# ------------------------------------------------------------------------------------------ roles

def test_roles_of_the_four_flops():
    r = flop.roles(info("dfrtp_1"))
    assert (r.clock, r.rising, r.data, r.s0, r.both) == ("CLK", True, "D", 0, None)
    assert r.asyncs == (flop.AsyncPin("RESET_B", False, 0),) and r.outputs == (("Q", False),)
    r = flop.roles(info("dfrtn_1"))
    assert (r.clock, r.rising) == ("CLK_N", False)
    r = flop.roles(info("dfstp_4"))
    assert r.asyncs == (flop.AsyncPin("SET_B", False, 1),) and r.s0 == 1
    r = flop.roles(info("dfbbp_1"))
    assert r.asyncs == (flop.AsyncPin("RESET_B", False, 0), flop.AsyncPin("SET_B", False, 1))
    assert r.outputs == (("Q", False), ("Q_N", True)) and r.both == 1 and r.judged == "Q"


@pytest.mark.parametrize("cell,words", [("dlrtp_2", "no ff group"), ("sdfrtp_2", "next_state")])
def test_cells_this_module_cannot_derive_are_refused_by_name(cell, words):
    with pytest.raises(flop.NotBuilt, match=words):
        flop.roles(info(cell))


@pytest.mark.parametrize("change,words", [
    (dict(clocked_on="CLK&D"), "clocked_on"),
    (dict(next_state="!D"), "inverting data"),
    (dict(clear_preset_var1="X"), "clear_preset_var1"),
    (dict(clear=None, preset=None), "neither clear nor preset"),
    (dict(iq="IQX"), "is neither"),
])
def test_an_ff_group_outside_what_is_built_is_refused(change, words):
    i = info("dfbbp_1")
    i = dataclasses.replace(i, ff=dataclasses.replace(i.ff, **change))
    with pytest.raises(flop.NotBuilt, match=words):
        flop.roles(i)


def test_the_arcs_are_the_kit_cells_groups_with_the_functions_senses_and_whens():
    got = {(a.pin, a.related_pin, a.timing_type): a for a in flop.arcdefs(info("dfbbp_1"))}
    assert len(got) == sum(len(p.timings) for p in info("dfbbp_1").pins.values())
    assert got[("Q", "SET_B", "preset")].timing_sense == "negative_unate"
    assert got[("Q_N", "RESET_B", "preset")].timing_sense == "negative_unate"
    assert got[("Q_N", "SET_B", "clear")].timing_sense == "positive_unate"
    assert got[("RESET_B", "RESET_B", "min_pulse_width")].when == "!CLK&SET_B"
    assert got[("SET_B", "SET_B", "min_pulse_width")].when == "!CLK&RESET_B"
    assert got[("CLK", "CLK", "min_pulse_width")].when is None
    assert {a.when for a in flop.arcdefs(info("dfrtn_1")) if a.pin == "RESET_B" and a.arc == "min_pulse_width"} \
        == {"CLK_N"}
    assert {a.when for a in flop.arcdefs(info("dfrtp_1")) if a.pin == "RESET_B" and a.arc == "min_pulse_width"} \
        == {"!CLK"}
    rtn = {(a.pin, a.timing_type) for a in flop.arcdefs(info("dfrtn_1"))}
    assert {("Q", "falling_edge"), ("D", "setup_falling"), ("RESET_B", "recovery_falling")} <= rtn


def _with_timing(cell, pin, related, ttype, **change):
    i = info(cell)
    pins = dict(i.pins)
    p = pins[pin]
    ts = [dataclasses.replace(t, **change) if (t.related_pin, t.timing_type) == (related, ttype) else t
          for t in p.timings]
    pins[pin] = dataclasses.replace(p, timings=ts)
    return dataclasses.replace(i, pins=pins)


@pytest.mark.parametrize("cell,pin,related,ttype,change,words", [
    ("dfrtn_1", "RESET_B", "CLK_N", "recovery_falling", dict(timing_type="recovery_rising"), "falling CLK_N"),
    ("dfrtn_1", "Q", "CLK_N", "falling_edge", dict(timing_type="rising_edge"), "falling CLK_N"),
    ("dfstp_4", "Q", "SET_B", "preset", dict(timing_sense="positive_unate"), "negative_unate"),
    ("dfstp_4", "Q", "SET_B", "preset", dict(timing_type="clear"), "preset"),
    ("dfbbp_1", "RESET_B", "SET_B", "non_seq_setup_rising", dict(timing_type="non_seq_setup_falling"),
     "rising"),
    ("dfbbp_1", "D", "CLK", "setup_rising", dict(timing_type="skew_rising"), "not built"),
])
def test_a_kit_group_the_function_contradicts_is_refused(cell, pin, related, ttype, change, words):
    with pytest.raises(flop.NotBuilt, match=words):
        flop.arcdefs(_with_timing(cell, pin, related, ttype, **change))


# ------------------------------------------------------------------------------------------ stimuli

_ALTER = re.compile(r"^alter @v(\S+)\[pwl\] = \[ (.*) \]$")


def waves(run) -> dict:
    """{node: [(t, v), ...]} from a run's alter lines."""
    out = {}
    for a in run.alters:
        m = _ALTER.match(a)
        if m:
            xs = [float(x) for x in m.group(2).split()]
            out[m.group(1)] = list(zip(xs[0::2], xs[1::2]))
    return out


def edges(pts, vdd=SPEC.vdd):
    """[(t50, rising)] of a PWL wave."""
    out = []
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if v0 != v1:
            out.append(((t0 + t1) / 2, v1 > v0))
    return out


@pytest.fixture(scope="module")
def planned():
    """plan() of every flop with every netlist the kit's SPICE library (it holds every subckt): runs are
    made, never simulated."""
    lib = SPEC.pdk_root / SPEC.pdk / "libs.ref" / SPEC.library / "spice" / f"{SPEC.library}.spice"
    nets = {c.name: lib for c in SPEC.cells}
    return plan(SPEC, nets, {c: list(SPEC.cell(c).arcs) for c in FLOPS})


def test_every_run_is_made_on_its_own_cells_deck(planned):
    jobs, sjobs = planned
    assert {j.where[0] for j in jobs} >= set(FLOPS) and {j.meta[0] for j in sjobs} == set(FLOPS)
    for j in jobs:
        run = j.make(j.settle)[0]
        assert dict(run.circuit.values)["cell"] == j.where[0], j.label
    for j in sjobs:
        search = j.factory(j.settle).search
        run = search.make(search.hi)
        assert dict(run.circuit.values)["cell"] == j.meta[0], j.label


def _search(sjobs, cell, pin, ttype, table, i=1, j=1, variant=""):
    for s in sjobs:
        c, a, _, _, _, si, sj, tn = s.meta
        if (c, a.pin, a.timing_type, tn, si, sj, s.variant) == (P + cell, pin, ttype, table, i, j, variant):
            return s.factory(s.settle)
    raise KeyError((cell, pin, ttype, table))


def test_falling_edge_setup_moves_d_before_the_falling_clock(planned):
    con = _search(planned[1], "dfrtn_1", "D", "setup_falling", "rise_constraint")
    for tau in (50e-12, -30e-12):
        w = waves(con.search.make(tau))
        (tc, rising), = [e for e in edges(w["clk_n"]) if e[0] > flop.T_START]
        (td, d_rises), = edges(w["d"])
        assert not rising and d_rises and tc - td == pytest.approx(tau, abs=1e-15)
    assert con.end_high and con.judged == "Q"


def test_preset_recovery_releases_set_b_before_the_clock_with_d_low(planned):
    con = _search(planned[1], "dfstp_4", "SET_B", "recovery_rising", "rise_constraint")
    w = waves(con.search.make(40e-12))
    (tc, rising), = edges(w["clk"])
    (ts, s_rises), = edges(w["set_b"])
    assert rising and s_rises and tc - ts == pytest.approx(40e-12, abs=1e-15)
    assert w["set_b"][0][1] == 0.0 and all(v == 0.0 for _, v in w["d"])
    assert con.end_high is False                      # the edge must move Q from 1 (preset) to 0


def test_removal_of_the_preset_holds_q_high(planned):
    con = _search(planned[1], "dfstp_4", "SET_B", "removal_rising", "rise_constraint")
    assert con.end_high is True


@pytest.mark.parametrize("pin,related,ttype,sign,end", [
    ("RESET_B", "SET_B", "non_seq_setup_rising", -1, True),     # RESET_B released first: SET_B last, Q = 1
    ("RESET_B", "SET_B", "non_seq_hold_rising", +1, False),     # RESET_B released last: Q = 0
    ("SET_B", "RESET_B", "non_seq_setup_rising", -1, False),
    ("SET_B", "RESET_B", "non_seq_hold_rising", +1, True),
])
def test_non_seq_releases_both_from_asserted_in_the_stated_order(planned, pin, related, ttype, sign, end):
    con = _search(planned[1], "dfbbp_1", pin, ttype, "rise_constraint")
    w = waves(con.search.make(60e-12))
    (tp, up), = edges(w[pin.lower()])
    (tr, up_r), = edges(w[related.lower()])
    assert up and up_r and w[pin.lower()][0][1] == 0.0 and w[related.lower()][0][1] == 0.0
    assert tp - tr == pytest.approx(sign * 60e-12, abs=1e-15)
    assert not edges(w["clk"]) and con.end_high is end


def test_both_data_values_are_searched_for_clock_pulses_only(planned):
    _, sjobs = planned
    var = {(s.meta[0], s.meta[1].pin, s.meta[7], s.meta[5]): set() for s in sjobs
           if s.meta[1].arc == "min_pulse_width"}
    for s in sjobs:
        if s.meta[1].arc == "min_pulse_width":
            var[(s.meta[0], s.meta[1].pin, s.meta[7], s.meta[5])].add(s.variant)
    for (cell, pin, _, _), v in var.items():
        assert v == ({"capture 0", "capture 1"} if pin in ("CLK", "CLK_N") else {""}), (cell, pin)
    for cap in (0, 1):
        con = _search(sjobs, "dfstp_4", "CLK", "min_pulse_width", "rise_constraint", 0, 0, f"capture {cap}")
        assert con.end_high is bool(cap)
        w = waves(con.search.make(0.3e-9))
        assert w["d"][-1][1] == (SPEC.vdd if cap else 0.0)


# ------------------------------------------------------------------------------------------ worst of

class _S:
    def __init__(self, result, rail_limited=False):
        self.result, self.rail_limited = result, rail_limited


class _C:
    def __init__(self, result):
        self.search = _S(result)


@pytest.mark.parametrize("first,second", [(100e-12, 250e-12), (250e-12, 100e-12)])
def test_a_point_takes_the_largest_of_its_searches_in_both_orders(first, second):
    a = flop.arcdefs(info("dfrtp_1"))[0]
    assert a.pin == "CLK" and a.arc == "min_pulse_width"
    meta = ("c", a, "constraint_3_0_1", [1e-11, 5e-10, 1.5e-9], None, 0, 0, "rise_constraint")
    jobs = []
    for var, v in (("capture 0", first), ("capture 1", second)):
        j = SearchJob(meta, None, 0.0, f"p {var}", variant=var)
        j.con = _C(v)
        jobs.append(j)
    out = assemble([], [], jobs)
    (_, tab), = out.tables.values()
    assert tab.values[0] == pytest.approx(250e-12) and np.isnan(tab.values[1:]).all()
    jobs[1].error = "p capture 1: bracket does not hold"
    out = assemble([], [], jobs)
    (_, tab), = out.tables.values()
    assert np.isnan(tab.values[0]) and out.failed_points[0]["item"] == "p capture 1"
