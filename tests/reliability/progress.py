"""Progress a user can follow (issue 14, item 9): the run's phases numbered "k of n" from the spec, no
ETA (of a phase or of the run) before a tenth of its work is done, an overall ETA after, a total that
grows said to grow, at most one line per whole percent, and the first phase line printed before
extraction starts.

Every time here comes from a stand-in clock that each test advances by set amounts (no real time is read or asserted); the phase
lines of characterise_many are checked with its planning, runs and searches replaced by stand-ins that
count (no ngspice), and the main job is stopped where extraction would start (a planted extract_all)."""
import dataclasses
import io
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from heldreset_tables import characterize, pipeline
from heldreset_tables.progress import (CHOICES, COMPARED, CONSTRAINTS, DELAYS, EXTRACTION, SURROGATE, WRITING,
                                       Phases, Progress, run_phases)
from heldreset_tables.spec import load

ROOT = Path(__file__).resolve().parent.parent.parent
SPEC = ROOT / "spec" / "tt.toml"
DENSE = ROOT / "spec" / "tt_dense.toml"


class Clock:
    """A clock the test steps: seconds only move when step() is called."""

    def __init__(self, t=1000.0):
        self.t = t

    def __call__(self):
        return self.t

    def step(self, s):
        self.t += s


def _spec_copy(tmp_path: Path, old: str | None = None, new: str | None = None, src: Path = SPEC):
    """A spec file copied into tmp_path (with one replacement) and loaded without the tool check."""
    (tmp_path / "spec").mkdir(parents=True, exist_ok=True)
    text = src.read_text()
    if old is not None:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    p = tmp_path / "spec" / src.name
    p.write_text(text)
    return load(p, tools=())


# ------------------------------------------------------------------------------------------------
# no ETA before a tenth: a phase's own

def test_phase_eta_only_from_a_tenth():
    """99 of 1000 (9.9 %) carries no 'ETA' at all; 100 of 1000 (10 %) carries the ETA from the rate so
    far: 50 s for 100 gives 900 x 0.5 s = 7 min 30 s left."""
    clock = Clock()
    s = io.StringIO()
    p = Progress("delays", 1000, stream=s, enabled=True, clock=clock)
    clock.step(49.5)
    p.update(99)
    assert s.getvalue().splitlines()[-1] == "[delays] 99/1000 (9 %), 50 s elapsed"
    assert "ETA" not in s.getvalue()
    clock.step(0.5)
    p.update(1)
    assert s.getvalue().splitlines()[-1] == "[delays] 100/1000 (10 %), 50 s elapsed, ETA 7 min 30 s"


def test_phase_eta_gone_again_when_the_total_grows_past_ten_times_done():
    """At 100 of 1000 the ETA is shown; when add_total raises the total to 1001, 100 is less than a tenth
    and the next line has no ETA (the ETA is never taken from less than a tenth); 101 of 1001 has it again."""
    clock = Clock()
    s = io.StringIO()
    p = Progress("delays", 1000, stream=s, enabled=True, clock=clock)
    clock.step(10)
    p.update(100)
    assert "ETA" in s.getvalue().splitlines()[-1]
    p.add_total(1)
    assert "ETA" not in p.line(), p.line()
    p.update(1)
    assert "ETA" in p.line(), p.line()


def test_no_eta_word_at_zero_done():
    """A phase with nothing done yet says nothing of an ETA (no 'ETA unknown')."""
    p = Progress("delays", 5, enabled=False, clock=Clock())
    assert p.line() == "[delays] 0/5 (0 %), 0 s elapsed"


# ------------------------------------------------------------------------------------------------
# the overall ETA

