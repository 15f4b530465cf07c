"""Independent playback of a written Liberty file (sign-off item "e").

Every entry type the library holds (each table of each timing group, each pin capacitance) is
simulated again at one or more grid points by decks that share no measurement code with the
characteriser: this module does not import measure.py, dff.py, flop.py, comb.py, stimuli.py,
bisect.py, sim.py, rawfile.py or characterize.py.  It writes its own PWL stimuli, measures with
ngspice's own ``meas`` command in a .control list (alter / tran / meas / echo / destroy all per run)
and reads the values back from ngspice's standard output.  It reads the written library only through
kit.py (header, tables) and its own walk over the parsed groups (the list of entry types, and each
flip-flop's ff group and output functions).

Flip-flops: any cell with an ff group.  The roles of its pins come from that group as the library
writes it (clocked_on "CLK" or "!CLK_N": the clock and its active edge; next_state: the data pin;
clear / preset: the asynchronous pins and their asserted levels; clear_preset_var1 / var2: the state
with both asserted) and from each output's function (IQ or IQ_N); no cell is named.  Each stimulus
follows from that function; the direction the output actually moves is measured and compared with
the written timing_type, timing_sense and table names, so a label that disagrees with the function
fails on that arc with its measured values.

Conventions (from the written library's header, kit.read_header): a slew value s in the library is
the time between the slew_lower and slew_upper thresholds (20 % and 80 %), so a linear ramp that
spans the rails takes s / 0.6; delays are measured from the input's input_threshold crossing to the
output's output_threshold crossing (50 %); transitions between the slew thresholds of the output.
Units: every time, capacitance and voltage read from the library is converted by that library's own
header (time_unit, capacitive_load_unit, voltage_unit: LibUnits) to the ns, pF and V the decks and
the tolerances below use; a library written in ps and fF plays back as the same library in ns and pF.

Delays and transitions: measured at the point and compared with the written value within
DELAY_REL_TOL.  Constraints: simulated at the written value plus a margin (must pass) and minus the
margin (must fail), with the pass criteria of the spec (spec/tt.toml [criteria]): setup, hold and
recovery pass when clock-to-Q is at most (1 + PUSHOUT_FRACTION) times the clock-to-Q with the
data / asynchronous edge REF_DISTANCE_NS away and Q reaches its intended value; removal passes when
the clock edge does not move Q (Q stays within RAIL_FRACTION of VDD of the rail the clear or preset
holds it at); minimum pulse widths pass when Q ends at the intended value; non_seq_setup and
non_seq_hold by the spec's "glitch" criterion (see the flip-flop constraint section).  Pin
capacitance: charge drawn from the pin's source during a ramp, over VDD.

A value that cannot be measured (a meas that ngspice reports "failed", a run missing from a cut or
crashed log, a run whose data stop before the last instant its measurements need, an entry type this
module has no deck for) makes that entry fail; nothing is skipped.  Every run ends with a stop-time
check (Run.control, parse_log): ngspice's "max ... to=" and "integ ... to=" past the end of a run's
data silently return a value over the data there is, so each run's last time point is compared with
the last at= / from= / to= / td= time of its meas texts and its stop time.
"""
from __future__ import annotations

import itertools
import math
import os
import re
import shutil
import string
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, units

# --------------------------------------------------------------------------------------------------
# tolerances, margins and fixed choices

# Delays and transitions must agree within 3 %.  The playback uses the same netlist, models and time
# step (tran 1p <tstop> 0 2p) as the characteriser, so only the stimulus construction and the
# interpolation of crossings differ; in scratch runs of the first landing (netlists without stress
# parameters; not committed, not repeated since) the largest difference against the written library was
# 0.13 %, while a stimulus history effect (see _comb_arc) reached 2.3 %.  3 % is well inside a
# factor of 2; tests/test_playback.py checks that at some default point of every arc rise and fall
# differ by more than the two tolerances, so a swapped table shows up, or else that the two written
# tables agree within the two tolerances at every grid point.
DELAY_REL_TOL = 0.03
# Floor for very small values (ns): crossings are interpolated on a 2 ps maximum step.
DELAY_ABS_TOL_NS = 0.001

# Constraint margin: max(5 ps, 5 % of |value|).  5 ps is 25 bisection resolutions of the
# characteriser (0.2 ps) and covers numerical differences between two decks; the relative part
# keeps the margin proportional for large values.  A point is only informative for a factor of 2
# when |value| / 2 > margin, i.e. |value| > 10 ps; the default points are chosen that way.
MARGIN_ABS_NS = 0.005
MARGIN_REL = 0.05

# Pin capacitance must agree within 5 %.  In scratch runs of the first landing (not committed, not
# repeated since), for the dfrtp_1 CLK pin (0.1 ns ramp) the rise charge
# from ngspice's meas integ here and from a trapezoid over a deck's saved points differed by 1.5 %;
# the ramp-only charge changed by 7 % between slews of 0.05 ns and 0.1 ns, and a fall ramp starting
# the instant the rise ramp ended gave 10 % less than one starting 0.1 ns or more later.
CAP_REL_TOL = 0.05

# Criteria from spec/tt.toml [criteria] and [constraint_runs] (tests/test_playback.py checks they
# agree with the spec file).
PUSHOUT_FRACTION = 0.10          # clock-to-Q may grow by 10 % over its settled value
REF_DISTANCE_NS = 2.0            # data / reset edge this far from the clock edge gives the settled value
CONSTRAINT_LOAD_PF = 0.0005      # load on every output in the constraint runs
RAIL_FRACTION = 0.10             # "at a rail": within 10 % of VDD of it; also removal's and non_seq's
                                 # glitch_fraction
PUSHOUT_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "setup_falling", "hold_falling",
                 "recovery_falling")

# Edges that only set up a state (not the measured edge) use this slew (ns).
AUX_SLEW_NS = 0.01
# Pin capacitance is the charge the pin's source delivers during a ramp (0-100 %), over VDD: the
# definition the characteriser uses (characterize.py: "charge integrated over the input ramp
# itself"), at its ramp slew of 0.1 ns, since the ramp-only charge depends on the slew.
# Each ramp starts CAP_SETTLE_NS after the previous edge so the cell's internal nodes have settled.
# Outputs carry CAP_LOAD_PF (the spec's constraint_runs.output_load).
CAP_SLEW_NS = 0.1
CAP_SETTLE_NS = 1.0
CAP_LOAD_PF = 0.0005

# Grid points played back, by table shape.  Delay tables (slew x load): index 2/3 and 4/1 - neither
# on the smallest slew nor on a diagonal, values tens of ps or more, rise and fall differing by more
# than 2 x DELAY_REL_TOL in the kit's dfrtp_1 and combinational tables (tests/test_playback.py checks
# every arc of the written library at the played points).  Constraint tables (related slew x
# constrained slew): the smallest-slew corner and the 0.5 ns / 0.5 ns point.  Pulse-width tables:
# index 0 only (0.01 ns), since at slews >= 0.5 ns the written value is the rail limit slew / 0.6.
DEFAULT_POINTS = {
    "delay": ((2, 3), (4, 1)),
    "constraint": ((0, 0), (1, 1)),
    "pulse_width": ((0,),),
}

# A run must reach the last instant its measurements need (Run.needed_until) to within this (s).
# The stop time is a breakpoint of ngspice's tran, so its last time point lands on it up to the
# rounding of double-precision times (about one part in 1e16 of the stop time: 1e-23 s at 100 ns);
# tests/test_playback.py plays the written library, whose runs must all pass this check, and cuts
# runs short, which must fail it.  1e-18 s is a millionth of the 1 ps step.
STOP_TOL_S = 1e-18

MAX_PARALLEL = 2                 # ngspice processes at once
RUNS_PER_DECK = 12               # a deck loads the models once (about 5 s) and runs this many transients
TRAN = "tran 1p {tstop} 0 2p"
PDK = "sky130A"

TEMPLATE = Path(__file__).resolve().parents[2] / "templates" / "playback_deck.sp"

CAP_ATTRS = ("capacitance", "rise_capacitance", "fall_capacitance")
DELAY_TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

