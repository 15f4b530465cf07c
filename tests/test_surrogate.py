"""surrogate.py: a constraint table predicted from a quarter of its grid points, and the held-out gate.

Pure Python, no ngspice.  The tables are synthetic: smooth analytic functions of log(slew + offset)
with a knee, in seconds, on the 7x7 slew grid 0.01 .. 1.5 ns and on a 13-point geometric 1-D grid;
their four corners all differ.  No value comes from any kit Liberty.
"""
import math
import re

import numpy as np
import pytest

from heldreset_tables import interp
from heldreset_tables.surrogate import (DEFAULT_KERNEL, DEFAULT_OFFSET_S, OutOfGrid, SurrogateError,
                                        TableSurrogate, budget, corners, held_out_gate, judge_tables)

NS = 1e-9
PS = 1e-12
AX7 = np.array([0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]) * NS
AX13 = np.geomspace(0.01, 1.5, 13) * NS


def setup_like(x1, x2):
    """A setup-like surface (s): rises with the data slew x1 (with a knee near 0.3 ns), falls with the
    clock slew x2, crosses zero inside the grid."""
    u1 = np.log(x1 + 0.04 * NS)
    u2 = np.log(x2 + 0.02 * NS)
    knee = np.logaddexp(0.0, (u1 - np.log(0.3 * NS)) / 0.4)
    return (0.05 * NS + 0.03 * NS * (u1 - np.log(0.05 * NS)) - 0.025 * NS * (u2 - np.log(0.03 * NS))
            + 0.06 * NS * knee + 0.001 * NS * (u1 - u2) ** 2)


def pulse_like(x):
    """A min_pulse_width-like curve (s): flat at small slews, rising past a knee near 0.2 ns."""
    return 0.2 * NS + 0.05 * NS * np.logaddexp(0.0, (np.log(x + 0.03 * NS) - np.log(0.2 * NS)) / 0.5)


G7 = setup_like(AX7[:, None], AX7[None, :])
G13 = pulse_like(AX13)


class Recorder:
    """measure(): looks values up in a table and records every index asked for."""

    def __init__(self, table, fail_at=None):
        self.table = table
        self.asked = []
        self.requests = []
        self.fail_at = fail_at

    def __call__(self, req):
        self.requests.append(list(req))
        out = []
        for idx, _seed in req:
            self.asked.append(idx)
            out.append(None if idx == self.fail_at else float(self.table[idx]))
        return out


def fit(table, axes, **kw):
    rec = Recorder(table)
    s = TableSurrogate(**kw).fit(axes, rec)
    return s, rec


@pytest.fixture(scope="module")
def dis7():
    return fit(G7, [AX7, AX7], rule="disagreement")


@pytest.fixture(scope="module")
def curv7():
    return fit(G7, [AX7, AX7], rule="curvature")


def test_table_corners_all_differ():
    c = [G7[i] for i in corners(G7.shape)]
    assert len(set(c)) == 4
    assert G7.min() < 0 < G7.max()          # the surface crosses zero (values may be negative)


# ------------------------------------------------------------------------------------------------
# 1. budget and corners

def test_budget_and_corners():
    assert budget((7, 7)) == 12
    assert budget((13,)) == 3
    assert budget((7,)) == 1
    assert corners((7, 7)) == [(0, 0), (0, 6), (6, 0), (6, 6)]
    assert corners((13,)) == [(0,), (12,)]
    for bad in [(), (7, 7, 7), (1, 7), (7, 0), (7.0, 7), 7]:
        with pytest.raises(SurrogateError):
            budget(bad)


def test_corners_first_and_never_more_than_budget(dis7, curv7):
    for s, rec in (dis7, curv7):
        assert rec.requests[0] == [(i, None) for i in corners((7, 7))]
        assert all(len(r) == 1 and isinstance(r[0][1], float) for r in rec.requests[1:])
        assert len(s.sampled_) == budget((7, 7)) == len(set(s.sampled_)) == len(rec.asked)
        assert s.sampled_ == rec.asked
        assert s.sampled_[:4] == corners((7, 7))


def test_n_points_over_budget_refused():
    with pytest.raises(SurrogateError, match="budget"):
        TableSurrogate(n_points=13).steps([AX7, AX7])
    with pytest.raises(SurrogateError, match="corners"):
        TableSurrogate(n_points=3).steps([AX7, AX7])


