"""kit.py: header, tables, pin capacitances and cell structure read from the kit's tt Liberty.

The expected values are taken from the kit file's text by the small brace and regex reader below
(independent of liberty-parser), not written into this file.  The kit must be there: a missing
$PDK_ROOT or kit Liberty fails these tests.
"""
import dataclasses
import os
import re
import time
from pathlib import Path

import numpy as np
import pytest

from heldreset_tables import kit, model
from heldreset_tables.kit import LibertyReadError, TableNotFound

DFF = "sky130_fd_sc_hd__dfrtp_1"


@pytest.fixture(scope="module")
def kit_lib() -> Path:
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set; the kit tests need the kit"
    p = kit.kit_liberty_path()
    assert p.is_file(), f"kit Liberty {p} not found"
    return p


@pytest.fixture(scope="module")
def kit_text(kit_lib) -> str:
    return kit_lib.read_text()


@pytest.fixture(scope="module")
def header(kit_lib):
    return kit.read_header(kit_lib)


@pytest.fixture(scope="module")
def head_text(kit_text) -> str:
    """The kit's library header: everything before the first cell group."""
    i = kit_text.index("\n    cell (")
    return kit_text[:i]


# ------------------------------------------------------------------------------------------------
# independent raw-text reader


def _block(text: str, opener: str) -> str:
    """Text of the group that starts with opener (first match), up to its closing brace."""
    i = text.index(opener)
    j = text.index("{", i)
    depth = 0
    for k in range(j, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return text[i:k + 1]
    raise AssertionError(f"unbalanced group {opener}")


def _blocks(text: str, opener: str) -> list[str]:
    out, pos = [], 0
    while True:
        i = text.find(opener, pos)
        if i < 0:
            return out
        b = _block(text[i:], opener)
        out.append(b)
        pos = i + len(b)


def _simple(text: str, name: str) -> str:
    m = re.findall(rf"^\s*{re.escape(name)}\s*:\s*([^;]+);", text, re.M)
    assert len(m) == 1, f"{name}: {len(m)} matches"
    return m[0].strip().strip('"')


def _nums(s: str) -> list[float]:
    return [float(x) for x in s.replace("\\", " ").replace('"', " ").replace("\n", " ").split(",") if x.strip()]


def _own_attrs(group_text: str) -> str:
    """The group's own lines, without nested groups."""
    body = group_text[group_text.index("{") + 1:-1]
    out, depth = [], 0
    for line in body.splitlines():
        if depth == 0 and "{" not in line:
            out.append(line)
        depth += line.count("{") - line.count("}")
    return "\n".join(out)


def _raw_table(kit_text, cell, pin, related_pin, timing_type, table):
    cb = _block(kit_text, f'cell ("{cell}")')
    pb = _block(cb, f'pin ("{pin}")')
    hits = []
    for tb in _blocks(pb, "timing ()"):
        own = _own_attrs(tb)
        if _simple(own, "related_pin") == related_pin and _simple(own, "timing_type") == timing_type:
            hits.append(tb)
    assert len(hits) == 1
    t = _block(hits[0], f"{table} (")
    i1 = _nums(re.search(r'index_1\s*\(([^)]*)\)', t).group(1))
    m2 = re.search(r'index_2\s*\(([^)]*)\)', t)
    i2 = _nums(m2.group(1)) if m2 else None
    vals = re.search(r'values\s*\((.*?)\);', t, re.S).group(1)
    rows = [_nums(r) for r in re.findall(r'"([^"]*)"', vals)]
    return i1, i2, np.array(rows if i2 is not None else rows[0])


# ------------------------------------------------------------------------------------------------
# header


def test_header_units(header, head_text):
    for k in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"):
        assert getattr(header, k) == _simple(head_text, k)
    assert header.time_unit == "1ns" and header.voltage_unit == "1V"
    m = re.search(r'capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*"?(\w+)"?\s*\)', head_text)
    assert header.capacitive_load_unit == (float(m.group(1)), m.group(2))
    assert header.library_name == re.search(r'library\s*\("([^"]+)"\)', head_text).group(1)


def test_header_thresholds_and_derate(header, head_text):
    assert set(header.thresholds) == set(kit.THRESHOLDS)
    assert len(header.thresholds) == 8
    for k, v in header.thresholds.items():
        assert v == float(_simple(head_text, k)), k
    assert header.slew_derate_from_library == float(_simple(head_text, "slew_derate_from_library"))
    assert header.default_max_transition == float(_simple(head_text, "default_max_transition"))
    for k in ("nom_process", "nom_voltage", "nom_temperature"):
        assert getattr(header, k) == float(_simple(head_text, k))


def test_header_operating_conditions(header, head_text):
    name = _simple(head_text, "default_operating_conditions")
    assert header.default_operating_conditions == name
    oc = _block(head_text, f'operating_conditions ("{name}")')
    assert header.operating_conditions == {
        "name": name, "process": float(_simple(oc, "process")), "voltage": float(_simple(oc, "voltage")),
        "temperature": float(_simple(oc, "temperature")), "tree_type": _simple(oc, "tree_type")}


def test_header_voltage_maps(header, head_text):
    raw = [(n, float(v)) for n, v in re.findall(r'voltage_map\s*\(\s*"([^"]+)"\s*,\s*([-0-9.]+)\s*\)', head_text)]
    assert raw and header.voltage_map == raw
    names = [n for n, _ in header.voltage_map]
    for n in ("VPWR", "VGND", "VPB", "VNB"):
        assert n in names


def test_header_templates(header, head_text):
    assert set(header.templates) == set(kit.REQUIRED_TEMPLATES)
    for name, t in header.templates.items():
        raw = _block(head_text, f'lu_table_template ("{name}")')
        for k in ("variable_1", "variable_2"):
            if f"{k} :" in raw:
                assert t[k] == _simple(raw, k)
            else:
                assert k not in t
        for k in ("index_1", "index_2"):
            m = re.search(rf'{k}\s*\(([^)]*)\)', raw)
            if m:
                assert t[k] == _nums(m.group(1))
            else:
                assert k not in t
    assert header.templates["del_1_7_7"]["variable_1"] == "input_net_transition"
    assert header.templates["del_1_7_7"]["variable_2"] == "total_output_net_capacitance"
    assert header.templates["vio_3_3_1"]["variable_2"] == "constrained_pin_transition"
    assert "variable_2" not in header.templates["constraint_3_0_1"]


def test_header_only_copy_reads_the_same(header, head_text, tmp_path):
    p = tmp_path / "head.lib"
    p.write_text(head_text + "\n}\n")
    assert kit.read_header(p) == header


# ------------------------------------------------------------------------------------------------
# garbled, empty or incomplete Liberty


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyReadError, match="no such Liberty file"):
        kit.read_header(tmp_path / "absent.lib")