def _three_phases(clock, s):
    """Phases 'extraction and LVS' (no work), delays (500 transients) and constraint points (50 points of
    10 transients, expected): the run's work is 1000 transients."""
    ph = Phases([EXTRACTION, DELAYS, CONSTRAINTS], stream=s, clock=clock)
    ph.start(EXTRACTION)
    clock.step(100)                         # extraction: no count, so not in the run's rate
    ph.expect(DELAYS, 500)
    ph.expect(CONSTRAINTS, 50, 10)
    ph.start(DELAYS)
    return ph


def test_overall_eta_only_from_a_tenth_of_the_run():
    """99 of the run's 1000 transients (9.9 %): the line carries the phase's ETA (99 of 500 is past a
    tenth) but no overall ETA; 100 (10 %): the overall ETA, from the 100 s the counted phases ran (the
    extraction's 100 s not among them): 100 s x 900 / 100 = 15 min 0 s, to the end of phase 3 of 3."""
    clock = Clock()
    s = io.StringIO()
    ph = _three_phases(clock, s)
    p = Progress("delays", 500, stream=s, enabled=True, phases=ph)
    clock.step(99)
    p.update(99)
    last = s.getvalue().splitlines()[-1]
    assert last == "[delays] (phase 2 of 3) 99/500 (19 %), 1 min 39 s elapsed, ETA 6 min 41 s", last
    assert "overall" not in s.getvalue()
    clock.step(1)
    p.update(1)
    last = s.getvalue().splitlines()[-1]
    assert last == ("[delays] (phase 2 of 3) 100/500 (20 %), 1 min 40 s elapsed, ETA 6 min 40 s, "
                    "overall ETA 15 min 0 s to the end of phase 3 of 3"), last


def test_overall_eta_never_from_less_than_a_tenth_after_growth():
    """When the run's work grows (add_total) so that done is less than a tenth of it again, the overall
    ETA goes: 100 of 1001 has none, 101 of 1001 has it."""
    clock = Clock()
    ph = _three_phases(clock, io.StringIO())
    p = Progress("delays", 500, enabled=False, phases=ph)
    clock.step(100)
    p.update(100)
    assert "overall ETA" in p.line()
    p.add_total(1)
    assert "overall ETA" not in p.line(), p.line()
    p.update(1)
    assert "overall ETA" in p.line(), p.line()


def test_overall_eta_across_phases_and_its_arithmetic():
    """Delays closed (500 transients in 200 s), then constraint points of 10 transients each: after 10
    points (100 transients in 50 s) the run has done 600 of 1000 in 250 s of counted time, so 400 left
    at that rate is 2 min 47 s; the line carries phase 3 of 3.  A phase closed short of its total counts
    what it did; when all the work is done no overall ETA is printed."""
    clock = Clock()
    s = io.StringIO()
    ph = _three_phases(clock, s)
    p = Progress("delays", 500, stream=s, enabled=True, phases=ph)
    clock.step(200)
    p.update(500)
    p.close()
    ph.start(CONSTRAINTS)
    q = Progress("points", 50, stream=s, enabled=True, phases=ph, per_unit=10)
    clock.step(50)
    q.update(10)
    assert ph.work() == (600, 1000, 250.0, CONSTRAINTS)
    assert s.getvalue().splitlines()[-1] == ("[points] (phase 3 of 3) 10/50 (20 %), 50 s elapsed, ETA 3 min 20 s, "
                                             "overall ETA 2 min 47 s to the end of phase 3 of 3")
    q.close()                               # stopped at 10 of 50: the run's work is now what was done
    assert ph.work()[:2] == (600, 600) and ph.overall_eta() == ""
    lines = s.getvalue().splitlines()
    assert lines[0] == "[run] phase 1 of 3: extraction and LVS"
    assert "[run] phase 3 of 3: constraint points" in lines
    assert lines[-1].startswith("[points] (phase 3 of 3) 10/50 (20 %) stopped after ")


# ------------------------------------------------------------------------------------------------
# phases numbered k of n from the spec

