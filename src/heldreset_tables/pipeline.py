"""The main job: spec -> layout extraction and LVS -> ngspice characterisation -> kit comparison
-> Liberty (whole cells only: a cell with an arc that misses is left out whole; every measured table in
the ungated library) -> report and the unmet list."""
from __future__ import annotations

import hashlib
import json
import os
import sys
import shutil
import time
from datetime import datetime, timezone
from pathlib import Path

import numpy as np
import pandas as pd

from . import choices, kitgate, outputs, procs
from .characterize import build_cells, characterise_many, spec_header
from .kit import kit_cell_info, kit_table_si
from .layout import ExtractError, LvsError, extract_all
from .liberty import DELAY_TYPES, write_liberty
from .progress import CHOICES, EXTRACTION, SURROGATE, WRITING, Phases, run_phases
from .sim import SimError, Simulator, cores

ROOT = Path(__file__).resolve().parent.parent.parent


def run_name(spec, when=None) -> str:
    """<corner>-<YYYYmmddTHHMMSSZ>-<the first 8 hex digits of the sha256 of the spec file's bytes>: unique
    to the second, and naming the spec text.  The hash is spec.sha256 (spec.load takes it from the bytes
    it read), or that of the file's bytes now for a Spec without one.  A time without a zone is UTC."""
    when = when or datetime.now(timezone.utc)
    when = when.replace(tzinfo=timezone.utc) if when.tzinfo is None else when.astimezone(timezone.utc)
    digest = getattr(spec, "sha256", "") or hashlib.sha256(Path(spec.path).read_bytes()).hexdigest()
    return f"{spec.corner}-{when.strftime('%Y%m%dT%H%M%SZ')}-{digest[:8]}"


def measured_frame(spec, out):
    """Every measured point against the kit, in seconds and farads: complete tables and pin
    capacitances, with the rail-limited pulse-width points marked."""
    entries = [(k[0], k[1], k[2], k[3], k[4], k[5], tab) for k, (a, tab) in out.tables.items()
               if not np.isnan(tab.values).any()]
    caps = {k: {"capacitance": 0.5 * (v["rise_capacitance"] + v["fall_capacitance"]), **v}
            for k, v in out.caps.items()}
    df = pd.concat([kitgate.compare_tables(spec.kit_liberty, entries), kitgate.cap_rows(spec.kit_liberty, caps)],
                   ignore_index=True)
    return kitgate.mark_rail_limited(df, rail_limited_points(out, spec))


def rail_limited_points(out, spec=None):
    """(cell, pin, related, timing_type, when, table, slew s) of every rail-limited pulse-width point.  With a
    spec, a table on a reference grid of its own gives the kit grid's points instead, where the kit comparison
    looks (kitgate.rail_limited_on: a kit point interpolated between two rail-limited points is rail-limited)."""
    pts = []
    for (cell, akey, tname), v in out.rail_limited.items():
        pin, rel, ttype, when = akey
        slews = [slew for slew, _ in v]
        got = out.tables.get((cell, pin, rel, ttype, when, tname))
        if spec is not None and got is not None:
            ours = got[1]
            kit = kit_table_si(spec.kit_liberty, cell, pin, rel, ttype, tname)
            if not kitgate._same_grid(list(ours.index_1), list(kit.index_1)):
                slews = kitgate.rail_limited_on(list(ours.index_1), slews, list(kit.index_1))
        pts += [(cell, pin, rel, ttype, when, tname, slew) for slew in slews]
    return pts


def _pct(x: float) -> str:
    return f"{x * 100:.1f} %"


def judge_tables(spec, out):
    """The kit gate of the main job: kitgate.judge over every measured point, the function the tests pin.
    A table misses when a point of it could not be measured, when its class misses, or when its
    (cell, class) misses; a pin capacitance likewise.  The library to time designs with holds a cell
    whole or not at all (cells_left_out): a cell with any miss is left out whole, and so is a cell whose
    measured tables and capacitances do not cover every timing group, table and limit of the kit's cell
    (kitgate.model_cell_gaps; a run of a sample of arcs).  Returns (per-table stats, misses [(key,
    reason)], verdict, cells left out {cell: why})."""
    df = measured_frame(spec, out)
    if df.empty:                     # every table has a failed point: nothing to judge, all listed below
        verdict = kitgate.Verdict(pd.DataFrame(), pd.DataFrame(), ["no measured table to judge"])
    else:
        verdict = kitgate.judge(df, spec.kit_median_bound, spec.kit_class_bounds)
    stats, misses = {}, []
    for key, (a, tab) in out.tables.items():
        cell, pin, rel, ttype, when, tname = key
        errs = out.errors.get((cell, a.key, tname)) or out.errors.get((cell, a.key))
        if errs or np.isnan(tab.values).any():
            misses.append((key, f"not measured: {'; '.join(errs) if errs else 'a point has no value'}"))
    for k, errs in out.errors.items():
        if len(k) == 2 and isinstance(k[1], str):          # a capacitance measurement failed
            misses.append(((k[0], k[1], "capacitance"), f"not measured: {'; '.join(errs)}"))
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
        misses.append((key, why))
    misses = whole_arcs(out, misses)
    return stats, misses, verdict, cells_left_out(spec, out, misses)


