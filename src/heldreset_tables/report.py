"""The run report: reports/<corner>.md, its summary reports/<corner>.json and one histogram per
arc class of the error against the kit (reports/<corner>/kit_error_<class>.png).

The report also carries three studies, each from its own committed summary and naming its own run:
the stress-parameter table (from this run's extracted netlists), the driver and model-set experiment
(reports/<corner>_driver.json, `python -m heldreset_tables driver`) and the criterion study
(reports/<corner>_criterion_study.json, `python -m heldreset_tables study`).  A study whose summary is
not there is reported as not run."""
from __future__ import annotations

import json
from pathlib import Path

from . import kitgate

ROOT = Path(__file__).resolve().parent.parent.parent
TIME_CLASSES = ("delay", "transition", "setup", "hold", "recovery", "removal", "pulse width", "clear", "preset",
                "non_seq setup", "non_seq hold")


def _pct(x):
    return "n/a" if x is None else f"{100 * x:.1f} %"


def _diff(x, cls):
    """A median difference ours - kit in the class's natural unit (ps for times, fF for capacitances)."""
    if x is None:
        return "n/a"
    return f"{x * 1e15:+.2f} fF" if cls == "capacitance" else f"{x * 1e12:+.1f} ps"


def direction_sentence(up: float, down: float, n_up: int, n_down: int, run: str) -> str:
    """Where the output rises against where it falls: the signed median (ours - kit) / |kit| of each, and
    which side is the slower one relative to the kit, computed from the two numbers."""
    head = (f"Direction (run {run}): where the output rises (cell_rise, rise_transition; {n_up} points) our "
            f"values differ from the kit's by a signed median of {up * 100:+.1f} %; where it falls ({n_down} "
            f"points), by {down * 100:+.1f} %.")
    if up > down:
        return head + " Relative to the kit, the pull-up side is the slower one in these simulations."
    if down > up:
        return head + " Relative to the kit, the pull-down side is the slower one in these simulations."
    return head + " Neither side is slower relative to the kit."


def constraint_figure(lib, kit_lib, cell, folder: Path, run: str) -> Path | None:
    """Every two-index constraint table of one flop (setup, hold, recovery, removal, non_seq) against the
    kit's values: one panel per table, x the constrained pin's slew, one line per related pin's slew (ours
    solid, the kit's dashed), in ns."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from .kit import TableNotFound, kit_cell_info, kit_table_si, read_written_table_si

    got = []
    for p in kit_cell_info(lib, cell).pins.values():
        for t in p.timings:
            if not t.timing_type.startswith(("setup_", "hold_", "recovery_", "removal_", "non_seq_")):
                continue
            for tname in t.tables:
                try:
                    ours = read_written_table_si(lib, cell, p.name, t.related_pin, t.timing_type, tname)
                    kit = kit_table_si(kit_lib, cell, p.name, t.related_pin, t.timing_type, tname)
                except (KeyError, TableNotFound):
                    continue
                if ours.index_2 is not None:
                    got.append((p.name, t.related_pin, t.timing_type, tname, ours, kit))
    if not got:
        return None
    cols = 3
    rows = -(-len(got) // cols)
    fig, axes = plt.subplots(rows, cols, figsize=(11, 3 * rows), dpi=90, squeeze=False)
    for ax in axes.flat[len(got):]:
        ax.set_visible(False)
    for ax, (pin, rel, ttype, tname, ours, kit) in zip(axes.flat, got):
        drawn = set()
        for i, s1 in enumerate(ours.index_1):
            line, = ax.plot([x * 1e9 for x in ours.index_2], ours.values[i] * 1e9, "-o", ms=3,
                            label=f"{s1 * 1e9:g} ns")
            k = next((k for k, x in enumerate(kit.index_1) if abs(x - s1) <= 1e-9 * abs(x)), None)
            if k is not None:
                drawn.add(k)
                ax.plot([x * 1e9 for x in kit.index_2], kit.values[k] * 1e9, "--", color=line.get_color())
        for k, s1 in enumerate(kit.index_1):        # a kit slew that is not one of ours (a reference grid)
            if k not in drawn:
                ax.plot([x * 1e9 for x in kit.index_2], kit.values[k] * 1e9, ":", color="0.3",
                        label=f"kit at {s1 * 1e9:g} ns")
        ax.set_title(f"{pin} {ttype} {tname.split('_')[0]} (against {rel})", fontsize=9)
        ax.set_xlabel(f"{pin} slew [ns]", fontsize=8)
        ax.set_ylabel("ns", fontsize=8)
        ax.grid(alpha=0.3)
    axes.flat[0].legend(fontsize=7, title="related pin's slew\n(ours solid, kit dashed)", title_fontsize=7)
    fig.suptitle(f"{cell}: constraints against the kit's values ({run})", fontsize=10)
    fig.tight_layout()
    folder.mkdir(parents=True, exist_ok=True)
    p = folder / f"constraints_vs_kit_{cell.split('__')[-1]}.png"
    fig.savefig(p)
    plt.close(fig)
    return p


def surrogate_figure(sur: dict, folder: Path, run: str) -> Path | None:
    """One panel per reference table and method: |surrogate - direct| over the held-out limit at every grid
    point (1 is the limit), the sampled points marked; a table whose fit did not run is left blank."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    tabs = sur.get("tables") or []
    methods = list(sur.get("methods", {}))
    if not tabs or not methods:
        return None
    b = sur["bounds"]
    fig, axes = plt.subplots(len(tabs), len(methods), figsize=(4.2 * len(methods), 2.9 * len(tabs)), dpi=80,
                             squeeze=False)
    for row, t in zip(axes, tabs):
        d = np.atleast_2d(np.asarray(t["direct_s"], dtype=float).T).T
        lim = (np.full(d.shape, b["held_out_removal_s"]) if t["kind"] == "removal"
               else np.maximum(b["held_out_rel"] * np.abs(d), b["held_out_abs_s"]))
        for ax, m in zip(row, methods):
            r = t.get(m) or {}
            short = t["table"].split("__", 1)[-1]
            ax.set_title(f"{m}: {short}", fontsize=7)
            if "predicted_s" not in r:
                ax.text(0.5, 0.5, r.get("error", "not fitted")[:80], ha="center", va="center", fontsize=6, wrap=True)
                ax.set_axis_off()
                continue
            ratio = np.abs(np.atleast_2d(np.asarray(r["predicted_s"], dtype=float).T).T - d) / lim
            im = ax.imshow(ratio.T, origin="lower", cmap="viridis", vmin=0, vmax=max(1.0, float(ratio.max())),
                           aspect="auto")
            for p in r["sampled"]:
                ax.plot(p[0], p[1] if len(p) > 1 else 0, "r+", ms=7)
            ax.set_xlabel("index_1 point", fontsize=7)
            ax.set_ylabel("index_2 point" if d.shape[1] > 1 else "", fontsize=7)
            ax.tick_params(labelsize=6)
            fig.colorbar(im, ax=ax, fraction=0.05).ax.tick_params(labelsize=6)
    fig.suptitle(f"|surrogate - direct| / held-out limit at each grid point, sampled points +\n({run})", fontsize=9)
    fig.tight_layout(rect=(0, 0, 1, 1 - 0.5 / (2.9 * len(tabs))))
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "surrogate_held_out.png"
    fig.savefig(out, metadata={"Software": None})
    plt.close(fig)
    return out


