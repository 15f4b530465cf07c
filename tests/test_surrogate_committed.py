"""The committed surrogate run (reports/tt_025C_1v80_dense.json, spec/tt_dense.toml), checked without
ngspice: every fit replayed from the values its searches gave asks for the same points in the same order and
gives the committed predictions and verdicts (the held-out gate judged afresh, its worst point included); each
fit saw at most a quarter of its table, its corners first; the direct table it was judged against is the one
the reference library holds; each sampled value lies within one search resolution of the direct table at the
same point (two searches of the same point); a table not offered stands on UNMET.md with its worst error; the
report names the run beside each figure; and the command line offers only what passed, never outside the grid.
A missing or garbled summary fails."""
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from heldreset_tables import surrogate as sg
from heldreset_tables import surrogate_job as sj
from heldreset_tables import unmet
from heldreset_tables.kit import read_written_table_si

ROOT = Path(__file__).resolve().parent.parent
SUMMARY = ROOT / "reports" / "tt_025C_1v80_dense.json"
REPORT = ROOT / "reports" / "tt_025C_1v80_dense.md"
UNGATED = ROOT / "libs" / "ungated" / "heldreset_tables__tt_025C_1v80_dense.lib"
RESOLUTION = 0.2e-12
EXPECTED = {  # dfrtp_1's constraint and pulse-width tables, as the kit cell carries them
    "sky130_fd_sc_hd__dfrtp_1 CLK->D setup_rising rise_constraint",
    "sky130_fd_sc_hd__dfrtp_1 CLK->D setup_rising fall_constraint",
    "sky130_fd_sc_hd__dfrtp_1 CLK->D hold_rising rise_constraint",
    "sky130_fd_sc_hd__dfrtp_1 CLK->D hold_rising fall_constraint",
    "sky130_fd_sc_hd__dfrtp_1 CLK->RESET_B recovery_rising rise_constraint",
    "sky130_fd_sc_hd__dfrtp_1 CLK->RESET_B removal_rising rise_constraint",
    "sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width rise_constraint",
    "sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width fall_constraint",
    "sky130_fd_sc_hd__dfrtp_1 RESET_B->RESET_B min_pulse_width when !CLK fall_constraint",
}


@pytest.fixture(scope="module")
def summary():
    assert SUMMARY.is_file(), f"{SUMMARY} not found: run spec/tt_dense.toml first"
    s = json.loads(SUMMARY.read_text())
    assert s.get("surrogate") and s["surrogate"].get("tables"), "the summary has no surrogate section"
    return s


def test_every_constraint_table_of_the_cell_has_a_surrogate_and_a_baseline(summary):
    rows = summary["surrogate"]["tables"]
    assert {r["table"] for r in rows} == EXPECTED
    for r in rows:
        assert "surrogate" in r and "baseline" in r, r["table"]
        assert r["surrogate"]["rule"] == "disagreement" and r["baseline"]["rule"] == "curvature"
    assert summary["surrogate"]["bounds"] == {"held_out_rel": 0.05, "held_out_abs_s": pytest.approx(2e-12),
                                              "held_out_removal_s": pytest.approx(3e-12)}


def test_every_fit_saw_at_most_a_quarter_of_its_table_corners_first(summary):
    for r in summary["surrogate"]["tables"]:
        shape = tuple(r["shape"])
        for m in ("surrogate", "baseline"):
            x = r[m]
            if "sampled" not in x:
                continue
            assert len(x["sampled"]) <= r["points"] // 4, (r["table"], m)
            assert [tuple(p) for p in x["sampled"][:len(sg.corners(shape))]] == sg.corners(shape)
            assert len({tuple(p) for p in x["sampled"]}) == len(x["sampled"])
            assert x["held_out"] == r["points"] - len(x["sampled"])


_REPLAYS: dict = {}


def replayed(summary, r, m="surrogate"):
    """sj.replay of one table and method, made once per test session (each takes a few seconds: a Gaussian
    process is fitted at every step)."""
    k = (summary["run"], r["table"], m)
    if k not in _REPLAYS:
        _REPLAYS[k] = sj.replay(r, summary["surrogate"]["bounds"], m)
    return _REPLAYS[k]