def test_n_points_below_budget():
    s, rec = fit(G7, [AX7, AX7], n_points=6)
    assert len(s.sampled_) == 6 and len(rec.requests) == 3


def test_seven_point_1d_grid_refused_with_reason():
    ax = np.geomspace(0.01, 1.5, 7) * NS
    with pytest.raises(SurrogateError, match=r"quarter of its 7 points is 1, fewer than its 2 corners"):
        TableSurrogate().steps([ax])
    with pytest.raises(SurrogateError, match="fewer than its 2 corners"):
        TableSurrogate(rule="curvature").fit([ax], Recorder(pulse_like(ax)))


def test_13_point_1d_grid_takes_three_points_with_default_setting():
    for rule in ("disagreement", "curvature"):
        s, rec = fit(G13, [AX13], rule=rule)
        assert len(s.sampled_) == 3 and s.sampled_[:2] == [(0,), (12,)]
        assert np.allclose(s.predict_grid()[[0, 12]], G13[[0, 12]], rtol=0, atol=1e-15)
    s, _ = fit(G13, [AX13], rule="disagreement")
    # one non-corner point: leave-one-out cannot compare candidates, the default setting is used
    assert (s.offset_, s.kernel_, s.loo_) == (DEFAULT_OFFSET_S, DEFAULT_KERNEL, [])


@pytest.mark.parametrize("axes, what", [
    ([AX7[::-1], AX7], "not strictly increasing"),
    ([np.r_[AX7[:3], AX7[2], AX7[4:]], AX7], "not strictly increasing"),
    ([np.r_[AX7[:6], np.nan], AX7], "not finite"),
    ([np.r_[AX7[:6], np.inf], AX7], "not finite"),
    ([AX7[:1], AX7], "at least 2 points"),
    ([AX7, AX7, AX7], "1 or 2 axes"),
    ([np.r_[0.0, AX7[1:]]], "> 0"),
    (list(AX7), "one-dimensional index arrays"),
])
def test_bad_axes_refused(axes, what):
    with pytest.raises(SurrogateError, match=what):
        TableSurrogate().steps(axes)


def test_bad_settings_refused():
    with pytest.raises(SurrogateError, match="rule"):
        TableSurrogate(rule="nokit").steps([AX7, AX7])
    with pytest.raises(SurrogateError, match="offsets"):
        TableSurrogate(offsets=[-1e-11]).steps([AX7, AX7])
    with pytest.raises(SurrogateError, match="kernels"):
        TableSurrogate(kernels=["quintic"]).steps([AX7, AX7])
    with pytest.raises(SurrogateError, match="curvature"):
        TableSurrogate(rule="curvature", offsets=[0.0]).steps([AX7, AX7])


# ------------------------------------------------------------------------------------------------
# 2. settings and predictions depend only on the sampled values

def test_never_requested_points_change_nothing(dis7):
    s1, rec1 = dis7
    asked = set(rec1.asked)
    other = G7.copy()
    changed = 0
    for idx in np.ndindex(*G7.shape):
        if idx not in asked:
            other[idx] = -3.0 * G7[idx] + 0.4 * NS        # a very different value
            changed += 1
    assert changed == 49 - 12
    s2, rec2 = fit(other, [AX7, AX7], rule="disagreement")
    assert rec2.asked == rec1.asked
    assert s2.sampled_ == s1.sampled_ and s2.values_ == s1.values_
    assert (s2.offset_, s2.kernel_) == (s1.offset_, s1.kernel_)
    assert s2.loo_ == s1.loo_
    assert np.array_equal(s2.predict_grid(), s1.predict_grid())
    assert np.array_equal(s2.check_["gp_pred"], s1.check_["gp_pred"])
    assert [h["index"] for h in s2.history_] == [h["index"] for h in s1.history_]


def test_loo_choice_is_the_smallest_max_error_over_sampled_non_corners(dis7):
    s, _ = dis7
    assert len(s.loo_) == 5 * 3            # offsets x kernels
    non_corner = [i for i in s.sampled_ if i not in corners((7, 7))]
    errs = [r["max_abs_s"] for r in s.loo_]
    best = errs.index(min(errs))
    assert (s.loo_[best]["offset_s"], s.loo_[best]["kernel"]) == (s.offset_, s.kernel_)
    for r in s.loo_:
        assert r["left_out"] == non_corner and len(r["errors_s"]) == 8


