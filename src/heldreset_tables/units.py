"""Units: every quantity in a spec is a string with its unit ("0.2ps", "0.5fF").

A bare number is refused where a unit matters: the reference document's unit trap
("Cell characterisation data", section 8, trap 4) is a capacitance read in fF where pF
was meant.  Inside the project time is kept in ns and capacitance in pF (the kit's
Liberty units); SI seconds and farads are used in decks.
"""
from __future__ import annotations

import math
import re

PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
BASE = {"s": "s", "F": "F", "V": "V", "A": "A", "ohm": "ohm"}

# The hint for a number without its unit, per base unit: the unit the spec writes such a quantity in (a
# supply in V, a time in ns, a capacitance in pF), a value for when there is no number, and what the
# quantity is with examples of it.
HINT_UNIT = {"s": "ns", "F": "pF", "V": "V", "A": "mA", "ohm": "kohm"}
HINT_VALUE = {"s": "0.2", "F": "0.005", "V": "1.8", "A": "1", "ohm": "1"}
HINT_KIND = {"s": 'a time: "200ps", "0.2ns"', "F": 'a capacitance: "0.5fF", "0.005pF"', "V": 'a voltage: "1.8V"',
             "A": 'a current: "1mA"', "ohm": 'a resistance: "1kohm"'}

_Q = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnumk]?)(s|F|V|A|ohm)\s*$")


class UnitError(ValueError):
    pass


def parse_quantity(text, base: str, key: str = "value") -> float:
    """'0.5fF' -> 5e-16 (base 'F').  Refuses bare numbers and the wrong base unit."""
    hint = HINT_UNIT.get(base, base)
    if isinstance(text, bool) or not isinstance(text, str):
        finite = isinstance(text, (int, float)) and not isinstance(text, bool) and math.isfinite(text)
        number = repr(text) if finite else HINT_VALUE.get(base, "1")
        raise UnitError(f"{key}: {text!r} has no unit; write it as a string with its unit, "
                        f"for example \"{number}{hint}\" ({HINT_KIND.get(base, base)})")
    m = _Q.match(text)
    if not m:
        if re.match(r"^\s*[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\s*$", text):
            raise UnitError(f"{key}: {text!r} has no unit; write it with its unit, for example "
                            f"\"{text.strip()}{hint}\" ({HINT_KIND.get(base, base)})")
        raise UnitError(f"{key}: cannot read {text!r} as a quantity in {base}")
    num, pre, unit = m.groups()
    if unit != base:
        raise UnitError(f"{key}: {text!r} is in {unit}, expected a quantity in {base}")
    return float(num) * PREFIX[pre]


def liberty_cap_unit_farads(unit: tuple[float, str]) -> float:
    """capacitive_load_unit(1, pf) -> 1e-12 F per Liberty capacitance unit."""
    scale, name = unit
    name = name.strip().strip('"').lower()
    table = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9, "uf": 1e-6}
    if name not in table:
        raise UnitError(f"capacitive_load_unit: unknown unit {name!r}")
    return float(scale) * table[name]


def liberty_time_unit_seconds(unit: str) -> float:
    m = re.match(r'^\s*"?(\d+(?:\.\d*)?)\s*(fs|ps|ns|us|ms|s)"?\s*$', unit)
    if not m:
        raise UnitError(f"time_unit: cannot read {unit!r}")
    return float(m.group(1)) * {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}[m.group(2)]


# Project-internal units.
NS = 1e-9
PF = 1e-12


def s_to_ns(x):
    return x / NS


def f_to_pf(x):
    return x / PF


def quantity_pf(text, key: str = "value") -> float:
    """'0.5fF' -> 0.0005 (pF, the project's capacitance unit).  Bare numbers are refused."""
    return f_to_pf(parse_quantity(text, "F", key))


def quantity_ns(text, key: str = "value") -> float:
    """'200ps' -> 0.2 (ns, the project's time unit).  Bare numbers are refused."""
    return s_to_ns(parse_quantity(text, "s", key))
