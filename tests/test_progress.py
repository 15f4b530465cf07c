"""Progress lines (heldreset_tables.progress): quiet off a terminal unless asked, done/total and an ETA,
printed by a count rule (the whole percent changed) and at close, totals that grow.  No assertion here
is on time taken: the lines' durations are matched by their form only, and the ETA arithmetic is
checked with a clock that the test itself steps."""
import io
import re

import pytest

from heldreset_tables.progress import Progress, fmt_duration

# issue 14: no ETA before a tenth is done (the old 'ETA unknown' at 0 done is gone), and a total that
# add_total raised is marked '+' and said to grow
LINE = re.compile(r"^\[delays\] (\d+)/(\d+)\+? \((\d+) %\)(?:, the total grows as the phase goes)?, "
                  r"(\d+ s|\d+ min \d+ s|\d+ h \d+ min) elapsed(?:, ETA (\d+ s|\d+ min \d+ s|\d+ h \d+ min))?$")


def fields(line):
    """(done, total, percent, eta) of a progress line; eta None before a tenth is done and on the line
    with nothing left."""
    m = LINE.match(line)
    assert m, line
    g = m.groups()
    return g[:3] + (g[4],)


class Tty(io.StringIO):
    def isatty(self):
        return True


def test_quiet_on_a_non_terminal_by_default(monkeypatch):
    """enabled=None on a stream that is not a terminal prints nothing (HRT_PROGRESS unset), also at
    close; counting goes on."""
    monkeypatch.delenv("HRT_PROGRESS", raising=False)
    s = io.StringIO()
    p = Progress("delays", 10, stream=s)
    for _ in range(10):
        p.update()
    p.close()
    assert s.getvalue() == "" and p.lines == 0 and p.done == 10


def test_shown_on_a_terminal_with_env_or_when_forced(monkeypatch):
    """enabled=None prints on a terminal and, off one, with HRT_PROGRESS=1; enabled=True prints on any
    stream; enabled=False is quiet even on a terminal."""
    monkeypatch.delenv("HRT_PROGRESS", raising=False)
    t = Tty()
    Progress("delays", 2, stream=t).update()
    assert t.getvalue().startswith("[delays] 1/2 (50 %)")
    monkeypatch.setenv("HRT_PROGRESS", "1")
    s = io.StringIO()
    Progress("delays", 2, stream=s).update()
    assert s.getvalue().startswith("[delays] 1/2 (50 %)")
    monkeypatch.delenv("HRT_PROGRESS")
    s = io.StringIO()
    Progress("delays", 2, stream=s, enabled=True).update()
    assert s.getvalue().startswith("[delays] 1/2 (50 %)")
    t = Tty()
    q = Progress("delays", 2, stream=t, enabled=False)
    q.update()
    q.close()
    assert t.getvalue() == ""


def test_done_total_and_eta_text():
    """Each line has the form '[delays] DONE/TOTAL (PCT %), D elapsed, ETA D' with the counts and the
    whole percent right; the close line says done with the final counts."""
    s = io.StringIO()
    p = Progress("delays", 260, stream=s, enabled=True)
    for _ in range(120):
        p.update()
    lines = s.getvalue().splitlines()
    done, total, pct, eta = fields(lines[-1])
    assert (done, total, pct) == ("120", "260", "46")
    assert eta is not None and eta != "unknown"
    for _ in range(140):
        p.update()
    p.close()
    lines = s.getvalue().splitlines()
    assert re.match(r"^\[delays\] 260/260 \(100 %\), .* elapsed$", lines[-2]), lines[-2]   # nothing left
    assert re.match(r"^\[delays\] 260/260 \(100 %\) done in (\d+ s|\d+ min \d+ s|\d+ h \d+ min)$",
                    lines[-1]), lines[-1]


def test_eta_from_the_rate_so_far():
    """ETA = elapsed * left / done, with a hand-stepped clock (no real time): 72 s for 120 of 260 gives
    84 s left; the line matches the docstring's example."""
    now = [1000.0]
    s = io.StringIO()
    p = Progress("delays", 260, stream=s, enabled=True, clock=lambda: now[0])
    now[0] += 72.0
    p.update(120)
    assert s.getvalue().splitlines()[-1] == "[delays] 120/260 (46 %), 1 min 12 s elapsed, ETA 1 min 24 s"
    assert fmt_duration(45) == "45 s" and fmt_duration(7500) == "2 h 5 min"


def test_prints_by_count_not_by_timer():
    """With 1000 updates of one over a total of 1000, lines come only when the whole percent changes:
    one per percent (0..100, 101 at most) plus one at close, each with a new percent; 10 updates over a
    total of 1000 give one line per percent reached (0 and 1)."""
    s = io.StringIO()
    p = Progress("delays", 1000, stream=s, enabled=True)
    for _ in range(1000):
        p.update()
    p.close()
    lines = s.getvalue().splitlines()
    assert len(lines) <= 101 + 1 and p.lines == len(lines)
    pcts = [int(fields(ln)[2]) for ln in lines[:-1]]
    assert pcts == sorted(set(pcts)) and pcts[-1] == 100
    assert all((fields(ln)[3] is None) == (pc < 10 or pc == 100) for ln, pc in zip(lines, pcts))   # issue 14
    s = io.StringIO()
    p = Progress("delays", 1000, stream=s, enabled=True)
    for _ in range(10):
        p.update()
    assert [fields(ln)[0:3:2] for ln in s.getvalue().splitlines()] == [("1", "0"), ("10", "1")]


def test_growing_total():
    """add_total raises the total mid-phase: later lines show the new total and the percent against it,
    and the close line is 'done' only once the grown total is reached."""
    s = io.StringIO()
    p = Progress("delays", 10, stream=s, enabled=True)
    for _ in range(5):
        p.update()
    assert fields(s.getvalue().splitlines()[-1])[:3] == ("5", "10", "50")
    p.add_total(10)
    p.update()
    assert fields(s.getvalue().splitlines()[-1])[:3] == ("6", "20", "30")
    for _ in range(4):
        p.update()
    assert p.done == 10 and p.total == 20
    p.close()
    assert re.match(r"^\[delays\] 10/20 \(50 %\) stopped after ", s.getvalue().splitlines()[-1])
    s = io.StringIO()
    q = Progress("search", 0, stream=s, enabled=True)          # a search that learns its size as it goes
    q.add_total(3)
    q.update(3)
    q.add_total(2)
    q.update(2)
    q.close()
    assert s.getvalue().splitlines()[-1].startswith("[search] 5/5 (100 %) done in ")


def test_bad_counts_are_refused():
    """Totals and updates are counts: negative or non-integer values raise ValueError."""
    with pytest.raises(ValueError):
        Progress("x", -1)
    p = Progress("x", 3, enabled=False)
    with pytest.raises(ValueError):
        p.update(-1)
    with pytest.raises(ValueError):
        p.add_total(1.5)
