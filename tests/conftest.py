"""Shared fixtures.  `fresh_run`: the main job run from a copy of the project with an empty cache,
as `bash run.sh` runs it on a clean machine, on CI's fixed sample of cells and arcs
(tests/cases/ci_sample.toml); its tables must equal the committed ones, and the planted-fault copies
(which take the same sample) reuse its cache (a fault that does not change a deck re-reads the same
waveforms through the patched code)."""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from heldreset_tables.cli import incomplete
from heldreset_tables.sim import cores

ROOT = Path(__file__).resolve().parent.parent


def project_files() -> list[str]:
    out = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard", "-z"], cwd=ROOT,
                         capture_output=True, text=True, check=True).stdout
    return [f for f in out.split("\0") if f and (ROOT / f).is_file()]


def copy_project(dest: Path) -> Path:
    """The project's files (what git tracks or would track) copied to dest."""
    for f in project_files():
        p = dest / f
        p.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / f, p)
    return dest


def apply_patch(patch: Path, folder: Path) -> None:
    """Apply a planted-fault patch (unified diff with a/ b/ prefixes) inside folder."""
    p = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=folder,
                       capture_output=True, text=True)
    assert p.returncode == 0, f"{patch.name} does not apply:\n{p.stdout}{p.stderr}"


def run_copy(copy: Path, build: Path, cache: Path, log: Path, must_pass: bool = True) -> dict | None:
    """The main job of a project copy, its outputs inside the copy.  Returns its run summary; with
    must_pass=False, None when the job failed, i.e. exited other than 0 (complete) or 3 (incomplete, its
    outputs written) (its log is in `log`)."""
    env = dict(os.environ, PYTHONPATH=str(copy / "src"))
    env.setdefault("MPLCONFIGDIR", str(build / "mpl"))
    with open(log, "w") as fh:
        p = subprocess.run([sys.executable, "-m", "heldreset_tables", "run", "--build", str(build), "--cache",
                            str(cache), "--workers", str(cores())], cwd=copy, env=env,
                           stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if not must_pass and p.returncode not in (0, 3):
        return None
    assert p.returncode in (0, 3), f"main job of {copy} failed:\n{log.read_text()[-3000:]}"
    summary = json.loads((copy / "reports" / "tt_025C_1v80.json").read_text())
    # 0 only for a complete run, 3 (incomplete: the outputs written) otherwise (cli.EXIT_INCOMPLETE)
    assert p.returncode == (3 if incomplete(summary) else 0), (p.returncode, incomplete(summary))
    return summary


SAMPLE = ROOT / "tests" / "cases" / "ci_sample.toml"


def sample_cells() -> dict:
    """{cell: [arc, ...]} of CI's fixed sample (tests/cases/ci_sample.toml)."""
    import tomllib
    return {c["name"]: list(c["arcs"]) for c in tomllib.loads(SAMPLE.read_text())["cell"]}


def use_sample(copy: Path) -> None:
    """The copy's spec/tt.toml with its [[cell]] entries replaced by the sample's (each cell's kind and
    every other setting kept, but for [search] compare, which is "none": plain bisection beside the
    interpolating search is the main job's comparison, not a value CI reproduces); every sampled arc must be
    one the spec asks for."""
    import tomllib
    spec = copy / "spec" / "tt.toml"
    text = spec.read_text()
    assert text.count('\ncompare = "bisection"') == 1, "spec/tt.toml: [search] compare not found once"
    text = text.replace('\ncompare = "bisection"', '\ncompare = "none"')
    cells = {c["name"]: c for c in tomllib.loads(text)["cell"]}
    head = text[:text.index("[[cell]]")]
    blocks = []
    for name, arcs in sample_cells().items():
        assert name in cells and set(arcs) <= set(cells[name]["arcs"]), (name, arcs)
        blocks.append(f'[[cell]]\nname = "{name}"\nkind = "{cells[name]["kind"]}"\narcs = {json.dumps(arcs)}\n')
    spec.write_text(head + "\n".join(blocks))


@pytest.fixture(scope="session")
def fresh_run(tmp_path_factory):
    d = tmp_path_factory.mktemp("fresh")
    copy = copy_project(d / "project")
    use_sample(copy)
    summary = run_copy(copy, d / "build", d / "cache", d / "run.log")
    return {"root": copy, "build": d / "build", "cache": d / "cache", "summary": summary,
            "lib": copy / "libs" / "heldreset_tables__tt_025C_1v80.lib",
            "ungated": copy / "libs" / "ungated" / "heldreset_tables__tt_025C_1v80.lib",
            "netlists": {p.name.replace(".ext.spice", ""): p for p in (d / "build" / "layout").glob("*.ext.spice")}}


def flop_arcs(cell: str = "sky130_fd_sc_hd__dfrtp_1") -> dict:
    """The ArcDefs of a flop of spec/tt.toml, from its kit cell's own function (flop.arcdefs), by name:
    the arc kind, except pulse widths ("mpw_<pin>") and, where a kind has several groups, "<kind> <pin>"
    (the recovery of SET_B: "recovery SET_B")."""
    from heldreset_tables import flop
    from heldreset_tables.kit import kit_cell_info
    from heldreset_tables.spec import load
    spec = load(Path(__file__).resolve().parent.parent / "spec" / "tt.toml", tools=())
    defs = flop.arcdefs(kit_cell_info(spec.kit_liberty, cell))
    out = {}
    for a in defs:
        name = f"mpw_{a.pin}" if a.arc == "min_pulse_width" else a.arc
        if sum(1 for b in defs if b.arc == a.arc) > 1 and a.arc != "min_pulse_width":
            name = f"{a.arc} {a.pin if a.arc not in ('clock_to_q', 'clear', 'preset') else a.related_pin + '->' + a.pin}"
        out[name] = a
    return out
