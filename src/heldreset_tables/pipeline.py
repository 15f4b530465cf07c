"""The main job: spec -> layout extraction and LVS -> ngspice characterisation -> kit comparison
-> Liberty (arcs that miss left out) -> report and the unmet list."""
from __future__ import annotations

import json
import time
from datetime import datetime, timezone
from pathlib import Path

import numpy as np
import pandas as pd

from . import kitgate
from .characterize import build_cells, characterise
from .kit import read_header
from .layout import extract_all
from .liberty import DELAY_TYPES, write_liberty
from .sim import Simulator, cores

ROOT = Path(__file__).resolve().parent.parent.parent


def run_name(spec, when=None) -> str:
    when = when or datetime.now(timezone.utc)
    return f"{spec.corner}-{when.strftime('%Y%m%dT%H%MZ')}"


def measured_frame(spec, out):
    """Every measured point against the kit, in seconds and farads: complete tables and pin
    capacitances, with the rail-limited pulse-width points marked."""
    entries = [(k[0], k[1], k[2], k[3], k[4], k[5], tab) for k, (a, tab) in out.tables.items()
               if not np.isnan(tab.values).any()]
    caps = {k: {"capacitance": 0.5 * (v["rise_capacitance"] + v["fall_capacitance"]), **v}
            for k, v in out.caps.items()}
    df = pd.concat([kitgate.compare_tables(spec.kit_liberty, entries), kitgate.cap_rows(spec.kit_liberty, caps)],
                   ignore_index=True)
    return kitgate.mark_rail_limited(df, rail_limited_points(out))


def rail_limited_points(out):
    """(cell, pin, related, timing_type, when, table, slew s) of every rail-limited pulse-width point."""
    pts = []
    for (cell, akey, tname), v in out.rail_limited.items():
        pin, rel, ttype, when = akey
        pts += [(cell, pin, rel, ttype, when, tname, slew) for slew, _ in v]
    return pts


def _pct(x: float) -> str:
    return f"{x * 100:.1f} %"


def judge_tables(spec, out):
    """The kit gate of the main job: kitgate.judge over every measured point, the function the tests pin.
    A table with a point that could not be measured is left out on its own; every table of a class that
    misses is left out, and every table of a cell whose (cell, class) misses.  A cell whose pin
    capacitances miss (or could not be measured) is left out whole: an input pin needs a capacitance.
    Returns (per-table stats, misses [(key, reason)], verdict, cells left out)."""
    df = measured_frame(spec, out)
    if df.empty:                     # every table has a failed point: nothing to judge, all listed below
        verdict = kitgate.Verdict(pd.DataFrame(), pd.DataFrame(), ["no measured table to judge"])
    else:
        verdict = kitgate.judge(df, spec.kit_median_bound, spec.kit_class_bounds)
    stats, misses, cells_out = {}, [], set()
    for key, (a, tab) in out.tables.items():
        cell, pin, rel, ttype, when, tname = key
        errs = out.errors.get((cell, a.key, tname)) or out.errors.get((cell, a.key))
        if errs or np.isnan(tab.values).any():
            misses.append((key, f"not measured: {'; '.join(errs) if errs else 'a point has no value'}"))
    for k, errs in out.errors.items():
        if len(k) == 2 and isinstance(k[1], str):          # a capacitance measurement failed
            misses.append(((k[0], k[1], "capacitance"), f"not measured: {'; '.join(errs)}"))
            cells_out.add(k[0])
    for _, r in (kitgate.table_medians(df).iterrows() if not df.empty else ()):
        if r["cls"] == "capacitance":
            key = (r["cell"], r["pin"], "capacitance:" + r["table"])
        else:
            key = (r["cell"], r["pin"], r["related_pin"], r["timing_type"], r["when"] or None, r["table"])
        stats[key] = {"class": r["cls"], "median_rel_err": r["median"], "max_rel_err": r["max"],
                      "median_diff": r["median_diff"], "median_abs_diff": r["median_abs_diff"],
                      "points": int(r["points"]),
                      "rail_limited": int(r["rail_limited"])}
        c = verdict.classes.loc[r["cls"]]
        cc = verdict.cells.loc[(r["cell"], r["cls"])]
        this = (f"(this table: median {_pct(r['median'])}, max {_pct(r['max'])})" if r["points"]
                else "(this table: no judged point)")
        if not c["met"]:
            why = (f"class {r['cls']} misses the kit gate: median {_pct(c['median'])} > {_pct(c['bound'])} over "
                   f"{c['points']} points {this}" if c["points"] else f"class {r['cls']} has no judged point")
        elif not cc["met"]:
            why = (f"{r['cell']} {r['cls']} misses the kit gate: median {_pct(cc['median'])} > {_pct(cc['bound'])} "
                   f"over {cc['points']} points of this cell {this}" if cc["points"]
                   else f"{r['cell']} {r['cls']} has no judged point")
        else:
            continue
        if r["cls"] == "capacitance":
            cells_out.add(r["cell"])
        misses.append((key, why))
    return stats, whole_arcs(out, misses), verdict, cells_out


