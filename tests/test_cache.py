"""The result cache (heldreset_tables.cache): corrupt entries are errors that name the entry, the run it
belongs to and how to clear it; verify() finds them and removes them only when asked."""
import io
import zipfile
from pathlib import Path

import numpy as np
import pytest

from heldreset_tables import cache as cachemod
from heldreset_tables.cache import Cache, CacheError, main_verify, verify

KEY = "ab" * 32
OTHER = "ef" * 32
TAG = ("sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [0,1] (0.01 ns, 0.5 ns)", 1.2e-10)
DATA = {"time": np.linspace(0, 1e-9, 50), "v(q)": np.sin(np.linspace(0, 3, 50))}


def _entry(root: Path, key: str = KEY) -> Path:
    return root / key[:2] / f"{key}.npz"


def _flip_member_bytes(p: Path, member: str) -> None:
    """Flip bytes in the middle of one member's compressed data (not in a header, where a flip could
    go unnoticed, e.g. in a timestamp)."""
    with zipfile.ZipFile(p) as z:
        info = z.getinfo(member)
    raw = bytearray(p.read_bytes())
    # local header: 30 bytes, then the file name and the extra field, whose lengths are at 26 and 28
    off = info.header_offset
    n_name = int.from_bytes(raw[off + 26:off + 28], "little")
    n_extra = int.from_bytes(raw[off + 28:off + 30], "little")
    start = off + 30 + n_name + n_extra
    mid = start + info.compress_size // 2
    for i in range(mid, mid + 4):
        raw[i] ^= 0xFF
    p.write_bytes(bytes(raw))


def _rewrite_values(p: Path) -> None:
    """Rewrite entry p with one waveform changed and everything else (key, checksum, description)
    kept: a corruption that the zip format's own checks cannot see."""
    with np.load(p, allow_pickle=False) as z:
        fields = {k: z[k] for k in z.files}
    fields["v1"] = fields["v1"] + 1e-3
    with open(p, "wb") as fh:
        np.savez_compressed(fh, **fields)


def _assert_names_entry_point_and_fix(msg: str, p: Path, root: Path, what: str):
    assert str(p) in msg, msg
    assert f"(run: {what})" in msg, msg
    assert "python -m heldreset_tables cache verify --remove --cache" in msg, msg
    assert str(root.absolute()) in msg, msg
    assert "delete the file" in msg and "run again" in msg, msg


def test_round_trip_with_and_without_description(tmp_path):
    """put/get give back the same arrays with or without a description; an entry written the old way
    (no __what__ field) still reads as a hit; a missing key is a miss."""
    c = Cache(tmp_path / "c")
    c.put(KEY, DATA, what=TAG)
    got = c.get(KEY, what=TAG)
    assert set(got) == set(DATA)
    for k in DATA:
        np.testing.assert_array_equal(got[k], DATA[k])
    with np.load(_entry(tmp_path / "c"), allow_pickle=False) as z:
        assert str(z["__what__"]) == str(TAG)
    c.put(OTHER, DATA)
    with np.load(_entry(tmp_path / "c", OTHER), allow_pickle=False) as z:
        assert "__what__" not in z.files
    p = _entry(tmp_path / "c", "cd" * 32)                   # the layout the cache wrote before __what__
    p.parent.mkdir(parents=True)
    names = list(DATA)
    np.savez_compressed(p.with_suffix(".tmp.npz"), __names__=np.array(names), __key__=np.array("cd" * 32),
                        __digest__=np.array(cachemod._digest(DATA)),
                        **{f"v{i}": DATA[n] for i, n in enumerate(names)})
    p.with_suffix(".tmp.npz").rename(p)
    np.testing.assert_array_equal(c.get("cd" * 32)["v(q)"], DATA["v(q)"])
    assert c.get("00" * 32) is None
    assert (c.hits, c.misses) == (2, 1)


def test_sim_reexports_the_cache():
    """sim.Cache and sim.CacheError are the cache module's (existing imports keep working)."""
    from heldreset_tables import sim
    assert sim.Cache is Cache and sim.CacheError is CacheError


