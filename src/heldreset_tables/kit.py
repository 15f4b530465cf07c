"""Reading Liberty files: the kit's (header, templates, grids, reference values) and our own written one.

The kit Liberty is read for its header, its lu_table_template groups, the index values (grids) of its
tables and as the reference our values are compared with.  Nothing here copies kit table values into
a written library: the writer (liberty.py) only takes model.Cell objects built from simulation.

Parsing uses liberty-parser.  The kit's tt Liberty takes about 5 s to parse, so a parsed library is
cached in-process, one per path (functools.lru_cache on the path); a file whose size, modification time
or inode changed is parsed again.  Each worker process keeps its own cache.
"""
from __future__ import annotations

import functools
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from . import model
from .units import liberty_cap_unit_farads

# Templates the written library uses (spec [grids]); read_header requires them in the kit.
REQUIRED_TEMPLATES = ("del_1_7_7", "vio_3_3_1", "constraint_3_0_1")

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)

TABLE_NAMES = model.DELAY_TABLES + model.CONSTRAINT_TABLES


class LibertyReadError(ValueError):
    """A Liberty file is missing, empty, garbled, or lacks something we need from it."""


class TableNotFound(KeyError):
    """The asked-for pin, timing group or table is not in the Liberty file."""

    def __str__(self):  # KeyError would print the message with quotes around it
        return str(self.args[0]) if self.args else ""


# --------------------------------------------------------------------------------------------------
# parsing and small value helpers


def _parse(path: str):
    try:
        text = Path(path).read_text()
    except UnicodeDecodeError as e:
        raise LibertyReadError(f"{path}: not a text file: {e}") from None
    if not text.strip():
        raise LibertyReadError(f"{path}: empty Liberty file")
    try:
        lib = parse_liberty(text)
    except Exception as e:  # liberty-parser raises its own errors and assertion errors
        raise LibertyReadError(f"{path}: cannot parse as Liberty: {e}") from None
    if lib.group_name != "library":
        raise LibertyReadError(f"{path}: top group is {lib.group_name!r}, expected 'library'")
    return lib


@functools.lru_cache(maxsize=None)
def _cache_entry(path: str) -> dict:
    """One cache slot per path: {"stamp": (size, mtime_ns, inode), "lib": parsed library}."""
    return {}


def load_library(lib_path):
    """The parsed library group of a Liberty file.  Cached per path in-process; parsed again when
    the file's size, modification time or inode changed."""
    p = Path(lib_path)
    if not p.is_file():
        raise LibertyReadError(f"{p}: no such Liberty file")
    st = p.stat()
    stamp = (st.st_size, st.st_mtime_ns, st.st_ino)
    entry = _cache_entry(str(p.resolve()))
    if entry.get("stamp") != stamp:
        entry.clear()
        lib = _parse(str(p))
        entry.update(stamp=stamp, lib=lib)
    return entry["lib"]


def clear_cache() -> None:
    _cache_entry.cache_clear()


def _s(v) -> str | None:
    """Attribute or group argument as a plain string (quoted or not in the file)."""
    if v is None:
        return None
    if hasattr(v, "value") and not isinstance(v, (int, float)):
        v = v.value
    return str(v).strip().strip('"')


def _f(v, what: str) -> float:
    if v is None:
        raise LibertyReadError(f"{what}: missing")
    try:
        x = float(_s(v) if not isinstance(v, (int, float)) else v)
    except (TypeError, ValueError):
        raise LibertyReadError(f"{what}: {v!r} is not a number") from None
    if not math.isfinite(x):
        raise LibertyReadError(f"{what}: {x!r} is not finite")
    return x


def _opt_f(v, what: str) -> float | None:
    return None if v is None else _f(v, what)


def _one(group, key: str, where: str):
    vals = group.get_attributes(key)
    if not vals:
        return None
    if len(vals) > 1:
        raise LibertyReadError(f"{where}: attribute {key} given {len(vals)} times")
    return vals[0]


def _need(group, key: str, where: str):
    v = _one(group, key, where)
    if v is None:
        raise LibertyReadError(f"{where}: attribute {key} missing")
    return v


