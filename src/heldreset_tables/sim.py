"""Running ngspice: deck templates, batches of transients in one process, a result cache.

A *circuit* is a deck template rendered with its static values (models, netlist, supply,
temperature).  A *run* is one transient of a circuit: a set of `alter` lines (PWL sources,
load) and a stop time.  Simulator.run() groups runs by circuit, renders one deck per chunk with
a `.control` list of `alter`/`tran`/`write`/`destroy all` (models load once per deck), runs
ngspice in batch mode with one thread in its own run folder, reads each raw file with the
project's reader and checks that each transient reached its stop time.

What ngspice 45 does when one `tran` of such a list fails (measured on this machine with
`ngspice -b -o LOG deck`, a deck whose behavioural source has no solution once an input rises):

- it prints "doAnalyses: TRAN:  Timestep too small; time = ..., timestep = 2.5e-24: trouble with
  node ..." (or "Transient op failed" when the operating point fails) and "tran simulation(s)
  aborted", then goes on with the next line of the list: the failed run's `write` writes the
  partial plot (no file at all when the operating point failed), and the runs after it give the
  same waveforms, bit for bit, as in a process of their own;
- the exit code is 1 when the *last* transient of the list failed ("no simulations run!") and 0
  otherwise, so it says nothing about the runs before the last;
- a partial raw file can look whole: a dfrtp_1 run of the kit that aborted at its stop time left
  a raw file 3e-22 s short of it, inside the reader's tolerance;
- with `-o LOG` ngspice writes its standard output and its error messages into one file in the
  order they happened; a deck-level error (missing include, unknown subcircuit) stops it before
  the `.control` list starts.

So each run of a chunk is framed in the list by `echo` markers, and a run's outcome is read from
its own stretch of the log and its raw file: a run failed when ngspice reported an aborted
transient or an error inside its stretch, when its raw file is missing or stops before its stop
time, or when ngspice stopped inside it (a begin marker and no end marker).  Runs after the point
where ngspice stopped are run again in a new process; that is not an attempt of theirs.

Starts: an ngspice process (a kept session, or a batch process) that cannot be started or ends
before its load marker (session) or the first run's begin marker (batch) has not started; its runs
are placed again on a new process, which is not an attempt of theirs either.  A run whose processes
failed to start START_ATTEMPTS times (3; a count per run within one Simulator.run call) comes back as
a RunFailure whose message says so and quotes the tail of ngspice's output of the last start; the
other circuits' runs go on, and Simulator.run returns normally.  A file named by the deck's own
`.include` or `.lib FILE SECTION` lines that does not exist is an error of the deck that no start can
mend: it raises SimError before ngspice is started.

Retries: a failed run is run again up to `retries` times (a count), by cause.  (a) ngspice ended
inside the run (a begin marker and no end marker, or the session's process ended): a crash is not
the deck's answer, so the same deck is run again, with the same tmax, and gives the same value as a
run that never crashed.  (b) ngspice reported that the transient failed (an aborted transient,
"Timestep too small", an error line, a raw file missing or short of the stop time): that is the
deck's answer and the same deck would give it again, so the retry uses the largest internal step
tmax / retry_tmax_factor**d, d being the reported failures of the run so far (4 by default: 2 ps,
0.5 ps, 0.125 ps), all else unchanged.  A run whose waveforms came from a smaller tmax than its own
(run here or read from the cache under the smaller tmax's key) is listed in Simulator.changed_step
with both tmaxes, the attempts and the first line of each failure, once per run key, so that a
report can name the points taken at other settings.  A run that fails every attempt comes back as a
RunFailure in its slot, carrying ngspice's own error lines; Simulator.run never raises for one
run's failure.

The cache keeps the waveforms of each run under a hash of the deck rendered for that single
run plus the content of every file the deck includes; a changed deck, netlist or model path
misses; an entry that does not read back whole is an error, never a hit.  Failures are never
cached.  A retry after a crash runs the run's own deck and is cached under its own key.  A retry
after a reported failure gives a different deck's answer (another largest step gives other time
points and slightly other values), so it is cached under the key of the deck that was run, the one
with the smaller tmax, never under the original run's key: the original run is tried again in a
later call, and its retry is then found in the cache.
"""
from __future__ import annotations

import hashlib
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import weakref
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import procs
from .cache import Cache, CacheError, _digest  # noqa: F401  (re-exported: sim.Cache, sim.CacheError)
from .rawfile import RawError, read_tran

TEMPLATES = Path(__file__).resolve().parent.parent.parent / "templates"


class SimError(RuntimeError):
    pass


class RunFailedError(KeyError):
    """Raised when a waveform is read from a RunFailure (a caller that did not check for one)."""

    def __str__(self):
        return str(self.args[0]) if self.args else "run failed"


