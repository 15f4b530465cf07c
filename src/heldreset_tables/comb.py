"""Experiments on combinational cells (buf, inv, nand2) and pin capacitance of any cell.

Deck templates comb.sp and pincap.sp; one PWL source per input pin, named v<pin>.
"""
from __future__ import annotations

import numpy as np

from .measure import MeasureError, check_settled, crossing, edge_times
from .sim import Circuit, Run, on_print_grid
from .stimuli import Wave, alter_cap, alter_pwl

T_START = 0.3e-9


def check_output_settled(t, v, vdd, until, what):
    """The settling check (measure.check_settled) at whichever rail the node is nearer at `until`."""
    check_settled(t, v, vdd, float(np.interp(until, t, v)) > vdd / 2, until, what)


def comb_run(circuit: Circuit, pin: str, side: dict, vdd, span, slew, load, settle, tstep, tmax, tag=None):
    """The measured input rises, then falls; side inputs are held at their levels (True: VDD).
    `settle` is allowed after each output edge (checked by measure_comb)."""
    full = slew * span
    st = settle
    t1 = T_START + full / 2
    t2 = t1 + full + st
    tstop = t2 + full / 2 + st
    alters = [alter_pwl(f"v{pin.lower()}", Wave(0.0, vdd, span).rise(t1, slew).fall(t2, slew))]
    for p, high in side.items():
        alters.append(alter_pwl(f"v{p.lower()}", Wave(vdd if high else 0.0, vdd, span)))
    alters.append(alter_cap("cload", load))
    save = (f"v({pin.lower()})", "v(y)")
    return Run(circuit, tuple(alters), on_print_grid(tstop, tstep), save, tstep, tmax, tag), (t1, t2, full, tstop)


def measure_comb(w, pin, times, vdd, th) -> dict:
    """Delays and transitions of the output edges that follow the input's rise and fall, and the sense.
    The output must have settled before each input edge and at the end of the run."""
    t, a, y = w["time"], w[f"v({pin.lower()})"], w["v(y)"]
    mid = th["delay"] * vdd
    t1, t2, full, tstop = times
    r0 = float(np.interp(t1 - full / 2, t, y)) > vdd / 2      # the output's rail before the input rises
    check_settled(t, y, vdd, r0, t1 - full / 2, "output before the input rises")
    check_settled(t, y, vdd, not r0, t2 - full / 2, "output before the input falls (after it switched)")
    check_settled(t, y, vdd, r0, tstop, "output at the end of the run")
    out = {}
    ca = crossing(t, a, mid, "rise", t1 - 1e-9, what=f"{pin} rise")
    cb = crossing(t, a, mid, "fall", t2 - 1e-9, what=f"{pin} fall")
    # the output may cross before the input's 50 % point (a negative delay): look from the ramp's start
    sa, sb = ca - full / 2 - 1e-12, cb - full / 2 - 1e-12
    y_before = np.interp(sa, t, y)
    if y_before < mid:                    # output low before the input rises: positive unate
        sense = "positive_unate"
        yr, trr = edge_times(t, y, vdd, "rise", sa, th, before=sb, what="Y rise")
        yf, tff = edge_times(t, y, vdd, "fall", sb, th, what="Y fall")
        out = {"cell_rise": yr - ca, "rise_transition": trr, "cell_fall": yf - cb, "fall_transition": tff}
    else:
        sense = "negative_unate"
        yf, tff = edge_times(t, y, vdd, "fall", sa, th, before=sb, what="Y fall")
        yr, trr = edge_times(t, y, vdd, "rise", sb, th, what="Y rise")
        out = {"cell_fall": yf - ca, "fall_transition": tff, "cell_rise": yr - cb, "rise_transition": trr}
    out["timing_sense"] = sense
    return out


CAP_SETTLE = 1.0e-9       # first gap between the rise ramp and the fall ramp (the output's settling is checked)


def pincap_run(circuit: Circuit, pin: str, others: dict, vdd, span, slew, window, tstep, tmax, tag=None,
               load=None, out_node: str = "y", settle: float = CAP_SETTLE):
    """The measured pin rises then, once the cell has settled, falls with the given slew; others held
    (True: VDD); the output, where the deck has a load (cload), loaded with `load`.  The output node
    out_node is saved so that measure_pincap can check it settled before each ramp."""
    full = slew * span
    gap = max(window, settle)
    t1 = 0.3e-9 + full / 2
    t2 = t1 + full + gap
    tstop = t2 + full / 2 + gap
    alters = [alter_pwl(f"v{pin.lower()}", Wave(0.0, vdd, span).rise(t1, slew).fall(t2, slew))]
    for p, high in others.items():
        alters.append(alter_pwl(f"v{p.lower()}", Wave(vdd if high else 0.0, vdd, span)))
    if load is not None:
        alters.append(alter_cap("cload", load))
    save = (f"v({pin.lower()})", f"i(v{pin.lower()})", f"v({out_node})")
    return Run(circuit, tuple(alters), on_print_grid(tstop, tstep), save, tstep, tmax, tag), (t1 - full / 2, t2 - full / 2, full,
                                                                        out_node)


def measure_pincap(w, pin, times, vdd, window) -> dict:
    """Charge drawn from the pin's source from the start of each ramp to `window` after its end,
    over VDD (farads).  The cell's output must have settled before each ramp."""
    t, i = w["time"], w[f"i(v{pin.lower()})"]
    s1, s2, full, out_node = times
    check_output_settled(t, w[f"v({out_node})"], vdd, s1, "output before the pin rises")
    check_output_settled(t, w[f"v({out_node})"], vdd, s2, "output before the pin falls")
    def charge(a, b):
        m = (t >= a) & (t <= b)
        if m.sum() < 3:
            raise MeasureError(f"{pin}: too few points to integrate the charge")
        return float(np.trapezoid(i[m], t[m]))
    q_rise = -charge(s1 - 1e-12, s1 + full + window)      # source current is negative when it delivers charge
    q_fall = charge(s2 - 1e-12, s2 + full + window)
    return {"rise_capacitance": q_rise / vdd, "fall_capacitance": q_fall / vdd}
