"""Worst values that are reported or written, each on unequal inputs in both orders (the worst first and the
worst last): the searches' largest disagreement (characterize.compare_searches), its largest per arc in the
summary (pipeline.search_summary), the largest difference of a non_seq table against its partner
(report.non_seq_lines), and the variant a point takes with its rail-limited flag (characterize.assemble).
No ngspice: fake searches and fake library readers."""
from types import SimpleNamespace

import numpy as np
import pytest

from heldreset_tables import kit, pipeline, report
from heldreset_tables.characterize import SearchJob, assemble, compare_searches
from heldreset_tables.flop import ArcDef

PS = 1e-12
SETUP = ArcDef("setup", "D", "CLK", "setup_rising", ("rise_constraint",))
MPW = ArcDef("min_pulse_width", "CLK", "CLK", "min_pulse_width", ("rise_constraint",))
I1 = [1e-11, 5e-10, 1.5e-9]


def _search(result, transients=5, rail_limited=False):
    return SimpleNamespace(result=result, transients=transients, rail_limited=rail_limited)


def _job(meta, result, label, variant="", rail_limited=False):
    j = SearchJob(meta, None, 0.0, label, variant=variant)
    j.con = SimpleNamespace(search=_search(result, rail_limited=rail_limited))
    return j


# ------------------------------------------------------------- compare_searches: the largest |difference|

# (main, bisection) per point: |differences| 0.5, 1 and 3 ps, the largest a negative difference
PAIRS = [(100 * PS, 99.5 * PS), (200 * PS, 201 * PS), (300 * PS, 303 * PS)]


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_compare_reports_the_largest_difference(order):
    pairs = sorted(PAIRS, key=lambda p: abs(p[0] - p[1]), reverse=(order == "worst first"))
    main, other = [], []
    for k, (va, vb) in enumerate(pairs):
        meta = ("c", SETUP, "vio_3_3_1", I1, I1, k, 0, "rise_constraint")
        main.append(_job(meta, va, f"p{k}"))
        other.append(_job(meta, vb, f"p{k}"))
    got = compare_searches(main, other, 0.5 * PS)
    assert got["compared"] == 3
    assert [abs(r["diff_s"]) for r in got["points"]][0 if order == "worst first" else -1] == pytest.approx(3 * PS)
    assert got["max_abs_diff_s"] == pytest.approx(3 * PS)


# ------------------------------------------------------------ search_summary: the largest per arc

@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_summary_reports_the_largest_difference_of_each_arc(order):
    setup = [-4 * PS, -1 * PS, 0.5 * PS]           # |4 ps| the largest, from a negative difference
    hold = [2 * PS, 0.25 * PS]
    if order == "worst last":
        setup, hold = setup[::-1], hold[::-1]
    rows = ([{"arc": "hold", "transients": 5, "bisection_transients": 9, "diff_s": None}]
            + [{"arc": "setup", "transients": 5, "bisection_transients": 9, "diff_s": d} for d in setup]
            + [{"arc": "hold", "transients": 5, "bisection_transients": 9, "diff_s": d} for d in hold])
    st = {"method": "itp", "bracket": None, "phases": {}, "points": rows, "compare": {"points": rows}}
    got = pipeline.search_summary(st)
    assert got["max_abs_diff_by_arc_s"] == {"setup": pytest.approx(4 * PS), "hold": pytest.approx(2 * PS)}


# ------------------------------------------------------------ report: non_seq tables against their partners

CELL = "sky130_fd_sc_hd__dfbbp_1"
SETUP_NS, HOLD_NS = "non_seq_setup_rising", "non_seq_hold_rising"


def _fake_library(monkeypatch, tables: dict):
    """kit.kit_cell_info and kit.read_written_table_si answering from {(pin, related, timing_type): values}."""
    def info(lib, cell):
        assert cell == CELL
        pins = {}
        for (pin, rel, ttype) in tables:
            pins.setdefault(pin, SimpleNamespace(name=pin, timings=[])).timings.append(
                SimpleNamespace(related_pin=rel, timing_type=ttype))
        return SimpleNamespace(pins=pins)

    def read(lib, cell, pin, rel, ttype, tname, *args, **kw):
        assert cell == CELL and tname == "rise_constraint"
        return SimpleNamespace(values=np.asarray(tables[(pin, rel, ttype)], dtype=float))
    monkeypatch.setattr(kit, "kit_cell_info", info)
    monkeypatch.setattr(kit, "read_written_table_si", read)


