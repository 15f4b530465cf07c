"""Layout extraction (Magic) and LVS (Netgen) of the kit's standard cells.

The kit's .mag is copied into the run folder before Magic reads it: Magic writes its .ext beside the
layout it loaded, and nothing may be written under $PDK_ROOT.  Magic then extracts with
``ext2spice cthresh 0`` so the netlist carries every junction and wiring capacitance it finds.
``ext2spice lvs`` resets the ext2spice options (cthresh back to infinite), so it comes first and
``cthresh 0`` after it; with the order reversed the netlist has no C elements (seen with Magic 8.3.629).

LVS runs on that same netlist, the one used for characterisation, not on a second capacitor-free
extraction: Netgen is given a small setup file that sources the kit's sky130A setup and then says
``ignore class c``, so the parasitic capacitors drop out of the comparison and the transistors that
are checked are exactly the ones that get simulated.  Without the ignore, Netgen counts the capacitors
as devices and fails pin matching.

Extracted netlists write sizes as ``w=0.42 l=0.15`` (the kit's models set ``.option scale=1.0u``);
the kit netlist writes ``w=420000u l=150000u``.  Netgen reads both as the number 0.42 and compares
them with the kit setup's tolerance ``{w 0.01}``; Netgen divides the difference by the mean of the
two values, so a reference 1.0102 x as wide or 0.9898 x as wide is a property error and 1.0098 x or
0.9902 x passes (tests/test_layout.py, like a reference with one width doubled).

Stress parameters: by default (``stress=True`` on extract, extract_and_lvs, extract_all) every
MOSFET line also carries ``sa=.. sb=.. sd=..`` in microns, computed by heldreset_tables.stress from
the layout copy and Magic's .ext (the module says how devices are located and paired); with
``stress=False`` the netlist is Magic's, capacitors reordered, exactly as before.  LVS compares the
same netlist: the kit's Netgen setup deletes ``sa sb sd nf`` (with as ad ps pd mult ...) from the
MOSFET properties before comparing, so the kit netlist, which has none of them, still matches, and
the W and L checks are unchanged.

Netgen prints "Circuits match uniquely." even when device properties differ, with a second line
"Property errors were found."; a property error fails LVS here.  Netgen exits 0 on a mismatch, so the
verdict is read from its report and its JSON file, which must agree.  Netgen matches pins by name;
the extracted .subckt must also list its pins in the reference's order, since decks instantiate it
by position.

Magic and Netgen run through procs.run, as ngspice does: each in its own process group, killed by the
kernel if this process dies (PDEATHSIG; /usr/local/bin/magic and netgen are scripts that ``exec`` the
program, which keeps it), and ended by procs.kill_all on SIGINT or SIGTERM under procs.supervise.
Both run in the run folder and are given the files there by name; a path that can hold a space (the
netlist Netgen reads, the kit's Netgen setup) goes to Tcl as a backslash-quoted word (_tcl_word).
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from . import procs
from . import stress as stress_mod

MAGIC = "magic"
NETGEN = "netgen"
TAIL_LINES = 25


class ExtractError(RuntimeError):
    pass


class LvsError(RuntimeError):
    """LVS failed.  ``kind`` says how: "tool" (Netgen could not run or wrote no report, or an input
    is missing), "report" (the report is truncated, garbled or inconsistent), "mismatch" (the
    circuits differ), "property" (the circuits match but device properties such as W or L differ)
    or "pins" (the circuits match but the .subckt pin order differs from the reference)."""

    def __init__(self, message: str, kind: str = "mismatch"):
        super().__init__(message)
        self.kind = kind


@dataclass(frozen=True)
class KitPaths:
    mag: Path
    reference_spice: Path
    magicrc: Path
    setup_tcl: Path


def kit_paths(pdk_root: Path, cell: str, pdk: str = "sky130A", library: str = "sky130_fd_sc_hd") -> KitPaths:
    kit = Path(pdk_root) / pdk
    return KitPaths(
        mag=kit / "libs.ref" / library / "mag" / f"{cell}.mag",
        reference_spice=kit / "libs.ref" / library / "spice" / f"{library}.spice",
        magicrc=kit / "libs.tech" / "magic" / f"{pdk}.magicrc",
        setup_tcl=kit / "libs.tech" / "netgen" / f"{pdk}_setup.tcl",
    )


def _tail(text: str, n: int = TAIL_LINES) -> str:
    lines = text.rstrip().splitlines()
    return "\n".join(lines[-n:])


def _tcl_word(text: str) -> str:
    """text as one Tcl word and one Tcl list element: each white-space character and each of
    ``{}[]$;"\\`` behind a backslash (a newline as ``\\n``, a tab as ``\\t``).  Netgen splits
    ``"FILE CELL"`` as a Tcl list, and the setup wrapper's ``source`` reads a Tcl word, so a folder
    with a space (or a brace) stays one name."""
    return re.sub(r'([\s{}\[\]$;"\\])', lambda m: "\\" + {"\n": "n", "\t": "t"}.get(m[1], m[1]), text)


# ---------------------------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------------------------

def _logical_lines(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined; comments and blank lines dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                continue
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt_body(text: str, cell: str) -> tuple[list[str], list[str]] | None:
    """(pins, element lines) of ``.subckt cell`` in a SPICE text, or None if it is not there
    or has no ``.ends``."""
    lines = _logical_lines(text)
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            pins = [t for t in tok[2:] if "=" not in t]
            body = []
            for inner in lines[i + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return pins, body
                body.append(inner)
            return None
    return None


def _element_model(line: str) -> str:
    """Model name of an X or M element: the last token that is not a parameter."""
    tok = [t for t in line.split() if "=" not in t]
    return tok[-1] if len(tok) >= 2 else ""


def _cap_value(line: str) -> float | None:
    tok = line.split()
    if len(tok) < 4:
        return None
    v = tok[3]
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", v)
    if not m:
        return None
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    suffix = m.group(2).lower()
    if suffix not in scale:
        return None
    return float(m.group(1)) * scale[suffix]


def netlist_stats(text: str, cell: str) -> dict:
    """Counts in ``.subckt cell``: pins, transistors (X/M elements whose model is a *fet*),
    capacitors, and the summed capacitance in farads.  Raises ValueError if the subckt is absent."""
    found = subckt_body(text, cell)
    if found is None:
        raise ValueError(f"no complete .subckt {cell} (with .ends)")
    pins, body = found
    transistors = 0
    caps = 0
    total_c = 0.0
    for line in body:
        head = line[0].upper()
        if head in "XM" and "fet" in _element_model(line).lower():
            transistors += 1
        elif head == "C":
            val = _cap_value(line)
            if val is None:
                raise ValueError(f"cannot read capacitor value in {line!r}")
            caps += 1
            total_c += val
    return {"pins": pins, "transistors": transistors, "capacitors": caps, "capacitance": total_c}


def check_extracted(path: Path, cell: str, *, need_caps: bool = True) -> dict:
    """Check a Magic netlist: it exists, has ``.subckt cell`` with at least one transistor and
    (``need_caps``) a positive total parasitic capacitance.  Returns netlist_stats; raises
    ExtractError naming the cell."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{cell}: extracted netlist {path.name} was not written")
    try:
        stats = netlist_stats(path.read_text(errors="replace"), cell)
    except ValueError as e:
        raise ExtractError(f"{cell}: extracted netlist {path.name}: {e}") from None
    if stats["transistors"] < 1:
        raise ExtractError(f"{cell}: extracted netlist {path.name} has no transistor")
    if need_caps and not stats["capacitance"] > 0:
        raise ExtractError(f"{cell}: extracted netlist {path.name} has no parasitic capacitance "
                           f"({stats['capacitors']} C elements, total {stats['capacitance']:g} F)")
    return stats


