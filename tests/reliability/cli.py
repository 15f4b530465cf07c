"""Catalog items 5 and 6: the run's exit codes, and path problems found before anything is made.

Runs of `python -m heldreset_tables run` on small specs: spec/tt.toml with inv_1 alone (a complete run, exit
0), inv_1 without its capacitance arc (a cell not measured in full is left out: exit 3), and specs or
folders with a path problem (exit 2, one line, nothing made, no extraction)."""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from heldreset_tables import cli, outputs, pipeline
from heldreset_tables.spec import load

ROOT = Path(__file__).resolve().parent.parent.parent
SPEC = ROOT / "spec" / "tt.toml"
INV = "sky130_fd_sc_hd__inv_1"


def _spec(folder: Path, arcs=("combinational", "capacitance"), old=None, new=None, name="tt.toml") -> Path:
    """spec/tt.toml with inv_1 alone (arcs), written to folder/spec/<name>; its outputs go to folder/libs
    and folder/reports."""
    text = SPEC.read_text()
    head = text[:text.index("[[cell]]")]
    study = head[head.index("[criterion_study]"):head.index("[grids]")]
    head = head.replace(study, "")                  # the criterion study is of flops: none here
    if old is not None:
        assert head.count(old) == 1, old
        head = head.replace(old, new)
    p = folder / "spec" / name
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(head + f'[[cell]]\nname = "{INV}"\nkind = "comb"\narcs = {json.dumps(list(arcs))}\n')
    return p


