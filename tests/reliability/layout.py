"""Extraction and LVS under the same supervision as ngspice, in folders with spaces, with a line per cell
(issue 14, items 6, 8 and 9).  Real Magic and Netgen on the kit under $PDK_ROOT, except where a stand-in
takes one tool's place.

- Folders with spaces (and Tcl's special characters): sky130_fd_sc_hd__inv_1 extracted and LVS-clean into
  a folder whose path has a space in it and in its parent, with the kit reached through a folder with a
  space too; the netlist is the same text as one extracted into a plain folder.  LVS of a netlist in one
  such folder, run in another, with the kit's Netgen setup copied into a third: clean; a transistor removed
  there is a mismatch, and a missing netlist there is a "tool" failure.
- No survivor: `python -m heldreset_tables extract sky130_fd_sc_hd__dfrtp_1 --out DIR` runs with a stand-in
  (tests/cases/tool_standin.py, copied to a bin folder of the test as `magic` or `netgen`) first on its
  PATH; the stand-in marks that it has started and blocks until killed.  Once it has marked, the job is
  killed with SIGKILL (each tool ends because of PR_SET_PDEATHSIG, procs.spawn), SIGTERM or SIGINT (the
  job's handler ends every child first, procs.supervise); then no stand-in may be left, and the job's exit
  code is -9, 143 or 130.  The same stand-in started by a plain subprocess (no procs) outlives a SIGKILL of
  its parent: the check sees a survivor when there is one.
- One `[extract] k of n: CELL extracted and LVS-clean (S s)` line per cell, or one on_cell call per cell
  and no line; a cell that fails gets neither, and the error names it.

Waits are counts of polls (POLLS of PAUSE s, generous), never timed assertions; a job that never reaches the
stand-in within them, or ends before it, fails the test."""
from __future__ import annotations

import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from heldreset_tables import layout
from heldreset_tables.layout import ExtractError, LvsError

ROOT = Path(__file__).resolve().parent.parent.parent
STANDIN = Path(__file__).resolve().parent.parent / "cases" / "tool_standin.py"
INV = "sky130_fd_sc_hd__inv_1"
BUF = "sky130_fd_sc_hd__buf_1"
DFF = "sky130_fd_sc_hd__dfrtp_1"
POLLS = 3000
PAUSE = 0.01


def _pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must be set for these tests"
    assert Path(root).is_dir(), f"PDK_ROOT {root} is not a folder"
    return Path(root)


# --------------------------------------------------------------------------------------------
# Folders with spaces
# --------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def plain_inv(tmp_path_factory):
    rundir = tmp_path_factory.mktemp("plain")
    return layout.extract_all([INV], _pdk_root(), rundir, on_cell=lambda *a: None)[INV]


def test_inv_1_in_folders_with_spaces(tmp_path, monkeypatch, plain_inv):
    kit_root = tmp_path / "kit root"
    kit_root.symlink_to(_pdk_root(), target_is_directory=True)
    monkeypatch.setenv("PDK_ROOT", str(kit_root))         # the kit's .magicrc reads it
    rundir = tmp_path / "build dir" / "lay out"
    nets = layout.extract_all([INV], kit_root, rundir, on_cell=lambda *a: None)
    net = nets[INV]
    assert net == rundir.resolve() / f"{INV}.ext.spice" and net.is_file()
    stats = layout.check_extracted(net, INV)
    assert stats["transistors"] == 2 and stats["capacitance"] > 0
    rec = json.loads((rundir / f"{INV}.layout.json").read_text())
    assert rec["lvs"]["matched"] is True and rec["lvs"]["property_errors"] == 0
    assert "Circuits match uniquely." in (rundir / f"{INV}.lvs.out").read_text()
    assert net.read_text() == plain_inv.read_text()
    assert " " in str(layout.kit_paths(kit_root, INV).magicrc)
    assert "/kit\\ root/sky130A/" in (rundir / f"{INV}.netgen_setup.tcl").read_text()
    assert "Sourcing design .magicrc for technology sky130A" in (rundir / f"{INV}.magic.log").read_text()