# ---------------------------------------------------------------------------------------------
# Magic
# ---------------------------------------------------------------------------------------------

def _magic_script(cell: str, out_name: str) -> str:
    return "\n".join([
        "if {[catch {",
        f"    load {_tcl_word(cell)}",
        "    select top cell",
        "    extract path .",
        "    extract all",
        "    ext2spice lvs",
        "    ext2spice cthresh 0",
        f"    ext2spice -o {_tcl_word(out_name)}",
        "} msg]} {",
        '    puts stderr "heldreset-tables: magic script failed: $msg"',
        "    exit 2",
        "}",
        "quit -noprompt",
        "",
    ])


def extracted_name(cell: str) -> str:
    return f"{cell}.ext.spice"


def extract(cell: str, mag: Path, rundir: Path, magicrc: Path, *, magic: str = MAGIC,
            stress: bool = True) -> Path:
    """Extract ``cell`` from the kit layout ``mag`` in ``rundir``; return the netlist
    ``rundir/<cell>.ext.spice`` (transistors and parasitic capacitors).  Magic's output goes to
    ``rundir/<cell>.magic.log``.  With ``stress`` (the default) every MOSFET line also carries
    sa, sb and sd computed from the layout copy and Magic's .ext (heldreset_tables.stress);
    with ``stress=False`` the netlist is written exactly as Magic's, with the capacitors
    reordered by canonical_netlist.  Raises ExtractError naming the cell."""
    mag, rundir, magicrc = Path(mag), Path(rundir), Path(magicrc)
    if not mag.is_file():
        raise ExtractError(f"{cell}: no layout {mag}")
    if mag.name != f"{cell}.mag":
        raise ExtractError(f"{cell}: layout file {mag.name} is not named {cell}.mag")
    if not magicrc.is_file():
        raise ExtractError(f"{cell}: no Magic rc file {magicrc}")
    rundir.mkdir(parents=True, exist_ok=True)
    rundir = rundir.resolve()
    local_mag = rundir / f"{cell}.mag"
    if local_mag.resolve() != mag.resolve():
        shutil.copyfile(mag, local_mag)       # Magic writes the .ext beside the .mag it reads
    out = rundir / extracted_name(cell)
    ext = rundir / f"{cell}.ext"
    for stale in (out, ext):
        if stale.exists():
            stale.unlink()
    script = rundir / f"{cell}.extract.tcl"
    script.write_text(_magic_script(cell, out.name))
    log = rundir / f"{cell}.magic.log"
    # the rc file as one argument (Magic takes a path with spaces there); the script by its name in
    # the run folder Magic runs in
    cmd = [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc.absolute()), script.name]
    try:
        with open(log, "w") as fh:
            proc = procs.run(cmd, rundir, stdin=subprocess.DEVNULL, stdout=fh, stderr=subprocess.STDOUT)
    except OSError as e:
        raise ExtractError(f"{cell}: cannot run {magic!r}: {e}") from None
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise ExtractError(f"{cell}: magic exited with {proc.returncode}; tail of {log.name}:\n{_tail(text)}")
    if f"Cell {cell} read from current working directory" not in text:
        raise ExtractError(f"{cell}: magic did not read the layout copy in the run folder; tail of "
                           f"{log.name}:\n{_tail(text)}")
    if not ext.is_file():
        raise ExtractError(f"{cell}: magic wrote no {ext.name} in the run folder; tail of {log.name}:\n"
                           f"{_tail(text)}")
    try:
        check_extracted(out, cell)
    except ExtractError as e:
        raise ExtractError(f"{e}; tail of {log.name}:\n{_tail(text)}") from None
    text = canonical_netlist(out.read_text())
    if stress:
        try:
            text = stress_mod.annotate(cell, local_mag.read_text(errors="replace"),
                                       ext.read_text(errors="replace"), text)
        except stress_mod.StressError as e:
            raise ExtractError(f"stress parameters: {e}") from None
    out.write_text(text)
    check_extracted(out, cell)
    return out


