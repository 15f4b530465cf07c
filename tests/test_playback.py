"""Independent playback (sign-off item e) of the written library, with ngspice and the kit.

The written library libs/heldreset_tables__tt_025C_1v80.lib must exist: these tests fail without it.
Copies with one defect (a value doubled, cell_rise and cell_fall swapped, a wrong timing_sense, a
constraint moved by two margins) must fail on that entry; an empty Liberty, a cut ngspice log and a
meas that ngspice reports as failed must fail too.
"""
from __future__ import annotations

import ast
import os
import re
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


def _edited(tmp_path, name, edit) -> Path:
    lib = parse_liberty(_need_lib().read_text())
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
                          "removal": "pass_fail", "min_pulse_width": "pass_fail"}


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

    bad = _edited(tmp_path, "swapped.lib", edit)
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

    bad = _edited(tmp_path, "when.lib", edit)
    res = playback.playback(bad, netlists, tmp_path / "w", only=[(nand, "Y", "A")])
    assert res and not any(r["ok"] for r in res)
    assert all("side inputs: when 'C'" in r["detail"] for r in res), [r["detail"] for r in res]
    with pytest.raises(playback.PlaybackError, match="side inputs"):
        playback.check(res)