def test_phases_of_the_specs(tmp_path):
    """spec/tt.toml (itp, compared with bisection, no [surrogate]) has 6 phases; spec/tt_dense.toml (with
    [surrogate]) 7; tt.toml with compare = "none" 5; tt.toml with method = "bisection" (compare the same
    method) 5; tt.toml whose flops ask for no searched arc 4 (no constraint points, nothing compared)."""
    tt = load(SPEC, tools=())
    assert run_phases(tt) == [EXTRACTION, DELAYS, CONSTRAINTS, COMPARED, CHOICES, WRITING]
    assert run_phases(load(DENSE, tools=())) == [EXTRACTION, DELAYS, CONSTRAINTS, COMPARED, CHOICES, SURROGATE,
                                                 WRITING]
    none = _spec_copy(tmp_path / "none", 'compare = "bisection"', 'compare = "none"')
    assert run_phases(none) == [EXTRACTION, DELAYS, CONSTRAINTS, CHOICES, WRITING]
    same = _spec_copy(tmp_path / "same", 'method = "itp"', 'method = "bisection"')
    assert run_phases(same) == [EXTRACTION, DELAYS, CONSTRAINTS, CHOICES, WRITING]
    unsearched = dataclasses.replace(tt, cells=[dataclasses.replace(
        c, arcs=[a for a in c.arcs if a in ("clock_to_q", "clear", "preset", "capacitance", "combinational")])
        for c in tt.cells])
    assert run_phases(unsearched) == [EXTRACTION, DELAYS, CHOICES, WRITING]
    one = dataclasses.replace(tt, cells=[dataclasses.replace(c, arcs=["clock_to_q", "hold"]) if c.kind == "flop"
                                         else c for c in tt.cells])
    assert CONSTRAINTS in run_phases(one)        # one searched arc is enough


def test_phase_lines_carry_k_of_n():
    """start() prints '[run] phase k of n: NAME'; a Progress made in a phase carries '(phase k of n)' on
    its lines and at close."""
    s, e = io.StringIO(), io.StringIO()
    ph = Phases([EXTRACTION, DELAYS, CONSTRAINTS, COMPARED, CHOICES, WRITING], stream=s, clock=Clock())
    ph.start(DELAYS)
    assert s.getvalue() == "[run] phase 2 of 6: delays, transitions, capacitances\n"
    p = Progress("delays", 2, stream=e, enabled=True, phases=ph)
    p.update(2)
    p.close()
    assert [ln.startswith("[delays] (phase 2 of 6) 2/2 (100 %)") for ln in e.getvalue().splitlines()] == [True, True]


def _stand_ins(monkeypatch, clock, n_jobs=100, n_points=10):
    """characterise_many's planning, runs and searches replaced by counting stand-ins: n_jobs delay runs
    (each reported to sim.on_result, one clock second apiece) and n_points constraint points (each
    finished through the phase's Progress, one clock second apiece)."""
    arc = SimpleNamespace(arc="setup", pin="D", related_pin="CLK", timing_type="setup_rising", when=None)

    def plan(spec, netlists, only_arcs=None, points=None):
        sjobs = [characterize.SearchJob(("cell", arc, "t", (), (), k, 0, "rise_constraint"), None, 1e-9,
                                        f"point {k}") for k in range(n_points)]
        return [object()] * n_jobs, sjobs

    def run_jobs(sim, jobs, label, progress=None):
        for _ in jobs:
            clock.step(1)
            sim.on_result(1)
        return [None] * len(jobs)

    def run_constraints(sim, jobs, resolution, max_iterations, vdd, label="constraints", method="bisection",
                        bracket=None, progress=None):
        for j in jobs:
            j.con = SimpleNamespace(search=SimpleNamespace(transients=3, rail_limited=False))
            clock.step(1)
            progress.update()
        return jobs

    monkeypatch.setattr(characterize, "plan", plan)
    monkeypatch.setattr(characterize, "run_jobs", run_jobs)
    monkeypatch.setattr(characterize, "run_constraints", run_constraints)
    monkeypatch.setattr(characterize, "compare_searches", lambda *a: {})
    monkeypatch.setattr(characterize, "assemble", lambda jb, jres, sj: characterize.Outcome())
    return SimpleNamespace(on_result=None, transients=0, processes=0, cache=SimpleNamespace(hits=0), workers=1)


