"""The spec file (TOML): cells, arcs, corner, criteria, bisection, search, grids, limits, outputs.

Bad input raises SpecError naming the key (and the text it could not read), before anything is written.
Only the sections and keys of SCHEMA are accepted: an unknown section is refused by its name first
(`[simulaton]: unknown section`); an unknown key is refused by its name (`criteria.pushot_fraction:
unknown key`), in place of the "missing" error of a key of the same table, or else after the values
are checked.  Output paths (output.liberty, output.reports) are relative to the spec file's own folder.
`~` is expanded in every path: the spec file's, output.liberty, output.reports, kit.models and $PDK_ROOT.
load() checks in order, the first problem stopping it: the spec file alone (read: values, unknown keys,
the corner name against temperature, VDD and model section), then the tools and the kit's files being
there (check_files), then what the kit's files hold (check_kit_contents).
"""
from __future__ import annotations

import hashlib
import math
import os
import re
import shutil
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .units import UnitError, parse_quantity

# Cell kinds and the arcs each may ask for.  A flop is any kit cell whose ff group flop.roles can read (its
# experiments follow from that function); a combinational cell needs its side-input levels in
# characterize.COMB, so only the cells of COMB_CELLS are known.
FLOP_ARCS = ("clock_to_q", "clear", "preset", "setup", "hold", "recovery", "removal", "min_pulse_width",
             "non_seq_setup", "non_seq_hold", "capacitance")
KINDS = {"flop": set(FLOP_ARCS), "comb": {"combinational", "capacitance"}}
COMB_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1")
# Criteria each constraint may be judged by (flop.py states what each means).
CRITERIA = {"setup": ("pushout", "pass_fail"), "hold": ("pushout", "pass_fail"),
            "recovery": ("pushout", "pass_fail"), "removal": ("glitch", "pass_fail"),
            "min_pulse_width": ("pass_fail",), "non_seq": ("glitch", "pass_fail")}
STUDY_LOADS = ("smallest", "mid")
TOOLS = ("ngspice", "magic", "netgen", "sta", "yosys")
# [search]: the constraint search's settings, parsed and checked here and kept on the Spec (search_method,
# search_compare, bracket_half_width, widen_factor, widen_times).  Inside [search] method is required and
# the other keys default to these; without [search], every key takes its default.
SEARCH_METHODS = ("itp", "bisection")
SEARCH_COMPARE = ("bisection", "none")
SEARCH_DEFAULTS = {"method": "itp", "compare": "bisection", "bracket_half_width": "10ps", "widen_factor": 4,
                   "widen_times": 3}

# Every section a spec may have and the keys of each: what spec/tt.toml and spec/ss.toml use, plus the
# optional parts ([criterion_study], [search], [surrogate], output.name, grids.override.<template>,
# grids.reference.<arc>, kit_gate.class_bound.<class>).
SCHEMA = {
    "kit": ("pdk", "library", "corner", "models", "model_section", "temperature", "vdd", "corner_override"),
    "output": ("library_name", "liberty", "reports", "name"),
    "layout": ("stress_parameters",),
    "simulation": ("tstep", "tmax", "workers"),
    "bisection": ("resolution", "max_iterations"),
    "search": tuple(SEARCH_DEFAULTS),
    "constraint_runs": ("output_load", "output_load_reason"),
    "criteria": tuple(CRITERIA) + ("pushout_fraction", "pushout_reason", "glitch_fraction", "glitch_reason"),
    "criterion_study": ("fractions", "loads", "cells"),
    "grids": ("delay", "constraint", "pulse_width", "override", "reference"),
    "pulse_width": ("rail_fraction",),
    "limits": ("max_transition",),
    "kit_gate": ("median_rel_error", "class_bound"),
    "sta": ("clock_period", "clock_transition", "input_transition", "reset_input_delay", "output_load"),
    "timed_path": ("wire_load", "clock_transition", "tolerance"),
    "surrogate": ("arcs", "held_out_rel", "held_out_abs", "held_out_removal", "baseline"),
}
OPTIONAL_SECTIONS = ("criterion_study", "search", "surrogate")
TOP_KEYS = ("title",)                                   # plain keys before the first section
ARRAYS = {"cell": ("name", "kind", "arcs")}             # [[cell]]
# tables of named tables: grids.override.<template>, grids.reference.<arc> and kit_gate.class_bound.<class>
NAMED = {("grids", "override"): ("index_1", "index_2"), ("grids", "reference"): ("template", "index_1", "index_2"),
         ("kit_gate", "class_bound"): ("bound", "reason")}
# grids.reference.<arc>: a reference grid of the spec's own, with its own lu_table_template, for the
# constraint arcs (a two-dimensional grid of at least REFERENCE_MIN_2D points on each axis) and the pulse
# widths (one-dimensional, at least REFERENCE_MIN_1D points).
REFERENCE_2D = ("setup", "hold", "recovery", "removal", "non_seq_setup", "non_seq_hold")
REFERENCE_1D = ("min_pulse_width",)
REFERENCE_MIN_2D = 7
REFERENCE_MIN_1D = 3
SURROGATE_ARCS = REFERENCE_2D[:4] + REFERENCE_1D