def cells_left_out(spec, out, misses: list) -> dict[str, str]:
    """{cell: why} of every spec cell the library to time designs with leaves out whole: each cell with a
    miss (its classes named), and each cell whose complete measured tables and capacitances lack a timing
    group, table or limit of the kit's cell (the first gaps named)."""
    why = {}
    for cs in spec.cells:
        mine = [(k, r) for k, r in misses if k[0] == cs.name]
        if mine:
            classes = sorted({_miss_class(k) for k, _ in mine})
            why[cs.name] = (f"{len(mine)} of its tables or capacitances miss ({', '.join(classes)}); a cell is "
                            f"written whole or not at all")
    for cell in build_cells(spec, out, leave_out_cells=why):        # the cells without a miss, as written
        gaps = kitgate.model_cell_gaps(spec.kit_liberty, cell)
        if gaps:
            more = f" and {len(gaps) - 3} more" if len(gaps) > 3 else ""
            why[cell.name] = (f"not every arc and limit of the kit's cell was measured: {'; '.join(gaps[:3])}"
                              f"{more}; a cell is written whole or not at all")
    return {cs.name: why[cs.name] for cs in spec.cells if cs.name in why}      # in the spec's order


def _miss_class(key) -> str:
    if len(key) == 3:
        return "capacitance"
    return kitgate.arc_class(key[3], key[5])


def library_cells(spec, out, misses: list, cells_why: dict, header) -> tuple[list, list, dict]:
    """(cells of the library, cells of the ungated library, {cell left out of the library: why}) from
    judge_tables' misses and cells left out.

    The ungated library: every measured table (those that missed the kit gate too), less the tables with a
    point that could not be measured and the cells with an input capacitance that was not measured; for the
    tool-chain checks that compare OpenSTA and playback with our own simulation.  The library: for a spec
    of reference grids (spec.reference_grids), reference tables, not a library to time designs with, so the
    same cells; otherwise whole cells only (a cell with a miss, or not measured in full, is left out
    whole).  Neither writes a table that could not be measured."""
    unmeasured = {k for k, r in misses if r.startswith("not measured")}
    no_cap = {cs.name for cs in spec.cells
              if any(p.direction == "input" and (cs.name, p.name) not in out.caps
                     for p in kit_cell_info(spec.kit_liberty, cs.name).pins.values())}
    all_cells = build_cells(spec, out, leave_out=unmeasured, header=header, leave_out_cells=no_cap)
    if spec.reference_grids:
        return all_cells, all_cells, {c: "an input capacitance could not be measured" for c in sorted(no_cap)}
    return [c for c in all_cells if c.name not in cells_why], all_cells, cells_why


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
                    if key not in out.tables:
                        bad.append(f"{key_name(key)}: written, but nothing was measured under that name")
                        continue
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


class WholeCellError(ReadBackError):
    """A library to time designs with holds a cell that lacks a timing group, table or limit of the kit's
    cell (kitgate.written_cell_gaps)."""


def check_whole_cells(path: Path, kit_lib) -> None:
    """Every cell of the library at `path` carries every timing group, table and limit of the kit's cell of
    its name; WholeCellError names each cell and what it lacks."""
    gaps = kitgate.written_cell_gaps(path, kit_lib)
    if gaps:
        raise WholeCellError(f"{path.name} holds cells that are not whole: "
                             + "; ".join(f"{c}: {', '.join(g)}" for c, g in gaps.items()))


def write_library_checked(tmp: Path, header, cells, name: str, comment: str, out, whole_cells_of=None) -> int:
    """Write a library at `tmp` (beside its place) and read it back against the measured values; with
    whole_cells_of (the kit's Liberty), every cell written must also be whole (check_whole_cells).  A
    library that fails either is removed and the error raised.  Returns the number of values checked."""
    if not cells:           # every cell left out: a library that says so, not an older one left in place
        comment += " THIS LIBRARY HOLDS NO CELL: every cell of the spec was left out (see UNMET.md)."
    write_liberty(tmp, header, cells, name, comment=comment, allow_empty=True)
    try:
        n = check_read_back(tmp, cells, out)
        if whole_cells_of is not None:
            check_whole_cells(tmp, whole_cells_of)
        return n
    except BaseException:
        tmp.unlink(missing_ok=True)
        raise


