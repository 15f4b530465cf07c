"""SYNTHETIC TEST DATA: a header and four cells with invented values, for the Liberty writer tests.

Nothing here is characterised or taken from the kit's tables: every table value comes from the small
formulas below, and the grids are round numbers chosen for the test.  The header values (units,
thresholds 50/20/80, 1.8 V, 25 C) are the usual ones for a 1.8 V library, written into this file for
these tests so that they run without the kit.  The cell and pin names follow sky130_fd_sc_hd so that
the library has the shape of the written one (dfrtp_1 with its seven arc kinds, inv_1, nand2_1, buf_1).

tests/cases/synthetic_cells.lib is render_liberty(synthetic_header(), synthetic_cells(), LIBRARY_NAME,
comment=COMMENT); test_liberty_writer.py checks that the committed file equals a fresh rendering.
"""
from __future__ import annotations

import numpy as np

from heldreset_tables import model

LIBRARY_NAME = "synthetic_test_data__tt_025C_1v80"
COMMENT = ("SYNTHETIC TEST DATA for the heldreset-tables writer tests: invented values,\n"
           "not characterised, not from any kit.  Made by tests/cases/synthetic_cells.py.")

# Invented grids (ns, pF) with the template shapes del_1_7_7, vio_3_3_1, constraint_3_0_1.
# Each table gets its own copy of a grid, so a test that edits one table leaves the others alone.
SLEW = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5]
LOAD = [0.0005, 0.001, 0.002, 0.005, 0.01, 0.05, 0.17]
CSLEW = [0.01, 0.5, 1.5]

PG_PINS = [("VGND", "primary_ground", "VGND", "VNB", None),
           ("VNB", "pwell", "VNB", None, "device_layer"),
           ("VPB", "nwell", "VPB", None, "device_layer"),
           ("VPWR", "primary_power", "VPWR", "VPB", None)]


