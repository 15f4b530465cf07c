"""liberty.py: the written Liberty reads back with the same numbers, OpenSTA and Yosys read it without
a message, and the writer refuses what would make a broken library.

The cells are SYNTHETIC TEST DATA (tests/cases/synthetic_cells.py): invented values, not characterised.
sta (OpenSTA) and yosys must be on PATH; when one is missing the tests that use it fail.
"""
import copy
import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from heldreset_tables import kit, model
from heldreset_tables.liberty import LibertyWriteError, render_liberty, write_liberty

CASES = Path(__file__).parent / "cases"
_spec = importlib.util.spec_from_file_location("synthetic_cells", CASES / "synthetic_cells.py")
S = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(S)

LIB = S.LIBRARY_NAME
DFF = "sky130_fd_sc_hd__dfrtp_1"
MSG = re.compile(r"\b(warning|error)\b", re.I)


@pytest.fixture(scope="module")
def kit_header():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set; these tests need the kit Liberty header"
    return kit.read_header(kit.kit_liberty_path())


@pytest.fixture
def cells():
    return S.synthetic_cells()


@pytest.fixture
def header():
    return S.synthetic_header()


@pytest.fixture
def written(tmp_path, header, cells) -> Path:
    p = tmp_path / "out" / "synthetic.lib"
    write_liberty(p, header, cells, LIB)
    return p


# ------------------------------------------------------------------------------------------------
# running the tools


def run_sta(tmp_path: Path, lib: Path, tcl: str = "") -> str:
    exe = shutil.which("sta")
    assert exe, "sta (OpenSTA) not found on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lib}\n{tcl}\n")
    r = subprocess.run([exe, "-no_init", "-exit", str(script)], capture_output=True, text=True, cwd=tmp_path)
    out = r.stdout + r.stderr
    assert r.returncode == 0, f"sta exit {r.returncode}:\n{out}"
    return out


def run_yosys(tmp_path: Path, lib: Path) -> tuple[int, str]:
    exe = shutil.which("yosys")
    assert exe, "yosys not found on PATH"
    r = subprocess.run([exe, "-p", f"read_liberty -lib {lib}"], capture_output=True, text=True, cwd=tmp_path)
    return r.returncode, r.stdout + r.stderr


def messages(out: str) -> list[str]:
    return [line for line in out.splitlines() if MSG.search(line)]


def sta_arcs(report: str) -> dict[str, set]:
    """report_lib_cell output -> {cell: {(from, to, role)}}."""
    arcs, cell, lines = {}, None, report.splitlines()
    for i, line in enumerate(lines):
        m = re.match(r"^Cell (\S+)", line)
        if m:
            cell = m.group(1)
            arcs[cell] = set()
        m = re.match(r"^ (\S+) -> (\S+)$", line)
        if m and cell and i + 1 < len(lines):
            arcs[cell].add((m.group(1), m.group(2), lines[i + 1].strip()))
    return arcs


# ------------------------------------------------------------------------------------------------
# OpenSTA and Yosys read the written library


DFF_ARCS = {("CLK", "CLK", "width"), ("CLK", "D", "setup"), ("CLK", "D", "hold"), ("CLK", "Q", "Reg Clk to Q"),
            ("RESET_B", "Q", "Reg Set/Clr"), ("CLK", "RESET_B", "recovery"), ("CLK", "RESET_B", "removal"),
            ("RESET_B", "RESET_B", "width")}


@pytest.mark.parametrize("which", ["synthetic", "kit"])
def test_sta_reads_without_messages_and_lists_arcs(tmp_path, cells, header, kit_header, which):
    h = header if which == "synthetic" else kit_header
    lib = tmp_path / "w.lib"
    write_liberty(lib, h, cells, LIB)
    tcl = "\n".join(f"report_lib_cell {LIB}/{c.name}" for c in cells)
    out = run_sta(tmp_path, lib, tcl)
    assert messages(out) == [], out
    arcs = sta_arcs(out)
    assert set(arcs) == {c.name for c in cells}, out
    assert arcs[DFF] == DFF_ARCS, out
    assert arcs["sky130_fd_sc_hd__inv_1"] == {("A", "Y", "combinational")}
    assert arcs["sky130_fd_sc_hd__buf_1"] == {("A", "X", "combinational")}
    assert arcs["sky130_fd_sc_hd__nand2_1"] == {("A", "Y", "combinational"), ("B", "Y", "combinational")}


