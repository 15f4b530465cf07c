"""The dask backend (heldreset_tables.dask_backend) on a distributed.LocalCluster of two worker processes
with one thread each, against the local pool:

- a fixed sample of points of spec/tt.toml's dfrtp_1 (two clock-to-Q points, one clear point, one removal
  search), characterised once through the cluster and once through the local pool, each from an empty
  cache and its own workdir: every table value equal to 1e-6 relative (the values are times of order
  1e-10 s, so an absolute 1e-6 s would compare nothing);
- the planted failing runs of tests/cases/rc_ring.sp: the same waveforms bit for bit, the same failures
  with ngspice's message, the attributes of Waveforms (attempt, tmax, key, cached) as the local pool sets
  them; an error of the deck on a worker raises SimError in the caller;
- each worker process runs in its own run folder, WORKDIR/dask-HOST-PID, held under its lock;
- a scheduler that cannot be reached, an address that does not parse, and a scheduler with no worker each
  fail with a message naming the address."""
import dataclasses
import os
import pickle
import socket
from pathlib import Path

import numpy as np
import pytest

from heldreset_tables import dask_backend
from heldreset_tables import sim as simmod
from heldreset_tables.characterize import characterise
from heldreset_tables.layout import extract_all
from heldreset_tables.sim import Circuit, Run, Simulator
from heldreset_tables.spec import load

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DFF = "sky130_fd_sc_hd__dfrtp_1"
WORKERS = 2                     # worker processes of the cluster, one thread each; the local pool gets as many
RING = Circuit(str(CASES / "rc_ring.sp"), (), (), ("@v1[pwl]", "@ven[pwl]"))


def ring_run(t1, en=None, tag=None, tstop=4e-9):
    """As in test_sim: V1 rises at t1; with en, EN rises at en and ngspice aborts the transient there."""
    v1 = simmod.pwl([(0, 0), (t1, 0), (t1 + 0.1e-9, 1.8)])
    ven = simmod.pwl([(0, 0), (en, 0), (en + 0.1e-9, 1.8)]) if en is not None else "0 0"
    return Run(RING, (f"alter @v1[pwl] = [ {v1} ]", f"alter @ven[pwl] = [ {ven} ]"), tstop, ("v(out)", "v(en)"),
               1e-12, 2e-12, tag)


def ring_runs():
    return [ring_run(1.0e-9, tag="g0"), ring_run(1.0e-9, en=1.0e-9, tag="b1"), ring_run(1.2e-9, tag="g2"),
            ring_run(1.4e-9, tag="g3"), ring_run(1.6e-9, tag="g4"), ring_run(1.0e-9, en=2.0e-9, tag="b5")]


@pytest.fixture(scope="module")
def cluster():
    from distributed import LocalCluster
    cl = LocalCluster(n_workers=WORKERS, threads_per_worker=1, processes=True, dashboard_address=None)
    try:
        yield cl
    finally:
        dask_backend.close_clients()
        cl.close()


def worker_folders(cluster, workdir) -> dict:
    """{worker address: the run folder its process would use}, asked of each worker process."""
    c = dask_backend.client_for(cluster.scheduler_address)
    return c.run(dask_backend.run_folder, Path(workdir))


def used_folders(workdir) -> set:
    return {p for p in Path(workdir).iterdir() if p.is_dir()}


# ------------------------------------------------------------------ no cluster

def test_results_pickle_with_their_attributes():
    w = simmod.Waveforms({"time": np.linspace(0, 1e-9, 5), "v(q)": np.arange(5.0)}, attempt=2, tmax=0.5e-12,
                         key="ab" * 32, cached=True)
    w2 = pickle.loads(pickle.dumps(w))
    assert type(w2) is simmod.Waveforms and w2.keys() == w.keys()
    for n in w:
        np.testing.assert_array_equal(w2[n], w[n])
    assert (w2.attempt, w2.tmax, w2.key, w2.cached) == (2, 0.5e-12, "ab" * 32, True)
    f = pickle.loads(pickle.dumps(simmod._Failed("Timestep too small")))
    assert type(f) is simmod._Failed and f.message == "Timestep too small"
    rf = simmod.RunFailure(("c", "clear", 0, 1), "m", 3, (2e-12, 0.5e-12), ("a", "b"), "k")
    assert pickle.loads(pickle.dumps(rf)) == rf
    r = ring_run(1.0e-9, tag=("t", 1))
    r.key = simmod.run_key(r)
    r2 = pickle.loads(pickle.dumps(r))
    assert r2 == r and r2.key == r.key and r2.circuit == RING
    e = pickle.loads(pickle.dumps(simmod.SimError("deck error")))
    assert type(e) is simmod.SimError and str(e) == "deck error"