def surrogate_lines(summary: dict, figures: Path, fig_dir: str) -> list[str]:
    """The surrogate beside the specification's literal recipe, per reference table, with its cost."""
    sur = summary.get("surrogate")
    if not sur:
        return []
    run = summary["run"]
    b = sur["bounds"]
    lines = [f"## Surrogate: whole tables from at most a quarter of their points (run {run})", "",
             "Each reference table is predicted from at most a quarter of its points: the corners, then one point at "
             "a time.  The project's method (`surrogate`): a scipy RBF fit in log(slew + c), the offset c and the "
             "kernel chosen by leave-one-out over the sampled points alone; a scikit-learn Gaussian process fitted "
             "on the same points is the check, and the next point goes where the two disagree most or the process "
             "is least certain.  The specification's literal recipe (`baseline`): plain log(slew), the next point "
             "where the fitted curvature is largest.  Every sampled point is measured by the same constraint search "
             "as the direct table: the corners from the experiment's wide bracket, every later point from a "
             "bracket around the fit's prediction there.",
             "",
             f"Held-out gate (the specification's bounds): on every point the fit never saw, |surrogate - direct| at "
             f"most max({b['held_out_rel'] * 100:g} % of |direct|, {b['held_out_abs_s'] * 1e12:g} ps); removal at most "
             f"{b['held_out_removal_s'] * 1e12:g} ps.  Transients: those of each method's searches (a search's "
             "distinct decks, whether ngspice ran them or the cache held them) against the direct table's in this "
             "run.  A table whose surrogate misses keeps its direct values, is not offered, and is on UNMET.md.", "",
             "| table | points (sampled) | surrogate: worst held-out | met | baseline: worst held-out | met | "
             "transients surrogate / direct (ratio) | baseline transients | c, kernel | largest scipy-GP disagreement |",
             "|---|---|---|---|---|---|---|---|---|---|"]

    def worst(r):
        if not r:
            return "not run"
        if r.get("error"):
            return f"cannot run: {r['error']}"
        return (f"{r['worst_abs_s'] * 1e12:.2f} ps ({r['worst_rel'] * 100:.1f} %) at {tuple(r['worst_index'])}, "
                f"limit {r['worst_limit_s'] * 1e12:.2f} ps")

    for t in sur["tables"]:
        s_, bl = t.get("surrogate") or {}, t.get("baseline")
        ratio = f"{s_['ratio']:.2f}" if s_.get("ratio") is not None else "n/a"
        dis = (f"{s_['max_disagreement_s'] * 1e12:.2f} ps at {tuple(s_.get('disagreement_at') or ())}"
               if s_.get("max_disagreement_s") is not None else "n/a")
        kern = (f"{s_['offset_s'] * 1e9:g} ns, {s_['kernel']}" if s_.get("kernel") else "n/a")
        lines.append(f"| {t['table']} | {t['points']} ({len(s_.get('sampled') or [])}) | {worst(s_)} | "
                     f"{'yes' if s_.get('met') else 'no'} | {worst(bl) if bl is not None else 'not run'} | "
                     f"{'yes' if (bl or {}).get('met') else 'no'} | {s_.get('transients')} / "
                     f"{t.get('direct_transients')} ({ratio}) | {(bl or {}).get('transients', 'n/a')} | {kern} | {dis} |")
    lines.append("")
    f = surrogate_figure(sur, figures, run)
    if f is not None:
        lines += [f"Held-out errors over the limit, per point: [{f.stem}]({fig_dir}/{f.name})", ""]
    return lines


