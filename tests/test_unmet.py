"""UNMET.md is what the generator writes; each built item names a test file that exists; a garbled
manifest or run summary fails."""
import json
from pathlib import Path

import pytest

from heldreset_tables import unmet

ROOT = Path(__file__).resolve().parent.parent


def test_committed_unmet_is_what_the_generator_writes():
    assert (ROOT / "UNMET.md").read_text() == unmet.render(unmet.rows())


def test_built_items_name_existing_tests():
    import tomllib
    m = tomllib.loads((ROOT / "unmet_manifest.toml").read_text())
    for it in m["item"]:
        if it["status"] == "built":
            assert (ROOT / it["test"]).is_file(), it


def test_issue_rows_that_must_stand_until_built():
    text = (ROOT / "UNMET.md").read_text()
    for row in ("cell dlrtp_2", "cell sdfrtp_2", "corner ss",
                "corner ff", "corner prediction"):
        assert f"| {row} |" in text


@pytest.mark.parametrize("name", ["tt_025C_1v80", "tt_025C_1v80_dense"])
def test_every_miss_of_the_run_summary_is_a_row(name):
    s = json.loads((ROOT / "reports" / f"{name}.json").read_text())
    assert s.get("name", s["corner"]) == name
    text = (ROOT / "UNMET.md").read_text()
    for m in s["misses"]:
        assert f"| arc {m['item']} ({name}) |" in text
    for c in s["cell_classes"]:
        if not c["met"]:
            assert f"| cell {c['cell']} class {c['cls']} ({name}) |" in text


def test_garbled_manifest_and_summary_fail(tmp_path):
    bad = tmp_path / "m.toml"
    bad.write_text("[[item]]\nid = 'x'\nstatus = 'maybe'\n[summaries]\nfiles = []\n")
    with pytest.raises(unmet.UnmetError, match="status"):
        unmet.rows(bad, tmp_path)
    bad.write_text("[[item]]\nid = 'x'\nstatus = 'not built'\n")
    with pytest.raises(unmet.UnmetError, match="reason"):
        unmet.rows(bad, tmp_path)
    bad.write_text("[[item]]\nid = 'x'\nstatus = 'not built'\nreason = 'r'\n[summaries]\nfiles = ['s.json']\n")
    (tmp_path / "s.json").write_text("{\"run\": 1")
    with pytest.raises(unmet.UnmetError, match="cannot read the run summary"):
        unmet.rows(bad, tmp_path)
    (tmp_path / "s.json").write_text("{\"run\": \"r\"}")
    with pytest.raises(unmet.UnmetError, match="lacks misses"):
        unmet.rows(bad, tmp_path)
    bad.write_text("not toml [")
    with pytest.raises(unmet.UnmetError, match="cannot read the manifest"):
        unmet.rows(bad, tmp_path)


def test_the_study_note_stands_only_beside_a_miss_of_a_cell_the_study_measured():
    from heldreset_tables import unmet
    study = {"run": "study-x", "classes": ["recovery"],
             "rows": [{"criterion": "pass-fail", "load_name": "smallest",
                       "classes": {"recovery": {"points": 9, "median_rel_err": 0.5}},
                       "values_s": {"sky130_fd_sc_hd__dfrtp_1 CLK->RESET_B recovery_rising rise_constraint": [[0]]}}]}
    on = unmet._study_note(study, "recovery", "sky130_fd_sc_hd__dfrtp_1")
    assert "study-x, on sky130_fd_sc_hd__dfrtp_1" in on and "50.0 %" in on
    assert unmet._study_note(study, "recovery", "sky130_fd_sc_hd__dfbbp_1") == ""
    assert "on sky130_fd_sc_hd__dfrtp_1" in unmet._study_note(study, "recovery")     # a class over every cell
    assert unmet._study_note(study, "hold", "sky130_fd_sc_hd__dfrtp_1") == ""



# ---------------------------------------------------------------- the criterion study beside each summary

def _mini_summary(corner: str = "tt_x") -> dict:
    """A run summary that adds one miss row and no figure row (every key rows() requires)."""
    return {"run": "run-1", "corner": corner, "measured_classes": {}, "cell_classes": [],
            "reference_tables": False, "cells_left_out_why": {},
            "misses": [{"item": "c CLK->D setup_rising rise_constraint", "reason": "planted"}],
            "search": {"method": "itp", "transients_per_point": 5.0, "transients_per_point_by_arc": {"setup": 5.0},
                       "compare": {"max_abs_diff_s": 0.1e-12, "resolution_s": 0.2e-12}},
            "model_load": {"share": 0.01}}


STUDY = {"run": "study-1", "classes": [], "rows": []}


def _mini_project(root: Path, study: bool = True, unmet_md: bool = True) -> Path:
    """A project in root: unmet_manifest.toml listing reports/s.json (corner tt_x), its criterion study
    (study=True) and UNMET.md as the generator writes it (unmet_md=True).  Returns the manifest."""
    (root / "reports").mkdir(parents=True)
    (root / "reports" / "s.json").write_text(json.dumps(_mini_summary()))
    if study:
        (root / "reports" / "tt_x_criterion_study.json").write_text(json.dumps(STUDY))
    man = root / "unmet_manifest.toml"
    man.write_text('[summaries]\nfiles = ["reports/s.json"]\n\n[[item]]\nid = "cell planted_0"\n'
                   'status = "not built"\nreason = "later issue"\n')
    if unmet_md:
        (root / "UNMET.md").write_text(unmet.render(unmet.rows(man, root)))
    return man


