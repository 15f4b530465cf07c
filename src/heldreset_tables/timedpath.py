"""Sign-off item f: the timed path of "Cell characterisation data", section 7.

The path is FF1/Q -> INV1/A, INV1/Y -> NAND2/A, NAND2/Y -> FF2/D, built of sky130_fd_sc_hd__dfrtp_1,
inv_1 and nand2_1, with a fixed wire load (spec ``timed_path.wire_load``) on each of the nets Q1, n1
and n2.  Both flops are clocked by one ideal clock whose slew is ``timed_path.clock_transition``;
RESET_B of both flops and NAND2/B are tied high.

Two independent numbers are made for the arrival time at FF2/D, once for a rising and once for a
falling D:

* OpenSTA on the written Liberty (run_sta): tests/cases/timed_path.v, tcl/timed_path.tcl, a clock of
  STA_PERIOD_NS, ``report_checks -rise_to/-fall_to FF2/D -unconstrained``.  With a setup arc on
  dfrtp_1/D the report is the usual constrained one; when the setup tables are left out of the
  library (as the kit gate does for tables that miss it) there is no check at FF2/D, and OpenSTA
  reports the same data path as unconstrained.  Both forms are parsed; the arrival is the same.
  Every line OpenSTA prints is parsed (parse_sta_log); an unknown line, a Warning or Error line, a
  missing report or a run that does not reach its end marker is a TimedPathError.
* One ngspice transient of the extracted netlists (simulate): templates/timed_path.sp, clock edges
  with the spec slew (a slew s is the 20-80 % time, so the ramp spans the rails in s / 0.6), D1
  toggled so that Q1 rises at one clock edge and falls at the next.  The arrival is the time of
  FF2/D's 50 % crossing minus the clock's 50 % crossing at the same edge.  FF2 is in the deck, so
  its D pin loads n2 as it does in the STA netlist.

check_timed_path compares them: the path's first arc must be FF1's CLK -> Q, its pins and edges must
be the expected ones (STA's D-rise path has Q1 rising, as the simulated D-rise has), every reported
load must equal the Liberty pin capacitances plus the wire load, the clock slew at FF1/CLK must be
the spec's, and each of the two D arrivals must lie within the tolerance of the simulated one
(|sta - sim| / sim <= tolerance).  The arrivals at Q1 and n1 are reported beside them, not gated.

Times in this module are in ns and capacitances in pF unless a name ends in _s or _f.
"""
from __future__ import annotations

import json
import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, layout
from .measure import MeasureError, crossing, crossings, value_at
from .rawfile import RawError, read_tran
from .stimuli import Wave
from .units import liberty_cap_unit_farads

REPO = Path(__file__).resolve().parent.parent.parent
VERILOG = REPO / "tests" / "cases" / "timed_path.v"
TCL = REPO / "tcl" / "timed_path.tcl"
TEMPLATE = REPO / "templates" / "timed_path.sp"
TOP = "timed_path"

DFF = "sky130_fd_sc_hd__dfrtp_1"
INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"
NETS = ("Q1", "n1", "n2")
ENDPOINT = "FF2/D"
EDGES = ("rise", "fall")

STA_PERIOD_NS = 10.0            # generous: the path is about 0.5 ns

# Expected STA path: (instance/pin, cell, edge for a rising D); for a falling D every edge after the
# clock pin flips.
PATH_PINS = (("FF1/CLK", DFF), ("FF1/Q", DFF), ("INV1/A", INV), ("INV1/Y", INV),
             ("NAND2/A", NAND), ("NAND2/Y", NAND), ("FF2/D", DFF))
_RISE_EDGES = ("^", "^", "^", "v", "v", "^", "^")
# Load pins of each driver (driver pin, [(cell, pin), ...]) for the load check.
DRIVER_LOADS = {"FF1/Q": [(INV, "A")], "INV1/Y": [(NAND, "A")], "NAND2/Y": [(DFF, "D")]}
CAP_ABS_TOL = 2e-6              # pF (and ns for the clock slew): the report has 6 decimals

# Simulation timeline (seconds): clock edges every SIM_PERIOD_S; edge 0 loads Q1 = 0, edge 1 makes
# Q1 (and D of FF2) rise, edge 2 makes them fall.
SIM_PERIOD_S = 2.0e-9
SIM_FIRST_EDGE_S = 0.5e-9
SIM_EDGE_OF = {"rise": 1, "fall": 2}
SIM_TSTOP_S = SIM_FIRST_EDGE_S + 2 * SIM_PERIOD_S + 1.5e-9
SAVE = ("v(clk)", "v(d1)", "v(q1)", "v(n1)", "v(n2)", "v(q2)")
RAIL_FRACTION = 0.10            # a node "is at a rail" within 10 % of VDD of it


