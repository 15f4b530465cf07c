"""Planted faults: each a patch under tests/faults/ (it says in its first lines that it is a deliberate
test bug), applied here to a copy of the project or of an extracted netlist, never a switch in the
product.  The same fixed list runs every time.  A fault of the characterisation must be caught by a value
outside its tolerance on the named arc, not by a simulator error: by playback, the read-back, the kit
comparison, or the CI slice (tests/ci_slice.py) measured with the faulty code; a fault of a gate, a
worst value or a check must make each named test fail when run in the faulty copy.

The project copies run the main job on the cache of `fresh_run` (tests/conftest.py): a patch that does
not change a deck re-reads the same waveforms through the patched code."""
import re
import shutil
from pathlib import Path

import pytest

from conftest import apply_patch, copy_project, run_copy, use_sample
from heldreset_tables import kitgate, playback

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
DFF = "sky130_fd_sc_hd__dfrtp_1"
RTN = "sky130_fd_sc_hd__dfrtn_1"
STP = "sky130_fd_sc_hd__dfstp_4"
BBP = "sky130_fd_sc_hd__dfbbp_1"
INV = "sky130_fd_sc_hd__inv_1"
LIB_NAME = "heldreset_tables__tt_025C_1v80.lib"

# (patch, what is patched, how it is caught, the named arc)
FAULT_LIST = [
    ("rise_fall_swapped", "project", "playback", (DFF, "Q", "CLK", "rising_edge")),
    ("unit_off_by_1000", "project", "readback", (DFF, "Q", "CLK", "rising_edge")),
    ("wrong_timing_sense", "project", "playback", (INV, "Y", "A", "combinational")),
    ("dfrtp_1_length_doubled", "netlist", "playback", (DFF, "Q", "CLK", "rising_edge")),
    ("recovery_removal_swapped", "project", "kit", (DFF, "RESET_B", "CLK", "removal_rising")),
    ("index_transposed", "project", "readback", (DFF, "Q", "CLK", "rising_edge")),
    ("dfrtn_1_recovery_rising", "project", "readback", (RTN, "RESET_B", "CLK_N", "recovery_rising")),
    ("dfstp_4_preset_positive_unate", "project", "playback", (STP, "Q", "SET_B", "preset")),
    ("dfbbp_1_q_qn_swapped", "project", "playback", (BBP, "Q", "CLK", "rising_edge")),
    # caught by the CI slice (tests/ci_slice.py) run in the faulty copy on the fresh run's netlists: a value
    # of the named table at the named point off the committed one by more than its tolerance
    ("release_ignores_slew", "project", "slice", (BBP, "preset", f"{BBP} SET_B->Q preset cell_fall at (6, 1)")),
    ("non_seq_setup_axes_swapped", "project", "slice",
     (BBP, "non_seq_setup", f"{BBP} SET_B->RESET_B non_seq_setup_rising rise_constraint at (0, 2)")),
    # worst values and the unmet check (issue 13's review): caught by the named tests, run in the faulty
    # copy (no ngspice), each of which must fail there
    ("compare_max_diff_as_min", "project", "tests",
     ("tests/test_worst_values.py::test_compare_reports_the_largest_difference",)),
    ("summary_max_diff_as_min", "project", "tests",
     ("tests/test_worst_values.py::test_summary_reports_the_largest_difference_of_each_arc",)),
    ("report_non_seq_max_as_min", "project", "tests",
     ("tests/test_worst_values.py::test_non_seq_line_reports_the_largest_difference_against_the_partner",)),
    ("variant_rail_flag_of_min", "project", "tests",
     ("tests/test_worst_values.py::test_a_point_takes_the_larger_variant_with_its_rail_limited_flag",)),
    ("leave_out_ignored", "project", "tests",
     ("tests/test_gate_path.py::test_a_table_that_could_not_be_measured_is_in_neither_library",)),
    ("missed_cell_kept", "project", "tests",
     ("tests/test_gate_path.py::test_one_cell_class_just_past_leaves_the_whole_cell_out_and_just_inside_writes_it_whole",)),
    ("kitgate_bound_strict", "project", "tests",
     ("tests/test_gate_limits.py::test_kit_gate_median_exactly_at_the_bound_is_met",)),
    ("flop_glitch_half_vdd", "project", "tests",
     ("tests/test_gate_limits.py::test_removal_glitch_criterion_at_its_limit",
      "tests/test_gate_limits.py::test_non_seq_glitch_where_q_stays")),
    ("flop_removal_glitch_as_pass_fail", "project", "tests",
     ("tests/test_gate_limits.py::test_removal_glitch_criterion_at_its_limit",
      "tests/test_gate_limits.py::test_removal_glitch_criterion_is_not_the_end_of_the_run")),
    ("itp_settle_check_noop", "project", "tests",
     ("tests/test_gate_limits.py::test_itp_passing_run_just_past_the_settle_limit_is_made_again_longer",
      "tests/test_gate_limits.py::test_itp_passing_run_never_settled_fails_its_point")),
    ("sim_default_retries_zero", "project", "tests",
     ("tests/test_gate_limits.py::test_simulator_default_retries_is_two",
      "tests/test_gate_limits.py::test_a_simulator_made_without_retries_retries_a_failing_run_twice")),
    ("playback_delay_tol_doubled", "project", "tests",
     ("tests/test_playback.py::test_delay_gate_limits",)),
    ("playback_margin_doubled", "project", "tests",
     ("tests/test_playback.py::test_constraint_margin",
      "tests/test_playback.py::test_constraint_judged_just_past_its_margin_fails")),
    ("unmet_check_noop", "project", "tests",
     ("tests/test_unmet.py::test_check_fails_on_a_stale_unmet_and_leaves_it",
      "tests/test_unmet.py::test_check_on_the_command_line_in_a_copied_folder")),
    # the reliability catalog's gates (issue 14): caught by the named tests of tests/test_reliability.py, run
    # in the faulty copy (no kit deck; the crash retry runs a small RC deck of tests/cases), each of which
    # must fail there
    ("rawfile_accepts_nan", "project", "tests",
     ("tests/test_reliability.py::test_non_finite_value_is_refused_naming_file_vector_and_point",)),
    ("constraint_resolution_doubled", "project", "tests",
     ("tests/test_reliability.py::test_a_summary_constraint_value_is_compared_at_the_search_resolution",)),
    ("incomplete_ignores_cells_left_out", "project", "tests",
     ("tests/test_reliability.py::test_incomplete_names_each_reason",)),
    ("corner_vdd_tolerance_doubled", "project", "tests",
     ("tests/test_reliability.py::test_the_tolerances_just_inside_and_just_past",)),
    ("read_only_folder_accepted", "project", "tests",
     ("tests/test_reliability.py::test_a_read_only_folder",)),
    ("crash_retry_smaller_step", "project", "tests",
     ("tests/test_reliability.py::test_ngspice_killed_inside_a_tran_reruns_the_same_deck",)),
    # the surrogate's faults: caught by the named tests, run in the faulty copy (no ngspice), each of which
    # must fail there
    ("surrogate_index_transposed", "project", "tests",
     ("tests/test_surrogate.py::test_exact_at_sampled_points",
      "tests/test_surrogate_committed.py::test_every_committed_fit_replays_to_its_predictions_and_verdict")),
    ("surrogate_extrapolates", "project", "tests",
     ("tests/test_surrogate.py::test_outside_the_grid_refused_naming_axis_and_value",
      "tests/test_surrogate_committed.py::test_predict_refuses_a_request_outside_the_grid")),
    ("surrogate_worst_as_best", "project", "tests",
     ("tests/test_surrogate.py::test_worst_is_the_largest_ratio",
      "tests/test_surrogate_committed.py::test_every_committed_fit_replays_to_its_predictions_and_verdict")),
]


