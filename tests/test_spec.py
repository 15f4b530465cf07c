"""Spec errors: bad input gets a clear error naming the key, and nothing is written."""
import os
from pathlib import Path

import pytest

from heldreset_tables import cli
from heldreset_tables.spec import SpecError, load

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "tt.toml"


def _variant(tmp_path, old, new, count=1):
    text = SPEC.read_text()
    assert old in text, old
    p = tmp_path / "spec.toml"
    p.write_text(text.replace(old, new, count))
    return p


def test_default_spec_loads():
    s = load(SPEC)
    assert [c.name for c in s.cells] == ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfrtn_1",
                                         "sky130_fd_sc_hd__dfstp_4", "sky130_fd_sc_hd__dfbbp_1",
                                         "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]
    assert [c.kind for c in s.cells] == ["flop"] * 4 + ["comb"] * 3
    assert s.criteria["non_seq"] == "glitch"
    assert s.resolution == pytest.approx(0.2e-12)
    assert s.pushout_fraction == 0.10 and "violation_delay_degrade_pct" in s.pushout_reason
    assert s.glitch_fraction == 0.10 and s.criteria["removal"] == "glitch"
    assert s.stress_parameters is True and s.study == {"fractions": [0.05, 0.10, 0.20], "loads": ["smallest", "mid"],
                                                       "cells": ["sky130_fd_sc_hd__dfrtp_1"]}
    assert s.constraint_load == pytest.approx(0.5e-15)
    assert s.grids["delay"] == "del_1_7_7" and s.grids["constraint"] == "vio_3_3_1"
    assert s.grids["pulse_width"] == "constraint_3_0_1"


BAD = [
    ('name = "sky130_fd_sc_hd__inv_1"', 'name = "sky130_fd_sc_hd__inv_7"', "cell[5].name", "unknown cell"),
    # a flop the kit Liberty does not hold; a latch (no ff group); a scan flop whose next_state is a mux
    ('name = "sky130_fd_sc_hd__dfrtn_1"', 'name = "sky130_fd_sc_hd__nokit_1"', "cell[1].name", "not in the kit"),
    ('name = "sky130_fd_sc_hd__dfrtn_1"', 'name = "sky130_fd_sc_hd__dlrtp_2"', "cell[1].kind", "no ff group"),
    ('name = "sky130_fd_sc_hd__dfrtn_1"', 'name = "sky130_fd_sc_hd__sdfrtp_2"', "cell[1].kind", "next_state"),
    # an arc kind the kit cell does not carry; one no kind knows
    ('arcs = ["clock_to_q", "preset", "setup"', 'arcs = ["clock_to_q", "clear", "setup"', "cell[2].arcs",
     "carries no clear"),
    ('arcs = ["clock_to_q", "preset", "setup"', 'arcs = ["clock_to_q", "mpw_clk_high", "setup"', "cell[2].arcs",
     "unknown arc 'mpw_clk_high'"),
    ('non_seq = "glitch"', 'non_seq = "pushout"', "criteria.non_seq", "not one of glitch, pass_fail"),
    ('"removal", "min_pulse_width", "capacitance"]\n\n[[cell]]\nname = "sky130_fd_sc_hd__dfstp_4"',
     '"removal", "min_pulse_width"]\n\n[[cell]]\nname = "sky130_fd_sc_hd__dfstp_4"', "cell[1].arcs",
     "lacks capacitance"),
    ('cells = ["sky130_fd_sc_hd__dfrtp_1"]', 'cells = ["sky130_fd_sc_hd__inv_1"]', "criterion_study.cells",
     "flop cells"),
    ('cells = ["sky130_fd_sc_hd__dfrtp_1"]', 'cells = []', "criterion_study.cells", "flop cells"),
    ('pdk = "sky130A"', 'pdk = "nokit"', "kit.pdk", "nokit"),
    ('resolution = "0.2ps"', 'resolution = "0ps"', "bisection.resolution", "> 0"),
    ('resolution = "0.2ps"', 'resolution = "-0.2ps"', "bisection.resolution", "> 0"),
    ('resolution = "0.2ps"', 'resolution = 0.2', "bisection.resolution", "no unit"),
    ('max_iterations = 24', 'max_iterations = 0', "bisection.max_iterations", "count"),
    ('output_load = "0.0005pF"', 'output_load = "0.5"', "constraint_runs.output_load", "unit"),
    ('output_load = "0.0005pF"', 'output_load = "0.5ns"', "constraint_runs.output_load", "expected a quantity in F"),
    ('setup = "pushout"', 'setup = "pushed"', "criteria.setup", "not one of"),
    ('pushout_fraction = 0.10', 'pushout_fraction = 1.5', "criteria.pushout_fraction", "fraction"),
    ('median_rel_error = 0.10', 'median_rel_error = 0.11', "kit_gate.median_rel_error", "(0, 0.10]"),
    ('removal = "glitch"', 'removal = "pushout"', "criteria.removal", "not one of glitch, pass_fail"),
    ('hold = "pushout"', 'hold = "glitch"', "criteria.hold", "not one of pushout, pass_fail"),
    ('min_pulse_width = "pass_fail"', 'min_pulse_width = "pushout"', "criteria.min_pulse_width", "not one of"),
    ('glitch_fraction = 0.10', 'glitch_fraction = 0', "criteria.glitch_fraction", "fraction"),
    ('glitch_fraction = 0.10', 'glitch_fraction = true', "criteria.glitch_fraction", "fraction"),
    ('glitch_reason = """', 'glitch_reasons = """', "criteria.glitch_reason", "missing"),
    ('output_load_reason = """', 'output_load_reasons = """', "constraint_runs.output_load_reason", "missing"),
    ('pushout_reason = """', 'pushout_reason = """ """\nold = """', "criteria.pushout_reason", "must be stated"),
    ('fractions = [0.05, 0.10, 0.20]', 'fractions = [0.05, 1.0]', "criterion_study.fractions", "fractions"),
    ('fractions = [0.05, 0.10, 0.20]', 'fractions = []', "criterion_study.fractions", "fractions"),
    ('loads = ["smallest", "mid"]', 'loads = ["smallest", "largest"]', "criterion_study.loads", "smallest, mid"),
    ('stress_parameters = true', 'stress_parameters = "yes"', "layout.stress_parameters", "true or false"),
    ('kind = "comb"', 'kind = "dff_rn"', "cell[4].kind", "kind"),
    ('pulse_width = "constraint_3_0_1"\n',
     'pulse_width = "constraint_3_0_1"\n[grids.override.vio_3_3_1]\nindex_1 = ["0.01ns", "0.5ns", "0.4ns"]\n',
     "grids.override.vio_3_3_1.index_1", "does not increase"),
    ('pulse_width = "constraint_3_0_1"\n',
     'pulse_width = "constraint_3_0_1"\n[grids.override.vio_3_3_1]\nindex_1 = ["0.01ns", "0.01ns", "1ns"]\n',
     "grids.override.vio_3_3_1.index_1", "does not increase"),
]