class NonSeqPartnerError(ValueError):
    """A non_seq table of the library without its partner (the other kind, the two pins swapped) where the
    spec asks the cell for both kinds and the run's misses do not say the partner was not measured."""


def non_seq_lines(lib, spec, run: str, misses=()) -> list[str]:
    """non_seq_setup of a pin against the other and non_seq_hold of the other against it describe one event
    with the axes swapped: the largest difference between each table and its partner transposed.  A table
    whose partner is not in the library gets a line saying why it is not compared: the spec does not ask the
    cell for the partner's kind, or the run's misses (the summary's, {"item", "reason"}) list the partner as
    not measured.  Any other table without its partner is a NonSeqPartnerError naming both."""
    import numpy as np

    from .kit import kit_cell_info, read_written_table_si
    unmeasured = [m["item"] for m in misses if str(m.get("reason", "")).startswith("not measured")]
    out = []
    for c in spec.cells:
        if c.kind != "flop":
            continue
        groups = {(p.name, t.related_pin, t.timing_type) for p in kit_cell_info(lib, c.name).pins.values()
                  for t in p.timings if t.timing_type.startswith("non_seq_")}
        for pin, rel, ttype in sorted(groups):
            kind, other = (("non_seq_setup", "non_seq_hold") if ttype.startswith("non_seq_setup_")
                           else ("non_seq_hold", "non_seq_setup"))
            partner = (rel, pin, ttype.replace(kind, other))
            if partner not in groups:
                table = f"{c.name} {rel}->{pin} {ttype} rise_constraint"
                want = f"{c.name} {pin}->{rel} {partner[2]}"
                if other not in c.arcs:
                    out.append(f"- {c.name}: {ttype} of {pin} against {rel}: not compared, the spec does not ask "
                               f"this cell for {other}.")
                elif any(m.startswith(want + " ") for m in unmeasured):
                    out.append(f"- {c.name}: {ttype} of {pin} against {rel}: not compared, its partner {partner[2]} "
                               f"of {rel} against {pin} was not measured (left out of the library).")
                else:
                    raise NonSeqPartnerError(f"{lib}: {table} has no partner {want} rise_constraint in the library, "
                                             f"and the spec asks {c.name} for {other}")
                continue
            if kind != "non_seq_setup":
                continue
            a = read_written_table_si(lib, c.name, pin, rel, ttype, "rise_constraint").values
            b = read_written_table_si(lib, c.name, *partner, "rise_constraint").values
            d = float(np.max(np.abs(a - b.T)))
            out.append(f"- {c.name}: {ttype} of {pin} against {rel} and {partner[2]} of {rel} against {pin}, "
                       f"transposed: largest difference {d * 1e12:.3f} ps.")
    if not out:
        return []
    return ([f"Non-sequential tables against their partners (run {run}; one event, two tables, each from its "
             "own searches):", ""] + out + [""])


def choice_lines(summary) -> list[str]:
    """The report's section on the experiments' choices: each measured both ways at one point."""
    rows = summary.get("choices")
    if rows is None:
        raise ValueError("summary has no choices: the run did not measure how much the answers move with them")
    lines = ["## How much the answers move with the choices", "",
             f"Each choice measured both ways at one point (run {summary['run']}; constraints by plain bisection "
             "to the same resolution). The library takes the written one.", "",
             "| choice | point | written | other | other - written |", "|---|---|---|---|---|"]
    for r in rows:
        w, o = r["written_s"], r["other_s"]
        if r["error"] or w is None or o is None:
            lines.append(f"| {r['choice']} | {r['item']} | {_ps(w)} | {_ps(o)} | failed: {r['error']} |")
        else:
            lines.append(f"| {r['choice']} | {r['item']} | {_ps(w)} | {_ps(o)} | {(o - w) * 1e12:+.1f} ps |")
    if not rows:
        lines.append("| (no cell of this run has a choice to check) | | | | |")
    return lines + [""]


def _ps(x) -> str:
    return "none" if x is None else f"{x * 1e12:.1f} ps"


