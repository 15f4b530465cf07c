"""The report's two studies against their committed summaries.

- Criterion study (reports/<corner>_criterion_study.json): its rows are the spec's, exactly one is the
  library's, and a fixed sample of its points (one per class, from different rows and loads) is bisected
  afresh here, from an empty cache, and must equal the committed value within the bisection's
  resolution.
- Driver and model-set experiment (reports/<corner>_driver.json): run again here from an empty cache;
  every value must equal the committed one to 1e-6 relative.
- The before-stress summary (reports/<corner>_nostress.json) is the same code with stress off.
A committed summary that is missing or garbled fails (the report and UNMET.md are written from them)."""
import json
from pathlib import Path

import numpy as np
import pytest

from heldreset_tables import unmet
from heldreset_tables.characterize import characterise_many
from heldreset_tables.layout import extract_all
from heldreset_tables.pipeline import key_name
from heldreset_tables.sim import Simulator, cores
from heldreset_tables.spec import load
from heldreset_tables.study import CLASSES, plans, variants

ROOT = Path(__file__).resolve().parent.parent
SPEC = load(ROOT / "spec" / "tt.toml")
STUDY = ROOT / "reports" / f"{SPEC.corner}_criterion_study.json"
DRIVER = ROOT / "reports" / f"{SPEC.corner}_driver.json"
NOSTRESS = ROOT / "reports" / f"{SPEC.corner}_nostress.json"
DFF = "sky130_fd_sc_hd__dfrtp_1"

# (row, load, arc, table, point): one per class, across rows and loads
SAMPLE = [("pushout / glitch 20 %", "mid", "setup", "rise_constraint", (1, 1)),
          ("pushout / glitch 5 %", "smallest", "hold", "fall_constraint", (0, 2)),
          ("pass-fail", "smallest", "recovery", "rise_constraint", (2, 0)),
          ("pushout / glitch 10 %", "mid", "removal", "rise_constraint", (1, 2))]
TTYPE = {"setup": ("D", "setup_rising"), "hold": ("D", "hold_rising"), "recovery": ("RESET_B", "recovery_rising"),
         "removal": ("RESET_B", "removal_rising")}


@pytest.fixture(scope="module")
def study():
    assert STUDY.is_file(), f"{STUDY} is not committed"
    return json.loads(STUDY.read_text())


def test_study_rows_are_the_specs_and_one_is_the_librarys(study):
    assert study["classes"] == list(CLASSES)
    want = [(r["criterion"], ld) for ld in SPEC.study["loads"] for r in variants(SPEC)]
    assert [(r["criterion"], r["load_name"]) for r in study["rows"]] == want
    lib = [(r["criterion"], r["load_name"]) for r in study["rows"] if r["library"]]
    assert lib == [("pushout / glitch 10 %", "smallest")]
    assert study["stress_parameters"] is True and study["run"].startswith("study-")


def test_study_class_figures_are_those_of_its_values(study):
    """Each row's class medians recomputed from its own committed values and the kit's tables."""
    from heldreset_tables.kit import kit_table_si
    for r in study["rows"]:
        for cls in CLASSES:
            pin, ttype = TTYPE[cls]
            errs, diffs = [], []
            for name, vals in r["values_s"].items():
                if f" {ttype} " not in name:
                    continue
                tname = name.rsplit(" ", 1)[1]
                kit = kit_table_si(SPEC.kit_liberty, DFF, pin, "CLK", ttype, tname).values
                v = np.array(vals, dtype=float)
                ok = np.isfinite(v)
                errs += list((np.abs(v - kit) / np.abs(kit))[ok])
                diffs += list((v - kit)[ok])
            c = r["classes"][cls]
            assert c["points"] == len(errs)
            if errs:
                assert c["median_rel_err"] == pytest.approx(float(np.median(errs)), rel=1e-9)
                assert c["median_diff"] == pytest.approx(float(np.median(diffs)), rel=1e-9, abs=1e-18)


