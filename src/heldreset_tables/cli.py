"""Command line: `python -m heldreset_tables run [SPEC]` characterises and writes the library."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .spec import SpecError, load

ROOT = Path(__file__).resolve().parent.parent.parent
DEFAULT_SPEC = ROOT / "spec" / "tt.toml"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="heldreset_tables")
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run", help="characterise the spec's cells and write the library and report")
    r.add_argument("spec", nargs="?", default=str(DEFAULT_SPEC))
    r.add_argument("--workers", type=int, default=None, help="ngspice processes at once (default: the spec's)")
    r.add_argument("--build", default=None, help="build folder (default build/<corner>)")
    r.add_argument("--cache", default=None, help="result cache folder (default <build>/cache)")
    c = sub.add_parser("check-spec", help="read a spec and report the first problem")
    c.add_argument("spec")
    u = sub.add_parser("unmet", help="write UNMET.md from the manifest and the committed run summary")
    u.add_argument("--check", action="store_true", help="fail if UNMET.md is not what the generator writes")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "unmet":
            from .unmet import main_unmet
            return main_unmet(check=a.check)
        spec = load(a.spec)
        if a.cmd == "check-spec":
            print(f"{a.spec}: ok ({len(spec.cells)} cells)")
            return 0
        from .pipeline import main_job
        main_job(spec, build=a.build, workers=a.workers, cache=a.cache)
        return 0
    except SpecError as e:
        print(f"spec error: {e}", file=sys.stderr)
        return 2
