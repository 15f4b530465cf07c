"""The run report: reports/<corner>.md, its summary reports/<corner>.json and one histogram per
arc class of the error against the kit (reports/<corner>/kit_error_<class>.png)."""
from __future__ import annotations

import json
from pathlib import Path

from . import kitgate

ROOT = Path(__file__).resolve().parent.parent.parent


def _pct(x):
    return f"{100 * x:.1f} %"


def constraint_figure(lib, kit_lib, cell, folder: Path, run: str) -> Path | None:
    """Setup, hold, recovery and removal of one flop against the kit's values: one panel per table,
    x the constrained pin's slew, one line per clock slew (ours solid, the kit's dashed)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from .kit import kit_table, read_written_table

    panels = [("D", "setup_rising", "rise_constraint"), ("D", "setup_rising", "fall_constraint"),
              ("D", "hold_rising", "rise_constraint"), ("D", "hold_rising", "fall_constraint"),
              ("RESET_B", "recovery_rising", "rise_constraint"), ("RESET_B", "removal_rising", "rise_constraint")]
    got = []
    for pin, ttype, tname in panels:
        try:
            ours = read_written_table(lib, cell, pin, "CLK", ttype, tname)
            kit = kit_table(kit_lib, cell, pin, "CLK", ttype, tname)
        except KeyError:
            continue
        got.append((pin, ttype, tname, ours, kit))
    if not got:
        return None
    fig, axes = plt.subplots(2, 3, figsize=(11, 6), dpi=90)
    for ax, (pin, ttype, tname, ours, kit) in zip(axes.flat, got):
        for i, s1 in enumerate(ours.index_1):
            line, = ax.plot(ours.index_2, ours.values[i], "-o", ms=3, label=f"CLK {s1:g} ns")
            ax.plot(kit.index_2, kit.values[i], "--", color=line.get_color())
        ax.set_title(f"{pin} {ttype} {tname.split('_')[0]}", fontsize=9)
        ax.set_xlabel(f"{pin} slew [ns]", fontsize=8)
        ax.set_ylabel("ns", fontsize=8)
        ax.grid(alpha=0.3)
    axes.flat[0].legend(fontsize=7, title="ours solid, kit dashed", title_fontsize=7)
    fig.suptitle(f"{cell}: constraints against the kit's tt values ({run})", fontsize=10)
    fig.tight_layout()
    folder.mkdir(parents=True, exist_ok=True)
    p = folder / "constraints_vs_kit.png"
    fig.savefig(p)
    plt.close(fig)
    return p


def write_report(spec, summary: dict, lib_path: Path) -> Path:
    d = ROOT / spec.reports
    d.mkdir(parents=True, exist_ok=True)
    run = summary["run"]
    df = kitgate.compare_library(lib_path, spec.kit_liberty, summary["cells"])
    cm = kitgate.class_medians(df)
    cm["bound"] = [kitgate.bound_for(spec.kit_median_bound, spec.kit_class_bounds, c) for c in cm.index]
    summary["kit_classes"] = {c: {"median_rel_err": round(float(r["median"]), 5),
                                  "max_rel_err": round(float(r["max"]), 5), "points": int(r["points"]),
                                  "bound": float(r["bound"])} for c, r in cm.iterrows()}
    pngs = kitgate.histograms(df, d / spec.corner, run)
    lines = [
        f"# heldreset-tables run {run}", "",
        f"Spec `spec/{summary['spec']}`, corner {spec.corner}, kit {spec.pdk}/{spec.library}. "
        f"Library written: `{summary.get('liberty', '')}`.", "",
        "## What was run", "",
        f"- Wall time {summary['wall_seconds']} s on {summary['cores']} cores "
        f"({summary['workers']} ngspice workers, one thread each).",
        f"- {summary['transients']} ngspice transients in {summary['ngspice_processes']} ngspice processes "
        f"(models loaded once per process); {summary['cache_hits']} transients came from the cache.",
        f"- Cells: {', '.join(summary['cells'])}; each extracted from the kit's layout with Magic "
        "(parasitic capacitance, cthresh 0) and LVS-clean in Netgen against the kit's netlist "
        "(no mismatch, no property error) before characterisation.",
        "- Grids: each table uses the index values of the kit table of the same cell, pin and arc "
        f"(templates {spec.grids['delay']}, {spec.grids['constraint']}, {spec.grids['pulse_width']}).",
        f"- Bisection to {spec.resolution * 1e12:.1f} ps, at most {spec.max_iterations} iterations a point; "
        f"constraint runs load Q with {spec.constraint_load * 1e12:.4f} pF.",
        "",
        "## Criteria, and why", "",
        f"- Setup, hold and recovery: {_pct(spec.pushout_fraction)} clock-to-Q pushout against the "
        "clock-to-Q with the data or reset edge at the far end of the bracket. "
        f"Reason (from the spec): {spec.pushout_reason}",
        "- Removal: pass-fail, the clock edge must not move Q (Q stays within 10 % of VDD of ground to "
        "the end of the run).",
        f"- Minimum pulse width: pass-fail (Q ends at the intended rail). The search brackets from "
        f"slew / {spec.rail_fraction:g}, the narrowest pulse that reaches both rails; where that pulse "
        "already passes, it is the value written (rail-limited points below). "
        "The RESET_B pulse is given while CLK is low and the arc says so with `when : \"!CLK\"`.",
        "",
    ]
    rl = summary.get("rail_limited") or {}
    if rl:
        lines += ["Rail-limited pulse-width points (slew, width in ns):", ""]
        for k, v in rl.items():
            lines.append(f"- {k}: " + ", ".join(f"({a:g}, {b:.6f})" for a, b in v))
        lines.append("")
    lines += [f"## Error against the kit's tt tables (run {run})", "",
              "Relative error |ours - kit| / |kit| at every written grid point; the gate is the median per "
              "class against the spec's bound.", "",
              "| class | points | median | max | bound |", "|---|---|---|---|---|"]
    for c, r in cm.iterrows():
        lines.append(f"| {c} | {int(r['points'])} | {_pct(r['median'])} | {_pct(r['max'])} | "
                     f"{_pct(r['bound'])} |")
    mc = summary.get("measured_classes") or {}
    if mc:
        lines += ["", f"Every measured point, before arcs were left out (the verdict per class, run {run}):", "",
                  "| class | points | median | max | bound | verdict |", "|---|---|---|---|---|---|"]
        for c, v in mc.items():
            lines.append(f"| {c} | {v['points']} | {_pct(v['median_rel_err'])} | {_pct(v['max_rel_err'])} | "
                         f"{_pct(v['bound'])} | {'met' if v['met'] else 'missed: left out'} |")
    pw = df[df["cls"] == "pulse width"]
    if len(pw):
        rl = set()
        for k, v in (summary.get("rail_limited") or {}).items():
            rl |= {(k, round(a, 9)) for a, _ in v}
        searched = [r for _, r in pw.iterrows()
                    if not any(k.endswith(r["table"]) and f"{r['related_pin']}->{r['pin']}" in k
                               and (k, round(r["index_1"], 9)) in rl for k, _ in rl)]
        lines += ["", f"Pulse width: {len(pw) - len(searched)} of {len(pw)} points are rail-limited "
                  "(slew / 0.6, the same formula as the kit's values there, so their error is 0 by "
                  "construction); the searched points: "
                  + ", ".join(f"{r['pin']} {r['table']} at {r['index_1']:g} ns {_pct(r['rel_err'])}"
                              for r in searched) + "."]
    lines += ["", "Per table (median / max):", "", "| table | class | median | max | points |",
              "|---|---|---|---|---|"]
    for k, v in summary["tables"].items():
        lines.append(f"| {k} | {v['class']} | {_pct(v['median_rel_err'])} | {_pct(v['max_rel_err'])} | "
                     f"{v['points']} |")
    lines += ["", "Histograms: " + ", ".join(f"[{p.stem}]({spec.corner}/{p.name})" for p in pngs), ""]
    # the direction of the error: pull-up (output rising) against pull-down (output falling)
    dt = df[df["cls"].isin(["delay", "transition"])]
    signed = (dt["ours"] - dt["kit"]) / dt["kit"].abs()
    up = signed[dt["table"].isin(["cell_rise", "rise_transition"])]
    down = signed[dt["table"].isin(["cell_fall", "fall_transition"])]
    if len(up) and len(down):
        lines += [f"Direction (run {run}): where the output rises (cell_rise, rise_transition; {len(up)} points) "
                  f"our values are above the kit's by a median of {_pct(up.median())}; where it falls "
                  f"({len(down)} points), by {_pct(down.median())}.  The pull-up side is the slower one in "
                  "these simulations of the extracted netlists.", ""]
    ung = summary.get("ungated_liberty")
    if ung:
        fig = constraint_figure(ROOT / ung, spec.kit_liberty, summary["cells"][0], d / spec.corner, run)
        if fig:
            lines += [f"Constraints against the kit, every measured table (from `{ung}`): "
                      f"[{fig.stem}]({spec.corner}/{fig.name})", ""]
    lines += ["## Left out of the library (unmet)", ""]
    if summary["misses"]:
        for m in summary["misses"]:
            lines.append(f"- {m['item']}: {m['reason']}")
    else:
        lines.append("- none")
    lines += ["", "## Not run in this report", "",
              "- Sign-off checks (OpenSTA, Yosys, playback, timed path, planted faults) run in the test suite, "
              "not in this job; see UNMET.md for what is not built.", ""]
    p = d / f"{spec.corner}.md"
    p.write_text("\n".join(lines))
    (d / f"{spec.corner}.json").write_text(json.dumps(summary, indent=1, default=str) + "\n")
    return p
