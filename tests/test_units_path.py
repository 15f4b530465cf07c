"""Units from the header, through the main job's own path: an Outcome (seconds and farads, as
characterise() returns it) -> build_cells under a header -> write_liberty -> read back.

The kit's header (time_unit 1ns, capacitive_load_unit (1, pf)) and a synthetic copy of it in ps and ff
(the kit's header with only those two units and default_max_transition changed; nothing else of the kit
is altered) write numbers 1000x apart, and both read back to the same seconds and farads.  The reference
document's unit trap (Cell characterisation data, section 8, trap 4: a capacitance read in the wrong
unit) is exercised here on the written files: the raw numbers differ by 1000, the quantities do not."""
import dataclasses
from pathlib import Path

import numpy as np
import pytest

from heldreset_tables import kitgate
from heldreset_tables.characterize import COMB, ArcDef, Outcome, build_cells
from heldreset_tables.kit import (kit_cell_info, kit_table_si, pin_caps_si, read_header, read_written_table,
                                  read_written_table_si)
from heldreset_tables.liberty import write_liberty
from heldreset_tables.spec import load

ROOT = Path(__file__).resolve().parent.parent
INV = "sky130_fd_sc_hd__inv_1"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@pytest.fixture(scope="module")
def spec():
    s = load(ROOT / "spec" / "tt.toml", tools=())
    s.cells = [c for c in s.cells if c.name == INV]
    return s


@pytest.fixture(scope="module")
def written(spec, tmp_path_factory):
    """The same Outcome (kit values x 1.05, in s and F) written under the ns/pF and the ps/ff header."""
    out = Outcome()
    outpin, inputs, _ = COMB[INV]
    a = ArcDef("combinational", outpin, "A", "combinational", TABLES)
    for t in TABLES:
        kt = kit_table_si(spec.kit_liberty, INV, "Y", "A", "combinational", t)
        kt.values = kt.values * 1.05
        out.tables[(INV, "Y", "A", "combinational", None, t)] = (a, kt)
    out.senses[(INV, "Y", "A")] = "negative_unate"
    k = pin_caps_si(spec.kit_liberty, INV, "A")
    out.caps[(INV, "A")] = {"rise_capacitance": k["rise_capacitance"] * 1.05,
                            "fall_capacitance": k["fall_capacitance"] * 1.05}
    ns = read_header(spec.kit_liberty)
    assert (ns.time_unit, ns.capacitive_load_unit) == ("1ns", (1.0, "pf"))
    ps = dataclasses.replace(ns, time_unit="1ps", capacitive_load_unit=(1.0, "ff"),
                             default_max_transition=ns.default_max_transition * 1000)
    d = tmp_path_factory.mktemp("units")
    paths = {}
    for name, h in (("ns", ns), ("ps", ps)):
        paths[name] = d / f"{name}.lib"
        write_liberty(paths[name], h, build_cells(spec, out, header=h), f"units_{name}")
    return paths


def test_ps_ff_header_writes_numbers_1000x_the_ns_pf_ones(written):
    for t in TABLES:
        a = read_written_table(written["ns"], INV, "Y", "A", "combinational", t)
        b = read_written_table(written["ps"], INV, "Y", "A", "combinational", t)
        np.testing.assert_allclose(b.values, a.values * 1000, rtol=1e-6)
        np.testing.assert_allclose(b.index_1, np.array(a.index_1) * 1000, rtol=1e-9)
        np.testing.assert_allclose(b.index_2, np.array(a.index_2) * 1000, rtol=1e-9)
    pa, pb = kit_cell_info(written["ns"], INV).pins, kit_cell_info(written["ps"], INV).pins
    for k in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition"):
        assert getattr(pb["A"], k) == pytest.approx(getattr(pa["A"], k) * 1000, rel=1e-6), k
    assert pb["Y"].max_capacitance == pytest.approx(pa["Y"].max_capacitance * 1000, rel=1e-9)
    assert pb["Y"].max_transition == pytest.approx(pa["Y"].max_transition * 1000, rel=1e-9)


def test_both_read_back_to_the_same_seconds_and_farads(written, spec):
    for t in TABLES:
        a = read_written_table_si(written["ns"], INV, "Y", "A", "combinational", t)
        b = read_written_table_si(written["ps"], INV, "Y", "A", "combinational", t)
        k = kit_table_si(spec.kit_liberty, INV, "Y", "A", "combinational", t)
        np.testing.assert_allclose(b.values, a.values, rtol=1e-6)
        np.testing.assert_allclose(a.values, k.values * 1.05, rtol=1e-6)
        np.testing.assert_allclose(b.index_2, a.index_2, rtol=1e-9)
    ca, cb = pin_caps_si(written["ns"], INV, "A"), pin_caps_si(written["ps"], INV, "A")
    for k in ca:
        assert cb[k] == pytest.approx(ca[k], rel=1e-6)