RISE_TABLES = ("cell_rise", "rise_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
# Flip-flops: every cell with an ff group.  The roles of its pins (clock and active edge, data,
# clear / preset and their asserted levels, the state with both asserted, which output follows IQ and
# which IQ_N) are read from the written library's own ff group and output functions (_flop_roles);
# no cell is named here.  Attributes of the ff group read:
FF_ATTRS = ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2")
# Timing types of a flip-flop output (delay tables) and of its inputs (constraint tables).
FLOP_EDGE_TYPES = ("rising_edge", "falling_edge")
FLOP_ASYNC_TYPES = ("clear", "preset")
COMB_TABLES = set(DELAY_TABLE_NAMES)


class PlaybackError(RuntimeError):
    """The playback could not run, or (from check) an entry failed."""


@dataclass(frozen=True)
class Entry:
    """One entry type of a library: a table of a timing group, a pin capacitance attribute, or any
    other group found in a cell or pin (which has no playback and therefore fails)."""
    cell: str
    pin: str | None
    related_pin: str | None
    timing_type: str | None
    when: str | None
    table: str

    def key(self) -> tuple:
        return (self.cell, self.pin, self.related_pin, self.timing_type, self.when, self.table)

    def __str__(self):
        if self.timing_type is None:
            return f"{self.cell}/{self.pin} {self.table}" if self.pin else f"{self.cell} {self.table}"
        w = f" when={self.when}" if self.when else ""
        return f"{self.cell}/{self.pin} {self.timing_type}(related_pin={self.related_pin}{w}) {self.table}"


# --------------------------------------------------------------------------------------------------
# reading the written library


def _txt(v) -> str | None:
    if v is None:
        return None
    if hasattr(v, "value") and not isinstance(v, (int, float)):
        v = v.value
    return str(v).strip().strip('"')


def _attr(group, key):
    vals = group.get_attributes(key)
    return _txt(vals[0]) if vals else None


def _arg(group) -> str | None:
    return _txt(group.args[0]) if group.args else None


@dataclass
class _Arc:
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str | None
    when: str | None
    tables: list[str]
    related_output_pin: str | None = None


@dataclass
class _CellInfo:
    name: str
    pins: dict[str, dict]                        # name -> {"direction", "function", caps as written}
    arcs: list[_Arc] = field(default_factory=list)
    entries: list[Entry] = field(default_factory=list)
    ffs: list[dict] = field(default_factory=list)  # each ff group: {"args": [...], FF_ATTRS as written}


def _read_cells(lib_path) -> list[_CellInfo]:
    try:
        lib = kit.load_library(lib_path)
    except kit.LibertyReadError as e:
        raise PlaybackError(f"playback: {e}") from None
    cells = []
    for cg in lib.groups:
        if cg.group_name != "cell":
            continue
        cname = _arg(cg)
        info = _CellInfo(cname, {})
        for g in cg.groups:
            if g.group_name == "ff":
                ff = {"args": [_txt(a) for a in g.args]}
                ff.update({k: _attr(g, k) for k in FF_ATTRS})
                info.ffs.append(ff)
                continue
            if g.group_name == "pg_pin":
                continue
            if g.group_name != "pin":
                info.entries.append(Entry(cname, None, None, None, None, g.group_name))
                continue
            pname = _arg(g)
            pin = {"direction": _attr(g, "direction"), "function": _attr(g, "function")}
            for k in CAP_ATTRS:
                v = _attr(g, k)
                if v is not None:
                    try:
                        pin[k] = float(v)
                    except ValueError:
                        raise PlaybackError(f"{cname}/{pname}: {k} {v!r} is not a number") from None
                    info.entries.append(Entry(cname, pname, None, None, None, k))
            info.pins[pname] = pin
            for tg in g.groups:
                if tg.group_name != "timing":
                    info.entries.append(Entry(cname, pname, None, None, None, tg.group_name))
                    continue
                rel = _attr(tg, "related_pin")
                ttype = _attr(tg, "timing_type") or "combinational"
                when = _attr(tg, "when")
                tables = [t.group_name for t in tg.groups]
                info.arcs.append(_Arc(cname, pname, rel, ttype, _attr(tg, "timing_sense"), when, tables,
                                      _attr(tg, "related_output_pin")))
                for t in tables:
                    info.entries.append(Entry(cname, pname, rel, ttype, when, t))
        cells.append(info)
    return cells


def written_entry_types(lib_path) -> list[tuple]:
    """Every entry type written in a Liberty file, as (cell, pin, related_pin, timing_type, when,
    table) tuples: one per table of each timing group, one per pin capacitance attribute
    (related_pin and timing_type None) and one per any other group inside a cell or pin."""
    return [e.key() for c in _read_cells(lib_path) for e in c.entries]


# --------------------------------------------------------------------------------------------------
# stimulus: piecewise-linear waveforms built from threshold crossing times


@dataclass(frozen=True)
class Thresholds:
    vdd: float
    in_rise: float      # fractions of VDD
    in_fall: float
    out_rise: float
    out_fall: float
    lo_rise: float
    hi_rise: float
    lo_fall: float
    hi_fall: float

    def full(self, slew: float, rising: bool) -> float:
        """0-100 % ramp time of a linear ramp whose slew-threshold time is ``slew``."""
        span = (self.hi_rise - self.lo_rise) if rising else (self.hi_fall - self.lo_fall)
        return slew / span


class Pwl:
    """A PWL source between 0 and VDD; edges are placed by the time their input threshold is crossed."""

    def __init__(self, th: Thresholds, high: bool):
        self.th = th
        self.level = th.vdd if high else 0.0
        self.points = [(0.0, self.level)]

    def edge(self, t_cross: float, slew: float, rising: bool) -> "Pwl":
        th = self.th
        to = th.vdd if rising else 0.0
        if (to > self.level) != rising or to == self.level:
            raise ValueError(f"edge at {t_cross} ns: waveform is already at {self.level} V")
        full = th.full(slew, rising)
        frac = th.in_rise if rising else (1.0 - th.in_fall)
        start = t_cross - frac * full
        if start <= self.points[-1][0] + 1e-4:
            raise ValueError(f"edge crossing at {t_cross:.4f} ns starts at {start:.4f} ns, not after the "
                             f"previous point at {self.points[-1][0]:.4f} ns")
        self.points += [(start, self.level), (start + full, to)]
        self.level = to
        return self

    def rise(self, t, slew):
        return self.edge(t, slew, True)

    def fall(self, t, slew):
        return self.edge(t, slew, False)

    def spice(self) -> str:
        return " ".join(f"{t * 1e-9:.9e} {v:.6g}" for t, v in self.points)


# Times in a meas text that the run's data must reach (ngspice's "max ... to=" and "integ ... to="
# past the last time point silently use the data there is; "find ... at=" past it fails).
_MEAS_TIMES = re.compile(r"\b(?:at|from|to|td)=(\S+)")
# Names of the vectors the stop-time check leaves in ngspice (not usable as meas names).
_STOP_NAMES = ("stop_at", "stop_short")


@dataclass
class Run:
    """One transient: source waves, output loads, stop time and named measurements (meas text after
    ``meas tran <name>``).  Every output of the deck carries load_pf, except those named in loads."""
    rid: str
    waves: dict[str, Pwl]          # node -> wave
    load_pf: float
    tstop: float                   # ns
    meas: dict[str, str] = field(default_factory=dict)
    loads: dict[str, float] = field(default_factory=dict)     # output node -> pF

    def _tran(self) -> str:
        return TRAN.format(tstop=f"{self.tstop * 1e-9:.6e}")

    def needed_until(self) -> float:
        """The last instant (s) the run's data must reach: its stop time as written in the tran line,
        and every at= / from= / to= / td= time of its meas texts, as written there."""
        times = [float(self._tran().split()[2])]
        for name, text in self.meas.items():
            for tok in _MEAS_TIMES.findall(text):
                try:
                    times.append(float(tok))
                except ValueError:
                    raise ValueError(f"run {self.rid} meas {name}: time {tok!r} is not a number in seconds") \
                        from None
        return max(times)

    def control(self, outputs=()) -> str:
        """The run's .control lines; outputs: the deck's output nodes (each has a capacitor cload_<node>)."""
        clash = [n for n in self.meas if n in _STOP_NAMES]
        if clash:
            raise ValueError(f"run {self.rid}: meas names {clash} are reserved for the stop-time check")
        outputs = list(outputs)
        if not outputs:
            raise ValueError(f"run {self.rid}: no output nodes to load")
        stray = [n for n in self.loads if n not in outputs]
        if stray:
            raise ValueError(f"run {self.rid}: loads on {stray}, which are not outputs of the deck {outputs}")
        lines = [f'echo "@@PB begin {self.rid}"']
        for node, w in self.waves.items():
            lines.append(f"alter @v{node}[pwl] = [ {w.spice()} ]")
        for node in outputs:
            lines.append(f"alter cload_{node} {self.loads.get(node, self.load_pf) * 1e-12:.6e}")
        lines.append(self._tran())
        for name, text in self.meas.items():
            lines.append(f"meas tran {self.rid}_{name} {text}")
        for name in self.meas:
            lines.append(f'echo "@@PB val {self.rid} {name} $&{self.rid}_{name}"')
        # The stop-time check: the last time point of the run and how far it falls short of the last
        # instant the run needs (computed inside ngspice, so echo's six digits do not round it away).
        # Without a time vector (the tran made no data) both lets fail and the echo carries no number.
        lines.append(f"let {self.rid}_stop_at = time[length(time)-1]")
        lines.append(f"let {self.rid}_stop_short = {self.needed_until():.9e} - {self.rid}_stop_at")
        lines.append(f'echo "@@PB stop {self.rid} $&{self.rid}_stop_short $&{self.rid}_stop_at"')
        lines.append(f'echo "@@PB end {self.rid}"')
        lines.append("destroy all")
        return "\n".join(lines)


def _ns(t: float) -> str:
    return f"{t * 1e-9:.6e}"


def m_delay(trig: str, trig_rise: bool, trig_val: float, targ: str, targ_rise: bool, targ_val: float,
            td: float) -> str:
    return (f"trig v({trig}) val={trig_val:.6g} td={_ns(td)} {'rise' if trig_rise else 'fall'}=1 "
            f"targ v({targ}) val={targ_val:.6g} td={_ns(td)} {'rise' if targ_rise else 'fall'}=1")


def m_find(node: str, at: float) -> str:
    return f"find v({node}) at={_ns(at)}"


def m_max(node: str, t0: float, t1: float) -> str:
    return f"max v({node}) from={_ns(t0)} to={_ns(t1)}"


def m_min(node: str, t0: float, t1: float) -> str:
    return f"min v({node}) from={_ns(t0)} to={_ns(t1)}"


def m_integ_current(node: str, t0: float, t1: float) -> str:
    return f"integ i(v{node}) from={_ns(t0)} to={_ns(t1)}"


# --------------------------------------------------------------------------------------------------
# reading ngspice's output

_LINE = re.compile(r"^@@PB (begin|end|val) (\S+)(?: (\S+)(?: (.*))?)?\s*$")
_STOP = re.compile(r"^@@PB stop (\S+)(.*)$")
_FAILED = re.compile(r"meas\s+tran\s+(\S+)\s.*\bfailed", re.I)


def parse_log(text: str, runs: list[Run]) -> dict[str, dict]:
    """Values of each run's measurements from an ngspice log (as run_deck returns it).

    Returns {rid: {"complete": bool, "values": {name: float or None}, "errors": {name: reason},
    "stopped_at": last time point in s or None}}.
    A value is None, with the reason in errors, when: the run's end marker is missing, the deck's
    closing marker "@@PB done" or run_deck's "@@PB exit 0" line is missing (log cut, ngspice stopped
    or crashed), ngspice exited with a non-zero status, ngspice reports the meas as failed, the
    echoed value is empty or not a finite number, or the run's stop-time line (Run.control) is
    missing, unreadable or shows that the run's last time point falls more than STOP_TOL_S short of
    the last instant its measurements need (Run.needed_until): then every value of the run is None,
    since ngspice's "max/integ ... to=" past the end of the data give a number all the same."""
    out = {r.rid: {"complete": False, "values": {k: None for k in r.meas}, "errors": {}, "stopped_at": None}
           for r in runs}
    current = None
    failed: dict[str, set] = {}
    stops: dict[str, str] = {}
    done = False
    exit_status = None
    for line in text.splitlines():
        s = line.strip()
        if s == "@@PB done":
            done = True
            continue
        if s.startswith("@@PB exit "):
            exit_status = s[len("@@PB exit "):].strip()
            continue
        sm = _STOP.match(s)
        if sm:
            if sm.group(1) in out:
                if sm.group(1) in stops:
                    stops[sm.group(1)] = "the stop-time line appears twice"
                else:
                    stops[sm.group(1)] = _stop_check(sm.group(2), out[sm.group(1)])
            continue
        m = _LINE.match(s)
        if m:
            kind, rid = m.group(1), m.group(2)
            if rid not in out:
                continue
            if kind == "begin":
                current = rid
            elif kind == "end":
                out[rid]["complete"] = True
                current = None
            elif m.group(3) in out[rid]["values"]:
                name, val = m.group(3), (m.group(4) or "").strip()
                try:
                    x = float(val)
                except ValueError:
                    x = math.nan
                if math.isfinite(x):
                    out[rid]["values"][name] = x
                else:
                    out[rid]["errors"][name] = f"ngspice gave no number ({val!r})"
            continue
        fm = _FAILED.search(s)
        if fm and current is not None:
            failed.setdefault(current, set()).add(fm.group(1))
    whole = None
    if not done or exit_status is None:
        whole = "ngspice output ends early (log cut, or ngspice stopped before the end of the deck)"
    elif exit_status != "0":
        whole = f"ngspice exited with status {exit_status}"
    for rid, r in out.items():
        for full in failed.get(rid, ()):
            name = full[len(rid) + 1:] if full.startswith(rid + "_") else full
            if name in r["values"]:
                r["errors"][name] = "ngspice reports the meas as failed"
        stop = stops.get(rid, "no stop-time line in the ngspice output")
        for k in r["values"]:
            if whole:
                r["errors"][k] = whole
            elif not r["complete"]:
                r["errors"][k] = "run did not finish in the ngspice output"
            elif stop:
                r["errors"][k] = stop
            elif r["values"][k] is None and k not in r["errors"]:
                r["errors"][k] = "no value in the ngspice output"
            if k in r["errors"]:
                r["values"][k] = None
        if whole:
            r["complete"] = False
    return out


def _stop_check(rest: str, rec: dict) -> str:
    """'' when the stop-time line (the rest after the run id: how far the last time point falls short
    of the last instant needed, and the last time point, in s) shows the run reached that instant;
    else the reason.  Records the last time point in rec["stopped_at"]."""
    parts = rest.split()
    try:
        short, at = (float(x) for x in parts)
    except ValueError:
        return f"ngspice gave no stop time ({rest.strip()!r}): the run made no usable data"
    if not (math.isfinite(short) and math.isfinite(at)):
        return f"ngspice gave no stop time ({rest.strip()!r})"
    rec["stopped_at"] = at
    if short > STOP_TOL_S:
        return (f"run stopped at {at * 1e9:.4f} ns, {short * 1e9:.4f} ns before the last instant its "
                f"measurements need ({(at + short) * 1e9:.4f} ns)")
    return ""


class _Missing(Exception):
    pass


class _Vals:
    def __init__(self, parsed: dict):
        self.parsed = parsed

    def __call__(self, rid: str, name: str) -> float:
        r = self.parsed.get(rid)
        if r is None:
            raise _Missing(f"run {rid} was not simulated")
        v = r["values"].get(name)
        if v is None:
            raise _Missing(f"run {rid} {name}: {r['errors'].get(name, 'no value')}")
        return v


# --------------------------------------------------------------------------------------------------
# decks


def _subckt_ports(netlist: Path, cell: str) -> list[str]:
    text = Path(netlist).read_text(errors="replace")
    lines = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        elif s and not s.startswith("*"):
            lines.append(s)
    for s in lines:
        tok = s.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            return [t for t in tok[2:] if "=" not in t]
    raise PlaybackError(f"{cell}: netlist {Path(netlist).name} has no .subckt {cell}")


def _node(pin: str) -> str:
    return {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}.get(pin, pin.lower())


def _models_path() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PlaybackError("PDK_ROOT: not set; it must name the folder that holds the kit")
    return Path(root) / PDK / "libs.tech" / "combined" / "sky130.lib.spice"


def _spinit_path() -> Path:
    return _models_path().parent / "spinit"


@dataclass
class Deck:
    name: str
    cell: str
    netlist: Path
    inputs: list[str]          # input pin names (sources)
    out: str | list[str]       # output pin(s), each with a load capacitor
    runs: list[Run]

    def outputs(self) -> list[str]:
        return [self.out] if isinstance(self.out, str) else list(self.out)


def render_deck(deck: Deck, ctx: dict) -> str:
    ports = _subckt_ports(deck.netlist, deck.cell)
    srcs = "\n".join(f"V{_node(p)} {_node(p)} 0 pwl(0 0 1 0)" for p in deck.inputs)
    outs = [_node(p) for p in deck.outputs()]
    tmpl = string.Template(TEMPLATE.read_text())
    return tmpl.substitute(cell=deck.cell, corner=ctx["corner"], models=str(_models_path()),
                           section=ctx["section"], netlist=str(Path(deck.netlist).resolve()),
                           temp=f"{ctx['temp']:g}", vdd=f"{ctx['vdd']:g}", sources=srcs,
                           ports=" ".join(_node(p) for p in ports),
                           loads="\n".join(f"Cload_{n} {n} 0 1f" for n in outs),
                           runs="\n".join(r.control(outs) for r in deck.runs))


def run_deck(deck: Deck, ctx: dict, folder: Path) -> str:
    """Write the deck into ``folder`` with the kit's spinit as .spiceinit, run ngspice in batch mode
    and return its output (also kept as ngspice.log)."""
    folder.mkdir(parents=True, exist_ok=True)
    init = _spinit_path()
    if not init.is_file():
        raise PlaybackError(f"kit spinit {init} not found")
    shutil.copyfile(init, folder / ".spiceinit")
    (folder / "deck.sp").write_text(render_deck(deck, ctx))
    log = folder / "ngspice.log"
    try:
        with open(log, "w") as fh:
            proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                  stdout=fh, stderr=subprocess.STDOUT)
    except OSError as e:
        raise PlaybackError(f"{deck.name}: cannot run ngspice: {e}") from None
    return log.read_text(errors="replace") + f"\n@@PB exit {proc.returncode}\n"


