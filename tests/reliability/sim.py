"""ngspice processes that do not start, ngspice ending inside a run, and transients ngspice reports failed
(issue 14, items 2 and 4), on the small deck tests/cases/rc_ring.sp (no kit models).

Each test puts a stand-in first on PATH as `ngspice`: a shell script in the test's own bin folder that runs
tests/cases/ngspice_flaky.py, which fails the starts it is told to and otherwise hands over to the real
ngspice (found on PATH before PATH is changed).  The stand-in counts its starts in a file of the test
(a count, never a time).  Reference waveforms come from the real ngspice, run by a Simulator of their own.

- A process that fails to start (it cannot be executed, or ngspice exits before its load marker, or before
  the first run's begin marker in batch mode) is started again: START_ATTEMPTS - 1 failed starts (and 1) still give the same
  waveforms as the real ngspice; START_ATTEMPTS failed starts, or a garbled answer instead of the load
  marker on each, make the runs RunFailure with the stand-in's message.  A circuit that never starts fails
  alone: the other circuit's runs come back, no exception, and no failed session is kept.
- A file the deck includes that does not exist raises SimError before ngspice is started; the same deck
  with the file present runs.
- ngspice killed inside the first `tran` of its first start: the run is run again with its own tmax and
  its waveforms equal those of a run that never crashed; nothing is listed in changed_step.  A run that
  ends ngspice every time is retried with its own tmax too.
- A transient that ngspice reports failed at the run's tmax but not at tmax / 4 is listed in changed_step
  with both, once per run key, also when its retry is read from the cache by a second Simulator."""
import dataclasses
import os
import re
import shlex
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from heldreset_tables import sim as simmod
from heldreset_tables.sim import START_ATTEMPTS, Circuit, Run, Simulator

CASES = Path(__file__).resolve().parent.parent / "cases"
FLAKY = CASES / "ngspice_flaky.py"
REAL = shutil.which("ngspice")              # found before any test changes PATH
RING = Circuit(str(CASES / "rc_ring.sp"), (), (), ("@v1[pwl]", "@ven[pwl]"))
# EN rises at 1 ns: the ring's comparator then has no solution and ngspice reports "Timestep too small"
EN_RISES = "alter @ven[pwl] = [ 0 0 1e-09 0 1.1e-09 1.8 ]"


def ring_run(t1, tag, circuit=RING, tmax=2e-12):
    """V1 rises at t1 (0.1 ns ramp); EN stays low (the ring is a plain RC)."""
    v1 = simmod.pwl([(0, 0), (t1, 0), (t1 + 0.1e-9, 1.8)])
    return Run(circuit, (f"alter @v1[pwl] = [ {v1} ]", "alter @ven[pwl] = [ 0 0 ]"), 4e-9, ("v(out)", "v(en)"),
               1e-12, tmax, tag)


def reference(tmp_path, runs):
    """The runs on the real ngspice (named by its path), in a Simulator with its own folders."""
    if REAL is None:
        pytest.fail("ngspice is not on PATH: the reference runs cannot be made")
    with Simulator(tmp_path / "ref_w", tmp_path / "ref_c", 1, ngspice=REAL, progress=False) as s:
        out = s.run([dataclasses.replace(r) for r in runs], "reference")
    assert all(isinstance(w, simmod.Waveforms) for w in out), out
    return out


def same(a, b):
    assert a.keys() == b.keys()
    for n in b:
        assert np.array_equal(a[n], b[n]), n


def standin(tmp_path, monkeypatch, **settings) -> Path:
    """The stand-in first on PATH as `ngspice`, set by settings (HRT_FLAKY_<NAME>); returns its counter."""
    if REAL is None:
        pytest.fail("ngspice is not on PATH: the stand-in has nothing to hand over to")
    bindir = tmp_path / "bin"
    bindir.mkdir()
    counter = tmp_path / "starts"
    env = {"REAL": REAL, "COUNTER": str(counter), **{k.upper(): str(v) for k, v in settings.items()}}
    exe = bindir / "ngspice"
    exe.write_text("#!/bin/sh\n" + "".join(f"export HRT_FLAKY_{k}={shlex.quote(v)}\n" for k, v in env.items())
                   + f'exec {shlex.quote(sys.executable)} {shlex.quote(str(FLAKY))} "$@"\n')
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ.get('PATH', '')}")
    assert shutil.which("ngspice") == str(exe)
    return counter