def _criteria_lines(spec, summary) -> list[str]:
    c = spec.criteria
    edge = {k: c[k] for k in ("setup", "hold", "recovery")}
    lines = ["## Criteria, and why", ""]
    for k, v in edge.items():
        what = (f"{_pct(spec.pushout_fraction)} clock-to-Q pushout against the clock-to-Q with the {k} edge far "
                "away (1 ns and the ramps from the clock edge: the passing end of the point's wide bracket, the same "
                "run for both searches)" if v == "pushout"
                else "pass-fail: Q makes its edge and ends within 10 % of VDD of its rail")
        lines.append(f"- {k.capitalize()}: {what}.")
    if "pushout" in edge.values():
        lines.append(f"  Reason (from the spec): {spec.pushout_reason}")
    if c["removal"] == "glitch":
        lines += [f"- Removal: glitch: the clock edge may move Q at most {_pct(spec.glitch_fraction)} of VDD off "
                  "the rail the clear or preset holds it at (ground, or VDD for a preset), over the whole run.",
                  f"  Reason (from the spec): {spec.glitch_reason}"]
    else:
        lines.append("- Removal: pass-fail: Q ends within 10 % of VDD of the rail the clear or preset holds it at.")
    ns = c.get("non_seq")
    if ns:
        lines += ["- Non-sequential setup and hold (non_seq_setup_rising, non_seq_hold_rising) between the clear and "
                  "the preset of a flop that has both: both asserted from time 0 (the flop then holds "
                  "clear_preset_var1), the clock at its inactive level and D low; the constrained pin is released "
                  "tau before (setup) or after (hold) the related pin's release.  Setup passes when the flop ends "
                  "in the state the related pin alone leaves (the later release wins), hold when it ends in the "
                  "constrained pin's state; the value is the smallest passing tau.  So non_seq_setup of RESET_B "
                  "against SET_B and non_seq_hold of SET_B against RESET_B are one event (RESET_B released before "
                  "SET_B, the flop ends set) with the axes swapped; each table comes from its own searches, and "
                  "the report compares them below.  "
                  + (f"Criterion glitch: where that state is the one Q held with both asserted, Q may move at most "
                     f"{_pct(spec.glitch_fraction)} of VDD off its rail over the whole run (the reason given for "
                     "removal); where Q must move, it must end within 10 % of VDD of its new rail."
                     if ns == "glitch" else "Criterion pass-fail: Q ends within 10 % of VDD of the rail of that state.")]
    lines += [f"- Constraint runs load Q with {spec.constraint_load * 1e12:.4g} pF. Reason (from the spec): "
              f"{spec.constraint_load_reason}",
              f"- Minimum pulse width: pass-fail (Q ends at the intended rail). The search brackets from "
              f"slew / {spec.rail_fraction:g}, the narrowest pulse that reaches both rails; where that pulse "
              "already passes, it is the value written (rail-limited points, listed below and not judged "
              "against the kit). A clock pulse must be wide enough whatever D is: each point is searched loading "
              "a 0 and loading a 1, and the larger width is written. An asynchronous pulse is given with the "
              "clock at its inactive level (low for a rising-edge clock, high for CLK_N) and every other "
              "asynchronous pin released, and the arc says so with `when` (dfrtp_1 `\"!CLK\"`, dfrtn_1 "
              "`\"CLK_N\"`, dfbbp_1 `\"!CLK&SET_B\"` and `\"!CLK&RESET_B\"`).",
              "- Experiments follow from each cell's function in the kit Liberty (its ff group and pins: the "
              "clock's active edge, the pins that clear and preset it and their levels, the output that follows "
              "IQ and the one that follows IQ_N), one procedure per timing type (src/heldreset_tables/flop.py). "
              "Constraint runs judge Q (the output that follows IQ); delay runs sweep the measured output's load "
              "and load the other output, if any, with the constraint-run load.",
              "- `violation_delay_degrade_pct` is written only on the arcs judged by pushout, equal to the "
              "fraction used.",
              "- Settle times are measured: each run checks that the output stayed within 1 % of VDD of its rail "
              "for 100 ps before each measured edge and at the end (constraint searches: at the passing end "
              "of the bracket); a run that did not settle is made again with its settle time doubled, at most "
              "three times, and then its point fails.", ""]
    return lines


def _class_table(title, rows, with_cell=False, missed="missed: left out") -> list[str]:
    head = "| cell | class |" if with_cell else "| class |"
    lines = [title, "", head + " judged points | rail-limited (not judged) | median | max | median ours - kit "
             "| median abs(ours - kit) | bound | verdict |", "|---" * (10 if with_cell else 9) + "|"]
    for r in rows:
        cell = f"{r['cell']} | " if with_cell else ""
        lines.append(f"| {cell}{r['cls']} | {r['points']} | {r['rail_limited']} | {_pct(r['median_rel_err'])} | "
                     f"{_pct(r['max_rel_err'])} | {_diff(r['median_diff'], r['cls'])} | "
                     f"{_diff(r.get('median_abs_diff'), r['cls']).lstrip('+')} | {_pct(r['bound'])} | "
                     f"{'met' if r['met'] else missed} |")
    return lines + [""]


