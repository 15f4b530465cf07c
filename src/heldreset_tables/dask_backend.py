"""Chunks of ngspice runs on a Dask cluster, through joblib's dask backend.

Simulator(backend="dask", scheduler=ADDRESS).run() hands its chunks (each a list of sim.Run of one
circuit) to run_chunks(), which runs each chunk as one task on the cluster and returns, per chunk and
in the order of the chunks, what sim._run_chunk returns for it: (outcomes, ngspice's exit code).  The
result cache is not touched here: Simulator.run reads and writes it in the calling process.

Each task runs sim._run_chunk in the run folder of the worker process it lands on,
WORKDIR/dask-HOST-PID (run_folder()), under a lock held by that process while the chunk runs, so
that two tasks in one worker process never use that folder at the same time.  A worker with more
than one thread would therefore run its chunks one after another and leave the other threads
waiting on the lock: start the workers with one thread each,

    dask scheduler                           # prints the address, e.g. tcp://HOST:8786
    dask worker tcp://HOST:8786 --nthreads 1 # as many of these as there are cores for ngspice

(ngspice itself runs with one thread: sim._run_chunk sets num_threads=1 in every deck.)

What the cluster must provide (not checked here):
- WORKDIR on a file system that every worker sees under the same path: each worker process makes
  its run folder there;
- the same files under the same paths on every worker as in the calling process: the netlists and
  model files a deck includes, and the project itself (its templates/ folder is found from the
  installed package), at the same version; the cache keys are computed in the calling process from
  its own copies of those files, so a worker that reads other content would have its waveforms
  cached under a key that does not describe them;
- `ngspice` (or the name given) on each worker's PATH.

A scheduler that cannot be reached raises DaskBackendError naming its address after CONNECT_TRIES
tries; each try waits as long as distributed's own connect timeout allows
(dask config `distributed.comm.timeouts.connect`, 30 s unless configured).  A scheduler with no
worker raises DaskBackendError at once.  One Client is kept per scheduler address in this process
(close_clients() closes them).
"""
from __future__ import annotations

import os
import socket
import threading
from pathlib import Path

from . import sim

CONNECT_TRIES = 3                       # tries to reach a scheduler (a count)

_clients: dict = {}                     # scheduler address -> distributed.Client, in the calling process
_clients_lock = threading.Lock()
_folder_lock = threading.Lock()         # held by a worker process while a chunk runs in its run folder


class DaskBackendError(sim.SimError):
    pass


def run_folder(workdir) -> Path:
    """The run folder of the calling process: WORKDIR/dask-HOST-PID."""
    return Path(workdir) / f"dask-{socket.gethostname()}-{os.getpid()}"


def run_in_worker_folder(runs: list, workdir, ngspice: str) -> tuple[list, int]:
    """On a worker: sim._run_chunk for one chunk in this process's run folder, under its lock."""
    with _folder_lock:
        return sim._run_chunk(runs, run_folder(workdir), ngspice)


def client_for(address: str, tries: int = CONNECT_TRIES):
    """The Client of this process for the scheduler at address: the one made before if it is still
    running, else a new one (at most `tries` tries to connect)."""
    from distributed import Client
    from distributed.comm.addressing import parse_address, parse_host_port

    if not isinstance(tries, int) or tries < 1:
        raise DaskBackendError(f"tries must be a count >= 1, got {tries!r}")
    # An address that does not parse is refused before a Client is made: distributed's Client, when its
    # constructor fails on such an address, was seen to hold the interpreter's exit for 60 s.
    try:
        protocol, location = parse_address(str(address))
        if protocol in ("tcp", "tls"):
            parse_host_port(location)
    except ValueError as e:
        raise DaskBackendError(f"dask scheduler address {address!r} is not an address: {e}") from None
    with _clients_lock:
        c = _clients.get(address)
        if c is not None and c.status == "running":
            return c
        if c is not None:
            _clients.pop(address)
            c.close()
        errors = []
        for k in range(tries):
            try:
                c = Client(address, set_as_default=False)
            except (OSError, TimeoutError, ValueError) as e:
                errors.append(f"try {k + 1}: {type(e).__name__}: {e}")
                continue
            _clients[address] = c
            return c
        raise DaskBackendError(f"dask scheduler {address} could not be reached after {tries} tries:\n"
                               + "\n".join(errors))


def close_clients() -> None:
    """Close every Client this process made (one per scheduler address)."""
    with _clients_lock:
        while _clients:
            _, c = _clients.popitem()
            c.close()


def worker_threads(scheduler: str) -> int:
    """The threads of all workers the scheduler knows now (one per worker started with --nthreads 1):
    the number of chunks that can run at once, for Simulator(workers=...)."""
    return sum(client_for(scheduler).nthreads().values())


def run_chunks(chunks: list, workdir, ngspice: str, scheduler: str) -> list:
    """Per chunk, in order: sim._run_chunk(chunk, run folder of the worker that ran it, ngspice), that
    is (outcomes, exit code).  An exception raised by sim._run_chunk on a worker (SimError for an
    error of the deck) is raised here."""
    import joblib

    client = client_for(scheduler)
    if not client.nthreads():
        raise DaskBackendError(f"dask scheduler {scheduler} has no worker: start them with "
                               f"`dask worker {scheduler} --nthreads 1`")
    workdir = Path(workdir)
    # wait_for_workers_timeout=0: joblib does not wait for workers (checked just above); batch_size=1:
    # one chunk per Dask task, so that chunks spread over the workers.
    with joblib.parallel_config(backend="dask", client=client, wait_for_workers_timeout=0):
        outs = joblib.Parallel(n_jobs=-1, batch_size=1)(
            joblib.delayed(run_in_worker_folder)(list(c), workdir, ngspice) for c in chunks)
    return [(list(o), rc) for o, rc in outs]