def canonical_netlist(text: str) -> str:
    """Magic lists the parasitic capacitors in an order that changes from run to run; sort them
    (by their two nodes, in order, then value) and number them anew, so that the same layout always
    gives the same netlist text (and the same cache key and the same simulation)."""
    lines = text.splitlines()
    caps, others, first_cap = [], [], None
    for n, line in enumerate(lines):
        if re.match(r"^C\d+\s", line):
            if first_cap is None:
                first_cap = len(others)
            parts = line.split()
            a, b = sorted(parts[1:3])
            caps.append((a, b, parts[3:]))
        else:
            others.append(line)
    if first_cap is None:
        return text
    caps.sort(key=lambda c: (c[0], c[1], c[2]))
    body = [f"C{i} {a} {b} {' '.join(rest)}" for i, (a, b, rest) in enumerate(caps)]
    out = others[:first_cap] + body + others[first_cap:]
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------------------------------------
# Netgen
# ---------------------------------------------------------------------------------------------

def cut_subckt(spice: Path, cell: str, dest: Path) -> Path:
    """Copy ``.subckt cell`` ... ``.ends`` out of a (large) SPICE library into ``dest``."""
    spice = Path(spice)
    if not spice.is_file():
        raise LvsError(f"{cell}: no reference netlist {spice}", "tool")
    keep = stress_mod.subckt_lines(spice, cell)
    if keep is None:
        raise LvsError(f"{cell}: no complete .subckt {cell} in {spice.name}", "tool")
    dest = Path(dest)
    dest.write_text("".join(keep))
    return dest


