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
where ngspice stopped are run again in a new process; that is not an attempt of theirs.  A
process that never reaches the first run's marker is an error of the deck, not of a run, and
raises SimError.

Retries: a failed run is run again up to `retries` times (a count); attempt k (k = 0 is the run
as asked) uses the largest internal step tmax / retry_tmax_factor**k (4 by default: 2 ps, 0.5 ps,
0.125 ps), all else unchanged.  A run that fails every attempt comes back as a RunFailure in its
slot, carrying ngspice's own error lines; Simulator.run never raises for one run's failure.

The cache keeps the waveforms of each run under a hash of the deck rendered for that single
run plus the content of every file the deck includes; a changed deck, netlist or model path
misses; an entry that does not read back whole is an error, never a hit.  Failures are never
cached.  A retry's waveforms are a different deck's answer (another largest step gives other
time points and slightly other values), so they are cached under the key of the deck that was
run, the one with the smaller tmax, never under the original run's key: the original run is
tried again in a later call, and its retry is then found in the cache.
"""
from __future__ import annotations

import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .rawfile import RawError, read_tran

TEMPLATES = Path(__file__).resolve().parent.parent.parent / "templates"


class SimError(RuntimeError):
    pass


class CacheError(RuntimeError):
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
    about the raw file if it had one; tag: the run's tag; attempts: transients tried (1 + retries);
    tmax: the largest internal step of each attempt; messages: the message of each attempt;
    key: the cache key of the run as asked (failures are never cached)."""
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


class Cache:
    def __init__(self, root):
        self.root = Path(root)
        self.root.mkdir(parents=True, exist_ok=True)
        self.hits = 0
        self.misses = 0

    def _path(self, key: str) -> Path:
        return self.root / key[:2] / f"{key}.npz"

    def get(self, key: str):
        p = self._path(key)
        if not p.exists():
            self.misses += 1
            return None
        try:
            with np.load(p, allow_pickle=False) as z:
                names = [str(x) for x in z["__names__"]]
                stored_key = str(z["__key__"])
                digest = str(z["__digest__"])
                data = {n: z[f"v{i}"] for i, n in enumerate(names)}
        except Exception as e:  # a damaged entry is an error, never a hit
            raise CacheError(f"cache entry {p} is corrupt: {e}") from None
        if stored_key != key or digest != _digest(data):
            raise CacheError(f"cache entry {p} is corrupt: key or checksum does not match")
        self.hits += 1
        return data

    def put(self, key: str, data: dict):
        p = self._path(key)
        p.parent.mkdir(parents=True, exist_ok=True)
        names = list(data)
        arrays = {f"v{i}": np.asarray(data[n]) for i, n in enumerate(names)}
        tmp = p.with_suffix(".tmp.npz")
        np.savez_compressed(tmp, __names__=np.array(names), __key__=np.array(key),
                            __digest__=np.array(_digest(data)), **arrays)
        os.replace(tmp, p)


def _digest(data: dict) -> str:
    h = hashlib.sha256()
    for n in sorted(data):
        h.update(n.encode())
        h.update(np.ascontiguousarray(data[n]).tobytes())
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