@dataclass
class RunFailure:
    """What Simulator.run returns in the slot of a run that failed every attempt.

    message: ngspice's own error lines of the last attempt (e.g. "doAnalyses: TRAN:  Timestep too
    small; time = ..., timestep = 2.5e-24: trouble with node ..."), then the reader's complaint
    about the raw file if it had one; or, for a run whose processes did not start START_ATTEMPTS
    times, "ngspice could not start after N attempts; the last start: " and the tail of ngspice's output;
    tag: the run's tag; attempts: transients tried (1 + retries; fewer, down to 0, when the processes
    stopped starting); tmax: the largest internal step of each transient tried; messages: the message of
    each attempt (then the start failure's, if that ended it); key: the cache key of the run as asked
    (failures are never cached)."""
    tag: object
    message: str
    attempts: int
    tmax: tuple = ()
    messages: tuple = ()
    key: str = ""

    def __getitem__(self, name):
        raise RunFailedError(f"run {self.tag} has no waveform {name!r}: ngspice failed after "
                             f"{self.attempts} attempt(s): {self.message}")

    def __str__(self):
        return f"run {self.tag} failed after {self.attempts} attempt(s): {self.message}"


class Waveforms(dict):
    """The waveforms of one run: {vector name: array}.  attempt: 1 for the run as asked, k + 1 for
    its k-th retry; tmax: the largest internal step of the deck that gave them; key: the cache key
    they are stored under; cached: read from the cache in this call."""

    def __init__(self, data, attempt=1, tmax=None, key="", cached=False):
        super().__init__(data)
        self.attempt = attempt
        self.tmax = tmax
        self.key = key
        self.cached = cached


def cores() -> int:
    """The cores this process may run on (its CPU affinity), not the machine's count."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


def fmt(x: float) -> str:
    """A number for a deck: 12 significant digits at least."""
    return f"{x:.15g}"


def on_print_grid(t: float, step: float) -> float:
    """t rounded up to a whole number of print steps.  The experiments end their runs there: ngspice 45
    was seen to abort a transient at stop times off the print grid (6.69166666666667 ns with a 1 ps step;
    6.692 ns ran through), and a stop time on the grid costs at most one print step more."""
    return math.ceil(t / step - 1e-6) * step


def pwl(points) -> str:
    """PWL vector for `alter @v[pwl] = [ ... ]`."""
    return " ".join(f"{fmt(t)} {fmt(v)}" for t, v in points)


@dataclass(frozen=True)
class Circuit:
    template: str                      # file name under templates/
    values: tuple                      # sorted (key, value) pairs substituted into the template
    includes: tuple                    # files whose content is part of the cache key (netlists, models)
    alterable: tuple = ()              # every element a run must set (an `alter` persists in the process)

    def render(self, control: str, override: dict | None = None) -> str:
        text = (TEMPLATES / self.template).read_text()
        vals = dict(self.values)
        vals.update(override or {})
        vals["control"] = control
        try:
            return text.format(**vals)
        except KeyError as e:
            raise SimError(f"template {self.template}: no value for {e}") from None


@dataclass
class Run:
    circuit: Circuit
    alters: tuple                      # lines like "alter @vclk[pwl] = [ ... ]"
    tstop: float
    save: tuple                        # vectors to keep, e.g. ("v(q)", "v(clk)")
    tstep: float = 1e-12
    tmax: float = 2e-12
    tag: object = None                 # caller's label, returned untouched
    key: str = field(default="", init=False)

    def breakpoints(self) -> dict:
        """{source: tuple of PWL breakpoint times}, parsed from this run's `alter @src[pwl] = [ t v ... ]`
        lines (the last alter of a source wins, as in ngspice).  Lines that are not PWL alters (a load)
        have no breakpoints.  A PWL alter that does not parse is an error."""
        out = {}
        for a in self.alters:
            m = _ALTER_PWL.match(a)
            if m is None:
                if re.match(r"\s*alter\s+@\S+\[pwl\]", a, re.I):
                    raise SimError(f"run {self.tag}: cannot parse PWL alter {a!r}")
                continue
            nums = m.group(2).split()
            try:
                vals = [float(v) for v in nums]
            except ValueError:
                raise SimError(f"run {self.tag}: PWL alter {a!r} holds a value that is not a plain number") from None
            if not vals or len(vals) % 2:
                raise SimError(f"run {self.tag}: PWL alter {a!r} does not hold time-value pairs")
            out[m.group(1).lower()] = tuple(vals[0::2])
        return out

    def coincident_breakpoints(self, gap: float) -> list:
        """Pairs of breakpoints of two different sources closer than gap (s), as
        (source_a, t_a, source_b, t_b).  Breakpoints at t <= 0 (every source starts there) and at or
        after the stop time (never reached) are left out."""
        bps = {k: [t for t in v if 0.0 < t < self.tstop] for k, v in self.breakpoints().items()}
        names = sorted(bps)
        out = []
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                for ta in bps[a]:
                    for tb in bps[b]:
                        if abs(ta - tb) < gap:
                            out.append((a, ta, b, tb))
        return out

    def control(self, raw_name: str) -> str:
        # Runs share an ngspice process, and an `alter` stays in force for the runs after it: each run
        # sets every alterable element itself, so that no result depends on the run before it.
        set_ = {a.split()[1].split("=")[0].strip() for a in self.alters if a.startswith("alter ")}
        missing = [e for e in self.circuit.alterable if e not in set_]
        if missing:
            raise SimError(f"run {self.tag}: does not set {', '.join(missing)} of {self.circuit.template}")
        lines = list(self.alters)
        lines.append(f"tran {fmt(self.tstep)} {fmt(self.tstop)} 0 {fmt(self.tmax)}")
        lines.append(f"write {raw_name} {' '.join(self.save)}")
        lines.append("destroy all")
        return "\n".join(lines)


_ALTER_PWL = re.compile(r"^\s*alter\s+@(\S+?)\[pwl\]\s*=\s*\[(.*)\]\s*$", re.I)


_file_hash_lock = threading.Lock()
_file_hashes: dict = {}


def file_hash(path) -> str:
    p = Path(path)
    st = p.stat()
    k = (str(p), st.st_mtime_ns, st.st_size)
    with _file_hash_lock:
        if k not in _file_hashes:
            _file_hashes[k] = hashlib.sha256(p.read_bytes()).hexdigest()
        return _file_hashes[k]


def run_key(run: Run) -> str:
    """Hash of the deck rendered for this one run, with the netlist named by its content (so that
    the same netlist in another run folder hits), and of the path and content of every other file
    the deck includes (the models)."""
    h = hashlib.sha256()
    vals = dict(run.circuit.values)
    net = vals.get("netlist")
    override = {"netlist": "sha256:" + file_hash(net)} if net else {}
    h.update(run.circuit.render(run.control("run.raw"), override).encode())
    for inc in run.circuit.includes:
        if inc == net:
            continue
        h.update(str(inc).encode())
        h.update(file_hash(inc).encode())
    return h.hexdigest()


def _spiceinit(models: Path) -> str:
    return "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


MARK = "@@hrt"                          # run markers echoed into the log around each run of a chunk
# A line in a run's stretch of the log that says its transient failed.  "simulation(s) aborted" follows
# every failed analysis; the others name the cause or a failed write.
_FAILED_LINE = re.compile(r"simulation\(s\) aborted|timestep too small|iteration limit|singular matrix|"
                          r"\berror\b|interrupted|fatal", re.I)
# Lines worth quoting in a failure's message (the failure lines and their neighbours' causes).
_QUOTE_LINE = re.compile(r"too small|abort|error|fail|singular|trouble|converge|iteration limit|interrupted|"
                         r"fatal|warning", re.I)

# Rows of ngspice's node tables ("Initial Transient Solution", "Last Node Voltages"): a node name and
# numbers.  Left out of the checks above, so that a node's name cannot read as an error.
_TABLE_ROW = re.compile(r"^\s*\S+(\s+[-+0-9.eE]+\s*\*?){1,2}\s*$")


@dataclass
class _Failed:
    message: str
    crash: bool = False                 # ngspice ended inside the run (retried with the same deck)


@dataclass
class _NotStarted:
    """The outcome of every run given to a process that did not start (see the module docstring)."""
    message: str


_INCLUDE = re.compile(r"""^\s*\.(include|inc|lib)\s+("[^"]*"|'[^']*'|[^\s"']+)(\s+\S+)?\s*$""", re.I)


