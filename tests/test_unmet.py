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
