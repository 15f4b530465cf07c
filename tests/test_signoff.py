"""signoff.py: OpenSTA and Yosys read the written library cleanly, its arcs are exactly the ones the kit
cells' timing groups give, every cell it holds is whole (every timing group, table and limit of the kit's
cell), each flop's design (tests/cases) maps onto that flop and library cells only, and OpenSTA's recovery
and removal checks at every asynchronous pin equal the project's own look-up of the written tables.

Each check runs on the synthetic library (tests/cases/synthetic_cells.lib, invented values; it holds
dfrtp_1, buf_1, inv_1 and nand2_1), on the written library (spec/tt.toml output.liberty,
libs/heldreset_tables__tt_025C_1v80.lib: whole cells only, a cell with any table that missed the kit gate
is left out whole) and on the ungated one (libs/ungated, every measured table); a missing written library
fails those tests.  A check that needs a cell the written library does not hold (read at import from the
committed file's cell names) is not run on it: it is a row of UNMET.md naming the cell left out and where
the check runs instead, and test_checks_the_written_library_cannot_run_are_listed_misses (with
test_async_checks_left_out_are_listed_misses for the recovery and removal checks) fails while that row is
missing, or still there once the library holds the cells.  The broken inputs are edited copies of the
library text, of the mapped netlist, of the run summary and of tool output, made in tmp_path.  sta and yosys
must be on PATH; the kit Liberty is read for the cells' structure only.
"""
import dataclasses
import json
import os
import re
import shutil
import stat
from pathlib import Path

import pytest

from heldreset_tables import signoff, spec as spec_mod
from heldreset_tables.signoff import Arc, AsyncCheck, SignoffError

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SYNTH = CASES / "synthetic_cells.lib"
COUNTER = CASES / "counter4.v"
DFF = signoff.DFF
DFRTN, DFSTP, DFBBP = signoff.DFRTN, signoff.DFSTP, signoff.DFBBP
NAND2 = signoff.NAND2
TOL = signoff.TOLERANCE_NS
SPEC = spec_mod.load(REPO / "spec" / "tt.toml", check_kit=False, tools=())
KIT = SPEC.kit_liberty
SUMMARY = REPO / SPEC.reports / f"{SPEC.corner}.json"
# the cells of the synthetic library (tests/cases/synthetic_cells.py)
SYNTH_CELLS = (DFF, "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1", NAND2)
ALL_ROLES = {"Reg Clk to Q", "Reg Set/Clr", "setup", "hold", "recovery", "removal", "width", "combinational",
             "non-sequential setup", "non-sequential hold"}


@pytest.fixture(scope="module")
def spec():
    return SPEC


def library_path(which: str) -> Path:
    if which == "synthetic":
        return SYNTH
    p = REPO / SPEC.liberty_out
    if which == "ungated":
        p = p.parent / "ungated" / p.name
    return p


def library(which: str) -> Path:
    p = library_path(which)
    assert p.is_file(), f"written library {p} not found: characterise and write it first"
    return p


def which_of(lib: Path) -> str:
    return next(w for w in LIBS if library(w) == lib)


# synthetic: invented values; written: the library to time designs with (whole cells only: a cell with a
# table that missed the kit gate is left out whole); ungated: every measured table, for checks of the tool
# chain against our own numbers.
LIBS = ["synthetic", "written", "ungated"]
BUF, INV = "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1"


def _held(which: str) -> frozenset | None:
    """The cell names of the committed library, read at import; None when the file is missing (the tests
    on it then run and fail on the missing file)."""
    p = library_path(which)
    return frozenset(signoff.kit.cell_names(p)) if p.is_file() else None


HELD = {w: _held(w) for w in LIBS}


def holds(which: str, *cells: str) -> bool:
    """Whether the committed library holds every one of cells (a missing file counts as holding them)."""
    return HELD[which] is None or set(cells) <= HELD[which]


# Checks that cannot run on the written library while a cell they need is not in it: {UNMET.md row id:
# the cells the check needs}.  Filled by libs_for as the module is read.
WRITTEN_MISSES: dict[str, set] = {}


def libs_for(row: str, *cells: str, synthetic: bool | None = None) -> list[str]:
    """The libraries a check that needs `cells` runs on: the synthetic library where it holds them
    (synthetic overrides: a test whose synthetic case needs fewer cells), libs/ungated always (a cell
    missing there fails the test), and the written library where its committed file holds them all;
    where it does not, the check is the UNMET.md row `row` instead
    (test_checks_the_written_library_cannot_run_are_listed_misses)."""
    WRITTEN_MISSES.setdefault(row, set()).update(cells)
    on = {"synthetic": set(cells) <= set(SYNTH_CELLS) if synthetic is None else synthetic,
          "written": holds("written", *cells), "ungated": True}
    return [w for w in LIBS if on[w]]


def unmet_rows() -> dict[str, str]:
    """{item: why} of the rows of UNMET.md."""
    out = {}
    for ln in (REPO / "UNMET.md").read_text().splitlines():
        m = re.fullmatch(r"\| (.+) \| (.+) \|", ln)
        if m and m.group(1) not in ("item", "---"):
            out[m.group(1)] = m.group(2)
    return out


def gated_left_out() -> signoff.LeftOut:
    return signoff.read_left_out(SUMMARY)


def cells_of(which: str) -> list:
    """(name, arcs) of the spec's cells the library holds."""
    if which == "synthetic":
        return [(c.name, c.arcs) for c in SPEC.cells if c.name in SYNTH_CELLS]
    gone = gated_left_out().cells if which == "written" else frozenset()
    return [(c.name, c.arcs) for c in SPEC.cells if c.name not in gone]


# The written library gives nand2_1's arcs the side input's level; the synthetic one has no when at all.
WHEN_COMB = {(NAND2, "A", "Y", "combinational"): "B", (NAND2, "B", "Y", "combinational"): "A"}
WHEN_SYNTH = {(DFF, "RESET_B", "RESET_B", "width"): None}


def expected_for(which: str) -> dict:
    cells = cells_of(which)
    if which == "synthetic":
        return signoff.expected_arcs(cells, KIT, when=WHEN_SYNTH)
    lo = gated_left_out() if which == "written" else None
    base = signoff.expected_arcs(cells, KIT, left_out=lo)
    when = {k: v for k, v in WHEN_COMB.items()
            if any((a.from_pin, a.to_pin, a.role) == k[1:] for a in base.get(k[0], []))}
    return signoff.expected_arcs(cells, KIT, left_out=lo, when=when)


ITEMS = signoff.async_checks(SPEC.cells, KIT)
# The cells each flop's design maps onto: its flop, inv_1 and nand2_1, and for reg4_setreset buf_1 too (the
# counts of the mappings onto libs/ungated; test_each_design_maps_onto_its_flop_and_library_cells_only
# [ungated-*] holds them to exactly these).  A design cannot be mapped onto a library without them.
DESIGN_NEEDS = {c: (c, INV, NAND2) + ((BUF,) if c == DFBBP else ()) for c in signoff.DESIGNS}


def async_row(it: AsyncCheck) -> str:
    return f"sign-off c: {it.check} slack check on the written library: {it}"


# Each recovery and removal check times its cell's design: on the written library only where it holds
# every cell the design maps onto (gated_plan then decides by the design's paths); otherwise a listed miss.
ASYNC_ON = {it: libs_for(async_row(it), *DESIGN_NEEDS[it.cell]) for it in ITEMS}
TIMED_LIBS = [w for w in LIBS if w != "written" or any("written" in on for on in ASYNC_ON.values())]
_plan: dict = {}


@pytest.fixture(scope="module")
def plan(tmp_path_factory):
    """signoff.gated_plan on the written library: (checks it can time, {check: why not})."""
    if "plan" not in _plan:
        _plan["plan"] = signoff.gated_plan(library("written"), ITEMS, gated_left_out(),
                                           tmp_path_factory.mktemp("plan"))
    return _plan["plan"]


def check_items(which: str, request) -> list[AsyncCheck]:
    """The recovery and removal checks to time on the library: on the written library, those
    gated_plan says it can time (the others are listed misses, test_async_checks_left_out_are_listed_misses)."""
    if which == "written":
        return request.getfixturevalue("plan")[0]
    return signoff.async_checks(cells_of(which), KIT)


@pytest.fixture(scope="module", params=LIBS)
def lib(request) -> Path:
    return library(request.param)


@pytest.fixture(scope="module", params=TIMED_LIBS)
def timed(request, tmp_path_factory):
    """(lib, {AsyncCheck: OpenSTA's report}) of every recovery and removal check the library holds.  The
    written library is among the params only while it holds the cells of some flop's design (ASYNC_ON);
    while it holds none, every check is a listed miss (test_async_checks_left_out_are_listed_misses)."""
    lib = library(request.param)
    items = check_items(request.param, request)
    assert items, f"{request.param}: no recovery or removal table to check"
    wd = tmp_path_factory.mktemp(f"sta_{request.param}")
    return lib, signoff.time_async(lib, SPEC, items, wd)


@pytest.fixture(scope="module")
def timed_ungated(tmp_path_factory):
    lib = library("ungated")
    wd = tmp_path_factory.mktemp("sta_ungated_all")
    return lib, signoff.time_async(lib, SPEC, ITEMS, wd)


# ------------------------------------------------------------------------------------------------
# Liberty text editing


def group_span(text: str, header: str, lo: int = 0, hi: int | None = None) -> tuple[int, int]:
    """(start of the header's line, index after its closing brace's line) of the first group whose
    header text is header, searched in text[lo:hi]."""
    hi = len(text) if hi is None else hi
    i = text.index(header, lo, hi)
    start = text.rindex("\n", 0, i) + 1
    j = text.index("{", i)
    depth = 0
    for k in range(j, hi):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                end = text.index("\n", k) + 1
                return start, end
    raise AssertionError(f"unbalanced group {header}")


def timing_span(text: str, cell: str, pin: str, timing_type: str, related_pin: str | None = None):
    c0, c1 = group_span(text, f'cell ("{cell}")')
    p0, p1 = group_span(text, f'pin ("{pin}")', c0, c1)
    k = p0
    while True:
        k = text.index("timing () {", k, p1)
        t0, t1 = group_span(text, "timing () {", k, p1)
        body = text[t0:t1]
        if f"timing_type : {timing_type};" in body and (
                related_pin is None or f'related_pin : "{related_pin}";' in body):
            return t0, t1
        k = t1


