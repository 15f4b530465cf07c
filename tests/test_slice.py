"""The CI slice (tests/ci_slice.py, tests/cases/ci_slice.toml): at least one fixed grid point of every table of
every flop and arc kind that CI's fresh run (tests/cases/ci_sample.toml) does not rerun whole, measured afresh
from an empty cache on the fresh run's netlists and compared with the committed ungated library; and every
row of choices.py, against the committed run summary.  dfrtp_1 and the combinational cells are rerun whole
by the fresh run (tests/test_regenerate.py).  The comparisons are checked just past their limits on both
sides, and on garbled or missing input, without ngspice."""
from pathlib import Path

import pytest

import ci_slice
from conftest import sample_cells
from heldreset_tables import choices, flop
from heldreset_tables.kit import kit_cell_info
from heldreset_tables.sim import Simulator, cores

ROOT = Path(__file__).resolve().parent.parent
SPEC = ci_slice.spec_for_slice(ROOT / "spec" / "tt.toml")
RES = SPEC.resolution


@pytest.fixture(scope="module")
def slice_run(fresh_run, tmp_path_factory):
    import json
    d = tmp_path_factory.mktemp("slice")
    sl = ci_slice.load_slice()
    with Simulator(d / "runs", d / "cache", cores(), progress=False) as sim:
        fresh = ci_slice.measure(SPEC, fresh_run["netlists"], sim, sl)
        rows = choices.run(SPEC, fresh_run["netlists"], sim)
    return {"fresh": fresh, "want": ci_slice.committed(ci_slice.UNGATED, SPEC.kit_liberty, sl), "choices": rows,
            "committed_choices": json.loads(ci_slice.SUMMARY.read_text())["choices"]}


def test_the_slice_covers_every_table_of_every_cell_and_arc_kind_the_fresh_run_leaves():
    """Every table of every timing group of every kind the spec asks of a flop (capacitance aside, which the
    fresh run measures for every cell) is in the fresh run whole or in the slice, each at least once."""
    sl = ci_slice.load_slice()
    sample = sample_cells()
    for cs in SPEC.cells:
        whole = set(sample.get(cs.name, ()))
        for arc in cs.arcs:
            if arc == "capacitance":
                assert arc in whole, cs.name
                continue
            if cs.kind == "comb" or cs.name.endswith("dfrtp_1"):
                assert arc in whole, (cs.name, arc)          # rerun whole by the fresh run
            else:
                assert sl.get(cs.name, {}).get(arc), f"{cs.name} {arc}: not in the slice"
    # every timing group of the sliced kinds gives a committed value at each of its points
    want = ci_slice.committed(ci_slice.UNGATED, SPEC.kit_liberty, sl)
    for cell, arcs in sl.items():
        defs = [a for a in flop.arcdefs(kit_cell_info(SPEC.kit_liberty, cell)) if a.arc in arcs]
        assert {a.arc for a in defs} == set(arcs), cell
        for a in defs:
            for tname in a.tables:
                assert len(want[(cell, a.pin, a.related_pin, a.timing_type, a.when, tname)]) >= 1


@pytest.mark.slow
def test_every_table_of_the_slice_measured_afresh_agrees_with_the_committed_library(slice_run):
    bad = ci_slice.differences(slice_run["fresh"], slice_run["want"], RES)
    assert not bad, "\n".join(bad)
    assert len(slice_run["fresh"]) == len(slice_run["want"]) > 40


@pytest.mark.slow
def test_every_choice_measured_afresh_agrees_with_the_committed_summary(slice_run):
    bad = ci_slice.choice_differences(slice_run["choices"], slice_run["committed_choices"], RES)
    assert not bad, "\n".join(bad)
    assert len(slice_run["choices"]) >= 5


# ------------------------------------------------------------------------------------------------
# the comparisons themselves, without ngspice

K_CON = ("c", "D", "CLK", "setup_rising", None, "rise_constraint")
K_DEL = ("c", "Q", "CLK", "rising_edge", None, "cell_rise")
BASE = {K_CON: {(2, 1): 100e-12, (0, 0): -20e-12}, K_DEL: {(6, 1): 300e-12}}


def _moved(key, p, by):
    d = {k: dict(v) for k, v in BASE.items()}
    d[key][p] += by
    return d


