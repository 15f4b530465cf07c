"""The committed library against the spec and the kit header: it holds the whole cells the run summary
writes, each with every timing group, table and limit of the kit's cell; every value they set is what the written
Liberty carries (thresholds, derate, units, operating conditions, voltage_map, templates, grids,
max_transition, max_capacitance); the kit gate passes over what is written; greatest values on unequal
inputs in both orders."""
from pathlib import Path

import numpy as np
import pytest

from heldreset_tables import kitgate
from heldreset_tables.characterize import Outcome, build_cells, ArcDef
from heldreset_tables.kit import cell_names, kit_cell_info, kit_table, read_header, read_written_table
from heldreset_tables.model import Table
from heldreset_tables.spec import load

ROOT = Path(__file__).resolve().parent.parent
SPEC = load(ROOT / "spec" / "tt.toml", tools=())
LIB = ROOT / SPEC.liberty_out
UNGATED = LIB.parent / "ungated" / LIB.name
CELLS = cell_names(LIB)                 # the whole cells the library holds (the others are left out whole)


def _summary() -> dict:
    import json
    return json.loads((ROOT / SPEC.reports / f"{SPEC.corner}.json").read_text())


def test_the_library_holds_the_cells_the_summary_writes_each_whole():
    s = _summary()
    assert CELLS == s["cells_written"] and set(CELLS) <= {c.name for c in SPEC.cells}
    assert kitgate.written_cell_gaps(LIB, SPEC.kit_liberty) == {}


@pytest.fixture(scope="module")
def header():
    from heldreset_tables.kit import _header_for_units
    return _header_for_units(LIB)           # every template the file defines (it writes those it uses)


@pytest.fixture(scope="module")
def kit():
    return read_header(SPEC.kit_liberty)


def test_header_values_are_the_kits(header, kit):
    assert header.thresholds == kit.thresholds
    assert len(header.thresholds) == 8
    assert header.slew_derate_from_library == kit.slew_derate_from_library == 1.0
    for k in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
              "capacitive_load_unit", "operating_conditions", "default_operating_conditions", "nom_process",
              "nom_voltage", "nom_temperature", "default_max_transition"):
        assert getattr(header, k) == getattr(kit, k), k
    assert dict(header.voltage_map) == dict(kit.voltage_map)
    # the templates of the tables written (a library of combinational cells uses del_1_7_7 alone)
    used = {read_written_table(LIB, c, p.name, t.related_pin, t.timing_type, tn, t.when).template
            for c in CELLS for p in kit_cell_info(LIB, c).pins.values() for t in p.timings for tn in t.tables}
    assert set(header.templates) == used and "del_1_7_7" in used
    for t in used:
        assert header.templates[t] == kit.templates[t], t
    assert header.library_name == SPEC.library_name != kit.library_name


def test_operating_conditions_are_the_specs_corner(header):
    oc = header.operating_conditions
    assert oc["name"] == SPEC.corner
    assert oc["voltage"] == pytest.approx(SPEC.vdd)
    assert oc["temperature"] == pytest.approx(SPEC.temperature)


def test_every_table_has_the_kit_grid_and_template():
    n = 0
    for cell in CELLS:
        info = kit_cell_info(LIB, cell)
        for p in info.pins.values():
            for t in p.timings:
                for tname in t.tables:
                    ours = read_written_table(LIB, cell, p.name, t.related_pin, t.timing_type, tname, t.when)
                    theirs = kit_table(SPEC.kit_liberty, cell, p.name, t.related_pin, t.timing_type, tname)
                    assert ours.template == theirs.template
                    assert ours.template in (SPEC.grids["delay"], SPEC.grids["constraint"], SPEC.grids["pulse_width"])
                    assert ours.index_1 == theirs.index_1
                    assert ours.index_2 == theirs.index_2
                    n += 1
    # every measured table of the cells written (none of them has a miss: a cell with one is left out whole)
    s = _summary()
    measured = [k for k in s["tables"] if k.split()[0] in CELLS and not k.split()[-1].endswith("capacitance")]
    assert n == len(measured) > 0
    assert not [m for m in s["misses"] if m["item"].split()[0] in CELLS]


def test_limits_are_the_specs_and_the_grids():
    for cell in CELLS:
        info = kit_cell_info(LIB, cell)
        for p in info.pins.values():
            assert p.max_transition == pytest.approx(SPEC.max_transition / 1e-9), (cell, p.name)
            if p.direction == "output":
                loads = [read_written_table(LIB, cell, p.name, t.related_pin, t.timing_type, tn, t.when).index_2
                         for t in p.timings for tn in t.tables]
                loads = [x for x in loads if x]
                if loads:
                    assert p.max_capacitance == pytest.approx(max(x[-1] for x in loads))
                else:                       # an output whose arcs are all left out: no grid, no limit
                    assert p.max_capacitance is None and not p.timings, (cell, p.name)


