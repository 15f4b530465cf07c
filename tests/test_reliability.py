"""The reliability catalog, re-run on every CI run: each case of issue 14's catalog (and the first round's
cases that already ended cleanly) is a test collected from this file.  The cases of each item live in a
module of tests/reliability/ and are imported here, so that `pytest tests/test_reliability.py` runs the
whole catalog and nothing else.

 1. Garbage never passes a check (tests/reliability/raw.py): NaN and Inf anywhere in a raw file, truncated
    and garbled raw files made from a project deck, non-finite waveforms given to every measurement and to
    the settle check, a cache entry holding NaN.
 2. A session that fails to start is started again by count; then only that deck's runs fail, each with
    ngspice's message (tests/reliability/sim.py).
 3. "Values unchanged" compares each value at its own resolution (tests/reliability/outputs.py).  A cold
    `bash run.sh` on a clean clone is not run in CI (a full cold run takes longer than CI may); it is a row
    of UNMET.md naming the cold runs made outside CI.
 4. Retries by cause: a crash re-runs the same deck (the value of an unretried run); a failure ngspice reports
    retries at a smaller step and the run is listed with its settings in the report (tests/reliability/sim.py,
    and below: the report's section, and the committed summaries come from runs without retries).
 5. Exit codes 0, 1, 2, 3 (tests/reliability/cli.py).
 6. Paths: spaces (a whole run, extraction and LVS in folders with spaces), `~`, a folder where a file
    should be and the reverse, read-only folders, all found before anything is made; one build folder per
    spec file (tests/reliability/cli.py, tests/reliability/layout.py, tests/reliability/spec.py).
 7. The spec checked early, in order, quickly and for consistency with its corner (tests/reliability/spec.py).
 8. Magic and Netgen under the same supervision as ngspice: no survivor after SIGKILL, SIGTERM or SIGINT
    during extraction (tests/reliability/layout.py).
 9. Progress: the first line before the spec is read, numbered phases, no ETA before a tenth, a growing
    total said to grow, a line per extracted cell (tests/reliability/progress.py, tests/reliability/layout.py,
    and below: setup.sh's line before pip).
10. The benchmark from the README's environment, with help for every option (below).
11. The first round's cases that already ended cleanly, each still a test (below, or the test named there).
"""
import ast
import json
import subprocess
import sys
from pathlib import Path

import pytest

from reliability.raw import *        # noqa: F401,F403  item 1
from reliability.sim import *        # noqa: F401,F403  items 2, 4
from reliability.outputs import *    # noqa: F401,F403  item 3
from reliability.cli import *        # noqa: F401,F403  items 5, 6
from reliability.layout import *     # noqa: F401,F403  items 6, 8, 9
from reliability.spec import *       # noqa: F401,F403  items 6, 7
from reliability.progress import *   # noqa: F401,F403  item 9

from heldreset_tables import cli as _cli
from heldreset_tables import report as _report

_HERE = Path(__file__).resolve().parent
_ROOT = _HERE.parent
_MODULES = ["raw", "sim", "outputs", "cli", "layout", "spec", "progress"]


def _public_defs(path: Path) -> list[str]:
    """The names of a module's tests and fixtures (what pytest collects or resolves by name here)."""
    tree = ast.parse(path.read_text())
    return [n.name for n in tree.body if isinstance(n, ast.FunctionDef) and not n.name.startswith("_")
            and (n.name.startswith("test_") or any("fixture" in ast.unparse(d) for d in n.decorator_list))]


def test_every_catalog_module_is_imported_and_no_test_shadows_another():
    """Each module of tests/reliability/ is imported above, and no test or fixture name is defined in two of
    them (a star import would let the later one hide the earlier)."""
    mods = sorted(p.stem for p in (_HERE / "reliability").glob("*.py") if p.stem != "__init__")
    assert mods == sorted(_MODULES)
    seen: dict = {}
    for m in _MODULES:
        for name in _public_defs(_HERE / "reliability" / f"{m}.py"):
            assert name not in seen, f"{name} is defined in {seen.get(name)} and {m}"
            seen[name] = m
            assert name in globals(), f"{m}.{name} is not collected here"
    assert sum(1 for n in seen if n.startswith("test_")) >= 119        # the catalog as built (none dropped)


# ------------------------------------------------------------------------------------------------
# item 4: the report lists each run retried at a smaller step; the committed outputs have none

def test_the_report_lists_each_run_retried_at_a_smaller_step():
    rows = [{"tag": "('sky130_fd_sc_hd__inv_1', 'A', 2, 3)", "tmax_asked_s": 2e-12, "tmax_used_s": 0.5e-12,
             "attempts": 2, "messages": ["doAnalyses: TRAN:  Timestep too small"]},
            {"tag": "('sky130_fd_sc_hd__dfrtp_1', 'setup', 0, 1)", "tmax_asked_s": 2e-12, "tmax_used_s": 0.125e-12,
             "attempts": 3, "messages": ["a", "b"]}]
    text = "\n".join(_report.retried_lines({"changed_step_runs": rows}))
    assert "2 transient(s) gave their waveforms only at a smaller largest internal step" in text
    assert ("- ('sky130_fd_sc_hd__inv_1', 'A', 2, 3): tmax 2 ps asked, 0.5 ps used, 2 attempt(s) "
            "(doAnalyses: TRAN:  Timestep too small)") in text
    assert "- ('sky130_fd_sc_hd__dfrtp_1', 'setup', 0, 1): tmax 2 ps asked, 0.125 ps used, 3 attempt(s) (a; b)" in text
    none = "\n".join(_report.retried_lines({}))
    assert "## Runs retried at a smaller step" in none and "- none" in none


