"""The spec is read strictly: unknown sections and keys are refused by name, every value that cannot be
read is refused with its key and its text (never a traceback), [search] is parsed and checked, and the
output paths are taken from the spec file's own folder."""
import json
import math
import tomllib
from pathlib import Path

import pytest

from heldreset_tables.outputs import output_paths
from heldreset_tables.spec import SpecError, load

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "tt.toml"
SS = ROOT / "spec" / "ss.toml"


def _variant(tmp_path, old, new, src=SPEC, name="spec.toml"):
    text = src.read_text()
    assert text.count(old) == 1, old
    p = tmp_path / name
    p.write_text(text.replace(old, new))
    return p


def _refused(p) -> str:
    with pytest.raises(SpecError) as e:
        load(p)
    return str(e.value)


# ------------------------------------------------------------------------------------------------
# unknown sections and keys

UNKNOWN = [
    # (old, new, the message's start)
    ("[simulation]\n", "[simulaton]\n", "[simulaton]: unknown section"),
    ("[[cell]]\nname = \"sky130_fd_sc_hd__buf_1\"", "[[cel]]\nname = \"sky130_fd_sc_hd__buf_1\"",
     "[[cel]]: unknown section"),
    ("pushout_fraction = 0.10", "pushot_fraction = 0.10", "criteria.pushot_fraction: unknown key"),
    ("pushout_fraction = 0.10", "pushout_fraction = 0.10\npushot_fraction = 0.20",
     "criteria.pushot_fraction: unknown key"),
    ("title = ", "titel = ", "titel: unknown key"),
    ("method = \"itp\"", "metod = \"itp\"", "search.metod: unknown key"),
    ("widen_times = 3", "widen_times = 3\nwiden_time = 3", "search.widen_time: unknown key"),
    ("tolerance = 0.10", "tolerance = 0.10\ntolerence = 0.2", "timed_path.tolerence: unknown key"),
    ('kind = "comb"\narcs = ["combinational", "capacitance"]\n\n[[cell]]\nname = "sky130_fd_sc_hd__inv_1"',
     'kind = "comb"\narc = ["combinational"]\narcs = ["combinational", "capacitance"]\n\n[[cell]]\n'
     'name = "sky130_fd_sc_hd__inv_1"', "cell[4].arc: unknown key"),
    ('pulse_width = "constraint_3_0_1"\n',
     'pulse_width = "constraint_3_0_1"\n[grids.override.vio_3_3_1]\nindex_1 = ["0.01ns", "0.5ns", "1.5ns"]\n'
     'index_3 = ["1ns", "2ns"]\n', "grids.override.vio_3_3_1.index_3: unknown key"),
]


@pytest.mark.parametrize("old,new,start", UNKNOWN, ids=[u[2] for u in UNKNOWN])
def test_unknown_sections_and_keys_are_refused_by_name(tmp_path, old, new, start):
    """An unknown section or key stops the spec with its own name, also where a known key of the same
    table is then missing (a misspelt key is named, not only the key it was meant to be)."""
    msg = _refused(_variant(tmp_path, old, new))
    assert msg.startswith(start), msg


def test_a_misspelt_required_key_also_names_the_missing_one(tmp_path):
    """pushot_fraction for pushout_fraction: the message names the unknown key and the missing one."""
    msg = _refused(_variant(tmp_path, "pushout_fraction = 0.10", "pushot_fraction = 0.10"))
    assert msg.startswith("criteria.pushot_fraction: unknown key") and "criteria.pushout_fraction: missing" in msg


def test_unknown_key_of_a_class_bound_and_an_unknown_class(tmp_path):
    """kit_gate.class_bound.<class> takes bound and reason only, and <class> must be an arc class of the
    kit gate; a bound that is not a number is refused with its key and text."""
    base = "median_rel_error = 0.10                 # per arc class, written values against the kit's tt values\n"
    msg = _refused(_variant(tmp_path, base, base + '[kit_gate.class_bound.setup]\nbound = 0.15\n'
                                                   'reason = "measured"\nbund = 0.1\n'))
    assert msg.startswith("kit_gate.class_bound.setup.bund: unknown key"), msg
    msg = _refused(_variant(tmp_path, base, base + '[kit_gate.class_bound.setpu]\nbound = 0.15\n'
                                                   'reason = "measured"\n'))
    assert msg.startswith("kit_gate.class_bound.setpu: unknown class"), msg
    msg = _refused(_variant(tmp_path, base, base + '[kit_gate.class_bound.setup]\nbound = "0.15x"\n'
                                                   'reason = "measured"\n'))
    assert msg.startswith("kit_gate.class_bound.setup.bound") and "0.15x" in msg, msg
    s = load(_variant(tmp_path, base, base + '[kit_gate.class_bound."pulse width"]\nbound = 0.15\n'
                                             'reason = "measured"\n'))
    assert s.kit_class_bounds == {"pulse width": (0.15, "measured")}


