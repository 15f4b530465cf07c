"""Stimulus waveforms (PWL) for the deck templates.

An input edge of slew s (the kit's 20-80 % transition, slew_derate_from_library 1.0) is a
linear ramp spanning the rails in s / (upper - lower) = s / 0.6; its 50 % point is the
edge's time.  All times in seconds.
"""
from __future__ import annotations

from dataclasses import dataclass

FAST = 10e-12          # slew of edges that only set up a state (10 ps, the kit's smallest index)


@dataclass
class Wave:
    """A piecewise-linear source built from edges at given 50 % times."""

    v0: float
    vdd: float
    span: float                         # ramp length per unit slew: 1 / (upper - lower)
    points: list = None

    def __post_init__(self):
        self.points = [(0.0, self.v0)]
        self.level = self.v0

    def edge(self, t50: float, slew: float, to_high: bool):
        full = slew * self.span
        start, end = t50 - full / 2, t50 + full / 2
        last = self.points[-1][0]
        if start < last - 1e-16 or (start <= last + 1e-16 and len(self.points) == 1):
            raise ValueError(f"edge at {t50:.6g} s (ramp from {start:.6g}) overlaps the previous point "
                             f"at {last:.6g} s")
        v1 = self.vdd if to_high else 0.0
        if start > last + 1e-16:                   # a ramp may start where the previous one ended
            self.points.append((start, self.level))
        self.points.append((end, v1))
        self.level = v1
        return self

    def rise(self, t50, slew):
        return self.edge(t50, slew, True)

    def fall(self, t50, slew):
        return self.edge(t50, slew, False)

    def pwl(self) -> list:
        return list(self.points)


def alter_pwl(source: str, wave: Wave) -> str:
    from .sim import pwl
    return f"alter @{source}[pwl] = [ {pwl(wave.pwl())} ]"


def alter_cap(name: str, farads: float) -> str:
    from .sim import fmt
    return f"alter {name} = {fmt(farads)}"