def test_history_records_each_added_point(dis7):
    s, rec = dis7
    assert [h["index"] for h in s.history_] == s.sampled_[4:]
    for h, r in zip(s.history_, rec.requests[1:]):
        assert r == [(h["index"], h["scipy_pred_s"])]          # the seed is the scipy prediction
        assert h["rule"] == "disagreement"
        assert h["score"] == max(abs(h["scipy_pred_s"] - h["gp_pred_s"]), h["gp_std_s"])
    assert s.history_[0]["offset_s"] == DEFAULT_OFFSET_S     # before two non-corner points
    chk = s.check_
    assert chk["gp_pred"].shape == chk["gp_std"].shape == chk["disagreement"].shape == (7, 7)
    assert chk["max_disagreement_s"] == chk["disagreement"].max() == chk["disagreement"][chk["at"]]


# ------------------------------------------------------------------------------------------------
# 3. predict

def test_exact_at_sampled_points(dis7, curv7):
    for s, _ in (dis7, curv7):
        P = s.predict_grid()
        assert P.shape == (7, 7)
        for idx, v in zip(s.sampled_, s.values_):
            assert abs(P[idx] - v) <= 1e-15
            assert abs(s.predict([[AX7[idx[0]], AX7[idx[1]]]])[0] - v) <= 1e-15


@pytest.mark.parametrize("k, x", [(0, AX7[0] * (1 - 1e-9)), (0, AX7[-1] * (1 + 1e-9)),
                                  (1, AX7[0] * (1 - 1e-9)), (1, AX7[-1] * (1 + 1e-9))])
def test_outside_the_grid_refused_naming_axis_and_value(dis7, k, x):
    s, _ = dis7
    X = np.array([[0.1 * NS, 0.1 * NS]])
    X[0, k] = x
    lo, hi = float(AX7[0]), float(AX7[-1])
    msg = rf"index_{k + 1}: {re.escape(repr(float(x)))} s \(row 0\) is outside the grid " \
          rf"\[{re.escape(repr(lo))}, {re.escape(repr(hi))}\] s"
    with pytest.raises(OutOfGrid, match=msg) as e:
        s.predict(X)
    assert isinstance(e.value, SurrogateError) and isinstance(e.value, interp.OutOfGrid)


def test_outside_the_1d_grid_refused():
    s, _ = fit(G13, [AX13])
    with pytest.raises(OutOfGrid, match="index_1"):
        s.predict([[2.0 * NS]])


def test_grid_ends_are_inside(dis7):
    s, _ = dis7
    v = s.predict([[AX7[0], AX7[-1]], [AX7[-1], AX7[0]]])
    assert np.allclose(v, [G7[0, 6], G7[6, 0]], rtol=0, atol=1e-15)


def geo_mid(a, b, t):
    return math.exp((1 - t) * math.log(a) + t * math.log(b))


@pytest.mark.parametrize("i, j", [(2, 3), (5, 5), (5, 1), (0, 5)])   # (5, *), (*, 5): last intervals
def test_off_grid_values_lie_between_the_cell_corners(dis7, curv7, i, j):
    """Between grid points a smooth fit of this monotone table stays inside the range of its own
    values at the four corners of the cell."""
    for s, _ in (dis7, curv7):
        P = s.predict_grid()
        cell = P[i:i + 2, j:j + 2]
        for t in (0.25, 0.5, 0.75):
            v = s.predict([[geo_mid(AX7[i], AX7[i + 1], t), geo_mid(AX7[j], AX7[j + 1], t)]])[0]
            assert np.isfinite(v)
            assert cell.min() <= v <= cell.max()


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_non_finite_request_refused(dis7, bad):
    s, _ = dis7
    with pytest.raises(SurrogateError, match="not finite") as e:
        s.predict([[0.1 * NS, bad]])
    assert not isinstance(e.value, OutOfGrid)