_FINAL = re.compile(r"Final result:\s*(.*)")
_PROP_LINE = re.compile(r"^\s*(\S+)\s+circuit1:\s*(\S+)\s+circuit2:\s*(\S+)", re.M)


def parse_lvs_report(report_text: str, json_text: str, cell: str) -> dict:
    """Read Netgen's comparison report and its JSON file for ``cell``.  Returns a summary
    (cell, matched, devices, device_classes, nets, pins, property_errors) for a clean match;
    raises LvsError otherwise (kind "report", "mismatch" or "property")."""
    # -- text report ------------------------------------------------------------------------
    finals = list(_FINAL.finditer(report_text))
    if not finals:
        raise LvsError(f"{cell}: Netgen report has no 'Final result' line (truncated or not a report)", "report")
    rest = report_text[finals[-1].start():]
    verdict = finals[-1].group(1).strip()
    if not verdict:
        nxt = [ln.strip() for ln in rest.splitlines()[1:] if ln.strip()]
        verdict = nxt[0] if nxt else ""
    text_prop = ("Property errors were found" in rest or "had property errors" in rest
                 or "with property errors" in report_text)
    prop_lines = _PROP_LINE.findall(report_text)

    # -- JSON ---------------------------------------------------------------------------------
    try:
        data = json.loads(json_text)
    except (json.JSONDecodeError, TypeError) as e:
        raise LvsError(f"{cell}: Netgen JSON output is not valid JSON: {e}", "report") from None
    if not isinstance(data, list):
        raise LvsError(f"{cell}: Netgen JSON output is not a list of comparisons", "report")
    entries = [e for e in data if isinstance(e, dict) and e.get("name") == [cell, cell]]
    if not entries:
        raise LvsError(f"{cell}: Netgen JSON output has no comparison of {cell} with {cell}", "report")
    top = entries[-1]
    try:
        dev1, dev2 = ({str(k): int(v) for k, v in side} for side in top["devices"])
        nets1, nets2 = (int(n) for n in top["nets"])
        badnets = top["badnets"]
        badelements = top["badelements"]
        pins1, pins2 = (list(p) for p in top["pins"])
    except (KeyError, TypeError, ValueError) as e:
        raise LvsError(f"{cell}: Netgen JSON comparison of {cell} is incomplete or garbled ({e!r})",
                       "report") from None
    properties = top.get("properties") or []

    # -- verdict ------------------------------------------------------------------------------
    json_match = (dev1 == dev2 and nets1 == nets2 and not badnets and not badelements
                  and sorted(pins1) == sorted(pins2))
    text_match = verdict.startswith("Circuits match uniquely")
    detail = (f"devices {sum(dev1.values())} vs {sum(dev2.values())} ({dev1} vs {dev2}), "
              f"nets {nets1} vs {nets2}, {len(badnets)} bad net groups, {len(badelements)} bad element groups")
    if text_match and not json_match:
        raise LvsError(f"{cell}: Netgen report says {verdict!r} but its JSON shows differences: {detail}",
                       "report")
    if not text_match:
        if json_match and not verdict:
            raise LvsError(f"{cell}: Netgen report has an empty final result", "report")
        raise LvsError(f"{cell}: LVS mismatch: {verdict or '(no verdict)'}; {detail}", "mismatch")
    n_prop = len(properties)
    if text_prop or n_prop or prop_lines:
        shown = "; ".join(f"{d}: {a} vs {b}" for d, a, b in prop_lines[:6]) or "see report"
        raise LvsError(f"{cell}: LVS property errors ({max(n_prop, len(prop_lines), 1)} device pairs): "
                       f"{shown}", "property")
    if "altered to match" in report_text or "**Mismatch**" in report_text:
        raise LvsError(f"{cell}: Netgen report says match but its pin lists were altered to match", "report")
    return {
        "cell": cell,
        "matched": True,
        "verdict": verdict,
        "devices": sum(dev1.values()),
        "device_classes": dev1,
        "nets": nets1,
        "pins": pins1,
        "property_errors": 0,
    }


