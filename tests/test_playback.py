"""Independent playback (sign-off item e) of the written library, with ngspice and the kit.

The written library libs/heldreset_tables__tt_025C_1v80.lib must exist: these tests fail without it.
Copies with one defect (a value doubled, cell_rise and cell_fall swapped, a wrong timing_sense, a
constraint moved by two margins, a table's largest value replaced by its smallest) must fail on that
entry; an empty Liberty, a cut ngspice log, a meas that ngspice reports as failed and a run whose data
stop before the last instant its measurements need must fail too.  The same library rewritten in ps
and fF (header and every value) must play back as it does in ns and pF.
"""
from __future__ import annotations

import ast
import os
import re
from decimal import Decimal
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from heldreset_tables import layout, playback, spec
from heldreset_tables.playback import PlaybackError

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "libs" / "heldreset_tables__tt_025C_1v80.lib"
# Every measured table, the arcs left out of LIB by the kit gate too (pipeline.py writes it beside LIB).
UNGATED = ROOT / "libs" / "ungated" / "heldreset_tables__tt_025C_1v80.lib"
CELLS = ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__buf_1",
         "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]
DFF, INV, NAND = "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"


def _need_lib() -> Path:
    assert LIB.is_file(), f"written library {LIB.relative_to(ROOT)} is missing: the playback cannot run"
    return LIB


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    root = os.environ.get("PDK_ROOT")
    assert root and Path(root).is_dir(), "PDK_ROOT must name the kit folder"
    return layout.extract_all(CELLS, Path(root), tmp_path_factory.mktemp("pb_layout"))


@pytest.fixture(scope="module")
def real(netlists, tmp_path_factory):
    lib = _need_lib()
    work = tmp_path_factory.mktemp("pb_real")
    return playback.playback(lib, netlists, work), work


# ------------------------------------------------------------------------------------------------
# helpers: edit a copy of the written library with liberty-parser


def _timing(lib, cell, pin, related, ttype):
    c = [g for g in lib.groups if g.group_name == "cell" and str(g.args[0]).strip('"') == cell][0]
    p = [g for g in c.groups if g.group_name == "pin" and str(g.args[0]).strip('"') == pin][0]
    for t in p.groups:
        if t.group_name != "timing":
            continue
        rel = str(t.get_attributes("related_pin")[0]).strip('"')
        tt = (t.get_attributes("timing_type") or ["combinational"])[0]
        if rel == related and str(tt).strip('"') == ttype:
            return t
    raise KeyError((cell, pin, related, ttype))


def _table_group(timing, name):
    return [g for g in timing.groups if g.group_name == name][0]


def _edited(tmp_path, name, edit, source: Path | None = None) -> Path:
    """An edited copy of the written library (or of `source`, e.g. the ungated one)."""
    lib = parse_liberty((source or _need_lib()).read_text())
    edit(lib)
    out = tmp_path / name
    out.write_text(str(lib))
    return out


def _pushout_entry() -> tuple:
    """(pin, related_pin, timing_type, table) of the first pushout-criterion constraint the written
    library holds (setup, hold or recovery of the flip-flop)."""
    written = playback.written_entry_types(_need_lib())
    for ttype in playback.PUSHOUT_TYPES:
        for e in written:
            if e[0] == DFF and e[3] == ttype and e[4] is None:
                return e[1], e[2], e[3], e[5]
    raise AssertionError("the written library has no setup, hold or recovery table")


def _results_for(results, cell, pin, related, ttype, table):
    return [r for r in results if r["entry"][:4] == (cell, pin, related, ttype) and r["table"] == table]


# ------------------------------------------------------------------------------------------------
# the written library


@pytest.mark.slow
def test_written_library_passes_playback(real):
    results, _ = real
    playback.check(results, LIB)          # raises, listing every failing entry
    assert all(r["ok"] for r in results)


@pytest.mark.slow
def test_every_written_entry_type_is_played_back(real):
    """Each entry type of the library has playback results with a simulated value or verdict (no
    "no playback deck" entries), and the results name nothing the library does not hold."""
    results, _ = real
    written = set(playback.written_entry_types(LIB))
    assert written, "the written library lists no entry types"
    played = {r["entry"] for r in results if r["measured"] is not None}
    assert written <= played, f"not played back: {sorted(written - played)}"
    assert {r["entry"] for r in results} <= written
    kinds = {e[3] for e in written}
    assert {"rising_edge", "clear", "combinational", "min_pulse_width", None} <= kinds, kinds
    assert kinds & {"setup_rising", "hold_rising", "recovery_rising"}, kinds


@pytest.mark.slow
def test_points_can_tell_defects_apart(real):
    """At the played points: rise and fall differ by more than the two tolerances (a swap shows);
    constraint values exceed twice their margin (a factor of 2 shows); pulse widths are off the
    rail limit; points include slews above the smallest grid value."""
    results, _ = real
    by = {}
    for r in results:
        by.setdefault(r["entry"][:5], {}).setdefault(r["index"], {})[r["table"]] = r
    for arc, pts in by.items():
        if arc[3] is None:
            continue
        pairs = ([("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")]
                 if arc[3] in ("combinational", "rising_edge") else [("rise_constraint", "fall_constraint")])
        for a, b in pairs:
            seen = [(p[a], p[b]) for p in pts.values() if a in p and b in p]
            if not seen:
                continue
            assert any(abs(ra["written"] - rb["written"]) > ra["tolerance"] + rb["tolerance"]
                       for ra, rb in seen), f"{arc} {a}/{b}: no point where a swap would show"
        tables = {t for p in pts.values() for t in p}
        for t in tables:
            rs = [p[t] for p in pts.values() if t in p]
            limit = "margin" if t.endswith("constraint") else "tolerance"
            assert any(abs(r["written"]) / 2 > r[limit] for r in rs), f"{arc} {t}: a factor of 2 would not show"
        if arc[3] != "min_pulse_width":     # pulse widths: index 0 only (rail limit elsewhere)
            assert any(r["index"][0] > 0 for p in pts.values() for r in p.values()), f"{arc}: smallest slew only"
    lib_pw = [r for r in results if r["timing_type"] == "min_pulse_width"]
    assert lib_pw and all(r["written"] > r["index_values"]["index_1"] / 0.6 * 1.5 for r in lib_pw)


