"""Reference grids of the spec's own (grids.reference.<arc>): the spec's checks, the template each takes into
the written library, the kit comparison of a table on such a grid (interpolated at the kit's points, inside
the grid only), the rail-limited points carried to the kit's grid, and the output names that keep a reference
run's report beside the main one."""
import copy
import re
from pathlib import Path

import numpy as np
import pytest

from heldreset_tables import kitgate, outputs
from heldreset_tables.characterize import grid_of, spec_header
from heldreset_tables.kit import read_written_table_si
from heldreset_tables.kitgate import KitGateError
from heldreset_tables.liberty import write_liberty
from heldreset_tables.model import Cell, Pin, Table, TimingArc
from heldreset_tables.spec import SpecError, load

from conftest import flop_arcs

ROOT = Path(__file__).resolve().parent.parent
DENSE = ROOT / "spec" / "tt_dense.toml"
DFF = "sky130_fd_sc_hd__dfrtp_1"
NS = 1e-9
SLEWS7 = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]


def _spec_text(**subs) -> str:
    text = DENSE.read_text()
    for old, new in subs.items():
        assert text.count(old) >= 1, old
        text = text.replace(old, new)
    return text


def _load(tmp_path, text):
    p = tmp_path / "spec" / "s.toml"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return load(p, tools=())


# ---------------------------------------------------------------- the spec

def test_the_dense_spec_reads_with_its_grids_and_names():
    spec = load(DENSE, tools=())
    assert spec.output_name == "tt_025C_1v80_dense"
    for arc in ("setup", "hold", "recovery", "removal"):
        g = spec.reference_grids[arc]
        assert g["template"] == "vio_7_7_1"
        assert np.allclose(g["index_1"], np.array(SLEWS7) * NS) and np.allclose(g["index_2"], np.array(SLEWS7) * NS)
    p = spec.reference_grids["min_pulse_width"]
    assert p["template"] == "constraint_13_0_1" and p["index_2"] is None and len(p["index_1"]) == 13
    # every slew of the 7x7 grid is on the 13-point grid, and both span the kit's 0.01 .. 1.5 ns
    assert all(any(abs(x - y) < 1e-6 * y for y in p["index_1"]) for x in spec.reference_grids["setup"]["index_1"])
    # the surrogate's bounds are the specification's: 5 %, 2 ps, removal 3 ps
    assert spec.surrogate == {"arcs": ["setup", "hold", "recovery", "removal", "min_pulse_width"],
                              "held_out_rel": 0.05, "held_out_abs": pytest.approx(2e-12),
                              "held_out_removal": pytest.approx(3e-12), "baseline": True}
    main = load(ROOT / "spec" / "tt.toml", tools=())
    assert main.reference_grids == {} and main.surrogate is None and main.output_name == main.corner


def test_the_dense_spec_differs_from_the_main_one_only_where_it_says():
    """Every setting of the main spec that is not about grids, cells, outputs, the search comparison, the
    criterion study or the surrogate is the same in the dense spec (the same criteria, load, resolution,
    simulation), so that its tables measure the same quantities."""
    a, b = load(ROOT / "spec" / "tt.toml", tools=()), load(DENSE, tools=())
    for k in ("corner", "models", "model_section", "temperature", "vdd", "tstep", "tmax", "resolution",
              "max_iterations", "constraint_load", "pushout_fraction", "glitch_fraction", "criteria",
              "rail_fraction", "max_transition", "kit_median_bound", "search_method", "search_compare",
              "bracket_half_width", "widen_factor", "widen_times", "stress_parameters", "sta", "timed_path"):
        assert getattr(a, k) == getattr(b, k), k
    assert a.cell(DFF).arcs == b.cell(DFF).arcs


