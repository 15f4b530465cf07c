"""Characterisation: from extracted netlists to measured tables, on the kit's grids.

Each arc's table takes its index values from the kit table of the same cell, pin and arc
(the kit Liberty is read for grids, never for values).  Delay runs are one transient per
(slew, load) point; constraint and pulse-width tables are bisections run together, one
round of transients per step.  A point that fails (bracket, measurement, iteration count)
makes its whole table an error: the table is not written and the arc goes on the unmet list.
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field

import numpy as np

from . import comb as combx
from . import dff
from .bisect import run_searches
from .kit import kit_cell_info, kit_table, read_header
from .measure import MeasureError
from .model import Cell, Pin, Table, TimingArc
from .sim import Circuit

NS, PF = 1e-9, 1e-12


@dataclass(frozen=True)
class ArcDef:
    """One timing group to characterise."""
    arc: str                    # spec arc name (clock_to_q, setup, ...)
    pin: str
    related_pin: str
    timing_type: str
    tables: tuple               # Liberty table names
    timing_sense: str | None = None
    when: str | None = None
    related_output_pin: str | None = None
    grid_table: str | None = None   # kit table whose grid is used (defaults to tables[0])

    @property
    def key(self):
        return (self.pin, self.related_pin, self.timing_type, self.when)


DFF_RN_ARCS = {
    "clock_to_q": ArcDef("clock_to_q", "Q", "CLK", "rising_edge",
                         ("cell_rise", "cell_fall", "rise_transition", "fall_transition"), "non_unate"),
    "clear": ArcDef("clear", "Q", "RESET_B", "clear", ("cell_fall", "fall_transition"), "positive_unate"),
    "setup": ArcDef("setup", "D", "CLK", "setup_rising", ("rise_constraint", "fall_constraint")),
    "hold": ArcDef("hold", "D", "CLK", "hold_rising", ("rise_constraint", "fall_constraint")),
    "recovery": ArcDef("recovery", "RESET_B", "CLK", "recovery_rising", ("rise_constraint",)),
    "removal": ArcDef("removal", "RESET_B", "CLK", "removal_rising", ("rise_constraint",)),
    "mpw_clk_high": ArcDef("mpw_clk_high", "CLK", "CLK", "min_pulse_width", ("rise_constraint",),
                           related_output_pin="Q"),
    "mpw_clk_low": ArcDef("mpw_clk_low", "CLK", "CLK", "min_pulse_width", ("fall_constraint",),
                          related_output_pin="Q"),
    # The kit's RESET_B pulse width matches a pulse given while CLK is low; the condition is stated.
    "mpw_reset_low": ArcDef("mpw_reset_low", "RESET_B", "RESET_B", "min_pulse_width", ("fall_constraint",),
                            when="!CLK", related_output_pin="Q"),
}

# Combinational cells: output pin, inputs, and the level each side input is held at.
COMB = {
    "sky130_fd_sc_hd__buf_1": ("X", {"A": {}}, "a vgnd vgnd vpwr vpwr y"),
    "sky130_fd_sc_hd__inv_1": ("Y", {"A": {}}, "a vgnd vgnd vpwr vpwr y"),
    "sky130_fd_sc_hd__nand2_1": ("Y", {"A": {"B": True}, "B": {"A": True}}, "a b vgnd vgnd vpwr vpwr y"),
}
DFF_PORTS = "clk d rb vgnd vgnd vpwr vpwr q"
# States held while a pin's capacitance is measured (the kit does not state its own).
DFF_CAP_STATES = {"CLK": {"D": False, "RESET_B": True}, "D": {"CLK": False, "RESET_B": True},
                  "RESET_B": {"CLK": False, "D": False}}
DFF_NODE = {"CLK": "clk", "D": "d", "RESET_B": "rb", "Q": "q"}
CAP_SLEW = 0.1e-9             # slew of the ramp used to measure pin capacitance
CAP_WINDOW = 0.0              # charge integrated over the input ramp itself (0-100 %), nothing after


@dataclass
class Outcome:
    cells: list = field(default_factory=list)            # model.Cell with every table that was measured
    tables: dict = field(default_factory=dict)           # (cell, pin, related, type, when, table) -> Table
    errors: dict = field(default_factory=dict)           # same key -> list of error strings
    caps: dict = field(default_factory=dict)             # (cell, pin) -> dict
    senses: dict = field(default_factory=dict)           # (cell, pin, related) -> timing_sense measured
    rail_limited: dict = field(default_factory=dict)     # table key -> list of (index, value) rail-limited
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


def grid_of(spec, cell: str, a: ArcDef):
    t = kit_table(spec.kit_liberty, cell, a.pin, a.related_pin, a.timing_type, a.grid_table or a.tables[0])
    i1, i2 = list(t.index_1), (None if t.index_2 is None else list(t.index_2))
    ov = spec.grids.get("override", {}).get(t.template)
    if ov:                                   # a grid stated in the spec (SI) instead of the kit's
        i1 = [x / NS for x in ov["index_1"]]
        if i2 is not None and "index_2" in ov:
            i2 = [x / (PF if t.template == spec.grids["delay"] else NS) for x in ov["index_2"]]
    return t.template, i1, i2


def characterise(spec, netlists: dict, sim, only_arcs: dict | None = None, points=None) -> Outcome:
    """Measure every arc the spec asks for.  only_arcs: {cell: [arc, ...]} to restrict;
    points: optional {(cell, arc): [(i, j), ...]} grid points to run (others left NaN) for sampled
    re-runs."""
    t0 = time.time()
    header = read_header(spec.kit_liberty)
    th = thresholds(header)
    span = 1.0 / (th["slew_upper"] - th["slew_lower"])
    out = Outcome()
    delay_jobs, searches, search_meta = [], [], []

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
        cell, net = cs.name, netlists[cs.name]
        if cs.kind == "dff_rn":
            circ = circuit(spec, "dff_rn.sp", cell, net,
                           alterable=("@vclk[pwl]", "@vd[pwl]", "@vrb[pwl]", "cload"))
            cx = dff.Ctx(circ, spec.vdd, span, th, spec.tstep, spec.tmax, spec.constraint_load,
                         pushout=spec.pushout_fraction)
            for arc, a in DFF_RN_ARCS.items():
                if not wanted(cell, arc):
                    continue
                tmpl, i1, i2 = grid_of(spec, cell, a)
                for (i, j) in pts(cell, arc, len(i1), len(i2) if i2 else None):
                    x1 = i1[i] * NS
                    x2 = i2[j] if i2 else None
                    if arc in ("clock_to_q", "clear"):
                        load = x2 * PF
                        mk = dff.clk_to_q_run if arc == "clock_to_q" else dff.clear_run
                        ms = dff.measure_clk_to_q if arc == "clock_to_q" else dff.measure_clear
                        r, tm = mk(cx, x1, load, (cell, arc, i, j))
                        delay_jobs.append((cell, a, tmpl, i1, i2, i, j, r, (lambda w, ms=ms, tm=tm: ms(cx, w, tm))))
                        continue
                    x2s = x2 * NS if x2 is not None else None
                    for tname in a.tables:
                        lbl = f"{cell} {arc} {tname} [{i},{j}]"
                        if arc in ("setup", "hold"):
                            f = dff.setup_search if arc == "setup" else dff.hold_search
                            s = f(cx, x1, x2s, tname == "rise_constraint", lbl)
                            s.criterion = spec.criteria[arc]
                        elif arc == "recovery":
                            s = dff.recovery_search(cx, x1, x2s, lbl, spec.criteria["recovery"])
                        elif arc == "removal":
                            s = dff.removal_search(cx, x1, x2s, lbl, spec.criteria["removal"])
                        else:
                            which = {"mpw_clk_high": "clk_high", "mpw_clk_low": "clk_low",
                                     "mpw_reset_low": "reset_low"}[arc]
                            s = dff.mpw_search(cx, which, x1, lbl, spec.rail_fraction)
                        searches.append(s)
                        search_meta.append((cell, a, tmpl, i1, i2, i, j, tname))
            if wanted(cell, "capacitance"):
                circ_c = circuit(spec, "pincap.sp", cell, net, ports=DFF_PORTS,
                                 alterable=("@vclk[pwl]", "@vd[pwl]", "@vrb[pwl]"),
                                 sources="\n".join(f"V{n} {n} 0 pwl(0 0 1 0)" for n in ("clk", "d", "rb")))
                for pin, others in DFF_CAP_STATES.items():
                    r, tm = combx.pincap_run(circ_c, DFF_NODE[pin], {DFF_NODE[k]: v for k, v in others.items()},
                                             spec.vdd, span, CAP_SLEW, CAP_WINDOW, spec.tstep, spec.tmax)
                    delay_jobs.append((cell, "cap", pin, None, None, 0, 0, r,
                                       (lambda w, p=DFF_NODE[pin], tm=tm: combx.measure_pincap(w, p, tm, spec.vdd,
                                                                                             CAP_WINDOW))))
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
                        r, tm = combx.comb_run(circ, pin, side, spec.vdd, span, i1[i] * NS, i2[j] * PF,
                                               spec.tstep, spec.tmax, (cell, pin, i, j))
                        delay_jobs.append((cell, a, tmpl, i1, i2, i, j, r,
                                           (lambda w, p=pin, tm=tm: combx.measure_comb(w, p, tm, spec.vdd, th))))
                if wanted(cell, "capacitance"):
                    r, tm = combx.pincap_run(circ, pin, side, spec.vdd, span, CAP_SLEW, CAP_WINDOW,
                                             spec.tstep, spec.tmax, load=spec.constraint_load)
                    delay_jobs.append((cell, "cap", pin, None, None, 0, 0, r,
                                       (lambda w, p=pin, tm=tm: combx.measure_pincap(w, p, tm, spec.vdd,
                                                                                     CAP_WINDOW))))

    # ---- delays, transitions and capacitances: one batch
    acc: dict = {}
    if delay_jobs:
        res = sim.run([j[7] for j in delay_jobs], "delays, transitions, capacitances")
        for job, w in zip(delay_jobs, res):
            cell, a, tmpl, i1, i2, i, j, _r, meas = job
            try:
                m = meas(w)
            except (MeasureError, KeyError, ValueError) as e:
                key = (cell, a.key if a != "cap" else tmpl)
                out.errors.setdefault(key, []).append(f"point [{i},{j}]: {e}")
                continue
            if a == "cap":
                out.caps[(cell, tmpl)] = {"rise_capacitance": m["rise_capacitance"] / PF,
                                          "fall_capacitance": m["fall_capacitance"] / PF}
                continue
            sense = m.pop("timing_sense", None)
            if sense:
                prev = out.senses.setdefault((cell, a.pin, a.related_pin), sense)
                if prev != sense:
                    out.errors.setdefault((cell, a.key), []).append(f"point [{i},{j}]: sense {sense} != {prev}")
            for tname in a.tables:
                k = (cell, a, tmpl, tuple(i1), tuple(i2))
                arr = acc.setdefault(k, {}).setdefault(tname, np.full((len(i1), len(i2)), np.nan))
                arr[i, j] = m[tname] / NS

    # ---- constraints: all bisections together
    if searches:
        run_searches(sim, searches, spec.resolution, spec.max_iterations, "constraints")
        for s, meta in zip(searches, search_meta):
            cell, a, tmpl, i1, i2, i, j, tname = meta
            k = (cell, a, tmpl, tuple(i1), tuple(i2) if i2 else None)
            shape = (len(i1), len(i2)) if i2 else (len(i1),)
            arr = acc.setdefault(k, {}).setdefault(tname, np.full(shape, np.nan))
            if s.error:
                out.errors.setdefault((cell, a.key, tname), []).append(s.error)
                continue
            arr[(i, j) if i2 else (i,)] = s.result / NS
            if s.rail_limited:
                out.rail_limited.setdefault((cell, a.key, tname), []).append((i1[i], s.result / NS))

    for (cell, a, tmpl, i1, i2), tabs in acc.items():
        for tname, arr in tabs.items():
            out.tables[(cell, a.pin, a.related_pin, a.timing_type, a.when, tname)] = (
                a, Table(tmpl, list(i1), arr, list(i2) if i2 else None))
    out.stats = {"seconds": time.time() - t0, "transients": sim.transients, "processes": sim.processes,
                 "cache_hits": sim.cache.hits, "workers": sim.workers, "searches": len(searches),
                 "delay_runs": len(delay_jobs)}
    return out


def build_cells(spec, out: Outcome, leave_out=()) -> list[Cell]:
    """model.Cell objects with every complete table, minus the arcs in leave_out
    ((cell, pin, related, timing_type, when, table) keys)."""
    cells = []
    for cs in spec.cells:
        info = kit_cell_info(spec.kit_liberty, cs.name)
        pins = []
        for kp in info.pins.values():
            p = Pin(kp.name, kp.direction, function=kp.function, clock=kp.clock)
            if kp.direction == "input":
                c = out.caps.get((cs.name, kp.name))
                if c is not None and (cs.name, kp.name, "capacitance") not in leave_out:
                    p.rise_capacitance = c["rise_capacitance"]
                    p.fall_capacitance = c["fall_capacitance"]
                    p.capacitance = 0.5 * (p.rise_capacitance + p.fall_capacitance)
                p.max_transition = spec.max_transition / NS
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
                g = TimingArc(a.related_pin, a.timing_type, timing_sense=sense, when=a.when,
                              sdf_cond=a.when, related_output_pin=a.related_output_pin,
                              violation_delay_degrade_pct=(spec.pushout_fraction * 100
                                                           if a.timing_type in ("setup_rising", "hold_rising",
                                                                                "recovery_rising") else None))
                groups[a.key] = (a.pin, g)
            groups[a.key][1].tables[key[5]] = tab
        for pin_name, g in groups.values():
            p = next(p for p in pins if p.name == pin_name)
            p.timings.append(g)
            if p.direction == "output":
                for t in g.tables.values():
                    if t.index_2 is not None:
                        p.max_capacitance = max(p.max_capacitance or 0, t.index_2[-1])
                p.max_transition = spec.max_transition / NS
        cells.append(Cell(cs.name, info.area, pins, ff=info.ff, cell_footprint=info.cell_footprint,
                          pg_pins=info.pg_pins))
    return cells
