"""Process control for ngspice children (heldreset_tables.procs): a child spawned through procs.spawn
dies with its parent, even when the parent is SIGKILLed (PDEATHSIG); SIGTERM and SIGINT through
install_signal_handlers kill the children before the parent goes on; each child leads its own
process group.

Each check runs a driver script (written into tmp_path) that spawns `ngspice -b` on a deck with a long
transient (an RC with a `tran` of 1000 s, `set num_threads=1` in the deck and in a .spiceinit beside
it), prints the child's pid, and blocks on its stdin.  Waits are counts of polls, PAUSE s apart, never
timed assertions: a wait for something that must happen (ngspice inside its transient, a killed ngspice
gone) ends as soon as it has, and fails after WAIT_POLLS polls, a count generous enough for a loaded
machine; the control's ngspice must still be there after CONTROL_POLLS polls (it does not end on its own:
its transient of 1000 s at steps of at most 1 ns would take weeks; measured here, 0.7 ms of it in 3 s).
Every ngspice a test starts is killed by pid at teardown if it is still there, and the teardown fails if
one survives that.  ngspice missing fails the tests."""
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from heldreset_tables import procs

ROOT = Path(__file__).resolve().parent.parent
WAIT_POLLS = 2400
CONTROL_POLLS = 100
PAUSE = 0.05

DECK = """* long RC transient: runs far longer than any test waits
V1 in 0 sin(0 1 1meg)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
save out
tran 1n 1000
.endc
.end
"""

DRIVER = r'''
import os, subprocess, sys
from heldreset_tables import procs

mode, deck_dir = sys.argv[1], sys.argv[2]
args = ["ngspice", "-b", "long.sp"]
out = open(os.path.join(deck_dir, "ngspice.out"), "w")
if mode == "plain":                     # the control: what spawn replaces, without PDEATHSIG
    child = subprocess.Popen(args, cwd=deck_dir, start_new_session=True, stdin=subprocess.DEVNULL,
                             stdout=out, stderr=subprocess.STDOUT)
else:
    if mode == "handlers":
        procs.install_signal_handlers()
    child = procs.spawn(args, deck_dir, stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT)
print(child.pid, flush=True)
try:
    sys.stdin.readline()                # until the test closes our stdin (or signals us)
except KeyboardInterrupt:
    print("KeyboardInterrupt", child.returncode, flush=True)
    sys.stdin.readline()
    raise
except SystemExit as e:
    print("SystemExit", e.code, child.returncode, flush=True)
    sys.stdin.readline()
    raise
'''