def _check_includes(text: str, folder: Path, what: str) -> None:
    """Raise SimError when a file named by the deck's own `.include`, `.inc` or `.lib FILE SECTION`
    lines is not a file (a relative name is taken from the run folder, where ngspice runs).  A `.lib NAME`
    line alone opens a section and names no file."""
    for line in text.splitlines():
        m = _INCLUDE.match(line)
        if m is None or (m.group(1).lower() == "lib" and not m.group(3)):
            continue
        p = Path(m.group(2).strip("\"'"))
        if not (p if p.is_absolute() else folder / p).is_file():
            raise SimError(f"{what}: {line.strip()!r} names {p}, which is not a file: an error of the deck, "
                           f"found before the first run of the deck (ngspice not started)")


def _sections(log_lines: list[str], n: int):
    """Per run of a chunk: (began, ended, lines between its markers)."""
    out = [[False, False, []] for _ in range(n)]
    cur = None
    for line in log_lines:
        parts = line.split()
        if len(parts) == 3 and parts[0] == MARK and parts[2].isdigit() and int(parts[2]) < n:
            k = int(parts[2])
            if parts[1] == "begin":
                out[k][0] = True
                cur = k
                continue
            if parts[1] == "end":
                out[k][1] = True
                cur = None
                continue
        if cur is not None:
            out[cur][2].append(line)
    return out