def test_every_patch_says_it_is_a_deliberate_test_bug_and_the_list_is_fixed():
    patches = sorted(p.stem for p in FAULTS.glob("*.patch"))
    assert patches == sorted(f[0] for f in FAULT_LIST)
    for p in FAULTS.glob("*.patch"):
        head = "\n".join(p.read_text().splitlines()[:3]).lower()
        assert "deliberate test bug" in head, p.name


def _playback_fails_on(lib, netlists, workdir, arc, points=None):
    """Playback of one arc must fail, on that arc, with measured values (not a simulator error)."""
    res = playback.playback(lib, netlists, workdir, points=points, only=[arc])
    assert res, "nothing played back"
    with pytest.raises(playback.PlaybackError) as e:
        playback.check(res)
    bad = [r for r in res if not r["ok"]]
    assert bad
    for r in bad:
        assert tuple(r["entry"][:4]) == arc
        # a value: a measured delay, a pass/fail at +-margin, or the output's voltage off its rail
        assert (r.get("measured") is not None or r.get("pass_at_plus") is not None
                or abs(r.get("rail", {}).get("measured", 0) - r.get("rail", {}).get("expected", 0)) > 1.0), r
        assert "ngspice exited" not in str(r.get("detail")), r
    return str(e.value), bad


BY_TESTS = [f for f in FAULT_LIST if f[2] == "tests"]
BY_RUN = [f for f in FAULT_LIST if f[2] != "tests"]