class TimedPathError(RuntimeError):
    pass


# --------------------------------------------------------------------------------------------------
# OpenSTA


def expected_edges(d_edge: str) -> tuple:
    if d_edge not in EDGES:
        raise ValueError(f"edge {d_edge!r}")
    if d_edge == "rise":
        return _RISE_EDGES
    return (_RISE_EDGES[0],) + tuple("v" if e == "^" else "^" for e in _RISE_EDGES[1:])


_NUM = re.compile(r"-?\d+\.\d+")
_PIN_DESC = re.compile(r"^(\S+/\S+) \((\S+)\)$")
_CLOCK_DESC = re.compile(r"^clock (\S+) \((rise|fall) edge\)$")
_FIXED_DESC = {"clock network delay (ideal)", "data arrival time", "data required time",
               "clock reconvergence pessimism", "library setup time"}
_SLACK_DESC = re.compile(r"^slack \((MET|VIOLATED)\)$")
_HEADER = re.compile(r"^\s+Cap\s+Slew\s+Delay\s+Time\s+Description\s*$")
_DASHES = re.compile(r"^-{20,}$")
_MARK = re.compile(r"^HRT-(BEGIN|END) (rise|fall)$")
UNCONSTRAINED = "(Path is unconstrained)"


def _columns(header: str) -> dict:
    cols = {}
    for name in ("Cap", "Slew", "Delay", "Time"):
        m = re.search(rf"\b{name}\b", header)
        cols[m.end()] = name.lower()
    desc = header.index("Description")
    return {"ends": cols, "desc": desc}


def _parse_row(line: str, cols: dict, where: str) -> dict:
    desc_at = cols["desc"]
    if len(line) <= desc_at or line[desc_at - 1] != " " or line[desc_at] == " ":
        raise TimedPathError(f"{where}: unparsed line {line!r}")
    edge_field = line[desc_at - 2:desc_at]
    if edge_field not in ("^ ", "v ", "  "):
        raise TimedPathError(f"{where}: unparsed line {line!r} (edge field {edge_field!r})")
    numbers = line[:desc_at - 2]
    row = {"cap": None, "slew": None, "delay": None, "time": None, "edge": edge_field[0].strip() or None,
           "desc": line[desc_at:].rstrip()}
    pos = 0
    for m in _NUM.finditer(numbers):
        if numbers[pos:m.start()].strip():
            raise TimedPathError(f"{where}: unparsed line {line!r}")
        col = cols["ends"].get(m.end())
        if col is None or row[col] is not None:
            raise TimedPathError(f"{where}: number {m.group()} of line {line!r} is under no column")
        row[col] = float(m.group())
        pos = m.end()
    if numbers[pos:].strip():
        raise TimedPathError(f"{where}: unparsed line {line!r}")
    if row["time"] is None:
        raise TimedPathError(f"{where}: line {line!r} has no time")
    d = row["desc"]
    m = _PIN_DESC.match(d)
    if m:
        row.update(kind="pin", pin=m.group(1), cell=m.group(2))
        if row["edge"] is None:
            raise TimedPathError(f"{where}: pin line {line!r} has no edge")
    elif _CLOCK_DESC.match(d):
        row.update(kind="clock", clock=_CLOCK_DESC.match(d).group(1), clock_edge=_CLOCK_DESC.match(d).group(2))
    elif d in _FIXED_DESC:
        row.update(kind=d)
    elif _SLACK_DESC.match(d):
        row.update(kind="slack", met=_SLACK_DESC.match(d).group(1) == "MET")
    else:
        raise TimedPathError(f"{where}: unparsed line {line!r} (unknown description {d!r})")
    return row