def _outcome(r: Run, began: bool, ended: bool, lines: list, raw: Path, rc):
    """One run's outcome from its stretch of ngspice's output and its raw file: Waveforms, _Failed (this
    attempt failed) or None (not reached)."""
    if not began:
        return None
    lines = [ln for ln in lines if not _TABLE_ROW.match(ln)]
    quoted = [ln.strip() for ln in lines if _QUOTE_LINE.search(ln)]
    if not ended:
        msg = [f"ngspice stopped during this run (exit code {rc})"] + quoted
        if not quoted:
            msg += [ln.strip() for ln in lines[-5:] if ln.strip()]
        return _Failed("\n".join(msg), crash=True)
    failed = any(_FAILED_LINE.search(ln) for ln in lines)
    try:
        plot = read_tran(raw, r.tstop)
    except RawError as e:
        reader = str(e)                     # "<path>: ..."; the path is a chunk's scratch name
        raw_path = str(raw) + ": "
        if reader.startswith(raw_path):
            reader = reader[len(raw_path):]
        if not quoted:
            quoted = ["(ngspice printed no error for this run)"]
        return _Failed("\n".join(quoted + [f"raw file: {reader}"]))
    if failed:
        return _Failed("\n".join(quoted))
    d = {"time": plot.time.astype(np.float64)}
    for name in r.save:
        try:
            d[name] = np.real(plot[name]).astype(np.float64)
        except KeyError as e:               # a vector the run saves is not in its raw file: its point fails
            return _Failed("\n".join(quoted + [f"raw file: {e.args[0]}"]))
    return Waveforms(d, tmax=r.tmax)