def test_truncated_entry_names_entry_point_and_fix(tmp_path):
    """A truncated entry (and an empty one) raises CacheError naming the entry's path, the run passed
    as what, and the command and manual way to clear it; it is never a hit."""
    root = tmp_path / "c"
    c = Cache(root)
    c.put(KEY, DATA, what=TAG)
    p = _entry(root)
    raw = p.read_bytes()
    for cut in (len(raw) // 2, 0):
        p.write_bytes(raw[:cut])
        with pytest.raises(CacheError) as ei:
            c.get(KEY, what=TAG)
        _assert_names_entry_point_and_fix(str(ei.value), p, root, str(TAG))
    assert c.hits == 0


def test_flipped_bytes_name_entry_point_and_fix(tmp_path):
    """Bytes flipped inside a waveform's compressed data: CacheError naming entry, run and fix.  Without
    a what from the caller, the description stored in the entry is named (it can still be read)."""
    root = tmp_path / "c"
    c = Cache(root)
    c.put(KEY, DATA, what=TAG)
    p = _entry(root)
    _flip_member_bytes(p, "v1.npy")
    with pytest.raises(CacheError) as ei:
        c.get(KEY, what="the caller's run")
    _assert_names_entry_point_and_fix(str(ei.value), p, root, "the caller's run")
    with pytest.raises(CacheError) as ei:
        c.get(KEY)
    _assert_names_entry_point_and_fix(str(ei.value), p, root, str(TAG))


def test_checksum_mismatch_names_entry_point_and_fix(tmp_path):
    """An entry that reads whole but whose waveforms no longer match the stored checksum raises
    'key or checksum does not match', naming entry, run and fix."""
    root = tmp_path / "c"
    c = Cache(root)
    c.put(KEY, DATA, what=TAG)
    p = _entry(root)
    _rewrite_values(p)
    with pytest.raises(CacheError, match="key or checksum does not match") as ei:
        c.get(KEY)
    _assert_names_entry_point_and_fix(str(ei.value), p, root, str(TAG))


def test_wrong_key_names_entry_point_and_fix(tmp_path):
    """Another key's entry filed under this key raises 'key or checksum does not match' and names the
    caller's run; without a what, it does not name the other entry's description as this run's."""
    root = tmp_path / "c"
    c = Cache(root)
    c.put(OTHER, DATA, what="other run")
    p = _entry(root)
    p.parent.mkdir(parents=True)
    p.write_bytes(_entry(root, OTHER).read_bytes())
    with pytest.raises(CacheError, match="key or checksum does not match") as ei:
        c.get(KEY, what=TAG)
    _assert_names_entry_point_and_fix(str(ei.value), p, root, str(TAG))
    with pytest.raises(CacheError) as ei:
        c.get(KEY)
    assert "other run" not in str(ei.value)
    assert "(run: not named by the caller)" in str(ei.value)


def _damaged_cache(root: Path) -> dict:
    """A cache with two sound entries and one of each kind of damage; returns {path: kind}."""
    c = Cache(root)
    keys = [f"{i:02x}" * 32 for i in range(1, 7)]
    for i, k in enumerate(keys):
        c.put(k, DATA, what=f"run {i}")
    bad = {}
    p = _entry(root, keys[0])                               # truncated
    p.write_bytes(p.read_bytes()[:100])
    bad[p] = "truncated"
    p = _entry(root, keys[1])                               # flipped bytes in a waveform
    _flip_member_bytes(p, "v0.npy")
    bad[p] = "flipped"
    p = _entry(root, keys[2])                               # another key's entry
    p.write_bytes(_entry(root, keys[5]).read_bytes())
    bad[p] = "wrong key"
    p = _entry(root, keys[3])                               # checksum
    _rewrite_values(p)
    bad[p] = "checksum"
    p = root / "ab" / f"{'ab' * 32}.tmp.npz"                # a writer killed before os.replace
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_bytes(b"PK\x03\x04partial")
    bad[p] = "temporary"
    return bad


def test_verify_lists_without_removing_then_removes(tmp_path):
    """verify() lists every damaged file (truncated, flipped bytes, wrong key, checksum, stray temporary
    file) with a reason and the stored description when readable, removes nothing by default, and
    removes exactly those files with remove=True; sound entries stay and still read."""
    root = tmp_path / "c"
    bad = _damaged_cache(root)
    found = verify(root)
    assert {p for p, _, _ in found} == set(bad)
    by = {p: (what, reason) for p, what, reason in found}
    kinds = {kind: by[p] for p, kind in bad.items()}
    assert kinds["truncated"][1].startswith("unreadable")
    assert kinds["flipped"][1].startswith("unreadable") and kinds["flipped"][0] == "run 1"
    assert "key does not match" in kinds["wrong key"][1]
    assert kinds["checksum"] == ("run 3", "checksum does not match")
    assert "temporary" in kinds["temporary"][1]
    assert all(p.exists() for p in bad)                     # listed, not removed

    removed = verify(root, remove=True)
    assert {p for p, _, _ in removed} == set(bad)
    assert not any(p.exists() for p in bad)
    c = Cache(root)
    for k in (f"{5:02x}" * 32, f"{6:02x}" * 32):             # the two sound entries
        np.testing.assert_array_equal(c.get(k)["v(q)"], DATA["v(q)"])
    assert verify(root) == []


def test_main_verify_exit_codes_and_listing(tmp_path):
    """main_verify prints one line per damaged file with its path and returns 1 while any is left,
    0 once remove=True removed them all, and 0 on a clean cache (saying so)."""
    root = tmp_path / "c"
    bad = _damaged_cache(root)
    out = io.StringIO()
    assert main_verify(root, stream=out) == 1
    text = out.getvalue()
    for p in bad:
        assert str(p) in text
    assert "run 3" in text and "--remove" in text
    out = io.StringIO()
    assert main_verify(root, remove=True, stream=out) == 0
    assert "removed" in out.getvalue()
    out = io.StringIO()
    assert main_verify(root, stream=out) == 0
    assert "no corrupt entries" in out.getvalue()


def test_clean_cache_verifies(tmp_path):
    """A cache of sound entries (with and without descriptions) verifies with 0 and nothing listed; a
    cache folder that does not exist is not 'clean': main_verify returns 1."""
    root = tmp_path / "c"
    c = Cache(root)
    for i in range(5):
        c.put(f"{i:02x}" * 32, DATA, what=None if i % 2 else f"run {i}")
    assert verify(root) == []
    out = io.StringIO()
    assert main_verify(root, stream=out) == 0
    assert "no corrupt entries" in out.getvalue()
    out = io.StringIO()
    assert main_verify(tmp_path / "none", stream=out) == 1
    assert "not a folder" in out.getvalue()