# --------------------------------------------------------------------------------------------------
# result records


def _result(entry: Entry, **kw) -> dict:
    r = {"entry": entry.key(), "cell": entry.cell, "pin": entry.pin, "related_pin": entry.related_pin,
         "timing_type": entry.timing_type, "when": entry.when, "table": entry.table, "index": None,
         "index_values": None, "written": None, "measured": None, "tolerance": None, "ok": False,
         "detail": "", "written_in_library": None, "library_unit": None}
    r.update(kw)
    return r


def delay_tolerance(written: float) -> float:
    """Allowed |measured - written| for a delay or transition (ns)."""
    return max(DELAY_REL_TOL * abs(written), DELAY_ABS_TOL_NS)


def judge_delay(written: float, measured: float) -> bool:
    return abs(measured - written) <= delay_tolerance(written)


def cap_tolerance(written: float) -> float:
    return CAP_REL_TOL * abs(written)


def judge_cap(written: float, measured: float) -> bool:
    return written > 0 and abs(measured - written) <= cap_tolerance(written)


def constraint_margin(written: float) -> float:
    return max(MARGIN_ABS_NS, MARGIN_REL * abs(written))


def _at_rail(v: float, high: bool, vdd: float) -> bool:
    return v >= (1 - RAIL_FRACTION) * vdd if high else v <= RAIL_FRACTION * vdd


# --------------------------------------------------------------------------------------------------
# players: each returns (runs, evaluate) where evaluate(vals) -> list of result dicts


def _clean(x: float) -> float:
    """x to 15 significant digits: drops the floating-point residue of a unit conversion (about 1e-16
    relative), so that a library in ps and fF gives the same decks, to the digit, as the same library
    in ns and pF.  A value the library prints with ten decimals has far fewer than 15 digits."""
    return float(f"{x:.15g}")


_VOLT_UNIT = re.compile(r'^\s*"?(1|10|100)\s*(mV|V)"?\s*$')


@dataclass(frozen=True)
class LibUnits:
    """The written library's own units (its header's time_unit, capacitive_load_unit and
    voltage_unit) and their size in the playback's ns, pF and V.  Every time, capacitance and voltage
    read from the library goes through these; nothing assumes the library is in ns and pF."""
    time_unit: str
    cap_unit: str
    voltage_unit: str
    ns_per_unit: float
    pf_per_unit: float
    v_per_unit: float

    @classmethod
    def of(cls, header) -> "LibUnits":
        try:
            t_s = units.liberty_time_unit_seconds(header.time_unit)
            c_f = kit.cap_to_farads(1.0, header)
        except (units.UnitError, ValueError) as e:
            raise PlaybackError(f"playback: library header: {e}") from None
        vm = _VOLT_UNIT.match(str(header.voltage_unit))
        if not vm:
            raise PlaybackError(f"playback: library header: voltage_unit {header.voltage_unit!r} is not "
                                f"1, 10 or 100 V or mV")
        scale, unit = header.capacitive_load_unit
        return cls(time_unit=str(header.time_unit).strip().strip('"'), cap_unit=f"({scale:g}, {unit})",
                   voltage_unit=str(header.voltage_unit).strip().strip('"'),
                   ns_per_unit=_clean(t_s / 1e-9), pf_per_unit=_clean(c_f / 1e-12),
                   v_per_unit=_clean(float(vm.group(1)) * (1e-3 if vm.group(2) == "mV" else 1.0)))

    def ns(self, x) -> float:
        """A time as written in the library -> ns."""
        return _clean(float(x) * self.ns_per_unit)

    def pf(self, x) -> float:
        """A capacitance as written in the library -> pF."""
        return _clean(float(x) * self.pf_per_unit)

    def volts(self, x) -> float:
        return _clean(float(x) * self.v_per_unit)

    def convert(self, quantity: str, x) -> float:
        return {"time": self.ns, "capacitance": self.pf}[quantity](x)


@dataclass
class _Ctx:
    lib: Path
    th: Thresholds
    points: dict
    units: LibUnits
    templates: dict = field(default_factory=dict)      # header lu_table_template name -> variables


# What each index of a played table must mean (lu_table_template variables).
TEMPLATE_VARIABLES = {
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "constraint": ("related_pin_transition", "constrained_pin_transition"),
    "pulse_width": ("related_pin_transition",),
}
# The quantity of each of those variables (its unit is the library header's unit of that quantity);
# the values of every played table are times.
VARIABLE_QUANTITY = {"input_net_transition": "time", "total_output_net_capacitance": "capacitance",
                     "related_pin_transition": "time", "constrained_pin_transition": "time"}


def _points_for(ctx: _Ctx, arc: _Arc, kind: str) -> list[tuple]:
    for key in ((arc.cell, arc.pin, arc.related_pin, arc.timing_type), kind):
        if key in ctx.points:
            return [tuple(p) for p in ctx.points[key]]
    return [tuple(p) for p in DEFAULT_POINTS[kind]]


def _table(ctx: _Ctx, arc: _Arc, name: str, kind: str):
    """A written table, after checking that its template's variables mean what the deck assumes
    (index_1 the slew of the related pin, index_2 the load or the constrained pin's slew)."""
    t = kit.read_written_table(ctx.lib, arc.cell, arc.pin, arc.related_pin, arc.timing_type, name, arc.when)
    tmpl = ctx.templates.get(t.template)
    if tmpl is None:
        raise kit.LibertyReadError(f"table {name} uses template {t.template!r}, not found in the header")
    want = TEMPLATE_VARIABLES[kind]
    have = tuple(tmpl.get(f"variable_{i}") for i in range(1, 4) if tmpl.get(f"variable_{i}"))
    if have != want:
        raise kit.LibertyReadError(f"table {name}: template {t.template} has variables {have}, the playback "
                                   f"deck needs {want}")
    if (t.index_2 is None) != (len(want) == 1):
        raise kit.LibertyReadError(f"table {name}: {1 if t.index_2 is None else 2} indices, template "
                                   f"{t.template} has {len(want)}")
    return t


def _value_at(ctx: _Ctx, t, pt: tuple, kind: str) -> tuple[float, dict, float]:
    """(value in ns, {"index_1", "index_2"} in ns or pF, value as the library writes it) of a table
    at a grid point.  The value is a time in the library's time_unit; each index is in the unit of its
    template variable's quantity (TEMPLATE_VARIABLES, VARIABLE_QUANTITY)."""
    var = TEMPLATE_VARIABLES[kind]
    u = ctx.units
    if t.index_2 is None:
        if len(pt) != 1 or not 0 <= pt[0] < len(t.index_1):
            raise IndexError(f"point {pt} is outside a table of {len(t.index_1)} values")
        raw = float(t.values[pt[0]])
        return u.ns(raw), {"index_1": u.convert(VARIABLE_QUANTITY[var[0]], t.index_1[pt[0]])}, raw
    if len(pt) != 2 or not (0 <= pt[0] < len(t.index_1) and 0 <= pt[1] < len(t.index_2)):
        raise IndexError(f"point {pt} is outside a {len(t.index_1)} x {len(t.index_2)} table")
    raw = float(t.values[pt])
    return u.ns(raw), {"index_1": u.convert(VARIABLE_QUANTITY[var[0]], t.index_1[pt[0]]),
                       "index_2": u.convert(VARIABLE_QUANTITY[var[1]], t.index_2[pt[1]])}, raw


class _Ids:
    def __init__(self):
        self.n = itertools.count()

    def __call__(self) -> str:
        return f"r{next(self.n)}"


def _delay_player(ctx: _Ctx, arc: _Arc, ids: _Ids, make_run, entries: list[Entry], notes=(), post=None):
    """Shared part of delay arcs: the runs of one point give every table of the arc at that point.
    make_run(ids, slew, load, settle) -> (runs, spec) where spec maps each table to
    (run id, meas name, rail-check meas name, rail high?) and "pre" to a list of
    (run id, meas name, level high?) checks of the state the stimulus sets before the edge.
    notes: findings that fail every table of the arc (a label that disagrees with the function);
    post(vals, table, spec, result) -> list of further failures of that table (may add to result)."""
    runs, jobs = [], []
    tables = {}
    errors = []
    for e in entries:
        try:
            tables[e.table] = _table(ctx, arc, e.table, "delay")
        except (kit.LibertyReadError, kit.TableNotFound) as ex:
            errors.append(_result(e, detail=f"cannot read the written table: {ex}"))
    pts = _points_for(ctx, arc, "delay")
    for pt in pts:
        try:
            written = {k: _value_at(ctx, t, pt, "delay") for k, t in tables.items()}
        except IndexError as ex:
            errors += [_result(e, index=pt, detail=str(ex)) for e in entries if e.table in tables]
            continue
        if not written:
            continue
        iv = next(iter(written.values()))[1]
        trs = [v for k, (v, _, _) in written.items() if "transition" in k]
        settle = min(max(1.0, 6 * max(trs + [0.0])), 20.0)
        try:
            prun, spec = make_run(ids, iv["index_1"], iv["index_2"], settle)
        except ValueError as ex:
            errors += [_result(e, index=pt, index_values=iv, detail=f"stimulus: {ex}") for e in entries]
            continue
        runs += prun
        jobs.append((pt, iv, written, spec))

    def evaluate(vals):
        res = list(errors)
        for pt, iv, written, spec in jobs:
            pre = {}
            for rid, name, high in spec["pre"]:
                try:
                    v = vals(rid, name)
                    if not _at_rail(v, high, ctx.th.vdd):
                        pre[rid] = (f"output starts at {v:.3f} V, not at the {'high' if high else 'low'} "
                                    f"rail the stimulus should set; ")
                except _Missing as ex:
                    pre[rid] = f"{ex}; "
            for e in entries:
                if e.table not in written:
                    continue
                w, _, raw = written[e.table]
                tol = delay_tolerance(w)
                rid, name, rail_name, rail_high = spec[e.table]
                r = _result(e, index=pt, index_values=iv, written=w, tolerance=tol, runs={"run": rid},
                            written_in_library=raw, library_unit=ctx.units.time_unit)
                detail = pre.get(rid, "")
                ok = rid not in pre
                try:
                    rail_v = vals(rid, rail_name)
                    r["rail"] = {"expected": ctx.th.vdd if rail_high else 0.0, "measured": rail_v}
                    if not _at_rail(rail_v, rail_high, ctx.th.vdd):
                        ok = False
                        detail += (f"output ends at {rail_v:.3f} V after the edge, expected the "
                                   f"{'high' if rail_high else 'low'} rail (timing_sense {arc.timing_sense}); ")
                except _Missing as ex:
                    ok = False
                    detail += f"{ex}; "
                try:
                    m = vals(rid, name) * 1e9
                    r["measured"] = m
                    if not judge_delay(w, m):
                        ok = False
                        detail += f"measured {m:.5f} ns, written {w:.5f} ns, off by {m - w:+.5f} ns > {tol:.5f}; "
                except _Missing as ex:
                    ok = False
                    detail += f"{ex}; "
                more = list(notes) + (post(vals, e.table, spec, r) if post else [])
                if more:
                    ok = False
                    if r["measured"] is not None and "off by" not in detail:
                        detail += f"measured {r['measured']:.5f} ns, written {w:.5f} ns; "
                    detail += "".join(f"{x}; " for x in more)
                r["ok"] = ok
                r["detail"] = detail.strip("; ") or "within tolerance"
                res.append(r)
        return res

    return runs, evaluate


