"""The sign-off checks and the playback on the dense reference library of dfrtp_1 (spec/tt_dense.toml).

The library holds the whole cell sky130_fd_sc_hd__dfrtp_1: its setup, hold, recovery and removal tables
on a 7x7 grid under lu_table_template vio_7_7_1, its min_pulse_width tables on 13 points under
constraint_13_0_1, its delay and clear tables on the kit's del_1_7_7; the kit's vio_3_3_1 and
constraint_3_0_1 are not in the file.  Two files are checked, both written by the main job from that spec:
libs/heldreset_tables__tt_025C_1v80_dense.lib (the reference tables: a spec with reference grids writes
every measured table, those whose (cell, class) missed the kit gate too, and says so in the header comment;
not a library to time designs with) and libs/ungated/heldreset_tables__tt_025C_1v80_dense.lib (every
measured table); the run summary reports/tt_025C_1v80_dense.json says "reference_tables": true and lists
the misses, which stand on UNMET.md as kept in the reference tables; signoff.read_left_out of it lists only
tables that could not be measured.  A missing file fails the tests that read it.

- OpenSTA reads each library with no warning or error and report_lib_cell lists exactly the arcs that
  signoff.expected_arcs derives from the kit cell's own groups, less what signoff.read_left_out of the
  summary lists (for reference tables, only a table that could not be measured); Yosys reads each library
  with no warning.
- counter4 (tests/cases/counter4.v, the design whose flop is dfrtp_1) does not map onto the dense
  library, and no mapped design is timed on it.  The library holds one cell, a flop;
  scripts/map_counter.ys (signoff.yosys_map, the sign-off's only mapping) hands the library to ABC for
  the combinational logic, and ABC refuses a library without a combinational cell: counter4's
  incrementer stops the mapping with "Library with only 0 cell classes cannot be used."
  (test_counter4_does_not_map_onto_the_one_flop_library).  Mapping and timing onto the dense library
  together with another library's combinational cells is not something signoff.yosys_map or
  tcl/time_counter.tcl do: each reads one Liberty file.
- The recovery and removal checks are timed instead on a structural netlist written here (four dfrtp_1 in
  a shift chain, RESET_B of each driven by the input port rst_n, no other cell), with the SDC of
  signoff.write_sdc from the dense spec's [sta] section, by signoff.sta_time_async, and compared with the
  project's own bilinear look-up of the written 7x7 table by signoff.check_async_slack (1e-4 ns).  On the
  reference library a check whose table read_left_out lists (not measured) must give OpenSTA no path at all.
- Playback (playback.py, ngspice .meas decks; marked slow) of a fixed sample: one point of each 7x7
  constraint table at index (3, 4) and one point of each 13-point pulse-width table at index 3, slews
  that are not on the kit's grids (0.01, 0.5, 1.5 ns); each entry from the reference library where it
  holds it, else from the ungated one; dfrtp_1 extracted from the kit's layout (layout.extract_all, with the
  stress parameters as the spec says).  Playback reads the library's header with the templates the file
  defines (playback.read_lib_header): kit.read_header's default templates are the kit's and fail here.
- Broken copies, in tmp_path: a truncated or garbled dense library fails OpenSTA's read check; a copy with
  one 7x7 table's index_2 cut to 6 values fails OpenSTA's read check and the project's table reader.
"""
from __future__ import annotations

import json
import os
import re
from pathlib import Path

import numpy as np
import pytest

from heldreset_tables import kit, layout, playback, signoff, spec as spec_mod
from heldreset_tables.signoff import SignoffError

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DENSE = spec_mod.load(REPO / "spec" / "tt_dense.toml", check_kit=False, tools=())
KIT = DENSE.kit_liberty
DFF = signoff.DFF
REFERENCE = DENSE.liberty_out
UNGATED = REFERENCE.parent / "ungated" / REFERENCE.name
SUMMARY = DENSE.reports / f"{DENSE.output_name}.json"
LIBS = {"reference": REFERENCE, "ungated": UNGATED}
TOL = signoff.TOLERANCE_NS