def test_the_run_folder_is_held_under_the_process_lock(tmp_path, monkeypatch):
    seen = []

    def fake_chunk(runs, folder, ngspice):
        # another task of this process cannot take the lock while a chunk runs
        seen.append((folder, dask_backend._folder_lock.acquire(blocking=False)))
        return ["done"] * len(runs), 0

    monkeypatch.setattr(simmod, "_run_chunk", fake_chunk)
    out = dask_backend.run_in_worker_folder([1, 2], tmp_path, "ngspice")
    assert out == (["done", "done"], 0)
    assert seen == [(tmp_path / f"dask-{socket.gethostname()}-{os.getpid()}", False)]
    assert dask_backend._folder_lock.acquire(blocking=False)          # released after the chunk
    dask_backend._folder_lock.release()


def test_an_unreachable_scheduler_fails_naming_it(tmp_path):
    import dask
    import distributed  # noqa: F401  (its config keys exist once it is imported; set() below restores them)
    s = socket.socket()
    s.bind(("127.0.0.1", 0))
    port = s.getsockname()[1]
    s.close()                                                       # nothing listens there now
    addr = f"tcp://127.0.0.1:{port}"
    sim = Simulator(tmp_path / "w", tmp_path / "c", WORKERS, progress=False, backend="dask", scheduler=addr)
    # distributed's own connect timeout bounds each try; lowered here only so that the three tries
    # do not take 30 s each.  The limit under test is the count of tries.
    with dask.config.set({"distributed.comm.timeouts.connect": "2s"}):
        with pytest.raises(dask_backend.DaskBackendError) as e:
            sim.run([ring_run(1.0e-9, tag="g0")], "unreachable")
    msg = str(e.value)
    assert f"dask scheduler {addr} could not be reached after {dask_backend.CONNECT_TRIES} tries" in msg
    assert all(f"try {k + 1}: " in msg for k in range(dask_backend.CONNECT_TRIES))
    assert addr not in dask_backend._clients
    for bad in ("not an address", "tcp://127.0.0.1"):
        with pytest.raises(dask_backend.DaskBackendError, match=f"address {bad!r} is not an address"):
            dask_backend.run_chunks([[ring_run(1.0e-9)]], tmp_path / "w", "ngspice", bad)


def test_a_scheduler_with_no_worker_fails_naming_it(tmp_path):
    from distributed import LocalCluster
    with LocalCluster(n_workers=0, processes=True, dashboard_address=None) as cl:
        try:
            with pytest.raises(dask_backend.DaskBackendError,
                               match=f"dask scheduler {cl.scheduler_address} has no worker"):
                dask_backend.run_chunks([[ring_run(1.0e-9)]], tmp_path / "w", "ngspice", cl.scheduler_address)
        finally:
            dask_backend.close_clients()


# ------------------------------------------------------------------ on the cluster

def test_one_client_per_address(cluster):
    c = dask_backend.client_for(cluster.scheduler_address)
    assert dask_backend.client_for(cluster.scheduler_address) is c
    assert dask_backend.worker_threads(cluster.scheduler_address) == WORKERS
    assert sorted(c.nthreads().values()) == [1] * WORKERS


def test_each_worker_process_runs_in_its_own_folder(cluster, tmp_path):
    """One chunk pinned to each worker: each leaves its deck in its own WORKDIR/dask-HOST-PID."""
    c = dask_backend.client_for(cluster.scheduler_address)
    folders = worker_folders(cluster, tmp_path)
    assert len(folders) == WORKERS and len(set(folders.values())) == WORKERS
    pids = c.run(os.getpid)
    for addr, folder in folders.items():
        assert folder.name == f"dask-{socket.gethostname()}-{pids[addr]}" and pids[addr] != os.getpid()
    runs = {addr: ring_run(1.0e-9 * (k + 1), tag=addr) for k, addr in enumerate(folders)}
    futs = {addr: c.submit(dask_backend.run_in_worker_folder, [runs[addr]], tmp_path, "ngspice",
                           workers=[addr], allow_other_workers=False, pure=False) for addr in folders}
    for addr, f in futs.items():
        out, rc = f.result()
        assert rc == 0 and isinstance(out[0], simmod.Waveforms)
        assert (folders[addr] / "r0.raw").is_file()
        deck = (folders[addr] / "deck.sp").read_text()           # the deck of this worker's own run
        assert all((runs[a].alters[0] in deck) == (a == addr) for a in folders)
    assert used_folders(tmp_path) == set(folders.values())


