"""What a run writes, and how: its output folders, the build folder's lock, and the output set.

The library, the ungated library, the report (.md), its summary (.json), the report's figures and, when
the summary is one that unmet_manifest.toml lists, UNMET.md are one set: each is written to a temporary
sibling first (libraries are read back there before they replace anything), then all are put in place;
if a step fails, every file of the set is left as it was (old files are restored from backups if a
rename fails midway).  A set whose values equal those of the files in place is not written at all
(`publish`, `same_values`), each value compared at its own resolution:

- the libraries line by line, as the Liberty prints them: every line equal, but for the `values` of a
  constraint table (rise_constraint, fall_constraint: setup, hold, recovery, removal, non_seq and
  pulse widths), whose numbers may differ by up to the search's resolution (spec [bisection]
  resolution, 0.2 ps in spec/tt.toml): a search answers to that resolution, and two answers within it
  are the same answer;
- the summary after removing VOLATILE_KEYS: every key, string, count and flag equal; a constraint value
  in seconds (CONSTRAINT_KEYS) within the search's resolution; every other number within
  SUMMARY_RTOL of the old one.
"""
from __future__ import annotations

import errno
import fcntl
import filecmp
import json
import math
import os
import re
import shutil
import stat
import tempfile
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Iterable, Union

# Top-level keys of the run summary that describe the run, not its values: the run's name, its wall
# time, the machine's cores and the workers used, and the counters of transients, ngspice processes,
# cache hits, failed transients and retries (they depend on the cache and the machine).  Two summaries
# that differ only in these keys hold the same values.  A key added to the summary that is bound to the
# run rather than to the values belongs here; a dotted key ("search.phases") names a key inside a table
# of the summary.
VOLATILE_KEYS = (
    "run",
    "wall_seconds",
    "cores",
    "workers",
    "transients",
    "ngspice_processes",
    "cache_hits",
    "ngspice_failures",
    "ngspice_retries",
    "model_load",           # seconds of ngspice time spent loading models and running transients
    "backend",
    "search.phases",        # seconds and ngspice transients of each search phase (the cache changes them)
    "surrogate.ngspice_transients",     # transients ngspice ran for the surrogate's searches (the cache too)
)

# Keys of the summary whose numbers are constraint values in seconds, each the answer of a search (or a
# difference or maximum of such answers): compared within the search's resolution.  Every number under
# such a key, at any depth, is one.
CONSTRAINT_KEYS = frozenset({"written_s", "other_s", "value_s", "bisection_s", "diff_s", "max_abs_diff_s",
                             "max_abs_diff_by_arc_s"})
# Every other number of the summary (relative errors, medians, slews, stress parameters, counts per point)
# is a function of the measured values: two runs that measured the same values give it equal but for the
# order of floating-point sums.  Measured here: the cold run of a clean clone gave dfrtp_1's setup, hold and
# recovery figures 1e-12 apart (relative) from the committed ones.  1e-9 lies between that round-off and
# any digit the report prints (3 significant digits) or the Liberty prints (10 decimals of ns: 1e-9 of a
# 0.1 ns value).
SUMMARY_RTOL = 1e-9

Content = Union[str, bytes, Callable[[Path], object]]


class OutputError(RuntimeError):
    """An output folder that cannot be made or written, or an output set that could not be put in place."""


class RunLockedError(RuntimeError):
    """The build folder is locked by another run."""


class PathError(OutputError):
    """A path the run needs is of the wrong kind or cannot be written: found before anything is made,
    extracted or simulated (check_paths)."""


# ------------------------------------------------------------------------------------------------
# where a spec's outputs go

@dataclass(frozen=True)
class OutputPaths:
    liberty: Path
    ungated: Path
    report: Path            # <reports>/<corner>.md
    summary: Path           # <reports>/<corner>.json
    figures: Path           # <reports>/<corner>/: the report's figures
    unmet: Path | None      # UNMET.md, when the manifest lists this summary; else None

    def folders(self) -> list[Path]:
        out = [self.liberty.parent, self.ungated.parent, self.report.parent, self.figures]
        if self.unmet is not None:
            out.append(self.unmet.parent)
        return list(dict.fromkeys(out))


def output_paths(spec) -> OutputPaths:
    """The files of a spec's output set (spec.liberty_out and spec.reports are absolute after
    spec.load; a relative one is taken from the spec file's folder)."""
    from . import unmet
    base = Path(spec.path).resolve().parent

    def absolute(p) -> Path:
        p = Path(p)
        return p if p.is_absolute() else (base / p).resolve()
    lib, rep = absolute(spec.liberty_out), absolute(spec.reports)
    name = getattr(spec, "output_name", "") or spec.corner          # [output] name, else the corner
    summary = rep / f"{name}.json"
    return OutputPaths(liberty=lib, ungated=lib.parent / "ungated" / lib.name, report=rep / f"{name}.md",
                       summary=summary, figures=rep / name,
                       unmet=unmet.OUT if unmet.listed(summary, unmet.MANIFEST, unmet.ROOT) else None)