@pytest.mark.parametrize("text, match", [
    ("", "empty"),
    ("   \n\n", "empty"),
    ("this is not liberty\n", "cannot parse"),
    ('library ("x") {\n  time_unit : "1ns";\n', "cannot parse"),
    ('library ("x") { } }', "cannot parse"),
    ('cell ("x") { area : 1; }', "top group"),
    ('library ("x") { }', "missing"),
])
def test_garbled_or_empty_liberty_fails(tmp_path, text, match):
    p = tmp_path / "bad.lib"
    p.write_text(text)
    with pytest.raises(LibertyReadError, match=match):
        kit.read_header(p)


def test_truncated_kit_fails(kit_text, tmp_path):
    p = tmp_path / "truncated.lib"
    p.write_text(kit_text[:20000])
    with pytest.raises(LibertyReadError, match="cannot parse"):
        kit.read_header(p)


@pytest.mark.parametrize("edit, match", [
    (lambda t: re.sub(r"\n\s*slew_derate_from_library[^\n]*", "", t), "slew_derate_from_library"),
    (lambda t: re.sub(r"\n\s*slew_upper_threshold_pct_fall[^\n]*", "", t), "slew_upper_threshold_pct_fall"),
    (lambda t: re.sub(r"\n\s*time_unit[^\n]*", "", t), "time_unit"),
    (lambda t: t.replace('lu_table_template ("vio_3_3_1")', 'lu_table_template ("vio_x")'), "vio_3_3_1"),
    (lambda t: t.replace('default_operating_conditions : "tt_025C_1v80"',
                         'default_operating_conditions : "nokit_corner"'), "default_operating_conditions"),
    (lambda t: t.replace('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(1.0000000000, "xf")'),
     "capacitive_load_unit"),
    (lambda t: re.sub(r"\n\s*voltage_map\([^\n]*", "", t), "voltage_map"),
    (lambda t: t.replace("nom_voltage : 1.8000000000", 'nom_voltage : "high"'), "nom_voltage"),
])
def test_incomplete_header_fails_naming_what(head_text, tmp_path, edit, match):
    text = edit(head_text + "\n}\n")
    assert text != head_text + "\n}\n", "the edit did not apply"
    p = tmp_path / "edited.lib"
    p.write_text(text)
    with pytest.raises(Exception, match=match) as ei:
        kit.read_header(p)
    assert isinstance(ei.value, (LibertyReadError, ValueError))


