"""Progress lines for a long phase: done/total, the elapsed time and, once a tenth is done, an ETA from the
rate so far; and the run's phases numbered "k of n" with an overall ETA (Phases).

    p = Progress("delays", 260)
    for run in runs:
        ...
        p.update()
    p.close()

prints to stderr lines like

    [delays] 120/260 (46 %), 1 min 12 s elapsed, ETA 1 min 24 s

A line is printed when the whole percent done changes (a rule on the counts, not a timer), so a
phase prints at most one line per update and, with a fixed total, at most 101 lines (one per whole
percent from 0 to 100) plus the one at close.  The ETA is printed only once a tenth of the total is
done (10 x done >= total); before that a line says nothing of an ETA.  The total may grow while the
phase runs (add_total), as a phase whose runs are made again with a longer settle time learns its
number of transients as it goes; the percent and the ETA are then taken against the total known at
the time, and from the first add_total on the lines say so:

    [delays] 930/940+ (98 %), the total grows as the phase goes, 5 min 3 s elapsed, ETA 6 s

Quiet unless asked: with enabled=None, lines are printed when the stream is a terminal or the
environment has HRT_PROGRESS=1; enabled=True or False forces it.  Counting goes on when quiet.
"""
from __future__ import annotations

import os
import sys
import threading
import time


# The main job's phases, by the names the pipeline and characterize start them with (run_phases).
EXTRACTION = "extraction and LVS"
DELAYS = "delays, transitions, capacitances"
CONSTRAINTS = "constraint points"
COMPARED = "constraint points, compared"
CHOICES = "choices"
SURROGATE = "surrogate"
WRITING = "writing outputs"


def run_phases(spec) -> list[str]:
    """The main job's phases for spec, in order, each only when the spec has it: extraction and LVS;
    delays, transitions, capacitances; constraint points (when a flop cell asks for an arc other than
    clock_to_q, clear, preset and capacitance: those are searched); constraint points, compared (when
    there are constraint points and [search] compare is neither "none" nor the search method, the
    condition characterise_many runs the compared search on); choices; surrogate (when the spec has
    [surrogate]); writing outputs."""
    from .spec import FLOP_ARCS
    searched = set(FLOP_ARCS) - {"clock_to_q", "clear", "preset", "capacitance"}
    names = [EXTRACTION, DELAYS]
    if any(c.kind == "flop" and searched & set(c.arcs) for c in spec.cells):
        names.append(CONSTRAINTS)
        if spec.search_compare and spec.search_compare not in ("none", spec.search_method):
            names.append(COMPARED)
    names.append(CHOICES)
    if spec.surrogate:
        names.append(SURROGATE)
    names.append(WRITING)
    return names


def fmt_duration(seconds: float) -> str:
    """'45 s', '1 min 12 s', '2 h 5 min' (whole seconds, rounded)."""
    s = int(round(max(0.0, seconds)))
    if s < 60:
        return f"{s} s"
    if s < 3600:
        return f"{s // 60} min {s % 60} s"
    return f"{s // 3600} h {(s % 3600) // 60} min"