def _numbers(v, what: str) -> list[float]:
    """index_1("a, b, c") or values("a, b", "c, d") -> list of floats per string."""
    if v is None:
        raise LibertyReadError(f"{what}: missing")
    parts = v if isinstance(v, list) else [v]
    rows = []
    for part in parts:
        text = _s(part).replace("\\\n", " ")
        items = [t for t in (x.strip() for x in text.split(",")) if t != ""]
        try:
            row = [float(t) for t in items]
        except ValueError:
            raise LibertyReadError(f"{what}: cannot read numbers in {text!r}") from None
        if not row:
            raise LibertyReadError(f"{what}: empty list")
        rows.append(row)
    return rows


def _one_row(v, what: str) -> list[float]:
    rows = _numbers(v, what)
    if len(rows) != 1:
        raise LibertyReadError(f"{what}: {len(rows)} strings, expected 1")
    return rows[0]


def _groups(group, type_name: str, arg: str | None = None):
    out = []
    for g in group.groups:
        if g.group_name != type_name:
            continue
        if arg is not None and (not g.args or _s(g.args[0]) != arg):
            continue
        out.append(g)
    return out


def _norm_when(w: str | None) -> str | None:
    return None if w is None else "".join(_s(w).split())


# --------------------------------------------------------------------------------------------------
# header


def read_header(kit_lib, templates=REQUIRED_TEMPLATES) -> model.KitHeader:
    """The header of a Liberty file: units, thresholds, operating conditions, voltage maps, templates."""
    kit_lib = Path(kit_lib)
    lib = load_library(kit_lib)
    where = f"{kit_lib.name}: library"
    if not lib.args:
        raise LibertyReadError(f"{where}: library group has no name")

    def text(key):
        return _s(_need(lib, key, where))

    def num(key):
        return _f(_need(lib, key, where), f"{where}: {key}")

    clu = _need(lib, "capacitive_load_unit", where)
    if not isinstance(clu, list) or len(clu) != 2:
        raise LibertyReadError(f"{where}: capacitive_load_unit {clu!r} is not (value, unit)")
    cap_unit = (_f(clu[0], f"{where}: capacitive_load_unit"), _s(clu[1]).lower())
    liberty_cap_unit_farads(cap_unit)  # refuses an unknown unit name

    operating_conditions = _operating_conditions(lib, where)
    default_oc = operating_conditions["name"]

    vmaps = []
    for v in lib.get_attributes("voltage_map"):
        if not isinstance(v, list) or len(v) != 2:
            raise LibertyReadError(f"{where}: voltage_map {v!r} is not (name, voltage)")
        vmaps.append((_s(v[0]), _f(v[1], f"{where}: voltage_map {_s(v[0])}")))
    if not vmaps:
        raise LibertyReadError(f"{where}: no voltage_map")

    tmpl = {}
    for name in templates:
        gs = _groups(lib, "lu_table_template", name)
        if len(gs) != 1:
            raise LibertyReadError(f"{where}: lu_table_template {name} found {len(gs)} times, expected 1")
        tmpl[name] = _read_template(gs[0], f"{where}: lu_table_template({name})")

    return model.KitHeader(
        library_name=_s(lib.args[0]),
        time_unit=text("time_unit"),
        voltage_unit=text("voltage_unit"),
        current_unit=text("current_unit"),
        pulling_resistance_unit=text("pulling_resistance_unit"),
        leakage_power_unit=text("leakage_power_unit"),
        capacitive_load_unit=cap_unit,
        thresholds={k: num(k) for k in THRESHOLDS},
        slew_derate_from_library=num("slew_derate_from_library"),
        operating_conditions=operating_conditions,
        default_operating_conditions=default_oc,
        nom_process=num("nom_process"),
        nom_voltage=num("nom_voltage"),
        nom_temperature=num("nom_temperature"),
        voltage_map=vmaps,
        default_max_transition=num("default_max_transition"),
        templates=tmpl,
    )