def edit_timing(text: str, cell: str, pin: str, timing_type: str, fn, related_pin: str | None = None) -> str:
    t0, t1 = timing_span(text, cell, pin, timing_type, related_pin)
    return text[:t0] + fn(text[t0:t1]) + text[t1:]


def drop_tables(*names):
    def fn(body):
        for n in names:
            a, b = group_span(body, f"{n} (")
            body = body[:a] + body[b:]
        return body
    return fn


def edit_table_values(text: str, cell: str, pin: str, timing_type: str, table: str, fn,
                      related_pin: str | None = None) -> str:
    """Replace the values of that timing group's table by fn(rows)."""
    def edit(body):
        k = body.index(f"{table} (")
        v0 = body.index("values (", k)
        v1 = body.index(");", v0) + 2
        rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', body[v0:v1])]
        new = fn(rows)
        indent = body[body.rindex("\n", 0, v0) + 1:v0]
        vals = (", \\\n" + indent + "    ").join('"' + ", ".join("%.10f" % x for x in r) + '"' for r in new)
        return body[:v0] + "values (" + vals + ");" + body[v1:]
    return edit_timing(text, cell, pin, timing_type, edit, related_pin)


def write(tmp_path: Path, name: str, text: str) -> Path:
    p = tmp_path / name
    p.write_text(text)
    return p


def arc_lines(e: SignoffError) -> list[str]:
    return [ln.strip() for ln in str(e).splitlines()[1:] if ln.strip()]


# ------------------------------------------------------------------------------------------------
# arcs: OpenSTA reads each library cleanly and lists exactly the expected arcs


def test_sta_reads_clean_and_arcs_are_exact(lib, tmp_path):
    which = which_of(lib)
    got = signoff.sta_read(lib, workdir=tmp_path)
    want = expected_for(which)
    assert set(want) == {c for c, _ in cells_of(which)}
    signoff.compare_arcs(got, want)
    roles = {a.role for arcs in got.values() for a in arcs}
    assert roles == {a.role for arcs in want.values() for a in arcs}
    if which == "ungated":
        assert roles == ALL_ROLES
    if which == "synthetic":
        assert roles == ALL_ROLES - {"non-sequential setup", "non-sequential hold"}


def _by_key(arcs):
    out = {}
    for a in arcs:
        out.setdefault((a.from_pin, a.to_pin, a.role), []).append((a.transitions, a.when))
    return out


def test_expected_arcs_follow_the_kit_groups():
    """The arcs expected of each flop, as OpenSTA 3.1 prints the kit cell's groups (read off
    report_lib_cell): falling_edge from v, preset to ^ only, a positive_unate clear with four tables one
    arc v -> v, non_seq arcs from the related pin, pulse-width whens with * for &."""
    want = signoff.expected_arcs(SPEC.cells, KIT)
    assert {c: len(a) for c, a in want.items()} == {
        DFF: 8, DFRTN: 8, DFSTP: 8, DFBBP: 19, "sky130_fd_sc_hd__buf_1": 1, "sky130_fd_sc_hd__inv_1": 1, NAND2: 2}
    up, down = ("^ -> ^", "^ -> v"), ("v -> ^", "v -> v")
    assert _by_key(want[DFF]) == {
        ("CLK", "Q", "Reg Clk to Q"): [(up, None)], ("RESET_B", "Q", "Reg Set/Clr"): [(("v -> v",), None)],
        ("CLK", "D", "setup"): [(up, None)], ("CLK", "D", "hold"): [(up, None)],
        ("CLK", "RESET_B", "recovery"): [(("^ -> ^",), None)], ("CLK", "RESET_B", "removal"): [(("^ -> ^",), None)],
        ("CLK", "CLK", "width"): [(("^ -> v", "v -> ^"), None)],
        ("RESET_B", "RESET_B", "width"): [(("v -> ^",), "!CLK")]}
    assert _by_key(want[DFRTN]) == {
        ("CLK_N", "Q", "Reg Clk to Q"): [(down, None)], ("RESET_B", "Q", "Reg Set/Clr"): [(("v -> v",), None)],
        ("CLK_N", "D", "setup"): [(down, None)], ("CLK_N", "D", "hold"): [(down, None)],
        ("CLK_N", "RESET_B", "recovery"): [(("v -> ^",), None)],
        ("CLK_N", "RESET_B", "removal"): [(("v -> ^",), None)],
        ("CLK_N", "CLK_N", "width"): [(("^ -> v", "v -> ^"), None)],
        ("RESET_B", "RESET_B", "width"): [(("v -> ^",), "CLK_N")]}
    assert _by_key(want[DFSTP]) == {
        ("CLK", "Q", "Reg Clk to Q"): [(up, None)], ("SET_B", "Q", "Reg Set/Clr"): [(("v -> ^",), None)],
        ("CLK", "D", "setup"): [(up, None)], ("CLK", "D", "hold"): [(up, None)],
        ("CLK", "SET_B", "recovery"): [(("^ -> ^",), None)], ("CLK", "SET_B", "removal"): [(("^ -> ^",), None)],
        ("CLK", "CLK", "width"): [(("^ -> v", "v -> ^"), None)],
        ("SET_B", "SET_B", "width"): [(("v -> ^",), "!CLK")]}
    bb = _by_key(want[DFBBP])
    assert bb[("CLK", "Q", "Reg Clk to Q")] == bb[("CLK", "Q_N", "Reg Clk to Q")] == [(up, None)]
    assert bb[("RESET_B", "Q", "Reg Set/Clr")] == [(("v -> v",), None)]
    assert bb[("SET_B", "Q", "Reg Set/Clr")] == [(("v -> ^",), None)]
    assert bb[("RESET_B", "Q_N", "Reg Set/Clr")] == [(("v -> ^",), None)]
    assert bb[("SET_B", "Q_N", "Reg Set/Clr")] == [(("v -> v",), None)]
    for a, b in (("RESET_B", "SET_B"), ("SET_B", "RESET_B")):
        assert bb[(b, a, "non-sequential setup")] == bb[(b, a, "non-sequential hold")] == [(("^ -> ^",), None)]
        assert bb[("CLK", a, "recovery")] == bb[("CLK", a, "removal")] == [(("^ -> ^",), None)]
    assert bb[("RESET_B", "RESET_B", "width")] == [(("v -> ^",), "!CLK*SET_B")]
    assert bb[("SET_B", "SET_B", "width")] == [(("v -> ^",), "!CLK*RESET_B")]
    assert bb[("CLK", "CLK", "width")] == [(("^ -> v", "v -> ^"), None)]
    assert len(bb) == 19
    # restricted to the spec's arc kinds: dfbbp_1 without its non_seq arcs
    kinds = [a for a in next(c for c in SPEC.cells if c.name == DFBBP).arcs if not a.startswith("non_seq")]
    assert len(signoff.expected_arcs([(DFBBP, kinds)], KIT)[DFBBP]) == 15
    with pytest.raises(SignoffError, match="nokit_1"):
        signoff.expected_arcs([("sky130_fd_sc_hd__nokit_1", ["combinational"])], KIT)
    w = signoff.expected_arcs(SPEC.cells, KIT, when={(DFF, "RESET_B", "RESET_B", "width"): None})
    assert [a.when for a in w[DFF] if a.to_pin == "RESET_B" and a.role == "width"] == [None]
    with pytest.raises(SignoffError, match="names 0 expected arcs"):
        signoff.expected_arcs(SPEC.cells, KIT, when={(DFF, "D", "D", "width"): "!CLK"})


def test_sta_transitions_and_when_refuse_what_they_do_not_know():
    with pytest.raises(SignoffError, match="no OpenSTA arc"):
        signoff.arc_kind("three_state_enable")
    with pytest.raises(SignoffError, match="not constraint tables"):
        signoff.sta_transitions("setup_rising", None, ["cell_rise"])
    with pytest.raises(SignoffError, match="not delay tables"):
        signoff.sta_transitions("clear", "positive_unate", ["rise_constraint"])
    with pytest.raises(SignoffError, match="timing_sense"):
        signoff.sta_transitions("combinational", None, ["cell_rise"])
    info = dataclasses.replace(signoff.kit.kit_cell_info(KIT, DFBBP))
    with pytest.raises(SignoffError, match="neither the clock"):
        signoff.pulse_when(info, "D")
    garbled = dataclasses.replace(info, ff=dataclasses.replace(info.ff, clocked_on="CLK&D"))
    with pytest.raises(SignoffError, match="not one pin"):
        signoff.pulse_when(garbled, "SET_B")
    assert signoff.sta_when("!CLK & SET_B") == "!CLK*SET_B"


# Edits of one timing group and the arc OpenSTA then prints, which sta_transitions must give from the
# edited group: the rules of signoff.py checked against OpenSTA on the ungated library.
GROUP_EDITS = [
    ("preset positive_unate", DFSTP, "Q", "preset", "SET_B", "positive_unate", None),
    ("preset without timing_sense", DFSTP, "Q", "preset", "SET_B", None, None),
    ("clear of Q_N without its fall tables", DFBBP, "Q_N", "clear", "SET_B", "positive_unate",
     ("cell_fall", "fall_transition")),
    ("falling_edge without its fall tables", DFRTN, "Q", "falling_edge", "CLK_N", "non_unate",
     ("cell_fall", "fall_transition")),
    ("setup_falling without fall_constraint", DFRTN, "D", "setup_falling", "CLK_N", None, ("fall_constraint",)),
    ("clock pulse width without rise_constraint", DFBBP, "CLK", "min_pulse_width", "CLK", None, ("rise_constraint",)),
    ("non_seq_hold", DFBBP, "SET_B", "non_seq_hold_rising", "RESET_B", None, ()),
]


@pytest.mark.parametrize("what,cell,pin,ttype,rel,sense,drop", GROUP_EDITS, ids=[g[0] for g in GROUP_EDITS])
def test_sta_transitions_are_what_opensta_prints(what, cell, pin, ttype, rel, sense, drop, tmp_path):
    text = library("ungated").read_text()

    def fn(body):
        if drop:
            body = drop_tables(*drop)(body)
        body = re.sub(r" *timing_sense : \w+;\n", "", body)
        if sense:
            body = body.replace(f"timing_type : {ttype};", f"timing_sense : {sense};\n"
                                f"                timing_type : {ttype};")
        return body
    edited = edit_timing(text, cell, pin, ttype, fn, rel)
    t0, t1 = timing_span(edited, cell, pin, ttype, rel)
    tables = re.findall(r"^\s*(\w+) \(\"", edited[t0:t1], re.M)
    tables = [t for t in tables if t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                         "rise_constraint", "fall_constraint")]
    got = signoff.sta_read(write(tmp_path, "edited.lib", edited), workdir=tmp_path)[cell]
    role = signoff.STA_ROLE[signoff.arc_kind(ttype)]
    printed = [a.transitions for a in got if (a.from_pin, a.to_pin, a.role) == (rel, pin, role)]
    want = signoff.sta_transitions(ttype, sense, tables)
    assert printed == ([want] if want else [])


