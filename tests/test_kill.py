"""The main job's ngspice children end with it.  A copy of spec/tt.toml cut down to inv_1 (one cell, a
quick extraction) is run as `python -m heldreset_tables run` in a temporary folder, with a stand-in for
ngspice first on its PATH (tests/cases/ngspice_standin.py, copied to a bin folder of the test as `ngspice`):
each kept session the job starts is a stand-in, which answers the session's load marker, marks that the job
has sent it a run, and then blocks until it is killed.  So the job provably cannot finish (or release its
build folder's lock) before the test acts, however fast or slow the machine.

- Once a stand-in has been sent a run (so the job has started every session of that round, and its main
  thread waits on them), the main process is killed: with SIGKILL (no Python code runs; each child ends
  because of PR_SET_PDEATHSIG, procs.spawn) and with SIGTERM (the job's handler ends every child first,
  procs.supervise).  Then no stand-in may be left.
- A second run on the same build folder, while the first holds its lock (the first has reached ngspice,
  which the lock comes before, and is still running when the second has returned), stops at once with a
  non-zero exit, naming the first's process id.  The first is then killed, and no stand-in may be left.

Waits are counts of polls (POLLS of PAUSE s, generous), never timed assertions; a job that never reaches
the stand-in within them, or ends before it, fails the test."""
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STANDIN = Path(__file__).resolve().parent / "cases" / "ngspice_standin.py"
POLLS = 12000
PAUSE = 0.05


def _spec(tmp: Path) -> Path:
    text = (ROOT / "spec" / "tt.toml").read_text()
    head = text[:text.index("[[cell]]")]
    # the criterion study names dfrtp_1, which this spec does not hold: its cells line goes (the study is
    # not run here)
    head = "\n".join(ln for ln in head.splitlines() if not ln.startswith("cells = ")) + "\n"
    d = tmp / "spec"
    d.mkdir(parents=True, exist_ok=True)
    p = d / "inv.toml"
    p.write_text(head + '[[cell]]\nname = "sky130_fd_sc_hd__inv_1"\nkind = "comb"\narcs = ["combinational", '
                        '"capacitance"]\n')
    return p


def _standin(tmp: Path) -> tuple[Path, Path]:
    """(bin folder holding the stand-in as `ngspice`, the folder it writes its marks into)."""
    shebang = f"#!{sys.executable}\n"
    assert len(shebang) < 250 and " " not in sys.executable, f"interpreter path unfit for a #! line: {shebang!r}"
    bindir, marks = tmp / "standin-bin", tmp / "standin-marks"
    bindir.mkdir()
    marks.mkdir()
    exe = bindir / "ngspice"
    exe.write_text(shebang + STANDIN.read_text())
    exe.chmod(0o755)
    return bindir, marks


def _marked(marks: Path, name: str) -> list[int]:
    return sorted(int(f.name.split("-", 1)[1]) for f in marks.glob(f"{name}-*"))


def _stat(pid: int):
    """(comm, state, ppid) of pid from /proc, or None when there is no such process."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    rest = stat[stat.rindex(")") + 2:].split()
    return stat[stat.index("(") + 1:stat.rindex(")")], rest[0], int(rest[1])


def _alive(pid: int) -> bool:
    s = _stat(pid)
    return s is not None and s[1] not in ("Z", "X")


def _is_standin(pid: int) -> bool:
    """A live process named ngspice (a stand-in's pid not reused by another program)."""
    s = _stat(pid)
    return s is not None and s[0] == "ngspice" and s[1] not in ("Z", "X")


def _ngspice_children(pid: int) -> list[int]:
    """Live processes named ngspice whose parent is pid."""
    out = []
    for d in Path("/proc").iterdir():
        if d.name.isdigit():
            s = _stat(int(d.name))
            if s and s[0] == "ngspice" and s[2] == pid and s[1] not in ("Z", "X"):
                out.append(int(d.name))
    return out


def _working_in(folder: Path) -> list[int]:
    """Live processes whose working folder is folder or inside it (the job's sessions run in
    BUILD/runs/wN): a stand-in that was started but had not yet written a mark is found too."""
    folder = str(folder.resolve())
    out = []
    for d in Path("/proc").iterdir():
        if not d.name.isdigit() or int(d.name) == os.getpid():
            continue
        try:
            cwd = os.readlink(d / "cwd")
        except OSError:                         # ended, a zombie, or not ours
            continue
        if (cwd == folder or cwd.startswith(folder + os.sep)) and _alive(int(d.name)):
            out.append(int(d.name))
    return out


def _start(tmp: Path, build: Path, bindir: Path, marks: Path):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), MPLCONFIGDIR=str(tmp / "mpl"),
               PATH=f"{bindir}{os.pathsep}{os.environ.get('PATH', '')}", HRT_STANDIN_MARKS=str(marks))
    log = open(tmp / "job.log", "w")
    p = subprocess.Popen([sys.executable, "-m", "heldreset_tables", "run", str(_spec(tmp)), "--build", str(build),
                          "--workers", "2"], cwd=tmp, env=env, stdout=log, stderr=subprocess.STDOUT,
                         stdin=subprocess.DEVNULL)
    return p, log


