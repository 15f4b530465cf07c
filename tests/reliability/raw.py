"""Non-finite, truncated and garbled waveforms are refused (issue 14, item 1).

The raw reader (rawfile.read_raw, read_tran): one binary raw file is written at test time by ngspice from
the project's test deck tests/cases/rc_ring.sp (through sim.Circuit and sim.Run, EN held low: a plain RC
transient of 4 ns); copies of it are cut short, have header lines or data bytes garbled, or have NaN or
infinite values planted with numpy, and each must be a RawError naming the file and the vector.  The
simulator turns such a file into a RunFailure of its run only (a failed point, named).

The measurements (measure.crossings, crossing, value_at, edge_times, check_settled and
comb.check_output_settled) refuse a non-finite time or value with a MeasureError naming what was measured;
check_settled never passes an all-NaN or partly-NaN waveform and never calls one NotSettled; finite
waveforms measure as before, just inside and just past the settle limit."""
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from heldreset_tables import flop
from heldreset_tables import sim as simmod
from heldreset_tables.characterize import Job, run_jobs
from heldreset_tables.comb import check_output_settled
from heldreset_tables.measure import (SETTLE_FRACTION, SETTLE_HOLD, MeasureError, NotSettled, check_settled,
                                      crossing, crossings, edge_times, value_at)
from heldreset_tables.rawfile import RawError, read_raw, read_tran
from heldreset_tables.sim import Circuit, Run

CASES = Path(__file__).resolve().parent.parent / "cases"
RING = Circuit(str(CASES / "rc_ring.sp"), (), (), ("@v1[pwl]", "@ven[pwl]"))
TSTOP = 4e-9
NAMES = ["time", "v(out)", "v(en)"]


def ring_run(tstop=TSTOP, tag="raw") -> Run:
    """V1 rises at 1 ns (0.1 ns ramp), EN stays low: the deck is a plain RC."""
    v1 = simmod.pwl([(0, 0), (1.0e-9, 0), (1.1e-9, 1.8)])
    return Run(RING, (f"alter @v1[pwl] = [ {v1} ]", "alter @ven[pwl] = [ 0 0 ]"), tstop, ("v(out)", "v(en)"),
               1e-12, 2e-12, tag)


@pytest.fixture(scope="module")
def ring_raw(tmp_path_factory) -> Path:
    d = tmp_path_factory.mktemp("ring")
    (d / "deck.sp").write_text(RING.render("set num_threads=1\n" + ring_run().control("ring.raw")))
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stdout + p.stderr
    return d / "ring.raw"


def layout(b: bytes) -> tuple[int, int, int]:
    """(offset of the data, variables, points) of a one-plot binary raw file."""
    head = b[:b.index(b"Binary:\n")].decode()
    nvar = int(re.search(r"^No\. Variables:\s*(\d+)$", head, re.M).group(1))
    npts = int(re.search(r"^No\. Points:\s*(\d+)$", head, re.M).group(1))
    return b.index(b"Binary:\n") + len(b"Binary:\n"), nvar, npts


def data_copy(src: Path, dst: Path, edit) -> Path:
    """dst: src with its data (points x variables, float64) passed through edit(array) in place."""
    b = bytearray(src.read_bytes())
    off, nvar, npts = layout(bytes(b))
    a = np.frombuffer(bytes(b), dtype="<f8", count=nvar * npts, offset=off).copy().reshape(npts, nvar)
    edit(a)
    b[off:off + a.nbytes] = a.astype("<f8").tobytes()
    dst.write_bytes(bytes(b))
    return dst


def header_copy(src: Path, dst: Path, old: bytes, new: bytes) -> Path:
    b = src.read_bytes()
    off = layout(b)[0]
    assert b[:off].count(old) == 1, old
    dst.write_bytes(b[:off].replace(old, new) + b[off:])
    return dst