def _comb_side_levels(cell: _CellInfo, arc: _Arc) -> dict[str, int]:
    """Levels of the other inputs: from the timing group's when, else the first assignment under
    which the output function depends on the related pin."""
    inputs = [p for p, d in cell.pins.items() if d["direction"] == "input" and p != arc.related_pin]
    if arc.when:
        levels = {}
        for term in re.split(r"[&*\s]+", arc.when.replace("(", " ").replace(")", " ")):
            if not term:
                continue
            neg = term.startswith("!")
            name = term.lstrip("!")
            if name not in inputs:
                raise ValueError(f"when {arc.when!r}: {name!r} is not another input of the cell")
            levels[name] = 0 if neg else 1
        if set(levels) != set(inputs):
            raise ValueError(f"when {arc.when!r} does not fix every other input ({', '.join(inputs)})")
        return levels
    func = cell.pins[arc.pin].get("function")
    if not func:
        raise ValueError(f"output {arc.pin} has no function")
    expr = func.replace("!", " not ").replace("&", " and ").replace("*", " and ")
    expr = expr.replace("|", " or ").replace("+", " or ")
    names = inputs + [arc.related_pin]
    for combo in itertools.product((1, 0), repeat=len(inputs)):
        env = dict(zip(inputs, combo))
        outs = []
        for a in (0, 1):
            env2 = {k: bool(v) for k, v in env.items()}
            env2[arc.related_pin] = bool(a)
            try:
                outs.append(bool(eval(expr, {"__builtins__": {}}, env2)))  # noqa: S307 - pin names only
            except Exception as ex:
                raise ValueError(f"cannot evaluate function {func!r} of {names}: {ex}") from None
        if outs[0] != outs[1]:
            return env
    raise ValueError(f"output {arc.pin} does not depend on {arc.related_pin}")


def _comb_arc(ctx: _Ctx, cell: _CellInfo, arc: _Arc, ids: _Ids, entries: list[Entry]):
    th = ctx.th
    bad = [e for e in entries if e.table not in COMB_TABLES]
    entries = [e for e in entries if e.table in COMB_TABLES]
    pre_errors = [_result(e, detail="no playback deck for this table of a combinational arc") for e in bad]
    if arc.timing_sense not in ("positive_unate", "negative_unate"):
        return [], lambda vals: pre_errors + [
            _result(e, detail=f"timing_sense {arc.timing_sense!r}: playback needs positive_unate or "
                              f"negative_unate to know which input edge makes the output rise")
            for e in entries]
    try:
        side = _comb_side_levels(cell, arc)
    except ValueError as ex:
        why = str(ex)                    # `ex` itself is gone once the except block ends
        return [], lambda vals: pre_errors + [_result(e, detail=f"side inputs: {why}") for e in entries]
    inp, out = _node(arc.related_pin), _node(arc.pin)
    # The input edge that makes the output rise follows from the written sense.
    rise_first = arc.timing_sense == "positive_unate"

    def make_run(ids, slew, load, settle):
        # One run per output edge, each from the DC operating point: a cell with a transistor stack
        # (nand2 B) keeps the stack's inner node from a previous edge for longer than a settle time;
        # with the output-rise edge first in the same run, the nand2 B fall delay and fall transition
        # measured here were up to 2.3 % off the values measured from the operating point.
        full = max(th.full(slew, True), th.full(slew, False))
        t1 = 0.2 + full
        tstop = t1 + full + settle
        td = t1 - full - 0.005
        runs, spec = [], {"pre": []}
        for out_rise in (True, False):
            in_rise = out_rise == rise_first             # the input edge that makes this output edge
            rid = ids()
            w = Pwl(th, high=not in_rise)
            w.edge(t1, slew, in_rise)
            waves = {inp: w}
            for p, lvl in side.items():
                waves[_node(p)] = Pwl(th, high=bool(lvl))
            in_th = (th.in_rise if in_rise else th.in_fall) * th.vdd
            if out_rise:
                meas = {"pre": m_find(out, td - 0.01),
                        "d": m_delay(inp, in_rise, in_th, out, True, th.out_rise * th.vdd, td),
                        "t": m_delay(out, True, th.lo_rise * th.vdd, out, True, th.hi_rise * th.vdd, td),
                        "end": m_find(out, tstop - 0.01)}
                spec.update({"cell_rise": (rid, "d", "end", True), "rise_transition": (rid, "t", "end", True)})
            else:
                meas = {"pre": m_find(out, td - 0.01),
                        "d": m_delay(inp, in_rise, in_th, out, False, th.out_fall * th.vdd, td),
                        "t": m_delay(out, False, th.hi_fall * th.vdd, out, False, th.lo_fall * th.vdd, td),
                        "end": m_find(out, tstop - 0.01)}
                spec.update({"cell_fall": (rid, "d", "end", False), "fall_transition": (rid, "t", "end", False)})
            spec["pre"].append((rid, "pre", not out_rise))
            runs.append(Run(rid, waves, load, tstop, meas))
        return runs, spec

    runs, ev = _delay_player(ctx, arc, ids, make_run, entries)
    return runs, lambda vals: pre_errors + ev(vals)


# -- flip-flop: roles from the written ff group -----------------------------------------------------
#
# Words used below.  The clock's *active* edge is the one clocked_on names (rising for "CLK", falling
# for "!CLK_N"); its *inactive level* is the level it rests at before that edge.  An asynchronous pin
# (clear, preset) is *asserted* at the level that clears or presets the flop and *released* at the
# other.  The *judged output* of a constraint run is the first output whose function is the ff
# group's first variable (IQ); every output of a constraint run carries CONSTRAINT_LOAD_PF.  A delay run
# loads the measured output with the table's load and every other output with CONSTRAINT_LOAD_PF.

_LITERAL = re.compile(r"^\s*(!)?\s*([A-Za-z_][A-Za-z0-9_]*)\s*(')?\s*$")
_CLEAR_PRESET_VAR = {"H": 1, "L": 0}


class _NoDeck(Exception):
    """An arc (or a table of it) the flip-flop decks cannot play: its entries fail with the reason."""


def _literal(expr: str | None, what: str, cell: str) -> tuple[str, bool]:
    """(pin, negated) of a one-pin expression such as "CLK", "!CLK_N" or "RESET_B'"."""
    m = _LITERAL.match(expr or "")
    if not m:
        raise PlaybackError(f"{cell}: ff {what} {expr!r} is not one pin or its negation")
    return m.group(2), bool(m.group(1)) != bool(m.group(3))


def _edge_word(rising: bool) -> str:
    return "rising" if rising else "falling"


@dataclass(frozen=True)
class _AsyncPin:
    pin: str
    active_high: bool           # asserted at VDD (clear "RESET") or at ground (clear "!RESET_B")
    value: int                  # IQ while this pin alone is asserted: 0 for the clear, 1 for the preset
    expr: str                   # as the ff group writes it

    @property
    def what(self) -> str:
        return "preset" if self.value else "clear"


@dataclass(frozen=True)
class _FlopRoles:
    cell: str
    clock: str
    rising: bool                # the function's active clock edge
    clocked_on: str             # as written
    data: str
    asyncs: tuple               # _AsyncPin, clear first
    outputs: tuple              # (pin, inverted): inverted outputs follow the ff group's second variable
    both: tuple | None          # (IQ, IQ_N) with every asynchronous pin asserted; None: see both_why
    both_why: str
    inputs: tuple

    def async_pin(self, pin: str) -> _AsyncPin | None:
        return next((a for a in self.asyncs if a.pin == pin), None)

    def inverted(self, out: str) -> bool:
        return dict(self.outputs)[out]

    def level(self, out: str, iq: int) -> int:
        """The output's level when IQ is `iq`."""
        return int(bool(iq) != self.inverted(out))

    def both_level(self, out: str) -> int:
        if self.both is None:
            raise _NoDeck(self.both_why)
        return self.both[1] if self.inverted(out) else self.both[0]

    @property
    def judged(self) -> str:
        return next(p for p, inv in self.outputs if not inv)

    @property
    def init(self) -> _AsyncPin:
        """The pin that sets the first state: asserted from time 0, released at 0.2 ns."""
        return self.asyncs[0]

    @property
    def s0(self) -> int:
        return self.init.value


def _flop_roles(cell: _CellInfo) -> _FlopRoles:
    """The roles of a cell's pins from its written ff group and output functions."""
    name = cell.name
    if len(cell.ffs) != 1:
        raise PlaybackError(f"{name}: {len(cell.ffs)} ff groups; the flip-flop decks read exactly one")
    ff = cell.ffs[0]
    if len(ff["args"]) != 2 or not all(ff["args"]):
        raise PlaybackError(f"{name}: ff group arguments {ff['args']}: two state variables are needed")
    iq, iqn = ff["args"]
    clock, neg = _literal(ff["clocked_on"], "clocked_on", name)
    data, dneg = _literal(ff["next_state"], "next_state", name)
    if dneg:
        raise PlaybackError(f"{name}: ff next_state {ff['next_state']!r}: an inverting data input has no deck")
    asyncs = []
    for what, value in (("clear", 0), ("preset", 1)):
        if ff[what] is not None:
            pin, n = _literal(ff[what], what, name)
            asyncs.append(_AsyncPin(pin, not n, value, ff[what]))
    if not asyncs:
        raise PlaybackError(f"{name}: ff group has neither clear nor preset; the decks set the first state "
                            f"with one")
    both, why = None, ""
    if len(asyncs) == 2:
        v1, v2 = ff["clear_preset_var1"], ff["clear_preset_var2"]
        if v1 in _CLEAR_PRESET_VAR and v2 in _CLEAR_PRESET_VAR:
            both = (_CLEAR_PRESET_VAR[v1], _CLEAR_PRESET_VAR[v2])
        else:
            why = (f"{name}: clear_preset_var1 {v1!r}, clear_preset_var2 {v2!r}: the state with clear and "
                   f"preset both asserted is not H or L")
    else:
        why = f"{name}: one asynchronous pin; no state with clear and preset both asserted"
    outputs = []
    for p, d in cell.pins.items():
        if d["direction"] != "output":
            continue
        if d["function"] == iq:
            outputs.append((p, False))
        elif d["function"] == iqn:
            outputs.append((p, True))
        else:
            raise PlaybackError(f"{name}: output {p} function {d['function']!r} is neither {iq} nor {iqn}")
    if not any(not inv for _, inv in outputs):
        raise PlaybackError(f"{name}: no output follows {iq}")
    inputs = tuple(p for p, d in cell.pins.items() if d["direction"] == "input")
    known = {clock, data} | {a.pin for a in asyncs}
    if set(inputs) != known or len(known) != 2 + len(asyncs):
        raise PlaybackError(f"{name}: inputs {sorted(inputs)} do not match the ff group's pins "
                            f"{sorted(known)} (clock, data, clear, preset)")
    return _FlopRoles(name, clock, not neg, ff["clocked_on"], data, tuple(asyncs), tuple(outputs), both, why,
                      inputs)


def _when_levels(when: str | None, inputs) -> dict[str, int]:
    """Levels (1: VDD) a when condition states: a conjunction (& or *) of input pins or their
    negations.  Raises _NoDeck for anything else."""
    if when is None:
        return {}
    levels: dict[str, int] = {}
    for term in re.split(r"[&*]", when):
        m = _LITERAL.match(term)
        if not m:
            raise _NoDeck(f"when {when!r}: {term.strip()!r} is not an input pin or its negation")
        pin, neg = m.group(2), bool(m.group(1)) != bool(m.group(3))
        if pin not in inputs:
            raise _NoDeck(f"when {when!r}: {pin!r} is not an input of the cell")
        lv = 0 if neg else 1
        if levels.get(pin, lv) != lv:
            raise _NoDeck(f"when {when!r}: {pin} is given both levels")
        levels[pin] = lv
    return levels


def _check_when(when: str | None, roles: _FlopRoles, held: dict[str, int], what: str) -> None:
    """A when condition must state only levels the deck holds (held: pin -> level) during the tested edges."""
    for pin, lv in _when_levels(when, roles.inputs).items():
        if pin not in held:
            raise _NoDeck(f"when {when!r}: the {what} deck moves {pin}")
        if held[pin] != lv:
            raise _NoDeck(f"when {when!r}: the {what} deck holds {pin} at {'VDD' if held[pin] else 'ground'}")