def _parse_report(lines: list[str], edge: str) -> dict:
    where = f"OpenSTA report for {ENDPOINT} {edge}"
    head = {}
    i = 0
    keys = {"Startpoint": "startpoint", "Endpoint": "endpoint", "Path Group": "group", "Path Type": "type"}
    while i < len(lines) and not _HEADER.match(lines[i]):
        line = lines[i]
        i += 1
        if not line.strip():
            continue
        k, sep, v = line.partition(": ")
        if not sep or k not in keys or keys[k] in head:
            raise TimedPathError(f"{where}: unparsed line {line!r}")
        head[keys[k]] = v.strip()
    if i == len(lines):
        raise TimedPathError(f"{where}: no path table (column header missing)")
    missing = [k for k, v in keys.items() if v not in head]
    if missing:
        raise TimedPathError(f"{where}: {', '.join(missing)} missing")
    if head["type"] != "max":
        raise TimedPathError(f"{where}: path type {head['type']!r}, expected max")
    cols = _columns(lines[i])
    i += 1
    rows, dash_lines = [], 0
    for line in lines[i:]:
        if _DASHES.match(line):
            dash_lines += 1
        elif not line.strip():
            continue
        elif line == UNCONSTRAINED:
            rows.append({"kind": "unconstrained"})
        else:
            rows.append(_parse_row(line, cols, where))
    kinds = [r["kind"] for r in rows]
    counts = tuple(kinds.count(k) for k in ("data arrival time", "data required time", "slack", "unconstrained"))
    constrained = counts == (2, 2, 1, 0) and dash_lines == 3 and kinds[-1] == "slack"
    unconstrained = counts == (1, 0, 0, 1) and dash_lines == 2 and kinds[-1] == "unconstrained"
    if not (constrained or unconstrained):
        raise TimedPathError(f"{where}: not one complete path (arrival, required, slack, unconstrained lines "
                             f"{counts}, {dash_lines} separator lines)")
    first_arrival = kinds.index("data arrival time")
    launch = rows[:first_arrival]
    if constrained:
        # launching clock edge, then its ideal network delay, then the data path
        if len(launch) < 3 or launch[0]["kind"] != "clock" or launch[1]["kind"] != "clock network delay (ideal)":
            raise TimedPathError(f"{where}: the path does not start at an ideal clock")
        clock = {"clock": launch[0]["clock"], "clock_edge": launch[0]["clock_edge"],
                 "clock_slew": launch[0]["slew"], "clock_time": launch[0]["time"]}
        launch = launch[2:]
    else:
        # an unconstrained path starts at the clock pin of the launching flop
        if head["group"] != "unconstrained":
            raise TimedPathError(f"{where}: unconstrained path in group {head['group']!r}")
        m = re.search(r"clocked by (\S+)\)$", head["startpoint"])
        if not launch or launch[0]["kind"] != "pin" or not m:
            raise TimedPathError(f"{where}: the unconstrained path does not start at a clocked flop")
        clock = {"clock": m.group(1), "clock_edge": {"^": "rise", "v": "fall"}[launch[0]["edge"]],
                 "clock_slew": launch[0]["slew"], "clock_time": launch[0]["time"]}
    pins = [r for r in launch if r["kind"] == "pin"]
    if len(pins) != len(launch):
        raise TimedPathError(f"{where}: the data path has lines that are not pins")
    arrival = rows[first_arrival]["time"]
    if not pins or abs(pins[-1]["time"] - arrival) > 1e-6:
        raise TimedPathError(f"{where}: data arrival time {arrival} is not the time of the last pin")
    return {"startpoint": head["startpoint"], "endpoint": head["endpoint"], "group": head["group"],
            "path_type": head["type"], "constrained": constrained, **clock,
            "pins": [{k: r[k] for k in ("pin", "cell", "edge", "cap", "slew", "delay", "time")} for r in pins],
            "arrival": arrival, "slack": rows[-1]["time"] if constrained else None,
            "met": rows[-1]["met"] if constrained else None}