@pytest.fixture(scope="module")
def resampled(tmp_path_factory):
    d = tmp_path_factory.mktemp("study")
    nets = extract_all([DFF], SPEC.pdk_root, d / "layout", pdk=SPEC.pdk, library=SPEC.library,
                       stress=SPEC.stress_parameters)
    ps = plans(SPEC)
    chosen = []
    for row, lname, arc, tname, pt in SAMPLE:
        hit = [p for p in ps if p[0]["criterion"] == row and p[1] == lname]
        assert len(hit) == 1, (row, lname)
        chosen.append((hit[0], arc, tname, pt))
    assert all(p[3].search_method == "bisection" for p, _, _, _ in chosen)   # the study's own rule
    sim = Simulator(d / "runs", d / "cache", min(cores(), 4))
    outs = characterise_many([(p[3], nets, None, {(DFF, arc): [pt]}) for p, arc, tname, pt in chosen], sim)
    sim.close()
    return chosen, outs, sim


def test_a_fixed_sample_of_study_points_rebisected_afresh_equals_the_committed(study, resampled):
    chosen, outs, sim = resampled
    assert sim.cache.hits == 0 or sim.transients > 0
    for (p, arc, tname, pt), out in zip(chosen, outs):
        row, lname = p[0]["criterion"], p[1]
        assert not out.failed_points, out.failed_points
        pin, ttype = TTYPE[arc]
        key = (DFF, pin, "CLK", ttype, None, tname)
        got = out.tables[key][1].values[pt]
        committed = next(r for r in study["rows"] if r["criterion"] == row and r["load_name"] == lname)
        want = committed["values_s"][key_name(key)][pt[0]][pt[1]]
        assert abs(got - want) <= SPEC.resolution, (row, lname, arc, tname, pt, got, want)


def test_driver_summary_is_complete():
    assert DRIVER.is_file(), f"{DRIVER} is not committed"
    d = json.loads(DRIVER.read_text())
    assert not d["failed"]
    got = {(r["cell"], r["netlist"], r["models"], r["table"]) for r in d["rows"]}
    assert len(got) == len(d["rows"]) == 2 * 4 * 4
    nets = {(r["netlist"], r["models"]) for r in d["rows"]}
    assert nets == {("kit plain", "combined"), ("extracted, no stress", "combined"),
                    ("extracted, stress", "combined"), ("extracted, stress", "libs.tech/ngspice")}


def test_driver_experiment_run_again_gives_the_committed_values(tmp_path):
    from heldreset_tables.driver import experiment
    d = json.loads(DRIVER.read_text())
    sim = Simulator(tmp_path / "runs", tmp_path / "cache", min(cores(), 4))
    res = experiment(SPEC, tmp_path, sim)
    assert not res["failed"], res["failed"]
    new = {(r["cell"], r["netlist"], r["models"], r["table"]): r for r in res["rows"]}
    for r in d["rows"]:
        n = new[(r["cell"], r["netlist"], r["models"], r["table"])]
        assert n["ours_s"] == pytest.approx(r["ours_s"], rel=1e-6), r
        assert n["kit_s"] == pytest.approx(r["kit_s"], rel=1e-12), r


def test_before_stress_summary_is_the_same_spec_without_stress():
    assert NOSTRESS.is_file(), f"{NOSTRESS} is not committed"
    b = json.loads(NOSTRESS.read_text())
    assert b["stress_parameters"] is False and b["corner"] == SPEC.corner
    assert set(b["measured_classes"]) >= {"delay", "transition", "setup", "hold", "recovery", "removal"}


def test_a_garbled_study_summary_fails_the_unmet_list(tmp_path, monkeypatch):
    reports = tmp_path / "reports"
    reports.mkdir()
    summary = json.loads((ROOT / "reports" / f"{SPEC.corner}.json").read_text())
    (reports / f"{SPEC.corner}.json").write_text(json.dumps(summary))
    (reports / STUDY.name).write_text(STUDY.read_text()[:200])          # cut
    man = tmp_path / "m.toml"
    man.write_text('[summaries]\nfiles = ["reports/%s.json"]\n[[item]]\nid = "x"\nstatus = "built"\ntest = "t"\n'
                   % SPEC.corner)
    with pytest.raises(unmet.UnmetError, match="criterion study"):
        unmet.rows(man, tmp_path)
