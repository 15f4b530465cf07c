"""How much the answers move with the choices the experiments make (the report's section of that name).

Each choice is argued in flop.py and in the report; here each is measured both ways at one grid point, with
plain bisection for the constraints (the same resolution), and the report shows the two values side by side.
The library always takes the first (the written choice).

- The clock level under an asynchronous pulse width: its inactive level (written) or its active level.
- The other output's load in a delay run of a two-output flop: the constraint-run load (written) or the
  largest load of that output's own index.
- D during the non_seq runs: low (written) or high.
"""
from __future__ import annotations

from . import flop
from .bisect import run_searches
from .characterize import Job, flop_context, grid_of, run_jobs, thresholds
from .kit import read_header


def _pt(x: float) -> str:
    return f"{x * 1e9:g} ns"


def run(spec, netlists: dict, sim) -> list[dict]:
    """Rows {choice, item, written_s, other_s, error}: each choice at one point of each flop that has it."""
    header = read_header(spec.kit_liberty)
    th = thresholds(header)
    span = 1.0 / (th["slew_upper"] - th["slew_lower"])
    checks, jobs = [], []           # checks: (choice, point, "search" or "delay", [written, other])
    for cs in spec.cells:
        if cs.kind != "flop":
            continue
        info, cx, _ = flop_context(spec, cs.name, netlists[cs.name], th, span)
        r = cx.roles
        for a in flop.arcdefs(info, r):
            if a.arc == "min_pulse_width" and a.pin != r.clock and "min_pulse_width" in cs.arcs:
                _, i1, _ = grid_of(spec, cs.name, a)
                item = f"{cs.name} min_pulse_width {a.pin} fall_constraint at {_pt(i1[0])}"
                pair = [flop.mpw_search(cx, a.pin, "fall_constraint", i1[0], f"{item} ({how})", spec.rail_fraction,
                                        clock_active=act).search for how, act in (("written", False), ("other", True))]
                checks.append(("clock level under an asynchronous pulse: inactive (written) / active", item,
                               "search", pair))
            if a.arc == "non_seq_setup" and a.arc in cs.arcs:
                _, i1, i2 = grid_of(spec, cs.name, a)
                item = f"{cs.name} non_seq_setup {a.pin}/{a.related_pin} at ({_pt(i1[1])}, {_pt(i2[1])})"
                pair = [flop.non_seq_search(cx, "non_seq_setup", a.pin, a.related_pin, i1[1], i2[1],
                                            f"{item} ({how})", spec.criteria["non_seq"], d_high=dh).search
                        for how, dh in (("written", False), ("other", True))]
                checks.append(("D during non_seq runs: low (written) / high", item, "search", pair))
            if a.arc == "clock_to_q" and len(r.outputs) > 1 and "clock_to_q" in cs.arcs:
                _, i1, i2 = grid_of(spec, cs.name, a)
                other = next(o for o, _ in r.outputs if o != a.pin)
                oa = next(b for b in flop.arcdefs(info, r) if b.arc == "clock_to_q" and b.pin == other)
                big = grid_of(spec, cs.name, oa)[2][-1]
                i, j = 3, 3
                item = (f"{cs.name} clock_to_q {a.related_pin}->{a.pin} cell_rise at ({_pt(i1[i])}, "
                        f"{i2[j] * 1e12:g} pF)")
                pair = []
                for how, load in (("written", spec.constraint_load), ("other", big)):
                    def make(st, a=a, load=load, x1=i1[i], x2=i2[j], cx=cx):
                        return flop.clk_to_q_run(cx, a.pin, x1, x2, st, ("choice", a.pin, load), other_load=load)
                    jobs.append(Job((cs.name, a, None, i1, i2, i, j), make,
                                    (lambda w, tm, cx=cx: flop.measure_clk_to_q(cx, w, tm)),
                                    flop.settle_guess(i2[j]), f"{item} ({how})"))
                    pair.append(len(jobs) - 1)
                checks.append((f"load on the other output ({other}) in delay runs: "
                               f"{spec.constraint_load * 1e12:g} pF (written) / {big * 1e12:g} pF, its index's "
                               "largest", item, "delay", pair))
    searches = [s for _, _, how, pair in checks if how == "search" for s in pair]
    if searches:
        run_searches(sim, searches, spec.resolution, spec.max_iterations, "choices")
    jres = run_jobs(sim, jobs, "choices") if jobs else []
    rows = []
    for choice, item, how, pair in checks:
        if how == "delay":
            vals = [jres[k] for k in pair]
            errs = [v for v in vals if isinstance(v, str)]
            got = [None if isinstance(v, str) else v["cell_rise"] for v in vals]
        else:
            errs = [s.error for s in pair if s.error]
            got = [None if s.error else s.result for s in pair]
        rows.append({"choice": choice, "item": item, "written_s": got[0], "other_s": got[1],
                     "error": "; ".join(errs) or None})
    return rows