def test_cache_sees_a_rewritten_file(head_text, tmp_path):
    p = tmp_path / "head.lib"
    p.write_text(head_text + "\n}\n")
    assert kit.read_header(p).nom_voltage == 1.8
    time.sleep(0.01)
    p.write_text(head_text.replace("nom_voltage : 1.8000000000", "nom_voltage : 1.65") + "\n}\n")
    assert kit.read_header(p).nom_voltage == 1.65


def test_parse_is_cached(kit_lib, header):
    # the same parsed object comes back: the kit is parsed once per process
    assert kit.load_library(kit_lib) is kit.load_library(kit_lib)
    assert kit.read_header(kit_lib) == header


# ------------------------------------------------------------------------------------------------
# tables


@pytest.mark.parametrize("pin, related, ttype, table, template, shape", [
    ("Q", "CLK", "rising_edge", "cell_rise", "del_1_7_7", (7, 7)),
    ("Q", "CLK", "rising_edge", "fall_transition", "del_1_7_7", (7, 7)),
    ("Q", "RESET_B", "clear", "cell_fall", "del_1_7_7", (7, 7)),
    ("D", "CLK", "setup_rising", "rise_constraint", "vio_3_3_1", (3, 3)),
    ("D", "CLK", "hold_rising", "fall_constraint", "vio_3_3_1", (3, 3)),
    ("RESET_B", "CLK", "recovery_rising", "rise_constraint", "vio_3_3_1", (3, 3)),
    ("RESET_B", "CLK", "removal_rising", "rise_constraint", "vio_3_3_1", (3, 3)),
    ("CLK", "CLK", "min_pulse_width", "rise_constraint", "constraint_3_0_1", (3,)),
    ("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", "constraint_3_0_1", (3,)),
])
def test_kit_table_matches_the_text(kit_lib, kit_text, pin, related, ttype, table, template, shape):
    t = kit.kit_table(kit_lib, DFF, pin, related, ttype, table)
    assert isinstance(t, model.Table)
    assert t.template == template
    assert t.values.shape == shape
    i1, i2, vals = _raw_table(kit_text, DFF, pin, related, ttype, table)
    assert t.index_1 == i1
    assert t.index_2 == i2
    np.testing.assert_array_equal(t.values, vals)


def test_kit_table_combinational(kit_lib, kit_text):
    t = kit.kit_table(kit_lib, "sky130_fd_sc_hd__nand2_1", "Y", "B", "combinational", "cell_rise")
    i1, i2, vals = _raw_table(kit_text, "sky130_fd_sc_hd__nand2_1", "Y", "B", "combinational", "cell_rise")
    assert (t.index_1, t.index_2) == (i1, i2)
    np.testing.assert_array_equal(t.values, vals)


@pytest.mark.parametrize("args, match", [
    (("nokit_cell", "Q", "CLK", "rising_edge", "cell_rise"), "no cell"),
    ((DFF, "QN", "CLK", "rising_edge", "cell_rise"), "no pin 'QN'"),
    ((DFF, "Q", "CLK", "falling_edge", "cell_rise"), "no timing group"),
    ((DFF, "Q", "D", "rising_edge", "cell_rise"), "no timing group"),
    ((DFF, "Q", "RESET_B", "clear", "cell_rise"), "no table cell_rise"),
    ((DFF, "RESET_B", "CLK", "recovery_rising", "fall_constraint"), "no table fall_constraint"),
])
def test_kit_table_absent_raises_keyerror(kit_lib, args, match):
    with pytest.raises(KeyError, match=match):
        kit.kit_table(kit_lib, *args)


def test_kit_table_when_must_match(kit_lib):
    with pytest.raises(TableNotFound, match="when=CLK"):
        kit.kit_table(kit_lib, DFF, "Q", "CLK", "rising_edge", "cell_rise", when="CLK")


def test_kit_pin_caps(kit_lib, kit_text):
    cb = _block(kit_text, f'cell ("{DFF}")')
    for pin in ("CLK", "D", "RESET_B"):
        own = _own_attrs(_block(cb, f'pin ("{pin}")'))
        caps = kit.kit_pin_caps(kit_lib, DFF, pin)
        assert caps == {k: float(_simple(own, k)) for k in ("capacitance", "rise_capacitance", "fall_capacitance")}
    with pytest.raises(KeyError):
        kit.kit_pin_caps(kit_lib, DFF, "Q")  # an output has no capacitance in the kit
    with pytest.raises(KeyError):
        kit.kit_pin_caps(kit_lib, DFF, "nokit_pin")