def parse_sta_log(text: str) -> dict:
    """The two reports of a tcl/timed_path.tcl run: {"rise": report, "fall": report}.

    Every line must be a marker, a blank line or a line of a report; anything else (a Warning, an
    Error, "No paths found.", a line of unknown form) raises TimedPathError, as do a missing report,
    a report given twice and a log without the final HRT-DONE marker."""
    lines = text.splitlines()
    for n, line in enumerate(lines, 1):
        s = line.strip()
        if s.startswith(("Warning", "Error")) or s.startswith("HRT-ERROR"):
            raise TimedPathError(f"OpenSTA log line {n}: {s}")
    reports: dict = {}
    i, done = 0, False
    while i < len(lines):
        line = lines[i]
        if done and line.strip():
            raise TimedPathError(f"OpenSTA log line {i + 1}: unparsed line after HRT-DONE: {line!r}")
        if line == "HRT-DONE":
            done = True
            i += 1
            continue
        if not line.strip():
            i += 1
            continue
        m = _MARK.match(line)
        if not m or m.group(1) != "BEGIN":
            raise TimedPathError(f"OpenSTA log line {i + 1}: unparsed line {line!r}")
        edge = m.group(2)
        if edge in reports:
            raise TimedPathError(f"OpenSTA log: report for {edge} given twice")
        end = f"HRT-END {edge}"
        try:
            j = lines.index(end, i + 1)
        except ValueError:
            raise TimedPathError(f"OpenSTA log: report for {edge} has no end marker (run cut short?)") from None
        inner = lines[i + 1:j]
        for k, l2 in enumerate(inner):
            if _MARK.match(l2) or l2 == "HRT-DONE":
                raise TimedPathError(f"OpenSTA log line {i + 2 + k}: marker {l2!r} inside the {edge} report")
        reports[edge] = _parse_report(inner, edge)
        i = j + 1
    for edge in EDGES:
        if edge not in reports:
            raise TimedPathError(f"OpenSTA log: no report for a {edge} at {ENDPOINT}")
    if not done:
        raise TimedPathError("OpenSTA log: no HRT-DONE marker (OpenSTA stopped early)")
    return reports


def _cap_unit_pf(lib_path: Path) -> float:
    """pF per capacitance unit of a Liberty file."""
    header = kit.read_header(lib_path, templates=())
    return liberty_cap_unit_farads(header.capacitive_load_unit) / 1e-12


def _pin_cap_pf(lib_path: Path, cell: str, pin: str, edge: str, unit_pf: float) -> float:
    caps = kit.kit_pin_caps(lib_path, cell, pin)
    v = caps.get(f"{edge}_capacitance")
    if v is None:
        v = caps.get("capacitance")
    if v is None:
        raise TimedPathError(f"{Path(lib_path).name}: {cell}/{pin} has no {edge} capacitance")
    return v * unit_pf


def expected_loads(lib_path, wire_load_pf: float) -> dict:
    """Load each driver of the path should see in OpenSTA, per edge of that driver's output:
    {"FF1/Q": {"rise": pF, "fall": pF}, ...} = wire load + the Liberty capacitance of its load pins
    (rise_capacitance for a rising net, fall_capacitance for a falling one, else capacitance)."""
    lib_path = Path(lib_path)
    try:
        unit = _cap_unit_pf(lib_path)
        return {drv: {e: wire_load_pf + sum(_pin_cap_pf(lib_path, c, p, e, unit) for c, p in loads) for e in EDGES}
                for drv, loads in DRIVER_LOADS.items()}
    except (kit.LibertyReadError, kit.TableNotFound) as e:
        raise TimedPathError(f"Liberty {lib_path.name}: {e}") from None