def test_wrong_shape_and_unfitted_refused(dis7):
    s, _ = dis7
    with pytest.raises(SurrogateError, match="shape"):
        s.predict([0.1 * NS, 0.1 * NS])
    with pytest.raises(SurrogateError, match="not fitted"):
        TableSurrogate().predict([[0.1 * NS, 0.1 * NS]])


# ------------------------------------------------------------------------------------------------
# 4. held_out_gate at its limits

ALL = [(0, 0), (0, 1), (1, 0), (1, 1)]


def gate_one(d, p, kind):
    """A 2x2 table whose only held-out point is (1, 1): direct d, predicted p there; the sampled
    three points are predicted exactly."""
    direct = np.array([[1e-10, 2e-10], [3e-10, d]])
    pred = direct.copy()
    pred[1, 1] = p
    return held_out_gate(direct, pred, ALL[:3], kind)


def at_limit(d, limit):
    """A predicted value whose error from d is exactly `limit` in floating point, or None."""
    for p in (d + limit, d - limit):
        if abs(p - d) == limit:
            return p
    return None


# (kind, direct, limit): a percent-limited point, a ps-limited point, removal small and large.
PERCENT = 20 * 2.0 ** -36          # 291 ps; 5 % of it is 2**-36 s (14.6 ps) in floating point
CASES = [("setup", PERCENT, 2.0 ** -36), ("hold", -PERCENT, 2.0 ** -36),
         ("recovery", 3e-12, 2e-12), ("min_pulse_width", -3e-12, 2e-12),
         ("removal", 4e-12, 3e-12), ("removal", 5e-10, 3e-12)]


@pytest.mark.parametrize("kind, d, limit", CASES)
def test_gate_just_past_and_just_inside_the_limit(kind, d, limit):
    assert max(0.05 * abs(d), 2e-12) == limit or kind == "removal"
    for sign in (1, -1):
        past = gate_one(d, d + sign * limit * (1 + 1e-6), kind)
        inside = gate_one(d, d + sign * limit * (1 - 1e-6), kind)
        assert past["met"] is False and inside["met"] is True
        assert past["worst_index"] == inside["worst_index"] == (1, 1)
        assert past["worst_limit_s"] == inside["worst_limit_s"] == limit
        assert past["held_out"] == 1
        assert past["worst_ratio"] > 1 > inside["worst_ratio"]


@pytest.mark.parametrize("kind, d, limit", CASES[:5])
def test_gate_exactly_at_the_limit_passes(kind, d, limit):
    p = at_limit(d, limit)
    assert p is not None and abs(p - d) == limit          # the case is exact in floating point
    g = gate_one(d, p, kind)
    assert g["met"] is True and g["worst_ratio"] == 1.0


def test_removal_limit_is_3ps_even_for_a_large_value():
    d = 5e-10                       # 5 % would be 25 ps
    g = gate_one(d, d + 10e-12, "removal")
    assert g["met"] is False and g["worst_limit_s"] == 3e-12
    assert gate_one(d, d + 10e-12, "recovery")["met"] is True


@pytest.mark.parametrize("which", ["direct", "predicted"])
@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_gate_non_finite_at_held_out_point_cannot_pass(which, bad):
    direct = np.array([[1e-10, 2e-10], [3e-10, 4e-10]])
    pred = direct.copy()
    (direct if which == "direct" else pred)[1, 1] = bad
    with pytest.raises(SurrogateError, match=which):
        held_out_gate(direct, pred, ALL[:3], "setup")


@pytest.mark.parametrize("sampled", [None, [], "(0, 0)", [(0, 0), (0, 5)], [(0, 0), (0,)],
                                     [(0, 0), (0.0, 1)], [(0, 0), (-1, 0)], [(0, 0), 3], ALL])
def test_gate_missing_or_garbled_sampled_list(sampled):
    direct = np.array([[1e-10, 2e-10], [3e-10, 4e-10]])
    with pytest.raises(SurrogateError):
        held_out_gate(direct, direct.copy(), sampled, "setup")


def test_gate_shape_mismatch_and_unknown_kind():
    direct = np.array([[1e-10, 2e-10], [3e-10, 4e-10]])
    with pytest.raises(SurrogateError, match="shape"):
        held_out_gate(direct, direct[:, :1], [(0, 0)], "setup")
    with pytest.raises(SurrogateError, match="shape"):
        held_out_gate(direct, direct.ravel(), [(0, 0)], "setup")
    with pytest.raises(SurrogateError, match="kind"):
        held_out_gate(direct, direct, [(0, 0)], "nokit")


