"""Characterisation: from extracted netlists to measured tables, on the kit's grids.

Each arc's table takes its index values from the kit table of the same cell, pin and arc
(the kit Liberty is read for grids, never for values).  Everything here is in seconds and farads:
the kit's index values are converted through the kit's own header, and build_cells() converts to the
header of the library being written.  Delay runs are one transient per (slew, load) point;
constraint and pulse-width tables are bisections run together, one round of transients per step.

Settle times are checked, not assumed: every delay, clear, combinational and pin-capacitance run
checks that the output settled (measure.check_settled) before each measured edge and at its end, and
every constraint search checks it on the passing end of its bracket; a run that did not settle is
made again with its settle time flop.SETTLE_GROWTH times longer, at most flop.SETTLE_ROUNDS times.

A point that fails (ngspice gave up on its transient after the simulator's retries, no settling, a
bracket that does not hold, a measurement, the iteration count) gets no value: its table is left out
of the written library and the point, with the reason (ngspice's own message where ngspice failed),
goes on the unmet list.  The rest of the run goes on.
"""
from __future__ import annotations

import time
from pathlib import Path
from dataclasses import dataclass, field
from typing import Callable

import numpy as np

from . import comb as combx
from . import flop
from . import search
from .bisect import run_searches
from .kit import CAP_VARIABLES, cap_scale, kit_cell_info, kit_table_si, read_header, table_from_si, time_scale
from .measure import MeasureError, NotSettled, check_settled
from .model import Cell, Pin, Table, TimingArc
from .progress import COMPARED, CONSTRAINTS, DELAYS, Progress
from .sim import Circuit, RunFailure
from .stress import subckt_pins


# The timing groups of a flop come from its kit cell (flop.arcdefs); ArcDef is shared with the comb cells.
ArcDef = flop.ArcDef


# Combinational cells: output pin, inputs, and the level each side input is held at.
COMB = {
    "sky130_fd_sc_hd__buf_1": ("X", {"A": {}}, "a vgnd vgnd vpwr vpwr y"),
    "sky130_fd_sc_hd__inv_1": ("Y", {"A": {}}, "a vgnd vgnd vpwr vpwr y"),
    "sky130_fd_sc_hd__nand2_1": ("Y", {"A": {"B": True}, "B": {"A": True}}, "a b vgnd vgnd vpwr vpwr y"),
}
CAP_SLEW = 0.1e-9             # slew of the ramp used to measure pin capacitance
CAP_WINDOW = 0.0              # charge integrated over the input ramp itself (0-100 %), nothing after


PUSHOUT_KINDS = ("setup", "hold", "recovery")   # arcs a pushout criterion may judge


@dataclass
class Outcome:
    """What characterise() measured, in seconds and farads."""
    tables: dict = field(default_factory=dict)           # (cell, pin, related, type, when, table) -> (ArcDef, Table)
    errors: dict = field(default_factory=dict)           # (cell, ArcDef.key[, table]) or (cell, pin) -> [str]
    caps: dict = field(default_factory=dict)             # (cell, pin) -> {"rise_capacitance": F, "fall_capacitance": F}
    senses: dict = field(default_factory=dict)           # (cell, pin, related) -> timing_sense measured
    rail_limited: dict = field(default_factory=dict)     # (cell, ArcDef.key, table) -> [(slew s, width s)]
    failed_points: list = field(default_factory=list)    # one dict per point that got no value
    stats: dict = field(default_factory=dict)


def thresholds(header) -> dict:
    t = header.thresholds
    for a, b in (("input_threshold_pct_rise", "output_threshold_pct_rise"),
                 ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
                 ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"),
                 ("input_threshold_pct_rise", "input_threshold_pct_fall")):
        if t[a] != t[b]:
            raise ValueError(f"kit header: {a} {t[a]} != {b} {t[b]}: unequal thresholds are not built")
    return {"delay": t["input_threshold_pct_rise"] / 100, "slew_lower": t["slew_lower_threshold_pct_rise"] / 100,
            "slew_upper": t["slew_upper_threshold_pct_rise"] / 100}


def circuit(spec, template: str, cell: str, netlist, alterable=(), **extra) -> Circuit:
    vals = dict(cell=cell, corner=spec.corner, models=str(spec.models), section=spec.model_section,
                netlist=str(netlist), temp=f"{spec.temperature:g}", vdd=f"{spec.vdd:.12g}", **extra)
    return Circuit(template, tuple(sorted(vals.items())), (str(spec.models), str(netlist)), tuple(alterable))