@pytest.mark.slow
def test_tables_left_out_of_the_library_pass_playback_in_the_ungated_copy(netlists, tmp_path):
    """Arcs the kit gate left out of the written library are still written in libs/ungated; their
    entries are played back there, so every entry type of the brief (setup and recovery included)
    is simulated again."""
    assert UNGATED.is_file(), f"{UNGATED.relative_to(ROOT)} is missing"
    main = set(playback.written_entry_types(_need_lib()))
    extra = sorted(set(playback.written_entry_types(UNGATED)) - main)
    kinds = {e[3] for e in main} | {e[3] for e in extra}
    for k in ("rising_edge", "clear", "combinational", "setup_rising", "hold_rising", "recovery_rising",
              "removal_rising", "min_pulse_width"):
        assert k in kinds, f"{k}: in neither library"
    if not extra:
        return
    res = playback.playback(UNGATED, netlists, tmp_path / "w", only=[e for e in extra])
    assert {r["entry"] for r in res} == set(extra)
    playback.check(res)


def test_constants_agree_with_spec():
    s = spec.load(ROOT / "spec" / "tt.toml", tools=())
    assert playback.PUSHOUT_FRACTION == pytest.approx(s.pushout_fraction)
    assert playback.CONSTRAINT_LOAD_PF * 1e-12 == pytest.approx(s.constraint_load)
    assert s.criteria == {"setup": "pushout", "hold": "pushout", "recovery": "pushout",
                          "removal": "glitch", "min_pulse_width": "pass_fail"}
    # removal (glitch): the playback passes a run whose Q stays below RAIL_FRACTION of VDD
    assert playback.RAIL_FRACTION == pytest.approx(s.glitch_fraction)


def test_playback_shares_no_code_with_the_characteriser():
    src = (ROOT / "src" / "heldreset_tables" / "playback.py").read_text()
    tree = ast.parse(src)
    banned = {"measure", "dff", "comb", "stimuli", "bisect", "sim", "rawfile"}
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            mods = {(node.module or "").split(".")[-1]} | {a.name for a in node.names}
            assert not mods & banned, ast.dump(node)
        elif isinstance(node, ast.Import):
            assert not {a.name.split(".")[-1] for a in node.names} & banned


# ------------------------------------------------------------------------------------------------
# defects must show


@pytest.mark.slow
def test_one_value_doubled_fails_on_that_entry(netlists, tmp_path):
    i, j = playback.DEFAULT_POINTS["delay"][0]

    def edit(lib):
        g = _table_group(_timing(lib, INV, "Y", "A", "combinational"), "cell_rise")
        v = g.get_array("values")
        v[i, j] *= 2
        g.set_array("values", v)

    bad = _edited(tmp_path, "doubled.lib", edit)
    res = playback.playback(bad, netlists, tmp_path / "w", only=[(INV,)])
    hit = [r for r in _results_for(res, INV, "Y", "A", "combinational", "cell_rise") if r["index"] == (i, j)]
    assert len(hit) == 1 and not hit[0]["ok"], hit
    assert "off by" in hit[0]["detail"]
    others = [r for r in res if r is not hit[0]]
    assert all(r["ok"] for r in others), [r["detail"] for r in others if not r["ok"]]
    with pytest.raises(PlaybackError, match="cell_rise"):
        playback.check(res)


@pytest.mark.slow
def test_cell_rise_and_fall_swapped_fails(netlists, tmp_path):
    def edit(lib):
        t = _timing(lib, NAND, "Y", "A", "combinational")
        rise, fall = _table_group(t, "cell_rise"), _table_group(t, "cell_fall")
        a, b = rise.get_array("values"), fall.get_array("values")
        rise.set_array("values", b)
        fall.set_array("values", a)

    bad = _edited(tmp_path, "swapped.lib", edit, UNGATED)   # nand2_1's arcs: every measured table
    res = playback.playback(bad, netlists, tmp_path / "w", only=[(NAND, "Y", "A")])
    for table in ("cell_rise", "cell_fall"):
        rs = _results_for(res, NAND, "Y", "A", "combinational", table)
        assert rs and not all(r["ok"] for r in rs), table
    with pytest.raises(PlaybackError):
        playback.check(res)