@pytest.mark.parametrize("which", ["synthetic", "kit"])
def test_yosys_reads_without_messages(tmp_path, cells, header, kit_header, which):
    h = header if which == "synthetic" else kit_header
    lib = tmp_path / "w.lib"
    write_liberty(lib, h, cells, LIB)
    rc, out = run_yosys(tmp_path, lib)
    assert rc == 0, out
    assert messages(out) == [], out
    assert f"Imported {len(cells)} cell types from liberty file." in out, out


def test_tools_read_optional_attributes_without_messages(tmp_path, header, cells):
    """when, sdf_cond and violation_delay_degrade_pct (declared with define) are read silently too."""
    d = cells[0].pin("D")
    d.timings[0].when = "RESET_B"
    d.timings[0].sdf_cond = "RESET_B == 1'b1"
    d.timings[0].violation_delay_degrade_pct = 10.0
    lib = tmp_path / "opt.lib"
    write_liberty(lib, header, cells, LIB)
    text = lib.read_text()
    assert 'when : "RESET_B";' in text and "define (violation_delay_degrade_pct, timing, float);" in text
    assert messages(run_sta(tmp_path, lib, f"report_lib_cell {LIB}/{DFF}")) == []
    rc, out = run_yosys(tmp_path, lib)
    assert rc == 0 and messages(out) == [], out
    t = kit.read_written_table(lib, DFF, "D", "CLK", "setup_rising", "rise_constraint", when="RESET_B")
    np.testing.assert_allclose(t.values, d.timings[0].tables["rise_constraint"].values, atol=1e-9, rtol=0)


