"""The main job's ngspice children end with it.  A copy of spec/tt.toml cut down to inv_1 (one cell, a
quick extraction) is run as `python -m heldreset_tables run` in a temporary folder; once its kept ngspice
sessions are running, the main process is killed: with SIGKILL (no Python code runs; each child ends
because of PR_SET_PDEATHSIG, procs.spawn) and with SIGTERM (the job's handler ends every child first,
procs.supervise).  Then no ngspice child of the job may be left.  A second run on the same build folder
while the first holds it (the first is stopped with SIGSTOP meanwhile, so that it cannot end first) stops at
once, naming the first's process id.

Waits are counts of polls (POLLS of PAUSE s), never timed assertions; a job that never starts ngspice
within them fails the test."""
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
POLLS = 2400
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


def _ngspice_children(pid: int) -> list[int]:
    """ngspice processes whose parent is pid."""
    out = []
    for d in Path("/proc").iterdir():
        if not d.name.isdigit():
            continue
        try:
            stat = (d / "stat").read_text()
            comm = stat[stat.index("(") + 1:stat.rindex(")")]
            ppid = int(stat[stat.rindex(")") + 2:].split()[1])
        except (OSError, ValueError):
            continue
        if comm == "ngspice" and ppid == pid:
            out.append(int(d.name))
    return out


def _alive(pid: int) -> bool:
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return False
    return stat[stat.rindex(")") + 2] != "Z"


def _start(tmp: Path, build: Path):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), MPLCONFIGDIR=str(tmp / "mpl"))
    log = open(tmp / "job.log", "w")
    p = subprocess.Popen([sys.executable, "-m", "heldreset_tables", "run", str(_spec(tmp)), "--build", str(build),
                          "--workers", "2"], cwd=tmp, env=env, stdout=log, stderr=subprocess.STDOUT,
                         stdin=subprocess.DEVNULL)
    return p, log


def _wait_for_ngspice(p, tmp) -> list[int]:
    for _ in range(POLLS):
        kids = _ngspice_children(p.pid)
        if kids:
            return kids
        if p.poll() is not None:
            break
        time.sleep(PAUSE)
    p.kill()
    p.wait()
    pytest.fail(f"the job started no ngspice within {POLLS} polls:\n{(tmp / 'job.log').read_text()[-3000:]}")


@pytest.mark.parametrize("sig", [signal.SIGKILL, signal.SIGTERM])
def test_no_ngspice_outlives_the_main_job(tmp_path, sig):
    p, log = _start(tmp_path, tmp_path / "build")
    kids = _wait_for_ngspice(p, tmp_path)
    try:
        os.kill(p.pid, sig)
        p.wait()
        left = kids
        for _ in range(POLLS):
            left = [k for k in kids if _alive(k)]
            if not left:
                break
            time.sleep(PAUSE)
        assert not left, f"ngspice {left} still running after {sig.name} of the main job"
        if sig == signal.SIGTERM:
            assert p.returncode == 128 + signal.SIGTERM
    finally:
        for k in kids:
            if _alive(k):
                os.kill(k, signal.SIGKILL)
        log.close()


def test_a_second_run_on_the_same_build_folder_stops_at_once(tmp_path):
    build = tmp_path / "build"
    p, log = _start(tmp_path, build)
    try:
        _wait_for_ngspice(p, tmp_path)
        # the first run is stopped (SIGSTOP) while it holds the lock, so that it cannot finish and release the
        # lock before the second run reaches it, however fast either runs
        os.kill(p.pid, signal.SIGSTOP)
        env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), MPLCONFIGDIR=str(tmp_path / "mpl"))
        q = subprocess.run([sys.executable, "-m", "heldreset_tables", "run", str(_spec(tmp_path)), "--build",
                            str(build), "--workers", "1"], cwd=tmp_path, env=env, capture_output=True, text=True)
        assert q.returncode != 0
        assert re.search(rf"\b{p.pid}\b", q.stderr + q.stdout), q.stderr + q.stdout
        assert "[run]" not in q.stdout                     # stopped before it extracted or simulated
    finally:
        p.kill()
        p.wait()
        log.close()