def write_checked(path: Path, header, cells, name: str, comment: str, out) -> int:
    """Write a library beside its place, read it back against the measured values, then put it in place
    (a library that does not read back replaces nothing)."""
    tmp = path.with_name(path.name + ".unchecked")
    n = write_library_checked(tmp, header, cells, name, comment, out)
    tmp.replace(path)
    return n


def _shown(path: Path) -> str:
    """A path as the summary and the report show it: from the project folder when inside it."""
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def library_comments(lib_name: str, report: str, reference: bool = False) -> tuple[str, str]:
    """The comments of the library and of the ungated library.  They name no run (a run whose values did
    not change then writes byte-identical libraries); the report names the run that made the values.
    reference: the spec's tables are reference tables (a spec with reference grids), not a library to time
    designs with; the library then keeps every measured table and says so."""
    made = (f"from ngspice runs on netlists extracted with Magic from the kit's layouts. The report {report} "
            f"names the run that made these values.")
    if reference:
        lib = (f"REFERENCE TABLES, NOT FOR TIMING DESIGNS. Written by heldreset-tables {made} Every measured "
               f"table, those whose kit comparison missed too (see UNMET.md), on the spec's reference grids; for "
               f"comparisons of delay and constraint engines with our own simulation.")
    else:
        lib = (f"Written by heldreset-tables {made} A library to time designs with: it holds only whole cells, "
               f"each with every timing arc and limit of the kit's cell; a cell with any arc that missed the "
               f"kit comparison, or not measured in full, is left out whole; see UNMET.md.")
    return (lib,
            (f"NOT FOR TIMING DESIGNS. Written by heldreset-tables {made} Every table measured, including the "
             + (f"arcs that missed the kit gate (the same tables as {lib_name})." if reference else
                f"arcs that missed the kit gate and the cells left out of {lib_name}.")
             + " For checks of OpenSTA and playback against our own simulation only."))


def write_outputs_set(spec, summary: dict, paths: outputs.OutputPaths, build: Path, name: str,
                      libraries: list) -> str:
    """The run's outputs as one set (outputs.OutputSet): the library and the ungated library (libraries:
    [(path, writer(tmp) -> values read back)], each read back where it is staged), the report, its
    summary, its figures and, when the manifest lists the summary, UNMET.md rendered from the new summary.
    Nothing is written when the values equal those of the files in place (outputs.publish).  Adds
    read_back_values, liberty and ungated_liberty to the summary; returns what became of the set."""
    from . import unmet
    from .report import render_report
    outputs.check_folders(paths.folders())        # made here, at the end, and each must take a file
    staged = outputs.OutputSet()
    figures = build / "report_figures"
    shutil.rmtree(figures, ignore_errors=True)
    try:
        (lib_path, write_lib), (ung, write_ung) = libraries
        # the ungated library first: it holds every measured table, so a library that does not read back
        # is named there by every table it gets wrong, not only by those of the cells written whole
        staged.stage(ung, write_ung)
        summary["ungated_liberty"] = _shown(ung)
        summary["read_back_values"] = staged.stage(lib_path, write_lib)
        summary["liberty"] = _shown(lib_path)
        md, js = render_report(spec, summary, staged.staged(lib_path), ungated_path=staged.staged(ung),
                               figures=figures)
        staged.stage(paths.report, md)
        staged.stage(paths.summary, js)
        for png in sorted(figures.glob("*.png")):
            staged.stage(paths.figures / png.name, png.read_bytes())
        if paths.unmet is not None:
            rows = unmet.rows(unmet.MANIFEST, unmet.ROOT, summaries={paths.summary: json.loads(js)})
            staged.stage(paths.unmet, unmet.render(rows))
        kept = outputs.publish(staged, [lib_path, ung], paths.summary, name, resolution_s=spec.resolution)
    finally:
        staged.discard()
        shutil.rmtree(figures, ignore_errors=True)
    if kept is not None:
        return f"unchanged: the files in place, of run {kept}, are kept"
    print(f"[run] {name}: written {', '.join(_shown(p) for p in [lib_path, ung, paths.report, paths.summary])}"
          + (f", {_shown(paths.unmet)}" if paths.unmet is not None else ""), flush=True)
    return "written"


