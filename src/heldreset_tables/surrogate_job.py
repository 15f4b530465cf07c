"""The surrogate in the main job: each reference constraint table of the spec's [surrogate] arcs predicted
from at most a quarter of its points (surrogate.TableSurrogate), every sampled point measured by the same
constraint search as the direct table (search.py, seeded with the fit's prediction there), then judged on
every point the fit never saw against the direct table of the same run (surrogate.held_out_gate).

Two methods side by side on the same tables and the same run: the project's (rule "disagreement": a log-slew
coordinate with an offset and a kernel chosen by leave-one-out over the sampled points, the next point where
the scipy fit and the scikit-learn check disagree most or the check is least certain) and the
specification's literal recipe (rule "curvature": plain log-slew, the next point where the fitted curvature
is largest).  Both are judged alike; only the project's method is offered.

Cost: the transients each method's searches needed (a search's distinct decks, search.Search.transients,
counted whether ngspice ran them or the cache held them, so that the count does not depend on what ran
before), against those of the direct table's searches in the same run.

A point whose search fails gives no value: the surrogate of its table is not fitted (no default is put in
its place) and the table is listed with the reason; the other tables go on.
"""
from __future__ import annotations

import sys

from . import surrogate as sg
from .characterize import plan, run_constraints

METHODS = {"surrogate": "disagreement", "baseline": "curvature"}


def table_name(key) -> str:
    cell, pin, rel, ttype, when, tname = key
    w = f" when {when}" if when else ""
    return f"{cell} {rel}->{pin} {ttype}{w} {tname}"


def reference_tables(spec, out) -> list:
    """(key, ArcDef, model.Table in s) of every measured table of the [surrogate] arcs on a reference grid,
    in the Outcome's order."""
    arcs = set((spec.surrogate or {}).get("arcs", ()))
    got = []
    for key, (a, tab) in out.tables.items():
        ref = spec.reference_grids.get(a.arc)
        if a.arc in arcs and ref is not None and tab.template == ref["template"]:
            got.append((key, a, tab))
    return got


def _ukey(key, idx, seed) -> tuple:
    return (tuple(key), tuple(idx), None if seed is None else round(float(seed), 16))


def measure(spec, netlists, sim, requests: list) -> list:
    """Search the requested points: requests [(key, ArcDef, index tuple, seed s or None)].  Returns, per
    request, (value s or None, transients, reason the point failed or None); a clock pulse's value is the
    largest of its searches (loading a 0 and a 1), as in the direct table.  A point asked for twice with the
    same seed (both methods ask for the corners) is searched once; the same point with two seeds is searched
    in two rounds (a round's searches keep one value per point)."""
    from .characterize import SearchJob
    uniq: dict = {}
    for key, a, idx, seed in requests:
        uniq.setdefault(_ukey(key, idx, seed), (key, a, idx, seed))
    points: dict = {}
    for key, a, idx, _ in uniq.values():
        points.setdefault((key[0], a.arc), set()).add((idx[0], idx[1] if len(idx) > 1 else 0))
    only: dict = {}
    for cell, arc in points:
        only.setdefault(cell, []).append(arc)
    _, planned = plan(spec, netlists, only_arcs=only, points={k: sorted(v) for k, v in points.items()})
    by_point: dict = {}
    for j in planned:
        cell, a, _, _, _, i, jj, tname = j.meta
        by_point.setdefault((cell, a.pin, a.related_pin, a.timing_type, a.when, tname, i, jj), []).append(j)
    rounds: list = []                  # [{"pts": {(key, idx)}, "items": [(ukey, [SearchJob])]}]
    for uk, (key, a, idx, seed) in uniq.items():
        found = by_point.get(tuple(key) + (idx[0], idx[1] if len(idx) > 1 else 0))
        if not found:
            raise sg.SurrogateError(f"{table_name(key)}: point {tuple(idx)} is not among the planned searches")
        jobs = [SearchJob(j.meta, j.factory, j.settle, f"{j.label} (surrogate sample)", variant=j.variant, seed=seed)
                for j in found]
        r = next((r for r in rounds if uk[:2] not in r["pts"]), None)
        if r is None:
            r = {"pts": set(), "items": []}
            rounds.append(r)
        r["pts"].add(uk[:2])
        r["items"].append((uk, jobs))
    result: dict = {}
    for r in rounds:
        run_constraints(sim, [j for _, js in r["items"] for j in js], spec.resolution, spec.max_iterations,
                        spec.vdd, label="surrogate samples", method="itp",
                        bracket=(spec.bracket_half_width, spec.widen_factor, spec.widen_times))
        for uk, js in r["items"]:
            n = sum(j.con.search.transients for j in js)
            bad = [j.error for j in js if j.error]
            result[uk] = (None, n, "; ".join(bad)) if bad else (max(j.con.search.result for j in js), n, None)
    return [result[_ukey(key, idx, seed)] for key, _, idx, seed in requests]


