"""The main job, run again from a copy of the project with an empty cache, reproduces the committed
libraries and the committed run summary's verdicts.

Every table and pin capacitance of both libraries (libs/ and libs/ungated/) is compared, to 1e-6 (ns
or pF: the library prints ten decimals).  The comparison itself is checked on copies of the committed
libraries made in tmp_path (no fresh run): one value off by 1.1 x TOL fails and by 0.9 x TOL passes;
a truncated, garbled, empty or missing file, a NaN value, and a library with one entry fewer or more
fail."""
import json
import re
from decimal import Decimal
from pathlib import Path

import numpy as np
import pytest

from heldreset_tables.kit import LibertyReadError, TableNotFound, kit_cell_info, read_written_table

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "libs" / "heldreset_tables__tt_025C_1v80.lib"
UNGATED = ROOT / "libs" / "ungated" / LIB.name
CELLS = ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]
TOL = 1e-6


def entries(lib):
    try:
        return _entries(lib)
    except (LibertyReadError, TableNotFound) as e:
        raise AssertionError(f"{Path(lib).name}: cannot read the library: {e}") from None


def _entries(lib):
    out = {}
    for cell in CELLS:
        info = kit_cell_info(lib, cell)
        for p in info.pins.values():
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if getattr(p, k) is not None:
                    out[(cell, p.name, k)] = np.array([getattr(p, k)])
            for t in p.timings:
                out[(cell, p.name, t.related_pin, t.timing_type, t.when, "sense")] = t.timing_sense
                for tname in t.tables:
                    out[(cell, p.name, t.related_pin, t.timing_type, t.when, tname)] = read_written_table(
                        lib, cell, p.name, t.related_pin, t.timing_type, tname, t.when).values
    return out


def compare(fresh, committed):
    a, b = entries(fresh), entries(committed)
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


def test_fresh_run_reproduces_the_library(fresh_run):
    assert compare(fresh_run["lib"], LIB) > 40


def test_fresh_run_reproduces_the_ungated_library(fresh_run):
    assert compare(fresh_run["ungated"], UNGATED) > 40


def test_fresh_run_reproduces_the_verdicts(fresh_run):
    committed = json.loads((ROOT / "reports" / "tt_025C_1v80.json").read_text())
    s = fresh_run["summary"]
    assert [m["item"] for m in s["misses"]] == [m["item"] for m in committed["misses"]]
    for cls, v in committed["measured_classes"].items():
        assert s["measured_classes"][cls]["met"] == v["met"]
        assert abs(s["measured_classes"][cls]["median_rel_err"] - v["median_rel_err"]) < 1e-9
    # an empty cache at the start: the only hits are runs made earlier in the same run, by the compared
    # bisection, at most three a point: its settle check repeats the interpolating search's reference run
    # (pushout), its bracket's passing end repeats its settle check, and its lo end repeats a first
    # point's wide lo end or a pulse width's rail-limited width.  A cache that was not empty would give
    # hits for most of the transients.
    assert s["transients"] > 1000 and 0 <= s["cache_hits"] <= 3 * s["searches"]


def test_gated_library_is_the_ungated_one_minus_the_misses():
    a, b = entries(LIB), entries(UNGATED)
    for k, v in a.items():
        if isinstance(v, np.ndarray):
            np.testing.assert_array_equal(v, b[k])
        else:
            assert v == b[k]
    missing = {k[:6] for k in b if k not in a}
    committed = json.loads((ROOT / "reports" / "tt_025C_1v80.json").read_text())
    assert len(committed["misses"]) == len([k for k in missing if k[5] != "sense"])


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


# (library, anchors leading to the value): a table value of inv_1 in libs/, a pin capacitance of
# dfrtp_1 in libs/ungated/
VALUES = {
    "table": (LIB, (f'cell ("{INV}")', "cell_rise (", "values (\"")),
    "capacitance": (UNGATED, ('cell ("sky130_fd_sc_hd__dfrtp_1")', 'pin ("D")', "rise_capacitance : ")),
}


@pytest.mark.parametrize("what", sorted(VALUES))
def test_compare_fails_just_past_tol_and_passes_just_inside(tmp_path, what):
    src, anchors = VALUES[what]
    assert compare(_copy(tmp_path, src, "same.lib"), src) > 40
    for factor, passes in (("1.1", False), ("-1.1", False), ("0.9", True), ("-0.9", True)):
        delta = str(Decimal(factor) * Decimal(str(TOL)))
        lib = _copy(tmp_path, src, f"shift{factor}.lib", lambda s: _shift_number(s, delta, *anchors))
        if passes:
            assert compare(lib, src) > 40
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
    msg = f"cannot read the library: .*no cell '{INV}'" if what == "cell" else "not in the fresh one"
    with pytest.raises(AssertionError, match=msg):
        compare(lib, LIB)
    # and the other way round: the fresh library writes an entry the committed one lacks
    msg = f"cannot read the library: .*no cell '{INV}'" if what == "cell" else "not in the committed library"
    with pytest.raises(AssertionError, match=msg):
        compare(LIB, lib)
