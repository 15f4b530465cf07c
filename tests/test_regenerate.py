"""The main job, run again from a copy of the project with an empty cache on CI's fixed sample of cells and
arcs (tests/cases/ci_sample.toml: dfrtp_1 and the combinational cells whole, two arc kinds of each other
flop), reproduces the committed tables and the committed run summary's per-(cell, class) figures.

Every table and pin capacitance of the fresh ungated library (every measured table) is compared with the
committed ungated library, to 1e-6 (ns or pF: the library prints ten decimals), and the committed entries of
the sampled arcs must all be there.  The gated library is not compared entry by entry: a class's verdict
over all cells depends on cells and arcs the sample leaves out; instead every (cell, class) the fresh run
judges must have the committed points, median and verdict, and the committed gated library must hold the
committed ungated one's whole cells (those the summary writes), entry for entry.  The comparison itself is
checked on copies of the committed libraries made in tmp_path (no fresh run): one value off by 1.1 x TOL
fails and by 0.9 x TOL passes; a truncated, garbled, empty or missing file, a NaN value, and a library with one entry fewer or
more fail."""
import json
import re
from decimal import Decimal
from pathlib import Path

import numpy as np
import pytest

from conftest import sample_cells
from heldreset_tables import flop
from heldreset_tables.kit import LibertyReadError, TableNotFound, cell_names, kit_cell_info, read_written_table

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "libs" / "heldreset_tables__tt_025C_1v80.lib"
UNGATED = ROOT / "libs" / "ungated" / LIB.name
TOL = 1e-6


def entries(lib, keep=None):
    try:
        return _entries(lib, keep)
    except (LibertyReadError, TableNotFound) as e:
        raise AssertionError(f"{Path(lib).name}: cannot read the library: {e}") from None


def _entries(lib, keep=None):
    """Every table, timing sense and pin capacitance of the library's cells; keep: {cell: (set of timing
    group keys (pin, related, timing_type, when), capacitances wanted)} to take only those."""
    out = {}
    cells = cell_names(lib) if keep is None else list(keep)
    for cell in cells:
        info = kit_cell_info(lib, cell)
        groups, caps = keep[cell] if keep is not None else (None, True)
        for p in info.pins.values():
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if caps and getattr(p, k) is not None:
                    out[(cell, p.name, k)] = np.array([getattr(p, k)])
            for t in p.timings:
                if groups is not None and (p.name, t.related_pin, t.timing_type, t.when) not in groups:
                    continue
                out[(cell, p.name, t.related_pin, t.timing_type, t.when, "sense")] = t.timing_sense
                for tname in t.tables:
                    out[(cell, p.name, t.related_pin, t.timing_type, t.when, tname)] = read_written_table(
                        lib, cell, p.name, t.related_pin, t.timing_type, tname, t.when).values
    return out


def sample_keep(kit_lib) -> dict:
    """{cell: (timing group keys of the sampled arcs, capacitances sampled)}: a flop's groups through its own
    function (flop.arcdefs); a combinational cell, sampled whole, every group (None)."""
    out = {}
    for cell, arcs in sample_cells().items():
        info = kit_cell_info(kit_lib, cell)
        if info.ff is None:
            out[cell] = (None, "capacitance" in arcs)
        else:
            out[cell] = ({a.key for a in flop.arcdefs(info) if a.arc in arcs}, "capacitance" in arcs)
    return out


def compare(fresh, committed, keep=None):
    """Every entry of `fresh` equals the committed one within TOL, and both hold the same entries (of the
    sampled arcs only, with keep)."""
    a, b = entries(fresh), entries(committed, keep)
    only_a, only_b = sorted(set(a) - set(b), key=str), sorted(set(b) - set(a), key=str)
    assert not only_a and not only_b, ("the fresh run writes other entries: "
                                       f"not in the committed library {only_a}, not in the fresh one {only_b}")
    bad = []
    for k in a:
        if isinstance(a[k], np.ndarray) or isinstance(b[k], np.ndarray):
            x, y = np.asarray(a[k], dtype=float), np.asarray(b[k], dtype=float)
            if x.shape != y.shape:
                bad.append(f"{k}: shape {x.shape} != {y.shape}")
            elif not np.all(np.abs(x - y) <= TOL):        # a NaN on either side fails too
                bad.append(f"{k}: max difference {np.max(np.abs(x - y)):.3g} > {TOL:g}")
        elif a[k] != b[k]:
            bad.append(f"{k}: {a[k]} != {b[k]}")
    assert not bad, "\n".join(bad)
    return len(a)


def kit_lib():
    from heldreset_tables.spec import load
    return load(ROOT / "spec" / "tt.toml", tools=()).kit_liberty


def test_fresh_run_reproduces_the_ungated_library_on_the_sample(fresh_run):
    assert compare(fresh_run["ungated"], UNGATED, sample_keep(kit_lib())) > 100