def _spec(arcs=("non_seq_setup", "non_seq_hold")):
    return SimpleNamespace(cells=[SimpleNamespace(name=CELL, kind="flop", arcs=list(arcs))])


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_non_seq_line_reports_the_largest_difference_against_the_partner(monkeypatch, order):
    # setup of RESET_B against SET_B: zeros; hold of SET_B against RESET_B, transposed, differs by 5 ps at
    # one corner of the grid (the first point or the last) and by 1 or 2 ps elsewhere
    diff = np.array([[5.0, 1.0], [1.0, 2.0]]) if order == "worst first" else np.array([[2.0, 1.0], [1.0, 5.0]])
    hold = (diff * PS).T
    _fake_library(monkeypatch, {("RESET_B", "SET_B", SETUP_NS): np.zeros((2, 2)),
                                ("SET_B", "RESET_B", HOLD_NS): -hold})
    lines = report.non_seq_lines("fake.lib", _spec(), "R")
    got = [ln for ln in lines if ln.startswith("- ")]
    assert got == [f"- {CELL}: {SETUP_NS} of RESET_B against SET_B and {HOLD_NS} of SET_B against RESET_B, "
                   "transposed: largest difference 5.000 ps."]


@pytest.mark.parametrize("present", [("RESET_B", "SET_B", SETUP_NS), ("SET_B", "RESET_B", HOLD_NS)],
                         ids=["setup without hold", "hold without setup"])
def test_non_seq_table_without_its_partner_is_an_error_naming_it(monkeypatch, present):
    _fake_library(monkeypatch, {present: np.zeros((2, 2))})
    with pytest.raises(report.NonSeqPartnerError) as e:
        report.non_seq_lines("fake.lib", _spec(), "R")
    pin, rel, ttype = present
    assert isinstance(e.value, ValueError)
    assert f"{CELL} {rel}->{pin} {ttype} rise_constraint" in str(e.value)           # the table
    other = HOLD_NS if ttype == SETUP_NS else SETUP_NS
    assert f"{CELL} {pin}->{rel} {other} rise_constraint" in str(e.value)           # its missing partner
    # a miss of the partner for another reason than "not measured" (the kit gate) does not explain it
    with pytest.raises(report.NonSeqPartnerError):
        report.non_seq_lines("fake.lib", _spec(), "R", [{"item": f"{CELL} {pin}->{rel} {other} rise_constraint",
                                                         "reason": "misses the kit gate"}])


def test_non_seq_table_without_its_partner_is_said_where_the_run_explains_it(monkeypatch):
    """The partner not asked for by the spec (CI's sample asks dfbbp_1 only for non_seq_setup), or listed by
    the run as not measured: a line says the table is not compared and why; nothing is dropped silently."""
    _fake_library(monkeypatch, {("RESET_B", "SET_B", SETUP_NS): np.zeros((2, 2))})
    lines = report.non_seq_lines("fake.lib", _spec(("non_seq_setup",)), "R")
    assert f"- {CELL}: {SETUP_NS} of RESET_B against SET_B: not compared, the spec does not ask this cell for " \
           "non_seq_hold." in lines
    miss = {"item": f"{CELL} RESET_B->SET_B {HOLD_NS} rise_constraint", "reason": "not measured: p: failed"}
    lines = report.non_seq_lines("fake.lib", _spec(), "R", [miss])
    assert any("not compared, its partner non_seq_hold_rising of SET_B against RESET_B was not measured" in ln
               for ln in lines)


# ------------------------------------------------------------ assemble: the larger variant and its flag

@pytest.mark.parametrize("order", ["worst first", "worst last"])
@pytest.mark.parametrize("railed", ["larger", "smaller"])
def test_a_point_takes_the_larger_variant_with_its_rail_limited_flag(order, railed):
    meta = ("c", MPW, "constraint_3_0_1", I1, None, 1, 0, "rise_constraint")
    big, small = (("capture 1", 250 * PS), ("capture 0", 100 * PS))
    variants = [big, small] if order == "worst first" else [small, big]
    jobs = [_job(meta, v, f"p {var}", variant=var, rail_limited=((var, v) == (big if railed == "larger" else small)))
            for var, v in variants]
    out = assemble([], [], jobs)
    (_, tab), = out.tables.values()
    assert tab.values[1] == pytest.approx(250 * PS) and np.isnan(tab.values[[0, 2]]).all()
    key = ("c", MPW.key, "rise_constraint")
    if railed == "larger":
        assert out.rail_limited == {key: [(I1[1], pytest.approx(250 * PS))]}
    else:
        assert out.rail_limited == {}