def test_a_preset_written_positive_unate_is_an_arc_mismatch(tmp_path):
    text = library("ungated").read_text()
    edited = edit_timing(text, DFSTP, "Q", "preset", lambda b: b.replace("negative_unate", "positive_unate"))
    assert edited != text
    got = signoff.sta_read(write(tmp_path, "pos.lib", edited), workdir=tmp_path)
    with pytest.raises(SignoffError) as e:
        signoff.compare_arcs(got, expected_for("ungated"))
    assert arc_lines(e.value) == [f"cell {DFSTP}: missing arc SET_B -> Q Reg Set/Clr [v -> ^]",
                                  f"cell {DFSTP}: extra arc SET_B -> Q Reg Set/Clr [^ -> ^]"]


@pytest.mark.parametrize("cell,pin,when", [(DFF, "RESET_B", "!CLK"), (DFRTN, "RESET_B", "CLK_N"),
                                           (DFSTP, "SET_B", "!CLK"), (DFBBP, "RESET_B", "!CLK*SET_B"),
                                           (DFBBP, "SET_B", "!CLK*RESET_B")])
def test_an_async_pulse_width_without_its_when_fails(cell, pin, when, tmp_path):
    """One pulse width's when removed (or another written): exactly that arc differs, every other cell
    and arc as expected."""
    text = library("ungated").read_text()
    t0, t1 = timing_span(text, cell, pin, "min_pulse_width", pin)
    assert f'when : "{when.replace("*", "&")}";' in text[t0:t1]
    wrong = "!CLK_N" if cell == DFRTN else "CLK"
    for new, shown in (("", ""), (f'when : "{wrong}";\n', f" when {wrong}")):
        body = re.sub(r' *when : "[^"]*";\n', (" " * 16 + new) if new else "", text[t0:t1])
        got = signoff.sta_read(write(tmp_path, "w.lib", text[:t0] + body + text[t1:]), workdir=tmp_path)
        with pytest.raises(SignoffError) as e:
            signoff.compare_arcs(got, expected_for("ungated"))
        assert arc_lines(e.value) == [f"cell {cell}: missing arc {pin} -> {pin} width when {when} [v -> ^]",
                                      f"cell {cell}: extra arc {pin} -> {pin} width{shown} [v -> ^]"]


ARC_CUT_ROW = ("sign-off a: the written library with dfrtp_1's CLK->RESET_B removal_rising group cut fails the "
               "arc comparison, naming that arc alone")


@pytest.mark.parametrize("which", libs_for(ARC_CUT_ROW, DFF))
def test_a_library_with_one_arc_removed_fails(which, tmp_path):
    text = library(which).read_text()
    t0, t1 = timing_span(text, DFF, "RESET_B", "removal_rising")
    lib = write(tmp_path, "cut.lib", text[:t0] + text[t1:])
    got = signoff.sta_read(lib, workdir=tmp_path)
    with pytest.raises(SignoffError) as e:
        signoff.compare_arcs(got, expected_for(which))
    assert arc_lines(e.value) == [f"cell {DFF}: missing arc CLK -> RESET_B removal [^ -> ^]"]


# One timing group of a new flop cut: that arc alone is missing, every other cell and arc is as expected.
NEW_CUTS = [(DFRTN, "RESET_B", "removal_falling", "CLK_N", "CLK_N -> RESET_B removal [v -> ^]"),
            (DFSTP, "Q", "preset", "SET_B", "SET_B -> Q Reg Set/Clr [v -> ^]"),
            (DFBBP, "Q_N", "clear", "SET_B", "SET_B -> Q_N Reg Set/Clr [v -> v]"),
            (DFBBP, "RESET_B", "non_seq_setup_rising", "SET_B", "SET_B -> RESET_B non-sequential setup [^ -> ^]")]


@pytest.mark.parametrize("cell,pin,ttype,rel,arc", NEW_CUTS, ids=[f"{c[0][16:]}-{c[2]}" for c in NEW_CUTS])
def test_one_arc_of_one_new_cell_cut_fails_alone(cell, pin, ttype, rel, arc, tmp_path):
    text = library("ungated").read_text()
    t0, t1 = timing_span(text, cell, pin, ttype, rel)
    got = signoff.sta_read(write(tmp_path, "cut.lib", text[:t0] + text[t1:]), workdir=tmp_path)
    with pytest.raises(SignoffError) as e:
        signoff.compare_arcs(got, expected_for("ungated"))
    assert arc_lines(e.value) == [f"cell {cell}: missing arc {arc}"]


@pytest.mark.parametrize("which", LIBS)
def test_a_library_without_one_combinational_arc_fails(which, tmp_path):
    """One combinational arc cut, every other arc as expected: nand2_1's B -> Y where the library holds
    the cell (its committed cell names), else inv_1's A -> Y (the written library leaves nand2_1 out whole
    while its transition class misses the kit gate; the summary must say so)."""
    text = library(which).read_text()
    if holds(which, NAND2):
        cell, pin, rel = NAND2, "Y", "B"
    else:
        assert NAND2 in gated_left_out().cells
        cell, pin, rel = INV, "Y", "A"
    arc = f"{rel} -> {pin}"
    t0, t1 = timing_span(text, cell, pin, "combinational", related_pin=rel)
    lib = write(tmp_path, "cut.lib", text[:t0] + text[t1:])
    got = signoff.sta_read(lib, workdir=tmp_path)
    with pytest.raises(SignoffError, match=rf"{cell}: missing arc {arc}"):
        signoff.compare_arcs(got, expected_for(which))


EXTRA_ARC_ROW = ("sign-off a: the written library with dfrtp_1's D hold_rising group copied into its RESET_B pin "
                 "fails the arc comparison (an extra removal arc)")


@pytest.mark.parametrize("which", libs_for(EXTRA_ARC_ROW, DFF))
def test_a_library_with_one_extra_arc_fails(which, tmp_path):
    """The D pin's hold group copied into the RESET_B pin.  OpenSTA lists a hold group on the clear
    pin under the role removal, with both transitions: an arc the expected list does not have."""
    text = library(which).read_text()
    s0, s1 = timing_span(text, DFF, "D", "hold_rising")
    c0, c1 = group_span(text, f'cell ("{DFF}")')
    p0, p1 = group_span(text, 'pin ("RESET_B")', c0, c1)
    close = text.rindex("}", p0, p1)
    close = text.rindex("\n", 0, close) + 1
    lib = write(tmp_path, "extra.lib", text[:close] + text[s0:s1] + text[close:])
    got = signoff.sta_read(lib, workdir=tmp_path)
    with pytest.raises(SignoffError, match=r"extra arc CLK -> RESET_B removal \[\^ -> \^, \^ -> v\]"):
        signoff.compare_arcs(got, expected_for(which))


def test_compare_arcs_both_sides():
    want = signoff.expected_arcs(SPEC.cells, KIT)
    signoff.compare_arcs({c: list(a) for c, a in want.items()}, want)
    less = {c: list(a) for c, a in want.items()}
    less[DFF] = less[DFF][1:]
    with pytest.raises(SignoffError, match="missing arc"):
        signoff.compare_arcs(less, want)
    more = {c: list(a) for c, a in want.items()}
    more[DFF] = more[DFF] + [Arc("CLK", "D", "setup", ("^ -> ^",))]
    with pytest.raises(SignoffError, match="extra arc"):
        signoff.compare_arcs(more, want)
    # one transition fewer (the low clock pulse width missing) is a different arc
    w = {c: list(a) for c, a in want.items()}
    w[DFF] = [Arc("CLK", "CLK", "width", ("^ -> v",)) if a.role == "width" and a.from_pin == "CLK"
              else a for a in w[DFF]]
    with pytest.raises(SignoffError, match="missing arc CLK -> CLK width"):
        signoff.compare_arcs(w, want)
    # a falling-edge clock-to-Q printed as rising
    w = {c: list(a) for c, a in want.items()}
    w[DFRTN] = [Arc(a.from_pin, a.to_pin, a.role, ("^ -> ^", "^ -> v")) if a.role == "Reg Clk to Q" else a
                for a in w[DFRTN]]
    with pytest.raises(SignoffError) as e:
        signoff.compare_arcs(w, want)
    assert arc_lines(e.value) == [f"cell {DFRTN}: missing arc CLK_N -> Q Reg Clk to Q [v -> ^, v -> v]",
                                  f"cell {DFRTN}: extra arc CLK_N -> Q Reg Clk to Q [^ -> ^, ^ -> v]"]
    fewer_cells = {c: a for c, a in want.items() if c != DFBBP}
    with pytest.raises(SignoffError, match="dfbbp_1: missing from the library"):
        signoff.compare_arcs(fewer_cells, want)


# ------------------------------------------------------------------------------------------------
# what the kit gate left out


def test_read_left_out_reads_the_run_summary():
    lo = gated_left_out()
    s = json.loads(SUMMARY.read_text())
    assert lo.cells == frozenset(s["cells_left_out"])
    assert len(lo.tables) + len(lo.caps) == len({m["item"] for m in s["misses"]})
    for cell, pin, rel, ttype, table in lo.tables:
        assert any(m["item"].startswith(f"{cell} {rel}->{pin} {ttype} ") and m["item"].endswith(f" {table}")
                   for m in s["misses"])


def test_read_left_out_refuses_a_garbled_summary(tmp_path):
    s = json.loads(SUMMARY.read_text())
    for bad, why in (({**s, "misses": s["misses"] + [{"item": "sky130_fd_sc_hd__dfrtp_1 CLK recovery"}]},
                      "not in a known form"),
                     ({**s, "misses": s["misses"] + [{"reason": "no item"}]}, "not in a known form"),
                     ({k: v for k, v in s.items() if k != "misses"}, "cannot read"),
                     ({k: v for k, v in s.items() if k != "cells_left_out"}, "cannot read")):
        with pytest.raises(SignoffError, match=why):
            signoff.read_left_out(write(tmp_path, "s.json", json.dumps(bad)))
    with pytest.raises(SignoffError, match="cannot read"):
        signoff.read_left_out(write(tmp_path, "t.json", SUMMARY.read_text()[:-40]))
    with pytest.raises(SignoffError, match="no such file"):
        signoff.read_left_out(tmp_path / "absent.json")