@pytest.fixture(scope="module")
def faulty_test_runs(tmp_path_factory):
    """Every fault caught by named tests: its faulty copy made and its named tests run there, the copies
    side by side (one pytest process per core at a time; each copy has its own folder, and the named tests
    run no deck of the kit: at most a small RC deck of tests/cases).  {name: (copy, [(node id, exit code, output)])}."""
    import os
    import subprocess
    import sys
    from concurrent.futures import ThreadPoolExecutor

    from heldreset_tables.sim import cores

    base = tmp_path_factory.mktemp("faulty")

    def one(f):
        name, _, _, nodes = f
        d = base / name
        d.mkdir()
        copy = copy_project(d / "project")
        use_sample(copy)
        apply_patch(FAULTS / f"{name}.patch", copy)
        env = dict(os.environ, PYTHONPATH=str(copy / "src"), MPLCONFIGDIR=str(d / "mpl"))
        res = []
        for node in nodes:
            p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", node],
                               cwd=copy, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
            res.append((node, p.returncode, p.stdout + p.stderr))
        return name, (copy, res)

    with ThreadPoolExecutor(max_workers=cores()) as pool:
        return dict(pool.map(one, BY_TESTS))


@pytest.mark.parametrize("name,target,how,nodes", BY_TESTS, ids=[f[0] for f in BY_TESTS])
def test_planted_fault_is_caught_by_its_tests(name, target, how, nodes, faulty_test_runs):
    """Each named test, run in the faulty copy (its own src), must fail, by an assertion or the error the
    fault lets through, not by a crash of the test run itself."""
    import os
    import subprocess
    import sys
    copy, res = faulty_test_runs[name]
    assert [r[0] for r in res] == list(nodes)
    for node, rc, out in res:
        assert rc == 1, f"{node} did not fail in the faulty copy (exit {rc}):\n{out[-3000:]}"
        assert re.search(r"\b[1-9]\d* failed\b", out) and " error" not in out.splitlines()[-1], out[-3000:]
    # the copy's tests import the copy's code, not the project's
    env = dict(os.environ, PYTHONPATH=str(copy / "src"))
    assert str(copy / "src") in subprocess.run(
        [sys.executable, "-c", "import heldreset_tables; print(heldreset_tables.__file__)"], cwd=copy, env=env,
        capture_output=True, text=True).stdout


