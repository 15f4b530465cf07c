"""The raw reader (against spicelib's), the run checks, the cache, crossings, the bisection, and failed
transients: retries, RunFailure, ngspice stopping inside a chunk, deck errors."""
import os
import shutil
import subprocess
from pathlib import Path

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


# ------------------------------------------------------------------ failed transients, retries

CASES = Path(__file__).resolve().parent / "cases"
RING = Circuit(str(CASES / "rc_ring.sp"), (), (), ("@v1[pwl]", "@ven[pwl]"))


def ring_run(t1, en=None, tag=None, tstop=4e-9, cls=Run):
    """V1 rises at t1 (0.1 ns ramp); with en, EN rises at en and ngspice aborts the transient there."""
    v1 = simmod.pwl([(0, 0), (t1, 0), (t1 + 0.1e-9, 1.8)])
    ven = simmod.pwl([(0, 0), (en, 0), (en + 0.1e-9, 1.8)]) if en is not None else "0 0"
    return cls(RING, (f"alter @v1[pwl] = [ {v1} ]", f"alter @ven[pwl] = [ {ven} ]"), tstop, ("v(out)", "v(en)"),
               1e-12, 2e-12, tag)


def alone(tmp_path, runs):
    """Each run in a process of its own (one worker, a cache of its own)."""
    s = simmod.Simulator(tmp_path / "alone_w", tmp_path / "alone_c", 1, progress=False)
    return [s.run([r], "alone")[0] for r in runs]


def test_failed_tran_is_a_runfailure_in_its_slot_only(tmp_path):
    # one process (one worker) for all five: failures in the middle (exit code 0) and last (exit code 1)
    runs = [ring_run(1.0e-9, tag="g0"), ring_run(1.0e-9, en=1.0e-9, tag="b1"), ring_run(1.2e-9, tag="g2"),
            ring_run(1.4e-9, tag="g3"), ring_run(1.0e-9, en=2.0e-9, tag="b4")]
    sim = simmod.Simulator(tmp_path / "w", tmp_path / "c", 1, retries=2, progress=False)
    res = sim.run(runs, "mixed")
    for i in (1, 4):
        f = res[i]
        assert isinstance(f, simmod.RunFailure)
        assert f.tag == runs[i].tag and f.attempts == 3 and len(f.messages) == 3
        assert "Timestep too small" in f.message and 'trouble with node "fb"' in f.message
        assert f.tmax == pytest.approx((2e-12, 0.5e-12, 0.125e-12), rel=1e-12)
        with pytest.raises(simmod.RunFailedError, match="Timestep too small"):
            f["v(out)"]
    assert "time = 1.1e-09" in res[1].message and "time = 2.1e-09" in res[4].message
    ref = alone(tmp_path, [runs[i] for i in (0, 2, 3)])
    for i, w in zip((0, 2, 3), ref):
        assert isinstance(res[i], simmod.Waveforms) and res[i].attempt == 1 and not res[i].cached
        assert res[i].keys() == w.keys()
        for n in w:
            np.testing.assert_array_equal(res[i][n], w[n])
    assert sim.failures == 2 and sim.retries == 4 and sim.transients == 3 + 2 * 3
    # failures are never cached, neither under the run's key nor under a retry's
    keys = {runs[i].key for i in (1, 4)} | {sim.attempt_run(runs[i], k).key for i in (1, 4) for k in (1, 2)}
    stored = {p.stem for p in (tmp_path / "c").rglob("*.npz")}
    assert not keys & stored and len(stored) == 3
    again = sim.run(runs, "again")
    assert isinstance(again[1], simmod.RunFailure) and again[0].cached and sim.failures == 4


def test_ngspice_stopping_inside_a_run_reruns_the_runs_after_it(tmp_path):
    stop = ring_run(1.0e-9, tag="stop")
    stop = Run(stop.circuit, stop.alters + ("quit 3",), stop.tstop, stop.save, stop.tstep, stop.tmax, "stop")
    runs = [ring_run(1.0e-9, tag="g0"), stop, ring_run(1.2e-9, tag="g2"), ring_run(1.4e-9, tag="g3")]
    sim = simmod.Simulator(tmp_path / "w", tmp_path / "c", 1, retries=1, progress=False)
    res = sim.run(runs, "stop")
    f = res[1]
    assert isinstance(f, simmod.RunFailure) and f.attempts == 2
    assert f.message.startswith("ngspice stopped during this run (exit code 3)")
    for i, w in zip((0, 2, 3), alone(tmp_path, [runs[i] for i in (0, 2, 3)])):
        for n in w:
            np.testing.assert_array_equal(res[i][n], w[n])
    # process 1: g0, stop; process 2: g2, g3 and the retry of stop (after them); no third process
    assert sim.processes == 2 and sim.transients == 5