def test_left_out_tables_take_arcs_away_and_a_stray_one_fails():
    full = signoff.expected_arcs(SPEC.cells, KIT)
    # both fall tables of dfbbp_1's Q_N clear: that arc goes; the clock-to-Q rise tables: ^ -> v stays
    lo = signoff.LeftOut(tables=frozenset({(DFBBP, "Q_N", "SET_B", "clear", "cell_fall"),
                                           (DFBBP, "Q_N", "SET_B", "clear", "fall_transition"),
                                           (DFRTN, "Q", "CLK_N", "falling_edge", "cell_rise"),
                                           (DFRTN, "Q", "CLK_N", "falling_edge", "rise_transition")}),
                         cells=frozenset({DFSTP}))
    got = signoff.expected_arcs(SPEC.cells, KIT, left_out=lo)
    assert DFSTP not in got
    assert len(got[DFBBP]) == len(full[DFBBP]) - 1
    assert [a.transitions for a in got[DFRTN] if a.role == "Reg Clk to Q"] == [("v -> v",)]
    stray = signoff.LeftOut(tables=frozenset({(DFBBP, "Q", "CLK", "clear", "cell_fall")}))
    with pytest.raises(SignoffError, match="no expected timing group holds"):
        signoff.expected_arcs(SPEC.cells, KIT, left_out=stray)


# ------------------------------------------------------------------------------------------------
# whole cells: every cell of a library to time designs with carries every timing group, table and limit of
# the kit's cell (signoff.check_whole_cells, which reads kitgate.written_cell_gaps).  The written library is
# one; the synthetic one is made in its shape (dfrtp_1 with every arc kind, buf_1, inv_1, nand2_1) and holds
# whole cells too.  libs/ungated is not a library to time with: it holds what was measured.

WHOLE = ["synthetic", "written"]
WHOLE_GAPS_HEAD = "whole cells: {name} holds cells that are not whole:"


def gap_lines(e: SignoffError, name: str) -> dict[str, set]:
    """{cell: its gaps} of check_whole_cells' message, after its first line."""
    lines = str(e).splitlines()
    assert lines[0] == WHOLE_GAPS_HEAD.format(name=name), lines[0]
    out = {}
    for ln in lines[1:]:
        cell, gaps = ln.strip().split(": ", 1)
        assert cell not in out, ln
        out[cell] = set(gaps.split(", "))
    return out


def _unique_group(cell: str):
    """The kit cell's last timing group whose (pin, related_pin, timing_type) no other group shares (so the
    text edit cuts exactly that group): (pin, related_pin, timing_type, its table names)."""
    info = signoff.kit.kit_cell_info(KIT, cell)
    groups = [(p.name, tm.related_pin, tm.timing_type, tuple(tm.tables)) for p in info.pins.values()
              for tm in p.timings]
    keys = [g[:3] for g in groups]
    return [g for g in groups if keys.count(g[:3]) == 1][-1]


def _limit_cases():
    """(which, cell, pin, attribute): of each cell of each whole library, the capacitance of its first input
    pin and the max_capacitance of its first output pin, as the kit's cell carries them."""
    out = []
    for which in WHOLE:
        for cell in sorted(HELD[which] or ()):
            pins = signoff.kit.kit_cell_info(KIT, cell).pins.values()
            first_in = next(p for p in pins if p.direction == "input" and p.capacitance is not None)
            first_out = next(p for p in pins if p.direction == "output" and p.max_capacitance is not None)
            out += [(which, cell, first_in.name, "capacitance"), (which, cell, first_out.name, "max_capacitance")]
    return out


CELL_CASES = [(w, c) for w in WHOLE for c in sorted(HELD[w] or ())]
LIMIT_CASES = _limit_cases()


@pytest.mark.parametrize("which", WHOLE)
def test_every_cell_of_the_library_is_whole(which):
    lib = library(which)
    signoff.check_whole_cells(lib, KIT)
    assert signoff.kit.cell_names(lib), f"{lib.name} holds no cell"


def test_the_written_library_holds_the_summarys_cells_written():
    """The cell names of the written library (what the tests above decide by) are the summary's
    cells_written; with cells_left_out (each with its why) they are every cell of the spec."""
    s = json.loads(SUMMARY.read_text())
    assert set(signoff.kit.cell_names(library("written"))) == set(s["cells_written"]) == HELD["written"]
    assert not set(s["cells_written"]) & set(s["cells_left_out"])
    assert set(s["cells_written"]) | set(s["cells_left_out"]) == {c.name for c in SPEC.cells}
    assert set(s["cells_left_out_why"]) == set(s["cells_left_out"]) == gated_left_out().cells


@pytest.mark.parametrize("which,cell", CELL_CASES, ids=[f"{w}-{c[16:]}" for w, c in CELL_CASES])
def test_a_library_with_one_arc_of_one_cell_removed_is_not_whole(which, cell, tmp_path):
    """One timing group of one cell cut from a copy of the library: check_whole_cells fails naming that cell
    alone (every other cell of the library passes), with each table of the group as missing, and nothing
    else; one table of the same group cut alone names that table alone."""
    lib = library(which)
    pin, rel, ttype, tables = _unique_group(cell)
    text = lib.read_text()
    t0, t1 = timing_span(text, cell, pin, ttype, rel)
    cut = write(tmp_path, "cut.lib", text[:t0] + text[t1:])
    with pytest.raises(SignoffError) as e:
        signoff.check_whole_cells(cut, KIT)
    assert gap_lines(e.value, cut.name) == {cell: {f"{rel}->{pin} {ttype} {tab}: missing" for tab in tables}}
    one = write(tmp_path, "one.lib", edit_timing(text, cell, pin, ttype, drop_tables(tables[-1]), rel))
    with pytest.raises(SignoffError) as e:
        signoff.check_whole_cells(one, KIT)
    assert gap_lines(e.value, one.name) == {cell: {f"{rel}->{pin} {ttype} {tables[-1]}: missing"}}


@pytest.mark.parametrize("which,cell,pin,attr", LIMIT_CASES,
                         ids=[f"{w}-{c[16:]}-{p}-{a}" for w, c, p, a in LIMIT_CASES])
def test_a_library_with_one_limit_removed_is_not_whole(which, cell, pin, attr, tmp_path):
    """One pin's capacitance or max_capacitance line cut from a copy of the library: check_whole_cells fails
    naming that cell alone and that pin's attribute alone."""
    lib = library(which)
    text = lib.read_text()
    c0, c1 = group_span(text, f'cell ("{cell}")')
    p0, p1 = group_span(text, f'pin ("{pin}")', c0, c1)
    body, n = re.subn(rf"^ *{attr} : [^;]+;\n", "", text[p0:p1], flags=re.M)
    assert n == 1, (cell, pin, attr, n)
    cut = write(tmp_path, "cut.lib", text[:p0] + body + text[p1:])
    with pytest.raises(SignoffError) as e:
        signoff.check_whole_cells(cut, KIT)
    assert gap_lines(e.value, cut.name) == {cell: {f"pin {pin}: no {attr}"}}


def test_two_cells_cut_are_both_named_and_the_rest_pass(tmp_path):
    """The synthetic library with one arc of dfrtp_1 and one limit of inv_1 cut: both cells are named, each
    with its own gap, and buf_1 and nand2_1 are not."""
    text = SYNTH.read_text()
    t0, t1 = timing_span(text, DFF, "RESET_B", "recovery_rising", "CLK")
    text = text[:t0] + text[t1:]
    c0, c1 = group_span(text, f'cell ("{INV}")')
    p0, p1 = group_span(text, 'pin ("Y")', c0, c1)
    body, n = re.subn(r"^ *max_capacitance : [^;]+;\n", "", text[p0:p1], flags=re.M)
    assert n == 1
    cut = write(tmp_path, "two.lib", text[:p0] + body + text[p1:])
    with pytest.raises(SignoffError) as e:
        signoff.check_whole_cells(cut, KIT)
    assert gap_lines(e.value, cut.name) == {DFF: {"CLK->RESET_B recovery_rising rise_constraint: missing"},
                                            INV: {"pin Y: no max_capacitance"}}


