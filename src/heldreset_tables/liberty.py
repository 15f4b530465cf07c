"""Writing the characterised cells as Liberty text.

The text is written here, not through liberty-parser (its set_array keeps six decimals).  Numbers are
written with "%.10f", as the kit writes them.  The header (units, thresholds, derate, operating
conditions, nominal corner, voltage maps, templates) comes from model.KitHeader, which kit.read_header
takes from the kit Liberty; the cells come from model.Cell objects built from simulation.

Only groups and attributes that OpenSTA 3.1 and Yosys read without a message are written; the tests
(tests/test_liberty_writer.py) read a written library with both tools and fail on any warning.
No power or leakage groups are written: power is not characterised.
"""
from __future__ import annotations

import math
import os
import re
import tempfile
from pathlib import Path

import numpy as np

from . import model

INDENT = "    "

# Timing types and the tables each may carry.
DELAY_TYPES = ("combinational", "combinational_rise", "combinational_fall", "rising_edge", "falling_edge",
               "clear", "preset")
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling",
                    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
                    "non_seq_setup_rising", "non_seq_setup_falling", "non_seq_hold_rising", "non_seq_hold_falling",
                    "min_pulse_width")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
DIRECTIONS = ("input", "output")
PG_TYPES = ("primary_power", "primary_ground", "nwell", "pwell", "backup_power", "backup_ground")
# Order of timing groups within a pin (then by related_pin, then by when).
_TYPE_RANK = {t: i for i, t in enumerate(DELAY_TYPES + CONSTRAINT_TYPES)}
_TABLE_ORDER = model.DELAY_TABLES + model.CONSTRAINT_TABLES

_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_.\-\[\]]*$")
_IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_\[\]]*")
_BOOL_EXPR = re.compile(r"^[A-Za-z0-9_\[\]!&|^*+'() \t]+$")


# The unit strings Liberty allows for each header unit.
_UNIT_FORMS = {
    "time_unit": r"1(0|00)?(ps|ns|us|ms|s)",
    "voltage_unit": r"1(0|00)?(mV|V)",
    "current_unit": r"1(0|00)?(uA|mA|A)",
    "pulling_resistance_unit": r"1(0|00)?(ohm|kohm)",
    "leakage_power_unit": r"1(0|00)?(pW|nW|uW|mW|W)",
}


class LibertyWriteError(ValueError):
    """The cells or the header cannot be written as a valid Liberty library; nothing is written."""


# --------------------------------------------------------------------------------------------------
# formatting


def _num(x, what: str) -> str:
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise LibertyWriteError(f"{what}: {x!r} is not a number") from None
    if not math.isfinite(v):
        raise LibertyWriteError(f"{what}: {v!r} is not a finite number")
    s = "%.10f" % v
    if float(s) == 0.0:
        s = "%.10f" % 0.0         # no "-0.0000000000"
    return s


def _compact(x, what: str) -> str:
    """Template placeholder indices, written as the kit writes them ("1, 2, 3")."""
    _num(x, what)
    return "%.10g" % float(x)


def _q(text: str, what: str) -> str:
    s = str(text)
    if '"' in s or "\\" in s or "\n" in s:
        raise LibertyWriteError(f"{what}: {s!r} contains a quote, backslash or newline")
    return f'"{s}"'


def _name(text, what: str) -> str:
    if not isinstance(text, str) or not _NAME.match(text):
        raise LibertyWriteError(f"{what}: {text!r} is not a Liberty name")
    return text


def _expr(text, what: str, known: set[str]) -> str:
    """A Boolean expression (function, when, next_state, clear ...): only known pin/ff names in it."""
    if not isinstance(text, str) or not text.strip() or not _BOOL_EXPR.match(text):
        raise LibertyWriteError(f"{what}: {text!r} is not a Boolean expression of pin names")
    unknown = sorted({w for w in _IDENT.findall(text) if w not in known})
    if unknown:
        raise LibertyWriteError(f"{what}: {text!r} names {', '.join(unknown)}, "
                                f"which is not a pin or ff variable of the cell")
    if text.count("(") != text.count(")"):
        raise LibertyWriteError(f"{what}: {text!r} has unbalanced parentheses")
    return _q(text, what)


