"""Comparison with the kit's tables, and the kit gate: the one function (judge) that the main job
calls to decide what is left out of the library and that the tests pin.

For every measured or written table, each grid point's relative error |ours - kit| / |kit| against the
kit's value at the same cell, pin, arc and grid point, and the difference ours - kit; pin
capacitances likewise.  Every value here is in seconds and farads: each file's numbers are converted
through its own header (time_unit, capacitive_load_unit), so a library written in ps and fF compares
as one written in ns and pF.

The verdict (judge): for each arc class, and for each (cell, class), the median relative error over
the judged points is at most the spec's bound (10 %, or a per-class bound with a measured reason, at
most 20 %).  Rail-limited pulse-width points (the narrowest pulse that reaches both rails already
passes, so the value is slew / rail_fraction by construction) are listed apart and not judged.  A
class or a (cell, class) with no judged point is not met: it cannot be judged.  The main job leaves
out of the library every table of a class that is not met, and every table of a cell in a
(cell, class) that is not met (pipeline.judge_tables).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from .kit import kit_cell_info, kit_table_si, pin_caps_si, read_written_table_si

CLASSES = ("delay", "transition", "setup", "hold", "recovery", "removal", "pulse width", "clear", "preset",
           "non_seq setup", "non_seq hold", "capacitance")
_CONSTRAINT_CLASS = {"setup": "setup", "hold": "hold", "recovery": "recovery", "removal": "removal",
                     "non_seq_setup": "non_seq setup", "non_seq_hold": "non_seq hold"}


class KitGateError(AssertionError):
    pass


def arc_class(timing_type: str, table: str) -> str:
    if timing_type in ("clear", "preset"):
        return timing_type
    if timing_type in ("rising_edge", "falling_edge", "combinational"):
        return "transition" if table.endswith("transition") else "delay"
    if timing_type == "min_pulse_width":
        return "pulse width"
    for prefix, cls in _CONSTRAINT_CLASS.items():
        if timing_type in (f"{prefix}_rising", f"{prefix}_falling"):
            return cls
    raise KitGateError(f"timing_type {timing_type!r}: no arc class")


def rel_err(ours, kit):
    ours = np.asarray(ours, dtype=float)
    kit = np.asarray(kit, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.abs(ours - kit) / np.abs(kit)


def _same_grid(a, b) -> bool:
    if (a is None) != (b is None):
        return False
    if a is None:
        return True
    return len(a) == len(b) and bool(np.allclose(a, b, rtol=1e-9, atol=0))


def on_kit_grid(ours, kit, what: str):
    """Our table on the kit table's grid: itself where the grids are the same; a table on another grid (a
    reference grid of the spec's own) through the project's own interpolation (interp.py, as OpenSTA looks a
    table up) at each kit grid point, inside our grid only: a kit point outside it is a KitGateError naming
    the axis and the value, never an extrapolation.  Returns (values on the kit's grid, interpolated?)."""
    from . import interp
    from .model import Table
    if _same_grid(list(ours.index_1), list(kit.index_1)) and _same_grid(ours.index_2, kit.index_2):
        return np.asarray(ours.values, dtype=float), False
    if (ours.index_2 is None) != (kit.index_2 is None):
        raise KitGateError(f"{what}: grid differs from the kit's ({'one' if ours.index_2 is None else 'two'} "
                           f"index(es) against the kit's {'one' if kit.index_2 is None else 'two'})")
    t = Table(ours.template, list(ours.index_1), np.asarray(ours.values, dtype=float),
              None if ours.index_2 is None else list(ours.index_2))
    try:
        if kit.index_2 is None:
            v = np.array([interp.interp1(t, x, strict=True) for x in kit.index_1])
        else:
            v = np.array([[interp.interp2(t, x1, x2, strict=True) for x2 in kit.index_2] for x1 in kit.index_1])
    except interp.OutOfGrid as e:
        raise KitGateError(f"{what}: a kit grid point lies outside our grid, which is not extrapolated: {e}") from None
    return v, True


def rail_limited_on(grid, limited, kit_grid) -> list:
    """The kit grid's slews that are rail-limited, given a table on another grid and its rail-limited slews: a
    kit slew on a grid point takes that point's mark; one between two grid points is rail-limited only when
    both are (two values slew / rail_fraction interpolate linearly to the same line, so the interpolated value
    is the rail limit too; one rail-limited end does not make it so).  A kit slew outside the grid is not
    marked (the comparison refuses it: on_kit_grid)."""
    lim = [any(np.isclose(g, x, rtol=1e-9, atol=0) for x in limited) for g in grid]
    out = []
    for x in kit_grid:
        at = [k for k, g in enumerate(grid) if np.isclose(g, x, rtol=1e-9, atol=0)]
        if at:
            if lim[at[0]]:
                out.append(x)
            continue
        k = next((k for k in range(len(grid) - 1) if grid[k] < x < grid[k + 1]), None)
        if k is not None and lim[k] and lim[k + 1]:
            out.append(x)
    return out


def table_rows(cell, pin, related, ttype, when, tname, ours, kit) -> list[dict]:
    """Rows of one table against the kit's; both in seconds and farads, on the kit's grid (a table on a
    grid of its own is interpolated there, on_kit_grid; its rows say interpolated)."""
    vals, interpolated = on_kit_grid(ours, kit, f"{cell}/{pin} {ttype} {tname}")
    rows = []
    o, k = np.atleast_2d(vals.T).T, np.atleast_2d(kit.values.T).T
    for i in range(o.shape[0]):
        for j in range(o.shape[1]):
            rows.append(dict(cell=cell, pin=pin, related_pin=related, timing_type=ttype, when=when or "",
                             table=tname, cls=arc_class(ttype, tname), i=i, j=j,
                             index_1=kit.index_1[i], index_2=(kit.index_2[j] if kit.index_2 else np.nan),
                             ours=float(o[i, j]), kit=float(k[i, j]), diff=float(o[i, j] - k[i, j]),
                             rel_err=float(rel_err(o[i, j], k[i, j])), rail_limited=False,
                             interpolated=interpolated))
    return rows


def compare_tables(kit_lib, entries) -> pd.DataFrame:
    """entries: iterable of (cell, pin, related, timing_type, when, table_name, model.Table in s and F)."""
    rows = []
    for cell, pin, related, ttype, when, tname, tab in entries:
        kt = kit_table_si(kit_lib, cell, pin, related, ttype, tname)   # the kit's arc (the kit states no when)
        rows += table_rows(cell, pin, related, ttype, when, tname, tab, kt)
    return pd.DataFrame(rows)


def cap_rows(kit_lib, caps: dict) -> pd.DataFrame:
    """caps: {(cell, pin): {"capacitance":..., "rise_capacitance":..., "fall_capacitance":...}} in farads."""
    rows = []
    for (cell, pin), c in caps.items():
        k = pin_caps_si(kit_lib, cell, pin)
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if c.get(name) is None:
                continue
            rows.append(dict(cell=cell, pin=pin, related_pin="", timing_type="", when="", table=name,
                             cls="capacitance", i=0, j=0, index_1=np.nan, index_2=np.nan, ours=c[name],
                             kit=k[name], diff=c[name] - k[name], rel_err=float(rel_err(c[name], k[name])),
                             rail_limited=False))
    return pd.DataFrame(rows)


def mark_rail_limited(df: pd.DataFrame, points, absent_tables_ok: bool = False) -> pd.DataFrame:
    """Mark the rail-limited pulse-width points: points is an iterable of
    (cell, pin, related_pin, timing_type, when, table, slew in s).  A point not found is an error; with
    absent_tables_ok, a point of a table that has no row at all (a table the gate left out of a library) is
    passed over, a table that is there without the point is still an error."""
    df = df.copy()
    if "rail_limited" not in df:
        df["rail_limited"] = False
    for cell, pin, rel, ttype, when, tname, slew in points:
        t = ((df["cell"] == cell) & (df["pin"] == pin) & (df["related_pin"] == rel) & (df["timing_type"] == ttype)
             & (df["when"] == (when or "")) & (df["table"] == tname))
        if absent_tables_ok and not t.any():
            continue
        m = t & np.isclose(df["index_1"].astype(float), slew, rtol=1e-9, atol=0)
        if not m.any():
            raise KitGateError(f"rail-limited point {cell} {rel}->{pin} {ttype} {tname} at {slew:g} s "
                               f"is not among the compared points")
        df.loc[m, "rail_limited"] = True
    return df


def written_entries(lib_path, cells: list[str]):
    """What a written Liberty holds, in seconds and farads, as compare_tables entries and a caps dict."""
    entries, caps = [], {}
    for cell in cells:
        info = kit_cell_info(lib_path, cell)
        for p in info.pins.values():
            if p.direction == "input" and p.capacitance is not None:
                caps[(cell, p.name)] = pin_caps_si(lib_path, cell, p.name)
            for t in p.timings:
                for tname in t.tables:
                    tab = read_written_table_si(lib_path, cell, p.name, t.related_pin, t.timing_type, tname, t.when)
                    entries.append((cell, p.name, t.related_pin, t.timing_type, t.when, tname, tab))
    return entries, caps


def compare_library(lib_path, kit_lib, cells: list[str], rail_limited=(), absent_tables_ok: bool = False
                    ) -> pd.DataFrame:
    """Every value of a written library against the kit's, in seconds and farads; rail_limited and
    absent_tables_ok as for mark_rail_limited (from the run summary that wrote the library)."""
    entries, caps = written_entries(lib_path, cells)
    df = pd.concat([compare_tables(kit_lib, entries), cap_rows(kit_lib, caps)], ignore_index=True)
    if df.empty:
        raise KitGateError(f"{lib_path}: nothing written to compare")
    return mark_rail_limited(df, rail_limited, absent_tables_ok)


def _stats(g: pd.DataFrame) -> dict:
    j = g[~g["rail_limited"].astype(bool)] if "rail_limited" in g else g
    diff = j["diff"] if "diff" in j else (j["ours"] - j["kit"])
    return {"points": int(len(j)), "rail_limited": int(len(g) - len(j)),
            "median": float(j["rel_err"].median()) if len(j) else float("nan"),
            "max": float(j["rel_err"].max()) if len(j) else float("nan"),
            "median_diff": float(diff.median()) if len(j) else float("nan"),
            "median_abs_diff": float(diff.abs().median()) if len(j) else float("nan")}


def class_medians(df: pd.DataFrame) -> pd.DataFrame:
    """Per class: judged points, rail-limited points left apart, median and max relative error, the
    median difference ours - kit and the median of |ours - kit| (s or F)."""
    out = pd.DataFrame({c: _stats(g) for c, g in df.groupby("cls")}).T
    return out.reindex([c for c in CLASSES if c in out.index])


def cell_class_medians(df: pd.DataFrame) -> pd.DataFrame:
    """As class_medians, per (cell, class)."""
    out = pd.DataFrame({k: _stats(g) for k, g in df.groupby(["cell", "cls"])}).T
    out.index.names = ["cell", "cls"]
    return out


def table_medians(df: pd.DataFrame) -> pd.DataFrame:
    keys = ["cell", "pin", "related_pin", "timing_type", "when", "table", "cls"]
    rows = []
    for k, g in df.groupby(keys, dropna=False):
        rows.append(dict(zip(keys, k), **_stats(g)))
    return pd.DataFrame(rows)


def bound_for(spec_bound: float, class_bounds: dict, cls: str) -> float:
    return class_bounds.get(cls, (spec_bound, ""))[0]


@dataclass
class Verdict:
    classes: pd.DataFrame           # index cls: points, rail_limited, median, max, median_diff, bound, met
    cells: pd.DataFrame             # index (cell, cls): the same
    fails: list                     # messages, one per class or (cell, class) not met

    @property
    def met(self) -> bool:
        return not self.fails

    def class_met(self, cls: str) -> bool:
        return bool(self.classes.loc[cls, "met"])

    def cell_met(self, cell: str, cls: str) -> bool:
        return bool(self.cells.loc[(cell, cls), "met"])


def _verdicts(t: pd.DataFrame, spec_bound, class_bounds, cls_of) -> tuple[pd.DataFrame, list]:
    t = t.copy()
    t["points"] = t["points"].astype(int)
    t["rail_limited"] = t["rail_limited"].astype(int)
    for c in ("median", "max", "median_diff", "median_abs_diff"):
        t[c] = t[c].astype(float)
    t["bound"] = [bound_for(spec_bound, class_bounds, cls_of(k)) for k in t.index]
    t["met"] = [bool(r["points"] > 0 and r["median"] <= r["bound"]) for _, r in t.iterrows()]
    return t, [k for k, r in t.iterrows() if not r["met"]]


def judge(df: pd.DataFrame, spec_bound: float, class_bounds: dict | None = None,
          required: tuple = ()) -> Verdict:
    """The kit gate's verdict over compared points (compare_tables, cap_rows, mark_rail_limited).  Raises
    KitGateError only for input it cannot judge: no point, or an error that is not a number."""
    class_bounds = class_bounds or {}
    if df is None or df.empty:
        raise KitGateError("kit gate: no point to judge")
    for col in ("cell", "cls", "rel_err", "ours", "kit"):
        if col not in df:
            raise KitGateError(f"kit gate: compared points lack the column {col!r}")
    bad = ~np.isfinite(df["rel_err"].astype(float))
    if bad.any():
        b = df[bad].iloc[0]
        raise KitGateError(f"kit gate: error not a number at {b['cell']}/{b['pin']} {b['table']}")
    unknown = sorted(set(df["cls"]) - set(CLASSES))
    if unknown:
        raise KitGateError(f"kit gate: unknown class(es) {', '.join(unknown)}")
    classes, cfail = _verdicts(class_medians(df), spec_bound, class_bounds, lambda c: c)
    cells, pfail = _verdicts(cell_class_medians(df), spec_bound, class_bounds, lambda k: k[1])
    fails = []
    for c in cfail:
        r = classes.loc[c]
        fails.append(f"{c}: median {r['median'] * 100:.2f} % > {r['bound'] * 100:.0f} % over {r['points']} points"
                     if r["points"] else f"{c}: no judged point")
    for cell, c in pfail:
        r = cells.loc[(cell, c)]
        fails.append(f"{cell} {c}: median {r['median'] * 100:.2f} % > {r['bound'] * 100:.0f} % over "
                     f"{r['points']} points" if r["points"] else f"{cell} {c}: no judged point")
    missing = [c for c in required if c not in classes.index]
    if missing:
        fails.append(f"no written point for class(es) {', '.join(missing)}")
    return Verdict(classes, cells, fails)


def gate(df: pd.DataFrame, spec_bound: float, class_bounds: dict | None = None,
         required: tuple = ()) -> pd.DataFrame:
    """judge(), raising KitGateError if any class or (cell, class) is not met or a required class has no
    point.  Returns the class table."""
    v = judge(df, spec_bound, class_bounds, required)
    if v.fails:
        raise KitGateError("kit gate: " + "; ".join(v.fails))
    return v.classes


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
        st = _stats(g)
        extra = f", {st['rail_limited']} rail-limited not judged" if st["rail_limited"] else ""
        ax.set_title(f"{cls}: median |err| {100 * st['median']:.1f} % over {st['points']} judged{extra} "
                     f"({run_name})", fontsize=8)
        fig.tight_layout()
        p = folder / f"kit_error_{cls.replace(' ', '_')}.png"
        fig.savefig(p)
        plt.close(fig)
        paths.append(p)
    return paths


# --------------------------------------------------------------------------------------------------
# whole cells: a cell of a library to time designs with carries every timing group, table and limit of
# the kit's cell.  A cell that lacks one would tell a timer "no check" or "no delay" where the kit's cell
# has one: the most optimistic model there is.  The state each group bounds (its when) is compared by
# the sign-off arc comparison (signoff.expected_arcs), not here.

PIN_LIMITS = ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance")


def cell_gaps(kit_cell, groups, pin_attrs: dict) -> list[str]:
    """What a cell lacks of the kit's cell.  kit_cell: kit.kit_cell_info of the kit's cell; groups: the
    cell's tables as (pin, related_pin, timing_type, table); pin_attrs: {pin: set of the attributes of
    PIN_LIMITS it carries}.  Returns one line per kit table and per kit pin attribute the cell lacks (a
    pin the cell lacks altogether is one line), empty when the cell is whole."""
    have = set(groups)
    gaps = []
    for p in kit_cell.pins.values():
        if p.name not in pin_attrs:
            gaps.append(f"pin {p.name}: missing")
            continue
        for attr in PIN_LIMITS:
            if getattr(p, attr) is not None and attr not in pin_attrs[p.name]:
                gaps.append(f"pin {p.name}: no {attr}")
        for t in p.timings:
            for tname in t.tables:
                if (p.name, t.related_pin, t.timing_type, tname) not in have:
                    gaps.append(f"{t.related_pin}->{p.name} {t.timing_type} {tname}: missing")
    return gaps


def _carried(pins) -> tuple[set, dict]:
    """(tables as (pin, related_pin, timing_type, table), {pin: attributes of PIN_LIMITS it carries}) of
    pins that are model.Pin (tables a dict) or kit.KitPin (tables a list of names) alike."""
    groups = {(p.name, t.related_pin, t.timing_type, tname) for p in pins for t in p.timings for tname in t.tables}
    attrs = {p.name: {a for a in PIN_LIMITS if getattr(p, a, None) is not None} for p in pins}
    return groups, attrs


def model_cell_gaps(kit_lib, cell) -> list[str]:
    """cell_gaps of a model.Cell (what the writer is about to write) against the kit's cell of its name."""
    return cell_gaps(kit_cell_info(kit_lib, cell.name), *_carried(cell.pins))


def written_cell_gaps(lib_path, kit_lib) -> dict[str, list[str]]:
    """{cell: cell_gaps} of every cell of a Liberty file, read through kit.kit_cell_info, against the kit's
    cell of the same name; only cells with a gap are listed."""
    from .kit import cell_names
    out = {}
    for name in cell_names(lib_path):
        gaps = cell_gaps(kit_cell_info(kit_lib, name), *_carried(kit_cell_info(lib_path, name).pins.values()))
        if gaps:
            out[name] = gaps
    return out