def whole_arcs(out, misses: list) -> list:
    """A delay arc is one model: its delays and its transitions go together (OpenSTA warns about an arc
    with cell_rise and no rise_transition, and times it without a slew).  Where one table of a delay arc
    is left out, the other tables of that timing group are left out with it, each listed with the
    reason.  Constraint tables (rise_constraint, fall_constraint) stand on their own."""
    missed = {k for k, _ in misses}
    extra = []
    for k, why in misses:
        if len(k) != 6 or k[3] not in DELAY_TYPES:   # liberty.DELAY_TYPES
            continue
        for other in out.tables:
            if other[:5] == k[:5] and other not in missed:
                missed.add(other)
                extra.append((other, f"left out with {k[5]} of the same arc, which {why}"))
    return misses + extra


def key_name(key) -> str:
    if len(key) == 3:
        if key[2].startswith("capacitance:"):
            return f"{key[0]} {key[1]} {key[2].split(':', 1)[1]}"
        return f"{key[0]} {key[1]} {key[2]}"
    cell, pin, rel, ttype, when, tname = key
    w = f" when {when}" if when else ""
    return f"{cell} {rel}->{pin} {ttype}{w} {tname}"


def _frame_records(t, index_names) -> list[dict]:
    rows = []
    for k, r in t.iterrows():
        d = dict(zip(index_names, k if isinstance(k, tuple) else (k,)))
        for c in ("points", "rail_limited"):
            d[c] = int(r[c])
        for c, n in (("median", "median_rel_err"), ("max", "max_rel_err"), ("median_diff", "median_diff"),
                     ("median_abs_diff", "median_abs_diff"), ("bound", "bound")):
            d[n] = None if pd.isna(r[c]) else float(r[c])
        d["met"] = bool(r["met"])
        rows.append(d)
    return rows


class ReadBackError(RuntimeError):
    """A written library does not read back (through its own header) to the values that were measured."""


def check_read_back(path: Path, cells, out) -> int:
    """Every table and pin capacitance of the written library at `path`, read back in seconds and farads
    through the file's own header, must equal what was measured (the Outcome) to the precision the
    writer prints.  Returns the number of values checked; raises ReadBackError naming each table that
    does not."""
    from .kit import pin_caps_si, read_written_table_si
    bad, n = [], 0
    for c in cells:
        for p in c.pins:
            if p.direction == "input" and p.capacitance is not None:
                got = pin_caps_si(path, c.name, p.name)
                want = out.caps[(c.name, p.name)]
                for k in ("rise_capacitance", "fall_capacitance"):
                    n += 1
                    if not np.isclose(got[k], want[k], rtol=1e-6, atol=1e-21):
                        bad.append(f"{c.name} {p.name} {k}: written {got[k]:.6g} F, measured {want[k]:.6g} F "
                                   f"(ratio {got[k] / want[k]:.6g})")
            for arc in p.timings:
                for tname in arc.tables:
                    key = (c.name, p.name, arc.related_pin, arc.timing_type, arc.when, tname)
                    got = read_written_table_si(path, c.name, p.name, arc.related_pin, arc.timing_type, tname,
                                                arc.when)
                    want = out.tables[key][1]
                    n += got.values.size
                    ok = (np.allclose(got.values, want.values, rtol=1e-6, atol=1e-18)
                          and np.allclose(got.index_1, want.index_1, rtol=1e-9, atol=0)
                          and (got.index_2 is None) == (want.index_2 is None)
                          and (got.index_2 is None or np.allclose(got.index_2, want.index_2, rtol=1e-9, atol=0)))
                    if not ok:
                        r = float(np.nanmedian(np.asarray(got.values) / np.asarray(want.values)))
                        bad.append(f"{key_name(key)}: written [0] {got.values.flat[0]:.6g} s, measured "
                                   f"{want.values.flat[0]:.6g} s (median ratio {r:.6g})")
    if bad:
        raise ReadBackError(f"{path.name} does not read back to the measured values ({len(bad)} entries): "
                            + "; ".join(bad))
    return n


def write_checked(path: Path, header, cells, name: str, comment: str, out) -> int:
    """Write a library beside its place, read it back against the measured values, then put it in place
    (a library that does not read back replaces nothing)."""
    tmp = path.with_name(path.name + ".unchecked")
    write_liberty(tmp, header, cells, name, comment=comment)
    try:
        n = check_read_back(tmp, cells, out)
    except BaseException:
        tmp.unlink(missing_ok=True)
        raise
    tmp.replace(path)
    return n


def stress_table(spec, netlists) -> list[dict]:
    """The report's device table: each extracted MOSFET's sa, sb, sd beside the kit CDL's."""
    if not spec.stress_parameters:
        return []
    from .stress import stress_rows
    return [dict(r, cell=c) for c in netlists for r in stress_rows(c, netlists[c], spec.kit_cdl)]