def run_sta(lib_path, spec, workdir, *, verilog=VERILOG, sta: str = "sta") -> dict:
    """OpenSTA on ``lib_path`` for the path of tests/cases/timed_path.v.  Writes sta_driver.tcl and
    sta.log into ``workdir``.  Returns {"rise": report, "fall": report, "expected_loads": ...,
    "log": path}; raises TimedPathError."""
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise TimedPathError(f"Liberty {lib_path}: no such file")
    verilog = Path(verilog)
    if not verilog.is_file():
        raise TimedPathError(f"netlist {verilog}: no such file")
    if shutil.which(sta) is None:
        raise TimedPathError(f"OpenSTA: {sta!r} not found on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    tp = spec.timed_path
    wire_pf = tp["wire_load"] / 1e-12
    clock_ns = tp["clock_transition"] / 1e-9
    driver = workdir / "sta_driver.tcl"
    driver.write_text("\n".join([
        f"set hrt_liberty {{{lib_path.resolve()}}}",
        f"set hrt_verilog {{{verilog.resolve()}}}",
        f"set hrt_top {TOP}",
        f"set hrt_period {STA_PERIOD_NS!r}",
        f"set hrt_clock_transition {clock_ns:.12g}",
        f"set hrt_wire_load {wire_pf:.12g}",
        f"set hrt_nets {{{' '.join(NETS)}}}",
        f"set hrt_endpoint {ENDPOINT}",
        f"source {{{TCL}}}",
        ""]))
    log = workdir / "sta.log"
    with open(log, "w") as fh:
        proc = subprocess.run([sta, "-no_init", "-no_splash", "-exit", driver.name], cwd=workdir,
                              stdin=subprocess.DEVNULL, stdout=fh, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise TimedPathError(f"OpenSTA exited with {proc.returncode}; tail of {log.name}:\n"
                             + "\n".join(text.splitlines()[-15:]))
    out = parse_sta_log(text)
    out["expected_loads"] = expected_loads(lib_path, wire_pf)
    out["liberty"] = str(lib_path)
    out["log"] = str(log)
    return out


# --------------------------------------------------------------------------------------------------
# ngspice


def _thresholds(lib_path: Path) -> dict:
    """Delay and slew thresholds (fractions) from the Liberty header; they must be one set for
    rise and fall, inputs and outputs."""
    try:
        t = kit.read_header(lib_path, templates=()).thresholds
    except kit.LibertyReadError as e:
        raise TimedPathError(f"Liberty {Path(lib_path).name}: {e}") from None
    groups = (("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
               "output_threshold_pct_fall"),
              ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
              ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"))
    for g in groups:
        if len({t[k] for k in g}) != 1:
            raise TimedPathError(f"Liberty {Path(lib_path).name}: thresholds {', '.join(g)} differ")
    return {"delay": t[groups[0][0]] / 100, "slew_lower": t[groups[1][0]] / 100,
            "slew_upper": t[groups[2][0]] / 100}


def _ports(netlist: Path, cell: str, nets: dict) -> str:
    body = layout.subckt_body(netlist.read_text(errors="replace"), cell)
    if body is None:
        raise TimedPathError(f"{cell}: netlist {netlist.name} has no complete .subckt {cell}")
    pins = body[0]
    unknown = [p for p in pins if p not in nets]
    if unknown or len(pins) != len(nets):
        raise TimedPathError(f"{cell}: netlist {netlist.name} pins {' '.join(pins)} are not "
                             f"{' '.join(sorted(nets))}")
    return " ".join(nets[p] for p in pins)


@dataclass
class SimPlan:
    clock_edges_s: list          # 50 % times of the rising clock edges
    tstop_s: float
    vdd: float
    thresholds: dict


def _pwl(points) -> str:
    return " ".join(f"{t:.15g} {v:.15g}" for t, v in points)


def render_deck(netlists: dict, spec, thresholds: dict, raw_name: str) -> tuple[str, SimPlan]:
    """The deck text of templates/timed_path.sp for the extracted ``netlists`` and its plan."""
    need = (DFF, INV, NAND)
    nl = {}
    for cell in need:
        if cell not in netlists:
            raise TimedPathError(f"netlists: no extracted netlist for {cell}")
        p = Path(netlists[cell])
        if not p.is_file():
            raise TimedPathError(f"{cell}: extracted netlist {p} not found")
        nl[cell] = p
    vdd = spec.vdd
    span = 1.0 / (thresholds["slew_upper"] - thresholds["slew_lower"])
    slew = spec.timed_path["clock_transition"]
    if not slew * span < SIM_PERIOD_S / 4:
        raise TimedPathError(f"timed_path.clock_transition {slew:g} s is too slow for the "
                             f"{SIM_PERIOD_S:g} s simulation clock")
    edges = [SIM_FIRST_EDGE_S + k * SIM_PERIOD_S for k in range(3)]
    clk = Wave(0.0, vdd, span)
    for t in edges:
        clk.rise(t, slew).fall(t + SIM_PERIOD_S / 2, slew)
    # D1 moves in the middle of the clock-low phase: 1 before edge 1, 0 before edge 2.
    d1 = Wave(0.0, vdd, span).rise(edges[0] + 0.75 * SIM_PERIOD_S, slew).fall(edges[1] + 0.75 * SIM_PERIOD_S, slew)
    ff_common = {"CLK": "clk", "RESET_B": "vpwr", "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
    supplies = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
    vals = dict(
        corner=spec.corner, models=str(spec.models), section=spec.model_section,
        dff_netlist=str(nl[DFF].resolve()), inv_netlist=str(nl[INV].resolve()), nand_netlist=str(nl[NAND].resolve()),
        temp=f"{spec.temperature:g}", vdd=f"{vdd:.12g}", clk_pwl=_pwl(clk.pwl()), d1_pwl=_pwl(d1.pwl()),
        dff=DFF, inv=INV, nand=NAND,
        ff1_ports=_ports(nl[DFF], DFF, dict(ff_common, D="d1", Q="q1")),
        inv1_ports=_ports(nl[INV], INV, dict(supplies, A="q1", Y="n1")),
        nand2_ports=_ports(nl[NAND], NAND, dict(supplies, A="n1", B="vpwr", Y="n2")),
        ff2_ports=_ports(nl[DFF], DFF, dict(ff_common, D="n2", Q="q2")),
        wire_load=f"{spec.timed_path['wire_load']:.12g}",
        tstep=f"{spec.tstep:.12g}", tmax=f"{spec.tmax:.12g}", tstop=f"{SIM_TSTOP_S:.12g}",
        raw=raw_name, save=" ".join(SAVE))
    try:
        text = TEMPLATE.read_text().format(**vals)
    except KeyError as e:
        raise TimedPathError(f"template {TEMPLATE.name}: no value for {e}") from None
    return text, SimPlan(edges, SIM_TSTOP_S, vdd, thresholds)


def _at_rail(t, v, when: float, high: bool, vdd: float) -> bool:
    x = value_at(t, v, when)
    return x > (1 - RAIL_FRACTION) * vdd if high else x < RAIL_FRACTION * vdd


def measure(raw_path, plan: SimPlan) -> dict:
    """Arrivals at Q1, n1 and FF2/D for the D-rise edge and the D-fall edge of a finished run.

    Raises TimedPathError when the raw file is truncated or garbled, stops before its stop time, or
    a node does not make exactly one clean transition of the expected direction after the edge."""
    try:
        plot = read_tran(raw_path, plan.tstop_s)
    except RawError as e:
        raise TimedPathError(f"simulation result: {e}") from None
    try:
        t = plot.time
        w = {n: np.real(plot[n]) for n in SAVE}
    except KeyError as e:
        raise TimedPathError(f"simulation result: {e}") from None
    vdd = plan.vdd
    mid = plan.thresholds["delay"] * vdd
    out = {}
    for d_edge, k in SIM_EDGE_OF.items():
        t_e = plan.clock_edges_s[k]
        lo, hi = t_e - SIM_PERIOD_S / 4, t_e + SIM_PERIOD_S / 4
        try:
            t_clk = crossing(t, w["v(clk)"], mid, "rise", lo, hi, what="clk")
        except MeasureError as e:
            raise TimedPathError(f"simulation, D {d_edge}: {e}") from None
        nxt = t_clk + SIM_PERIOD_S if k + 1 < len(plan.clock_edges_s) else plan.tstop_s
        rising = d_edge == "rise"
        res = {"clock_s": t_clk}
        for node, node_rises in (("q1", rising), ("n1", not rising), ("n2", rising)):
            v = w[f"v({node})"]
            ed = "rise" if node_rises else "fall"
            if not _at_rail(t, v, t_clk, not node_rises, vdd):
                raise TimedPathError(f"simulation, D {d_edge}: {node} is not at the "
                                     f"{'low' if node_rises else 'high'} rail at the clock edge "
                                     f"({value_at(t, v, t_clk):.3f} V)")
            c = crossings(t, v, mid)
            c = c[(c > t_clk) & (c <= nxt - 0.05e-9)]
            if len(c) != 1:
                raise TimedPathError(f"simulation, D {d_edge}: {node} crosses {mid:.3g} V {len(c)} times "
                                     f"between the clock edge at {t_clk:.6g} s and {nxt:.6g} s, expected once")
            t_x = float(c[0])
            if (value_at(t, v, t_x + 1e-12) > mid) != node_rises:
                raise TimedPathError(f"simulation, D {d_edge}: {node} crosses in the wrong direction")
            if not _at_rail(t, v, nxt - 0.05e-9, node_rises, vdd):
                raise TimedPathError(f"simulation, D {d_edge}: {node} does not settle at the "
                                     f"{'high' if node_rises else 'low'} rail before {nxt:.6g} s")
            res[f"{node}_edge"] = ed
            res[f"{node}_arrival"] = (t_x - t_clk) / 1e-9
        res["d_edge"] = res["n2_edge"]
        res["arrival"] = res["n2_arrival"]
        out[d_edge] = res
    return out


def spiceinit_source(spec) -> Path:
    return spec.pdk_root / spec.pdk / "libs.tech" / "combined" / "spinit"


def simulate(netlists: dict, spec, workdir, *, lib_path=None, thresholds: dict | None = None,
             ngspice: str = "ngspice") -> dict:
    """One ngspice transient of the path in ``workdir/sim`` (deck, .spiceinit copied from the
    kit's spinit, raw file, log).  Thresholds come from ``lib_path``'s header unless given.
    Returns measure()'s arrivals plus "deck", "raw" and "log"; raises TimedPathError."""
    if thresholds is None:
        if lib_path is None:
            raise TimedPathError("simulate: give lib_path or thresholds")
        thresholds = _thresholds(Path(lib_path))
    if shutil.which(ngspice) is None:
        raise TimedPathError(f"ngspice: {ngspice!r} not found on PATH")
    init = spiceinit_source(spec)
    if not init.is_file():
        raise TimedPathError(f"kit spinit {init} not found")
    if not Path(spec.models).is_file():
        raise TimedPathError(f"models {spec.models} not found")
    folder = Path(workdir) / "sim"
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / "timed_path.raw"
    if raw.exists():
        raw.unlink()
    text, plan = render_deck(netlists, spec, thresholds, raw.name)
    shutil.copyfile(init, folder / ".spiceinit")
    deck = folder / "timed_path.sp"
    deck.write_text(text)
    log = folder / "ngspice.log"
    with open(log, "w") as fh:
        proc = subprocess.run([ngspice, "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=fh, stderr=subprocess.STDOUT)
    ltext = log.read_text(errors="replace")
    tail = "\n".join(ltext.splitlines()[-15:])
    if proc.returncode != 0:
        raise TimedPathError(f"ngspice exited with {proc.returncode}; tail of {log.name}:\n{tail}")
    bad = [ln for ln in ltext.splitlines()
           if re.match(r"\s*error\b", ln, re.I) or "timestep too small" in ln.lower() or "aborted" in ln.lower()]
    if bad:
        raise TimedPathError(f"ngspice log {log.name}: {bad[0].strip()}")
    if not raw.is_file():
        raise TimedPathError(f"ngspice wrote no {raw.name}; tail of {log.name}:\n{tail}")
    out = measure(raw, plan)
    out.update(deck=str(deck), raw=str(raw), log=str(log), tstop_s=plan.tstop_s)
    return out


# --------------------------------------------------------------------------------------------------
# both, and the check


def timed_path(lib_path, netlists: dict, spec, workdir) -> dict:
    """OpenSTA on the written Liberty ``lib_path`` and ngspice on the extracted ``netlists``
    ({cell: path}) for the timed path; results in ``workdir`` (OpenSTA files, sim/, timed_path.json).
    Returns {"sta": run_sta(...), "sim": simulate(...), "wire_load_pf", "clock_transition_ns"}.
    Raises TimedPathError when either side cannot produce its numbers."""
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise TimedPathError(f"Liberty {lib_path}: no such file")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    sta_out = run_sta(lib_path, spec, workdir)
    sim_out = simulate(netlists, spec, workdir, lib_path=lib_path)
    result = {"liberty": str(lib_path), "sta": sta_out, "sim": sim_out,
              "wire_load_pf": spec.timed_path["wire_load"] / 1e-12,
              "clock_transition_ns": spec.timed_path["clock_transition"] / 1e-9}
    (workdir / "timed_path.json").write_text(json.dumps(result, indent=2) + "\n")
    return result


def _check_path(rep: dict, d_edge: str, exp_loads: dict | None, clock_ns: float | None, problems: list):
    where = f"STA path to {ENDPOINT} ({d_edge})"
    pins = rep.get("pins") or []
    if len(pins) < 2 or pins[0]["pin"] != "FF1/CLK" or pins[1]["pin"] != "FF1/Q" \
            or pins[0]["cell"] != DFF or pins[1]["cell"] != DFF:
        first = " -> ".join(p["pin"] for p in pins[:2]) or "nothing"
        problems.append(f"{where}: first arc is {first}, not FF1/CLK -> FF1/Q of {DFF}")
        return
    if rep.get("clock_edge") != "rise" or pins[0]["edge"] != "^":
        problems.append(f"{where}: launched by a {rep.get('clock_edge')} clock edge, expected rise")
    if clock_ns is not None and (pins[0]["slew"] is None or abs(pins[0]["slew"] - clock_ns) > CAP_ABS_TOL):
        problems.append(f"{where}: clock slew at FF1/CLK is {pins[0]['slew']} ns, expected {clock_ns:g} ns")
    want = [(p, c, e) for (p, c), e in zip(PATH_PINS, expected_edges(d_edge))]
    got = [(p["pin"], p["cell"], p["edge"]) for p in pins]
    if got != want:
        problems.append(f"{where}: pins and edges {' '.join(f'{p}{e}' for p, _, e in got)}; expected "
                        f"{' '.join(f'{p}{e}' for p, _, e in want)}")
        return
    if exp_loads is not None:
        for p in pins:
            if p["pin"] in exp_loads:
                e = "rise" if p["edge"] == "^" else "fall"
                want_c = exp_loads[p["pin"]][e]
                if p["cap"] is None or abs(p["cap"] - want_c) > CAP_ABS_TOL:
                    problems.append(f"{where}: load on {p['pin']} is {p['cap']} pF, expected {want_c:.6f} pF "
                                    f"(Liberty pin capacitance + wire load)")


def _node_arrivals(rep: dict, s: dict) -> dict:
    """Arrivals at Q1 and n1 (information only: the gate is on FF2/D): {net: {"sta", "sim"}}."""
    times = {p.get("pin"): p.get("time") for p in rep.get("pins") or []}
    out = {}
    for net, pin, node in (("Q1", "FF1/Q", "q1"), ("n1", "INV1/Y", "n1")):
        a, b = times.get(pin), s.get(f"{node}_arrival")
        if isinstance(a, (int, float)) and isinstance(b, (int, float)):
            out[net] = {"sta": float(a), "sim": float(b)}
    return out


def check_timed_path(result: dict, tolerance: float) -> dict:
    """Check a timed_path() result.  Returns {"rise": {"sta", "sim", "error"}, "fall": {...},
    "worst_edge", "worst_error", "tolerance"} (arrivals in ns, error = |sta - sim| / sim); raises
    TimedPathError listing every problem: a wrong first arc, pins or edges, a load that is not pin
    capacitance plus wire load, a simulated edge of the wrong direction, or an error > tolerance."""
    if isinstance(tolerance, bool) or not isinstance(tolerance, (int, float)) or not 0 < tolerance < 1:
        raise TimedPathError(f"tolerance {tolerance!r} must be a fraction between 0 and 1")
    try:
        sta, sim = result["sta"], result["sim"]
    except (KeyError, TypeError):
        raise TimedPathError("timed path result lacks its sta or sim part") from None
    problems = []
    summary = {"tolerance": float(tolerance)}
    for d_edge in EDGES:
        if d_edge not in sta or d_edge not in sim:
            raise TimedPathError(f"timed path result has no {d_edge} arrival "
                                 f"({'sta' if d_edge not in sta else 'sim'})")
        rep, s = sta[d_edge], sim[d_edge]
        _check_path(rep, d_edge, sta.get("expected_loads"), result.get("clock_transition_ns"), problems)
        if s.get("d_edge") != d_edge or s.get("q1_edge") != d_edge:
            problems.append(f"simulation for D {d_edge}: D {s.get('d_edge')}, Q1 {s.get('q1_edge')}; the edges "
                            f"do not line up with the STA path")
        a_sta, a_sim = rep.get("arrival"), s.get("arrival")
        ok_nums = all(isinstance(x, (int, float)) and math.isfinite(x) for x in (a_sta, a_sim))
        if not ok_nums or not a_sim > 0 or not a_sta > 0:
            raise TimedPathError(f"D {d_edge}: arrivals STA {a_sta!r}, simulation {a_sim!r} are not positive numbers")
        err = abs(a_sta - a_sim) / a_sim
        summary[d_edge] = {"sta": float(a_sta), "sim": float(a_sim), "error": err, "nodes": _node_arrivals(rep, s)}
        if err > tolerance:
            problems.append(f"D {d_edge}: OpenSTA arrival {a_sta:.6f} ns vs simulated {a_sim:.6f} ns, "
                            f"error {100 * err:.2f} % > {100 * tolerance:g} %")
    worst = max(EDGES, key=lambda e: summary[e]["error"])
    summary["worst_edge"] = worst
    summary["worst_error"] = summary[worst]["error"]
    if problems:
        raise TimedPathError("timed path check failed:\n  " + "\n  ".join(problems))
    return summary


def format_summary(summary: dict) -> str:
    lines = [f"timed path FF1/CLK -> FF2/D (tolerance {100 * summary['tolerance']:g} %)"]
    for e in EDGES:
        s = summary[e]
        lines.append(f"  D {e}: OpenSTA {s['sta']:.6f} ns, ngspice {s['sim']:.6f} ns, error {100 * s['error']:.2f} %")
        for net, n in s.get("nodes", {}).items():
            lines.append(f"    at {net}: OpenSTA {n['sta']:.6f} ns, ngspice {n['sim']:.6f} ns")
    lines.append(f"  worst: D {summary['worst_edge']}, {100 * summary['worst_error']:.2f} %")
    return "\n".join(lines)