def test_gate_limits_can_be_stated_and_default_to_the_specifications():
    # the defaults are the specification's bounds, which spec/tt_dense.toml states too
    from heldreset_tables import surrogate as sg
    from heldreset_tables.spec import load
    from pathlib import Path
    s = load(Path(__file__).resolve().parent.parent / "spec" / "tt_dense.toml", tools=()).surrogate
    assert (sg.REL_LIMIT, sg.ABS_FLOOR_S, sg.REMOVAL_LIMIT_S) == (0.05, 2e-12, 3e-12)
    assert (s["held_out_rel"], s["held_out_abs"], s["held_out_removal"]) == pytest.approx((0.05, 2e-12, 3e-12),
                                                                                          rel=1e-12)
    d = 1e-10
    assert gate_one(d, d + 5e-12 * (1 - 1e-6), "setup")["met"] is True
    assert gate_one(d, d + 5e-12 * (1 + 1e-6), "setup")["met"] is False
    direct = np.array([[1e-10, 2e-10], [3e-10, d]])
    pred = direct.copy()
    pred[1, 1] = d + 5e-12 * (1 - 1e-6)
    assert held_out_gate(direct, pred, ALL[:3], "setup", rel=0.04)["met"] is False
    assert held_out_gate(direct, pred, ALL[:3], "setup", rel=0.04, abs_s=6e-12)["met"] is True
    assert held_out_gate(direct, pred, ALL[:3], "removal", removal_s=5e-12)["met"] is True
    for bad in (dict(rel=0.0), dict(abs_s=-1e-12), dict(removal_s=np.nan)):
        with pytest.raises(SurrogateError, match="limit"):
            held_out_gate(direct, pred, ALL[:3], "setup", **bad)


# ------------------------------------------------------------------------------------------------
# 5. the worst is the largest ratio

@pytest.mark.parametrize("first_big", [True, False])
def test_worst_is_the_largest_ratio(first_big):
    direct = np.full((3, 3), 1e-10)            # limit 5 ps everywhere
    pred = direct.copy()
    big, small = (1, 2), (2, 1)
    if not first_big:
        big, small = small, big
    pred[big] += 4e-12                         # ratio 0.8
    pred[small] += 1e-12                       # ratio 0.2
    g = held_out_gate(direct, pred, [(0, 0), (0, 2), (2, 0), (2, 2)], "hold")
    assert g["met"] is True and g["held_out"] == 5
    assert g["worst_index"] == big
    assert g["worst_abs_s"] == pytest.approx(4e-12, rel=1e-6)
    assert g["worst_ratio"] == pytest.approx(0.8, rel=1e-6)


def test_worst_by_ratio_not_by_absolute_error():
    direct = np.array([[1e-9, 1e-9], [1e-11, 1e-9]])
    pred = direct.copy()
    pred[0, 1] += 40e-12                       # 40 ps of a 50 ps limit: ratio 0.8
    pred[1, 0] += 1.9e-12                      # 1.9 ps of a 2 ps limit: ratio 0.95
    g = held_out_gate(direct, pred, [(0, 0), (1, 1)], "setup")
    assert g["worst_index"] == (1, 0) and g["worst_limit_s"] == 2e-12


def test_worst_ties_take_the_first_in_c_order():
    direct = np.full((2, 3), 1e-10)
    pred = direct + 1e-12
    g = held_out_gate(direct, pred, [(0, 0)], "setup")
    assert g["worst_index"] == (0, 1)


# ------------------------------------------------------------------------------------------------
# 6. judge_tables

@pytest.mark.parametrize("d, limit", [(PERCENT, 2.0 ** -36), (3e-12, 2e-12)])
def test_judge_tables_names_exactly_the_one_past_its_limit(d, limit):
    results = {
        "setup_rise": gate_one(d, d + limit * (1 - 1e-6), "setup"),
        "hold_fall": gate_one(d, d + limit * (1 + 1e-6), "hold"),
        "recovery_rise": gate_one(d, d - limit * (1 - 1e-6), "recovery"),
        "min_pulse_width": gate_one(d, d, "min_pulse_width"),
    }
    j = judge_tables(results)
    assert j["met"] is False and j["missed"] == ["hold_fall"]
    assert j["worst_table"] == "hold_fall"
    results["hold_fall"] = gate_one(d, d + limit * (1 - 1e-6), "hold")
    assert judge_tables(results)["met"] is True and judge_tables(results)["missed"] == []