def _operating_conditions(lib, where: str) -> dict:
    """The operating_conditions group that default_operating_conditions names: name, process, voltage,
    temperature, tree_type."""
    default_oc = _s(_need(lib, "default_operating_conditions", where))
    ocs = _groups(lib, "operating_conditions")
    if not ocs:
        raise LibertyReadError(f"{where}: no operating_conditions group")
    named = [g for g in ocs if g.args and _s(g.args[0]) == default_oc]
    if len(named) != 1:
        raise LibertyReadError(f"{where}: default_operating_conditions {default_oc!r} names "
                               f"{len(named)} operating_conditions groups, expected 1")
    oc = named[0]
    ow = f"{where}: operating_conditions({default_oc})"
    return {
        "name": default_oc,
        "process": _f(_need(oc, "process", ow), f"{ow}: process"),
        "voltage": _f(_need(oc, "voltage", ow), f"{ow}: voltage"),
        "temperature": _f(_need(oc, "temperature", ow), f"{ow}: temperature"),
        "tree_type": _s(_need(oc, "tree_type", ow)),
    }


def _read_template(g, where: str) -> dict:
    out = {}
    for k in ("variable_1", "variable_2", "variable_3"):
        v = _one(g, k, where)
        if v is not None:
            out[k] = _s(v)
    if "variable_1" not in out:
        raise LibertyReadError(f"{where}: variable_1 missing")
    for k in ("index_1", "index_2", "index_3"):
        v = _one(g, k, where)
        if v is not None:
            out[k] = _one_row(v, f"{where}: {k}")
    for i in (1, 2, 3):
        if (f"variable_{i}" in out) != (f"index_{i}" in out):
            raise LibertyReadError(f"{where}: variable_{i} and index_{i} must come together")
    return out


# --------------------------------------------------------------------------------------------------
# cells, pins, timing groups, tables


def _cell_group(lib, lib_path: Path, cell: str):
    gs = _groups(lib, "cell", cell)
    if not gs:
        raise TableNotFound(f"{lib_path.name}: no cell {cell!r}")
    if len(gs) > 1:
        raise LibertyReadError(f"{lib_path.name}: cell {cell!r} given {len(gs)} times")
    return gs[0]


def _pin_group(cg, lib_path: Path, cell: str, pin: str):
    gs = _groups(cg, "pin", pin)
    if not gs:
        have = sorted(_s(g.args[0]) for g in _groups(cg, "pin") if g.args)
        raise TableNotFound(f"{lib_path.name}: cell {cell} has no pin {pin!r} (pins: {', '.join(have)})")
    if len(gs) > 1:
        raise LibertyReadError(f"{lib_path.name}: cell {cell} pin {pin!r} given {len(gs)} times")
    return gs[0]


def _timing_desc(tg) -> str:
    w = _one(tg, "when", "timing")
    return (f"related_pin={_s(_one(tg, 'related_pin', 'timing'))} "
            f"timing_type={_s(_one(tg, 'timing_type', 'timing')) or 'combinational'}"
            + (f" when={_s(w)}" if w is not None else ""))


def _find_timing(pg, where: str, related_pin: str, timing_type: str, when: str | None):
    want_when = _norm_when(when)
    timings = _groups(pg, "timing")
    hits = []
    for tg in timings:
        if _s(_one(tg, "related_pin", where)) != related_pin:
            continue
        if (_s(_one(tg, "timing_type", where)) or "combinational") != timing_type:
            continue
        if _norm_when(_one(tg, "when", where)) != want_when:
            continue
        hits.append(tg)
    if not hits:
        have = "; ".join(_timing_desc(t) for t in timings) or "none"
        raise TableNotFound(f"{where}: no timing group related_pin={related_pin} timing_type={timing_type}"
                            f"{' when=' + when if when else ' without when'} (present: {have})")
    if len(hits) > 1:
        raise LibertyReadError(f"{where}: {len(hits)} timing groups related_pin={related_pin} "
                               f"timing_type={timing_type} when={when}")
    return hits[0]


def _templates_of(lib) -> dict[str, dict]:
    out = {}
    for g in _groups(lib, "lu_table_template"):
        if g.args:
            try:
                out[_s(g.args[0])] = _read_template(g, f"lu_table_template({_s(g.args[0])})")
            except LibertyReadError:
                pass
    return out