@pytest.mark.parametrize("old,new,match", [
    ('index_1 = ["0.01ns", "0.0230506ns", "0.0531329ns", "0.122474ns", "0.282311ns", "0.650743ns", "1.5ns"]\n'
     'index_2 = ["0.01ns", "0.0230506ns", "0.0531329ns", "0.122474ns", "0.282311ns", "0.650743ns", "1.5ns"]\n\n'
     '[grids.reference.hold]',
     'index_1 = ["0.01ns", "0.0230506ns", "0.0531329ns", "0.122474ns", "0.282311ns", "1.5ns"]\n'
     'index_2 = ["0.01ns", "0.0230506ns", "0.0531329ns", "0.122474ns", "0.282311ns", "0.650743ns", "1.5ns"]\n\n'
     '[grids.reference.hold]', r"setup.index_1: needs a list of at least 7"),
    ('[grids.reference.setup]\ntemplate = "vio_7_7_1"', '[grids.reference.setup]\ntemplate = "vio_3_3_1"',
     r"setup.template: 'vio_3_3_1' is a kit template"),
    ('[grids.reference.setup]\ntemplate = "vio_7_7_1"', '[grids.reference.setup]\ntemplate = "vio 7"',
     r"not a Liberty template name"),
    ('[grids.reference.hold]\ntemplate = "vio_7_7_1"\nindex_1 = ["0.01ns"',
     '[grids.reference.hold]\ntemplate = "vio_7_7_1"\nindex_1 = ["0.011ns"', r"also the template of"),
    ('[grids.reference.setup]', '[grids.reference.clock_to_q]', r"'clock_to_q' is not a constraint arc"),
    ('template = "constraint_13_0_1"\n', 'template = "constraint_13_0_1"\nindex_2 = ["1ns", "2ns", "3ns"]\n',
     r"one index: no index_2"),
    ('"0.0531329ns", "0.122474ns", "0.282311ns", "0.650743ns", "1.5ns"]\n\n[grids.reference.hold]',
     '"0.0531329ns", "0.0531329ns", "0.282311ns", "0.650743ns", "1.5ns"]\n\n[grids.reference.hold]',
     r"does not increase"),
    ('"0.650743ns", "1.5ns"]\n\n[grids.reference.hold]', '"0.650743ns", "1.5"]\n\n[grids.reference.hold]',
     r"setup.index_2\[6\]"),
    ('[grids.reference.removal]\ntemplate', '[grids.reference.removal]\ntemplat', r"removal"),
    ('arcs = ["setup", "hold", "recovery", "removal", "min_pulse_width"]\nheld_out_rel',
     'arcs = ["setup", "non_seq_setup"]\nheld_out_rel', r"surrogate.arcs"),
    ('held_out_rel = 0.05', 'held_out_rel = 5', r"surrogate.held_out_rel"),
    ('held_out_removal = "3ps"', 'held_out_removal = "3"', r"surrogate.held_out_removal"),
    ('held_out_removal = "3ps"', 'held_out_remova = "3ps"', r"surrogate.held_out_remova: unknown key"),
    ('name = "tt_025C_1v80_dense"', 'name = "../x"', r"output.name"),
])
def test_bad_reference_grids_and_surrogate_settings_are_refused_by_name(tmp_path, old, new, match):
    with pytest.raises(SpecError, match=match):
        _load(tmp_path, _spec_text(**{old: new}))


def test_a_surrogate_arc_needs_a_cell_that_asks_for_it(tmp_path):
    text = _spec_text(**{'arcs = ["clock_to_q", "clear", "setup", "hold", "recovery", "removal", "min_pulse_width", '
                         '"capacitance"]': 'arcs = ["clock_to_q", "clear", "setup", "hold", "recovery", "min_pulse_width", '
                         '"capacitance"]'})
    with pytest.raises(SpecError, match="surrogate.arcs: removal is not an arc any"):
        _load(tmp_path, text)


def test_a_surrogate_arc_needs_its_reference_grid(tmp_path):
    text = _spec_text(**{"[grids.reference.recovery]": "[grids.reference.non_seq_setup]"})
    with pytest.raises(SpecError, match="surrogate.arcs: recovery has no grids.reference.recovery"):
        _load(tmp_path, text)