def spec_header(spec):
    """The kit's header with the lu_table_template of each reference grid of the spec added: the variables of
    the kit template of its kind (grids.constraint for two-dimensional constraint grids, grids.pulse_width for
    pulse widths) and, as the kit's templates have, index placeholders 1, 2, ... n.  Refuses a reference
    template whose name the kit header already has with another size."""
    import copy
    header = copy.copy(read_header(spec.kit_liberty, templates=tuple(dict.fromkeys(
        (spec.grids["delay"], spec.grids["constraint"], spec.grids["pulse_width"])))))
    header.templates = dict(header.templates)
    for arc, g in getattr(spec, "reference_grids", {}).items():
        base = header.templates[spec.grids["constraint"] if g["index_2"] is not None else spec.grids["pulse_width"]]
        t = {"variable_1": base["variable_1"], "index_1": [float(k + 1) for k in range(len(g["index_1"]))]}
        if g["index_2"] is not None:
            t["variable_2"] = base["variable_2"]
            t["index_2"] = [float(k + 1) for k in range(len(g["index_2"]))]
        have = header.templates.get(g["template"])
        if have is not None and have != t:
            raise ValueError(f"grids.reference.{arc}: template {g['template']} is in the kit header with another "
                             "size or variables")
        header.templates[g["template"]] = t
    return header


def grid_of(spec, cell: str, a: ArcDef):
    """(template, index_1, index_2 or None) in seconds and farads: the spec's reference grid of the arc
    (grids.reference.<arc>, under its own template), else the kit table's grid, through the kit's header,
    or the spec's override for that template (already in SI)."""
    ref = getattr(spec, "reference_grids", {}).get(a.arc)
    if ref is not None:
        return ref["template"], list(ref["index_1"]), (None if ref["index_2"] is None else list(ref["index_2"]))
    t = kit_table_si(spec.kit_liberty, cell, a.pin, a.related_pin, a.timing_type, a.grid_table or a.tables[0])
    i1, i2 = list(t.index_1), (None if t.index_2 is None else list(t.index_2))
    ov = spec.grids.get("override", {}).get(t.template)
    if ov:
        i1 = list(ov["index_1"])
        if i2 is not None and "index_2" in ov:
            i2 = list(ov["index_2"])
    return t.template, i1, i2


def _fmt_point(header, tmpl, i1, i2, i, j) -> str:
    """A grid point for a label, each axis in its own unit (the template's variable says which)."""
    x = f"{i1[i] * 1e9:g} ns"
    if i2 is None:
        return f"[{i}] ({x})"
    cap = header.templates[tmpl].get("variable_2") in CAP_VARIABLES
    x += f", {i2[j] * 1e12:g} pF" if cap else f", {i2[j] * 1e9:g} ns"
    return f"[{i},{j}] ({x})"


# ---------------------------------------------------------------- delay-type runs with settle rounds

@dataclass
class Job:
    """One delay, clear, combinational or pin-capacitance run: make(settle) -> (Run, times);
    measure(waveform, times) -> dict of measured values (s, F)."""
    where: tuple                    # (cell, ArcDef or "cap", template or pin, i1, i2, i, j)
    make: Callable
    measure: Callable
    settle: float
    label: str


def run_jobs(sim, jobs: list[Job], label: str, progress=None) -> list:
    """Run every job; a job whose output did not settle is made again with a longer settle time.
    Returns, per job, its measured dict or an error string (never a value for a failed point)."""
    results: list = [None] * len(jobs)
    todo = list(range(len(jobs)))
    for rnd in range(flop.SETTLE_ROUNDS + 1):
        if not todo:
            break
        made = [jobs[k].make(jobs[k].settle) for k in todo]
        res = sim.run([m[0] for m in made], label if rnd == 0 else f"{label}, settle round {rnd}")
        again = []
        for k, (run, times), w in zip(todo, made, res):
            job = jobs[k]
            if isinstance(w, RunFailure):
                results[k] = f"{job.label}: ngspice failed: {w.message}"
                continue
            try:
                results[k] = job.measure(w, times)
            except NotSettled as e:
                if rnd == flop.SETTLE_ROUNDS:
                    results[k] = (f"{job.label}: not settled after {rnd} longer runs "
                                  f"(settle {job.settle * 1e9:.3g} ns): {e}")
                else:
                    job.settle *= flop.SETTLE_GROWTH
                    again.append(k)
            except (MeasureError, KeyError, ValueError) as e:
                results[k] = f"{job.label}: {e}"
        todo = again
        if progress is not None and again:
            progress.add_total(len(again))
    return results


