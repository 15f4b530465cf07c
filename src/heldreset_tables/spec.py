"""The spec file (TOML): cells, arcs, corner, criteria, bisection, grids, limits.

Bad input raises SpecError naming the key, before anything is written.
"""
from __future__ import annotations

import os
import shutil
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .units import UnitError, parse_quantity

# Cells this project knows how to characterise, with the arcs each may ask for.
SUPPORTED = {
    "sky130_fd_sc_hd__dfrtp_1": ("dff_rn", {"clock_to_q", "clear", "setup", "hold", "recovery", "removal",
                                            "mpw_clk_high", "mpw_clk_low", "mpw_reset_low", "capacitance"}),
    "sky130_fd_sc_hd__buf_1": ("comb", {"combinational", "capacitance"}),
    "sky130_fd_sc_hd__inv_1": ("comb", {"combinational", "capacitance"}),
    "sky130_fd_sc_hd__nand2_1": ("comb", {"combinational", "capacitance"}),
}
# Criteria each constraint may be judged by (dff.py states what each means).
CRITERIA = {"setup": ("pushout", "pass_fail"), "hold": ("pushout", "pass_fail"),
            "recovery": ("pushout", "pass_fail"), "removal": ("glitch", "pass_fail"),
            "min_pulse_width": ("pass_fail",)}
STUDY_LOADS = ("smallest", "mid")
TOOLS = ("ngspice", "magic", "netgen", "sta", "yosys")


class SpecError(ValueError):
    pass


@dataclass
class CellSpec:
    name: str
    kind: str
    arcs: list[str]


@dataclass
class Spec:
    path: Path
    raw: dict
    pdk_root: Path
    pdk: str
    library: str
    corner: str
    models: Path
    model_section: str
    temperature: float
    vdd: float
    library_name: str
    liberty_out: Path
    reports: Path
    tstep: float            # s
    tmax: float             # s
    workers: int
    resolution: float       # s
    max_iterations: int
    constraint_load: float  # F
    pushout_fraction: float
    pushout_reason: str
    glitch_fraction: float
    glitch_reason: str
    constraint_load_reason: str
    criteria: dict[str, str]
    grids: dict[str, str]
    rail_fraction: float
    max_transition: float   # s
    kit_median_bound: float
    kit_class_bounds: dict[str, tuple[float, str]]
    sta: dict[str, float]
    timed_path: dict
    cells: list[CellSpec] = field(default_factory=list)
    study: dict = field(default_factory=dict)       # [criterion_study]: fractions, loads
    stress_parameters: bool = True                  # [layout] extracted MOSFETs carry sa, sb, sd

    @property
    def kit_dir(self) -> Path:
        return self.pdk_root / self.pdk

    @property
    def kit_liberty(self) -> Path:
        return (self.kit_dir / "libs.ref" / self.library / "lib" / f"{self.library}__{self.corner}.lib")

    def mag(self, cell: str) -> Path:
        return self.kit_dir / "libs.ref" / self.library / "mag" / f"{cell}.mag"

    @property
    def kit_cdl(self) -> Path:
        return self.kit_dir / "libs.ref" / self.library / "cdl" / f"{self.library}.cdl"

    @property
    def kit_spice(self) -> Path:
        return self.kit_dir / "libs.ref" / self.library / "spice" / f"{self.library}.spice"

    def cell(self, name: str) -> CellSpec:
        for c in self.cells:
            if c.name == name:
                return c
        raise KeyError(name)


def _get(d: dict, dotted: str):
    cur = d
    for part in dotted.split("."):
        if not isinstance(cur, dict) or part not in cur:
            raise SpecError(f"{dotted}: missing")
        cur = cur[part]
    return cur


def _q(d: dict, dotted: str, base: str) -> float:
    try:
        return parse_quantity(_get(d, dotted), base, dotted)
    except UnitError as e:
        raise SpecError(str(e)) from None


def _pos(value: float, key: str) -> float:
    if not value > 0:
        raise SpecError(f"{key}: must be > 0, got {value!r}")
    return value


def _fraction(raw: dict, key: str) -> float:
    v = _get(raw, key)
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not 0 < v < 1:
        raise SpecError(f"{key}: {v!r} must be a fraction between 0 and 1")
    return float(v)


def _reason(raw: dict, key: str) -> str:
    v = _get(raw, key)
    if not isinstance(v, str) or not v.strip():
        raise SpecError(f"{key}: the physical reason for this choice must be stated")
    return " ".join(v.split())


def check_tools(tools=TOOLS):
    missing = [t for t in tools if shutil.which(t) is None]
    if missing:
        raise SpecError(f"tools: not found on PATH: {', '.join(missing)}")