def main_job(spec, build: Path | None = None, workers: int | None = None, write_outputs: bool = True,
             cache: Path | None = None) -> dict:
    t0 = time.time()
    build = Path(build or ROOT / "build" / spec.corner)
    build.mkdir(parents=True, exist_ok=True)
    name = run_name(spec)
    print(f"[run] {name}: {len(spec.cells)} cells; build folder {build}", flush=True)
    netlists = extract_all([c.name for c in spec.cells], spec.pdk_root, build / "layout", pdk=spec.pdk,
                           library=spec.library, stress=spec.stress_parameters)
    print(f"[run] extracted and LVS-clean ({'with' if spec.stress_parameters else 'without'} stress "
          f"parameters): {', '.join(sorted(netlists))}", flush=True)
    sim = Simulator(build / "runs", Path(cache) if cache else build / "cache",
                    workers if workers is not None else spec.workers)
    out = characterise(spec, netlists, sim)
    stats, misses, verdict, cells_out = judge_tables(spec, out)
    leave_out = {k for k, _ in misses}
    header = read_header(spec.kit_liberty)
    cells = build_cells(spec, out, leave_out=leave_out, header=header, leave_out_cells=cells_out)
    lib_path = ROOT / spec.liberty_out if not spec.liberty_out.is_absolute() else spec.liberty_out
    summary = {
        "run": name, "spec": str(spec.path.name), "corner": spec.corner, "cores": cores(),
        "workers": sim.workers, "wall_seconds": round(time.time() - t0, 1),
        "transients": sim.transients, "ngspice_processes": sim.processes, "cache_hits": sim.cache.hits,
        "searches": out.stats.get("searches"), "ngspice_failures": getattr(sim, "failures", None), "ngspice_retries": getattr(sim, "retries", None),
        "stress_parameters": spec.stress_parameters,
        "cells": [c.name for c in spec.cells],
        "cells_left_out": sorted(cells_out),
        "criteria": dict(spec.criteria, pushout_fraction=spec.pushout_fraction,
                         glitch_fraction=spec.glitch_fraction, constraint_load_F=spec.constraint_load),
        "tables": {key_name(k): v for k, v in stats.items()},
        "misses": [{"item": key_name(k), "reason": r} for k, r in misses],
        "failed_points": out.failed_points,
        "measured_classes": {r.pop("cls"): r for r in _frame_records(verdict.classes, ["cls"])},
        "cell_classes": _frame_records(verdict.cells, ["cell", "cls"]),
        "rail_limited": [{"item": key_name((c, p, r, t, w, tn)), "slew_s": sl}
                         for c, p, r, t, w, tn, sl in rail_limited_points(out)],
        "rail_limited_points": [list(x) for x in rail_limited_points(out)],
        "stress": stress_table(spec, netlists),
    }
    if write_outputs:
        lib_path.parent.mkdir(parents=True, exist_ok=True)
        summary["read_back_values"] = write_checked(
            lib_path, header, cells, spec.library_name,
            (f"Written by heldreset-tables, run {name}, from ngspice runs on netlists "
             f"extracted with Magic from the kit's layouts. Arcs whose kit comparison "
             f"missed are left out; see UNMET.md."), out)
        summary["liberty"] = str(lib_path.relative_to(ROOT)) if lib_path.is_relative_to(ROOT) else str(lib_path)
        # Every measured table, those that missed the kit gate too: for the tool-chain checks that
        # compare OpenSTA and playback with our own simulation (recovery slack, setup playback).
        # Not a library to time designs with.
        ung = lib_path.parent / "ungated" / lib_path.name
        ung.parent.mkdir(parents=True, exist_ok=True)
        all_cells = build_cells(spec, out, leave_out={k for k, r in misses if r.startswith("not measured")},
                                header=header,
                                leave_out_cells={c for c in cells_out
                                                 if any(k[0] == c and r.startswith("not measured")
                                                        for k, r in misses)})
        write_checked(ung, header, all_cells, spec.library_name + "__ungated",
                      (f"NOT FOR TIMING DESIGNS. Written by heldreset-tables, run {name}: every table "
                       f"measured, including the arcs that missed the kit gate and are left out of "
                       f"{lib_path.name}. For checks of OpenSTA and playback against our own "
                       f"simulation only."), out)
        summary["ungated_liberty"] = str(ung.relative_to(ROOT)) if ung.is_relative_to(ROOT) else str(ung)
        from .report import write_report
        write_report(spec, summary, lib_path)
    (build / "summary.json").write_text(json.dumps(summary, indent=1, default=str))
    print(f"[run] done in {time.time() - t0:.0f} s: {sim.transients} transients, "
          f"{len(out.failed_points)} point(s) failed, {len(misses)} table(s) left out", flush=True)
    return summary