def test_whole_cells_of_a_missing_empty_or_garbled_library_fail(tmp_path):
    """No file, an empty or blank file, the written library cut in half, a values row with a stray
    parenthesis, and a cell the kit does not have: each fails, never a pass."""
    text = library("written").read_text()
    first = sorted(HELD["written"])[0]
    cases = {"absent.lib": None, "empty.lib": "", "blank.lib": "\n\n", "half.lib": text[:len(text) // 2],
             "paren.lib": text.replace("values (", "values ((", 1),
             "renamed.lib": text.replace(f'cell ("{first}")', 'cell ("sky130_fd_sc_hd__nokit_1")')}
    for name, body in cases.items():
        p = tmp_path / name
        if body is not None:
            assert body != text
            p.write_text(body)
        with pytest.raises(SignoffError, match="no such file|empty|cannot parse|no cell"):
            signoff.check_whole_cells(p, KIT)


def test_yosys_reads_clean(lib, tmp_path):
    out = signoff.yosys_read(lib, workdir=tmp_path)
    n = len(signoff.kit.cell_names(lib))
    assert n == len(cells_of(which_of(lib)))
    assert f"Imported {n} cell types from liberty file." in out


# ------------------------------------------------------------------------------------------------
# Yosys: each flop's design maps onto that flop and library cells only


def map_row(cell: str) -> str:
    d = signoff.DESIGNS[cell]
    tail = ", an unmapped cell or a cell outside the library" if cell == DFF else ""
    return (f"sign-off b: {d.top} mapped by Yosys onto the written library: four {cell} and library cells "
            f"only; its mapped netlist with three flops{tail} fails")


def _map_params():
    """(library, flop) of each flop's design: on the synthetic library for the flops it holds (dfrtp_1), on
    libs/ungated for every flop, on the written library where it holds the cells the design maps onto."""
    return [(w, c) for c in signoff.DESIGNS for w in libs_for(map_row(c), *DESIGN_NEEDS[c], synthetic=c in SYNTH_CELLS)]


MAPS = sorted(_map_params(), key=lambda m: (LIBS.index(m[0]), list(signoff.DESIGNS).index(m[1])))
# counter4 (dfrtp_1's design): the libraries its mapped netlist's variants are checked on
COUNTER_LIBS = [w for w, c in MAPS if c == DFF]
_mapped_cache: dict = {}


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    """(which, cell) -> (counts, netlist, workdir) of the cell's design mapped onto that library, once."""
    def get(which, cell):
        if (which, cell) not in _mapped_cache:
            wd = tmp_path_factory.mktemp(f"map_{which}_{cell[16:]}")
            counts, netlist = signoff.map_design(library(which), signoff.DESIGNS[cell], wd)
            _mapped_cache[(which, cell)] = (counts, netlist, wd)
        return _mapped_cache[(which, cell)]
    return get


@pytest.mark.parametrize("which,cell", MAPS, ids=[f"{w}-{c[16:]}" for w, c in MAPS])
def test_each_design_maps_onto_its_flop_and_library_cells_only(which, cell, mapped):
    lib = library(which)
    d = signoff.DESIGNS[cell]
    counts, netlist, wd = mapped(which, cell)
    assert counts[cell] == d.n_flops == 4
    assert not any(t.startswith("$") for t in counts)
    assert set(counts) <= set(signoff.kit.cell_names(lib))
    assert set(counts) & signoff.flop_cells(lib) == {cell}
    # read back from the written netlist: the same counts
    assert signoff.netlist_cell_counts(netlist, lib, top=d.top, workdir=wd / "readback") == counts
    # the script names only the written library
    script = (wd / f"map_{d.top}.ys").read_text()
    libs = re.findall(r'-liberty "([^"]+)"', script)
    assert libs and set(libs) == {str(lib.resolve())}
    assert "read_liberty" not in script
    if which == "ungated":
        # the cells the written library must hold for the design to be mapped onto it (DESIGN_NEEDS)
        assert set(counts) == set(DESIGN_NEEDS[cell])


def test_the_designs_are_the_ones_the_flops_need():
    """One design per flop of the spec, each naming an existing Verilog file whose ports drive the
    flop's asynchronous pins; the flops' asynchronous pins are those of their recovery groups."""
    flops = [c.name for c in SPEC.cells if c.kind == "flop"]
    assert sorted(signoff.DESIGNS) == sorted(flops)
    for cell, d in signoff.DESIGNS.items():
        assert d.flop == cell and d.verilog.is_file()
        pins = {it.pin for it in signoff.async_checks([(cell, ["recovery", "removal"])], KIT)}
        assert set(dict(d.async_ports)) == pins
        text = d.verilog.read_text()
        for _, port in d.async_ports:
            assert re.search(rf"input\s+wire\s+{port}\b", text)
    assert signoff.DESIGNS[DFRTN].clock_port == "clk_n"


def test_a_design_needs_the_accepted_yosys_message_and_only_that_one(tmp_path):
    """reg4_setreset: Yosys warns once about the register with two asynchronous controls; without that
    line accepted the mapping fails, and a design that makes a second such warning fails with it."""
    d = signoff.DESIGNS[DFBBP]
    lib = library("ungated")
    with pytest.raises(SignoffError, match="Complex async reset"):
        signoff.map_design(lib, dataclasses.replace(d, yosys_allowed=()), tmp_path / "a")
    two = d.verilog.read_text().replace("module reg4_setreset", "module reg4_setreset_x").replace(
        "output reg  [3:0] q\n", "output reg  [3:0] q,\n    output reg  [3:0] p\n")
    two = two.replace("endmodule", "    always @(posedge clk or negedge rst_n or negedge set_n)\n"
                      "        if (!rst_n) p <= 4'd0; else if (!set_n) p <= 4'b1111; else p <= ~d;\n"
                      "endmodule")
    v = write(tmp_path, "two.v", two)
    with pytest.raises(SignoffError, match="warning/error line"):
        signoff.map_design(lib, dataclasses.replace(d, verilog=v, top="reg4_setreset_x", n_flops=8),
                           tmp_path / "b")


def test_a_design_onto_a_library_without_its_flop_fails(tmp_path):
    """The synthetic library has dfrtp_1 as its only flop: Yosys builds the falling-edge and the set
    counters from dfrtp_1 and inverters, which check_map refuses; the set-and-reset register cannot be
    built at all."""
    for cell in (DFRTN, DFSTP):
        with pytest.raises(SignoffError, match=rf"0 {cell}, expected 4") as e:
            signoff.map_design(SYNTH, signoff.DESIGNS[cell], tmp_path / cell)
        assert f"{DFF}, a flop other than {cell}" in str(e.value)
    with pytest.raises(SignoffError):
        signoff.map_design(SYNTH, signoff.DESIGNS[DFBBP], tmp_path / "bb")


def test_a_missing_or_garbled_design_fails(tmp_path):
    d = signoff.DESIGNS[DFRTN]
    with pytest.raises(SignoffError, match="no such file"):
        signoff.map_design(SYNTH, dataclasses.replace(d, verilog=tmp_path / "absent.v"), tmp_path / "a")
    garbled = write(tmp_path, "g.v", d.verilog.read_text().replace("endmodule", ""))
    with pytest.raises(SignoffError, match="yosys: exit"):
        signoff.map_design(SYNTH, dataclasses.replace(d, verilog=garbled), tmp_path / "b")


CHECK_MAP_ROW = ("sign-off b: check_map against the written library's cells: four dfrtp_1 with inv_1 and nand2_1 "
                 "pass; three or five, an unmapped cell, a foreign cell, no cells and a flop of another kind fail")


@pytest.mark.parametrize("which", libs_for(CHECK_MAP_ROW, DFF, INV, NAND2, DFRTN, DFSTP, DFBBP, synthetic=True))
def test_check_map_both_sides(which):
    """On the synthetic library its own cells (dfrtp_1, inv_1, nand2_1); on the others every flop too."""
    lib = library(which)
    good = {DFF: 4, "sky130_fd_sc_hd__inv_1": 8, NAND2: 9}
    signoff.check_map(good, lib)
    for bad, why in (({**good, DFF: 3}, "3 sky130_fd_sc_hd__dfrtp_1"),
                     ({**good, DFF: 5}, "5 sky130_fd_sc_hd__dfrtp_1"),
                     ({**good, "$_NOT_": 1}, r"unmapped Yosys internal cell\(s\) \$_NOT_"),
                     ({**good, "sky130_fd_sc_hd__nand2_2": 1}, "not a cell of"),
                     ({}, "no cells")):
        with pytest.raises(SignoffError, match=why):
            signoff.check_map(bad, lib)
    if which_of(lib) != "synthetic":
        # one flop of another kind among the right ones
        for cell in (DFRTN, DFSTP, DFBBP):
            with pytest.raises(SignoffError, match=rf"1 {cell}, a flop other than {DFF}"):
                signoff.check_map({**good, cell: 1}, lib)
            signoff.check_map({cell: 4, NAND2: 2}, lib, flop=cell)
            with pytest.raises(SignoffError, match=rf"4 {DFF}, a flop other than {cell}"):
                signoff.check_map({**good, cell: 4}, lib, flop=cell)


@pytest.mark.parametrize("cell", list(signoff.DESIGNS), ids=[c[16:] for c in signoff.DESIGNS])
def test_check_map_on_the_written_library_names_each_cell_it_does_not_hold(cell):
    """Each flop's design counted onto the cells it maps onto (DESIGN_NEEDS: four of its flop, two of
    each other cell): on the written library check_map names every one of them the library does not hold
    (read from its committed cell names) as not a cell of it, and none that it holds; with all of them
    held the counts pass."""
    lib = library("written")
    counts = {c: 4 if c == cell else 2 for c in DESIGN_NEEDS[cell]}
    absent = sorted(c for c in counts if c not in HELD["written"])
    if not absent:
        signoff.check_map(counts, lib, flop=cell)
        return
    with pytest.raises(SignoffError) as e:
        signoff.check_map(counts, lib, flop=cell)
    named = re.findall(r"cell\(s\) (\S+), which is not a cell of " + re.escape(lib.name), str(e.value))
    assert sorted(named) == absent, str(e.value)


def _netlist_variant(netlist: Path, tmp_path: Path, how: str, flop: str) -> Path:
    text = netlist.read_text()
    if how == "three_flops":
        m = re.search(rf"^  {flop} \S+ \(\n(?:    .*\n)*?  \);\n", text, re.M)
        text = text[:m.start()] + text[m.end():]
    elif how == "unmapped":
        text = re.sub(r"^  sky130_fd_sc_hd__(inv|nand2)_1 ", r"  \\$_NOT_ ", text, count=1, flags=re.M)
    elif how == "foreign":
        text = re.sub(r"^  sky130_fd_sc_hd__nand2_1 ", "  sky130_fd_sc_hd__nand2_2 ", text, count=1, flags=re.M)
    else:
        raise AssertionError(how)
    return write(tmp_path, f"{how}.v", text)


@pytest.mark.parametrize("which,cell", MAPS, ids=[f"{w}-{c[16:]}" for w, c in MAPS])
def test_mapped_netlist_with_three_flops_fails(which, cell, mapped, tmp_path):
    lib = library(which)
    d = signoff.DESIGNS[cell]
    v = _netlist_variant(mapped(which, cell)[1], tmp_path, "three_flops", cell)
    counts = signoff.netlist_cell_counts(v, lib, top=d.top, workdir=tmp_path)
    assert counts[cell] == 3
    with pytest.raises(SignoffError, match=f"3 {cell}, expected 4"):
        signoff.check_map(counts, lib, flop=cell)


@pytest.mark.parametrize("which", COUNTER_LIBS)
def test_mapped_netlist_with_one_unmapped_cell_fails(which, mapped, tmp_path):
    lib = library(which)
    v = _netlist_variant(mapped(which, DFF)[1], tmp_path, "unmapped", DFF)
    counts = signoff.netlist_cell_counts(v, lib, workdir=tmp_path)
    assert counts.get("$_NOT_") == 1
    with pytest.raises(SignoffError, match="unmapped"):
        signoff.check_map(counts, lib)


@pytest.mark.parametrize("which", COUNTER_LIBS)
def test_mapped_netlist_with_a_cell_outside_the_library_fails(which, mapped, tmp_path):
    lib = library(which)
    v = _netlist_variant(mapped(which, DFF)[1], tmp_path, "foreign", DFF)
    with pytest.raises(SignoffError, match="yosys: exit"):
        signoff.netlist_cell_counts(v, lib, workdir=tmp_path)


# ------------------------------------------------------------------------------------------------
# SDC


def test_sdc_values_equal_the_spec(spec, tmp_path):
    p = signoff.write_sdc(spec, tmp_path / "c.sdc", lib=SYNTH)
    got = signoff.parse_sdc(p)
    want = {"clock_period": spec.sta["clock_period"] / 1e-9,
            "clock_transition": spec.sta["clock_transition"] / 1e-9,
            "input_transition": spec.sta["input_transition"] / 1e-9,
            "reset_input_delay": spec.sta["reset_input_delay"] / 1e-9,
            "output_load": spec.sta["output_load"] / 1e-12,
            "max_transition": spec.max_transition / 1e-9}
    assert set(got) == set(want)
    for k in want:
        assert got[k] == pytest.approx(want[k], rel=1e-9), k
    # the numbers of spec/tt.toml, in ns and pF
    assert want == pytest.approx({"clock_period": 4.0, "clock_transition": 0.1, "input_transition": 0.1,
                                  "reset_input_delay": 1.2, "output_load": 0.005, "max_transition": 1.5})
    text = p.read_text()
    assert "[get_ports {rst_n}]" in text and "[get_ports {q[*]}]" in text


def test_sdc_with_two_asynchronous_ports(spec, tmp_path):
    p = signoff.write_sdc(spec, tmp_path / "c.sdc", clock_port="clk_n", reset_ports=("rst_n", "set_n"))
    text = p.read_text()
    assert signoff.parse_sdc(p) == signoff.parse_sdc(signoff.write_sdc(spec, tmp_path / "d.sdc"))
    for port in ("rst_n", "set_n"):
        assert text.count(f"[get_ports {{{port}}}]") == 2
    assert "create_clock -name clk -period 4 [get_ports {clk_n}]" in text
    lines = text.splitlines()
    no_delay = write(tmp_path, "a.sdc", "\n".join(ln for ln in lines
                                                  if not (ln.startswith("set_input_delay") and "set_n" in ln)))
    with pytest.raises(SignoffError, match="input delay on"):
        signoff.parse_sdc(no_delay)
    other = write(tmp_path, "b.sdc", "\n".join(ln.replace("1.2 -clock", "1.3 -clock") if "set_n" in ln else ln
                                               for ln in lines))
    with pytest.raises(SignoffError, match="differs"):
        signoff.parse_sdc(other)
    twice = write(tmp_path, "c2.sdc", text + "set_input_transition 0.1 [get_ports {set_n}]\n")
    with pytest.raises(SignoffError, match="twice for port set_n"):
        signoff.parse_sdc(twice)
    for bad in ((), ("rst_n", "rst_n")):
        with pytest.raises(SignoffError, match="reset_ports"):
            signoff.write_sdc(spec, tmp_path / "e.sdc", reset_ports=bad)


def test_sdc_uses_the_library_units(spec, tmp_path):
    ff = write(tmp_path, "ff.lib", SYNTH.read_text().replace('capacitive_load_unit (1.0000000000, "pf");',
                                                              'capacitive_load_unit (1.0000000000, "ff");'))
    got = signoff.parse_sdc(signoff.write_sdc(spec, tmp_path / "c.sdc", lib=ff))
    assert got["output_load"] == pytest.approx(5.0)
    assert got["clock_period"] == pytest.approx(4.0)


def test_sdc_parser_refuses_a_missing_or_unknown_line(spec, tmp_path):
    p = signoff.write_sdc(spec, tmp_path / "c.sdc")
    text = p.read_text()
    no_load = write(tmp_path, "a.sdc", "\n".join(ln for ln in text.splitlines() if not ln.startswith("set_load")))
    with pytest.raises(SignoffError, match="output_load"):
        signoff.parse_sdc(no_load)
    extra = write(tmp_path, "b.sdc", text + "set_false_path -from [get_ports rst_n]\n")
    with pytest.raises(SignoffError, match="not recognised"):
        signoff.parse_sdc(extra)
    twice = write(tmp_path, "c2.sdc", text + "set_load 0.005 [get_ports {q[*]}]\n")
    with pytest.raises(SignoffError, match="twice"):
        signoff.parse_sdc(twice)


def test_write_sdc_refuses_a_spec_without_sta(spec, tmp_path):
    bad = dataclasses.replace(spec, sta={k: v for k, v in spec.sta.items() if k != "reset_input_delay"})
    with pytest.raises(SignoffError, match="reset_input_delay"):
        signoff.write_sdc(bad, tmp_path / "c.sdc")


# ------------------------------------------------------------------------------------------------
# OpenSTA times each design: recovery and removal slack equal the own look-up of the written table


def test_async_slack_equals_own_interpolation(timed):
    lib, t = timed
    res = signoff.check_async(lib, t)
    assert set(res) == set(t)
    for it, r in res.items():
        d = signoff.DESIGNS[it.cell]
        timing = t[it]
        assert timing["check"] == it.check
        assert len(timing["flops"]) == d.n_flops == len(r)
        ports = {port for _, port in d.async_ports}
        for p in timing["paths"]:
            assert p.check == it.check
            assert p.startpoint.split()[0] in ports
            assert p.clk_slew == pytest.approx(0.1)       # the SDC's clock transition, ideal clock
            if len(d.async_ports) == 1:
                assert p.pin_slew == pytest.approx(0.1)   # the input transition, the port drives the pin
        for f, v in r.items():
            assert v["paths"] >= 1
            assert len(v["values"]) == v["paths"]


def test_the_checks_cover_every_asynchronous_pin_and_clock_edge(timed, request):
    lib, t = timed
    which = which_of(lib)
    got = {(it.cell, it.pin, it.clk_pin, it.check, it.edge) for it in t}
    assert got == {(it.cell, it.pin, it.clk_pin, it.check, it.edge) for it in check_items(which, request)}
    if which == "ungated":
        assert got == {(c, p, k, chk, e) for c, p, k, e in
                       ((DFF, "RESET_B", "CLK", "rising"), (DFRTN, "RESET_B", "CLK_N", "falling"),
                        (DFSTP, "SET_B", "CLK", "rising"), (DFBBP, "RESET_B", "CLK", "rising"),
                        (DFBBP, "SET_B", "CLK", "rising")) for chk in ("recovery", "removal")}


def test_async_checks_left_out_are_listed_misses(plan):
    """A recovery or removal check the written library cannot time (its cell left out whole, or a path to
    its pin through a cell left out) is a listed miss in UNMET.md: its sign-off row, whose reason names
    the cell left out of the written library whole, beside the cell's own row; the same check runs on
    libs/ungated (test_async_slack_equals_own_interpolation[ungated]).  Every other one runs on the written
    library (test_async_slack_equals_own_interpolation[written]), and has no such row."""
    lo = gated_left_out()
    written = library("written")
    rows = unmet_rows()
    runs, why = plan
    assert set(runs) | set(why) == set(ITEMS) and not set(runs) & set(why)
    for it in ITEMS:
        row = async_row(it)
        args = (written, it.cell, it.pin, it.clk_pin, it.timing_type, "rise_constraint")
        if it in runs:
            assert it.cell not in lo.cells and "written" in ASYNC_ON[it]
            signoff.kit.read_written_table(*args)
            assert row not in rows, f"a stale UNMET.md row: {row}"
            continue
        assert row in rows, why[it]
        gone = [c for c in DESIGN_NEEDS[it.cell] if not holds("written", c)]
        if it.cell in lo.cells:
            assert not holds("written", it.cell)
            with pytest.raises(signoff.kit.TableNotFound):
                signoff.kit.read_written_table(*args)
        assert gone, f"{it}: the written library holds every cell of its design, yet gated_plan: {why[it]}"
        for c in gone:
            assert c in lo.cells, f"{c} is not in the written library and not in the summary's cells_left_out"
            assert c.removeprefix("sky130_fd_sc_hd__") in rows[row], (c, rows[row])
            assert f"cell {c} left out of the written library ({SPEC.corner})" in rows
        assert "left out of the written library whole" in rows[row] and "libs/ungated" in rows[row], rows[row]


DELTAS = [(1.1e-4, False), (-1.1e-4, False), (0.9e-4, True), (-0.9e-4, True)]


@pytest.mark.parametrize("delta,ok", DELTAS)
@pytest.mark.parametrize("item", ITEMS, ids=[f"{i.cell[16:]}-{i.pin}-{i.check}" for i in ITEMS])
def test_written_table_perturbed_around_the_tolerance(item, delta, ok, timed_ungated, tmp_path):
    """Every value of one written table moved by delta moves the look-up by exactly delta (the bilinear
    weights sum to 1); OpenSTA's numbers stay those of the unedited library."""
    lib, t = timed_ungated
    text = edit_table_values(lib.read_text(), item.cell, item.pin, item.timing_type, "rise_constraint",
                             lambda rows: [[v + delta for v in r] for r in rows], item.clk_pin)
    moved = write(tmp_path, "moved.lib", text)
    kw = dict(cell=item.cell, pin=item.pin, clk_pin=item.clk_pin, check=item.check, edge=item.edge)
    if ok:
        signoff.check_async_slack(moved, t[item], **kw)
    else:
        with pytest.raises(SignoffError, match="own look-up"):
            signoff.check_async_slack(moved, t[item], **kw)


@pytest.mark.parametrize("delta,ok", DELTAS)
def test_reported_slack_and_required_time_perturbed_around_the_tolerance(timed, delta, ok):
    """OpenSTA's slack (then its required time) of one path of each check moved by delta: the value
    recomputed from the report differs by delta."""
    lib, t = timed
    for it, timing in t.items():
        kw = dict(cell=it.cell, pin=it.pin, clk_pin=it.clk_pin, check=it.check, edge=it.edge)
        for field, why in (("slack", "OpenSTA slack"), ("required", "OpenSTA data required time")):
            paths = [dataclasses.replace(p, **{field: getattr(p, field) + delta}) if i == 0 else p
                     for i, p in enumerate(timing["paths"])]
            if ok:
                signoff.check_async_slack(lib, dict(timing, paths=paths), **kw)
            else:
                with pytest.raises(SignoffError, match=why):
                    signoff.check_async_slack(lib, dict(timing, paths=paths), **kw)


@pytest.mark.parametrize("item", ITEMS, ids=[f"{i.cell[16:]}-{i.pin}-{i.check}" for i in ITEMS])
def test_one_failing_check_among_all_is_named_alone(item, timed_ungated, tmp_path):
    """All ten recovery and removal checks together: one of them off by 1.1e-4 ns (OpenSTA's library
    time of one path, then the written table) fails and is the only one named; the rest pass."""
    lib, t = timed_ungated
    assert len(t) == len(ITEMS) == 10
    signoff.check_async(lib, t)
    bent = {it: (dict(tm, paths=[dataclasses.replace(tm["paths"][0], library=tm["paths"][0].library + 1.1e-4)]
                      + tm["paths"][1:]) if it == item else tm) for it, tm in t.items()}
    moved = write(tmp_path, "moved.lib", edit_table_values(
        lib.read_text(), item.cell, item.pin, item.timing_type, "rise_constraint",
        lambda rows: [[v - 1.1e-4 for v in r] for r in rows], item.clk_pin))
    for lib_, timings in ((lib, bent), (moved, t)):
        with pytest.raises(SignoffError) as e:
            signoff.check_async(lib_, timings)
        msg = str(e.value)
        assert msg.startswith(f"1 of {len(ITEMS)} recovery/removal checks failed")
        named = re.findall(r"^\[([^\]]+)\]", msg, re.M)
        assert named == [str(item)]


def test_check_async_refuses_no_paths_a_missing_table_and_a_path_of_the_other_check(timed_ungated, tmp_path):
    lib, t = timed_ungated
    with pytest.raises(SignoffError, match="no checks"):
        signoff.check_async(lib, {})
    with pytest.raises(SignoffError, match="no recovery paths"):
        signoff.check_async_slack(SYNTH, {"flops": [], "paths": []})
    for it in ITEMS:
        kw = dict(cell=it.cell, pin=it.pin, clk_pin=it.clk_pin, check=it.check, edge=it.edge)
        text = lib.read_text()
        t0, t1 = timing_span(text, it.cell, it.pin, it.timing_type, it.clk_pin)
        cut = write(tmp_path, "cut.lib", text[:t0] + text[t1:])
        with pytest.raises(SignoffError, match=f"{it.check} table"):
            signoff.check_async_slack(cut, t[it], **kw)
        other = "removal" if it.check == "recovery" else "recovery"
        with pytest.raises(SignoffError, match=f"a {it.check} path given to the {other} check"):
            signoff.check_async_slack(lib, t[it], **dict(kw, check=other))
    # the falling-edge table asked for on its rising edge: not in the library
    it = next(i for i in ITEMS if i.cell == DFRTN and i.check == "recovery")
    with pytest.raises(SignoffError, match="recovery table"):
        signoff.check_async_slack(lib, t[it], cell=DFRTN, pin="RESET_B", clk_pin="CLK_N", edge="rising")
    with pytest.raises(SignoffError, match="not one of"):
        signoff.check_async_slack(lib, t[it], cell=DFRTN, pin="RESET_B", clk_pin="CLK_N", check="setup")


def test_a_library_without_the_checked_table_gives_no_path(tmp_path):
    """OpenSTA finds no removal check at dfrtn_1's RESET_B once the removal_falling group is cut: the
    report says "No paths found." and time_async fails."""
    lib = library("ungated")
    text = lib.read_text()
    t0, t1 = timing_span(text, DFRTN, "RESET_B", "removal_falling", "CLK_N")
    cut = write(tmp_path, "cut.lib", text[:t0] + text[t1:])
    it = next(i for i in ITEMS if i.cell == DFRTN and i.check == "removal")
    with pytest.raises(SignoffError, match="no removal check path"):
        signoff.time_async(cut, SPEC, [it], tmp_path / "wd")


def test_time_async_refuses_a_cell_without_a_design(tmp_path):
    it = AsyncCheck("sky130_fd_sc_hd__dfrtp_2", "RESET_B", "CLK", "recovery", "rising")
    with pytest.raises(SignoffError, match="no design"):
        signoff.time_async(SYNTH, SPEC, [it], tmp_path)
    it = AsyncCheck(DFF, "SET_B", "CLK", "recovery", "rising")
    with pytest.raises(SignoffError, match="does not drive"):
        signoff.time_async(SYNTH, SPEC, [it], tmp_path)


# ------------------------------------------------------------------------------------------------
# arrivals that meet: the latest for recovery, the earliest for removal, in both orders


def test_worst_arrival_in_both_orders():
    assert signoff.worst_arrival([1.0, 1.3]) == 1.3
    assert signoff.worst_arrival([1.3, 1.0]) == 1.3
    assert signoff.worst_arrival([-0.2, -0.5]) == -0.2
    assert signoff.worst_arrival([-0.5, -0.2]) == -0.2
    assert signoff.worst_arrival([1.0, 1.3], "removal") == 1.0
    assert signoff.worst_arrival([1.3, 1.0], "removal") == 1.0
    with pytest.raises(SignoffError):
        signoff.worst_arrival([])
    with pytest.raises(SignoffError):
        signoff.worst_arrival([1.0, float("nan")])
    with pytest.raises(SignoffError, match="not one of"):
        signoff.worst_arrival([1.0], "hold")


TWO = """module two_resets (clk, ra_n, rb_n, d, q);
  input clk, ra_n, rb_n, d;
  output q;
  wire n1, r;
  sky130_fd_sc_hd__nand2_1 g1 (.A(ra_n), .B(rb_n), .Y(n1));
  sky130_fd_sc_hd__inv_1 g2 (.A(n1), .Y(r));
  sky130_fd_sc_hd__dfrtp_1 f (.CLK(clk), .D(d), .RESET_B(r), .Q(q));
endmodule
"""
TWO_SDC = """create_clock -name clk -period 4 [get_ports {clk}]
set_clock_transition 0.1 [get_clocks {clk}]
set_input_transition 0.3 [get_ports {ra_n}]
set_input_transition 0.05 [get_ports {rb_n}]
set_input_delay 1.0 -clock {clk} [get_ports {ra_n}]
set_input_delay 1.3 -clock {clk} [get_ports {rb_n}]
"""
# The two-reset design needs nand2_1's and inv_1's arcs and dfrtp_1's tables in the library.
TWO_ROW = ("sign-off c: two reset paths meeting at one dfrtp_1 through nand2_1 and inv_1, timed on the written "
           "library: recovery takes the later arrival, removal the earlier, in both orders; the look-up follows "
           "the template's variable order")
# On the written library only where it holds the three cells (whole cells: then every arc of TWO_ARCS and
# dfrtp_1's recovery and removal tables, test_every_cell_of_the_library_is_whole).
DFF_CHECKS = [(w, c) for c in ("recovery", "removal") for w in libs_for(TWO_ROW, DFF, NAND2, INV)]


def _dff_item(check):
    return next(i for i in ITEMS if i.cell == DFF and i.check == check)


@pytest.mark.parametrize("which,check", DFF_CHECKS, ids=[f"{w}-{c}" for w, c in DFF_CHECKS])
def test_two_reset_paths_meeting_at_one_flop_take_the_worst(which, check, tmp_path):
    """rst_a and rst_b reach one RESET_B through a nand2 and an inv with unequal arrivals: OpenSTA
    reports both paths; the check takes the later arrival for recovery, the earlier for removal, and
    the smaller slack, whatever the order."""
    lib = library(which)
    it = _dff_item(check)
    v = write(tmp_path, "two.v", TWO)
    sdc = write(tmp_path, "two.sdc", TWO_SDC)
    t = signoff.sta_time_async(lib, v, sdc, top="two_resets", check=check, workdir=tmp_path)
    assert t["flops"] == ["f"]
    starts = sorted(p.startpoint.split()[0] for p in t["paths"])
    assert starts == ["ra_n", "rb_n"]
    arrivals = [p.arrival for p in t["paths"]]
    assert arrivals[0] != pytest.approx(arrivals[1], abs=1e-3)
    worst = max(arrivals) if check == "recovery" else min(arrivals)
    for order in (t["paths"], list(reversed(t["paths"]))):
        r = signoff.check_async_slack(lib, dict(t, paths=order), check=check, edge=it.edge)["f"]
        assert r["paths"] == 2
        assert r["arrival"] == worst
        assert r["slack"] == pytest.approx(min(p.slack for p in t["paths"]), abs=TOL)
    # OpenSTA reports the worst path first: the later input (rb_n, 1.3 ns) for recovery, the earlier
    # one (ra_n, 1.0 ns) for removal
    assert t["paths"][0].startpoint.startswith("rb_n " if check == "recovery" else "ra_n ")


def _asymmetric(which, check):
    t = signoff.kit.read_written_table(library(which), DFF, "RESET_B", "CLK", f"{check}_rising", "rise_constraint")
    return t.index_1 != t.index_2 or bool(abs(t.values - t.values.T).max() > 1e-3)


# A table equal to its transpose reads the same in both orders (the synthetic removal table is one).
SWAPS = [(w, c) for w, c in DFF_CHECKS if _asymmetric(w, c)]


@pytest.mark.parametrize("which,check", SWAPS, ids=[f"{w}-{c}" for w, c in SWAPS])
def test_lookup_follows_the_template_variable_order(which, check, tmp_path):
    """vio_3_3_1 with variable_1 and variable_2 swapped: OpenSTA then reads index_1 as the RESET_B slew;
    the check follows the template and still agrees, and the unswapped reading does not (the CLK and
    RESET_B slews of the two-reset design differ)."""
    lib = library(which)
    text = lib.read_text()
    t0, t1 = group_span(text, 'lu_table_template ("vio_3_3_1")')
    block = (text[t0:t1].replace("variable_1 : related_pin_transition", "variable_1 : @")
             .replace("variable_2 : constrained_pin_transition", "variable_2 : related_pin_transition")
             .replace("variable_1 : @", "variable_1 : constrained_pin_transition"))
    assert block != text[t0:t1]
    swapped = write(tmp_path, "swapped.lib", text[:t0] + block + text[t1:])
    t = signoff.sta_time_async(swapped, write(tmp_path, "two.v", TWO), write(tmp_path, "two.sdc", TWO_SDC),
                               top="two_resets", check=check, workdir=tmp_path)
    assert t["paths"][0].clk_slew != pytest.approx(t["paths"][0].pin_slew, abs=0.01)
    signoff.check_async_slack(swapped, t, check=check)
    with pytest.raises(SignoffError, match="own look-up"):
        signoff.check_async_slack(lib, t, check=check)


# ------------------------------------------------------------------------------------------------
# tool output: a Warning line, an unparsed line


def test_a_log_with_one_warning_line_fails():
    clean = "Cell x\nLibrary y\n"
    signoff.check_messages(clean, "sta")
    for line in ("Warning: something", "Error: something", "ERROR: something",
                 "ABC: Warning: something else"):
        with pytest.raises(SignoffError, match="1 warning/error line"):
            signoff.check_messages(clean + line + "\n", "sta")
    # the messages a mapping run may accept, and only in full
    for msg in (signoff.ABC_COMBINATIONAL, signoff.COMPLEX_ASYNC_Q, signoff.ONE_WARNING):
        signoff.check_messages(msg + "\n", "yosys", allowed=(msg,))
        with pytest.raises(SignoffError):
            signoff.check_messages(msg[:-1] + "!\n", "yosys", allowed=(msg,))
    with pytest.raises(SignoffError):
        signoff.check_messages(signoff.COMPLEX_ASYNC_Q.replace("\\q", "\\p") + "\n", "yosys",
                               allowed=(signoff.COMPLEX_ASYNC_Q,))


def _fake_tool(tmp_path: Path, name: str, body: str) -> Path:
    bindir = tmp_path / "bin"
    bindir.mkdir(exist_ok=True)
    p = bindir / name
    p.write_text("#!/bin/sh\n" + body + "\n")
    p.chmod(p.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    return bindir


def test_a_warning_line_in_sta_output_fails(tmp_path, monkeypatch):
    real = shutil.which("sta")
    assert real, "sta not found on PATH"
    bindir = _fake_tool(tmp_path, "sta", f'"{real}" "$@"\nrc=$?\necho "Warning: planted by the test"\nexit $rc')
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SignoffError, match="Warning: planted"):
        signoff.sta_read(SYNTH, workdir=tmp_path)


def test_a_warning_line_in_yosys_output_fails(tmp_path, monkeypatch):
    real = shutil.which("yosys")
    assert real, "yosys not found on PATH"
    bindir = _fake_tool(tmp_path, "yosys", f'"{real}" "$@"\nrc=$?\necho "Warning: planted by the test"\nexit $rc')
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SignoffError, match="Warning: planted"):
        signoff.yosys_read(SYNTH, workdir=tmp_path)
    with pytest.raises(SignoffError, match="Warning: planted"):
        signoff.yosys_map(SYNTH, COUNTER, tmp_path / "map")


