"""The CI slice (tests/cases/ci_slice.toml): fixed grid points of every table of the flops that CI's fresh
run does not rerun whole, measured afresh and compared with the committed ungated library; and every row
of choices.py, against the committed run summary.  tests/test_slice.py runs it on the fresh run's netlists;
tests/test_faults.py runs it in a copy of the project with a planted fault, through main() below.

A constraint point agrees when its fresh value lies within the search's resolution of the committed one
(the committed value comes from the spec's interpolating search, the fresh one from plain bisection of the
experiment's wide bracket: both end on a bracket at most the resolution wide around the same edge); a delay
or transition point, and a choices delay, within DELAY_TOL (the committed library prints ten decimals of
ns; a fresh run of the same deck gives the same waveform).  A point with no value on either side, or a
point or table missing on either side, is a difference: a check that cannot run never passes."""
from __future__ import annotations

import copy
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SLICE = ROOT / "tests" / "cases" / "ci_slice.toml"
UNGATED = ROOT / "libs" / "ungated" / "heldreset_tables__tt_025C_1v80.lib"
SUMMARY = ROOT / "reports" / "tt_025C_1v80.json"
DELAY_TOL = 1e-15            # 1e-6 ns, in seconds
DELAY_TYPES = ("rising_edge", "falling_edge", "clear", "preset")


def load_slice(path: Path = SLICE) -> dict:
    """{cell: {arc kind: [(i, j), ...]}} of the slice file."""
    raw = tomllib.loads(Path(path).read_text())
    return {cell: {arc: [tuple(p) for p in pts] for arc, pts in arcs.items()} for cell, arcs in raw.items()}


def spec_for_slice(spec_path: Path):
    """spec/tt.toml as the slice runs it: plain bisection of the wide bracket, no comparison."""
    from heldreset_tables.spec import load
    spec = copy.copy(load(spec_path, tools=()))
    spec.search_method = "bisection"
    spec.search_compare = "none"
    return spec


def measure(spec, netlists: dict, sim, sl: dict) -> dict:
    """Measure the slice's points: {(cell, pin, related, timing_type, when, table): {(i, j): value s}}."""
    from heldreset_tables.characterize import characterise
    only = {cell: list(arcs) for cell, arcs in sl.items()}
    points = {(cell, arc): pts for cell, arcs in sl.items() for arc, pts in arcs.items()}
    out = characterise(spec, {c: netlists[c] for c in sl}, sim, only_arcs=only, points=points)
    got = {}
    for key, (a, tab) in out.tables.items():
        cell = key[0]
        v = np.atleast_2d(np.asarray(tab.values, dtype=float).T).T
        got[key] = {p: float(v[p[0], p[1]]) for p in sl[cell][a.arc]}
    for k, errs in out.errors.items():              # a failed point: no value, named by its group
        got.setdefault(("failed",) + tuple(map(str, k)), {})[(-1, -1)] = float("nan")
    return got


def committed(lib: Path, kit_lib, sl: dict) -> dict:
    """The committed values of the slice's points, from every timing group of the sampled kinds that the
    kit's cell has (flop.arcdefs: the same groups the characteriser measures)."""
    from heldreset_tables import flop
    from heldreset_tables.kit import kit_cell_info, read_written_table_si
    want = {}
    for cell, arcs in sl.items():
        for a in flop.arcdefs(kit_cell_info(kit_lib, cell)):
            if a.arc not in arcs:
                continue
            for tname in a.tables:
                t = read_written_table_si(lib, cell, a.pin, a.related_pin, a.timing_type, tname, a.when)
                v = np.atleast_2d(np.asarray(t.values, dtype=float).T).T
                want[(cell, a.pin, a.related_pin, a.timing_type, a.when, tname)] = {
                    p: float(v[p[0], p[1]]) for p in arcs[a.arc]}
    return want


def name(key) -> str:
    cell, pin, rel, ttype, when, tname = key
    return f"{cell} {rel}->{pin} {ttype}{' when ' + when if when else ''} {tname}"


