"""Flip-flops from their own function: the roles of the pins, the timing groups to characterise and the
experiments (stimuli and measurements) of every arc, for any cell whose kit Liberty ff group this module
can read.

The roles come from the cell's ff group and pins in the kit Liberty (kit.kit_cell_info), never from the
cell's name: which pin clocks it and on which edge (clocked_on "CLK" or "!CLK_N"), the data pin
(next_state), which pin clears and which presets it and at which level (clear "!RESET_B", preset "!SET_B"),
what it holds with both asserted (clear_preset_var1 / clear_preset_var2), and which output follows IQ and
which IQ_N (each output pin's function).  The timing groups are the kit cell's own, each mapped to the one
procedure of its timing_type below; a group, a function or a level this module cannot derive stops with
NotBuilt naming the cell and what it cannot derive.

Deck: templates/flop.sp.  Every pin is a node of its own lower-case name (CLK -> clk, RESET_B -> reset_b);
every input has a PWL source v<node>, altered per run; every output a load c<node>.  Times are in seconds.
Thresholds come from the kit header (fractions of VDD).

Words used below.  The clock's *active* edge is the one named by clocked_on (rising for "CLK", falling for
"!CLK_N"); its *inactive level* is the level it rests at before that edge (low for CLK, high for CLK_N),
at which a master-slave flop's master follows D.  An asynchronous pin is *asserted* at the level that
clears or presets the flop and *released* at the other.  The *judged output* of a constraint run is the
first output that follows IQ (Q).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

import numpy as np

from .bisect import Search
from .measure import MeasureError, check_settled, crossing, edge_times
from .sim import Circuit, Run, on_print_grid
from .stimuli import FAST, Wave, alter_cap, alter_pwl

T_RELEASE = 0.2e-9          # the initialising asynchronous pin is released here after the initial clear/preset
T_PRE_CLK = 0.5e-9          # preamble clock pulse (active edge) that loads a state ...
T_PRE_CLK_FALL = 1.0e-9     # ... and its return to the inactive level
T_PRE_D = 1.2e-9            # D moves to its test level after the preamble
T_START = 1.5e-9            # first test edge may start here
SETTLE = 1.5e-9             # first length allowed after the last constraint-run edge (checked, see below)
MARGIN = 1.0e-9             # brackets reach this far beyond the ramps
SETTLE_GROWTH = 2.0         # a run found unsettled is made again with its settle time this much longer ...
SETTLE_ROUNDS = 3           # ... at most this many times; then its point fails
# Regeneration time constant of a removal run's late capture, for the interpolating search's score only
# (it places probes; the judgement never uses it): measured on dfrtp_1 at tt (RESET_B and CLK slews
# 0.5 ns), Q's delay after RESET_B grew by 52-70 ps per e-fold fall of the distance to the removal
# constraint, over 0.3-13 ps from it.
REGEN_TAU = 60e-12
REGEN_SPAN = 30e-12         # ... a law seen within about 15 ps of the constraint: used on brackets this wide

# Arc kinds a spec may ask of a flop (spec [[cell]] arcs), each one procedure below.
ARC_KINDS = ("clock_to_q", "clear", "preset", "setup", "hold", "recovery", "removal", "min_pulse_width",
             "non_seq_setup", "non_seq_hold", "capacitance")
DELAY_ORDER = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_ORDER = ("rise_constraint", "fall_constraint")
POWER_PINS = {"VGND": "vgnd", "VNB": "vgnd", "VPWR": "vpwr", "VPB": "vpwr"}


class NotBuilt(ValueError):
    """A cell, function or timing group this module cannot derive experiments for."""


def settle_guess(c_farads: float) -> float:
    """First length allowed after a measured edge for the output to settle: 1 ns + 20 ns per pF.  Only a
    first guess: every run's measurement checks that the output settled (measure.check_settled) and a
    run that did not is made again, SETTLE_GROWTH times longer, up to SETTLE_ROUNDS times."""
    return 1.0e-9 + 20e-9 * (c_farads / 1e-12)


def node(pin: str) -> str:
    return POWER_PINS.get(pin, pin.lower())


# ---------------------------------------------------------------- roles from the function

@dataclass(frozen=True)
class AsyncPin:
    pin: str
    active_high: bool           # asserted at VDD (clear "RESET") or at ground (clear "!RESET_B")
    value: int                  # IQ while it alone is asserted: 0 for the clear, 1 for the preset


@dataclass(frozen=True)
class Roles:
    cell: str
    clock: str
    rising: bool                # the active edge of the clock pin
    data: str
    asyncs: tuple               # AsyncPin, clear first
    outputs: tuple              # (pin, inverted): inverted outputs follow IQ_N
    both: int | None            # IQ with every asynchronous pin asserted (clear_preset_var1); None with one
    inputs: tuple               # every input pin, in the kit's order

    def async_pin(self, pin: str) -> AsyncPin:
        for a in self.asyncs:
            if a.pin == pin:
                return a
        raise NotBuilt(f"{self.cell}: {pin} is not an asynchronous pin of its ff group")

    def inverted(self, out: str) -> bool:
        return dict(self.outputs)[out]

    @property
    def judged(self) -> str:
        """The output a constraint run judges: the first that follows IQ."""
        return next(p for p, inv in self.outputs if not inv)

    @property
    def init(self) -> AsyncPin:
        """The pin that sets the flop's first state: asserted from time 0, released at T_RELEASE."""
        return self.asyncs[0]

    @property
    def s0(self) -> int:
        """IQ after the initial clear or preset."""
        return self.init.value

    def inactive_when(self, pulsed: str | None = None) -> str:
        """A when condition: the clock at its inactive level, every asynchronous pin but `pulsed` released."""
        terms = [self.clock if not self.rising else f"!{self.clock}"]
        terms += [(f"!{a.pin}" if a.active_high else a.pin) for a in self.asyncs if a.pin != pulsed]
        return "&".join(terms)