def search_summary(st: dict | None) -> dict | None:
    """The constraint search's figures for the summary: the method, its bracket settings, transients per
    point in all and per arc, and (with a comparison) both searches side by side on every point with the
    largest difference."""
    if not st:
        return None
    pts = st["points"]
    per_arc: dict = {}
    for r in pts:
        per_arc.setdefault(r["arc"], []).append(r["transients"])
    out = {"method": st["method"], "bracket": st["bracket"], "phases": st["phases"], "points": len(pts),
           "transients_per_point": (sum(r["transients"] for r in pts) / len(pts)) if pts else None,
           "transients_per_point_by_arc": {a: sum(v) / len(v) for a, v in per_arc.items()},
           "compare": st.get("compare")}
    c = st.get("compare")
    if c:
        by = {}
        for r in c["points"]:
            by.setdefault(r["arc"], {"bisection": [], "diff": []})
            by[r["arc"]]["bisection"].append(r["bisection_transients"])
            if r["diff_s"] is not None:
                by[r["arc"]]["diff"].append(abs(r["diff_s"]))
        out["bisection_transients_per_point_by_arc"] = {a: sum(v["bisection"]) / len(v["bisection"])
                                                        for a, v in by.items()}
        out["max_abs_diff_by_arc_s"] = {a: (max(v["diff"]) if v["diff"] else None) for a, v in by.items()}
    return out


def stress_table(spec, netlists) -> list[dict]:
    """The report's device table: each extracted MOSFET's sa, sb, sd beside the kit CDL's."""
    if not spec.stress_parameters:
        return []
    from .stress import stress_rows
    return [dict(r, cell=c) for c in netlists for r in stress_rows(c, netlists[c], spec.kit_cdl)]


class BeforeSimulationError(RuntimeError):
    """The run stopped before any simulation (extraction, LVS, or ngspice not found): nothing was
    simulated and nothing written.  The command line exits with its own code for it."""


def main_job(spec, build: Path | None = None, workers: int | None = None, write_outputs: bool = True,
             cache: Path | None = None, backend: str = "local", scheduler: str | None = None,
             progress: bool | None = None) -> dict:
    """The main job.  Before anything is made, extracted or simulated it checks every path it will make
    or write (the build folder, the cache, each output folder and file: outputs.check_paths, one line
    naming the first problem); then it makes the build folder and takes its lock (a second run on the same
    build folder stops at once, naming the first run's process id).  The output folders are made only when
    the outputs are written, at the end, as one set (outputs.py), or not at all when they hold the values
    of the files in place: a run that stops leaves no empty output folder.  The default build folder is
    the spec file's own (outputs.default_build)."""
    build = Path(build or outputs.default_build(spec, ROOT)).expanduser()
    cache = Path(cache).expanduser() if cache else build / "cache"
    paths = outputs.output_paths(spec) if write_outputs else None
    outputs.check_paths(folders=[build, build / "layout", build / "runs", cache] + (paths.folders() if paths else []),
                        files=[p for p in (paths.liberty, paths.ungated, paths.report, paths.summary, paths.unmet)
                               if p is not None] if paths else [])
    build.mkdir(parents=True, exist_ok=True)
    with outputs.lock_build(build):
        # SIGINT and SIGTERM end every ngspice, Magic and Netgen child before the job stops
        # (procs.supervise); each child also ends on its own if this process is killed (procs.spawn:
        # PDEATHSIG).
        with procs.supervise():
            return _main_job(spec, build, workers, write_outputs, cache, paths, backend, scheduler, progress)


