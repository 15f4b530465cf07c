"""The command line of this issue's parts: `cache verify` lists corrupt entries and removes them only with
--remove; `run --backend dask` without a scheduler address is refused before anything runs; a garbled
quantity in a spec is refused naming the key and the text, with no traceback."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from heldreset_tables.cache import Cache

ROOT = Path(__file__).resolve().parent.parent


def _cli(*args, cwd=None):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "heldreset_tables", *args], cwd=cwd or ROOT, env=env,
                          capture_output=True, text=True)


def test_cache_verify_lists_and_removes_only_when_asked(tmp_path):
    c = Cache(tmp_path / "cache")
    good, bad = "a" * 64, "b" * 64
    c.put(good, {"time": np.arange(3.0)}, what="good point")
    c.put(bad, {"time": np.arange(3.0)}, what="dfrtp_1 setup [0,1]")
    p = c._path(bad)
    p.write_bytes(p.read_bytes()[:40])                       # truncated
    r = _cli("cache", "verify", "--cache", str(tmp_path / "cache"))
    assert r.returncode == 1 and str(p) in r.stdout + r.stderr
    assert p.exists()                                        # listed, not removed
    r = _cli("cache", "verify", "--cache", str(tmp_path / "cache"), "--remove")
    assert r.returncode == 0 and not p.exists() and c._path(good).exists()
    r = _cli("cache", "verify", "--cache", str(tmp_path / "cache"))
    assert r.returncode == 0


def test_dask_backend_needs_a_scheduler():
    r = _cli("run", "--backend", "dask")
    assert r.returncode == 2 and "--scheduler" in r.stderr
    assert "Traceback" not in r.stderr


def test_garbled_temperature_is_refused_by_key_and_text(tmp_path):
    text = (ROOT / "spec" / "tt.toml").read_text().replace('temperature = "25"', 'temperature = "25 kelvinish"')
    assert "kelvinish" in text
    (tmp_path / "s.toml").write_text(text)
    r = _cli("check-spec", str(tmp_path / "s.toml"))
    assert r.returncode == 2
    assert "kit.temperature" in r.stderr and "25 kelvinish" in r.stderr and "Traceback" not in r.stderr