def run(spec, netlists, sim, out) -> dict:
    """Every reference table's surrogate (and baseline, with [surrogate] baseline = true), measured in
    lockstep rounds (one request of every live fit per round), judged on its held-out points.  Returns the
    summary's "surrogate" entry."""
    cfg = spec.surrogate
    tables = reference_tables(spec, out)
    direct_cost = out.stats.get("search", {}).get("per_table", {})
    methods = ["surrogate"] + (["baseline"] if cfg["baseline"] else [])
    fits, gens, pending, spent, errors = {}, {}, {}, {}, {}
    for key, a, tab in tables:
        axes = [list(tab.index_1)] + ([list(tab.index_2)] if tab.index_2 is not None else [])
        for m in methods:
            k = (key, m)
            spent[k] = 0
            try:
                fits[k] = sg.TableSurrogate(rule=METHODS[m])
                gens[k] = fits[k].steps(axes)
                pending[k] = next(gens[k])
            except (sg.SurrogateError, StopIteration) as e:
                errors[k] = str(e) or "the fit asked for no point"
                gens.pop(k, None)
    arcs = {key: a for key, a, _ in tables}
    rnd = 0
    while pending:
        rnd += 1
        reqs, owners = [], []
        for k, asked in pending.items():
            for idx, seed in asked:
                reqs.append((k[0], arcs[k[0]], tuple(idx), seed))
                owners.append(k)
        back: dict = {}
        for k, r, (v, n, why) in zip(owners, reqs, measure(spec, netlists, sim, reqs)):
            spent[k] += n
            back.setdefault(k, []).append(v)
            if why and k not in errors:
                errors[k] = f"sample point {r[2]} failed: {why}"
        nxt = {}
        for k, vals in back.items():
            if k in errors:
                continue
            try:
                nxt[k] = gens[k].send(vals)
            except StopIteration:
                pass
            except sg.SurrogateError as e:
                errors[k] = str(e)
        pending = nxt
        print(f"[surrogate] round {rnd}: {len(reqs)} sample searches, {len(pending)} fit(s) still sampling",
              flush=True)
    rows = []
    for key, a, tab in tables:
        row = {"table": table_name(key), "key": list(key), "kind": a.arc, "template": tab.template,
               "shape": list(tab.values.shape), "points": int(tab.values.size),
               "budget": sg.budget(tab.values.shape),
               "direct_transients": direct_cost.get(key), "index_1_s": list(tab.index_1),
               "index_2_s": None if tab.index_2 is None else list(tab.index_2),
               "direct_s": tab.values.tolist()}
        for m in methods:
            k = (key, m)
            r = {"rule": METHODS[m], "transients": spent[k]}
            if k in errors:
                r.update(error=errors[k], met=False)
            else:
                f = fits[k]
                pred = f.predict_grid()
                try:
                    gate = sg.held_out_gate(tab.values, pred, f.sampled_, a.arc, rel=cfg["held_out_rel"],
                                            abs_s=cfg["held_out_abs"], removal_s=cfg["held_out_removal"])
                except sg.SurrogateError as e:
                    r.update(error=f"held-out gate cannot run: {e}", met=False)
                else:
                    r.update(gate)
                r.update(sampled=[list(x) for x in f.sampled_], sampled_values_s=list(map(float, f.values_)),
                         offset_s=f.offset_, kernel=f.kernel_, predicted_s=pred.tolist(),
                         max_disagreement_s=f.check_.get("max_disagreement_s"),
                         disagreement_at=list(f.check_.get("at") or []),
                         disagreement_s=f.check_["disagreement"].tolist(),
                         history=f.history_)
            dc = row["direct_transients"]
            r["ratio"] = (spent[k] / dc) if dc else None
            row[m] = r
        row["offered"] = bool(row["surrogate"].get("met"))
        rows.append(row)
    return {"tables": rows, "methods": {m: METHODS[m] for m in methods},
            "bounds": {"held_out_rel": cfg["held_out_rel"], "held_out_abs_s": cfg["held_out_abs"],
                       "held_out_removal_s": cfg["held_out_removal"]},
            "rounds": rnd}


