"""Catalog item 3: a run whose values are unchanged writes nothing, each value compared at its own
resolution (outputs.same_values): constraint values within the search's resolution, every other number
of the summary within outputs.SUMMARY_RTOL, the rest of the libraries line for line."""
import json
import re
from pathlib import Path

import pytest

from heldreset_tables import outputs
from heldreset_tables.spec import load

ROOT = Path(__file__).resolve().parent.parent.parent
UNGATED = ROOT / "libs" / "ungated" / "heldreset_tables__tt_025C_1v80.lib"
SUMMARY = ROOT / "reports" / "tt_025C_1v80.json"
RES = 0.2e-12                        # spec/tt.toml [bisection] resolution, checked below


def test_the_resolution_is_the_specs():
    assert load(ROOT / "spec" / "tt.toml").resolution == pytest.approx(RES, rel=0, abs=1e-25)


def _set(tmp_path, lib_text: str, summary: dict):
    """A set in place (the committed ungated library and summary) and a staged one with lib_text and
    summary; returns what publish did (the run kept, or None: written) and the library and summary paths."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    lib, js, md = tmp_path / "a.lib", tmp_path / "a.json", tmp_path / "a.md"
    lib.write_text(UNGATED.read_text())
    js.write_text(SUMMARY.read_text())
    md.write_text("old report\n")
    s = outputs.OutputSet()
    s.stage(lib, lib_text)
    s.stage(js, json.dumps(summary))
    s.stage(md, "new report\n")
    return outputs.publish(s, [lib], js, "new-run", resolution_s=RES), md


def _old():
    return json.loads(SUMMARY.read_text())


def _line_of(text: str, group: str) -> int:
    """The index of the first `values` line inside the first group `group (` of the library."""
    lines = text.splitlines()
    for i, l in enumerate(lines):
        if l.strip().startswith(f"{group} ("):
            for k in range(i + 1, len(lines)):
                if lines[k].strip().startswith("values"):
                    return k
    raise AssertionError(f"no {group} values in {UNGATED}")


def _shift_first_number(text: str, k: int, delta_ns: float) -> str:
    """The library text with the first number of line k moved by delta_ns, printed as the writer prints
    (%.10f)."""
    lines = text.splitlines(keepends=True)
    m = re.search(r"-?\d+\.\d+", lines[k])
    lines[k] = lines[k][:m.start()] + "%.10f" % (float(m.group()) + delta_ns) + lines[k][m.end():]
    return "".join(lines)


@pytest.mark.parametrize("delta_ps, kept", [(0.199, True), (0.201, False), (0.19, True), (-0.19, True),
                                            (-0.21, False)])
def test_a_constraint_table_value_is_compared_at_the_search_resolution(tmp_path, delta_ps, kept):
    text = UNGATED.read_text()
    k = _line_of(text, "rise_constraint")
    new = _shift_first_number(text, k, delta_ps * 1e-3)
    assert new != text
    got, md = _set(tmp_path, new, _old())
    assert (got is not None) == kept, (delta_ps, got)
    assert md.read_text() == ("old report\n" if kept else "new report\n")


@pytest.mark.parametrize("group", ["cell_rise", "rise_transition"])
def test_a_delay_table_value_one_printed_digit_off_is_written(tmp_path, group):
    """A delay or transition table is compared at the Liberty's printed digits: one unit of the last
    printed decimal (1e-10 ns) writes the set."""
    text = UNGATED.read_text()
    new = _shift_first_number(text, _line_of(text, group), 1e-10)
    assert _set(tmp_path, new, _old())[0] is None


def test_a_constraint_index_or_a_changed_word_is_written(tmp_path):
    text = UNGATED.read_text()
    k = _line_of(text, "rise_constraint") - 1              # the index_1 line just above the values
    assert "index_1" in text.splitlines()[k]
    assert _set(tmp_path, _shift_first_number(text, k, 1e-4), _old())[0] is None
    assert _set(tmp_path, text.replace("timing_type : removal", "timing_type : recovery", 1), _old())[0] is None
    assert _set(tmp_path, text + "\n", _old())[0] is None            # a line more


def test_the_same_libraries_and_summary_are_kept(tmp_path):
    assert _set(tmp_path, UNGATED.read_text(), _old())[0] == _old()["run"]


def _first_rel_err(s: dict) -> tuple[str, float]:
    k = next(k for k, v in s["tables"].items() if v["median_rel_err"])
    return k, s["tables"][k]["median_rel_err"]


@pytest.mark.parametrize("rel, kept", [(1e-12, True), (0.9e-9, True), (1.1e-9, False), (-1.1e-9, False),
                                       (1e-6, False)])
def test_a_derived_figure_is_compared_within_the_summary_rtol(tmp_path, rel, kept):
    """The catalog's case: a cold run's summary 1e-12 (relative) from the committed one writes nothing; a
    change just past SUMMARY_RTOL writes the set."""
    assert outputs.SUMMARY_RTOL == 1e-9
    s = _old()
    k, v = _first_rel_err(s)
    s["tables"][k]["median_rel_err"] = v * (1 + rel)
    assert (_set(tmp_path, UNGATED.read_text(), s)[0] is not None) == kept


@pytest.mark.parametrize("delta_ps, kept", [(0.19, True), (0.21, False), (-0.21, False)])
def test_a_summary_constraint_value_is_compared_at_the_search_resolution(tmp_path, delta_ps, kept):
    """A choices row's constraint value (written_s, not in the library) and a compared search point's
    value are constraint values: within the search's resolution they are the same."""
    for where in ("choices", "compare"):
        s = _old()
        row = s["choices"][0] if where == "choices" else s["search"]["compare"]["points"][0]
        key = "written_s" if where == "choices" else "value_s"
        row[key] += delta_ps * 1e-12
        assert (_set(tmp_path / where, UNGATED.read_text(), s)[0] is not None) == kept, where


def test_garbled_or_missing_summary_values_are_written(tmp_path):
    """A key lost, a value that turned into a string, a NaN for a number, a row more: written."""
    base = _old()
    k, _ = _first_rel_err(base)
    cases = []
    s = _old(); del s["tables"][k]; cases.append(s)
    s = _old(); s["tables"][k]["median_rel_err"] = "0.01"; cases.append(s)
    s = _old(); s["tables"][k]["median_rel_err"] = float("nan"); cases.append(s)
    s = _old(); s["choices"].append(dict(s["choices"][0])); cases.append(s)
    s = _old(); s["cells_written"] = list(reversed(s["cells_written"])); cases.append(s)
    for i, s in enumerate(cases):
        assert _set(tmp_path / str(i), UNGATED.read_text(), s)[0] is None, i


def test_without_a_resolution_a_constraint_value_must_be_equal():
    assert outputs.same_numbers({"written_s": 1e-10}, {"written_s": 1e-10}, None)
    assert not outputs.same_numbers({"written_s": 1e-10}, {"written_s": 1e-10 + 1e-16}, None)
    assert outputs.same_numbers({"x": 1e-10}, {"x": 1e-10 * (1 + 1e-12)}, None)


def test_a_count_or_a_flag_must_be_equal():
    assert not outputs.same_numbers({"points": 9}, {"points": 10}, RES)
    assert not outputs.same_numbers({"met": True}, {"met": 1}, RES)
    assert not outputs.same_numbers({"x": None}, {"x": 0.0}, RES)
