"""The per-class kit gate: just past its limit on each side, one class failing while the rest pass,
garbled input, medians on unequal inputs in both orders."""
import numpy as np
import pandas as pd
import pytest

from heldreset_tables import kitgate
from heldreset_tables.kitgate import KitGateError, class_medians, gate, rel_err
from heldreset_tables.model import Table

BOUND = 0.10


def frame(errors_by_class: dict) -> pd.DataFrame:
    """Points whose relative errors are exactly the given values (kit value 1.0; ours 1+e or 1-e)."""
    rows = []
    for cls, errs in errors_by_class.items():
        for n, e in enumerate(errs):
            kit = 1.0
            ours = kit + e
            rows.append(dict(cell="c", pin="p", related_pin="r", timing_type="t", when="", table="x", cls=cls,
                             i=n, j=0, index_1=0.0, index_2=0.0, ours=ours, kit=kit,
                             rel_err=float(rel_err(ours, kit))))
    return pd.DataFrame(rows)


ALL_OK = {c: [0.02, 0.05, 0.08] for c in kitgate.CLASSES}


def test_all_classes_within_bound_pass():
    cm = gate(frame(ALL_OK), BOUND)
    assert set(cm.index) == set(kitgate.CLASSES)


@pytest.mark.parametrize("cls", kitgate.CLASSES)
@pytest.mark.parametrize("sign", [+1, -1], ids=["ours_above_kit", "ours_below_kit"])
def test_one_class_just_past_the_limit_fails_alone(cls, sign):
    errs = dict(ALL_OK)
    errs[cls] = [sign * 0.02, sign * 0.1002, sign * 0.30]          # median 10.02 %
    with pytest.raises(KitGateError) as e:
        gate(frame(errs), BOUND)
    msg = str(e.value)
    assert f"{cls}: median 10.02 %" in msg
    # the statements after "kit gate: ", one per class or (cell, class) not met, name only this class
    named = [part.split(": median")[0] for part in msg.removeprefix("kit gate: ").split("; ")]
    assert named and all(n in (cls, f"c {cls}") for n in named), named     # the class, and cell c's class


@pytest.mark.parametrize("sign", [+1, -1])
def test_just_inside_the_limit_passes(sign):
    errs = dict(ALL_OK)
    errs["recovery"] = [sign * 0.02, sign * 0.0998, sign * 0.30]   # median 9.98 %
    gate(frame(errs), BOUND)


def test_class_bound_from_spec_applies_to_its_class_only():
    errs = dict(ALL_OK)
    errs["setup"] = [0.15, 0.15, 0.15]
    gate(frame(errs), BOUND, {"setup": (0.20, "measured reason")})
    errs["hold"] = [0.15, 0.15, 0.15]
    with pytest.raises(KitGateError, match="hold"):
        gate(frame(errs), BOUND, {"setup": (0.20, "measured reason")})


def test_garbled_inputs_fail():
    with pytest.raises(KitGateError, match="no point"):
        gate(pd.DataFrame(), BOUND)
    df = frame(ALL_OK)
    df.loc[3, "rel_err"] = np.nan
    with pytest.raises(KitGateError, match="not a number"):
        gate(df, BOUND)
    df = frame(ALL_OK)
    df.loc[3, "rel_err"] = np.inf                                  # a kit value of 0
    with pytest.raises(KitGateError, match="not a number"):
        gate(df, BOUND)
    with pytest.raises(KitGateError, match="no written point for class"):
        gate(frame({"delay": [0.01]}), BOUND, required=("delay", "recovery"))


def test_medians_on_unequal_inputs_in_both_orders():
    a = frame({"delay": [0.01, 0.09, 0.30], "clear": [0.5, 0.02]})
    b = a.iloc[::-1].reset_index(drop=True)
    for df in (a, b):
        cm = class_medians(df)
        assert cm.loc["delay", "median"] == pytest.approx(0.09)
        assert cm.loc["delay", "max"] == pytest.approx(0.30)
        assert cm.loc["clear", "median"] == pytest.approx(0.26)
        assert cm.loc["clear", "max"] == pytest.approx(0.5)


def test_table_rows_refuse_a_kit_point_outside_our_grid():
    """A table on a grid of its own is compared at the kit's points through our interpolation, inside our grid
    only (tests/test_reference.py checks the values); a kit point past our grid on either axis, at either end,
    is refused, never extrapolated, and so is a table with another number of indices."""
    kit = Table("vio_3_3_1", [0.01, 0.5, 1.5], np.ones((3, 3)), [0.01, 0.5, 1.5])
    for i1, i2 in (([0.02, 0.5, 1.5], [0.01, 0.5, 1.5]), ([0.01, 0.5, 1.4], [0.01, 0.5, 1.5]),
                   ([0.01, 0.5, 1.5], [0.011, 0.5, 1.5]), ([0.01, 0.5, 1.5], [0.01, 0.5, 1.49])):
        ours = Table("vio_7_7_1", i1, np.ones((3, 3)), i2)
        with pytest.raises(KitGateError, match="outside our grid"):
            kitgate.table_rows("c", "D", "CLK", "setup_rising", None, "rise_constraint", ours, kit)
    one = Table("constraint_13_0_1", [0.01, 0.5, 1.5], np.ones(3))
    with pytest.raises(KitGateError, match="grid differs"):
        kitgate.table_rows("c", "D", "CLK", "setup_rising", None, "rise_constraint", one, kit)