def test_grid_of_takes_the_reference_grid_and_the_kit_grid_elsewhere():
    spec = load(DENSE, tools=())
    arcs = flop_arcs()
    t, i1, i2 = grid_of(spec, DFF, arcs["setup"])
    assert t == "vio_7_7_1" and len(i1) == 7 and len(i2) == 7
    t, i1, i2 = grid_of(spec, DFF, arcs["mpw_CLK"])
    assert t == "constraint_13_0_1" and len(i1) == 13 and i2 is None
    t, i1, i2 = grid_of(spec, DFF, arcs["clock_to_q"])
    assert t == "del_1_7_7"


def test_the_header_carries_each_reference_template_with_the_kits_variables():
    spec = load(DENSE, tools=())
    h = spec_header(spec)
    assert h.templates["vio_7_7_1"] == {"variable_1": "related_pin_transition",
                                        "variable_2": "constrained_pin_transition",
                                        "index_1": [1.0, 2, 3, 4, 5, 6, 7], "index_2": [1.0, 2, 3, 4, 5, 6, 7]}
    assert h.templates["constraint_13_0_1"] == {"variable_1": "related_pin_transition",
                                                "index_1": [float(k) for k in range(1, 14)]}
    # the kit's own templates are unchanged, and the kit header object is not altered
    assert h.templates["vio_3_3_1"]["index_1"] == [1.0, 2.0, 3.0]
    assert "vio_7_7_1" not in spec_header(load(ROOT / "spec" / "tt.toml", tools=())).templates


def test_a_reference_table_is_written_under_its_template_and_reads_back(tmp_path):
    """A 7x7 table whose values all differ, written under vio_7_7_1 in the kit header's units (ns), reads
    back in seconds to the same values, index by index; the library states the template's size."""
    spec = load(DENSE, tools=())
    h = spec_header(spec)
    vals = np.arange(49, dtype=float).reshape(7, 7) * 0.01 + np.arange(7)[:, None] * 0.001   # ns
    tab = Table("vio_7_7_1", SLEWS7, vals, SLEWS7)
    arc = TimingArc("CLK", "setup_rising")
    arc.tables["rise_constraint"] = tab
    pins = [Pin("CLK", "input", clock=True), Pin("D", "input", timings=[arc]), Pin("Q", "output", function="D")]
    for p in pins[:2]:
        p.capacitance = p.rise_capacitance = p.fall_capacitance = 0.002
    path = tmp_path / "ref.lib"
    write_liberty(path, h, [Cell("ref_cell", 10.0, pins)], "ref")
    text = path.read_text()
    assert re.search(r'lu_table_template \("vio_7_7_1"\) \{\s*variable_1 : related_pin_transition;\s*'
                     r'variable_2 : constrained_pin_transition;\s*index_1 \("1, 2, 3, 4, 5, 6, 7"\)', text)
    back = read_written_table_si(path, "ref_cell", "D", "CLK", "setup_rising", "rise_constraint")
    assert back.template == "vio_7_7_1"
    assert np.allclose(back.values, vals * NS, rtol=1e-9, atol=0)
    assert np.allclose(back.index_1, np.array(SLEWS7) * NS) and np.allclose(back.index_2, np.array(SLEWS7) * NS)


# ---------------------------------------------------------------- the kit comparison of a reference table

def _bilinear(x, y, xs, ys, v):
    """Bilinear interpolation written out here (not interp.py): the cell that holds (x, y)."""
    i = max(k for k in range(len(xs) - 1) if xs[k] <= x)
    j = max(k for k in range(len(ys) - 1) if ys[k] <= y)
    t = (x - xs[i]) / (xs[i + 1] - xs[i])
    u = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - t) * (1 - u) * v[i, j] + t * (1 - u) * v[i + 1, j] + t * u * v[i + 1, j + 1]
            + (1 - t) * u * v[i, j + 1])