def _run(args, cwd: Path, env=None, prefix=()) -> subprocess.CompletedProcess:
    e = dict(os.environ, PYTHONPATH=str(ROOT / "src"), MPLCONFIGDIR=str(cwd / ".mpl"))
    e.update(env or {})
    return subprocess.run([*prefix, sys.executable, "-m", "heldreset_tables", *args], cwd=cwd, env=e,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def _tree(folder: Path) -> list[str]:
    return sorted(str(p.relative_to(folder)) for p in folder.rglob("*") if ".mpl" not in p.parts)


# ------------------------------------------------------------------------------------------------
# exit codes of whole runs, in a folder whose path has spaces

@pytest.fixture(scope="module")
def spaced(tmp_path_factory):
    """A folder with a space in its own name and in its parent's: the runs below extract, run LVS,
    simulate and write there."""
    d = tmp_path_factory.mktemp("rel cli") / "a project"
    d.mkdir()
    return d


def test_a_complete_run_exits_0_in_a_folder_with_spaces(spaced):
    """inv_1 alone, every arc and limit of the kit's cell measured: the cell is written whole, no point
    fails, exit 0 (cli.EXIT_COMPLETE).  Every path (spec, build, cache, outputs) has spaces."""
    spec = _spec(spaced / "complete run")
    build = spaced / "build dir"
    p = _run(["run", str(spec), "--build", str(build), "--workers", "2"], spaced)
    assert p.returncode == cli.EXIT_COMPLETE == 0, p.stdout[-3000:] + p.stderr[-3000:]
    s = json.loads((spaced / "complete run" / "reports" / "tt_025C_1v80.json").read_text())
    assert s["cells_written"] == [INV] and not s["failed_points"] and not cli.incomplete(s)
    assert (build / "layout" / f"{INV}.ext.spice").is_file()
    assert (spaced / "complete run" / "libs" / "heldreset_tables__tt_025C_1v80.lib").is_file()
    assert "incomplete" not in p.stderr


def test_a_run_with_a_cell_left_out_exits_3(spaced):
    """The same cell under a kit gate of 0.01 % (a spec whose bound inv_1 misses): the library to time designs
    with leaves the cell out; the outputs are written and the run exits 3 (cli.EXIT_INCOMPLETE), saying why.
    It reads the complete run's cache when that ran first (the same decks)."""
    spec = _spec(spaced / "left out", old="median_rel_error = 0.10 ", new="median_rel_error = 0.0001 ")
    # and a named corner override, which the run prints and the report writes (catalog item 7)
    spec.write_text(spec.read_text().replace('model_section = "tt"', 'model_section = "tt"\n'
                                             'corner_override = "reliability test of the override line"', 1))
    p = _run(["run", str(spec), "--build", str(spaced / "build left out"), "--cache",
              str(spaced / "build dir" / "cache"), "--workers", "2"], spaced)
    assert p.returncode == cli.EXIT_INCOMPLETE == 3, p.stdout[-3000:] + p.stderr[-3000:]
    assert f"left out of the library: {INV}" in p.stderr
    assert "[run] corner checks left out, as the spec says: reliability test of the override line" in p.stdout
    assert ("Corner checks left out, as the spec says (`[kit] corner_override`): reliability test of the "
            "override line") in (spaced / "left out" / "reports" / "tt_025C_1v80.md").read_text()
    s = json.loads((spaced / "left out" / "reports" / "tt_025C_1v80.json").read_text())
    assert s["cells_written"] == [] and s["cells_left_out"] == [INV] and not s["failed_points"]
    assert (spaced / "left out" / "libs" / "ungated" / "heldreset_tables__tt_025C_1v80.lib").is_file()
    # every cell left out: the library says it holds none (an older library is never left in its place),
    # and OpenSTA reads it
    lib = spaced / "left out" / "libs" / "heldreset_tables__tt_025C_1v80.lib"
    text = lib.read_text()
    assert "THIS LIBRARY HOLDS NO CELL" in text and "cell (" not in text
    tcl = spaced / "empty.tcl"
    tcl.write_text(f"read_liberty {{{lib}}}\nputs \"libs: [get_full_name [get_libs *]]\"\nexit\n")
    r = subprocess.run(["sta", "-no_init", "-exit", tcl.name], cwd=spaced, capture_output=True, text=True)
    assert "libs: heldreset_tables__tt_025C_1v80" in r.stdout and "Error" not in r.stdout + r.stderr, r.stdout


def test_incomplete_names_each_reason():
    """cli.incomplete: complete only with no failed point, no table not measured and every cell written;
    one reason alone makes the run incomplete, each named."""
    ok = {"cells": ["a", "b"], "cells_written": ["a", "b"], "failed_points": [], "misses": [
        {"item": "x", "reason": "class delay misses the kit gate"}]}
    assert cli.incomplete(ok) == []
    assert cli.incomplete(dict(ok, failed_points=[{"item": "p", "reason": "r"}])) == ["1 point(s) failed"]
    assert cli.incomplete(dict(ok, misses=[{"item": "t", "reason": "not measured: x"}])) == [
        "1 table(s) or capacitance(s) not measured"]
    assert cli.incomplete(dict(ok, cells_written=["b"])) == ["1 cell(s) left out of the library: a"]
    assert cli.incomplete(dict(ok, cells_written=["a"])) == ["1 cell(s) left out of the library: b"]


def test_a_failed_point_makes_the_run_exit_3(tmp_path, monkeypatch, capsys):
    """A run whose summary lists a failed point (the rest measured, every cell written) exits 3."""
    summary = {"cells": [INV], "cells_written": [INV], "misses": [],
               "failed_points": [{"item": f"{INV} A->Y cell_rise [0,0]", "reason": "ngspice: timestep too small"}]}
    monkeypatch.setattr(pipeline, "main_job", lambda *a, **k: summary)
    assert cli.main(["run", str(_spec(tmp_path))]) == cli.EXIT_INCOMPLETE
    assert "1 point(s) failed" in capsys.readouterr().err
    summary["failed_points"] = []
    assert cli.main(["run", str(_spec(tmp_path))]) == cli.EXIT_COMPLETE


def test_an_error_once_simulation_began_exits_1(tmp_path, monkeypatch, capsys):
    """An output set that cannot be put in place (after the simulation) exits 1 with one line."""
    def planted(*a, **k):
        raise outputs.OutputError("the output set failed midway: planted")
    monkeypatch.setattr(pipeline, "main_job", planted)
    assert cli.main(["run", str(_spec(tmp_path))]) == cli.EXIT_ERROR == 1
    err = capsys.readouterr().err
    assert err.strip() == "error: the output set failed midway: planted"


def test_an_extraction_failure_exits_2_before_any_simulation(tmp_path):
    """A Magic that fails (a stand-in on PATH exiting 1) stops the run before any simulation: exit 2, one
    line saying so, no run folder and no output made."""
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    (bin_ / "magic").write_text("#!/bin/sh\necho 'planted magic failure' >&2\nexit 1\n")
    (bin_ / "magic").chmod(0o755)
    spec = _spec(tmp_path / "p")
    p = _run(["run", str(spec), "--build", str(tmp_path / "b")], tmp_path,
             env={"PATH": f"{bin_}:{os.environ['PATH']}"})
    assert p.returncode == cli.EXIT_BEFORE == 2, p.stdout + p.stderr
    assert p.stderr.startswith("error before any simulation: extraction and LVS:"), p.stderr
    assert not (tmp_path / "b" / "runs").exists() and not (tmp_path / "p" / "libs").exists()


def test_a_spec_error_exits_2(tmp_path):
    spec = _spec(tmp_path, old='vdd = "1.8V"', new='vdd = "1.8"')
    p = _run(["run", str(spec), "--build", str(tmp_path / "b")], tmp_path)
    assert p.returncode == 2 and p.stderr.startswith("spec error:"), p.stderr
    assert not (tmp_path / "b").exists()


def test_the_first_line_comes_before_the_spec_is_read(tmp_path, monkeypatch, capsys):
    """`run` prints its first line before it reads the spec (the slow start is never silent)."""
    seen = []

    def planted(path, *a, **k):
        seen.append(capsys.readouterr().out)
        raise cli.SpecError("planted")
    monkeypatch.setattr(cli, "load", planted)
    assert cli.main(["run", str(tmp_path / "x.toml")]) == 2
    assert seen == [f"[run] reading {tmp_path / 'x.toml'}\n"]


# ------------------------------------------------------------------------------------------------
# path problems: one line, exit 2, nothing made, no extraction

def _refused(p: subprocess.CompletedProcess, *words):
    assert p.returncode == cli.EXIT_BEFORE, p.stdout + p.stderr
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("error before any simulation: "), p.stderr
    for w in words:
        assert w in lines[0], (w, lines[0])
    assert "Traceback" not in p.stderr and "[extract]" not in p.stdout


def test_a_library_path_that_is_a_folder(tmp_path):
    spec = _spec(tmp_path / "p")
    lib = tmp_path / "p" / "libs" / "heldreset_tables__tt_025C_1v80.lib"
    lib.mkdir(parents=True)
    before = _tree(tmp_path)
    p = _run(["run", str(spec), "--build", str(tmp_path / "b")], tmp_path)
    _refused(p, str(lib), "a folder where a file should be")
    assert _tree(tmp_path) == before


def test_a_build_folder_that_is_a_file(tmp_path):
    spec = _spec(tmp_path / "p")
    (tmp_path / "b").write_text("a file\n")
    before = _tree(tmp_path)
    _refused(_run(["run", str(spec), "--build", str(tmp_path / "b")], tmp_path), str(tmp_path / "b"),
             "a file where a folder should be")
    assert _tree(tmp_path) == before
    _refused(_run(["run", str(spec), "--build", str(tmp_path / "b" / "deeper")], tmp_path),
             str(tmp_path / "b" / "deeper"), "cannot be made")
    assert _tree(tmp_path) == before


def test_a_reports_path_under_a_file(tmp_path):
    (tmp_path / "p").mkdir()
    (tmp_path / "p" / "blocker").write_text("x\n")
    spec = _spec(tmp_path / "p", old='reports = "../reports"', new='reports = "../blocker/reports"')
    before = _tree(tmp_path)
    _refused(_run(["run", str(spec), "--build", str(tmp_path / "b")], tmp_path), "blocker",
             "a file where a folder should be")
    assert _tree(tmp_path) == before


def _unshare_ok() -> bool:
    return shutil.which("unshare") is not None and subprocess.run(
        ["unshare", "-Urm", "true"], capture_output=True).returncode == 0


@pytest.mark.parametrize("which", ["build", "cache", "libs"])
def test_a_read_only_folder(tmp_path, which):
    """A read-only folder (a read-only bind mount in a user and mount namespace: chmod does not stop root)
    for the build folder, the cache, or the library's folder: refused before anything is made."""
    if not _unshare_ok():
        pytest.fail("unshare -Urm is not available: the read-only cases cannot run (a check that cannot run fails)")
    spec = _spec(tmp_path / "p")
    ro = {"build": tmp_path / "b", "cache": tmp_path / "c", "libs": tmp_path / "p" / "libs"}[which]
    ro.mkdir(parents=True)
    before = _tree(tmp_path)
    inner = (f"mount --bind '{ro}' '{ro}' && mount -o remount,ro,bind '{ro}' && touch '{ro}/probe' 2>/dev/null "
             f"&& echo 'the mount is writable' && exit 99; exec \"$@\"")
    p = _run(["run", str(spec), "--build", str(tmp_path / "b"), "--cache", str(tmp_path / "c")], tmp_path,
             prefix=("unshare", "-Urm", "sh", "-c", inner, "sh"))
    assert p.returncode != 99, "the read-only mount could not be made"
    _refused(p, str(ro), "read-only")
    assert _tree(tmp_path) == before


def test_tilde_is_expanded(tmp_path):
    """--build ~/b is HOME/b, never a folder named ~ (HOME/b is a file here, so the run stops at once,
    naming the expanded path)."""
    spec = _spec(tmp_path / "p")
    home = tmp_path / "home"
    home.mkdir()
    (home / "b").write_text("a file, so the run stops at once, naming the expanded path\n")
    p = _run(["run", str(spec), "--build", "~/b"], tmp_path, env={"HOME": str(home)})
    _refused(p, str(home / "b"))
    assert not (tmp_path / "~").exists()


def test_the_default_build_folder_is_per_spec_file(tmp_path):
    """Two specs of the same corner get two build folders (their locks do not meet); the same spec file
    always the same one."""
    a = load(_spec(tmp_path / "one"), tools=())
    b = load(_spec(tmp_path / "two"), tools=())
    assert a.corner == b.corner
    da, db = outputs.default_build(a, ROOT), outputs.default_build(b, ROOT)
    assert da != db and da.parent == db.parent == ROOT / "build" and da.name.startswith("tt-")
    assert outputs.default_build(load(_spec(tmp_path / "one"), tools=()), ROOT) == da
    (tmp_path / "ba").mkdir()
    (tmp_path / "bb").mkdir()
    with outputs.lock_build(tmp_path / "ba"), outputs.lock_build(tmp_path / "bb"):
        pass
    with outputs.lock_build(tmp_path / "ba"):
        with pytest.raises(outputs.RunLockedError):
            outputs.lock_build(tmp_path / "ba")


def test_check_paths_each_kind(tmp_path):
    """outputs.check_paths: each kind of problem named, and nothing made by the check."""
    (tmp_path / "f").write_text("x")
    (tmp_path / "d").mkdir()
    for folders, files, words in [([tmp_path / "f"], [], "a file where a folder should be"),
                                  ([tmp_path / "f" / "a" / "b"], [], "cannot be made"),
                                  ([], [tmp_path / "d"], "a folder where a file should be"),
                                  ([], [tmp_path / "f" / "x.lib"], "a file where a folder should be")]:
        with pytest.raises(outputs.PathError, match=words):
            outputs.check_paths(folders, files)
    outputs.check_paths([tmp_path / "new" / "deep"], [tmp_path / "n" / "y.lib"])
    assert sorted(p.name for p in tmp_path.iterdir()) == ["d", "f"]