class SpecError(ValueError):
    pass


class _Missing(SpecError):
    """A required key is not there (load() may name an unknown key of the same table instead)."""

    def __init__(self, key: str, table: str, message: str):
        super().__init__(message)
        self.key, self.table = key, table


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
    temperature: float      # degrees C
    vdd: float
    library_name: str
    liberty_out: Path       # absolute: output.liberty from the spec file's folder
    reports: Path           # absolute: output.reports from the spec file's folder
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
    study: dict = field(default_factory=dict)       # [criterion_study]: fractions, loads, cells
    stress_parameters: bool = True                  # [layout] extracted MOSFETs carry sa, sb, sd
    search_method: str = "itp"                      # [search] method: "itp" or "bisection"
    search_compare: str = "bisection"               # [search] compare: "bisection" or "none"
    bracket_half_width: float = 10e-12              # [search] s
    widen_factor: float = 4.0                       # [search] a number > 1
    widen_times: int = 3                            # [search] a count >= 0
    sha256: str = ""                                # of the spec file's bytes as read by load()
    output_name: str = ""                           # [output] name: the report's and build folder's name (the corner)
    reference_grids: dict = field(default_factory=dict)   # arc -> {"template", "index_1", "index_2"} in s
    surrogate: dict | None = None                   # [surrogate]: arcs, held-out bounds, baseline
    corner_override: str | None = None              # kit.corner_override: why the corner checks are left out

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


# ------------------------------------------------------------------------------------------------
# the layout of the file: sections, keys, tables

def _check_layout(raw: dict) -> dict[str, list[str]]:
    """Refuse unknown sections and tables where a value belongs (and values where a table belongs) at
    once; return the unknown keys, {table: [dotted key, ...]} in the file's order, for load() to name."""
    unknown: dict[str, list[str]] = {}

    def keys_of(table: dict, name: str, allowed) -> None:
        for k in table:
            if k not in allowed:
                unknown.setdefault(name, []).append(f"{name}.{k}")

    for sec, v in raw.items():
        if sec in TOP_KEYS:
            if not isinstance(v, str):
                raise SpecError(f"{sec}: {v!r} must be a string")
        elif sec in ARRAYS:
            if not isinstance(v, list) or not all(isinstance(c, dict) for c in v):
                raise SpecError(f"{sec}: must be an array of tables ([[{sec}]]), got {v!r}")
            for i, c in enumerate(v):
                keys_of(c, f"{sec}[{i}]", ARRAYS[sec])
        elif sec in SCHEMA:
            if not isinstance(v, dict):
                raise SpecError(f"{sec}: {v!r} must be a section [{sec}]")
            keys_of(v, sec, SCHEMA[sec])
            for (s, sub), inner in NAMED.items():
                if s != sec or sub not in v:
                    continue
                if not isinstance(v[sub], dict):
                    raise SpecError(f"{sec}.{sub}: {v[sub]!r} must be a table of tables [{sec}.{sub}.<name>]")
                for name, t in v[sub].items():
                    if not isinstance(t, dict):
                        raise SpecError(f"{sec}.{sub}.{name}: {t!r} must be a table [{sec}.{sub}.{name}]")
                    keys_of(t, f"{sec}.{sub}.{name}", inner)
        elif isinstance(v, dict) or (isinstance(v, list) and v and all(isinstance(c, dict) for c in v)):
            brackets = f"[{sec}]" if isinstance(v, dict) else f"[[{sec}]]"
            raise SpecError(f"{brackets}: unknown section; the sections are "
                            f"{', '.join([f'[{s}]' for s in SCHEMA] + [f'[[{a}]]' for a in ARRAYS])}")
        else:
            raise SpecError(f"{sec}: unknown key; known keys outside the sections: {', '.join(TOP_KEYS)}")
    return unknown


def _unknown_message(key: str) -> str:
    table = key.rsplit(".", 1)[0]
    if "[" in table:
        known = ARRAYS[table.split("[")[0]]
    elif table in SCHEMA:
        known = SCHEMA[table]
    else:                                               # grids.override.<t>, kit_gate.class_bound.<c>
        s, sub, _ = table.split(".", 2)
        known = NAMED[(s, sub)]
    return f"{key}: unknown key; the keys of {table} are {', '.join(known)}"


# ------------------------------------------------------------------------------------------------
# values

def _get(d: dict, dotted: str):
    cur = d
    parts = dotted.split(".")
    for n, part in enumerate(parts):
        if not isinstance(cur, dict) or part not in cur:
            table = ".".join(parts[:n]) if n else ""
            if n == 0 and len(parts) > 1:
                raise _Missing(dotted, part, f"[{part}]: missing section (needed for {dotted})")
            raise _Missing(dotted, table, f"{dotted}: missing")
        cur = cur[part]
    return cur