def starts(counter: Path) -> int:
    """Starts of the stand-in so far (0 when it never started)."""
    return int(counter.read_text()) if counter.exists() else 0


# ------------------------------------------------------------------ starts

@pytest.mark.parametrize("sessions", [True, False], ids=["session", "batch"])
@pytest.mark.parametrize("failed", sorted({1, START_ATTEMPTS - 1}))
def test_failed_starts_below_the_limit_are_started_again(tmp_path, monkeypatch, sessions, failed):
    runs = [ring_run(1.0e-9, "g0"), ring_run(1.2e-9, "g1")]
    ref = reference(tmp_path, runs)
    counter = standin(tmp_path, monkeypatch, fail_starts=failed)
    with Simulator(tmp_path / "w", tmp_path / "c", 1, progress=False, sessions=sessions) as sim:
        res = sim.run(runs, "flaky starts")
    for w, r in zip(res, ref):
        assert isinstance(w, simmod.Waveforms) and w.attempt == 1 and w.tmax == 2e-12
        same(w, r)
    assert starts(counter) == failed + 1 and sim.processes == failed + 1
    assert sim.retries == 0 and sim.failures == 0 and sim.transients == 2 and sim.changed_step == []


@pytest.mark.parametrize("sessions", [True, False], ids=["session", "batch"])
@pytest.mark.parametrize("garbled", [False, True], ids=["exit1", "garbled"])
def test_start_attempts_failed_starts_make_the_runs_fail(tmp_path, monkeypatch, sessions, garbled):
    """START_ATTEMPTS failed starts: the runs are RunFailure with the stand-in's message, no exception.  The
    garbled case answers with a line that is not the load marker (nor a run marker) and exits 0."""
    settings = dict(fail_starts=START_ATTEMPTS)
    if garbled:
        settings.update(message=f"{simmod.MARK} l0aded {{n}} garbled", rc=0)
    counter = standin(tmp_path, monkeypatch, **settings)
    runs = [ring_run(1.0e-9, "g0"), ring_run(1.2e-9, "g1")]
    with Simulator(tmp_path / "w", tmp_path / "c", 1, progress=False, sessions=sessions) as sim:
        res = sim.run(runs, "no start")
        assert all(not slot for slot in sim._slots)             # no failed session kept
    for f, r in zip(res, runs):
        assert isinstance(f, simmod.RunFailure) and f.tag == r.tag and f.attempts == 0
        assert f.message.startswith(f"ngspice could not start after {START_ATTEMPTS} attempts; the last start: ")
        last = f"{simmod.MARK} l0aded {START_ATTEMPTS} garbled" if garbled else \
            f"ngspice stand-in: start {START_ATTEMPTS} refused"
        assert last in f.message and f.messages == (f.message,)
        assert f"exited {0 if garbled else 1} " in f.message
        with pytest.raises(simmod.RunFailedError, match="could not start"):
            f["v(out)"]
    assert starts(counter) == START_ATTEMPTS and sim.processes == START_ATTEMPTS
    assert sim.failures == 2 and sim.retries == 0 and sim.transients == 0
    assert not list((tmp_path / "c").rglob("*.npz"))            # failures are never cached