class _FlopStim:
    """Stimulus timelines of a flip-flop from its roles.  rising: the clock edge taken as active (the
    function's; for an arc whose timing_type names an edge, that edge, so that a label which disagrees
    with the function is played as written and fails on its runs)."""

    def __init__(self, th: Thresholds, roles: _FlopRoles, rising: bool | None = None):
        self.th = th
        self.r = roles
        self.rising = roles.rising if rising is None else rising

    def full(self, slew):
        return max(self.th.full(slew, True), self.th.full(slew, False))

    def wave(self, high) -> Pwl:
        return Pwl(self.th, bool(high))

    # the clock
    def clock(self) -> Pwl:
        """The clock at its inactive level from time 0."""
        return self.wave(not self.rising)

    def active(self, w: Pwl, t, slew) -> Pwl:
        return w.edge(t, slew, self.rising)

    def inactive(self, w: Pwl, t, slew) -> Pwl:
        return w.edge(t, slew, not self.rising)

    def preload(self, clk: Pwl) -> Pwl:
        """A clock pulse (active edge at 0.5 ns, back at 1.0 ns) that loads D into the flop."""
        return self.inactive(self.active(clk, 0.5, AUX_SLEW_NS), 1.0, AUX_SLEW_NS)

    # asynchronous pins
    def asserted(self, a: _AsyncPin) -> Pwl:
        return self.wave(a.active_high)

    def released(self, a: _AsyncPin) -> Pwl:
        return self.wave(not a.active_high)

    def assert_(self, a: _AsyncPin, w: Pwl, t, slew) -> Pwl:
        return w.edge(t, slew, a.active_high)

    def release(self, a: _AsyncPin, w: Pwl, t, slew) -> Pwl:
        return w.edge(t, slew, not a.active_high)

    def initial(self) -> dict:
        """{pin: wave}: the first asynchronous pin asserted from 0 and released at 0.2 ns (IQ = its value),
        every other asynchronous pin released."""
        out = {a.pin: self.released(a) for a in self.r.asyncs}
        out[self.r.init.pin] = self.release(self.r.init, self.asserted(self.r.init), 0.2, AUX_SLEW_NS)
        return out

    def nodes(self, by_pin: dict) -> dict:
        missing = [p for p in self.r.inputs if p not in by_pin]
        if missing:
            raise ValueError(f"no wave for {missing}")
        return {_node(p): w for p, w in by_pin.items()}

    # measurements
    def ckq(self, t_from, out: str, out_rises: bool) -> str:
        th = self.th
        return m_delay(_node(self.r.clock), self.rising, (th.in_rise if self.rising else th.in_fall) * th.vdd,
                       _node(out), out_rises, (th.out_rise if out_rises else th.out_fall) * th.vdd, t_from - 0.005)


def _transition(th: Thresholds, node: str, rises: bool, td: float) -> str:
    if rises:
        return m_delay(node, True, th.lo_rise * th.vdd, node, True, th.hi_rise * th.vdd, td)
    return m_delay(node, False, th.hi_fall * th.vdd, node, False, th.lo_fall * th.vdd, td)


def _fail_all(entries: list[Entry], why: str):
    return [], (lambda vals: [_result(e, detail=why) for e in entries])


def _split_tables(entries: list[Entry], allowed) -> tuple[list[Entry], list[dict]]:
    bad = [_result(e, detail=f"no playback deck for table {e.table} of a {e.timing_type} arc")
           for e in entries if e.table not in allowed]
    return [e for e in entries if e.table in allowed], bad


def _with(errors: list[dict], plan):
    runs, ev = plan
    return runs, (lambda vals: errors + ev(vals))


# -- flip-flop: clock-to-output ---------------------------------------------------------------------


def _flop_edge_arc(ctx: _Ctx, roles: _FlopRoles, arc: _Arc, ids: _Ids, entries: list[Entry]):
    """rising_edge / falling_edge of an output.  From the first state (IQ = S0), D = !S0, an active
    clock edge (IQ -> !S0), the inactive edge, D back to S0, and REF_DISTANCE_NS later a second active
    edge (IQ -> S0).  Each table is taken from the edge at which the function makes the output move in
    the table's direction; the output's level before, between and after the edges is checked.  The
    clock edge played is the one the timing_type names; where the function's clocked_on disagrees, every
    table fails (the output then does not move, or the levels show it)."""
    entries, errors = _split_tables(entries, DELAY_TABLE_NAMES)
    out, th = arc.pin, ctx.th
    if out not in dict(roles.outputs):
        return _with(errors, _fail_all(entries, f"{out} is not an output of the ff group's cell"))
    if arc.related_pin != roles.clock:
        return _with(errors, _fail_all(entries, f"related_pin {arc.related_pin} is not the ff group's clock "
                                                f"{roles.clock} (clocked_on {roles.clocked_on!r})"))
    rising = arc.timing_type == "rising_edge"
    notes = []
    if rising != roles.rising:
        notes.append(f"timing_type {arc.timing_type}: clocked_on {roles.clocked_on!r} captures on the "
                     f"{_edge_word(roles.rising)} edge of {roles.clock}")
    if arc.timing_sense != "non_unate":
        notes.append(f"timing_sense {arc.timing_sense}: one clock edge moves {out} both ways (non_unate)")
    try:
        _check_when(arc.when, roles, {a.pin: int(not a.active_high) for a in roles.asyncs}, "clock-to-output")
    except _NoDeck as ex:
        return _with(errors, _fail_all(entries, str(ex)))
    fs = _FlopStim(th, roles, rising)
    o = _node(out)
    s0 = roles.s0
    first = bool(roles.level(out, 1 - s0))          # the output's level after the first edge

    def make_run(ids, slew, load, settle):
        rid = ids()
        full = fs.full(slew)
        waves = fs.initial()
        d = fs.wave(1 - s0)
        clk = fs.clock()
        t1 = 2.2 + full                        # D at !S0 2 ns and more before the first edge
        tf = t1 + full + settle                # the inactive edge
        td_move = tf + full + 0.3              # D back to S0 with the clock at its inactive level
        t2 = td_move + REF_DISTANCE_NS + full  # second active edge
        tstop = t2 + full + settle
        fs.inactive(fs.active(clk, t1, slew), tf, slew)
        fs.active(clk, t2, slew)
        d.edge(td_move, AUX_SLEW_NS, bool(s0))
        waves[roles.clock], waves[roles.data] = clk, d
        a1, a2 = t1 - full, t2 - full
        meas = {"pre": m_find(o, a1 - 0.02), "d1": fs.ckq(a1, out, first),
                "t1": _transition(th, o, first, a1), "mid": m_find(o, a2 - 0.02),
                "d2": fs.ckq(a2, out, not first), "t2": _transition(th, o, not first, a2),
                "end": m_find(o, tstop - 0.01)}
        spec = {"pre": [(rid, "pre", not first)]}
        for rises in (True, False):
            edge, rail = ("1", "mid") if rises == first else ("2", "end")
            cell_t, tran_t = ("cell_rise", "rise_transition") if rises else ("cell_fall", "fall_transition")
            spec[cell_t] = (rid, "d" + edge, rail, rises)
            spec[tran_t] = (rid, "t" + edge, rail, rises)
        return [Run(rid, fs.nodes(waves), CONSTRAINT_LOAD_PF, tstop, meas, loads={o: load})], spec

    return _with(errors, _delay_player(ctx, arc, ids, make_run, entries, notes=notes))


# -- flip-flop: clear and preset ------------------------------------------------------------------


def measured_sense(before: float, after: float, pin_rises: bool, vdd: float) -> str | None:
    """The timing_sense an input edge shows on an output that was at `before` volts and ends at `after`:
    positive_unate when the output moves from one rail to the other in the input's direction,
    negative_unate when against it; None when it does not go from rail to rail (RAIL_FRACTION)."""
    if _at_rail(before, False, vdd) and _at_rail(after, True, vdd):
        rises = True
    elif _at_rail(before, True, vdd) and _at_rail(after, False, vdd):
        rises = False
    else:
        return None
    return "positive_unate" if rises == pin_rises else "negative_unate"



def _flop_async_arc(ctx: _Ctx, roles: _FlopRoles, arc: _Arc, ids: _Ids, entries: list[Entry]):
    """clear / preset of an output from the related asynchronous pin, the clock at its inactive level.
    Two stimuli follow from the function:
      assert:  IQ loaded with the opposite of the pin's value by a clock pulse (D at that value), every
               other asynchronous pin released; the pin is asserted and the output moves to its level
               for IQ = the pin's value;
      release: (two asynchronous pins, with H / L states for both asserted) both asserted from time 0,
               D low; the pin is released while the other stays asserted; where that moves IQ, the
               output moves from its both-asserted level to its level for the other pin's value.
    Each table is played with the stimulus that moves the output in the table's direction (where none
    does, with the assert stimulus, whose output levels then show it).  The direction the output
    actually moves (its level before and at the end of the run) and the pin's edge give the measured
    timing_sense, compared with the written one; the written timing_type must be the one the function
    gives for asserting the pin (preset where the output goes high)."""
    entries, errors = _split_tables(entries, DELAY_TABLE_NAMES)
    out, th = arc.pin, ctx.th
    a = roles.async_pin(arc.related_pin)
    if out not in dict(roles.outputs) or a is None:
        return _with(errors, _fail_all(entries, f"{out} is not an output or {arc.related_pin} is not a clear "
                                                f"or preset pin of the ff group"))
    fs = _FlopStim(th, roles)
    o = _node(out)
    high_on_assert = bool(roles.level(out, a.value))
    effect = "preset" if high_on_assert else "clear"
    notes = []
    if arc.timing_type != effect:
        notes.append(f"timing_type {arc.timing_type}: asserting {a.pin} ({a.what} {a.expr!r}) drives {out} "
                     f"{'high' if high_on_assert else 'low'}, a {effect} arc")
    others = [b for b in roles.asyncs if b.pin != a.pin]
    release_dir = None
    release_why = "no other clear or preset pin to hold asserted"
    if len(others) == 1:
        try:
            before = roles.both_level(out)
            after = roles.level(out, others[0].value)
            if before != after:
                release_dir = bool(after)
            else:
                release_why = f"{out} stays {'high' if before else 'low'} with {others[0].pin} asserted"
        except _NoDeck as ex:
            release_why = str(ex)
    by_kind: dict[str, list[str]] = {}
    for e in entries:
        rises = e.table in RISE_TABLES
        kind = "assert" if high_on_assert == rises else ("release" if release_dir == rises else "assert")
        by_kind.setdefault(kind, []).append(e.table)
    held = {"assert": {roles.clock: int(not fs.rising), **{b.pin: int(not b.active_high) for b in others},
                       roles.data: 1 - a.value},
            "release": {roles.clock: int(not fs.rising), roles.data: 0,
                        **{b.pin: int(b.active_high) for b in others}}}
    try:
        for kind in by_kind:
            _check_when(arc.when, roles, held[kind], f"{a.what} {kind}")
    except _NoDeck as ex:
        return _with(errors, _fail_all(entries, str(ex)))
    sense_of: dict[str, tuple] = {}

    def make_run(ids, slew, load, settle):
        runs, spec = [], {"pre": []}
        full = fs.full(slew)
        t1 = 3.0 + full
        a1 = t1 - full
        tstop = t1 + full + settle
        for kind, tabs in by_kind.items():
            rid = ids()
            if kind == "assert":
                before = 1 - a.value
                waves = fs.initial()
                waves[roles.clock] = fs.preload(fs.clock())
                waves[roles.data] = fs.wave(before)
                fs.assert_(a, waves[a.pin], t1, slew)
                pin_rises = a.active_high
                o_before = roles.level(out, before)
            else:
                b = others[0]
                waves = {roles.clock: fs.clock(), roles.data: fs.wave(0), b.pin: fs.asserted(b),
                         a.pin: fs.release(a, fs.asserted(a), t1, slew)}
                pin_rises = not a.active_high
                o_before = roles.both_level(out)
            trig = (th.in_rise if pin_rises else th.in_fall) * th.vdd
            meas = {"pre": m_find(o, a1 - 0.02), "end": m_find(o, tstop - 0.01)}
            for rises in sorted({t in RISE_TABLES for t in tabs}):
                sfx = "r" if rises else "f"
                meas["d" + sfx] = m_delay(_node(a.pin), pin_rises, trig, o, rises,
                                          (th.out_rise if rises else th.out_fall) * th.vdd, a1 - 0.005)
                meas["t" + sfx] = _transition(th, o, rises, a1 - 0.005)
            for t in tabs:
                rises = t in RISE_TABLES
                spec[t] = (rid, ("d" if t.startswith("cell_") else "t") + ("r" if rises else "f"), "end", rises)
                sense_of[(rid, t)] = (kind, pin_rises)
            spec["pre"].append((rid, "pre", bool(o_before)))
            runs.append(Run(rid, fs.nodes(waves), CONSTRAINT_LOAD_PF, tstop, meas, loads={o: load}))
        return runs, spec

    def post(vals, table, spec, r):
        rid = spec[table][0]
        kind, pin_rises = sense_of[(rid, table)]
        msgs = []
        want = table in RISE_TABLES
        if kind == "assert" and high_on_assert != want:
            rel_txt = release_why if release_dir is None else f"drives {out} {'high' if release_dir else 'low'}"
            msgs.append(f"{table}: no stimulus of the function moves {out} {'up' if want else 'down'} from "
                        f"{a.pin} (asserting it drives {out} {'high' if high_on_assert else 'low'}; releasing "
                        f"it: {rel_txt})")
        try:
            v0, v1 = vals(rid, "pre"), vals(rid, "end")
        except _Missing as ex:
            return msgs + [str(ex)]
        measured = measured_sense(v0, v1, pin_rises, th.vdd)
        if measured is None:
            return msgs + [f"{out} goes from {v0:.3f} V to {v1:.3f} V as {a.pin} "
                           f"{'rises' if pin_rises else 'falls'}: no rail-to-rail edge to take the sense from"]
        r["measured_sense"] = measured
        r["output_levels"] = {"before": v0, "after": v1}
        if arc.timing_sense != measured:
            msgs.append(f"timing_sense {arc.timing_sense}, measured {measured}: {a.pin} "
                        f"{'rises' if pin_rises else 'falls'} and {out} goes from {v0:.3f} V to {v1:.3f} V")
        return msgs

    return _with(errors, _delay_player(ctx, arc, ids, make_run, entries, notes=notes, post=post))