CONSTRAINT_KINDS = ("setup", "hold", "recovery", "removal")
DENSE_TEMPLATES = {"constraint": "vio_7_7_1", "pulse_width": "constraint_13_0_1", "delay": "del_1_7_7"}
KIT_ONLY_TEMPLATES = ("vio_3_3_1", "constraint_3_0_1")


def library(which: str) -> Path:
    p = LIBS[which]
    assert p.is_file(), f"dense library {p.relative_to(REPO)} not found: the run of spec/tt_dense.toml writes it"
    return p


def left_out() -> signoff.LeftOut:
    assert SUMMARY.is_file(), f"dense run summary {SUMMARY.relative_to(REPO)} not found"
    return signoff.read_left_out(SUMMARY)


def cells_of(which: str) -> list:
    gone = left_out().cells if which == "reference" else frozenset()
    return [(c.name, c.arcs) for c in DENSE.cells if c.name not in gone]


def write(tmp_path: Path, name: str, text: str) -> Path:
    p = tmp_path / name
    p.write_text(text)
    return p


# ------------------------------------------------------------------------------------------------
# Liberty text: the span of a group, a timing group's table


def group_span(text: str, header: str, lo: int = 0, hi: int | None = None) -> tuple[int, int]:
    """(start of the line of the first group whose header is `header` in text[lo:hi], index after its
    closing brace's line)."""
    hi = len(text) if hi is None else hi
    i = text.index(header, lo, hi)
    start = text.rindex("\n", 0, i) + 1
    depth = 0
    for k in range(text.index("{", i), hi):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return start, text.index("\n", k) + 1
    raise AssertionError(f"unbalanced group {header}")


def table_span(text: str, pin: str, timing_type: str, table: str) -> tuple[int, int]:
    """The span of one table group of dfrtp_1's pin, in the timing group of that timing_type."""
    c0, c1 = group_span(text, f'cell ("{DFF}")')
    p0, p1 = group_span(text, f'pin ("{pin}")', c0, c1)
    k = p0
    while True:
        t0, t1 = group_span(text, "timing () {", text.index("timing () {", k, p1), p1)
        if f"timing_type : {timing_type};" in text[t0:t1]:
            return group_span(text, f"{table} (", t0, t1)
        k = t1


def edit_table(text: str, pin: str, timing_type: str, table: str, fn) -> str:
    a, b = table_span(text, pin, timing_type, table)
    new = fn(text[a:b])
    assert new != text[a:b], "the edit changed nothing"
    return text[:a] + new + text[b:]


# ------------------------------------------------------------------------------------------------
# the files: the dense reference library and its run summary


@pytest.mark.parametrize("which", LIBS)
def test_the_files_are_the_dense_reference_library(which):
    """The header holds exactly the templates its tables use, none of the kit's constraint templates;
    every constraint table of dfrtp_1 is on the spec's 7x7 reference grid under vio_7_7_1, every pulse
    width on the 13-point grid under constraint_13_0_1, every delay table on the kit table's own grid
    under del_1_7_7."""
    lib = library(which)
    header = playback.read_lib_header(lib)
    used = set()
    for key in playback.written_entry_types(lib):
        cell, pin, rel, ttype, when, table = key
        if ttype is None:
            continue
        assert cell == DFF, key
        t = kit.read_written_table_si(lib, cell, pin, rel, ttype, table, when)
        used.add(t.template)
        kind = ttype.split("_")[0]
        if kind in CONSTRAINT_KINDS or ttype == "min_pulse_width":
            g = DENSE.reference_grids[kind if kind in CONSTRAINT_KINDS else "min_pulse_width"]
            assert t.template == g["template"], key
            assert np.allclose(t.index_1, g["index_1"], rtol=1e-6, atol=0), key
            if g["index_2"] is None:
                assert t.index_2 is None and len(t.index_1) == 13, key
            else:
                assert np.allclose(t.index_2, g["index_2"], rtol=1e-6, atol=0) and t.values.shape == (7, 7), key
        else:
            k = kit.kit_table_si(KIT, cell, pin, rel, ttype, table)
            assert t.template == k.template == DENSE_TEMPLATES["delay"], key
            assert np.allclose(t.index_1, k.index_1, rtol=1e-6, atol=0), key
            assert np.allclose(t.index_2, k.index_2, rtol=1e-6, atol=0), key
    assert set(header.templates) == used
    assert not used & set(KIT_ONLY_TEMPLATES)
    if which == "ungated":
        assert used == set(DENSE_TEMPLATES.values())