def test_a_library_opensta_warns_about_fails(tmp_path):
    """A values row one number short: OpenSTA warns, and sta_read fails on the warning."""
    text = edit_table_values(SYNTH.read_text(), DFF, "RESET_B", "recovery_rising", "rise_constraint",
                             lambda rows: [rows[0][:-1]] + rows[1:])
    lib = write(tmp_path, "short.lib", text)
    with pytest.raises(SignoffError, match="warning/error line"):
        signoff.sta_read(lib, workdir=tmp_path)


@pytest.fixture(scope="module")
def lib_cell_report(tmp_path_factory) -> str:
    wd = tmp_path_factory.mktemp("raw")
    return signoff.run_sta(signoff.TCL_DIR / "report_lib_cells.tcl", {"hrt_lib": library("ungated").resolve()}, wd)


def test_report_lib_cell_parser_both_sides(lib_cell_report):
    got = signoff.parse_report_lib_cell(lib_cell_report)
    assert set(got) == {c.name for c in SPEC.cells}
    lines = lib_cell_report.splitlines()
    for anchor in ("Timing arcs", " RESET_B input", "  Reg Set/Clr", "  ^ -> v", "File ", "  when ",
                   "  non-sequential setup", " Q_N output"):
        k = next(i for i, ln in enumerate(lines) if ln.startswith(anchor))
        bad = "\n".join(lines[:k + 1] + ["  something OpenSTA never printed"] + lines[k + 1:])
        with pytest.raises(SignoffError, match="not recognised|line"):
            signoff.parse_report_lib_cell(bad)
    # a role the parser does not know, and text after the end marker
    with pytest.raises(SignoffError):
        signoff.parse_report_lib_cell(lib_cell_report.replace("  Reg Set/Clr", "  Reg Preset/Clear"))
    with pytest.raises(SignoffError):
        signoff.parse_report_lib_cell(lib_cell_report.replace("  non-sequential hold", "  non-seq hold"))
    with pytest.raises(SignoffError, match="after the end marker"):
        signoff.parse_report_lib_cell(lib_cell_report + "\nstray\n")
    # output cut short (OpenSTA stopped early)
    with pytest.raises(SignoffError, match="end marker"):
        signoff.parse_report_lib_cell(lib_cell_report.replace("hrt-done\n", ""))