def test_a_section_where_a_value_belongs_and_a_value_where_a_section_belongs(tmp_path):
    """`kit = "x"` (a value for a section) and `[title]` (a section for a value) name the key."""
    text = SPEC.read_text()
    p = tmp_path / "a.toml"
    p.write_text('kit = "sky130A"\n' + text.replace("[kit]\n", "[kitt]\n"))
    msg = _refused(p)
    assert msg.startswith("kit: 'sky130A' must be a section"), msg
    p.write_text(text.replace('title = "the dfrtp_1 flop family at tt_025C_1v80"', '[title]\nname = "x"'))
    assert _refused(p).startswith("title: ")


# ------------------------------------------------------------------------------------------------
# [search]

def test_search_values_of_the_default_spec():
    """spec/tt.toml states [search]: method itp, compare bisection, 10 ps, 4, 3."""
    s = load(SPEC)
    assert (s.search_method, s.search_compare) == ("itp", "bisection")
    assert s.bracket_half_width == pytest.approx(10e-12)
    assert s.widen_factor == 4.0 and s.widen_times == 3 and isinstance(s.widen_times, int)


def test_search_defaults_without_the_section():
    """spec/ss.toml has no [search]: method itp, compare bisection, 10 ps, 4, 3."""
    assert "[search]" not in SS.read_text()
    s = load(SS)
    assert (s.search_method, s.search_compare, s.widen_factor, s.widen_times) == ("itp", "bisection", 4.0, 3)
    assert s.bracket_half_width == pytest.approx(10e-12)


def test_search_keys_that_are_not_given_take_their_defaults(tmp_path):
    """Inside [search], method is required and every other key has its default."""
    block = ('method = "itp"\ncompare = "bisection"\nbracket_half_width = "10ps"\nwiden_factor = 4\n'
             'widen_times = 3\n')
    s = load(_variant(tmp_path, block, 'method = "bisection"\n'))
    assert (s.search_method, s.search_compare, s.widen_factor, s.widen_times) == ("bisection", "bisection", 4.0, 3)
    assert s.bracket_half_width == pytest.approx(10e-12)
    msg = _refused(_variant(tmp_path, block, 'compare = "none"\n'))
    assert msg.startswith("search.method: missing"), msg
    s = load(_variant(tmp_path, block, 'method = "itp"\ncompare = "none"\nbracket_half_width = "0.5ps"\n'
                                       'widen_factor = 1.5\nwiden_times = 0\n'))
    assert (s.search_compare, s.widen_factor, s.widen_times) == ("none", 1.5, 0)
    assert s.bracket_half_width == pytest.approx(0.5e-12)


SEARCH_BAD = [
    ('method = "itp"', 'method = "newton"', "search.method", "newton"),
    ('method = "itp"', 'method = "ITP"', "search.method", "ITP"),
    ('compare = "bisection"', 'compare = "itp"', "search.compare", "itp"),
    ('bracket_half_width = "10ps"', 'bracket_half_width = "0ps"', "search.bracket_half_width", "0ps"),
    ('bracket_half_width = "10ps"', 'bracket_half_width = "-10ps"', "search.bracket_half_width", "-10ps"),
    ('bracket_half_width = "10ps"', 'bracket_half_width = "10"', "search.bracket_half_width", "no unit"),
    ('bracket_half_width = "10ps"', 'bracket_half_width = 10', "search.bracket_half_width", "no unit"),
    ('bracket_half_width = "10ps"', 'bracket_half_width = "10pF"', "search.bracket_half_width", "10pF"),
    ('widen_factor = 4', 'widen_factor = 1', "search.widen_factor", "> 1"),
    ('widen_factor = 4', 'widen_factor = 0.5', "search.widen_factor", "> 1"),
    ('widen_factor = 4', 'widen_factor = "4"', "search.widen_factor", "'4'"),
    ('widen_factor = 4', 'widen_factor = true', "search.widen_factor", "True"),
    ('widen_factor = 4', 'widen_factor = inf', "search.widen_factor", "inf"),
    ('widen_times = 3', 'widen_times = -1', "search.widen_times", "count"),
    ('widen_times = 3', 'widen_times = 1.5', "search.widen_times", "1.5"),
    ('widen_times = 3', 'widen_times = true', "search.widen_times", "True"),
]