def lvs(cell: str, extracted: Path, reference_spice: Path, rundir: Path, setup_tcl: Path, *,
        netgen: str = NETGEN) -> dict:
    """Compare ``extracted`` (a Magic netlist, parasitic capacitors allowed) with the reference
    ``.subckt cell`` taken from ``reference_spice`` (the kit library netlist or a single-cell file).
    Writes ``<cell>.ref.spice``, ``<cell>.netgen_setup.tcl``, ``<cell>.lvs.out``, ``<cell>.lvs.json``
    and ``<cell>.netgen.log`` into ``rundir``.  Returns the summary from parse_lvs_report plus
    ``seconds``; raises LvsError."""
    t0 = time.perf_counter()
    extracted, rundir, setup_tcl = Path(extracted), Path(rundir), Path(setup_tcl)
    rundir.mkdir(parents=True, exist_ok=True)
    rundir = rundir.resolve()
    if not setup_tcl.is_file():
        raise LvsError(f"{cell}: no Netgen setup file {setup_tcl}", "tool")
    try:
        check_extracted(extracted, cell, need_caps=False)
    except ExtractError as e:
        raise LvsError(f"LVS input: {e}", "tool") from None
    ref = cut_subckt(reference_spice, cell, rundir / f"{cell}.ref.spice")
    wrapper = rundir / f"{cell}.netgen_setup.tcl"
    wrapper.write_text(
        "# Kit setup, then drop the parasitic capacitors of the extracted netlist from the comparison.\n"
        f"source {_tcl_word(str(setup_tcl.absolute()))}\n"
        "ignore class c\n")
    report = rundir / f"{cell}.lvs.out"
    report_json = rundir / f"{cell}.lvs.json"
    log = rundir / f"{cell}.netgen.log"
    for stale in (report, report_json):
        if stale.exists():
            stale.unlink()
    # Netgen reads "FILE CELL" as a Tcl list: the netlist by its name relative to the run folder
    # Netgen runs in, as a Tcl word, so that a folder with a space stays one file name.  The setup and
    # report arguments are file names as they stand (Netgen opens them without splitting).
    ext_name = os.path.relpath(extracted.resolve(), rundir)
    cmd = [netgen, "-batch", "lvs", f"{_tcl_word(ext_name)} {_tcl_word(cell)}",
           f"{_tcl_word(ref.name)} {_tcl_word(cell)}", wrapper.name, report.name, "-json"]
    try:
        with open(log, "w") as fh:
            proc = procs.run(cmd, rundir, stdin=subprocess.DEVNULL, stdout=fh, stderr=subprocess.STDOUT)
    except OSError as e:
        raise LvsError(f"{cell}: cannot run {netgen!r}: {e}", "tool") from None
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise LvsError(f"{cell}: netgen exited with {proc.returncode}; tail of {log.name}:\n{_tail(text)}", "tool")
    if not report.is_file() or not report_json.is_file():
        missing = report.name if not report.is_file() else report_json.name
        raise LvsError(f"{cell}: netgen wrote no {missing}; tail of {log.name}:\n{_tail(text)}", "tool")
    summary = parse_lvs_report(report.read_text(errors="replace"), report_json.read_text(errors="replace"), cell)
    # Netgen matches pins by name; a deck instantiates the subckt by position, so the order must agree too.
    ext_pins = subckt_body(extracted.read_text(errors="replace"), cell)[0]
    ref_pins = subckt_body(ref.read_text(errors="replace"), cell)[0]
    if ext_pins != ref_pins:
        raise LvsError(f"{cell}: pin order differs: extracted {' '.join(ext_pins)}; reference {' '.join(ref_pins)}",
                       "pins")
    summary["pin_order"] = ext_pins
    summary["report"] = report.name
    summary["seconds"] = round(time.perf_counter() - t0, 3)
    return summary


# ---------------------------------------------------------------------------------------------
# Both
# ---------------------------------------------------------------------------------------------