def test_kit_cell_info_dfrtp(kit_lib, kit_text):
    info = kit.kit_cell_info(kit_lib, DFF)
    cb = _block(kit_text, f'cell ("{DFF}")')
    assert info.area == float(_simple(_own_attrs(cb), "area"))
    assert info.cell_footprint == _simple(_own_attrs(cb), "cell_footprint")
    assert sorted(info.pins) == ["CLK", "D", "Q", "RESET_B"]
    assert info.pin("CLK").clock and not info.pin("D").clock
    assert info.pin("Q").direction == "output" and info.pin("Q").function == "IQ"
    assert info.pin("Q").max_capacitance == float(_simple(_own_attrs(_block(cb, 'pin ("Q")')), "max_capacitance"))
    assert info.pin("D").max_transition == float(_simple(_own_attrs(_block(cb, 'pin ("D")')), "max_transition"))
    assert info.ff == model.FFGroup("IQ", "IQ_N", clocked_on="CLK", next_state="D", clear="!RESET_B")
    assert [(p[0], p[1]) for p in info.pg_pins] == [("VGND", "primary_ground"), ("VNB", "pwell"),
                                                    ("VPB", "nwell"), ("VPWR", "primary_power")]
    assert dict((p[0], p[3]) for p in info.pg_pins)["VPWR"] == "VPB"
    arcs = {(pn, t.related_pin, t.timing_type) for pn, p in info.pins.items() for t in p.timings}
    assert arcs == {("CLK", "CLK", "min_pulse_width"), ("D", "CLK", "setup_rising"), ("D", "CLK", "hold_rising"),
                    ("Q", "CLK", "rising_edge"), ("Q", "RESET_B", "clear"), ("RESET_B", "CLK", "recovery_rising"),
                    ("RESET_B", "CLK", "removal_rising"), ("RESET_B", "RESET_B", "min_pulse_width")}
    mpw = [t for t in info.pin("CLK").timings if t.timing_type == "min_pulse_width"][0]
    assert mpw.related_output_pin == "Q"
    clear = [t for t in info.pin("Q").timings if t.timing_type == "clear"][0]
    assert clear.timing_sense == "positive_unate" and sorted(clear.tables) == ["cell_fall", "fall_transition"]
    with pytest.raises(KeyError):
        kit.kit_cell_info(kit_lib, "nokit_cell")


@pytest.mark.parametrize("cell, func", [("sky130_fd_sc_hd__inv_1", "(!A)"), ("sky130_fd_sc_hd__buf_1", "(A)"),
                                        ("sky130_fd_sc_hd__nand2_1", "(!A) | (!B)")])
def test_kit_cell_info_combinational(kit_lib, cell, func):
    info = kit.kit_cell_info(kit_lib, cell)
    out = [p for p in info.pins.values() if p.direction == "output"]
    assert len(out) == 1 and out[0].function == func
    assert all(t.timing_type == "combinational" for t in out[0].timings)
    assert {t.related_pin for t in out[0].timings} == {p.name for p in info.pins.values() if p.direction == "input"}


# ------------------------------------------------------------------------------------------------
# capacitance units: the reference document's unit trap (section 8, trap 4)


def test_cap_to_farads_same_under_pf_and_ff_header(header):
    assert header.capacitive_load_unit == (1.0, "pf")
    ff_header = dataclasses.replace(header, capacitive_load_unit=(1.0, "ff"))
    a = kit.cap_to_farads(0.0017, header)
    b = kit.cap_to_farads(1.7, ff_header)
    assert a == pytest.approx(1.7e-15, rel=1e-12)
    assert a == pytest.approx(b, rel=1e-12)
    # the trap itself: the pf number read under an ff header is 1000x too small
    assert kit.cap_to_farads(0.0017, ff_header) == pytest.approx(a / 1000, rel=1e-12)
    assert kit.farads_to_cap(a, ff_header) == pytest.approx(1.7, rel=1e-12)
    assert kit.farads_to_cap(a, header) == pytest.approx(0.0017, rel=1e-12)


def test_kit_pin_cap_in_farads(kit_lib, header):
    caps = kit.kit_pin_caps(kit_lib, DFF, "D")
    f = kit.cap_to_farads(caps["capacitance"], header)
    assert 1e-16 < f < 1e-13  # a sky130 hd input pin: between 0.1 fF and 100 fF


def test_cap_to_farads_refuses(header):
    with pytest.raises(ValueError):
        kit.cap_to_farads(float("nan"), header)
    with pytest.raises(ValueError):
        kit.cap_to_farads(1.0, (1.0, "xf"))


def test_kit_liberty_path_needs_pdk_root():
    with pytest.raises(LibertyReadError, match="PDK_ROOT"):
        kit.kit_liberty_path(pdk_root="")
    p = kit.kit_liberty_path(pdk_root="root_x", pdk="nokit")
    assert p.parts[:2] == ("root_x", "nokit")
    assert p.name == "sky130_fd_sc_hd__tt_025C_1v80.lib"
