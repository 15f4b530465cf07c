"""The main job: spec -> layout extraction and LVS -> ngspice characterisation -> kit comparison
-> Liberty (arcs that miss left out) -> report and the unmet list."""
from __future__ import annotations

import json
import time
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import kitgate
from .characterize import build_cells, characterise
from .kit import read_header
from .layout import extract_all
from .liberty import write_liberty
from .sim import Simulator, cores

ROOT = Path(__file__).resolve().parent.parent.parent


def run_name(spec, when=None) -> str:
    when = when or datetime.now(timezone.utc)
    return f"{spec.corner}-{when.strftime('%Y%m%dT%H%MZ')}"


def measured_frame(spec, out):
    """Every measured point against the kit: complete tables and pin capacitances."""
    import pandas as pd
    entries = [(k[0], k[1], k[2], k[3], k[4], k[5], tab) for k, (a, tab) in out.tables.items()
               if not np.isnan(tab.values).any()]
    caps = {k: {"capacitance": 0.5 * (v["rise_capacitance"] + v["fall_capacitance"]), **v}
            for k, v in out.caps.items()}
    return pd.concat([kitgate.compare_tables(spec.kit_liberty, entries), kitgate.cap_rows(spec.kit_liberty, caps)],
                     ignore_index=True)


def judge_tables(spec, out) -> tuple[dict, list, dict]:
    """The kit gate is per arc class: a class whose median relative error over every measured point
    exceeds its bound misses, and every table of that class is left out of the library.  A table
    with a point that could not be measured is left out on its own.  Returns
    (per-table stats, misses [(key, reason)], per-class stats)."""
    df = measured_frame(spec, out)
    stats, misses = {}, []
    for key, (a, tab) in out.tables.items():
        cell, pin, rel, ttype, when, tname = key
        errs = out.errors.get((cell, a.key, tname)) or out.errors.get((cell, a.key))
        if errs or np.isnan(tab.values).any():
            misses.append((key, f"not measured: {errs[0] if errs else 'NaN point'}"))
    for k, errs in out.errors.items():
        if len(k) == 2 and isinstance(k[1], str):          # a capacitance measurement failed
            misses.append(((k[0], k[1], "capacitance"), f"not measured: {errs[0]}"))
    cm = kitgate.class_medians(df)
    classes = {}
    for cls, r in cm.iterrows():
        bound = kitgate.bound_for(spec.kit_median_bound, spec.kit_class_bounds, cls)
        classes[cls] = {"median_rel_err": float(r["median"]), "max_rel_err": float(r["max"]),
                        "points": int(r["points"]), "bound": bound, "met": bool(r["median"] <= bound)}
    tm = kitgate.table_medians(df)
    for _, r in tm.iterrows():
        if r["cls"] == "capacitance":
            key = (r["cell"], r["pin"], "capacitance:" + r["table"])
        else:
            key = (r["cell"], r["pin"], r["related_pin"], r["timing_type"], r["when"] or None, r["table"])
        stats[key] = (r["cls"], float(r["median"]), float(r["max"]), int(r["size"]))
        c = classes[r["cls"]]
        if not c["met"]:
            if r["cls"] == "capacitance":
                raise RuntimeError("kit gate: the capacitance class misses; input pins need a capacitance, "
                                   "so no library can be written")
            misses.append((key, f"class {r['cls']} misses the kit gate: median {c['median_rel_err'] * 100:.1f} % "
                                f"> {c['bound'] * 100:.0f} % over {c['points']} points (this table: median "
                                f"{r['median'] * 100:.1f} %, max {r['max'] * 100:.1f} %)"))
    return stats, misses, classes


def key_name(key) -> str:
    if len(key) == 3:
        if key[2].startswith("capacitance:"):
            return f"{key[0]} {key[1]} {key[2].split(':', 1)[1]}"
        return f"{key[0]} {key[1]} {key[2]}"
    cell, pin, rel, ttype, when, tname = key
    w = f" when {when}" if when else ""
    return f"{cell} {rel}->{pin} {ttype}{w} {tname}"