@pytest.mark.parametrize("old,new,key,words", SEARCH_BAD, ids=[b[1] for b in SEARCH_BAD])
def test_bad_search_values_name_the_key_and_the_text(tmp_path, old, new, key, words):
    msg = _refused(_variant(tmp_path, old, new))
    assert msg.startswith(key) and words in msg, msg


# ------------------------------------------------------------------------------------------------
# temperature and the other values that were read with float()

TEMP = 'temperature = "25"                      # degrees C, as the corner name says'


@pytest.mark.parametrize("text,value", [('"25"', 25.0), ("25", 25.0), ("25.0", 25.0), ('"25C"', 25.0),
                                        ('"25 C"', 25.0), ('"-40C"', -40.0), ('" 100C "', 100.0),
                                        ('"-40"', -40.0)])
def test_temperature_forms(tmp_path, text, value):
    """kit.temperature: a plain number, a number string, or degrees C ("25C", "25 C", "-40C").  A value other
    than the corner's 25 C needs the named override (issue 14: a corner whose name disagrees is refused)."""
    override = "" if value == 25.0 else '\ncorner_override = "temperature form test"'
    s = load(_variant(tmp_path, TEMP, f"temperature = {text}{override}"))
    assert s.temperature == value
    assert s.corner_override == (None if value == 25.0 else "temperature form test")


@pytest.mark.parametrize("text,shown", [('"25K"', "25K"), ('"warm"', "warm"), ('""', "''"), ("true", "True"),
                                        ("[25]", "[25]"), ('"25CC"', "25CC"), ('"25 degC"', "25 degC"),
                                        ('"-300C"', "-300C"), ("nan", "nan"), ('"25F"', "25F")])
def test_bad_temperature_names_the_key_and_the_text(tmp_path, text, shown):
    """A temperature that cannot be read stops the spec with kit.temperature and its text (before the
    fix, "25C" and "warm" ended in a traceback from float())."""
    msg = _refused(_variant(tmp_path, TEMP, f"temperature = {text}"))
    assert msg.startswith("kit.temperature") and shown in msg, msg


@pytest.mark.parametrize("old,new,key,shown", [
    ("tolerance = 0.10", 'tolerance = "10%"', "timed_path.tolerance", "10%"),
    ("tolerance = 0.10", "tolerance = true", "timed_path.tolerance", "True"),
    ("rail_fraction = 0.6", 'rail_fraction = "0.6x"', "pulse_width.rail_fraction", "0.6x"),
    ("rail_fraction = 0.6", "rail_fraction = 0", "pulse_width.rail_fraction", "0"),
    ("median_rel_error = 0.10", 'median_rel_error = "0.1"', "kit_gate.median_rel_error", "0.1"),
    ("workers = 0 ", "workers = true ", "simulation.workers", "True"),
    ("workers = 0 ", 'workers = "4" ', "simulation.workers", "'4'"),
    ('vdd = "1.8V"', 'vdd = "-1.8V"', "kit.vdd", "-1.8V"),
    ('clock_period = "4ns"', 'clock_period = "0ns"', "sta.clock_period", "0ns"),
    ('library = "sky130_fd_sc_hd"', "library = 130", "kit.library", "130"),
    ('library = "sky130_fd_sc_hd"', 'library = "sky130_nokit"', "kit.library", "sky130_nokit"),
    ('corner = "tt_025C_1v80"', "corner = [1]", "kit.corner", "[1]"),
    ('liberty = "../libs/heldreset_tables__tt_025C_1v80.lib"', "liberty = 3", "output.liberty", "3"),
    ('reports = "../reports"', 'reports = ""', "output.reports", "''"),
])
def test_values_read_with_float_before_name_key_and_text(tmp_path, old, new, key, shown):
    """Values that were read with float() (a traceback before) or not checked (vdd's sign, the period's,
    the library folder, output paths) are refused with their key and text; the workers, median bound and
    corner cases were refused before too and stay so."""
    msg = _refused(_variant(tmp_path, old, new))
    assert msg.startswith(key) and shown in msg, msg


# a small TOML writer for the spec's own shapes (strings, numbers, booleans, lists, tables, [[cell]])
def _val(v) -> str:
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, (int, float)):
        return repr(v)
    if isinstance(v, str):
        return json.dumps(v)
    if isinstance(v, list):
        return "[" + ", ".join(_val(x) for x in v) + "]"
    if isinstance(v, dict):
        return "{" + ", ".join(f"{json.dumps(k)} = {_val(x)}" for k, x in v.items()) + "}"
    raise TypeError(v)


def _tables(v) -> bool:
    return isinstance(v, list) and bool(v) and all(isinstance(c, dict) for c in v)