def _index(values, what: str, compact: bool = False) -> str:
    vals = list(values)
    if not vals:
        raise LibertyWriteError(f"{what}: empty index")
    fmt = _compact if compact else _num
    return '"' + ", ".join(fmt(v, what) for v in vals) + '"'


# --------------------------------------------------------------------------------------------------
# checks


def _check_index(values, what: str) -> list[float]:
    try:
        vals = [float(v) for v in values]
    except (TypeError, ValueError):
        raise LibertyWriteError(f"{what}: not a list of numbers") from None
    if not vals:
        raise LibertyWriteError(f"{what}: empty index")
    if not all(math.isfinite(v) for v in vals):
        raise LibertyWriteError(f"{what}: index has a value that is not finite: {vals}")
    if any(b <= a for a, b in zip(vals, vals[1:])):
        raise LibertyWriteError(f"{what}: index is not strictly increasing: {vals}")
    if vals[0] < 0:
        raise LibertyWriteError(f"{what}: index has a negative value: {vals}")
    return vals


def _check_table(t: model.Table, header: model.KitHeader, what: str) -> tuple:
    if not isinstance(t, model.Table):
        raise LibertyWriteError(f"{what}: {type(t).__name__} is not a model.Table")
    tmpl = header.templates.get(t.template)
    if tmpl is None:
        raise LibertyWriteError(f"{what}: template {t.template!r} is not in the header "
                                f"(known: {', '.join(sorted(header.templates))})")
    idx1 = _check_index(t.index_1, f"{what} index_1")
    two_d = "variable_2" in tmpl
    if two_d != (t.index_2 is not None):
        raise LibertyWriteError(f"{what}: template {t.template} has {'two' if two_d else 'one'} "
                                f"variable(s) but the table has {'no ' if t.index_2 is None else ''}index_2")
    if "variable_3" in tmpl:
        raise LibertyWriteError(f"{what}: three-variable template {t.template} is not supported")
    idx2 = _check_index(t.index_2, f"{what} index_2") if two_d else None
    if len(idx1) != len(tmpl["index_1"]) or (two_d and len(idx2) != len(tmpl["index_2"])):
        want = (len(tmpl["index_1"]),) + ((len(tmpl["index_2"]),) if two_d else ())
        got = (len(idx1),) + ((len(idx2),) if two_d else ())
        raise LibertyWriteError(f"{what}: index sizes {got} do not match template {t.template} {want}")
    vals = np.asarray(t.values, dtype=float)
    want = (len(idx1), len(idx2)) if two_d else (len(idx1),)
    if vals.shape != want:
        raise LibertyWriteError(f"{what}: values shape {vals.shape} does not fit the indices {want}")
    if not np.all(np.isfinite(vals)):
        bad = np.argwhere(~np.isfinite(vals))[0].tolist()
        raise LibertyWriteError(f"{what}: value at {bad} is not finite ({vals[tuple(bad)]!r})")
    return idx1, idx2, vals


def _check_header(header: model.KitHeader) -> None:
    if not isinstance(header, model.KitHeader):
        raise LibertyWriteError(f"header: {type(header).__name__} is not a model.KitHeader")
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        if k not in header.thresholds:
            raise LibertyWriteError(f"header: threshold {k} missing")
        v = float(_num(header.thresholds[k], f"header: {k}"))
        if not 0 <= v <= 100:
            raise LibertyWriteError(f"header: {k} = {v} is not a percentage")
    for k, pat in _UNIT_FORMS.items():
        v = getattr(header, k)
        if not isinstance(v, str) or not re.fullmatch(pat, v):
            raise LibertyWriteError(f"header: {k} {v!r} is not a Liberty unit of that kind")
    for edge in ("rise", "fall"):
        lo = header.thresholds[f"slew_lower_threshold_pct_{edge}"]
        hi = header.thresholds[f"slew_upper_threshold_pct_{edge}"]
        if not lo < hi:
            raise LibertyWriteError(f"header: slew_lower_threshold_pct_{edge} {lo} is not below "
                                    f"slew_upper_threshold_pct_{edge} {hi}")
    if not float(_num(header.slew_derate_from_library, "header: slew_derate_from_library")) > 0:
        raise LibertyWriteError("header: slew_derate_from_library must be > 0")
    if not header.voltage_map:
        raise LibertyWriteError("header: no voltage_map (OpenSTA misreads a library without one)")
    scale, unit = header.capacitive_load_unit
    if str(unit).lower() not in ("ff", "pf"):
        raise LibertyWriteError(f"header: capacitive_load_unit unit {unit!r} is not ff or pf")
    _num(scale, "header: capacitive_load_unit")
    for k in ("name", "process", "voltage", "temperature", "tree_type"):
        if k not in header.operating_conditions:
            raise LibertyWriteError(f"header: operating_conditions.{k} missing")
    if header.operating_conditions["name"] != header.default_operating_conditions:
        raise LibertyWriteError("header: default_operating_conditions does not name the operating_conditions")