class Progress:
    """Counts done units of a phase against a total that may grow, and prints a line when the whole
    percent changes and at close.  Safe to update from several threads.

    phase: the name in brackets; total: the units known at the start (a count >= 0); stream: where
    lines go (default sys.stderr at construction); enabled: None (a terminal, or HRT_PROGRESS=1),
    True or False; clock: a function returning seconds (default the phases' clock, else
    time.monotonic), replaceable in tests.  phases: a Phases with a started phase, which this count
    then belongs to (its lines carry "(phase k of n)" and the overall ETA); per_unit: the ngspice
    transients one unit counts for in the run's work (Phases), a count >= 1."""

    def __init__(self, phase: str, total: int, stream=None, enabled=None, clock=None, phases=None,
                 per_unit: int = 1):
        if not isinstance(total, int) or total < 0:
            raise ValueError(f"total must be a count >= 0, got {total!r}")
        if not isinstance(per_unit, int) or per_unit < 1:
            raise ValueError(f"per_unit must be a count >= 1, got {per_unit!r}")
        if clock is None:
            clock = phases.clock if phases is not None else time.monotonic
        self.phase = phase
        self.total = total
        self.start_total = total
        self.grown = False                  # add_total raised the total
        self.per_unit = per_unit
        self.phases = phases
        self.done = 0
        self.stream = stream if stream is not None else sys.stderr
        if enabled is None:
            isatty = getattr(self.stream, "isatty", None)
            enabled = bool(isatty and isatty()) or os.environ.get("HRT_PROGRESS") == "1"
        self.enabled = bool(enabled)
        self.lines = 0                      # lines printed
        self.closed = False
        self._clock = clock
        self._t0 = clock()
        self._t_end = None                  # clock at close
        self._last_pct = None               # whole percent of the last update that printed
        self._lock = threading.Lock()
        self._tag = phases._attach(self) if phases is not None else None   # "phase k of n"

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False

    def _pct(self):
        return self.done * 100 // self.total if self.total > 0 else None

    def add_total(self, n: int) -> None:
        """The phase has n more units to do than it knew."""
        if not isinstance(n, int) or n < 0:
            raise ValueError(f"add_total takes a count >= 0, got {n!r}")
        with self._lock:
            self.total += n
            if n > 0:
                self.grown = True

    def update(self, n: int = 1) -> None:
        """n more units done; prints a line when the whole percent done differs from the last printed."""
        if not isinstance(n, int) or n < 0:
            raise ValueError(f"update takes a count >= 0, got {n!r}")
        with self._lock:
            self.done += n
            pct = self._pct()
            if pct == self._last_pct:
                return
            self._last_pct = pct
            self._emit(self._line())

    def line(self) -> str:
        """The progress line for the counts now (printed or not)."""
        with self._lock:
            return self._line()

    def _head(self) -> str:
        return f"[{self.phase}]" + (f" ({self._tag})" if self._tag else "")

    def elapsed(self) -> float:
        """Seconds from construction to close (to now while open)."""
        return (self._t_end if self._t_end is not None else self._clock()) - self._t0

    def _line(self) -> str:
        elapsed = self.elapsed()
        pct = self._pct()
        head = f"{self._head()} {self.done}/{self.total}" + ("+" if self.grown else "")
        if pct is not None:
            head += f" ({pct} %)"
        if self.grown:
            head += ", the total grows as the phase goes"
        head += f", {fmt_duration(elapsed)} elapsed"
        left = self.total - self.done
        if left > 0 and 10 * self.done >= self.total:      # a tenth done (total > 0, so done > 0)
            head += f", ETA {fmt_duration(elapsed * left / self.done)}"
        if self.phases is not None:
            head += self.phases.overall_eta()
        return head

    def close(self) -> None:
        """Print the final line (once): done, or where the phase stopped."""
        with self._lock:
            if self.closed:
                return
            self.closed = True
            self._t_end = self._clock()
            elapsed = fmt_duration(self._t_end - self._t0)
            pct = self._pct()
            counts = f"{self.done}/{self.total}" + (f" ({pct} %)" if pct is not None else "")
            grew = f" (the total grew from {self.start_total})" if self.grown else ""
            if self.done >= self.total:
                self._emit(f"{self._head()} {counts} done in {elapsed}{grew}")
            else:
                self._emit(f"{self._head()} {counts} stopped after {elapsed}{grew}")

    def _emit(self, text: str) -> None:
        if not self.enabled:
            return
        print(text, file=self.stream, flush=True)
        self.lines += 1