def _table_from_group(lib, tb, where: str) -> model.Table:
    template = _s(tb.args[0]) if tb.args else None
    if not template:
        raise LibertyReadError(f"{where}: table group has no template name")
    i1 = _one(tb, "index_1", where)
    i2 = _one(tb, "index_2", where)
    tmpl = _templates_of(lib).get(template, {}) if i1 is None else {}
    if i1 is not None:
        idx1 = _one_row(i1, f"{where}: index_1")
    elif "index_1" in tmpl:
        idx1 = list(tmpl["index_1"])
    else:
        raise LibertyReadError(f"{where}: table {template} has no index_1 (scalar tables are not supported)")
    if i2 is not None:
        idx2 = _one_row(i2, f"{where}: index_2")
    elif i1 is None and "index_2" in tmpl:
        idx2 = list(tmpl["index_2"])
    else:
        idx2 = None
    rows = _numbers(_need(tb, "values", where), f"{where}: values")
    if idx2 is None:
        flat = [x for r in rows for x in r]
        values = np.array(flat, dtype=float)
    else:
        if len({len(r) for r in rows}) != 1:
            raise LibertyReadError(f"{where}: values rows have different lengths")
        values = np.array(rows, dtype=float)
    try:
        return model.Table(template=template, index_1=idx1, values=values, index_2=idx2)
    except ValueError as e:
        raise LibertyReadError(f"{where}: {e}") from None


def _read_table(lib_path, cell, pin, related_pin, timing_type, table, when) -> model.Table:
    lib_path = Path(lib_path)
    lib = load_library(lib_path)
    pg = _pin_group(_cell_group(lib, lib_path, cell), lib_path, cell, pin)
    where = f"{lib_path.name}: {cell}/{pin}"
    tg = _find_timing(pg, where, related_pin, timing_type, when)
    where = f"{where} {_timing_desc(tg)}"
    tbs = _groups(tg, table)
    if not tbs:
        have = sorted({g.group_name for g in tg.groups})
        raise TableNotFound(f"{where}: no table {table} (present: {', '.join(have) or 'none'})")
    if len(tbs) > 1:
        raise LibertyReadError(f"{where}: table {table} given {len(tbs)} times")
    return _table_from_group(lib, tbs[0], f"{where} {table}")


def kit_table(kit_lib, cell: str, pin: str, related_pin: str, timing_type: str, table: str,
              when: str | None = None) -> model.Table:
    """One table of a kit cell: index_1, index_2 and values as floats, and the template name.

    when=None selects the timing group without a when condition.  Raises TableNotFound (a KeyError)
    naming what is absent and what is present.  Use it for grids and as the reference, never to fill
    a written library."""
    return _read_table(kit_lib, cell, pin, related_pin, timing_type, table, when)


def read_written_table(lib_path, cell: str, pin: str, related_pin: str, timing_type: str, table: str,
                       when: str | None = None) -> model.Table:
    """One table read back from a Liberty file this project wrote (same rules as kit_table)."""
    return _read_table(lib_path, cell, pin, related_pin, timing_type, table, when)


def kit_pin_caps(kit_lib, cell: str, pin: str) -> dict[str, float | None]:
    """capacitance, rise_capacitance, fall_capacitance of a pin, in the file's capacitive_load_unit."""
    kit_lib = Path(kit_lib)
    lib = load_library(kit_lib)
    pg = _pin_group(_cell_group(lib, kit_lib, cell), kit_lib, cell, pin)
    where = f"{kit_lib.name}: {cell}/{pin}"
    out = {k: _opt_f(_one(pg, k, where), f"{where}: {k}")
           for k in ("capacitance", "rise_capacitance", "fall_capacitance")}
    if all(v is None for v in out.values()):
        raise TableNotFound(f"{where}: pin has no capacitance")
    return out


@dataclass
class KitTiming:
    related_pin: str
    timing_type: str
    timing_sense: str | None
    when: str | None
    sdf_cond: str | None
    related_output_pin: str | None
    tables: list[str] = field(default_factory=list)      # table group names, e.g. cell_rise