def _number(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _quantity(text, base: str, key: str, minimum: float | None = 0.0, strict: bool = True) -> float:
    """A quantity with its unit, refused with the key and the text when it cannot be read or is not
    above `minimum` (strict) or at least `minimum` (not strict)."""
    try:
        v = parse_quantity(text, base, key)
    except UnitError as e:
        raise SpecError(str(e)) from None
    if minimum is not None and not (v > minimum if strict else v >= minimum):
        raise SpecError(f"{key}: {text!r} must be {'>' if strict else '>='} {minimum:g} {base}")
    return v


def _q(d: dict, dotted: str, base: str, minimum: float | None = None, strict: bool = True) -> float:
    return _quantity(_get(d, dotted), base, dotted, minimum, strict)


def _fraction(raw: dict, key: str) -> float:
    v = _get(raw, key)
    if not _number(v) or not 0 < v < 1:
        raise SpecError(f"{key}: {v!r} must be a fraction between 0 and 1")
    return float(v)


def _reason(raw: dict, key: str) -> str:
    v = _get(raw, key)
    if not isinstance(v, str) or not v.strip():
        raise SpecError(f"{key}: the physical reason for this choice must be stated")
    return " ".join(v.split())


def _name(raw: dict, key: str) -> str:
    v = _get(raw, key)
    if not isinstance(v, str) or not v.strip():
        raise SpecError(f"{key}: {v!r} must be a non-empty string")
    return v


def _count(v, key: str, minimum: int, what: str = "") -> int:
    if not isinstance(v, int) or isinstance(v, bool) or v < minimum:
        raise SpecError(f"{key}: {v!r} must be a count >= {minimum}{what}")
    return v


_TEMP = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(C)?\s*$")


def parse_temperature(v, key: str = "kit.temperature") -> float:
    """Degrees C from a plain number (25), a number string ("25") or a quantity in degrees C ("25C",
    "25 C", "-40C"); anything else is a SpecError naming the key and the text."""
    if _number(v):
        t = float(v)
    elif isinstance(v, str) and (m := _TEMP.match(v)):
        t = float(m.group(1))
    else:
        raise SpecError(f"{key}: cannot read {v!r} as a temperature in degrees C; write it as 25, \"25\" or \"25C\"")
    if not math.isfinite(t) or t < -273.15:
        raise SpecError(f"{key}: {v!r} is not a temperature in degrees C (below absolute zero or not finite)")
    return t


def expand(text: str, key: str) -> Path:
    """A path with `~` and `~user` expanded (os.path.expanduser); one that still starts with `~` (a user
    that is not known) is a SpecError naming the key, never a folder named `~...`."""
    p = os.path.expanduser(text)
    if p.startswith("~"):
        raise SpecError(f"{key}: {text!r}: {p.split('/')[0]} is not a user's home folder")
    return Path(p)


def _out_path(raw: dict, key: str, spec_path: Path) -> Path:
    """An output path: `~` expanded, then absolute as given, else from the spec file's own folder."""
    p = expand(_name(raw, key), key)
    return p if p.is_absolute() else (spec_path.resolve().parent / p).resolve()


def _search(raw: dict) -> dict:
    """[search]: method (required when the section is given), compare, bracket_half_width, widen_factor,
    widen_times; without the section, every default (method "itp")."""
    s = raw.get("search")
    got = dict(SEARCH_DEFAULTS)
    if s is not None:
        got["method"] = _get(raw, "search.method")
        got.update({k: v for k, v in s.items() if k != "method"})
    if got["method"] not in SEARCH_METHODS:
        raise SpecError(f"search.method: {got['method']!r} is not one of {', '.join(SEARCH_METHODS)}")
    if got["compare"] not in SEARCH_COMPARE:
        raise SpecError(f"search.compare: {got['compare']!r} is not one of {', '.join(SEARCH_COMPARE)}")
    half = _quantity(got["bracket_half_width"], "s", "search.bracket_half_width", 0.0)
    f = got["widen_factor"]
    if not _number(f) or not f > 1:
        raise SpecError(f"search.widen_factor: {f!r} must be a number > 1")
    return {"search_method": got["method"], "search_compare": got["compare"], "bracket_half_width": half,
            "widen_factor": float(f), "widen_times": _count(got["widen_times"], "search.widen_times", 0)}


def _output_name(raw: dict, corner: str) -> str:
    """[output] name: the name of the report, its summary and its figures folder under output.reports, and of
    the default build folder; the corner when not given.  A spec of its own beside the main one (the dense
    reference grids) takes its own name, so that neither run writes over the other's report."""
    v = raw.get("output", {}).get("name")
    if v is None:
        return corner
    if not isinstance(v, str) or not re.fullmatch(r"[A-Za-z0-9_.-]+", v) or v.startswith("."):
        raise SpecError(f"output.name: {v!r} must be a file name of letters, digits, '_', '-' and '.'")
    return v


def _reference_grids(given: dict, grids: dict) -> dict:
    """grids.reference.<arc>: {template, index_1[, index_2]} -> {arc: {"template", "index_1", "index_2"}}, the
    indices in seconds.  The template is a name of the spec's own (written as an lu_table_template of the
    library), not one of the kit templates the spec names; arcs that name the same template give the same grid."""
    out: dict = {}
    by_template: dict = {}
    for arc, g in given.items():
        key = f"grids.reference.{arc}"
        if arc not in REFERENCE_2D + REFERENCE_1D:
            raise SpecError(f"{key}: {arc!r} is not a constraint arc; reference grids are for "
                            f"{', '.join(REFERENCE_2D + REFERENCE_1D)}")
        for k in ("template", "index_1"):
            if k not in g:
                raise _Missing(f"{key}.{k}", key, f"{key}: needs {k}")
        tmpl = g["template"]
        if not isinstance(tmpl, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", tmpl):
            raise SpecError(f"{key}.template: {tmpl!r} is not a Liberty template name (letters, digits, '_')")
        if tmpl in (grids["delay"], grids["constraint"], grids["pulse_width"]):
            raise SpecError(f"{key}.template: {tmpl!r} is a kit template of the spec; a reference grid takes a "
                            "template name of its own")
        two_d = arc in REFERENCE_2D
        if two_d != ("index_2" in g):
            raise SpecError(f"{key}: {arc} tables have {'two indices: needs index_2' if two_d else 'one index: no index_2'}")
        axes = {}
        for ax in ("index_1", "index_2"):
            if ax not in g:
                continue
            vals = g[ax]
            least = REFERENCE_MIN_2D if two_d else REFERENCE_MIN_1D
            if not isinstance(vals, list) or len(vals) < least:
                raise SpecError(f"{key}.{ax}: needs a list of at least {least} quantities "
                                f"(a reference grid is {'at least 7x7' if two_d else 'one-dimensional, at least 3 points'})")
            xs = [_quantity(v, "s", f"{key}.{ax}[{n}]", 0.0) for n, v in enumerate(vals)]
            if any(b <= a for a, b in zip(xs, xs[1:])):
                raise SpecError(f"{key}.{ax}: the grid does not increase: {vals}")
            axes[ax] = xs
        got = {"template": tmpl, "index_1": axes["index_1"], "index_2": axes.get("index_2")}
        prev = by_template.setdefault(tmpl, (arc, got))
        if prev[1]["index_1"] != got["index_1"] or prev[1]["index_2"] != got["index_2"]:
            raise SpecError(f"{key}.template: {tmpl} is also the template of grids.reference.{prev[0]}, "
                            "with another grid")
        out[arc] = got
    return out


def _surrogate(raw: dict, reference: dict) -> dict | None:
    """[surrogate]: the arcs whose reference tables the surrogate predicts, the held-out bounds (the
    specification's: 5 %, 2 ps, removal 3 ps) and whether the baseline runs beside it."""
    s = raw.get("surrogate")
    if s is None:
        return None
    arcs = _get(raw, "surrogate.arcs")
    if not isinstance(arcs, list) or not arcs or any(a not in SURROGATE_ARCS for a in arcs):
        raise SpecError(f"surrogate.arcs: {arcs!r} must be a list of {', '.join(SURROGATE_ARCS)}")
    missing = [a for a in arcs if a not in reference]
    if missing:
        raise SpecError(f"surrogate.arcs: {missing[0]} has no grids.reference.{missing[0]} (the surrogate works "
                        "on reference grids)")
    rel = _get(raw, "surrogate.held_out_rel")
    if not _number(rel) or not 0 < rel < 1:
        raise SpecError(f"surrogate.held_out_rel: {rel!r} must be a fraction between 0 and 1")
    base = _get(raw, "surrogate.baseline")
    if not isinstance(base, bool):
        raise SpecError(f"surrogate.baseline: {base!r} must be true or false")
    return {"arcs": list(arcs), "held_out_rel": float(rel),
            "held_out_abs": _q(raw, "surrogate.held_out_abs", "s", 0.0),
            "held_out_removal": _q(raw, "surrogate.held_out_removal", "s", 0.0), "baseline": base}


# ------------------------------------------------------------------------------------------------
# the corner: kit.corner against kit.temperature, kit.vdd and kit.model_section
#
# A sky130 corner name states its process section, temperature and VDD: tt_025C_1v80 is section tt,
# 25 C, 1.80 V; ss_n40C_1v60 is ss, -40 C, 1.60 V (a kit Liberty of the same conditions with CCS noise
# data adds _ccsnoise).  The spec's temperature, VDD and model section must agree with that name and with
# the kit Liberty of the corner (the operating_conditions group its default_operating_conditions names,
# and nom_temperature, nom_voltage) within these tolerances.  process and nom_process are derating
# factors (1.0 in the kit's Liberty files), not a section: the kit Liberty's section is read from the
# name of its operating_conditions group.  kit.corner_override = "<reason>" leaves these checks out (and
# lets a corner name that does not parse through); the Spec carries the reason for the report.
VDD_TOLERANCE = 1e-3            # V
TEMPERATURE_TOLERANCE = 0.01    # degrees C
_CORNER = re.compile(r"(?P<section>[a-z]{2})_(?:n(?P<neg>\d{2})|(?P<pos>\d{3}))C_(?P<volts>\d)v(?P<hundredths>\d{2})"
                     r"(?:_ccsnoise)?")
_OVERRIDE_HINT = ' (kit.corner_override = "<reason>" runs it anyway)'
_MODEL_SECTION = re.compile(r"^[ \t]*\.lib[ \t]+(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)


def parse_corner(name) -> tuple[str, float, float] | None:
    """A sky130 corner name -> (process section, degrees C, volts), e.g. tt_025C_1v80 -> ("tt", 25.0, 1.8),
    ss_n40C_1v60 -> ("ss", -40.0, 1.6); None for a name that is not of that form."""
    m = _CORNER.fullmatch(name) if isinstance(name, str) else None
    if not m:
        return None
    t = -float(m["neg"]) if m["neg"] else float(m["pos"])
    return m["section"], t, int(m["volts"]) + int(m["hundredths"]) / 100


def _n(x: float) -> str:
    return f"{x:.10g}"


def _agree(spec, source: str, temperature=None, vdd=None, section=None) -> None:
    """The spec's temperature, VDD and model section against one source's; the first disagreement is a
    SpecError naming the key, both values and the source."""
    if temperature is not None and not abs(spec.temperature - temperature) <= TEMPERATURE_TOLERANCE:
        raise SpecError(f"kit.temperature: {_n(spec.temperature)} C disagrees with {source} {_n(temperature)} C "
                        f"(tolerance {_n(TEMPERATURE_TOLERANCE)} C){_OVERRIDE_HINT}")
    if vdd is not None and not abs(spec.vdd - vdd) <= VDD_TOLERANCE:
        raise SpecError(f"kit.vdd: {_n(spec.vdd)} V disagrees with {source} {_n(vdd)} V "
                        f"(tolerance {_n(VDD_TOLERANCE * 1e3)} mV){_OVERRIDE_HINT}")
    if section is not None and spec.model_section != section:
        raise SpecError(f"kit.model_section: {spec.model_section!r} disagrees with {source} {section!r}"
                        f"{_OVERRIDE_HINT}")


def check_corner(spec) -> None:
    """kit.corner's name against kit.temperature, kit.vdd and kit.model_section; reads nothing outside
    the spec.  Left out with kit.corner_override."""
    if spec.corner_override is not None:
        return
    got = parse_corner(spec.corner)
    if got is None:
        raise SpecError(f"kit.corner: {spec.corner!r} is not a sky130 corner name (<section>_<temperature>C_"
                        f"<volts>v<hundredths>, e.g. tt_025C_1v80, ss_n40C_1v60){_OVERRIDE_HINT}")
    section, t, v = got
    source = f"the corner name {spec.corner}:"
    _agree(spec, f"{source} temperature", temperature=t)
    _agree(spec, f"{source} VDD", vdd=v)
    _agree(spec, f"{source} process section", section=section)


def check_kit_corner(spec) -> None:
    """The kit Liberty of the corner (its header only, kit.light_operating_conditions) against
    kit.temperature, kit.vdd and kit.model_section.  Left out with kit.corner_override."""
    if spec.corner_override is not None:
        return
    from .kit import LibertyReadError, light_operating_conditions
    lib = spec.kit_liberty
    try:
        oc = light_operating_conditions(lib)
    except LibertyReadError as e:
        raise SpecError(f"kit.corner: the kit Liberty cannot be read: {e}") from None
    where = f"the kit Liberty {lib.name}:"
    name = oc["name"]
    got = parse_corner(name)
    if got is None:
        raise SpecError(f"kit.corner: {where} operating_conditions({name}) is not a sky130 corner name"
                        f"{_OVERRIDE_HINT}")
    if oc["nom_process"] != oc["process"]:
        raise SpecError(f"kit.corner: {where} nom_process {_n(oc['nom_process'])} differs from "
                        f"operating_conditions({name}) process {_n(oc['process'])}")
    _agree(spec, f"{where} operating_conditions({name}) temperature", temperature=oc["temperature"])
    _agree(spec, f"{where} nom_temperature", temperature=oc["nom_temperature"])
    _agree(spec, f"{where} operating_conditions({name}) voltage", vdd=oc["voltage"])
    _agree(spec, f"{where} nom_voltage", vdd=oc["nom_voltage"])
    _agree(spec, f"{where} operating_conditions({name}) process section", section=got[0])


def model_sections(models: Path) -> list[str]:
    """The sections a SPICE model file defines: the argument of each `.lib <section>` line, in file order
    (a `.lib <file> <section>` line includes a section and is not one)."""
    try:
        text = Path(models).read_text()
    except UnicodeDecodeError as e:
        raise SpecError(f"kit.models: {models} is not a text file: {e}") from None
    return _MODEL_SECTION.findall(text)


def check_model_section(spec) -> None:
    """kit.model_section is a section of kit.models."""
    found = model_sections(spec.models)
    if spec.model_section not in found:
        raise SpecError(f"kit.model_section: {spec.model_section!r} is not a section of {spec.models}; its .lib "
                        f"sections are {', '.join(found) if found else 'none'}")


# ------------------------------------------------------------------------------------------------
# reading and checking, in order

def check_tools(tools=TOOLS):
    missing = [t for t in tools if shutil.which(t) is None]
    if missing:
        raise SpecError(f"tools: not found on PATH: {', '.join(missing)}")


def check_files(spec, *, env=None, check_kit=True, tools=TOOLS) -> None:
    """The tools on PATH, PDK_ROOT, and the kit's folders and files the spec names, that each is there
    (check_kit_contents reads what they hold).  check_kit=False leaves out the kit's folders and files."""
    env = os.environ if env is None else env
    if tools:
        check_tools(tools)
    if not env.get("PDK_ROOT"):
        raise SpecError("PDK_ROOT: not set; it must name the folder that holds the kit")
    expand(env["PDK_ROOT"], "PDK_ROOT")
    if not check_kit:
        return
    if not spec.pdk_root.is_dir():
        raise SpecError(f"PDK_ROOT: {spec.pdk_root} is not a folder")
    if not spec.kit_dir.is_dir():
        raise SpecError(f"kit.pdk: {spec.pdk!r} is not a kit under $PDK_ROOT")
    if not (spec.kit_dir / "libs.ref" / spec.library).is_dir():
        raise SpecError(f"kit.library: {spec.library!r} is not a library of the kit {spec.pdk}")
    if not spec.kit_liberty.is_file():
        raise SpecError(f"kit.corner: no kit Liberty {spec.kit_liberty.name} for corner {spec.corner!r}")
    if not spec.models.is_file():
        raise SpecError(f"kit.models: {spec.models} not found")


def check_kit_contents(spec) -> None:
    """What the kit's files hold: the model section in the model file, the kit Liberty's operating point
    (check_kit_corner), each cell in the kit Liberty with the arcs asked for, and its layout."""
    check_model_section(spec)
    check_kit_corner(spec)
    for i, c in enumerate(spec.cells):
        _check_kit_cell(spec, i, c)
        if not spec.mag(c.name).is_file():
            raise SpecError(f"cell: no layout {c.name}.mag in the kit")


def read(path, *, env=None) -> Spec:
    """The spec file's own checks, reading nothing else: TOML, sections and keys, every value (an unknown
    key named), then the corner name against the temperature, VDD and model section (check_corner)."""
    env = os.environ if env is None else env
    path = expand(str(path), "spec")
    if not path.is_file():
        raise SpecError(f"spec: no such file {path}")
    data = path.read_bytes()
    try:
        raw = tomllib.loads(data.decode("utf-8"))
    except UnicodeDecodeError as e:
        raise SpecError(f"spec: {path} is not UTF-8 text: {e}") from None
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"spec: {path} is not valid TOML: {e}") from None
    unknown = _check_layout(raw)
    try:
        spec = _read(raw, path, env)
    except _Missing as e:
        near = unknown.get(e.table)
        if near:
            raise SpecError(f"{_unknown_message(near[0])} ({e.key}: missing)") from None
        raise SpecError(str(e)) from None
    for keys in unknown.values():
        raise SpecError(_unknown_message(keys[0]))
    spec.sha256 = hashlib.sha256(data).hexdigest()
    check_corner(spec)
    return spec


def load(path, *, env=None, check_kit=True, tools=TOOLS) -> Spec:
    """Read and check a spec.  Raises SpecError naming the key, the first problem only; writes nothing.

    In this order: the spec file's own checks (read), then the tools on PATH, PDK_ROOT and the kit's files
    (check_files), then what the kit's files hold (check_kit_contents; left out with check_kit=False, as are
    the kit's folders and files).  The kit Liberty is not parsed whole here (kit.light_*)."""
    spec = read(path, env=env)
    check_files(spec, env=env, check_kit=check_kit, tools=tools)
    if check_kit:
        check_kit_contents(spec)
    return spec


def _read(raw: dict, path: Path, env) -> Spec:
    # PDK_ROOT is only read here (`~` expanded); check_files refuses it unset or not a folder
    pdk_root = Path(os.path.expanduser(env.get("PDK_ROOT") or ""))

    pdk = _get(raw, "kit.pdk")
    if not isinstance(pdk, str) or not pdk or "/" in pdk:
        raise SpecError(f"kit.pdk: {pdk!r} is not a kit name")
    library = _name(raw, "kit.library")
    if "/" in library:
        raise SpecError(f"kit.library: {library!r} is not a library name")
    corner = _name(raw, "kit.corner")
    if "/" in corner:
        raise SpecError(f"kit.corner: {corner!r} is not a corner name")
    models = pdk_root / pdk / expand(_name(raw, "kit.models"), "kit.models")
    model_section = _name(raw, "kit.model_section")
    temperature = parse_temperature(_get(raw, "kit.temperature"))
    vdd = _q(raw, "kit.vdd", "V", 0.0)
    override = raw["kit"].get("corner_override")
    if override is not None and (not isinstance(override, str) or not override.strip()):
        raise SpecError(f"kit.corner_override: {override!r}: the reason the corner checks are left out must be "
                        "stated")
    override = " ".join(override.split()) if override is not None else None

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
        if not isinstance(fr, list) or not fr or not all(_number(x) and 0 < x < 1 for x in fr):
            raise SpecError(f"criterion_study.fractions: {fr!r} must be a list of fractions between 0 and 1")
        loads = _get(raw, "criterion_study.loads")
        if not isinstance(loads, list) or not loads or any(x not in STUDY_LOADS for x in loads):
            raise SpecError(f"criterion_study.loads: {loads!r} must be a list of {', '.join(STUDY_LOADS)}")
        study = {"fractions": [float(x) for x in fr], "loads": list(loads),
                 "cells": raw["criterion_study"].get("cells")}

    resolution = _q(raw, "bisection.resolution", "s", 0.0)
    max_it = _count(_get(raw, "bisection.max_iterations"), "bisection.max_iterations", 1)
    search = _search(raw)

    workers = _count(_get(raw, "simulation.workers"), "simulation.workers", 0, " (0: one per core)")

    grids = dict(_get(raw, "grids"))
    for k in ("delay", "constraint", "pulse_width"):
        if k not in grids:
            raise _Missing(f"grids.{k}", "grids",
                           f"grids.{k}: missing (the name of the kit template the grid comes from)")
        if not isinstance(grids[k], str) or not grids[k]:
            raise SpecError(f"grids.{k}: {grids[k]!r} must be the name of the kit template the grid comes from")
    overrides = {}
    for tmpl, ov in (grids.pop("override", None) or {}).items():
        # an optional grid given in the spec instead of the kit's, per template
        if tmpl not in (grids["delay"], grids["constraint"], grids["pulse_width"]):
            raise SpecError(f"grids.override.{tmpl}: not one of the spec's templates")
        if "index_1" not in ov:
            raise _Missing(f"grids.override.{tmpl}.index_1", f"grids.override.{tmpl}",
                           f"grids.override.{tmpl}: needs index_1")
        got = {}
        for ax in ("index_1", "index_2"):
            if ax not in ov:
                continue
            vals = ov[ax]
            if not isinstance(vals, list) or len(vals) < 2:
                raise SpecError(f"grids.override.{tmpl}.{ax}: needs a list of at least two quantities")
            base = "F" if (ax == "index_2" and tmpl == grids["delay"]) else "s"
            xs = [_quantity(v, base, f"grids.override.{tmpl}.{ax}[{n}]", None) for n, v in enumerate(vals)]
            if any(b <= a for a, b in zip(xs, xs[1:])):
                raise SpecError(f"grids.override.{tmpl}.{ax}: the grid does not increase: {vals}")
            if xs[0] <= 0:
                raise SpecError(f"grids.override.{tmpl}.{ax}: values must be > 0")
            got[ax] = xs
        overrides[tmpl] = got
    grids["override"] = overrides
    reference = _reference_grids(grids.pop("reference", None) or {}, grids)
    surrogate = _surrogate(raw, reference)

    bound = _get(raw, "kit_gate.median_rel_error")
    if not _number(bound) or not 0 < bound <= 0.10:
        raise SpecError(f"kit_gate.median_rel_error: {bound!r} must be in (0, 0.10]")
    class_bounds = {}
    given = raw["kit_gate"].get("class_bound") or {}
    if given:
        from .kitgate import CLASSES
    for cls, v in given.items():
        key = f"kit_gate.class_bound.{cls}"
        if cls not in CLASSES:
            raise SpecError(f"{key}: unknown class {cls!r}; the classes are {', '.join(CLASSES)}")
        if "bound" not in v or not isinstance(v.get("reason"), str) or not v["reason"].strip():
            raise _Missing(f"{key}.{'bound' if 'bound' not in v else 'reason'}", key,
                           f"{key}: needs bound and a measured reason")
        b = v["bound"]
        if not _number(b) or not 0 < b <= 0.20:
            raise SpecError(f"{key}.bound: {b!r} must be a number in (0, 0.20]")
        class_bounds[cls] = (float(b), v["reason"])

    sta = {k: _q(raw, f"sta.{k}", "s", 0.0) for k in ("clock_period", "clock_transition", "input_transition")}
    sta["reset_input_delay"] = _q(raw, "sta.reset_input_delay", "s", 0.0, strict=False)
    sta["output_load"] = _q(raw, "sta.output_load", "F", 0.0, strict=False)
    timed_path = {"wire_load": _q(raw, "timed_path.wire_load", "F", 0.0, strict=False),
                  "clock_transition": _q(raw, "timed_path.clock_transition", "s", 0.0),
                  "tolerance": _fraction(raw, "timed_path.tolerance")}

    stress = _get(raw, "layout.stress_parameters")
    if not isinstance(stress, bool):
        raise SpecError(f"layout.stress_parameters: {stress!r} must be true or false")

    cells = []
    seen = set()
    raw_cells = raw.get("cell")
    if not isinstance(raw_cells, list) or not raw_cells:
        raise SpecError("cell: at least one [[cell]] is needed")
    prefix = f"{library}__"
    names = [c.get("name") for c in raw_cells]
    if all(isinstance(n, str) for n in names) and not any(n.startswith(prefix) for n in names):
        # no cell is of the library: the library is named, not the first cell
        raise SpecError(f"kit.library: {library!r} is the library of none of the cells (cell[0].name "
                        f"{names[0]!r}; a cell name is <library>__<cell>)")
    for i, c in enumerate(raw_cells):
        for k in ARRAYS["cell"]:
            if k not in c:
                raise _Missing(f"cell[{i}].{k}", f"cell[{i}]", f"cell[{i}].{k}: missing")
        name = c["name"]
        if not isinstance(name, str) or not re.fullmatch(rf"{re.escape(str(library))}__[A-Za-z0-9_]+", name):
            raise SpecError(f"cell[{i}].name: {name!r} is not a cell name of {library} (<library>__<cell>)")
        if name in seen:
            raise SpecError(f"cell[{i}].name: {name} given twice")
        seen.add(name)
        kind = c["kind"]
        if not isinstance(kind, str) or kind not in KINDS:
            raise SpecError(f"cell[{i}].kind: {kind!r} is not one of {', '.join(KINDS)}")
        if kind == "comb" and name not in COMB_CELLS:
            raise SpecError(f"cell[{i}].name: unknown cell {name!r} of kind comb; known: {', '.join(COMB_CELLS)}")
        arcs = c["arcs"]
        if not isinstance(arcs, list) or not arcs or not all(isinstance(a, str) for a in arcs):
            raise SpecError(f"cell[{i}].arcs: {arcs!r} must be a list of arc names")
        bad = [a for a in arcs if a not in KINDS[kind]]
        if bad:
            raise SpecError(f"cell[{i}].arcs: unknown arc {bad[0]!r} for kind {kind}; known: "
                            f"{', '.join(sorted(KINDS[kind]))}")
        if "capacitance" not in arcs:
            raise SpecError(f"cell[{i}].arcs: {name} lacks capacitance: a Liberty cell needs every input pin's "
                            "capacitance")
        cells.append(CellSpec(name, kind, list(arcs)))

    if surrogate:
        asked = {a for c in cells for a in c.arcs}
        for a in surrogate["arcs"]:
            if a not in asked:
                raise SpecError(f"surrogate.arcs: {a} is not an arc any [[cell]] asks for (nothing to predict)")

    if study:
        flops = [c.name for c in cells if c.kind == "flop"]
        sc = study["cells"]
        if sc is None:
            sc = flops
        elif not isinstance(sc, list) or not sc or any(x not in flops for x in sc):
            raise SpecError(f"criterion_study.cells: {sc!r} must be a list of the spec's flop cells")
        study["cells"] = list(sc)

    spec = Spec(
        path=path, raw=raw, pdk_root=pdk_root, pdk=pdk, library=library, corner=corner, models=models,
        model_section=model_section, temperature=temperature, vdd=vdd,
        library_name=_name(raw, "output.library_name"), liberty_out=_out_path(raw, "output.liberty", path),
        reports=_out_path(raw, "output.reports", path),
        tstep=_q(raw, "simulation.tstep", "s", 0.0),
        tmax=_q(raw, "simulation.tmax", "s", 0.0),
        workers=workers, resolution=resolution, max_iterations=max_it,
        constraint_load=_q(raw, "constraint_runs.output_load", "F", 0.0),
        pushout_fraction=frac, pushout_reason=reason, glitch_fraction=glitch, glitch_reason=glitch_reason,
        constraint_load_reason=load_reason, criteria=criteria, study=study, stress_parameters=stress,
        grids=grids, rail_fraction=_fraction(raw, "pulse_width.rail_fraction"),
        max_transition=_q(raw, "limits.max_transition", "s", 0.0),
        kit_median_bound=float(bound), kit_class_bounds=class_bounds, sta=sta, timed_path=timed_path,
        cells=cells, **search,
        output_name=_output_name(raw, corner), reference_grids=reference, surrogate=surrogate,
        corner_override=override,
    )
    return spec


def _check_kit_cell(spec, i: int, c) -> None:
    """The kit Liberty holds the cell; a flop's function derives its experiments and carries every arc
    kind asked for (the cell's group read alone, kit.light_cell_info)."""
    from . import flop
    from .kit import LibertyReadError, TableNotFound, light_cell_info, light_cell_names
    try:
        if c.name not in light_cell_names(spec.kit_liberty):
            raise SpecError(f"cell[{i}].name: unknown cell {c.name!r}: not in the kit Liberty "
                            f"{spec.kit_liberty.name}")
        if c.kind != "flop":
            return
        info = light_cell_info(spec.kit_liberty, c.name)
        have = {a.arc for a in flop.arcdefs(info)} | {"capacitance"}
    except flop.NotBuilt as e:
        raise SpecError(f"cell[{i}].kind: flop: {e}") from None
    except (LibertyReadError, TableNotFound) as e:
        raise SpecError(f"cell[{i}].name: {e}") from None
    missing = [a for a in c.arcs if a not in have]
    if missing:
        raise SpecError(f"cell[{i}].arcs: {c.name} carries no {missing[0]} arc in the kit Liberty")