def test_runs_and_failures_through_the_cluster_equal_the_local_pool(cluster, tmp_path):
    sims = {b: Simulator(tmp_path / b / "w", tmp_path / b / "c", WORKERS, retries=2, progress=False, backend=b,
                         scheduler=cluster.scheduler_address if b == "dask" else None) for b in ("local", "dask")}
    res = {b: s.run(ring_runs(), b) for b, s in sims.items()}
    loc, dsk = res["local"], res["dask"]
    for i, (a, b) in enumerate(zip(loc, dsk)):
        assert type(a) is type(b), i
        if isinstance(a, simmod.RunFailure):
            assert (b.tag, b.message, b.attempts, b.tmax, b.messages, b.key) == \
                   (a.tag, a.message, a.attempts, a.tmax, a.messages, a.key)
            assert "Timestep too small" in b.message
            continue
        assert (b.attempt, b.tmax, b.key, b.cached) == (a.attempt, a.tmax, a.key, a.cached) == (1, 2e-12, a.key, False)
        assert b.keys() == a.keys()
        for n in a:
            np.testing.assert_array_equal(b[n], a[n])
    assert [type(x).__name__ for x in dsk].count("RunFailure") == 2
    # ngspice processes are not compared: the local pool keeps one session per circuit and worker, the
    # dask backend starts one process per chunk
    for k in ("transients", "retries", "failures"):
        assert getattr(sims["dask"], k) == getattr(sims["local"], k), k
    # the cache is the caller's: written by the dask run, read back on the next call with no worker run
    n0 = sims["dask"].transients
    again = sims["dask"].run([ring_runs()[0]], "again")
    assert again[0].cached and sims["dask"].transients == n0
    # every run folder used belongs to one of the cluster's worker processes
    assert used_folders(tmp_path / "dask" / "w") <= set(worker_folders(cluster, tmp_path / "dask" / "w").values())


def test_an_error_of_the_deck_on_a_worker_raises_simerror(cluster, tmp_path):
    bad = tmp_path / "bad.sp"
    bad.write_text('* missing include\n.include "nothere.spice"\nV1 in 0 pwl(0 0 1 0)\nR1 in 0 1k\n'
                   ".control\n{control}\n.endc\n.end\n")
    sim = Simulator(tmp_path / "w", tmp_path / "c", WORKERS, progress=False, backend="dask",
                    scheduler=cluster.scheduler_address)
    with pytest.raises(simmod.SimError, match="before the first run of the deck"):
        sim.run([Run(Circuit(str(bad), (), (), ()), ("alter @v1[pwl] = [ 0 0 1e-9 1 ]",), 2e-9, ("v(in)",))],
                "deck error")


# ------------------------------------------------------------------ a fixed sample of dfrtp_1 points

POINTS = {(DFF, "clock_to_q"): [(0, 0), (3, 4)], (DFF, "clear"): [(1, 2)], (DFF, "removal"): [(1, 1)]}


@pytest.fixture(scope="module")
def sample(cluster, tmp_path_factory):
    spec = load(ROOT / "spec" / "tt.toml")
    spec = dataclasses.replace(spec, cells=[c for c in spec.cells if c.name == DFF])
    d = tmp_path_factory.mktemp("dask_sample")
    nets = extract_all([DFF], spec.pdk_root, d / "layout", pdk=spec.pdk, library=spec.library,
                       stress=spec.stress_parameters)
    only = {DFF: sorted({arc for _, arc in POINTS})}
    out, sims = {}, {}
    for b in ("local", "dask"):
        sims[b] = Simulator(d / b / "runs", d / b / "cache", WORKERS, progress=False, backend=b,
                            scheduler=cluster.scheduler_address if b == "dask" else None)
        out[b] = characterise(spec, nets, sims[b], only_arcs=only, points=POINTS)
    return out, sims, d


@pytest.mark.slow
def test_the_sample_through_the_cluster_equals_the_local_pool(sample):
    out, sims, d = sample
    loc, dsk = out["local"], out["dask"]
    for o in (loc, dsk):
        assert not o.failed_points, o.failed_points
        assert not o.errors, o.errors
    assert sims["dask"].cache.hits == sims["local"].cache.hits == 0          # each from an empty cache
    assert sims["dask"].transients == sims["local"].transients > 0
    assert set(dsk.tables) == set(loc.tables)
    arc_of = {"rising_edge": "clock_to_q", "clear": "clear", "removal_rising": "removal"}   # by timing type
    compared = 0
    for k, (_, lt) in loc.tables.items():
        dt = dsk.tables[k][1]
        np.testing.assert_array_equal(np.isfinite(dt.values), np.isfinite(lt.values), err_msg=str(k))
        for p in POINTS[(DFF, arc_of[k[3]])]:
            a, b = lt.values[p], dt.values[p]
            assert np.isfinite(a) and np.isfinite(b), (k, p, a, b)
            assert abs(b - a) <= 1e-6 * abs(a), (k, p, a, b)           # relative 1e-6
            compared += 1
    # clock_to_q: 4 tables x 2 points; clear: 2 tables x 1 point; removal: 1 table x 1 point
    assert compared == 4 * 2 + 2 * 1 + 1 * 1
    # the dask runs ran in the worker processes' folders only
    used = {p.name for p in (d / "dask" / "runs").iterdir() if p.is_dir()}
    assert used and all(n.startswith(f"dask-{socket.gethostname()}-") for n in used)
    assert f"dask-{socket.gethostname()}-{os.getpid()}" not in used
