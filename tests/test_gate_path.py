"""The kit gate as the main job runs it: pipeline.judge_tables over an Outcome, which calls
kitgate.judge, the function tests/test_kitgate.py pins.  The Outcomes here are the kit's own values
times (1 + e) with planted relative errors e, so every verdict is known in advance; no ngspice runs.

Cases: one (cell, class) just past the bound on each side while its pooled class passes (its tables
are left out, the other cells' are kept); a whole class just past; just inside; pulse width judged on
its searched points only, with rail-limited points listed apart; the pipeline's verdict is the one
kitgate.judge returns (a judge that fails everything leaves everything out)."""
from pathlib import Path

import numpy as np
import pytest

from heldreset_tables import kitgate, pipeline
from conftest import flop_arcs
from heldreset_tables.characterize import COMB, ArcDef, Outcome
from heldreset_tables.kit import kit_cell_info, kit_table_si, pin_caps_si
from heldreset_tables.model import Table
from heldreset_tables.spec import load

ROOT = Path(__file__).resolve().parent.parent
SPEC = load(ROOT / "spec" / "tt.toml", tools=())
KIT = SPEC.kit_liberty
DFF = "sky130_fd_sc_hd__dfrtp_1"
INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"
BUF = "sky130_fd_sc_hd__buf_1"
OURS = {DFF, INV, NAND, BUF}         # the cells the Outcomes here hold
DFF_ARCS = ("clock_to_q", "clear", "hold", "removal", "mpw_CLK", "mpw_RESET_B")
DFF_RN_ARCS = flop_arcs()


def _arcs():
    """(cell, ArcDef) of every table the Outcome holds."""
    out = [(DFF, DFF_RN_ARCS[a]) for a in DFF_ARCS]
    for cell, (outpin, inputs, _) in COMB.items():
        for pin, side in inputs.items():
            when = "&".join(p if v else f"!{p}" for p, v in side.items()) or None
            out.append((cell, ArcDef("combinational", outpin, pin, "combinational",
                                     ("cell_rise", "cell_fall", "rise_transition", "fall_transition"), None, when)))
    return out


def outcome(err, rail_limited=None):
    """err(cell, class, table, i) -> relative error of that point (ours = kit * (1 + e)).
    rail_limited: {(cell, ArcDef.key, table): [row index, ...]} marked rail-limited."""
    out = Outcome()
    for cell, a in _arcs():
        for tname in a.tables:
            kt = kit_table_si(KIT, cell, a.pin, a.related_pin, a.timing_type, tname)
            cls = kitgate.arc_class(a.timing_type, tname)
            v = np.array(kt.values, dtype=float)
            e = np.zeros_like(v)
            for idx in np.ndindex(v.shape):
                e[idx] = err(cell, cls, tname, idx[0])
            out.tables[(cell, a.pin, a.related_pin, a.timing_type, a.when, tname)] = (
                a, Table(kt.template, kt.index_1, v * (1 + e), kt.index_2))
            for i in (rail_limited or {}).get((cell, a.key, tname), []):
                out.rail_limited.setdefault((cell, a.key, tname), []).append((kt.index_1[i], v[i] * (1 + e[i])))
        if a.timing_type == "combinational":
            out.senses[(cell, a.pin, a.related_pin)] = "positive_unate" if cell == BUF else "negative_unate"
    for cell in (DFF, INV, NAND, BUF):
        for p in kit_cell_info(KIT, cell).pins.values():
            if p.direction == "input":
                k = pin_caps_si(KIT, cell, p.name)
                e = err(cell, "capacitance", "capacitance", 0)
                out.caps[(cell, p.name)] = {"rise_capacitance": k["rise_capacitance"] * (1 + e),
                                            "fall_capacitance": k["fall_capacitance"] * (1 + e)}
    return out


def left_out(out):
    stats, misses, verdict, cells_out = pipeline.judge_tables(SPEC, out)
    return {k for k, _ in misses}, dict(misses), verdict, cells_out


def base(cell, cls, tname, i):
    return 0.02