def _state(pid: int):
    """The process state letter from /proc, or None when there is no such process."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except (FileNotFoundError, ProcessLookupError):
        return None
    return stat.rsplit(")", 1)[1].split()[0]


def _gone(pid: int) -> bool:
    """Ended: no such process, or a zombie (dead, waiting for its new parent to reap it)."""
    return _state(pid) in (None, "Z", "X")


def _is_ngspice(pid: int) -> bool:
    try:
        return Path(f"/proc/{pid}/cmdline").read_bytes().split(b"\0")[0] == b"ngspice"
    except (FileNotFoundError, ProcessLookupError):
        return False


def _poll(cond) -> bool:
    for _ in range(WAIT_POLLS):
        if cond():
            return True
        time.sleep(PAUSE)
    return cond()


@pytest.fixture
def deck_dir(tmp_path):
    assert shutil.which("ngspice"), "ngspice not found on PATH: the process-control tests need it"
    d = tmp_path / "deck"
    d.mkdir()
    (d / ".spiceinit").write_text("set num_threads=1\n")
    (d / "long.sp").write_text(DECK)
    (tmp_path / "driver.py").write_text(DRIVER)
    return d


@pytest.fixture
def started():
    """Drivers and ngspice pids a test started; teardown kills what is left (ngspice by pid, after
    checking the pid is still an ngspice) and fails if an ngspice outlives that."""
    rec = {"drivers": [], "children": []}
    yield rec
    for d in rec["drivers"]:
        if d.poll() is None:
            d.kill()
        d.wait()
        for f in (d.stdin, d.stdout, d.stderr):
            if f:
                f.close()
    for pid in rec["children"]:
        if not _gone(pid) and _is_ngspice(pid):
            os.kill(pid, signal.SIGKILL)
    left = [pid for pid in rec["children"] if not _poll(lambda: _gone(pid))]
    assert not left, f"ngspice left running by the test: {left}"


def _start(deck_dir: Path, mode: str, started) -> tuple[subprocess.Popen, int]:
    """The driver in mode, and the pid of its ngspice once that is inside its transient."""
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    drv = subprocess.Popen([sys.executable, str(deck_dir.parent / "driver.py"), mode, str(deck_dir)],
                           stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                           env=env)
    started["drivers"].append(drv)
    line = drv.stdout.readline()
    if not line.strip().isdigit():
        drv.kill()
        raise AssertionError(f"driver printed no child pid: {line!r}\n{drv.stderr.read()}")
    child = int(line)
    started["children"].append(child)
    log = deck_dir / "ngspice.out"
    running = _poll(lambda: log.exists() and "Reference value" in log.read_text(errors="replace"))
    assert running and not _gone(child) and _is_ngspice(child), \
        f"ngspice {child} is not running its transient:\n{log.read_text(errors='replace')[-2000:]}"
    return drv, child


def test_child_dies_when_driver_is_sigkilled(deck_dir, started):
    """(a) SIGKILL to the driver (no Python code runs in it) ends its ngspice: PDEATHSIG set by spawn."""
    drv, child = _start(deck_dir, "spawn", started)
    drv.send_signal(signal.SIGKILL)
    drv.wait()
    assert _poll(lambda: _gone(child)), f"ngspice {child} outlived its SIGKILLed parent"


def test_control_without_pdeathsig_child_survives(deck_dir, started):
    """The control for (a): the same driver starting ngspice with plain Popen (own session, no
    PDEATHSIG) leaves it running after the driver's SIGKILL, seen at each of CONTROL_POLLS polls, so
    that what ends the ngspice in (a) is spawn's PDEATHSIG, not the driver's death as such.  The
    teardown kills that ngspice."""
    drv, child = _start(deck_dir, "plain", started)
    drv.send_signal(signal.SIGKILL)
    drv.wait()
    survived = 0
    for _ in range(CONTROL_POLLS):
        if _gone(child):
            break
        survived += 1
        time.sleep(PAUSE)
    assert survived == CONTROL_POLLS and _is_ngspice(child)


@pytest.mark.parametrize("sig, raised", [(signal.SIGTERM, f"SystemExit {128 + signal.SIGTERM}"),
                                         (signal.SIGINT, "KeyboardInterrupt")])
def test_signal_handlers_kill_children_before_exit(deck_dir, started, sig, raised):
    """(b) SIGTERM (SIGINT) to a driver with install_signal_handlers: its handler kills and reaps the
    ngspice (returncode -9) and raises SystemExit(143) (KeyboardInterrupt); the ngspice is gone while
    the driver is still alive (held on its stdin), so the kill came from the handler, not PDEATHSIG."""
    drv, child = _start(deck_dir, "handlers", started)
    drv.send_signal(sig)
    line = drv.stdout.readline().split()
    assert line == raised.split() + ["-9"], (line, drv.stderr.read() if drv.poll() is not None else "")
    assert _gone(child)
    assert drv.poll() is None
    drv.stdin.close()
    drv.wait()


def test_child_leads_its_own_process_group(deck_dir, started):
    """(c) The ngspice started by spawn leads its own process group and session, apart from the
    driver's."""
    drv, child = _start(deck_dir, "spawn", started)
    assert os.getpgid(child) == child and os.getsid(child) == child
    assert os.getpgid(child) != os.getpgid(drv.pid)
    drv.stdin.close()                     # the driver ends normally: its ngspice goes with it
    drv.wait()
    assert _poll(lambda: _gone(child))


def test_kill_all_and_supervise_in_process(deck_dir, started):
    """In this process: kill_all SIGKILLs and reaps every registered ngspice (returns no pid left,
    returncode -9, registry empty); supervise() installs the handlers inside the block and restores the
    previous ones after it, killing children still running; procs.run waits and unregisters."""
    before = {s: signal.getsignal(s) for s in (signal.SIGINT, signal.SIGTERM)}
    kids = []
    with procs.supervise():
        assert signal.getsignal(signal.SIGTERM) is procs._handler
        for _ in range(2):
            p = procs.spawn(["ngspice", "-b", "long.sp"], deck_dir, stdin=subprocess.DEVNULL,
                            stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
            started["children"].append(p.pid)
            kids.append(p)
        assert set(procs.children()) == set(kids)
        assert procs.kill_all() == []
        assert [p.returncode for p in kids] == [-signal.SIGKILL] * 2 and procs.children() == []
        p = procs.spawn(["ngspice", "-b", "long.sp"], deck_dir, stdin=subprocess.DEVNULL,
                        stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        started["children"].append(p.pid)
    assert p.returncode == -signal.SIGKILL                 # killed on leaving the block
    assert {s: signal.getsignal(s) for s in before} == before
    r = procs.run(["ngspice", "-v"], deck_dir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert r.returncode == 0 and "ngspice" in r.stdout and procs.children() == []


def test_kill_all_inside_a_held_lock_returns():
    """A signal handler (kill_all) can run in the main thread while that thread holds procs._lock (inside
    spawn, unregister or children): the lock is re-entrant, so the handler does not wait on itself.  The
    type is checked first, so that a plain Lock fails here instead of hanging the call below."""
    import threading
    from heldreset_tables import procs
    assert type(procs._lock) is type(threading.RLock())
    with procs._lock:
        assert procs.kill_all() == []