def test_raw_cut_short_is_retried(tmp_path, monkeypatch):
    """A raw file cut in half on the first attempt of one run: that run is retried with tmax / 4 and
    cached under the retry's key, not under its own."""
    real = simmod.read_tran
    cut = {"armed": True, "n": 0}               # cut the next raw file of the planted run once

    def cutting_reader(path, tstop, *a, **kw):
        if tstop == 3.9e-9 and cut["armed"]:
            cut["armed"] = False
            cut["n"] += 1
            b = Path(path).read_bytes()
            Path(path).write_bytes(b[: len(b) // 2])
        return real(path, tstop, *a, **kw)

    monkeypatch.setattr(simmod, "read_tran", cutting_reader)
    runs = [ring_run(1.0e-9, tag="g0"), ring_run(1.0e-9, tag="cut", tstop=3.9e-9), ring_run(1.2e-9, tag="g2")]
    sim = simmod.Simulator(tmp_path / "w", tmp_path / "c", 1, retries=2, progress=False)
    res = sim.run(runs, "cut")
    assert cut["n"] == 1
    w = res[1]
    assert isinstance(w, simmod.Waveforms) and w.attempt == 2 and w.tmax == pytest.approx(0.5e-12, rel=1e-12)
    assert w["time"][-1] == pytest.approx(3.9e-9)
    k1 = sim.attempt_run(runs[1], 1).key
    assert w.key == k1 != runs[1].key
    assert sim.cache.get(k1) is not None
    assert not (tmp_path / "c" / runs[1].key[:2] / f"{runs[1].key}.npz").exists()
    assert sim.retries == 1 and sim.failures == 0
    # a later call runs the run as asked again (no cached answer for it); cut again, its retry comes
    # from the cache (no second retry transient)
    cut["armed"] = True
    n0 = sim.transients
    res2 = sim.run([runs[1]], "cut again")
    assert cut["n"] == 2 and res2[0].attempt == 2 and res2[0].cached and sim.retries == 2
    assert sim.transients == n0 + 1
    for n in w:
        np.testing.assert_array_equal(res2[0][n], w[n])
    # not cut: the run as asked succeeds and is cached under its own key
    res3 = sim.run([runs[1]], "not cut")
    assert res3[0].attempt == 1 and res3[0].key == runs[1].key and sim.cache.get(runs[1].key) is not None


class HalfRun(Run):
    """A run whose transient stops at half its stop time with no error from ngspice."""

    def control(self, raw_name):
        return super().control(raw_name).replace(f"tran {simmod.fmt(self.tstep)} {simmod.fmt(self.tstop)} ",
                                                 f"tran {simmod.fmt(self.tstep)} {simmod.fmt(self.tstop / 2)} ")


def test_raw_short_on_every_attempt_fails_only_itself(tmp_path):
    runs = [ring_run(1.0e-9, tag="g0"), ring_run(1.0e-9, tag="half", cls=HalfRun), ring_run(1.2e-9, tag="g2")]
    assert f"tran 1e-12 2e-09 0 2e-12" in runs[1].control("x.raw")
    sim = simmod.Simulator(tmp_path / "w", tmp_path / "c", 1, retries=2, progress=False)
    res = sim.run(runs, "half")
    f = res[1]
    assert isinstance(f, simmod.RunFailure) and f.attempts == 3
    assert "(ngspice printed no error for this run)" in f.message
    assert "transient stopped at 2e-09 s before its stop time 4e-09 s" in f.message
    for i, w in zip((0, 2), alone(tmp_path, [runs[0], runs[2]])):
        for n in w:
            np.testing.assert_array_equal(res[i][n], w[n])
    assert sim.failures == 1 and sim.retries == 2


def test_errors_of_the_deck_still_raise(tmp_path):
    bad = tmp_path / "bad.sp"
    bad.write_text('* missing include\n.include "nothere.spice"\nV1 in 0 pwl(0 0 1 0)\nR1 in 0 1k\n'
                   ".control\n{control}\n.endc\n.end\n")
    c = Circuit(str(bad), (), (), ())
    sim = simmod.Simulator(tmp_path / "w", tmp_path / "c", 1, progress=False)
    with pytest.raises(simmod.SimError, match="before the first run of the deck"):
        sim.run([Run(c, ("alter @v1[pwl] = [ 0 0 1e-9 1 ]",), 2e-9, ("v(in)",))], "deck error")
    c2 = Circuit(str(CASES / "dfrtp_1_kit.sp"), (("models", "m"),), (), ())      # no value for {netlist}
    with pytest.raises(simmod.SimError, match="no value for"):
        sim.run([Run(c2, (), 1e-9, ("v(q)",))], "template error")
    with pytest.raises(simmod.SimError, match="not found"):
        simmod.Simulator(tmp_path / "w", tmp_path / "c", 1, ngspice="ngspice-not-installed-here")


def test_run_breakpoints():
    r = ring_run(1.0e-9, en=2.0e-9)
    r = Run(r.circuit, r.alters + ("alter cload = 1e-15",), r.tstop, r.save)
    bp = r.breakpoints()
    assert set(bp) == {"v1", "ven"}
    assert bp["v1"] == pytest.approx((0.0, 1.0e-9, 1.1e-9)) and bp["ven"] == pytest.approx((0.0, 2.0e-9, 2.1e-9))
    assert r.coincident_breakpoints(0.05e-12) == []                  # t = 0 is shared by every source
    c = ring_run(1.0e-9, en=1.1e-9 + 0.04e-12)
    assert c.coincident_breakpoints(0.05e-12) == [("v1", pytest.approx(1.1e-9), "ven", pytest.approx(1.10004e-9))]
    assert ring_run(1.0e-9, en=1.1e-9 + 0.06e-12).coincident_breakpoints(0.05e-12) == []
    with pytest.raises(simmod.SimError, match="time-value pairs"):
        Run(RING, ("alter @v1[pwl] = [ 0 0 1e-9 ]",), 1e-9, ()).breakpoints()


KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"


def _kit_removal_runs():
    """The kit's dfrtp_1 removal run that ngspice 45 aborts at its stop time (6.69166666666667 ns), and
    the same sources run to 6.7 ns, which run through."""
    vals = (("models", str(KIT / "libs.tech/combined/sky130.lib.spice")),
            ("netlist", str(KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")))
    c = Circuit(str(CASES / "dfrtp_1_kit.sp"), vals, tuple(v for _, v in vals),
                ("@vclk[pwl]", "@vd[pwl]", "@vrb[pwl]", "cload"))
    alters = ("alter @vclk[pwl] = [ 0 0 3.34166666666667e-09 0 3.35833333333333e-09 1.8 ]",
              "alter @vd[pwl] = [ 0 1.8 ]",
              "alter @vrb[pwl] = [ 0 0 2.93333333333333e-09 0 3.76666666666667e-09 1.8 ]",
              "alter cload = 5e-16")
    save = ("v(clk)", "v(rb)", "v(q)")
    return (Run(c, alters, 6.691666666666668e-09, save, 1e-12, 2e-12, "removal tau=0"),
            Run(c, alters, 6.7e-09, save, 1e-12, 2e-12, "good"))


def test_kit_run_aborted_at_its_stop_time_is_caught_and_retried(tmp_path, monkeypatch):
    """The kit's dfrtp_1 (CDL netlist) at tt: a removal run at tau = 0 (CLK 0.01 ns, RESET_B 0.5 ns) that
    ngspice 45 aborts with 'Timestep too small' at its stop time 6.69166666666667 ns (the same sources with
    a stop time of 6.7 ns run through).  Its raw file ends 3e-22 s short of the stop time and passes the
    reader's check: only the log tells.  The retry with tmax / 4 runs through."""
    bad, good = _kit_removal_runs()
    assert bad.coincident_breakpoints(0.05e-12) == []          # not a coincidence of two sources' edges
    real, seen = simmod._run_chunk, []

    def keep_first(runs, folder, ngspice):           # the first process's outcome and raw file, kept
        out, rc = real(runs, folder, ngspice)
        if not seen:
            shutil.copy(folder / "r0.raw", tmp_path / "first.raw")
        seen.append(([r.tag for r in runs], out, rc))
        return out, rc

    monkeypatch.setattr(simmod, "_run_chunk", keep_first)
    sim = simmod.Simulator(tmp_path / "w", tmp_path / "c", 1, retries=1, progress=False, sessions=False)
    res = sim.run([bad, good], "kit")
    tags, out, rc = seen[0]
    assert tags == ["removal tau=0", "good"] and rc == 0      # the last run passed: the exit code tells nothing
    assert isinstance(out[0], simmod._Failed) and "Timestep too small" in out[0].message
    assert "raw file" not in out[0].message
    t_end = read_tran(tmp_path / "first.raw", bad.tstop).time[-1]
    assert 0 < bad.tstop - t_end < 1e-20                        # short, yet inside the reader's tolerance
    assert [t for t, _, _ in seen] == [["removal tau=0", "good"], ["removal tau=0"]]
    w = res[0]
    assert isinstance(w, simmod.Waveforms) and w.attempt == 2 and w.tmax == pytest.approx(0.5e-12, rel=1e-12)
    assert w["time"][-1] == pytest.approx(bad.tstop, rel=1e-12)
    assert isinstance(res[1], simmod.Waveforms) and res[1].attempt == 1
    assert sim.retries == 1 and sim.failures == 0 and sim.transients == 3


def test_kit_run_aborted_at_its_stop_time_is_caught_and_retried_in_a_session(tmp_path):
    """The same aborted kit run through a kept ngspice session (ngspice -p, the local default): the abort
    is read from the run's own stretch of the session's output, the retry with tmax / 4 runs through in
    the same session, and the run after it is unaffected."""
    bad, good = _kit_removal_runs()
    with simmod.Simulator(tmp_path / "w", tmp_path / "c", 1, retries=1, progress=False) as sim:
        res = sim.run([bad, good], "kit")
        share = sim.model_load_share()
    w = res[0]
    assert isinstance(w, simmod.Waveforms) and w.attempt == 2 and w.tmax == pytest.approx(0.5e-12, rel=1e-12)
    assert isinstance(res[1], simmod.Waveforms) and res[1].attempt == 1
    assert sim.retries == 1 and sim.failures == 0 and sim.transients == 3
    assert sim.processes == 1 and share["sessions"] == 1 and share["load_seconds"] > 0 and share["run_seconds"] > 0
