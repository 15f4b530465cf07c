"""Nothing lost, nothing mixed: the main job's output folders are checked before any extraction, a build
folder is locked for one run, run names are unique to the second and name the spec text, the outputs are
written as one set (all or none), and a run whose values did not change writes nothing.

No test here runs the characterisation: the main job is stopped where extraction would start (a planted
extract_all), and the output set is written through the main job's own writer (write_outputs_set) with
a library of the kit's own inv_1 values and a report renderer planted in its place."""
import errno
import fcntl
import hashlib
import json
import os
import subprocess
import sys
from datetime import datetime, timedelta, timezone
from pathlib import Path

import pytest

from heldreset_tables import outputs, pipeline, report, unmet
from heldreset_tables.characterize import COMB, ArcDef, Outcome, build_cells
from heldreset_tables.kit import kit_table_si, pin_caps_si, read_header
from heldreset_tables.spec import load

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "tt.toml"
INV = "sky130_fd_sc_hd__inv_1"


class ExtractionReached(Exception):
    pass


@pytest.fixture
def no_extraction(monkeypatch):
    """extract_all planted: the main job raises ExtractionReached where extraction would start."""
    calls = []

    def planted(*a, **k):
        calls.append(a)
        raise ExtractionReached()
    monkeypatch.setattr(pipeline, "extract_all", planted)
    return calls


def _spec_copy(root: Path, old: str | None = None, new: str | None = None):
    """spec/tt.toml copied to root/spec/tt.toml (its outputs then go to root/libs and root/reports)."""
    (root / "spec").mkdir(parents=True, exist_ok=True)
    text = SPEC.read_text()
    if old is not None:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    p = root / "spec" / "tt.toml"
    p.write_text(text)
    return load(p, tools=())


def _hidden(folder: Path) -> list[str]:
    return sorted(str(p) for p in folder.rglob(".*") if p.name != ".lock")


# ------------------------------------------------------------------------------------------------
# 3. output folders checked before any extraction

def test_unwritable_reports_folder_stops_the_job_before_extraction(tmp_path, no_extraction):
    """A reports folder that cannot take a file stops the main job before extraction, with an error
    naming the folder; the library folders the check made are removed again.  The folder is made
    read-only with chmod; where that does not stop writes (the tests run as root), the reports folder is
    put under a regular file instead (a path whose parent is a file cannot be made)."""
    root = tmp_path / "project"
    reports = root / "reports"
    reports.mkdir(parents=True)
    reports.chmod(0o555)
    try:
        probe = reports / "probe"
        probe.write_text("x")
        probe.unlink()
        stopped_by_chmod = False
    except PermissionError:
        stopped_by_chmod = True
    reports.chmod(0o755)
    if stopped_by_chmod:
        reports.chmod(0o555)
        spec = _spec_copy(root)
        bad = reports
    else:                                  # root: chmod does not stop writes
        (root / "blocker").write_text("a regular file, not a folder\n")
        spec = _spec_copy(root, 'reports = "../reports"', 'reports = "../blocker/reports"')
        bad = root / "blocker" / "reports"
    try:
        with pytest.raises(outputs.OutputError) as e:
            pipeline.main_job(spec, build=tmp_path / "build")
    finally:
        reports.chmod(0o755)
    assert str(bad) in str(e.value), str(e.value)
    assert not no_extraction, "extraction started before the output folders were checked"
    assert not (root / "libs").exists(), "the check left the library folder it made"


def test_check_folders_names_the_unmet_folder_and_keeps_what_it_may_write(tmp_path):
    """The folder of UNMET.md is part of the check when UNMET.md is in the set; folders that can be made
    are made and kept when every folder passes."""
    (tmp_path / "file").write_text("x\n")
    p = outputs.OutputPaths(liberty=tmp_path / "libs" / "a.lib", ungated=tmp_path / "libs" / "ungated" / "a.lib",
                            report=tmp_path / "reports" / "c.md", summary=tmp_path / "reports" / "c.json",
                            figures=tmp_path / "reports" / "c", unmet=tmp_path / "file" / "UNMET.md")
    assert tmp_path / "file" in p.folders()
    with pytest.raises(outputs.OutputError, match=str(tmp_path / "file")):
        outputs.check_folders(p.folders())
    assert not (tmp_path / "libs").exists() and not (tmp_path / "reports").exists()
    ok = outputs.OutputPaths(**{**p.__dict__, "unmet": tmp_path / "UNMET.md"})
    outputs.check_folders(ok.folders())
    assert all(d.is_dir() for d in ok.folders()) and not _hidden(tmp_path)