@pytest.mark.parametrize("compare, n", [("bisection", 6), ("none", 5)])
def test_characterise_many_numbers_its_phases(monkeypatch, capsys, tmp_path, compare, n):
    """With the main job's phase list for tt.toml (compared, 6 phases) and for its copy with compare =
    "none" (5), characterise_many starts delays as phase 2, constraint points as 3 and, only when
    compared, the compared search as 4; each phase's progress lines carry its own 'phase k of n'."""
    spec = _spec_copy(tmp_path, 'compare = "bisection"', f'compare = "{compare}"')
    clock = Clock()
    sim = _stand_ins(monkeypatch, clock)
    ph = Phases(run_phases(spec), clock=clock)
    assert len(ph.names) == n
    characterize.characterise_many([(spec, {}, None, None)], sim, compare=spec.search_compare, progress=True,
                                   phases=ph)
    cap = capsys.readouterr()
    want = [f"[run] phase 2 of {n}: delays, transitions, capacitances", f"[run] phase 3 of {n}: constraint points"]
    if compare == "bisection":
        want.append(f"[run] phase 4 of {n}: constraint points, compared")
    assert cap.out.splitlines() == want
    err = cap.err.splitlines()
    delays = [ln for ln in err if ln.startswith("[delays, transitions, capacitances: transients]")]
    points = [ln for ln in err if ln.startswith("[constraint points (itp)]")]
    compared = [ln for ln in err if ln.startswith("[constraint points (bisection, compared)]")]
    assert delays and all(ln.startswith(f"[delays, transitions, capacitances: transients] (phase 2 of {n}) ")
                          for ln in delays)
    assert points and all(f"(phase 3 of {n})" in ln for ln in points)
    assert (len(compared) > 0) == (compare == "bisection")
    assert all(f"(phase 4 of {n})" in ln for ln in compared)
    # the run's work: 100 delay runs + 10 points x (max_iterations + 2) per search phase; the overall ETA
    # first shows where done reaches a tenth of it
    per_point = spec.max_iterations + 2
    work = 100 + 10 * per_point * (2 if compare == "bisection" else 1)
    first = next(ln for ln in err if "overall ETA" in ln)
    done = int(re.search(r"\) (\d+)/100 ", first).group(1))
    assert 10 * done >= work and 10 * (done - 1) < work, (first, work)


def test_phase_numbering_refuses_a_phase_not_in_the_list(monkeypatch, tmp_path):
    """characterise_many with compare = "bisection" on a phase list made for compare = "none" stops with
    a ValueError naming the phase (numbering it would be wrong), before any run."""
    spec = _spec_copy(tmp_path)
    clock = Clock()
    sim = _stand_ins(monkeypatch, clock)
    ran = []
    monkeypatch.setattr(characterize, "run_jobs", lambda *a, **k: ran.append(1) or [])
    ph = Phases([EXTRACTION, DELAYS, CONSTRAINTS, CHOICES, WRITING], stream=io.StringIO(), clock=clock)
    with pytest.raises(ValueError, match="constraint points, compared"):
        characterize.characterise_many([(spec, {}, None, None)], sim, compare="bisection", phases=ph)
    assert not ran


# ------------------------------------------------------------------------------------------------
# a total that grows says so