def extract_and_lvs(cell: str, mag: Path, reference_spice: Path, magicrc: Path, setup_tcl: Path,
                    rundir: Path, *, magic: str = MAGIC, netgen: str = NETGEN, stress: bool = True) -> Path:
    """Extract ``cell`` (with stress parameters unless ``stress=False``, see extract) and check it
    against the reference; return the extracted netlist (the one to characterise).  Writes
    ``rundir/<cell>.layout.json`` with the LVS summary and run times."""
    t0 = time.perf_counter()
    netlist = extract(cell, mag, rundir, magicrc, magic=magic, stress=stress)
    t1 = time.perf_counter()
    summary = lvs(cell, netlist, reference_spice, rundir, setup_tcl, netgen=netgen)
    t2 = time.perf_counter()
    stats = check_extracted(netlist, cell)
    record = {
        "cell": cell,
        "netlist": netlist.name,
        "transistors": stats["transistors"],
        "capacitors": stats["capacitors"],
        "capacitance_F": stats["capacitance"],
        "stress": bool(stress),
        "lvs": summary,
        "extract_seconds": round(t1 - t0, 3),
        "lvs_seconds": round(t2 - t1, 3),
    }
    (Path(rundir) / f"{cell}.layout.json").write_text(json.dumps(record, indent=2) + "\n")
    return netlist


def print_cell(cell: str, k: int, n: int, seconds: float) -> None:
    """extract_all's line for a cell that has ended: ``[extract] k of n: CELL extracted and LVS-clean
    (S s)`` on stdout."""
    print(f"[extract] {k} of {n}: {cell} extracted and LVS-clean ({seconds:.1f} s)", flush=True)


def extract_all(cells: list[str], pdk_root: Path, rundir: Path, *, pdk: str = "sky130A",
                library: str = "sky130_fd_sc_hd", magic: str = MAGIC, netgen: str = NETGEN,
                stress: bool = True,
                on_cell: Callable[[str, int, int, float], None] | None = None) -> dict[str, Path]:
    """extract_and_lvs for each cell in turn, from the kit under ``pdk_root``; all files in ``rundir``.
    ``stress=False`` writes the netlists without sa/sb/sd (see extract).  As each cell ends extracted
    and LVS-clean, ``on_cell(cell, k, n, seconds)`` is called (k counts from 1; seconds of that cell's
    extraction and LVS); with ``on_cell=None``, print_cell prints a line.  A cell that fails raises
    (ExtractError or LvsError naming it) without a call."""
    on_cell = print_cell if on_cell is None else on_cell
    out: dict[str, Path] = {}
    for i, cell in enumerate(cells, 1):
        t0 = time.perf_counter()
        k = kit_paths(Path(pdk_root), cell, pdk, library)
        out[cell] = extract_and_lvs(cell, k.mag, k.reference_spice, k.magicrc, k.setup_tcl, rundir,
                                    magic=magic, netgen=netgen, stress=stress)
        on_cell(cell, i, len(cells), time.perf_counter() - t0)
    return out


def pdk_root_from_env(env=None) -> Path:
    env = os.environ if env is None else env
    root = env.get("PDK_ROOT")
    if not root:
        raise ExtractError("PDK_ROOT: not set; it must name the folder that holds the kit")
    return Path(root)


def main_extract(cell: str, out: Path, *, stress: bool = True, env=None, pdk: str = "sky130A",
                 library: str = "sky130_fd_sc_hd") -> int:
    """``python -m heldreset_tables extract CELL --out DIR``: extract ``cell`` from
    $PDK_ROOT/<pdk>, run LVS, write DIR/<cell>.ext.spice (with stress parameters unless
    ``stress=False``) and the LVS report files (<cell>.lvs.out, <cell>.lvs.json,
    <cell>.netgen.log, <cell>.layout.json) into DIR, and print the netlist path.  Returns 0; 2 with
    a message naming the cell on stderr for a missing PDK_ROOT, a cell with no layout, or a failed
    extraction or LVS.  SIGINT and SIGTERM end Magic and Netgen before the command stops
    (procs.supervise; the command line then exits 128 + the signal's number)."""
    try:
        root = pdk_root_from_env(env)
        k = kit_paths(root, cell, pdk, library)
        if not k.mag.is_file():
            raise ExtractError(f"{cell}: no layout {k.mag} (not a {library} cell of {root / pdk}?)")
        with procs.supervise():
            netlist = extract_and_lvs(cell, k.mag, k.reference_spice, k.magicrc, k.setup_tcl, Path(out),
                                      stress=stress)
    except (ExtractError, LvsError) as e:
        print(f"extract {cell}: {e}", file=sys.stderr)
        return 2
    print(netlist)
    return 0
