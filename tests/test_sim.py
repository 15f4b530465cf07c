"""The raw reader (against spicelib's), the run checks, the cache, crossings and the bisection."""
import shutil
import subprocess

import numpy as np
import pytest

from heldreset_tables import sim as simmod
from heldreset_tables.bisect import Search, SearchError, run_searches
from heldreset_tables.measure import MeasureError, crossing, crossings, edge_times
from heldreset_tables.rawfile import RawError, read_raw, read_tran
from heldreset_tables.sim import Cache, CacheError, Circuit, Run, run_key

RC = """* RC test deck (no kit models: loads at once)
V1 in 0 pwl(0 0 1n 0 1.1n 1.8) ac 1
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
set appendwrite
tran 5p 4n
write {raw} v(in) v(out) i(v1)
ac dec 5 1e6 1e9
write {raw} v(out)
tran 10p 2n
write {raw} v(out)
.endc
.end
"""


@pytest.fixture(scope="module")
def rawfile(tmp_path_factory):
    d = tmp_path_factory.mktemp("raw")
    (d / "rc.sp").write_text(RC.format(raw="rc.raw"))
    p = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=d, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stdout + p.stderr
    return d / "rc.raw"


def test_reader_matches_spicelib(rawfile):
    from spicelib import RawRead
    ours = read_raw(rawfile)
    assert [p.plotname.lower() for p in ours] == ["transient analysis", "ac analysis", "transient analysis"]
    theirs = RawRead(str(rawfile), dialect="ngspice", verbose=False)
    assert len(theirs.plots) == 3
    for k, p in enumerate(ours):
        tp = theirs.plots[k]                    # spicelib's top-level getters give plot 0 only
        names = [n.lower() for n in tp.get_trace_names()]
        assert [n.lower() for n in p.names] == names
        for n in p.names:
            a = p[n]
            b = np.asarray(tp.get_trace(n).get_wave())
            assert a.shape == b.shape
            np.testing.assert_array_equal(a, b)
    assert np.iscomplexobj(ours[1].data) and not np.iscomplexobj(ours[0].data)
    assert len(ours[0].time) != len(ours[2].time)      # each plot has its own point count


def test_reader_values_are_physical(rawfile):
    p = read_raw(rawfile)[0]
    t, vout = p.time, p["v(out)"]
    assert t[-1] == pytest.approx(4e-9)
    tau = 1e3 * 1e-12
    k = np.searchsorted(t, 1.1e-9 + 2 * tau)
    assert vout[k] == pytest.approx(1.8 * (1 - np.exp(-2)), rel=0.05)


def test_truncated_raw_fails(rawfile, tmp_path):
    b = rawfile.read_bytes()
    for cut in (len(b) - 8, len(b) // 2, 200, 10):
        q = tmp_path / f"cut{cut}.raw"
        q.write_bytes(b[:cut])
        with pytest.raises(RawError):
            read_raw(q)


def test_empty_and_missing_raw_fail(tmp_path):
    (tmp_path / "e.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(tmp_path / "e.raw")
    with pytest.raises(RawError, match="cannot read"):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "g.raw").write_bytes(b"Title: x\nNo. Variables: two\nBinary:\n")
    with pytest.raises(RawError):
        read_raw(tmp_path / "g.raw")


def test_run_must_reach_its_stop_time(tmp_path):
    d = tmp_path
    (d / "one.sp").write_text(RC.split(".control")[0] + ".control\nset num_threads=1\ntran 5p 4n\n"
                              "write one.raw v(out)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "one.sp"], cwd=d, capture_output=True, stdin=subprocess.DEVNULL, check=True)
    assert read_tran(d / "one.raw", 4e-9).time[-1] == pytest.approx(4e-9)
    with pytest.raises(RawError, match="before its stop time"):
        read_tran(d / "one.raw", 4.001e-9)          # a run that stopped short of its stop time
    with pytest.raises(RawError, match="expected one plot"):
        read_tran(_two_plots(d), 4e-9)


def _two_plots(d):
    b = (d / "one.raw").read_bytes()
    (d / "two.raw").write_bytes(b + b)
    return d / "two.raw"


# ------------------------------------------------------------------ crossings

def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.0, 1.8, 1.8, 0.0])
    assert crossing(t, v, 0.9, "rise") == pytest.approx(1.5)
    assert crossing(t, v, 0.36, "fall") == pytest.approx(3.8)
    assert list(crossings(t, v, 0.9, "either")) == pytest.approx([1.5, 3.5])
    with pytest.raises(MeasureError):
        crossing(t, v, 0.9, "rise", after=2.0)
    tm, slew = edge_times(t, v, 1.8, "rise", -1, {"delay": .5, "slew_lower": .2, "slew_upper": .8})
    assert tm == pytest.approx(1.5) and slew == pytest.approx(0.6)
    tm, slew = edge_times(t, v, 1.8, "fall", 2.5, {"delay": .5, "slew_lower": .2, "slew_upper": .8})
    assert tm == pytest.approx(3.5) and slew == pytest.approx(0.6)