def _off(what: str, x, y, tol: float, error: str = "") -> list[str]:
    """[] when fresh x and committed y are finite and within tol of each other (and there is no error), else
    the one line that says why not."""
    if error or x is None or y is None or not (np.isfinite(x) and np.isfinite(y)):
        return [f"{what}: no value (fresh {x}, committed {y}{error})"]
    if abs(x - y) > tol:
        return [f"{what}: fresh {x * 1e12:.4f} ps, committed {y * 1e12:.4f} ps, |difference| "
                f"{abs(x - y) * 1e12:.4f} ps > {tol * 1e12:.4g} ps"]
    return []


def differences(fresh: dict, want: dict, resolution: float) -> list[str]:
    """Each point whose fresh value is off the committed one by more than its tolerance (the resolution
    for a constraint, DELAY_TOL for a delay or transition), has no finite value, or is on one side only."""
    bad = []
    for k in sorted(set(fresh) | set(want), key=str):
        if k not in want or k not in fresh:
            bad.append(f"{k if k[0] == 'failed' else name(k)}: only {'fresh' if k in fresh else 'committed'}")
            continue
        a, b = fresh[k], want[k]
        if set(a) != set(b):
            bad.append(f"{name(k)}: points differ: fresh {sorted(a)}, committed {sorted(b)}")
            continue
        tol = DELAY_TOL if k[3] in DELAY_TYPES else resolution * (1 + 1e-9)
        for p in sorted(a):
            bad += _off(f"{name(k)} at {p}", a[p], b[p], tol)
    if not want:
        bad.append("no point compared")
    return bad


def choice_differences(fresh: list[dict], want: list[dict], resolution: float) -> list[str]:
    """Each choices row whose written or other value is off the committed row's by more than its tolerance
    (a delay row DELAY_TOL, a search row the resolution), has an error or no value, or is on one side only."""
    bad = []
    a = {r["item"]: r for r in fresh}
    b = {r["item"]: r for r in want}
    for item in sorted(set(a) | set(b)):
        if item not in a or item not in b:
            bad.append(f"choice {item}: only {'fresh' if item in a else 'committed'}")
            continue
        tol = DELAY_TOL if " clock_to_q " in item else resolution * (1 + 1e-9)
        for side in ("written_s", "other_s"):
            err = a[item].get("error")
            bad += _off(f"choice {item} {side}", a[item][side], b[item][side], tol,
                        f", error {err}" if err else "")
    if not want:
        bad.append("no choice compared")
    return bad


def main(argv: list[str]) -> int:
    """python tests/ci_slice.py NETLIST_DIR WORK_DIR [CELL:ARC ...]: measure the slice (or the named cells'
    kinds of it) with this tree's code on the netlists *.ext.spice in NETLIST_DIR, from an empty cache in
    WORK_DIR, and compare with this tree's committed ungated library.  Prints each difference; exit 1 when
    there is one, 0 when none."""
    from heldreset_tables.sim import Simulator, cores
    net_dir, work = Path(argv[0]).resolve(), Path(argv[1]).resolve()
    sl = load_slice()
    if argv[2:]:
        keep = [x.split(":", 1) for x in argv[2:]]
        sl = {c: {a: p for a, p in arcs.items() if [c, a] in keep} for c, arcs in sl.items()}
        sl = {c: arcs for c, arcs in sl.items() if arcs}
    spec = spec_for_slice(ROOT / "spec" / "tt.toml")
    nets = {p.name.replace(".ext.spice", ""): p for p in net_dir.glob("*.ext.spice")}
    with Simulator(work / "runs", work / "cache", cores(), progress=False) as sim:
        fresh = measure(spec, nets, sim, sl)
    bad = differences(fresh, committed(UNGATED, spec.kit_liberty, sl), spec.resolution)
    for b in bad:
        print(b)
    print(f"{len(bad)} difference(s) over {sum(len(v) for v in fresh.values())} fresh point(s)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