def test_every_committed_fit_replays_to_its_predictions_and_verdict(summary):
    """The fit, from its sampled values alone, asks for the same points, predicts the same table (to 1e-3 ps)
    and gets the same verdict and worst point from the held-out gate judged afresh."""
    for r in summary["surrogate"]["tables"]:
        for m in ("surrogate", "baseline"):
            x = r[m]
            if x.get("error"):
                continue
            f, gate = replayed(summary, r, m)
            assert np.allclose(f.predict_grid(), np.asarray(x["predicted_s"]), rtol=0, atol=1e-15), (r["table"], m)
            assert gate["met"] == x["met"], (r["table"], m)
            assert gate["worst_index"] == tuple(x["worst_index"]), (r["table"], m)
            assert gate["worst_abs_s"] == pytest.approx(x["worst_abs_s"], rel=1e-6, abs=1e-16), (r["table"], m)
        assert r["offered"] == bool(r["surrogate"].get("met")) and not (r["offered"] and r["surrogate"].get("error"))


def test_the_direct_tables_are_the_reference_librarys(summary):
    for r in summary["surrogate"]["tables"]:
        cell, pin, rel, ttype, when, tname = r["key"]
        t = read_written_table_si(UNGATED, cell, pin, rel, ttype, tname, when)
        assert np.allclose(t.values, np.asarray(r["direct_s"]), rtol=1e-6, atol=1e-18), r["table"]
        assert np.allclose(t.index_1, r["index_1_s"], rtol=1e-9)


def test_sampled_values_lie_within_one_resolution_of_the_direct_table(summary):
    """A sampled point was searched again (its bracket seeded by the fit): the same edge, so within one
    resolution of the direct table's search of the same point."""
    for r in summary["surrogate"]["tables"]:
        d = np.atleast_2d(np.asarray(r["direct_s"]).T).T
        for m in ("surrogate", "baseline"):
            for p, v in zip(r[m].get("sampled", []), r[m].get("sampled_values_s", [])):
                p = tuple(p) if len(p) == 2 else (p[0], 0)
                assert abs(v - d[p]) <= RESOLUTION * (1 + 1e-9), (r["table"], m, p, v, d[p])


def test_a_table_not_offered_stands_on_unmet_with_its_worst_error(summary):
    rows = dict(unmet.rows())
    label = summary.get("name", summary["corner"])
    for r in summary["surrogate"]["tables"]:
        item = f"surrogate table {r['table']} ({label})"
        if r["offered"]:
            assert item not in rows
        else:
            assert item in rows, item
            if not r["surrogate"].get("error"):
                assert f"{r['surrogate']['worst_abs_s'] * 1e12:.2f} ps" in rows[item]
                assert str(list(r["surrogate"]["worst_index"])) in rows[item]
            assert summary["run"] in rows[item]


def test_unmet_refuses_a_surrogate_section_without_verdicts(summary, tmp_path):
    bad = json.loads(json.dumps(summary))
    del bad["surrogate"]["tables"][0]["surrogate"]["met"]
    with pytest.raises(unmet.UnmetError, match="no verdict"):
        unmet.surrogate_rows(bad, tmp_path / "x.json")
    bad["surrogate"]["tables"] = []
    with pytest.raises(unmet.UnmetError, match="lists no table"):
        unmet.surrogate_rows(bad, tmp_path / "x.json")


