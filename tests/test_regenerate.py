"""A sampled re-run of the characterisation must reproduce the committed libraries.

The committed libraries come from a full run of `bash run.sh`; this test re-simulates a sample of
points of every table (corners of the delay grids, one point of each constraint table and both a
searched and a rail-limited pulse width) from freshly extracted netlists, with an empty cache, and
compares each with the value written, to 1e-6 (ns or pF: the library prints ten decimals)."""
import os
from pathlib import Path

import numpy as np
import pytest

from heldreset_tables.characterize import characterise
from heldreset_tables.kit import kit_cell_info, read_written_table
from heldreset_tables.layout import extract_all
from heldreset_tables.sim import Simulator
from heldreset_tables.spec import load

ROOT = Path(__file__).resolve().parent.parent
SPEC = load(ROOT / "spec" / "tt.toml")
LIB = ROOT / SPEC.liberty_out
UNGATED = LIB.parent / "ungated" / LIB.name
DFF = "sky130_fd_sc_hd__dfrtp_1"
POINTS = {
    (DFF, "clock_to_q"): [(0, 0), (6, 6), (2, 5)],
    (DFF, "clear"): [(6, 0), (1, 4)],
    (DFF, "setup"): [(0, 2)],
    (DFF, "hold"): [(1, 0)],
    (DFF, "recovery"): [(0, 1)],
    (DFF, "removal"): [(2, 1)],
    (DFF, "mpw_clk_high"): [(0, 0)],
    (DFF, "mpw_clk_low"): [(0, 0), (1, 0)],
    (DFF, "mpw_reset_low"): [(0, 0)],
    ("sky130_fd_sc_hd__buf_1", "combinational"): [(0, 6)],
    ("sky130_fd_sc_hd__inv_1", "combinational"): [(6, 0)],
    ("sky130_fd_sc_hd__nand2_1", "combinational"): [(3, 3)],
}
TOL = 1e-6


@pytest.fixture(scope="module")
def rerun(tmp_path_factory):
    d = tmp_path_factory.mktemp("regen")
    nets = extract_all([c.name for c in SPEC.cells], SPEC.pdk_root, d / "layout")
    sim = Simulator(d / "runs", d / "cache", os.cpu_count())
    return characterise(SPEC, nets, sim, points=POINTS)


def test_sample_reproduces_the_libraries(rerun):
    assert LIB.is_file() and UNGATED.is_file()
    compared, problems = 0, []
    for key, (a, tab) in rerun.tables.items():
        cell, pin, rel, ttype, when, tname = key
        try:
            written = read_written_table(UNGATED, cell, pin, rel, ttype, tname, when)
        except KeyError as e:
            problems.append(f"{key}: not in the ungated library: {e}")
            continue
        assert list(written.index_1) == list(tab.index_1)
        for idx in zip(*np.nonzero(~np.isnan(tab.values))):
            got, want = tab.values[idx], written.values[idx]
            compared += 1
            if abs(got - want) > TOL:
                problems.append(f"{cell} {rel}->{pin} {ttype} {tname} {idx}: re-run {got:.10f}, written {want:.10f}")
    for (cell, pin), c in rerun.caps.items():
        p = kit_cell_info(LIB, cell).pin(pin)
        for k in ("rise_capacitance", "fall_capacitance"):
            compared += 1
            if abs(c[k] - getattr(p, k)) > TOL:
                problems.append(f"{cell}/{pin} {k}: re-run {c[k]:.10f}, written {getattr(p, k):.10f}")
    assert not rerun.errors, rerun.errors
    assert not problems, "\n".join(problems)
    # 3+2 delay points x 4 or 2 tables, 1 x 2 setup, hold, 1 recovery, removal, 4 pulse widths, 3 comb x 4, caps
    assert compared >= 40


def test_gated_library_is_the_ungated_one_minus_the_misses():
    """Every table of the gated library is the same as in the ungated one."""
    for cell in [c.name for c in SPEC.cells]:
        info = kit_cell_info(LIB, cell)
        for p in info.pins.values():
            for t in p.timings:
                for tname in t.tables:
                    a = read_written_table(LIB, cell, p.name, t.related_pin, t.timing_type, tname, t.when)
                    b = read_written_table(UNGATED, cell, p.name, t.related_pin, t.timing_type, tname, t.when)
                    np.testing.assert_array_equal(a.values, b.values)