# ------------------------------------------------------------------------------------------------
# 5. one run per build folder

HOLDER = r"""
import fcntl, os, sys
fd = os.open(sys.argv[1], os.O_RDWR | os.O_CREAT, 0o644)
fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
os.ftruncate(fd, 0)
os.write(fd, f"{os.getpid()}\n".encode())
print("held", flush=True)
sys.stdin.read()
"""


def test_a_second_run_on_a_locked_build_folder_stops_at_once(tmp_path, no_extraction, monkeypatch):
    """Another process holds BUILD/.lock: main_job stops before extraction with an error naming that
    process's id and the lock file, and its flock is non-blocking (it cannot wait).  Once the holder is
    killed with SIGKILL the kernel releases its lock: the next main_job gets past the lock (to the
    planted extraction) and leaves its own process id in the lock file."""
    build = tmp_path / "build"
    build.mkdir()
    lock = build / ".lock"
    spec = _spec_copy(tmp_path / "project")
    holder = subprocess.Popen([sys.executable, "-c", HOLDER, str(lock)], stdin=subprocess.PIPE,
                              stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline().strip() == "held"
        real = fcntl.flock
        ops = []

        def spy(fd, op):
            ops.append(op)
            assert not op & fcntl.LOCK_EX or op & fcntl.LOCK_NB, "the build lock would wait for the other run"
            return real(fd, op)
        monkeypatch.setattr(outputs.fcntl, "flock", spy)
        with pytest.raises(outputs.RunLockedError) as e:
            pipeline.main_job(spec, build=build)
        msg = str(e.value)
        assert f"process {holder.pid}" in msg and str(lock) in msg, msg
        assert ops and not no_extraction
    finally:
        holder.kill()
        holder.wait()
    with pytest.raises(ExtractionReached):
        pipeline.main_job(spec, build=build)
    assert lock.read_text().strip() == str(os.getpid())


def test_the_lock_is_held_per_open_file_in_one_process_too(tmp_path, no_extraction):
    """A lock held through another file descriptor of this same process stops main_job too (naming this
    process's id); after release the job gets past the lock."""
    build = tmp_path / "build"
    build.mkdir()
    spec = _spec_copy(tmp_path / "project")
    with outputs.lock_build(build):
        with pytest.raises(outputs.RunLockedError, match=f"process {os.getpid()}"):
            pipeline.main_job(spec, build=build, write_outputs=False)
    with pytest.raises(ExtractionReached):
        pipeline.main_job(spec, build=build, write_outputs=False)


# ------------------------------------------------------------------------------------------------
# 6. run names

def test_run_name_is_unique_to_the_second_and_names_the_spec_text(tmp_path):
    """<corner>-<YYYYmmddTHHMMSSZ>-<8 hex of sha256 of the spec file's bytes>; one second apart gives two
    names; a spec that differs by one comment gives another hash; a time in another zone is written in
    UTC."""
    spec = load(SPEC, tools=())
    h = hashlib.sha256(SPEC.read_bytes()).hexdigest()[:8]
    t = datetime(2026, 12, 17, 15, 14, 7, tzinfo=timezone.utc)
    assert pipeline.run_name(spec, t) == f"tt_025C_1v80-20261217T151407Z-{h}"
    assert pipeline.run_name(spec, t + timedelta(seconds=1)) == f"tt_025C_1v80-20261217T151408Z-{h}"
    cet = timezone(timedelta(hours=1))
    assert pipeline.run_name(spec, datetime(2026, 12, 17, 16, 14, 7, tzinfo=cet)) == pipeline.run_name(spec, t)
    other = tmp_path / "tt.toml"
    other.write_bytes(SPEC.read_bytes() + b"# one more comment\n")
    h2 = hashlib.sha256(other.read_bytes()).hexdigest()[:8]
    assert h2 != h and pipeline.run_name(load(other, tools=()), t) == f"tt_025C_1v80-20261217T151407Z-{h2}"


# ------------------------------------------------------------------------------------------------
# 4. the output set: all or none

FIVE = ("libs/a.lib", "libs/ungated/a.lib", "reports/c.md", "reports/c.json", "UNMET.md")


def _old_five(root: Path, absent: tuple = ()) -> dict:
    old = {}
    for f in FIVE:
        p = root / f
        p.parent.mkdir(parents=True, exist_ok=True)
        if f in absent:
            old[p] = None
            continue
        p.write_bytes(f"old {f}\n".encode())
        old[p] = p.read_bytes()
    return old


def _as_before(old: dict) -> bool:
    return all((p.read_bytes() if p.exists() else None) == b for p, b in old.items())


def test_the_set_written_normally_holds_all_five(tmp_path):
    """Library, ungated library, report, summary and UNMET.md all replaced; no temporary or backup file
    left; a file of the set that was not there is made; texts, bytes and writers are accepted."""
    old = _old_five(tmp_path, absent=("UNMET.md",))
    members = {p: f"new {p.name}\n" for p in old}
    members[tmp_path / "libs" / "a.lib"] = lambda tmp: tmp.write_bytes(b"new library\n")
    members[tmp_path / "reports" / "c.json"] = b"{}\n"
    outputs.write_set(members)
    assert (tmp_path / "libs" / "a.lib").read_bytes() == b"new library\n"
    assert (tmp_path / "reports" / "c.json").read_bytes() == b"{}\n"
    for f in ("libs/ungated/a.lib", "reports/c.md", "UNMET.md"):
        assert (tmp_path / f).read_text() == f"new {Path(f).name}\n"
    assert not _hidden(tmp_path)


@pytest.mark.parametrize("absent", [(), ("libs/a.lib",)], ids=["all-there", "library-new"])
@pytest.mark.parametrize("failing", [1, 2, 3, 4, 5])
def test_a_failed_rename_leaves_every_old_file(tmp_path, monkeypatch, failing, absent):
    """The failing-th rename of the set (a planted OSError) leaves all five old files byte-identical,
    restoring those already replaced from their backups, removes a new file that was not there before,
    and leaves no temporary or backup file."""
    old = _old_five(tmp_path, absent)
    real = os.replace
    calls = []

    def planted(src, dst, *a, **k):
        calls.append(dst)
        if len(calls) == failing:
            raise OSError(errno.EIO, "planted rename failure")
        return real(src, dst, *a, **k)
    monkeypatch.setattr(os, "replace", planted)
    with pytest.raises(OSError, match="planted rename failure"):
        outputs.write_set({p: f"new {p.name}\n" for p in old})
    assert len(calls) >= failing
    assert _as_before(old)
    assert not _hidden(tmp_path)


def test_a_failed_write_leaves_every_old_file(tmp_path):
    """A writer that fails (here the fourth member, as a library that does not read back would) leaves
    all five old files byte-identical and no temporary file."""
    old = _old_five(tmp_path)

    def fails(tmp):
        tmp.write_text("half a file")
        raise pipeline.ReadBackError("planted: does not read back")
    members = {p: f"new {p.name}\n" for p in old}
    members[tmp_path / "reports" / "c.json"] = fails
    with pytest.raises(pipeline.ReadBackError):
        outputs.write_set(members)
    assert _as_before(old) and not _hidden(tmp_path)


def test_a_restore_that_fails_names_the_backup_it_kept(tmp_path, monkeypatch):
    """When putting an old file back fails too, the error names that file and the backup holding its
    old contents, and the backup is kept."""
    old = _old_five(tmp_path)
    real = os.replace
    calls = []

    def planted(src, dst, *a, **k):
        calls.append(dst)
        if len(calls) in (3, 4):          # the third rename, then the first restore
            raise OSError(errno.EIO, "planted rename failure")
        return real(src, dst, *a, **k)
    monkeypatch.setattr(os, "replace", planted)
    with pytest.raises(outputs.OutputError, match="could not be restored") as e:
        outputs.write_set({p: f"new {p.name}\n" for p in old})
    lib = tmp_path / "libs" / "ungated" / "a.lib"          # the second member: replaced, then not restored
    backup = lib.with_name(f".a.lib.old-{os.getpid()}")
    assert str(backup) in str(e.value) and backup.read_bytes() == old[lib]


# ------------------------------------------------------------------------------------------------
# 4 and 7 through the main job's own writer

def _inv_cells(spec):
    """The kit's own inv_1 tables and pin capacitance as an Outcome, and the cells built from it."""
    out = Outcome()
    outpin, _, _ = COMB[INV]
    tables = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    a = ArcDef("combinational", outpin, "A", "combinational", tables)
    for t in tables:
        out.tables[(INV, "Y", "A", "combinational", None, t)] = (
            a, kit_table_si(spec.kit_liberty, INV, "Y", "A", "combinational", t))
    out.senses[(INV, "Y", "A")] = "negative_unate"
    k = pin_caps_si(spec.kit_liberty, INV, "A")
    out.caps[(INV, "A")] = {"rise_capacitance": k["rise_capacitance"], "fall_capacitance": k["fall_capacitance"]}
    h = read_header(spec.kit_liberty)
    return h, out


def _summary(run: str, miss: str, wall: float = 1.0, transients: int = 10) -> dict:
    return {"run": run, "spec": "tt.toml", "corner": "tt_025C_1v80", "cores": 8, "workers": 8,
            "wall_seconds": wall, "transients": transients, "ngspice_processes": 2, "cache_hits": 0,
            "ngspice_failures": 0, "ngspice_retries": 0, "cells": [INV], "cells_left_out": [],
            "cells_left_out_why": {}, "reference_tables": False,
            "measured_classes": {"delay": {"points": 49, "rail_limited": 0, "median_rel_err": 0.0,
                                           "max_rel_err": 0.0, "bound": 0.1, "met": True}},
            "cell_classes": [], "misses": [{"item": miss, "reason": "planted miss"}], "failed_points": [],
            # the search and model-load figures, met (UNMET.md adds no row for them)
            "search": {"method": "itp", "transients_per_point": 5.0, "transients_per_point_by_arc": {"setup": 5.0},
                       "phases": {"itp": {"seconds": wall}},
                       "compare": {"max_abs_diff_s": 0.1e-12, "resolution_s": 0.2e-12}},
            "model_load": {"share": 0.01, "sessions": 2, "load_seconds": 1.0, "run_seconds": 99.0 + wall}}


def _study(root: Path) -> None:
    """The criterion study file UNMET.md reads beside each run summary (a missing one is an error): one
    that names no class, so it adds no note."""
    (root / "reports").mkdir(parents=True, exist_ok=True)
    (root / "reports" / "tt_025C_1v80_criterion_study.json").write_text(
        json.dumps({"run": "s", "classes": [], "rows": []}))


@pytest.fixture
def job(tmp_path, monkeypatch):
    """A project in tmp_path: spec copy, its own unmet manifest listing its summary, and the planted
    report renderer (returns the report and the summary as texts and draws one figure)."""
    root = tmp_path / "project"
    spec = _spec_copy(root)
    spec.cells = [c for c in spec.cells if c.name == INV]
    man = root / "unmet_manifest.toml"
    man.write_text('[summaries]\nfiles = ["reports/tt_025C_1v80.json"]\n\n[[item]]\nid = "cell planted_1"\n'
                   'status = "not built"\nreason = "later"\n')
    _study(root)
    monkeypatch.setattr(unmet, "MANIFEST", man)
    monkeypatch.setattr(unmet, "ROOT", root)
    monkeypatch.setattr(unmet, "OUT", root / "UNMET.md")
    rendered = []

    def render(spec_, summary, lib_path, ungated_path=None, figures=None):
        assert Path(lib_path).is_file() and Path(ungated_path).is_file()      # the staged libraries
        rendered.append(lib_path)
        summary["kit_classes"] = {}
        Path(figures).mkdir(parents=True, exist_ok=True)
        (Path(figures) / "kit_error_delay.png").write_bytes(b"png of " + summary["run"].encode())
        return f"# report of run {summary['run']}\n", json.dumps(summary, indent=1, default=str) + "\n"
    monkeypatch.setattr(report, "render_report", render)
    paths = outputs.output_paths(spec)
    assert paths.unmet == root / "UNMET.md"
    outputs.check_folders(paths.folders())
    h, out = _inv_cells(spec)
    cells = build_cells(spec, out, header=h)

    def write(summary, name):
        c, cu = pipeline.library_comments(paths.liberty.name, "reports/tt_025C_1v80.md")
        libs = [(paths.liberty, lambda tmp: pipeline.write_library_checked(tmp, h, cells, "lib_a", c, out)),
                (paths.ungated, lambda tmp: pipeline.write_library_checked(tmp, h, cells, "lib_a__ungated", cu, out))]
        return pipeline.write_outputs_set(spec, summary, paths, tmp_path / "build", name, libs)
    (tmp_path / "build").mkdir()
    return {"root": root, "paths": paths, "write": write, "rendered": rendered}


def _state(paths) -> dict:
    files = [paths.liberty, paths.ungated, paths.report, paths.summary, paths.unmet,
             paths.figures / "kit_error_delay.png"]
    return {p: (p.read_bytes(), p.stat().st_mtime_ns) if p.exists() else None for p in files}


def test_the_main_jobs_set_holds_all_five_and_unmet_from_the_new_summary(job):
    """write_outputs_set writes the library, the ungated library (each read back where it was staged),
    the report, its summary, its figure and UNMET.md; UNMET.md is rendered from the new summary (its miss
    and run), not from the summary file in place."""
    p = job["paths"]
    assert job["write"](_summary("run-A", "inv A->Y first miss"), "run-A") == "written"
    st = _state(p)
    assert all(v is not None for v in st.values()), st
    assert p.report.read_text() == "# report of run run-A\n"
    s = json.loads(p.summary.read_text())
    assert s["run"] == "run-A" and s["read_back_values"] == 4 * 49 + 2
    assert s["liberty"] == str(p.liberty) and s["ungated_liberty"] == str(p.ungated)   # outside the project
    text = p.unmet.read_text()
    assert "| arc inv A->Y first miss (tt_025C_1v80) | left out of the library: planted miss (run run-A) |" in text
    assert job["write"](_summary("run-C", "inv A->Y second miss"), "run-C") == "written"
    text = p.unmet.read_text()
    assert "second miss" in text and "(run run-C)" in text and "first miss" not in text
    assert not _hidden(p.liberty.parent) and not _hidden(p.report.parent)


def test_a_failure_in_the_main_jobs_set_changes_none_of_its_files(job, monkeypatch):
    """A rename that fails midway through the main job's set (the fourth of six) leaves every file of
    the set byte-identical to the set before."""
    p = job["paths"]
    job["write"](_summary("run-A", "inv A->Y first miss"), "run-A")
    before = _state(p)
    real = os.replace
    calls = []

    def planted(src, dst, *a, **k):
        if Path(dst) in before:
            calls.append(dst)
            if len(calls) == 4:
                raise OSError(errno.EIO, "planted rename failure")
        return real(src, dst, *a, **k)
    monkeypatch.setattr(os, "replace", planted)
    with pytest.raises(OSError, match="planted"):
        job["write"](_summary("run-B", "inv A->Y other miss"), "run-B")
    after = _state(p)
    assert {k: v[0] for k, v in after.items()} == {k: v[0] for k, v in before.items()}
    assert not _hidden(p.liberty.parent) and not _hidden(p.report.parent)


def test_a_run_with_the_same_values_writes_nothing(job, capsys):
    """Same values, another run (its name, wall time and transient count differ): the libraries are
    byte-identical (their comments name no run) and the summaries equal but for VOLATILE_KEYS, so no file
    is written (bytes and modification times kept) and the job says the files of run-A are kept."""
    p = job["paths"]
    job["write"](_summary("run-A", "inv A->Y miss"), "run-A")
    before = _state(p)
    capsys.readouterr()
    res = job["write"](_summary("run-B", "inv A->Y miss", wall=99.0, transients=777), "run-B")
    said = capsys.readouterr().out
    assert res.startswith("unchanged") and "run-A" in res
    assert "values are unchanged" in said and "run run-A" in said, said
    assert _state(p) == before
    assert "run-A" in p.report.read_text() and "run-B" not in p.unmet.read_text()
    assert not _hidden(p.liberty.parent) and not _hidden(p.report.parent)
    for lib in (p.liberty, p.ungated):
        head = lib.read_text()[:600]
        assert "run-A" not in head and "names the run that made these values" in head


def test_same_values_with_a_file_of_the_set_missing_is_written(job):
    """Same values, but the report in place was removed: the set is written again (a kept set must be
    whole), naming the new run."""
    p = job["paths"]
    job["write"](_summary("run-A", "inv A->Y miss"), "run-A")
    p.report.unlink()
    assert job["write"](_summary("run-B", "inv A->Y miss"), "run-B") == "written"
    assert "run-B" in p.report.read_text() and json.loads(p.summary.read_text())["run"] == "run-B"


def test_a_changed_value_is_written(job):
    """A summary that differs in a key that is not volatile (a miss) is written, report and all."""
    p = job["paths"]
    job["write"](_summary("run-A", "inv A->Y miss"), "run-A")
    assert job["write"](_summary("run-B", "inv A->Y another miss"), "run-B") == "written"
    assert json.loads(p.summary.read_text())["run"] == "run-B" and "run-B" in p.report.read_text()


def test_publish_compares_libraries_byte_for_byte_and_summaries_without_volatile_keys(tmp_path, capsys):
    """outputs.publish on tmp files: one byte of a library, or a summary key outside VOLATILE_KEYS,
    makes the set written; volatile keys alone keep the files in place."""
    lib, ung, js, md = (tmp_path / "a.lib", tmp_path / "u.lib", tmp_path / "c.json", tmp_path / "c.md")
    old = {"run": "r1", "wall_seconds": 3, "cores": 4, "misses": []}
    for p, t in ((lib, "L\n"), (ung, "U\n"), (js, json.dumps(old)), (md, "old report\n")):
        p.write_text(t)

    def attempt(lib_text, summary):
        s = outputs.OutputSet()
        for p, t in ((lib, lib_text), (ung, "U\n"), (js, json.dumps(summary)), (md, "new report\n")):
            s.stage(p, t)
        return outputs.publish(s, [lib, ung], js, "r2")
    new = dict(old, run="r2", wall_seconds=9, cores=64, workers=64, transients=5)
    assert attempt("L\n", new) == "r1" and md.read_text() == "old report\n" and not _hidden(tmp_path)
    assert attempt("L \n", new) is None and md.read_text() == "new report\n"
    md.write_text("old report\n")
    assert attempt("L \n", dict(new, misses=["x"])) is None and json.loads(js.read_text())["misses"] == ["x"]


def test_volatile_keys_are_one_documented_module_level_tuple():
    """The keys removed before two summaries are compared: the run-bound figures of the main job's
    summary (run name, wall time, cores, workers, transient, process, cache, failure and retry counters),
    none of the values."""
    assert isinstance(outputs.VOLATILE_KEYS, tuple)
    assert set(outputs.VOLATILE_KEYS) == {"run", "wall_seconds", "cores", "workers", "transients",
                                          "ngspice_processes", "cache_hits", "ngspice_failures",
                                          "ngspice_retries", "model_load", "backend", "search.phases",
                                          "surrogate.ngspice_transients"}
    src = Path(outputs.__file__).read_text()
    assert "VOLATILE_KEYS = (" in src and "belongs here" in src
    for k in ("measured_classes", "cell_classes", "misses", "tables", "failed_points", "kit_classes", "surrogate",
              "surrogate.tables"):
        assert k not in outputs.VOLATILE_KEYS
    a = {"run": "r1", "search": {"phases": {"itp": 1.5}, "method": "itp"}, "misses": []}
    b = {"run": "r2", "search": {"phases": {"itp": 9.0}, "method": "itp"}, "misses": []}
    assert outputs.strip_volatile(a) == outputs.strip_volatile(b) == {"search": {"method": "itp"},
                                                                      "misses": []}   # a dotted key
    b["search"]["method"] = "bisection"
    assert outputs.strip_volatile(a) != outputs.strip_volatile(b)
    assert a["search"]["phases"] == {"itp": 1.5}                      # the summary itself is not changed


def test_library_comments_name_no_run():
    """The comments of both libraries name no run (they say the report names it): a run whose values
    did not change writes byte-identical libraries."""
    a = pipeline.library_comments("x.lib", "reports/tt_025C_1v80.md")
    assert all("run tt_" not in c and "report reports/tt_025C_1v80.md names the run" in c for c in a)
    assert a[1].startswith("NOT FOR TIMING DESIGNS") and "x.lib" in a[1]


def test_unmet_rows_take_a_given_summary_instead_of_the_file(tmp_path):
    """unmet.rows(summaries={path: summary}) uses the given summary for a listed file; a given summary the
    manifest does not list is an error (it would be lost)."""
    _study(tmp_path)
    (tmp_path / "reports" / "s.json").write_text(json.dumps(_summary("old-run", "old miss")))
    man = tmp_path / "m.toml"
    man.write_text('[summaries]\nfiles = ["reports/s.json"]\n[[item]]\nid = "x"\nstatus = "built"\ntest = "t"\n')
    got = unmet.rows(man, tmp_path, summaries={tmp_path / "reports" / "s.json": _summary("new-run", "new miss")})
    assert got == [("arc new miss (tt_025C_1v80)", "left out of the library: planted miss (run new-run)")]
    assert unmet.listed(tmp_path / "reports" / "s.json", man, tmp_path)
    assert not unmet.listed(tmp_path / "reports" / "other.json", man, tmp_path)
    with pytest.raises(unmet.UnmetError, match="does not list"):
        unmet.rows(man, tmp_path, summaries={tmp_path / "other.json": _summary("r", "m")})