# ---------------------------------------------------------------- constraint searches with settle rounds

@dataclass
class SearchJob:
    """One constraint point: factory(settle) -> flop.Constraint."""
    meta: tuple                     # (cell, ArcDef, template, i1, i2, i, j, table)
    factory: Callable
    settle: float
    label: str
    con: object = None
    error: str | None = None
    settle_runs: int = 0            # longer-settle remakes of the search
    group: int = 0                  # the plan it belongs to (characterise_many): tables and rows are per plan
    variant: str = ""               # one of several searches whose worst (largest) value is the point's
    seed: float | None = None       # a predicted value (s) the itp search brackets first (search.Tables.prediction)


def run_constraints(sim, jobs: list[SearchJob], resolution: float, max_iterations: int, vdd: float,
                    label: str = "constraints", method: str = "bisection", bracket: tuple | None = None,
                    progress=None):
    """Search every constraint point.  method "bisection": check each search's passing bracket end for
    settling (remaking the search with a longer settle time where Q did not settle), then bisect all of
    them together (bisect.py).  method "itp": the interpolating search of search.py, whose brackets come
    from the neighbouring points; bracket = (half width s, widen factor, widen times).  Sets, on each
    search, `transients`: the distinct decks its point needed."""
    if method == "itp":
        if bracket is None:
            raise ValueError("run_constraints: method itp needs bracket = (half width, widen factor, widen times)")
        tables = search.Tables()
        for j in jobs:
            j.con = j.factory(j.settle)
            tables.add(j)
        gens = [search.point_search(j, tables, resolution, max_iterations, vdd, *bracket) for j in jobs]
        search.drive(sim, gens, f"{label} (itp)", progress)
        return jobs
    if method != "bisection":
        raise ValueError(f"run_constraints: unknown search method {method!r}")
    todo = list(jobs)
    for j in todo:
        j.con = j.factory(j.settle)
        j.settle_runs = 0
    for rnd in range(flop.SETTLE_ROUNDS + 1):
        if not todo:
            break
        res = sim.run([j.con.search.make(j.con.search.hi) for j in todo],
                      f"{label}: settling of the passing ends" + (f", round {rnd}" if rnd else ""))
        again = []
        for j, w in zip(todo, res):
            if isinstance(w, RunFailure):
                j.error = f"{j.label}: ngspice failed at the passing end of the bracket: {w.message}"
                continue
            try:
                check_settled(w["time"], w[f"v({flop.node(j.con.judged)})"], vdd, j.con.end_high, j.con.tstop,
                              "Q at the end of the passing-end run")
            except NotSettled as e:
                if rnd == flop.SETTLE_ROUNDS:
                    j.error = f"{j.label}: not settled after {rnd} longer runs: {e}"
                else:
                    j.settle *= flop.SETTLE_GROWTH
                    j.con = j.factory(j.settle)
                    j.settle_runs += 1
                    again.append(j)
            except MeasureError as e:
                j.error = f"{j.label}: {e}"
        todo = again
    live = [j for j in jobs if j.error is None]
    if progress is not None:
        progress.update(len(jobs) - len(live))
    run_searches(sim, [j.con.search for j in live], resolution, max_iterations, label,
                 on_done=(progress.update if progress is not None else None))
    for j in jobs:
        s = j.con.search
        # the bracket ends and every midpoint; the settle check repeats the hi end's deck, and each
        # longer-settle remake adds the deck of its check
        s.transients = len(s.history) + j.settle_runs + (1 if not s.history else 0)
        if s.error and not j.error:
            j.error = s.error
    return jobs


def compare_searches(main: list[SearchJob], other: list[SearchJob], resolution: float) -> dict:
    """Both searches side by side on every point: value, transients, difference.  The summary holds the
    largest |difference| over the points both searched and the transients per point of each, per class."""
    rows = []
    for a, b in zip(main, other):
        cell, arc, tmpl, i1, i2, i, j, tname = a.meta
        sa, sb = a.con.search, b.con.search
        va = None if a.error else sa.result
        vb = None if b.error else sb.result
        rows.append({"item": a.label, "cell": cell, "arc": arc.arc, "timing_type": arc.timing_type,
                     "table": tname, "i": i, "j": j,
                     "value_s": va, "transients": sa.transients, "error": a.error,
                     "bisection_s": vb, "bisection_transients": sb.transients, "bisection_error": b.error,
                     "diff_s": (None if va is None or vb is None else va - vb),
                     "rail_limited": bool(sa.rail_limited)})
    diffs = [abs(r["diff_s"]) for r in rows if r["diff_s"] is not None]
    n = len(rows)
    return {"points": rows, "resolution_s": resolution,
            "max_abs_diff_s": max(diffs) if diffs else None, "compared": len(diffs),
            "transients_per_point": (sum(r["transients"] for r in rows) / n) if n else None,
            "bisection_transients_per_point": (sum(r["bisection_transients"] for r in rows) / n) if n else None}


