"""The driver experiment and the model-set comparison (reports/<corner>_driver.json).

Two inverters, inv_1 (one finger each side) and inv_4 (four fingers), at the largest load of their
del_1_7_7 tables and the smallest input slew, each simulated four ways and compared with the kit's value
at that grid point:

- the kit's plain netlist (libs.ref spice: transistors only, no parasitics, no stress parameters),
  under the spec's models;
- the netlist extracted from the layout without stress parameters, under the spec's models;
- the netlist extracted with stress parameters (sa, sb, sd from the layout), under the spec's models;
- that same netlist under libs.tech/ngspice's models (the other model set of the kit).

The written library always uses the spec's models (the combined set); this experiment only shows how much
each step moves the driver's delays and transitions.  The same command can also run the whole spec once
without stress parameters (`--before`), for the report's per-class medians before and after them.
"""
from __future__ import annotations

import dataclasses
import json
import time
from pathlib import Path

from . import comb as combx, outputs
from .characterize import Job, circuit, run_jobs, thresholds
from .flop import settle_guess
from .kit import kit_table_si, read_header
from .layout import cut_subckt, extract_and_lvs, kit_paths
from .sim import Simulator

ROOT = Path(__file__).resolve().parent.parent.parent
CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_4")
PORTS = "a vgnd vgnd vpwr vpwr y"
OTHER_MODELS = "libs.tech/ngspice/sky130.lib.spice"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def netlists(spec, folder: Path) -> dict:
    """{(cell, variant): netlist path} for the three netlists of each cell."""
    folder.mkdir(parents=True, exist_ok=True)
    out = {}
    for cell in CELLS:
        k = kit_paths(spec.pdk_root, cell, spec.pdk, spec.library)
        out[(cell, "kit plain")] = cut_subckt(k.reference_spice, cell, folder / f"{cell}.kit.spice")
        for stress, name in ((False, "extracted, no stress"), (True, "extracted, stress")):
            d = folder / ("stress" if stress else "nostress")
            out[(cell, name)] = extract_and_lvs(cell, k.mag, k.reference_spice, k.magicrc, k.setup_tcl, d,
                                                stress=stress)
    return out


def experiment(spec, build: Path, sim) -> dict:
    header = read_header(spec.kit_liberty)
    th = thresholds(header)
    span = 1.0 / (th["slew_upper"] - th["slew_lower"])
    nets = netlists(spec, build / "driver_layout")
    other = dataclasses.replace(spec, models=spec.pdk_root / spec.pdk / OTHER_MODELS)
    if not other.models.is_file():
        raise FileNotFoundError(f"driver experiment: no {OTHER_MODELS} in the kit")
    variants = [("kit plain", spec, "combined"), ("extracted, no stress", spec, "combined"),
                ("extracted, stress", spec, "combined"), ("extracted, stress", other, "libs.tech/ngspice")]
    jobs, meta = [], []
    for cell in CELLS:
        kt = kit_table_si(spec.kit_liberty, cell, "Y", "A", "combinational", "cell_rise")
        slew, load = kt.index_1[0], kt.index_2[-1]
        for net, sp, mname in variants:
            circ = circuit(sp, "comb.sp", cell, nets[(cell, net)], ports=PORTS, sources="Va a 0 pwl(0 0 1 0)",
                           alterable=("@va[pwl]", "cload"))
            jobs.append(Job((cell, net, mname), (lambda st, circ=circ, sp=sp, slew=slew, load=load, tag=("driver", cell, net, mname):
                                                 combx.comb_run(circ, "A", {}, sp.vdd, span, slew, load, st,
                                                                sp.tstep, sp.tmax, tag)),
                            (lambda w, tm, sp=sp: combx.measure_comb(w, "A", tm, sp.vdd, th)),
                            settle_guess(load), f"driver {cell} {net} under {mname}"))
            meta.append((cell, net, mname, slew, load))
    rows, failed = [], []
    for (cell, net, mname, slew, load), m in zip(meta, run_jobs(sim, jobs, "driver experiment")):
        if isinstance(m, str):
            failed.append({"item": f"{cell} {net} {mname}", "reason": m})
            continue
        for t in TABLES:
            kit = kit_table_si(spec.kit_liberty, cell, "Y", "A", "combinational", t)
            rows.append({"cell": cell, "netlist": net, "models": mname, "table": t, "slew_s": slew, "load_F": load,
                         "ours_s": m[t], "kit_s": float(kit.values[0, -1])})
    from .stress import stress_rows
    stress = [dict(r, cell=cell) for cell in CELLS
              for r in stress_rows(cell, nets[(cell, "extracted, stress")], spec.kit_cdl)]
    return {"rows": rows, "failed": failed, "stress": stress}


def main_driver(spec, build: Path | None = None, workers: int | None = None, before: bool = False,
                out: Path | None = None) -> dict:
    """Run the experiment (and, with before=True, the whole spec without stress parameters) and write
    reports/<corner>_driver.json (and reports/<corner>_nostress.json)."""
    from .pipeline import main_job, run_name
    t0 = time.time()
    build = Path(build or outputs.default_build(spec, ROOT)).expanduser()
    name = "driver-" + run_name(spec)
    with Simulator(build / "runs", build / "cache", workers if workers is not None else spec.workers) as sim:
        res = experiment(spec, build, sim)
    d = {"run": name, "spec": spec.path.name, "wall_seconds": round(time.time() - t0, 1),
         "what": ("inv_1 and inv_4, A to Y at the smallest input slew and the largest load of each cell's "
                  "del_1_7_7 table; kit plain netlist, extracted without and with stress parameters under the "
                  "spec's models (libs.tech/combined), and the stressed netlist under libs.tech/ngspice's "
                  "models; each against the kit's value at that point."),
         **res}
    folder = Path(out or spec.reports)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{spec.corner}_driver.json").write_text(json.dumps(d, indent=1) + "\n")
    print(f"[driver] {name}: {len(res['rows'])} values, {len(res['failed'])} failed", flush=True)
    if before:
        nospec = dataclasses.replace(spec, stress_parameters=False)
        s = main_job(nospec, build=build / "nostress", workers=workers, write_outputs=False,
                     cache=build / "cache")
        keep = {k: s[k] for k in ("run", "spec", "corner", "stress_parameters", "transients", "measured_classes",
                                  "cell_classes", "misses", "failed_points")}
        (folder / f"{spec.corner}_nostress.json").write_text(json.dumps(keep, indent=1, default=str) + "\n")
        print(f"[driver] before-stress run {s['run']} written", flush=True)
    return d