def synthetic_header() -> model.KitHeader:
    return model.KitHeader(
        library_name="synthetic_header_source",
        time_unit="1ns", voltage_unit="1V", current_unit="1mA", pulling_resistance_unit="1kohm",
        leakage_power_unit="1nW", capacitive_load_unit=(1.0, "pf"),
        thresholds={"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
                    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
                    "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
                    "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0},
        slew_derate_from_library=1.0,
        operating_conditions={"name": "tt_025C_1v80", "process": 1.0, "voltage": 1.8, "temperature": 25.0,
                              "tree_type": "balanced_tree"},
        default_operating_conditions="tt_025C_1v80",
        nom_process=1.0, nom_voltage=1.8, nom_temperature=25.0,
        voltage_map=[("VGND", 0.0), ("VNB", 0.0), ("VPB", 1.8), ("VPWR", 1.8)],
        default_max_transition=1.5,
        templates={
            "del_1_7_7": {"variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance",
                          "index_1": [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0],
                          "index_2": [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]},
            "vio_3_3_1": {"variable_1": "related_pin_transition", "variable_2": "constrained_pin_transition",
                          "index_1": [1.0, 2.0, 3.0], "index_2": [1.0, 2.0, 3.0]},
            "constraint_3_0_1": {"variable_1": "related_pin_transition", "index_1": [1.0, 2.0, 3.0]},
        })


def delay(base: float, k_slew: float, k_load: float) -> model.Table:
    s = np.array(SLEW)[:, None]
    c = np.array(LOAD)[None, :]
    # an invented smooth surface with digits beyond the sixth decimal, to test precision
    return model.Table("del_1_7_7", list(SLEW), base + k_slew * s + k_load * c + 1.234567e-7 * s * c / (s + c),
                       list(LOAD))


def vio(base: float, k_rel: float, k_con: float) -> model.Table:
    r = np.array(CSLEW)[:, None]
    c = np.array(CSLEW)[None, :]
    return model.Table("vio_3_3_1", list(CSLEW), base + k_rel * r + k_con * c + 3.21e-8, list(CSLEW))


def mpw(base: float, k: float) -> model.Table:
    return model.Table("constraint_3_0_1", list(CSLEW), base + k * np.array(CSLEW) + 7.7e-9)


def _delay_arc(related, ttype, sense, rise=True, fall=True, base=0.1):
    tables = {}
    if rise:
        tables["cell_rise"] = delay(base, 0.30, 6.0)
        tables["rise_transition"] = delay(0.02, 0.10, 8.0)
    if fall:
        tables["cell_fall"] = delay(base * 0.9, 0.25, 4.5)
        tables["fall_transition"] = delay(0.015, 0.08, 5.5)
    return model.TimingArc(related, ttype, tables, timing_sense=sense)


def _in(name, cap, clock=False):
    return model.Pin(name, "input", capacitance=cap, rise_capacitance=cap * 1.02,
                     fall_capacitance=cap * 0.98, clock=clock, max_transition=1.5)


def dfrtp() -> model.Cell:
    clk = _in("CLK", 0.00178812345, clock=True)
    clk.timings = [
        model.TimingArc("CLK", "min_pulse_width", {"rise_constraint": mpw(0.15, 0.5),
                                                   "fall_constraint": mpw(0.2, 0.55)},
                        related_output_pin="Q"),
    ]
    d = _in("D", 0.0019771)
    d.timings = [
        model.TimingArc("CLK", "setup_rising", {"rise_constraint": vio(0.06, 0.05, 0.1),
                                                "fall_constraint": vio(0.11, 0.06, 0.3)}),
        model.TimingArc("CLK", "hold_rising", {"rise_constraint": vio(-0.03, 0.04, -0.1),
                                               "fall_constraint": vio(-0.04, 0.05, -0.3)}),
    ]
    rb = _in("RESET_B", 0.003596)
    rb.timings = [
        model.TimingArc("RESET_B", "min_pulse_width", {"fall_constraint": mpw(0.18, 0.55)},
                        related_output_pin="Q"),
        model.TimingArc("CLK", "removal_rising", {"rise_constraint": vio(0.3, 0.2, 0.2)}),
        model.TimingArc("CLK", "recovery_rising", {"rise_constraint": vio(-0.2, -0.2, 0.25)}),
    ]
    q = model.Pin("Q", "output", function="IQ", max_transition=1.5, max_capacitance=0.17)
    q.timings = [
        _delay_arc("RESET_B", "clear", "positive_unate", rise=False, base=0.16),
        _delay_arc("CLK", "rising_edge", "non_unate", base=0.3),
    ]
    return model.Cell("sky130_fd_sc_hd__dfrtp_1", 25.024, [clk, d, q, rb],
                      ff=model.FFGroup("IQ", "IQ_N", clocked_on="CLK", next_state="D", clear="!RESET_B"),
                      cell_footprint="sky130_fd_sc_hd__dfrtp", pg_pins=list(PG_PINS))


def inv() -> model.Cell:
    y = model.Pin("Y", "output", function="(!A)", max_transition=1.5, max_capacitance=0.18,
                  timings=[_delay_arc("A", "combinational", "negative_unate", base=0.03)])
    return model.Cell("sky130_fd_sc_hd__inv_1", 3.7536, [_in("A", 0.0023), y],
                      cell_footprint="sky130_fd_sc_hd__inv", pg_pins=list(PG_PINS))


def nand2() -> model.Cell:
    y = model.Pin("Y", "output", function="(!A) | (!B)", max_transition=1.5, max_capacitance=0.16,
                  timings=[_delay_arc("B", "combinational", "negative_unate", base=0.045),
                           _delay_arc("A", "combinational", "negative_unate", base=0.04)])
    return model.Cell("sky130_fd_sc_hd__nand2_1", 3.7536, [_in("A", 0.0023), _in("B", 0.0023), y],
                      cell_footprint="sky130_fd_sc_hd__nand2", pg_pins=list(PG_PINS))


def buf() -> model.Cell:
    x = model.Pin("X", "output", function="(A)", max_transition=1.5, max_capacitance=0.13,
                  timings=[_delay_arc("A", "combinational", "positive_unate", base=0.08)])
    return model.Cell("sky130_fd_sc_hd__buf_1", 3.7536, [_in("A", 0.0017), x],
                      cell_footprint="sky130_fd_sc_hd__buf", pg_pins=list(PG_PINS))


def synthetic_cells() -> list[model.Cell]:
    return [dfrtp(), buf(), inv(), nand2()]