def test_the_message_check_catches_a_broken_library(tmp_path, written):
    """Negative controls: the same checks flag a library a tool complains about."""
    text = written.read_text()
    row = re.search(r'values \(("[^"]+"), \\', text)
    short = '"' + ", ".join(row.group(1).strip('"').split(", ")[:-1]) + '"'
    bad = tmp_path / "short_row.lib"
    bad.write_text(text.replace(row.group(0), f"values ({short}, \\", 1))
    assert messages(run_sta(tmp_path, bad)), "sta did not warn about a short values row"
    cut = tmp_path / "cut.lib"
    cut.write_text(text[: len(text) // 2])
    rc, out = run_yosys(tmp_path, cut)
    assert rc != 0 or messages(out), "yosys did not complain about a truncated library"


def test_sta_reads_tables_with_slew_on_index_1(tmp_path, written, cells):
    """OpenSTA's delay calculation at a grid point returns our table entries: index_1 is the input
    slew and index_2 the load, in ns and pF."""
    (tmp_path / "top.v").write_text("module top (a, y);\n input a;\n output y;\n"
                                    "  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));\nendmodule\n")
    tcl = ("read_verilog top.v\nlink_design top\nset_input_transition 0.5 [get_ports a]\n"
           "set_load 0.01 [get_ports y]\nreport_dcalc -from u1/A -to u1/Y -digits 8\n")
    out = run_sta(tmp_path, written, tcl)
    assert messages(out) == [], out
    got = sorted(float(x) for x in re.findall(r"Table value = ([-0-9.eE]+)", out))
    arc = [c for c in cells if c.name == "sky130_fd_sc_hd__inv_1"][0].pin("Y").timings[0]
    i, j = S.SLEW.index(0.5), S.LOAD.index(0.01)
    want = sorted(float(t.values[i, j]) for t in arc.tables.values())
    assert len(got) == 4, out
    np.testing.assert_allclose(got, want, rtol=1e-6)


def test_committed_synthetic_library_is_current(tmp_path):
    committed = CASES / "synthetic_cells.lib"
    assert committed.is_file()
    fresh = render_liberty(S.synthetic_header(), S.synthetic_cells(), LIB, comment=S.COMMENT)
    assert committed.read_text() == fresh
    assert "SYNTHETIC TEST DATA" in fresh.split("library (")[0]


# ------------------------------------------------------------------------------------------------
# round trip: render -> parse with liberty-parser gives back the same numbers


def _all_tables(cells):
    for c in cells:
        for p in c.pins:
            for a in p.timings:
                for k, t in a.tables.items():
                    yield c, p, a, k, t


def test_round_trip_tables(written, cells):
    n = 0
    for c, p, a, k, t in _all_tables(cells):
        back = kit.read_written_table(written, c.name, p.name, a.related_pin, a.timing_type, k, when=a.when)
        assert back.template == t.template
        np.testing.assert_allclose(back.index_1, t.index_1, atol=1e-9, rtol=0)
        if t.index_2 is None:
            assert back.index_2 is None
        else:
            np.testing.assert_allclose(back.index_2, t.index_2, atol=1e-9, rtol=0)
        assert back.values.shape == t.values.shape
        np.testing.assert_allclose(back.values, t.values, atol=1e-9, rtol=0)
        n += 1
    assert n == 31  # dfrtp_1: 9 constraint + 6 delay tables; buf, inv: 4 each; nand2: 8


def test_round_trip_needs_more_than_six_decimals(written, cells):
    """The synthetic values carry digits below 1e-6; liberty-parser's own writer (six decimals)
    would lose them, so the round trip above is a real check of the number format."""
    lost = max(float(np.max(np.abs(np.round(t.values, 6) - t.values))) for *_, t in _all_tables(cells))
    assert lost > 1e-8
    t = cells[0].pin("D").timings[0].tables["rise_constraint"]
    assert ("%.10f" % t.values[0, 0]) in written.read_text()


def test_round_trip_caps_and_structure(written, cells):
    for c in cells:
        info = kit.kit_cell_info(written, c.name)
        assert info.area == pytest.approx(c.area, abs=1e-9)
        assert info.cell_footprint == c.cell_footprint
        assert info.pg_pins == [tuple(pg) for pg in c.pg_pins]
        assert info.ff == c.ff
        assert list(info.pins) == [p.name for p in c.pins]
        for p in c.pins:
            ip = info.pin(p.name)
            assert (ip.direction, ip.function, ip.clock) == (p.direction, p.function, p.clock)
            assert (ip.related_power_pin, ip.related_ground_pin) == ("VPWR", "VGND")
            for k in ("max_transition", "max_capacitance"):
                if getattr(p, k) is None:
                    assert getattr(ip, k) is None
                else:
                    assert getattr(ip, k) == pytest.approx(getattr(p, k), abs=1e-9)
            if p.direction == "input":
                caps = kit.kit_pin_caps(written, c.name, p.name)
                for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                    assert caps[k] == pytest.approx(getattr(p, k), abs=1e-9)
            want = {(a.related_pin, a.timing_type, a.timing_sense, a.when, a.related_output_pin,
                     tuple(sorted(a.tables))) for a in p.timings}
            got = {(t.related_pin, t.timing_type, t.timing_sense, t.when, t.related_output_pin,
                    tuple(sorted(t.tables))) for t in ip.timings}
            assert got == want


def test_kit_header_round_trip(tmp_path, kit_header, cells):
    lib = tmp_path / "k.lib"
    write_liberty(lib, kit_header, cells, LIB)
    back = kit.read_header(lib)
    assert back.library_name == LIB
    for f in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
              "capacitive_load_unit", "thresholds", "slew_derate_from_library", "operating_conditions",
              "default_operating_conditions", "nom_process", "nom_voltage", "nom_temperature", "voltage_map",
              "default_max_transition", "templates"):
        assert getattr(back, f) == getattr(kit_header, f), f
    text = lib.read_text()
    assert 'capacitive_load_unit (1.0000000000, "pf");' in text
    for unit in ('"1ns"', '"1V"', '"1mA"', '"1kohm"', '"1nW"'):
        assert unit in text


def test_written_text_shape(written):
    text = written.read_text()
    assert text.startswith(f'library ("{LIB}") {{\n')
    assert "technology (cmos);" in text and "delay_model : table_lookup;" in text
    assert 'function : "IQ";' in text and "clock : true;" in text
    assert 'ff ("IQ", "IQ_N") {' in text and 'clear : "!RESET_B";' in text
    assert 'related_output_pin : "Q";' in text
    assert text.count("{") == text.count("}")
    # no power characterised, so no power groups
    for word in ("internal_power", "leakage_power (", "cell_leakage_power", "rise_power", "fall_power"):
        assert word not in text
    assert not re.search(r"\b(nan|inf|infinity)\b", text, re.I)


def test_stable_order(header, cells):
    a = render_liberty(header, cells, LIB)
    shuffled = copy.deepcopy(cells)
    for c in shuffled:
        for p in c.pins:
            p.timings.reverse()
            for arc in p.timings:
                arc.tables = dict(reversed(list(arc.tables.items())))
    assert render_liberty(header, shuffled, LIB) == a
    # within a pin: by related_pin, then delay types before constraint types, then when
    qtext = a[a.index('pin ("Q")'):a.index('pin ("RESET_B")')]
    assert qtext.index('related_pin : "CLK"') < qtext.index('related_pin : "RESET_B"')
    rtext = a[a.index('pin ("RESET_B")'):]
    assert rtext.index("recovery_rising") < rtext.index("removal_rising") < rtext.index("min_pulse_width")


# ------------------------------------------------------------------------------------------------
# refusals


def _table(cells, pin="D", i=0, key="rise_constraint"):
    return cells[0].pin(pin).timings[i].tables[key]


def test_model_table_refuses_wrong_shape():
    with pytest.raises(ValueError):
        model.Table("vio_3_3_1", [0.01, 0.5, 1.5], np.zeros((3, 2)), [0.01, 0.5, 1.5])


def _refuse(header, cells, match, name=LIB):
    with pytest.raises(LibertyWriteError, match=match):
        render_liberty(header, cells, name)


def test_refuses_values_that_do_not_fit_the_indices(header, cells):
    _table(cells).values = np.zeros((3, 2))
    _refuse(header, cells, "shape")


def test_refuses_an_index_shorter_than_its_values(header, cells):
    t = _table(cells)
    t.index_2 = t.index_2[:2]
    _refuse(header, cells, "index sizes|shape")


def test_refuses_a_one_index_table_with_two_d_values(header, cells):
    t = _table(cells, pin="CLK")
    t.values = np.zeros((3, 3))
    _refuse(header, cells, "shape")


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -float("inf")])
def test_refuses_a_value_that_is_not_finite(header, cells, bad):
    _table(cells).values[1, 2] = bad
    _refuse(header, cells, r"not finite")


