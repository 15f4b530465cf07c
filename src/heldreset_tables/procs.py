"""Process control for ngspice children: none outlives the Python process that started it.

- spawn() starts a child in its own process group (a new session), so that a whole group can be killed
  and a Ctrl-C at the terminal reaches only this process, and sets PR_SET_PDEATHSIG = SIGKILL in the
  child (prctl through ctypes on libc): the kernel kills the child when its parent dies, even by
  SIGKILL, where no Python code runs.  The child is registered.
- kill_all() sends SIGKILL to the process group of every registered child that has not been reaped,
  then polls each until it has ended (reaping it unless another wait holds it).
- install_signal_handlers() makes SIGINT and SIGTERM kill every child (kill_all) and then raise
  KeyboardInterrupt (SIGINT) or SystemExit(128 + signum) (SIGTERM); supervise() is its context-manager
  form.

PDEATHSIG is tied to the *thread* that spawned the child, not to the process: Linux sends the signal
when that thread ends, even if the rest of the process goes on.  Spawn from a long-lived thread (the
main thread, or a worker thread that waits for its child before it ends); a child spawned from a
short-lived thread is killed when that thread returns.  Linux only.

prctl runs in the child between fork and exec through Popen's preexec_fn, which Python documents as
unsafe when the parent has other threads (a lock held by another thread at the fork stays held in
the child).  The function it runs calls only a libc function resolved before the fork and os
functions (no I/O, no imports).
"""
from __future__ import annotations

import contextlib
import ctypes
import ctypes.util
import os
import signal
import subprocess
import threading
import time

PR_SET_PDEATHSIG = 1                    # <linux/prctl.h>

_libc = ctypes.CDLL(ctypes.util.find_library("c") or "libc.so.6", use_errno=True)
_prctl = _libc.prctl
_prctl.argtypes = [ctypes.c_int, ctypes.c_ulong, ctypes.c_ulong, ctypes.c_ulong, ctypes.c_ulong]
_prctl.restype = ctypes.c_int

# Re-entrant: kill_all runs inside signal handlers, in the main thread, which may be inside a `with _lock:`
# block of spawn, unregister or children when the signal arrives; a plain Lock would then wait on itself.
_lock = threading.RLock()
_children: list[subprocess.Popen] = []

# kill_all polls each killed child until it has ended (never blocking: see kill_all), at most this many
# polls per child with a pause of REAP_PAUSE seconds between them.
REAP_POLLS = 200
REAP_PAUSE = 0.01


def _pdeathsig_preexec(parent_pid: int):
    """The function run in the child between fork and exec: PDEATHSIG = SIGKILL, and if the parent has
    already died (the child was reparented before prctl ran), kill itself.  It only calls a libc
    function resolved before the fork and os functions."""

    sigkill = int(signal.SIGKILL)

    def preexec():
        if _prctl(PR_SET_PDEATHSIG, sigkill, 0, 0, 0) != 0:
            os._exit(127)
        if os.getppid() != parent_pid:
            os.kill(os.getpid(), sigkill)

    return preexec


def spawn(args, cwd, **popen_kwargs) -> subprocess.Popen:
    """Start args in cwd as a child in its own session and process group, with PDEATHSIG = SIGKILL,
    and register it for kill_all.  popen_kwargs go to subprocess.Popen (not start_new_session,
    process_group or preexec_fn, which this sets).

    The child is killed by the kernel when the thread that called spawn ends (see the module
    docstring): call it from the main thread or a thread that outlives the child."""
    for k in ("start_new_session", "process_group", "preexec_fn"):
        if k in popen_kwargs:
            raise ValueError(f"spawn sets {k} itself")
    p = subprocess.Popen(args, cwd=cwd, start_new_session=True, preexec_fn=_pdeathsig_preexec(os.getpid()),
                         **popen_kwargs)
    with _lock:
        _children[:] = [c for c in _children if c.returncode is None]
        _children.append(p)
    return p