@dataclass
class KitPin:
    name: str
    direction: str
    function: str | None
    clock: bool
    capacitance: float | None
    rise_capacitance: float | None
    fall_capacitance: float | None
    max_transition: float | None
    max_capacitance: float | None
    related_power_pin: str | None
    related_ground_pin: str | None
    timings: list[KitTiming] = field(default_factory=list)


@dataclass
class KitCell:
    name: str
    area: float
    cell_footprint: str | None
    pg_pins: list[tuple]           # (name, pg_type, voltage_name, related_bias_pin, physical_connection)
    ff: model.FFGroup | None
    pins: dict[str, KitPin]        # in file order

    def pin(self, name: str) -> KitPin:
        if name not in self.pins:
            raise TableNotFound(f"{self.name} has no pin {name!r}")
        return self.pins[name]


def kit_cell_info(kit_lib, cell: str) -> KitCell:
    """Structure of a cell: area, footprint, pg pins, ff group, pins and their timing groups
    (related_pin, timing_type, timing_sense, when, sdf_cond, related_output_pin, table names)."""
    kit_lib = Path(kit_lib)
    return _cell_info(_cell_group(load_library(kit_lib), kit_lib, cell), kit_lib, cell)


def _cell_info(cg, kit_lib: Path, cell: str) -> KitCell:
    """kit_cell_info of a parsed cell group."""
    where = f"{kit_lib.name}: {cell}"
    pg_pins = []
    for g in _groups(cg, "pg_pin"):
        w = f"{where} pg_pin"
        pg_pins.append((_s(g.args[0]), _s(_one(g, "pg_type", w)), _s(_one(g, "voltage_name", w)),
                        _s(_one(g, "related_bias_pin", w)), _s(_one(g, "physical_connection", w))))
    ff = None
    ffs = _groups(cg, "ff")
    if len(ffs) > 1:
        raise LibertyReadError(f"{where}: {len(ffs)} ff groups")
    if ffs:
        g = ffs[0]
        if len(g.args) != 2:
            raise LibertyReadError(f"{where}: ff group needs two variables, has {g.args!r}")
        w = f"{where} ff"
        ff = model.FFGroup(iq=_s(g.args[0]), iqn=_s(g.args[1]),
                           clocked_on=_s(_need(g, "clocked_on", w)), next_state=_s(_need(g, "next_state", w)),
                           clear=_s(_one(g, "clear", w)), preset=_s(_one(g, "preset", w)),
                           clear_preset_var1=_s(_one(g, "clear_preset_var1", w)),
                           clear_preset_var2=_s(_one(g, "clear_preset_var2", w)))
    pins = {}
    for g in _groups(cg, "pin"):
        name = _s(g.args[0])
        w = f"{where}/{name}"
        timings = []
        for tg in _groups(g, "timing"):
            tw = f"{w} timing"
            timings.append(KitTiming(
                related_pin=_s(_need(tg, "related_pin", tw)),
                timing_type=_s(_one(tg, "timing_type", tw)) or "combinational",
                timing_sense=_s(_one(tg, "timing_sense", tw)),
                when=_s(_one(tg, "when", tw)),
                sdf_cond=_s(_one(tg, "sdf_cond", tw)),
                related_output_pin=_s(_one(tg, "related_output_pin", tw)),
                tables=[t.group_name for t in tg.groups if t.group_name in TABLE_NAMES]))
        clock = _s(_one(g, "clock", w))
        pins[name] = KitPin(
            name=name, direction=_s(_need(g, "direction", w)), function=_s(_one(g, "function", w)),
            clock=(clock or "").lower() == "true",
            capacitance=_opt_f(_one(g, "capacitance", w), f"{w}: capacitance"),
            rise_capacitance=_opt_f(_one(g, "rise_capacitance", w), f"{w}: rise_capacitance"),
            fall_capacitance=_opt_f(_one(g, "fall_capacitance", w), f"{w}: fall_capacitance"),
            max_transition=_opt_f(_one(g, "max_transition", w), f"{w}: max_transition"),
            max_capacitance=_opt_f(_one(g, "max_capacitance", w), f"{w}: max_capacitance"),
            related_power_pin=_s(_one(g, "related_power_pin", w)),
            related_ground_pin=_s(_one(g, "related_ground_pin", w)),
            timings=timings)
    return KitCell(name=cell, area=_f(_need(cg, "area", where), f"{where}: area"),
                   cell_footprint=_s(_one(cg, "cell_footprint", where)), pg_pins=pg_pins, ff=ff, pins=pins)