def test_a_missing_or_garbled_criterion_study_is_an_error_naming_it(tmp_path):
    study = tmp_path / "reports" / "tt_x_criterion_study.json"
    with pytest.raises(unmet.UnmetError, match="criterion study missing") as e:
        unmet._study(study)
    assert str(study) in str(e.value)
    man = _mini_project(tmp_path, study=False, unmet_md=False)
    with pytest.raises(unmet.UnmetError, match="criterion study missing") as e:
        unmet.rows(man, tmp_path)                               # not a row without its note
    assert str(study) in str(e.value)
    for garbled in (b'{"run": "study-1", "classes": [', b"\xff\xfe\x00 not text"):
        study.write_bytes(garbled)
        with pytest.raises(unmet.UnmetError, match="cannot read the criterion study") as e:
            unmet.rows(man, tmp_path)
        assert str(study) in str(e.value)
    study.write_text(json.dumps(STUDY))
    assert unmet._study(study) == STUDY
    assert ("arc c CLK->D setup_rising rise_constraint (tt_x)",
            "left out of the library: planted (run run-1)") in unmet.rows(man, tmp_path)


def test_each_committed_summary_has_its_criterion_study():
    for p in unmet.summary_files():
        corner = json.loads(p.read_text())["corner"]
        assert (p.parent / f"{corner}_criterion_study.json").is_file(), p


# ---------------------------------------------------------------- unmet --check (.ci/run relies on it)

def _stale(text: str, how: str) -> str | None:
    """UNMET.md made stale one way; None: the file is to be removed."""
    lines = text.splitlines(keepends=True)
    rows = [k for k, ln in enumerate(lines) if ln.startswith("| ") and not ln.startswith("| item |")]
    assert len(rows) >= 2, "UNMET.md has fewer than two rows"
    k = next(k for k in rows if lines[k].startswith("| arc "))       # a row from the run summary
    if how == "row changed":
        lines[k] = lines[k].replace("(run ", "(run stale-", 1)
        assert lines[k] != text.splitlines(keepends=True)[k]
    elif how == "row missing":
        del lines[k]
    elif how == "extra row":
        lines.insert(rows[-1] + 1, "| cell planted_1 | later issue |\n")
    elif how == "file missing":
        return None
    else:
        raise ValueError(how)
    return "".join(lines)


@pytest.fixture
def project(tmp_path, monkeypatch):
    """_mini_project in tmp_path; unmet's ROOT, MANIFEST and OUT point there (main_unmet reads them)."""
    root = tmp_path / "project"
    man = _mini_project(root)
    monkeypatch.setattr(unmet, "ROOT", root)
    monkeypatch.setattr(unmet, "MANIFEST", man)
    monkeypatch.setattr(unmet, "OUT", root / "UNMET.md")
    return root


def test_check_passes_on_what_the_generator_writes(project, capsys):
    before = (project / "UNMET.md").read_text()
    assert "| cell planted_0 | later issue |" in before and "| arc c CLK->D setup_rising" in before
    assert unmet.main_unmet(check=True) == 0
    assert capsys.readouterr().err == ""
    assert (project / "UNMET.md").read_text() == before


def test_check_passes_on_the_committed_unmet():
    assert unmet.OUT == ROOT / "UNMET.md" and unmet.MANIFEST == ROOT / "unmet_manifest.toml"
    assert unmet.main_unmet(check=True) == 0


@pytest.mark.parametrize("how", ["row changed", "row missing", "extra row", "file missing"])
def test_check_fails_on_a_stale_unmet_and_leaves_it(project, capsys, how):
    out = project / "UNMET.md"
    stale = _stale(out.read_text(), how)
    if stale is None:
        out.unlink()
    else:
        out.write_text(stale)
    assert unmet.main_unmet(check=True) == 1
    assert "UNMET.md is not what the generator writes" in capsys.readouterr().err
    assert (out.read_text() == stale) if stale is not None else not out.exists()      # --check writes nothing


@pytest.mark.parametrize("how", [None, "row changed", "file missing"], ids=["as generated", "row changed",
                                                                             "file missing"])
def test_check_on_the_command_line_in_a_copied_folder(tmp_path, how):
    """`python -m heldreset_tables unmet --check`, as .ci/run calls it, in a folder with its own src (a copy)
    and its own manifest, summary, study and UNMET.md: exit 0 on what the generator writes, 1 on a stale one."""
    import os
    import shutil
    import subprocess
    import sys
    root = tmp_path / "project"
    _mini_project(root)
    shutil.copytree(ROOT / "src" / "heldreset_tables", root / "src" / "heldreset_tables",
                    ignore=shutil.ignore_patterns("__pycache__"))
    if how is not None:
        stale = _stale((root / "UNMET.md").read_text(), how)
        (root / "UNMET.md").unlink()
        if stale is not None:
            (root / "UNMET.md").write_text(stale)
    env = dict(os.environ, PYTHONPATH=str(root / "src"), MPLCONFIGDIR=str(tmp_path / "mpl"))
    p = subprocess.run([sys.executable, "-m", "heldreset_tables", "unmet", "--check"], cwd=root, env=env,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == (0 if how is None else 1), p.stdout + p.stderr
    assert ("UNMET.md is not what the generator writes" in p.stderr) == (how is not None), p.stderr