def test_a_reference_table_is_compared_at_the_kits_points_by_interpolation():
    """On a 7x7 table whose corners all differ (and no two values are equal): kit points on the grid take the
    grid value; 0.5 ns (between 0.282 and 0.651 ns, off the grid on both axes) and 1.0 ns (in the last
    interval of each axis) take the bilinear value of their cell, on each axis separately and on both."""
    xs = np.array(SLEWS7) * NS
    v = (np.arange(49, dtype=float).reshape(7, 7) ** 1.3 + 7 * np.arange(7)[:, None] + 5) * 1e-12
    assert len({v[0, 0], v[0, 6], v[6, 0], v[6, 6]}) == 4
    ours = Table("vio_7_7_1", list(xs), v, list(xs))
    kx = [0.01 * NS, 0.5 * NS, 1.0 * NS, 1.5 * NS]
    ky = [0.01 * NS, 0.5 * NS, 1.0 * NS, 1.5 * NS]
    kit = Table("vio_4_4_1", kx, np.ones((4, 4)), ky)
    got, interpolated = kitgate.on_kit_grid(ours, kit, "test")
    assert interpolated
    for a, x in enumerate(kx):
        for b, y in enumerate(ky):
            assert got[a, b] == pytest.approx(_bilinear(x, y, xs, xs, v), rel=1e-12), (x, y)
    assert got[0, 0] == v[0, 0] and got[3, 3] == v[6, 6] and got[0, 3] == v[0, 6] and got[3, 0] == v[6, 0]
    # the rows say which points were interpolated and give the kit's own index values
    rows = kitgate.table_rows("c", "D", "CLK", "setup_rising", None, "rise_constraint", ours,
                              Table("vio_4_4_1", kx, got * 1.1, ky))
    assert all(r["interpolated"] for r in rows)
    assert sorted({r["index_1"] for r in rows}) == kx
    assert all(r["rel_err"] == pytest.approx(abs(1 - 1 / 1.1)) for r in rows)


def test_a_one_index_reference_table_is_interpolated_in_its_last_interval():
    xs = list(np.geomspace(0.01, 1.5, 13) * NS)
    v = np.array([0.15 + 0.01 * k + 0.001 * k * k for k in range(13)]) * NS
    ours = Table("constraint_13_0_1", xs, v)
    kit = Table("constraint_3_0_1", [0.01 * NS, 0.5 * NS, 1.2 * NS], np.ones(3))
    got, _ = kitgate.on_kit_grid(ours, kit, "test")
    assert got[0] == v[0]
    for k, x in ((1, 0.5 * NS), (2, 1.2 * NS)):
        i = max(n for n in range(12) if xs[n] <= x)
        assert got[k] == pytest.approx(v[i] + (v[i + 1] - v[i]) * (x - xs[i]) / (xs[i + 1] - xs[i]), rel=1e-12)
    assert xs[11] < 1.2 * NS < xs[12]                     # the last interval


def test_rail_limited_marks_carry_to_the_kit_grid_only_where_both_ends_are_limited():
    grid = [0.01, 0.1, 0.4, 0.8, 1.5]
    # limited at 0.4, 0.8, 1.5: a kit point at 1.0 (both ends limited) is marked, 0.2 (0.1 not limited) is not
    assert kitgate.rail_limited_on(grid, [0.4, 0.8, 1.5], [0.01, 0.2, 1.0, 1.5]) == [1.0, 1.5]
    assert kitgate.rail_limited_on(grid, [0.8, 1.5], [0.5, 1.0]) == [1.0]
    assert kitgate.rail_limited_on(grid, [0.4], [0.4, 0.5, 0.3]) == [0.4]
    assert kitgate.rail_limited_on(grid, [], [0.01, 1.5]) == []


# ---------------------------------------------------------------- output names

def test_a_named_spec_writes_its_own_report_and_build_folder():
    spec = load(DENSE, tools=())
    p = outputs.output_paths(spec)
    assert p.report == ROOT / "reports" / "tt_025C_1v80_dense.md"
    assert p.summary == ROOT / "reports" / "tt_025C_1v80_dense.json"
    assert p.figures == ROOT / "reports" / "tt_025C_1v80_dense"
    assert p.liberty == ROOT / "libs" / "heldreset_tables__tt_025C_1v80_dense.lib"
    main = outputs.output_paths(load(ROOT / "spec" / "tt.toml", tools=()))
    assert main.report == ROOT / "reports" / "tt_025C_1v80.md"
    assert len({p.report, p.summary, p.liberty, p.ungated} & {main.report, main.summary, main.liberty,
                                                                 main.ungated}) == 0