# ---------------------------------------------------------------- the experiments of a spec

def characterise(spec, netlists: dict, sim, only_arcs: dict | None = None, points=None) -> Outcome:
    """Measure every arc the spec asks for.  only_arcs: {cell: [arc, ...]} to restrict;
    points: optional {(cell, arc): [(i, j), ...]} grid points to run (others left NaN), for runs of
    a fixed sample of points."""
    return characterise_many([(spec, netlists, only_arcs, points)], sim)[0]


def characterise_many(plans: list, sim, compare: str | None = None, progress: bool | None = False,
                      phases=None) -> list[Outcome]:
    """characterise() for several (spec, netlists, only_arcs, points) at once: every delay run in one
    batch and every constraint search in one set of rounds (the criterion study's variants share the
    simulator's rounds).  The constraint search is the first plan's spec's [search] method; compare =
    "bisection" also runs plain bisection on every constraint point and puts both side by side in each
    Outcome's stats["search"] (the values written are the spec's method's).  phases: the run's
    progress.Phases (the main job's), whose delays, constraint points and compared phases this starts,
    giving it their work first.  Returns one Outcome per plan."""
    t0 = time.time()
    planned = [plan(*p) for p in plans]
    jobs = [j for jb, _ in planned for j in jb]
    for k, (_, sj) in enumerate(planned):
        for j in sj:
            j.group = k
    sjobs = [j for _, sj in planned for j in sj]
    # a constraint point counts in the run's work (progress.Phases) as max_iterations + 2 transients: the
    # two bracket ends and at most max_iterations midpoints, bisection's bound, taken for every method
    per_point = plans[0][0].max_iterations + 2
    if phases is not None:
        phases.expect(DELAYS, len(jobs))
        if sjobs:
            phases.expect(CONSTRAINTS, len(sjobs), per_point)
            if compare and compare != "none" and compare != plans[0][0].search_method:
                phases.expect(COMPARED, len(sjobs), per_point)
        phases.start(DELAYS)
    prog = Progress("delays, transitions, capacitances: transients", len(jobs), enabled=progress, phases=phases)
    sim.on_result = prog.update
    try:
        jres = run_jobs(sim, jobs, "delays, transitions, capacitances", prog) if jobs else []
    finally:
        sim.on_result = None
        prog.close()
    spec0 = plans[0][0]
    method = spec0.search_method
    bracket = (spec0.bracket_half_width, spec0.widen_factor, spec0.widen_times)
    cmp = None
    t_search = {}
    if sjobs:
        vdds = {p[0].vdd for p in plans}
        if len(vdds) != 1:
            raise ValueError("characterise_many: the plans differ in VDD")
        vdd = vdds.pop()
        n0 = sim.transients
        t1 = time.time()
        if phases is not None:
            phases.start(CONSTRAINTS)
        prog = Progress(f"constraint points ({method})", len(sjobs), enabled=progress, phases=phases,
                        per_unit=per_point)
        try:
            run_constraints(sim, sjobs, spec0.resolution, spec0.max_iterations, vdd, method=method,
                            bracket=bracket, progress=prog)
        finally:
            prog.close()
        t_search[method] = {"seconds": time.time() - t1, "ngspice_transients": sim.transients - n0}
        if compare and compare != "none" and compare != method:
            other = [SearchJob(j.meta, j.factory, flop.SETTLE, j.label, group=j.group, variant=j.variant)
                     for j in sjobs]
            n0, t1 = sim.transients, time.time()
            if phases is not None:
                phases.start(COMPARED)
            prog = Progress(f"constraint points ({compare}, compared)", len(other), enabled=progress,
                            phases=phases, per_unit=per_point)
            try:
                run_constraints(sim, other, spec0.resolution, spec0.max_iterations, vdd,
                                label="constraints, compared", method=compare, bracket=bracket, progress=prog)
            finally:
                prog.close()
            t_search[compare] = {"seconds": time.time() - t1, "ngspice_transients": sim.transients - n0}
            cmp = compare_searches(sjobs, other, spec0.resolution)
    outs, k = [], 0
    for jb, sj in planned:
        outs.append(assemble(jb, jres[k:k + len(jb)], sj))
        k += len(jb)
    per_point = [{"item": j.label, "transients": j.con.search.transients, "arc": j.meta[1].arc,
                  "rail_limited": bool(j.con.search.rail_limited), "error": j.error} for j in sjobs]
    per_table: dict = {}                # (cell, pin, related, timing_type, when, table) -> the method's transients
    for j in sjobs:
        a = j.meta[1]
        k = (j.meta[0], a.pin, a.related_pin, a.timing_type, a.when, j.meta[7])
        per_table[k] = per_table.get(k, 0) + j.con.search.transients
    for o in outs:
        o.stats = {"seconds": time.time() - t0, "transients": sim.transients, "processes": sim.processes,
                   "cache_hits": sim.cache.hits, "workers": sim.workers,
                   "searches": len(sjobs), "delay_runs": len(jobs),
                   "search": {"method": method, "bracket": {"half_width_s": bracket[0], "widen_factor": bracket[1],
                                                           "widen_times": bracket[2]},
                              "phases": t_search, "points": per_point, "compare": cmp,
                              "per_table": per_table}}
    return outs


