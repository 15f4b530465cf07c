"""The result cache: the waveforms of each run, one compressed npz file per cache key.

An entry is `ROOT/<first two hex digits of the key>/<key>.npz` holding the waveforms (`v0`, `v1`, ...
named by `__names__`), the key it was filed under (`__key__`), a SHA-256 of the waveforms
(`__digest__`) and, when the caller gave one, a description of the run (`__what__`, e.g. the run's
tag), so that an entry found corrupt can be traced to its point.  Entries written before `__what__`
existed read as before (their description is None).

An entry that does not read back whole, or whose stored key or checksum does not match, is an error
(CacheError), never a hit.  The error names the entry's path, the run it was asked for and how to
clear it.  `verify` walks a cache and lists (and, when asked, removes) the corrupt entries and the
temporary files a killed writer left behind.
"""
from __future__ import annotations

import hashlib
import os
import re
import shlex
import sys
from pathlib import Path

import numpy as np

_KEY = re.compile(r"^[0-9a-f]{64}$")
_PREFIX = re.compile(r"^[0-9a-f]{2}$")
TMP_SUFFIX = ".tmp.npz"


class CacheError(RuntimeError):
    pass


def _digest(data: dict) -> str:
    h = hashlib.sha256()
    for n in sorted(data):
        h.update(n.encode())
        h.update(np.ascontiguousarray(data[n]).tobytes())
    return h.hexdigest()


def clear_hint(root) -> str:
    """How to clear corrupt entries of the cache at root (the command and the manual way)."""
    d = shlex.quote(str(Path(root).absolute()))
    return (f"remove it with `python -m heldreset_tables cache verify --remove --cache {d}` "
            f"or delete the file, then run again")


def _describe(e: BaseException) -> str:
    s = str(e)
    return f"{type(e).__name__}: {s}" if s else type(e).__name__


def _stored_what(p: Path):
    """The description stored in entry p, or None when it has none or it cannot be read (the rest of
    the entry may still be unreadable; this reads only that one field)."""
    try:
        with np.load(p, allow_pickle=False) as z:
            if "__what__" in z.files:
                return str(z["__what__"])
    except Exception:
        pass
    return None


def _read(p: Path):
    """(stored key, stored description or None, stored checksum, waveforms) of entry p; raises
    whatever numpy or zipfile raise for a file that does not read back whole."""
    with np.load(p, allow_pickle=False) as z:
        names = [str(x) for x in z["__names__"]]
        stored_key = str(z["__key__"])
        digest = str(z["__digest__"])
        what = str(z["__what__"]) if "__what__" in z.files else None
        data = {n: z[f"v{i}"] for i, n in enumerate(names)}
    return stored_key, what, digest, data


class Cache:
    def __init__(self, root):
        self.root = Path(root)
        self.root.mkdir(parents=True, exist_ok=True)
        self.hits = 0
        self.misses = 0

    def _path(self, key: str) -> Path:
        return self.root / key[:2] / f"{key}.npz"

    def _corrupt(self, p: Path, what, reason: str) -> CacheError:
        run = "not named by the caller" if what is None else str(what)
        return CacheError(f"cache entry {p} (run: {run}) is corrupt: {reason}; {clear_hint(self.root)}")

    def get(self, key: str, what=None):
        """The waveforms stored under key, or None (a miss).  what: a description of the run (e.g. its
        tag), named in the error when the entry is corrupt; without it, the description stored in the
        entry is named when the entry can still say it and was filed under this key."""
        p = self._path(key)
        if not p.exists():
            self.misses += 1
            return None
        try:
            stored_key, stored_what, digest, data = _read(p)
        except Exception as e:  # a damaged entry is an error, never a hit
            if what is None:
                what = _stored_what(p)
            raise self._corrupt(p, what, _describe(e)) from None
        if stored_key != key or digest != _digest(data):
            if what is None and stored_key == key:
                what = stored_what
            raise self._corrupt(p, what, "key or checksum does not match")
        bad = _non_finite(data)
        if bad:                 # an entry stored before the raw reader refused NaN and Inf: never a hit
            raise self._corrupt(p, what if what is not None else stored_what, bad)
        self.hits += 1
        return data

    def put(self, key: str, data: dict, what=None):
        """Store data under key; what (any object, stored as str(what)) describes the run."""
        p = self._path(key)
        p.parent.mkdir(parents=True, exist_ok=True)
        names = list(data)
        arrays = {f"v{i}": np.asarray(data[n]) for i, n in enumerate(names)}
        if what is not None:
            arrays["__what__"] = np.array(str(what))
        tmp = p.with_suffix(TMP_SUFFIX)
        np.savez_compressed(tmp, __names__=np.array(names), __key__=np.array(key),
                            __digest__=np.array(_digest(data)), **arrays)
        os.replace(tmp, p)