def test_the_report_names_the_run_and_every_tables_figures(summary):
    text = REPORT.read_text()
    assert f"## Surrogate: whole tables from at most a quarter of their points (run {summary['run']})" in text
    sec = text.split("## Surrogate:", 1)[1].split("\n## ", 1)[0]
    for r in summary["surrogate"]["tables"]:
        line = next(ln for ln in sec.splitlines() if ln.startswith(f"| {r['table']} |"))
        s_ = r["surrogate"]
        if not s_.get("error"):
            assert f"{s_['worst_abs_s'] * 1e12:.2f} ps" in line
        assert f"{s_['transients']} / {r['direct_transients']}" in line
    assert (ROOT / "reports" / summary["name"] / "surrogate_held_out.png").is_file()


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "heldreset_tables", "surrogate", *args], cwd=ROOT,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def test_predict_refuses_a_request_outside_the_grid(summary):
    """On an offered table (or, with none offered, on a replayed fit of the first table): a slew below the
    first or above the last grid point, on either axis, is refused naming the axis and the value."""
    offered = [r for r in summary["surrogate"]["tables"] if r["offered"] and r["index_2_s"]]
    rows = offered or [r for r in summary["surrogate"]["tables"] if r["index_2_s"] and not r["surrogate"].get("error")]
    r = rows[0]
    f, _ = replayed(summary, r)
    lo1, hi1, lo2, hi2 = r["index_1_s"][0], r["index_1_s"][-1], r["index_2_s"][0], r["index_2_s"][-1]
    for k, x in ((1, [lo1 * 0.999, lo2]), (1, [hi1 * 1.001, lo2]), (2, [lo1, lo2 * 0.999]), (2, [hi1, hi2 * 1.001])):
        with pytest.raises(sg.OutOfGrid, match=f"index_{k}: {x[k - 1]!r}"):
            f.predict(np.array([x]))
    if offered:
        p = _cli(r["table"], "--at", f"{hi1 * 1.001e9!r}ns,{lo2 * 1e9!r}ns")
        assert p.returncode == 2 and "index_1" in p.stderr and "outside the grid" in p.stderr, p.stderr
        p = _cli(r["table"], "--at", f"{lo1 * 1e9!r}ns,{lo2 * 0.5e9!r}ns")
        assert p.returncode == 2 and "index_2" in p.stderr and "outside the grid" in p.stderr, p.stderr


def test_predict_offers_only_what_passed_and_matches_the_fit(summary):
    rows = summary["surrogate"]["tables"]
    for r in rows:
        if not r["offered"]:
            p = _cli(r["table"], "--at", ",".join(f"{a[1] * 1e9!r}ns" for a in
                                                  [r["index_1_s"]] + ([r["index_2_s"]] if r["index_2_s"] else [])))
            assert p.returncode == 2 and "not offered" in p.stderr, (r["table"], p.stderr)
            continue
        axes = [r["index_1_s"]] + ([r["index_2_s"]] if r["index_2_s"] else [])
        # at a grid point the committed prediction; off the grid on every axis, in the last interval, a finite
        # value between the predictions at its cell's grid points
        at = [a[2] for a in axes]
        v = sj.predict(summary, r["table"], at)
        pred = np.asarray(r["surrogate"]["predicted_s"])
        assert v == pytest.approx(pred[(2,) * len(axes)], abs=1e-15)
        mid = [0.5 * (a[-2] + a[-1]) for a in axes]
        v = sj.predict(summary, r["table"], mid)
        cell = pred[(slice(-2, None),) * len(axes)]
        span = float(cell.max() - cell.min())
        assert cell.min() - span - 2e-12 <= v <= cell.max() + span + 2e-12
        p = _cli(r["table"], "--at", ",".join(f"{x * 1e9!r}ns" for x in mid))
        assert p.returncode == 0 and summary["run"] in p.stdout, p.stderr
        assert float(p.stdout.split()[0]) == pytest.approx(v * 1e9, abs=1e-6)


def test_predict_refuses_an_unknown_table_and_a_summary_without_surrogate(summary, tmp_path):
    with pytest.raises(sg.SurrogateError, match="no table"):
        sj.predict(summary, "sky130_fd_sc_hd__dfrtp_1 CLK->Q nokit", [1e-11, 1e-11])
    with pytest.raises(sg.SurrogateError, match="no surrogate"):
        sj.predict({"run": "x"}, "t", [1e-11])
    bad = tmp_path / "s.json"
    bad.write_text("{not json")
    p = _cli("t", "--at", "0.1ns", "--summary", str(bad))
    assert p.returncode == 2 and "cannot read the run summary" in p.stderr
    p = _cli("t", "--at", "0.1", "--summary", str(SUMMARY))
    assert p.returncode == 2 and "unit" in p.stderr
