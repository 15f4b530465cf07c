"""Sign-off checks of a written library with OpenSTA (sta) and Yosys, and the project's own table look-up.

- sta_read: OpenSTA reads the Liberty and reports every cell (report_lib_cell); the arcs are parsed.
  expected_arcs / compare_arcs: the arcs must be exactly the expected ones (none missing, none extra).
  The expected arcs follow from the kit cell's own timing groups (kit.kit_cell_info), restricted to the
  spec's arc kinds and mapped to OpenSTA's roles and transitions by this module's rules (not by the
  code that writes the library); read_left_out takes away what the kit gate left out.
- yosys_read: Yosys reads the Liberty (read_liberty -lib) with exit 0 and no warning.
- yosys_map / check_map: Yosys maps a design of tests/cases onto the written library only
  (scripts/map_counter.ys); check_map wants its flops to be one given cell (DESIGNS: counter4 on
  dfrtp_1, counter4_negedge on dfrtn_1, counter4_set on dfstp_4, reg4_setreset on dfbbp_1), no other
  flop and no cell from outside the library.  netlist_cell_counts reads a mapped netlist back.
- write_sdc / parse_sdc: the SDC of a mapped design from the spec's [sta] section, in the library's units.
- sta_time_async: OpenSTA times a mapped design and reports the recovery (max) or removal (min) checks
  at one asynchronous pin (RESET_B or SET_B) of its flops, against the clock pin's active edge (CLK
  rising, CLK_N falling).  check_async_slack: the project's bilinear look-up (interp.interp2) of the
  written table at the slews OpenSTA reports must give OpenSTA's library recovery or removal time, the
  required time and the slack recomputed from it must give OpenSTA's, each to 1e-4 ns.
  async_checks / time_async / check_async run this for every recovery and removal group of the spec's
  flops and name each one that fails.

Every check raises SignoffError.  A tool that is missing, exits non-zero or crashes, a line with
"Warning" or "Error" in a tool's output (except the messages a mapping accepts in full), and a line of
OpenSTA output the parsers do not recognise are all failures.
"""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import interp, kit

REPO = Path(__file__).resolve().parents[2]
TCL_DIR = REPO / "tcl"
SCRIPTS_DIR = REPO / "scripts"

DFF = "sky130_fd_sc_hd__dfrtp_1"
DFRTN = "sky130_fd_sc_hd__dfrtn_1"
DFSTP = "sky130_fd_sc_hd__dfstp_4"
DFBBP = "sky130_fd_sc_hd__dfbbp_1"
BUF = "sky130_fd_sc_hd__buf_1"
INV = "sky130_fd_sc_hd__inv_1"
NAND2 = "sky130_fd_sc_hd__nand2_1"

TOLERANCE_NS = 1e-4

# A tool's output line with one of these words fails the check (OpenSTA writes "Warning: ..." and
# "Error: ...", Yosys "Warning: ..." and "ERROR: ...").
_MESSAGE = re.compile(r"Warning|Error|ERROR")

# ABC prints this after its scorr step when the network it gets has no latches.  Yosys hands ABC the
# combinational logic only (dfflibmap has mapped the flops before), and every counter mapping run made
# while writing this check printed it.  It is the one message the mapping run accepts, matched in full.
ABC_COMBINATIONAL = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'


class SignoffError(RuntimeError):
    """A sign-off check failed or could not run."""


# --------------------------------------------------------------------------------------------------
# running tools


def find_tool(name: str) -> str:
    """The path of an executable named name (or given as a path); SignoffError naming it if absent."""
    exe = shutil.which(name)
    if exe is None:
        raise SignoffError(f"{name}: not found on PATH; the sign-off check needs it")
    return exe


def messages(text: str, allowed=()) -> list[str]:
    """Lines of a tool's output that carry a warning or an error (except lines in allowed)."""
    return [ln for ln in text.splitlines() if _MESSAGE.search(ln) and ln.strip() not in allowed]


def check_messages(text: str, tool: str, allowed=()) -> None:
    bad = messages(text, allowed)
    if bad:
        shown = "\n  ".join(bad[:10])
        raise SignoffError(f"{tool}: {len(bad)} warning/error line(s) in its output:\n  {shown}")


def _run(tool: str, argv: list[str], cwd: Path, env: dict | None = None) -> str:
    r = subprocess.run(argv, cwd=cwd, env=env, capture_output=True, text=True)
    out = r.stdout + (("\n" + r.stderr) if r.stderr else "")
    if r.returncode < 0 or r.returncode == 139:
        sig = -r.returncode if r.returncode < 0 else 11
        raise SignoffError(f"{tool}: crashed (signal {sig}, exit {r.returncode}); output:\n{out[-2000:]}")
    if r.returncode != 0:
        raise SignoffError(f"{tool}: exit {r.returncode}; output:\n{out[-2000:]}")
    return out


def _tcl_word(value) -> str:
    """A value as one braced Tcl word."""
    s = str(value)
    if any(c in s for c in "{}\\\n"):
        raise SignoffError(f"cannot pass {s!r} to Tcl: it contains a brace, backslash or newline")
    return "{" + s + "}"