def _non_finite(data: dict) -> str:
    """'' when every stored numeric vector is finite; else which vector holds a NaN or an Inf."""
    for name, v in data.items():
        a = np.asarray(v)
        if a.dtype.kind in "fc" and not np.isfinite(a).all():
            return f"vector {name} holds NaN or Inf (first at point {int(np.argmax(~np.isfinite(a.ravel())))})"
    return ""


def _check_entry(p: Path):
    """(what or None, reason) when the file at p is not a sound entry, else None."""
    name = p.name
    if name.endswith(TMP_SUFFIX):
        return _stored_what(p), "temporary file left by a writer that did not finish"
    key = name[:-len(".npz")] if name.endswith(".npz") else None
    if key is None or not _KEY.match(key):
        return None, "not a cache entry (unexpected file name)"
    if p.parent.name != key[:2]:
        return _stored_what(p), f"filed in folder {p.parent.name!r}, not {key[:2]!r} (never read)"
    try:
        stored_key, what, digest, data = _read(p)
    except Exception as e:
        return _stored_what(p), f"unreadable: {_describe(e)}"
    if stored_key != key:
        return what, f"key does not match (stored key {stored_key})"
    if digest != _digest(data):
        return what, "checksum does not match"
    bad = _non_finite(data)
    if bad:
        return what, bad
    return None


def verify(root, remove: bool = False) -> list:
    """Every corrupt entry of the cache at root, as (path, what or None, reason), sorted by path.

    Looks at the files in root's two-hex-digit folders (the layout Cache writes): an entry is corrupt
    when it cannot be read whole, when its stored key or checksum does not match, when a stored vector
    holds NaN or Inf (the raw reader refuses those now; an older entry may hold them), when it sits in the
    wrong folder or has a name that is not a key; temporary files (`*.tmp.npz`) are listed as left by a
    writer that did not finish, so run this only while no job writes to the cache.  Other files and
    folders under root are not looked at.  what is the run's description stored in the entry, when it
    has one and it can still be read.  With remove=True, each listed file is deleted (a file that
    cannot be deleted stays, and is still listed).  Raises CacheError when root is not a folder."""
    root = Path(root)
    if not root.is_dir():
        raise CacheError(f"cache {root} is not a folder")
    out = []
    for sub in sorted(root.iterdir()):
        if not (sub.is_dir() and _PREFIX.match(sub.name)):
            continue
        for p in sorted(sub.iterdir()):
            if not p.is_file():
                continue
            bad = _check_entry(p)
            if bad is None:
                continue
            out.append((p, bad[0], bad[1]))
            if remove:
                try:
                    p.unlink()
                except OSError:
                    pass
    return out


def main_verify(cache_dir, remove: bool = False, stream=None) -> int:
    """Print the corrupt entries of the cache at cache_dir (one line each); 0 when there were none or,
    with remove=True, all of them were removed; 1 otherwise (and when cache_dir is not a folder)."""
    stream = stream if stream is not None else sys.stdout
    try:
        bad = verify(cache_dir, remove=remove)
    except CacheError as e:
        print(f"cache verify: {e}", file=stream)
        return 1
    left = 0
    for p, what, reason in bad:
        gone = remove and not p.exists()
        left += not gone
        run = "unknown" if what is None else what
        print(f"{p}: {reason} (run: {run}){'; removed' if gone else ''}", file=stream)
    root = Path(cache_dir)
    if not bad:
        print(f"cache {root}: no corrupt entries", file=stream)
        return 0
    if left == 0:
        print(f"cache {root}: {len(bad)} corrupt file(s), all removed", file=stream)
        return 0
    if remove:
        print(f"cache {root}: {len(bad)} corrupt file(s), {left} could not be removed", file=stream)
    else:
        print(f"cache {root}: {len(bad)} corrupt file(s); run again with --remove to delete them", file=stream)
    return 1
