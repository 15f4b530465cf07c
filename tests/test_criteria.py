"""Criteria in the written library and in the study: violation_delay_degrade_pct only on the arcs judged
by pushout and equal to the fraction used; the study's rows and which row is the library's; the report's
sentence on which side is slower, computed from the numbers in both orders."""
import dataclasses
from pathlib import Path

import numpy as np
import pytest

from conftest import flop_arcs
from heldreset_tables.characterize import Outcome, build_cells
from heldreset_tables.kit import kit_table_si
from heldreset_tables.model import Table
from heldreset_tables.report import direction_sentence
from heldreset_tables.spec import load
from heldreset_tables.study import is_library_row, loads_of, variants

ROOT = Path(__file__).resolve().parent.parent
SPEC = load(ROOT / "spec" / "tt.toml", tools=())
DFF = "sky130_fd_sc_hd__dfrtp_1"


def _dff_outcome():
    out = Outcome()
    for arc in ("setup", "hold", "recovery", "removal"):
        a = flop_arcs()[arc]
        for t in a.tables:
            kt = kit_table_si(SPEC.kit_liberty, DFF, a.pin, a.related_pin, a.timing_type, t)
            out.tables[(DFF, a.pin, a.related_pin, a.timing_type, None, t)] = (a, kt)
    for pin in ("CLK", "D", "RESET_B"):
        out.caps[(DFF, pin)] = {"rise_capacitance": 2e-15, "fall_capacitance": 2e-15}
    return out


def _degrade(spec):
    spec = dataclasses.replace(spec, cells=[c for c in spec.cells if c.name == DFF])
    cell = build_cells(spec, _dff_outcome())[0]
    return {(p.name, t.timing_type): t.violation_delay_degrade_pct for p in cell.pins for t in p.timings}


def test_degrade_pct_on_pushout_arcs_only_and_equal_to_the_fraction():
    got = _degrade(SPEC)
    assert got[("D", "setup_rising")] == pytest.approx(10.0)
    assert got[("D", "hold_rising")] == pytest.approx(10.0)
    assert got[("RESET_B", "recovery_rising")] == pytest.approx(10.0)
    assert got[("RESET_B", "removal_rising")] is None                  # removal is judged by a glitch


def test_degrade_pct_follows_the_fraction_and_leaves_pass_fail_arcs_bare():
    spec = dataclasses.replace(SPEC, pushout_fraction=0.05,
                               criteria=dict(SPEC.criteria, setup="pass_fail", recovery="pass_fail"))
    got = _degrade(spec)
    assert got[("D", "setup_rising")] is None and got[("RESET_B", "recovery_rising")] is None
    assert got[("D", "hold_rising")] == pytest.approx(5.0)


def test_study_rows_are_the_fractions_and_pass_fail():
    rows = variants(SPEC)
    assert [r["criterion"] for r in rows] == ["pushout / glitch 5 %", "pushout / glitch 10 %",
                                              "pushout / glitch 20 %", "pass-fail"]
    assert rows[0]["criteria"]["removal"] == "glitch" and rows[0]["criteria"]["setup"] == "pushout"
    assert all(v == "pass_fail" for k, v in rows[-1]["criteria"].items() if k not in ("min_pulse_width", "non_seq"))


def test_exactly_one_study_row_is_the_librarys():
    loads = loads_of(SPEC, DFF)
    assert loads["smallest"] < loads["mid"]
    hits = [(r["criterion"], n) for r in variants(SPEC) for n, ld in loads.items() if is_library_row(SPEC, r, ld)]
    assert hits == [("pushout / glitch 10 %", "smallest")]
    assert all(type(is_library_row(SPEC, r, ld)) is bool for r in variants(SPEC) for ld in loads.values())
    other = dataclasses.replace(SPEC, pushout_fraction=0.20, glitch_fraction=0.20)
    hits = [(r["criterion"], n) for r in variants(other) for n, ld in loads.items() if is_library_row(other, r, ld)]
    assert hits == [("pushout / glitch 20 %", "smallest")]


@pytest.mark.parametrize("up,down,side", [(0.17, 0.04, "pull-up"), (0.04, 0.17, "pull-down"),
                                          (-0.02, -0.10, "pull-up"), (-0.10, -0.02, "pull-down")])
def test_direction_sentence_is_computed_in_both_orders(up, down, side):
    s = direction_sentence(up, down, 10, 12, "r1")
    assert f"the {side} side is the slower one" in s
    assert f"{up * 100:+.1f} %" in s and f"{down * 100:+.1f} %" in s


def test_direction_sentence_with_equal_sides_names_neither():
    assert "Neither side" in direction_sentence(0.05, 0.05, 1, 1, "r1")


def test_study_loads_are_the_flops_own_index():
    loads = loads_of(SPEC, DFF)
    t = kit_table_si(SPEC.kit_liberty, DFF, "Q", "CLK", "rising_edge", "cell_rise")
    assert loads["smallest"] == t.index_2[0] and loads["mid"] == t.index_2[len(t.index_2) // 2]
    assert np.isclose(loads["smallest"], 0.0005e-12)


def test_point_labels_give_each_axis_its_own_unit():
    """Failed-point labels: a constraint's second index is a slew (ns), a delay's is a load (pF), whatever
    their sizes (a 0.01 ns slew is 1e-11 s, smaller than a 0.0005 pF load's 5e-16 F would suggest)."""
    from heldreset_tables.characterize import _fmt_point
    from heldreset_tables.kit import read_header
    h = read_header(SPEC.kit_liberty)
    assert _fmt_point(h, "vio_3_3_1", [1e-11, 5e-10], [1e-11, 5e-10], 0, 1) == "[0,1] (0.01 ns, 0.5 ns)"
    assert _fmt_point(h, "del_1_7_7", [1e-11], [5e-16, 1.75e-13], 0, 1) == "[0,1] (0.01 ns, 0.175 pF)"
    assert _fmt_point(h, "constraint_3_0_1", [5e-10], None, 0, 0) == "[0] (0.5 ns)"


def test_the_choices_section_shows_both_values_and_their_difference_and_fails_without_them():
    from heldreset_tables.report import choice_lines
    rows = [{"choice": "c1", "item": "p1", "written_s": 100e-12, "other_s": 130.5e-12, "error": None},
            {"choice": "c2", "item": "p2", "written_s": 100e-12, "other_s": None, "error": "p2 (other): no pass"}]
    text = "\n".join(choice_lines({"run": "r", "choices": rows}))
    assert "| c1 | p1 | 100.0 ps | 130.5 ps | +30.5 ps |" in text
    assert "| c2 | p2 | 100.0 ps | none | failed: p2 (other): no pass |" in text
    with pytest.raises(ValueError, match="no choices"):
        choice_lines({"run": "r"})