def replay(row: dict, bounds: dict, method: str = "surrogate") -> tuple:
    """Fit one method of a summary's table again from the values its searches gave (row[method]
    sampled_values_s), without ngspice: the fit must ask for the same points in the same order (the rule and
    the leave-one-out choice see only the sampled values), and its held-out gate is judged afresh against the
    row's direct table under the summary's bounds.  Returns (TableSurrogate, gate dict); raises SurrogateError where the fit asks for
    another point than the one recorded."""
    import numpy as np
    r = row[method]
    order = [tuple(p) for p in r["sampled"]]
    vals = dict(zip(order, r["sampled_values_s"]))
    asked: list = []

    def measure(req):
        out = []
        for idx, _ in req:
            idx = tuple(int(v) for v in idx)
            k = len(asked)
            if k >= len(order) or order[k] != idx:
                raise sg.SurrogateError(f"{row['table']} ({method}): the fit asks for {idx} where the run "
                                        f"sampled {order[k] if k < len(order) else 'nothing more'}")
            asked.append(idx)
            out.append(vals[idx])
        return out

    axes = [row["index_1_s"]] + ([row["index_2_s"]] if row.get("index_2_s") else [])
    f = sg.TableSurrogate(rule=r["rule"]).fit(axes, measure)
    if asked != order:
        raise sg.SurrogateError(f"{row['table']} ({method}): the fit sampled {len(asked)} points, the run "
                                f"{len(order)}")
    direct = np.asarray(row["direct_s"], dtype=float)
    return f, sg.held_out_gate(direct, f.predict_grid(), f.sampled_, row["kind"], rel=bounds["held_out_rel"],
                               abs_s=bounds["held_out_abs_s"], removal_s=bounds["held_out_removal_s"])


DEFAULT_SUMMARY = "reports/tt_025C_1v80_dense.json"
_FITS: dict = {}            # predict's replayed fits, by the summary row and bounds they came from


def predict(summary: dict, table: str, at: list) -> float:
    """The offered surrogate of one table of a run summary at a point (slews in s, one per index): the fit
    replayed from the values its searches gave (replay), so that what is offered is the fit the gate judged.
    Refuses (SurrogateError) a table the summary does not hold, a table whose surrogate is not offered (its
    held-out gate missed or could not run), and a point outside the table's grid (OutOfGrid, naming the axis
    and the value): the surrogate never extrapolates."""
    import numpy as np
    sur = summary.get("surrogate")
    if not sur or not sur.get("tables"):
        raise sg.SurrogateError(f"run {summary.get('run')}: the summary has no surrogate")
    rows = {r["table"]: r for r in sur["tables"]}
    if table not in rows:
        raise sg.SurrogateError(f"no table {table!r} in run {summary.get('run')}; the tables are: "
                                + "; ".join(rows))
    row = rows[table]
    if not row.get("offered"):
        r = row["surrogate"]
        why = r.get("error") or (f"its worst held-out error is {r['worst_abs_s'] * 1e12:.2f} ps at "
                                 f"{tuple(r['worst_index'])}, over the limit {r['worst_limit_s'] * 1e12:.2f} ps")
        raise sg.SurrogateError(f"{table}: not offered as a surrogate ({why}); use its direct table")
    import json
    memo = json.dumps([row, sur["bounds"]], sort_keys=True, default=str)     # the same row and bounds: one replay
    if memo not in _FITS:
        _FITS[memo] = replay(row, sur["bounds"])
    f, gate = _FITS[memo]
    if not gate["met"]:
        raise sg.SurrogateError(f"{table}: the replayed fit misses its held-out gate; not offered")
    return float(f.predict(np.array([at], dtype=float))[0])


def main_predict(table: str, at: str, summary_path) -> int:
    """`surrogate TABLE --at X[,Y]`: print the offered surrogate's value in ns."""
    import json
    from pathlib import Path
    from .units import UnitError, parse_quantity
    try:
        xs = [parse_quantity(t.strip(), "s", f"--at[{k}]") for k, t in enumerate(at.split(","))]
    except UnitError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    p = Path(summary_path)
    try:
        s = json.loads(p.read_text())
    except (OSError, json.JSONDecodeError) as e:
        print(f"error: {p}: cannot read the run summary: {e}", file=sys.stderr)
        return 2
    try:
        v = predict(s, table, xs)
    except sg.SurrogateError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"{v * 1e9:.6f} ns  ({table} at {', '.join(f'{x * 1e9:g} ns' for x in xs)}; surrogate of run {s['run']})")
    return 0