def check_folders(folders: Iterable[Path]) -> None:
    """Each folder must exist or be made, and take a file (one is created and removed).  Raises
    OutputError naming the first folder that does not; folders this call made are then removed again."""
    made: list[Path] = []
    try:
        for d in folders:
            d = Path(d)
            new = []
            p = d
            while not p.exists() and p != p.parent:
                new.append(p)
                p = p.parent
            made += reversed(new)
            try:
                d.mkdir(parents=True, exist_ok=True)
            except OSError as e:
                raise OutputError(f"output folder {d}: cannot be made: {e.strerror or e}") from None
            if not d.is_dir():
                raise OutputError(f"output folder {d}: is not a folder")
            try:
                fd, probe = tempfile.mkstemp(prefix=".write-check-", dir=d)
                os.close(fd)
                os.unlink(probe)
            except OSError as e:
                raise OutputError(f"output folder {d}: cannot be written: {e.strerror or e}") from None
    except OutputError:
        for p in reversed(made):
            try:
                p.rmdir()
            except OSError:
                pass
        raise


def default_build(spec, root: Path) -> Path:
    """The default build folder of a spec: root/build/<spec file's stem>-<the first 8 hex digits of the
    sha256 of its resolved path>, one per spec file, so that two specs of the same corner run side by side
    (each holds its own lock, run folders and cache)."""
    import hashlib
    path = Path(spec.path).expanduser().resolve()
    return Path(root) / "build" / f"{path.stem}-{hashlib.sha256(str(path).encode()).hexdigest()[:8]}"


def _nearest(path: Path) -> Path:
    """The path itself, or its nearest ancestor that exists (as a file, a folder or a link)."""
    p = path
    while not (p.exists() or p.is_symlink()) and p != p.parent:
        p = p.parent
    return p


def check_paths(folders: Iterable[Path] = (), files: Iterable[Path] = ()) -> None:
    """Every folder the run will make or write into, and every file it will write, checked before
    anything is made: a folder that exists must be a folder and writable, one that does not must have as
    its nearest existing ancestor a writable folder (not a file); a file that exists must not be a folder,
    and its folder is checked as a folder.  Raises PathError naming the first problem in one line; makes
    nothing.  Writable: os.access(W_OK | X_OK), which a read-only file system refuses to root as well."""
    for path, kind in [(Path(f), "folder") for f in folders] + [(Path(f), "file") for f in files]:
        if kind == "file":
            if path.is_dir():
                raise PathError(f"{path}: a folder where a file should be")
            if (path.exists() or path.is_symlink()) and not path.is_file():
                raise PathError(f"{path}: not a regular file")
            path = path.parent
        near = _nearest(path)
        if not near.is_dir():
            what = "is" if near == path else "cannot be made:"
            raise PathError(f"{path}: {what} {'' if near == path else str(near) + ' is '}a file where a "
                            f"folder should be")
        if not os.access(near, os.W_OK | os.X_OK):
            raise PathError(f"{path}: {'' if near == path else 'cannot be made: '}{near} is read-only")


# ------------------------------------------------------------------------------------------------
# the build folder's lock

class BuildLock:
    """An exclusive, non-blocking flock on BUILD/.lock holding the process id.  A second run on the same
    build folder raises RunLockedError at once, naming the first run's process id and the lock file.
    The kernel releases the lock when the process ends, however it ends."""

    def __init__(self, build: Path):
        self.path = Path(build) / ".lock"
        fd = os.open(self.path, os.O_RDWR | os.O_CREAT, 0o644)
        try:
            fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except OSError as e:
            os.close(fd)
            if e.errno not in (errno.EWOULDBLOCK, errno.EAGAIN, errno.EACCES):
                raise
            try:
                pid = self.path.read_text().strip()
            except OSError:
                pid = ""
            who = f"process {pid}" if pid else "a process that has not yet written its id"
            raise RunLockedError(f"build folder {Path(build)} is in use by another run ({who}, lock file "
                                 f"{self.path}); wait for it to end or give another build folder") from None
        os.ftruncate(fd, 0)
        os.write(fd, f"{os.getpid()}\n".encode())
        self.fd = fd

    def release(self) -> None:
        if self.fd is not None:
            fcntl.flock(self.fd, fcntl.LOCK_UN)
            os.close(self.fd)
            self.fd = None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.release()
        return False