_LITERAL = re.compile(r"^\s*(!)?\s*([A-Za-z_][A-Za-z0-9_]*)\s*(')?\s*$")


def _literal(expr: str | None, what: str, cell: str) -> tuple[str, bool]:
    """(pin, negated) of a one-pin expression such as "CLK", "!CLK_N" or "RESET_B'"."""
    m = _LITERAL.match(expr or "")
    if not m:
        raise NotBuilt(f"{cell}: {what} {expr!r} is not one pin or its negation (not built)")
    return m.group(2), bool(m.group(1)) != bool(m.group(3))


def roles(info) -> Roles:
    """The roles of a kit cell's pins from its ff group (kit.KitCell)."""
    cell = info.name
    ff = info.ff
    if ff is None:
        raise NotBuilt(f"{cell}: no ff group in the kit Liberty (a latch or a combinational cell is not a flop)")
    clock, neg = _literal(ff.clocked_on, "clocked_on", cell)
    data, dneg = _literal(ff.next_state, "next_state", cell)
    if dneg:
        raise NotBuilt(f"{cell}: next_state {ff.next_state!r}: an inverting data input is not built")
    asyncs = []
    for what, value in (("clear", 0), ("preset", 1)):
        expr = getattr(ff, what)
        if expr is not None:
            pin, n = _literal(expr, what, cell)
            asyncs.append(AsyncPin(pin, not n, value))
    if not asyncs:
        raise NotBuilt(f"{cell}: neither clear nor preset in its ff group (no asynchronous pin to characterise)")
    both = None
    if len(asyncs) == 2:
        v1, v2 = ff.clear_preset_var1, ff.clear_preset_var2
        if (v1, v2) not in (("H", "L"), ("L", "H")):
            raise NotBuilt(f"{cell}: clear_preset_var1 {v1!r}, clear_preset_var2 {v2!r}: only H/L or L/H is built")
        both = 1 if v1 == "H" else 0
    outputs = []
    for p in info.pins.values():
        if p.direction != "output":
            continue
        if p.function == ff.iq:
            outputs.append((p.name, False))
        elif p.function == ff.iqn:
            outputs.append((p.name, True))
        else:
            raise NotBuilt(f"{cell}: output {p.name} function {p.function!r} is neither {ff.iq} nor {ff.iqn}")
    if not any(not inv for _, inv in outputs):
        raise NotBuilt(f"{cell}: no output follows {ff.iq}")
    inputs = tuple(p.name for p in info.pins.values() if p.direction == "input")
    known = {clock, data} | {a.pin for a in asyncs}
    if set(inputs) != known:
        raise NotBuilt(f"{cell}: inputs {sorted(set(inputs) - known)} have no role in the ff group (not built)")
    return Roles(cell, clock, not neg, data, tuple(asyncs), tuple(outputs), both, inputs)


# ---------------------------------------------------------------- the timing groups to characterise

@dataclass(frozen=True)
class ArcDef:
    """One timing group to characterise, as the kit cell carries it, with the procedure that measures it."""
    arc: str                    # arc kind (ARC_KINDS; comb cells: "combinational")
    pin: str
    related_pin: str
    timing_type: str
    tables: tuple               # Liberty table names
    timing_sense: str | None = None
    when: str | None = None
    related_output_pin: str | None = None
    grid_table: str | None = None   # kit table whose grid is used (defaults to tables[0])

    @property
    def key(self):
        return (self.pin, self.related_pin, self.timing_type, self.when)


def _edge_word(rising: bool) -> str:
    return "rising" if rising else "falling"


def async_effect(r: Roles, a: AsyncPin, out: str) -> tuple[str, str]:
    """(timing_type, timing_sense) of asserting `a` on output `out`: the output goes to a.value (or its
    complement on an inverted output); "preset" where that is high, "clear" where low; positive_unate where
    the output moves the way the pin does when asserted."""
    high = bool(a.value) != r.inverted(out)
    return ("preset" if high else "clear"), ("positive_unate" if high == a.active_high else "negative_unate")