def _tcl_folder(tmp_path: Path, name: str) -> Path:
    d = tmp_path / "with space" / name
    d.mkdir(parents=True)
    return d


def _setup_copy(tmp_path: Path) -> Path:
    """The kit's Netgen setup copied into a folder whose name holds a space and Tcl's special characters."""
    d = _tcl_folder(tmp_path, 'set up {x} [y] $z;"q"')
    dest = d / "sky130A_setup.tcl"
    shutil.copyfile(layout.kit_paths(_pdk_root(), INV).setup_tcl, dest)
    return dest


def test_lvs_netlist_setup_and_run_folder_each_with_spaces(tmp_path, plain_inv):
    kit = layout.kit_paths(_pdk_root(), INV)
    ext = _tcl_folder(tmp_path, "ext {a b") / plain_inv.name
    shutil.copyfile(plain_inv, ext)
    rundir = _tcl_folder(tmp_path, "lvs $dir [1]")
    summary = layout.lvs(INV, ext, kit.reference_spice, rundir, _setup_copy(tmp_path))
    assert summary["matched"] is True and summary["devices"] == 2


def test_lvs_in_folders_with_spaces_transistor_removed_is_mismatch(tmp_path, plain_inv):
    kit = layout.kit_paths(_pdk_root(), INV)
    ext = _tcl_folder(tmp_path, "ext {a b") / plain_inv.name
    lines = plain_inv.read_text().splitlines(keepends=True)
    first_fet = next(i for i, ln in enumerate(lines) if ln.startswith("X") and "fet" in ln)
    ext.write_text("".join(lines[:first_fet] + lines[first_fet + 1:]))
    with pytest.raises(LvsError) as e:
        layout.lvs(INV, ext, kit.reference_spice, _tcl_folder(tmp_path, "lvs $dir [1]"), _setup_copy(tmp_path))
    assert e.value.kind == "mismatch", str(e.value)


def test_lvs_in_folders_with_spaces_missing_netlist_fails(tmp_path):
    kit = layout.kit_paths(_pdk_root(), INV)
    ext = _tcl_folder(tmp_path, "ext {a b") / f"{INV}.ext.spice"
    with pytest.raises(LvsError) as e:
        layout.lvs(INV, ext, kit.reference_spice, _tcl_folder(tmp_path, "lvs $dir [1]"), _setup_copy(tmp_path))
    assert e.value.kind == "tool"