# ------------------------------------------------------------------ cache

def _circ(tmp_path, netlist_text="* n\n", models_name="models.spice", template="comb.sp"):
    net = tmp_path / "net.spice"
    net.write_text(netlist_text)
    mod = tmp_path / models_name
    if not mod.exists():
        mod.write_text("* m\n")
    vals = dict(cell="c", corner="tt", models=str(mod), section="tt", netlist=str(net), temp="25", vdd="1.8",
                ports="a y", sources="Va a 0 0")
    return Circuit(template, tuple(sorted(vals.items())), (str(mod), str(net)))


def test_cache_key_changes_with_deck_netlist_and_models(tmp_path):
    c = _circ(tmp_path)
    r = Run(c, ("alter cload = 1e-15",), 1e-9, ("v(y)",))
    k0 = run_key(r)
    assert run_key(Run(c, ("alter cload = 1e-15",), 1e-9, ("v(y)",))) == k0
    assert run_key(Run(c, ("alter cload = 2e-15",), 1e-9, ("v(y)",))) != k0      # deck
    assert run_key(Run(c, ("alter cload = 1e-15",), 2e-9, ("v(y)",))) != k0      # deck (stop time)
    (tmp_path / "net.spice").write_text("* n changed\n")
    simmod._file_hashes.clear()
    assert run_key(r) != k0                                                      # netlist content
    c2 = _circ(tmp_path, "* n\n", models_name="other_models.spice")
    assert run_key(Run(c2, ("alter cload = 1e-15",), 1e-9, ("v(y)",))) != k0     # model path


def test_cache_round_trip_and_corrupt_entry(tmp_path):
    cache = Cache(tmp_path / "c")
    d = {"time": np.linspace(0, 1, 5), "v(q)": np.arange(5.0)}
    cache.put("ab" * 32, d)
    got = cache.get("ab" * 32)
    np.testing.assert_array_equal(got["v(q)"], d["v(q)"])
    assert cache.get("cd" * 32) is None
    p = tmp_path / "c" / "ab" / f"{'ab' * 32}.npz"
    raw = p.read_bytes()
    p.write_bytes(raw[: len(raw) // 2])                                  # truncated entry
    with pytest.raises(CacheError):
        cache.get("ab" * 32)
    p.write_bytes(b"")                                                   # empty entry
    with pytest.raises(CacheError):
        cache.get("ab" * 32)
    cache.put("ef" * 32, d)                                              # entry filed under another key
    shutil.copy(tmp_path / "c" / "ef" / f"{'ef' * 32}.npz", p)
    with pytest.raises(CacheError, match="key or checksum"):
        cache.get("ab" * 32)


# ------------------------------------------------------------------ bisection

class FakeSim:
    """Stands in for Simulator: a 'run' is its x; the waveform dict carries x back."""

    def __init__(self):
        self.calls = 0

    def run(self, runs, label=""):
        self.calls += 1
        return [{"x": r} for r in runs]


def _search(boundary, lo=-1e-9, hi=1e-9, **kw):
    def measure(w):
        return 0.0 if w["x"] >= boundary else None
    return Search("s", lo, hi, lambda x: x, measure, "pass_fail", **kw)


def test_bisection_converges_to_the_passing_side():
    ss = [_search(0.123456e-9), _search(-0.5e-9)]
    run_searches(FakeSim(), ss, 0.2e-12, 24)
    for s, b in zip(ss, (0.123456e-9, -0.5e-9)):
        assert s.error is None
        assert b <= s.result <= b + 0.2e-12
        assert s.hi - s.lo <= 0.2e-12


def test_bisection_bracket_and_count_errors():
    s1 = _search(2e-9)            # hi does not pass
    s2 = _search(-2e-9)           # lo passes
    s3 = _search(0.3e-9)          # needs ~14 iterations; allowed 5
    run_searches(FakeSim(), [s1, s2], 0.2e-12, 24)
    assert s1.result is None and "does not pass" in s1.error
    assert s2.result is None and "holds no fail" in s2.error
    run_searches(FakeSim(), [s3], 0.2e-12, 5)
    assert s3.result is None and "undecided after 5 iterations" in s3.error
    with pytest.raises(SearchError):
        run_searches(FakeSim(), [_search(0.0)], 0.0, 24)


def test_pushout_judge_both_sides_of_the_limit():
    s = Search("p", 0, 1, lambda x: x, lambda w: w, "pushout", fraction=0.10)
    s.ref = 100.0
    assert s.judge(109.99) and s.judge(110.0)
    assert not s.judge(110.01)
    assert not s.judge(None)


def test_rail_limited_pulse_width_takes_the_low_end():
    s = _search(-5e-9, lo=0.8333e-9, hi=2.8333e-9, lo_may_pass=True)
    run_searches(FakeSim(), [s], 0.2e-12, 24)
    assert s.rail_limited and s.result == 0.8333e-9