def refused(path: Path, *, tran: bool = True, match: str = ""):
    """Both readers (read_tran only with tran) refuse path, naming it; returns the message."""
    readers = (read_raw, lambda p: read_tran(p, TSTOP)) if tran else (read_raw,)
    msgs = []
    for reader in readers:
        with pytest.raises(RawError) as e:
            reader(path)
        msgs.append(str(e.value))
        assert str(path) in msgs[-1], msgs[-1]
        assert re.search(match, msgs[-1]), msgs[-1]
    return msgs[0]


# ------------------------------------------------------------------ the raw file as written

def test_untouched_copy_reads(ring_raw, tmp_path):
    q = tmp_path / "same.raw"
    q.write_bytes(ring_raw.read_bytes())
    p = read_tran(q, TSTOP)
    assert p.names == NAMES and p.data.shape[1] == 3 and p.data.shape[0] == layout(q.read_bytes())[2]
    assert np.all(np.isfinite(p.data))
    assert p.time[0] == 0.0 and p.time[-1] == pytest.approx(TSTOP)
    assert np.max(p["v(out)"]) > 1.7 and np.all(p["v(en)"] == 0.0)
    # an unchanged rewrite through the editing helper reads the same
    p2 = read_tran(data_copy(ring_raw, tmp_path / "same2.raw", lambda a: None), TSTOP)
    np.testing.assert_array_equal(p2.data, p.data)


# ------------------------------------------------------------------ NaN and infinite values

def _points(ring_raw):
    return layout(ring_raw.read_bytes())[2]