class Phases:
    """The run's phases, numbered "k of n" from a list made before the run starts (run_phases), and the
    run's work, counted for an overall ETA.

        phases = Phases(run_phases(spec))
        phases.start(EXTRACTION)                # [run] phase 1 of 6: extraction and LVS
        ...
        phases.expect(CONSTRAINTS, 1340, 26)    # a phase not yet started: 1340 points of 26 transients
        phases.start(DELAYS)                    # [run] phase 2 of 6: delays, transitions, capacitances
        p = Progress("delays", 899, phases=phases)

    start(name) prints its line to stream (default sys.stdout at the time of printing) whether or not
    progress lines are enabled, as the job's other [run] lines are; a name not in the list is refused
    (ValueError).  A Progress made with phases= while a phase runs belongs to that phase.

    The run's work is a count of ngspice transients: each Progress counts units of per_unit transients
    (a delay run is one; a constraint point is counted at the estimate its caller states), so a phase's
    work is the sum over its Progress objects of total x per_unit (done x per_unit once one is closed
    short of its total), and a phase not yet started counts what expect() gave it.  Phases with neither
    (extraction, choices, surrogate, writing outputs: nothing in them counts its runs) are not in the
    work, so the overall ETA runs to the end of the last phase that has work, and the line names it:

        ..., overall ETA 40 min to the end of phase 4 of 6

    done is the sum of done x per_unit; the time is the sum of the Progress objects' elapsed times (to
    their close); the overall ETA is time x (work - done) / done, printed only when 10 x done >= work,
    so never from less than a tenth of the work, and not once done reaches the work."""

    def __init__(self, names, stream=None, clock=time.monotonic):
        names = list(names)
        if not names or not all(isinstance(n, str) and n for n in names) or len(set(names)) != len(names):
            raise ValueError(f"phases must be distinct non-empty names, got {names!r}")
        self.names = names
        self.stream = stream
        self.clock = clock
        self.current = None                 # the phase last started
        self._expected: dict[str, int] = {}
        self._counts: dict[str, list] = {}  # phase -> its Progress objects

    def number(self, name: str) -> int:
        """k of "phase k of n" (1-based); ValueError for a name not in the list."""
        if name not in self.names:
            raise ValueError(f"{name!r} is not one of this run's phases ({'; '.join(self.names)})")
        return self.names.index(name) + 1

    def tag(self, name: str) -> str:
        return f"phase {self.number(name)} of {len(self.names)}"

    def start(self, name: str) -> None:
        """Print "[run] phase k of n: name"; the Progress objects made from now on belong to it."""
        tag = self.tag(name)
        self.current = name
        print(f"[run] {tag}: {name}", file=self.stream if self.stream is not None else sys.stdout, flush=True)

    def expect(self, name: str, units: int, per_unit: int = 1) -> None:
        """The work of a phase not yet started: units of per_unit transients each (counts)."""
        self.number(name)
        if not isinstance(units, int) or units < 0 or not isinstance(per_unit, int) or per_unit < 1:
            raise ValueError(f"expect takes counts (units >= 0, per_unit >= 1), got {units!r}, {per_unit!r}")
        self._expected[name] = units * per_unit

    def _attach(self, p) -> str:
        if self.current is None:
            raise ValueError("a Progress with phases needs a started phase (Phases.start)")
        self._counts.setdefault(self.current, []).append(p)
        return self.tag(self.current)

    def work(self) -> tuple[int, int, float, str | None]:
        """(done, work, seconds, last): the run's work done and in all (transients, as the class says),
        the seconds its Progress objects have run, and the last phase that has work (None: none has)."""
        done = work = 0
        seconds = 0.0
        last = None
        for name in self.names:
            ps = self._counts.get(name)
            if ps:
                w = sum((p.done if p.closed else max(p.total, p.done)) * p.per_unit for p in ps)
                done += sum(p.done * p.per_unit for p in ps)
                seconds += sum(p.elapsed() for p in ps)
            else:
                w = self._expected.get(name, 0)
            if w > 0:
                last = name
            work += w
        return done, work, seconds, last

    def overall_eta(self) -> str:
        """", overall ETA D to the end of phase k of n" once a tenth of the work is done, else ""."""
        done, work, seconds, last = self.work()
        if done <= 0 or done >= work or 10 * done < work:
            return ""
        return f", overall ETA {fmt_duration(seconds * (work - done) / done)} to the end of {self.tag(last)}"