def flop_context(spec, cell: str, net, th: dict, span: float):
    """(kit cell, flop.Ctx on templates/flop.sp, pin-capacitance circuit on templates/pincap.sp) of one flop:
    its roles from the kit cell's function, one PWL source per input and, on the flop deck, one load per
    output; the ports in the order of the netlist's own .subckt line."""
    info = kit_cell_info(spec.kit_liberty, cell)
    r = flop.roles(info)
    ports = " ".join(flop.node(p) for p in subckt_pins(Path(net).read_text(), cell))
    sources = "\n".join(f"V{flop.node(p)} {flop.node(p)} 0 pwl(0 0 1 0)" for p in r.inputs)
    alter = tuple(f"@v{flop.node(p)}[pwl]" for p in r.inputs)
    circ = circuit(spec, "flop.sp", cell, net, ports=ports, sources=sources,
                   loads="\n".join(f"C{flop.node(o)} {flop.node(o)} 0 1f" for o, _ in r.outputs),
                   roles=describe_roles(r), alterable=alter + tuple(f"c{flop.node(o)}" for o, _ in r.outputs))
    cx = flop.Ctx(circ, r, spec.vdd, span, th, spec.tstep, spec.tmax, spec.constraint_load,
                  pushout=spec.pushout_fraction, glitch=spec.glitch_fraction)
    return info, cx, circuit(spec, "pincap.sp", cell, net, ports=ports, sources=sources, alterable=alter)


def describe_roles(r: flop.Roles) -> str:
    """One line for the deck's title: the roles the experiments take from the ff group."""
    asy = ", ".join(f"{'preset' if a.value else 'clear'} {a.pin} active {'high' if a.active_high else 'low'}"
                    for a in r.asyncs)
    outs = ", ".join(f"{o} = {'IQ_N' if inv else 'IQ'}" for o, inv in r.outputs)
    return f"clock {r.clock} {'rising' if r.rising else 'falling'}, data {r.data}, {asy}, {outs}"


def _arc_label(a: ArcDef) -> str:
    """An arc in a point label: its kind and the pins the kind alone does not name."""
    if a.arc in ("setup", "hold"):
        return a.arc
    if a.arc in ("clock_to_q", "clear", "preset"):
        return f"{a.arc} {a.related_pin}->{a.pin}"
    if a.arc in ("non_seq_setup", "non_seq_hold"):
        return f"{a.arc} {a.pin}/{a.related_pin}"
    return f"{a.arc} {a.pin}"


def _variants(r: flop.Roles, a: ArcDef) -> tuple:
    """The searches a constraint point takes; its value is the largest of theirs.  A clock pulse must be wide
    enough whatever D is: it is searched loading a 0 and loading a 1 (in a scratch run of plain bisection on
    dfrtp_1, dfrtn_1, dfstp_4 and dfbbp_1 at tt, slew 0.01 ns, not committed and not reproduced by any test,
    the two differed by 27 to 179 ps, and which value needed the wider pulse differed between cells).  Every
    other point takes one search."""
    if a.arc == "min_pulse_width" and a.pin == r.clock:
        return ("capture 0", "capture 1")
    return ("",)