def _wait_for_mark(p, tmp: Path, marks: Path, name: str) -> list[int]:
    """The pids of the stand-ins that wrote `name` marks, once there is one; fails the test (killing the
    job) if the job ends first or none comes within POLLS polls."""
    for _ in range(POLLS):
        got = _marked(marks, name)
        if got:
            return got
        if p.poll() is not None:
            break
        time.sleep(PAUSE)
    state = (f"ended first, with exit code {p.returncode}" if p.poll() is not None
             else "was still running, and has been killed")
    p.kill()
    p.wait()
    pytest.fail(f"the job never reached the ngspice stand-in (a {name!r} mark) within {POLLS} polls; it "
                f"{state}:\n{(tmp / 'job.log').read_text()[-3000:]}")


def _left(marks: Path, build: Path) -> list[int]:
    """Stand-ins still alive after POLLS polls (an empty list as soon as none is)."""
    left = []
    for _ in range(POLLS):
        left = sorted(set(k for k in _marked(marks, "started") if _is_standin(k)) | set(_working_in(build)))
        if not left:
            break
        time.sleep(PAUSE)
    return left


def _cleanup(marks: Path, build: Path) -> None:
    """SIGKILL every stand-in of this test still alive (by pid, each checked to be one of ours)."""
    for k in set(_marked(marks, "started")) | set(_working_in(build)):
        if _is_standin(k):
            try:
                os.kill(k, signal.SIGKILL)
            except ProcessLookupError:
                pass


@pytest.mark.parametrize("sig", [signal.SIGKILL, signal.SIGTERM])
def test_no_ngspice_outlives_the_main_job(tmp_path, sig):
    build = tmp_path / "build"
    bindir, marks = _standin(tmp_path)
    p, log = _start(tmp_path, build, bindir, marks)
    try:
        _wait_for_mark(p, tmp_path, marks, "running")
        # a stand-in has been sent a run: the job's main thread has started this round's sessions and waits
        # on them; none of them can answer, so the job is still running
        kids = _ngspice_children(p.pid)
        assert p.poll() is None and kids, f"no ngspice child of the job:\n{(tmp_path / 'job.log').read_text()}"
        assert set(_marked(marks, "running")) <= set(kids)
        os.kill(p.pid, sig)
        p.wait()
        left = _left(marks, build)
        assert not left, f"ngspice {left} still running after {sig.name} of the main job"
        if sig == signal.SIGTERM:
            assert p.returncode == 128 + signal.SIGTERM, (tmp_path / "job.log").read_text()[-3000:]
        else:
            assert p.returncode == -signal.SIGKILL
    finally:
        if p.poll() is None:
            p.kill()
            p.wait()
        _cleanup(marks, build)
        log.close()


def test_a_second_run_on_the_same_build_folder_stops_at_once(tmp_path):
    build = tmp_path / "build"
    bindir, marks = _standin(tmp_path)
    p, log = _start(tmp_path, build, bindir, marks)
    try:
        # the first run has reached ngspice (its lock comes before extraction and simulation) and cannot end:
        # its stand-ins never answer a run
        _wait_for_mark(p, tmp_path, marks, "started")
        assert (build / ".lock").read_text().strip() == str(p.pid)
        # the second run: the real ngspice on PATH, no stand-in (should the lock not stop it, it would run to
        # its end and fail the checks below, rather than block)
        env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), MPLCONFIGDIR=str(tmp_path / "mpl"))
        env.pop("HRT_STANDIN_MARKS", None)
        q = subprocess.run([sys.executable, "-m", "heldreset_tables", "run", str(_spec(tmp_path)), "--build",
                            str(build), "--workers", "1"], cwd=tmp_path, env=env, capture_output=True, text=True,
                           stdin=subprocess.DEVNULL)
        assert q.returncode == 2, q.stdout + q.stderr      # cli.EXIT_BEFORE: an error before any simulation
        assert re.search(rf"\bprocess {p.pid}\b", q.stderr + q.stdout), q.stderr + q.stdout
        # stopped before it extracted or simulated: its only line is the one it prints before reading the spec
        assert [l for l in q.stdout.splitlines() if l.strip()] == [f"[run] reading {_spec(tmp_path)}"], q.stdout
        assert p.poll() is None                            # the first held the lock all along
    finally:
        p.kill()
        p.wait()
        log.close()
        left = _left(marks, build)
        _cleanup(marks, build)
    assert not left, f"ngspice stand-ins {left} still running after the first run was killed"