@pytest.mark.slow
def test_wrong_timing_sense_fails_with_the_rail_voltage(netlists, tmp_path):
    def edit(lib):
        t = _timing(lib, INV, "Y", "A", "combinational")
        assert t.get_attributes("timing_sense") == ["negative_unate"]
        t["timing_sense"] = "positive_unate"

    bad = _edited(tmp_path, "sense.lib", edit)
    res = playback.playback(bad, netlists, tmp_path / "w", only=[(INV, "Y")])
    assert res and not any(r["ok"] for r in res)
    # the output's voltage off the rail the written sense implies is reported as a value
    assert all("rail" in r["detail"] for r in res), [r["detail"] for r in res]
    assert any(abs(r["rail"]["measured"] - r["rail"]["expected"]) > 1.0 for r in res if "rail" in r)


@pytest.mark.slow
@pytest.mark.parametrize("direction", [+1, -1])
def test_constraint_moved_by_two_margins_fails(real, netlists, tmp_path, direction):
    pt = playback.DEFAULT_POINTS["constraint"][0]
    pin, rel, ttype, table = _pushout_entry()
    results, _ = real
    base = [r for r in _results_for(results, DFF, pin, rel, ttype, table) if r["index"] == pt][0]
    assert base["ok"], base["detail"]

    def edit(lib):
        g = _table_group(_timing(lib, DFF, pin, rel, ttype), table)
        v = g.get_array("values")
        v[pt] += direction * 2 * base["margin"]
        g.set_array("values", v)

    bad = _edited(tmp_path, "moved.lib", edit)
    res = playback.playback(bad, netlists, tmp_path / "w", points={"constraint": [pt]},
                            only=[(DFF, pin, rel, ttype, None, table)])
    assert len(res) == 1 and not res[0]["ok"], res
    if direction > 0:
        assert res[0]["pass_at_minus"] is True          # the true boundary is now below written - margin
    else:
        assert res[0]["pass_at_plus"] is False          # ... or above written + margin


def test_empty_liberty_fails(tmp_path):
    empty = tmp_path / "empty.lib"
    empty.write_text("")
    with pytest.raises(PlaybackError, match="empty"):
        playback.playback(empty, {}, tmp_path / "w")
    with pytest.raises(PlaybackError):
        playback.written_entry_types(empty)
    with pytest.raises(PlaybackError, match="no entries"):
        playback.check([])


def test_missing_library_fails(tmp_path):
    with pytest.raises(PlaybackError, match="no such Liberty file"):
        playback.playback(tmp_path / "nokit.lib", {}, tmp_path / "w")


def test_library_without_cells_fails(tmp_path):
    text = _need_lib().read_text()
    head = text[:text.index("cell (")].rstrip() + "\n}\n"
    p = tmp_path / "nocells.lib"
    p.write_text(head)
    with pytest.raises(PlaybackError, match="no cells"):
        playback.playback(p, {}, tmp_path / "w")


@pytest.mark.slow
def test_check_reports_entries_left_out(real):
    results, _ = real
    part = [r for r in results if r["cell"] != INV]
    with pytest.raises(PlaybackError, match="not played back"):
        playback.check(part, LIB)


# ------------------------------------------------------------------------------------------------
# ngspice output: cut logs and failed meas


def _first_deck(work: Path) -> Path:
    decks = sorted(p for p in work.iterdir() if (p / "ngspice.log").is_file())
    assert decks, "the playback wrote no deck logs"
    return decks[0]


def _runs_of(deck_text: str) -> list[playback.Run]:
    """Run ids and meas names of a deck, read back from its .control list."""
    runs = {}
    for m in re.finditer(r"^meas tran (r\d+)_(\w+) ", deck_text, re.M):
        runs.setdefault(m.group(1), []).append(m.group(2))
    return [playback.Run(rid, {}, 0.0, 0.0, {k: "" for k in names}) for rid, names in runs.items()]


@pytest.mark.slow
def test_cut_ngspice_log_fails(real):
    results, work = real
    deck = _first_deck(work)
    runs = _runs_of((deck / "deck.sp").read_text())
    log = (deck / "ngspice.log").read_text() + "\n@@PB exit 0\n"
    whole = playback.parse_log(log, runs)
    assert all(v is not None for r in whole.values() for v in r["values"].values())
    for frac in (0.1, 0.5, 0.9, 0.999):
        cut = log[:int(len(log) * frac)]
        got = playback.parse_log(cut, runs)
        assert all(v is None for r in got.values() for v in r["values"].values()), frac
        assert all(not r["complete"] for r in got.values())
    # ngspice exiting with an error status also fails every value of the deck
    got = playback.parse_log(log.replace("@@PB exit 0", "@@PB exit 1"), runs)
    assert all(v is None for r in got.values() for v in r["values"].values())


def _wrap_run_deck(monkeypatch, change):
    """Let ngspice run as usual, then hand the playback a changed log."""
    real_run_deck = playback.run_deck
    monkeypatch.setattr(playback, "run_deck", lambda deck, ctx, folder: change(real_run_deck(deck, ctx, folder)))