def run_sta(tcl_file: Path, variables: dict, workdir: Path, sta: str = "sta") -> str:
    """Run OpenSTA on a Tcl file of tcl/ after setting variables; returns its output (stdout then
    stderr).  Fails on a missing sta, a non-zero exit, a crash and any Warning/Error line."""
    exe = find_tool(sta)
    if not Path(tcl_file).is_file():
        raise SignoffError(f"sta: Tcl script {tcl_file} not found")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / f"run_{tcl_file.stem}.tcl"
    lines = [f"set {k} {_tcl_word(v)}" for k, v in variables.items()]
    lines.append(f"source {_tcl_word(tcl_file)}")
    script.write_text("\n".join(lines) + "\n")
    out = _run("sta", [exe, "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], workdir)
    check_messages(out, "sta")
    return out


def _yosys_env() -> dict:
    env = dict(os.environ)
    # Yosys' abc pass can stall when TMPDIR is long and TERM is unset or dumb; a short TMPDIR avoids it.
    env["TMPDIR"] = "/tmp"
    return env


def _workdir(workdir) -> tuple[Path, tempfile.TemporaryDirectory | None]:
    if workdir is not None:
        p = Path(workdir)
        p.mkdir(parents=True, exist_ok=True)
        return p, None
    td = tempfile.TemporaryDirectory(prefix="hrt_signoff_")
    return Path(td.name), td


def _need_file(path, what: str) -> Path:
    p = Path(path)
    if not p.is_file():
        raise SignoffError(f"{what}: no such file {p}")
    if p.stat().st_size == 0:
        raise SignoffError(f"{what}: {p} is empty")
    return p


# --------------------------------------------------------------------------------------------------
# OpenSTA reads the library: report_lib_cell


@dataclass(frozen=True)
class Arc:
    """One timing arc set as OpenSTA's report_lib_cell lists it."""

    from_pin: str
    to_pin: str
    role: str                   # OpenSTA's role string: "Reg Clk to Q", "setup", "width", ...
    transitions: tuple          # sorted ("^ -> v", "v -> ^", ...)
    when: str | None = None

    def __str__(self):
        w = f" when {self.when}" if self.when else ""
        return f"{self.from_pin} -> {self.to_pin} {self.role}{w} [{', '.join(self.transitions)}]"


# The role strings of OpenSTA 3.1 (sta/TimingRole.cc).
STA_ROLES = ("wire", "combinational", "tristate enable", "tristate disable", "Reg Clk to Q", "Reg Set/Clr",
             "Latch En to Q", "Latch D to Q", "sdf IOPATH", "setup", "hold", "recovery", "removal", "width",
             "period", "skew", "nochange", "output setup", "output hold", "gated clk setup",
             "gated clk hold", "latch setup", "latch hold", "data check setup", "data check hold",
             "non-sequential setup", "non-sequential hold", "clock tree path min", "clock tree path max")
_DIRECTIONS = ("input", "output", "tristate", "bidirect", "internal", "ground", "power", "bias", "well",
               "unknown")
_RE_PIN = re.compile(r"^ {1,3}(\S+) (" + "|".join(_DIRECTIONS) + r")(?: enable=\S+)?(?: function=\S+)?"
                     r"(?: \d+(?:\.\d+)?(?:-\d+(?:\.\d+)?)?)?$")
_RE_ARC = re.compile(r"^ (\S+) -> (\S+)$")
_RE_TRANS = re.compile(r"^  ([\^v]) -> ([\^v])$")
_RE_WHEN = re.compile(r"^  when (.+)$")


def parse_report_lib_cell(text: str) -> dict[str, list[Arc]]:
    """OpenSTA output of tcl/report_lib_cells.tcl -> {cell: [Arc, ...]}.

    Every line must be recognised; an unrecognised line, a missing end marker or a cell without its
    Library line raises SignoffError."""
    cells: dict[str, list[Arc]] = {}
    library = None
    cell = None
    state = "start"           # start, head, pins, arcs, done
    pending = None            # [from, to, role, when, transitions]

    def flush():
        nonlocal pending
        if pending is not None:
            f, t, role, when, trans = pending
            if role is None or not trans:
                raise SignoffError(f"sta report_lib_cell: arc {f} -> {t} of {cell} has no role or no "
                                   f"transitions")
            cells[cell].append(Arc(f, t, role, tuple(sorted(trans)), when))
            pending = None

    for n, line in enumerate(text.splitlines(), 1):
        def bad(why="line not recognised"):
            raise SignoffError(f"sta report_lib_cell: output line {n}: {why}: {line!r}")

        if state == "done":
            if line.strip():
                bad("text after the end marker")
            continue
        if line.startswith("hrt-library "):
            if state != "start":
                bad("library line out of place")
            library = line[len("hrt-library "):].strip()
            state = "lib"
            continue
        if line == "hrt-done":
            if state == "start":
                bad("end marker before the library line")
            flush()
            state = "done"
            continue
        if state == "start":
            bad()
        m = re.match(r"^Cell (\S+)$", line)
        if m:
            flush()
            cell = m.group(1)
            if cell in cells:
                bad(f"cell {cell} reported twice")
            cells[cell] = []
            state = "head"
            continue
        if state == "lib":
            bad()
        if state == "head":
            m = re.match(r"^Library (\S+)$", line)
            if m:
                if m.group(1) != library:
                    bad(f"cell {cell} is in library {m.group(1)}, not {library}")
                state = "file"
                continue
            bad()
        if state == "file":
            if line.startswith("File "):
                state = "pins"
                continue
            state = "pins"    # OpenSTA leaves the File line out when it has no file name
        if state == "pins":
            if _RE_PIN.match(line):
                continue
            if line == "":
                state = "blank"
                continue
            bad()
        if state == "blank":
            if line == "Timing arcs":
                state = "arcs"
                continue
            bad()
        if state == "arcs":
            m = _RE_ARC.match(line)
            if m:
                flush()
                pending = [m.group(1), m.group(2), None, None, []]
                continue
            if pending is None:
                bad()
            m = _RE_TRANS.match(line)
            if m and pending[2] is not None:
                pending[4].append(f"{m.group(1)} -> {m.group(2)}")
                continue
            m = _RE_WHEN.match(line)
            if m and pending[2] is not None and pending[3] is None and not pending[4]:
                pending[3] = m.group(1)
                continue
            if line.startswith("  ") and pending[2] is None and line[2:] in STA_ROLES:
                pending[2] = line[2:]
                continue
            bad()
        else:
            bad()
    if state != "done":
        raise SignoffError("sta report_lib_cell: output ends before the end marker (hrt-done); "
                           "OpenSTA stopped early")
    if not cells:
        raise SignoffError(f"sta report_lib_cell: library {library} has no cells")
    return cells


def sta_read(lib, *, sta: str = "sta", workdir=None) -> dict[str, list[Arc]]:
    """OpenSTA reads the Liberty (read_liberty) and reports every cell (report_lib_cell).
    Returns {cell: [Arc]}.  Raises SignoffError on a missing sta, a non-zero exit or crash, any
    Warning/Error line and any output line the parser does not recognise."""
    lib = _need_file(lib, "Liberty")
    wd, td = _workdir(workdir)
    try:
        out = run_sta(TCL_DIR / "report_lib_cells.tcl", {"hrt_lib": lib.resolve()}, wd, sta)
    finally:
        if td is not None:
            td.cleanup()
    return parse_report_lib_cell(out)


# --------------------------------------------------------------------------------------------------
# The arcs OpenSTA must list, from the kit cell's own timing groups
#
# OpenSTA 3.1 prints a timing group of a Liberty cell as one arc set "related_pin -> pin" with a role
# and one "from -> to" line per arc (^ rise, v fall).  The rules below were read off report_lib_cell
# for the kit cells of spec/tt.toml and for edited copies of them (a table removed, a timing_sense
# changed or removed):
#   rising_edge / falling_edge   "Reg Clk to Q"; from ^ (rising) or v (falling); to ^ where cell_rise or
#                                rise_transition is given, v where cell_fall or fall_transition is.
#   clear / preset               "Reg Set/Clr"; one arc to v (clear) or ^ (preset), only where that
#                                edge's tables are given, whatever other tables the group holds; from the
#                                same edge (positive_unate), the other edge (negative_unate), or both (no
#                                timing_sense).
#   combinational                "combinational"; per output edge given, from the same edge
#                                (positive_unate) or the other one (negative_unate).
#   setup/hold/recovery/removal/ "setup", "hold", "recovery", "removal", "non-sequential setup",
#   non_seq_setup/non_seq_hold   "non-sequential hold"; from ^ (_rising) or v (_falling) of the related
#   _rising or _falling          pin; to ^ for rise_constraint, v for fall_constraint.
#   min_pulse_width              "width", pin -> pin; ^ -> v for rise_constraint (the high pulse), v -> ^
#                                for fall_constraint (the low pulse).
#   when                         printed after the role; Liberty's & as *, ! kept ("!CLK&SET_B" prints
#                                as "!CLK*SET_B").
# This mapping is this module's own: it does not use the code that writes the library (flop.py,
# characterize.py), so a library written with another timing type, sense or table set than the kit's
# gives an arc that differs from the expected one.

# The spec's arc kind of a timing_type (spec.FLOP_ARCS and "combinational").
_EDGE_TYPES = {"rising_edge": "^", "falling_edge": "v"}
_CONSTRAINT_KINDS = ("setup", "hold", "recovery", "removal", "non_seq_setup", "non_seq_hold")
_RE_CONSTRAINT_TYPE = re.compile(r"^(" + "|".join(_CONSTRAINT_KINDS) + r")_(rising|falling)$")
STA_ROLE = {"clock_to_q": "Reg Clk to Q", "clear": "Reg Set/Clr", "preset": "Reg Set/Clr",
            "combinational": "combinational", "setup": "setup", "hold": "hold", "recovery": "recovery",
            "removal": "removal", "non_seq_setup": "non-sequential setup",
            "non_seq_hold": "non-sequential hold", "min_pulse_width": "width"}
_DELAY_TABLES = {"^": ("cell_rise", "rise_transition"), "v": ("cell_fall", "fall_transition")}
_CONSTRAINT_TABLES = {"rise_constraint": "^", "fall_constraint": "v"}
_OTHER = {"^": "v", "v": "^"}


def arc_kind(timing_type: str) -> str:
    """The spec's arc kind of a Liberty timing_type ("rising_edge" -> "clock_to_q", "setup_falling" ->
    "setup", "non_seq_hold_rising" -> "non_seq_hold", ...); SignoffError for a type not listed above."""
    if timing_type in _EDGE_TYPES:
        return "clock_to_q"
    if timing_type in ("clear", "preset", "combinational", "min_pulse_width"):
        return timing_type
    m = _RE_CONSTRAINT_TYPE.match(timing_type)
    if m:
        return m.group(1)
    raise SignoffError(f"timing_type {timing_type!r}: no OpenSTA arc known for it")


def sta_transitions(timing_type: str, timing_sense: str | None, tables) -> tuple:
    """The "from -> to" lines OpenSTA prints for one timing group (rules above), sorted; () when the
    group's tables give no arc.  A table that does not belong to the timing type fails."""
    kind = arc_kind(timing_type)
    tables = set(tables)
    where = f"timing_type {timing_type} with tables {sorted(tables)}"
    if kind in ("clock_to_q", "clear", "preset", "combinational"):
        extra = tables - set(_DELAY_TABLES["^"]) - set(_DELAY_TABLES["v"])
        if extra:
            raise SignoffError(f"{where}: {sorted(extra)} are not delay tables")
        outs = [e for e, names in _DELAY_TABLES.items() if tables & set(names)]
        if kind == "clock_to_q":
            pairs = [(_EDGE_TYPES[timing_type], o) for o in outs]
        else:
            if kind == "clear":
                outs = [o for o in outs if o == "v"]
            elif kind == "preset":
                outs = [o for o in outs if o == "^"]
            if timing_sense == "positive_unate":
                pairs = [(o, o) for o in outs]
            elif timing_sense == "negative_unate":
                pairs = [(_OTHER[o], o) for o in outs]
            elif timing_sense == "non_unate" or (timing_sense is None and kind != "combinational"):
                pairs = [(f, o) for o in outs for f in ("^", "v")]
            else:
                raise SignoffError(f"{where}: timing_sense {timing_sense!r} not handled")
    else:
        extra = tables - set(_CONSTRAINT_TABLES)
        if extra:
            raise SignoffError(f"{where}: {sorted(extra)} are not constraint tables")
        if kind == "min_pulse_width":
            pairs = [(e, _OTHER[e]) for name, e in _CONSTRAINT_TABLES.items() if name in tables]
        else:
            frm = "^" if timing_type.endswith("_rising") else "v"
            pairs = [(frm, e) for name, e in _CONSTRAINT_TABLES.items() if name in tables]
    return tuple(sorted(f"{f} -> {t}" for f, t in pairs))


_LITERAL = re.compile(r"^\s*(!)?\s*([A-Za-z_][A-Za-z0-9_]*)\s*(')?\s*$")


def _literal(expr: str, what: str, cell: str) -> tuple[str, bool]:
    """(pin, negated) of a one-pin Liberty expression ("CLK", "!CLK_N", "RESET_B'")."""
    m = _LITERAL.match(expr or "")
    if not m:
        raise SignoffError(f"{cell}: {what} {expr!r} is not one pin or its negation")
    return m.group(2), bool(m.group(1)) != bool(m.group(3))


def pulse_when(info, pin: str) -> str | None:
    """The when condition OpenSTA must print on the pulse width of pin, from the cell's ff group: None
    for the clock pin; for an asynchronous pin (clear or preset), the clock at the level it holds
    between active edges (low for a rising-edge clock, high for a falling-edge one) and every other
    asynchronous pin released, joined by * ("!CLK", "CLK_N", "!CLK*SET_B")."""
    ff = info.ff
    if ff is None:
        raise SignoffError(f"{info.name}: a pulse width on {pin} but no ff group")
    clock, clock_neg = _literal(ff.clocked_on, "clocked_on", info.name)
    if pin == clock:
        return None
    asyncs = [_literal(e, what, info.name) for what, e in (("clear", ff.clear), ("preset", ff.preset))
              if e is not None]
    if pin not in [p for p, _ in asyncs]:
        raise SignoffError(f"{info.name}: a pulse width on {pin}, which is neither the clock nor a clear "
                           f"or preset pin of the ff group")
    # clocked_on "CLK" (rising edge): the clock rests low; "!CLK_N" (falling edge): it rests high.
    terms = [clock if clock_neg else f"!{clock}"]
    # an active-low pin ("!RESET_B") is released high, an active-high one low
    terms += [p if neg else f"!{p}" for p, neg in asyncs if p != pin]
    return "*".join(terms)


def sta_when(when: str | None) -> str | None:
    """A Liberty when condition as OpenSTA prints it: & as *, | as +, spaces dropped."""
    if when is None:
        return None
    return "".join(when.split()).replace("&", "*").replace("|", "+")


@dataclass(frozen=True)
class LeftOut:
    """What the kit gate left out of the written library, from the run summary."""

    cells: frozenset = frozenset()      # cells left out whole (cells_left_out)
    tables: frozenset = frozenset()     # (cell, pin, related_pin, timing_type, table)
    caps: frozenset = frozenset()       # (cell, pin, capacitance attribute)


_CAP_ATTRS = ("capacitance", "rise_capacitance", "fall_capacitance")


def read_left_out(summary_path) -> LeftOut:
    """The tables and cells a run summary (reports/<corner>.json) lists as left out of the gated
    library: its "misses" items ("<cell> <related>-><pin> <timing_type> [when <cond>] <table>" or
    "<cell> <pin> <capacitance attribute>") and "cells_left_out".  An item in another form fails."""
    p = _need_file(summary_path, "run summary")
    try:
        data = json.loads(p.read_text())
        misses = data["misses"]
        cells_out = data["cells_left_out"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise SignoffError(f"run summary {p.name}: cannot read its misses and cells_left_out: {e!r}") from None
    if data.get("reference_tables"):
        # reference tables keep every measured table: only what could not be measured is not there
        misses = [m for m in misses if isinstance(m, dict) and str(m.get("reason", "")).startswith("not measured")]
    tables, caps = set(), set()
    for m in misses:
        item = m.get("item") if isinstance(m, dict) else None
        parts = item.split() if isinstance(item, str) else []
        if len(parts) == 3 and parts[2] in _CAP_ATTRS:
            caps.add(tuple(parts))
            continue
        if len(parts) == 6 and parts[3] == "when":
            parts = parts[:3] + parts[5:]
        if len(parts) == 4 and parts[1].count("->") == 1:
            rel, pin = parts[1].split("->")
            if rel and pin:
                tables.add((parts[0], pin, rel, parts[2], parts[3]))
                continue
        raise SignoffError(f"run summary {p.name}: miss item {item!r} is not in a known form")
    return LeftOut(frozenset(cells_out), frozenset(tables), frozenset(caps))


def check_whole_cells(lib, kit_lib) -> None:
    """Every cell of a library to time designs with carries every timing group, table and limit of the
    kit's cell (kitgate.written_cell_gaps, the check the main job runs on the library it writes); a cell
    that lacks one would tell OpenSTA "no check" or "no delay" there.  SignoffError names each cell and
    what it lacks."""
    from .kitgate import written_cell_gaps
    lib = _need_file(lib, "Liberty")
    try:
        gaps = written_cell_gaps(lib, kit_lib)
    except (kit.LibertyReadError, kit.TableNotFound) as e:
        raise SignoffError(f"whole cells: {lib.name}: {e}") from None
    if gaps:
        raise SignoffError(f"whole cells: {lib.name} holds cells that are not whole:\n  "
                           + "\n  ".join(f"{c}: {', '.join(g)}" for c, g in gaps.items()))


def expected_arcs(cells, kit_lib, *, left_out: LeftOut | None = None,
                  when: dict | None = None) -> dict[str, list[Arc]]:
    """The arcs OpenSTA must list for each cell, from the kit cell's own timing groups.

    cells: spec.Spec.cells (objects with name and arcs) or pairs (name, arcs).  Every timing group of
    the kit cell (kit.kit_cell_info) whose arc kind (arc_kind) is among the cell's arcs gives one Arc
    related_pin -> pin with the role and transitions of the rules above; its when is the kit group's,
    and on the pulse width of an asynchronous pin pulse_when's.  left_out (read_left_out) takes away
    the cells and tables the kit gate left out of the gated library; a timing group left with no table
    gives no arc, and a left-out table that no expected group holds fails.  when maps (cell, from pin,
    to pin, role) to the condition OpenSTA prints (or None for none), replacing the derived one; a key
    that names not exactly one expected arc fails."""
    left_out = left_out or LeftOut()
    out: dict[str, list[Arc]] = {}
    used = set()
    for c in cells:
        name, kinds = (c.name, c.arcs) if hasattr(c, "name") else c
        if name in left_out.cells:
            continue
        try:
            info = kit.kit_cell_info(kit_lib, name)
        except (kit.LibertyReadError, kit.TableNotFound) as e:
            raise SignoffError(f"expected_arcs: {name}: {e}") from None
        arcs = []
        for p in info.pins.values():
            for t in p.timings:
                kind = arc_kind(t.timing_type)
                if kind not in kinds:
                    continue
                keep = []
                for tab in t.tables:
                    key = (name, p.name, t.related_pin, t.timing_type, tab)
                    if key in left_out.tables:
                        used.add(key)
                    else:
                        keep.append(tab)
                trans = sta_transitions(t.timing_type, t.timing_sense, keep)
                if not trans:
                    continue
                w = sta_when(t.when)
                if kind == "min_pulse_width" and w is None:
                    w = pulse_when(info, p.name)
                arcs.append(Arc(t.related_pin, p.name, STA_ROLE[kind], trans, w))
        out[name] = arcs
    names = {(c.name if hasattr(c, "name") else c[0]) for c in cells}
    stray = sorted(k for k in left_out.tables - used if k[0] in names and k[0] not in left_out.cells)
    if stray:
        raise SignoffError(f"expected_arcs: left-out tables that no expected timing group holds: {stray}")
    for key, cond in (when or {}).items():
        cell, f, t, role = key
        hits = [i for i, a in enumerate(out.get(cell, [])) if (a.from_pin, a.to_pin, a.role) == (f, t, role)]
        if len(hits) != 1:
            raise SignoffError(f"expected_arcs: when {key} names {len(hits)} expected arcs, not one")
        a = out[cell][hits[0]]
        out[cell][hits[0]] = Arc(a.from_pin, a.to_pin, a.role, a.transitions, cond)
    return out


def compare_arcs(got: dict[str, list[Arc]], want: dict[str, list[Arc]]) -> None:
    """Exact comparison: a missing or an extra cell or arc raises SignoffError listing all of them."""
    problems = []
    for c in sorted(set(want) - set(got)):
        problems.append(f"cell {c}: missing from the library")
    for c in sorted(set(got) - set(want)):
        problems.append(f"cell {c}: in the library but not expected")
    for c in sorted(set(got) & set(want)):
        g, w = list(got[c]), list(want[c])
        for a in w:
            if a in g:
                g.remove(a)
            else:
                problems.append(f"cell {c}: missing arc {a}")
        for a in g:
            problems.append(f"cell {c}: extra arc {a}")
    if problems:
        raise SignoffError("arcs differ from the expected list:\n  " + "\n  ".join(problems))


# --------------------------------------------------------------------------------------------------
# Yosys


def _ys_path(p) -> str:
    s = str(Path(p).resolve())
    if '"' in s or "\n" in s:
        raise SignoffError(f"cannot pass {s!r} to Yosys: it contains a quote or newline")
    return s


def yosys_read(lib, *, yosys: str = "yosys", workdir=None) -> str:
    """yosys -p "read_liberty -lib <lib>": exit 0, no Warning/Error line, and every cell of the file
    imported.  Returns the log."""
    lib = _need_file(lib, "Liberty")
    exe = find_tool(yosys)
    wd, td = _workdir(workdir)
    try:
        out = _run("yosys", [exe, "-p", f'read_liberty -lib "{_ys_path(lib)}"'], wd, _yosys_env())
    finally:
        if td is not None:
            td.cleanup()
    check_messages(out, "yosys")
    m = re.search(r"^Imported (\d+) cell types from liberty file\.$", out, re.M)
    if not m:
        raise SignoffError("yosys: no 'Imported N cell types from liberty file.' line in its output")
    try:
        n_file = len(kit.cell_names(lib))
    except kit.LibertyReadError as e:
        raise SignoffError(f"Liberty: {e}") from None
    if int(m.group(1)) != n_file or n_file == 0:
        raise SignoffError(f"yosys: imported {m.group(1)} cell types; the file has {n_file} cells")
    return out


def _stat_counts(stat_json: Path, top: str) -> dict[str, int]:
    try:
        data = json.loads(stat_json.read_text())
        mods = data["modules"]
    except (OSError, ValueError, KeyError) as e:
        raise SignoffError(f"yosys: cannot read the stat report {stat_json.name}: {e}") from None
    key = "\\" + top
    if key not in mods:
        raise SignoffError(f"yosys: stat report has no module {top} (modules: {', '.join(mods)})")
    counts = mods[key].get("num_cells_by_type")
    if not isinstance(counts, dict):
        raise SignoffError(f"yosys: stat report of {top} has no cell counts")
    return {str(k): int(v) for k, v in counts.items()}


def yosys_map(lib, verilog, workdir, *, top: str = "counter4", allowed=(), yosys: str = "yosys",
              netlist=None) -> dict[str, int]:
    """Map a design onto the written library with scripts/map_counter.ys (synth, dfflibmap, abc,
    opt_clean, stat, write_verilog; only this Liberty).  The script goes to <workdir>/map_<top>.ys, its
    log to map_<top>.yosys.log, the netlist to netlist (default <workdir>/<top>_mapped.v).  Returns
    {cell type: count} from Yosys' stat.  Fails on a missing yosys, a non-zero exit, a crash and any
    Warning/Error line except ABC_COMBINATIONAL and the lines in allowed (each matched in full)."""
    lib = _need_file(lib, "Liberty")
    verilog = _need_file(verilog, "Verilog")
    exe = find_tool(yosys)
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", top):
        raise SignoffError(f"top: {top!r} is not a Verilog module name")
    netlist = Path(netlist) if netlist is not None else wd / f"{top}_mapped.v"
    stat_json = wd / f"{top}_stat.json"
    for p in (netlist, stat_json):
        if p.exists():
            p.unlink()
    ys = SCRIPTS_DIR / "map_counter.ys"
    if not ys.is_file():
        raise SignoffError(f"yosys: script {ys} not found")
    text = ys.read_text()
    for k, v in {"{LIB}": _ys_path(lib), "{VERILOG}": _ys_path(verilog), "{TOP}": top,
                 "{NETLIST}": _ys_path(netlist), "{STAT_JSON}": _ys_path(stat_json)}.items():
        text = text.replace(k, v)
    script = wd / f"map_{top}.ys"
    script.write_text(text)
    log = wd / f"map_{top}.yosys.log"
    out = _run("yosys", [exe, "-q", "-l", str(log), "-s", str(script)], wd, _yosys_env())
    full = log.read_text() if log.is_file() else ""
    check_messages(out + "\n" + full, "yosys", allowed=(ABC_COMBINATIONAL, *allowed))
    if not netlist.is_file():
        raise SignoffError(f"yosys: no netlist {netlist.name} written")
    return _stat_counts(stat_json, top)


def flop_cells(lib) -> set[str]:
    """The cells of a Liberty file that have an ff group."""
    try:
        return {c for c in kit.cell_names(lib) if kit.kit_cell_info(lib, c).ff is not None}
    except (kit.LibertyReadError, kit.TableNotFound) as e:
        raise SignoffError(f"Liberty: {e}") from None


def check_map(counts: dict[str, int], lib, *, flop: str = DFF, n_flops: int = 4,
              what: str = "mapped counter") -> None:
    """Exactly n_flops cells of type flop and no other flop cell of the library (a cell with an ff
    group), every cell a cell of the library (no $_ internal cell, no unmapped or foreign cell)."""
    try:
        lib_cells = set(kit.cell_names(lib))
    except kit.LibertyReadError as e:
        raise SignoffError(f"Liberty: {e}") from None
    flops = flop_cells(lib)
    problems = []
    if not counts:
        problems.append("no cells at all")
    for t, n in sorted(counts.items()):
        if t.startswith("$"):
            problems.append(f"{n} unmapped Yosys internal cell(s) {t}")
        elif t not in lib_cells:
            problems.append(f"{n} cell(s) {t}, which is not a cell of {Path(lib).name}")
        elif t in flops and t != flop:
            problems.append(f"{n} {t}, a flop other than {flop}")
    if counts.get(flop, 0) != n_flops:
        problems.append(f"{counts.get(flop, 0)} {flop}, expected {n_flops}")
    if problems:
        raise SignoffError(f"{what}: " + "; ".join(problems) + f" (counts: {counts})")


def netlist_cell_counts(netlist, lib, *, top: str = "counter4", yosys: str = "yosys",
                        workdir=None) -> dict[str, int]:
    """Cell counts of a mapped netlist read back with Yosys against the Liberty (read_liberty -lib,
    read_verilog, hierarchy -check, stat -json).  A cell that is neither in the library nor a Yosys
    internal cell stops hierarchy -check: SignoffError."""
    netlist = _need_file(netlist, "netlist")
    lib = _need_file(lib, "Liberty")
    exe = find_tool(yosys)
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", top):
        raise SignoffError(f"top: {top!r} is not a Verilog module name")
    wd, td = _workdir(workdir)
    try:
        stat_json = wd / f"{top}_readback_stat.json"
        cmd = (f'read_liberty -lib "{_ys_path(lib)}"; read_verilog -icells "{_ys_path(netlist)}"; '
               f'hierarchy -check -top {top}; tee -q -o "{_ys_path(stat_json)}" stat -json')
        out = _run("yosys", [exe, "-p", cmd], wd, _yosys_env())
        check_messages(out, "yosys")
        return _stat_counts(stat_json, top)
    finally:
        if td is not None:
            td.cleanup()


# --------------------------------------------------------------------------------------------------
# SDC

_SDC_KEYS = ("clock_period", "clock_transition", "input_transition", "reset_input_delay", "output_load",
             "max_transition")


def _lib_units(lib) -> tuple[float, float]:
    """(seconds per library time unit, farads per library capacitance unit)."""
    from .units import liberty_cap_unit_farads, liberty_time_unit_seconds
    try:
        h = kit.read_header(lib, templates=())
        return liberty_time_unit_seconds(h.time_unit), liberty_cap_unit_farads(h.capacitive_load_unit)
    except (kit.LibertyReadError, ValueError) as e:
        raise SignoffError(f"Liberty {Path(lib).name}: cannot read its units: {e}") from None


def write_sdc(spec, path, *, lib=None, clock_port: str = "clk", reset_ports=("rst_n",),
              output_ports: str = "q[*]", clock_name: str = "clk") -> Path:
    """A mapped design's SDC from spec.sta and spec.max_transition, in the library's units (ns and pF
    unless lib names a Liberty whose header says otherwise).  Each port of reset_ports (the inputs
    that drive the asynchronous pins; one name or several) gets the input transition and the input
    delay (reset_input_delay) against the clock."""
    ports = [reset_ports] if isinstance(reset_ports, str) else list(reset_ports)
    if not ports or len(set(ports)) != len(ports):
        raise SignoffError(f"write_sdc: reset_ports {reset_ports!r}: give each port once, at least one")
    t_unit, c_unit = _lib_units(lib) if lib is not None else (1e-9, 1e-12)
    sta = getattr(spec, "sta", None)
    if not isinstance(sta, dict):
        raise SignoffError("spec: no [sta] section")
    vals = {}
    for k in ("clock_period", "clock_transition", "input_transition", "reset_input_delay"):
        if k not in sta:
            raise SignoffError(f"spec: sta.{k} missing")
        vals[k] = sta[k] / t_unit
    if "output_load" not in sta:
        raise SignoffError("spec: sta.output_load missing")
    vals["output_load"] = sta["output_load"] / c_unit
    vals["max_transition"] = spec.max_transition / t_unit
    for k, v in vals.items():
        if not (isinstance(v, float) and math.isfinite(v)) or v < 0 or (k == "clock_period" and v <= 0):
            raise SignoffError(f"spec: {k} = {v!r} cannot go into the SDC")

    def f(x):
        return "%.9g" % x

    text = "\n".join([
        f"# SDC for the mapped design, written by heldreset_tables.signoff.write_sdc from {Path(spec.path).name}.",
        "# Values in the library's units (time_unit, capacitive_load_unit).",
        f"create_clock -name {clock_name} -period {f(vals['clock_period'])} [get_ports {{{clock_port}}}]",
        f"set_clock_transition {f(vals['clock_transition'])} [get_clocks {{{clock_name}}}]",
        *[f"set_input_transition {f(vals['input_transition'])} [get_ports {{{p}}}]" for p in ports],
        *[f"set_input_delay {f(vals['reset_input_delay'])} -clock {{{clock_name}}} [get_ports {{{p}}}]"
          for p in ports],
        f"set_load {f(vals['output_load'])} [get_ports {{{output_ports}}}]",
        f"set_max_transition {f(vals['max_transition'])} [current_design]",
    ]) + "\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


_SDC_LINES = [
    ("clock_period", re.compile(r"^create_clock -name \S+ -period (\S+) \[get_ports \{[^}]+\}\]$")),
    ("clock_transition", re.compile(r"^set_clock_transition (\S+) \[get_clocks \{[^}]+\}\]$")),
    ("input_transition", re.compile(r"^set_input_transition (\S+) \[get_ports \{([^}]+)\}\]$")),
    ("reset_input_delay", re.compile(r"^set_input_delay (\S+) -clock \{[^}]+\} \[get_ports \{([^}]+)\}\]$")),
    ("output_load", re.compile(r"^set_load (\S+) \[get_ports \{[^}]+\}\]$")),
    ("max_transition", re.compile(r"^set_max_transition (\S+) \[current_design\]$")),
]


def parse_sdc(path) -> dict[str, float]:
    """The values of an SDC written by write_sdc (library units).  The input transition and the input
    delay come once per reset port, the same value on each, on the same ports; any other command line,
    a value given twice (for one port) or one missing raises SignoffError."""
    out = {}
    ports: dict[str, set] = {"input_transition": set(), "reset_input_delay": set()}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        for key, rx in _SDC_LINES:
            m = rx.match(s)
            if m:
                try:
                    v = float(m.group(1))
                except ValueError:
                    raise SignoffError(f"SDC line {n}: {m.group(1)!r} is not a number") from None
                if key in ports:
                    if m.group(2) in ports[key]:
                        raise SignoffError(f"SDC line {n}: {key} given twice for port {m.group(2)}")
                    ports[key].add(m.group(2))
                    if key in out and out[key] != v:
                        raise SignoffError(f"SDC line {n}: {key} {v} differs from {out[key]} on another port")
                elif key in out:
                    raise SignoffError(f"SDC line {n}: {key} given twice")
                out[key] = v
                break
        else:
            raise SignoffError(f"SDC line {n}: not recognised: {line!r}")
    missing = [k for k in _SDC_KEYS if k not in out]
    if missing:
        raise SignoffError(f"SDC: missing {', '.join(missing)}")
    if ports["input_transition"] != ports["reset_input_delay"]:
        raise SignoffError(f"SDC: input transition on {sorted(ports['input_transition'])}, input delay on "
                           f"{sorted(ports['reset_input_delay'])}")
    return out


# --------------------------------------------------------------------------------------------------
# OpenSTA times a mapped design: recovery and removal checks at the flops' asynchronous pins

CHECKS = ("recovery", "removal")


@dataclass
class AsyncPath:
    """One recovery (max path) or removal (min path) check as OpenSTA reports it (library time units)."""

    flop: str                   # instance name
    startpoint: str
    clock: str
    check: str                  # "recovery" or "removal"
    arrival: float              # data arrival time
    required: float             # data required time
    slack: float
    library: float              # the library recovery or removal time: the table value (for recovery,
                                # OpenSTA prints its negative)
    pin_slew: float             # slew at <flop>/<asynchronous pin> (constrained_pin_transition)
    clk_slew: float             # slew at <flop>/<clock pin> (related_pin_transition)
    clk_time: float             # time of the capture clock at <flop>/<clock pin>, before the library time
    rows: list = field(default_factory=list)   # (cap, slew, delay, time, edge, description)


_NUM = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
_DASHES = re.compile(r"^-{20,}$")


def _columns(header: str) -> list[int]:
    ends = []
    for name in ("Cap", "Slew", "Delay", "Time"):
        m = re.search(r"\b" + name + r"\b", header)
        if not m:
            raise SignoffError(f"sta report_checks: column header without {name}: {header!r}")
        ends.append(m.end())
    if ends != sorted(ends):
        raise SignoffError(f"sta report_checks: columns out of order: {header!r}")
    return ends


def _row(line: str, ends: list[int]):
    """A report row -> (cap, slew, delay, time, edge, description) or None if it is not a row."""
    if len(line) < ends[-1] + 2:
        return None
    vals, start = [], 0
    for e in ends:
        cell = line[start:e].strip()
        if cell and not re.fullmatch(_NUM, cell):
            return None
        vals.append(float(cell) if cell else None)
        start = e
    rest = line[ends[-1]:]
    m = re.fullmatch(r" ([\^v ]) {1,3}(\S.*)", rest)
    if not m:
        return None
    edge = m.group(1).strip() or None
    return (*vals, edge, m.group(2))


def _check_of(check: str) -> str:
    if check not in CHECKS:
        raise SignoffError(f"check {check!r}: not one of {', '.join(CHECKS)}")
    return check


def _edge_of(edge: str) -> str:
    if edge not in ("rising", "falling"):
        raise SignoffError(f"clock edge {edge!r}: not rising or falling")
    return edge


def _parse_path(lines: list[tuple[int, str]], flop: str, pin: str, clk_pin: str, check: str,
                edge: str) -> AsyncPath:
    """One path of report_checks -format full_clock_expanded: a check of kind `check` at <flop>/<pin>
    against the `edge` edge of the clock at <flop>/<clk_pin>, the pin released (^: the rise_constraint
    table)."""
    def bad(n, line, why="line not recognised"):
        raise SignoffError(f"sta report_checks: output line {n}: {why}: {line!r}")

    it = iter(lines)
    head = {}
    for key in ("Startpoint", "Endpoint", "Path Group", "Path Type"):
        n, line = next(it, (0, ""))
        m = re.fullmatch(key + r": (.+)", line)
        if not m:
            bad(n, line, f"expected '{key}:'")
        head[key] = m.group(1)
    m = re.fullmatch(r"(\S+) \((\S+) check against (\S+)-edge clock (\S+)\)", head["Endpoint"])
    if not m or m.group(1) != flop or m.group(2) != check or m.group(3) != edge:
        raise SignoffError(f"sta report_checks: endpoint {head['Endpoint']!r} is not a {check} check of {flop} "
                           f"against a {edge}-edge clock")
    clock = m.group(4)
    path_type = "max" if check == "recovery" else "min"
    if head["Path Type"] != path_type:
        raise SignoffError(f"sta report_checks: path type {head['Path Type']!r}, expected {path_type}")
    startpoint = head["Startpoint"]
    n, line = next(it, (0, ""))
    if line != "":
        bad(n, line, "expected a blank line")
    n, line = next(it, (0, ""))
    ends = _columns(line)
    if not re.fullmatch(r"\s+Cap\s+Slew\s+Delay\s+Time\s+Description", line):
        bad(n, line, "unexpected column header")
    n, line = next(it, (0, ""))
    if not _DASHES.match(line):
        bad(n, line, "expected a dash line")

    rows = []
    arrival = required = slack = library = None
    pin_slew = clk_slew = clk_time = None
    clock_edge_slew = None
    ideal = False
    section = "arrival"
    rf_desc = re.compile(r"clock (\S+) \((rise|fall) edge\)")
    capture_rf = "rise" if edge == "rising" else "fall"
    clk_mark = "^" if edge == "rising" else "v"
    for n, line in it:
        if section == "arrival":
            if line == "":
                if arrival is None:
                    bad(n, line, "blank line before the data arrival time")
                section = "required"
                continue
            r = _row(line, ends)
            if r is None:
                bad(n, line)
            rows.append(r)
            cap, slew, delay, time, mark, desc = r
            if desc == "data arrival time" and time is not None:
                arrival = time
            elif rf_desc.fullmatch(desc) or desc.startswith("clock network delay (") \
                    or desc in ("input external delay", "clock source latency"):
                pass
            elif re.fullmatch(r"\S+ \((in|out)\)", desc):
                pass
            elif re.fullmatch(r"\S+/\S+ \(\S+\)", desc):
                if desc.startswith(f"{flop}/{pin} ("):
                    if mark != "^":
                        bad(n, line, f"the {check} check of {pin} must be on its rising edge (its release)")
                    pin_slew = slew
            else:
                bad(n, line)
        elif section == "required":
            if _DASHES.match(line):
                if required is None:
                    bad(n, line, "dash line before the data required time")
                section = "summary"
                continue
            r = _row(line, ends)
            if r is None:
                bad(n, line)
            rows.append(r)
            cap, slew, delay, time, mark, desc = r
            m = rf_desc.fullmatch(desc)
            if m:
                if m.group(1) != clock or m.group(2) != capture_rf:
                    bad(n, line, f"capture clock is not the {capture_rf} edge of {clock}")
                clock_edge_slew = slew
            elif desc == "clock network delay (ideal)":
                ideal = True
            elif desc.startswith("clock network delay (") or desc in (
                    "clock reconvergence pessimism", "clock uncertainty", "clock source latency"):
                pass
            elif re.fullmatch(r"\S+ \((in|out)\)", desc) or re.fullmatch(r"\S+/\S+ \(\S+\)", desc):
                if desc.startswith(f"{flop}/{clk_pin} ("):
                    if mark != clk_mark:
                        bad(n, line, f"the clock at {clk_pin} must arrive with its {edge} edge")
                    clk_time = time
                    if slew is not None:
                        clk_slew = slew
            elif desc == f"library {check} time":
                if delay is None:
                    bad(n, line, f"library {check} time without a value")
                # OpenSTA prints the negative of a max-path check's margin, a min-path margin as it is
                library = -delay if check == "recovery" else delay
            elif desc == "data required time":
                required = time
            else:
                bad(n, line)
        elif section == "summary":
            if _DASHES.match(line):
                section = "slack"
                continue
            r = _row(line, ends)
            if r is None or r[4] is not None or r[5] not in ("data required time", "data arrival time"):
                bad(n, line)
            rows.append(r)
            if r[5] == "data required time" and r[3] != required:
                bad(n, line, "data required time differs from the one above")
            if r[5] == "data arrival time" and r[3] != -arrival:
                bad(n, line, "data arrival time differs from the one above")
        elif section == "slack":
            r = _row(line, ends)
            if r is None or r[5] not in ("slack (MET)", "slack (VIOLATED)"):
                bad(n, line)
            rows.append(r)
            slack = r[3]
            section = "end"
        else:
            if line != "":
                bad(n, line, "text after the slack line")
    if slack is None:
        raise SignoffError(f"sta report_checks: path to {flop}/{pin} ends before its slack line")
    if clk_slew is None and ideal and clock_edge_slew is not None:
        # An ideal clock reaches the clock pin with the clock's transition (set_clock_transition),
        # which OpenSTA shows on the clock edge line and uses as related_pin_transition.
        clk_slew = clock_edge_slew
    for what, v in (("data arrival time", arrival), ("data required time", required),
                    (f"library {check} time", library), (f"slew at {flop}/{pin}", pin_slew),
                    (f"slew at {flop}/{clk_pin}", clk_slew), (f"time at {flop}/{clk_pin}", clk_time)):
        if v is None:
            raise SignoffError(f"sta report_checks: path to {flop}/{pin}: no {what} in the report")
    return AsyncPath(flop=flop, startpoint=startpoint, clock=clock, check=check, arrival=arrival,
                     required=required, slack=slack, library=library, pin_slew=pin_slew, clk_slew=clk_slew,
                     clk_time=clk_time, rows=rows)


def parse_async_report(text: str, *, pin: str = "RESET_B", clk_pin: str = "CLK", check: str = "recovery",
                       edge: str = "rising") -> dict:
    """Output of tcl/time_counter.tcl -> {"flops": [instance], "paths": [AsyncPath]}.
    Every line must be recognised; a flop without a path of that check fails."""
    _check_of(check)
    _edge_of(edge)
    flops: list[str] = []
    blocks: dict[str, list[list[tuple[int, str]]]] = {}
    cur_flop = None
    cur: list | None = None
    done = False
    for n, line in enumerate(text.splitlines(), 1):
        if done:
            if line.strip():
                raise SignoffError(f"sta report_checks: output line {n}: text after the end marker: {line!r}")
            continue
        if line.startswith("hrt-flop "):
            cur_flop = line[len("hrt-flop "):].strip()
            if cur_flop in blocks:
                raise SignoffError(f"sta report_checks: flop {cur_flop} reported twice")
            flops.append(cur_flop)
            blocks[cur_flop] = []
            cur = None
            continue
        if line == "hrt-done":
            done = True
            continue
        if cur_flop is None:
            raise SignoffError(f"sta report_checks: output line {n}: not recognised: {line!r}")
        if line.startswith("Startpoint: "):
            cur = [(n, line)]
            blocks[cur_flop].append(cur)
            continue
        if cur is None:
            if line.strip() == "":
                continue
            if line == "No paths found.":
                raise SignoffError(f"sta report_checks: no {check} check path to {cur_flop}/{pin} "
                                   f"(OpenSTA: 'No paths found.'; a library without a {check}_{edge} arc "
                                   f"on {pin} gives this)")
            raise SignoffError(f"sta report_checks: output line {n}: not recognised: {line!r}")
        cur.append((n, line))
    if not done:
        raise SignoffError("sta report_checks: output ends before the end marker (hrt-done); OpenSTA stopped early")
    if not flops:
        raise SignoffError("sta report_checks: no flop of the checked cell in the design")
    paths = []
    for f in flops:
        if not blocks[f]:
            raise SignoffError(f"sta report_checks: no {check} path to {f}/{pin}")
        for b in blocks[f]:
            while b and b[-1][1] == "":
                b.pop()
            paths.append(_parse_path(b + [(0, "")], f, pin, clk_pin, check, edge))
    return {"flops": flops, "paths": paths}


def sta_time_async(lib, netlist, sdc, *, top: str = "counter4", flop_cell: str = DFF, pin: str = "RESET_B",
                   clk_pin: str = "CLK", check: str = "recovery", edge: str = "rising",
                   paths_per_endpoint: int = 8, digits: int = 6, sta: str = "sta", workdir=None) -> dict:
    """OpenSTA reads the library, the mapped netlist and the SDC and reports the recovery (max) or
    removal (min) checks at <flop>/<pin> of every flop_cell instance (report_checks -format
    full_clock_expanded -fields {slew cap input_pins}).  Returns {"flops": [...], "paths": [AsyncPath],
    "report": text, "check": check}."""
    _check_of(check)
    _edge_of(edge)
    lib = _need_file(lib, "Liberty")
    netlist = _need_file(netlist, "netlist")
    sdc = _need_file(sdc, "SDC")
    wd, td = _workdir(workdir)
    try:
        out = run_sta(TCL_DIR / "time_counter.tcl",
                      {"hrt_lib": lib.resolve(), "hrt_netlist": netlist.resolve(), "hrt_top": top,
                       "hrt_sdc": sdc.resolve(), "hrt_flop_cell": flop_cell, "hrt_pin": pin,
                       "hrt_delay": "max" if check == "recovery" else "min",
                       "hrt_paths": int(paths_per_endpoint), "hrt_digits": int(digits)}, wd, sta)
    finally:
        if td is not None:
            td.cleanup()
    res = parse_async_report(out, pin=pin, clk_pin=clk_pin, check=check, edge=edge)
    res["report"] = out
    res["check"] = check
    return res


def worst_arrival(arrivals, check: str = "recovery") -> float:
    """Where data-side arrivals meet at one check (several paths to one pin, rise and fall), the check
    uses the worst: the latest (max) for recovery, the earliest (min) for removal.  Refuses an empty
    list and values that are not finite."""
    _check_of(check)
    vals = [float(a) for a in arrivals]
    if not vals:
        raise SignoffError("worst_arrival: no arrival times")
    if not all(math.isfinite(v) for v in vals):
        raise SignoffError(f"worst_arrival: an arrival time is not finite: {vals}")
    return max(vals) if check == "recovery" else min(vals)


def _clk_slew_first(lib, template: str) -> bool:
    """True when the template's variable_1 is related_pin_transition (the clock slew) and variable_2
    constrained_pin_transition (the asynchronous pin's slew), False for the other order; anything else
    fails."""
    try:
        t = kit.read_header(lib, templates=(template,)).templates[template]
    except kit.LibertyReadError as e:
        raise SignoffError(f"table template {template}: {e}") from None
    pair = (t.get("variable_1"), t.get("variable_2"))
    if pair == ("related_pin_transition", "constrained_pin_transition"):
        return True
    if pair == ("constrained_pin_transition", "related_pin_transition"):
        return False
    raise SignoffError(f"table template {template}: variables {pair} are not the related and "
                       f"constrained pin transitions")


def check_async_slack(lib, timing: dict, *, cell: str = DFF, pin: str = "RESET_B", clk_pin: str = "CLK",
                      check: str = "recovery", edge: str = "rising", tol: float = TOLERANCE_NS) -> dict:
    """For every path of sta_time_async's result: the project's bilinear look-up (interp.interp2) of the
    written table (kit.read_written_table(lib, cell, pin, clk_pin, <check>_<edge>, rise_constraint); by
    its template, index_1 = related_pin_transition = clock slew and index_2 =
    constrained_pin_transition = the pin's slew, or the other way round) at the slews OpenSTA reports
    must equal OpenSTA's library recovery or removal time; the required time must equal the clock time
    at clk_pin minus that value (recovery) or plus it (removal); and OpenSTA's slack must equal
    required - arrival (recovery) or arrival - required (removal); each to tol (ns).

    Returns {flop: {"arrival": worst arrival, "slack": min slack, "values": [own values], "paths": n}}
    and raises SignoffError listing every difference beyond tol."""
    _check_of(check)
    _edge_of(edge)
    ttype = f"{check}_{edge}"
    try:
        table = kit.read_written_table(lib, cell, pin, clk_pin, ttype, "rise_constraint")
    except (kit.LibertyReadError, kit.TableNotFound) as e:
        raise SignoffError(f"{check} table: {e}") from None
    clk_first = _clk_slew_first(lib, table.template)
    paths = timing.get("paths") if isinstance(timing, dict) else None
    if not paths:
        raise SignoffError(f"check_async_slack: no {check} paths to check")
    problems = []
    per_flop: dict[str, dict] = {}
    for p in paths:
        if getattr(p, "check", None) != check:
            raise SignoffError(f"check_async_slack: a {getattr(p, 'check', None)} path given to the {check} check")
        if clk_first:
            own = interp.interp2(table, p.clk_slew, p.pin_slew)
        else:
            own = interp.interp2(table, p.pin_slew, p.clk_slew)
        where = f"{p.flop}/{pin} {check} from {p.startpoint}"
        if not abs(own - p.library) <= tol:
            problems.append(f"{where}: own look-up {own:.6f} ns at {clk_pin} slew {p.clk_slew} ns, {pin} slew "
                            f"{p.pin_slew} ns; OpenSTA library {check} time {p.library:.6f} ns "
                            f"(difference {abs(own - p.library):.2e} > {tol:g})")
        # recovery (max path): required = capture clock time - margin; removal (min path): + margin
        req = p.clk_time - own if check == "recovery" else p.clk_time + own
        if not abs(req - p.required) <= tol:
            sign = "-" if check == "recovery" else "+"
            problems.append(f"{where}: clock at {clk_pin} {p.clk_time:.6f} {sign} own {check} {own:.6f} = "
                            f"{req:.6f} ns; OpenSTA data required time {p.required:.6f} ns")
        slack = p.required - p.arrival if check == "recovery" else p.arrival - p.required
        if not abs(slack - p.slack) <= tol:
            what = "required - arrival" if check == "recovery" else "arrival - required"
            problems.append(f"{where}: {what} = {slack:.6f} ns (required {p.required:.6f}, arrival "
                            f"{p.arrival:.6f}); OpenSTA slack {p.slack:.6f} ns (difference "
                            f"{abs(slack - p.slack):.2e} > {tol:g})")
        d = per_flop.setdefault(p.flop, {"arrivals": [], "slacks": [], "values": []})
        d["arrivals"].append(p.arrival)
        d["slacks"].append(slack)
        d["values"].append(own)
    if problems:
        raise SignoffError(f"{check} check of {cell} {pin} against the written table failed:\n  "
                           + "\n  ".join(problems))
    return {f: {"arrival": worst_arrival(d["arrivals"], check), "slack": min(d["slacks"]),
                "values": d["values"], "paths": len(d["arrivals"])} for f, d in per_flop.items()}


# --------------------------------------------------------------------------------------------------
# Every flop of the spec: a design per cell, mapped, timed and checked at each asynchronous pin

CASES_DIR = REPO / "tests" / "cases"

# Yosys' proc_dff prints this for a register with two asynchronous controls (it then builds a $dffsr),
# whatever the Verilog says (YosysHQ/yosys issue 5718); the mapping of reg4_setreset accepts it for its
# register q, and Yosys' count of warnings saying it was the only one, each matched in full.
COMPLEX_ASYNC_Q = "Warning: Complex async reset for dff `\\q'."
ONE_WARNING = "Warnings: 1 unique messages, 1 total"


@dataclass(frozen=True)
class Design:
    """A design of tests/cases that maps onto one flop cell of the written library."""

    top: str
    verilog: Path
    flop: str                   # the one flop cell every register must map to
    n_flops: int
    clock_port: str
    async_ports: tuple          # ((flop pin, top-level port that drives it), ...)
    output_ports: str = "q[*]"
    yosys_allowed: tuple = ()   # Yosys messages the mapping accepts (matched in full)


DESIGNS = {
    DFF: Design("counter4", CASES_DIR / "counter4.v", DFF, 4, "clk", (("RESET_B", "rst_n"),)),
    DFRTN: Design("counter4_negedge", CASES_DIR / "counter4_negedge.v", DFRTN, 4, "clk_n",
                  (("RESET_B", "rst_n"),)),
    DFSTP: Design("counter4_set", CASES_DIR / "counter4_set.v", DFSTP, 4, "clk", (("SET_B", "set_n"),)),
    DFBBP: Design("reg4_setreset", CASES_DIR / "reg4_setreset.v", DFBBP, 4, "clk",
                  (("RESET_B", "rst_n"), ("SET_B", "set_n")), yosys_allowed=(COMPLEX_ASYNC_Q, ONE_WARNING)),
}


@dataclass(frozen=True)
class AsyncCheck:
    """One recovery or removal group of a flop: <check>_<edge> on pin, related to clk_pin."""

    cell: str
    pin: str
    clk_pin: str
    check: str                  # "recovery" or "removal"
    edge: str                   # "rising" or "falling"

    @property
    def timing_type(self) -> str:
        return f"{self.check}_{self.edge}"

    def __str__(self):
        return f"{self.cell} {self.clk_pin}->{self.pin} {self.timing_type}"


def async_checks(cells, kit_lib) -> list[AsyncCheck]:
    """The recovery and removal groups of each cell's kit timing groups whose arc kind the cell asks
    for (cells: spec.Spec.cells or (name, arcs) pairs), in the kit's order."""
    out = []
    for c in cells:
        name, kinds = (c.name, c.arcs) if hasattr(c, "name") else c
        try:
            info = kit.kit_cell_info(kit_lib, name)
        except (kit.LibertyReadError, kit.TableNotFound) as e:
            raise SignoffError(f"async_checks: {name}: {e}") from None
        for p in info.pins.values():
            for t in p.timings:
                m = re.fullmatch(r"(recovery|removal)_(rising|falling)", t.timing_type)
                if m and m.group(1) in kinds:
                    out.append(AsyncCheck(name, p.name, t.related_pin, m.group(1), m.group(2)))
    return out


def map_design(lib, design: Design, workdir, *, yosys: str = "yosys") -> tuple[dict, Path]:
    """Yosys maps the design onto lib (yosys_map) and check_map holds: design.n_flops of design.flop and
    no other flop.  Returns (counts, netlist)."""
    wd = Path(workdir)
    counts = yosys_map(lib, design.verilog, wd, top=design.top, allowed=design.yosys_allowed, yosys=yosys)
    check_map(counts, lib, flop=design.flop, n_flops=design.n_flops, what=f"mapped {design.top}")
    return counts, wd / f"{design.top}_mapped.v"


_RE_INSTANCE = re.compile(r"^\s*(\S+) (\S+) \(\n((?:\s*\.\w+\([^)]*\),?\n)*)\s*\);", re.M)
_RE_CONN = re.compile(r"\.(\w+)\(([^)]*)\)")
_RE_ASSIGN = re.compile(r"^\s*assign (\S+) = (\S+);$", re.M)


def path_arcs(netlist, lib, inst: str, pin: str) -> set[tuple[str, str, str]]:
    """(cell type, input pin, output pin) of every combinational cell on the paths that reach
    <inst>/<pin> in a mapped netlist (write_verilog -noattr of yosys_map), traced back from the pin to
    the design's inputs; a flop output or a net without a driver ends a path."""
    text = _need_file(netlist, "netlist").read_text()
    conns, types = {}, {}
    for m in _RE_INSTANCE.finditer(text):
        types[m.group(2)] = m.group(1)
        conns[m.group(2)] = {a: b.strip() for a, b in _RE_CONN.findall(m.group(3))}
    alias = {a: b for a, b in _RE_ASSIGN.findall(text)}
    if inst not in conns or pin not in conns[inst]:
        raise SignoffError(f"netlist {Path(netlist).name}: no instance {inst} with a pin {pin}")
    infos = {}
    for ty in set(types.values()):
        try:
            infos[ty] = kit.kit_cell_info(lib, ty)
        except (kit.LibertyReadError, kit.TableNotFound) as e:
            raise SignoffError(f"netlist {Path(netlist).name}: cell {ty}: {e}") from None
    drivers = {}
    for i, c in conns.items():
        for pn, net in c.items():
            if infos[types[i]].pin(pn).direction == "output":
                drivers[net] = (i, pn)
    arcs, seen, todo = set(), set(), [conns[inst][pin]]
    while todo:
        net = todo.pop()
        while net in alias and net not in drivers:
            net = alias[net]
        if net in seen or net not in drivers:
            continue
        seen.add(net)
        i, out = drivers[net]
        info = infos[types[i]]
        if info.ff is not None:
            continue
        for pn, n in conns[i].items():
            if info.pin(pn).direction == "input":
                arcs.add((types[i], pn, out))
                todo.append(n)
    return arcs


def left_out_arcs(arcs, left_out: LeftOut) -> list[tuple[str, str, str]]:
    """The arcs of path_arcs that the gated library does not time: their cell left out whole, or a
    table of their timing group (related pin = input, pin = output) left out."""
    return sorted(a for a in arcs if a[0] in left_out.cells
                  or any(k[:3] == (a[0], a[2], a[1]) for k in left_out.tables))


def gated_plan(lib, items, left_out: LeftOut, workdir, *, designs: dict | None = None,
               yosys: str = "yosys") -> tuple[list, dict]:
    """Which AsyncChecks the gated library lib can time: (items to run, {item: why not}).  An item
    cannot run where its cell or its table was left out by the kit gate, or where a path from the
    design's inputs to the checked pin passes a cell arc left out (path_arcs on the design mapped onto
    lib, every flop instance of the cell)."""
    designs = DESIGNS if designs is None else designs
    runs, why = [], {}
    netlists: dict[str, Path] = {}
    for it in items:
        if it.cell in left_out.cells:
            why[it] = f"{it.cell} is left out of the gated library"
            continue
        if (it.cell, it.pin, it.clk_pin, it.timing_type, "rise_constraint") in left_out.tables:
            why[it] = f"its table {it} rise_constraint is left out of the gated library"
            continue
        if it.cell not in designs:
            raise SignoffError(f"gated_plan: no design to time {it.cell}")
        d = designs[it.cell]
        if it.cell not in netlists:
            netlists[it.cell] = map_design(lib, d, Path(workdir) / d.top, yosys=yosys)[1]
        text = netlists[it.cell].read_text()
        insts = re.findall(rf"^\s*{re.escape(it.cell)} (\S+) \(", text, re.M)
        if len(insts) != d.n_flops:
            raise SignoffError(f"gated_plan: {len(insts)} {it.cell} in {netlists[it.cell].name}, "
                               f"expected {d.n_flops}")
        gone = sorted({a for i in insts for a in left_out_arcs(path_arcs(netlists[it.cell], lib, i, it.pin),
                                                                 left_out)})
        if gone:
            why[it] = ("the path to " + it.pin + " passes " + ", ".join(f"{c} {a}->{b}" for c, a, b in gone)
                       + ", left out of the gated library")
            continue
        runs.append(it)
    return runs, why


def time_async(lib, spec, items, workdir, *, designs: dict | None = None, sta: str = "sta",
               yosys: str = "yosys") -> dict:
    """For each AsyncCheck of items: its cell's design (designs, default DESIGNS) mapped onto lib once,
    its SDC (write_sdc with the design's clock and asynchronous ports), and OpenSTA's report of the
    check at the flops' pin (sta_time_async).  Returns {item: timing}; a cell without a design, a
    mapping or a report that fails raises SignoffError."""
    designs = DESIGNS if designs is None else designs
    wd = Path(workdir)
    mapped: dict[str, tuple[Path, Path]] = {}
    out = {}
    for it in items:
        if it.cell not in designs:
            raise SignoffError(f"time_async: no design to time {it.cell}")
        d = designs[it.cell]
        if it.pin not in dict(d.async_ports):
            raise SignoffError(f"time_async: design {d.top} does not drive {it.cell}/{it.pin}")
        if it.cell not in mapped:
            dwd = wd / d.top
            _, netlist = map_design(lib, d, dwd, yosys=yosys)
            sdc = write_sdc(spec, dwd / f"{d.top}.sdc", lib=lib, clock_port=d.clock_port,
                            reset_ports=[port for _, port in d.async_ports], output_ports=d.output_ports)
            mapped[it.cell] = (netlist, sdc)
        netlist, sdc = mapped[it.cell]
        out[it] = sta_time_async(lib, netlist, sdc, top=d.top, flop_cell=it.cell, pin=it.pin,
                                 clk_pin=it.clk_pin, check=it.check, edge=it.edge, sta=sta,
                                 workdir=wd / d.top / f"sta_{it.pin}_{it.check}")
    return out


def check_async(lib, timings: dict, *, tol: float = TOLERANCE_NS) -> dict:
    """check_async_slack for every item of time_async's result.  Returns {item: result}; where any
    item fails, one SignoffError names every failing item with its differences (and only those)."""
    if not timings:
        raise SignoffError("check_async: no checks to run")
    results, failed = {}, []
    for it, timing in timings.items():
        try:
            results[it] = check_async_slack(lib, timing, cell=it.cell, pin=it.pin, clk_pin=it.clk_pin,
                                            check=it.check, edge=it.edge, tol=tol)
        except SignoffError as e:
            failed.append(f"[{it}] {e}")
    if failed:
        raise SignoffError(f"{len(failed)} of {len(timings)} recovery/removal checks failed:\n"
                           + "\n".join(failed))
    return results