def test_the_sample_is_fixed_and_covers_every_cell_kind():
    """The sample names every flop of the spec (each with the arc its planted fault names) and the
    combinational cells; dfrtp_1 and the combinational cells whole."""
    from heldreset_tables.spec import load
    spec = load(ROOT / "spec" / "tt.toml", tools=())
    s = sample_cells()
    assert set(s) == {c.name for c in spec.cells}
    for c in spec.cells:
        assert set(s[c.name]) <= set(c.arcs)
        if c.kind == "comb" or c.name.endswith("dfrtp_1"):
            assert s[c.name] == c.arcs
    assert "recovery" in s["sky130_fd_sc_hd__dfrtn_1"] and "preset" in s["sky130_fd_sc_hd__dfstp_4"]
    assert "clock_to_q" in s["sky130_fd_sc_hd__dfbbp_1"]


def test_fresh_run_reproduces_the_cell_class_figures(fresh_run):
    committed = json.loads((ROOT / "reports" / "tt_025C_1v80.json").read_text())
    s = fresh_run["summary"]
    have = {(r["cell"], r["cls"]): r for r in committed["cell_classes"]}
    assert s["cell_classes"]
    for r in s["cell_classes"]:
        c = have.get((r["cell"], r["cls"]))
        assert c is not None, (r["cell"], r["cls"])
        assert c["points"] == r["points"] and c["met"] == r["met"], (r, c)
        assert abs(c["median_rel_err"] - r["median_rel_err"]) < 1e-9, (r, c)
    # an empty cache at the start: the only hits are runs made earlier in the same run (the choices' checks
    # repeat decks the searches made; the sample runs no compared bisection), fewer than three a search.
    # A cache that was not empty would give hits for most of the transients.
    assert s["search"]["compare"] is None
    assert s["transients"] > 1000 and 0 <= s["cache_hits"] <= 3 * s["searches"]


def test_gated_library_is_the_ungated_one_less_the_cells_left_out():
    """The committed library holds exactly the cells the committed summary says it writes, each whole (every
    timing group, table and limit of the kit's cell) and entry for entry the ungated library's; every cell
    with a miss is among those left out, and every cell left out has its reason."""
    from heldreset_tables.kitgate import written_cell_gaps
    committed = json.loads((ROOT / "reports" / "tt_025C_1v80.json").read_text())
    assert cell_names(LIB) == committed["cells_written"]
    assert set(committed["cells_written"]) | set(committed["cells_left_out"]) == set(committed["cells"])
    assert not set(committed["cells_written"]) & set(committed["cells_left_out"])
    assert set(committed["cells_left_out_why"]) == set(committed["cells_left_out"])
    missed = {m["item"].split()[0] for m in committed["misses"]}
    assert missed <= set(committed["cells_left_out"])
    assert written_cell_gaps(LIB, kit_lib()) == {}
    a, b = entries(LIB), entries(UNGATED)
    assert set(a) == {k for k in b if k[0] in committed["cells_written"]}
    for k, v in a.items():
        if isinstance(v, np.ndarray):
            np.testing.assert_array_equal(v, b[k])
        else:
            assert v == b[k]


# ------------------------------------------------------------------------------------------------
# the comparison itself, on copies of the committed libraries (no fresh run)

INV = "sky130_fd_sc_hd__inv_1"


def _copy(tmp_path, src: Path, name: str, edit=None) -> Path:
    assert src.is_file(), f"{src.relative_to(ROOT)} is missing"
    text = src.read_text()
    if edit is not None:
        new = edit(text)
        assert new != text, "the edit changed nothing"
        text = new
    out = tmp_path / name
    out.write_text(text)
    return out


def _span(text: str, *anchors: str) -> int:
    """Offset just after the last of a chain of anchors, each searched after the previous one."""
    i = 0
    for a in anchors:
        j = text.find(a, i)
        assert j >= 0, f"{a!r} not found after offset {i}"
        i = j + len(a)
    return i


def _replace_number(text: str, new, *anchors: str) -> str:
    """The first number after the anchors replaced by new(old number text)."""
    i = _span(text, *anchors)
    m = re.compile(r"-?\d+\.\d+").search(text, i)
    return text[:m.start()] + new(m.group(0)) + text[m.end():]


def _shift_number(text: str, delta: str, *anchors: str) -> str:
    """The first number after the anchors, moved by delta, in exact decimal arithmetic."""
    return _replace_number(text, lambda x: f"{Decimal(x) + Decimal(delta):.10f}", *anchors)


# (library, anchors leading to the value): a table value of inv_1 and a pin capacitance of dfrtp_1, in
# libs/ungated/ (the comparison CI makes; the library to time with may hold a few cells only)
VALUES = {
    "table": (UNGATED, (f'cell ("{INV}")', "cell_rise (", "values (\"")),
    "capacitance": (UNGATED, ('cell ("sky130_fd_sc_hd__dfrtp_1")', 'pin ("D")', "rise_capacitance : ")),
}