def test_judge_tables_refuses_empty_and_garbled():
    with pytest.raises(SurrogateError):
        judge_tables({})
    with pytest.raises(SurrogateError):
        judge_tables({"setup_rise": {"worst_ratio": 0.1}})


# ------------------------------------------------------------------------------------------------
# 7. the rules differ; determinism

def test_rules_choose_different_points(dis7, curv7):
    sd, _ = dis7
    sc, _ = curv7
    assert set(sd.sampled_) != set(sc.sampled_)
    assert (sc.offset_, sc.kernel_, sc.loo_) == (0.0, "thin_plate_spline", [])
    assert all(h["rule"] == "curvature" for h in sc.history_)
    # The first point each rule adds on this table, as this implementation chooses it (recorded
    # here, not derived independently, so that a change of either rule shows): the curvature rule
    # goes to the edge next to the (6, 6) corner, the disagreement rule to the middle of an edge.
    assert sc.sampled_[4] == sc.history_[0]["index"] == (5, 6)
    assert sd.sampled_[4] == sd.history_[0]["index"] == (3, 0)


def test_fitting_twice_gives_identical_results(dis7, curv7):
    for (s1, _), rule in ((dis7, "disagreement"), (curv7, "curvature")):
        s2, _ = fit(G7, [AX7, AX7], rule=rule)
        assert s2.sampled_ == s1.sampled_ and s2.values_ == s1.values_
        assert (s2.offset_, s2.kernel_) == (s1.offset_, s1.kernel_)
        assert np.array_equal(s2.predict_grid(), s1.predict_grid())
        assert np.array_equal(s2.check_["gp_std"], s1.check_["gp_std"])
        assert s2.history_ == s1.history_


def test_steps_protocol_by_hand():
    s = TableSurrogate(n_points=5)
    gen = s.steps([AX7, AX7])
    req = next(gen)
    assert [i for i, _ in req] == corners((7, 7))
    req2 = gen.send([float(G7[i]) for i, _ in req])
    assert len(req2) == 1
    with pytest.raises(StopIteration):
        gen.send([float(G7[req2[0][0]])])
    assert len(s.sampled_) == 5


# ------------------------------------------------------------------------------------------------
# 8. a failed point

@pytest.mark.parametrize("fail_at", [(6, 0), (3, 0)])        # a corner; the first added point
def test_failed_point_raises_naming_it(fail_at):
    rec = Recorder(G7, fail_at=fail_at)
    with pytest.raises(SurrogateError, match=rf"point \({fail_at[0]}, {fail_at[1]}\).*failed"):
        TableSurrogate().fit([AX7, AX7], rec)
    assert fail_at in rec.asked


def test_wrong_number_or_kind_of_values_refused():
    gen = TableSurrogate().steps([AX7, AX7])
    req = next(gen)
    with pytest.raises(SurrogateError, match="4 points requested, 3 values"):
        gen.send([1e-10] * 3)
    gen = TableSurrogate().steps([AX7, AX7])
    next(gen)
    with pytest.raises(SurrogateError, match="not finite"):
        gen.send([1e-10, 1e-10, np.nan, 1e-10])
    gen = TableSurrogate().steps([AX7, AX7])
    next(gen)
    with pytest.raises(SurrogateError, match="send the measured values"):
        next(gen)


def test_the_largest_disagreement_reported_is_the_largest_on_the_grid(dis7, curv7):
    """check_'s reported disagreement is the largest |scipy - GP| over the grid and its place, for both rules'
    fits (two different grids of disagreement)."""
    for s, _ in (dis7, curv7):
        d = s.check_["disagreement"]
        assert s.check_["max_disagreement_s"] == float(d.max())
        assert d[s.check_["at"]] == d.max()
    assert dis7[0].check_["at"] != curv7[0].check_["at"] or dis7[0].check_["max_disagreement_s"] != \
        curv7[0].check_["max_disagreement_s"]
