"""UNMET.md: the one list of unmet figures, generated from unmet_manifest.toml and the committed
run summaries (their measured misses, by name with the measured error)."""
from __future__ import annotations

import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
MANIFEST = ROOT / "unmet_manifest.toml"
OUT = ROOT / "UNMET.md"


class UnmetError(ValueError):
    pass


def _manifest(manifest: Path) -> dict:
    try:
        return tomllib.loads(Path(manifest).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise UnmetError(f"{manifest}: cannot read the manifest: {e}") from None


def summary_files(manifest: Path = MANIFEST, root: Path = ROOT) -> list[Path]:
    """The run summaries the manifest lists ([summaries] files), as absolute paths."""
    files = _manifest(manifest).get("summaries", {}).get("files")
    if not files:
        raise UnmetError(f"{manifest}: [summaries] files missing")
    return [(Path(root) / f).resolve() for f in files]


def listed(summary: Path, manifest: Path = MANIFEST, root: Path = ROOT) -> bool:
    """True when `summary` is one of the run summaries the manifest lists (UNMET.md is built from it)."""
    return Path(summary).resolve() in summary_files(manifest, root)


def rows(manifest: Path = MANIFEST, root: Path = ROOT, summaries: dict | None = None) -> list[tuple[str, str]]:
    """The rows of UNMET.md.  summaries: {path: run summary (dict)} read instead of the file at that path
    (the main job passes the summary it is about to write, so that UNMET.md goes with it)."""
    given = {Path(k).resolve(): v for k, v in (summaries or {}).items()}
    m = _manifest(manifest)
    out = []
    items = m.get("item")
    if not isinstance(items, list) or not items:
        raise UnmetError(f"{manifest}: no [[item]]")
    for it in items:
        st = it.get("status")
        if st not in ("built", "not built"):
            raise UnmetError(f"{manifest}: item {it.get('id')!r}: status {st!r}")
        if not it.get("id") or not it.get("reason" if st == "not built" else "test"):
            raise UnmetError(f"{manifest}: item {it!r} lacks id and reason (not built) or test (built)")
        if st == "not built":
            out.append((it["id"], it["reason"]))
    files = m.get("summaries", {}).get("files")
    if not files:
        raise UnmetError(f"{manifest}: [summaries] files missing")
    extra = sorted(str(k) for k in set(given) - {(Path(root) / f).resolve() for f in files})
    if extra:
        raise UnmetError(f"{manifest}: run summaries given that the manifest does not list: {', '.join(extra)}")
    for f in files:
        p = root / f
        try:
            s = given[p.resolve()] if p.resolve() in given else json.loads(p.read_text())
        except (OSError, json.JSONDecodeError) as e:
            raise UnmetError(f"{p}: cannot read the run summary: {e}") from None
        for k in ("misses", "run", "corner", "measured_classes", "cell_classes", "reference_tables",
                  "cells_left_out_why"):
            if k not in s:
                raise UnmetError(f"{p}: run summary lacks {k}")
        ref = s["reference_tables"]
        study = _study(p.parent / f"{s['corner']}_criterion_study.json")
        label = s.get("name", s["corner"])          # the output name: a dense reference run beside the main one
        for cls, c in s["measured_classes"].items():
            if not c["met"]:
                out.append((f"class {cls} ({label})",
                            f"misses the kit gate: {_judged(c)} (run {s['run']}){_study_note(study, cls)}"))
        for c in s["cell_classes"]:
            if not c["met"]:
                whole = "" if ref else "; the cell is left out of the written library whole"
                out.append((f"cell {c['cell']} class {c['cls']} ({label})",
                            f"misses the kit gate: {_judged(c)}{whole} (run {s['run']})"
                            f"{_study_note(study, c['cls'], c['cell'])}"))
        if not ref:
            for cell, why in s["cells_left_out_why"].items():
                out.append((f"cell {cell} left out of the written library ({label})",
                            f"left out whole: {why}; every measured table of it is in "
                            f"{s.get('ungated_liberty', 'the ungated library')} (run {s['run']})"))
        for miss in s["misses"]:
            out.append((f"arc {miss['item']} ({label})",
                        (f"misses, kept in the reference tables: {miss['reason']}" if ref else
                         f"left out of the library: {miss['reason']}") + f" (run {s['run']})"))
        out += figure_rows(s, p)
        out += surrogate_rows(s, p)
    return out


def surrogate_rows(s: dict, path) -> list[tuple[str, str]]:
    """Each reference table whose surrogate is not offered: its held-out gate missed (its worst error and the
    point where it occurs) or could not run (why).  Such a table keeps its direct values.  A summary with a
    surrogate section that lacks its tables, or a table without its verdict, is an error, never a pass."""
    sur = s.get("surrogate")
    if sur is None:
        return []
    tables = sur.get("tables")
    if not tables:
        raise UnmetError(f"{path}: run summary's surrogate section lists no table")
    label, out = s.get("name", s["corner"]), []
    for t in tables:
        r = t.get("surrogate")
        if r is None or "met" not in r or "offered" not in t:
            raise UnmetError(f"{path}: surrogate of {t.get('table')!r} has no verdict")
        if t["offered"]:
            continue
        if r.get("error"):
            why = f"not offered: {r['error']}"
        else:
            idx = tuple(r["worst_index"])
            at = ", ".join(f"{ax[k] * 1e9:.4g} ns" for ax, k in zip([t["index_1_s"]] + (
                [t["index_2_s"]] if t.get("index_2_s") else []), idx))
            why = (f"not offered: worst held-out error {r['worst_abs_s'] * 1e12:.2f} ps "
                   f"({r['worst_rel'] * 100:.1f} %) at {list(idx)} ({at}), limit there "
                   f"{r['worst_limit_s'] * 1e12:.2f} ps, over {r['held_out']} held-out points from "
                   f"{len(r['sampled'])} of {t['points']} sampled")
        out.append((f"surrogate table {t['table']} ({label})",
                     f"{why}; the table keeps its direct values (run {s['run']})"))
    return out


def figure_rows(s: dict, path) -> list[tuple[str, str]]:
    """The job's own figures against the issue's targets: transients per constraint point (at most 6),
    every value within the resolution of plain bisection's, and the share of ngspice time spent loading
    models (at most 5 %).  A summary without them is an error (the check cannot run), never a pass."""
    from .report import TARGET_MODEL_LOAD_SHARE, TARGET_TRANSIENTS_PER_POINT
    for k in ("search", "model_load"):
        if k not in s or s[k] is None:
            raise UnmetError(f"{path}: run summary lacks {k}")
    out = []
    st, run = s["search"], s["run"]
    tpp = st.get("transients_per_point")
    if tpp is None:
        raise UnmetError(f"{path}: run summary's search lacks transients_per_point")
    if tpp > TARGET_TRANSIENTS_PER_POINT:
        by = ", ".join(f"{a} {v:.2f}" for a, v in st["transients_per_point_by_arc"].items())
        out.append((f"figure: transients per constraint point ({s.get('name', s['corner'])})",
                    f"{tpp:.2f} on average with the {st['method']} search > {TARGET_TRANSIENTS_PER_POINT:g} "
                    f"(per arc: {by}) (run {run})"))
    c = st.get("compare")
    if not c:
        out.append((f"figure: searches side by side ({s.get('name', s['corner'])})",
                    f"the run did not compare its search with plain bisection (run {run})"))
    elif c["max_abs_diff_s"] is None or c["max_abs_diff_s"] > c["resolution_s"] * (1 + 1e-9):
        md = c["max_abs_diff_s"]
        out.append((f"figure: search against plain bisection ({s.get('name', s['corner'])})",
                    ("no point was searched by both" if md is None else
                     f"largest difference {md * 1e12:.3f} ps > the resolution {c['resolution_s'] * 1e12:.1f} ps")
                    + f" (run {run})"))
    share = s["model_load"].get("share")
    if share is None:
        out.append((f"figure: model-load share ({s.get('name', s['corner'])})",
                    f"not measured: no kept ngspice session in the run (run {run})"))
    elif share > TARGET_MODEL_LOAD_SHARE:
        out.append((f"figure: model-load share ({s.get('name', s['corner'])})",
                    f"{share * 100:.1f} % of ngspice time spent loading models > "
                    f"{TARGET_MODEL_LOAD_SHARE * 100:.0f} % (run {run})"))
    return out


def _judged(c: dict) -> str:
    if not c.get("points"):
        return "no judged point"
    return (f"median {c['median_rel_err'] * 100:.1f} % > {c['bound'] * 100:.0f} % over {c['points']} points, "
            f"max {c['max_rel_err'] * 100:.1f} %")


def _study(path: Path):
    """The criterion study beside a run summary (its notes go beside the misses).  A missing or garbled study
    file is an error naming it, never a row without its note."""
    path = Path(path)
    if not path.is_file():
        raise UnmetError(f"{path}: criterion study missing (`python -m heldreset_tables study` writes it)")
    try:
        return json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise UnmetError(f"{path}: cannot read the criterion study: {e}") from None


def _study_cells(study) -> list[str]:
    """The cells the study measured (the first word of each value's key)."""
    return sorted({k.split()[0] for r in study.get("rows", []) for k in r.get("values_s", {})})


def _study_note(study, cls: str, cell: str | None = None) -> str:
    """The criterion study's medians for a class, every row, beside a miss of that class (of a cell the study
    measured, where the miss is a cell's); the note names the study's cells."""
    if not study or cls not in study.get("classes", []):
        return ""
    cells = _study_cells(study)
    if cell is not None and cell not in cells:
        return ""
    parts = []
    for r in study["rows"]:
        v = r["classes"].get(cls)
        if v and v.get("points"):
            parts.append(f"{r['criterion']} at {r['load_name']} load {v['median_rel_err'] * 100:.1f} %")
    return (f"; criterion study (run {study['run']}, on {', '.join(cells)}): " + ", ".join(parts)) if parts else ""


def render(rs: list[tuple[str, str]]) -> str:
    lines = ["# Unmet figures", "",
             "Generated by `python -m heldreset_tables unmet` from unmet_manifest.toml and the committed run",
             "summaries; CI prints it.  Empty only when all is built and met.", "",
             f"{len(rs)} row(s).", "", "| item | why |", "|---|---|"]
    for item, why in rs:
        why = " ".join(why.split())                  # one line per row (ngspice messages may span lines)
        lines.append(f"| {item} | {why.replace('|', '/')} |")
    return "\n".join(lines) + "\n"


def main_unmet(check: bool = False) -> int:
    text = render(rows(MANIFEST, ROOT))         # the module's globals at call time (rows' defaults are bound once)
    if check:
        if not OUT.exists() or OUT.read_text() != text:
            print("UNMET.md is not what the generator writes; run `python -m heldreset_tables unmet`",
                  file=sys.stderr)
            return 1
        return 0
    OUT.write_text(text)
    print(text)
    return 0