def cell_names(lib_path) -> list[str]:
    """Names of the cells in a Liberty file, in file order."""
    return [_s(g.args[0]) for g in _groups(load_library(lib_path), "cell") if g.args]


# --------------------------------------------------------------------------------------------------
# a light reading for the spec check: the header and single cells, without parsing the whole file
#
# load_library parses the whole file with liberty-parser (the kit's tt Liberty, 12.8 MB: 8.8 s measured on
# an idle machine).
# The spec check needs the header's operating conditions and a few cells' structure, so it reads these
# instead: one scan of the text for its strings, comments and braces (the top-level cell groups and where
# each ends, the braces balanced), then liberty-parser on the header alone and on each cell asked for.
# light_cell_names and light_cell_info give what cell_names and kit_cell_info give; a fault elsewhere in
# the file (a garbled table of another cell) is left to load_library, which the run reads the file with.

_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]|"|/\*', re.S)
_CELL_HEAD = re.compile(r'\bcell\s*\(\s*("?)([^"()\s]+)\1\s*\)\s*$')


@functools.lru_cache(maxsize=None)
def _light_entry(path: str) -> dict:
    """One slot per path: {"stamp", "text", "cells": [(name, start, end)], "header": parsed, "parsed": {}}."""
    return {}


def _light_scan(lib_path) -> dict:
    """The scan of a Liberty file, cached per path in-process; scanned again when the file's size,
    modification time or inode changed."""
    p = Path(lib_path)
    if not p.is_file():
        raise LibertyReadError(f"{p}: no such Liberty file")
    st = p.stat()
    stamp = (st.st_size, st.st_mtime_ns, st.st_ino)
    entry = _light_entry(str(p.resolve()))
    if entry.get("stamp") == stamp:
        return entry
    entry.clear()
    try:
        text = p.read_text()
    except UnicodeDecodeError as e:
        raise LibertyReadError(f"{p}: not a text file: {e}") from None
    if not text.strip():
        raise LibertyReadError(f"{p}: empty Liberty file")
    depth, cells, open_cell = 0, [], None
    for m in _TOKEN.finditer(text):
        tok = m.group()
        if tok == '"':
            raise LibertyReadError(f"{p}: a string is not closed (line {text.count(chr(10), 0, m.start()) + 1})")
        if tok == "/*":
            raise LibertyReadError(f"{p}: a comment is not closed (line {text.count(chr(10), 0, m.start()) + 1})")
        if tok == "{":
            if depth == 1:
                h = _CELL_HEAD.search(text, max(0, m.start() - 400), m.start())
                open_cell = (h.group(2), h.start()) if h else None
            depth += 1
        elif tok == "}":
            depth -= 1
            if depth < 0:
                raise LibertyReadError(f"{p}: a '}}' closes no group (line {text.count(chr(10), 0, m.start()) + 1})")
            if depth == 1 and open_cell:
                cells.append((open_cell[0], open_cell[1], m.end()))
                open_cell = None
            if depth == 0 and text[m.end():].strip():
                raise LibertyReadError(f"{p}: text after the library group's closing brace")
    if depth != 0:
        raise LibertyReadError(f"{p}: the file ends inside {depth} open group(s)")
    entry.update(stamp=stamp, text=text, cells=cells, parsed={})
    return entry


def _light_parse(path: Path, text: str, what: str):
    try:
        lib = parse_liberty(text)
    except Exception as e:  # liberty-parser raises its own errors and assertion errors
        raise LibertyReadError(f"{path}: cannot parse {what} as Liberty: {' '.join(str(e).split())}") from None
    if lib.group_name != "library":
        raise LibertyReadError(f"{path}: top group is {lib.group_name!r}, expected 'library'")
    return lib