@pytest.mark.slow
def test_cut_log_fails_the_entries_end_to_end(netlists, tmp_path, monkeypatch):
    _wrap_run_deck(monkeypatch, lambda text: text[:len(text) // 2])
    res = playback.playback(_need_lib(), netlists, tmp_path / "w", only=[(INV,)])
    assert res and not any(r["ok"] for r in res)
    with pytest.raises(PlaybackError):
        playback.check(res)


@pytest.mark.slow
def test_failed_meas_is_a_failure(netlists, tmp_path, monkeypatch):
    """A meas that ngspice cannot satisfy prints 'failed'; its value is None and the entry fails."""
    hd = playback.Thresholds(1.8, .5, .5, .5, .5, .2, .8, .2, .8)
    a = playback.Pwl(hd, False).rise(0.5, 0.05)
    run = playback.Run("r0", {"a": a}, 0.001, 2.0,
                       {"ok": playback.m_find("y", 1.5),
                        "never": "trig v(a) val=0.9 rise=3 targ v(y) val=0.9 fall=1"})
    deck = playback.Deck("failmeas", INV, netlists[INV], ["A"], "Y", [run])
    ctx = {"corner": "tt_025C_1v80", "section": "tt", "temp": 25.0, "vdd": 1.8}
    log = playback.run_deck(deck, ctx, tmp_path / "d")
    assert re.search(r"r0_never.*failed", log), "ngspice did not report the meas as failed"
    got = playback.parse_log(log, [run])
    assert got["r0"]["values"]["ok"] == pytest.approx(0.0, abs=0.05)
    assert got["r0"]["values"]["never"] is None
    assert "failed" in got["r0"]["errors"]["never"]

    # end to end: the clock-to-Q of the run at written + margin reported as failed (its Q still ends
    # at the intended rail) makes the entry fail; it is not read as a pass nor as a legitimate fail
    def fail_ckq(text):
        rid = re.findall(r"@@PB val (r\d+) ckq ", text)[0]
        text = re.sub(rf"@@PB val {rid} ckq \S+", f"@@PB val {rid} ckq ", text)
        return text.replace(f"@@PB end {rid}", f" meas tran {rid}_ckq trig ... failed!\n@@PB end {rid}")

    _wrap_run_deck(monkeypatch, fail_ckq)
    pt = playback.DEFAULT_POINTS["constraint"][0]
    pin, rel, ttype, table = _pushout_entry()
    res = playback.playback(_need_lib(), netlists, tmp_path / "w2", points={"constraint": [pt]},
                            only=[(DFF, pin, rel, ttype, None, table)])
    assert len(res) == 1 and not res[0]["ok"], res
    assert res[0]["runs"]["plus"] == "r0"
    assert "r0 ckq" in res[0]["detail"] and "failed" in res[0]["detail"]


# ------------------------------------------------------------------------------------------------
# the gates themselves, just past each limit


def test_delay_gate_limits():
    w = 0.2
    tol = playback.delay_tolerance(w)
    assert tol == pytest.approx(playback.DELAY_REL_TOL * w)
    assert playback.judge_delay(w, w + 0.99 * tol) and playback.judge_delay(w, w - 0.99 * tol)
    assert not playback.judge_delay(w, w + 1.01 * tol)
    assert not playback.judge_delay(w, w - 1.01 * tol)
    assert not playback.judge_delay(w, 2 * w) and not playback.judge_delay(w, w / 2)


def test_cap_gate_limits():
    w = 0.002
    tol = playback.cap_tolerance(w)
    assert playback.judge_cap(w, w + 0.99 * tol) and playback.judge_cap(w, w - 0.99 * tol)
    assert not playback.judge_cap(w, w + 1.01 * tol)
    assert not playback.judge_cap(w, w - 1.01 * tol)
    assert not playback.judge_cap(0.0, 0.0)


def test_constraint_margin():
    assert playback.constraint_margin(0.01) == pytest.approx(playback.MARGIN_ABS_NS)
    assert playback.constraint_margin(-0.5) == pytest.approx(playback.MARGIN_REL * 0.5)


def test_pwl_ramp_uses_the_slew_thresholds():
    hd = playback.Thresholds(1.8, .5, .5, .5, .5, .2, .8, .2, .8)
    w = playback.Pwl(hd, False).rise(1.0, 0.06)
    (t0, v0), (t1, v1), (t2, v2) = w.points
    assert t2 - t1 == pytest.approx(0.1)                # 20-80 % in 0.06 ns: 0-100 % in 0.1 ns
    assert np.interp(1.0, [t1, t2], [v1, v2]) == pytest.approx(0.9)
    with pytest.raises(ValueError):
        w.rise(2.0, 0.01)                               # already high
    with pytest.raises(ValueError):
        w.fall(1.02, 0.01)                              # would start before the previous ramp ends


def test_side_inputs_that_cannot_be_set_fail_the_entries(netlists, tmp_path):
    """A when naming no other input of the cell: every entry of that arc fails with the reason, as a
    result (not an exception)."""
    nand = "sky130_fd_sc_hd__nand2_1"

    def edit(lib):
        t = _timing(lib, nand, "Y", "A", "combinational")
        t["when"] = EscapedString("C")

    bad = _edited(tmp_path, "when.lib", edit, UNGATED)      # nand2_1's arcs: every measured table
    res = playback.playback(bad, netlists, tmp_path / "w", only=[(nand, "Y", "A")])
    assert res and not any(r["ok"] for r in res)
    assert all("side inputs: when 'C'" in r["detail"] for r in res), [r["detail"] for r in res]
    with pytest.raises(playback.PlaybackError, match="side inputs"):
        playback.check(res)


# ------------------------------------------------------------------------------------------------
# runs that stop before the last instant their measurements need


def test_needed_until_reads_every_meas_time():
    hd = playback.Thresholds(1.8, .5, .5, .5, .5, .2, .8, .2, .8)
    run = playback.Run("r0", {"a": playback.Pwl(hd, False)}, 0.001, 2.0,
                       {"m": playback.m_max("y", 0.1, 3.5), "f": playback.m_find("y", 1.5),
                        "d": playback.m_delay("a", True, 0.9, "y", False, 0.9, 0.4),
                        "q": playback.m_integ_current("a", 0.2, 0.7)})
    assert run.needed_until() == pytest.approx(3.5e-9, rel=1e-12)
    run.meas = {"f": playback.m_find("y", 1.5)}
    assert run.needed_until() == pytest.approx(2.0e-9, rel=1e-12)       # the stop time itself
    run.meas = {"f": "find v(y) at=soon"}
    with pytest.raises(ValueError, match="soon"):
        run.needed_until()
    run.meas = {"stop_at": playback.m_find("y", 1.5)}
    with pytest.raises(ValueError, match="reserved"):
        run.control()


@pytest.mark.slow
def test_run_past_the_end_of_its_data_fails_although_ngspice_gives_a_value(netlists, tmp_path):
    """ngspice's 'max ... to=' past the end of a run's data returns the maximum over the data there
    is, and 'max ... from= to=' wholly past it returns 0: both are numbers in the log.  The stop-time
    check fails every value of such a run, with the instant reached and the instant needed; a run
    that reaches its instants keeps its values.  A missing, garbled or repeated stop-time line fails
    the run's values too."""
    hd = playback.Thresholds(1.8, .5, .5, .5, .5, .2, .8, .2, .8)

    def run(rid, tstop, to):
        a = playback.Pwl(hd, False).rise(0.5, 0.05)
        return playback.Run(rid, {"a": a}, 0.001, tstop,
                            {"max": playback.m_max("y", 0.1, to), "late": playback.m_max("y", 2.5, to),
                             "f": playback.m_find("y", 1.5)})

    good, cut = run("r0", 3.0, 3.0), run("r1", 2.0, 3.0)
    deck = playback.Deck("stop", INV, netlists[INV], ["A"], "Y", [good, cut])
    ctx = {"corner": "tt_025C_1v80", "section": "tt", "temp": 25.0, "vdd": 1.8}
    log = playback.run_deck(deck, ctx, tmp_path / "d")
    for name in ("max", "late", "f"):
        assert re.search(rf"^@@PB val r1 {name} \S+\s*$", log, re.M), f"ngspice gave no value for r1 {name}"
    got = playback.parse_log(log, [good, cut])
    assert all(v is not None for v in got["r0"]["values"].values()), got["r0"]
    assert got["r0"]["stopped_at"] == pytest.approx(3e-9, rel=1e-5)
    assert got["r1"]["stopped_at"] == pytest.approx(2e-9, rel=1e-5)
    assert all(v is None for v in got["r1"]["values"].values()), got["r1"]
    for why in got["r1"]["errors"].values():
        assert "run stopped at 2.0000 ns, 1.0000 ns before the last instant its measurements need (3.0000 ns)" \
            in why, why

    stop0 = re.search(r"^@@PB stop r0 .*$", log, re.M).group(0)
    for changed, reason in ((log.replace(stop0, ""), "no stop-time line"),
                            (log.replace(stop0, "@@PB stop r0  "), "no stop time"),
                            (log.replace(stop0, "@@PB stop r0 0 x"), "no stop time"),
                            (log.replace(stop0, stop0 + "\n" + stop0), "appears twice"),
                            (log.replace(stop0, "@@PB stop r0 2E-15 3E-09"), "run stopped at")):
        g = playback.parse_log(changed, [good, cut])
        assert all(v is None for v in g["r0"]["values"].values()), reason
        assert all(reason in e for e in g["r0"]["errors"].values()), (reason, g["r0"]["errors"])
    # just past the tolerance on each side of STOP_TOL_S
    for short, ok in ((0.9 * playback.STOP_TOL_S, True), (1.1 * playback.STOP_TOL_S, False)):
        g = playback.parse_log(log.replace(stop0, f"@@PB stop r0 {short:.6e} 3E-09"), [good, cut])
        assert all((v is not None) == ok for v in g["r0"]["values"].values()), (short, g["r0"])


@pytest.mark.slow
def test_truncated_removal_run_fails_on_the_removal_entry_only(netlists, tmp_path, monkeypatch):
    """Played as written, then with the removal runs' stop time moved 1.5 ns before the end of their
    'max v(q) ... to=' window (the hold and pulse-width runs played beside them keep theirs): the
    removal entry, which passes as written, fails saying where its runs stopped; every other entry
    keeps its verdict and measured value."""
    removal = (DFF, "RESET_B", "CLK", "removal_rising")
    only = [removal, (DFF, "D", "CLK", "hold_rising", None, "rise_constraint"), (DFF, "CLK", "CLK", "min_pulse_width")]
    base = playback.playback(_need_lib(), netlists, tmp_path / "as_written", only=only)

    real_run = playback._dff_constraint_run
    cut = []

    def cut_removal(dff, rid, ttype, *a, **kw):
        out = real_run(dff, rid, ttype, *a, **kw)
        if ttype == "removal_rising":
            out[0].tstop -= 1.5
            cut.append(out[0].rid)
        return out

    monkeypatch.setattr(playback, "_dff_constraint_run", cut_removal)
    res = playback.playback(_need_lib(), netlists, tmp_path / "w", only=only)
    assert cut, "no removal run was made"
    key = lambda r: (r["entry"], r["index"])
    assert sorted(map(key, res), key=str) == sorted(map(key, base), key=str)
    by_base = {key(r): r for r in base}
    rem = [r for r in res if tuple(r["entry"][:4]) == removal]
    others = [r for r in res if tuple(r["entry"][:4]) != removal]
    assert rem and others
    for r in rem:
        assert by_base[key(r)]["ok"], by_base[key(r)]["detail"]
        assert not r["ok"], r
        assert "run stopped at" in r["detail"] and "before the last instant its measurements need" in r["detail"], \
            r["detail"]
    for r in others:
        b = by_base[key(r)]
        assert (r["ok"], r["measured"], r.get("reference_clock_to_q")) == \
            (b["ok"], b["measured"], b.get("reference_clock_to_q")), (r["detail"], b["detail"])
        assert "stopped" not in r["detail"]
    # ngspice itself printed a Q maximum for the cut runs: without the check they would have a value
    logs = "\n".join(p.read_text() for p in (tmp_path / "w").glob("*/ngspice.log"))
    for rid in cut:
        assert re.search(rf"^@@PB val {rid} qmax \S+\s*$", logs, re.M), rid
    with pytest.raises(PlaybackError, match="removal_rising"):
        playback.check(res)


# ------------------------------------------------------------------------------------------------
# min for max: a table's largest value replaced by its smallest


@pytest.mark.slow
@pytest.mark.parametrize("pin,related,ttype,table", [
    ("Q", "CLK", "rising_edge", "cell_rise"),
    ("RESET_B", "CLK", "removal_rising", "rise_constraint"),
])
def test_largest_value_replaced_by_smallest_fails(netlists, tmp_path, pin, related, ttype, table):
    """Two tables of libs/ungated: dfrtp_1 CLK->Q cell_rise (largest at the largest slew and load,
    smallest at the smallest) and RESET_B removal_rising rise_constraint (largest at the largest
    related and constrained slews).  The test reads both values from the file and requires the
    largest to exceed the smallest by more than 20 times what the playback allows at the smallest
    value (the delay tolerance, or the constraint margin).  The point of the largest value is played
    as written (it must pass) and with the smallest value written there (it must fail on that entry,
    on a measured value: a delay far outside its tolerance, or a removal whose run at the written
    value + margin fails)."""
    assert UNGATED.is_file(), f"{UNGATED.relative_to(ROOT)} is missing"
    t = playback.kit.read_written_table(UNGATED, DFF, pin, related, ttype, table)
    v = np.asarray(t.values, dtype=float)
    worst = np.unravel_index(np.argmax(v), v.shape)
    best = np.unravel_index(np.argmin(v), v.shape)
    hi, lo = float(v[worst]), float(v[best])
    limit = (playback.delay_tolerance(lo) if ttype == "rising_edge" else playback.constraint_margin(lo))
    # the swap moves the value by many times what the playback allows (see the docstring)
    assert hi - lo > 20 * limit, (hi, lo, limit)
    pt = tuple(int(i) for i in worst)
    sel = [(DFF, pin, related, ttype, None, table)]
    pts = {(DFF, pin, related, ttype): [pt]}

    res = playback.playback(UNGATED, netlists, tmp_path / "as_written", points=pts, only=sel)
    assert len(res) == 1 and res[0]["ok"] and res[0]["written"] == pytest.approx(hi), res

    def edit(lib):
        g = _table_group(_timing(lib, DFF, pin, related, ttype), table)
        vals = g.get_array("values")
        vals[pt] = lo
        g.set_array("values", vals)

    lib = parse_liberty(UNGATED.read_text())
    edit(lib)
    bad = tmp_path / "min_for_max.lib"
    bad.write_text(str(lib))
    res = playback.playback(bad, netlists, tmp_path / "w", points=pts, only=sel)
    assert len(res) == 1, res
    r = res[0]
    assert r["index"] == pt and not r["ok"], r
    assert r["written"] == pytest.approx(lo, abs=1e-6)
    if ttype == "rising_edge":
        assert r["measured"] - r["written"] > 20 * r["tolerance"], r
        assert "off by" in r["detail"]
    else:
        assert r["pass_at_plus"] is False, r        # the true boundary is far above written + margin
    with pytest.raises(PlaybackError, match=table):
        playback.check(res)


# ------------------------------------------------------------------------------------------------
# units from the library's own header

TIME_ATTRS = ("max_transition", "default_max_transition")
CAP_ATTRS = ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance")
# numeric attributes that are neither times nor capacitances (V, C, %, um2, no unit)
PLAIN_ATTRS = ("area", "nom_process", "nom_temperature", "nom_voltage", "process", "temperature", "voltage",
               "slew_derate_from_library", "violation_delay_degrade_pct") + tuple(
    f"{a}_threshold_pct_{e}" for a in ("input", "output", "slew_lower", "slew_upper") for e in ("rise", "fall"))
TABLE_GROUPS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint",
                "fall_constraint")
QUANTITY = {"input_net_transition": "time", "related_pin_transition": "time",
            "constrained_pin_transition": "time", "total_output_net_capacitance": "cap"}


def _x1000(text: str) -> str:
    return re.sub(r"-?\d+(?:\.\d+)?", lambda m: f"{Decimal(m.group(0)) * 1000:.10f}", text)


def _in_ps_ff(text: str) -> str:
    """A library written in ns and pF, rewritten in ps and fF: time_unit "1ps", capacitive_load_unit
    (1, ff), every time (table values, slew indices, max_transition) and every capacitance (load
    indices, pin capacitances, max_capacitance) times 1000, in exact decimal arithmetic.  Refuses a
    header in other units and a numeric attribute it does not know the quantity of."""
    assert 'time_unit : "1ns";' in text and 'capacitive_load_unit (1.0000000000, "pf");' in text
    text = text.replace('time_unit : "1ns";', 'time_unit : "1ps";')
    text = text.replace('capacitive_load_unit (1.0000000000, "pf");', 'capacitive_load_unit (1.0000000000, "ff");')
    variables = {}
    for m in re.finditer(r'lu_table_template \("(\w+)"\) \{(.*?)\}', text, re.S):
        variables[m.group(1)] = dict(re.findall(r"(variable_\d) : (\w+);", m.group(2)))
    out, stack, attr, scaled = [], [], None, 0
    for line in text.splitlines():
        g = re.match(r'^\s*(\w+) \((.*)\) \{\s*$', line)
        if g:
            stack.append((g.group(1), g.group(2).strip('"')))
            out.append(line)
            continue
        if re.match(r"^\s*\}\s*$", line):
            stack.pop()
            out.append(line)
            continue
        group, arg = stack[-1] if stack else (None, None)
        a = re.match(r"^\s*(index_1|index_2|values) \(", line)
        if a:
            attr = a.group(1)
        if attr is not None and group in TABLE_GROUPS + ("lu_table_template",):
            # values are times; an index is a time or a capacitance by its template variable, both
            # scaled by 1000 here (ns -> ps, pF -> fF); an unknown variable stops the rewrite
            if attr != "values":
                assert QUANTITY[variables[arg][f"variable_{attr[-1]}"]] in ("time", "cap")
            head, rest = line.split("(", 1) if a else ("", line)
            rest = re.sub(r'"[^"]*"', lambda m: _x1000(m.group(0)), rest)
            line = f"{head}({rest}" if a else rest
            scaled += 1
            if line.rstrip().endswith(");"):
                attr = None
            out.append(line)
            continue
        s = re.match(r"^(\s*)(\w+) : (-?\d+(?:\.\d+)?);\s*$", line)
        if s:
            name = s.group(2)
            if name in TIME_ATTRS + CAP_ATTRS:
                line = f"{s.group(1)}{name} : {_x1000(s.group(3))};"
                scaled += 1
            else:
                assert name in PLAIN_ATTRS, f"numeric attribute {name}: its quantity is not known here"
        out.append(line)
    assert not stack and scaled > 100, (stack, scaled)
    return "\n".join(out) + "\n"


def test_ps_ff_rewrite_scales_every_time_and_capacitance(tmp_path):
    """The rewrite the unit test below plays: read back through kit.py, every table value and index
    and every pin capacitance of the ps/fF copy is 1000 times the ns/pF one, and its header names ps
    and fF; in seconds and farads (units.liberty_time_unit_seconds, kit.cap_to_farads) they agree."""
    from heldreset_tables import kit, units
    src = UNGATED
    ps = tmp_path / "ps_ff.lib"
    ps.write_text(_in_ps_ff(src.read_text()))
    h0, h1 = kit.read_header(src), kit.read_header(ps)
    assert (h0.time_unit, h1.time_unit) == ("1ns", "1ps")
    assert h1.capacitive_load_unit == (1.0, "ff")
    t0, t1 = units.liberty_time_unit_seconds(h0.time_unit), units.liberty_time_unit_seconds(h1.time_unit)
    assert h1.default_max_transition * t1 == pytest.approx(h0.default_max_transition * t0, rel=1e-12)
    n = 0
    for e in playback.written_entry_types(src):
        cell, pin, rel, ttype, when, table = e
        if ttype is None:
            c0 = kit.kit_pin_caps(src, cell, pin)[table]
            c1 = kit.kit_pin_caps(ps, cell, pin)[table]
            assert c1 == pytest.approx(1000 * c0, rel=1e-12)
            assert kit.cap_to_farads(c1, h1) == pytest.approx(kit.cap_to_farads(c0, h0), rel=1e-12)
            n += 1
            continue
        a = kit.read_written_table(src, cell, pin, rel, ttype, table, when)
        b = kit.read_written_table(ps, cell, pin, rel, ttype, table, when)
        np.testing.assert_allclose(b.values * t1, a.values * t0, rtol=1e-12, atol=0)
        np.testing.assert_allclose(np.asarray(b.index_1), 1000 * np.asarray(a.index_1), rtol=1e-12)
        if a.index_2 is not None:
            np.testing.assert_allclose(np.asarray(b.index_2), 1000 * np.asarray(a.index_2), rtol=1e-12)
        n += 1
    assert n == len(playback.written_entry_types(ps)) > 40
    info0, info1 = kit.kit_cell_info(src, DFF), kit.kit_cell_info(ps, DFF)
    for p in info0.pins:
        for k in ("max_transition", "max_capacitance"):
            v0, v1 = getattr(info0.pins[p], k), getattr(info1.pins[p], k)
            assert (v0 is None and v1 is None) or v1 == pytest.approx(1000 * v0, rel=1e-12), (p, k)


def test_lib_units_come_from_the_header():
    from heldreset_tables import kit
    h = kit.read_header(UNGATED)
    u = playback.LibUnits.of(h)
    assert (u.ns_per_unit, u.pf_per_unit, u.v_per_unit) == (1.0, 1.0, 1.0)
    ps = playback.LibUnits.of(h.__class__(**{**h.__dict__, "time_unit": "1ps", "capacitive_load_unit": (1.0, "ff"),
                                               "voltage_unit": "1mV"}))
    assert (ps.ns_per_unit, ps.pf_per_unit, ps.v_per_unit) == (0.001, 0.001, 0.001)
    assert ps.ns(123.4) == 0.1234 and ps.pf(1.7736354) == 0.0017736354
    ten = playback.LibUnits.of(h.__class__(**{**h.__dict__, "time_unit": "10ps", "capacitive_load_unit": (10.0, "ff")}))
    assert (ten.ns(1.5), ten.pf(0.17)) == (0.015, 0.0017)
    for k, bad in (("time_unit", "1 parsec"), ("capacitive_load_unit", (1.0, "nokit")), ("voltage_unit", "1kV")):
        with pytest.raises(PlaybackError, match="header"):
            playback.LibUnits.of(h.__class__(**{**h.__dict__, k: bad}))


def test_unreadable_time_unit_fails_the_playback(tmp_path):
    text = _need_lib().read_text()
    for old, new in (('time_unit : "1ns";', 'time_unit : "1 fortnight";'),
                     ('time_unit : "1ns";', "")):
        p = tmp_path / "unit.lib"
        p.write_text(text.replace(old, new))
        with pytest.raises(PlaybackError, match="time_unit"):
            playback.playback(p, {}, tmp_path / "w")


# A few entries of every kind of deck: inv_1 (delays, transitions, pin capacitance), dfrtp_1 removal
# (Q stays low), setup rise (clock-to-Q push-out), CLK pulse widths and the CLK pin capacitance.
UNIT_ENTRIES = [(INV,), (DFF, "RESET_B", "CLK", "removal_rising"), (DFF, "D", "CLK", "setup_rising", None,
                                                                    "rise_constraint"),
                (DFF, "CLK", "CLK", "min_pulse_width"), (DFF, "CLK", None, None, None, "capacitance")]


@pytest.mark.slow
def test_library_in_ps_and_ff_plays_back_as_in_ns_and_pf(netlists, tmp_path):
    """libs/ungated rewritten in ps and fF (_in_ps_ff) is played back for UNIT_ENTRIES beside the
    original: the decks are the same text, every entry has the same verdict, and the same measured
    value in seconds (farads for capacitances), pass/fail pair for constraints; the values read from
    the file are 1000 times the originals and carry the file's units."""
    ps = tmp_path / "ps_ff.lib"
    ps.write_text(_in_ps_ff(UNGATED.read_text()))
    a = playback.playback(UNGATED, netlists, tmp_path / "ns", only=UNIT_ENTRIES)
    b = playback.playback(ps, netlists, tmp_path / "ps", only=UNIT_ENTRIES)
    decks_a = sorted(p.relative_to(tmp_path / "ns") for p in (tmp_path / "ns").glob("*/deck.sp"))
    decks_b = sorted(p.relative_to(tmp_path / "ps") for p in (tmp_path / "ps").glob("*/deck.sp"))
    assert decks_a and decks_a == decks_b
    for d in decks_a:
        assert (tmp_path / "ns" / d).read_text() == (tmp_path / "ps" / d).read_text(), d
    key = lambda r: (r["entry"], r["index"])
    assert sorted(map(key, a), key=str) == sorted(map(key, b), key=str)
    kinds = {r["timing_type"] for r in a}
    assert {"combinational", "removal_rising", "setup_rising", "min_pulse_width", None} <= kinds, kinds
    by_b = {key(r): r for r in b}
    for ra in a:
        rb = by_b[key(ra)]
        assert ra["measured"] is not None, ra["detail"]
        assert ra["ok"] == rb["ok"] and ra["detail"] == rb["detail"], (ra["detail"], rb["detail"])
        cap = ra["timing_type"] is None
        si = 1e-12 if cap else 1e-9             # playback results are in ns and pF
        assert (ra["library_unit"], rb["library_unit"]) == (("(1, pf)", "(1, ff)") if cap else ("1ns", "1ps"))
        assert rb["written_in_library"] == pytest.approx(1000 * ra["written_in_library"], rel=1e-12)
        assert rb["written"] * si == pytest.approx(ra["written"] * si, rel=1e-12)
        if isinstance(ra["measured"], dict):
            assert ra["measured"] == rb["measured"]
            if "reference_clock_to_q" in ra:
                assert rb["reference_clock_to_q"] * 1e-9 == ra["reference_clock_to_q"] * 1e-9
        else:
            assert rb["measured"] * si == ra["measured"] * si
        for k in ("index_1", "index_2"):
            if ra["index_values"] and k in ra["index_values"]:
                assert rb["index_values"][k] == pytest.approx(ra["index_values"][k], rel=1e-12)


@pytest.mark.slow
def test_header_units_are_read_not_assumed(netlists, tmp_path):
    """Only the header of the inv_1 copy says ps and fF, the numbers stay those written for ns and pF:
    read through the header they are 1000 times too small, and every entry fails."""
    text = _need_lib().read_text()
    text = text.replace('time_unit : "1ns";', 'time_unit : "1ps";').replace(
        'capacitive_load_unit (1.0000000000, "pf");', 'capacitive_load_unit (1.0000000000, "ff");')
    bad = tmp_path / "header_only.lib"
    bad.write_text(text)
    res = playback.playback(bad, netlists, tmp_path / "w", only=[(INV,)])
    assert res and not any(r["ok"] for r in res), [r["detail"] for r in res if r["ok"]]
    with pytest.raises(PlaybackError):
        playback.check(res)
