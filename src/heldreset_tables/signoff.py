"""Sign-off checks of a written library with OpenSTA (sta) and Yosys, and the project's own table look-up.

- sta_read: OpenSTA reads the Liberty and reports every cell (report_lib_cell); the arcs are parsed.
  expected_arcs / compare_arcs: the arcs must be exactly the expected ones (none missing, none extra).
- yosys_read: Yosys reads the Liberty (read_liberty -lib) with exit 0 and no warning.
- yosys_map_counter: Yosys maps tests/cases/counter4.v onto the written library only
  (scripts/map_counter.ys); check_counter_map wants four sky130_fd_sc_hd__dfrtp_1 and no cell from
  outside the library.  netlist_cell_counts reads a mapped netlist back for the same check.
- write_sdc / parse_sdc: the SDC of the counter from the spec's [sta] section, in the library's units.
- sta_time_counter: OpenSTA times the mapped counter and reports the recovery checks at the flops'
  RESET_B pins.  check_recovery_slack: the project's bilinear look-up (interp.interp2) of the written
  recovery table at the slews OpenSTA reports must give OpenSTA's library recovery time, and the
  slack recomputed from the reported arrival and required times must give OpenSTA's slack, both to
  1e-4 ns.

Every check raises SignoffError.  A tool that is missing, exits non-zero or crashes, a line with
"Warning" or "Error" in a tool's output, and a line of OpenSTA output the parsers do not recognise
are all failures.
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


def _seq_arcs(arcs) -> list[Arc]:
    want = []
    have = set(arcs)
    if "clock_to_q" in have:
        want.append(Arc("CLK", "Q", "Reg Clk to Q", ("^ -> ^", "^ -> v")))
    if "clear" in have:
        want.append(Arc("RESET_B", "Q", "Reg Set/Clr", ("v -> v",)))
    if "setup" in have:
        want.append(Arc("CLK", "D", "setup", ("^ -> ^", "^ -> v")))
    if "hold" in have:
        want.append(Arc("CLK", "D", "hold", ("^ -> ^", "^ -> v")))
    if "recovery" in have:
        want.append(Arc("CLK", "RESET_B", "recovery", ("^ -> ^",)))
    if "removal" in have:
        want.append(Arc("CLK", "RESET_B", "removal", ("^ -> ^",)))
    # min_pulse_width on CLK: rise_constraint is the high pulse (^ -> v), fall_constraint the low one.
    clk_w = tuple(sorted(t for a, t in (("mpw_clk_high", "^ -> v"), ("mpw_clk_low", "v -> ^")) if a in have))
    if clk_w:
        want.append(Arc("CLK", "CLK", "width", clk_w))
    if "mpw_reset_low" in have:
        want.append(Arc("RESET_B", "RESET_B", "width", ("v -> ^",)))
    return want


# Combinational cells: (input, output, OpenSTA transitions)
_COMB = {
    BUF: [("A", "X", ("^ -> ^", "v -> v"))],
    INV: [("A", "Y", ("^ -> v", "v -> ^"))],
    NAND2: [("A", "Y", ("^ -> v", "v -> ^")), ("B", "Y", ("^ -> v", "v -> ^"))],
}
_ALL_DFF_ARCS = ("clock_to_q", "clear", "setup", "hold", "recovery", "removal", "mpw_clk_high",
                 "mpw_clk_low", "mpw_reset_low", "capacitance")


def expected_arcs(cells=None, *, when: dict | None = None) -> dict[str, list[Arc]]:
    """The arcs OpenSTA must list for each cell.

    cells: spec.Spec.cells (objects with name and arcs), or pairs (name, arcs); None means the four
    cells of spec/tt.toml with all their arcs.  dfrtp_1: CLK->Q "Reg Clk to Q" (rising_edge),
    RESET_B->Q "Reg Set/Clr" (clear), CLK->D setup and hold, CLK->RESET_B recovery and removal,
    CLK->CLK width (high ^->v and low v->^ pulses), RESET_B->RESET_B width (low pulse v->^);
    buf_1 A->X, inv_1 A->Y, nand2_1 A->Y and B->Y, all "combinational".  No arc has a when condition
    unless when maps (cell, from pin, to pin, role) to the condition as OpenSTA prints it (for
    example {(DFF, "RESET_B", "RESET_B", "width"): "!CLK"}); a key that names no expected arc fails."""
    if cells is None:
        cells = [(DFF, _ALL_DFF_ARCS), (BUF, ("combinational",)), (INV, ("combinational",)),
                 (NAND2, ("combinational",))]
    out = {}
    for c in cells:
        name, arcs = (c.name, c.arcs) if hasattr(c, "name") else c
        if name == DFF:
            out[name] = _seq_arcs(arcs)
        elif name in _COMB:
            out[name] = ([Arc(f, t, "combinational", tr) for f, t, tr in _COMB[name]]
                         if "combinational" in arcs else [])
        else:
            raise SignoffError(f"expected_arcs: no arc list known for cell {name!r}")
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


def yosys_map_counter(lib, verilog, workdir, *, top: str = "counter4", yosys: str = "yosys",
                      netlist=None) -> dict[str, int]:
    """Map the counter onto the written library with scripts/map_counter.ys (synth, dfflibmap,
    abc, opt_clean, stat, write_verilog; only this Liberty).  The netlist goes to netlist (default
    <workdir>/<top>_mapped.v).  Returns {cell type: count} from Yosys' stat.  Fails on a missing
    yosys, a non-zero exit, a crash and any Warning/Error line except ABC_COMBINATIONAL."""
    lib = _need_file(lib, "Liberty")
    verilog = _need_file(verilog, "Verilog")
    exe = find_tool(yosys)
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist) if netlist is not None else wd / f"{top}_mapped.v"
    stat_json = wd / f"{top}_stat.json"
    for p in (netlist, stat_json):
        if p.exists():
            p.unlink()
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", top):
        raise SignoffError(f"top: {top!r} is not a Verilog module name")
    ys = SCRIPTS_DIR / "map_counter.ys"
    if not ys.is_file():
        raise SignoffError(f"yosys: script {ys} not found")
    text = ys.read_text()
    for k, v in {"{LIB}": _ys_path(lib), "{VERILOG}": _ys_path(verilog), "{TOP}": top,
                 "{NETLIST}": _ys_path(netlist), "{STAT_JSON}": _ys_path(stat_json)}.items():
        text = text.replace(k, v)
    script = wd / "map_counter.ys"
    script.write_text(text)
    log = wd / "map_counter.yosys.log"
    out = _run("yosys", [exe, "-q", "-l", str(log), "-s", str(script)], wd, _yosys_env())
    full = log.read_text() if log.is_file() else ""
    check_messages(out + "\n" + full, "yosys", allowed=(ABC_COMBINATIONAL,))
    if not netlist.is_file():
        raise SignoffError(f"yosys: no netlist {netlist.name} written")
    return _stat_counts(stat_json, top)


def check_counter_map(counts: dict[str, int], lib, *, flop: str = DFF, n_flops: int = 4) -> None:
    """Exactly n_flops cells of type flop, every cell a cell of the library (no $_ internal cell,
    no unmapped or foreign cell)."""
    try:
        lib_cells = set(kit.cell_names(lib))
    except kit.LibertyReadError as e:
        raise SignoffError(f"Liberty: {e}") from None
    problems = []
    if not counts:
        problems.append("no cells at all")
    for t, n in sorted(counts.items()):
        if t.startswith("$"):
            problems.append(f"{n} unmapped Yosys internal cell(s) {t}")
        elif t not in lib_cells:
            problems.append(f"{n} cell(s) {t}, which is not a cell of {Path(lib).name}")
    if counts.get(flop, 0) != n_flops:
        problems.append(f"{counts.get(flop, 0)} {flop}, expected {n_flops}")
    if problems:
        raise SignoffError("mapped counter: " + "; ".join(problems) + f" (counts: {counts})")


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


def write_sdc(spec, path, *, lib=None, clock_port: str = "clk", reset_port: str = "rst_n",
              output_ports: str = "q[*]", clock_name: str = "clk") -> Path:
    """The counter's SDC from spec.sta and spec.max_transition, in the library's units (ns and pF
    unless lib names a Liberty whose header says otherwise)."""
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
        f"# SDC for the mapped counter, written by heldreset_tables.signoff.write_sdc from {Path(spec.path).name}.",
        "# Values in the library's units (time_unit, capacitive_load_unit).",
        f"create_clock -name {clock_name} -period {f(vals['clock_period'])} [get_ports {{{clock_port}}}]",
        f"set_clock_transition {f(vals['clock_transition'])} [get_clocks {{{clock_name}}}]",
        f"set_input_transition {f(vals['input_transition'])} [get_ports {{{reset_port}}}]",
        f"set_input_delay {f(vals['reset_input_delay'])} -clock {{{clock_name}}} [get_ports {{{reset_port}}}]",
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
    ("input_transition", re.compile(r"^set_input_transition (\S+) \[get_ports \{[^}]+\}\]$")),
    ("reset_input_delay", re.compile(r"^set_input_delay (\S+) -clock \{[^}]+\} \[get_ports \{[^}]+\}\]$")),
    ("output_load", re.compile(r"^set_load (\S+) \[get_ports \{[^}]+\}\]$")),
    ("max_transition", re.compile(r"^set_max_transition (\S+) \[current_design\]$")),
]


def parse_sdc(path) -> dict[str, float]:
    """The values of an SDC written by write_sdc (library units).  Any other command line, a value
    given twice or one missing raises SignoffError."""
    out = {}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        for key, rx in _SDC_LINES:
            m = rx.match(s)
            if m:
                if key in out:
                    raise SignoffError(f"SDC line {n}: {key} given twice")
                try:
                    out[key] = float(m.group(1))
                except ValueError:
                    raise SignoffError(f"SDC line {n}: {m.group(1)!r} is not a number") from None
                break
        else:
            raise SignoffError(f"SDC line {n}: not recognised: {line!r}")
    missing = [k for k in _SDC_KEYS if k not in out]
    if missing:
        raise SignoffError(f"SDC: missing {', '.join(missing)}")
    return out


# --------------------------------------------------------------------------------------------------
# OpenSTA times the counter: recovery checks at RESET_B


@dataclass
class RecoveryPath:
    """One recovery check path as OpenSTA reports it (library time units)."""

    flop: str                   # instance name
    startpoint: str
    clock: str
    arrival: float              # data arrival time
    required: float             # data required time
    slack: float
    recovery: float             # library recovery time: the table value (OpenSTA prints its negative)
    reset_slew: float           # slew at <flop>/RESET_B (constrained_pin_transition)
    clk_slew: float             # slew at <flop>/CLK (related_pin_transition)
    clk_time: float             # time of the capture clock at <flop>/CLK, before the library time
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


def _parse_path(lines: list[tuple[int, str]], flop: str, reset_pin: str, clk_pin: str) -> RecoveryPath:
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
    m = re.fullmatch(r"(\S+) \(recovery check against rising-edge clock (\S+)\)", head["Endpoint"])
    if not m or m.group(1) != flop:
        raise SignoffError(f"sta report_checks: endpoint {head['Endpoint']!r} is not a recovery check "
                           f"of {flop}")
    clock = m.group(2)
    if head["Path Type"] != "max":
        raise SignoffError(f"sta report_checks: path type {head['Path Type']!r}, expected max")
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
    arrival = required = slack = recovery = None
    reset_slew = clk_slew = clk_time = None
    clock_edge_slew = None
    ideal = False
    section = "arrival"
    rf_desc = re.compile(r"clock (\S+) \((rise|fall) edge\)")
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
            cap, slew, delay, time, edge, desc = r
            if desc == "data arrival time" and time is not None:
                arrival = time
            elif rf_desc.fullmatch(desc) or desc.startswith("clock network delay (") \
                    or desc in ("input external delay", "clock source latency"):
                pass
            elif re.fullmatch(r"\S+ \((in|out)\)", desc):
                pass
            elif re.fullmatch(r"\S+/\S+ \(\S+\)", desc):
                if desc.startswith(f"{flop}/{reset_pin} ("):
                    if edge != "^":
                        bad(n, line, "the reset pin's recovery check must be on its rising edge")
                    reset_slew = slew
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
            cap, slew, delay, time, edge, desc = r
            m = rf_desc.fullmatch(desc)
            if m:
                if m.group(1) != clock or m.group(2) != "rise":
                    bad(n, line, f"capture clock is not the rising edge of {clock}")
                clock_edge_slew = slew
            elif desc == "clock network delay (ideal)":
                ideal = True
            elif desc.startswith("clock network delay (") or desc in (
                    "clock reconvergence pessimism", "clock uncertainty", "clock source latency"):
                pass
            elif re.fullmatch(r"\S+ \((in|out)\)", desc) or re.fullmatch(r"\S+/\S+ \(\S+\)", desc):
                if desc.startswith(f"{flop}/{clk_pin} ("):
                    clk_time = time
                    if slew is not None:
                        clk_slew = slew
            elif desc == "library recovery time":
                if delay is None:
                    bad(n, line, "library recovery time without a value")
                recovery = -delay      # OpenSTA prints the negative of a max-path check's margin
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
        raise SignoffError(f"sta report_checks: path to {flop}/{reset_pin} ends before its slack line")
    if clk_slew is None and ideal and clock_edge_slew is not None:
        # An ideal clock reaches the CLK pin with the clock's transition (set_clock_transition),
        # which OpenSTA shows on the clock edge line and uses as related_pin_transition.
        clk_slew = clock_edge_slew
    for what, v in (("data arrival time", arrival), ("data required time", required),
                    ("library recovery time", recovery), (f"slew at {flop}/{reset_pin}", reset_slew),
                    (f"slew at {flop}/{clk_pin}", clk_slew), (f"time at {flop}/{clk_pin}", clk_time)):
        if v is None:
            raise SignoffError(f"sta report_checks: path to {flop}/{reset_pin}: no {what} in the report")
    return RecoveryPath(flop=flop, startpoint=startpoint, clock=clock, arrival=arrival, required=required,
                        slack=slack, recovery=recovery, reset_slew=reset_slew, clk_slew=clk_slew,
                        clk_time=clk_time, rows=rows)


def parse_recovery_report(text: str, *, reset_pin: str = "RESET_B", clk_pin: str = "CLK") -> dict:
    """Output of tcl/time_counter.tcl -> {"flops": [instance], "paths": [RecoveryPath]}.
    Every line must be recognised; a flop without a recovery path fails."""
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
                raise SignoffError(f"sta report_checks: no recovery check path to {cur_flop}/{reset_pin} "
                                   f"(OpenSTA: 'No paths found.'; a library without a recovery_rising arc "
                                   f"on {reset_pin} gives this)")
            raise SignoffError(f"sta report_checks: output line {n}: not recognised: {line!r}")
        cur.append((n, line))
    if not done:
        raise SignoffError("sta report_checks: output ends before the end marker (hrt-done); OpenSTA stopped early")
    if not flops:
        raise SignoffError("sta report_checks: no flop of the checked cell in the design")
    paths = []
    for f in flops:
        if not blocks[f]:
            raise SignoffError(f"sta report_checks: no recovery path to {f}/{reset_pin}")
        for b in blocks[f]:
            while b and b[-1][1] == "":
                b.pop()
            paths.append(_parse_path(b + [(0, "")], f, reset_pin, clk_pin))
    return {"flops": flops, "paths": paths}


def sta_time_counter(lib, netlist, sdc, *, top: str = "counter4", flop_cell: str = DFF,
                     reset_pin: str = "RESET_B", paths_per_endpoint: int = 8, digits: int = 6,
                     sta: str = "sta", workdir=None) -> dict:
    """OpenSTA reads the library, the mapped netlist and the SDC and reports the recovery checks at
    <flop>/RESET_B of every flop_cell instance (report_checks -format full_clock_expanded -fields
    {slew cap input_pins}).  Returns {"flops": [...], "paths": [RecoveryPath], "report": text}."""
    lib = _need_file(lib, "Liberty")
    netlist = _need_file(netlist, "netlist")
    sdc = _need_file(sdc, "SDC")
    wd, td = _workdir(workdir)
    try:
        out = run_sta(TCL_DIR / "time_counter.tcl",
                      {"hrt_lib": lib.resolve(), "hrt_netlist": netlist.resolve(), "hrt_top": top,
                       "hrt_sdc": sdc.resolve(), "hrt_flop_cell": flop_cell, "hrt_reset_pin": reset_pin,
                       "hrt_paths": int(paths_per_endpoint), "hrt_digits": int(digits)}, wd, sta)
    finally:
        if td is not None:
            td.cleanup()
    res = parse_recovery_report(out, reset_pin=reset_pin)
    res["report"] = out
    return res


def worst_arrival(arrivals) -> float:
    """Where data-side arrivals meet at one check (several paths to one reset pin, rise and fall),
    the check uses the latest: the max.  Refuses an empty list and values that are not finite."""
    vals = [float(a) for a in arrivals]
    if not vals:
        raise SignoffError("worst_arrival: no arrival times")
    if not all(math.isfinite(v) for v in vals):
        raise SignoffError(f"worst_arrival: an arrival time is not finite: {vals}")
    return max(vals)


def _clk_slew_first(lib, template: str) -> bool:
    """True when the template's variable_1 is related_pin_transition (the CLK slew) and variable_2
    constrained_pin_transition (the RESET_B slew), False for the other order; anything else fails."""
    try:
        t = kit.read_header(lib, templates=(template,)).templates[template]
    except kit.LibertyReadError as e:
        raise SignoffError(f"recovery table template {template}: {e}") from None
    pair = (t.get("variable_1"), t.get("variable_2"))
    if pair == ("related_pin_transition", "constrained_pin_transition"):
        return True
    if pair == ("constrained_pin_transition", "related_pin_transition"):
        return False
    raise SignoffError(f"recovery table template {template}: variables {pair} are not the related and "
                       f"constrained pin transitions")


def check_recovery_slack(lib, timing: dict, *, cell: str = DFF, reset_pin: str = "RESET_B",
                         clk_pin: str = "CLK", tol: float = TOLERANCE_NS) -> dict:
    """For every recovery path of sta_time_counter's result: the project's bilinear look-up of the
    written recovery table (kit.read_written_table(lib, cell, RESET_B, CLK, recovery_rising,
    rise_constraint); by its template, index_1 = related_pin_transition = CLK slew and index_2 =
    constrained_pin_transition = RESET_B slew, or the other way round) at the slews OpenSTA reports must
    equal OpenSTA's library recovery time, the required time must equal the clock time at CLK minus
    that value, and required - arrival must equal OpenSTA's slack, each to tol (ns).

    Returns {flop: {"arrival": max arrival, "slack": min slack, "recovery": [own values],
    "paths": n}} and raises SignoffError listing every difference beyond tol."""
    try:
        table = kit.read_written_table(lib, cell, reset_pin, clk_pin, "recovery_rising", "rise_constraint")
    except (kit.LibertyReadError, kit.TableNotFound) as e:
        raise SignoffError(f"recovery table: {e}") from None
    clk_first = _clk_slew_first(lib, table.template)
    paths = timing.get("paths") if isinstance(timing, dict) else None
    if not paths:
        raise SignoffError("check_recovery_slack: no recovery paths to check")
    problems = []
    per_flop: dict[str, dict] = {}
    for p in paths:
        if clk_first:
            own = interp.interp2(table, p.clk_slew, p.reset_slew)
        else:
            own = interp.interp2(table, p.reset_slew, p.clk_slew)
        where = f"{p.flop}/{reset_pin} from {p.startpoint}"
        if not abs(own - p.recovery) <= tol:
            problems.append(f"{where}: own look-up {own:.6f} ns at CLK slew {p.clk_slew} ns, RESET_B slew "
                            f"{p.reset_slew} ns; OpenSTA library recovery time {p.recovery:.6f} ns "
                            f"(difference {abs(own - p.recovery):.2e} > {tol:g})")
        req = p.clk_time - own      # a max-path check: required = capture clock time - margin
        if not abs(req - p.required) <= tol:
            problems.append(f"{where}: clock at CLK {p.clk_time:.6f} - own recovery {own:.6f} = {req:.6f} ns; "
                            f"OpenSTA data required time {p.required:.6f} ns")
        slack = p.required - p.arrival
        if not abs(slack - p.slack) <= tol:
            problems.append(f"{where}: required {p.required:.6f} - arrival {p.arrival:.6f} = {slack:.6f} ns; "
                            f"OpenSTA slack {p.slack:.6f} ns (difference {abs(slack - p.slack):.2e} > {tol:g})")
        d = per_flop.setdefault(p.flop, {"arrivals": [], "slacks": [], "recovery": []})
        d["arrivals"].append(p.arrival)
        d["slacks"].append(slack)
        d["recovery"].append(own)
    if problems:
        raise SignoffError("recovery check against the written table failed:\n  " + "\n  ".join(problems))
    return {f: {"arrival": worst_arrival(d["arrivals"]), "slack": min(d["slacks"]),
                "recovery": d["recovery"], "paths": len(d["arrivals"])} for f, d in per_flop.items()}