def _ordered(tables, order) -> tuple:
    extra = [t for t in tables if t not in order]
    if extra:
        raise NotBuilt(f"tables {extra} are not built")
    return tuple(t for t in order if t in tables)


def arcdefs(info, r: Roles | None = None) -> list[ArcDef]:
    """Every timing group of the kit cell, checked against the cell's function and mapped to its arc kind.
    Asynchronous pulse widths are given with the clock at its inactive level and every other asynchronous
    pin released, and say so with `when`."""
    r = r or roles(info)
    cell = info.name
    out: list[ArcDef] = []
    for p in info.pins.values():
        for t in p.timings:
            tt, rel = t.timing_type, t.related_pin
            where = f"{cell}/{p.name} {tt} related {rel}"
            if tt in ("rising_edge", "falling_edge"):
                if rel != r.clock or tt != f"{_edge_word(r.rising)}_edge":
                    raise NotBuilt(f"{where}: the function's clock edge is {_edge_word(r.rising)} {r.clock}")
                out.append(ArcDef("clock_to_q", p.name, rel, tt, _ordered(t.tables, DELAY_ORDER), "non_unate"))
            elif tt in ("clear", "preset"):
                want_type, sense = async_effect(r, r.async_pin(rel), p.name)
                if tt != want_type or (t.timing_sense and t.timing_sense != sense):
                    raise NotBuilt(f"{where} {t.timing_sense}: the function gives {want_type} {sense}")
                out.append(ArcDef(tt, p.name, rel, tt, _ordered(t.tables, DELAY_ORDER), sense))
            elif tt.startswith(("setup_", "hold_", "recovery_", "removal_")):
                kind, edge = tt.rsplit("_", 1)
                if rel != r.clock or edge != _edge_word(r.rising):
                    raise NotBuilt(f"{where}: the function's clock edge is {_edge_word(r.rising)} {r.clock}")
                if kind in ("setup", "hold") and p.name != r.data:
                    raise NotBuilt(f"{where}: {p.name} is not the data pin {r.data}")
                if kind in ("recovery", "removal"):
                    r.async_pin(p.name)
                out.append(ArcDef(kind, p.name, rel, tt, _ordered(t.tables, CONSTRAINT_ORDER)))
            elif tt == "min_pulse_width":
                if rel != p.name or p.name not in {r.clock} | {a.pin for a in r.asyncs}:
                    raise NotBuilt(f"{where}: a pulse width of a pin that is neither the clock nor asynchronous")
                when = None if p.name == r.clock else r.inactive_when(p.name)
                out.append(ArcDef("min_pulse_width", p.name, rel, tt, _ordered(t.tables, CONSTRAINT_ORDER),
                                  when=when, related_output_pin=t.related_output_pin or r.judged))
            elif tt.startswith(("non_seq_setup_", "non_seq_hold_")):
                kind, edge = tt.rsplit("_", 1)
                pa, ra = r.async_pin(p.name), r.async_pin(rel)
                if pa == ra or edge != ("falling" if ra.active_high else "rising"):
                    raise NotBuilt(f"{where}: the related pin's release is its "
                                   f"{'falling' if ra.active_high else 'rising'} edge")
                out.append(ArcDef(kind, p.name, rel, tt, _ordered(t.tables, CONSTRAINT_ORDER)))
            else:
                raise NotBuilt(f"{where}: timing_type {tt} is not built")
    return out


# ---------------------------------------------------------------- runs