def _run_chunk(runs: list[Run], folder: Path, ngspice: str) -> tuple[list, int]:
    """One ngspice process for a list of runs of one circuit.  Returns (outcomes, exit code): per run
    a Waveforms, a _Failed (this attempt failed) or None (not reached: ngspice stopped in an earlier
    run of the list).  Raises SimError when ngspice cannot be started or never reaches the list."""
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
    deck.write_text(circuit.render("\n".join(control)))
    log = folder / "ngspice.log"
    if log.exists():
        log.unlink()
    try:
        with open(folder / "ngspice.out", "w") as fh:
            proc = subprocess.run([ngspice, "-b", "-o", log.name, deck.name], cwd=folder, stdout=fh,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except OSError as e:
        raise SimError(f"ngspice {ngspice!r} could not be started in {folder}: {e}") from None
    text = log.read_text(errors="replace") if log.exists() else ""
    sec = _sections(text.splitlines(), len(runs))
    if not sec[0][0]:
        tail = (text + (folder / "ngspice.out").read_text(errors="replace"))[-2000:]
        raise SimError(f"ngspice exited {proc.returncode} in {folder} before the first run of the deck "
                       f"(an error of the deck, not of a run):\n{tail}")
    out = []
    for i, r in enumerate(runs):
        began, ended, lines = sec[i]
        if not began:
            out.append(None)
            continue
        lines = [ln for ln in lines if not _TABLE_ROW.match(ln)]
        quoted = [ln.strip() for ln in lines if _QUOTE_LINE.search(ln)]
        if not ended:
            msg = [f"ngspice stopped during this run (exit code {proc.returncode})"] + quoted
            if not quoted:
                msg += [ln.strip() for ln in lines[-5:] if ln.strip()]
            out.append(_Failed("\n".join(msg)))
            continue
        failed = any(_FAILED_LINE.search(ln) for ln in lines)
        try:
            plot = read_tran(folder / f"r{i}.raw", r.tstop)
        except RawError as e:
            reader = str(e)                     # "<path>: ..."; the path is a chunk's scratch name
            raw_path = str(folder / f"r{i}.raw") + ": "
            if reader.startswith(raw_path):
                reader = reader[len(raw_path):]
            if not quoted:
                quoted = ["(ngspice printed no error for this run)"]
            out.append(_Failed("\n".join(quoted + [f"raw file: {reader}"])))
            continue
        if failed:
            out.append(_Failed("\n".join(quoted)))
            continue
        d = {"time": plot.time.astype(np.float64)}
        for name in r.save:
            d[name] = np.real(plot[name]).astype(np.float64)
        out.append(Waveforms(d, tmax=r.tmax))
    return out, proc.returncode


class Simulator:
    """Runs batches of transients over a pool of workers, one run folder and one thread each.

    retries: how many times a failed run is run again (a count); attempt k uses the largest internal
    step tmax / retry_tmax_factor**k.  Counters: transients (transients ngspice ran, retries and
    re-runs after a stopped process included, cache hits not), processes, retries (retry attempts
    made), failures (runs returned as RunFailure)."""

    def __init__(self, workdir, cache_dir, workers: int = 0, ngspice: str = "ngspice", chunk: int = 24,
                 progress=True, retries: int = 2, retry_tmax_factor: float = 4.0):
        if shutil.which(ngspice) is None:
            raise SimError(f"ngspice: {ngspice!r} not found on PATH")
        if not isinstance(retries, int) or retries < 0:
            raise SimError(f"retries must be a count >= 0, got {retries!r}")
        if not retry_tmax_factor > 1:
            raise SimError(f"retry_tmax_factor must be > 1, got {retry_tmax_factor!r}")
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

    def attempt_run(self, run: Run, k: int) -> Run:
        """The run as attempt k makes it: k = 0 is the run itself; k >= 1 divides its tmax by
        retry_tmax_factor**k."""
        if k == 0:
            return run
        r = replace(run, tmax=run.tmax / self.retry_tmax_factor ** k)
        r.key = run_key(r)
        return r

    def run(self, runs: list[Run], label: str = "batch") -> list:
        """Waveforms (a dict) or RunFailure per run, in the order of runs."""
        t0 = time.time()
        results: list = [None] * len(runs)
        messages: dict = {}
        tmaxes: dict = {}
        pending = []                        # (index, attempt)
        for i, r in enumerate(runs):
            r.key = run_key(r)
            hit = self.cache.get(r.key)
            if hit is not None:
                results[i] = Waveforms(hit, 1, r.tmax, r.key, cached=True)
            else:
                pending.append((i, 0))
        n_cached = len(runs) - len(pending)
        n_proc = n_tran = 0
        # Each process either raises or settles at least its first run, so the rounds are bounded:
        limit = len(runs) * (self.retries_allowed + 1) + 1
        rounds = 0
        while pending:
            rounds += 1
            if rounds > limit:
                raise SimError(f"{label}: runs still pending after {limit} rounds of processes")
            jobs = []                       # (index, attempt, run as attempted)
            # fresh runs before retries in each list, so that a retry that stops ngspice again does
            # not hold back the runs after it
            for i, k in sorted(pending, key=lambda p: (p[1], p[0])):
                ar = self.attempt_run(runs[i], k)
                if k > 0:
                    hit = self.cache.get(ar.key)
                    if hit is not None:
                        results[i] = Waveforms(hit, k + 1, ar.tmax, ar.key, cached=True)
                        continue
                jobs.append((i, k, ar))
            groups: dict = {}
            for j in jobs:
                groups.setdefault(j[2].circuit, []).append(j)
            per = max(1, min(self.chunk, -(-len(jobs) // self.workers))) if jobs else 1
            chunks = [g[a:a + per] for g in groups.values() for a in range(0, len(g), per)]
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

            outs = []
            if chunks:
                with ThreadPoolExecutor(max_workers=self.workers) as ex:
                    futs = [ex.submit(work, c) for c in chunks]
                    outs = [f.result() for f in futs]
            n_proc += len(chunks)
            pending = []
            for chunk, (out, _rc) in zip(chunks, outs):
                for (i, k, ar), o in zip(chunk, out):
                    if o is None:                       # ngspice stopped before it: not an attempt
                        pending.append((i, k))
                        continue
                    n_tran += 1
                    if isinstance(o, Waveforms):
                        o.attempt, o.key = k + 1, ar.key
                        self.cache.put(ar.key, o)
                        results[i] = o
                        continue
                    messages.setdefault(i, []).append(o.message)
                    tmaxes.setdefault(i, []).append(ar.tmax)
                    if k < self.retries_allowed:
                        self.retries += 1
                        pending.append((i, k + 1))
                    else:
                        results[i] = RunFailure(runs[i].tag, o.message, k + 1, tuple(tmaxes[i]),
                                                tuple(messages[i]), runs[i].key)
                        self.failures += 1
                        if self.progress:
                            first = o.message.splitlines()[0] if o.message else ""
                            print(f"[sim] {label}: run {runs[i].tag} failed after {k + 1} attempt(s): {first}",
                                  file=sys.stderr, flush=True)
        self.transients += n_tran
        self.processes += n_proc
        if self.progress:
            n_fail = sum(isinstance(x, RunFailure) for x in results)
            n_retry = sum(len(v) for v in messages.values()) - n_fail
            print(f"[sim] {label}: {len(runs)} transients, {n_cached} cached, {n_proc} ngspice processes, "
                  f"{n_retry} retries, {n_fail} failed, {time.time() - t0:.1f} s", file=sys.stderr, flush=True)
        return results