def lock_build(build: Path) -> BuildLock:
    return BuildLock(build)


# ------------------------------------------------------------------------------------------------
# the output set

class OutputSet:
    """Files written as one set.  stage(path, content) writes content to a temporary sibling of path
    (a text, bytes, or a callable that writes the file at the temporary path it is given and may check
    it; what it returns, stage returns); commit() puts every staged file in place, or none of them;
    discard() removes the temporary files."""

    def __init__(self):
        self._tmp: dict[Path, Path] = {}

    def __contains__(self, path) -> bool:
        return Path(path) in self._tmp

    @property
    def paths(self) -> list[Path]:
        return list(self._tmp)

    def staged(self, path) -> Path:
        return self._tmp[Path(path)]

    def stage(self, path, content: Content):
        path = Path(path)
        if path in self._tmp:
            raise OutputError(f"{path}: staged twice in one output set")
        tmp = path.with_name(f".{path.name}.new-{os.getpid()}")
        self._tmp[path] = tmp
        tmp.unlink(missing_ok=True)
        result = None
        if callable(content):
            result = content(tmp)
            if not tmp.is_file():
                raise OutputError(f"{path}: its writer left no file at {tmp}")
        elif isinstance(content, bytes):
            tmp.write_bytes(content)
        elif isinstance(content, str):
            tmp.write_bytes(content.encode())
        else:
            raise TypeError(f"{path}: content must be str, bytes or a writer, not {type(content).__name__}")
        if path.is_file():                                    # the new file keeps the old one's mode
            os.chmod(tmp, stat.S_IMODE(path.stat().st_mode))
        return result

    def discard(self) -> None:
        for tmp in self._tmp.values():
            tmp.unlink(missing_ok=True)
        self._tmp.clear()

    def commit(self) -> None:
        """Put every staged file in place.  Each old file is kept as a backup (a hard link, or a copy)
        until the whole set is in place; if a rename fails, the files already replaced get their old
        contents back (or are removed where there was none) and the error is raised."""
        pid = os.getpid()
        done: list[tuple[Path, Path | None]] = []
        try:
            for final, tmp in self._tmp.items():
                backup = None
                if final.exists():
                    backup = final.with_name(f".{final.name}.old-{pid}")
                    backup.unlink(missing_ok=True)
                    try:
                        os.link(final, backup)
                    except OSError:
                        shutil.copy2(final, backup)
                try:
                    os.replace(tmp, final)
                except BaseException:
                    if backup is not None:
                        backup.unlink(missing_ok=True)
                    raise
                done.append((final, backup))
        except BaseException as e:
            kept = []
            for final, backup in reversed(done):
                try:
                    if backup is not None:
                        os.replace(backup, final)
                    else:
                        final.unlink(missing_ok=True)
                except OSError as r:
                    kept.append(f"{final} (old contents kept in {backup}: {r})")
            self.discard()
            if kept:
                raise OutputError("the output set failed midway and could not be restored: "
                                  + "; ".join(kept)) from e
            raise
        for _, backup in done:
            if backup is not None:
                backup.unlink(missing_ok=True)
        self._tmp.clear()


def write_set(members: dict) -> None:
    """Write {path: text, bytes or writer(tmp_path)} as one set: all or none."""
    s = OutputSet()
    try:
        for path, content in members.items():
            s.stage(path, content)
        s.commit()
    finally:
        s.discard()


def strip_volatile(summary: dict, keys=None) -> dict:
    """The summary without the VOLATILE_KEYS (top-level keys, or dotted keys inside its tables)."""
    out = dict(summary)
    for key in (VOLATILE_KEYS if keys is None else keys):
        *path, last = key.split(".")
        d = out
        for part in path:
            if not isinstance(d.get(part), dict):
                break
            d[part] = dict(d[part])
            d = d[part]
        else:
            d.pop(last, None)
    return out


