"""Independent playback (sign-off item e) of the written library, with ngspice and the kit.

The written library libs/heldreset_tables__tt_025C_1v80.lib must exist: these tests fail without it.
Copies with one defect (a value doubled, cell_rise and cell_fall swapped, a wrong timing_sense, a
constraint moved by two margins, a table's largest value replaced by its smallest) must fail on that
entry; an empty Liberty, a cut ngspice log, a meas that ngspice reports as failed and a run whose data
stop before the last instant its measurements need must fail too.  The same library rewritten in ps
and fF (header and every value) must play back as it does in ns and pF.

Flip-flops (dfrtp_1, dfrtn_1, dfstp_4, dfbbp_1): the roles of their pins are read from the written ff
group; cells of the same families under unknown names (TOY) get the same stimuli.  Copies whose labels
disagree with the function (a preset written positive_unate, a falling-edge constraint written
*_rising, a preset arc written clear, Q's and Q_N's tables exchanged, rise and fall exchanged) must fail
on that arc by measured values; a garbled ff group, function or when fails the entries it concerns.

The written library holds whole cells only (a cell with any table that missed the kit gate is left out
whole).  Which cells it holds is read at import from the committed file; the entries of a cell it does not
hold are played back from libs/ungated instead (every measured table), by the same checks, and the
playback of that cell on the written library is a row of UNMET.md naming the cell
(test_playback_of_each_cell_left_out_is_a_listed_miss).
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
CELLS = ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfrtn_1", "sky130_fd_sc_hd__dfstp_4",
         "sky130_fd_sc_hd__dfbbp_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1",
         "sky130_fd_sc_hd__nand2_1"]
DFF, INV, NAND = "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"
DFRTN, DFSTP, DFBBP = "sky130_fd_sc_hd__dfrtn_1", "sky130_fd_sc_hd__dfstp_4", "sky130_fd_sc_hd__dfbbp_1"
FLOPS = (DFF, DFRTN, DFSTP, DFBBP)


def _need_lib() -> Path:
    assert LIB.is_file(), f"written library {LIB.relative_to(ROOT)} is missing: the playback cannot run"
    return LIB


# The cells of the committed written library, read at import (None when the file is missing: the tests on
# it then fail on the missing file).
WRITTEN_CELLS = frozenset(playback.kit.cell_names(LIB)) if LIB.is_file() else None


def _written_holds(cell: str) -> bool:
    return WRITTEN_CELLS is None or cell in WRITTEN_CELLS


# dfrtp_1's entries (its pushout constraints, its removal, ...): from the written library while it holds the
# cell, else from libs/ungated (the playback of dfrtp_1 on the written library is then a listed miss).
DFF_SOURCE = LIB if _written_holds(DFF) else UNGATED


def playback_row(cell: str) -> str:
    """The UNMET.md row of a cell whose playback cannot run on the written library."""
    return f"sign-off e: independent playback of {cell} on the written library"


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


def _cell_group(lib, cell):
    return [g for g in lib.groups if g.group_name == "cell" and str(g.args[0]).strip('"') == cell][0]


def _pin_group(lib, cell, pin):
    return [g for g in _cell_group(lib, cell).groups
            if g.group_name == "pin" and str(g.args[0]).strip('"') == pin][0]


def _timing(lib, cell, pin, related, ttype):
    for t in _pin_group(lib, cell, pin).groups:
        if t.group_name != "timing":
            continue
        rel = str(t.get_attributes("related_pin")[0]).strip('"')
        tt = (t.get_attributes("timing_type") or ["combinational"])[0]
        if rel == related and str(tt).strip('"') == ttype:
            return t
    raise KeyError((cell, pin, related, ttype))


def _holding(*prefix) -> Path:
    """The written library if it holds an entry type starting with `prefix`, else libs/ungated (which
    must hold it): an arc the kit gate left out is still played back from there."""
    for lib in (_need_lib(), UNGATED):
        if lib.is_file() and any(e[:len(prefix)] == prefix for e in playback.written_entry_types(lib)):
            return lib
    raise AssertionError(f"{prefix}: in neither {LIB.name} nor libs/ungated")


def _table_group(timing, name):
    return [g for g in timing.groups if g.group_name == name][0]


def _edited(tmp_path, name, edit, source: Path | None = None) -> Path:
    """An edited copy of the written library (or of `source`, e.g. the ungated one)."""
    lib = parse_liberty((source or _need_lib()).read_text())
    edit(lib)
    out = tmp_path / name
    out.write_text(str(lib))
    return out


def _pushout_entry(lib: Path) -> tuple:
    """(pin, related_pin, timing_type, table) of the first pushout-criterion constraint of dfrtp_1 the
    library holds (setup, hold or recovery)."""
    written = playback.written_entry_types(lib)
    for ttype in playback.PUSHOUT_TYPES:
        for e in written:
            if e[0] == DFF and e[3] == ttype and e[4] is None:
                return e[1], e[2], e[3], e[5]
    raise AssertionError(f"{lib.name} has no setup, hold or recovery table of {DFF}")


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
    # whole cells: the written library holds every entry type libs/ungated holds of each cell it holds
    held = {e[0] for e in written}
    assert held == WRITTEN_CELLS
    ungated = set(playback.written_entry_types(UNGATED))
    assert written == {e for e in ungated if e[0] in held}
    # the kinds of the brief: in the written library, or of a cell left out of it (played back from
    # libs/ungated by test_tables_left_out_of_the_library_pass_playback_in_the_ungated_copy; a listed miss)
    kinds = {e[3] for e in written}
    elsewhere = {e[3] for e in ungated if e[0] not in held}
    assert {"rising_edge", "clear", "combinational", "min_pulse_width", None} <= kinds | elsewhere, kinds
    assert (kinds | elsewhere) & {"setup_rising", "hold_rising", "recovery_rising"}, kinds


@pytest.fixture(scope="module")
def extra(netlists, tmp_path_factory):
    """(results, entries) of the playback of libs/ungated's entries that the written library does not hold
    (its tables of the cells left out whole, and any table left out), once."""
    assert UNGATED.is_file(), f"{UNGATED.relative_to(ROOT)} is missing"
    main = set(playback.written_entry_types(_need_lib()))
    entries = sorted(set(playback.written_entry_types(UNGATED)) - main, key=str)
    if not entries:
        return [], entries
    return playback.playback(UNGATED, netlists, tmp_path_factory.mktemp("pb_extra"), only=entries), entries


# Where the played points are checked: the written library's, and libs/ungated's entries it does not hold
# (read at import from the committed files), so the checks of the cells left out whole still run.
EXTRA_ENTRIES = (sorted(set(playback.written_entry_types(UNGATED)) - set(playback.written_entry_types(LIB)), key=str)
                 if LIB.is_file() and UNGATED.is_file() else None)
POINT_SOURCES = ["written", "ungated"]


@pytest.mark.slow
@pytest.mark.parametrize("source", POINT_SOURCES)
def test_points_can_tell_defects_apart(source, request):
    """At the played points: rise and fall differ by more than the two tolerances (a swap shows);
    constraint values exceed twice their margin (a factor of 2 shows); pulse widths are off the
    rail limit; points include slews above the smallest grid value.  source "written": the written
    library's playback; "ungated": the playback of libs/ungated's entries the written library does not
    hold (the cells left out whole).  Pulse widths are required where the source's entries hold one (read
    from the committed files)."""
    if source == "written":
        results, _ = request.getfixturevalue("real")
        lib, entries = LIB, playback.written_entry_types(_need_lib())
    else:
        assert EXTRA_ENTRIES is not None, "the written or the ungated library is missing"
        results, entries = request.getfixturevalue("extra")
        lib = UNGATED
        assert entries == EXTRA_ENTRIES
    assert results or not entries, f"{source}: nothing played back"
    by = {}
    for r in results:
        by.setdefault(r["entry"][:5], {}).setdefault(r["index"], {})[r["table"]] = r
    for arc, pts in by.items():
        if arc[3] is None:
            continue
        pairs = ([("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")]
                 if arc[3] in ("combinational", "rising_edge", "falling_edge", "clear", "preset")
                 else [("rise_constraint", "fall_constraint")])
        for a, b in pairs:
            seen = [(p[a], p[b]) for p in pts.values() if a in p and b in p]
            if not seen:
                continue
            if any(abs(ra["written"] - rb["written"]) > ra["tolerance"] + rb["tolerance"] for ra, rb in seen):
                continue
            # no played point would show a swap: then the two written tables agree within the two
            # tolerances at every grid point (a swap is within what the playback allows anywhere)
            ta, tb = (np.asarray(playback.kit.read_written_table(lib, *arc[:4], t, arc[4]).values, float)
                      for t in (a, b))
            lim = np.vectorize(playback.constraint_margin if a.endswith("constraint") else playback.delay_tolerance)
            assert np.all(np.abs(ta - tb) <= lim(ta) + lim(tb)), \
                f"{arc} {a}/{b}: a swap would show at grid points that are not played"
        tables = {t for p in pts.values() for t in p}
        for t in tables:
            rs = [p[t] for p in pts.values() if t in p]
            limit = "margin" if t.endswith("constraint") else "tolerance"
            assert any(abs(r["written"]) / 2 > r[limit] for r in rs), f"{arc} {t}: a factor of 2 would not show"
        if arc[3] != "min_pulse_width":     # pulse widths: index 0 only (rail limit elsewhere)
            assert any(r["index"][0] > 0 for p in pts.values() for r in p.values()), f"{arc}: smallest slew only"
    lib_pw = [r for r in results if r["timing_type"] == "min_pulse_width"]
    assert bool(lib_pw) == any(e[3] == "min_pulse_width" for e in entries), source
    assert all(r["written"] > r["index_values"]["index_1"] / 0.6 * 1.5 for r in lib_pw)
    # a flop's two outputs: at some played point of their clock arcs the written values of one table
    # differ by more than the two tolerances, so tables moved from one output to the other show
    for cell, pin, rel, ttype, when, _ in {r["entry"] for r in results if r["pin"] == "Q_N"}:
        if ttype not in ("rising_edge", "falling_edge"):
            continue
        qn = {(r["table"], r["index"]): r for r in results if r["entry"][:5] == (cell, "Q_N", rel, ttype, when)}
        q = {(r["table"], r["index"]): r for r in results if r["entry"][:5] == (cell, "Q", rel, ttype, when)}
        assert any(abs(q[k]["written"] - qn[k]["written"]) > q[k]["tolerance"] + qn[k]["tolerance"]
                   for k in q.keys() & qn.keys()), f"{cell} {ttype}: Q and Q_N agree at every played point"


@pytest.mark.slow
def test_tables_left_out_of_the_library_pass_playback_in_the_ungated_copy(extra):
    """Cells and arcs the kit gate left out of the written library are still written in libs/ungated;
    their entries are played back there, so every entry type of the brief (setup and recovery included)
    is simulated again."""
    res, extra = extra
    main = set(playback.written_entry_types(_need_lib()))
    kinds = {e[3] for e in main} | {e[3] for e in extra}
    for k in ("rising_edge", "falling_edge", "clear", "preset", "combinational", "setup_rising", "hold_rising",
              "recovery_rising", "removal_rising", "setup_falling", "hold_falling", "recovery_falling",
              "removal_falling", "min_pulse_width", "non_seq_setup_rising", "non_seq_hold_rising"):
        assert k in kinds, f"{k}: in neither library"
    cells = {e[0] for e in main} | {e[0] for e in extra}
    assert set(FLOPS) <= cells, sorted(cells)
    if not extra:
        return
    assert {r["entry"] for r in res} == set(extra)
    playback.check(res)


def test_constants_agree_with_spec():
    s = spec.load(ROOT / "spec" / "tt.toml", tools=())
    assert playback.PUSHOUT_FRACTION == pytest.approx(s.pushout_fraction)
    assert playback.CONSTRAINT_LOAD_PF * 1e-12 == pytest.approx(s.constraint_load)
    assert s.criteria == {"setup": "pushout", "hold": "pushout", "recovery": "pushout",
                          "removal": "glitch", "min_pulse_width": "pass_fail", "non_seq": "glitch"}
    # removal and non_seq (glitch): the playback passes a run whose Q stays within RAIL_FRACTION of VDD
    # of its rail
    assert playback.RAIL_FRACTION == pytest.approx(s.glitch_fraction)


def test_playback_shares_no_code_with_the_characteriser():
    src = (ROOT / "src" / "heldreset_tables" / "playback.py").read_text()
    tree = ast.parse(src)
    banned = {"measure", "dff", "flop", "comb", "stimuli", "bisect", "sim", "rawfile", "characterize"}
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
    """dfrtp_1's first pushout constraint at the first played point, from the written library while it
    holds the cell (else from libs/ungated, DFF_SOURCE; a listed miss on the written library)."""
    pt = playback.DEFAULT_POINTS["constraint"][0]
    src = DFF_SOURCE
    pin, rel, ttype, table = _pushout_entry(src)
    sel = [(DFF, pin, rel, ttype, None, table)]
    results = real[0] if src == LIB else playback.playback(src, netlists, tmp_path / "w0",
                                                           points={"constraint": [pt]}, only=sel)
    base = [r for r in _results_for(results, DFF, pin, rel, ttype, table) if r["index"] == pt][0]
    assert base["ok"], base["detail"]

    def edit(lib):
        g = _table_group(_timing(lib, DFF, pin, rel, ttype), table)
        v = g.get_array("values")
        v[pt] += direction * 2 * base["margin"]
        g.set_array("values", v)

    bad = _edited(tmp_path, "moved.lib", edit, src)
    res = playback.playback(bad, netlists, tmp_path / "w", points={"constraint": [pt]}, only=sel)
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
    pin, rel, ttype, table = _pushout_entry(DFF_SOURCE)
    res = playback.playback(DFF_SOURCE, netlists, tmp_path / "w2", points={"constraint": [pt]},
                            only=[(DFF, pin, rel, ttype, None, table)])
    assert len(res) == 1 and not res[0]["ok"], res
    assert res[0]["runs"]["plus"] == "r0"
    assert "r0 ckq" in res[0]["detail"] and "failed" in res[0]["detail"]


# ------------------------------------------------------------------------------------------------
# the gates themselves, just past each limit


def test_delay_gate_limits():
    """The delay and transition gate at its limits, stated as the numbers playback.py's block "tolerances,
    margins and fixed choices" specifies (with their reasons): within 3 % of the written value, and not
    less than 0.001 ns.  At written 0.272 ns, 3 % (0.00816 ns) added to it and taken from it is exact in
    floating point, so that point is the limit itself; 0.005 ns is under the floor (3 % is 0.00015 ns)."""
    rel, floor = 0.03, 0.001
    w = 0.272
    tol = rel * w
    assert (w + tol) - w == tol and w - (w - tol) == tol           # the limit itself, exactly
    assert not playback.judge_delay(w, w + 1.01 * tol)
    assert not playback.judge_delay(w, w - 1.01 * tol)
    assert playback.judge_delay(w, w + tol) and playback.judge_delay(w, w - tol)               # at the limit
    assert playback.judge_delay(w, w + 0.99 * tol) and playback.judge_delay(w, w - 0.99 * tol)
    assert not playback.judge_delay(w, 2 * w) and not playback.judge_delay(w, w / 2)
    assert playback.delay_tolerance(w) == tol
    # the floor
    w = 0.005
    assert rel * w < floor and playback.delay_tolerance(w) == floor
    assert playback.judge_delay(w, w + floor) and playback.judge_delay(w, w - floor)
    assert playback.judge_delay(w, w + 0.99 * floor) and playback.judge_delay(w, w - 0.99 * floor)
    assert not playback.judge_delay(w, w + 1.01 * floor) and not playback.judge_delay(w, w - 1.01 * floor)
    # garbled: a value that is not a number never passes
    assert not playback.judge_delay(0.272, float("nan")) and not playback.judge_delay(float("nan"), 0.272)


def test_cap_gate_limits():
    """The pin-capacitance gate at its limits: within 5 % of the written value (playback.py's block
    "tolerances, margins and fixed choices").  At written 0.0017 pF, 5 % added to it and taken from it is
    exact in floating point, so that point is the limit itself."""
    rel = 0.05
    w = 0.0017
    tol = rel * w
    assert (w + tol) - w == tol and w - (w - tol) == tol           # the limit itself, exactly
    assert not playback.judge_cap(w, w + 1.01 * tol)
    assert not playback.judge_cap(w, w - 1.01 * tol)
    assert playback.judge_cap(w, w + tol) and playback.judge_cap(w, w - tol)                   # at the limit
    assert playback.judge_cap(w, w + 0.99 * tol) and playback.judge_cap(w, w - 0.99 * tol)
    assert playback.cap_tolerance(w) == tol
    # garbled: nothing written, a negative written value, a measured value that is not a number
    assert not playback.judge_cap(0.0, 0.0)
    assert not playback.judge_cap(-w, -w)
    assert not playback.judge_cap(w, float("nan"))


# The constraint margin as playback.py's block "tolerances, margins and fixed choices" states it:
# max(5 ps, 5 % of |value|) (ns); the two parts meet at |value| = 0.1 ns.
def _spec_margin(w: float) -> float:
    return max(0.005, 0.05 * abs(w))


def test_constraint_margin():
    assert playback.constraint_margin(0.01) == pytest.approx(0.005, rel=1e-12)
    assert playback.constraint_margin(-0.5) == pytest.approx(0.025, rel=1e-12)
    # at the switch between the absolute and the relative part, and just past it on each side
    assert playback.constraint_margin(0.1) == pytest.approx(0.005, rel=1e-12)
    assert playback.constraint_margin(-0.1) == pytest.approx(0.005, rel=1e-12)
    assert playback.constraint_margin(0.098) == pytest.approx(0.005, rel=1e-12)
    assert playback.constraint_margin(0.102) == pytest.approx(0.0051, rel=1e-12)
    assert playback.constraint_margin(-0.102) == pytest.approx(0.0051, rel=1e-12)


REMOVAL = (DFF, "RESET_B", "CLK", "removal_rising", None, "rise_constraint")


def _played_at(tmp_path, monkeypatch, written: float, boundary: float) -> tuple:
    """The playback of dfrtp_1's RESET_B removal at its point (0, 0), written there as `written` (ns), with
    ngspice replaced by a stand-in (playback.run_deck) whose flop passes exactly where the run's RESET_B
    release is at least `boundary` ns after the clock edge (Q stays low to the end; otherwise it rises to
    VDD).  Everything else (the written value read back, the margin, the runs at written +- margin, the
    judgement of each run and of the entry) is playback's own.  Returns the entry's one result and the
    sorted values (ns) at which its runs were made."""
    made = {}
    real_run = playback._flop_constraint_run

    def recording(exp, rid, table, x, *a, **kw):
        out = real_run(exp, rid, table, x, *a, **kw)
        made[out[0].rid] = (x, out[1], out[2])
        return out

    def stand_in(deck, ctx, folder):
        lines = []
        for run in deck.runs:
            x, kind, (pre, want) = made[run.rid]
            assert kind == "stay" and not pre and not want          # removal of the clear: Q held low
            vals = {"pre": 0.0, "qmax": 0.0 if x >= boundary else ctx["vdd"]}
            lines.append(f"@@PB begin {run.rid}")
            lines += [f"@@PB val {run.rid} {k} {vals[k]!r}" for k in run.meas]
            lines.append(f"@@PB stop {run.rid} 0 {run.tstop * 1e-9!r}")
            lines.append(f"@@PB end {run.rid}")
        return "\n".join(lines + ["@@PB done", "@@PB exit 0", ""])

    monkeypatch.setattr(playback, "_flop_constraint_run", recording)
    monkeypatch.setattr(playback, "run_deck", stand_in)
    pt = (0, 0)

    def edit(lib):
        g = _table_group(_timing(lib, *REMOVAL[:4]), REMOVAL[5])
        v = g.get_array("values")
        v[pt] = written
        g.set_array("values", v)

    lib = _edited(tmp_path, "removal_at.lib", edit, _holding(*REMOVAL[:4]))
    res = playback.playback(lib, {DFF: tmp_path / "no_netlist.spice"}, tmp_path / "w", points={"constraint": [pt]},
                            only=[REMOVAL])
    assert len(res) == 1 and res[0]["written"] == pytest.approx(written, rel=1e-12, abs=0), res
    return res[0], sorted(x for x, _, _ in made.values())


def _played_at_the_margin(r, xs, written):
    m = _spec_margin(written)
    assert r["margin"] == pytest.approx(m, rel=1e-12)
    assert xs == pytest.approx([written - m, written + m], rel=1e-12)


# written values (ns): under the switch (absolute margin 5 ps), at it, past it (relative: 5.1 ps), far past
MARGIN_POINTS = [0.098, 0.1, 0.102, 0.3]


@pytest.mark.parametrize("written", MARGIN_POINTS)
@pytest.mark.parametrize("side", [+1, -1], ids=["boundary_above", "boundary_below"])
def test_constraint_judged_just_inside_its_margin_passes(tmp_path, monkeypatch, written, side):
    """The true boundary 0.99 margins from the written value: the run at written + margin passes and the
    one at written - margin fails, so the entry passes."""
    m = _spec_margin(written)
    r, xs = _played_at(tmp_path, monkeypatch, written, written + side * 0.99 * m)
    assert r["pass_at_plus"] is True and r["pass_at_minus"] is False and r["ok"], r["detail"]
    _played_at_the_margin(r, xs, written)


@pytest.mark.parametrize("written", MARGIN_POINTS)
@pytest.mark.parametrize("side", [+1, -1], ids=["boundary_above", "boundary_below"])
def test_constraint_judged_just_past_its_margin_fails(tmp_path, monkeypatch, written, side):
    """The true boundary 1.01 margins above the written value: the run at written + margin fails; 1.01
    margins below: the run at written - margin passes.  Either way the entry fails, saying which."""
    m = _spec_margin(written)
    r, xs = _played_at(tmp_path, monkeypatch, written, written + side * 1.01 * m)
    assert not r["ok"], r["detail"]
    if side > 0:
        assert r["pass_at_plus"] is False and r["pass_at_minus"] is False
        assert "fails at written + margin" in r["detail"], r["detail"]
    else:
        assert r["pass_at_plus"] is True and r["pass_at_minus"] is True
        assert "passes at written - margin" in r["detail"], r["detail"]
    with pytest.raises(PlaybackError, match="removal_rising"):
        playback.check([r])
    _played_at_the_margin(r, xs, written)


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
    keeps its verdict and measured value.  dfrtp_1's entries from DFF_SOURCE (the written library while it
    holds the cell, else libs/ungated)."""
    removal = (DFF, "RESET_B", "CLK", "removal_rising")
    only = [removal, (DFF, "D", "CLK", "hold_rising", None, "rise_constraint"), (DFF, "CLK", "CLK", "min_pulse_width")]
    base = playback.playback(DFF_SOURCE, netlists, tmp_path / "as_written", only=only)

    real_run = playback._flop_constraint_run
    cut = []

    def cut_removal(exp, rid, *a, **kw):
        out = real_run(exp, rid, *a, **kw)
        if exp.ttype == "removal_rising":
            out[0].tstop -= 1.5
            cut.append(out[0].rid)
        return out

    monkeypatch.setattr(playback, "_flop_constraint_run", cut_removal)
    res = playback.playback(DFF_SOURCE, netlists, tmp_path / "w", only=only)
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
@pytest.mark.parametrize("cell,pin,related,ttype,table", [
    (DFF, "Q", "CLK", "rising_edge", "cell_rise"),
    (DFF, "RESET_B", "CLK", "removal_rising", "rise_constraint"),
    (DFRTN, "Q", "CLK_N", "falling_edge", "cell_rise"),
    (DFBBP, "RESET_B", "SET_B", "non_seq_hold_rising", "rise_constraint"),
])
def test_largest_value_replaced_by_smallest_fails(netlists, tmp_path, cell, pin, related, ttype, table):
    """Tables of libs/ungated: dfrtp_1 CLK->Q cell_rise (largest at the largest slew and load,
    smallest at the smallest), RESET_B removal_rising rise_constraint (largest at the largest
    related and constrained slews), dfrtn_1 CLK_N->Q cell_rise and dfbbp_1 RESET_B
    non_seq_hold_rising (related SET_B).  The test reads both values from the file and requires the
    largest to exceed the smallest by more than 20 times what the playback allows at the smallest
    value (the delay tolerance, or the constraint margin).  The point of the largest value is played
    as written (it must pass) and with the smallest value written there (it must fail on that entry,
    on a measured value: a delay far outside its tolerance, or a constraint whose run at the written
    value + margin fails)."""
    assert UNGATED.is_file(), f"{UNGATED.relative_to(ROOT)} is missing"
    t = playback.kit.read_written_table(UNGATED, cell, pin, related, ttype, table)
    v = np.asarray(t.values, dtype=float)
    worst = np.unravel_index(np.argmax(v), v.shape)
    best = np.unravel_index(np.argmin(v), v.shape)
    hi, lo = float(v[worst]), float(v[best])
    limit = (playback.delay_tolerance(lo) if ttype.endswith("_edge") else playback.constraint_margin(lo))
    # the swap moves the value by many times what the playback allows (see the docstring)
    assert hi - lo > 20 * limit, (hi, lo, limit)
    pt = tuple(int(i) for i in worst)
    sel = [(cell, pin, related, ttype, None, table)]
    pts = {(cell, pin, related, ttype): [pt]}

    res = playback.playback(UNGATED, netlists, tmp_path / "as_written", points=pts, only=sel)
    assert len(res) == 1 and res[0]["ok"] and res[0]["written"] == pytest.approx(hi), res

    def edit(lib):
        g = _table_group(_timing(lib, cell, pin, related, ttype), table)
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
    if ttype.endswith("_edge"):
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
# (Q stays low), setup rise (clock-to-Q push-out), CLK pulse widths and the CLK pin capacitance, and
# dfbbp_1's Q_N clear from SET_B (asserting and releasing runs, two outputs loaded) and SET_B's
# non_seq_hold (Q keeps its state).
UNIT_ENTRIES = [(INV,), (DFF, "RESET_B", "CLK", "removal_rising"), (DFF, "D", "CLK", "setup_rising", None,
                                                                    "rise_constraint"),
                (DFF, "CLK", "CLK", "min_pulse_width"), (DFF, "CLK", None, None, None, "capacitance"),
                (DFBBP, "Q_N", "SET_B", "clear"), (DFBBP, "SET_B", "RESET_B", "non_seq_hold_rising")]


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
    assert {"combinational", "removal_rising", "setup_rising", "min_pulse_width", "clear", "non_seq_hold_rising",
            None} <= kinds, kinds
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