def stress_lines(summary, spec=None) -> list[str]:
    rows = list(summary.get("stress") or [])
    run = summary["run"]
    extra = ""
    if spec is not None and rows:
        p = Path(spec.reports) / f"{spec.corner}_driver.json"
        if p.is_file():
            d = json.loads(p.read_text())
            have = {r["cell"] for r in rows}
            more = [r for r in d.get("stress", []) if r["cell"] not in have]
            if more:
                rows += more
                extra = (f" The rows of {', '.join(sorted({r['cell'] for r in more}))} come from the driver "
                         f"experiment's extraction (run {d['run']}).")
    if not summary.get("stress_parameters"):
        return ["## Stress parameters from the layout", "",
                f"Not written in run {run}: the spec sets layout.stress_parameters = false.", ""]
    if not rows:
        return ["## Stress parameters from the layout", "", f"No device table in run {run}.", ""]
    lines = ["## Stress parameters from the layout", "",
             f"Every extracted MOSFET of run {run} with its sa, sb, sd (um) computed from its own diffusion "
             "geometry, beside the kit CDL's values for the device it corresponds to (the CDL gives schematic "
             f"defaults). W, L in um.{extra}", "",
             "| cell | device | model | W | L | sa | sb | sd | nf | CDL device | CDL sa | CDL sb | CDL sd |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]

    def f(x):
        return "-" if x is None else f"{x:.4g}"
    for r in rows:
        lines.append(f"| {r['cell']} | {r['device']} | {r['model']} | {f(r['w'])} | {f(r['l'])} | {f(r['sa'])} | "
                     f"{f(r['sb'])} | {f(r['sd'])} | {r.get('nf') or 1} | {r.get('cdl_device') or r.get('pairing') or 'not paired'} | "
                     f"{f(r.get('cdl_sa'))} | {f(r.get('cdl_sb'))} | {f(r.get('cdl_sd'))} |")
    return lines + [""]


def driver_lines(spec, summary) -> list[str]:
    p = Path(spec.reports) / f"{spec.corner}_driver.json"
    lines = ["## Driver experiment and model sets", ""]
    if not p.is_file():
        return lines + [f"Not run for this report: {p.name} is not there (`python -m heldreset_tables driver`).",
                        ""]
    d = json.loads(p.read_text())
    lines += [f"From `{_shown(p)}` (run {d['run']}). {d['what']}", "",
              "| cell | netlist | models | table | slew | load | ours | kit | ours - kit |",
              "|---|---|---|---|---|---|---|---|---|"]
    for r in d["rows"]:
        lines.append(f"| {r['cell']} | {r['netlist']} | {r['models']} | {r['table']} | {r['slew_s'] * 1e9:g} ns | "
                     f"{r['load_F'] * 1e12:g} pF | {r['ours_s'] * 1e12:.1f} ps | {r['kit_s'] * 1e12:.1f} ps | "
                     f"{(r['ours_s'] - r['kit_s']) / abs(r['kit_s']) * 100:+.1f} % |")
    lines.append("")
    before = Path(spec.reports) / f"{spec.corner}_nostress.json"
    if before.is_file():
        b = json.loads(before.read_text())
        lines += [f"Per-class kit medians before (run {b['run']}, the same code with "
                  f"layout.stress_parameters = false) and after (run {summary['run']}, this report's run) the "
                  "stress parameters:", "",
                  "| class | before: median | before: median ours - kit | after: median | after: median ours - kit |",
                  "|---|---|---|---|---|"]
        for cls, a in summary["measured_classes"].items():
            bb = b["measured_classes"].get(cls)
            if bb is None:
                continue
            lines.append(f"| {cls} | {_pct(bb['median_rel_err'])} | {_diff(bb['median_diff'], cls)} | "
                         f"{_pct(a['median_rel_err'])} | {_diff(a['median_diff'], cls)} |")
        lines.append("")
    else:
        lines += [f"Per-class medians before the stress parameters: not run ({before.name} is not there).", ""]
    return lines


def study_lines(spec, summary) -> list[str]:
    p = Path(spec.reports) / f"{spec.corner}_criterion_study.json"
    lines = ["## Criterion study", ""]
    if not p.is_file():
        return lines + [f"Not run for this report: {p.name} is not there (`python -m heldreset_tables study`).", ""]
    d = json.loads(p.read_text())
    classes = d["classes"]
    lines += [f"From `{_shown(p)}` (run {d['run']}). {d['what']}", "",
              "| criterion | load | " + " | ".join(f"{c}: median | {c}: median ours - kit" for c in classes)
              + " | library |", "|---|---|" + "---|---|" * len(classes) + "---|"]
    for r in d["rows"]:
        cells = []
        for c in classes:
            v = r["classes"].get(c)
            if v is None or not v["points"]:
                cells += ["n/a", "n/a"]
            else:
                failed = f" ({v['failed']} failed)" if v.get("failed") else ""
                cells += [f"{_pct(v['median_rel_err'])}{failed}", _diff(v["median_diff"], c)]
        lines.append(f"| {r['criterion']} | {r['load_name']} ({r['load_F'] * 1e12:.4g} pF) | " + " | ".join(cells)
                     + f" | {'used' if r.get('library') else ''} |")
    lines += ["", "The library uses the row marked used: the spec's criteria and load, chosen for the physical "
              "reasons above; no row is chosen by how well it matches the kit.", ""]
    return lines


def _shown(path: Path) -> str:
    """A path as the report shows it: from the project folder when inside it."""
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def _search_name(summary) -> str:
    st = summary.get("search") or {}
    return {"itp": "the interpolating search (search.py)", "bisection": "plain bisection (bisect.py)"}.get(
        st.get("method"), str(st.get("method")))


# The issue's figures for the search and the model loads, named here so that the report and UNMET.md
# say the same: transients per constraint point on average, and the share of ngspice time spent
# loading models.
TARGET_TRANSIENTS_PER_POINT = 6.0
TARGET_MODEL_LOAD_SHARE = 0.05


def cost_lines(summary) -> list[str]:
    """Wall time, cores, ngspice time and the share of it spent loading models."""
    ml = summary.get("model_load") or {}
    run = summary["run"]
    out = [f"## Cost (run {run})", ""]
    if ml.get("share") is None:
        out += ["- ngspice time was not measured in this run (no kept ngspice session: every transient came "
                "from the cache, or the Dask backend ran one process per chunk).", ""]
        return out
    met = "meets" if ml["share"] <= TARGET_MODEL_LOAD_SHARE else "misses"
    out += [f"- Wall time {summary['wall_seconds']} s on {summary['cores']} cores, {summary['workers']} ngspice "
            f"workers, backend {summary.get('backend', 'local')}.",
            f"- ngspice time in {ml['sessions']} kept ngspice sessions (each loads the models once and runs its "
            f"transients one after another), in CPU seconds of the ngspice processes: {ml['load_seconds']:.0f} s "
            f"loading models, {ml['run_seconds']:.0f} s running transients; the models' share is "
            f"{ml['share'] * 100:.1f} %, which {met} the target of at most {TARGET_MODEL_LOAD_SHARE * 100:.0f} %.",
            "- Measured as: each process's user and system CPU time (/proc) when `source deck` had ended (load) "
            "and after its last run; a run whose waveforms came from the cache costs nothing here.  Wall-clock "
            f"sums beside it: {ml.get('wall_load_seconds', 0):.0f} s from starting each process to its load "
            f"marker, {ml.get('wall_run_seconds', 0):.0f} s from sending each run to its end marker (a load "
            "that shares the cores with running transients takes longer by the clock than by CPU time).", ""]
    return out


def search_lines(spec, summary) -> list[str]:
    """Transients per constraint point per class for the spec's search and, when the run compared them,
    plain bisection beside it on every point, with the largest difference."""
    st = summary.get("search")
    if not st:
        return []
    run = summary["run"]
    b = st["bracket"]
    out = [f"## Constraint search (run {run})", "",
           f"Method `{st['method']}`"
           + (f": brackets from the neighbouring points, half width {b['half_width_s'] * 1e12:g} ps, widened by "
              f"{b['widen_factor']:g} at most {b['widen_times']} times" if st["method"] == "itp" else "")
           + f"; {st['points']} constraint points; transients per point are the distinct decks each point's "
           "search needed, its clock-to-Q reference run included.", ""]
    c = st.get("compare")
    tpp = st["transients_per_point"]
    if tpp is not None:
        met = "meets" if tpp <= TARGET_TRANSIENTS_PER_POINT else "misses"
        out += [f"Transients per constraint point: {tpp:.2f} on average ({met} the target of at most "
                f"{TARGET_TRANSIENTS_PER_POINT:g})"
                + (f"; plain bisection on the same points: {c['bisection_transients_per_point']:.2f}." if c else "."),
                ""]
    hdr = "| arc | transients a point |" + (" bisection | largest difference |" if c else "")
    out += [hdr, "|---|---|" + ("---|---|" if c else "")]
    for a, v in st["transients_per_point_by_arc"].items():
        row = f"| {a} | {v:.2f} |"
        if c:
            d = st["max_abs_diff_by_arc_s"].get(a)
            row += (f" {st['bisection_transients_per_point_by_arc'][a]:.2f} | "
                    + ("-" if d is None else f"{d * 1e12:.3f} ps") + " |")
        out.append(row)
    out.append("")
    if c:
        md = c["max_abs_diff_s"]
        ok = md is not None and md <= c["resolution_s"] * (1 + 1e-9)
        out += [f"Both searches on every point (run {run}): the largest |difference| is "
                + ("-" if md is None else f"{md * 1e12:.3f} ps") + f" over {c['compared']} points searched by both; "
                f"the resolution is {c['resolution_s'] * 1e12:.1f} ps, which it "
                + ("does not exceed." if ok else "EXCEEDS."), "",
                "| point | ours (ps) | transients | bisection (ps) | transients | difference (ps) |",
                "|---|---|---|---|---|---|"]
        for r in c["points"]:
            f = lambda x: "-" if x is None else f"{x * 1e12:.3f}"     # noqa: E731
            out.append(f"| {r['item']}{' (rail-limited)' if r['rail_limited'] else ''} | {f(r['value_s'])} | "
                       f"{r['transients']} | {f(r['bisection_s'])} | {r['bisection_transients']} | "
                       f"{f(r['diff_s'])} |")
        out.append("")
    return out


def retried_lines(summary: dict) -> list[str]:
    """The transients whose waveforms came from a smaller largest step than their deck asks (ngspice reported
    the transient failed, and a retry at tmax / retry_tmax_factor**k succeeded): each with its settings.  A
    crash of ngspice inside a run is re-run with the same deck and is not listed (its value is the
    unretried one).  The committed outputs come from runs with none (a test checks it)."""
    rows = summary.get("changed_step_runs") or []
    out = ["", "## Runs retried at a smaller step", ""]
    if not rows:
        return out + ["- none: every value came from its deck's own largest step"]
    out += [f"{len(rows)} transient(s) gave their waveforms only at a smaller largest internal step than their "
            "deck asks; the values that use them differ from a run at the deck's own step:", ""]
    for r in rows:
        first = "; ".join(m for m in r.get("messages", []) if m)
        out.append(f"- {r['tag']}: tmax {r['tmax_asked_s'] * 1e12:g} ps asked, {r['tmax_used_s'] * 1e12:g} ps used, "
                   f"{r['attempts']} attempt(s)" + (f" ({first})" if first else ""))
    return out


def library_lines(summary: dict) -> list[str]:
    """Which library this is and which cells it holds, and why the others are not in it."""
    ung = summary.get("ungated_liberty", "")
    if summary.get("reference_tables"):
        return [f"**Reference tables, not a library to time designs with.** `{summary.get('liberty', '')}` holds "
                f"every measured table of {', '.join(summary['cells_written']) or 'no cell'}, those that miss the "
                "kit gate too (listed below and on UNMET.md); it says so in its header.", ""]
    held = summary["cells_written"]
    out = [f"**The library to time designs with** holds whole cells only, each with every timing arc and limit "
           f"of the kit's cell: {', '.join(held) if held else 'no cell'}. A cell with any table that misses the "
           "kit gate, or not measured in full, is left out whole (a missing arc would tell a timer \"no check\" "
           f"or \"no delay\"); every measured table of every cell is in `{ung}` (not for timing designs).", ""]
    out += [f"- left out whole: {c}: {w}" for c, w in summary["cells_left_out_why"].items()]
    return out + [""] if summary["cells_left_out_why"] else out


def render_report(spec, summary: dict, lib_path: Path, ungated_path: Path | None = None,
                  figures: Path | None = None) -> tuple[str, str]:
    """The report (.md) and its summary (.json) as texts; writes only the figures, into `figures`
    (default <reports>/<corner>/).  lib_path and ungated_path are the files read (the main job passes
    its staged libraries; the ungated one defaults to summary["ungated_liberty"]).  Adds kit_classes to
    the summary."""
    d = Path(spec.reports)
    figures = Path(figures) if figures is not None else d / (spec.output_name or spec.corner)
    run = summary["run"]
    rail = [tuple(x) for x in summary.get("rail_limited_points", [])]
    written = [c for c in summary["cells"] if c not in summary["cells_left_out"]]
    if written:
        df = kitgate.compare_library(lib_path, spec.kit_liberty, written, rail_limited=rail,
                                     absent_tables_ok=True)     # tables of cells the library leaves out
        v = kitgate.judge(df, spec.kit_median_bound, spec.kit_class_bounds)
        summary["kit_classes"] = {c: {"median_rel_err": round(float(r["median"]), 5),
                                      "max_rel_err": round(float(r["max"]), 5), "points": int(r["points"]),
                                      "rail_limited": int(r["rail_limited"]), "bound": float(r["bound"])}
                                  for c, r in v.classes.iterrows()}
        pngs = kitgate.histograms(df, figures, run)
    else:                                   # the library holds no cell: nothing of it to compare
        import pandas as pd
        df = pd.DataFrame(columns=["cls", "table", "ours", "kit"])
        summary["kit_classes"] = {}
        pngs = []
    fails = summary.get("ngspice_failures")
    lines = [
        f"# heldreset-tables run {run}", "",
        f"Spec `spec/{summary['spec']}`, corner {spec.corner}, kit {spec.pdk}/{spec.library}. "
        f"Library written: `{summary.get('liberty', '')}`.", "",
        *library_lines(summary),
        "## What was run", "",
        f"- Wall time {summary['wall_seconds']} s on {summary['cores']} cores "
        f"({summary['workers']} ngspice workers, one thread each).",
        f"- {summary['transients']} ngspice transients in {summary['ngspice_processes']} ngspice processes "
        f"(models loaded once per process); {summary['cache_hits']} transients came from the cache; "
        f"{fails or 0} transient(s) failed after their retries ({summary.get('ngspice_retries') or 0} retries "
        "made in all).",
        f"- Cells: {', '.join(summary['cells'])}; each extracted from the kit's layout with Magic "
        "(parasitic capacitance, cthresh 0"
        + (", stress parameters sa, sb, sd from each device's diffusion geometry" if summary.get("stress_parameters")
           else ", no stress parameters") + ") and LVS-clean in Netgen against the kit's netlist "
        "(no mismatch, no property error) before characterisation.",
        "- Grids: each table uses the index values of the kit table of the same cell, pin and arc "
        f"(templates {spec.grids['delay']}, {spec.grids['constraint']}, {spec.grids['pulse_width']})"
        + ("" if not spec.reference_grids else
           "; except the reference grids of the spec's own: " + "; ".join(
               f"{a} on {g['template']} ({len(g['index_1'])}" + (f"x{len(g['index_2'])}" if g["index_2"] else "")
               + f" points, {g['index_1'][0] * 1e9:g} to {g['index_1'][-1] * 1e9:g} ns)"
               for a, g in spec.reference_grids.items())
           + ".  Their kit comparison interpolates each reference table at the kit's grid points (inside the "
             "reference grid only)") + ".",
        *([f"- Corner checks left out, as the spec says (`[kit] corner_override`): {spec.corner_override}. The "
            "corner's name and the kit Liberty's operating conditions were not compared with the spec's "
            "temperature, VDD and model section."] if getattr(spec, "corner_override", None) else []),
        f"- Constraint search: {_search_name(summary)}, to {spec.resolution * 1e12:.1f} ps, at most "
        f"{spec.max_iterations} steps a point (see below).",
        "- Values are written in the kit header's units (time_unit, capacitive_load_unit); below, times in ps "
        "and ns and capacitances in pF and fF.", "",
    ]
    lines += cost_lines(summary)
    lines += _criteria_lines(spec, summary)
    lines += search_lines(spec, summary)
    rows = [dict(cls=c, **summary["measured_classes"][c]) for c in summary["measured_classes"]]
    ref = summary.get("reference_tables")
    missed = "missed: kept (reference tables)" if ref else "missed: cells left out"
    lines += _class_table(f"## Error against the kit's tables (run {run})\n\nRelative error |ours - kit| / |kit| "
                          "at every measured grid point of every cell, before any cell was left out; the gate is the "
                          "median per class and per (cell, class) against the spec's bound"
                          + (" (reference tables keep every table; a miss is listed on UNMET.md)." if ref else
                             "; a class that misses leaves every cell with a table of it out of the library whole."),
                          rows, missed=missed)
    lines += _class_table(f"Per cell and class (run {run}); "
                          + ("a (cell, class) that misses is listed on UNMET.md:" if ref else
                             "a (cell, class) that misses leaves that cell out of the library whole, even where "
                             "the pooled class passes:"), summary["cell_classes"], with_cell=True,
                          missed=missed.replace("cells", "cell"))
    if rail:
        lines += ["Rail-limited pulse-width points (their value is slew / rail_fraction by construction; not "
                  "judged against the kit):", ""]
        for x in summary.get("rail_limited", []):
            lines.append(f"- {x['item']} at slew {x['slew_s'] * 1e9:g} ns")
        lines.append("")
    lines += ["Per table (judged points):", "",
              "| table | class | median | max | median ours - kit | points |", "|---|---|---|---|---|---|"]
    for k, t in summary["tables"].items():
        lines.append(f"| {k} | {t['class']} | {_pct(t['median_rel_err'])} | {_pct(t['max_rel_err'])} | "
                     f"{_diff(t['median_diff'], t['class'])} | {t['points']} |")
    lines += ["", "Histograms: " + ", ".join(f"[{p.stem}]({spec.output_name or spec.corner}/{p.name})" for p in pngs), ""]
    dt = df[df["cls"].isin(["delay", "transition"])]
    signed = (dt["ours"] - dt["kit"]) / dt["kit"].abs()
    up = signed[dt["table"].isin(["cell_rise", "rise_transition"])]
    down = signed[dt["table"].isin(["cell_fall", "fall_transition"])]
    if len(up) and len(down):
        lines += [direction_sentence(float(up.median()), float(down.median()), len(up), len(down), run), ""]
    ung = summary.get("ungated_liberty")
    if ung:
        figs = [constraint_figure(ungated_path or ROOT / ung, spec.kit_liberty, c.name, figures, run)
                for c in spec.cells if c.kind == "flop"]
        figs = [f for f in figs if f]
        if figs:
            lines += [f"Constraints against the kit, every measured table (from `{ung}`): "
                      + ", ".join(f"[{f.stem}]({spec.output_name or spec.corner}/{f.name})" for f in figs), ""]
    if ung:
        lines += non_seq_lines(ungated_path or ROOT / ung, spec, run, summary.get("misses", []))
    lines += surrogate_lines(summary, figures, spec.output_name or spec.corner)
    lines += choice_lines(summary)
    lines += stress_lines(summary, spec)
    if (spec.output_name or spec.corner) == spec.corner:     # the corner's own studies, not a reference run's
        lines += driver_lines(spec, summary)
        lines += study_lines(spec, summary)
    lines += ["## Misses of the kit gate (unmet)" if summary.get("reference_tables") else
              "## Left out of the library (unmet)", ""]
    if summary.get("reference_tables"):
        lines += ["Kept in the reference tables (every measured table is), listed on UNMET.md:", ""]
    gone = ([] if summary.get("reference_tables") else
            [f"- cell {c}, left out whole: {w}" for c, w in summary["cells_left_out_why"].items()])
    lines += (gone + [f"- {m['item']}: {m['reason']}" for m in summary["misses"]]) or ["- none"]
    lines += ["", "## Points that failed", ""]
    lines += [f"- {p['item']}: {p['reason']}" for p in summary.get("failed_points", [])] or ["- none"]
    lines += retried_lines(summary)
    lines += ["", "## Not run in this report", "",
              "- Sign-off checks (OpenSTA, Yosys, playback, timed path, planted faults) run in the test suite, "
              "not in this job; see UNMET.md for what is not built.", ""]
    return "\n".join(lines), json.dumps(summary, indent=1, default=str) + "\n"