def load(path, *, env=None, check_kit=True, tools=TOOLS) -> Spec:
    """Read and check a spec.  Raises SpecError naming the key; writes nothing."""
    env = os.environ if env is None else env
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"spec: no such file {path}")
    try:
        raw = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"spec: {path} is not valid TOML: {e}") from None

    pdk_root = env.get("PDK_ROOT")
    if not pdk_root:
        raise SpecError("PDK_ROOT: not set; it must name the folder that holds the kit")
    pdk_root = Path(pdk_root)
    if check_kit and not pdk_root.is_dir():
        raise SpecError(f"PDK_ROOT: {pdk_root} is not a folder")

    pdk = _get(raw, "kit.pdk")
    if not isinstance(pdk, str) or not pdk or "/" in pdk:
        raise SpecError(f"kit.pdk: {pdk!r} is not a kit name")
    if check_kit and not (pdk_root / pdk).is_dir():
        raise SpecError(f"kit.pdk: {pdk!r} is not a kit under $PDK_ROOT")
    library = _get(raw, "kit.library")
    corner = _get(raw, "kit.corner")
    models = pdk_root / pdk / _get(raw, "kit.models")
    temperature = float(_get(raw, "kit.temperature"))
    vdd = _q(raw, "kit.vdd", "V")

    criteria = {}
    for k, allowed in CRITERIA.items():
        v = _get(raw, f"criteria.{k}")
        if v not in allowed:
            raise SpecError(f"criteria.{k}: {v!r} is not one of {', '.join(allowed)}")
        criteria[k] = v
    frac = _fraction(raw, "criteria.pushout_fraction")
    reason = _reason(raw, "criteria.pushout_reason")
    glitch = _fraction(raw, "criteria.glitch_fraction")
    glitch_reason = _reason(raw, "criteria.glitch_reason")
    load_reason = _reason(raw, "constraint_runs.output_load_reason")
    study = {}
    if "criterion_study" in raw:
        fr = _get(raw, "criterion_study.fractions")
        if (not isinstance(fr, list) or not fr
                or not all(isinstance(x, (int, float)) and not isinstance(x, bool) and 0 < x < 1 for x in fr)):
            raise SpecError(f"criterion_study.fractions: {fr!r} must be a list of fractions between 0 and 1")
        loads = _get(raw, "criterion_study.loads")
        if not isinstance(loads, list) or not loads or any(x not in STUDY_LOADS for x in loads):
            raise SpecError(f"criterion_study.loads: {loads!r} must be a list of {', '.join(STUDY_LOADS)}")
        study = {"fractions": [float(x) for x in fr], "loads": list(loads)}

    resolution = _pos(_q(raw, "bisection.resolution", "s"), "bisection.resolution")
    max_it = _get(raw, "bisection.max_iterations")
    if not isinstance(max_it, int) or isinstance(max_it, bool) or max_it < 1:
        raise SpecError(f"bisection.max_iterations: {max_it!r} must be a count >= 1")

    workers = _get(raw, "simulation.workers")
    if not isinstance(workers, int) or workers < 0:
        raise SpecError(f"simulation.workers: {workers!r} must be a count >= 0 (0: one per core)")

    grids = dict(_get(raw, "grids"))
    for k in ("delay", "constraint", "pulse_width"):
        if k not in grids or not isinstance(grids[k], str):
            raise SpecError(f"grids.{k}: missing (the name of the kit template the grid comes from)")
    overrides = {}
    for tmpl, ov in (grids.pop("override", None) or {}).items():
        # an optional grid given in the spec instead of the kit's, per template
        if tmpl not in (grids["delay"], grids["constraint"], grids["pulse_width"]):
            raise SpecError(f"grids.override.{tmpl}: not one of the spec's templates")
        if not isinstance(ov, dict) or "index_1" not in ov:
            raise SpecError(f"grids.override.{tmpl}: needs index_1")
        got = {}
        for ax in ("index_1", "index_2"):
            if ax not in ov:
                continue
            vals = ov[ax]
            if not isinstance(vals, list) or len(vals) < 2:
                raise SpecError(f"grids.override.{tmpl}.{ax}: needs a list of at least two quantities")
            base = "F" if (ax == "index_2" and tmpl == grids["delay"]) else "s"
            xs = []
            for n, v in enumerate(vals):
                try:
                    xs.append(parse_quantity(v, base, f"grids.override.{tmpl}.{ax}[{n}]"))
                except UnitError as e:
                    raise SpecError(str(e)) from None
            if any(b <= a for a, b in zip(xs, xs[1:])):
                raise SpecError(f"grids.override.{tmpl}.{ax}: the grid does not increase: {vals}")
            if xs[0] <= 0:
                raise SpecError(f"grids.override.{tmpl}.{ax}: values must be > 0")
            got[ax] = xs
        overrides[tmpl] = got
    grids["override"] = overrides

    gate = _get(raw, "kit_gate")
    bound = gate.get("median_rel_error")
    if not isinstance(bound, (int, float)) or not 0 < bound <= 0.10:
        raise SpecError(f"kit_gate.median_rel_error: {bound!r} must be in (0, 0.10]")
    class_bounds = {}
    for cls, v in (gate.get("class_bound") or {}).items():
        if not isinstance(v, dict) or "bound" not in v or not str(v.get("reason", "")).strip():
            raise SpecError(f"kit_gate.class_bound.{cls}: needs bound and a measured reason")
        if not 0 < v["bound"] <= 0.20:
            raise SpecError(f"kit_gate.class_bound.{cls}: {v['bound']!r} exceeds 0.20")
        class_bounds[cls] = (float(v["bound"]), v["reason"])

    sta = {k: _q(raw, f"sta.{k}", "s") for k in ("clock_period", "clock_transition", "input_transition",
                                                  "reset_input_delay")}
    sta["output_load"] = _q(raw, "sta.output_load", "F")
    timed_path = {"wire_load": _q(raw, "timed_path.wire_load", "F"),
                  "clock_transition": _q(raw, "timed_path.clock_transition", "s"),
                  "tolerance": float(_get(raw, "timed_path.tolerance"))}

    stress = _get(raw, "layout.stress_parameters")
    if not isinstance(stress, bool):
        raise SpecError(f"layout.stress_parameters: {stress!r} must be true or false")

    cells = []
    seen = set()
    raw_cells = raw.get("cell")
    if not isinstance(raw_cells, list) or not raw_cells:
        raise SpecError("cell: at least one [[cell]] is needed")
    for i, c in enumerate(raw_cells):
        name = c.get("name")
        if name not in SUPPORTED:
            raise SpecError(f"cell[{i}].name: unknown cell {name!r}; known: {', '.join(sorted(SUPPORTED))}")
        if name in seen:
            raise SpecError(f"cell[{i}].name: {name} given twice")
        seen.add(name)
        kind, allowed = SUPPORTED[name]
        if c.get("kind") != kind:
            raise SpecError(f"cell[{i}].kind: {c.get('kind')!r}; {name} is of kind {kind!r}")
        arcs = c.get("arcs")
        if not isinstance(arcs, list) or not arcs:
            raise SpecError(f"cell[{i}].arcs: missing")
        bad = [a for a in arcs if a not in allowed]
        if bad:
            raise SpecError(f"cell[{i}].arcs: unknown arc {bad[0]!r} for {name}")
        cells.append(CellSpec(name, kind, list(arcs)))

    spec = Spec(
        path=path, raw=raw, pdk_root=pdk_root, pdk=pdk, library=library, corner=corner, models=models,
        model_section=_get(raw, "kit.model_section"), temperature=temperature, vdd=vdd,
        library_name=_get(raw, "output.library_name"), liberty_out=Path(_get(raw, "output.liberty")),
        reports=Path(_get(raw, "output.reports")),
        tstep=_pos(_q(raw, "simulation.tstep", "s"), "simulation.tstep"),
        tmax=_pos(_q(raw, "simulation.tmax", "s"), "simulation.tmax"),
        workers=workers, resolution=resolution, max_iterations=max_it,
        constraint_load=_pos(_q(raw, "constraint_runs.output_load", "F"), "constraint_runs.output_load"),
        pushout_fraction=frac, pushout_reason=reason, glitch_fraction=glitch, glitch_reason=glitch_reason,
        constraint_load_reason=load_reason, criteria=criteria, study=study, stress_parameters=stress,
        grids=grids, rail_fraction=float(_get(raw, "pulse_width.rail_fraction")),
        max_transition=_pos(_q(raw, "limits.max_transition", "s"), "limits.max_transition"),
        kit_median_bound=float(bound), kit_class_bounds=class_bounds, sta=sta, timed_path=timed_path,
        cells=cells,
    )
    if check_kit:
        if not spec.kit_liberty.is_file():
            raise SpecError(f"kit.corner: no kit Liberty {spec.kit_liberty.name} for corner {corner!r}")
        if not models.is_file():
            raise SpecError(f"kit.models: {models} not found")
        for c in cells:
            if not spec.mag(c.name).is_file():
                raise SpecError(f"cell: no layout {c.name}.mag in the kit")
    if tools:
        check_tools(tools)
    return spec