def _factory(spec, cx: flop.Ctx, a: ArcDef, tname: str, x1, x2, tl, variant: str = ""):
    """The search of one constraint point: settle -> flop.Constraint."""
    crit = spec.criteria
    if a.arc in ("setup", "hold"):
        f = flop.setup_search if a.arc == "setup" else flop.hold_search
        return lambda st: f(cx, x1, x2, tname == "rise_constraint", tl, crit[a.arc], st)
    if a.arc in ("recovery", "removal"):
        f = flop.recovery_search if a.arc == "recovery" else flop.removal_search
        return lambda st: f(cx, a.pin, x1, x2, tl, crit[a.arc], st)
    if a.arc == "min_pulse_width":
        cap = int(variant.split()[-1]) if variant else None
        return lambda st: flop.mpw_search(cx, a.pin, tname, x1, tl, spec.rail_fraction, st, capture=cap)
    if a.arc in ("non_seq_setup", "non_seq_hold"):
        return lambda st: flop.non_seq_search(cx, a.arc, a.pin, a.related_pin, x1, x2, tl, crit["non_seq"], st)
    raise flop.NotBuilt(f"{cx.roles.cell}: arc {a.arc} has no search")


def plan(spec, netlists: dict, only_arcs: dict | None = None, points=None) -> tuple[list, list]:
    """The runs (Job) and searches (SearchJob) that measure what the spec asks for."""
    header = spec_header(spec)
    th = thresholds(header)
    span = 1.0 / (th["slew_upper"] - th["slew_lower"])
    jobs: list[Job] = []
    sjobs: list[SearchJob] = []

    def wanted(cell, arc):
        if only_arcs is not None and arc not in only_arcs.get(cell, ()):
            return False
        return arc in spec.cell(cell).arcs

    def pts(cell, arc, n1, n2):
        allp = [(i, j) for i in range(n1) for j in range(n2 or 1)]
        if points is None or (cell, arc) not in points:
            return allp if points is None else []
        return list(points[(cell, arc)])

    for cs in spec.cells:
        if only_arcs is not None and not only_arcs.get(cs.name):
            continue
        cell, net = cs.name, netlists[cs.name]
        if cs.kind == "flop":
            info, cx, circ_c = flop_context(spec, cell, net, th, span)
            r = cx.roles
            for a in flop.arcdefs(info, r):
                arc = a.arc
                if not wanted(cell, arc):
                    continue
                tmpl, i1, i2 = grid_of(spec, cell, a)
                for (i, j) in pts(cell, arc, len(i1), len(i2) if i2 else None):
                    x1 = i1[i]
                    x2 = i2[j] if i2 else None
                    pt = _fmt_point(header, tmpl, i1, i2, i, j)
                    if arc == "clock_to_q":
                        parts = [(a.tables, lambda st, x1=x1, x2=x2, tag=(cell, a.key, i, j), a=a, cx=cx:
                                  flop.clk_to_q_run(cx, a.pin, x1, x2, st, tag), flop.measure_clk_to_q)]
                    elif arc in ("clear", "preset"):
                        on_assert, on_release = flop.async_release_tables(r, a)
                        parts = [(tabs, lambda st, x1=x1, x2=x2, tag=(cell, a.key, rel, i, j), a=a, rel=rel, cx=cx:
                                  flop.async_run(cx, a.pin, a.related_pin, rel, x1, x2, st, tag), flop.measure_async)
                                 for tabs, rel in ((on_assert, False), (on_release, True)) if tabs]
                    else:
                        parts = None
                    if parts is not None:
                        for tabs, mk, ms in parts:
                            how = "" if tabs == a.tables else f" ({', '.join(tabs)})"
                            jobs.append(Job((cell, a, tmpl, i1, i2, i, j), mk,
                                            (lambda w, tm, ms=ms, cx=cx: ms(cx, w, tm)), flop.settle_guess(x2),
                                            f"{cell} {_arc_label(a)}{how} {pt}"))
                        continue
                    for tname in a.tables:
                        for var in _variants(r, a):
                            tl = f"{cell} {_arc_label(a)} {tname} {pt}" + (f" {var}" if var else "")
                            sjobs.append(SearchJob((cell, a, tmpl, i1, i2, i, j, tname),
                                                   _factory(spec, cx, a, tname, x1, x2, tl, var), flop.SETTLE, tl,
                                                   variant=var))
            if wanted(cell, "capacitance"):
                judged = flop.node(r.judged)
                for pin in r.inputs:
                    lv = {flop.node(k): v for k, v in flop.cap_levels(r, pin).items()}
                    nd = flop.node(pin)
                    jobs.append(Job((cell, "cap", pin, None, None, 0, 0),
                                    (lambda st, nd=nd, lv=lv, circ_c=circ_c, judged=judged:
                                     combx.pincap_run(circ_c, nd, lv, spec.vdd, span, CAP_SLEW, CAP_WINDOW,
                                                      spec.tstep, spec.tmax, out_node=judged, settle=st)),
                                    (lambda w, tm, nd=nd: combx.measure_pincap(w, nd, tm, spec.vdd,
                                                                               CAP_WINDOW)),
                                    combx.CAP_SETTLE, f"{cell} {pin} capacitance"))
        elif cs.kind == "comb":
            outpin, inputs, ports = COMB[cell]
            srcs = "\n".join(f"V{p.lower()} {p.lower()} 0 pwl(0 0 1 0)" for p in inputs)
            circ = circuit(spec, "comb.sp", cell, net, ports=ports, sources=srcs,
                           alterable=tuple(f"@v{p.lower()}[pwl]" for p in inputs) + ("cload",))
            for pin, side in inputs.items():
                when = "&".join(p if v else f"!{p}" for p, v in side.items()) or None
                a = ArcDef("combinational", outpin, pin, "combinational",
                           ("cell_rise", "cell_fall", "rise_transition", "fall_transition"), None, when)
                if wanted(cell, "combinational"):
                    tmpl, i1, i2 = grid_of(spec, cell, ArcDef("g", outpin, pin, "combinational", ("cell_rise",)))
                    for (i, j) in pts(cell, "combinational", len(i1), len(i2)):
                        jobs.append(Job((cell, a, tmpl, i1, i2, i, j),
                                        (lambda st, pin=pin, side=side, x1=i1[i], x2=i2[j], tag=(cell, pin, i, j), circ=circ:
                                         combx.comb_run(circ, pin, side, spec.vdd, span, x1, x2, st, spec.tstep,
                                                        spec.tmax, tag)),
                                        (lambda w, tm, pin=pin: combx.measure_comb(w, pin, tm, spec.vdd, th)),
                                        flop.settle_guess(i2[j]),
                                        f"{cell} {pin}->{outpin} {_fmt_point(header, tmpl, i1, i2, i, j)}"))
                if wanted(cell, "capacitance"):
                    jobs.append(Job((cell, "cap", pin, None, None, 0, 0),
                                    (lambda st, pin=pin, side=side, circ=circ:
                                     combx.pincap_run(circ, pin, side, spec.vdd, span, CAP_SLEW, CAP_WINDOW,
                                                      spec.tstep, spec.tmax, load=spec.constraint_load,
                                                      out_node="y", settle=st)),
                                    (lambda w, tm, pin=pin: combx.measure_pincap(w, pin, tm, spec.vdd,
                                                                                 CAP_WINDOW)),
                                    combx.CAP_SETTLE, f"{cell} {pin} capacitance"))

    return jobs, sjobs


