"""units.py: quantities carry their unit; the fF/pF trap (reference document, section 8, trap 4)."""
import math

import pytest

from heldreset_tables import units
from heldreset_tables.units import UnitError, parse_quantity


def test_femtofarad_string_reads_as_farads():
    assert parse_quantity("0.5fF", "F") == pytest.approx(5e-16, rel=1e-12)


@pytest.mark.parametrize("text, base, want", [
    ("0.0005pF", "F", 5e-16),
    ("5e-4pF", "F", 5e-16),
    (".5fF", "F", 5e-16),
    ("0.5 fF", "F", 5e-16),
    ("1.8V", "V", 1.8),
    ("0.2ps", "s", 2e-13),
    ("1.5ns", "s", 1.5e-9),
    ("-0.1ns", "s", -1e-10),
    ("1kohm", "ohm", 1e3),
    ("25", "s", None),
])
def test_parse_quantity_values(text, base, want):
    if want is None:
        with pytest.raises(UnitError):
            parse_quantity(text, base)
    else:
        assert parse_quantity(text, base) == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("bare", [0.0005, 5e-16, 0, 1, True, None, "0.0005", "0.0005 "])
def test_bare_number_is_refused(bare):
    with pytest.raises(UnitError):
        parse_quantity(bare, "F", "constraint_runs.output_load")


def test_bare_number_message_names_key_and_shows_a_unit():
    with pytest.raises(UnitError, match=r"constraint_runs\.output_load.*0\.5fF"):
        parse_quantity(0.0005, "F", "constraint_runs.output_load")


@pytest.mark.parametrize("text", ["0.5fs", "0.5fV", "0.5ff", "0.5FF", "0.5pf", "0.5 pico F", "fF", "0.5fF5"])
def test_wrong_or_garbled_unit_is_refused(text):
    with pytest.raises(UnitError):
        parse_quantity(text, "F")


def test_femtofarad_where_picofarad_is_expected_is_converted():
    # The trap: 0.5 fF must not become 0.5 pF.  quantity_pf converts through farads.
    assert units.quantity_pf("0.5fF") == pytest.approx(0.0005, rel=1e-12)
    assert units.quantity_pf("0.0005pF") == pytest.approx(0.0005, rel=1e-12)
    assert units.quantity_pf("0.5fF") == pytest.approx(units.quantity_pf("0.0005pF"), rel=1e-12)
    assert units.quantity_pf("0.5fF") != pytest.approx(0.5)
    with pytest.raises(UnitError):
        units.quantity_pf(0.0005)
    with pytest.raises(UnitError):
        units.quantity_pf("0.5ns")


def test_quantity_ns():
    assert units.quantity_ns("200ps") == pytest.approx(0.2, rel=1e-12)
    assert units.quantity_ns("1.5ns") == pytest.approx(1.5, rel=1e-12)
    with pytest.raises(UnitError):
        units.quantity_ns(0.2)
    with pytest.raises(UnitError):
        units.quantity_ns("0.2fF")


@pytest.mark.parametrize("unit, want", [
    ((1.0, "pf"), 1e-12), ((1, "ff"), 1e-15), ((1.0, '"pf"'), 1e-12), ((1.0, "PF"), 1e-12),
    ((10.0, "ff"), 1e-14),
])
def test_liberty_cap_unit(unit, want):
    assert units.liberty_cap_unit_farads(unit) == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("unit", [(1.0, "xf"), (1.0, ""), (1.0, "pF x")])
def test_liberty_cap_unit_refuses_unknown(unit):
    with pytest.raises(UnitError):
        units.liberty_cap_unit_farads(unit)


def test_same_capacitance_under_pf_and_ff_headers():
    pf = 0.0017 * units.liberty_cap_unit_farads((1.0, "pf"))
    ff = 1.7 * units.liberty_cap_unit_farads((1.0, "ff"))
    assert math.isclose(pf, ff, rel_tol=1e-12)
    assert math.isclose(pf, 1.7e-15, rel_tol=1e-12)


@pytest.mark.parametrize("text, want", [("1ns", 1e-9), ('"1ns"', 1e-9), ("1ps", 1e-12), ("10ps", 1e-11)])
def test_liberty_time_unit(text, want):
    assert units.liberty_time_unit_seconds(text) == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("text", ["ns", "1", "1 nsec", "1xs", ""])
def test_liberty_time_unit_refuses_garbled(text):
    with pytest.raises(UnitError):
        units.liberty_time_unit_seconds(text)


def test_internal_unit_conversions():
    assert units.s_to_ns(1.5e-9) == pytest.approx(1.5, rel=1e-12)
    assert units.f_to_pf(5e-16) == pytest.approx(0.0005, rel=1e-12)