PARSE_CASES = [(DFF, "recovery"), (DFRTN, "removal"), (DFBBP, "recovery")]


@pytest.mark.parametrize("cell,check", PARSE_CASES)
def test_async_report_parser_both_sides(cell, check, timed_ungated):
    lib, t = timed_ungated
    it = next(i for i in ITEMS if i.cell == cell and i.check == check and i.pin == "RESET_B")
    text = t[it]["report"]
    kw = dict(pin=it.pin, clk_pin=it.clk_pin, check=it.check, edge=it.edge)
    assert len(signoff.parse_async_report(text, **kw)["paths"]) == len(t[it]["paths"])
    lines = text.splitlines()
    for anchor in ("Path Type:", "clock network delay", "data arrival time", "-----", "library "):
        k = next(i for i, ln in enumerate(lines) if anchor in ln)
        bad = "\n".join(lines[:k + 1] + ["   mystery row 1.0"] + lines[k + 1:])
        with pytest.raises(SignoffError):
            signoff.parse_async_report(bad, **kw)
    with pytest.raises(SignoffError, match="not recognised"):
        signoff.parse_async_report(text.replace(f"library {check} time", "library setup time", 1), **kw)
    with pytest.raises(SignoffError, match="end marker"):
        signoff.parse_async_report(text.replace("hrt-done", ""), **kw)
    no_path = re.sub(r"(hrt-flop \S+\n)(?:.*\n)*?(?=hrt-flop)", r"\1No paths found.\n", text, count=1)
    with pytest.raises(SignoffError, match=f"no {check} check path"):
        signoff.parse_async_report(no_path, **kw)
    # the report read as the other check, or against the other clock edge
    other = "removal" if check == "recovery" else "recovery"
    with pytest.raises(SignoffError, match=f"is not a {other} check"):
        signoff.parse_async_report(text, **dict(kw, check=other))
    flip = "falling" if it.edge == "rising" else "rising"
    with pytest.raises(SignoffError, match=f"against a {flip}-edge clock"):
        signoff.parse_async_report(text, **dict(kw, edge=flip))
    with pytest.raises(SignoffError, match="not rising or falling"):
        signoff.parse_async_report(text, **dict(kw, edge="both"))