def assemble(jobs: list, jres: list, sjobs: list) -> Outcome:
    """The Outcome of one plan from its jobs' results and its (finished) searches."""
    out = Outcome()
    acc: dict = {}
    for job, m in zip(jobs, jres):
        cell, a, tmpl, i1, i2, i, j = job.where
        if isinstance(m, str):
            key = (cell, a.key if a != "cap" else tmpl)
            out.errors.setdefault(key, []).append(m)
            out.failed_points.append({"item": job.label, "reason": m})
            continue
        if a == "cap":
            out.caps[(cell, tmpl)] = {"rise_capacitance": m["rise_capacitance"],
                                      "fall_capacitance": m["fall_capacitance"]}
            continue
        m = dict(m)
        sense = m.pop("timing_sense", None)
        if sense:
            prev = out.senses.setdefault((cell, a.pin, a.related_pin), sense)
            if prev != sense:
                msg = f"{job.label}: sense {sense} != {prev}"
                out.errors.setdefault((cell, a.key), []).append(msg)
                out.failed_points.append({"item": job.label, "reason": msg})
        for tname in a.tables:
            if tname not in m:                  # made by another job of the same group (flop.async_run)
                continue
            k = (cell, a, tmpl, tuple(i1), tuple(i2))
            arr = acc.setdefault(k, {}).setdefault(tname, np.full((len(i1), len(i2)), np.nan))
            arr[i, j] = m[tname]
    for job in jobs:                    # a table with a failed point keeps its NaN; make sure it exists
        cell, a, tmpl, i1, i2, i, j = job.where
        if a != "cap":
            for tname in a.tables:
                acc.setdefault((cell, a, tmpl, tuple(i1), tuple(i2)), {}).setdefault(
                    tname, np.full((len(i1), len(i2)), np.nan))
    points: dict = {}
    for sj in sjobs:
        cell, a, tmpl, i1, i2, i, j, tname = sj.meta
        points.setdefault((cell, a, tmpl, tuple(i1), tuple(i2) if i2 else None, i, j, tname), []).append(sj)
    for (cell, a, tmpl, i1, i2, i, j, tname), group in points.items():
        k = (cell, a, tmpl, i1, i2)
        shape = (len(i1), len(i2)) if i2 else (len(i1),)
        arr = acc.setdefault(k, {}).setdefault(tname, np.full(shape, np.nan))
        bad = [sj for sj in group if sj.error]
        for sj in bad:
            out.errors.setdefault((cell, a.key, tname), []).append(sj.error)
            out.failed_points.append({"item": sj.label, "reason": sj.error})
        if bad:
            continue
        worst = max(group, key=lambda sj: sj.con.search.result)     # the widest pulse any variant needs
        s = worst.con.search
        arr[(i, j) if i2 else (i,)] = s.result
        if s.rail_limited:
            out.rail_limited.setdefault((cell, a.key, tname), []).append((i1[i], s.result))
    for (cell, a, tmpl, i1, i2), tabs in acc.items():
        for tname, arr in tabs.items():
            out.tables[(cell, a.pin, a.related_pin, a.timing_type, a.when, tname)] = (
                a, Table(tmpl, list(i1), arr, list(i2) if i2 else None))
    return out