@pytest.mark.parametrize("col,where,value", [
    (0, "first", np.nan), (0, "middle", np.nan), (0, "last", np.nan),
    (0, "first", -np.inf), (0, "middle", np.inf), (0, "last", np.inf),
    (1, "first", np.nan), (1, "middle", np.nan), (1, "last", -np.inf),
    (2, "middle", np.inf), (2, "last", np.nan),
], ids=lambda x: str(x))
def test_non_finite_value_is_refused_naming_file_vector_and_point(ring_raw, tmp_path, col, where, value):
    n = _points(ring_raw)
    k = {"first": 0, "middle": n // 2, "last": n - 1}[where]

    def edit(a):
        a[k, col] = value

    q = data_copy(ring_raw, tmp_path / f"bad_{col}_{where}.raw", edit)
    kind = "NaN" if np.isnan(value) else "infinite"
    msg = refused(q, match=rf"vector {re.escape(NAMES[col])} is {kind} at point {k} ")
    assert f"of {n}; 1 non-finite values in the plot)" in msg


def test_all_nan_voltage_is_refused_at_its_first_point(ring_raw, tmp_path):
    def edit(a):
        a[:, 1] = np.nan

    n = _points(ring_raw)
    msg = refused(data_copy(ring_raw, tmp_path / "allnan.raw", edit), match=r"vector v\(out\) is NaN at point 0 ")
    assert f"{n} non-finite values" in msg


def test_first_bad_point_wins_and_names_every_vector_bad_there(ring_raw, tmp_path):
    def edit(a):
        a[700, 2] = np.inf
        a[500, 1] = np.nan
        a[500, 0] = np.nan

    refused(data_copy(ring_raw, tmp_path / "two.raw", edit), match=r"vector time, v\(out\) is NaN at point 500 ")


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_largest_finite_value_reads_and_one_step_past_it_is_refused(ring_raw, tmp_path, sign):
    big = sign * np.finfo(np.float64).max

    def edit_big(a):
        a[100, 1] = big

    def edit_inf(a):
        a[100, 1] = sign * np.inf

    p = read_tran(data_copy(ring_raw, tmp_path / "big.raw", edit_big), TSTOP)
    assert p["v(out)"][100] == big
    refused(data_copy(ring_raw, tmp_path / "inf.raw", edit_inf), match=r"v\(out\) is infinite at point 100 ")


def test_nan_in_a_complex_plot_is_refused(tmp_path):
    """An AC plot (complex values, two doubles each): NaN in the imaginary part of one point."""
    d = tmp_path
    (d / "ac.sp").write_text("* ac\nV1 in 0 ac 1\nR1 in out 1k\nC1 out 0 1p\n.control\nset num_threads=1\n"
                             "ac dec 5 1e6 1e9\nwrite ac.raw v(out)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "ac.sp"], cwd=d, capture_output=True, stdin=subprocess.DEVNULL, check=True)
    good = read_raw(d / "ac.raw")[0]
    assert np.iscomplexobj(good.data) and np.all(np.isfinite(good.data))
    b = bytearray((d / "ac.raw").read_bytes())
    off, nvar, npts = layout(bytes(b))
    a = np.frombuffer(bytes(b), dtype="<f8", count=nvar * npts * 2, offset=off).copy().reshape(npts, nvar, 2)
    a[3, 1, 1] = np.nan
    b[off:off + a.nbytes] = a.tobytes()
    (d / "acnan.raw").write_bytes(bytes(b))
    refused(d / "acnan.raw", tran=False, match=r"vector v\(out\) is NaN at point 3 ")
    a[3, 1, 1] = np.inf                          # 1j * inf would be NaN + inf j; the stored double is inf
    b[off:off + a.nbytes] = a.tobytes()
    (d / "acinf.raw").write_bytes(bytes(b))
    refused(d / "acinf.raw", tran=False, match=r"vector v\(out\) is infinite at point 3 ")


# ------------------------------------------------------------------ truncated files

def test_truncated_files_are_refused_naming_the_file(ring_raw, tmp_path):
    b = ring_raw.read_bytes()
    off, nvar, npts = layout(b)
    assert len(b) == off + nvar * npts * 8                   # no trailing bytes: the full file ends with the data
    cuts = {"one byte short": len(b) - 1, "one double short": len(b) - 8, "one point short": len(b) - 8 * nvar,
            "half": len(b) // 2, "no data": off, "inside Binary:": off - 3, "inside the header": 40}
    for name, cut in cuts.items():
        q = tmp_path / f"cut_{cut}.raw"
        q.write_bytes(b[:cut])
        msg = refused(q)
        if cut >= off:
            assert "truncated" in msg, (name, msg)
        else:
            assert "ends inside a header" in msg, (name, msg)


@pytest.mark.parametrize("delta", [-1, 0, 1])
def test_point_count_just_past_the_data_on_each_side(ring_raw, tmp_path, delta):
    """The header's point count exactly as written reads; one more point than the data holds is truncated;
    one fewer leaves a point's bytes that do not read as a next plot."""
    n = _points(ring_raw)
    q = header_copy(ring_raw, tmp_path / f"npts{delta}.raw", f"No. Points: {n}\n".encode(),
                    f"No. Points: {n + delta}\n".encode())
    if delta == 0:
        assert read_tran(q, TSTOP).data.shape == (n, 3)
    else:
        refused(q, match="truncated" if delta > 0 else "header")


def test_trailing_bytes_after_the_data_are_refused(ring_raw, tmp_path):
    q = tmp_path / "tail.raw"
    q.write_bytes(ring_raw.read_bytes() + b"\x01\x02\x03")
    refused(q, match="ends inside a header")
    q.write_bytes(ring_raw.read_bytes() + b"\n")            # one newline after the data: ngspice may write it
    assert read_tran(q, TSTOP).data.shape[0] == _points(ring_raw)


# ------------------------------------------------------------------ garbled headers

@pytest.mark.parametrize("old,new,match", [
    (b"No. Variables: 3\n", b"No. Variables: three\n", "variable or point count|before 'No. Variables:'"),
    (b"No. Variables: 3\n", b"No. Varxables: 3\n", "variable or point count|before 'No. Variables:'"),
    (b"No. Variables: 3\n", b"No. Variables: 4\n", "bad variable line|variables declared"),
    (b"No. Variables: 3\n", b"No. Variables: 2\n", "unexpected header line|variables declared"),
    (b"No. Variables: 3\n", b"No. Variables: 0\n", "unexpected header line"),
    (b"No. Points: ", b"No. Points: -", "declares 3 variables and -"),
    (b"No. Points: ", b"No. Points: x", "variable or point count"),
    (b"Flags: real\n", b"Flags real\n", "unexpected header line"),
    (b"Flags: real\n", b"Flags: complex\n", "truncated"),
    (b"\t1\tv(out)\tvoltage\n", b"\t1\tv(out)\n", "bad variable line"),
    (b"Variables:\n\t0", b"Vxriables:\n\t0", "unexpected header line"),
    (b"Binary:\n", b"Bimary:\n", "unexpected header line|ends inside a header"),
    (b"Binary:\n", b"Values:\n", "ASCII raw file"),
], ids=lambda x: x.decode(errors="replace").strip() if isinstance(x, bytes) else "")
def test_garbled_header_is_refused_naming_the_file(ring_raw, tmp_path, old, new, match):
    b = ring_raw.read_bytes()
    off = layout(b)[0]
    assert b[:off].count(old) == 1
    q = tmp_path / "garbled.raw"
    q.write_bytes(b[:off].replace(old, new) + b[off:])
    refused(q, match=match)


def test_garbled_plot_name_or_time_vector_is_refused_by_read_tran(ring_raw, tmp_path):
    q = header_copy(ring_raw, tmp_path / "plot.raw", b"Plotname: Transient Analysis",
                    b"Plotname: \xff\xffansient Analysis")
    assert read_raw(q)[0].names == NAMES                    # the header still parses: the plot is named oddly
    with pytest.raises(RawError, match=re.escape(str(q)) + ".*is not a transient"):
        read_tran(q, TSTOP)
    q = header_copy(ring_raw, tmp_path / "tyme.raw", b"\t0\ttime\ttime\n", b"\t0\ttyme\ttime\n")
    with pytest.raises(RawError, match=re.escape(str(q)) + ".*no vector 'time'"):
        read_tran(q, TSTOP)


def synth(ring_raw, cols, rows=None, nvar=None, npts=None) -> bytes:
    """A one-plot raw file: the ring file's Title..Flags lines, then the given columns and first `rows`
    points of its data, with the declared counts nvar and npts (default: as written)."""
    b = ring_raw.read_bytes()
    off, nv, n = layout(b)
    a = np.frombuffer(b, dtype="<f8", count=nv * n, offset=off).reshape(n, nv)[:rows, cols]
    lines = [f"No. Variables: {len(cols) if nvar is None else nvar}",
             f"No. Points: {a.shape[0] if npts is None else npts}", "Variables:"]
    lines += [f"\t{i}\t{NAMES[c]}\t{'time' if c == 0 else 'voltage'}" for i, c in enumerate(cols)]
    lines.append("Binary:")
    return b[:b.index(b"No. Variables:")] + ("\n".join(lines) + "\n").encode() + np.ascontiguousarray(a).tobytes()


def test_variable_and_point_counts_on_each_side_of_their_limits(ring_raw, tmp_path):
    q = tmp_path / "synth.raw"
    q.write_bytes(synth(ring_raw, [0, 1, 2]))                  # the header written here reads as ngspice's
    np.testing.assert_array_equal(read_tran(q, TSTOP).data, read_tran(ring_raw, TSTOP).data)
    q.write_bytes(synth(ring_raw, [0]))                        # one variable: reads
    assert read_tran(q, TSTOP).names == ["time"]
    q.write_bytes(synth(ring_raw, [], nvar=0))                 # no variable: refused
    refused(q, match="declares 0 variables")
    q.write_bytes(synth(ring_raw, [0, 1, 2], rows=0))          # no point: a plot, but not a transient that ran
    assert read_raw(q)[0].data.shape == (0, 3)
    with pytest.raises(RawError, match=re.escape(str(q)) + ": transient has 0 points"):
        read_tran(q, TSTOP)
    q.write_bytes(synth(ring_raw, [0, 1, 2], rows=0, npts=-1))  # a negative count: refused
    refused(q, match="declares 3 variables and -1 points")


# ------------------------------------------------------------------ garbled data bytes

def test_garbled_data_bytes_are_refused(ring_raw, tmp_path):
    b = ring_raw.read_bytes()
    off, nvar, npts = layout(b)
    k = npts // 3
    for col in range(nvar):
        at = off + 8 * (k * nvar + col)
        q = tmp_path / f"ff{col}.raw"
        q.write_bytes(b[:at] + b"\xff" * 8 + b[at + 8:])        # all ones: a NaN
        refused(q, match=rf"vector {re.escape(NAMES[col])} is NaN at point {k} ")
        q.write_bytes(b[:at] + np.array([np.inf], "<f8").tobytes() + b[at + 8:])
        refused(q, match=rf"vector {re.escape(NAMES[col])} is infinite at point {k} ")


def test_time_one_step_back_is_refused_and_a_repeated_time_reads(ring_raw, tmp_path):
    k = _points(ring_raw) // 2

    def back(a):
        a[k, 0] = np.nextafter(a[k - 1, 0], -np.inf)

    def same(a):
        a[k, 0] = a[k - 1, 0]

    with pytest.raises(RawError, match=r".*back\.raw: time is not monotonic"):
        read_tran(data_copy(ring_raw, tmp_path / "back.raw", back), TSTOP)
    assert read_tran(data_copy(ring_raw, tmp_path / "same.raw", same), TSTOP).data.shape[0] == _points(ring_raw)


# ------------------------------------------------------------------ a non-finite raw file in a run

def test_simulator_makes_a_nan_raw_file_a_failed_run_only(tmp_path, monkeypatch):
    """Every attempt of one run of a chunk gets a NaN planted in its raw file's v(out): that run is a
    RunFailure naming the vector and point; the runs beside it are waveforms; nothing is cached for it."""
    real = simmod.read_tran
    planted = {"n": 0}

    def nan_reader(path, tstop, *a, **kw):
        if tstop == 3.9e-9:
            planted["n"] += 1
            data_copy(Path(path), Path(path), lambda x: x.__setitem__((10, 1), np.nan))
        return real(path, tstop, *a, **kw)

    monkeypatch.setattr(simmod, "read_tran", nan_reader)
    runs = [ring_run(tag="g0"), ring_run(3.9e-9, tag="nan"), ring_run(3.8e-9, tag="g2")]
    sim = simmod.Simulator(tmp_path / "w", tmp_path / "c", 1, retries=1, progress=False)
    res = sim.run(runs, "nan")
    assert planted["n"] == 2
    f = res[1]
    assert isinstance(f, simmod.RunFailure) and f.attempts == 2
    assert "raw file: plot 'Transient Analysis': vector v(out) is NaN at point 10 " in f.message
    for i in (0, 2):
        assert isinstance(res[i], simmod.Waveforms) and np.all(np.isfinite(res[i]["v(out)"]))
    assert sim.failures == 1
    assert sim.cache.get(runs[1].key) is None and sim.cache.get(sim.attempt_run(runs[1], 1).key) is None


def test_a_saved_vector_missing_from_the_raw_file_fails_its_run_only(tmp_path, monkeypatch):
    """A raw file of one run that lacks a vector the run saves (v(en) renamed in what the reader gives): that
    run is a RunFailure naming the vector, never an exception that stops the batch; the runs beside it are
    waveforms."""
    real = simmod.read_tran

    def renaming_reader(path, tstop, *a, **kw):
        plot = real(path, tstop, *a, **kw)
        if tstop == 3.9e-9:
            plot.names = [("v(zz)" if n.lower() == "v(en)" else n) for n in plot.names]
        return plot

    monkeypatch.setattr(simmod, "read_tran", renaming_reader)
    runs = [ring_run(tag="g0"), ring_run(3.9e-9, tag="lacks"), ring_run(3.8e-9, tag="g2")]
    sim = simmod.Simulator(tmp_path / "w", tmp_path / "c", 1, retries=0, progress=False)
    res = sim.run(runs, "lacks")
    assert isinstance(res[1], simmod.RunFailure) and "has no vector 'v(en)'" in res[1].message, res[1]
    assert isinstance(res[0], simmod.Waveforms) and isinstance(res[2], simmod.Waveforms)


# ------------------------------------------------------------------ measurements

TH = {"delay": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}
VDD = 1.8


def ramp():
    """0 V to 1 ns, a 1 ns ramp to VDD, VDD to 4 ns; 1 ps points."""
    t = np.linspace(0.0, 4e-9, 4001)
    v = np.clip((t - 1e-9) / 1e-9, 0.0, 1.0) * VDD
    return t, v


MEASURES = {
    "crossings": lambda t, v: crossings(t, v, 0.9, "rise", what="Q rise"),
    "crossing": lambda t, v: crossing(t, v, 0.9, "rise", what="Q rise"),
    "value_at": lambda t, v: value_at(t, v, 1.5e-9, what="Q rise"),
    "edge_times": lambda t, v: edge_times(t, v, VDD, "rise", 0.0, TH, what="Q rise"),
    "check_settled": lambda t, v: check_settled(t, v, VDD, True, 4e-9, "Q rise"),
}


def test_finite_ramp_measures_as_before():
    t, v = ramp()
    assert list(MEASURES["crossings"](t, v)) == pytest.approx([1.5e-9], rel=1e-9)
    assert MEASURES["crossing"](t, v) == pytest.approx(1.5e-9, rel=1e-9)
    assert MEASURES["value_at"](t, v) == pytest.approx(0.9, rel=1e-9)
    tm, tr = MEASURES["edge_times"](t, v)
    assert tm == pytest.approx(1.5e-9, rel=1e-9) and tr == pytest.approx(0.6e-9, rel=1e-6)
    MEASURES["check_settled"](t, v)


@pytest.mark.parametrize("name", list(MEASURES))
@pytest.mark.parametrize("vec,k,value", [
    ("time", 0, np.nan), ("time", 2000, np.nan), ("time", 4000, np.nan), ("time", 4000, np.inf),
    ("time", 0, -np.inf), ("value", 0, np.nan), ("value", 1500, np.nan), ("value", 4000, np.nan),
    ("value", 3950, np.inf), ("value", 100, -np.inf),
])
def test_non_finite_waveform_is_refused_naming_what(name, vec, k, value):
    t, v = ramp()
    (t if vec == "time" else v)[k] = value
    kind = "NaN" if np.isnan(value) else "infinite"
    with pytest.raises(MeasureError, match=rf"^Q rise: {vec} is {kind} at point {k} of 4001 \(1 non-finite\)") as e:
        MEASURES[name](t, v)
    assert not isinstance(e.value, NotSettled)


@pytest.mark.parametrize("name", list(MEASURES))
def test_all_nan_waveform_is_refused(name):
    t, v = ramp()
    v[:] = np.nan
    with pytest.raises(MeasureError, match=r"Q rise: value is NaN at point 0 of 4001 \(4001 non-finite\)") as e:
        MEASURES[name](t, v)
    assert not isinstance(e.value, NotSettled)


@pytest.mark.parametrize("name", list(MEASURES))
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_largest_finite_value_is_measured_and_infinity_is_not(name, sign):
    """One sample at 0.2 ns (before the ramp, outside the settle window) at the largest finite double is
    measured; the same sample infinite is refused.  Below the ramp (negative) it changes no result; above
    it (positive) it is itself a rise through every threshold, starting at point 199."""
    t, v = ramp()
    ref = MEASURES[name](t, v)
    v[200] = sign * np.finfo(np.float64).max
    got = MEASURES[name](t, v)
    if sign > 0 and name == "crossings":
        assert list(got) == pytest.approx([t[199], 1.5e-9], rel=1e-9)
    elif sign > 0 and name == "crossing":
        assert got == pytest.approx(t[199], rel=1e-9)
    elif sign > 0 and name == "edge_times":
        assert got[0] == pytest.approx(t[199], rel=1e-9)
    elif name == "check_settled":
        assert got is None and ref is None
    else:
        assert np.asarray(got) == pytest.approx(np.asarray(ref), rel=1e-12)
    v[200] = sign * np.inf
    with pytest.raises(MeasureError, match="Q rise: value is infinite at point 200 "):
        MEASURES[name](t, v)


def test_the_old_bug_all_nan_waveform_passed_the_settle_check():
    """All NaN, NaN only inside the hold window, NaN only at its end: MeasureError, never a pass and never
    NotSettled (a NotSettled point would be rerun longer, not failed)."""
    t = np.linspace(0, 1e-9, 1001)
    for planted in (slice(None), slice(950, 960), slice(1000, None), slice(0, 1)):
        v = np.full_like(t, VDD)
        v[planted] = np.nan
        with pytest.raises(MeasureError, match="^Q: value is NaN") as e:
            check_settled(t, v, VDD, True, 1e-9, "Q")
        assert not isinstance(e.value, NotSettled)
        with pytest.raises(MeasureError, match="^out: value is NaN") as e:
            check_output_settled(t, v, VDD, 1e-9, "out")
        assert not isinstance(e.value, NotSettled)


def _settle_wave(dev_frac, high):
    t = np.linspace(0, 1e-9, 1001)
    rail = VDD if high else 0.0
    v = np.full_like(t, rail)
    v[950] = rail + (-1 if high else 1) * dev_frac * VDD
    return t, v


@pytest.mark.parametrize("high", [True, False], ids=["at_vdd", "at_ground"])
def test_settle_limit_on_each_side_is_unchanged(high):
    t, v = _settle_wave(SETTLE_FRACTION * 0.99, high)
    check_settled(t, v, VDD, high, 1e-9, "Q")
    check_output_settled(t, v, VDD, 1e-9, "Q")
    t, v = _settle_wave(SETTLE_FRACTION * 1.01, high)
    with pytest.raises(NotSettled, match="1.01 % of VDD off the rail"):
        check_settled(t, v, VDD, high, 1e-9, "Q")
    with pytest.raises(NotSettled, match="1.01 % of VDD off the rail"):
        check_output_settled(t, v, VDD, 1e-9, "Q")


@pytest.mark.parametrize("arg,value", [("vdd", np.nan), ("until", np.nan), ("until", np.inf), ("hold", np.nan),
                                       ("fraction", np.nan), ("fraction", np.inf), ("vdd", np.inf)])
def test_settle_check_refuses_a_non_finite_setting(arg, value):
    """A NaN fraction or end time made the old check pass (every comparison with NaN is false)."""
    t, v = _settle_wave(0.0, True)
    kw = dict(vdd=VDD, high=True, until=1e-9, what="Q", fraction=SETTLE_FRACTION, hold=SETTLE_HOLD)
    check_settled(t, v, **kw)
    kw[arg] = value
    with pytest.raises(MeasureError, match=r"^Q: .* is (nan|inf); it must be a finite number") as e:
        check_settled(t, v, **kw)
    assert not isinstance(e.value, NotSettled)


def test_measurements_refuse_non_finite_levels_and_times():
    t, v = ramp()
    for bad in (np.nan, np.inf):
        with pytest.raises(MeasureError, match="^Q: the level is"):
            crossings(t, v, bad, what="Q")
        with pytest.raises(MeasureError, match="^Q: the time is"):
            value_at(t, v, bad, what="Q")
        with pytest.raises(MeasureError, match="^Q: the level is"):
            edge_times(t, v, bad, "rise", 0.0, TH, what="Q")
    with pytest.raises(MeasureError, match="^Q: the start of the window is nan"):
        crossing(t, v, 0.9, "rise", after=np.nan, what="Q")
    with pytest.raises(MeasureError, match="^Q: the end of the window is nan"):
        crossing(t, v, 0.9, "rise", before=np.nan, what="Q")
    # the open window's infinite ends (the defaults) stay allowed
    assert crossing(t, v, 0.9, "rise", after=-np.inf, before=np.inf, what="Q") == pytest.approx(1.5e-9, rel=1e-9)


@pytest.mark.parametrize("name", list(MEASURES))
def test_garbled_waveforms_are_refused(name):
    t, v = ramp()
    with pytest.raises(MeasureError, match="not two vectors of one length"):
        MEASURES[name](t, v[:-1])
    with pytest.raises(MeasureError, match="not two vectors of one length"):
        MEASURES[name](t.reshape(1, -1), v.reshape(1, -1))
    with pytest.raises(MeasureError, match="has 1 points"):
        MEASURES[name](t[:1], v[:1])
    with pytest.raises(MeasureError, match="has 0 points"):
        MEASURES[name](t[:0], v[:0])
    t2 = t.copy()
    t2[2000] = np.nextafter(t2[1999], -np.inf)              # one step back in time
    with pytest.raises(MeasureError, match="Q rise: time decreases at point 2000 of 4001"):
        MEASURES[name](t2, v)
    t2[2000] = t2[1999]                                      # a repeated time point is not a step back
    MEASURES[name](t2, v)


# ------------------------------------------------------------------ a non-finite waveform in characterize.run_jobs

class _FakeSim:
    """Returns the given waveforms for the runs, in order."""

    def __init__(self, waves):
        self.waves = waves

    def run(self, runs, label):
        return [self.waves[r] for r in runs]


def test_run_jobs_fails_the_nan_point_only_and_names_it():
    t, v = ramp()
    vn = v.copy()
    vn[3990] = np.nan
    waves = {"good": {"time": t, "v(y)": v}, "nan": {"time": t, "v(y)": vn}}

    def measure(w, times):
        check_settled(w["time"], w["v(y)"], VDD, True, 4e-9, "Y at the end of the run")
        tm, tr = edge_times(w["time"], w["v(y)"], VDD, "rise", 0.0, TH, what="Y rise")
        return {"cell_rise": tm, "rise_transition": tr}

    jobs = [Job(("c",), lambda s, k=k: (k, None), measure, 1e-9, f"point {k}") for k in ("good", "nan", "good")]
    res = run_jobs(_FakeSim(waves), jobs, "nan jobs")
    assert res[0] == res[2] and res[0]["cell_rise"] == pytest.approx(1.5e-9, rel=1e-9)
    assert res[1] == "point nan: Y at the end of the run: value is NaN at point 3990 of 4001 (1 non-finite); " \
                     "a non-finite waveform cannot be measured"
    assert flop.SETTLE_ROUNDS >= 1 and jobs[1].settle == 1e-9          # not rerun as unsettled


# ------------------------------------------------------------------------------------------------
# the cache: an entry with a non-finite vector (stored before the raw reader refused them) is corrupt

def test_a_cache_entry_with_nan_is_corrupt_never_a_hit(tmp_path):
    import numpy as np
    from heldreset_tables.cache import Cache, CacheError, verify
    c = Cache(tmp_path / "cache")
    key_ok, key_bad = "a" * 64, "b" * 64
    c.put(key_ok, {"time": np.array([0.0, 1e-12]), "v(out)": np.array([0.0, 1.8])}, what="run ok")
    c.put(key_bad, {"time": np.array([0.0, 1e-12]), "v(out)": np.array([0.0, np.nan])}, what="run nan")
    assert c.get(key_ok) is not None
    with pytest.raises(CacheError, match=r"run nan.*v\(out\) holds NaN or Inf \(first at point 1\)"):
        c.get(key_bad)
    found = verify(tmp_path / "cache")
    assert [(w, r) for _, w, r in found] == [("run nan", "vector v(out) holds NaN or Inf (first at point 1)")]
    c.put(key_bad, {"time": np.array([0.0, np.inf]), "v(out)": np.array([0.0, 1.8])}, what="run inf")
    with pytest.raises(CacheError, match="vector time holds NaN or Inf"):
        c.get(key_bad)