def test_refuses_nan_in_index(header, cells):
    _table(cells).index_1[1] = float("nan")
    _refuse(header, cells, "not finite")


def test_refuses_an_empty_cell_list(header):
    _refuse(header, [], "empty")
    with pytest.raises(LibertyWriteError):
        render_liberty(header, None, LIB)


def test_refuses_index_not_increasing(header, cells):
    _table(cells).index_1 = [0.5, 0.01, 1.5]
    _refuse(header, cells, "strictly increasing")


def test_refuses_index_count_other_than_template(header, cells):
    t = _table(cells)
    _table(cells).__dict__.update(index_1=[0.01, 0.5], index_2=t.index_2, values=np.zeros((2, 3)))
    _refuse(header, cells, "index sizes")


def test_refuses_unknown_template(header, cells):
    _table(cells).template = "vio_4_4_1"
    _refuse(header, cells, "template 'vio_4_4_1'")


def test_refuses_a_delay_table_on_a_constraint_arc(header, cells):
    arc = cells[0].pin("D").timings[0]
    arc.tables["cell_rise"] = cells[0].pin("Q").timings[0].tables["cell_fall"]
    _refuse(header, cells, "does not belong")


def test_refuses_a_table_with_one_index_on_a_two_variable_template(header, cells):
    t = _table(cells)
    t.index_2 = None
    t.values = t.values[:, 0]
    _refuse(header, cells, "two variable")


def test_refuses_duplicate_arcs(header, cells):
    d = cells[0].pin("D")
    d.timings.append(copy.deepcopy(d.timings[0]))
    _refuse(header, cells, "given twice")


def test_refuses_duplicate_cells(header, cells):
    _refuse(header, cells + [copy.deepcopy(cells[1])], "given twice")


@pytest.mark.parametrize("func", ["IQX", "Q", "IQ & nokit", ""])
def test_refuses_a_function_naming_no_pin_or_ff_variable(header, cells, func):
    # On this machine OpenSTA 3.1.0 warned "function references unknown port IQX" for such a library.
    cells[0].pin("Q").function = func
    _refuse(header, cells, "function")