@pytest.mark.parametrize("key,p,tol", [(K_CON, (2, 1), RES), (K_DEL, (6, 1), ci_slice.DELAY_TOL)],
                         ids=["constraint", "delay"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_differences_just_past_and_just_inside_each_tolerance(key, p, tol, sign):
    assert ci_slice.differences(BASE, BASE, RES) == []
    assert ci_slice.differences(_moved(key, p, sign * 0.99 * tol), BASE, RES) == []
    bad = ci_slice.differences(_moved(key, p, sign * 1.01 * tol), BASE, RES)
    assert len(bad) == 1 and f"at {p}" in bad[0]
    # one point off among several: only that one is named, whichever side holds the moved value
    bad = ci_slice.differences(BASE, _moved(key, p, sign * 1.01 * tol), RES)
    assert len(bad) == 1 and f"at {p}" in bad[0]


def test_a_delay_is_held_to_the_delay_tolerance_not_the_resolution():
    assert ci_slice.DELAY_TOL < RES
    assert ci_slice.differences(_moved(K_DEL, (6, 1), 0.5 * RES), BASE, RES)


def test_differences_refuse_missing_garbled_or_failed_points():
    nan = _moved(K_CON, (0, 0), float("nan"))
    assert any("no value" in b for b in ci_slice.differences(nan, BASE, RES))
    assert any("no value" in b for b in ci_slice.differences(BASE, _moved(K_DEL, (6, 1), float("inf")), RES))
    one = {K_CON: BASE[K_CON]}
    assert any("only committed" in b for b in ci_slice.differences(one, BASE, RES))
    assert any("only fresh" in b for b in ci_slice.differences(BASE, one, RES))
    fewer = {K_CON: {(2, 1): 100e-12}, K_DEL: BASE[K_DEL]}
    assert any("points differ" in b for b in ci_slice.differences(fewer, BASE, RES))
    failed = {**BASE, ("failed", "c", "x"): {(-1, -1): float("nan")}}
    assert any("only fresh" in b for b in ci_slice.differences(failed, BASE, RES))
    assert ci_slice.differences({}, {}, RES) == ["no point compared"]


ROW_S = {"item": "c min_pulse_width SET_B fall_constraint at 0.01 ns", "written_s": 300e-12, "other_s": 310e-12,
         "error": None}
ROW_D = {"item": "c clock_to_q CLK->Q cell_rise at (0.1 ns, 0.01 pF)", "written_s": 400e-12, "other_s": 410e-12,
         "error": None}


@pytest.mark.parametrize("row,tol", [(ROW_S, RES), (ROW_D, ci_slice.DELAY_TOL)], ids=["search", "delay"])
@pytest.mark.parametrize("side", ["written_s", "other_s"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_choice_differences_just_past_and_just_inside(row, tol, side, sign):
    want = [ROW_S, ROW_D]
    inside = [dict(r, **{side: r[side] + sign * 0.99 * tol}) if r is row else r for r in want]
    past = [dict(r, **{side: r[side] + sign * 1.01 * tol}) if r is row else r for r in want]
    assert ci_slice.choice_differences(inside, want, RES) == []
    bad = ci_slice.choice_differences(past, want, RES)
    assert len(bad) == 1 and row["item"] in bad[0] and side in bad[0]


def test_choice_differences_refuse_errors_missing_rows_and_no_value():
    want = [ROW_S, ROW_D]
    assert ci_slice.choice_differences(want, want, RES) == []
    assert ci_slice.choice_differences([ROW_S, dict(ROW_D, error="ngspice failed")], want, RES)
    assert ci_slice.choice_differences([ROW_S, dict(ROW_D, other_s=None)], want, RES)
    assert ci_slice.choice_differences([ROW_S], want, RES)
    assert ci_slice.choice_differences(want, [ROW_S], RES)
    assert ci_slice.choice_differences([], [], RES) == ["no choice compared"]


def test_the_slice_file_refuses_a_kind_the_cell_has_not(tmp_path):
    """A slice entry naming a kind its cell does not carry gives no committed group: the coverage test above
    fails on it (each kind must give a group)."""
    p = tmp_path / "slice.toml"
    p.write_text('[sky130_fd_sc_hd__dfrtn_1]\npreset = [[0, 0]]\n')
    sl = ci_slice.load_slice(p)
    defs = [a for a in flop.arcdefs(kit_cell_info(SPEC.kit_liberty, "sky130_fd_sc_hd__dfrtn_1")) if a.arc in sl[
        "sky130_fd_sc_hd__dfrtn_1"]]
    assert not defs