@pytest.mark.parametrize("sessions", [True, False], ids=["session", "batch"])
def test_an_ngspice_that_cannot_be_executed_fails_the_runs(tmp_path, monkeypatch, sessions):
    """`ngspice` found on PATH when the Simulator is made, then no longer executable and the only
    `ngspice` on PATH (a search of PATH would go on to the real one): every start fails with the system's
    error (no ngspice output at all), and the runs come back as RunFailure."""
    counter = standin(tmp_path, monkeypatch)
    with Simulator(tmp_path / "w", tmp_path / "c", 1, progress=False, sessions=sessions) as sim:
        (tmp_path / "bin" / "ngspice").chmod(0o644)
        monkeypatch.setenv("PATH", str(tmp_path / "bin"))
        [f] = sim.run([ring_run(1.0e-9, "g0")], "not executable")
    assert isinstance(f, simmod.RunFailure) and f.attempts == 0
    assert f"could not start after {START_ATTEMPTS} attempts" in f.message
    assert "could not be started in" in f.message and "Permission denied" in f.message
    assert starts(counter) == 0 and sim.failures == 1 and sim.transients == 0


@pytest.mark.parametrize("sessions", [True, False], ids=["session", "batch"])
def test_a_circuit_that_never_starts_fails_alone(tmp_path, monkeypatch, sessions):
    bad_deck = tmp_path / "ring_nostart.sp"
    bad_deck.write_text("* hrt-nostart\n" + (CASES / "rc_ring.sp").read_text())
    bad = Circuit(str(bad_deck), (), (), RING.alterable)
    runs = [ring_run(1.0e-9, "g0"), ring_run(1.0e-9, "b0", bad), ring_run(1.2e-9, "g1"), ring_run(1.2e-9, "b1", bad)]
    ref = reference(tmp_path, [runs[0], runs[2]])
    counter = standin(tmp_path, monkeypatch, fail_word="hrt-nostart", message="ngspice stand-in: no start {n}")
    with Simulator(tmp_path / "w", tmp_path / "c", 1, progress=False, sessions=sessions) as sim:
        res = sim.run(runs, "one circuit fails")
        assert all(bad not in slot for slot in sim._slots)
        assert sessions == any(RING in slot for slot in sim._slots)
    for i, r in zip((0, 2), ref):
        assert isinstance(res[i], simmod.Waveforms) and res[i].attempt == 1
        same(res[i], r)
    for i in (1, 3):
        f = res[i]
        assert isinstance(f, simmod.RunFailure) and f.tag == runs[i].tag
        assert f"could not start after {START_ATTEMPTS} attempts" in f.message
        assert "ngspice stand-in: no start " in f.message
    # one process of the good circuit, START_ATTEMPTS of the bad one (its two runs share each)
    assert starts(counter) == 1 + START_ATTEMPTS and sim.failures == 2 and sim.retries == 0


@pytest.mark.parametrize("sessions", [True, False], ids=["session", "batch"])
def test_a_missing_include_raises_before_ngspice_starts(tmp_path, monkeypatch, sessions):
    inc = tmp_path / "extra.spice"
    deck = tmp_path / "inc.sp"
    deck.write_text(f'* ring with an include\n.include "{{inc}}"\n' + (CASES / "rc_ring.sp").read_text())
    counter = standin(tmp_path, monkeypatch)
    # the include is not among the circuit's cache-key files (a missing one of those fails in run_key)
    run = lambda path: ring_run(1.0e-9, "i0", Circuit(str(deck), (("inc", str(path)),), (), RING.alterable))
    missing = tmp_path / "nothere.spice"
    with Simulator(tmp_path / "w", tmp_path / "c", 1, progress=False, sessions=sessions) as sim:
        with pytest.raises(simmod.SimError, match=re.escape(f"names {missing}, which is not a file")):
            sim.run([run(missing)], "missing include")
        assert starts(counter) == 0
        inc.write_text("* nothing\n")
        [w] = sim.run([run(inc)], "include present")
    assert isinstance(w, simmod.Waveforms) and starts(counter) == 1


# ------------------------------------------------------------------ retries by cause