def test_the_summary_is_the_dense_runs_and_the_reference_library_is_the_ungated_one():
    """The summary names the dense spec and both dense files and says the spec writes reference tables; the
    reference library's entry types are the ungated one's less the tables, pin capacitances and cells
    read_left_out lists (for reference tables: only what could not be measured), and every table the
    reference library holds has the ungated one's values."""
    data = json.loads(SUMMARY.read_text()) if SUMMARY.is_file() else None
    assert data is not None, f"dense run summary {SUMMARY} not found"
    assert data["spec"] == "tt_dense.toml"
    assert data["liberty"] == str(REFERENCE.relative_to(REPO))
    assert data["ungated_liberty"] == str(UNGATED.relative_to(REPO))
    assert data["reference_tables"] is True
    lo = left_out()
    ref = set(playback.written_entry_types(library("reference")))
    ungated = set(playback.written_entry_types(library("ungated")))

    def dropped(e):
        cell, pin, rel, ttype, when, table = e
        if cell in lo.cells:
            return True
        if ttype is None:
            return (cell, pin, table) in lo.caps
        return (cell, pin, rel, ttype, table) in lo.tables

    assert ref == {e for e in ungated if not dropped(e)}
    for cell, pin, rel, ttype, when, table in sorted(ref, key=str):
        if ttype is None:
            continue
        a = kit.read_written_table(library("reference"), cell, pin, rel, ttype, table, when)
        b = kit.read_written_table(library("ungated"), cell, pin, rel, ttype, table, when)
        assert a.template == b.template and a.index_1 == b.index_1 and a.index_2 == b.index_2
        assert np.array_equal(a.values, b.values), (pin, rel, ttype, table)


def _comment(lib: Path) -> str:
    """The library's header comment (the text before its library group), on one line."""
    text = lib.read_text()
    return " ".join(text[:text.index("library (")].split())


def _as_gated(data: dict, tmp_path: Path) -> signoff.LeftOut:
    """read_left_out of a copy of the summary without reference_tables: every miss, as a gated library
    would leave it out."""
    p = write(tmp_path, "as_gated.json", json.dumps({k: v for k, v in data.items() if k != "reference_tables"}))
    return signoff.read_left_out(p)


def test_the_reference_tables_keep_every_measured_table_and_say_so(tmp_path):
    """Both dense files say in their header comment that they are not for timing designs, the reference
    library that it holds every measured table, those whose kit comparison missed too; every table the
    summary lists as a miss is in the reference library (and on UNMET.md as kept), and no cell is left out;
    read_left_out lists nothing the run measured."""
    data = json.loads(SUMMARY.read_text())
    head = _comment(library("reference"))
    assert "REFERENCE TABLES, NOT FOR TIMING DESIGNS" in head, head
    assert "Every measured table, those whose kit comparison missed too" in head, head
    assert "NOT FOR TIMING DESIGNS" in _comment(library("ungated"))
    assert data["cells_left_out"] == [] and data["cells_left_out_why"] == {}
    assert data["cells_written"] == [c.name for c in DENSE.cells]
    lo = left_out()
    assert not lo.cells
    measured_misses = [m for m in data["misses"] if not m["reason"].startswith("not measured")]
    assert measured_misses, "the committed dense run lists no miss: this test checks nothing kept"
    missed = _as_gated({**data, "misses": measured_misses}, tmp_path)
    assert missed.tables and not missed.tables & lo.tables
    ref = set(playback.written_entry_types(library("reference")))
    held = {(c, p, r, tt, tab) for c, p, r, tt, _, tab in ref}
    assert missed.tables <= held, sorted(missed.tables - held)
    unmet = (REPO / "UNMET.md").read_text()
    for m in measured_misses:
        assert f"| arc {m['item']} ({DENSE.output_name}) | misses, kept in the reference tables: " in unmet, m


