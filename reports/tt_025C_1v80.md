# heldreset-tables run tt_025C_1v80-20261217T0924Z

Spec `spec/tt.toml`, corner tt_025C_1v80, kit sky130A/sky130_fd_sc_hd. Library written: `libs/heldreset_tables__tt_025C_1v80.lib`.

## What was run

- Wall time 294.6 s on 8 cores (8 ngspice workers, one thread each).
- 1267 ngspice transients in 151 ngspice processes (models loaded once per process); 0 transients came from the cache.
- Cells: sky130_fd_sc_hd__dfrtp_1, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1; each extracted from the kit's layout with Magic (parasitic capacitance, cthresh 0) and LVS-clean in Netgen against the kit's netlist (no mismatch, no property error) before characterisation.
- Grids: each table uses the index values of the kit table of the same cell, pin and arc (templates del_1_7_7, vio_3_3_1, constraint_3_0_1).
- Bisection to 0.2 ps, at most 24 iterations a point; constraint runs load Q with 0.0005 pF.

## Criteria, and why

- Setup, hold and recovery: 10.0 % clock-to-Q pushout against the clock-to-Q with the data or reset edge at the far end of the bracket. Reason (from the spec): The kit's constraint arcs carry violation_delay_degrade_pct : 10, and a 10 % clock-to-Q pushout for recovery matched the kit best when measured on this machine; a pass-fail recovery lands on the removal boundary instead.
- Removal: pass-fail, the clock edge must not move Q (Q stays within 10 % of VDD of ground to the end of the run).
- Minimum pulse width: pass-fail (Q ends at the intended rail). The search brackets from slew / 0.6, the narrowest pulse that reaches both rails; where that pulse already passes, it is the value written (rail-limited points below). The RESET_B pulse is given while CLK is low and the arc says so with `when : "!CLK"`.

Rail-limited pulse-width points (slew, width in ns):

- sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width rise_constraint: (0.5, 0.833333), (1.5, 2.500000)
- sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width fall_constraint: (0.5, 0.833333), (1.5, 2.500000)
- sky130_fd_sc_hd__dfrtp_1 RESET_B->RESET_B min_pulse_width when !CLK fall_constraint: (0.5, 0.833333), (1.5, 2.500000)

## Error against the kit's tt tables (run tt_025C_1v80-20261217T0924Z)

Relative error |ours - kit| / |kit| at every written grid point; the gate is the median per class against the spec's bound.

| class | points | median | max | bound |
|---|---|---|---|---|
| delay | 490 | 8.6 % | 170.5 % | 10.0 % |
| transition | 490 | 8.2 % | 39.1 % | 10.0 % |
| hold | 18 | 8.6 % | 106.2 % | 10.0 % |
| removal | 9 | 4.1 % | 10.0 % | 10.0 % |
| pulse width | 9 | 0.0 % | 5.4 % | 10.0 % |
| clear | 98 | 1.7 % | 8.3 % | 10.0 % |
| capacitance | 21 | 2.4 % | 5.0 % | 10.0 % |

Every measured point, before arcs were left out (the verdict per class, run tt_025C_1v80-20261217T0924Z):

| class | points | median | max | bound | verdict |
|---|---|---|---|---|---|
| delay | 490 | 8.6 % | 170.5 % | 10.0 % | met |
| transition | 490 | 8.2 % | 39.1 % | 10.0 % | met |
| setup | 18 | 20.4 % | 307.0 % | 10.0 % | missed: left out |
| hold | 18 | 8.6 % | 106.2 % | 10.0 % | met |
| recovery | 9 | 14.7 % | 323.0 % | 10.0 % | missed: left out |
| removal | 9 | 4.1 % | 10.0 % | 10.0 % | met |
| pulse width | 9 | 0.0 % | 5.4 % | 10.0 % | met |
| clear | 98 | 1.7 % | 8.3 % | 10.0 % | met |
| capacitance | 21 | 2.4 % | 5.0 % | 10.0 % | met |