# -- flip-flop: constraints and pulse widths ------------------------------------------------------
#
# Each constraint point is played at the written value + margin (must pass) and - margin (must fail).
# Criteria (spec [criteria]); the judged output is Q (the first output following IQ):
#   setup, hold, recovery ("pushout"): Q makes its edge and ends at its rail, with a clock-to-Q at most
#       (1 + PUSHOUT_FRACTION) times that of a run with the data or asynchronous edge REF_DISTANCE_NS away;
#   removal ("glitch"): Q stays within RAIL_FRACTION of VDD of the rail the clear or preset holds it at,
#       over the whole run;
#   min_pulse_width ("pass_fail"): Q ends at the rail the pulse must (or must not) leave it at.  A
#       clock pulse must be wide enough whatever D is: it is played loading a 0 and loading a 1 (an
#       active-level pulse is the active edge and, w later, the inactive one, into a flop holding the
#       complement; an inactive-level pulse is the inactive edge and, w later, the active one, the clock
#       resting at its active level before it), and passes where both runs pass;
#   non_seq_setup / non_seq_hold ("glitch"): both asynchronous pins asserted from time 0 (IQ =
#       clear_preset_var1), the clock at its inactive level, D low.  non_seq_setup_<edge> of pin P against
#       related pin R: P is released tau BEFORE R's release (R's release is the named edge); passing: the
#       flop ends in the state R alone leaves (R, released last, wins).  non_seq_hold_<edge> of P against
#       R: P is released tau AFTER R; passing: the flop ends in P's state.  Where the passing state is the
#       one Q held with both asserted, Q must not leave its rail by more than RAIL_FRACTION of VDD at any
#       time; where Q must move, Q must end at its new rail (within RAIL_FRACTION of VDD).  Table axes:
#       index_1 the related pin's transition, index_2 the constrained pin's.
# Slews: index_1 is the related pin's (the clock's for setup, hold, recovery and removal; the pulsed
# pin's for pulse widths), index_2 the constrained pin's.


@dataclass
class _Exp:
    """What a constraint arc plays: kind (setup, hold, recovery, removal, mpw_clock, mpw_async,
    non_seq_setup, non_seq_hold), the stimulus builder and the findings (notes) that fail its entries
    whatever the runs show."""
    kind: str
    ttype: str
    fs: _FlopStim
    pin: str
    related: str
    levels: dict = field(default_factory=dict)       # mpw_async: the levels the when states
    notes: list = field(default_factory=list)

    @property
    def captures(self) -> tuple:
        """The values a run loads: a clock pulse must be wide enough whatever D is, so its pulse widths
        are played loading 0 and loading 1; every other constraint one run per side (None)."""
        return (0, 1) if self.kind == "mpw_clock" else (None,)

    @property
    def roles(self) -> _FlopRoles:
        return self.fs.r


_EDGE_CONSTRAINT = re.compile(r"^(setup|hold|recovery|removal)_(rising|falling)$")
_NON_SEQ = re.compile(r"^(non_seq_setup|non_seq_hold)_(rising|falling)$")


def _flop_experiment(ctx: _Ctx, roles: _FlopRoles, arc: _Arc) -> _Exp:
    tt, pin, rel = arc.timing_type, arc.pin, arc.related_pin
    released = {a.pin: int(not a.active_high) for a in roles.asyncs}
    if tt == "min_pulse_width":
        if rel != pin:
            raise _NoDeck(f"min_pulse_width of {pin} related to {rel}: the pulse-width decks pulse the pin itself")
        if arc.related_output_pin not in (None, roles.judged):
            raise _NoDeck(f"related_output_pin {arc.related_output_pin}: the pulse-width decks judge "
                          f"{roles.judged}, the output following the ff group's first variable")
        fs = _FlopStim(ctx.th, roles)
        if pin == roles.clock:
            _check_when(arc.when, roles, released, "clock pulse-width")
            return _Exp("mpw_clock", tt, fs, pin, rel)
        a = roles.async_pin(pin)
        if a is None:
            raise _NoDeck(f"min_pulse_width of {pin}, which is neither the clock nor a clear or preset pin")
        levels = _when_levels(arc.when, roles.inputs)
        if pin in levels:
            raise _NoDeck(f"when {arc.when!r} states the level of the pulsed pin {pin}")
        return _Exp("mpw_async", tt, fs, pin, rel, levels=levels)
    m = _NON_SEQ.match(tt)
    if m:
        kind, edge = m.groups()
        p, r = roles.async_pin(pin), roles.async_pin(rel)
        if p is None or r is None or p == r:
            raise _NoDeck(f"{tt} between {pin} and {rel}: needs two different clear / preset pins")
        roles.both_level(roles.judged)           # raises _NoDeck without H / L states for both asserted
        fs = _FlopStim(ctx.th, roles)
        _check_when(arc.when, roles, {roles.clock: int(not fs.rising), roles.data: 0}, tt)
        notes = []
        rel_rises = not r.active_high
        if edge != _edge_word(rel_rises):
            notes.append(f"timing_type {tt}: the release of {rel} ({r.what} {r.expr!r}) is its "
                         f"{_edge_word(rel_rises)} edge")
        return _Exp(kind, tt, fs, pin, rel, notes=notes)
    m = _EDGE_CONSTRAINT.match(tt)
    if not m:
        raise _NoDeck(f"no playback deck for timing_type {tt} of a flip-flop")
    kind, edge = m.groups()
    if rel != roles.clock:
        raise _NoDeck(f"{tt} related to {rel}, not the ff group's clock {roles.clock}")
    if kind in ("setup", "hold"):
        if pin != roles.data:
            raise _NoDeck(f"{tt} of {pin}, not the ff group's data pin {roles.data}")
        held = released
    else:
        a = roles.async_pin(pin)
        if a is None:
            raise _NoDeck(f"{tt} of {pin}, which is not a clear or preset pin of the ff group")
        held = {b: lv for b, lv in released.items() if b != pin}
        held[roles.data] = 1 - a.value
    _check_when(arc.when, roles, held, tt)
    rising = edge == "rising"
    notes = []
    if rising != roles.rising:
        notes.append(f"timing_type {tt}: clocked_on {roles.clocked_on!r} captures on the "
                     f"{_edge_word(roles.rising)} edge of {roles.clock}; the runs use the {edge} edge")
    return _Exp(kind, tt, _FlopStim(ctx.th, roles, rising), pin, rel, notes=notes)


def _flop_constraint_run(exp: _Exp, rid: str, table: str, x: float, s1: float, s2: float,
                         capture: int | None = None) -> tuple:
    """One constraint run at the value x (ns, the Liberty sign convention); s1, s2: index_1 and index_2
    slews; capture: for a clock pulse width, the value the pulse loads (None: !S0 for an active-level
    pulse, S0 for an inactive-level one).  Returns (run, kind, (level of Q before the tested edge,
    intended level of Q)); kind is "pushout" (setup, hold, recovery), "stay" (removal; non_seq where Q
    keeps its state) or "ends" (pulse widths; non_seq where Q must move).  Raises ValueError for a table
    or value it cannot play."""
    fs, r = exp.fs, exp.roles
    q = _node(r.judged)
    load = CONSTRAINT_LOAD_PF
    settle = 2.0
    if exp.kind in ("setup", "hold"):
        if table not in CONSTRAINT_TABLES:
            raise ValueError(f"no {exp.kind} deck for table {table}")
        sc, sd = s1, s2
        fc, fd = fs.full(sc), fs.full(sd)
        d_rises = table == "rise_constraint"
        waves = fs.initial()
        clk = fs.clock()
        if exp.kind == "setup":                      # D moves to `new` x before the clock: capture new
            old = 0 if d_rises else 1
            new = 1 - old
            d = fs.wave(old)
            if r.s0 == old:
                t0 = 0.5
            else:
                fs.preload(clk)                      # IQ = old
                t0 = 1.3
            tc = max(t0 + x + fd, t0 + fc, 2.5) + fc
            d.edge(tc - x, sd, d_rises)
            fs.active(clk, tc, sc)
            tstop = max(tc, tc - x) + max(fc, fd) + settle
            pre, want = old, new
        else:                                        # D moves x after the clock: the flop keeps old D
            old = 0 if d_rises else 1
            if r.s0 == 1 - old:                      # IQ = !old from the start
                d = fs.wave(1 - old).edge(0.5, AUX_SLEW_NS, bool(old))
                t0 = 0.6
            else:
                d = fs.wave(1 - old)
                fs.preload(clk)                      # IQ = !old
                d.edge(1.5, AUX_SLEW_NS, bool(old))  # then D = old (captured)
                t0 = 1.6
            tc = max(t0 - x + fd, t0 + fc, t0 + REF_DISTANCE_NS) + fc
            fs.active(clk, tc, sc)
            d.edge(tc + x, sd, d_rises)
            tstop = max(tc, tc + x) + max(fc, fd) + settle
            pre, want = 1 - old, old
        waves[r.clock], waves[r.data] = clk, d
        meas = {"pre": m_find(q, tc - fc - 0.02), "ckq": fs.ckq(tc - fc, r.judged, bool(want)),
                "end": m_find(q, tstop - 0.01)}
        return Run(rid, fs.nodes(waves), load, tstop, meas), "pushout", (pre, want)
    if exp.kind in ("recovery", "removal"):
        a = r.async_pin(exp.pin)
        rel_edge_rises = not a.active_high          # the release
        if table != ("rise_constraint" if rel_edge_rises else "fall_constraint"):
            raise ValueError(f"{table}: the release of {a.pin} ({a.what} {a.expr!r}) is its "
                             f"{_edge_word(rel_edge_rises)} edge")
        sc, sa = s1, s2
        fc, fa = fs.full(sc), fs.full(sa)
        waves = {b.pin: fs.released(b) for b in r.asyncs}
        w = fs.asserted(a)
        waves[a.pin] = w
        clk = fs.clock()
        waves[r.clock], waves[r.data] = clk, fs.wave(1 - a.value)
        if exp.kind == "recovery":                  # the pin is released x before the clock edge
            tc = max(0.5 + x + fa, 0.5 + fc, 2.5) + fc
            fs.release(a, w, tc - x, sa)
            fs.active(clk, tc, sc)
            tstop = max(tc, tc - x) + max(fc, fa) + settle
            meas = {"pre": m_find(q, min(tc - fc, tc - x - fa) - 0.02),
                    "ckq": fs.ckq(tc - fc, r.judged, not a.value), "end": m_find(q, tstop - 0.01)}
            return Run(rid, fs.nodes(waves), load, tstop, meas), "pushout", (a.value, 1 - a.value)
        tc = max(0.5 - x + fa, 0.5 + fc, 2.5) + fc    # removal: the pin is released x after the clock edge
        fs.active(clk, tc, sc)
        fs.release(a, w, tc + x, sa)
        tstop = max(tc, tc + x) + max(fc, fa) + settle
        t0 = min(tc - fc, tc + x - fa)
        meas = {"pre": m_find(q, t0 - 0.02),
                **({"qmin": m_min(q, t0, tstop)} if a.value else {"qmax": m_max(q, t0, tstop)})}
        return Run(rid, fs.nodes(waves), load, tstop, meas), "stay", (a.value, a.value)
    if exp.kind in ("mpw_clock", "mpw_async"):
        f = fs.full(s1)
        if x < f + 0.001:
            raise ValueError(f"pulse width {x:.4f} ns is shorter than the {f:.4f} ns ramp of slew {s1} ns")
        if table not in CONSTRAINT_TABLES:
            raise ValueError(f"no pulse-width deck for table {table}")
        high_pulse = table == "rise_constraint"
        waves = fs.initial()
        clk = fs.clock()
        s0 = r.s0
        if exp.kind == "mpw_clock":
            active_pulse = high_pulse == fs.rising
            c = capture if capture is not None else ((1 - s0) if active_pulse else s0)
            if active_pulse:                           # the active edge, then the inactive one: IQ !c -> c
                if s0 == c:
                    fs.preload(clk)                    # IQ = !c, then D = c
                    d = fs.wave(1 - c).edge(1.2, AUX_SLEW_NS, bool(c))
                else:
                    d = fs.wave(c)
                t1 = 2.0 + f
                fs.inactive(fs.active(clk, t1, s1), t1 + x, s1)
            else:                                      # the inactive edge, then the active one
                fs.active(clk, 0.5, AUX_SLEW_NS)       # IQ = !c, the clock at its active level
                d = fs.wave(1 - c).edge(1.0, AUX_SLEW_NS, bool(c))
                t1 = 2.5 + f
                fs.active(fs.inactive(clk, t1, s1), t1 + x, s1)
            pre, want = 1 - c, c
            waves[r.clock], waves[r.data] = clk, d
        else:
            a = r.async_pin(exp.pin)
            if high_pulse != a.active_high:
                raise ValueError(f"a {'high' if high_pulse else 'low'} pulse does not assert {a.pin} "
                                 f"({a.what} {a.expr!r})")
            d = fs.wave(1 - a.value)
            fs.preload(clk)                            # IQ = the opposite of the pin's value
            lv = exp.levels
            if r.data in lv and lv[r.data] != 1 - a.value:
                d.edge(1.2, AUX_SLEW_NS, bool(lv[r.data]))
            if r.clock in lv and lv[r.clock] != int(not fs.rising):
                fs.active(clk, 1.5, AUX_SLEW_NS)
            for b in r.asyncs:
                if b.pin != a.pin and b.pin in lv and lv[b.pin] == int(b.active_high):
                    fs.assert_(b, waves[b.pin], 1.5, AUX_SLEW_NS)
            t1 = 2.5 + f
            fs.release(a, fs.assert_(a, waves[a.pin], t1, s1), t1 + x, s1)
            waves[r.clock], waves[r.data] = clk, d
            pre, want = 1 - a.value, a.value
        tstop = t1 + x + f + settle
        meas = {"pre": m_find(q, t1 - f - 0.02), "end": m_find(q, tstop - 0.01)}
        return Run(rid, fs.nodes(waves), load, tstop, meas), "ends", (pre, want)
    if exp.kind in ("non_seq_setup", "non_seq_hold"):
        p, rr = r.async_pin(exp.pin), r.async_pin(exp.related)
        p_release_rises = not p.active_high
        if table != ("rise_constraint" if p_release_rises else "fall_constraint"):
            raise ValueError(f"{table}: the release of {p.pin} ({p.what} {p.expr!r}) is its "
                             f"{_edge_word(p_release_rises)} edge")
        both = r.both_level(r.judged)
        end = rr.value if exp.kind == "non_seq_setup" else p.value
        sign = -1.0 if exp.kind == "non_seq_setup" else 1.0
        fr, fp = fs.full(s1), fs.full(s2)
        t_r = max(2.5 + fr, 2.5 + fp - sign * x)       # related pin's release; the pin's at t_r + sign * x
        t_p = t_r + sign * x
        tstop = max(t_r, t_p) + max(fr, fp) + settle
        waves = {r.clock: fs.clock(), r.data: fs.wave(0),
                 rr.pin: fs.release(rr, fs.asserted(rr), t_r, s1),
                 p.pin: fs.release(p, fs.asserted(p), t_p, s2)}
        t0 = min(t_r - fr, t_p - fp)
        meas = {"pre": m_find(q, t0 - 0.02)}
        if end == both:
            meas.update({"qmin": m_min(q, t0, tstop)} if end else {"qmax": m_max(q, t0, tstop)})
            kind = "stay"
        else:
            meas["end"] = m_find(q, tstop - 0.01)
            kind = "ends"
        return Run(rid, fs.nodes(waves), load, tstop, meas), kind, (both, end)
    raise ValueError(f"no constraint deck for {exp.ttype}")