# --------------------------------------------------------------------------------------------------
# rendering


class _Out:
    def __init__(self):
        self.lines: list[str] = []
        self.depth = 0

    def __call__(self, text: str):
        self.lines.append(INDENT * self.depth + text)

    def open(self, text: str):
        self(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self("}")


def _render_table(o: _Out, key: str, t: model.Table, header, what: str) -> None:
    idx1, idx2, vals = _check_table(t, header, what)
    o.open(f"{key} ({_q(t.template, what)})")
    o(f"index_1 ({_index(idx1, what + ' index_1')});")
    if idx2 is not None:
        o(f"index_2 ({_index(idx2, what + ' index_2')});")
        rows = ['"' + ", ".join(_num(v, what) for v in row) + '"' for row in vals]
    else:
        rows = ['"' + ", ".join(_num(v, what) for v in vals) + '"']
    if len(rows) == 1:
        o(f"values ({rows[0]});")
    else:
        o("values (" + rows[0] + ", \\")
        for i, r in enumerate(rows[1:], 1):
            o(INDENT + r + (");" if i == len(rows) - 1 else ", \\"))
    o.close()


def _render_timing(o: _Out, arc: model.TimingArc, cell: model.Cell, pin: model.Pin, header,
                   known: set[str], pin_names: set[str]) -> None:
    what = f"{cell.name}/{pin.name} timing(related_pin={arc.related_pin}, {arc.timing_type})"
    if arc.timing_type in DELAY_TYPES:
        allowed = model.DELAY_TABLES
        if pin.direction != "output":
            raise LibertyWriteError(f"{what}: a {arc.timing_type} arc belongs on an output pin")
    elif arc.timing_type in CONSTRAINT_TYPES:
        allowed = model.CONSTRAINT_TABLES
        if pin.direction != "input":
            raise LibertyWriteError(f"{what}: a {arc.timing_type} arc belongs on an input pin")
    else:
        raise LibertyWriteError(f"{what}: unknown timing_type {arc.timing_type!r}")
    if arc.related_pin not in pin_names:
        raise LibertyWriteError(f"{what}: related_pin {arc.related_pin!r} is not a pin of the cell")
    if arc.timing_sense is not None and arc.timing_sense not in TIMING_SENSES:
        raise LibertyWriteError(f"{what}: timing_sense {arc.timing_sense!r} is not one of {TIMING_SENSES}")
    if not arc.tables:
        raise LibertyWriteError(f"{what}: no tables")
    for k in arc.tables:
        if k not in allowed:
            raise LibertyWriteError(f"{what}: table {k!r} does not belong to a {arc.timing_type} arc "
                                    f"(allowed: {', '.join(allowed)})")
    o.open("timing ()")
    o(f"related_pin : {_q(_name(arc.related_pin, what + ' related_pin'), what)};")
    if arc.related_output_pin is not None:
        if arc.related_output_pin not in pin_names:
            raise LibertyWriteError(f"{what}: related_output_pin {arc.related_output_pin!r} is not a pin")
        o(f"related_output_pin : {_q(arc.related_output_pin, what)};")
    o(f"timing_type : {arc.timing_type};")
    if arc.timing_sense is not None:
        o(f"timing_sense : {arc.timing_sense};")
    if arc.when is not None:
        o(f"when : {_expr(arc.when, what + ' when', known)};")
    if arc.sdf_cond is not None:
        if not isinstance(arc.sdf_cond, str) or not arc.sdf_cond.strip():
            raise LibertyWriteError(f"{what}: sdf_cond {arc.sdf_cond!r} is empty")
        o(f"sdf_cond : {_q(arc.sdf_cond, what + ' sdf_cond')};")
    if arc.violation_delay_degrade_pct is not None:
        v = float(_num(arc.violation_delay_degrade_pct, what + " violation_delay_degrade_pct"))
        if not 0 < v < 100:
            raise LibertyWriteError(f"{what}: violation_delay_degrade_pct {v} is not a percentage")
        o(f"violation_delay_degrade_pct : {_num(v, what)};")
    for k in _TABLE_ORDER:
        if k in arc.tables:
            _render_table(o, k, arc.tables[k], header, f"{what} {k}")
    o.close()


def _arc_key(arc: model.TimingArc):
    return (arc.related_pin, _TYPE_RANK.get(arc.timing_type, len(_TYPE_RANK)), arc.timing_type, arc.when or "")


def _render_cell(o: _Out, cell: model.Cell, header: model.KitHeader, vmap: set[str]) -> None:
    if not isinstance(cell, model.Cell):
        raise LibertyWriteError(f"cell: {type(cell).__name__} is not a model.Cell")
    cname = _name(cell.name, "cell name")
    what = cname
    if not cell.pins:
        raise LibertyWriteError(f"{what}: no pins")
    pin_names = [p.name for p in cell.pins]
    if len(set(pin_names)) != len(pin_names):
        raise LibertyWriteError(f"{what}: a pin is given twice: {pin_names}")
    known = set(pin_names)
    if cell.ff is not None:
        known |= {cell.ff.iq, cell.ff.iqn}
    area = float(_num(cell.area, f"{what} area"))
    if area <= 0:
        raise LibertyWriteError(f"{what}: area {area} must be > 0")

    o.open(f"cell ({_q(cname, what)})")
    o(f"area : {_num(area, what)};")
    if cell.cell_footprint is not None:
        o(f"cell_footprint : {_q(_name(cell.cell_footprint, what + ' cell_footprint'), what)};")

    power = ground = None
    pg_names = set()
    for pg in cell.pg_pins:
        if len(pg) != 5:
            raise LibertyWriteError(f"{what}: pg pin {pg!r} is not (name, pg_type, voltage_name, "
                                    f"related_bias_pin, physical_connection)")
        name, pg_type, vname, bias, phys = pg
        w = f"{what} pg_pin {name}"
        _name(name, w)
        if name in pg_names or name in known:
            raise LibertyWriteError(f"{w}: name given twice")
        pg_names.add(name)
        if pg_type not in PG_TYPES:
            raise LibertyWriteError(f"{w}: pg_type {pg_type!r} is not one of {PG_TYPES}")
        if vname not in vmap:
            raise LibertyWriteError(f"{w}: voltage_name {vname!r} has no voltage_map in the header")
        if pg_type == "primary_power" and power is None:
            power = name
        if pg_type == "primary_ground" and ground is None:
            ground = name
    for name, pg_type, vname, bias, phys in cell.pg_pins:
        w = f"{what} pg_pin {name}"
        o.open(f"pg_pin ({_q(name, w)})")
        o(f"pg_type : {pg_type};")
        o(f"voltage_name : {_q(vname, w)};")
        if bias is not None:
            if bias not in pg_names:
                raise LibertyWriteError(f"{w}: related_bias_pin {bias!r} is not a pg pin of the cell")
            o(f"related_bias_pin : {_q(bias, w)};")
        if phys is not None:
            o(f"physical_connection : {_name(phys, w + ' physical_connection')};")
        o.close()

    if cell.ff is not None:
        ff = cell.ff
        w = f"{what} ff"
        _name(ff.iq, w)
        _name(ff.iqn, w)
        if ff.iq == ff.iqn or ff.iq in pin_names or ff.iqn in pin_names:
            raise LibertyWriteError(f"{w}: variables {ff.iq}, {ff.iqn} must differ from each other and the pins")
        pins_only = set(pin_names)
        o.open(f"ff ({_q(ff.iq, w)}, {_q(ff.iqn, w)})")
        o(f"clocked_on : {_expr(ff.clocked_on, w + ' clocked_on', pins_only)};")
        o(f"next_state : {_expr(ff.next_state, w + ' next_state', pins_only | {ff.iq, ff.iqn})};")
        if ff.clear is not None:
            o(f"clear : {_expr(ff.clear, w + ' clear', pins_only)};")
        if ff.preset is not None:
            o(f"preset : {_expr(ff.preset, w + ' preset', pins_only)};")
        for k in ("clear_preset_var1", "clear_preset_var2"):
            v = getattr(ff, k)
            if v is not None:
                if v not in ("L", "H", "N", "T", "X"):
                    raise LibertyWriteError(f"{w}: {k} {v!r} is not one of L H N T X")
                o(f"{k} : {v};")
        o.close()

    for pin in cell.pins:
        w = f"{what}/{pin.name}"
        _name(pin.name, w)
        if pin.direction not in DIRECTIONS:
            raise LibertyWriteError(f"{w}: direction {pin.direction!r} is not one of {DIRECTIONS}")
        o.open(f"pin ({_q(pin.name, w)})")
        o(f"direction : {pin.direction};")
        if pin.clock:
            if pin.direction != "input":
                raise LibertyWriteError(f"{w}: only an input can be a clock")
            o("clock : true;")
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            v = getattr(pin, k)
            if v is not None:
                if float(_num(v, f"{w} {k}")) < 0:
                    raise LibertyWriteError(f"{w}: {k} {v} is negative")
                o(f"{k} : {_num(v, w + ' ' + k)};")
        if pin.direction == "input" and pin.capacitance is None:
            raise LibertyWriteError(f"{w}: an input pin needs a capacitance")
        if pin.function is not None:
            if pin.direction != "output":
                raise LibertyWriteError(f"{w}: function on a pin that is not an output")
            o(f"function : {_expr(pin.function, w + ' function', known - {pin.name})};")
        elif pin.direction == "output":
            raise LibertyWriteError(f"{w}: an output pin needs a function")
        if power is not None:
            o(f"related_power_pin : {_q(power, w)};")
        if ground is not None:
            o(f"related_ground_pin : {_q(ground, w)};")
        if pin.max_transition is not None:
            if float(_num(pin.max_transition, w)) <= 0:
                raise LibertyWriteError(f"{w}: max_transition must be > 0")
            o(f"max_transition : {_num(pin.max_transition, w + ' max_transition')};")
        if pin.max_capacitance is not None:
            if pin.direction != "output":
                raise LibertyWriteError(f"{w}: max_capacitance on a pin that is not an output")
            if float(_num(pin.max_capacitance, w)) <= 0:
                raise LibertyWriteError(f"{w}: max_capacitance must be > 0")
            o(f"max_capacitance : {_num(pin.max_capacitance, w + ' max_capacitance')};")
        seen = set()
        for arc in sorted(pin.timings, key=_arc_key):
            k = (arc.related_pin, arc.timing_type, "".join((arc.when or "").split()))
            if k in seen:
                raise LibertyWriteError(f"{w}: timing group related_pin={arc.related_pin} "
                                        f"timing_type={arc.timing_type} when={arc.when} given twice")
            seen.add(k)
            _render_timing(o, arc, cell, pin, header, known, set(pin_names))
        o.close()
    o.close()


def render_liberty(header: model.KitHeader, cells: list[model.Cell], library_name: str, *,
                   comment: str | None = None, allow_empty: bool = False) -> str:
    """The Liberty text of a library of cells under the kit's header.  Raises LibertyWriteError.
    comment, if given, is written as a /* */ block before the library group.  An empty list of cells is
    an error unless allow_empty (the main job's library when every cell was left out: a library group
    with its header and no cell, rather than an older library left in place)."""
    _check_header(header)
    if comment is not None and ("*/" in comment or "/*" in comment):
        raise LibertyWriteError("comment: must not contain /* or */")
    _name(library_name, "library_name")
    if library_name == header.library_name:
        raise LibertyWriteError(f"library_name: {library_name!r} is the kit library's own name; "
                                f"the written library needs a name of its own")
    cells = list(cells) if cells is not None else []
    if not cells and not allow_empty:
        raise LibertyWriteError("cells: the list is empty; a library needs at least one cell")
    names = [getattr(c, "name", None) for c in cells]
    if len(set(names)) != len(names):
        raise LibertyWriteError(f"cells: a cell is given twice: {names}")

    used = set()
    for c in cells:
        for p in getattr(c, "pins", []):
            for a in p.timings:
                for t in a.tables.values():
                    used.add(getattr(t, "template", None))
    vmap = {n for n, _ in header.voltage_map}

    o = _Out()
    if comment:
        o("/*")
        for line in comment.strip("\n").splitlines():
            o((" * " + line).rstrip())
        o(" */")
    o.open(f"library ({_q(library_name, 'library_name')})")
    o("technology (cmos);")
    if any(a.violation_delay_degrade_pct is not None
           for c in cells for p in getattr(c, "pins", []) for a in p.timings):
        # not a standard timing attribute: declared as the kit declares it (with its number type)
        o("define (violation_delay_degrade_pct, timing, float);")
    o("delay_model : table_lookup;")
    o(f"time_unit : {_q(header.time_unit, 'time_unit')};")
    o(f"voltage_unit : {_q(header.voltage_unit, 'voltage_unit')};")
    o(f"current_unit : {_q(header.current_unit, 'current_unit')};")
    o(f"pulling_resistance_unit : {_q(header.pulling_resistance_unit, 'pulling_resistance_unit')};")
    o(f"leakage_power_unit : {_q(header.leakage_power_unit, 'leakage_power_unit')};")
    scale, unit = header.capacitive_load_unit
    o(f"capacitive_load_unit ({_num(scale, 'capacitive_load_unit')}, {_q(str(unit).lower(), 'unit')});")
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        o(f"{k} : {_num(header.thresholds[k], k)};")
    o(f"slew_derate_from_library : {_num(header.slew_derate_from_library, 'slew_derate_from_library')};")
    o(f"nom_process : {_num(header.nom_process, 'nom_process')};")
    o(f"nom_temperature : {_num(header.nom_temperature, 'nom_temperature')};")
    o(f"nom_voltage : {_num(header.nom_voltage, 'nom_voltage')};")
    o(f"default_max_transition : {_num(header.default_max_transition, 'default_max_transition')};")
    oc = header.operating_conditions
    o.open(f"operating_conditions ({_q(_name(oc['name'], 'operating_conditions'), 'operating_conditions')})")
    o(f"process : {_num(oc['process'], 'operating_conditions.process')};")
    o(f"voltage : {_num(oc['voltage'], 'operating_conditions.voltage')};")
    o(f"temperature : {_num(oc['temperature'], 'operating_conditions.temperature')};")
    o(f"tree_type : {_name(oc['tree_type'], 'operating_conditions.tree_type')};")
    o.close()
    o(f"default_operating_conditions : {_q(header.default_operating_conditions, 'default_operating_conditions')};")
    for n, v in header.voltage_map:
        o(f"voltage_map ({_q(_name(n, 'voltage_map'), 'voltage_map')}, {_num(v, 'voltage_map ' + n)});")
    for tname in sorted(header.templates):
        if tname not in used:
            continue
        tmpl = header.templates[tname]
        w = f"lu_table_template {tname}"
        o.open(f"lu_table_template ({_q(_name(tname, w), w)})")
        for i in (1, 2, 3):
            if f"variable_{i}" in tmpl:
                o(f"variable_{i} : {_name(tmpl[f'variable_{i}'], w)};")
        for i in (1, 2, 3):
            if f"index_{i}" in tmpl:
                o(f"index_{i} ({_index(tmpl[f'index_{i}'], w, compact=True)});")
        o.close()
    for c in cells:
        _render_cell(o, c, header, vmap)
    o.close()
    if o.depth != 0:
        raise AssertionError("unbalanced groups")
    return "\n".join(o.lines) + "\n"


def write_liberty(path, header: model.KitHeader, cells: list[model.Cell], library_name: str, *,
                  comment: str | None = None, allow_empty: bool = False) -> None:
    """Render and write the library.  Nothing is written when rendering fails; the file is replaced
    in one step (written beside it, then renamed)."""
    text = render_liberty(header, cells, library_name, comment=comment, allow_empty=allow_empty)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=path.name + ".", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