def test_refuses_ff_function_in_a_cell_without_ff_group(header, cells):
    # On this machine OpenSTA 3.1.0 exited with 139 reading the synthetic library with the dfrtp_1
    # ff group removed and Q still "IQ"; the writer refuses that library.
    cells[0].ff = None
    _refuse(header, cells, "IQ")


def test_refuses_output_without_function(header, cells):
    cells[1].pins[-1].function = None
    _refuse(header, cells, "needs a function")


def test_refuses_when_naming_unknown_pin(header, cells):
    cells[0].pin("D").timings[0].when = "RESET_B & nokit"
    _refuse(header, cells, "when")


def test_refuses_related_pin_not_in_cell(header, cells):
    cells[0].pin("D").timings[0].related_pin = "CLKX"
    _refuse(header, cells, "related_pin")


def test_refuses_unknown_timing_type_and_sense(header, cells):
    cells[0].pin("D").timings[0].timing_type = "setup_risingx"
    _refuse(header, cells, "timing_type")
    cells = S.synthetic_cells()
    cells[1].pins[-1].timings[0].timing_sense = "unate"
    _refuse(header, cells, "timing_sense")


def test_refuses_pg_voltage_without_voltage_map(header, cells):
    header.voltage_map = [(n, v) for n, v in header.voltage_map if n != "VPB"]
    _refuse(header, cells, "voltage_map")


def test_refuses_header_without_voltage_map(header, cells):
    header.voltage_map = []
    _refuse(header, cells, "voltage_map")


def test_refuses_the_kit_library_name(header, cells):
    _refuse(header, cells, "kit library's own name", name=header.library_name)


@pytest.mark.parametrize("name", ["", "has space", 'quo"te', None])
def test_refuses_bad_library_name(header, cells, name):
    _refuse(header, cells, "library_name", name=name)


def test_refuses_bad_threshold(header, cells):
    header.thresholds["slew_upper_threshold_pct_rise"] = 180.0
    _refuse(header, cells, "percentage")
    header.thresholds.pop("slew_upper_threshold_pct_rise")
    _refuse(header, cells, "missing")


@pytest.mark.parametrize("field, value", [("time_unit", "1 nanosecond"), ("time_unit", "ns"),
                                          ("voltage_unit", "1mA"), ("current_unit", ""),
                                          ("pulling_resistance_unit", "1kOhm"), ("leakage_power_unit", 1.0)])
def test_refuses_garbled_header_units(header, cells, field, value):
    setattr(header, field, value)
    _refuse(header, cells, field)


def test_refuses_slew_thresholds_upside_down(header, cells):
    header.thresholds["slew_lower_threshold_pct_fall"] = 80.0
    header.thresholds["slew_upper_threshold_pct_fall"] = 20.0
    _refuse(header, cells, "slew_lower_threshold_pct_fall")


def test_refuses_a_constraint_arc_on_an_output(header, cells):
    q = cells[0].pin("Q")
    q.timings.append(copy.deepcopy(cells[0].pin("D").timings[0]))
    _refuse(header, cells, "belongs on an input")


def test_failed_write_leaves_no_file_and_keeps_an_old_one(tmp_path, header, cells):
    p = tmp_path / "sub" / "x.lib"
    bad = copy.deepcopy(cells)
    _table(bad).values[0, 0] = float("nan")
    with pytest.raises(LibertyWriteError):
        write_liberty(p, header, bad, LIB)
    assert not p.exists()
    write_liberty(p, header, cells, LIB)
    good = p.read_text()
    with pytest.raises(LibertyWriteError):
        write_liberty(p, header, bad, LIB)
    assert p.read_text() == good
    assert sorted(x.name for x in p.parent.iterdir()) == ["x.lib"]


def test_read_written_table_absent_raises_keyerror(written):
    with pytest.raises(KeyError, match="no table fall_constraint"):
        kit.read_written_table(written, DFF, "RESET_B", "CLK", "recovery_rising", "fall_constraint")
    with pytest.raises(KeyError, match="no timing group"):
        kit.read_written_table(written, DFF, "Q", "CLK", "falling_edge", "cell_rise")