def light_cell_names(lib_path) -> list[str]:
    """cell_names by the scan: the names of the top-level cell groups, in file order."""
    return [c[0] for c in _light_scan(lib_path)["cells"]]


def light_cell_info(kit_lib, cell: str) -> KitCell:
    """kit_cell_info of one cell, from liberty-parser on that cell's group alone."""
    kit_lib = Path(kit_lib)
    entry = _light_scan(kit_lib)
    spans = [c for c in entry["cells"] if c[0] == cell]
    if not spans:
        raise TableNotFound(f"{kit_lib.name}: no cell {cell!r}")
    if len(spans) > 1:
        raise LibertyReadError(f"{kit_lib.name}: cell {cell!r} given {len(spans)} times")
    if cell not in entry["parsed"]:
        _, start, end = spans[0]
        lib = _light_parse(kit_lib, "library (light) {\n" + entry["text"][start:end] + "\n}\n", f"cell {cell}")
        entry["parsed"][cell] = _cell_group(lib, kit_lib, cell)
    return _cell_info(entry["parsed"][cell], kit_lib, cell)


def light_operating_conditions(kit_lib) -> dict:
    """The header's operating point, from liberty-parser on the text before the first cell: the
    operating_conditions group that default_operating_conditions names (name, process, voltage,
    temperature, tree_type), nom_process, nom_voltage, nom_temperature and the library's name."""
    kit_lib = Path(kit_lib)
    entry = _light_scan(kit_lib)
    if "header" not in entry:
        text = entry["text"]
        end = entry["cells"][0][1] if entry["cells"] else text.rindex("}")
        entry["header"] = _light_parse(kit_lib, text[:end] + "\n}\n", "the header")
    lib = entry["header"]
    where = f"{kit_lib.name}: library"
    if not lib.args:
        raise LibertyReadError(f"{where}: library group has no name")
    out = _operating_conditions(lib, where)
    # each number as the kit writes it, a plain number: liberty-parser reads `1.8mV` or `1.8x` as 1.8
    # with a unit, and _f would take its 1.8
    oc = [g for g in _groups(lib, "operating_conditions") if g.args and _s(g.args[0]) == out["name"]][0]
    ow = f"{where}: operating_conditions({out['name']})"
    for group, w, keys in ((oc, ow, ("process", "voltage", "temperature")),
                           (lib, where, ("nom_process", "nom_voltage", "nom_temperature"))):
        for k in keys:
            v = _need(group, k, w)
            if isinstance(v, bool) or not isinstance(v, (int, float)):
                raise LibertyReadError(f"{w}: {k} {v!r} is not a plain number")
            out[k] = _f(v, f"{w}: {k}")
    out["library_name"] = _s(lib.args[0])
    return out


# --------------------------------------------------------------------------------------------------
# capacitance units


def _cap_unit(header) -> tuple[float, str]:
    unit = header.capacitive_load_unit if hasattr(header, "capacitive_load_unit") else header
    return (float(unit[0]), str(unit[1]))


def cap_to_farads(value: float, header) -> float:
    """A capacitance as written in a Liberty file -> farads, by its capacitive_load_unit.

    header is a KitHeader or a (scale, unit) pair.  0.0017 under (1, "pf") and 1.7 under (1, "ff")
    are the same 1.7e-15 F: the reference document's unit trap (section 8, trap 4)."""
    x = float(value)
    if not math.isfinite(x):
        raise ValueError(f"capacitance {value!r} is not finite")
    return x * liberty_cap_unit_farads(_cap_unit(header))


def farads_to_cap(farads: float, header) -> float:
    """Farads -> the number to write under the header's capacitive_load_unit."""
    x = float(farads)
    if not math.isfinite(x):
        raise ValueError(f"capacitance {farads!r} is not finite")
    return x / liberty_cap_unit_farads(_cap_unit(header))


def kit_liberty_path(pdk_root=None, pdk: str = "sky130A", library: str = "sky130_fd_sc_hd",
                     corner: str = "tt_025C_1v80") -> Path:
    """$PDK_ROOT/<pdk>/libs.ref/<library>/lib/<library>__<corner>.lib (for tools and tests without a spec)."""
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise LibertyReadError("PDK_ROOT: not set; it must name the folder that holds the kit")
    return Path(root) / pdk / "libs.ref" / library / "lib" / f"{library}__{corner}.lib"