@pytest.mark.parametrize("what", sorted(VALUES))
def test_compare_fails_just_past_tol_and_passes_just_inside(tmp_path, what):
    src, anchors = VALUES[what]
    assert compare(_copy(tmp_path, src, "same.lib"), src) > 100
    for factor, passes in (("1.1", False), ("-1.1", False), ("0.9", True), ("-0.9", True)):
        delta = str(Decimal(factor) * Decimal(str(TOL)))
        lib = _copy(tmp_path, src, f"shift{factor}.lib", lambda s: _shift_number(s, delta, *anchors))
        if passes:
            assert compare(lib, src) > 100
        else:
            with pytest.raises(AssertionError, match="max difference 1.1e-06 > 1e-06"):
                compare(lib, src)


def test_compare_fails_on_a_nan_value(tmp_path):
    lib = _copy(tmp_path, LIB, "nan.lib",
                lambda s: _replace_number(s, lambda x: "nan", f'cell ("{INV}")', "cell_fall (", "values (\""))
    with pytest.raises(AssertionError, match=r"'cell_fall'\): max difference nan"):
        compare(lib, LIB)
    with pytest.raises(AssertionError, match=r"'cell_fall'\): max difference nan"):
        compare(LIB, lib)


@pytest.mark.parametrize("how", ["truncated", "garbled_number", "garbled_brace", "empty", "missing"])
def test_compare_fails_on_an_unreadable_library(tmp_path, how):
    edits = {
        "truncated": lambda s: s[:len(s) // 2],
        "garbled_number": lambda s: _replace_number(s, lambda x: x[:4] + "x" + x[5:], f'cell ("{INV}")',
                                                    "cell_rise (", "values (\""),
        "garbled_brace": lambda s: s.replace(f'cell ("{INV}") {{', f'cell ("{INV}") {{ {{', 1),
        "empty": lambda s: "",
    }
    if how == "missing":
        lib = tmp_path / "nokit.lib"
    else:
        lib = _copy(tmp_path, LIB, f"{how}.lib", edits[how])
    reason = {"truncated": "cannot parse as Liberty", "garbled_number": "inv_1/Y .* cell_rise: values: cannot read",
              "garbled_brace": "cannot parse as Liberty", "empty": "empty Liberty file",
              "missing": "no such Liberty file"}[how]
    with pytest.raises(AssertionError, match=rf"{lib.name}: cannot read the library: .*{reason}"):
        compare(lib, LIB)
    with pytest.raises(AssertionError, match=rf"{lib.name}: cannot read the library: .*{reason}"):
        compare(LIB, lib)


@pytest.mark.parametrize("what", ["table", "capacitance", "cell"])
def test_compare_fails_on_a_library_missing_one_entry(tmp_path, what):
    def drop_table(s):
        i = _span(s, f'cell ("{INV}")')
        j = s.index("fall_transition (", i)
        start = s.rindex("\n", 0, j) + 1
        end = s.index("}\n", j) + 2
        return s[:start] + s[end:]

    def drop_cap(s):
        i = _span(s, f'cell ("{INV}")')
        m = re.compile(r"^\s*fall_capacitance : [\d.]+;\n", re.M).search(s, i)
        return s[:m.start()] + s[m.end():]

    def drop_cell(s):
        i = s.index(f'cell ("{INV}")')
        j = s.find("\n    cell (", i + 1)
        j = j + 1 if j >= 0 else s.rindex("}")
        return s[:i] + s[j:].lstrip(" ")

    edit = {"table": drop_table, "capacitance": drop_cap, "cell": drop_cell}[what]
    lib = _copy(tmp_path, LIB, f"missing_{what}.lib", edit)
    with pytest.raises(AssertionError, match="not in the fresh one"):
        compare(lib, LIB)
    # and the other way round: the fresh library writes an entry the committed one lacks
    msg = "not in the committed library"
    with pytest.raises(AssertionError, match=msg):
        compare(LIB, lib)


@pytest.mark.parametrize("edit", ["an arc the spec lacks", "a cell the spec lacks", "garbled"])
def test_a_sample_the_spec_does_not_hold_fails(tmp_path, monkeypatch, edit):
    import conftest
    text = conftest.SAMPLE.read_text()
    new = {"an arc the spec lacks": lambda t: t.replace('arcs = ["preset", "removal"', 'arcs = ["clear", "removal"'),
           "a cell the spec lacks": lambda t: t.replace("sky130_fd_sc_hd__dfstp_4", "sky130_fd_sc_hd__nokit_4"),
           "garbled": lambda t: t.replace("\n[[cell]]\n", "\n[[cell]\n", 1)}[edit](text)
    assert new != text
    sample = tmp_path / "sample.toml"
    sample.write_text(new)
    monkeypatch.setattr(conftest, "SAMPLE", sample)
    copy = tmp_path / "copy"
    (copy / "spec").mkdir(parents=True)
    (copy / "spec" / "tt.toml").write_text((ROOT / "spec" / "tt.toml").read_text())
    with pytest.raises(Exception):
        conftest.use_sample(copy)