def test_relative_error_is_against_the_kit_value():
    assert rel_err(1.1, 1.0) == pytest.approx(0.1)
    assert rel_err(-0.9, -1.0) == pytest.approx(0.1)
    assert rel_err(0.5, 1.0) == pytest.approx(0.5)        # a factor of 2 low
    assert rel_err(2.0, 1.0) == pytest.approx(1.0)        # a factor of 2 high


def cell_frame(errs_by_cell: dict, cls="delay", rail_limited=()) -> pd.DataFrame:
    """Points of one class in several cells with the given relative errors (kit 1.0)."""
    rows = []
    for cell, errs in errs_by_cell.items():
        for n, e in enumerate(errs):
            rows.append(dict(cell=cell, pin="p", related_pin="r", timing_type="t", when="", table="x", cls=cls,
                             i=n, j=0, index_1=float(n), index_2=0.0, ours=1.0 + e, kit=1.0, diff=e,
                             rel_err=float(rel_err(1.0 + e, 1.0)), rail_limited=(cell, n) in rail_limited))
    return pd.DataFrame(rows)


@pytest.mark.parametrize("sign", [+1, -1])
def test_one_cell_just_past_fails_alone_while_the_pooled_class_passes(sign):
    df = cell_frame({"a": [0.02] * 5, "b": [sign * 0.1002] * 3, "c": [0.03] * 5})
    v = kitgate.judge(df, BOUND)
    assert v.class_met("delay") and not v.cell_met("b", "delay")
    assert v.cell_met("a", "delay") and v.cell_met("c", "delay")
    assert v.fails == ["b delay: median 10.02 % > 10 % over 3 points"]
    with pytest.raises(KitGateError, match="b delay: median 10.02 %"):
        gate(df, BOUND)
    df2 = cell_frame({"a": [0.02] * 5, "b": [sign * 0.0998] * 3, "c": [0.03] * 5})
    assert kitgate.judge(df2, BOUND).met


def test_rail_limited_points_are_not_judged():
    df = cell_frame({"a": [0.1002, 0.0, 0.0]}, cls="pulse width", rail_limited={("a", 1), ("a", 2)})
    v = kitgate.judge(df, BOUND)
    r = v.classes.loc["pulse width"]
    assert (r["points"], r["rail_limited"]) == (1, 2) and not r["met"]
    df = cell_frame({"a": [0.0998, 0.9, 0.9]}, cls="pulse width", rail_limited={("a", 1), ("a", 2)})
    assert kitgate.judge(df, BOUND).met


def test_a_class_with_only_rail_limited_points_is_not_met():
    df = cell_frame({"a": [0.0, 0.0]}, cls="pulse width", rail_limited={("a", 0), ("a", 1)})
    v = kitgate.judge(df, BOUND)
    assert not v.met and "pulse width: no judged point" in v.fails


@pytest.mark.parametrize("col", ["cell", "cls", "rel_err", "ours", "kit"])
def test_judge_refuses_a_frame_without_a_column(col):
    df = cell_frame({"a": [0.01, 0.02]}).drop(columns=[col])
    with pytest.raises(KitGateError, match=col):
        kitgate.judge(df, BOUND)


def test_judge_refuses_an_unknown_class():
    with pytest.raises(KitGateError, match="unknown class"):
        kitgate.judge(cell_frame({"a": [0.01]}, cls="delays"), BOUND)


def test_cell_class_medians_and_median_difference_on_unequal_inputs_in_both_orders():
    a = cell_frame({"a": [0.01, 0.09, -0.30], "b": [0.5, -0.02]})
    for df in (a, a.iloc[::-1].reset_index(drop=True)):
        cc = kitgate.cell_class_medians(df)
        assert cc.loc[("a", "delay"), "median"] == pytest.approx(0.09)
        assert cc.loc[("a", "delay"), "max"] == pytest.approx(0.30)
        assert cc.loc[("a", "delay"), "median_diff"] == pytest.approx(0.01)
        assert cc.loc[("a", "delay"), "median_abs_diff"] == pytest.approx(0.09)
        assert cc.loc[("b", "delay"), "median"] == pytest.approx(0.26)
        assert cc.loc[("b", "delay"), "median_diff"] == pytest.approx(0.24)