@dataclass
class Ctx:
    circuit: Circuit
    roles: Roles
    vdd: float
    span: float                 # 1 / (slew_upper - slew_lower)
    th: dict                    # {"delay": .5, "slew_lower": .2, "slew_upper": .8}
    tstep: float
    tmax: float
    load: float                 # constraint-run load on every output (F)
    still: float = 0.10         # "Q ends at its rail": Q within this fraction of VDD of the rail at the end
    pushout: float = 0.10       # criterion "pushout": clock-to-Q may grow by this fraction
    glitch: float = 0.10        # criterion "glitch": Q may move this fraction of VDD off its rail
    save: tuple = field(init=False)

    def __post_init__(self):
        r = self.roles
        self.save = tuple(f"v({node(p)})" for p in r.inputs + tuple(o for o, _ in r.outputs))

    def full(self, slew):
        return slew * self.span

    def wave(self, high: bool) -> Wave:
        return Wave(self.vdd if high else 0.0, self.vdd, self.span)

    # the clock
    def clock(self) -> Wave:
        """The clock at its inactive level from time 0."""
        return self.wave(not self.roles.rising)

    def active(self, w: Wave, t, slew) -> Wave:
        return w.edge(t, slew, self.roles.rising)

    def inactive(self, w: Wave, t, slew) -> Wave:
        return w.edge(t, slew, not self.roles.rising)

    def preload(self, clk: Wave) -> Wave:
        """The preamble clock pulse: D at that time is loaded."""
        return self.inactive(self.active(clk, T_PRE_CLK, FAST), T_PRE_CLK_FALL, FAST)

    # asynchronous pins
    def asserted(self, a: AsyncPin) -> Wave:
        return self.wave(a.active_high)

    def released(self, a: AsyncPin) -> Wave:
        return self.wave(not a.active_high)

    def assert_(self, a: AsyncPin, w: Wave, t, slew) -> Wave:
        return w.edge(t, slew, a.active_high)

    def release(self, a: AsyncPin, w: Wave, t, slew) -> Wave:
        return w.edge(t, slew, not a.active_high)

    def initial(self, waves: dict | None = None) -> dict:
        """The initialising pin asserted from 0 and released at T_RELEASE; every other asynchronous pin
        released; returns {pin: Wave} with `waves` laid over it."""
        r = self.roles
        out = {a.pin: self.released(a) for a in r.asyncs}
        out[r.init.pin] = self.release(r.init, self.asserted(r.init), T_RELEASE, FAST)
        out.update(waves or {})
        return out

    def run(self, waves: dict, tstop: float, tag, loads: dict | None = None) -> Run:
        """One transient: every input's Wave, every output loaded with `loads` (default: the constraint load)."""
        r = self.roles
        missing = [p for p in r.inputs if p not in waves]
        if missing:
            raise ValueError(f"{r.cell}: no stimulus for {missing}")
        alters = tuple(alter_pwl(f"v{node(p)}", waves[p]) for p in r.inputs)
        alters += tuple(alter_cap(f"c{node(o)}", (loads or {}).get(o, self.load)) for o, _ in r.outputs)
        return Run(self.circuit, alters, on_print_grid(tstop, self.tstep), self.save, self.tstep, self.tmax, tag)

    def v(self, w: dict, pin: str):
        return w[f"v({node(pin)})"]

    def mid(self) -> float:
        return self.th["delay"] * self.vdd


def _dir(high: bool) -> str:
    return "rise" if high else "fall"


def _edge_tables(rises: bool) -> tuple[str, str]:
    return ("cell_rise", "rise_transition") if rises else ("cell_fall", "fall_transition")


# ---------------------------------------------------------------- clock-to-Q

def clk_to_q_run(cx: Ctx, out: str, slew: float, load: float, settle: float, tag=None,
                 other_load: float | None = None):
    """From the initial state S0, D = !S0 and an active clock edge (IQ -> !S0), then D = S0 and a second
    active edge (IQ -> S0).  `settle` is allowed after each output edge before the next edge starts and
    before the stop time.  `out` is loaded with `load`, every other output with the constraint load (or
    other_load: the report's check of that choice)."""
    s0 = cx.roles.s0
    full = cx.full(slew)
    t1 = T_START + full / 2
    t1f = t1 + full / 2 + settle + full / 2
    t2 = t1f + full + 0.6e-9
    tstop = t2 + full / 2 + settle
    clk = cx.inactive(cx.active(cx.clock(), t1, slew), t1f, slew)
    cx.active(clk, t2, slew)
    d = cx.wave(not s0).edge(t1f + full / 2 + 0.3e-9, FAST, bool(s0))
    waves = cx.initial({cx.roles.clock: clk, cx.roles.data: d})
    loads = {o: (cx.load if other_load is None else other_load) for o, _ in cx.roles.outputs}
    loads[out] = load
    return cx.run(waves, tstop, tag, loads), (out, t1, t2, full, tstop)


def measure_clk_to_q(cx: Ctx, w: dict, times) -> dict:
    out, t1, t2, full, tstop = times
    t, q, clk = w["time"], cx.v(w, out), cx.v(w, cx.roles.clock)
    first = (not cx.roles.s0) != cx.roles.inverted(out)        # the output's level after the first edge
    ce = _dir(cx.roles.rising)
    check_settled(t, q, cx.vdd, not first, t1 - full / 2, f"{out} before the first clock edge")
    check_settled(t, q, cx.vdd, first, t2 - full / 2, f"{out} before the second clock edge")
    check_settled(t, q, cx.vdd, not first, tstop, f"{out} at the end of the run")
    c1 = crossing(t, clk, cx.mid(), ce, t1 - 1e-9, what=cx.roles.clock)
    q1, tr1 = edge_times(t, q, cx.vdd, _dir(first), c1 - full / 2, cx.th, what=f"{out} {_dir(first)}")
    c2 = crossing(t, clk, cx.mid(), ce, t2 - 1e-9, what=cx.roles.clock)
    q2, tr2 = edge_times(t, q, cx.vdd, _dir(not first), c2 - full / 2, cx.th, what=f"{out} {_dir(not first)}")
    d1, s1 = _edge_tables(first)
    d2, s2 = _edge_tables(not first)
    return {d1: q1 - c1, s1: tr1, d2: q2 - c2, s2: tr2}