def main_job(spec, build: Path | None = None, workers: int | None = None, write_outputs: bool = True,
             cache: Path | None = None) -> dict:
    t0 = time.time()
    build = Path(build or ROOT / "build" / spec.corner)
    build.mkdir(parents=True, exist_ok=True)
    name = run_name(spec)
    print(f"[run] {name}: {len(spec.cells)} cells; build folder {build}", flush=True)
    netlists = extract_all([c.name for c in spec.cells], spec.pdk_root, build / "layout", pdk=spec.pdk,
                           library=spec.library)
    print(f"[run] extracted and LVS-clean: {', '.join(sorted(netlists))}", flush=True)
    sim = Simulator(build / "runs", Path(cache) if cache else build / "cache",
                    workers if workers is not None else spec.workers)
    out = characterise(spec, netlists, sim)
    stats, misses, classes = judge_tables(spec, out)
    leave_out = {k for k, _ in misses}
    cells = build_cells(spec, out, leave_out=leave_out)
    header = read_header(spec.kit_liberty)
    lib_path = ROOT / spec.liberty_out if not spec.liberty_out.is_absolute() else spec.liberty_out
    summary = {
        "run": name, "spec": str(spec.path.name), "corner": spec.corner, "cores": cores(),
        "workers": sim.workers, "wall_seconds": round(time.time() - t0, 1),
        "transients": sim.transients, "ngspice_processes": sim.processes, "cache_hits": sim.cache.hits,
        "cells": [c.name for c in spec.cells],
        "tables": {key_name(k): {"class": v[0], "median_rel_err": round(v[1], 5), "max_rel_err": round(v[2], 5),
                                 "points": v[3]} for k, v in stats.items()},
        "misses": [{"item": key_name(k), "reason": r} for k, r in misses],
        "measured_classes": classes,
        "rail_limited": {key_name((k[0], k[1][0], k[1][1], k[1][2], k[1][3], k[2])): v
                         for k, v in out.rail_limited.items()},
        "errors": {str(k): v for k, v in out.errors.items()},
    }
    if write_outputs:
        lib_path.parent.mkdir(parents=True, exist_ok=True)
        write_liberty(lib_path, header, cells, spec.library_name,
                      comment=(f"Written by heldreset-tables, run {name}, from ngspice runs on netlists "
                               f"extracted with Magic from the kit's layouts. Arcs whose kit comparison "
                               f"missed are left out; see UNMET.md."))
        summary["liberty"] = str(lib_path.relative_to(ROOT)) if lib_path.is_relative_to(ROOT) else str(lib_path)
        # Every measured table, those that missed the kit gate too: for the tool-chain checks that
        # compare OpenSTA and playback with our own simulation (recovery slack, setup playback).
        # Not a library to time designs with.
        ung = lib_path.parent / "ungated" / lib_path.name
        ung.parent.mkdir(parents=True, exist_ok=True)
        all_cells = build_cells(spec, out, leave_out={k for k, r in misses if r.startswith("not measured")})
        write_liberty(ung, header, all_cells, spec.library_name + "__ungated",
                      comment=(f"NOT FOR TIMING DESIGNS. Written by heldreset-tables, run {name}: every table "
                               f"measured, including the arcs that missed the kit gate and are left out of "
                               f"{lib_path.name}. For checks of OpenSTA and playback against our own "
                               f"simulation only."))
        summary["ungated_liberty"] = str(ung.relative_to(ROOT)) if ung.is_relative_to(ROOT) else str(ung)
        from .report import write_report
        write_report(spec, summary, lib_path)
    (build / "summary.json").write_text(json.dumps(summary, indent=1, default=str))
    print(f"[run] done in {time.time() - t0:.0f} s: {sim.transients} transients, "
          f"{len(misses)} table(s) missed", flush=True)
    return summary