# ------------------------------------------------------------------------------------------------
# empty or garbled Liberty, missing or crashing tools


def test_an_empty_liberty_fails(tmp_path):
    empty = write(tmp_path, "empty.lib", "")
    blank = write(tmp_path, "blank.lib", "\n\n")
    for lib in (empty, blank):
        with pytest.raises(SignoffError):
            signoff.sta_read(lib, workdir=tmp_path)
        with pytest.raises(SignoffError):
            signoff.yosys_read(lib, workdir=tmp_path)
    with pytest.raises(SignoffError, match="no such file"):
        signoff.sta_read(tmp_path / "absent.lib", workdir=tmp_path)


def test_a_truncated_liberty_fails(tmp_path):
    text = SYNTH.read_text()
    cut = write(tmp_path, "cut.lib", text[:len(text) // 2])
    with pytest.raises(SignoffError):
        signoff.sta_read(cut, workdir=tmp_path)
    with pytest.raises(SignoffError):
        signoff.yosys_read(cut, workdir=tmp_path)


def test_missing_tools_fail_with_their_names(tmp_path, monkeypatch, spec):
    empty = tmp_path / "nobin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SignoffError, match="sta: not found"):
        signoff.sta_read(SYNTH, workdir=tmp_path)
    with pytest.raises(SignoffError, match="yosys: not found"):
        signoff.yosys_read(SYNTH, workdir=tmp_path)
    with pytest.raises(SignoffError, match="yosys: not found"):
        signoff.yosys_map(SYNTH, COUNTER, tmp_path)
    with pytest.raises(SignoffError, match="yosys: not found"):
        signoff.time_async(SYNTH, spec, [_dff_item("recovery")], tmp_path)
    sdc = signoff.write_sdc(spec, tmp_path / "c.sdc")
    with pytest.raises(SignoffError, match="sta: not found"):
        signoff.sta_time_async(SYNTH, COUNTER, sdc, workdir=tmp_path)


@pytest.mark.parametrize("body,match", [("kill -SEGV $$", "crashed"), ("exit 139", "crashed"),
                                        ("exit 1", "exit 1")])
def test_a_crashing_or_failing_sta_fails(tmp_path, monkeypatch, body, match):
    bindir = _fake_tool(tmp_path, "sta", body)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SignoffError, match=match):
        signoff.sta_read(SYNTH, workdir=tmp_path)


# ------------------------------------------------------------------------------------------------
# checks that cannot run on the written library: listed misses (this block stays last: its parameters are
# the rows every test above registered through libs_for)

MISS_ROWS = sorted(WRITTEN_MISSES)


@pytest.mark.parametrize("row", MISS_ROWS, ids=[f"{i:02d}-" + re.sub(r"\W+", "-", r.split(" on the written")[0])[:48]
                                                 for i, r in enumerate(MISS_ROWS)])
def test_checks_the_written_library_cannot_run_are_listed_misses(row):
    """A check not run on the written library because the library does not hold a cell it needs (its
    committed cell names) is a row of UNMET.md whose reason names each such cell as left out of the
    written library whole, beside that cell's own row, and says where the check runs instead
    (libs/ungated); once the library holds the cells the check runs there and the row must be gone."""
    rows = unmet_rows()
    need = WRITTEN_MISSES[row]
    if holds("written", *need):
        assert row not in rows, f"a stale UNMET.md row: the check runs on the written library: {row}"
        return
    assert row in rows, f"cannot run on the written library and UNMET.md does not say so: {row}"
    why = rows[row]
    assert why.startswith("cannot run") and "left out of the written library whole" in why, why
    assert "libs/ungated" in why and "tests/test_" in why, why
    lo = gated_left_out()
    for c in sorted(need - HELD["written"]):
        assert c in lo.cells, f"{c} is not in the written library and not in the summary's cells_left_out"
        assert c.removeprefix("sky130_fd_sc_hd__") in why, (c, why)
        assert f"cell {c} left out of the written library ({SPEC.corner})" in rows