@pytest.mark.parametrize("name,target,how,arc", BY_RUN, ids=[f[0] for f in BY_RUN])
def test_planted_fault_is_caught(name, target, how, arc, fresh_run, tmp_path):
    patch = FAULTS / f"{name}.patch"
    assert patch.is_file()
    if target == "netlist":
        net = tmp_path / "net"
        net.mkdir()
        src = fresh_run["netlists"][DFF]
        shutil.copy(src, net / src.name)
        apply_patch(patch, net)
        assert (net / src.name).read_text() != src.read_text()
        nets = dict(fresh_run["netlists"], **{DFF: net / src.name})
        # the ungated library: dfrtp_1 may be left out of the library to time with (a cell is written whole
        # or not at all), its measured tables are all in the ungated one
        msg, bad = _playback_fails_on(fresh_run["ungated"], nets, tmp_path / "pb", arc)
        assert any(r["entry"][5] in ("cell_rise", "rise_transition") for r in bad), msg
        return
    copy = copy_project(tmp_path / "project")
    apply_patch(patch, copy)
    if how == "slice":                      # the copy's spec/tt.toml whole: the slice takes every arc kind
        _slice_fails_in(copy, arc, fresh_run, tmp_path)
        return
    use_sample(copy)
    if how == "readback":
        # the written library must not read back to the measured values: the job fails, naming the arc
        # (and, for the unit, the factor), and the library it would have replaced is left as it was
        before = (copy / "libs" / LIB_NAME).read_text()
        summary = run_copy(copy, tmp_path / "build", fresh_run["cache"], tmp_path / "run.log", must_pass=False)
        log = (tmp_path / "run.log").read_text()
        assert summary is None, "the faulty copy's main job passed"
        cell, pin, rel, ttype = arc
        assert "does not read back to the measured values" in log, log[-2000:]
        table = "rise_constraint" if ttype.startswith("recovery") else "cell_rise"
        assert f"{cell} {rel}->{pin} {ttype} {table}" in log, log[-2000:]
        if name == "dfrtn_1_recovery_rising":
            assert f"{cell} {rel}->{pin} {ttype} {table}: written, but nothing was measured under that name" in log
        if name == "unit_off_by_1000":
            assert "ratio 1000" in log, log[-2000:]
        assert "ngspice exited" not in log
        assert (copy / "libs" / LIB_NAME).read_text() == before
        return
    summary = run_copy(copy, tmp_path / "build", fresh_run["cache"], tmp_path / "run.log")
    assert summary["cache_hits"] > 0                      # the waveforms are the fresh run's
    ungated = copy / "libs" / "ungated" / LIB_NAME
    if how == "playback":
        msg, bad = _playback_fails_on(ungated, fresh_run["netlists"], tmp_path / "pb", arc)
        if name == "wrong_timing_sense":
            assert "rail" in msg, msg
        return
    # the kit comparison: the named arc is a miss of the copy's run, with a value far outside the bound
    names = [m["item"] for m in summary["misses"]]
    cell, pin, rel, ttype = arc
    hits = [m for m in summary["misses"] if m["item"].startswith(f"{cell} {rel}->{pin} {ttype}")]
    assert hits, f"{arc} not a miss of the faulty run: {names}"
    assert all("misses the kit gate" in m["reason"] for m in hits)
    df = kitgate.compare_library(ungated, kitgate_kit(), [cell])
    sub = df[(df.pin == pin) & (df.related_pin == rel) & (df.timing_type == ttype)]
    assert len(sub) and sub["rel_err"].median() > 0.10
    with pytest.raises(kitgate.KitGateError, match=kitgate.arc_class(ttype, "cell_rise")):
        kitgate.gate(df, 0.10)


def _slice_fails_in(copy: Path, what, fresh_run, tmp_path) -> None:
    """The CI slice of one (cell, arc kind), measured with the faulty copy's code from an empty cache on the
    fresh run's netlists, must differ from the committed library by value at the named table and point
    (a measured value past its tolerance, not a failed point)."""
    import os
    import subprocess
    import sys
    cell, kind, named = what
    env = dict(os.environ, PYTHONPATH=str(copy / "src"), MPLCONFIGDIR=str(tmp_path / "mpl"))
    p = subprocess.run([sys.executable, "tests/ci_slice.py", str(fresh_run["build"] / "layout"),
                        str(tmp_path / "slice"), f"{cell}:{kind}"], cwd=copy, env=env, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    out = p.stdout + p.stderr
    assert p.returncode == 1, f"the slice passed in the faulty copy (exit {p.returncode}):\n{out[-3000:]}"
    hits = [ln for ln in out.splitlines() if ln.startswith(named + ":")]
    assert hits and all("|difference|" in ln for ln in hits), out[-3000:]
    assert "no value" not in out and "only " not in out, out[-3000:]


def kitgate_kit():
    from heldreset_tables.spec import load
    return load(ROOT / "spec" / "tt.toml", tools=()).kit_liberty