# --------------------------------------------------------------------------------------------------
# units of a Liberty file: every number read from a table or a pin goes through its own file's header

# lu_table_template variables and the kind of quantity each indexes.
TIME_VARIABLES = ("input_net_transition", "input_transition_time", "related_pin_transition",
                  "constrained_pin_transition")
CAP_VARIABLES = ("total_output_net_capacitance",)


def time_scale(header) -> float:
    """Seconds per time unit of a header (time_unit "1ns" -> 1e-9, "1ps" -> 1e-12)."""
    from .units import liberty_time_unit_seconds
    return liberty_time_unit_seconds(header.time_unit)


def cap_scale(header) -> float:
    """Farads per capacitance unit of a header (capacitive_load_unit (1, pf) -> 1e-12)."""
    return liberty_cap_unit_farads(_cap_unit(header))


def axis_scale(header, template: str, axis: int) -> float:
    """SI units per file unit of a table's index_1 or index_2, from its template's variable."""
    tmpl = header.templates.get(template)
    if tmpl is None:
        raise LibertyReadError(f"template {template!r} is not in the header (known: "
                               f"{', '.join(sorted(header.templates))})")
    var = tmpl.get(f"variable_{axis}")
    if var in TIME_VARIABLES:
        return time_scale(header)
    if var in CAP_VARIABLES:
        return cap_scale(header)
    raise LibertyReadError(f"template {template}: variable_{axis} {var!r} is neither a time nor a capacitance "
                           f"this project knows")


def table_to_si(t: model.Table, header) -> model.Table:
    """A table as read from a Liberty file (its header's units) in seconds and farads.  Delay,
    transition and constraint values are times."""
    s1 = axis_scale(header, t.template, 1)
    s2 = axis_scale(header, t.template, 2) if t.index_2 is not None else None
    return model.Table(t.template, [x * s1 for x in t.index_1], np.asarray(t.values) * time_scale(header),
                       None if t.index_2 is None else [x * s2 for x in t.index_2])


def table_from_si(t: model.Table, header) -> model.Table:
    """A table in seconds and farads in the units of a header, for writing under it."""
    s1 = axis_scale(header, t.template, 1)
    s2 = axis_scale(header, t.template, 2) if t.index_2 is not None else None
    return model.Table(t.template, [x / s1 for x in t.index_1], np.asarray(t.values) / time_scale(header),
                       None if t.index_2 is None else [x / s2 for x in t.index_2])


def kit_table_si(kit_lib, cell: str, pin: str, related_pin: str, timing_type: str, table: str,
                 when: str | None = None) -> model.Table:
    """kit_table in seconds and farads, through the file's own header."""
    return table_to_si(kit_table(kit_lib, cell, pin, related_pin, timing_type, table, when),
                       _header_for_units(kit_lib))


def read_written_table_si(lib_path, cell: str, pin: str, related_pin: str, timing_type: str, table: str,
                          when: str | None = None) -> model.Table:
    """read_written_table in seconds and farads, through the file's own header."""
    return table_to_si(read_written_table(lib_path, cell, pin, related_pin, timing_type, table, when),
                       _header_for_units(lib_path))


def pin_caps_si(lib_path, cell: str, pin: str) -> dict[str, float | None]:
    """capacitance, rise_capacitance, fall_capacitance of a pin in farads, through the file's header."""
    s = cap_scale(_header_for_units(lib_path))
    return {k: (None if v is None else v * s) for k, v in kit_pin_caps(lib_path, cell, pin).items()}


def _header_for_units(lib_path) -> model.KitHeader:
    """The header of a file with every template it defines (a written library holds only those it uses)."""
    lib = load_library(lib_path)
    entry = _cache_entry(str(Path(lib_path).resolve()))
    if "units_header" not in entry:                # cleared with the parsed library when the file changes
        h = read_header(lib_path, templates=())
        h.templates = _templates_of(lib)
        entry["units_header"] = h
    return entry["units_header"]