# ---------------------------------------------------------------- clear and preset

def async_run(cx: Ctx, out: str, pin: str, release: bool, slew: float, load: float, settle: float, tag=None):
    """An asynchronous pin's edge with the clock at its inactive level.
    release False: IQ loaded with the opposite of the pin's value by a preamble clock pulse; `settle` after
    the pulse the pin is asserted with the given slew and the output moves to the pin's value.
    release True: every asynchronous pin asserted from time 0 (IQ at clear_preset_var1); the pin is released
    with the given slew and the output moves to the state of the pins still asserted.
    `settle` is allowed after the output's edge before the stop time."""
    r = cx.roles
    a = r.async_pin(pin)
    full = cx.full(slew)
    tr = T_PRE_CLK + settle + full / 2
    tstop = tr + full / 2 + settle
    if not release:
        before, after = 1 - a.value, a.value
        clk = cx.preload(cx.clock())
        d = cx.wave(bool(before))
        waves = cx.initial({r.clock: clk, r.data: d})
        waves[pin] = cx.assert_(a, waves[pin], tr, slew)
    else:
        others = [b for b in r.asyncs if b.pin != pin]
        if r.both is None or len(others) != 1:
            raise NotBuilt(f"{r.cell}: {pin} released while another asynchronous pin is asserted needs exactly two")
        before, after = r.both, others[0].value
        if before == after:
            raise NotBuilt(f"{r.cell}: releasing {pin} while {others[0].pin} is asserted does not move IQ")
        waves = {r.clock: cx.clock(), r.data: cx.wave(False), others[0].pin: cx.asserted(others[0]),
                 pin: cx.release(a, cx.asserted(a), tr, slew)}
    inv = r.inverted(out)
    return (cx.run(waves, tstop, tag, {out: load}),
            (out, pin, bool(before) != inv, bool(after) != inv, tr, full, tstop, a.active_high != release))


def measure_async(cx: Ctx, w: dict, times) -> dict:
    out, pin, high_before, high_after, tr, full, tstop, pin_rises = times
    t, q, a = w["time"], cx.v(w, out), cx.v(w, pin)
    check_settled(t, q, cx.vdd, high_before, tr - full / 2, f"{out} before {pin} moves")
    check_settled(t, q, cx.vdd, high_after, tstop, f"{out} at the end of the run")
    c = crossing(t, a, cx.mid(), _dir(pin_rises), tr - full / 2 - 1e-12, what=pin)
    qe, te = edge_times(t, q, cx.vdd, _dir(high_after), c - full / 2, cx.th, what=f"{out} {_dir(high_after)}")
    d, s = _edge_tables(high_after)
    return {d: qe - c, s: te}


def async_release_tables(r: Roles, a: ArcDef) -> tuple[tuple, tuple]:
    """(tables made by asserting the related pin, tables made by releasing it while the other is asserted)."""
    high = bool(r.async_pin(a.related_pin).value) != r.inverted(a.pin)
    on_assert = set(_edge_tables(high))
    return (tuple(t for t in a.tables if t in on_assert), tuple(t for t in a.tables if t not in on_assert))


def cap_levels(r: Roles, pin: str) -> dict:
    """Levels (True: VDD) held on the other inputs while `pin`'s capacitance is measured: the clock at its
    inactive level, D low, every asynchronous pin released.  The kit does not state its own."""
    lv = {r.clock: not r.rising, r.data: False}
    lv.update({a.pin: not a.active_high for a in r.asyncs})
    lv.pop(pin)
    return lv


# ---------------------------------------------------------------- constraint runs
#
# Each constraint search is returned as a Constraint: the Search (bisect.py), the rail the judged output
# must reach at the search's passing end, and that run's stop time.  characterize.py checks, on the passing
# end of the bracket, that it settled at that rail (measure.check_settled) and remakes the search with a
# longer settle time if it did not.
#
# Criteria (spec [criteria]):
#   pushout    setup, hold, recovery: Q makes its edge and ends at its rail, and the clock-to-Q is at
#              most (1 + pushout) times the clock-to-Q at the passing end of the wide bracket (the data or
#              asynchronous edge far from the clock edge), each point's own run, in both searches.
#   pass_fail  setup, hold, recovery: Q makes its edge and ends within `still` of VDD of its rail.
#              removal: Q ends within `still` of VDD of the asynchronous pin's rail (still cleared or preset).
#              min_pulse_width: Q ends at the rail the pulse must (or must not) leave it at.
#              non_seq: Q ends at the rail of the state the pin released last leaves.
#   glitch     removal: Q stays within `glitch` of VDD of the asynchronous pin's rail over the whole run.
#              non_seq: where the pin released last leaves the state Q held with both asserted, Q stays
#              within `glitch` of VDD of that rail over the whole run; where Q must move, pass_fail.