@pytest.mark.parametrize("old,new,key,words", BAD, ids=[b[2] + ":" + b[1][:24] for b in BAD])
def test_bad_spec_names_the_key(tmp_path, old, new, key, words):
    p = _variant(tmp_path, old, new)
    with pytest.raises(SpecError) as e:
        load(p)
    msg = str(e.value)
    assert msg.startswith(key), msg
    assert words in msg, msg


def test_increasing_override_is_accepted(tmp_path):
    p = _variant(tmp_path, 'pulse_width = "constraint_3_0_1"\n',
                 'pulse_width = "constraint_3_0_1"\n[grids.override.vio_3_3_1]\nindex_1 = ["0.01ns", "0.5ns", "1.5ns"]\n')
    s = load(p)
    assert s.grids["override"]["vio_3_3_1"]["index_1"] == pytest.approx([1e-11, 5e-10, 1.5e-9])


def test_missing_pdk_root():
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    with pytest.raises(SpecError, match=r"^PDK_ROOT: not set"):
        load(SPEC, env=env)


def test_pdk_root_not_a_folder(tmp_path):
    with pytest.raises(SpecError, match=r"^PDK_ROOT: .* is not a folder"):
        load(SPEC, env={"PDK_ROOT": str(tmp_path / "nokit")})


def test_missing_tool():
    with pytest.raises(SpecError, match=r"^tools: not found on PATH: nokit-ngspice"):
        load(SPEC, tools=("nokit-ngspice",))


def test_missing_spec_file(tmp_path):
    with pytest.raises(SpecError, match="no such file"):
        load(tmp_path / "none.toml")


def test_garbled_spec(tmp_path):
    p = tmp_path / "g.toml"
    p.write_text("[kit\npdk = ")
    with pytest.raises(SpecError, match="not valid TOML"):
        load(p)


def _tree_state():
    out = {}
    for d in ("libs", "reports", "build"):
        p = ROOT / d
        if p.exists():
            for f in p.rglob("*"):
                out[str(f)] = f.stat().st_mtime_ns
    return out


@pytest.mark.parametrize("old,new,key", [(b[0], b[1], b[2]) for b in BAD[:3]])
def test_cli_refuses_and_writes_nothing(tmp_path, capsys, old, new, key):
    p = _variant(tmp_path, old, new)
    before = _tree_state()
    rc = cli.main(["run", str(p)])
    err = capsys.readouterr().err
    assert rc == 2
    assert f"spec error: {key}" in err
    assert _tree_state() == before
    assert list(tmp_path.iterdir()) == [p]


def test_reasons_are_physical_not_a_match_with_the_kit():
    """The spec's reasons for its criteria and load argue physically; none says it was chosen because it
    matched the reference."""
    s = load(SPEC)
    for reason in (s.pushout_reason, s.glitch_reason, s.constraint_load_reason):
        low = reason.lower()
        assert "matched" not in low and "match the kit" not in low and "best" not in low, reason


def test_constraint_load_is_the_smallest_of_the_flops_load_index():
    """The load reason says 'the smallest load of the flop's output index': the value must be that."""
    from heldreset_tables.study import loads_of
    s = load(SPEC)
    for c in s.cells:
        if c.kind == "flop":
            assert s.constraint_load == pytest.approx(loads_of(s, c.name)["smallest"], rel=1e-9)