def test_ngspice_killed_inside_a_tran_reruns_the_same_deck(tmp_path, monkeypatch):
    runs = [ring_run(1.0e-9, "g0"), ring_run(1.2e-9, "g1")]
    ref = reference(tmp_path, runs)
    counter = standin(tmp_path, monkeypatch, kill_first_tran=1)
    with Simulator(tmp_path / "w", tmp_path / "c", 1, retries=2, progress=False) as sim:
        res = sim.run(runs, "killed")
    w = res[0]
    assert isinstance(w, simmod.Waveforms) and w.attempt == 2 and w.tmax == runs[0].tmax
    assert w.key == runs[0].key and sim.cache.get(runs[0].key) is not None     # cached under its own key
    assert isinstance(res[1], simmod.Waveforms) and res[1].attempt == 1
    for a, b in zip(res, ref):
        same(a, b)
    assert sim.changed_step == []
    assert starts(counter) == 2 and sim.retries == 1 and sim.failures == 0 and sim.transients == 3


@pytest.mark.parametrize("sessions", [True, False], ids=["session", "batch"])
def test_a_run_that_ends_ngspice_every_time_keeps_its_tmax(tmp_path, sessions):
    r = ring_run(1.0e-9, "stop")
    stop = Run(r.circuit, r.alters + ("quit 3",), r.tstop, r.save, r.tstep, r.tmax, "stop")
    with Simulator(tmp_path / "w", tmp_path / "c", 1, retries=2, progress=False, sessions=sessions) as sim:
        [f] = sim.run([stop], "stop")
    assert isinstance(f, simmod.RunFailure) and f.attempts == 3
    assert f.tmax == (2e-12, 2e-12, 2e-12)
    assert all(m.startswith("ngspice stopped during this run") for m in f.messages)
    assert sim.changed_step == [] and sim.retries == 2


def test_a_reported_failure_at_tmax_is_listed_with_its_smaller_step(tmp_path, monkeypatch):
    """EN is made to rise (EN_RISES, sent by the stand-in) before every `tran` whose largest step is 2 ps:
    ngspice reports the transient failed.  The retry at 0.5 ps runs through and is listed; a run asked at
    1 ps runs through at once and is not."""
    runs = [ring_run(1.0e-9, "p"), ring_run(1.2e-9, "q", tmax=1e-12)]
    ref = reference(tmp_path, [dataclasses.replace(runs[0], tmax=0.5e-12), runs[1]])
    counter = standin(tmp_path, monkeypatch, before_tmax="2e-12", inject=EN_RISES)
    with Simulator(tmp_path / "w", tmp_path / "c", 1, retries=2, progress=False) as sim:
        res = sim.run(runs, "reported")
        w = res[0]
        assert isinstance(w, simmod.Waveforms) and w.attempt == 2 and w.tmax == 0.5e-12 and not w.cached
        assert isinstance(res[1], simmod.Waveforms) and res[1].attempt == 1 and res[1].tmax == 1e-12
        for a, b in zip(res, ref):
            same(a, b)
        assert len(sim.changed_step) == 1
        entry = sim.changed_step[0]
        assert {k: entry[k] for k in ("tag", "tmax_asked_s", "tmax_used_s", "attempts")} == \
            {"tag": "p", "tmax_asked_s": 2e-12, "tmax_used_s": 0.5e-12, "attempts": 2}
        assert len(entry["messages"]) == 1 and "Timestep too small" in entry["messages"][0]
        assert sim.retries == 1 and sim.failures == 0
        sim.run(runs, "again")                                  # the same run key: listed once
        assert sim.changed_step == [entry]
    # a second Simulator on the same cache: the run as asked fails again, its retry comes from the cache
    with Simulator(tmp_path / "w2", tmp_path / "c", 1, retries=2, progress=False) as sim2:
        res2 = sim2.run(runs, "from the cache")
    assert res2[0].cached and res2[0].attempt == 2 and res2[0].tmax == 0.5e-12
    same(res2[0], ref[0])
    assert sim2.changed_step == [entry] and sim2.transients == 1
    assert starts(counter) == 2                                 # one session per Simulator
