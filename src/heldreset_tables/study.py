"""The criterion study (reports/<corner>_criterion_study.json): how much the flops' setup, hold, recovery
and removal tables move with the criterion and with the constraint runs' output load.

Rows: for each fraction f of the spec's [criterion_study] fractions, setup, hold and recovery judged by a
clock-to-Q pushout of f and removal by a glitch of f of VDD (dff.py states both); then every constraint
judged pass-fail (Q ends at its intended rail).  Each row at each load of [criterion_study] loads: the
smallest entry of the flop's own output load index and its middle entry.  Every variant is measured on the
kit's grids, all in one set of bisection rounds, and compared with the kit's tables: per class, the median
relative error and the median difference ours - kit.

The study reports; it chooses nothing.  The library uses the spec's criteria and load, stated with their
physical reasons in the spec, and the report marks that row.
"""
from __future__ import annotations

import dataclasses
import json
import time
from pathlib import Path

import numpy as np

from . import outputs
from .characterize import characterise_many
from .kit import kit_table_si
from .spec import CellSpec

ROOT = Path(__file__).resolve().parent.parent.parent
CLASSES = ("setup", "hold", "recovery", "removal")
FLOP_KINDS = ("flop",)


def loads_of(spec, cell: str) -> dict:
    """{"smallest": F, "mid": F}: entries of the load index of the flop's clock-to-Q on its judged output
    (the first that follows IQ), cell_rise."""
    from . import flop
    from .kit import kit_cell_info
    info = kit_cell_info(spec.kit_liberty, cell)
    r = flop.roles(info)
    a = next(a for a in flop.arcdefs(info, r) if a.arc == "clock_to_q" and a.pin == r.judged)
    t = kit_table_si(spec.kit_liberty, cell, a.pin, a.related_pin, a.timing_type, "cell_rise")
    idx = list(t.index_2)
    return {"smallest": idx[0], "mid": idx[len(idx) // 2]}


def variants(spec) -> list[dict]:
    """The study's criterion rows."""
    rows = [{"criterion": f"pushout / glitch {f * 100:g} %", "fraction": f,
             "criteria": dict(spec.criteria, setup="pushout", hold="pushout", recovery="pushout",
                              removal="glitch")} for f in spec.study["fractions"]]
    rows.append({"criterion": "pass-fail", "fraction": None,
                 "criteria": dict(spec.criteria, setup="pass_fail", hold="pass_fail", recovery="pass_fail",
                                  removal="pass_fail")})
    return rows


def is_library_row(spec, row: dict, load: float) -> bool:
    """True where a row's criteria, fraction and load are the spec's own (what the library uses)."""
    crit = {k: spec.criteria[k] for k in CLASSES}
    if {k: row["criteria"][k] for k in CLASSES} != crit or not np.isclose(load, spec.constraint_load, rtol=1e-9, atol=0):
        return False
    if row["fraction"] is None:
        return all(v == "pass_fail" for v in crit.values())
    uses_pushout = any(v == "pushout" for v in crit.values())
    return bool((not uses_pushout or np.isclose(row["fraction"], spec.pushout_fraction))
                and (crit["removal"] != "glitch" or np.isclose(row["fraction"], spec.glitch_fraction)))


def plans(spec) -> list[tuple]:
    """[(row, load name, load F, spec variant)] for every row at every load, flops only."""
    flops = [c for c in spec.cells if c.kind in FLOP_KINDS and c.name in spec.study.get("cells", [c.name])]
    if not flops:
        raise ValueError("criterion study: the spec has no flop")
    out = []
    for lname in spec.study["loads"]:
        loads = {loads_of(spec, c.name)[lname] for c in flops}
        if len(loads) != 1:
            raise ValueError(f"criterion study: the flops' {lname} loads differ ({sorted(loads)}); "
                             "one study load per row is built")
        load = loads.pop()
        for row in variants(spec):
            f = row["fraction"]
            sp = dataclasses.replace(
                spec, criteria=row["criteria"], constraint_load=load,
                pushout_fraction=f if f is not None else spec.pushout_fraction,
                glitch_fraction=f if f is not None else spec.glitch_fraction,
                # plain bisection: the committed study was made with it (before the interpolating search)
                # and its test re-bisects a sample of it
                search_method="bisection",
                cells=[CellSpec(c.name, c.kind, [a for a in c.arcs if a in CLASSES]) for c in flops])
            out.append((row, lname, load, sp))
    return out


def run_study(spec, netlists: dict, sim, points=None) -> dict:
    """Measure every variant; returns the study's rows (class statistics and every value, in s)."""
    from .pipeline import key_name, measured_frame
    ps = plans(spec)
    outs = characterise_many([(sp, netlists, None, points) for _, _, _, sp in ps], sim)
    rows = []
    for (row, lname, load, sp), out in zip(ps, outs):
        df = measured_frame(sp, out)
        classes = {}
        for cls in CLASSES:
            g = df[df["cls"] == cls] if len(df) else df
            failed = sum(1 for f in out.failed_points if f" {cls} " in f["item"])   # labels: "<cell> <arc> ..."
            classes[cls] = {"points": int(len(g)), "failed": failed,
                            "median_rel_err": float(g["rel_err"].median()) if len(g) else None,
                            "median_diff": float(g["diff"].median()) if len(g) else None,
                            "max_rel_err": float(g["rel_err"].max()) if len(g) else None}
        values = {key_name(k): np.asarray(tab.values).tolist() for k, (a, tab) in out.tables.items()}
        rows.append({"criterion": row["criterion"], "fraction": row["fraction"], "criteria": row["criteria"],
                     "load_name": lname, "load_F": load, "library": is_library_row(spec, row, load),
                     "classes": classes, "values_s": values, "failed_points": out.failed_points})
    return {"classes": list(CLASSES), "rows": rows}


def main_study(spec, build: Path | None = None, workers: int | None = None, out: Path | None = None) -> dict:
    """Extract the spec's flops, run the study, write reports/<corner>_criterion_study.json."""
    from .layout import extract_all
    from .pipeline import run_name
    from .sim import Simulator
    if not spec.study:
        raise ValueError("criterion study: the spec has no [criterion_study]")
    t0 = time.time()
    build = Path(build or outputs.default_build(spec, ROOT)).expanduser()
    flops = [c.name for c in spec.cells if c.kind in FLOP_KINDS and c.name in spec.study.get("cells", [c.name])]
    nets = extract_all(flops, spec.pdk_root, build / "layout", pdk=spec.pdk, library=spec.library,
                       stress=spec.stress_parameters)
    name = "study-" + run_name(spec)
    with Simulator(build / "runs", build / "cache", workers if workers is not None else spec.workers) as sim:
        res = run_study(spec, nets, sim)
    d = {"run": name, "spec": spec.path.name, "wall_seconds": round(time.time() - t0, 1),
         "transients": sim.transients, "cache_hits": sim.cache.hits,
         "stress_parameters": spec.stress_parameters,
         "what": (f"{', '.join(flops)}: setup, hold, recovery and removal on the kit's grids under each row's "
                  "criterion (pushout f for setup, hold and recovery and a glitch of f of VDD for removal; or "
                  "every constraint pass-fail) at each load (the smallest and the middle entry of the flop's "
                  "Q load index); per class, the median relative error against the kit and the median "
                  "difference ours - kit."),
         **res}
    folder = Path(out or spec.reports)
    folder.mkdir(parents=True, exist_ok=True)
    p = folder / f"{spec.corner}_criterion_study.json"
    p.write_text(json.dumps(d, indent=1) + "\n")
    print(f"[study] {name}: {len(res['rows'])} rows, {sim.transients} transients, "
          f"{time.time() - t0:.0f} s; written {p}", flush=True)
    return d
