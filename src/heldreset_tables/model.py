"""Data model shared by the characteriser, the Liberty writer and the checks.

Units inside the project: time in ns, capacitance in pF, voltage in V, as the
kit's Liberty header states them (time_unit 1ns, capacitive_load_unit pf).
Conversions from and to SI happen in units.py only.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

# Liberty table group names this project writes.
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


@dataclass
class Table:
    """One Liberty lookup table.  values has shape (len(index_1), len(index_2))
    for two-index templates and (len(index_1),) for one-index templates."""

    template: str
    index_1: list[float]
    values: np.ndarray
    index_2: list[float] | None = None

    def __post_init__(self):
        self.index_1 = [float(x) for x in self.index_1]
        if self.index_2 is not None:
            self.index_2 = [float(x) for x in self.index_2]
        self.values = np.array(self.values, dtype=float)
        want = (len(self.index_1),) if self.index_2 is None else (len(self.index_1), len(self.index_2))
        if self.values.shape != want:
            raise ValueError(f"table {self.template}: values shape {self.values.shape} != {want}")


@dataclass
class TimingArc:
    related_pin: str
    timing_type: str                    # combinational, rising_edge, falling_edge, clear, preset,
    #                                     setup_rising, hold_rising, recovery_rising, removal_rising,
    #                                     min_pulse_width
    tables: dict[str, Table] = field(default_factory=dict)  # keys: DELAY_TABLES or CONSTRAINT_TABLES
    timing_sense: str | None = None     # positive_unate, negative_unate, non_unate
    when: str | None = None
    sdf_cond: str | None = None
    related_output_pin: str | None = None
    violation_delay_degrade_pct: float | None = None


@dataclass
class Pin:
    name: str
    direction: str                      # input, output
    capacitance: float | None = None    # pF
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    function: str | None = None
    clock: bool = False
    max_transition: float | None = None  # ns
    max_capacitance: float | None = None  # pF
    timings: list[TimingArc] = field(default_factory=list)


@dataclass
class FFGroup:
    iq: str
    iqn: str
    clocked_on: str
    next_state: str
    clear: str | None = None
    preset: str | None = None
    clear_preset_var1: str | None = None
    clear_preset_var2: str | None = None


@dataclass
class Cell:
    name: str
    area: float
    pins: list[Pin] = field(default_factory=list)
    ff: FFGroup | None = None
    cell_footprint: str | None = None
    # pg pins (name, pg_type, voltage_name, related_bias_pin or None, physical_connection or None)
    pg_pins: list[tuple] = field(default_factory=list)

    def pin(self, name: str) -> Pin:
        for p in self.pins:
            if p.name == name:
                return p
        raise KeyError(f"{self.name} has no pin {name}")


@dataclass
class KitHeader:
    """What the written Liberty takes from the kit's Liberty header."""

    library_name: str
    time_unit: str                      # "1ns"
    voltage_unit: str
    current_unit: str
    pulling_resistance_unit: str
    leakage_power_unit: str
    capacitive_load_unit: tuple[float, str]   # (1.0, "pf")
    thresholds: dict[str, float]        # input_threshold_pct_rise ... slew_upper_threshold_pct_fall
    slew_derate_from_library: float
    operating_conditions: dict          # name, process, voltage, temperature, tree_type
    default_operating_conditions: str
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    voltage_map: list[tuple[str, float]]
    default_max_transition: float
    templates: dict[str, dict]          # name -> {"variable_1":..., "variable_2":..., "index_1": [...], ...}
