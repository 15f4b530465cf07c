"""Running ngspice: deck templates, batches of transients in one process, a result cache.

A *circuit* is a deck template rendered with its static values (models, netlist, supply,
temperature).  A *run* is one transient of a circuit: a set of `alter` lines (PWL sources,
load) and a stop time.  run_batch() groups runs by circuit, renders one deck per worker with
a `.control` list of `alter`/`tran`/`write`/`destroy all` (models load once per deck), runs
ngspice in batch mode with one thread in its own run folder, reads each raw file with the
project's reader and checks that each transient reached its stop time.

The cache keeps the waveforms of each run under a hash of the deck rendered for that single
run plus the content of every file the deck includes; a changed deck, netlist or model path
misses; an entry that does not read back whole is an error, never a hit.
"""
from __future__ import annotations

import hashlib
import os
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .rawfile import RawError, read_tran

TEMPLATES = Path(__file__).resolve().parent.parent.parent / "templates"


class SimError(RuntimeError):
    pass


class CacheError(RuntimeError):
    pass


def cores() -> int:
    """The cores this process may run on (its CPU affinity), not the machine's count."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


def fmt(x: float) -> str:
    """A number for a deck: 12 significant digits at least."""
    return f"{x:.15g}"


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


def _run_chunk(runs: list[Run], folder: Path, ngspice: str) -> list[dict]:
    """One ngspice process for a list of runs of one circuit."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("r*.raw"):
        old.unlink()
    (folder / ".spiceinit").write_text(_spiceinit(None))
    circuit = runs[0].circuit
    control = ["set num_threads=1"]
    for i, r in enumerate(runs):
        control.append(r.control(f"r{i}.raw"))
    deck = folder / "deck.sp"
    deck.write_text(circuit.render("\n".join(control)))
    log = folder / "ngspice.log"
    with open(log, "w") as fh:
        proc = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, stdout=fh, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    if proc.returncode != 0:
        tail = log.read_text(errors="replace")[-2000:]
        raise SimError(f"ngspice exited {proc.returncode} in {folder}:\n{tail}")
    out = []
    for i, r in enumerate(runs):
        raw = folder / f"r{i}.raw"
        try:
            plot = read_tran(raw, r.tstop)
        except RawError as e:
            tail = log.read_text(errors="replace")[-2000:]
            raise SimError(f"run {i} ({r.tag}) of {folder}: {e}\n{tail}") from None
        d = {"time": plot.time.astype(np.float64)}
        for name in r.save:
            d[name] = np.real(plot[name]).astype(np.float64)
        out.append(d)
    return out


class Simulator:
    """Runs batches of transients over a pool of workers, one run folder and one thread each."""

    def __init__(self, workdir, cache_dir, workers: int = 0, ngspice: str = "ngspice", chunk: int = 24,
                 progress=True):
        if shutil.which(ngspice) is None:
            raise SimError(f"ngspice: {ngspice!r} not found on PATH")
        self.workdir = Path(workdir)
        self.cache = Cache(cache_dir)
        self.workers = workers or cores()
        self.ngspice = ngspice
        self.chunk = chunk
        self.progress = progress
        self.transients = 0
        self.processes = 0

    def run(self, runs: list[Run], label: str = "batch") -> list[dict]:
        t0 = time.time()
        results: list = [None] * len(runs)
        todo = []
        for i, r in enumerate(runs):
            r.key = run_key(r)
            hit = self.cache.get(r.key)
            if hit is not None:
                results[i] = hit
            else:
                todo.append(i)
        # group by circuit, then split into chunks spread over the workers
        groups: dict = {}
        for i in todo:
            groups.setdefault(runs[i].circuit, []).append(i)
        chunks = []
        per = max(1, min(self.chunk, -(-len(todo) // self.workers))) if todo else 1
        for idx in groups.values():
            for k in range(0, len(idx), per):
                chunks.append(idx[k:k + per])
        free = list(range(self.workers))
        lock = threading.Lock()

        def work(chunk):
            with lock:
                slot = free.pop()
            try:
                out = _run_chunk([runs[i] for i in chunk], self.workdir / f"w{slot}", self.ngspice)
            finally:
                with lock:
                    free.append(slot)
            for i, d in zip(chunk, out):
                self.cache.put(runs[i].key, d)
                results[i] = d
            return len(chunk)

        if chunks:
            with ThreadPoolExecutor(max_workers=self.workers) as ex:
                for f in [ex.submit(work, c) for c in chunks]:
                    f.result()
        self.transients += len(todo)
        self.processes += len(chunks)
        if self.progress:
            print(f"[sim] {label}: {len(runs)} transients, {len(runs) - len(todo)} cached, "
                  f"{len(chunks)} ngspice processes, {time.time() - t0:.1f} s", file=sys.stderr, flush=True)
        return results
