"""Benchmark of the constraint searches (not a test: it asserts nothing; it prints what it measured).

    .venv/bin/python bench/bench_search.py [--spec spec/tt.toml] [--workers N] [--method itp|bisection|both]
                                           [--arcs setup,hold,...] [--build DIR] [--cache DIR]

Extracts dfrtp_1 (Magic, Netgen LVS) into the build folder, then searches its constraint tables (setup,
hold, recovery, removal and the three pulse widths by default) on the spec's grids, from an empty cache
unless --cache names one, and prints per search method:

- points, transients per point (the distinct decks each point's search needed), ngspice transients run;
- wall time and transients per second (ngspice transients / wall seconds);
- the share of ngspice time spent loading models (kept sessions: from starting ngspice to the end of
  `source deck`, against the time from sending each run to its end marker).

With --method both, the spec's search runs first and plain bisection after it on the same points (the
report's side by side); the share is then over both.
"""
from __future__ import annotations

import argparse
import os
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VENV_PYTHON = ROOT / ".venv" / "bin" / "python"
sys.path.insert(0, str(ROOT / "src"))

try:
    from heldreset_tables.characterize import characterise_many  # noqa: E402
    from heldreset_tables.layout import extract_all  # noqa: E402
    from heldreset_tables.sim import Simulator, cores  # noqa: E402
    from heldreset_tables.spec import load  # noqa: E402
except ImportError as e:        # another Python than the project's: run again in .venv, which setup.sh makes
    if VENV_PYTHON.is_file() and Path(sys.prefix).resolve() != (ROOT / ".venv").resolve():
        os.execv(str(VENV_PYTHON), [str(VENV_PYTHON), str(Path(__file__).resolve()), *sys.argv[1:]])
    sys.exit(f"bench_search: {e}; run it with .venv/bin/python after `bash setup.sh` (README)")

CELL = "sky130_fd_sc_hd__dfrtp_1"
ARCS = ["setup", "hold", "recovery", "removal", "min_pulse_width"]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--spec", default=str(ROOT / "spec" / "tt.toml"),
                    help="the spec whose grids, criteria and search settings are used (default spec/tt.toml)")
    ap.add_argument("--workers", type=int, default=0, help="ngspice workers (0: one per core)")
    ap.add_argument("--method", choices=("itp", "bisection", "both"), default="both",
                    help="the search to time: the interpolating search (itp), plain bisection, or both on the "
                         "same points (default)")
    ap.add_argument("--arcs", default=",".join(ARCS),
                    help=f"comma-separated arc kinds of {CELL} to search (default {','.join(ARCS)})")
    ap.add_argument("--build", default=None, help="build folder (default: a new temporary folder)")
    ap.add_argument("--cache", default=None, help="result cache (default: empty, in the build folder)")
    a = ap.parse_args(argv)
    spec = load(a.spec)
    if a.method != "both":
        spec.search_method = a.method
    build = Path(a.build or tempfile.mkdtemp(prefix="hrt-bench-"))
    nets = extract_all([CELL], spec.pdk_root, build / "layout", pdk=spec.pdk, library=spec.library,
                       stress=spec.stress_parameters)
    spec.cells = [c for c in spec.cells if c.name == CELL]
    arcs = a.arcs.split(",")
    t0 = time.time()
    with Simulator(build / "runs", Path(a.cache) if a.cache else build / "cache", a.workers,
                   progress=False) as sim:
        [out] = characterise_many([(spec, nets, {CELL: arcs}, None)], sim,
                                  compare="bisection" if a.method == "both" else None)
        wall = time.time() - t0
        share = sim.model_load_share()
    st = out.stats["search"]
    print(f"cell {CELL}, arcs {', '.join(arcs)}; {sim.workers} workers on {cores()} cores; build {build}")
    rows = [(st["method"], [p["transients"] for p in st["points"]])]
    if st.get("compare"):
        rows.append(("bisection", [p["bisection_transients"] for p in st["compare"]["points"]]))
    for method, n in rows:
        ph = st["phases"].get(method, {})
        sec, tr = ph.get("seconds"), ph.get("ngspice_transients")
        print(f"{method:10s} points {len(n):3d}  transients/point {sum(n) / len(n):6.2f}  "
              f"ngspice transients {tr}  wall {sec:7.1f} s  transients/s {tr / sec if sec else float('nan'):6.2f}")
    if st.get("compare"):
        md = st["compare"]["max_abs_diff_s"]
        print(f"largest |difference| between the searches: {md * 1e12:.3f} ps" if md is not None else
              "no point searched by both")
    if share["share"] is not None:
        print(f"model loading: {share['load_seconds']:.1f} s of {share['load_seconds'] + share['run_seconds']:.1f} s "
              f"ngspice time in {share['sessions']} sessions = {share['share'] * 100:.1f} %")
    print(f"total wall {wall:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