_GROUP = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*\(.*\{\s*$")
_TIME_UNIT = re.compile(r'^\s*time_unit\s*:\s*"([^"]+)"')
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


def _liberty_lines(path: Path) -> list[tuple[str, bool]]:
    """(line, in the values of a constraint table) for each line of a Liberty file as this project writes
    it (one group header per line ending in "{", one "}" per line, `values (` possibly continued with a
    backslash)."""
    out, stack, in_values = [], [], False
    for line in Path(path).read_text().splitlines():
        s = line.strip()
        m = _GROUP.match(line)
        if m:
            stack.append(m.group(1))
        starts = s.startswith("values") and bool(stack) and stack[-1] in CONSTRAINT_TABLES
        out.append((line, starts or in_values))
        if starts or in_values:
            in_values = not s.endswith(");")
        if s == "}" and stack:
            stack.pop()
    return out


def same_liberty(new: Path, old: Path, resolution_s: float | None) -> bool:
    """The libraries hold the same values: every line equal, but for the numbers of a constraint table's
    `values`, which may differ by up to resolution_s (seconds; None: none may differ) in the library's
    time_unit (both files must name the same one)."""
    a, b = _liberty_lines(new), _liberty_lines(old)
    if len(a) != len(b):
        return False
    unit = None
    for (la, va), (lb, vb) in zip(a, b):
        m = _TIME_UNIT.match(la)
        if m:
            from .units import liberty_time_unit_seconds
            unit = liberty_time_unit_seconds(m.group(1))
        if la == lb:
            continue
        if not (va and vb) or resolution_s is None or unit is None:
            return False
        if _NUMBER.sub("#", la) != _NUMBER.sub("#", lb):
            return False
        xa = [float(x) for x in _NUMBER.findall(la)]
        xb = [float(x) for x in _NUMBER.findall(lb)]
        if any(not (math.isfinite(x) and math.isfinite(y)) or abs(x - y) * unit > resolution_s
               for x, y in zip(xa, xb)):
            return False
    return True


def same_numbers(old, new, resolution_s: float | None, key: str = "", constraint: bool = False) -> bool:
    """Two summaries (or parts of them) hold the same values: equal keys, strings, counts and flags; a
    number under a CONSTRAINT_KEYS key within resolution_s (None: exactly equal); any other number
    within SUMMARY_RTOL (relative) of the old."""
    constraint = constraint or key in CONSTRAINT_KEYS
    if isinstance(old, dict) and isinstance(new, dict):
        return old.keys() == new.keys() and all(same_numbers(old[k], new[k], resolution_s, k, constraint)
                                               for k in old)
    if isinstance(old, list) and isinstance(new, list):
        return len(old) == len(new) and all(same_numbers(x, y, resolution_s, key, constraint)
                                            for x, y in zip(old, new))
    if isinstance(old, bool) or isinstance(new, bool) or not (isinstance(old, (int, float))
                                                              and isinstance(new, (int, float))):
        return type(old) is type(new) and old == new
    if isinstance(old, int) and isinstance(new, int):
        return old == new
    if not (math.isfinite(old) and math.isfinite(new)):
        return old == new or (math.isnan(old) and math.isnan(new))
    if constraint and resolution_s is not None:
        return abs(new - old) <= resolution_s
    return math.isclose(new, old, rel_tol=SUMMARY_RTOL, abs_tol=0.0)


def same_values(staged: OutputSet, libraries: Iterable[Path], summary: Path,
                resolution_s: float | None = None) -> str | None:
    """When the staged set holds the values of the files in place, each at its own resolution (the
    libraries by same_liberty, the summary after removing VOLATILE_KEYS by same_numbers; resolution_s: the
    search's resolution in seconds), the run the summary in place names; else None."""
    summary = Path(summary)
    if any(not Path(p).is_file() for p in staged.paths):     # a file of the set is missing: write the set
        return None
    for lib in libraries:
        lib = Path(lib)
        if not lib.is_file() or not same_liberty(staged.staged(lib), lib, resolution_s):
            return None
    try:
        old = json.loads(summary.read_text())
    except (OSError, json.JSONDecodeError):
        return None
    new = json.loads(staged.staged(summary).read_text())
    if not isinstance(old, dict) or not same_numbers(strip_volatile(old), strip_volatile(new), resolution_s):
        return None
    return str(old.get("run"))


def publish(staged: OutputSet, libraries: Iterable[Path], summary: Path, run: str,
            resolution_s: float | None = None) -> str | None:
    """Put the staged set in place, unless its values equal those of the files in place (same_values, at
    each value's resolution): then nothing is written and the staged files are removed.  Returns the run
    the kept files name, or None when the set was written."""
    try:
        kept = same_values(staged, libraries, summary, resolution_s)
        if kept is not None:
            names = ", ".join(str(p) for p in staged.paths)
            res = f"{resolution_s * 1e12:g} ps" if resolution_s is not None else "none"
            print(f"[run] {run}: the values are unchanged (each at its resolution: constraint values within the "
                  f"search's {res}, every other number within {SUMMARY_RTOL:g} relative, the rest of the "
                  f"libraries and summary equal but for {', '.join(VOLATILE_KEYS)}); the files in place, which "
                  f"name run {kept}, are kept: {names}", flush=True)
            return kept
        staged.commit()
        return None
    finally:
        staged.discard()