Pulse width: 6 of 9 points are rail-limited (slew / 0.6, the same formula as the kit's values there, so their error is 0 by construction); the searched points: CLK rise_constraint at 0.01 ns 2.0 %, CLK fall_constraint at 0.01 ns 5.4 %, RESET_B fall_constraint at 0.01 ns 1.0 %.

Per table (median / max):

| table | class | median | max | points |
|---|---|---|---|---|
| sky130_fd_sc_hd__buf_1 A capacitance | capacitance | 1.2 % | 1.2 % | 1 |
| sky130_fd_sc_hd__buf_1 A fall_capacitance | capacitance | 2.7 % | 2.7 % | 1 |
| sky130_fd_sc_hd__buf_1 A rise_capacitance | capacitance | 0.3 % | 0.3 % | 1 |
| sky130_fd_sc_hd__buf_1 A->X combinational cell_fall | delay | 9.6 % | 17.8 % | 49 |
| sky130_fd_sc_hd__buf_1 A->X combinational cell_rise | delay | 11.7 % | 17.6 % | 49 |
| sky130_fd_sc_hd__buf_1 A->X combinational fall_transition | transition | 1.6 % | 11.3 % | 49 |
| sky130_fd_sc_hd__buf_1 A->X combinational rise_transition | transition | 15.9 % | 19.5 % | 49 |
| sky130_fd_sc_hd__dfrtp_1 CLK capacitance | capacitance | 0.8 % | 0.8 % | 1 |
| sky130_fd_sc_hd__dfrtp_1 CLK fall_capacitance | capacitance | 1.3 % | 1.3 % | 1 |
| sky130_fd_sc_hd__dfrtp_1 CLK rise_capacitance | capacitance | 0.4 % | 0.4 % | 1 |
| sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width fall_constraint | pulse width | 0.0 % | 5.4 % | 3 |
| sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width rise_constraint | pulse width | 0.0 % | 2.0 % | 3 |
| sky130_fd_sc_hd__dfrtp_1 D capacitance | capacitance | 0.9 % | 0.9 % | 1 |
| sky130_fd_sc_hd__dfrtp_1 D fall_capacitance | capacitance | 4.7 % | 4.7 % | 1 |
| sky130_fd_sc_hd__dfrtp_1 D rise_capacitance | capacitance | 2.8 % | 2.8 % | 1 |
| sky130_fd_sc_hd__dfrtp_1 CLK->D hold_rising fall_constraint | hold | 6.1 % | 42.4 % | 9 |
| sky130_fd_sc_hd__dfrtp_1 CLK->D hold_rising rise_constraint | hold | 18.9 % | 106.2 % | 9 |
| sky130_fd_sc_hd__dfrtp_1 CLK->D setup_rising fall_constraint | setup | 10.5 % | 307.0 % | 9 |
| sky130_fd_sc_hd__dfrtp_1 CLK->D setup_rising rise_constraint | setup | 33.8 % | 113.3 % | 9 |
| sky130_fd_sc_hd__dfrtp_1 CLK->Q rising_edge cell_fall | delay | 3.9 % | 8.0 % | 49 |
| sky130_fd_sc_hd__dfrtp_1 CLK->Q rising_edge cell_rise | delay | 7.5 % | 20.4 % | 49 |
| sky130_fd_sc_hd__dfrtp_1 CLK->Q rising_edge fall_transition | transition | 6.0 % | 8.4 % | 49 |
| sky130_fd_sc_hd__dfrtp_1 CLK->Q rising_edge rise_transition | transition | 21.6 % | 24.1 % | 49 |
| sky130_fd_sc_hd__dfrtp_1 RESET_B->Q clear cell_fall | clear | 0.5 % | 6.7 % | 49 |
| sky130_fd_sc_hd__dfrtp_1 RESET_B->Q clear fall_transition | clear | 3.9 % | 8.3 % | 49 |
| sky130_fd_sc_hd__dfrtp_1 RESET_B capacitance | capacitance | 3.9 % | 3.9 % | 1 |
| sky130_fd_sc_hd__dfrtp_1 RESET_B fall_capacitance | capacitance | 5.0 % | 5.0 % | 1 |
| sky130_fd_sc_hd__dfrtp_1 RESET_B rise_capacitance | capacitance | 2.8 % | 2.8 % | 1 |
| sky130_fd_sc_hd__dfrtp_1 CLK->RESET_B recovery_rising rise_constraint | recovery | 14.7 % | 323.0 % | 9 |
| sky130_fd_sc_hd__dfrtp_1 CLK->RESET_B removal_rising rise_constraint | removal | 4.1 % | 10.0 % | 9 |
| sky130_fd_sc_hd__dfrtp_1 RESET_B->RESET_B min_pulse_width when !CLK fall_constraint | pulse width | 0.0 % | 1.0 % | 3 |
| sky130_fd_sc_hd__inv_1 A capacitance | capacitance | 2.4 % | 2.4 % | 1 |
| sky130_fd_sc_hd__inv_1 A fall_capacitance | capacitance | 4.6 % | 4.6 % | 1 |
| sky130_fd_sc_hd__inv_1 A rise_capacitance | capacitance | 0.4 % | 0.4 % | 1 |
| sky130_fd_sc_hd__inv_1 A->Y combinational cell_fall | delay | 3.9 % | 170.5 % | 49 |
| sky130_fd_sc_hd__inv_1 A->Y combinational cell_rise | delay | 25.7 % | 60.1 % | 49 |
| sky130_fd_sc_hd__inv_1 A->Y combinational fall_transition | transition | 3.3 % | 5.8 % | 49 |
| sky130_fd_sc_hd__inv_1 A->Y combinational rise_transition | transition | 29.6 % | 39.1 % | 49 |
| sky130_fd_sc_hd__nand2_1 A capacitance | capacitance | 2.8 % | 2.8 % | 1 |
| sky130_fd_sc_hd__nand2_1 A fall_capacitance | capacitance | 3.1 % | 3.1 % | 1 |
| sky130_fd_sc_hd__nand2_1 A rise_capacitance | capacitance | 2.5 % | 2.5 % | 1 |
| sky130_fd_sc_hd__nand2_1 B capacitance | capacitance | 1.1 % | 1.1 % | 1 |
| sky130_fd_sc_hd__nand2_1 B fall_capacitance | capacitance | 0.7 % | 0.7 % | 1 |
| sky130_fd_sc_hd__nand2_1 B rise_capacitance | capacitance | 1.5 % | 1.5 % | 1 |
| sky130_fd_sc_hd__nand2_1 A->Y combinational when B cell_fall | delay | 5.8 % | 43.4 % | 49 |
| sky130_fd_sc_hd__nand2_1 A->Y combinational when B cell_rise | delay | 18.0 % | 32.7 % | 49 |
| sky130_fd_sc_hd__nand2_1 A->Y combinational when B fall_transition | transition | 7.0 % | 20.2 % | 49 |
| sky130_fd_sc_hd__nand2_1 A->Y combinational when B rise_transition | transition | 19.4 % | 34.8 % | 49 |
| sky130_fd_sc_hd__nand2_1 B->Y combinational when A cell_fall | delay | 3.5 % | 30.2 % | 49 |
| sky130_fd_sc_hd__nand2_1 B->Y combinational when A cell_rise | delay | 17.6 % | 27.7 % | 49 |
| sky130_fd_sc_hd__nand2_1 B->Y combinational when A fall_transition | transition | 6.6 % | 20.2 % | 49 |
| sky130_fd_sc_hd__nand2_1 B->Y combinational when A rise_transition | transition | 20.7 % | 30.9 % | 49 |

Histograms: [kit_error_capacitance](tt_025C_1v80/kit_error_capacitance.png), [kit_error_clear](tt_025C_1v80/kit_error_clear.png), [kit_error_delay](tt_025C_1v80/kit_error_delay.png), [kit_error_hold](tt_025C_1v80/kit_error_hold.png), [kit_error_pulse_width](tt_025C_1v80/kit_error_pulse_width.png), [kit_error_removal](tt_025C_1v80/kit_error_removal.png), [kit_error_transition](tt_025C_1v80/kit_error_transition.png)

Direction (run tt_025C_1v80-20261217T0924Z): where the output rises (cell_rise, rise_transition; 490 points) our values are above the kit's by a median of 17.2 %; where it falls (490 points), by 3.9 %.  The pull-up side is the slower one in these simulations of the extracted netlists.

Constraints against the kit, every measured table (from `libs/ungated/heldreset_tables__tt_025C_1v80.lib`): [constraints_vs_kit](tt_025C_1v80/constraints_vs_kit.png)

## Left out of the library (unmet)

- sky130_fd_sc_hd__dfrtp_1 CLK->D setup_rising fall_constraint: class setup misses the kit gate: median 20.4 % > 10 % over 18 points (this table: median 10.5 %, max 307.0 %)
- sky130_fd_sc_hd__dfrtp_1 CLK->D setup_rising rise_constraint: class setup misses the kit gate: median 20.4 % > 10 % over 18 points (this table: median 33.8 %, max 113.3 %)
- sky130_fd_sc_hd__dfrtp_1 CLK->RESET_B recovery_rising rise_constraint: class recovery misses the kit gate: median 14.7 % > 10 % over 9 points (this table: median 14.7 %, max 323.0 %)

## Not run in this report

- Sign-off checks (OpenSTA, Yosys, playback, timed path, planted faults) run in the test suite, not in this job; see UNMET.md for what is not built.