def test_tcl_word_reads_back_as_one_list_element():
    """_tcl_word's text, read back by Tcl (tclsh, when this machine has it) as a list of it and a cell
    name, gives the string back and the cell name second."""
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        pytest.fail("tclsh is not on PATH: the Tcl reading of _tcl_word cannot be checked")
    names = ["/a b/c.spice", "x {y", "x}y", "[exec true]", "$HOME", 'q"t', "a;b", "back\\slash", "tab\there"]
    script = "".join(f"set l {{{layout._tcl_word(n)} cell}}\nputs [llength $l]|[lindex $l 0]|[lindex $l 1]\n"
                     for n in names)
    out = subprocess.run([tclsh], input=script, capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    assert out.stdout.splitlines() == [f"2|{n}|cell" for n in names]


# --------------------------------------------------------------------------------------------
# No survivor
# --------------------------------------------------------------------------------------------

def _standin(tmp: Path, tool: str) -> tuple[Path, Path]:
    """(bin folder holding the stand-in as `tool`, the folder it writes its marks into)."""
    shebang = f"#!{sys.executable}\n"
    assert len(shebang) < 250 and " " not in sys.executable, f"interpreter path unfit for a #! line: {shebang!r}"
    bindir, marks = tmp / "standin-bin", tmp / "standin-marks"
    bindir.mkdir()
    marks.mkdir()
    exe = bindir / tool
    exe.write_text(shebang + STANDIN.read_text())
    exe.chmod(0o755)
    return bindir, marks


def _marked(marks: Path) -> list[int]:
    return sorted(int(f.name.split("-", 1)[1]) for f in marks.glob("started-*"))


def _stat(pid: int):
    """(comm, state, ppid) of pid from /proc, or None when there is no such process."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    rest = stat[stat.rindex(")") + 2:].split()
    return stat[stat.index("(") + 1:stat.rindex(")")], rest[0], int(rest[1])


def _is_standin(pid: int, tool: str) -> bool:
    """A live process named after the tool (a stand-in's pid not reused by another program)."""
    s = _stat(pid)
    return s is not None and s[0] == tool and s[1] not in ("Z", "X")


def _working_in(folder: Path) -> list[int]:
    """Live processes whose working folder is folder or inside it (the tools run in the --out folder): a
    stand-in that was started but had not yet written its mark is found too."""
    folder = str(folder.resolve())
    out = []
    for d in Path("/proc").iterdir():
        if not d.name.isdigit() or int(d.name) == os.getpid():
            continue
        try:
            cwd = os.readlink(d / "cwd")
        except OSError:
            continue
        s = _stat(int(d.name))
        if (cwd == folder or cwd.startswith(folder + os.sep)) and s and s[1] not in ("Z", "X"):
            out.append(int(d.name))
    return out


def _left(marks: Path, out: Path, tool: str) -> list[int]:
    """Stand-ins (and any process working in out) still alive after POLLS polls; an empty list as soon as
    none is."""
    left = []
    for _ in range(POLLS):
        left = sorted(set(k for k in _marked(marks) if _is_standin(k, tool)) | set(_working_in(out)))
        if not left:
            break
        time.sleep(PAUSE)
    return left


def _cleanup(marks: Path, out: Path, tool: str) -> None:
    """SIGKILL every stand-in of this test still alive (by pid, each checked to be one of ours)."""
    for k in set(_marked(marks)) | set(_working_in(out)):
        if _is_standin(k, tool):
            try:
                os.kill(k, signal.SIGKILL)
            except ProcessLookupError:
                pass


def _wait_for_mark(p, marks: Path, log: Path) -> list[int]:
    for _ in range(POLLS * 4):
        got = _marked(marks)
        if got:
            return got
        if p.poll() is not None:
            break
        time.sleep(PAUSE)
    state = (f"ended first, with exit code {p.returncode}" if p.poll() is not None
             else "was still running, and has been killed")
    p.kill()
    p.wait()
    pytest.fail(f"the job never reached the stand-in within {POLLS * 4} polls; it {state}:\n"
                f"{log.read_text()[-3000:]}")


@pytest.mark.parametrize("sig", [signal.SIGKILL, signal.SIGTERM, signal.SIGINT], ids=lambda s: s.name)
@pytest.mark.parametrize("tool", ["magic", "netgen"])
def test_no_tool_outlives_the_extract_job(tmp_path, tool, sig):
    bindir, marks = _standin(tmp_path, tool)
    out = tmp_path / "out"
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), HRT_STANDIN_MARKS=str(marks),
               PATH=f"{bindir}{os.pathsep}{os.environ.get('PATH', '')}")
    log_path = tmp_path / "job.log"
    log = open(log_path, "w")
    p = subprocess.Popen([sys.executable, "-m", "heldreset_tables", "extract", DFF, "--out", str(out)],
                         cwd=tmp_path, env=env, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    try:
        [pid] = _wait_for_mark(p, marks, log_path)
        s = _stat(pid)
        assert p.poll() is None and s is not None and s[0] == tool and s[2] == p.pid, (s, log_path.read_text())
        if tool == "netgen":                # Magic (the real one) has run and written the netlist
            assert (out / f"{DFF}.ext.spice").is_file()
        os.kill(p.pid, sig)
        p.wait()
        left = _left(marks, out, tool)
        assert not left, f"{tool} {left} still running after {sig.name} of the extract job"
        if sig == signal.SIGKILL:
            assert p.returncode == -signal.SIGKILL
        else:
            assert p.returncode == 128 + sig, log_path.read_text()[-3000:]
            assert f"stopped by signal {int(sig)}" in log_path.read_text()
    finally:
        if p.poll() is None:
            p.kill()
            p.wait()
        _cleanup(marks, out, tool)
        log.close()


def test_a_tool_started_without_procs_survives_and_is_seen(tmp_path):
    """The check above sees a survivor when there is one: a parent that starts the stand-in with a plain
    subprocess.Popen (no own group, no PDEATHSIG) and is killed with SIGKILL leaves it running."""
    bindir, marks = _standin(tmp_path, "magic")
    out = tmp_path / "out"
    out.mkdir()
    env = dict(os.environ, HRT_STANDIN_MARKS=str(marks))
    parent = ("import subprocess, sys; subprocess.Popen([sys.argv[1]], cwd=sys.argv[2], "
              "stdin=subprocess.DEVNULL).wait()")
    log_path = tmp_path / "parent.log"
    with open(log_path, "w") as log:
        p = subprocess.Popen([sys.executable, "-c", parent, str(bindir / "magic"), str(out)], env=env,
                             stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        try:
            [pid] = _wait_for_mark(p, marks, log_path)
            os.kill(p.pid, signal.SIGKILL)
            p.wait()
            for _ in range(POLLS):           # reparented once its parent has gone
                s = _stat(pid)
                if s is None or s[2] != p.pid:
                    break
                time.sleep(PAUSE)
            assert _is_standin(pid, "magic") and _stat(pid)[2] != p.pid
            assert pid in _working_in(out)
        finally:
            _cleanup(marks, out, "magic")
    assert not _left(marks, out, "magic")


# --------------------------------------------------------------------------------------------
# One line per cell
# --------------------------------------------------------------------------------------------

_LINE = re.compile(r"\[extract\] (\d+) of (\d+): (\S+) extracted and LVS-clean \((\d+\.\d) s\)")


def test_one_line_per_cell(tmp_path, capsys):
    nets = layout.extract_all([INV, BUF], _pdk_root(), tmp_path / "run")
    said = capsys.readouterr().out.splitlines()
    assert len(said) == 2, said
    got = [_LINE.fullmatch(s) for s in said]
    assert all(got), said
    assert [(m[1], m[2], m[3]) for m in got] == [("1", "2", INV), ("2", "2", BUF)]
    assert set(nets) == {INV, BUF}


def test_on_cell_called_once_per_cell_and_nothing_printed(tmp_path, capsys):
    calls = []
    layout.extract_all([INV, BUF], _pdk_root(), tmp_path / "run", on_cell=lambda *a: calls.append(a))
    assert capsys.readouterr().out == ""
    assert [c[:3] for c in calls] == [(INV, 1, 2), (BUF, 2, 2)]
    assert all(isinstance(c[3], float) and c[3] > 0 for c in calls)


def test_a_failed_cell_gets_no_line_and_is_named(tmp_path, capsys):
    with pytest.raises(ExtractError, match="sky130_fd_sc_hd__nosuch_1"):
        layout.extract_all([INV, "sky130_fd_sc_hd__nosuch_1", BUF], _pdk_root(), tmp_path / "run")
    said = capsys.readouterr().out.splitlines()
    assert len(said) == 1 and _LINE.fullmatch(said[0]) and said[0].startswith(f"[extract] 1 of 3: {INV} "), said


def test_no_cells_no_line(tmp_path, capsys):
    assert layout.extract_all([], _pdk_root(), tmp_path / "run") == {}
    assert capsys.readouterr().out == ""