def _run_chunk(runs: list[Run], folder: Path, ngspice: str) -> tuple[list, int]:
    """One ngspice process for a list of runs of one circuit.  Returns (outcomes, exit code): per run
    a Waveforms, a _Failed (this attempt failed) or None (not reached: ngspice stopped in an earlier
    run of the list); a _NotStarted for every run when ngspice could not be started or ended before the
    first run's begin marker (exit code None when it could not be started).  Raises SimError when a file
    the deck includes is missing."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("r*.raw"):
        old.unlink()
    (folder / ".spiceinit").write_text(_spiceinit(None))
    circuit = runs[0].circuit
    control = ["set num_threads=1"]
    for i, r in enumerate(runs):
        control.append(f"echo {MARK} begin {i}")
        control.append(r.control(f"r{i}.raw"))
        control.append(f"echo {MARK} end {i}")
    deck = folder / "deck.sp"
    text = circuit.render("\n".join(control))
    _check_includes(text, folder, circuit.template)
    deck.write_text(text)
    log = folder / "ngspice.log"
    if log.exists():
        log.unlink()
    try:
        with open(folder / "ngspice.out", "w") as fh:
            proc = procs.run([ngspice, "-b", "-o", log.name, deck.name], folder, stdout=fh,
                             stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except OSError as e:
        return [_NotStarted(f"ngspice {ngspice!r} could not be started in {folder}: {e}")] * len(runs), None
    text = log.read_text(errors="replace") if log.exists() else ""
    sec = _sections(text.splitlines(), len(runs))
    if not sec[0][0]:
        tail = (text + (folder / "ngspice.out").read_text(errors="replace"))[-2000:]
        return [_NotStarted(f"ngspice exited {proc.returncode} in {folder} before the first run of the deck:\n"
                            f"{tail.strip() or '(no output)'}")] * len(runs), proc.returncode
    out = []
    for i, r in enumerate(runs):
        began, ended, lines = sec[i]
        out.append(_outcome(r, began, ended, lines, folder / f"r{i}.raw", proc.returncode))
    return out, proc.returncode


_SESSION_IDS = itertools.count()
_PROMPT = re.compile(r"^\s*ngspice \d+ -> ")


class Session:
    """One ngspice process kept for one circuit in one run folder: `ngspice -p` (pipe mode) reads its
    commands from a pipe; the deck is sourced once (the models load once) and every run then sends its
    own `alter`, `tran`, `write`, `destroy all` lines framed by echo markers, as in a batch deck's
    `.control` list.  A run's output is the stretch between its markers; ngspice echoes each command
    after its prompt ("ngspice 35 -> alter ..."), and those echo lines are dropped before the stretch is
    read.  Measured here (ngspice 45, dfrtp_1): the deck with the kit's models loads in 5.7 s; a
    deck error (a missing include) makes ngspice exit before the load marker; end of input ends it.
    A session that could not be started, or whose process ended before the load marker, has not
    started (start_error holds why): run_list gives a _NotStarted for each of its runs, and it is dead.

    The process is started by procs.spawn (its own process group, killed by the kernel when the
    thread that spawned it ends): Simulator spawns sessions from the thread that calls run(), and
    reads and writes them from worker threads.  load_seconds: from the start to the load marker;
    busy_seconds: the sum over runs of the time from sending a run to its end marker."""

    def __init__(self, circuit: Circuit, folder: Path, ngspice: str):
        self.circuit = circuit
        self.folder = folder
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(_spiceinit(None))
        self.deck = folder / f"deck{os.getpid()}-{id(self):x}.sp"
        text = circuit.render("")
        _check_includes(text, folder, circuit.template)
        self.deck.write_text(text)
        self.t0 = time.time()
        self.start_error = None
        try:
            self.proc = procs.spawn([ngspice, "-p"], folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                    stderr=subprocess.STDOUT, text=True, bufsize=1, errors="replace")
        except OSError as e:
            self.proc = None
            self.start_error = f"ngspice {ngspice!r} could not be started in {folder}: {e}"
        self.n = 0
        self.sid = next(_SESSION_IDS)
        self.last_used = 0
        self.loaded = False
        self.dead = False
        self.load_seconds = 0.0
        self.busy_seconds = 0.0
        self.cpu_load = 0.0                 # CPU seconds of the process when the models had loaded
        self.cpu_total = 0.0                # ... after its last run
        self.runs = 0
        if self.proc is None:
            self.dead = True
        else:
            self._send(f"set num_threads=1\nsource {self.deck.name}\necho {MARK} loaded")

    def _send(self, text: str) -> bool:
        try:
            self.proc.stdin.write(text + "\n")
            self.proc.stdin.flush()
            return True
        except (BrokenPipeError, OSError, ValueError):
            self.dead = True
            return False

    def _read_until(self, marker: str):
        """Lines up to the marker line (not included) and whether it came (False: ngspice ended)."""
        lines = []
        for line in self.proc.stdout:
            if line.strip() == marker:
                return lines, True
            if not _PROMPT.match(line):
                lines.append(line.rstrip("\n"))
        self.dead = True
        return lines, False

    def wait_loaded(self):
        """None once the load marker has come; else why the session did not start (start_error)."""
        if self.loaded or self.start_error:
            return self.start_error
        lines, ok = self._read_until(f"{MARK} loaded")
        if not ok:
            rc = self.proc.wait()
            tail = "\n".join(lines)[-2000:].strip() or "(no output)"
            self.start_error = f"ngspice exited {rc} in {self.folder} before it had loaded the deck:\n{tail}"
            return self.start_error
        self.loaded = True
        self.load_seconds = time.time() - self.t0
        self.cpu_load = _cpu_seconds(self.proc.pid)
        self.cpu_total = self.cpu_load

    def run_list(self, runs: list, on_result=None) -> list:
        """Waveforms, _Failed or None (not reached: ngspice ended in an earlier run of the list) per run;
        a _NotStarted for each run when the session did not start."""
        if self.wait_loaded():
            return [_NotStarted(self.start_error)] * len(runs)
        out = []
        for r in runs:
            if self.dead:
                out.append(None)
                continue
            k = self.n
            self.n += 1
            raw = self.folder / f"s{self.sid}r{k}.raw"
            t = time.time()
            ok = self._send(r.control(raw.name) + f"\necho {MARK} end {k}")
            lines, ended = self._read_until(f"{MARK} end {k}") if ok else ([], False)
            self.busy_seconds += time.time() - t
            self.runs += 1
            rc = None
            if not ended:
                rc = self.proc.wait()
            out.append(_outcome(r, True, ended, lines, raw, rc))
            raw.unlink(missing_ok=True)
            if on_result is not None:
                on_result(1)
        if not self.dead:
            self.cpu_total = _cpu_seconds(self.proc.pid) or self.cpu_total
        return out

    def close(self):
        """End the process: `quit` and end of input, then SIGKILL to its group if it has not ended after
        QUIT_POLLS polls."""
        if self.proc is None:
            self.dead = True
            self.deck.unlink(missing_ok=True)
            return
        if self.proc.poll() is None:
            self._send("quit")
            try:
                self.proc.stdin.close()
            except OSError:
                pass
            for _ in range(QUIT_POLLS):
                if self.proc.poll() is not None:
                    break
                time.sleep(0.01)
            else:
                procs._kill_group(self.proc)
                self.proc.wait()
        procs.unregister(self.proc)
        self.dead = True
        self.deck.unlink(missing_ok=True)


QUIT_POLLS = 300            # polls of 10 ms for a session to end after quit, before it is killed
# Placing runs on sessions weighs each run by the device lines of its deck and netlist (M, X, R, C: 148 for
# dfrtp_1's extracted netlist, 19 for inv_1's) times its simulated nanoseconds, and a model load by
# LOAD_WEIGHT of those units.  Measured on this machine (ngspice 45, one thread, run
# tt_025C_1v80-20261217T173829Z-ff01a688): a load of the kit's models takes 5.7 s; dfrtp_1 runs took 0.86 s
# on average and inv_1 runs 0.05 s, both about 0.0008 s per unit, so a load weighs about 7000 units.  The
# weights only place runs; a wrong weight costs time, never a value.
LOAD_WEIGHT = 7000.0
# A session is opened for a circuit only while this call's runs of it come to at least this many loads'
# weight per session: the load is then at most a third of a new session's first batch, and sessions
# are kept for the later rounds (the constraint searches), which carry them much further.
MIN_LOADS_CARRIED = 2
MAX_SESSIONS = 3            # sessions a worker keeps (the least recently used one is ended first)
START_ATTEMPTS = 3          # failed starts of its processes after which a run is a RunFailure (a count)


_device_counts: dict = {}
_CLK_TCK = os.sysconf("SC_CLK_TCK")


def _cpu_seconds(pid: int) -> float:
    """User and system CPU seconds of a live process (Linux /proc), 0.0 when it cannot be read."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
        f = stat[stat.rindex(")") + 2:].split()
        return (int(f[11]) + int(f[12])) / _CLK_TCK
    except (OSError, ValueError, IndexError):
        return 0.0