@dataclass
class Constraint:
    search: Search
    end_high: bool              # the rail Q must have settled at, at the end of a passing run
    tstop: float
    judged: str = "Q"           # the output judged (its node is saved)


def _bracket(cx, s1, s2):
    m = MARGIN + (cx.full(s1) + cx.full(s2)) / 2
    return -m, m


def _edge_criterion(criterion: str, what: str) -> str:
    if criterion not in ("pushout", "pass_fail"):
        raise ValueError(f"{what}: criterion {criterion!r} is not built (pushout or pass_fail)")
    return criterion


def _q_after(cx: Ctx, w, t_from, edge, final_high):
    """Clock-to-Q metric: time of the judged output's 50 % crossing in `edge` after t_from, minus t_from;
    None when it does not make that edge or does not end at the intended rail."""
    t, q = w["time"], cx.v(w, cx.roles.judged)
    end_ok = (q[-1] > (1 - cx.still) * cx.vdd) if final_high else (q[-1] < cx.still * cx.vdd)
    if not end_ok:
        return None
    try:
        tq = crossing(t, q, cx.mid(), edge, t_from)
    except MeasureError:
        return None
    return tq - t_from


def _stays(cx: Ctx, q, high: bool) -> bool:
    """Q within `glitch` of VDD of its rail over the whole run."""
    return bool(np.min(q) > (1 - cx.glitch) * cx.vdd) if high else bool(np.max(q) < cx.glitch * cx.vdd)


def _ends(cx: Ctx, q, high: bool) -> bool:
    return bool(q[-1] > (1 - cx.still) * cx.vdd) if high else bool(q[-1] < cx.still * cx.vdd)


def _con(cx, search, end_high, tstop) -> Constraint:
    return Constraint(search, bool(end_high), tstop, cx.roles.judged)


def setup_search(cx: Ctx, s_clk: float, s_d: float, d_rises: bool, label: str, criterion: str = "pushout",
                 settle: float = SETTLE) -> Constraint:
    """Setup: D moves tau before the active clock edge (50 % to 50 %); smallest passing tau.  IQ holds the
    old D before the edge (a preamble clock pulse loads it where the initial state is not that)."""
    r = cx.roles
    crit = _edge_criterion(criterion, "setup")
    lo, hi = _bracket(cx, s_clk, s_d)
    t_c = T_START + cx.full(s_d) / 2 + hi + cx.full(s_clk) / 2 + 0.5e-9
    tstop = t_c + cx.full(s_clk) / 2 + -lo + cx.full(s_d) / 2 + settle
    old = int(not d_rises)

    def make(tau):
        clk = cx.clock()
        if r.s0 != old:
            cx.preload(clk)                          # D starts at the old value: IQ = old
        cx.active(clk, t_c, s_clk)
        d = cx.wave(bool(old)).edge(t_c - tau, s_d, d_rises)
        return cx.run(cx.initial({r.clock: clk, r.data: d}), tstop, (label, tau))

    def measure(w):
        return _q_after(cx, w, t_c, _dir(d_rises), d_rises)

    return _con(cx, Search(label, lo, hi, make, measure, crit, cx.pushout), d_rises, tstop)


def hold_search(cx: Ctx, s_clk: float, s_d: float, d_rises: bool, label: str, criterion: str = "pushout",
                settle: float = SETTLE) -> Constraint:
    """Hold: D moves tau after the active clock edge; the flop must keep the old D.  Smallest passing tau.
    D rising: old D = 0, IQ = 1 before the edge and must fall.  D falling: old D = 1, IQ = 0 and must rise.
    Where the initial state is not that, a preamble clock pulse loads it, then D moves to the old value."""
    r = cx.roles
    crit = _edge_criterion(criterion, "hold")
    lo, hi = _bracket(cx, s_clk, s_d)
    t_c = T_START + 0.3e-9 + cx.full(s_d) / 2 + (-lo) + cx.full(s_clk) / 2
    tstop = t_c + hi + cx.full(s_d) / 2 + settle
    old = int(not d_rises)
    before = 1 - old

    def make(tau):
        clk = cx.clock()
        if r.s0 != before:
            cx.preload(clk)
            d = cx.wave(bool(before)).edge(T_PRE_D, FAST, bool(old))
        else:
            d = cx.wave(bool(old))
        cx.active(clk, t_c, s_clk)
        d.edge(t_c + tau, s_d, d_rises)
        return cx.run(cx.initial({r.clock: clk, r.data: d}), tstop, (label, tau))

    def measure(w):
        return _q_after(cx, w, t_c, _dir(bool(old)), bool(old))

    return _con(cx, Search(label, lo, hi, make, measure, crit, cx.pushout), old, tstop)