def _dumps(raw: dict) -> str:
    out = [f"{json.dumps(k)} = {_val(v)}" for k, v in raw.items() if not isinstance(v, dict) and not _tables(v)]
    for k, v in raw.items():
        if isinstance(v, dict):
            out.append(f"[{k}]")
            out += [f"{json.dumps(a)} = {_val(b)}" for a, b in v.items()]
        elif _tables(v):
            for c in v:
                out.append(f"[[{k}]]")
                out += [f"{json.dumps(a)} = {_val(b)}" for a, b in c.items()]
    return "\n".join(out) + "\n"


def _leaves(raw: dict):
    for k, v in raw.items():
        if isinstance(v, dict):
            for a in v:
                yield (k, a), f"{k}.{a}"
        elif _tables(v):
            for i, c in enumerate(v):
                for a in c:
                    yield (k, i, a), f"{k}[{i}].{a}"
        else:
            yield (k,), k


GARBAGE = ["garbled?", True, [1, 2], -1, {"a": 1}, math.inf]


def test_every_garbled_value_is_a_spec_error_naming_its_key(tmp_path):
    """Every key of spec/tt.toml given each of several garbled values (a string that is not a value, a
    boolean, a list, a negative count, a table, an infinity): the spec either still reads (a reason or a
    name may be any text) or stops with a SpecError naming that key, never with another exception."""
    raw = tomllib.loads(SPEC.read_text())
    assert _dumps(raw) and load(_write(tmp_path, raw)).corner == "tt_025C_1v80"   # the writer round-trips
    refused, read, bad = 0, 0, []
    for where, key in _leaves(raw):
        for g in GARBAGE:
            r = tomllib.loads(SPEC.read_text())
            t = r
            for part in where[:-1]:
                t = t[part]
            t[where[-1]] = g
            try:
                load(_write(tmp_path, r))
                read += 1
            except SpecError as e:
                refused += 1
                if key not in str(e):
                    bad.append(f"{key} = {g!r}: {e}")
            except Exception as e:                     # a traceback, not a spec error
                bad.append(f"{key} = {g!r}: {type(e).__name__}: {e}")
    assert not bad, "\n".join(bad)
    assert refused > 5 * len(list(_leaves(raw))), (refused, read)


def _write(tmp_path, raw) -> Path:
    p = tmp_path / "g.toml"
    p.write_text(_dumps(raw))
    return p


# ------------------------------------------------------------------------------------------------
# output paths from the spec file's folder

def test_output_paths_of_a_copy_resolve_beside_the_copy(tmp_path, monkeypatch):
    """A copy of spec/tt.toml in tmp_path writes under tmp_path's parent (its "../libs", "../reports"),
    never into the repository's libs/ or reports/, whatever the working folder; UNMET.md is not part of
    its set (the manifest lists the repository's summary only)."""
    (tmp_path / "elsewhere").mkdir()
    monkeypatch.chdir(tmp_path / "elsewhere")
    copy = tmp_path / "tt.toml"
    copy.write_bytes(SPEC.read_bytes())
    s = load(copy)
    assert s.liberty_out == tmp_path.parent / "libs" / "heldreset_tables__tt_025C_1v80.lib"
    assert s.reports == tmp_path.parent / "reports"
    assert s.liberty_out.is_absolute() and s.reports.is_absolute()
    p = output_paths(s)
    for f in (p.liberty, p.ungated, p.report, p.summary, p.figures):
        assert f.is_relative_to(tmp_path.parent), f
        assert not f.is_relative_to(ROOT / "libs") and not f.is_relative_to(ROOT / "reports"), f
    assert p.unmet is None


def test_the_repository_specs_write_where_they_always_have(monkeypatch, tmp_path):
    """spec/tt.toml ("../libs/...", "../reports") writes the committed files where they are, from any
    working folder; spec/ss.toml writes under build/."""
    monkeypatch.chdir(tmp_path)
    p = output_paths(load(SPEC))
    assert p.liberty == ROOT / "libs" / "heldreset_tables__tt_025C_1v80.lib"
    assert p.ungated == ROOT / "libs" / "ungated" / "heldreset_tables__tt_025C_1v80.lib"
    assert (p.report, p.summary) == (ROOT / "reports" / "tt_025C_1v80.md", ROOT / "reports" / "tt_025C_1v80.json")
    assert p.figures == ROOT / "reports" / "tt_025C_1v80" and p.unmet == ROOT / "UNMET.md"
    for f in (p.liberty, p.ungated, p.report, p.summary, p.unmet):
        assert f.is_file(), f"{f} is not where the committed output is"
    q = output_paths(load(SS))
    assert q.liberty == ROOT / "build" / "libs_ss" / "heldreset_tables__ss_100C_1v60.lib"
    assert q.report.parent == ROOT / "build" / "reports_ss" and q.unmet is None