@pytest.mark.parametrize("name", ["tt_025C_1v80", "tt_025C_1v80_dense"])
def test_the_committed_outputs_come_from_runs_without_retries(name):
    """Every committed summary: no transient failed, none was retried, none came from a smaller step (the
    report's section says none)."""
    s = json.loads((_ROOT / "reports" / f"{name}.json").read_text())
    assert s["ngspice_failures"] == 0 and s["ngspice_retries"] == 0, (s["ngspice_failures"], s["ngspice_retries"])
    assert not s.get("changed_step_runs") and not s["failed_points"]


# ------------------------------------------------------------------------------------------------
# item 9: setup.sh says what it does before the slow part

def test_setup_prints_a_line_before_the_venv_and_pip():
    lines = (_ROOT / "setup.sh").read_text().splitlines()
    first_slow = next(i for i, l in enumerate(lines) if "-m venv" in l or "pip install" in l)
    said = [l for l in lines[:first_slow] if l.strip().startswith("echo") and "pip" in l and ".venv" in l]
    assert said, "setup.sh runs venv/pip before it says so"


# ------------------------------------------------------------------------------------------------
# item 10: the benchmark

def test_the_benchmark_runs_from_the_readme_environment_with_help_for_every_option():
    """`.venv/bin/python bench/bench_search.py --help` (as the README says) prints help for every option;
    another Python without the packages runs it again in .venv instead of failing on an import."""
    readme = (_ROOT / "README.md").read_text()
    assert ".venv/bin/python bench/bench_search.py" in readme
    p = subprocess.run([sys.executable, str(_ROOT / "bench" / "bench_search.py"), "--help"], capture_output=True,
                       text=True, cwd=_ROOT)
    assert p.returncode == 0, p.stderr
    src = (_ROOT / "bench" / "bench_search.py").read_text()
    opts = [n for n in ast.walk(ast.parse(src)) if isinstance(n, ast.Call)
            and getattr(n.func, "attr", "") == "add_argument"]
    assert len(opts) >= 6
    for o in opts:
        flag = o.args[0].value
        assert any(k.arg == "help" for k in o.keywords), f"{flag} has no help text"
        assert flag in p.stdout
    bare = subprocess.run(["python3", "-I", str(_ROOT / "bench" / "bench_search.py"), "--help"], capture_output=True,
                          text=True, cwd="/")
    assert bare.returncode == 0 and "--arcs" in bare.stdout, bare.stderr


# ------------------------------------------------------------------------------------------------
# 11. the first round's cases, which ended cleanly then: each still ends cleanly, exit 2 and one line

_SPEC = _ROOT / "spec" / "tt.toml"


def _variant(tmp_path, old, new) -> Path:
    text = _SPEC.read_text()
    assert text.count(old) >= 1, old
    p = tmp_path / "v.toml"
    p.write_text(text.replace(old, new, 1))
    return p


@pytest.mark.parametrize("old, new, first", [
    ("workers = 0 ", "workerz = 0 ", "spec error: simulation.workerz: unknown key"),
    ('name = "sky130_fd_sc_hd__inv_1"', 'name = "sky130_fd_sc_hd__nokit_1"', "spec error: cell["),
    ("[layout]", "[layuot]", "spec error: [layuot]: unknown section"),
    ('pdk = "sky130A"', 'pdk = "nokit"', "spec error: kit.pdk"),
    ('vdd = "1.8V"', 'vdd = "1.8"', "spec error: kit.vdd"),
    ("[kit]", "[kit", "spec error: "),
])
def test_first_round_spec_cases_end_cleanly(tmp_path, capsys, old, new, first):
    """An unknown key, cell and section, the made-up kit nokit, a quantity without its unit, a TOML syntax
    error: check-spec exits 2 with one line, no traceback."""
    assert _cli.main(["check-spec", str(_variant(tmp_path, old, new))]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith(first), err


def test_first_round_missing_pdk_root_and_tools_end_cleanly(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert _cli.main(["check-spec", str(_SPEC)]) == 2
    assert capsys.readouterr().err.startswith("spec error: PDK_ROOT")
    monkeypatch.undo()
    monkeypatch.setenv("PATH", str(tmp_path))          # no tool at all on PATH
    assert _cli.main(["check-spec", str(_SPEC)]) == 2
    err = capsys.readouterr().err
    assert err.startswith("spec error: tools: not found on PATH") and "ngspice" in err, err


@pytest.mark.parametrize("where, name", [
    ("test_kill.py", "test_no_ngspice_outlives_the_main_job"),              # SIGKILL, SIGTERM in simulation
    ("test_procs.py", "test_signal_handlers_kill_children_before_exit"),    # SIGINT, SIGTERM: children ended
    ("test_kill.py", "test_a_second_run_on_the_same_build_folder_stops_at_once"),
    ("test_cache.py", "test_verify_lists_without_removing_then_removes"),   # corrupt entries, verify --remove
    ("test_cli.py", "test_cache_verify_lists_and_removes_only_when_asked"),
])
def test_first_round_process_and_cache_cases_are_tests_of_their_own(where, name):
    """The first round's signal, lock and corrupt-cache cases stay in the files that hold their stand-ins
    (tests/test_kill.py, tests/test_cache.py, tests/test_cli.py), which CI runs on every run; this checks that
    each is still there under its name."""
    assert name in _public_defs(_HERE / where), f"{where}::{name} is gone"