def _rail_limited():
    import json
    return [tuple(x) for x in json.loads((ROOT / SPEC.reports / f"{SPEC.corner}.json").read_text())
            ["rail_limited_points"]]


def test_written_library_meets_the_kit_gate():
    """The same gate as the main job's (kitgate.judge, per class and per (cell, class)), on the written
    file read back through its header, rail-limited pulse-width points apart as the run summary lists them."""
    df = kitgate.compare_library(LIB, SPEC.kit_liberty, CELLS, rail_limited=_rail_limited(),
                                 absent_tables_ok=True)           # the tables the gate left out are not here
    tables = set(zip(df["cell"], df["pin"], df["related_pin"], df["timing_type"], df["when"], df["table"]))
    written = [x for x in _rail_limited() if (x[0], x[1], x[2], x[3], x[4] or "", x[5]) in tables]
    assert df["rail_limited"].sum() == len(written)
    # every class the kit's cells of the written cells carry must be judged (and met)
    required = {"capacitance"} | {kitgate.arc_class(t.timing_type, tn) for c in CELLS
                                  for p in kit_cell_info(SPEC.kit_liberty, c).pins.values()
                                  for t in p.timings for tn in t.tables}
    cm = kitgate.gate(df, SPEC.kit_median_bound, SPEC.kit_class_bounds, required=tuple(sorted(required)))
    assert set(cm.index) == required and (cm["median"] <= cm["bound"]).all()


def test_kit_gate_on_a_written_library_with_one_class_just_past(tmp_path):
    """The removal and delay tables of the committed ungated library (the library to time with may hold no
    removal table; the ungated one's other classes hold the (cell, class) misses the gate left out), every
    removal value scaled so that the removal class median lands just past 10 %: the gate fails on removal
    alone (both directions), and passes just inside."""
    df = kitgate.compare_library(UNGATED, SPEC.kit_liberty, cell_names(UNGATED))
    df = df[df["cls"].isin(["removal", "delay"])].reset_index(drop=True)
    rem = df["cls"] == "removal"
    for sign in (+1, -1):
        d = df.copy()
        d.loc[rem, "ours"] = d.loc[rem, "kit"] * (1 + sign * 0.1005)
        d.loc[rem, "rel_err"] = kitgate.rel_err(d.loc[rem, "ours"], d.loc[rem, "kit"])
        with pytest.raises(kitgate.KitGateError) as e:
            kitgate.gate(d, SPEC.kit_median_bound)
        assert "removal: median 10.05 %" in str(e.value) and "delay" not in str(e.value)
        d.loc[rem, "ours"] = d.loc[rem, "kit"] * (1 + sign * 0.0995)
        d.loc[rem, "rel_err"] = kitgate.rel_err(d.loc[rem, "ours"], d.loc[rem, "kit"])
        kitgate.gate(d, SPEC.kit_median_bound)


def _outcome(loads_a, loads_b):
    """Two combinational arcs of nand2_1 whose load grids end at different values (an Outcome holds
    seconds and farads; the loads are given in pF)."""
    out = Outcome()
    for rel, loads in (("A", loads_a), ("B", loads_b)):
        a = ArcDef("combinational", "Y", rel, "combinational", ("cell_rise",), None, None)
        out.tables[("sky130_fd_sc_hd__nand2_1", "Y", rel, "combinational", None, "cell_rise")] = (
            a, Table("del_1_7_7", [0.01e-9, 0.02e-9], np.ones((2, 2)) * 1e-9, [x * 1e-12 for x in loads]))
        out.senses[("sky130_fd_sc_hd__nand2_1", "Y", rel)] = "negative_unate"
    for pin in ("A", "B"):
        out.caps[("sky130_fd_sc_hd__nand2_1", pin)] = {"rise_capacitance": 0.002e-12, "fall_capacitance": 0.001e-12}
    return out


def test_max_capacitance_is_the_greatest_last_load_in_both_orders():
    spec = load(ROOT / "spec" / "tt.toml", tools=())
    spec.cells = [c for c in spec.cells if c.name == "sky130_fd_sc_hd__nand2_1"]
    for la, lb in (([0.001, 0.1], [0.001, 0.2]), ([0.001, 0.2], [0.001, 0.1])):
        cell = build_cells(spec, _outcome(la, lb))[0]
        y = cell.pin("Y")
        assert y.max_capacitance == pytest.approx(0.2)
        a = cell.pin("A")
        assert a.capacitance == pytest.approx(0.0015)          # the mean of rise and fall, either order
        assert (a.rise_capacitance, a.fall_capacitance) == pytest.approx((0.002, 0.001), rel=1e-12)