def test_a_grown_total_is_said_to_grow():
    """Before add_total the line is plain '899/899'-style; after add_total(41) it reads
    '900/940+ (95 %), the total grows as the phase goes'; the close line names the total it grew from.
    add_total(0) does not mark the total as grown."""
    clock = Clock()
    s = io.StringIO()
    p = Progress("delays", 899, stream=s, enabled=True, clock=clock)
    p.add_total(0)
    p.update(899)
    assert "+" not in s.getvalue() and "grow" not in s.getvalue()
    p.add_total(41)
    p.update(1)
    last = s.getvalue().splitlines()[-1]
    assert last.startswith("[delays] 900/940+ (95 %), the total grows as the phase goes, "), last
    p.update(40)
    p.close()
    assert re.match(r"^\[delays\] 940/940 \(100 %\) done in \d+ s \(the total grew from 899\)$",
                    s.getvalue().splitlines()[-1]), s.getvalue()


# ------------------------------------------------------------------------------------------------
# one line per whole percent, also in a phase

def test_at_most_one_line_per_whole_percent_in_a_phase():
    """1000 updates of one in a phase with an overall ETA: one line per whole percent (0..100) and one at
    close, percents strictly rising; 1001 units over 1000 updates still print at most 101 + 1 lines."""
    for total in (1000, 1001):
        clock = Clock()
        s = io.StringIO()
        ph = Phases([EXTRACTION, DELAYS], stream=io.StringIO(), clock=clock)
        ph.start(DELAYS)
        p = Progress("delays", total, stream=s, enabled=True, phases=ph)
        for _ in range(1000):
            clock.step(1)
            p.update()
        p.close()
        lines = s.getvalue().splitlines()
        pcts = [int(re.search(r"\((\d+) %\)", ln).group(1)) for ln in lines[:-1]]
        assert len(lines) <= 101 + 1 and p.lines == len(lines)
        assert pcts == sorted(set(pcts))


# ------------------------------------------------------------------------------------------------
# the first phase line before extraction

class ExtractionReached(Exception):
    pass


def test_first_phase_line_before_extraction(monkeypatch, capsys, tmp_path):
    """The main job on spec/tt.toml prints '[run] phase 1 of 6: extraction and LVS' before extract_all
    is called (extract_all planted to raise; the output captured when it is reached already holds the
    line) and no later phase's line."""
    seen = []

    def planted(*a, **k):
        seen.append(capsys.readouterr().out)
        raise ExtractionReached()
    monkeypatch.setattr(pipeline, "extract_all", planted)
    spec = load(SPEC, tools=())
    with pytest.raises(ExtractionReached):
        pipeline.main_job(spec, build=tmp_path / "build", write_outputs=False)
    assert len(seen) == 1
    assert "[run] phase 1 of 6: extraction and LVS\n" in seen[0], seen[0]
    assert "phase 2" not in seen[0] + capsys.readouterr().out


# ------------------------------------------------------------------------------------------------
# garbled or missing input

def test_bad_phase_lists_and_counts_are_refused():
    """No phases, an empty name and a repeated name are refused; a phase not in the list cannot be
    started or given work; a Progress with phases but no phase started, a per_unit below 1 and non-count
    work are refused (ValueError each)."""
    for names in ([], [""], [EXTRACTION, EXTRACTION], [EXTRACTION, None]):
        with pytest.raises(ValueError):
            Phases(names)
    ph = Phases([EXTRACTION, DELAYS], stream=io.StringIO(), clock=Clock())
    with pytest.raises(ValueError, match="not one of this run's phases"):
        ph.start("no such phase")
    with pytest.raises(ValueError):
        ph.expect(SURROGATE, 3)
    with pytest.raises(ValueError):
        Progress("delays", 3, enabled=False, phases=ph)             # no phase started
    ph.start(DELAYS)
    for units, per in ((-1, 1), (1.5, 1), (3, 0), (3, 2.5)):
        with pytest.raises(ValueError):
            ph.expect(DELAYS, units, per)
    with pytest.raises(ValueError):
        Progress("delays", 3, enabled=False, phases=ph, per_unit=0)
    assert ph.work() == (0, 0, 0.0, None) and ph.overall_eta() == ""   # nothing counted: no ETA
