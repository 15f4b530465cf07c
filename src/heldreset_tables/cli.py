"""Command line: `python -m heldreset_tables run [SPEC]` characterises and writes the library."""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from .cache import CacheError
from .outputs import OutputError, PathError, RunLockedError
from .spec import SpecError, load
from .unmet import UnmetError

ROOT = Path(__file__).resolve().parent.parent.parent
DEFAULT_SPEC = ROOT / "spec" / "tt.toml"

# Exit codes of `run` (the README lists them):
EXIT_COMPLETE = 0       # every point measured and every cell of the spec written
EXIT_ERROR = 1          # an error once simulation had begun (nothing written), or one not foreseen
EXIT_BEFORE = 2         # an error before any simulation: the spec, a path, a tool, the build folder's lock,
                        # extraction or LVS; nothing was simulated and nothing written
EXIT_INCOMPLETE = 3     # the run ended and its outputs were written (or kept), but a point failed, a table
                        # could not be measured or a cell of the spec is not in the library to time with
# A run stopped by SIGINT or SIGTERM exits 128 + the signal's number.


def incomplete(summary: dict) -> list[str]:
    """Why a finished run is not complete (empty: complete): failed points, tables not measured, cells of
    the spec left out of the library to time designs with."""
    why = []
    if summary.get("failed_points"):
        why.append(f"{len(summary['failed_points'])} point(s) failed")
    unmeasured = [m["item"] for m in summary.get("misses", []) if m.get("reason", "").startswith("not measured")]
    if unmeasured:
        why.append(f"{len(unmeasured)} table(s) or capacitance(s) not measured")
    out = [c for c in summary.get("cells", []) if c not in summary.get("cells_written", [])]
    if out:
        why.append(f"{len(out)} cell(s) left out of the library: {', '.join(out)}")
    return why


def _path(text: str) -> str:
    """A path argument with ~ expanded."""
    return os.path.expanduser(text)


def main(argv=None) -> int:
    try:
        return _main(argv)
    except BaseException:
        from . import procs
        if procs.last_signal is not None:       # stopped by SIGINT or SIGTERM: the children were ended
            sig = procs.last_signal
            print(f"stopped by signal {sig}; every ngspice, Magic and Netgen child was ended", file=sys.stderr)
            return 128 + sig
        raise