def test_read_left_out_of_reference_tables_lists_only_what_was_not_measured(tmp_path):
    """The committed dense summary with one extra miss: with reference_tables true, a table not measured
    is listed and a table that missed the kit gate is not; without reference_tables (a gated library's
    summary) both are; reference_tables false reads as a gated one."""
    data = json.loads(SUMMARY.read_text())
    extra = [{"item": f"{DFF} CLK->D hold_rising fall_constraint", "reason": "not measured: a planted failed point"},
             {"item": f"{DFF} CLK->D setup_rising rise_constraint", "reason": "class setup misses the kit gate"}]
    not_measured = (DFF, "D", "CLK", "hold_rising", "fall_constraint")
    missed = (DFF, "D", "CLK", "setup_rising", "rise_constraint")
    for flag, want in ((True, {not_measured}), (False, {not_measured, missed}), (None, {not_measured, missed})):
        s = {k: v for k, v in data.items() if k != "reference_tables"}
        if flag is not None:
            s["reference_tables"] = flag
        s["misses"] = extra
        p = write(tmp_path, f"s_{flag}.json", json.dumps(s))
        assert signoff.read_left_out(p).tables == frozenset(want), flag
    garbled = {**data, "reference_tables": True,
               "misses": [{"item": "nothing in a known form", "reason": "not measured"}]}
    with pytest.raises(SignoffError, match="not in a known form"):
        signoff.read_left_out(write(tmp_path, "g.json", json.dumps(garbled)))


# ------------------------------------------------------------------------------------------------
# OpenSTA and Yosys read the dense libraries


@pytest.mark.parametrize("which", LIBS)
def test_sta_reads_clean_and_arcs_are_exact(which, tmp_path):
    lib = library(which)
    got = signoff.sta_read(lib, workdir=tmp_path)
    want = signoff.expected_arcs(cells_of(which), KIT, left_out=left_out() if which == "reference" else None)
    assert set(want) == set(got) == {DFF}
    signoff.compare_arcs(got, want)
    if which == "ungated":
        assert {a.role for a in got[DFF]} == {"Reg Clk to Q", "Reg Set/Clr", "setup", "hold", "recovery",
                                               "removal", "width"}
        assert len(got[DFF]) == 8


@pytest.mark.parametrize("which", LIBS)
def test_yosys_reads_clean(which, tmp_path):
    lib = library(which)
    out = signoff.yosys_read(lib, workdir=tmp_path)
    assert len(kit.cell_names(lib)) == 1
    assert "Imported 1 cell types from liberty file." in out


def test_counter4_does_not_map_onto_the_one_flop_library(tmp_path):
    """The reason no design is mapped onto the dense library: ABC finds no combinational cell in it."""
    with pytest.raises(SignoffError, match=r"Library with only 0 cell classes cannot be used"):
        signoff.yosys_map(library("ungated"), CASES / "counter4.v", tmp_path / "map")


# ------------------------------------------------------------------------------------------------
# recovery and removal: OpenSTA against the project's own look-up of the 7x7 tables

CHAIN_TOP = "chain4"
ITEMS = signoff.async_checks(DENSE.cells, KIT)


def chain_netlist(path: Path) -> Path:
    """Four dfrtp_1 in a shift chain (d -> q[0] -> ... -> q[3]), every RESET_B on port rst_n, every CLK
    on port clk; no other cell."""
    insts = "\n".join(f"  {DFF} r{i} (.CLK(clk), .D({'d' if i == 0 else f'q[{i - 1}]'}), "
                      f".RESET_B(rst_n), .Q(q[{i}]));" for i in range(4))
    path.write_text(f"module {CHAIN_TOP} (clk, rst_n, d, q);\n  input clk;\n  input rst_n;\n  input d;\n"
                    f"  output [3:0] q;\n  wire [3:0] q;\n{insts}\nendmodule\n")
    return path