def _flop_constraint_arc(ctx: _Ctx, roles: _FlopRoles, arc: _Arc, ids: _Ids, entries: list[Entry]):
    th = ctx.th
    entries, errors = _split_tables(entries, CONSTRAINT_TABLES)
    try:
        exp = _flop_experiment(ctx, roles, arc)
    except _NoDeck as ex:
        return _with(errors, _fail_all(entries, str(ex)))
    kind = "pulse_width" if arc.timing_type == "min_pulse_width" else "constraint"
    judged = roles.judged
    runs, jobs = [], []
    for e in entries:
        try:
            t = _table(ctx, arc, e.table, kind)
        except (kit.LibertyReadError, kit.TableNotFound) as ex:
            errors.append(_result(e, detail=f"cannot read the written table: {ex}"))
            continue
        for pt in _points_for(ctx, arc, kind):
            try:
                w, iv, raw = _value_at(ctx, t, pt, kind)
            except IndexError as ex:
                errors.append(_result(e, index=pt, detail=str(ex)))
                continue
            s1 = iv["index_1"]
            s2 = iv.get("index_2", s1)
            m = constraint_margin(w)
            try:
                plus = [_flop_constraint_run(exp, ids(), e.table, w + m, s1, s2, c) for c in exp.captures]
                minus = [_flop_constraint_run(exp, ids(), e.table, w - m, s1, s2, c) for c in exp.captures]
                ref = None
                if plus[0][1] == "pushout":
                    ref = _flop_constraint_run(exp, ids(), e.table, REF_DISTANCE_NS, s1, s2)
            except ValueError as ex:
                errors.append(_result(e, index=pt, index_values=iv, written=w, tolerance=m,
                                      written_in_library=raw, library_unit=ctx.units.time_unit,
                                      detail=f"stimulus: {ex}"))
                continue
            runs += [r[0] for r in plus + minus + ([ref] if ref is not None else [])]
            jobs.append((e, pt, iv, w, raw, m, plus, minus, ref))

    def evaluate(vals):
        res = list(errors)
        for e, pt, iv, w, raw, m, plus, minus, ref in jobs:
            rids = {"plus": ",".join(x[0].rid for x in plus), "minus": ",".join(x[0].rid for x in minus)}
            if ref is not None:
                rids["ref"] = ref[0].rid
            crit = _CRITERION_TEXT[plus[0][1]].format(q=judged, pct=RAIL_FRACTION * 100)
            if len(exp.captures) > 1:
                crit += " loading " + " and ".join(str(c) for c in exp.captures)
            r = _result(e, index=pt, index_values=iv, written=w, tolerance=m, margin=m, runs=rids,
                        written_in_library=raw, library_unit=ctx.units.time_unit, criterion=crit)
            msgs = []
            ref_ckq, ref_txt = None, ""
            if ref is not None:
                try:
                    ok_ref, txt = judge_constraint_run(vals, ref, math.inf, th.vdd, judged)
                    if ok_ref:
                        ref_ckq = vals(ref[0].rid, "ckq") * 1e9
                        r["reference_clock_to_q"] = ref_ckq
                    else:
                        ref_txt = f"reference run ({REF_DISTANCE_NS} ns away) fails: {txt}"
                except _Missing as ex:
                    ref_txt = f"reference run ({REF_DISTANCE_NS} ns away): {ex}"
                if ref_txt:
                    msgs.append(ref_txt)
            verdicts = {}
            for side, run_kinds in (("plus", plus), ("minus", minus)):
                # one run per loaded value (clock pulse widths load 0 and 1): the side passes where every
                # run passes, fails where one fails, and has no verdict where one cannot be judged
                got = []
                for c, run_kind in zip(exp.captures, run_kinds):
                    try:
                        ok_, txt = judge_constraint_run(vals, run_kind, ref_ckq, th.vdd, judged, ref_txt)
                    except _Missing as ex:
                        ok_, txt = None, str(ex)
                    got.append((ok_, txt if c is None else f"loading {c}: {txt}"))
                oks = [g[0] for g in got]
                verdicts[side] = (None if None in oks else all(oks), "; ".join(g[1] for g in got))
            (p_ok, p_txt), (m_ok, m_txt) = verdicts["plus"], verdicts["minus"]
            r["pass_at_plus"], r["pass_at_minus"] = p_ok, m_ok
            r["measured"] = {k: ("pass" if v[0] else "fail") if v[0] is not None else "no verdict"
                             for k, v in verdicts.items()}
            r["values"] = {"plus": p_txt, "minus": m_txt}
            if p_ok is None:
                msgs.insert(0, f"no verdict at written + margin ({w + m:.5f} ns): {p_txt}")
            elif not p_ok:
                msgs.insert(0, f"fails at written + margin ({w + m:.5f} ns): {p_txt}")
            if m_ok is None:
                msgs.append(f"no verdict at written - margin ({w - m:.5f} ns): {m_txt}")
            elif m_ok:
                msgs.append(f"passes at written - margin ({w - m:.5f} ns): {m_txt}")
            msgs += exp.notes
            r["ok"] = p_ok is True and m_ok is False and not exp.notes
            if r["ok"]:
                r["detail"] = f"passes at +{m:.4f} ns ({p_txt}), fails at -{m:.4f} ns ({m_txt})"
            else:
                r["detail"] = "; ".join(msgs) if msgs else "fails"
                if p_ok is True and m_ok is False:
                    r["detail"] = (f"passes at +{m:.4f} ns ({p_txt}), fails at -{m:.4f} ns ({m_txt}); "
                                   + r["detail"])
            res.append(r)
        return res

    return runs, evaluate


_CRITERION_TEXT = {"pushout": "pushout", "stay": "{q} stays within {pct:g} % of VDD of its rail",
                   "ends": "{q} ends at the intended value"}


def judge_constraint_run(vals, run_kind, ref_ckq, vdd: float, q: str = "Q", ref_txt: str = "") -> tuple:
    """(passes, text) of one constraint run by its criterion: "pushout" - Q ends at the intended rail and
    its clock-to-Q is at most (1 + PUSHOUT_FRACTION) * ref_ckq; "stay" - Q stays within RAIL_FRACTION of
    VDD of the intended rail (its max, or its min, over the run); "ends" - Q ends within RAIL_FRACTION of
    VDD of the intended rail.  Raises _Missing when the run cannot be judged: a value missing, Q not at
    the rail the stimulus sets before the tested edge, or (pushout, Q at the intended rail) no reference
    clock-to-Q."""
    run, kind_, (pre, want) = run_kind
    p = vals(run.rid, "pre")
    if not _at_rail(p, pre, vdd):
        raise _Missing(f"run {run.rid}: {q} is {p:.3f} V before the tested edge, the stimulus should have "
                       f"set the {'high' if pre else 'low'} rail")
    if kind_ == "stay":
        if want:
            v = vals(run.rid, "qmin")
            return v > (1 - RAIL_FRACTION) * vdd, f"{q} min {v:.3f} V"
        v = vals(run.rid, "qmax")
        return v < RAIL_FRACTION * vdd, f"{q} max {v:.3f} V"
    end = vals(run.rid, "end")
    if not _at_rail(end, want, vdd):
        return False, f"{q} ends at {end:.3f} V"
    if kind_ == "ends":
        return True, f"{q} ends at {end:.3f} V"
    ckq = vals(run.rid, "ckq") * 1e9
    if ref_ckq is None:
        raise _Missing(f"run {run.rid}: clock-to-Q {ckq:.5f} ns, no reference to judge it against"
                       + (f" ({ref_txt})" if ref_txt else ""))
    lim = (1 + PUSHOUT_FRACTION) * ref_ckq
    return ckq <= lim, f"clock-to-Q {ckq:.5f} ns (limit {lim:.5f})"


def _flop_cap_states(roles: _FlopRoles) -> dict:
    """Levels held on the other inputs while each input's capacitance is measured: the clock at its
    inactive level, D low, every asynchronous pin released."""
    base = {roles.clock: int(not roles.rising), roles.data: 0}
    base.update({a.pin: int(not a.active_high) for a in roles.asyncs})
    return {p: {k: v for k, v in base.items() if k != p} for p in roles.inputs}