def recovery_search(cx: Ctx, pin: str, s_clk: float, s_a: float, label: str, criterion: str = "pushout",
                    settle: float = SETTLE) -> Constraint:
    """Recovery: the asynchronous pin, asserted from time 0 (every other one released), is released tau
    before the active clock edge; D is the opposite of the pin's value, so the edge must move Q there."""
    r = cx.roles
    a = r.async_pin(pin)
    crit = _edge_criterion(criterion, "recovery")
    lo, hi = _bracket(cx, s_clk, s_a)
    t_c = T_START + cx.full(s_a) / 2 + hi + cx.full(s_clk) / 2
    tstop = t_c + (-lo) + cx.full(s_a) / 2 + cx.full(s_clk) + settle
    new = 1 - a.value

    def make(tau):
        waves = {b.pin: cx.released(b) for b in r.asyncs}
        waves[pin] = cx.release(a, cx.asserted(a), t_c - tau, s_a)
        waves[r.clock] = cx.active(cx.clock(), t_c, s_clk)
        waves[r.data] = cx.wave(bool(new))
        return cx.run(waves, tstop, (label, tau))

    def measure(w):
        return _q_after(cx, w, t_c, _dir(bool(new)), bool(new))

    return _con(cx, Search(label, lo, hi, make, measure, crit, cx.pushout), new, tstop)


def removal_search(cx: Ctx, pin: str, s_clk: float, s_a: float, label: str, criterion: str = "glitch",
                   settle: float = SETTLE) -> Constraint:
    """Removal: the asynchronous pin is released tau after the active clock edge (the clock stays at its
    active level); D is the opposite of the pin's value; smallest passing tau.  Criterion glitch: Q stays
    within cx.glitch of VDD of the pin's rail to the end.  pass_fail: Q ends within cx.still of it."""
    r = cx.roles
    a = r.async_pin(pin)
    if criterion not in ("glitch", "pass_fail"):
        raise ValueError(f"removal: criterion {criterion!r} is not built (glitch or pass_fail)")
    lo, hi = _bracket(cx, s_clk, s_a)
    t_c = T_START + cx.full(s_a) / 2 + (-lo) + cx.full(s_clk) / 2
    tstop = t_c + hi + cx.full(s_a) / 2 + settle
    held = bool(a.value)

    def make(tau):
        waves = {b.pin: cx.released(b) for b in r.asyncs}
        waves[pin] = cx.release(a, cx.asserted(a), t_c + tau, s_a)
        waves[r.clock] = cx.active(cx.clock(), t_c, s_clk)
        waves[r.data] = cx.wave(not held)
        return cx.run(waves, tstop, (label, tau))

    def measure(w):
        q = cx.v(w, r.judged)
        ok = _stays(cx, q, held) if criterion == "glitch" else _ends(cx, q, held)
        return 0.0 if ok else None

    def scorer(w):
        """For the interpolating search (search.py) only: on a failing run, exp(-d / REGEN_TAU) with d
        the time from the pin's 50 % release crossing to Q's; None on a passing run.  Near the constraint
        Q's delay grows as -tau_m ln(tau* - tau) (the latch resolving a near-balanced state), so the score
        falls about linearly to zero at tau*; the secant through two failing runs points at it."""
        if measure(w) is not None:
            return None
        t, q = w["time"], cx.v(w, r.judged)
        t_a = crossing(t, cx.v(w, pin), cx.mid(), _dir(not a.active_high), t_c - 1e-9, what=pin)
        t_q = crossing(t, q, cx.mid(), _dir(not held), t_c - 1e-9, what=r.judged)
        return float(np.exp(-(t_q - t_a) / REGEN_TAU))

    s = Search(label, lo, hi, make, measure, "pass_fail")
    s.scorer = scorer
    s.score_span = REGEN_SPAN
    return _con(cx, s, held, tstop)