@pytest.mark.parametrize("sign", [+1, -1], ids=["ours_above", "ours_below"])
def test_one_cell_class_just_past_is_left_out_while_its_pooled_class_passes(sign):
    out = outcome(lambda c, cls, t, i: sign * 0.1005 if (c == INV and cls == "delay") else 0.02)
    keys, why, v, cells_out = left_out(out)
    assert v.class_met("delay")                                      # pooled: 98 of 490 points at 10.05 %
    assert not v.cell_met(INV, "delay")
    inv = {k for k in keys if k[0] == INV}
    # the delays miss; the transitions of the same arc go with them (an arc is written whole)
    assert inv == {(INV, "Y", "A", "combinational", None, t) for t in
                   ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    for t in ("cell_rise", "cell_fall"):
        assert why[(INV, "Y", "A", "combinational", None, t)].startswith(
            f"{INV} delay misses the kit gate: median 10.1 %")
    for t in ("rise_transition", "fall_transition"):
        w = why[(INV, "Y", "A", "combinational", None, t)]
        assert w.startswith("left out with cell_") and "delay misses the kit gate" in w
    assert not [k for k in keys if k[0] != INV]
    # inv_1 is left out of the library whole; the partial dfrtp_1 of this Outcome is not whole either
    # (the spec's other flops, of which this Outcome holds nothing, are left out as not measured)
    assert set(cells_out) & OURS == {INV, DFF} and "a cell is written whole or not at all" in cells_out[INV]
    assert "delay" in cells_out[INV] and "not every arc and limit of the kit's cell" in cells_out[DFF]


@pytest.mark.parametrize("sign", [+1, -1])
def test_one_cell_class_just_inside_is_kept(sign):
    out = outcome(lambda c, cls, t, i: sign * 0.0995 if (c == INV and cls == "delay") else 0.02)
    keys, _, v, _ = left_out(out)
    assert not keys and v.met


@pytest.mark.parametrize("sign", [+1, -1])
def test_a_class_just_past_leaves_every_table_of_it_out(sign):
    out = outcome(lambda c, cls, t, i: sign * 0.1005 if cls == "transition" else 0.02)
    keys, why, v, _ = left_out(out)
    assert not v.class_met("transition")
    direct = {k for k in out.tables if kitgate.arc_class(k[3], k[5]) == "transition"}
    arcs = {k[:5] for k in direct}
    assert len(direct) == 10 and keys == {k for k in out.tables if k[:5] in arcs}       # whole arcs
    assert all(why[k].startswith("class transition misses the kit gate: median 10.1 %") for k in direct)
    assert all(why[k].startswith("left out with ") for k in keys - direct)


def test_one_clock_to_q_table_alone_past_is_judged_with_its_cell_and_class():
    # the dff's transition class (two tables) with one table at 30 %: its (cell, class) median is the
    # median of 98 points, half at 30 %, half at 2 %, i.e. 16 %: the cell's transitions are left out
    out = outcome(lambda c, cls, t, i: 0.30 if (c == DFF and t == "rise_transition") else 0.02)
    keys, _, v, _ = left_out(out)
    assert v.class_met("transition") and not v.cell_met(DFF, "transition")
    assert keys == {(DFF, "Q", "CLK", "rising_edge", None, t) for t in
                    ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


RL = {(DFF, DFF_RN_ARCS[a].key, t): [1, 2] for a, t in (("mpw_CLK", "rise_constraint"),
                                                          ("mpw_CLK", "fall_constraint"),
                                                          ("mpw_RESET_B", "fall_constraint"))}


def test_pulse_width_is_judged_on_its_searched_points_only():
    # searched points (row 0) at 10.05 %; rail-limited rows 1 and 2 at 0 %: the median of all nine would
    # be 0 %, the judged median is 10.05 %
    out = outcome(lambda c, cls, t, i: (0.1005 if i == 0 else 0.0) if cls == "pulse width" else 0.02, RL)
    keys, why, v, _ = left_out(out)
    row = v.classes.loc["pulse width"]
    assert row["points"] == 3 and row["rail_limited"] == 6 and not row["met"]
    assert {k[3] for k in keys} == {"min_pulse_width"} and len(keys) == 3


def test_rail_limited_points_far_off_do_not_fail_the_class():
    out = outcome(lambda c, cls, t, i: (0.0995 if i == 0 else 0.50) if cls == "pulse width" else 0.02, RL)
    keys, _, v, _ = left_out(out)
    assert v.class_met("pulse width") and not keys


def test_pulse_width_with_no_searched_point_cannot_be_judged():
    every = {k: [0, 1, 2] for k in RL}
    out = outcome(lambda c, cls, t, i: 0.0 if cls == "pulse width" else 0.02, every)
    keys, why, v, _ = left_out(out)
    assert not v.class_met("pulse width") and v.classes.loc["pulse width", "points"] == 0
    assert len(keys) == 3 and all("no judged point" in why[k] for k in keys)


def test_a_rail_limited_point_not_among_the_compared_ones_is_an_error():
    out = outcome(base, RL)
    k = next(iter(RL))
    out.rail_limited[k].append((0.123e-9, 1e-9))
    with pytest.raises(kitgate.KitGateError, match="not among the compared points"):
        pipeline.judge_tables(SPEC, out)


def test_a_left_out_tables_rail_limited_points_are_passed_over_only_where_asked():
    """The report compares the gated library, from which a missing class took its tables: their rail-limited
    points are passed over with absent_tables_ok; a table that is there without its point still fails."""
    out = outcome(base, RL)
    df = pipeline.measured_frame(SPEC, out)
    k = next(iter(RL))
    pin, rel, ttype, when = k[1]
    gone = df[~((df["pin"] == pin) & (df["related_pin"] == rel) & (df["timing_type"] == ttype)
                & (df["table"] == k[2]))]
    pts = [(DFF, pin, rel, ttype, when, k[2], 0.5e-9)]
    kitgate.mark_rail_limited(gone, pts, absent_tables_ok=True)
    with pytest.raises(kitgate.KitGateError, match="not among the compared points"):
        kitgate.mark_rail_limited(gone, pts)
    with pytest.raises(kitgate.KitGateError, match="not among the compared points"):
        kitgate.mark_rail_limited(df, [(DFF, pin, rel, ttype, when, k[2], 0.123e-9)], absent_tables_ok=True)


def test_capacitance_miss_leaves_the_cell_out_whole():
    out = outcome(lambda c, cls, t, i: 0.1005 if (c == NAND and cls == "capacitance") else 0.02)
    keys, _, v, cells_out = left_out(out)
    assert set(cells_out) & OURS == {NAND, DFF} and not v.cell_met(NAND, "capacitance")
    assert "capacitance" in cells_out[NAND]


def test_the_pipeline_takes_its_verdict_from_kitgate_judge(monkeypatch):
    calls = []
    real = kitgate.judge

    def spy(df, bound, class_bounds=None, required=()):
        calls.append(bound)
        v = real(df, bound, class_bounds, required)
        v.classes["met"] = False                     # a judge that fails every class
        return v

    monkeypatch.setattr(kitgate, "judge", spy)
    out = outcome(base)
    keys, _, _, _ = left_out(out)
    assert calls == [SPEC.kit_median_bound]
    assert keys >= set(out.tables)                   # everything left out: the verdict is judge's


def test_a_failed_point_leaves_its_table_out_with_the_message():
    out = outcome(base)
    k = (INV, "Y", "A", "combinational", None, "cell_rise")
    a, tab = out.tables[k]
    tab.values[3, 4] = np.nan
    out.errors[(INV, a.key)] = ["inv_1 A->Y [3,4]: ngspice failed: Timestep too small"]
    keys, why, _, _ = left_out(out)
    assert k in keys and "Timestep too small" in why[k] and "[3,4]" in why[k]


# ------------------------------------------------------------------------------------------------
# whole cells: the library to time designs with holds a cell with every arc and limit of the kit's cell,
# or not at all (pipeline.library_cells, pipeline.write_library_checked)

def whole_outcome(err):
    """An Outcome with every timing group of dfrtp_1 (flop.arcdefs) beside the combinational cells."""
    out = outcome(err)
    for name, a in DFF_RN_ARCS.items():
        if name in DFF_ARCS:
            continue
        for tname in a.tables:
            kt = kit_table_si(KIT, DFF, a.pin, a.related_pin, a.timing_type, tname)
            cls = kitgate.arc_class(a.timing_type, tname)
            v = np.array(kt.values, dtype=float)
            e = np.array([[err(DFF, cls, tname, i)] * (v.shape[1] if v.ndim > 1 else 1) for i in range(v.shape[0])])
            e = e.reshape(v.shape)
            out.tables[(DFF, a.pin, a.related_pin, a.timing_type, a.when, tname)] = (
                a, Table(kt.template, kt.index_1, v * (1 + e), kt.index_2))
    return out


def written_library(out, tmp_path):
    """The library the main job writes from this Outcome (judge_tables, library_cells, write_library_checked
    with the whole-cell check), read back as {cell: KitCell}."""
    from heldreset_tables.characterize import spec_header
    from heldreset_tables.kit import cell_names
    _, misses, _, why = pipeline.judge_tables(SPEC, out)
    header = spec_header(SPEC)
    cells, all_cells, why = pipeline.library_cells(SPEC, out, misses, why, header)
    lib = tmp_path / "lib.lib"
    pipeline.write_library_checked(lib, header, cells, "t", "test", out, whole_cells_of=KIT)
    ung = tmp_path / "ungated.lib"
    pipeline.write_library_checked(ung, header, all_cells, "u", "test", out)
    return {c: kit_cell_info(lib, c) for c in cell_names(lib)}, cell_names(ung), why


@pytest.mark.parametrize("sign", [+1, -1], ids=["ours_above", "ours_below"])
def test_one_cell_class_just_past_leaves_the_whole_cell_out_and_just_inside_writes_it_whole(sign, tmp_path):
    """dfrtp_1's recovery class at 10.05 % (just past the 10 % bound, every other class of every cell at
    2 %): dfrtp_1 is absent from the library, present in the ungated one, and its reason names recovery.
    The same Outcome with recovery at 9.95 % writes dfrtp_1 with every timing group, table and limit of the
    kit's cell."""
    past = whole_outcome(lambda c, cls, t, i: sign * 0.1005 if (c == DFF and cls == "recovery") else 0.02)
    got, ung, why = written_library(past, tmp_path / "past")
    assert DFF not in got and DFF in ung and set(got) == {INV, NAND, BUF}
    assert "recovery" in why[DFF] and set(why) & OURS == {DFF}
    inside = whole_outcome(lambda c, cls, t, i: sign * 0.0995 if (c == DFF and cls == "recovery") else 0.02)
    got, _, why = written_library(inside, tmp_path / "inside")
    assert DFF in got and not set(why) & OURS
    assert kitgate.written_cell_gaps(tmp_path / "inside" / "lib.lib", KIT) == {}
    kit_groups = {(p.name, t.related_pin, t.timing_type, tn) for p in kit_cell_info(KIT, DFF).pins.values()
                  for t in p.timings for tn in t.tables}
    ours = {(p.name, t.related_pin, t.timing_type, tn) for p in got[DFF].pins.values() for t in p.timings
            for tn in t.tables}
    assert ours == kit_groups and len(ours) == 15


def test_a_cell_not_measured_in_full_is_left_out_whole(tmp_path):
    """The Outcome of a sample of arcs (dfrtp_1 without setup, recovery and more): every table meets the
    gate, yet dfrtp_1 is not whole and is left out, the gaps named; the combinational cells are written."""
    got, ung, why = written_library(outcome(base), tmp_path)
    assert set(got) == {INV, NAND, BUF} and DFF in ung
    assert set(why) & OURS == {DFF} and "not every arc and limit of the kit's cell" in why[DFF]


def test_the_written_library_check_refuses_a_cell_that_is_not_whole(tmp_path):
    """write_library_checked with the whole-cell check: cells that lack a table (here the partial dfrtp_1
    written on purpose) raise WholeCellError naming the cell and the table, and no file is left."""
    from heldreset_tables.characterize import build_cells, spec_header
    out = outcome(base)
    header = spec_header(SPEC)
    cells = build_cells(SPEC, out, header=header, only=OURS)
    lib = tmp_path / "lib.lib"
    with pytest.raises(pipeline.WholeCellError, match=r"sky130_fd_sc_hd__dfrtp_1: .*setup_rising"):
        pipeline.write_library_checked(lib, header, cells, "t", "test", out, whole_cells_of=KIT)
    assert not lib.exists()
    # one table removed from an otherwise whole cell: named alone
    full = whole_outcome(base)
    cells = build_cells(SPEC, full, header=header, only=OURS,
                        leave_out={(INV, "Y", "A", "combinational", None, "cell_fall")})
    with pytest.raises(pipeline.WholeCellError) as e:
        pipeline.write_library_checked(lib, header, cells, "t", "test", full, whole_cells_of=KIT)
    assert "sky130_fd_sc_hd__inv_1: A->Y combinational cell_fall: missing" in str(e.value)
    assert "dfrtp_1" not in str(e.value) and "nand2_1" not in str(e.value)


def test_a_table_that_could_not_be_measured_is_in_neither_library(tmp_path):
    """A table with an error on record but finite values (a timing sense that differs between its points)
    is left out of the ungated library too (build_cells' leave_out), and its cell out of the library."""
    out = whole_outcome(base)
    k = (INV, "Y", "A", "combinational", None, "cell_rise")
    a, _ = out.tables[k]
    out.errors[(INV, a.key)] = ["inv_1 A->Y [2,3]: sense positive_unate != negative_unate"]
    got, ung, why = written_library(out, tmp_path)
    assert INV not in got and INV in ung and set(why) & OURS == {INV}
    # the table, and the other tables of its delay arc with it (pipeline.whole_arcs), are not in the
    # ungated library; the other cells' arcs are
    from heldreset_tables.kit import TableNotFound, read_written_table
    for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        with pytest.raises(TableNotFound, match="no timing group related_pin=A"):
            read_written_table(tmp_path / "ungated.lib", INV, "Y", "A", "combinational", t)
    read_written_table(tmp_path / "ungated.lib", BUF, "X", "A", "combinational", "cell_rise")