def build_cells(spec, out: Outcome, leave_out=(), header=None, leave_out_cells=(), only=None) -> list[Cell]:
    """model.Cell objects with every complete table, minus the tables in leave_out
    ((cell, pin, related, timing_type, when, table) keys, or (cell, pin, "capacitance")) and the cells in
    leave_out_cells (only: the names of the cells to build, all of the spec's by default).  Values go from
    seconds and farads into the units of `header` (the kit's header by default): time_unit for times,
    capacitive_load_unit for capacitances."""
    header = header or spec_header(spec)
    ts, cs_ = time_scale(header), cap_scale(header)
    cells = []
    for cs in spec.cells:
        if cs.name in leave_out_cells or (only is not None and cs.name not in only):
            continue
        info = kit_cell_info(spec.kit_liberty, cs.name)
        pins = []
        for kp in info.pins.values():
            p = Pin(kp.name, kp.direction, function=kp.function, clock=kp.clock)
            if kp.direction == "input":
                c = out.caps.get((cs.name, kp.name))
                if c is not None and (cs.name, kp.name, "capacitance") not in leave_out:
                    p.rise_capacitance = c["rise_capacitance"] / cs_
                    p.fall_capacitance = c["fall_capacitance"] / cs_
                    p.capacitance = 0.5 * (p.rise_capacitance + p.fall_capacitance)
            p.max_transition = spec.max_transition / ts       # the spec's limit, on every pin
            pins.append(p)
        groups: dict = {}
        for key, (a, tab) in out.tables.items():
            if key[0] != cs.name or key in leave_out or np.isnan(tab.values).any():
                continue
            g = groups.get(a.key)
            if g is None:
                sense = a.timing_sense
                if a.timing_type == "combinational":
                    sense = out.senses.get((cs.name, a.pin, a.related_pin))
                pushout = (a.arc in PUSHOUT_KINDS and spec.criteria.get(a.arc) == "pushout")
                g = TimingArc(a.related_pin, a.timing_type, timing_sense=sense, when=a.when,
                              sdf_cond=a.when, related_output_pin=a.related_output_pin,
                              violation_delay_degrade_pct=(spec.pushout_fraction * 100 if pushout else None))
                groups[a.key] = (a.pin, g)
            groups[a.key][1].tables[key[5]] = table_from_si(tab, header)
        for pin_name, g in groups.values():
            p = next(p for p in pins if p.name == pin_name)
            p.timings.append(g)
            if p.direction == "output":
                for t in g.tables.values():
                    if t.index_2 is not None:
                        p.max_capacitance = max(p.max_capacitance or 0, t.index_2[-1])
        cells.append(Cell(cs.name, info.area, pins, ff=info.ff, cell_footprint=info.cell_footprint,
                          pg_pins=info.pg_pins))
    return cells
