"""Progress lines for a long phase: done/total, the elapsed time and an ETA from the rate so far.

    p = Progress("delays", 260)
    for run in runs:
        ...
        p.update()
    p.close()

prints to stderr lines like

    [delays] 120/260 (46 %), 1 min 12 s elapsed, ETA 1 min 24 s

A line is printed when the whole percent done changes (a rule on the counts, not a timer), so a
phase prints at most one line per update and, with a fixed total, at most 101 lines (one per whole
percent from 0 to 100) plus the one at close.  The total may grow while the phase runs (add_total), as a search phase learns its number of
transients as it goes; the percent and the ETA are then taken against the total known at the time.

Quiet unless asked: with enabled=None, lines are printed when the stream is a terminal or the
environment has HRT_PROGRESS=1; enabled=True or False forces it.  Counting goes on when quiet.
"""
from __future__ import annotations

import os
import sys
import threading
import time


def fmt_duration(seconds: float) -> str:
    """'45 s', '1 min 12 s', '2 h 5 min' (whole seconds, rounded)."""
    s = int(round(max(0.0, seconds)))
    if s < 60:
        return f"{s} s"
    if s < 3600:
        return f"{s // 60} min {s % 60} s"
    return f"{s // 3600} h {(s % 3600) // 60} min"


class Progress:
    """Counts done units of a phase against a total that may grow, and prints a line when the whole
    percent changes and at close.  Safe to update from several threads.

    phase: the name in brackets; total: the units known at the start (a count >= 0); stream: where
    lines go (default sys.stderr at construction); enabled: None (a terminal, or HRT_PROGRESS=1),
    True or False; clock: a function returning seconds (time.monotonic), replaceable in tests."""

    def __init__(self, phase: str, total: int, stream=None, enabled=None, clock=time.monotonic):
        if not isinstance(total, int) or total < 0:
            raise ValueError(f"total must be a count >= 0, got {total!r}")
        self.phase = phase
        self.total = total
        self.done = 0
        self.stream = stream if stream is not None else sys.stderr
        if enabled is None:
            isatty = getattr(self.stream, "isatty", None)
            enabled = bool(isatty and isatty()) or os.environ.get("HRT_PROGRESS") == "1"
        self.enabled = bool(enabled)
        self.lines = 0                      # lines printed
        self.closed = False
        self._clock = clock
        self._t0 = clock()
        self._last_pct = None               # whole percent of the last update that printed
        self._lock = threading.Lock()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False

    def _pct(self):
        return self.done * 100 // self.total if self.total > 0 else None

    def add_total(self, n: int) -> None:
        """The phase has n more units to do than it knew."""
        if not isinstance(n, int) or n < 0:
            raise ValueError(f"add_total takes a count >= 0, got {n!r}")
        with self._lock:
            self.total += n

    def update(self, n: int = 1) -> None:
        """n more units done; prints a line when the whole percent done differs from the last printed."""
        if not isinstance(n, int) or n < 0:
            raise ValueError(f"update takes a count >= 0, got {n!r}")
        with self._lock:
            self.done += n
            pct = self._pct()
            if pct == self._last_pct:
                return
            self._last_pct = pct
            self._emit(self._line())

    def line(self) -> str:
        """The progress line for the counts now (printed or not)."""
        with self._lock:
            return self._line()

    def _line(self) -> str:
        elapsed = self._clock() - self._t0
        pct = self._pct()
        head = f"[{self.phase}] {self.done}/{self.total}"
        if pct is not None:
            head += f" ({pct} %)"
        head += f", {fmt_duration(elapsed)} elapsed"
        left = self.total - self.done
        if left <= 0:
            return head
        if self.done == 0:
            return head + ", ETA unknown"
        return head + f", ETA {fmt_duration(elapsed * left / self.done)}"

    def close(self) -> None:
        """Print the final line (once): done, or where the phase stopped."""
        with self._lock:
            if self.closed:
                return
            self.closed = True
            elapsed = fmt_duration(self._clock() - self._t0)
            pct = self._pct()
            counts = f"{self.done}/{self.total}" + (f" ({pct} %)" if pct is not None else "")
            if self.done >= self.total:
                self._emit(f"[{self.phase}] {counts} done in {elapsed}")
            else:
                self._emit(f"[{self.phase}] {counts} stopped after {elapsed}")

    def _emit(self, text: str) -> None:
        if not self.enabled:
            return
        print(text, file=self.stream, flush=True)
        self.lines += 1
