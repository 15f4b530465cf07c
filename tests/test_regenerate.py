"""The main job, run again from a copy of the project with an empty cache, reproduces the committed
libraries and the committed run summary's verdicts.

Every table and pin capacitance of both libraries (libs/ and libs/ungated/) is compared, to 1e-6 (ns
or pF: the library prints ten decimals)."""
import json
from pathlib import Path

import numpy as np

from heldreset_tables.kit import kit_cell_info, read_written_table

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "libs" / "heldreset_tables__tt_025C_1v80.lib"
UNGATED = ROOT / "libs" / "ungated" / LIB.name
CELLS = ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]
TOL = 1e-6


def entries(lib):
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
    assert sorted(map(str, a)) == sorted(map(str, b)), "the fresh run writes other entries"
    bad = []
    for k in a:
        if isinstance(a[k], np.ndarray):
            if a[k].shape != b[k].shape or np.max(np.abs(a[k] - b[k])) > TOL:
                bad.append(f"{k}: max difference {np.max(np.abs(a[k] - b[k])):.3g}")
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
    assert s["transients"] > 1000 and s["cache_hits"] == 0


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