# -- pin capacitance -------------------------------------------------------------------------------


def _cap_player(ctx: _Ctx, cell: _CellInfo, ids: _Ids, states: dict, entries: list[Entry]):
    """One run per pin: the pin rises, then CAP_SETTLE_NS later falls, with slew CAP_SLEW_NS, the
    other inputs held at `states`, every output loaded with CAP_LOAD_PF.  The charge its source
    delivers from the start to the end of each ramp (ngspice meas integ of the source current), over
    VDD, is the rise / fall capacitance; the written 'capacitance' is compared with the mean of the
    two."""
    th = ctx.th
    runs, jobs = [], []
    by_pin: dict[str, list[Entry]] = {}
    for e in entries:
        by_pin.setdefault(e.pin, []).append(e)
    errors = []
    for pin, es in by_pin.items():
        if pin not in states:
            errors += [_result(e, detail=f"no capacitance deck for pin {pin}") for e in es]
            continue
        fr, ff = th.full(CAP_SLEW_NS, True), th.full(CAP_SLEW_NS, False)
        t1 = CAP_SETTLE_NS + fr
        t2 = t1 + max(fr, ff) + CAP_SETTLE_NS
        tstop = t2 + ff + 0.2
        wave = Pwl(th, False).rise(t1, CAP_SLEW_NS).fall(t2, CAP_SLEW_NS)
        (_, _), (r0, _), (r1, _), (f0, _), (f1, _) = wave.points
        waves = {_node(pin): wave}
        for p, lvl in states[pin].items():
            waves[_node(p)] = Pwl(th, bool(lvl))
        meas = {"qr": m_integ_current(_node(pin), r0, r1), "qf": m_integ_current(_node(pin), f0, f1)}
        run = Run(ids(), waves, CAP_LOAD_PF, tstop, meas)
        runs.append(run)
        jobs.append((pin, es, run))

    def evaluate(vals):
        res = list(errors)
        for pin, es, run in jobs:
            try:
                # the source's current is negative while it delivers charge into the pin
                cr = -vals(run.rid, "qr") / th.vdd * 1e12
                cf = vals(run.rid, "qf") / th.vdd * 1e12
                meas = {"rise_capacitance": cr, "fall_capacitance": cf, "capacitance": (cr + cf) / 2}
            except _Missing as ex:
                res += [_result(e, runs={"run": run.rid}, detail=str(ex)) for e in es]
                continue
            for e in es:
                raw = cell.pins[pin][e.table]
                w = ctx.units.pf(raw)
                m = meas[e.table]
                tol = cap_tolerance(w)
                ok = judge_cap(w, m)
                res.append(_result(e, written=w, measured=m, tolerance=tol, ok=ok, runs={"run": run.rid},
                                   written_in_library=raw, library_unit=ctx.units.cap_unit,
                                   detail=(f"measured {m:.6f} pF, written {w:.6f} pF" +
                                           ("" if ok else f", off by {(m - w) / w:+.1%}"))))
        return res

    return runs, evaluate


# --------------------------------------------------------------------------------------------------
# driver


def _thresholds(header, lib_units: LibUnits) -> Thresholds:
    t = header.thresholds
    if abs(header.slew_derate_from_library - 1.0) > 1e-9:
        raise PlaybackError(f"slew_derate_from_library {header.slew_derate_from_library}: playback "
                            f"supports 1.0 only")
    return Thresholds(vdd=lib_units.volts(header.operating_conditions["voltage"]),
                      in_rise=t["input_threshold_pct_rise"] / 100, in_fall=t["input_threshold_pct_fall"] / 100,
                      out_rise=t["output_threshold_pct_rise"] / 100, out_fall=t["output_threshold_pct_fall"] / 100,
                      lo_rise=t["slew_lower_threshold_pct_rise"] / 100, hi_rise=t["slew_upper_threshold_pct_rise"] / 100,
                      lo_fall=t["slew_lower_threshold_pct_fall"] / 100, hi_fall=t["slew_upper_threshold_pct_fall"] / 100)


def read_lib_header(lib_path):
    """The written library's header (kit.read_header) with every lu_table_template the file defines,
    each read as kit.read_header reads a template it is asked for (a template given twice, one without
    variable_1 or with a variable without its index raises kit.LibertyReadError; so does a template
    group without a name).  A written library holds only the templates its tables use
    (liberty.render_liberty), so no template name is assumed: the dense reference library of
    spec/tt_dense.toml holds vio_7_7_1 and constraint_13_0_1 but not the kit's vio_3_3_1 or
    constraint_3_0_1."""
    lib = kit.load_library(lib_path)
    names = [_arg(g) for g in lib.groups if g.group_name == "lu_table_template"]
    if any(not n for n in names):
        raise kit.LibertyReadError(f"{Path(lib_path).name}: a lu_table_template group without a name")
    return kit.read_header(lib_path, templates=tuple(dict.fromkeys(names)))


def _plan_cell(ctx: _Ctx, cell: _CellInfo, ids: _Ids):
    """Runs and evaluators for every entry of one cell; entries without a player fail.  A cell with an
    ff group is played as a flip-flop whose pin roles come from that group (_flop_roles); any other
    cell as a combinational cell with one output."""
    plans = []          # (runs, evaluate)
    unplayed = []
    caps = [e for e in cell.entries if e.timing_type is None and e.table in CAP_ATTRS]
    others = [e for e in cell.entries if e.timing_type is None and e.table not in CAP_ATTRS]
    unplayed += [(e, "no playback for this kind of group") for e in others]
    outputs = [p for p, d in cell.pins.items() if d["direction"] == "output"]
    inputs = [p for p, d in cell.pins.items() if d["direction"] == "input"]

    def arc_entries(arc):
        return [e for e in cell.entries if e.timing_type == arc.timing_type and e.pin == arc.pin
                and e.related_pin == arc.related_pin and e.when == arc.when]

    if cell.ffs:
        roles = _flop_roles(cell)
        for arc in cell.arcs:
            es = arc_entries(arc)
            if arc.timing_type in FLOP_EDGE_TYPES:
                plans.append(_flop_edge_arc(ctx, roles, arc, ids, es))
            elif arc.timing_type in FLOP_ASYNC_TYPES:
                plans.append(_flop_async_arc(ctx, roles, arc, ids, es))
            else:
                plans.append(_flop_constraint_arc(ctx, roles, arc, ids, es))
        if caps:
            plans.append(_cap_player(ctx, cell, ids, _flop_cap_states(roles), caps))
        outputs = [p for p, _ in roles.outputs]
    else:
        if len(outputs) != 1:
            raise PlaybackError(f"{cell.name}: playback handles one output, found {outputs}")
        out = outputs[0]
        for arc in cell.arcs:
            es = arc_entries(arc)
            if arc.timing_type != "combinational" or arc.pin != out or arc.related_pin not in inputs:
                unplayed += [(e, "no playback deck for this timing type") for e in es]
                continue
            plans.append(_comb_arc(ctx, cell, arc, ids, es))
        if caps:
            states = {}
            for p in inputs:
                others_ = [q for q in inputs if q != p]
                arcs = [a for a in cell.arcs if a.related_pin == p and a.timing_type == "combinational"]
                try:
                    states[p] = (_comb_side_levels(cell, arcs[0]) if arcs
                                 else {q: 1 for q in others_})
                except ValueError:
                    states[p] = {q: 1 for q in others_}
            plans.append(_cap_player(ctx, cell, ids, states, caps))
    return plans, unplayed, inputs, outputs


def _selected(entry: Entry, only) -> bool:
    if only is None:
        return True
    key = entry.key()
    return any(tuple(key[:len(sel)]) == tuple(sel) for sel in only)


def playback(lib_path, netlists: dict, workdir, points=None, *, only=None) -> list[dict]:
    """Simulate every entry type of the Liberty file ``lib_path`` again with independent decks.

    netlists: {cell: extracted netlist path} (layout.extract_all).  workdir: folder for decks and
    logs (one sub-folder per deck: deck.sp, .spiceinit, ngspice.log).  points: optional overrides of
    DEFAULT_POINTS, keyed by "delay" / "constraint" / "pulse_width" or by (cell, pin, related_pin,
    timing_type), each a list of index tuples.  only: optional list of key prefixes (cell, pin,
    related_pin, timing_type, when, table) - entries not matching any are left out (for tests that
    look at one arc; check(results, lib_path) then reports the rest as not played back).

    Returns one dict per entry and point: entry, cell, pin, related_pin, timing_type, when, table,
    index, index_values, written, measured, tolerance, ok, detail, runs (the run ids in the deck
    logs); constraints also margin, criterion, pass_at_plus, pass_at_minus.  Times (written, measured,
    tolerance, margin, slews in index_values) are in ns and capacitances (pin capacitances, loads in
    index_values) in pF, converted from the library's own header units (LibUnits); where a written
    value was read, written_in_library is that number as the file has it and library_unit its unit
    (the header's time_unit or capacitive_load_unit).  Raises PlaybackError when the library cannot
    be read at all, has no cells, or its header's units cannot be read."""
    lib_path = Path(lib_path)
    workdir = Path(workdir)
    cells = _read_cells(lib_path)
    if not cells:
        raise PlaybackError(f"{lib_path.name}: no cells to play back")
    try:
        header = read_lib_header(lib_path)
    except kit.LibertyReadError as e:
        raise PlaybackError(f"playback: {e}") from None
    lib_units = LibUnits.of(header)
    th = _thresholds(header, lib_units)
    oc = header.operating_conditions
    ctx = _Ctx(lib=lib_path, th=th, points=dict(points or {}), units=lib_units, templates=header.templates)
    deck_ctx = {"corner": oc["name"], "section": oc["name"].split("_")[0], "temp": oc["temperature"],
                "vdd": th.vdd}
    if not _models_path().is_file():
        raise PlaybackError(f"kit models {_models_path()} not found")

    results: list[dict] = []
    evaluators = []
    decks: list[Deck] = []
    ids = _Ids()
    for cell in cells:
        cell.entries = [e for e in cell.entries if _selected(e, only)]
        if not cell.entries:
            continue
        cell.arcs = [a for a in cell.arcs
                     if any(e.pin == a.pin and e.related_pin == a.related_pin and e.timing_type == a.timing_type
                            and e.when == a.when for e in cell.entries)]
        if cell.name not in netlists:
            results += [_result(e, detail=f"no extracted netlist given for {cell.name}") for e in cell.entries]
            continue
        try:
            plans, unplayed, inputs, outs = _plan_cell(ctx, cell, ids)
        except PlaybackError as ex:
            results += [_result(e, detail=str(ex)) for e in cell.entries]
            continue
        results += [_result(e, detail=why) for e, why in unplayed]
        runs = [r for rs, _ in plans for r in rs]
        evaluators += [ev for _, ev in plans]
        for r in runs:
            missing = [p for p in inputs if _node(p) not in r.waves]
            if missing:
                raise PlaybackError(f"{cell.name}: run {r.rid} leaves inputs {missing} without a wave")
        n_decks = max(1, math.ceil(len(runs) / RUNS_PER_DECK))
        for k in range(n_decks):
            chunk = runs[k::n_decks]
            if chunk:
                decks.append(Deck(f"{cell.name}_{k}", cell.name, Path(netlists[cell.name]), inputs, outs, chunk))

    workdir.mkdir(parents=True, exist_ok=True)
    # longest decks first so the two workers finish together
    order = sorted(decks, key=lambda d: -sum(r.tstop for r in d.runs))
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        logs = list(pool.map(lambda d: run_deck(d, deck_ctx, workdir / d.name), order))
    parsed = {}
    for d, log in zip(order, logs):
        parsed.update(parse_log(log, d.runs))
    vals = _Vals(parsed)
    for ev in evaluators:
        results += ev(vals)
    return results


def check(results: list[dict], lib_path=None) -> None:
    """Raise PlaybackError listing every failing entry; also when there are no results, and (with
    lib_path) when an entry type written in the library has no playback result at all."""
    if not results:
        raise PlaybackError("playback: no entries were played back")
    bad = [r for r in results if not r.get("ok")]
    lines = []
    for r in bad:
        idx = f" at {r['index_values']}" if r.get("index_values") else ""
        lines.append(f"{Entry(*r['entry'])}{idx}: {r.get('detail')}")
    if lib_path is not None:
        played = {tuple(r["entry"]) for r in results}
        for key in written_entry_types(lib_path):
            if key not in played:
                lines.append(f"{Entry(*key)}: written but not played back")
    if lines:
        raise PlaybackError(f"playback: {len(lines)} failing entr{'y' if len(lines) == 1 else 'ies'}:\n  "
                            + "\n  ".join(lines))