def item_left_out(it: signoff.AsyncCheck) -> bool:
    lo = left_out()
    return it.cell in lo.cells or (it.cell, it.pin, it.clk_pin, it.timing_type, "rise_constraint") in lo.tables


_timed: dict = {}


def sta_time(which: str, it: signoff.AsyncCheck, wd: Path) -> dict:
    """OpenSTA's report of the check at every flop of the chain (once per library and check)."""
    if (which, it) not in _timed:
        lib = library(which)
        wd.mkdir(parents=True, exist_ok=True)
        net = chain_netlist(wd / f"{CHAIN_TOP}.v")
        sdc = signoff.write_sdc(DENSE, wd / f"{CHAIN_TOP}.sdc", lib=lib, clock_port="clk", reset_ports=["rst_n"])
        _timed[(which, it)] = signoff.sta_time_async(lib, net, sdc, top=CHAIN_TOP, flop_cell=it.cell, pin=it.pin,
                                                     clk_pin=it.clk_pin, check=it.check, edge=it.edge,
                                                     workdir=wd / "sta")
    return _timed[(which, it)]


def test_the_checks_are_recovery_and_removal_of_reset_b():
    assert {(i.cell, i.pin, i.clk_pin, i.check, i.edge) for i in ITEMS} == {
        (DFF, "RESET_B", "CLK", c, "rising") for c in ("recovery", "removal")}


@pytest.mark.parametrize("which", LIBS)
@pytest.mark.parametrize("it", ITEMS, ids=[i.check for i in ITEMS])
def test_async_slack_equals_own_interpolation_of_the_dense_table(which, it, tmp_path_factory):
    """Every flop's check equals the project's look-up, at the slews OpenSTA reports (the dense spec's
    [sta] clock and input transitions), which lie inside the 7x7 grid on none of its index values nor
    the kit table's; on the reference library a check whose table read_left_out lists (not measured) gives
    OpenSTA no path."""
    wd = tmp_path_factory.mktemp(f"chain_{which}_{it.check}")
    if which == "reference" and item_left_out(it):
        with pytest.raises(SignoffError, match=f"no {it.check} check path"):
            sta_time(which, it, wd)
        return
    timing = sta_time(which, it, wd)
    res = signoff.check_async_slack(library(which), timing, cell=it.cell, pin=it.pin, clk_pin=it.clk_pin,
                                    check=it.check, edge=it.edge)
    assert sorted(res) == [f"r{i}" for i in range(4)]
    assert all(r["paths"] == 1 for r in res.values())
    grid = DENSE.reference_grids[it.check]
    k = kit.kit_table_si(KIT, it.cell, it.pin, it.clk_pin, it.timing_type, "rise_constraint")
    for p in timing["paths"]:
        for slew, axis, kit_axis in ((p.clk_slew, grid["index_1"], k.index_1),
                                     (p.pin_slew, grid["index_2"], k.index_2)):
            s = slew * 1e-9
            assert axis[0] < s < axis[-1]
            assert not np.isclose(list(axis) + list(kit_axis), s, rtol=1e-6, atol=0).any(), (slew, axis, kit_axis)


@pytest.mark.parametrize("delta,ok", [(0.5 * TOL, True), (2 * TOL, False), (-2 * TOL, False)])
def test_dense_table_shifted_around_the_tolerance(delta, ok, tmp_path_factory, tmp_path):
    """The removal table of the ungated library, every value moved by delta (ns) in a copy, against
    OpenSTA's report on the original: within the tolerance it passes, past it it fails."""
    it = next(i for i in ITEMS if i.check == "removal")
    timing = sta_time("ungated", it, tmp_path_factory.mktemp("chain_shift"))

    def shift(body):
        v0 = body.index("values (")
        v1 = body.index(");", v0) + 2
        rows = [[float(x) + delta for x in r.split(",")] for r in re.findall(r'"([^"]*)"', body[v0:v1])]
        assert len(rows) == 7 and all(len(r) == 7 for r in rows)
        vals = ", ".join('"' + ", ".join("%.10f" % x for x in r) + '"' for r in rows)
        return body[:v0] + "values (" + vals + ");" + body[v1:]

    lib = write(tmp_path, "shifted.lib", edit_table(library("ungated").read_text(), it.pin, it.timing_type,
                                                    "rise_constraint", shift))
    kw = dict(cell=it.cell, pin=it.pin, clk_pin=it.clk_pin, check=it.check, edge=it.edge)
    if ok:
        signoff.check_async_slack(lib, timing, **kw)
    else:
        with pytest.raises(SignoffError, match="own look-up"):
            signoff.check_async_slack(lib, timing, **kw)