def test_unit_trap_raw_numbers_differ_by_1000_quantities_do_not(written, spec):
    """Section 8, trap 4: a capacitance of 0.0017 read in pF and 1.7 read in fF are the same 1.7 fF.  Read
    raw (without the header) the two files disagree by 1000; read through their headers they agree."""
    raw_ns = kit_cell_info(written["ns"], INV).pins["A"].capacitance
    raw_ps = kit_cell_info(written["ps"], INV).pins["A"].capacitance
    assert raw_ps / raw_ns == pytest.approx(1000, rel=1e-6)
    assert pin_caps_si(written["ps"], INV, "A")["capacitance"] == pytest.approx(
        pin_caps_si(written["ns"], INV, "A")["capacitance"], rel=1e-6)


def test_kit_comparison_through_either_header_gives_the_same_errors(written, spec):
    a = kitgate.compare_library(written["ns"], spec.kit_liberty, [INV])
    b = kitgate.compare_library(written["ps"], spec.kit_liberty, [INV])
    np.testing.assert_allclose(a["rel_err"], b["rel_err"], rtol=1e-6)
    assert a[a["cls"] != "capacitance"]["rel_err"].median() == pytest.approx(0.05, rel=1e-6)


def test_a_header_with_an_unknown_time_unit_is_refused(spec):
    from heldreset_tables.units import UnitError
    h = dataclasses.replace(read_header(spec.kit_liberty), time_unit="1 fortnight")
    with pytest.raises(UnitError, match="time_unit"):
        build_cells(spec, Outcome(), header=h)


def _inv_outcome(spec, factor=1.05):
    out = Outcome()
    outpin, inputs, _ = COMB[INV]
    a = ArcDef("combinational", outpin, "A", "combinational", TABLES)
    for t in TABLES:
        kt = kit_table_si(spec.kit_liberty, INV, "Y", "A", "combinational", t)
        kt.values = kt.values * factor
        out.tables[(INV, "Y", "A", "combinational", None, t)] = (a, kt)
    out.senses[(INV, "Y", "A")] = "negative_unate"
    k = pin_caps_si(spec.kit_liberty, INV, "A")
    out.caps[(INV, "A")] = {"rise_capacitance": k["rise_capacitance"], "fall_capacitance": k["fall_capacitance"]}
    return out


def test_read_back_check_passes_a_faithful_library(spec, tmp_path):
    from heldreset_tables.pipeline import write_checked
    out = _inv_outcome(spec)
    h = read_header(spec.kit_liberty)
    n = write_checked(tmp_path / "a.lib", h, build_cells(spec, out, header=h), "units_a", "c", out)
    assert n == 4 * 49 + 2 and (tmp_path / "a.lib").is_file()
    assert not list(tmp_path.glob("*.unchecked"))


@pytest.mark.parametrize("factor", [1 + 2e-6, 1 - 2e-6, 1000.0])
def test_read_back_check_fails_a_value_that_does_not_read_back_and_replaces_nothing(spec, tmp_path, factor):
    from heldreset_tables.pipeline import ReadBackError, write_checked
    out = _inv_outcome(spec)
    h = read_header(spec.kit_liberty)
    cells = build_cells(spec, out, header=h)
    path = tmp_path / "a.lib"
    path.write_text("the previous library\n")
    out.tables[(INV, "Y", "A", "combinational", None, "cell_fall")][1].values[2, 3] *= factor   # after the build
    with pytest.raises(ReadBackError, match=r"sky130_fd_sc_hd__inv_1 A->Y combinational cell_fall"):
        write_checked(path, h, cells, "units_a", "c", out)
    assert path.read_text() == "the previous library\n"
    assert not list(tmp_path.glob("*.unchecked"))


def test_read_back_check_just_inside_its_tolerance_passes(spec, tmp_path):
    from heldreset_tables.pipeline import write_checked
    out = _inv_outcome(spec)
    h = read_header(spec.kit_liberty)
    cells = build_cells(spec, out, header=h)
    out.tables[(INV, "Y", "A", "combinational", None, "cell_fall")][1].values[2, 3] *= 1 + 0.5e-6
    write_checked(tmp_path / "a.lib", h, cells, "units_a", "c", out)
