"""Shared fixtures.  `fresh_run`: the main job run from a copy of the project with an empty cache,
as `bash run.sh` runs it on a clean machine; its libraries must equal the committed ones, and the
planted-fault copies reuse its cache (a fault that does not change a deck re-reads the same
waveforms through the patched code)."""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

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
    must_pass=False, None when the job failed (its log is in `log`)."""
    env = dict(os.environ, PYTHONPATH=str(copy / "src"))
    env.setdefault("MPLCONFIGDIR", str(build / "mpl"))
    with open(log, "w") as fh:
        p = subprocess.run([sys.executable, "-m", "heldreset_tables", "run", "--build", str(build), "--cache",
                            str(cache), "--workers", str(cores())], cwd=copy, env=env,
                           stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if not must_pass and p.returncode != 0:
        return None
    assert p.returncode == 0, f"main job of {copy} failed:\n{log.read_text()[-3000:]}"
    return json.loads((copy / "reports" / "tt_025C_1v80.json").read_text())


@pytest.fixture(scope="session")
def fresh_run(tmp_path_factory):
    d = tmp_path_factory.mktemp("fresh")
    copy = copy_project(d / "project")
    summary = run_copy(copy, d / "build", d / "cache", d / "run.log")
    return {"root": copy, "build": d / "build", "cache": d / "cache", "summary": summary,
            "lib": copy / "libs" / "heldreset_tables__tt_025C_1v80.lib",
            "ungated": copy / "libs" / "ungated" / "heldreset_tables__tt_025C_1v80.lib",
            "netlists": {p.name.replace(".ext.spice", ""): p for p in (d / "build" / "layout").glob("*.ext.spice")}}