# ------------------------------------------------------------------------------------------------
# broken copies of the dense library


@pytest.mark.parametrize("how", ["half", "last_brace", "word_in_a_7x7_row", "a_7x7_row_dropped"])
def test_a_truncated_or_garbled_dense_library_fails_opensta(how, tmp_path):
    text = library("ungated").read_text()
    if how == "half":
        bad = text[:len(text) // 2]
    elif how == "last_brace":
        bad = text[:text.rstrip().rindex("}")]
    elif how == "word_in_a_7x7_row":
        bad = edit_table(text, "D", "setup_rising", "rise_constraint",
                         lambda b: re.sub(r'(values \(")[^,"]+', r"\1abc", b, count=1))
    else:
        def drop_row(b):
            rows = re.findall(r'"[^"]*"', b[b.index("values ("):])
            assert len(rows) == 7
            return b.replace(rows[3] + ", \\\n", "", 1)
        bad = edit_table(text, "D", "hold_rising", "fall_constraint", drop_row)
    lib = write(tmp_path, f"{how}.lib", bad)
    with pytest.raises(SignoffError):
        signoff.sta_read(lib, workdir=tmp_path / "sta")
    if how in ("half", "last_brace"):
        with pytest.raises(SignoffError):
            signoff.yosys_read(lib, workdir=tmp_path / "yosys")


@pytest.mark.parametrize("which", LIBS)
def test_a_7x7_table_with_index_2_cut_to_6_values_fails(which, tmp_path):
    """index_2 of the library's first 7x7 table of PB_SAMPLE (setup, hold, recovery, removal of dfrtp_1)
    with its last value dropped (values still 7x7): OpenSTA warns (sta_read fails) and the project's
    reader refuses the table."""
    lib = library(which)
    written = playback.written_entry_types(lib)
    held = [e for e in PB_SAMPLE if e[2] != "min_pulse_width" and (DFF, *e) in written]
    assert held, f"{lib.name}: no 7x7 table"
    pin, rel, ttype, when, table = held[0]

    def cut(body):
        m = re.search(r'index_2 \("([^"]*)"\);', body)
        vals = m.group(1).split(",")
        assert len(vals) == 7
        return body[:m.start()] + 'index_2 ("' + ",".join(vals[:6]) + '");' + body[m.end():]

    bad = write(tmp_path, "short_index.lib", edit_table(lib.read_text(), pin, ttype, table, cut))
    with pytest.raises(SignoffError, match="warning/error line"):
        signoff.sta_read(bad, workdir=tmp_path / "sta")
    with pytest.raises(kit.LibertyReadError, match=r"values shape \(7, 7\) != \(7, 6\)"):
        kit.read_written_table(bad, DFF, pin, rel, ttype, table, when)


# ------------------------------------------------------------------------------------------------
# playback: the header with the file's own templates, and a fixed sample of dense entries

PB_CONSTRAINT_POINT = (3, 4)    # 0.122474 ns on the clock, 0.282311 ns on the constrained pin
PB_PULSE_POINT = (3,)           # 0.0349964 ns
# (pin, related_pin, timing_type, when, table): every constraint and pulse-width table of dfrtp_1
PB_SAMPLE = (
    ("D", "CLK", "setup_rising", None, "rise_constraint"),
    ("D", "CLK", "setup_rising", None, "fall_constraint"),
    ("D", "CLK", "hold_rising", None, "rise_constraint"),
    ("D", "CLK", "hold_rising", None, "fall_constraint"),
    ("RESET_B", "CLK", "recovery_rising", None, "rise_constraint"),
    ("RESET_B", "CLK", "removal_rising", None, "rise_constraint"),
    ("CLK", "CLK", "min_pulse_width", None, "rise_constraint"),
    ("CLK", "CLK", "min_pulse_width", None, "fall_constraint"),
    ("RESET_B", "RESET_B", "min_pulse_width", "!CLK", "fall_constraint"),
)


def point_of(entry) -> tuple:
    return PB_PULSE_POINT if entry[2] == "min_pulse_width" else PB_CONSTRAINT_POINT


def holder(entry) -> str:
    """The reference library where it holds the entry, else the ungated one (which must)."""
    for which in ("reference", "ungated"):
        if (DFF, *entry) in playback.written_entry_types(library(which)):
            return which
    raise AssertionError(f"{entry}: in neither dense library")


@pytest.mark.parametrize("which", LIBS)
def test_playback_reads_the_header_with_the_files_own_templates(which):
    lib = library(which)
    with pytest.raises(kit.LibertyReadError, match="lu_table_template (vio_3_3_1|constraint_3_0_1) found 0 times"):
        kit.read_header(lib)
    h = playback.read_lib_header(lib)
    assert h == kit.read_header(lib, templates=tuple(h.templates))
    if which == "ungated":
        assert set(h.templates) == set(DENSE_TEMPLATES.values())
    if "vio_7_7_1" in h.templates:
        t = h.templates["vio_7_7_1"]
        assert (t["variable_1"], t["variable_2"]) == playback.TEMPLATE_VARIABLES["constraint"]
        assert len(t["index_1"]) == len(t["index_2"]) == 7
    if "constraint_13_0_1" in h.templates:
        t = h.templates["constraint_13_0_1"]
        assert (t["variable_1"],) == playback.TEMPLATE_VARIABLES["pulse_width"] and "variable_2" not in t
        assert len(t["index_1"]) == 13


MAIN = REPO / "libs" / REFERENCE.name.replace("_dense", "")
MAIN_LIBS = {"written": MAIN, "ungated": MAIN.parent / "ungated" / MAIN.name}
HEADER_ROW = ("playback.read_lib_header on the written library reads the kit's constraint templates vio_3_3_1 "
              "and constraint_3_0_1 as kit.read_header does")


@pytest.mark.parametrize("which", MAIN_LIBS)
def test_read_lib_header_is_read_header_on_the_main_libraries(which):
    """On each main library read_lib_header reads the templates the file defines as kit.read_header does
    with those templates; where the file defines the kit's three (libs/ungated always, the written library
    while it holds a flop) that is kit.read_header's default.  The written library defines only the
    templates of the cells it holds: while it holds no flop it has no vio_3_3_1 or constraint_3_0_1, and
    their comparison on it is the UNMET.md row HEADER_ROW (its flops are left out whole); it runs on
    libs/ungated."""
    lib = MAIN_LIBS[which]
    assert lib.is_file(), f"{lib} not found"
    h = playback.read_lib_header(lib)
    assert set(h.templates) == set(re.findall(r'lu_table_template \("([^"]+)"\)', lib.read_text()))
    assert h == kit.read_header(lib, templates=tuple(h.templates))
    rows = {}
    for ln in (REPO / "UNMET.md").read_text().splitlines():
        m = re.fullmatch(r"\| (.+) \| (.+) \|", ln)
        if m:
            rows[m.group(1)] = m.group(2)
    if set(kit.REQUIRED_TEMPLATES) <= set(h.templates):
        assert h == kit.read_header(lib)
        if which == "written":
            assert HEADER_ROW not in rows, f"a stale UNMET.md row: {HEADER_ROW}"
        return
    assert which == "written", f"{lib.name} lacks a kit template: {sorted(h.templates)}"
    flops = [c for c in kit.cell_names(lib) if kit.kit_cell_info(lib, c).ff is not None]
    assert not flops, f"{lib.name} holds {flops} but not every kit template"
    why = rows.get(HEADER_ROW)
    assert why, f"UNMET.md does not list: {HEADER_ROW}"
    assert why.startswith("cannot run") and "left out of the written library whole" in why, why
    assert "libs/ungated" in why, why


def test_a_template_given_twice_fails_the_playback(tmp_path):
    text = library("ungated").read_text()
    a, b = group_span(text, 'lu_table_template ("vio_7_7_1")')
    lib = write(tmp_path, "twice.lib", text[:b] + text[a:b] + text[b:])
    with pytest.raises(kit.LibertyReadError, match="vio_7_7_1 found 2 times"):
        playback.read_lib_header(lib)
    with pytest.raises(playback.PlaybackError, match="vio_7_7_1 found 2 times"):
        playback.playback(lib, {}, tmp_path / "w")


def test_the_playback_sample_is_every_dense_table_off_the_kit_grid():
    """PB_SAMPLE is every constraint and pulse-width entry type of the ungated library; each sampled
    point's slews are on no index value of the kit's table; each pulse width's value there is above the
    rail limit slew / rail_fraction (the point does not just play back the ramp)."""
    ungated = playback.written_entry_types(library("ungated"))
    want = {e[1:] for e in ungated if e[3] is not None and (e[3] == "min_pulse_width" or
                                                             e[3].split("_")[0] in CONSTRAINT_KINDS)}
    assert want == set(PB_SAMPLE)
    for e in PB_SAMPLE:
        pin, rel, ttype, when, table = e
        lib = library(holder(e))
        t = kit.read_written_table_si(lib, DFF, pin, rel, ttype, table, when)
        k = kit.kit_table_si(KIT, DFF, pin, rel, ttype, table)
        pt = point_of(e)
        slews = [t.index_1[pt[0]]] + ([t.index_2[pt[1]]] if len(pt) == 2 else [])
        kit_axes = [k.index_1] + ([k.index_2] if len(pt) == 2 else [])
        for s, axis in zip(slews, kit_axes):
            assert not np.isclose(axis, s, rtol=1e-6, atol=0).any(), (e, s, axis)
        if ttype == "min_pulse_width":
            assert t.values[pt] > slews[0] / DENSE.rail_fraction, (e, t.values[pt], slews[0])


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    root = os.environ.get("PDK_ROOT")
    assert root and Path(root).is_dir(), "PDK_ROOT must name the kit folder"
    return layout.extract_all([DFF], Path(root), tmp_path_factory.mktemp("dense_layout"),
                              stress=DENSE.stress_parameters)


@pytest.mark.slow
def test_playback_of_the_fixed_dense_sample(netlists, tmp_path):
    results = []
    by_lib: dict[str, list] = {}
    for e in PB_SAMPLE:
        by_lib.setdefault(holder(e), []).append(e)
    for which, entries in by_lib.items():
        res = playback.playback(library(which), netlists, tmp_path / which,
                                points={"constraint": [PB_CONSTRAINT_POINT], "pulse_width": [PB_PULSE_POINT]},
                                only=[(DFF, *e) for e in entries])
        for r in res:
            r["library"] = which
        results += res
    playback.check(results)                 # raises, listing every failing entry
    assert sorted((r["entry"][1:], r["index"]) for r in results) == sorted((e, point_of(e)) for e in PB_SAMPLE)
    for r in results:
        assert r["ok"] and r["pass_at_plus"] is True and r["pass_at_minus"] is False, r
        e = r["entry"][1:]
        t = kit.read_written_table(library(r["library"]), DFF, *e[:3], e[4], e[3])
        ns = playback.LibUnits.of(playback.read_lib_header(library(r["library"]))).ns
        assert r["index_values"]["index_1"] == ns(t.index_1[r["index"][0]])
        if len(r["index"]) == 2:
            assert r["index_values"]["index_2"] == ns(t.index_2[r["index"][1]])
        assert r["written"] == ns(t.values[r["index"]])