def _main_job(spec, build: Path, workers: int | None, write_outputs: bool, cache: Path | None,
              paths: outputs.OutputPaths | None, backend: str = "local", scheduler: str | None = None,
              progress: bool | None = None) -> dict:
    t0 = time.time()
    name = run_name(spec)
    print(f"[run] {name}: {len(spec.cells)} cells; build folder {build}", flush=True)
    phases = Phases(run_phases(spec))           # numbered from the spec before anything runs
    phases.start(EXTRACTION)
    try:
        netlists = extract_all([c.name for c in spec.cells], spec.pdk_root, build / "layout", pdk=spec.pdk,
                               library=spec.library, stress=spec.stress_parameters)
    except (ExtractError, LvsError) as e:
        raise BeforeSimulationError(f"extraction and LVS: {e}") from e
    print(f"[run] extracted and LVS-clean ({'with' if spec.stress_parameters else 'without'} stress "
          f"parameters): {', '.join(sorted(netlists))}", flush=True)
    if progress is None:
        progress = sys.stderr.isatty() or os.environ.get("HRT_PROGRESS") == "1"
    if workers is None and backend == "dask":
        from .dask_backend import worker_threads
        workers = worker_threads(scheduler)        # chunks follow the cluster, not this machine's cores
    try:
        sim = Simulator(build / "runs", Path(cache) if cache else build / "cache",
                        workers if workers is not None else spec.workers, progress=progress, backend=backend,
                        scheduler=scheduler)
    except SimError as e:
        raise BeforeSimulationError(str(e)) from e
    with sim:
        [out] = characterise_many([(spec, netlists, None, None)], sim, compare=spec.search_compare,
                                  progress=progress, phases=phases)
        phases.start(CHOICES)
        choice_rows = choices.run(spec, netlists, sim)
        surrogate = None
        if spec.surrogate:
            from . import surrogate_job
            phases.start(SURROGATE)
            n0 = sim.transients
            surrogate = surrogate_job.run(spec, netlists, sim, out)
            surrogate["ngspice_transients"] = sim.transients - n0
    phases.start(WRITING)
    stats, misses, verdict, cells_why = judge_tables(spec, out)
    header = spec_header(spec)
    reference = bool(spec.reference_grids)
    cells, all_cells, cells_why = library_cells(spec, out, misses, cells_why, header)
    lib_path = paths.liberty if paths is not None else None
    summary = {
        "run": name, "spec": str(spec.path.name), "corner": spec.corner, "name": spec.output_name or spec.corner,
        "cores": cores(),
        "workers": sim.workers, "wall_seconds": round(time.time() - t0, 1),
        "transients": sim.transients, "ngspice_processes": sim.processes, "cache_hits": sim.cache.hits,
        "searches": out.stats.get("searches"), "ngspice_failures": getattr(sim, "failures", None), "ngspice_retries": getattr(sim, "retries", None),
        "stress_parameters": spec.stress_parameters,
        "cells": [c.name for c in spec.cells],
        "reference_tables": reference,
        "cells_left_out": sorted(cells_why),
        "cells_left_out_why": dict(sorted(cells_why.items())),
        "cells_written": [c.name for c in cells],
        "criteria": dict(spec.criteria, pushout_fraction=spec.pushout_fraction,
                         glitch_fraction=spec.glitch_fraction, constraint_load_F=spec.constraint_load),
        "tables": {key_name(k): v for k, v in stats.items()},
        "misses": [{"item": key_name(k), "reason": r} for k, r in misses],
        "failed_points": out.failed_points,
        "measured_classes": {r.pop("cls"): r for r in _frame_records(verdict.classes, ["cls"])},
        "cell_classes": _frame_records(verdict.cells, ["cell", "cls"]),
        "rail_limited": [{"item": key_name((c, p, r, t, w, tn)), "slew_s": sl}
                         for c, p, r, t, w, tn, sl in rail_limited_points(out)],
        "rail_limited_points": [list(x) for x in rail_limited_points(out, spec)],
        "stress": stress_table(spec, netlists),
        "search": search_summary(out.stats.get("search")),
        "choices": choice_rows,
        "model_load": sim.model_load_share(),
        "backend": backend,
    }
    if getattr(sim, "changed_step", None):     # only when there are some: a run without retries keeps the key out
        summary["changed_step_runs"] = list(sim.changed_step)
    if surrogate is not None:
        summary["surrogate"] = surrogate
        summary["reference_grids"] = {a: {"template": g["template"], "index_1_s": g["index_1"],
                                          "index_2_s": g["index_2"]} for a, g in spec.reference_grids.items()}
    if write_outputs:
        ung = paths.ungated
        comment, ung_comment = library_comments(lib_path.name, _shown(paths.report), reference)
        whole = None if reference else spec.kit_liberty
        summary["outputs"] = write_outputs_set(spec, summary, paths, build, name, [
            (lib_path, lambda tmp: write_library_checked(tmp, header, cells, spec.library_name, comment, out,
                                                         whole_cells_of=whole)),
            (ung, lambda tmp: write_library_checked(tmp, header, all_cells, spec.library_name + "__ungated",
                                                    ung_comment, out))])
    (build / "summary.json").write_text(json.dumps(summary, indent=1, default=str))
    print(f"[run] done in {time.time() - t0:.0f} s: {sim.transients} transients, "
          f"{len(out.failed_points)} point(s) failed, {len(misses)} table(s) miss; "
          + (f"reference tables of {len(cells)} cell(s) written" if reference else
             f"{len(cells)} whole cell(s) written, {len(cells_why)} left out"), flush=True)
    return summary