# ------------------------------------------------------------------------------------------------
# flip-flops: roles from the written ff group, stimuli from the function

HD = playback.Thresholds(1.8, .5, .5, .5, .5, .2, .8, .2, .8)


def _toy_cell(name: str, ff: dict, inputs: list[str], outputs: dict[str, str]) -> str:
    attrs = "".join(f'      {k} : "{v}";\n' for k, v in ff.items())
    pins = "".join(f'    pin ("{p}") {{\n      direction : input;\n    }}\n' for p in inputs)
    pins += "".join(f'    pin ("{p}") {{\n      direction : output;\n      function : "{f}";\n    }}\n'
                    for p, f in outputs.items())
    return f'  cell ("{name}") {{\n    ff ("IQ", "IQ_N") {{\n{attrs}    }}\n{pins}  }}\n'


# Flip-flops of the four families under names no code knows: each a function only (no tables).
TOY = {
    "toy_rn": ({"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}, ["CLK", "D", "RESET_B"],
               {"Q": "IQ"}),
    "toy_neg": ({"clocked_on": "!CKN", "next_state": "DIN", "clear": "!CLR_B"}, ["CKN", "DIN", "CLR_B"],
                {"QQ": "IQ"}),
    "toy_set": ({"clocked_on": "CLK", "next_state": "D", "preset": "!SET_B"}, ["CLK", "D", "SET_B"],
                {"Q": "IQ"}),
    "toy_both": ({"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B", "preset": "!SET_B",
                  "clear_preset_var1": "H", "clear_preset_var2": "L"}, ["CLK", "D", "RESET_B", "SET_B"],
                 {"Q": "IQ", "Q_N": "IQ_N"}),
    # active-high clear, both-asserted state L / H, the inverted output written first
    "toy_high": ({"clocked_on": "CK", "next_state": "DI", "clear": "RST", "preset": "PRE_B'",
                  "clear_preset_var1": "L", "clear_preset_var2": "H"}, ["CK", "DI", "RST", "PRE_B"],
                 {"YN": "IQ_N", "Y": "IQ"}),
}


@pytest.fixture(scope="module")
def toy(tmp_path_factory):
    text = "library (toy) {\n" + "".join(_toy_cell(n, *v) for n, v in TOY.items()) + "}\n"
    p = tmp_path_factory.mktemp("toy") / "toy.lib"
    p.write_text(text)
    cells = {c.name: c for c in playback._read_cells(p)}
    return {n: (c, playback._flop_roles(c)) for n, c in cells.items()}


def _exp(toy, cell, pin, related, ttype, when=None):
    c, roles = toy[cell]
    ctx = playback._Ctx(lib=None, th=HD, points={}, units=None)
    arc = playback._Arc(cell, pin, related, ttype, None, when, [])
    return playback._flop_experiment(ctx, roles, arc)


def _v(wave, t: float) -> float:
    ts, vs = zip(*wave.points)
    return float(np.interp(t, ts, vs))


def test_flop_roles_come_from_the_ff_group(toy):
    """Clock, edge, data, asynchronous pins with their asserted level and value, the state with both
    asserted and the outputs' inversion, read from the ff group and output functions of cells whose
    names no code knows; the pin-capacitance states follow (clock inactive, D low, others released)."""
    _, r = toy["toy_neg"]
    assert (r.clock, r.rising, r.data, r.judged, r.s0) == ("CKN", False, "DIN", "QQ", 0)
    assert [(a.pin, a.active_high, a.value) for a in r.asyncs] == [("CLR_B", False, 0)]
    assert playback._flop_cap_states(r) == {"CKN": {"DIN": 0, "CLR_B": 1}, "DIN": {"CKN": 1, "CLR_B": 1},
                                            "CLR_B": {"CKN": 1, "DIN": 0}}
    _, r = toy["toy_set"]
    assert (r.rising, r.s0, [(a.pin, a.active_high, a.value) for a in r.asyncs]) == (True, 1, [("SET_B", False, 1)])
    _, r = toy["toy_both"]
    assert r.both == (1, 0) and r.judged == "Q" and r.inverted("Q_N")
    assert (r.both_level("Q"), r.both_level("Q_N")) == (1, 0)
    assert playback._flop_cap_states(r)["SET_B"] == {"CLK": 0, "D": 0, "RESET_B": 1}
    _, r = toy["toy_high"]
    assert [(a.pin, a.active_high, a.value) for a in r.asyncs] == [("RST", True, 0), ("PRE_B", False, 1)]
    assert r.judged == "Y" and r.inverted("YN") and (r.both_level("Y"), r.both_level("YN")) == (0, 1)
    assert playback._flop_cap_states(r)["CK"] == {"DI": 0, "RST": 0, "PRE_B": 1}


def test_written_flops_roles():
    """The four flops of the written library (or of libs/ungated), read by the playback's own walk."""
    want = {DFF: ("CLK", True, [("RESET_B", False, 0)], None, {"Q": False}),
            DFRTN: ("CLK_N", False, [("RESET_B", False, 0)], None, {"Q": False}),
            DFSTP: ("CLK", True, [("SET_B", False, 1)], None, {"Q": False}),
            DFBBP: ("CLK", True, [("RESET_B", False, 0), ("SET_B", False, 1)], (1, 0), {"Q": False, "Q_N": True})}
    for cell, (clk, rising, asyncs, both, outs) in want.items():
        c = {x.name: x for x in playback._read_cells(_holding(cell))}[cell]
        r = playback._flop_roles(c)
        assert (r.clock, r.rising, r.data) == (clk, rising, "D"), cell
        assert [(a.pin, a.active_high, a.value) for a in r.asyncs] == asyncs, cell
        assert r.both == both and dict(r.outputs) == outs, cell


@pytest.mark.parametrize("ff,why", [({"clocked_on": "CLK &"}, "clocked_on"), ({"next_state": "!D"}, "inverting"),
                                    ({"clocked_on": "CLK", "clear": None, "preset": None}, "neither clear nor preset")])
def test_unreadable_ff_group_is_refused(tmp_path, ff, why):
    base, inputs, outs = TOY["toy_rn"]
    attrs = {k: v for k, v in {**base, **ff}.items() if v is not None}
    p = tmp_path / "bad.lib"
    p.write_text("library (toy) {\n" + _toy_cell("bad", attrs, inputs, outs) + "}\n")
    cell = playback._read_cells(p)[0]
    with pytest.raises(PlaybackError, match=why):
        playback._flop_roles(cell)


def test_falling_clock_pulse_shapes(toy):
    """A clock clocked_on "!CKN": rise_constraint is the high pulse, the inactive level followed by the
    active falling edge (Q must end at the first state); fall_constraint the low, active pulse (Q must
    move)."""
    exp = _exp(toy, "toy_neg", "CKN", "CKN", "min_pulse_width")
    x, s = 0.3, 0.01
    run, kind, (pre, want) = playback._flop_constraint_run(exp, "r0", "rise_constraint", x, s, s)
    clk = run.waves["ckn"]
    t1 = 2.5 + HD.full(s, True)
    assert kind == "ends" and (pre, want) == (1, 0)
    assert _v(clk, 0.2) == 1.8 and _v(clk, 1.5) == 0.0          # inactive high, then the loading edge
    assert _v(clk, t1 + x / 2) == 1.8 and _v(clk, run.tstop) == 0.0   # high pulse, ended by the falling edge
    run, kind, (pre, want) = playback._flop_constraint_run(exp, "r1", "fall_constraint", x, s, s)
    clk = run.waves["ckn"]
    t1 = 2.0 + HD.full(s, True)
    assert (pre, want) == (0, 1)
    assert _v(clk, 1.5) == 1.8 and _v(clk, t1 + x / 2) == 0.0 and _v(clk, run.tstop) == 1.8
    assert _v(run.waves["din"], t1) == 1.8 and _v(run.waves["clr_b"], t1) == 1.8
    # a clock pulse is played loading 0 and loading 1: the flop holds the complement before it
    assert exp.captures == (0, 1)
    run, _, (pre, want) = playback._flop_constraint_run(exp, "r2", "fall_constraint", x, s, s, capture=0)
    assert (pre, want) == (1, 0)                                 # a preload pulse loads 1, D then 0
    assert _v(run.waves["ckn"], 0.75) == 0.0 and _v(run.waves["din"], 1.0) == 1.8
    assert _v(run.waves["din"], t1) == 0.0
    run, _, (pre, want) = playback._flop_constraint_run(exp, "r3", "rise_constraint", x, s, s, capture=1)
    assert (pre, want) == (0, 1) and _v(run.waves["din"], 0.5) == 0.0 and _v(run.waves["din"], 2.0) == 1.8
    assert _exp(toy, "toy_neg", "CLR_B", "CLR_B", "min_pulse_width").captures == (None,)


def test_falling_edge_setup_hold_recovery_removal_use_the_falling_edge(toy):
    for ttype, pin in (("setup_falling", "DIN"), ("hold_falling", "DIN"), ("recovery_falling", "CLR_B"),
                       ("removal_falling", "CLR_B")):
        exp = _exp(toy, "toy_neg", pin, "CKN", ttype)
        assert not exp.notes and exp.fs.rising is False
        run, kind, _ = playback._flop_constraint_run(exp, "r0", "rise_constraint", 0.1, 0.01, 0.01)
        assert _v(run.waves["ckn"], 0.0) == 1.8 and _v(run.waves["ckn"], run.tstop) == 0.0, ttype
    # labelled with the other edge: the runs use the labelled edge, and the label is a finding
    exp = _exp(toy, "toy_neg", "CLR_B", "CKN", "recovery_rising")
    assert exp.fs.rising is True and "captures on the falling edge" in exp.notes[0]


def test_preset_recovery_and_removal(toy):
    """SET_B recovery: SET_B asserted from 0 (Q = 1), D low, released x before the clock: Q must fall.
    Removal: Q must stay within RAIL_FRACTION of VDD of the high rail (its minimum is measured)."""
    exp = _exp(toy, "toy_set", "SET_B", "CLK", "recovery_rising")
    run, kind, (pre, want) = playback._flop_constraint_run(exp, "r0", "rise_constraint", 0.2, 0.01, 0.01)
    assert kind == "pushout" and (pre, want) == (1, 0)
    assert max(v for _, v in run.waves["d"].points) == 0.0
    assert _v(run.waves["set_b"], 0) == 0.0 and _v(run.waves["set_b"], run.tstop) == 1.8
    assert "fall=1" in run.meas["ckq"]
    exp = _exp(toy, "toy_set", "SET_B", "CLK", "removal_rising")
    run, kind, (pre, want) = playback._flop_constraint_run(exp, "r1", "rise_constraint", 0.2, 0.01, 0.01)
    assert kind == "stay" and (pre, want) == (1, 1) and "qmin" in run.meas and "qmax" not in run.meas
    with pytest.raises(ValueError, match="rising edge"):
        playback._flop_constraint_run(exp, "r2", "fall_constraint", 0.2, 0.01, 0.01)


def test_asynchronous_pulse_holds_the_when_levels(toy):
    x, s = 0.3, 0.01
    t1 = 2.5 + HD.full(s, True)
    exp = _exp(toy, "toy_both", "RESET_B", "RESET_B", "min_pulse_width", "!CLK&SET_B")
    run, kind, (pre, want) = playback._flop_constraint_run(exp, "r0", "fall_constraint", x, s, s)
    w = run.waves
    assert (kind, pre, want) == ("ends", 1, 0)
    assert (_v(w["clk"], t1), _v(w["set_b"], t1), _v(w["reset_b"], t1 + x / 2)) == (0.0, 1.8, 0.0)
    exp = _exp(toy, "toy_both", "SET_B", "SET_B", "min_pulse_width", "!CLK&!RESET_B")
    run, _, (pre, want) = playback._flop_constraint_run(exp, "r1", "fall_constraint", x, s, s)
    assert (pre, want) == (0, 1) and _v(run.waves["reset_b"], t1) == 0.0     # held asserted, as written
    for when, why in (("!CLK&RESET_B&!SET_B", "pulsed pin"), ("!CLK&FOO", "not an input"),
                      ("!CLK|SET_B", "not an input pin or its negation")):
        with pytest.raises(playback._NoDeck, match=why):
            _exp(toy, "toy_both", "SET_B", "SET_B", "min_pulse_width", when)
    with pytest.raises(ValueError, match="does not assert"):
        playback._flop_constraint_run(exp, "r2", "rise_constraint", x, s, s)


def test_non_seq_setup_and_hold_with_axes_swapped_are_one_event(toy):
    """Both asserted from 0 (Q = clear_preset_var1 = 1).  RESET_B non_seq_setup (related SET_B) and
    SET_B non_seq_hold (related RESET_B): RESET_B released first, Q must keep 1 (glitch bound); the
    runs are the same with index_1 and index_2 swapped.  RESET_B non_seq_hold and SET_B non_seq_setup:
    SET_B released first, Q must end low."""
    a, b, x = 0.01, 0.5, 0.15
    e1 = _exp(toy, "toy_both", "RESET_B", "SET_B", "non_seq_setup_rising")
    e2 = _exp(toy, "toy_both", "SET_B", "RESET_B", "non_seq_hold_rising")
    r1, k1, s1 = playback._flop_constraint_run(e1, "r0", "rise_constraint", x, a, b)
    r2, k2, s2 = playback._flop_constraint_run(e2, "r0", "rise_constraint", x, b, a)
    assert (k1, s1) == (k2, s2) == ("stay", (1, 1))
    assert r1.waves.keys() == r2.waves.keys()
    for n in r1.waves:
        np.testing.assert_allclose(r1.waves[n].points, r2.waves[n].points, rtol=0, atol=1e-12)
    assert r1.tstop == pytest.approx(r2.tstop, abs=1e-12)
    assert r1.meas == r2.meas and "qmin" in r1.meas
    t_set = _v(r1.waves["set_b"], 10.0)
    assert t_set == 1.8 and _v(r1.waves["d"], 5.0) == 0.0 and _v(r1.waves["clk"], 5.0) == 0.0
    # RESET_B crosses 50 % x before SET_B
    cross = {n: r1.waves[n].points[1][0] + HD.full(s_, True) / 2 for n, s_ in (("set_b", a), ("reset_b", b))}
    assert cross["set_b"] - cross["reset_b"] == pytest.approx(x)
    for pin, rel, ttype in (("RESET_B", "SET_B", "non_seq_hold_rising"), ("SET_B", "RESET_B", "non_seq_setup_rising")):
        run, kind, st = playback._flop_constraint_run(_exp(toy, "toy_both", pin, rel, ttype), "r1",
                                                      "rise_constraint", x, a, b)
        assert (kind, st) == ("ends", (1, 0)) and "end" in run.meas, (pin, ttype)
    with pytest.raises(ValueError, match="rising edge"):
        playback._flop_constraint_run(e1, "r2", "fall_constraint", x, a, b)
    # the named edge must be the related pin's release
    assert _exp(toy, "toy_both", "RESET_B", "SET_B", "non_seq_setup_falling").notes
    # clear_preset_var1 L: with both asserted Q = 0, and releasing the preset first keeps it
    e = _exp(toy, "toy_high", "PRE_B", "RST", "non_seq_setup_falling")
    assert not e.notes
    run, kind, st = playback._flop_constraint_run(e, "r3", "rise_constraint", x, a, b)
    assert (kind, st) == ("stay", (0, 0)) and "qmax" in run.meas


def _vals(values: dict):
    def f(rid, name):
        if values.get(name) is None:
            raise playback._Missing(f"run {rid} {name}: no value")
        return values[name]
    return f


def test_constraint_criteria_just_past_each_limit():
    """judge_constraint_run at 1e-6 relative either side of each bound: stay (glitch) high and low,
    ends high and low, pushout; Q off its rail before the tested edge and a missing reference are
    no verdict (an exception), never a pass."""
    vdd, eps = 1.8, 1e-6
    run = playback.Run("r0", {}, 0.0, 1.0)
    hi, lo = (1 - playback.RAIL_FRACTION) * vdd, playback.RAIL_FRACTION * vdd
    j = playback.judge_constraint_run
    assert j(_vals({"pre": vdd, "qmin": hi * (1 + eps)}), (run, "stay", (1, 1)), None, vdd)[0] is True
    assert j(_vals({"pre": vdd, "qmin": hi * (1 - eps)}), (run, "stay", (1, 1)), None, vdd)[0] is False
    assert j(_vals({"pre": 0.0, "qmax": lo * (1 - eps)}), (run, "stay", (0, 0)), None, vdd)[0] is True
    assert j(_vals({"pre": 0.0, "qmax": lo * (1 + eps)}), (run, "stay", (0, 0)), None, vdd)[0] is False
    assert j(_vals({"pre": vdd, "end": lo * (1 - eps)}), (run, "ends", (1, 0)), None, vdd)[0] is True
    assert j(_vals({"pre": vdd, "end": lo * (1 + eps)}), (run, "ends", (1, 0)), None, vdd)[0] is False
    assert j(_vals({"pre": 0.0, "end": hi * (1 + eps)}), (run, "ends", (0, 1)), None, vdd)[0] is True
    assert j(_vals({"pre": 0.0, "end": hi * (1 - eps)}), (run, "ends", (0, 1)), None, vdd)[0] is False
    ref = 0.3
    lim = (1 + playback.PUSHOUT_FRACTION) * ref
    ok = _vals({"pre": 0.0, "end": vdd, "ckq": lim * (1 - eps) * 1e-9})
    bad = _vals({"pre": 0.0, "end": vdd, "ckq": lim * (1 + eps) * 1e-9})
    assert j(ok, (run, "pushout", (0, 1)), ref, vdd)[0] is True
    assert j(bad, (run, "pushout", (0, 1)), ref, vdd)[0] is False
    with pytest.raises(playback._Missing, match="no reference"):
        j(ok, (run, "pushout", (0, 1)), None, vdd)
    assert j(_vals({"pre": 0.0, "end": 0.0}), (run, "pushout", (0, 1)), None, vdd) == (False, "Q ends at 0.000 V")
    for pre in (hi * (1 - eps), lo * (1 + eps)):
        with pytest.raises(playback._Missing, match="before the tested edge"):
            j(_vals({"pre": pre, "qmin": vdd}), (run, "stay", (1, 1)), None, vdd)
        with pytest.raises(playback._Missing, match="before the tested edge"):
            j(_vals({"pre": pre, "qmax": 0.0}), (run, "stay", (0, 0)), None, vdd)
    with pytest.raises(playback._Missing, match="qmin"):
        j(_vals({"pre": vdd}), (run, "stay", (1, 1)), None, vdd)


def test_measured_sense_just_past_the_rails():
    vdd, eps = 1.8, 1e-6
    hi, lo = (1 - playback.RAIL_FRACTION) * vdd, playback.RAIL_FRACTION * vdd
    ms = playback.measured_sense
    assert ms(lo * (1 - eps), hi * (1 + eps), False, vdd) == "negative_unate"     # pin falls, output rises
    assert ms(lo * (1 - eps), hi * (1 + eps), True, vdd) == "positive_unate"
    assert ms(hi * (1 + eps), lo * (1 - eps), True, vdd) == "negative_unate"
    assert ms(hi * (1 + eps), lo * (1 - eps), False, vdd) == "positive_unate"
    assert ms(lo * (1 + eps), hi * (1 + eps), False, vdd) is None
    assert ms(lo * (1 - eps), hi * (1 - eps), False, vdd) is None
    assert ms(hi * (1 + eps), hi * (1 + eps), False, vdd) is None


def _ctx_of(lib: Path):
    h = playback.kit.read_header(lib)
    u = playback.LibUnits.of(h)
    return playback._Ctx(lib=lib, th=playback._thresholds(h, u), points={}, units=u, templates=h.templates)


def test_clear_and_preset_stimuli_follow_the_function():
    """dfbbp_1: Q preset (SET_B) cell_rise from SET_B falling with RESET_B released; its cell_fall from
    SET_B rising while RESET_B is held low; Q_N clear (SET_B) the same two stimuli for cell_fall and
    cell_rise; Q_N preset (RESET_B) from RESET_B falling.  dfstp_4 Q preset: SET_B falling."""
    cases = [(DFBBP, "Q", "SET_B", {"dr": ("set_b", "fall", "reset_b", "released"),
                                    "df": ("set_b", "rise", "reset_b", "low")}),
             (DFBBP, "Q_N", "SET_B", {"df": ("set_b", "fall", "reset_b", "released"),
                                      "dr": ("set_b", "rise", "reset_b", "low")}),
             (DFBBP, "Q_N", "RESET_B", {"dr": ("reset_b", "fall", "set_b", "released")}),
             (DFSTP, "Q", "SET_B", {"dr": ("set_b", "fall", None, None)})]
    lib = UNGATED
    for cell, out, rel, want in cases:
        c = {x.name: x for x in playback._read_cells(lib)}[cell]
        roles = playback._flop_roles(c)
        arc = [a for a in c.arcs if a.pin == out and a.related_pin == rel][0]
        es = [e for e in c.entries if e.pin == out and e.related_pin == rel]
        runs, _ = playback._flop_async_arc(_ctx_of(lib), roles, arc, playback._Ids(), es)
        seen = {}
        for run in runs[:len(want)]:                       # the runs of the first point
            d = "dr" if "dr" in run.meas else "df"
            assert not {"dr", "df"} <= set(run.meas), run.meas
            pin, other = run.waves[want[d][0]], run.waves[want[d][2]] if want[d][2] else None
            t = run.tstop - 0.5
            edge = "fall" if _v(pin, t) < _v(pin, 1.0) else "rise"
            held = None if other is None else ("low" if max(v for _, v in other.points) == 0.0 else
                                               "released" if _v(other, 1.0) == 1.8 and _v(other, t) == 1.8 else "?")
            seen[d] = (want[d][0], edge, want[d][2], held)
            assert _v(run.waves["clk"], t) == 0.0
        assert seen == want, (cell, out, rel, seen)
        assert all(r.loads and list(r.loads.values())[0] > 0 for r in runs)


def _one(lib, cell, fn):
    """A copy of `lib` with fn applied to cell's group."""
    def edit(l):
        fn(_cell_group(l, cell))
    return edit


@pytest.mark.parametrize("name,edit,sel,why", [
    ("clocked_on", lambda c: c.groups[[g.group_name for g in c.groups].index("ff")].__setitem__(
        "clocked_on", EscapedString("CLK &")), (DFBBP,), "clocked_on"),
    ("function", lambda c: [g for g in c.groups if g.group_name == "pin" and str(g.args[0]).strip('"') == "Q_N"][0]
     .__setitem__("function", EscapedString("IQ_X")), (DFBBP,), "neither"),
    ("var1", lambda c: c.groups[[g.group_name for g in c.groups].index("ff")].__setitem__(
        "clear_preset_var1", EscapedString("X")), (DFBBP, "RESET_B", "SET_B"), "clear_preset_var1"),
    ("when", lambda c: [t for g in c.groups if g.group_name == "pin" and str(g.args[0]).strip('"') == "SET_B"
                        for t in g.groups if t.group_name == "timing"
                        and str(t.get_attributes("timing_type")[0]).strip('"') == "min_pulse_width"][0]
     .__setitem__("when", EscapedString("!CLK&RESET_X")), (DFBBP, "SET_B", "SET_B"), "not an input"),
])
def test_garbled_flop_input_fails_the_entries(tmp_path, name, edit, sel, why):
    """A written ff group, function or when the decks cannot read fails every entry it concerns, as
    results naming the reason (no ngspice run, no exception)."""
    src = _holding(*sel)
    bad = _edited(tmp_path, f"{name}.lib", _one(src, DFBBP, edit), src)
    res = playback.playback(bad, {DFBBP: tmp_path / "unused.spice"}, tmp_path / "w", only=[sel])
    assert res and not any(r["ok"] for r in res)
    assert all(why in r["detail"] for r in res), [r["detail"] for r in res]
    with pytest.raises(PlaybackError, match=why):
        playback.check(res)


# ------------------------------------------------------------------------------------------------
# flip-flops: planted label errors must fail on that arc, by value


@pytest.mark.slow
def test_preset_written_positive_unate_fails_by_value(netlists, tmp_path):
    """dfstp_4 Q preset (SET_B) written positive_unate: SET_B falling makes Q rise, so every entry of
    the arc fails with the measured sense, Q's levels and the measured delay."""
    src = _holding(DFSTP, "Q", "SET_B", "preset")

    def edit(lib):
        t = _timing(lib, DFSTP, "Q", "SET_B", "preset")
        assert t.get_attributes("timing_sense") == ["negative_unate"]
        t["timing_sense"] = "positive_unate"

    bad = _edited(tmp_path, "sense.lib", edit, src)
    res = playback.playback(bad, netlists, tmp_path / "w", only=[(DFSTP, "Q", "SET_B")])
    assert res and not any(r["ok"] for r in res)
    for r in res:
        assert r["measured_sense"] == "negative_unate" and isinstance(r["measured"], float), r
        assert r["output_levels"]["before"] < 0.2 and r["output_levels"]["after"] > 1.6, r
        assert "timing_sense positive_unate, measured negative_unate" in r["detail"]
        assert "ngspice" not in r["detail"]
    with pytest.raises(PlaybackError, match="preset"):
        playback.check(res)


@pytest.mark.slow
@pytest.mark.parametrize("ttype", ["recovery_falling", "removal_falling", "setup_falling"])
def test_falling_edge_constraint_labelled_rising_fails(netlists, tmp_path, ttype):
    """dfrtn_1's falling-edge constraint written as *_rising: the runs use the rising edge the label
    names, and the entry fails with its values (recovery: the run at written + margin does not pass,
    Q stays cleared); the disagreement with clocked_on is reported too."""
    pin = "D" if ttype.startswith("setup") else "RESET_B"
    src = _holding(DFRTN, pin, "CLK_N", ttype)
    label = ttype.replace("falling", "rising")

    def edit(lib):
        _timing(lib, DFRTN, pin, "CLK_N", ttype)["timing_type"] = label

    bad = _edited(tmp_path, "edge.lib", edit, src)
    res = playback.playback(bad, netlists, tmp_path / "w", only=[(DFRTN, pin, "CLK_N", label)])
    assert res and not any(r["ok"] for r in res)
    for r in res:
        assert r["pass_at_plus"] is not None and r["values"]["plus"], r
        assert "captures on the falling edge of CLK_N" in r["detail"], r["detail"]
        if ttype == "recovery_falling":
            assert r["pass_at_plus"] is False and "Q ends at" in r["values"]["plus"], r
    with pytest.raises(PlaybackError, match=label):
        playback.check(res)


@pytest.mark.slow
def test_q_and_q_n_tables_swapped_fail(netlists, tmp_path):
    """dfbbp_1: the tables of Q's and Q_N's CLK rising_edge groups exchanged.  Played at the point where
    the two cell_rise tables differ most (read from the file, required to exceed 3 times the two
    tolerances), both arcs fail there on measured delays more than twice their tolerance off."""
    src = _holding(DFBBP, "Q_N", "CLK", "rising_edge")
    a = np.asarray(playback.kit.read_written_table(src, DFBBP, "Q", "CLK", "rising_edge", "cell_rise").values, float)
    b = np.asarray(playback.kit.read_written_table(src, DFBBP, "Q_N", "CLK", "rising_edge", "cell_rise").values, float)
    tol = np.vectorize(playback.delay_tolerance)
    gap = np.abs(a - b) / (tol(a) + tol(b))
    pt = tuple(int(i) for i in np.unravel_index(np.argmax(gap), gap.shape))
    assert gap[pt] > 3, gap[pt]

    def edit(lib):
        q, qn = _timing(lib, DFBBP, "Q", "CLK", "rising_edge"), _timing(lib, DFBBP, "Q_N", "CLK", "rising_edge")
        q.groups, qn.groups = list(qn.groups), list(q.groups)

    bad = _edited(tmp_path, "swap.lib", edit, src)
    res = playback.playback(bad, netlists, tmp_path / "w", points={"delay": [pt]},
                            only=[(DFBBP, "Q", "CLK", "rising_edge"), (DFBBP, "Q_N", "CLK", "rising_edge")])
    for out in ("Q", "Q_N"):
        hit = [r for r in res if r["pin"] == out and r["table"] == "cell_rise"]
        assert len(hit) == 1 and not hit[0]["ok"] and "off by" in hit[0]["detail"], hit
        assert abs(hit[0]["measured"] - hit[0]["written"]) > 2 * hit[0]["tolerance"], hit
    with pytest.raises(PlaybackError, match="Q_N"):
        playback.check(res)


@pytest.mark.slow
@pytest.mark.parametrize("cell,pin,rel,ttype", [(DFRTN, "Q", "CLK_N", "falling_edge"),
                                                (DFBBP, "Q", "SET_B", "preset"),
                                                (DFBBP, "Q_N", "SET_B", "clear")])
def test_rise_and_fall_swapped_on_flop_arcs_fail(netlists, tmp_path, cell, pin, rel, ttype):
    """cell_rise and cell_fall exchanged on an arc with both (for the preset / clear arcs of dfbbp_1
    one comes from the asserting edge, the other from the release with the other pin held): played at
    the point where they differ most (read from the file, more than 3 times the two tolerances), both
    fail there on measured delays."""
    src = _holding(cell, pin, rel, ttype)
    a = np.asarray(playback.kit.read_written_table(src, cell, pin, rel, ttype, "cell_rise").values, float)
    b = np.asarray(playback.kit.read_written_table(src, cell, pin, rel, ttype, "cell_fall").values, float)
    tol = np.vectorize(playback.delay_tolerance)
    gap = np.abs(a - b) / (tol(a) + tol(b))
    pt = tuple(int(i) for i in np.unravel_index(np.argmax(gap), gap.shape))
    assert gap[pt] > 3, gap[pt]

    def edit(lib):
        t = _timing(lib, cell, pin, rel, ttype)
        rise, fall = _table_group(t, "cell_rise"), _table_group(t, "cell_fall")
        x, y = rise.get_array("values"), fall.get_array("values")
        rise.set_array("values", y)
        fall.set_array("values", x)

    bad = _edited(tmp_path, "rf.lib", edit, src)
    res = playback.playback(bad, netlists, tmp_path / "w", points={"delay": [pt]}, only=[(cell, pin, rel, ttype)])
    for table in ("cell_rise", "cell_fall"):
        hit = _results_for(res, cell, pin, rel, ttype, table)
        assert len(hit) == 1 and not hit[0]["ok"] and "off by" in hit[0]["detail"], hit
    with pytest.raises(PlaybackError, match="cell_rise"):
        playback.check(res)


@pytest.mark.slow
def test_timing_type_that_contradicts_the_function_fails(netlists, tmp_path):
    """dfbbp_1 Q_N's RESET_B arc written as clear: asserting RESET_B drives Q_N high (a preset arc).
    Every entry fails, with its measured delay and the levels Q_N moved between."""
    src = _holding(DFBBP, "Q_N", "RESET_B", "preset")

    def edit(lib):
        _timing(lib, DFBBP, "Q_N", "RESET_B", "preset")["timing_type"] = "clear"

    bad = _edited(tmp_path, "type.lib", edit, src)
    res = playback.playback(bad, netlists, tmp_path / "w", only=[(DFBBP, "Q_N", "RESET_B")])
    assert res and not any(r["ok"] for r in res)
    for r in res:
        assert isinstance(r["measured"], float) and r["output_levels"]["after"] > 1.6, r
        assert "drives Q_N high, a preset arc" in r["detail"], r["detail"]


@pytest.mark.slow
def test_pulse_width_with_the_other_pin_asserted_fails_by_value(netlists, tmp_path):
    """dfbbp_1 RESET_B's pulse width with a when holding SET_B asserted: the decks hold the when's
    levels, the preset keeps Q high through the pulse and the entry fails on Q's end level."""
    src = _holding(DFBBP, "RESET_B", "RESET_B", "min_pulse_width")

    def edit(lib):
        t = _timing(lib, DFBBP, "RESET_B", "RESET_B", "min_pulse_width")
        assert str(t.get_attributes("when")[0]).strip('"') == "!CLK&SET_B"
        t["when"] = EscapedString("!CLK&!SET_B")

    bad = _edited(tmp_path, "when.lib", edit, src)
    res = playback.playback(bad, netlists, tmp_path / "w", only=[(DFBBP, "RESET_B", "RESET_B")])
    assert res and not any(r["ok"] for r in res)
    for r in res:
        assert r["pass_at_plus"] is False and "Q ends at 1." in r["values"]["plus"], r


# Constraints of the new flops, moved by two margins each way: each new kind of run and criterion once
# (SET_B's non_seq arcs of dfbbp_1 are RESET_B's events with the axes swapped).
MOVED = [(DFBBP, "RESET_B", "SET_B", "non_seq_setup_rising", "rise_constraint"),     # glitch bound
         (DFBBP, "RESET_B", "SET_B", "non_seq_hold_rising", "rise_constraint"),      # Q must move
         (DFSTP, "SET_B", "CLK", "removal_rising", "rise_constraint"),               # Q stays high
         (DFSTP, "SET_B", "CLK", "recovery_rising", "rise_constraint"),              # Q falls, pushout
         (DFRTN, "D", "CLK_N", "setup_falling", "fall_constraint"),
         (DFRTN, "D", "CLK_N", "hold_falling", "rise_constraint"),
         (DFRTN, "RESET_B", "CLK_N", "removal_falling", "rise_constraint"),
         (DFRTN, "CLK_N", "CLK_N", "min_pulse_width", "rise_constraint"),            # inactive pulse
         (DFSTP, "SET_B", "SET_B", "min_pulse_width", "fall_constraint")]            # preset pulse


@pytest.mark.slow
@pytest.mark.parametrize("cell,pin,rel,ttype,table", MOVED, ids=[f"{m[0][16:]}-{m[1]}-{m[3]}-{m[4][:4]}" for m in MOVED])
def test_flop_constraint_moved_by_two_margins_fails(real, netlists, tmp_path, cell, pin, rel, ttype, table):
    """At the first played point: as written it passes (the written library's result, else a playback
    of libs/ungated); moved up by two margins it passes at written - margin, moved down by two margins
    it fails at written + margin."""
    src = _holding(cell, pin, rel, ttype)
    kind = "pulse_width" if ttype == "min_pulse_width" else "constraint"
    pt = playback.DEFAULT_POINTS[kind][0]
    sel = [(cell, pin, rel, ttype, None, table)] if ttype != "min_pulse_width" else [(cell, pin, rel, ttype)]
    pts = {kind: [pt]}
    results = real[0] if src == LIB else playback.playback(src, netlists, tmp_path / "w0", points=pts, only=sel)
    base = [r for r in results if r["entry"][:4] == (cell, pin, rel, ttype) and r["table"] == table
            and r["index"] == pt]
    assert len(base) == 1 and base[0]["ok"], base
    for direction in (+1, -1):
        def edit(lib):
            g = _table_group(_timing(lib, cell, pin, rel, ttype), table)
            v = g.get_array("values")
            v[pt] += direction * 2 * base[0]["margin"]
            g.set_array("values", v)

        bad = _edited(tmp_path, f"moved{direction}.lib", edit, src)
        res = [r for r in playback.playback(bad, netlists, tmp_path / f"w{direction}", points=pts, only=sel)
               if r["table"] == table]
        assert len(res) == 1 and not res[0]["ok"], res
        if direction > 0:
            assert res[0]["pass_at_minus"] is True, res      # the true boundary is now below written - margin
        else:
            assert res[0]["pass_at_plus"] is False, res      # ... or above written + margin


# ------------------------------------------------------------------------------------------------
# the playback of each cell the written library does not hold: a listed miss


@pytest.mark.parametrize("cell", CELLS, ids=[c[16:] for c in CELLS])
def test_playback_of_each_cell_left_out_is_a_listed_miss(cell):
    """A cell the written library does not hold (its committed cell names) cannot be played back there: its
    UNMET.md row says it is left out of the written library whole and that its entries are played back
    from libs/ungated, beside the cell's own row; libs/ungated holds its entries.  A cell the written
    library holds has no such row."""
    unmet = {}
    for ln in (ROOT / "UNMET.md").read_text().splitlines():
        m = re.fullmatch(r"\| (.+) \| (.+) \|", ln)
        if m:
            unmet[m.group(1)] = m.group(2)
    row = playback_row(cell)
    if _written_holds(cell):
        assert row not in unmet, f"a stale UNMET.md row: {row}"
        return
    assert row in unmet, f"{cell} is not in the written library and UNMET.md does not list its playback"
    why = unmet[row]
    assert why.startswith("cannot run") and "left out of the written library whole" in why, why
    assert cell.removeprefix("sky130_fd_sc_hd__") in why and "libs/ungated" in why, why
    assert f"cell {cell} left out of the written library (tt_025C_1v80)" in unmet
    assert any(e[0] == cell for e in playback.written_entry_types(UNGATED)), f"{cell}: not in libs/ungated"
