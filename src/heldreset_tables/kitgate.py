"""Comparison with the kit's tables: the per-class kit gate.

For every table written, each grid point's relative error |ours - kit| / |kit| against the
kit's value at the same cell, pin, arc and grid point; pin capacitances likewise.  The gate:
for each arc class the median relative error over every point written is at most the
spec's bound (10 %, or a wider per-class bound with a measured reason, at most 20 %).
A table whose own median misses that bound is left out of the written library and goes on
the unmet list with its error.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd

from .kit import kit_cell_info, kit_pin_caps, kit_table, read_written_table

CLASSES = ("delay", "transition", "setup", "hold", "recovery", "removal", "pulse width", "clear", "capacitance")


class KitGateError(AssertionError):
    pass


def arc_class(timing_type: str, table: str) -> str:
    if timing_type == "clear":
        return "clear"
    if timing_type in ("rising_edge", "falling_edge", "combinational"):
        return "transition" if table.endswith("transition") else "delay"
    return {"setup_rising": "setup", "hold_rising": "hold", "recovery_rising": "recovery",
            "removal_rising": "removal", "min_pulse_width": "pulse width"}[timing_type]


def rel_err(ours, kit):
    ours = np.asarray(ours, dtype=float)
    kit = np.asarray(kit, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.abs(ours - kit) / np.abs(kit)


def table_rows(cell, pin, related, ttype, when, tname, ours, kit) -> list[dict]:
    """Rows of one table against the kit's; the grids must be the same."""
    if list(ours.index_1) != list(kit.index_1) or (ours.index_2 or []) != (kit.index_2 or []):
        raise KitGateError(f"{cell}/{pin} {ttype} {tname}: grid differs from the kit's")
    rows = []
    o, k = np.atleast_2d(ours.values.T).T, np.atleast_2d(kit.values.T).T
    for i in range(o.shape[0]):
        for j in range(o.shape[1]):
            rows.append(dict(cell=cell, pin=pin, related_pin=related, timing_type=ttype, when=when or "",
                             table=tname, cls=arc_class(ttype, tname), i=i, j=j,
                             index_1=ours.index_1[i], index_2=(ours.index_2[j] if ours.index_2 else np.nan),
                             ours=float(o[i, j]), kit=float(k[i, j]), rel_err=float(rel_err(o[i, j], k[i, j]))))
    return rows


def compare_tables(kit_lib, entries) -> pd.DataFrame:
    """entries: iterable of (cell, pin, related, timing_type, when, table_name, model.Table)."""
    rows = []
    for cell, pin, related, ttype, when, tname, tab in entries:
        kt = kit_table(kit_lib, cell, pin, related, ttype, tname)      # the kit's arc (the kit states no when)
        rows += table_rows(cell, pin, related, ttype, when, tname, tab, kt)
    return pd.DataFrame(rows)


def cap_rows(kit_lib, caps: dict) -> pd.DataFrame:
    """caps: {(cell, pin): {"capacitance":..., "rise_capacitance":..., "fall_capacitance":...}} in pF."""
    rows = []
    for (cell, pin), c in caps.items():
        k = kit_pin_caps(kit_lib, cell, pin)
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if c.get(name) is None:
                continue
            rows.append(dict(cell=cell, pin=pin, related_pin="", timing_type="", when="", table=name,
                             cls="capacitance", i=0, j=0, index_1=np.nan, index_2=np.nan, ours=c[name],
                             kit=k[name], rel_err=float(rel_err(c[name], k[name]))))
    return pd.DataFrame(rows)


def written_entries(lib_path, cells: list[str], kit_lib=None):
    """What a written Liberty holds, as compare_tables entries and a caps dict, read back from the file."""
    entries, caps = [], {}
    for cell in cells:
        info = kit_cell_info(lib_path, cell)
        for p in info.pins.values():
            if p.direction == "input" and p.capacitance is not None:
                caps[(cell, p.name)] = {"capacitance": p.capacitance, "rise_capacitance": p.rise_capacitance,
                                        "fall_capacitance": p.fall_capacitance}
            for t in p.timings:
                for tname in t.tables:
                    tab = read_written_table(lib_path, cell, p.name, t.related_pin, t.timing_type, tname, t.when)
                    entries.append((cell, p.name, t.related_pin, t.timing_type, t.when, tname, tab))
    return entries, caps


def compare_library(lib_path, kit_lib, cells: list[str]) -> pd.DataFrame:
    entries, caps = written_entries(lib_path, cells)
    df = pd.concat([compare_tables(kit_lib, entries), cap_rows(kit_lib, caps)], ignore_index=True)
    if df.empty:
        raise KitGateError(f"{lib_path}: nothing written to compare")
    return df


def class_medians(df: pd.DataFrame) -> pd.DataFrame:
    g = df.groupby("cls")["rel_err"]
    out = pd.DataFrame({"median": g.median(), "points": g.size(), "max": g.max()})
    return out.reindex([c for c in CLASSES if c in out.index])


def table_medians(df: pd.DataFrame) -> pd.DataFrame:
    keys = ["cell", "pin", "related_pin", "timing_type", "when", "table", "cls"]
    return df.groupby(keys, dropna=False)["rel_err"].agg(["median", "max", "size"]).reset_index()


def bound_for(spec_bound: float, class_bounds: dict, cls: str) -> float:
    return class_bounds.get(cls, (spec_bound, ""))[0]


def gate(df: pd.DataFrame, spec_bound: float, class_bounds: dict | None = None,
         required: tuple = ()) -> pd.DataFrame:
    """Raise KitGateError if any class's median exceeds its bound, or if a required class has no
    point, or if any error is not a number.  Returns the class table with bounds."""
    class_bounds = class_bounds or {}
    if df.empty:
        raise KitGateError("kit gate: no point to judge")
    if df["rel_err"].isna().any() or not np.isfinite(df["rel_err"]).all():
        bad = df[~np.isfinite(df["rel_err"])].iloc[0]
        raise KitGateError(f"kit gate: error not a number at {bad['cell']}/{bad['pin']} {bad['table']}")
    cm = class_medians(df)
    cm["bound"] = [bound_for(spec_bound, class_bounds, c) for c in cm.index]
    missing = [c for c in required if c not in cm.index]
    fails = [f"{c}: median {r['median'] * 100:.2f} % > {r['bound'] * 100:.0f} %"
             for c, r in cm.iterrows() if not r["median"] <= r["bound"]]
    if missing:
        fails.append(f"no written point for class(es) {', '.join(missing)}")
    if fails:
        raise KitGateError("kit gate: " + "; ".join(fails))
    return cm


def histograms(df: pd.DataFrame, folder, run_name: str) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for cls, g in df.groupby("cls"):
        fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
        err = 100 * (g["ours"] - g["kit"]) / g["kit"].abs()
        ax.hist(np.clip(err, -100, 100), bins=30, color="#4477aa")
        ax.axvline(0, color="k", lw=0.8)
        ax.set_xlabel("(ours - kit) / |kit|  [%]  (clipped to +-100)")
        ax.set_ylabel("points")
        ax.set_title(f"{cls}: median |err| {100 * g['rel_err'].median():.1f} %, n={len(g)} ({run_name})",
                     fontsize=9)
        fig.tight_layout()
        p = folder / f"kit_error_{cls.replace(' ', '_')}.png"
        fig.savefig(p)
        plt.close(fig)
        paths.append(p)
    return paths