def _main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="heldreset_tables")
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run", help="characterise the spec's cells and write the library and report")
    r.add_argument("spec", nargs="?", default=str(DEFAULT_SPEC), type=_path)
    r.add_argument("--workers", type=int, default=None, help="ngspice processes at once (default: the spec's)")
    r.add_argument("--build", default=None, type=_path,
                   help="build folder (default build/<spec file's stem>-<8 hex digits of its path>: one per spec)")
    r.add_argument("--cache", default=None, type=_path, help="result cache folder (default <build>/cache)")
    r.add_argument("--backend", choices=("local", "dask"), default="local",
                   help="where ngspice runs: kept ngspice processes on this machine (local) or a Dask cluster")
    r.add_argument("--scheduler", default=None,
                   help="Dask scheduler address (tcp://HOST:8786) for --backend dask; start the workers with "
                        "`dask worker ADDRESS --nthreads 1`; the build folder must be on a file system they see")
    r.add_argument("--progress", action="store_true",
                   help="progress lines on stderr even when it is not a terminal (also HRT_PROGRESS=1)")
    cc = sub.add_parser("cache", help="check the result cache")
    ccs = cc.add_subparsers(dest="cache_cmd", required=True)
    cv = ccs.add_parser("verify", help="list corrupt cache entries; delete them with --remove")
    cv.add_argument("--cache", required=True, type=_path, help="result cache folder (e.g. build/<spec>-<hash>/cache)")
    cv.add_argument("--remove", action="store_true", help="delete the corrupt entries and stray temporary files")
    c = sub.add_parser("check-spec", help="read a spec and report the first problem")
    c.add_argument("spec", type=_path)
    u = sub.add_parser("unmet", help="write UNMET.md from the manifest and the committed run summary")
    u.add_argument("--check", action="store_true", help="fail if UNMET.md is not what the generator writes")
    x = sub.add_parser("extract", help="extract one cell from $PDK_ROOT/sky130A with Magic (stress parameters "
                                       "sa/sb/sd from the layout), run Netgen LVS, write the netlist and reports")
    x.add_argument("cell", help="cell name, e.g. sky130_fd_sc_hd__inv_4")
    x.add_argument("--out", required=True, type=_path, help="folder for <cell>.ext.spice and the LVS report files")
    x.add_argument("--no-stress", action="store_true", help="write the netlist without sa/sb/sd")
    st = sub.add_parser("study", help="the criterion study of the spec's flops; writes "
                                      "reports/<corner>_criterion_study.json")
    st.add_argument("spec", nargs="?", default=str(DEFAULT_SPEC), type=_path)
    st.add_argument("--workers", type=int, default=None, help="ngspice processes at once (default: the spec's)")
    st.add_argument("--build", default=None, type=_path, help="build folder (default: the spec's, as for run)")
    dr = sub.add_parser("driver", help="the driver and model-set experiment; writes reports/<corner>_driver.json")
    dr.add_argument("spec", nargs="?", default=str(DEFAULT_SPEC), type=_path)
    dr.add_argument("--workers", type=int, default=None, help="ngspice processes at once (default: the spec's)")
    dr.add_argument("--build", default=None, type=_path, help="build folder (default: the spec's, as for run)")
    dr.add_argument("--before", action="store_true", help="also run the whole spec without stress parameters "
                                                         "and write reports/<corner>_nostress.json")
    sp = sub.add_parser("surrogate", help="a reference table's offered surrogate at a point (no ngspice): the fit "
                                          "replayed from a run summary's sampled values; refuses a table not "
                                          "offered and a point outside the grid")
    sp.add_argument("table", help="the table as the summary names it, e.g. "
                                  "'sky130_fd_sc_hd__dfrtp_1 CLK->D setup_rising rise_constraint'")
    sp.add_argument("--at", required=True, help="the slews with units, index_1 first: 0.3ns,0.2ns")
    sp.add_argument("--summary", default=None, type=_path, help="run summary (default reports/tt_025C_1v80_dense.json)")
    a = ap.parse_args(argv)
    if a.cmd == "surrogate":
        from .surrogate_job import DEFAULT_SUMMARY, main_predict
        return main_predict(a.table, a.at, a.summary or ROOT / DEFAULT_SUMMARY)
    if a.cmd == "run" and a.backend == "dask" and not a.scheduler:
        ap.error("--backend dask needs --scheduler ADDRESS")
    if a.cmd == "cache":
        from .cache import main_verify
        return main_verify(a.cache, remove=a.remove)
    if a.cmd == "extract":
        from .layout import main_extract
        return main_extract(a.cell, Path(a.out), stress=not a.no_stress)
    try:
        if a.cmd == "unmet":
            from .unmet import main_unmet
            return main_unmet(check=a.check)
        if a.cmd == "run":
            print(f"[run] reading {a.spec}", flush=True)
        spec = load(a.spec)
        if a.cmd == "check-spec":
            print(f"{a.spec}: ok ({len(spec.cells)} cells)")
            return 0
        if a.cmd == "study":
            from .study import main_study
            main_study(spec, build=a.build, workers=a.workers)
            return 0
        if a.cmd == "driver":
            from .driver import main_driver
            main_driver(spec, build=a.build, workers=a.workers, before=a.before)
            return 0
        if spec.corner_override:
            print(f"[run] corner checks left out, as the spec says: {spec.corner_override}", flush=True)
        from .pipeline import BeforeSimulationError, main_job     # imported here: check-spec stays quick
        from .sim import SimError
        try:
            summary = main_job(spec, build=a.build, workers=a.workers, cache=a.cache, backend=a.backend,
                               scheduler=a.scheduler, progress=True if a.progress else None)
        except BeforeSimulationError as e:
            print(f"error before any simulation: {e}", file=sys.stderr)
            return EXIT_BEFORE
        except SimError as e:
            print(f"error: {e}", file=sys.stderr)
            return EXIT_ERROR
    except SpecError as e:
        print(f"spec error: {e}", file=sys.stderr)
        return EXIT_BEFORE
    except (PathError, RunLockedError) as e:
        print(f"error before any simulation: {e}", file=sys.stderr)
        return EXIT_BEFORE
    except (OutputError, UnmetError, CacheError) as e:
        print(f"error: {e}", file=sys.stderr)
        return EXIT_ERROR
    why = incomplete(summary)
    if why:
        print(f"[run] incomplete (exit {EXIT_INCOMPLETE}): {'; '.join(why)}; see UNMET.md and the report",
              file=sys.stderr, flush=True)
        return EXIT_INCOMPLETE
    return EXIT_COMPLETE