def mpw_search(cx: Ctx, pin: str, table: str, slew: float, label: str, rail_fraction: float,
               settle: float = SETTLE, capture: int | None = None, clock_active: bool = False) -> Constraint:
    """Minimum pulse width of `pin`; table rise_constraint is a high pulse, fall_constraint a low one.
    Clock pulses load D = `capture` into a flop that holds its complement: an active-level pulse is the
    active edge and, w later, the inactive one; an inactive-level pulse is the inactive edge and, w later,
    the active one, the clock resting at its active level before it (from a preamble edge that loads the
    complement).  A preamble clock pulse loads the complement where the initial state is not that; D moves
    to `capture` at T_PRE_D.  Default capture: !S0 for an active-level pulse, S0 for an inactive-level one
    (no preamble pulse where none is needed).  Q must end at `capture`.
    Asynchronous pin (the clock at its inactive level, every other asynchronous pin released): IQ loaded
    with the opposite of the pin's value by a preamble clock pulse; the pin asserted for w; Q must end at
    the pin's value.  clock_active (the report's check of that choice): the preamble's active edge loads it
    and the clock stays at its active level through the pulse.  The narrowest pulse that reaches both rails is slew / rail_fraction wide at 50 %; the
    search brackets from there upwards."""
    r = cx.roles
    high_pulse = table == "rise_constraint"
    if table not in CONSTRAINT_ORDER:
        raise ValueError(f"{label}: table {table}")
    full = cx.full(slew)
    lo = slew / rail_fraction
    hi = lo + 2.0e-9
    t0 = T_START + full / 2
    tstop = t0 + hi + full / 2 + settle
    s0 = r.s0
    if pin == r.clock:
        active_pulse = high_pulse == r.rising
        want = capture if capture is not None else ((1 - s0) if active_pulse else s0)
    else:
        a = r.async_pin(pin)
        if high_pulse != a.active_high:
            raise NotBuilt(f"{label}: a {'high' if high_pulse else 'low'} pulse does not assert {pin}")
        if capture is not None and capture != a.value:
            raise NotBuilt(f"{label}: a pulse of {pin} can only leave Q at {a.value}")
        want = a.value

    def make(w):
        if pin == r.clock:
            clk = cx.clock()
            if active_pulse:
                if s0 == want:                       # load the complement first
                    cx.preload(clk)
                    d = cx.wave(not want).edge(T_PRE_D, FAST, bool(want))
                else:
                    d = cx.wave(bool(want))
                cx.inactive(cx.active(clk, t0, slew), t0 + w, slew)
            else:
                cx.active(clk, T_PRE_CLK, FAST)
                cx.active(cx.inactive(clk, t0, slew), t0 + w, slew)
                d = cx.wave(not want).edge(T_PRE_D, FAST, bool(want))
            waves = cx.initial({r.clock: clk, r.data: d})
        else:
            clk = cx.active(cx.clock(), T_PRE_CLK, FAST) if clock_active else cx.preload(cx.clock())
            waves = cx.initial({r.clock: clk, r.data: cx.wave(not a.value)})
            waves[pin] = cx.release(a, cx.assert_(a, waves[pin], t0, slew), t0 + w, slew)
        return cx.run(waves, tstop, (label, w))

    def measure(wv):
        return 0.0 if _ends(cx, cx.v(wv, r.judged), bool(want)) else None

    return _con(cx, Search(label, lo, hi, make, measure, "pass_fail", lo_may_pass=True), want, tstop)


def non_seq_search(cx: Ctx, kind: str, pin: str, related: str, s_rel: float, s_pin: float, label: str,
                   criterion: str = "glitch", settle: float = SETTLE, d_high: bool = False) -> Constraint:
    """Non-sequential setup and hold between two asynchronous pins, both asserted from time 0 (IQ at
    clear_preset_var1), the clock at its inactive level and D low throughout.
    non_seq_setup (of `pin` against `related`): `pin` is released tau before `related`; passing means the
    flop ends in the state `related` alone leaves (the later release wins).
    non_seq_hold: `pin` is released tau after `related`; passing means the flop ends in `pin`'s state.
    Smallest passing tau.  Criterion glitch: where that state is the one Q held with both asserted, Q may
    not leave its rail by more than `glitch` of VDD at any time; where Q must move, Q must end at its new
    rail (within `still` of VDD).  pass_fail: Q must end at the rail of that state, either way.  d_high (the
    report's check of the choice of D low): D held high instead."""
    r = cx.roles
    if criterion not in ("glitch", "pass_fail"):
        raise ValueError(f"{kind}: criterion {criterion!r} is not built (glitch or pass_fail)")
    if kind not in ("non_seq_setup", "non_seq_hold"):
        raise ValueError(kind)
    p, q = r.async_pin(pin), r.async_pin(related)
    if r.both is None:
        raise NotBuilt(f"{r.cell}: {kind} needs clear and preset")
    lo, hi = _bracket(cx, s_rel, s_pin)
    t_r = T_START + cx.full(s_pin) / 2 + max(hi, -lo) + cx.full(s_rel) / 2
    tstop = t_r + max(hi, -lo) + cx.full(s_pin) / 2 + settle
    end = q.value if kind == "non_seq_setup" else p.value
    stay = end == r.both
    sign = -1.0 if kind == "non_seq_setup" else 1.0

    def make(tau):
        waves = {r.clock: cx.clock(), r.data: cx.wave(d_high),
                 related: cx.release(q, cx.asserted(q), t_r, s_rel),
                 pin: cx.release(p, cx.asserted(p), t_r + sign * tau, s_pin)}
        return cx.run(waves, tstop, (label, tau))

    def measure(w):
        qv = cx.v(w, r.judged)
        ok = _stays(cx, qv, bool(end)) if (stay and criterion == "glitch") else _ends(cx, qv, bool(end))
        return 0.0 if ok else None

    return _con(cx, Search(label, lo, hi, make, measure, "pass_fail"), end, tstop)