def run(args, cwd, **popen_kwargs) -> subprocess.CompletedProcess:
    """spawn(), wait for the child (communicate, so that input= and capture_output= work as in
    subprocess.run), and unregister it.  If the wait is interrupted (KeyboardInterrupt, SystemExit),
    the child's group is killed before the exception goes on."""
    input_ = popen_kwargs.pop("input", None)
    if popen_kwargs.pop("capture_output", False):
        popen_kwargs["stdout"] = subprocess.PIPE
        popen_kwargs["stderr"] = subprocess.PIPE
    if input_ is not None:
        popen_kwargs["stdin"] = subprocess.PIPE
    p = spawn(args, cwd, **popen_kwargs)
    try:
        out, err = p.communicate(input_)
    except BaseException:
        _kill_group(p)
        p.wait()
        raise
    finally:
        unregister(p)
    return subprocess.CompletedProcess(p.args, p.returncode, out, err)


def children() -> list[subprocess.Popen]:
    """The registered children not reaped yet."""
    with _lock:
        return [c for c in _children if c.returncode is None]


def unregister(p: subprocess.Popen) -> None:
    with _lock:
        _children[:] = [c for c in _children if c is not p]


def _kill_group(p: subprocess.Popen) -> None:
    # Only a child not reaped yet: its pid (its group's id) cannot have been reused.
    if p.returncode is None:
        try:
            os.killpg(p.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


def _ended(p: subprocess.Popen) -> bool:
    """Reaped (Popen.poll, which never blocks), or dead and waiting to be reaped by whoever holds
    Popen's wait (os.waitid with WNOWAIT looks without reaping)."""
    if p.poll() is not None:
        return True
    try:
        return os.waitid(os.P_PID, p.pid, os.WEXITED | os.WNOHANG | os.WNOWAIT) is not None
    except ChildProcessError:                   # reaped by another thread's wait just now
        return True


def kill_all() -> list[int]:
    """SIGKILL the process group of every registered child, then poll each until it has ended.
    Returns the pids of the children that had not ended after REAP_POLLS polls each (empty when all
    had).

    Never blocks on a wait: kill_all runs inside signal handlers, in the main thread, possibly while
    that same thread is inside Popen.wait for one of the children and holds its wait lock, where a
    blocking wait would never return.  A child dead but not reaped there counts as ended; the wait
    that was interrupted reaps it."""
    with _lock:
        kids = [c for c in _children if c.returncode is None]
    for p in kids:
        _kill_group(p)
    left = []
    for p in kids:
        for _ in range(REAP_POLLS):
            if _ended(p):
                break
            time.sleep(REAP_PAUSE)
        else:
            left.append(p)
    with _lock:                 # keep the ones still running and any spawned meanwhile
        _children[:] = [c for c in _children if c.returncode is None and (c in left or c not in kids)]
    return [p.pid for p in left]


last_signal = None                      # the signal the handler last acted on (for the exit status)


def _handler(signum, frame):
    global last_signal
    last_signal = signum
    kill_all()
    if signum == signal.SIGINT:
        raise KeyboardInterrupt
    raise SystemExit(128 + signum)


def install_signal_handlers() -> dict:
    """SIGINT and SIGTERM: kill all children, then raise KeyboardInterrupt (SIGINT) or
    SystemExit(128 + signum) (SIGTERM).  Returns {signum: previous handler} for
    restore_signal_handlers.  Only from the main thread (signal.signal's rule)."""
    prev = {}
    for s in (signal.SIGINT, signal.SIGTERM):
        prev[s] = signal.signal(s, _handler)
    return prev


def restore_signal_handlers(previous: dict) -> None:
    for s, h in previous.items():
        signal.signal(s, h if h is not None else signal.SIG_DFL)


@contextlib.contextmanager
def supervise():
    """with supervise(): ... installs the handlers, and on leaving the block (normally or by an
    exception) kills every child still registered and restores the previous handlers."""
    prev = install_signal_handlers()
    try:
        yield
    finally:
        try:
            kill_all()
        finally:
            restore_signal_handlers(prev)