def _devices(circuit: Circuit) -> int:
    """Device lines (M, X, R, C) of the circuit's netlist and template, at least 1: the size a run's cost
    grows with."""
    k = circuit
    if k not in _device_counts:
        n = 0
        net = dict(circuit.values).get("netlist")
        texts = [(TEMPLATES / circuit.template).read_text() if (TEMPLATES / circuit.template).is_file() else ""]
        if net and Path(net).is_file():
            texts.append(Path(net).read_text(errors="replace"))
        for t in texts:
            n += sum(1 for ln in t.splitlines() if ln[:1].lower() in ("m", "x", "r", "c"))
        _device_counts[k] = max(1, n)
    return _device_counts[k]


def _ran(o) -> bool:
    """An outcome of a transient ngspice ran (not a run it never reached, nor one whose process did
    not start)."""
    return o is not None and not isinstance(o, _NotStarted)


def _close_sessions(slots):
    for slot in slots:
        for sess in list(slot.values()):
            sess.close()
        slot.clear()


class Simulator:
    """Runs batches of transients over a pool of workers, one run folder and one thread each.

    retries: how many times a failed run is run again (a count): with the same deck after a crash, with
    the largest internal step tmax / retry_tmax_factor**d after the d-th reported failure (module
    docstring).  Counters: transients (transients ngspice ran, retries and re-runs after a stopped
    process included, cache hits not), processes (started, failed starts included), retries (retry
    attempts made), failures (runs returned as RunFailure).  changed_step: per run key, once, the runs
    whose returned waveforms came from a smaller tmax than their own, as {"tag", "tmax_asked_s",
    "tmax_used_s", "attempts", "messages" (first line of each failure)}."""

    def __init__(self, workdir, cache_dir, workers: int = 0, ngspice: str = "ngspice", chunk: int = 24,
                 progress=True, retries: int = 2, retry_tmax_factor: float = 4.0, backend: str = "local",
                 scheduler: str | None = None, sessions: bool = True):
        if shutil.which(ngspice) is None:
            raise SimError(f"ngspice: {ngspice!r} not found on PATH")
        if not isinstance(retries, int) or retries < 0:
            raise SimError(f"retries must be a count >= 0, got {retries!r}")
        if not retry_tmax_factor > 1:
            raise SimError(f"retry_tmax_factor must be > 1, got {retry_tmax_factor!r}")
        if backend not in ("local", "dask"):
            raise SimError(f"backend must be local or dask, got {backend!r}")
        if backend == "dask" and not scheduler:
            raise SimError("backend dask needs the scheduler's address")
        self.backend = backend
        self.scheduler = scheduler
        self.workdir = Path(workdir)
        self.cache = Cache(cache_dir)
        self.workers = workers or cores()
        self.ngspice = ngspice
        self.chunk = chunk
        self.progress = progress
        self.retries_allowed = retries
        self.retry_tmax_factor = retry_tmax_factor
        self.transients = 0
        self.processes = 0
        self.retries = 0
        self.failures = 0
        self.changed_step: list = []
        self._changed_keys: set = set()
        self.sessions = sessions
        self.on_result = None               # called with 1 for every transient ngspice finished (progress)
        self._slots = [dict() for _ in range(self.workers)]
        self._all_sessions: list = []
        self._use = 0
        self._finalizer = weakref.finalize(self, _close_sessions, self._slots)

    def attempt_run(self, run: Run, d: int) -> Run:
        """The run as an attempt after d reported failures makes it: d = 0 is the run itself; d >= 1
        divides its tmax by retry_tmax_factor**d."""
        if d == 0:
            return run
        r = replace(run, tmax=run.tmax / self.retry_tmax_factor ** d)
        r.key = run_key(r)
        return r

    def run(self, runs: list[Run], label: str = "batch") -> list:
        """Waveforms (a dict) or RunFailure per run, in the order of runs."""
        t0 = time.time()
        retries0 = self.retries
        results: list = [None] * len(runs)
        # per run index: failure messages and tmax of its attempts, reported failures so far (the step
        # divisions of its next attempt), failed starts of its processes
        st = {"messages": {}, "tmaxes": {}, "step": {}, "starts": {}}
        pending = []                        # (index, attempt)
        for i, r in enumerate(runs):
            r.key = run_key(r)
            hit = self.cache.get(r.key, what=r.tag)
            if hit is not None:
                results[i] = Waveforms(hit, 1, r.tmax, r.key, cached=True)
            else:
                pending.append((i, 0))
        n_cached = len(runs) - len(pending)
        if n_cached:
            self._on_result(n_cached)
        n_proc = n_tran = 0
        # Each process either settles at least its first run or fails to start (a failed start of each of
        # its runs), so the rounds are bounded:
        limit = len(runs) * (self.retries_allowed + 1 + START_ATTEMPTS) + 1
        rounds = 0
        while pending:
            rounds += 1
            if rounds > limit:
                raise SimError(f"{label}: runs still pending after {limit} rounds of processes")
            jobs = []                       # (index, attempt, run as attempted)
            # fresh runs before retries in each list, so that a retry that stops ngspice again does
            # not hold back the runs after it
            for i, k in sorted(pending, key=lambda p: (p[1], p[0])):
                ar = self.attempt_run(runs[i], st["step"].get(i, 0))
                if ar is not runs[i]:
                    hit = self.cache.get(ar.key, what=ar.tag)
                    if hit is not None:
                        results[i] = Waveforms(hit, k + 1, ar.tmax, ar.key, cached=True)
                        self._note_changed_step(runs[i], results[i], st["messages"].get(i, []))
                        continue
                jobs.append((i, k, ar))
            groups: dict = {}
            for j in jobs:
                groups.setdefault(j[2].circuit, []).append(j)
            chunks, outs, started = self._execute(groups) if jobs else ([], [], 0)
            n_proc += started
            n_tran += sum(1 for out, _ in outs for o in out if _ran(o))
            pending = []
            self._settle(chunks, outs, results, st, pending, runs, label)
        self.transients += n_tran
        self.processes += n_proc
        if self.progress:
            n_fail = sum(isinstance(x, RunFailure) for x in results)
            n_retry = self.retries - retries0
            print(f"[sim] {label}: {len(runs)} transients, {n_cached} cached, {n_proc} ngspice processes started, "
                  f"{n_retry} retries, {n_fail} failed, {time.time() - t0:.1f} s", file=sys.stderr, flush=True)
        return results

    def _execute(self, groups: dict):
        """Run one round's attempts ({circuit: [(index, attempt, run)]}): on kept sessions (local), or one
        ngspice process per chunk of at most `chunk` runs of one circuit (Dask, or sessions=False).
        Returns (chunks, outcomes per chunk as _run_chunk gives them, ngspice processes started)."""
        if self.backend == "local" and self.sessions:
            return self._run_sessions(groups)
        n = sum(len(g) for g in groups.values())
        per = max(1, min(self.chunk, -(-n // self.workers)))
        chunks = [g[a:a + per] for g in groups.values() for a in range(0, len(g), per)]
        if self.backend == "dask":
            from .dask_backend import run_chunks
            outs = run_chunks([[j[2] for j in c] for c in chunks], self.workdir, self.ngspice, self.scheduler)
        else:
            free = list(range(self.workers))
            lock = threading.Lock()

            def work(chunk):
                with lock:
                    slot = free.pop()
                try:
                    return _run_chunk([j[2] for j in chunk], self.workdir / f"w{slot}", self.ngspice)
                finally:
                    with lock:
                        free.append(slot)

            with ThreadPoolExecutor(max_workers=self.workers) as ex:
                outs = [f.result() for f in [ex.submit(work, c) for c in chunks]]
        for out, _ in outs:
            self._on_result(sum(1 for o in out if _ran(o)))
        return chunks, outs, len(chunks)

    def _settle(self, chunks, outs, results, st, pending, runs, label):
        """Put each finished attempt in its place: waveforms cached and returned, a failed attempt
        retried (the same deck after a crash, a smaller tmax after a reported failure) or, after the last,
        returned as a RunFailure; a run not reached goes back to pending, and so does a run whose process
        did not start, until START_ATTEMPTS of its starts failed."""
        messages, tmaxes, step, starts = st["messages"], st["tmaxes"], st["step"], st["starts"]
        for chunk, (out, _rc) in zip(chunks, outs):
            for (i, k, ar), o in zip(chunk, out):
                if o is None:                       # ngspice stopped before it: not an attempt
                    pending.append((i, k))
                    continue
                if isinstance(o, _NotStarted):      # its process did not start: not an attempt
                    starts[i] = starts.get(i, 0) + 1
                    if starts[i] < START_ATTEMPTS:
                        pending.append((i, k))
                        continue
                    msg = f"ngspice could not start after {START_ATTEMPTS} attempts; the last start: {o.message}"
                    self._fail(runs[i], msg, k, tmaxes.get(i, []), messages.get(i, []) + [msg], results, i, label)
                    continue
                if isinstance(o, Waveforms):
                    o.attempt, o.key = k + 1, ar.key
                    self.cache.put(ar.key, o, what=runs[i].tag)
                    results[i] = o
                    self._note_changed_step(runs[i], o, messages.get(i, []))
                    continue
                messages.setdefault(i, []).append(o.message)
                tmaxes.setdefault(i, []).append(ar.tmax)
                if k < self.retries_allowed:
                    self.retries += 1
                    if not o.crash:                 # the deck's own answer: a smaller step next
                        step[i] = step.get(i, 0) + 1
                    pending.append((i, k + 1))
                else:
                    self._fail(runs[i], o.message, k + 1, tmaxes[i], messages[i], results, i, label)

    def _fail(self, run, message, attempts, tmaxes, messages, results, i, label):
        results[i] = RunFailure(run.tag, message, attempts, tuple(tmaxes), tuple(messages), run.key)
        self.failures += 1
        if self.progress:
            first = message.splitlines()[0] if message else ""
            print(f"[sim] {label}: run {run.tag} failed after {attempts} attempt(s): {first}",
                  file=sys.stderr, flush=True)

    def _note_changed_step(self, run: Run, w: Waveforms, messages: list) -> None:
        """List run in changed_step (once per run key) when its waveforms w came from another tmax."""
        if w.tmax == run.tmax or run.key in self._changed_keys:
            return
        self._changed_keys.add(run.key)
        self.changed_step.append({"tag": str(run.tag), "tmax_asked_s": run.tmax, "tmax_used_s": w.tmax,
                                  "attempts": w.attempt,
                                  "messages": [m.splitlines()[0] if m else "" for m in messages]})

    # ------------------------------------------------------------ sessions

    def _run_sessions(self, groups: dict):
        """Place the runs of this round on the workers' sessions and run them, one thread per worker.
        Runs are placed one at a time on the worker where they would end soonest, a worker without a
        session of that circuit paying LOAD_WEIGHT for the load (list scheduling with set-up costs), and
        new sessions of a circuit are opened only while its runs in this call carry MIN_LOADS_CARRIED
        loads' weight each: so the models load no more often than keeping the workers busy needs.  Returns (chunks: per
        worker and circuit the (index, attempt, run) placed there, outcomes per chunk as _run_chunk
        gives them, sessions started)."""
        W = self.workers
        slots = self._slots
        for slot in slots:
            for c, sess in list(slot.items()):
                if sess.dead:
                    sess.close()
                    del slot[c]
        work = [0.0] * W
        opening = set()
        assign = [dict() for _ in range(W)]
        weight = {c: _devices(c) * 1e9 for c in groups}
        for c, g in sorted(groups.items(), key=lambda kv: -weight[kv[0]] * sum(j[2].tstop for j in kv[1])):
            total = weight[c] * sum(j[2].tstop for j in g)
            have = sum(1 for w in range(W) if c in slots[w])
            # a new session must carry at least MIN_LOADS_CARRIED loads' worth of this call's runs
            new_allowed = max(1 if have == 0 else 0, int(total // (MIN_LOADS_CARRIED * LOAD_WEIGHT)) - have)
            opened = 0
            for j in g:
                wr = weight[c] * j[2].tstop

                def cost(w):
                    has = c in slots[w] or (w, c) in opening
                    if not has and opened >= new_allowed:
                        return (float("inf"), w)
                    return (work[w] + (0.0 if has else LOAD_WEIGHT) + wr, w)
                best = min(range(W), key=cost)
                if c not in slots[best] and (best, c) not in opening:
                    opening.add((best, c))
                    opened += 1
                    work[best] += LOAD_WEIGHT
                work[best] += wr
                assign[best].setdefault(c, []).append(j)
        spawned = 0
        for w, c in sorted(opening, key=lambda x: x[0]):
            slot = slots[w]
            while len(slot) >= MAX_SESSIONS:
                idle = [k for k in slot if k not in assign[w]]
                if not idle:
                    break
                old = min(idle, key=lambda k: slot[k].last_used)
                slot.pop(old).close()
            sess = Session(c, self.workdir / f"w{w}", self.ngspice)
            slot[c] = sess
            self._all_sessions.append(sess)
            spawned += 1
        self._use += 1
        for w in range(W):
            for c in assign[w]:
                slots[w][c].last_used = self._use

        def work_slot(w):
            return [(slots[w][c].run_list([j[2] for j in js], self._on_result), None)
                    for c, js in assign[w].items()]

        busy = [w for w in range(W) if assign[w]]
        with ThreadPoolExecutor(max_workers=max(1, len(busy))) as ex:
            futs = {w: ex.submit(work_slot, w) for w in busy}
            got = {w: f.result() for w, f in futs.items()}
        chunks, outs = [], []
        for w in busy:
            for (c, js), o in zip(assign[w].items(), got[w]):
                chunks.append(js)
                outs.append(o)
        # a session that did not start, or ended in a run, leaves its slot now: the next round opens a
        # new one for its circuit
        for slot in slots:
            for c, sess in list(slot.items()):
                if sess.dead:
                    sess.close()
                    del slot[c]
        return chunks, outs, spawned

    def _on_result(self, n=1):
        hook = self.on_result
        if hook is not None:
            hook(n)

    def model_load_share(self) -> dict:
        """ngspice time in this simulator's sessions, as CPU seconds of the ngspice processes (user and
        system, from /proc): up to the end of `source deck` (loading the models) and after it (running
        transients); share = load / total.  CPU time, because the sessions load at the same time as others
        run, and their wall-clock times are stretched by waiting for a core.  The wall-clock sums (start to
        load marker; each run from sending it to its end marker) are given beside it."""
        ss = self._all_sessions
        load = sum(s.cpu_load for s in ss)
        total = sum(max(s.cpu_total, s.cpu_load) for s in ss)
        return {"sessions": len(ss), "load_seconds": load, "run_seconds": total - load,
                "share": (load / total) if total > 0 else None,
                "wall_load_seconds": sum(s.load_seconds for s in ss),
                "wall_run_seconds": sum(s.busy_seconds for s in ss)}

    def close(self):
        """End every session (quit, then SIGKILL to its group if it lingers)."""
        _close_sessions(self._slots)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
