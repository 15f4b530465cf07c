# heldreset-tables run tt_025C_1v80-20261218T074743Z-91ad95af

Spec `spec/tt.toml`, corner tt_025C_1v80, kit sky130A/sky130_fd_sc_hd. Library written: `libs/heldreset_tables__tt_025C_1v80.lib`.

**The library to time designs with** holds whole cells only, each with every timing arc and limit of the kit's cell: sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__inv_1. A cell with any table that misses the kit gate, or not measured in full, is left out whole (a missing arc would tell a timer "no check" or "no delay"); every measured table of every cell is in `libs/ungated/heldreset_tables__tt_025C_1v80.lib` (not for timing designs).

- left out whole: sky130_fd_sc_hd__dfbbp_1: 2 of its tables or capacitances miss (recovery); a cell is written whole or not at all
- left out whole: sky130_fd_sc_hd__dfrtn_1: 4 of its tables or capacitances miss (hold, setup); a cell is written whole or not at all
- left out whole: sky130_fd_sc_hd__dfrtp_1: 1 of its tables or capacitances miss (recovery); a cell is written whole or not at all
- left out whole: sky130_fd_sc_hd__dfstp_4: 5 of its tables or capacitances miss (preset, pulse width); a cell is written whole or not at all
- left out whole: sky130_fd_sc_hd__nand2_1: 8 of its tables or capacitances miss (delay, transition); a cell is written whole or not at all

## What was run

- Wall time 2937.2 s on 8 cores (4 ngspice workers, one thread each).
- 8390 ngspice transients in 23 ngspice processes (models loaded once per process); 927 transients came from the cache; 0 transient(s) failed after their retries (0 retries made in all).
- Cells: sky130_fd_sc_hd__dfrtp_1, sky130_fd_sc_hd__dfrtn_1, sky130_fd_sc_hd__dfstp_4, sky130_fd_sc_hd__dfbbp_1, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1; each extracted from the kit's layout with Magic (parasitic capacitance, cthresh 0, stress parameters sa, sb, sd from each device's diffusion geometry) and LVS-clean in Netgen against the kit's netlist (no mismatch, no property error) before characterisation.
- Grids: each table uses the index values of the kit table of the same cell, pin and arc (templates del_1_7_7, vio_3_3_1, constraint_3_0_1).
- Constraint search: the interpolating search (search.py), to 0.2 ps, at most 24 steps a point (see below).
- Values are written in the kit header's units (time_unit, capacitive_load_unit); below, times in ps and ns and capacitances in pF and fF.

## Cost (run tt_025C_1v80-20261218T074743Z-91ad95af)

- Wall time 2937.2 s on 8 cores, 4 ngspice workers, backend local.
- ngspice time in 23 kept ngspice sessions (each loads the models once and runs its transients one after another), in CPU seconds of the ngspice processes: 205 s loading models, 10381 s running transients; the models' share is 1.9 %, which meets the target of at most 5 %.
- Measured as: each process's user and system CPU time (/proc) when `source deck` had ended (load) and after its last run; a run whose waveforms came from the cache costs nothing here.  Wall-clock sums beside it: 3391 s from starting each process to its load marker, 10623 s from sending each run to its end marker (a load that shares the cores with running transients takes longer by the clock than by CPU time).

## Criteria, and why

- Setup: 10.0 % clock-to-Q pushout against the clock-to-Q with the setup edge far away (1 ns and the ramps from the clock edge: the passing end of the point's wide bracket, the same run for both searches).
- Hold: 10.0 % clock-to-Q pushout against the clock-to-Q with the hold edge far away (1 ns and the ramps from the clock edge: the passing end of the point's wide bracket, the same run for both searches).
- Recovery: 10.0 % clock-to-Q pushout against the clock-to-Q with the recovery edge far away (1 ns and the ramps from the clock edge: the passing end of the point's wide bracket, the same run for both searches).
  Reason (from the spec): A data or reset edge meets the constraint when the flop still delivers Q in time for the next stage, which budgets a clock-to-Q near its settled value. As the edge nears the clock, clock-to-Q first grows slowly and then steeply (towards metastability); a 10 % growth lies before that knee, so the constraint is on the flat side where a small change of the edge time changes the delay little. 10 % is also the degradation the reference library declares as the criterion of its own constraint arcs (violation_delay_degrade_pct : 10), so both tables describe the same event.
- Removal: glitch: the clock edge may move Q at most 10.0 % of VDD off the rail the clear or preset holds it at (ground, or VDD for a preset), over the whole run.
  Reason (from the spec): Removal is passed when the clock edge cannot move Q: Q may rise at most 10 % of VDD (0.18 V at 1.8 V) off ground. That is far below the switching threshold (about VDD / 2) of any gate Q drives, so no fanout sees a transition; a pass-fail judgement (Q ends at ground) would accept a full pulse on Q that a fanout flop could capture. The same bound judges a non_seq arc whose passing state is the one Q already holds with clear and preset both asserted, for the same reason.
- Non-sequential setup and hold (non_seq_setup_rising, non_seq_hold_rising) between the clear and the preset of a flop that has both: both asserted from time 0 (the flop then holds clear_preset_var1), the clock at its inactive level and D low; the constrained pin is released tau before (setup) or after (hold) the related pin's release.  Setup passes when the flop ends in the state the related pin alone leaves (the later release wins), hold when it ends in the constrained pin's state; the value is the smallest passing tau.  So non_seq_setup of RESET_B against SET_B and non_seq_hold of SET_B against RESET_B are one event (RESET_B released before SET_B, the flop ends set) with the axes swapped; each table comes from its own searches, and the report compares them below.  Criterion glitch: where that state is the one Q held with both asserted, Q may move at most 10.0 % of VDD off its rail over the whole run (the reason given for removal); where Q must move, it must end within 10 % of VDD of its new rail.
- Constraint runs load Q with 0.0005 pF. Reason (from the spec): The smallest load of the flop's output index. A constraint is a property of the flop's internal race, and Liberty's constraint tables have no load axis. The pushout criterion allows a fraction of clock-to-Q; a larger load adds to clock-to-Q a term that the internal race does not change, so the same fraction would allow a larger internal slip and the constraint would loosen as the load grows. At the smallest load the allowance is smallest, so the constraint holds for every load of the table.
- Minimum pulse width: pass-fail (Q ends at the intended rail). The search brackets from slew / 0.6, the narrowest pulse that reaches both rails; where that pulse already passes, it is the value written (rail-limited points, listed below and not judged against the kit). A clock pulse must be wide enough whatever D is: each point is searched loading a 0 and loading a 1, and the larger width is written. An asynchronous pulse is given with the clock at its inactive level (low for a rising-edge clock, high for CLK_N) and every other asynchronous pin released, and the arc says so with `when` (dfrtp_1 `"!CLK"`, dfrtn_1 `"CLK_N"`, dfbbp_1 `"!CLK&SET_B"` and `"!CLK&RESET_B"`).
- Experiments follow from each cell's function in the kit Liberty (its ff group and pins: the clock's active edge, the pins that clear and preset it and their levels, the output that follows IQ and the one that follows IQ_N), one procedure per timing type (src/heldreset_tables/flop.py). Constraint runs judge Q (the output that follows IQ); delay runs sweep the measured output's load and load the other output, if any, with the constraint-run load.
- `violation_delay_degrade_pct` is written only on the arcs judged by pushout, equal to the fraction used.
- Settle times are measured: each run checks that the output stayed within 1 % of VDD of its rail for 100 ps before each measured edge and at the end (constraint searches: at the passing end of the bracket); a run that did not settle is made again with its settle time doubled, at most three times, and then its point fails.

## Constraint search (run tt_025C_1v80-20261218T074743Z-91ad95af)

Method `itp`: brackets from the neighbouring points, half width 10 ps, widened by 4 at most 3 times; 333 constraint points; transients per point are the distinct decks each point's search needed, its clock-to-Q reference run included.

Transients per constraint point: 8.59 on average (misses the target of at most 6); plain bisection on the same points: 14.86.

| arc | transients a point | bisection | largest difference |
|---|---|---|---|
| min_pulse_width | 5.29 | 6.67 | 0.142 ps |
| setup | 8.81 | 16.78 | 0.149 ps |
| hold | 8.86 | 16.78 | 0.156 ps |
| recovery | 7.64 | 16.78 | 0.137 ps |
| removal | 10.51 | 16.78 | 0.161 ps |
| non_seq_setup | 12.22 | 16.78 | 0.128 ps |
| non_seq_hold | 12.22 | 16.78 | 0.128 ps |

Both searches on every point (run tt_025C_1v80-20261218T074743Z-91ad95af): the largest |difference| is 0.161 ps over 333 points searched by both; the resolution is 0.2 ps, which it does not exceed.

| point | ours (ps) | transients | bisection (ps) | transients | difference (ps) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [0] (0.01 ns) capture 0 | 117.135 | 14 | 117.131 | 16 | 0.005 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [0] (0.01 ns) capture 1 | 157.292 | 14 | 157.292 | 16 | -0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [0] (0.01 ns) capture 0 | 215.573 | 13 | 215.519 | 16 | 0.054 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [0] (0.01 ns) capture 1 | 162.366 | 12 | 162.419 | 16 | -0.052 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [1] (0.5 ns) capture 0 (rail-limited) | 833.333 | 1 | 833.333 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [1] (0.5 ns) capture 1 (rail-limited) | 833.333 | 1 | 833.333 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [1] (0.5 ns) capture 0 (rail-limited) | 833.333 | 1 | 833.333 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [1] (0.5 ns) capture 1 (rail-limited) | 833.333 | 1 | 833.333 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [2] (1.5 ns) capture 0 (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [2] (1.5 ns) capture 1 (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [2] (1.5 ns) capture 0 (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [2] (1.5 ns) capture 1 (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [0,0] (0.01 ns, 0.01 ns) | 68.729 | 10 | 68.723 | 16 | 0.006 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [0,0] (0.01 ns, 0.01 ns) | 111.590 | 8 | 111.659 | 16 | -0.070 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [0,1] (0.01 ns, 0.5 ns) | 184.225 | 9 | 184.213 | 16 | 0.012 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [0,1] (0.01 ns, 0.5 ns) | 328.590 | 19 | 328.592 | 16 | -0.002 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [0,2] (0.01 ns, 1.5 ns) | 264.738 | 9 | 264.648 | 17 | 0.090 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [0,2] (0.01 ns, 1.5 ns) | 645.357 | 9 | 645.356 | 17 | 0.001 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [1,0] (0.5 ns, 0.01 ns) | -11.081 | 7 | -10.959 | 16 | -0.122 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [1,0] (0.5 ns, 0.01 ns) | 1.311 | 10 | 1.218 | 16 | 0.093 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [1,1] (0.5 ns, 0.5 ns) | 93.202 | 7 | 93.194 | 17 | 0.008 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [1,1] (0.5 ns, 0.5 ns) | 211.302 | 6 | 211.351 | 17 | -0.049 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [1,2] (0.5 ns, 1.5 ns) | 159.257 | 7 | 159.180 | 17 | 0.077 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [1,2] (0.5 ns, 1.5 ns) | 521.046 | 6 | 520.996 | 17 | 0.050 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [2,0] (1.5 ns, 0.01 ns) | -40.477 | 9 | -40.524 | 17 | 0.047 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [2,0] (1.5 ns, 0.01 ns) | -82.851 | 10 | -82.840 | 17 | -0.010 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [2,1] (1.5 ns, 0.5 ns) | 58.801 | 6 | 58.757 | 17 | 0.044 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [2,1] (1.5 ns, 0.5 ns) | 123.530 | 7 | 123.535 | 17 | -0.006 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [2,2] (1.5 ns, 1.5 ns) | 119.444 | 6 | 119.405 | 18 | 0.039 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [2,2] (1.5 ns, 1.5 ns) | 427.488 | 6 | 427.441 | 18 | 0.047 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [0,0] (0.01 ns, 0.01 ns) | -34.683 | 15 | -34.777 | 16 | 0.093 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [0,0] (0.01 ns, 0.01 ns) | -27.840 | 7 | -27.950 | 16 | 0.110 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [0,1] (0.01 ns, 0.5 ns) | -136.508 | 11 | -136.551 | 16 | 0.043 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [0,1] (0.01 ns, 0.5 ns) | -221.850 | 11 | -221.786 | 16 | -0.063 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [0,2] (0.01 ns, 1.5 ns) | -188.821 | 10 | -188.838 | 17 | 0.017 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [0,2] (0.01 ns, 1.5 ns) | -456.140 | 8 | -456.243 | 17 | 0.103 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [1,0] (0.5 ns, 0.01 ns) | 32.884 | 12 | 32.877 | 16 | 0.008 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [1,0] (0.5 ns, 0.01 ns) | 80.979 | 9 | 80.887 | 16 | 0.092 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [1,1] (0.5 ns, 0.5 ns) | -63.305 | 7 | -63.461 | 17 | 0.156 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [1,1] (0.5 ns, 0.5 ns) | -115.803 | 6 | -115.832 | 17 | 0.029 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [1,2] (0.5 ns, 1.5 ns) | -113.293 | 7 | -113.281 | 17 | -0.012 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [1,2] (0.5 ns, 1.5 ns) | -376.068 | 7 | -375.977 | 17 | -0.091 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [2,0] (1.5 ns, 0.01 ns) | 58.746 | 11 | 58.719 | 17 | 0.027 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [2,0] (1.5 ns, 0.01 ns) | 158.159 | 17 | 158.238 | 17 | -0.079 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [2,1] (1.5 ns, 0.5 ns) | -35.513 | 7 | -35.482 | 17 | -0.031 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [2,1] (1.5 ns, 0.5 ns) | -35.590 | 6 | -35.645 | 17 | 0.055 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [2,2] (1.5 ns, 1.5 ns) | -85.500 | 5 | -85.565 | 18 | 0.065 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [2,2] (1.5 ns, 1.5 ns) | -298.690 | 6 | -298.767 | 18 | 0.078 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [0,0] (0.01 ns, 0.01 ns) | -203.839 | 9 | -203.948 | 16 | 0.109 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [0,1] (0.01 ns, 0.5 ns) | -68.537 | 7 | -68.536 | 16 | -0.000 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [0,2] (0.01 ns, 1.5 ns) | 253.606 | 7 | 253.621 | 17 | -0.015 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [1,0] (0.5 ns, 0.01 ns) | -354.918 | 7 | -355.032 | 16 | 0.115 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [1,1] (0.5 ns, 0.5 ns) | -236.534 | 6 | -236.577 | 17 | 0.043 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [1,2] (0.5 ns, 1.5 ns) | 31.461 | 7 | 31.576 | 17 | -0.114 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [2,0] (1.5 ns, 0.01 ns) | -480.562 | 9 | -480.640 | 17 | 0.079 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [2,1] (1.5 ns, 0.5 ns) | -372.466 | 6 | -372.396 | 17 | -0.070 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [2,2] (1.5 ns, 1.5 ns) | -136.470 | 6 | -136.516 | 18 | 0.045 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [0,0] (0.01 ns, 0.01 ns) | 282.512 | 16 | 282.535 | 16 | -0.022 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [0,1] (0.01 ns, 0.5 ns) | 421.386 | 14 | 421.481 | 16 | -0.095 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [0,2] (0.01 ns, 1.5 ns) | 686.826 | 12 | 686.708 | 17 | 0.119 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [1,0] (0.5 ns, 0.01 ns) | 416.887 | 13 | 416.785 | 16 | 0.103 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [1,1] (0.5 ns, 0.5 ns) | 553.627 | 6 | 553.516 | 17 | 0.111 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [1,2] (0.5 ns, 1.5 ns) | 812.685 | 7 | 812.750 | 17 | -0.065 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [2,0] (1.5 ns, 0.01 ns) | 534.802 | 14 | 534.810 | 17 | -0.009 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [2,1] (1.5 ns, 0.5 ns) | 666.355 | 8 | 666.341 | 17 | 0.013 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [2,2] (1.5 ns, 1.5 ns) | 918.582 | 7 | 918.439 | 18 | 0.143 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width RESET_B fall_constraint [0] (0.01 ns) | 177.448 | 14 | 177.433 | 16 | 0.015 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width RESET_B fall_constraint [1] (0.5 ns) (rail-limited) | 833.333 | 1 | 833.333 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width RESET_B fall_constraint [2] (1.5 ns) (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtn_1 min_pulse_width CLK_N rise_constraint [0] (0.01 ns) capture 0 | 191.979 | 14 | 191.960 | 16 | 0.020 |
| sky130_fd_sc_hd__dfrtn_1 min_pulse_width CLK_N rise_constraint [0] (0.01 ns) capture 1 | 120.417 | 14 | 120.426 | 16 | -0.010 |
| sky130_fd_sc_hd__dfrtn_1 min_pulse_width CLK_N fall_constraint [0] (0.01 ns) capture 0 | 158.596 | 13 | 158.634 | 16 | -0.038 |
| sky130_fd_sc_hd__dfrtn_1 min_pulse_width CLK_N fall_constraint [0] (0.01 ns) capture 1 | 195.417 | 13 | 195.378 | 16 | 0.039 |
| sky130_fd_sc_hd__dfrtn_1 min_pulse_width CLK_N rise_constraint [1] (0.5 ns) capture 0 (rail-limited) | 833.333 | 1 | 833.333 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtn_1 min_pulse_width CLK_N rise_constraint [1] (0.5 ns) capture 1 (rail-limited) | 833.333 | 1 | 833.333 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtn_1 min_pulse_width CLK_N fall_constraint [1] (0.5 ns) capture 0 (rail-limited) | 833.333 | 1 | 833.333 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtn_1 min_pulse_width CLK_N fall_constraint [1] (0.5 ns) capture 1 (rail-limited) | 833.333 | 1 | 833.333 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtn_1 min_pulse_width CLK_N rise_constraint [2] (1.5 ns) capture 0 (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtn_1 min_pulse_width CLK_N rise_constraint [2] (1.5 ns) capture 1 (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtn_1 min_pulse_width CLK_N fall_constraint [2] (1.5 ns) capture 0 (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtn_1 min_pulse_width CLK_N fall_constraint [2] (1.5 ns) capture 1 (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtn_1 setup rise_constraint [0,0] (0.01 ns, 0.01 ns) | -48.165 | 13 | -48.182 | 16 | 0.017 |
| sky130_fd_sc_hd__dfrtn_1 setup fall_constraint [0,0] (0.01 ns, 0.01 ns) | 160.798 | 10 | 160.676 | 16 | 0.123 |
| sky130_fd_sc_hd__dfrtn_1 setup rise_constraint [0,1] (0.01 ns, 0.5 ns) | 70.736 | 9 | 70.798 | 16 | -0.062 |
| sky130_fd_sc_hd__dfrtn_1 setup fall_constraint [0,1] (0.01 ns, 0.5 ns) | 377.357 | 12 | 377.298 | 16 | 0.059 |
| sky130_fd_sc_hd__dfrtn_1 setup rise_constraint [0,2] (0.01 ns, 1.5 ns) | 158.931 | 9 | 158.927 | 17 | 0.004 |
| sky130_fd_sc_hd__dfrtn_1 setup fall_constraint [0,2] (0.01 ns, 1.5 ns) | 688.640 | 8 | 688.499 | 17 | 0.141 |
| sky130_fd_sc_hd__dfrtn_1 setup rise_constraint [1,0] (0.5 ns, 0.01 ns) | -251.954 | 13 | -252.054 | 16 | 0.100 |
| sky130_fd_sc_hd__dfrtn_1 setup fall_constraint [1,0] (0.5 ns, 0.01 ns) | 10.751 | 7 | 10.785 | 16 | -0.034 |
| sky130_fd_sc_hd__dfrtn_1 setup rise_constraint [1,1] (0.5 ns, 0.5 ns) | -140.914 | 6 | -140.899 | 17 | -0.015 |
| sky130_fd_sc_hd__dfrtn_1 setup fall_constraint [1,1] (0.5 ns, 0.5 ns) | 223.688 | 5 | 223.660 | 17 | 0.028 |
| sky130_fd_sc_hd__dfrtn_1 setup rise_constraint [1,2] (0.5 ns, 1.5 ns) | -58.612 | 6 | -58.594 | 17 | -0.018 |
| sky130_fd_sc_hd__dfrtn_1 setup fall_constraint [1,2] (0.5 ns, 1.5 ns) | 524.152 | 6 | 524.089 | 17 | 0.063 |
| sky130_fd_sc_hd__dfrtn_1 setup rise_constraint [2,0] (1.5 ns, 0.01 ns) | -494.234 | 13 | -494.286 | 17 | 0.052 |
| sky130_fd_sc_hd__dfrtn_1 setup fall_constraint [2,0] (1.5 ns, 0.01 ns) | -169.348 | 8 | -169.403 | 17 | 0.055 |
| sky130_fd_sc_hd__dfrtn_1 setup rise_constraint [2,1] (1.5 ns, 0.5 ns) | -393.886 | 8 | -393.880 | 17 | -0.006 |
| sky130_fd_sc_hd__dfrtn_1 setup fall_constraint [2,1] (1.5 ns, 0.5 ns) | 45.866 | 6 | 45.898 | 17 | -0.033 |
| sky130_fd_sc_hd__dfrtn_1 setup rise_constraint [2,2] (1.5 ns, 1.5 ns) | -324.258 | 7 | -324.296 | 18 | 0.038 |
| sky130_fd_sc_hd__dfrtn_1 setup fall_constraint [2,2] (1.5 ns, 1.5 ns) | 339.728 | 6 | 339.644 | 18 | 0.084 |
| sky130_fd_sc_hd__dfrtn_1 hold rise_constraint [0,0] (0.01 ns, 0.01 ns) | 88.770 | 15 | 88.702 | 16 | 0.068 |
| sky130_fd_sc_hd__dfrtn_1 hold fall_constraint [0,0] (0.01 ns, 0.01 ns) | -44.175 | 13 | -44.210 | 16 | 0.034 |
| sky130_fd_sc_hd__dfrtn_1 hold rise_constraint [0,1] (0.01 ns, 0.5 ns) | 1.867 | 10 | 1.913 | 16 | -0.046 |
| sky130_fd_sc_hd__dfrtn_1 hold fall_constraint [0,1] (0.01 ns, 0.5 ns) | -246.737 | 12 | -246.661 | 16 | -0.076 |
| sky130_fd_sc_hd__dfrtn_1 hold rise_constraint [0,2] (0.01 ns, 1.5 ns) | -30.875 | 10 | -30.876 | 17 | 0.000 |
| sky130_fd_sc_hd__dfrtn_1 hold fall_constraint [0,2] (0.01 ns, 1.5 ns) | -509.491 | 11 | -509.448 | 17 | -0.042 |
| sky130_fd_sc_hd__dfrtn_1 hold rise_constraint [1,0] (0.5 ns, 0.01 ns) | 284.574 | 13 | 284.583 | 16 | -0.008 |
| sky130_fd_sc_hd__dfrtn_1 hold fall_constraint [1,0] (0.5 ns, 0.01 ns) | 112.268 | 10 | 112.198 | 16 | 0.070 |
| sky130_fd_sc_hd__dfrtn_1 hold rise_constraint [1,1] (0.5 ns, 0.5 ns) | 195.609 | 6 | 195.575 | 17 | 0.034 |
| sky130_fd_sc_hd__dfrtn_1 hold fall_constraint [1,1] (0.5 ns, 0.5 ns) | -96.433 | 6 | -96.473 | 17 | 0.040 |
| sky130_fd_sc_hd__dfrtn_1 hold rise_constraint [1,2] (0.5 ns, 1.5 ns) | 158.271 | 6 | 158.203 | 17 | 0.068 |
| sky130_fd_sc_hd__dfrtn_1 hold fall_constraint [1,2] (0.5 ns, 1.5 ns) | -357.368 | 6 | -357.422 | 17 | 0.053 |
| sky130_fd_sc_hd__dfrtn_1 hold rise_constraint [2,0] (1.5 ns, 0.01 ns) | 524.588 | 9 | 524.610 | 17 | -0.022 |
| sky130_fd_sc_hd__dfrtn_1 hold fall_constraint [2,0] (1.5 ns, 0.01 ns) | 278.058 | 10 | 278.157 | 17 | -0.098 |
| sky130_fd_sc_hd__dfrtn_1 hold rise_constraint [2,1] (1.5 ns, 0.5 ns) | 438.236 | 6 | 438.151 | 17 | 0.085 |
| sky130_fd_sc_hd__dfrtn_1 hold fall_constraint [2,1] (1.5 ns, 0.5 ns) | 67.446 | 6 | 67.383 | 17 | 0.063 |
| sky130_fd_sc_hd__dfrtn_1 hold rise_constraint [2,2] (1.5 ns, 1.5 ns) | 400.021 | 5 | 399.884 | 18 | 0.137 |
| sky130_fd_sc_hd__dfrtn_1 hold fall_constraint [2,2] (1.5 ns, 1.5 ns) | -195.054 | 6 | -195.157 | 18 | 0.104 |
| sky130_fd_sc_hd__dfrtn_1 recovery RESET_B rise_constraint [0,0] (0.01 ns, 0.01 ns) | -295.944 | 10 | -296.043 | 16 | 0.099 |
| sky130_fd_sc_hd__dfrtn_1 recovery RESET_B rise_constraint [0,1] (0.01 ns, 0.5 ns) | -167.815 | 7 | -167.862 | 16 | 0.047 |
| sky130_fd_sc_hd__dfrtn_1 recovery RESET_B rise_constraint [0,2] (0.01 ns, 1.5 ns) | 116.023 | 6 | 116.059 | 17 | -0.036 |
| sky130_fd_sc_hd__dfrtn_1 recovery RESET_B rise_constraint [1,0] (0.5 ns, 0.01 ns) | -524.540 | 11 | -524.634 | 16 | 0.094 |
| sky130_fd_sc_hd__dfrtn_1 recovery RESET_B rise_constraint [1,1] (0.5 ns, 0.5 ns) | -409.741 | 6 | -409.804 | 17 | 0.063 |
| sky130_fd_sc_hd__dfrtn_1 recovery RESET_B rise_constraint [1,2] (0.5 ns, 1.5 ns) | -183.923 | 7 | -183.919 | 17 | -0.004 |
| sky130_fd_sc_hd__dfrtn_1 recovery RESET_B rise_constraint [2,0] (1.5 ns, 0.01 ns) | -816.052 | 10 | -815.999 | 17 | -0.053 |
| sky130_fd_sc_hd__dfrtn_1 recovery RESET_B rise_constraint [2,1] (1.5 ns, 0.5 ns) | -710.566 | 5 | -710.586 | 17 | 0.020 |
| sky130_fd_sc_hd__dfrtn_1 recovery RESET_B rise_constraint [2,2] (1.5 ns, 1.5 ns) | -532.473 | 6 | -532.477 | 18 | 0.005 |
| sky130_fd_sc_hd__dfrtn_1 removal RESET_B rise_constraint [0,0] (0.01 ns, 0.01 ns) | 424.962 | 18 | 424.993 | 16 | -0.031 |
| sky130_fd_sc_hd__dfrtn_1 removal RESET_B rise_constraint [0,1] (0.01 ns, 0.5 ns) | 563.780 | 14 | 563.773 | 16 | 0.008 |
| sky130_fd_sc_hd__dfrtn_1 removal RESET_B rise_constraint [0,2] (0.01 ns, 1.5 ns) | 845.700 | 10 | 845.634 | 17 | 0.066 |
| sky130_fd_sc_hd__dfrtn_1 removal RESET_B rise_constraint [1,0] (0.5 ns, 0.01 ns) | 625.587 | 15 | 625.699 | 16 | -0.112 |
| sky130_fd_sc_hd__dfrtn_1 removal RESET_B rise_constraint [1,1] (0.5 ns, 0.5 ns) | 764.595 | 4 | 764.544 | 17 | 0.051 |
| sky130_fd_sc_hd__dfrtn_1 removal RESET_B rise_constraint [1,2] (0.5 ns, 1.5 ns) | 1045.286 | 7 | 1045.247 | 17 | 0.038 |
| sky130_fd_sc_hd__dfrtn_1 removal RESET_B rise_constraint [2,0] (1.5 ns, 0.01 ns) | 878.826 | 11 | 878.853 | 17 | -0.027 |
| sky130_fd_sc_hd__dfrtn_1 removal RESET_B rise_constraint [2,1] (1.5 ns, 0.5 ns) | 1017.253 | 8 | 1017.253 | 17 | 0.001 |
| sky130_fd_sc_hd__dfrtn_1 removal RESET_B rise_constraint [2,2] (1.5 ns, 1.5 ns) | 1295.055 | 10 | 1295.046 | 18 | 0.009 |
| sky130_fd_sc_hd__dfrtn_1 min_pulse_width RESET_B fall_constraint [0] (0.01 ns) | 177.448 | 14 | 177.433 | 16 | 0.015 |
| sky130_fd_sc_hd__dfrtn_1 min_pulse_width RESET_B fall_constraint [1] (0.5 ns) (rail-limited) | 833.333 | 1 | 833.333 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtn_1 min_pulse_width RESET_B fall_constraint [2] (1.5 ns) (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfstp_4 min_pulse_width CLK rise_constraint [0] (0.01 ns) capture 0 | 131.823 | 14 | 131.779 | 16 | 0.044 |
| sky130_fd_sc_hd__dfstp_4 min_pulse_width CLK rise_constraint [0] (0.01 ns) capture 1 | 310.417 | 17 | 310.490 | 16 | -0.073 |
| sky130_fd_sc_hd__dfstp_4 min_pulse_width CLK fall_constraint [0] (0.01 ns) capture 0 | 195.885 | 13 | 195.866 | 16 | 0.020 |
| sky130_fd_sc_hd__dfstp_4 min_pulse_width CLK fall_constraint [0] (0.01 ns) capture 1 | 168.549 | 13 | 168.522 | 16 | 0.027 |
| sky130_fd_sc_hd__dfstp_4 min_pulse_width CLK rise_constraint [1] (0.5 ns) capture 0 (rail-limited) | 833.333 | 1 | 833.333 | 2 | 0.000 |
| sky130_fd_sc_hd__dfstp_4 min_pulse_width CLK rise_constraint [1] (0.5 ns) capture 1 (rail-limited) | 833.333 | 1 | 833.333 | 2 | 0.000 |
| sky130_fd_sc_hd__dfstp_4 min_pulse_width CLK fall_constraint [1] (0.5 ns) capture 0 (rail-limited) | 833.333 | 1 | 833.333 | 2 | 0.000 |
| sky130_fd_sc_hd__dfstp_4 min_pulse_width CLK fall_constraint [1] (0.5 ns) capture 1 (rail-limited) | 833.333 | 1 | 833.333 | 2 | 0.000 |
| sky130_fd_sc_hd__dfstp_4 min_pulse_width CLK rise_constraint [2] (1.5 ns) capture 0 (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfstp_4 min_pulse_width CLK rise_constraint [2] (1.5 ns) capture 1 (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfstp_4 min_pulse_width CLK fall_constraint [2] (1.5 ns) capture 0 (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfstp_4 min_pulse_width CLK fall_constraint [2] (1.5 ns) capture 1 (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfstp_4 setup rise_constraint [0,0] (0.01 ns, 0.01 ns) | 49.382 | 13 | 49.365 | 16 | 0.018 |
| sky130_fd_sc_hd__dfstp_4 setup fall_constraint [0,0] (0.01 ns, 0.01 ns) | 57.396 | 8 | 57.307 | 16 | 0.089 |
| sky130_fd_sc_hd__dfstp_4 setup rise_constraint [0,1] (0.01 ns, 0.5 ns) | 152.491 | 11 | 152.380 | 16 | 0.111 |
| sky130_fd_sc_hd__dfstp_4 setup fall_constraint [0,1] (0.01 ns, 0.5 ns) | 239.685 | 16 | 239.703 | 16 | -0.018 |
| sky130_fd_sc_hd__dfstp_4 setup rise_constraint [0,2] (0.01 ns, 1.5 ns) | 227.589 | 13 | 227.570 | 17 | 0.019 |
| sky130_fd_sc_hd__dfstp_4 setup fall_constraint [0,2] (0.01 ns, 1.5 ns) | 463.261 | 11 | 463.273 | 17 | -0.012 |
| sky130_fd_sc_hd__dfstp_4 setup rise_constraint [1,0] (0.5 ns, 0.01 ns) | -17.400 | 13 | -17.395 | 16 | -0.005 |
| sky130_fd_sc_hd__dfstp_4 setup fall_constraint [1,0] (0.5 ns, 0.01 ns) | -47.508 | 11 | -47.488 | 16 | -0.020 |
| sky130_fd_sc_hd__dfstp_4 setup rise_constraint [1,1] (0.5 ns, 0.5 ns) | 77.589 | 7 | 77.529 | 17 | 0.060 |
| sky130_fd_sc_hd__dfstp_4 setup fall_constraint [1,1] (0.5 ns, 0.5 ns) | 124.971 | 4 | 124.971 | 17 | 0.000 |
| sky130_fd_sc_hd__dfstp_4 setup rise_constraint [1,2] (0.5 ns, 1.5 ns) | 140.167 | 8 | 140.299 | 17 | -0.132 |
| sky130_fd_sc_hd__dfstp_4 setup fall_constraint [1,2] (0.5 ns, 1.5 ns) | 342.134 | 6 | 342.122 | 17 | 0.012 |
| sky130_fd_sc_hd__dfstp_4 setup rise_constraint [2,0] (1.5 ns, 0.01 ns) | -43.567 | 12 | -43.557 | 17 | -0.010 |
| sky130_fd_sc_hd__dfstp_4 setup fall_constraint [2,0] (1.5 ns, 0.01 ns) | -126.435 | 11 | -126.535 | 17 | 0.100 |
| sky130_fd_sc_hd__dfstp_4 setup rise_constraint [2,1] (1.5 ns, 0.5 ns) | 48.422 | 12 | 48.340 | 17 | 0.082 |
| sky130_fd_sc_hd__dfstp_4 setup fall_constraint [2,1] (1.5 ns, 0.5 ns) | 39.490 | 6 | 39.551 | 17 | -0.061 |
| sky130_fd_sc_hd__dfstp_4 setup rise_constraint [2,2] (1.5 ns, 1.5 ns) | 107.801 | 9 | 107.870 | 18 | -0.069 |
| sky130_fd_sc_hd__dfstp_4 setup fall_constraint [2,2] (1.5 ns, 1.5 ns) | 251.782 | 6 | 251.741 | 18 | 0.041 |
| sky130_fd_sc_hd__dfstp_4 hold rise_constraint [0,0] (0.01 ns, 0.01 ns) | -34.522 | 12 | -34.529 | 16 | 0.007 |
| sky130_fd_sc_hd__dfstp_4 hold fall_constraint [0,0] (0.01 ns, 0.01 ns) | -5.138 | 8 | -5.237 | 16 | 0.099 |
| sky130_fd_sc_hd__dfstp_4 hold rise_constraint [0,1] (0.01 ns, 0.5 ns) | -130.297 | 10 | -130.289 | 16 | -0.008 |
| sky130_fd_sc_hd__dfstp_4 hold fall_constraint [0,1] (0.01 ns, 0.5 ns) | -160.385 | 8 | -160.382 | 16 | -0.003 |
| sky130_fd_sc_hd__dfstp_4 hold rise_constraint [0,2] (0.01 ns, 1.5 ns) | -188.704 | 9 | -188.700 | 17 | -0.004 |
| sky130_fd_sc_hd__dfstp_4 hold fall_constraint [0,2] (0.01 ns, 1.5 ns) | -333.984 | 8 | -333.981 | 17 | -0.004 |
| sky130_fd_sc_hd__dfstp_4 hold rise_constraint [1,0] (0.5 ns, 0.01 ns) | 26.566 | 10 | 26.614 | 16 | -0.049 |
| sky130_fd_sc_hd__dfstp_4 hold fall_constraint [1,0] (0.5 ns, 0.01 ns) | 103.549 | 9 | 103.500 | 16 | 0.048 |
| sky130_fd_sc_hd__dfstp_4 hold rise_constraint [1,1] (0.5 ns, 0.5 ns) | -65.143 | 7 | -65.140 | 17 | -0.003 |
| sky130_fd_sc_hd__dfstp_4 hold fall_constraint [1,1] (0.5 ns, 0.5 ns) | -52.962 | 6 | -52.942 | 17 | -0.019 |
| sky130_fd_sc_hd__dfstp_4 hold rise_constraint [1,2] (0.5 ns, 1.5 ns) | -120.989 | 6 | -120.931 | 17 | -0.058 |
| sky130_fd_sc_hd__dfstp_4 hold fall_constraint [1,2] (0.5 ns, 1.5 ns) | -238.491 | 6 | -238.607 | 17 | 0.116 |
| sky130_fd_sc_hd__dfstp_4 hold rise_constraint [2,0] (1.5 ns, 0.01 ns) | 46.832 | 10 | 46.727 | 17 | 0.105 |
| sky130_fd_sc_hd__dfstp_4 hold fall_constraint [2,0] (1.5 ns, 0.01 ns) | 174.017 | 11 | 173.951 | 17 | 0.065 |
| sky130_fd_sc_hd__dfstp_4 hold rise_constraint [2,1] (1.5 ns, 0.5 ns) | -43.443 | 7 | -43.457 | 17 | 0.014 |
| sky130_fd_sc_hd__dfstp_4 hold fall_constraint [2,1] (1.5 ns, 0.5 ns) | 21.239 | 6 | 21.159 | 17 | 0.080 |
| sky130_fd_sc_hd__dfstp_4 hold rise_constraint [2,2] (1.5 ns, 1.5 ns) | -99.349 | 7 | -99.344 | 18 | -0.005 |
| sky130_fd_sc_hd__dfstp_4 hold fall_constraint [2,2] (1.5 ns, 1.5 ns) | -167.135 | 5 | -167.172 | 18 | 0.037 |
| sky130_fd_sc_hd__dfstp_4 recovery SET_B rise_constraint [0,0] (0.01 ns, 0.01 ns) | -135.969 | 13 | -136.056 | 16 | 0.087 |
| sky130_fd_sc_hd__dfstp_4 recovery SET_B rise_constraint [0,1] (0.01 ns, 0.5 ns) | -89.529 | 10 | -89.584 | 16 | 0.055 |
| sky130_fd_sc_hd__dfstp_4 recovery SET_B rise_constraint [0,2] (0.01 ns, 1.5 ns) | -107.372 | 9 | -107.376 | 17 | 0.003 |
| sky130_fd_sc_hd__dfstp_4 recovery SET_B rise_constraint [1,0] (0.5 ns, 0.01 ns) | -273.228 | 10 | -273.102 | 16 | -0.126 |
| sky130_fd_sc_hd__dfstp_4 recovery SET_B rise_constraint [1,1] (0.5 ns, 0.5 ns) | -224.898 | 6 | -224.939 | 17 | 0.041 |
| sky130_fd_sc_hd__dfstp_4 recovery SET_B rise_constraint [1,2] (0.5 ns, 1.5 ns) | -242.799 | 6 | -242.839 | 17 | 0.040 |
| sky130_fd_sc_hd__dfstp_4 recovery SET_B rise_constraint [2,0] (1.5 ns, 0.01 ns) | -381.123 | 12 | -381.121 | 17 | -0.001 |
| sky130_fd_sc_hd__dfstp_4 recovery SET_B rise_constraint [2,1] (1.5 ns, 0.5 ns) | -331.834 | 6 | -331.868 | 17 | 0.034 |
| sky130_fd_sc_hd__dfstp_4 recovery SET_B rise_constraint [2,2] (1.5 ns, 1.5 ns) | -346.785 | 6 | -346.834 | 18 | 0.048 |
| sky130_fd_sc_hd__dfstp_4 removal SET_B rise_constraint [0,0] (0.01 ns, 0.01 ns) | 152.346 | 14 | 152.362 | 16 | -0.015 |
| sky130_fd_sc_hd__dfstp_4 removal SET_B rise_constraint [0,1] (0.01 ns, 0.5 ns) | 111.327 | 12 | 111.328 | 16 | -0.001 |
| sky130_fd_sc_hd__dfstp_4 removal SET_B rise_constraint [0,2] (0.01 ns, 1.5 ns) | 135.905 | 10 | 135.908 | 17 | -0.003 |
| sky130_fd_sc_hd__dfstp_4 removal SET_B rise_constraint [1,0] (0.5 ns, 0.01 ns) | 285.536 | 12 | 285.626 | 16 | -0.090 |
| sky130_fd_sc_hd__dfstp_4 removal SET_B rise_constraint [1,1] (0.5 ns, 0.5 ns) | 242.311 | 7 | 242.345 | 17 | -0.035 |
| sky130_fd_sc_hd__dfstp_4 removal SET_B rise_constraint [1,2] (0.5 ns, 1.5 ns) | 265.404 | 9 | 265.462 | 17 | -0.059 |
| sky130_fd_sc_hd__dfstp_4 removal SET_B rise_constraint [2,0] (1.5 ns, 0.01 ns) | 391.554 | 13 | 391.459 | 17 | 0.095 |
| sky130_fd_sc_hd__dfstp_4 removal SET_B rise_constraint [2,1] (1.5 ns, 0.5 ns) | 347.200 | 7 | 347.331 | 17 | -0.131 |
| sky130_fd_sc_hd__dfstp_4 removal SET_B rise_constraint [2,2] (1.5 ns, 1.5 ns) | 366.903 | 8 | 366.880 | 18 | 0.023 |
| sky130_fd_sc_hd__dfstp_4 min_pulse_width SET_B fall_constraint [0] (0.01 ns) | 169.010 | 14 | 169.010 | 16 | -0.000 |
| sky130_fd_sc_hd__dfstp_4 min_pulse_width SET_B fall_constraint [1] (0.5 ns) (rail-limited) | 833.333 | 1 | 833.333 | 2 | 0.000 |
| sky130_fd_sc_hd__dfstp_4 min_pulse_width SET_B fall_constraint [2] (1.5 ns) (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfbbp_1 min_pulse_width CLK rise_constraint [0] (0.01 ns) capture 0 | 203.698 | 14 | 203.678 | 16 | 0.020 |
| sky130_fd_sc_hd__dfbbp_1 min_pulse_width CLK rise_constraint [0] (0.01 ns) capture 1 | 129.479 | 14 | 129.338 | 16 | 0.142 |
| sky130_fd_sc_hd__dfbbp_1 min_pulse_width CLK fall_constraint [0] (0.01 ns) capture 0 | 230.950 | 13 | 231.022 | 16 | -0.073 |
| sky130_fd_sc_hd__dfbbp_1 min_pulse_width CLK fall_constraint [0] (0.01 ns) capture 1 | 174.010 | 13 | 174.015 | 16 | -0.005 |
| sky130_fd_sc_hd__dfbbp_1 min_pulse_width CLK rise_constraint [1] (0.5 ns) capture 0 (rail-limited) | 833.333 | 1 | 833.333 | 2 | 0.000 |
| sky130_fd_sc_hd__dfbbp_1 min_pulse_width CLK rise_constraint [1] (0.5 ns) capture 1 (rail-limited) | 833.333 | 1 | 833.333 | 2 | 0.000 |
| sky130_fd_sc_hd__dfbbp_1 min_pulse_width CLK fall_constraint [1] (0.5 ns) capture 0 (rail-limited) | 833.333 | 1 | 833.333 | 2 | 0.000 |
| sky130_fd_sc_hd__dfbbp_1 min_pulse_width CLK fall_constraint [1] (0.5 ns) capture 1 (rail-limited) | 833.333 | 1 | 833.333 | 2 | 0.000 |
| sky130_fd_sc_hd__dfbbp_1 min_pulse_width CLK rise_constraint [2] (1.5 ns) capture 0 (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfbbp_1 min_pulse_width CLK rise_constraint [2] (1.5 ns) capture 1 (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfbbp_1 min_pulse_width CLK fall_constraint [2] (1.5 ns) capture 0 (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfbbp_1 min_pulse_width CLK fall_constraint [2] (1.5 ns) capture 1 (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfbbp_1 setup rise_constraint [0,0] (0.01 ns, 0.01 ns) | 66.858 | 11 | 66.862 | 16 | -0.004 |
| sky130_fd_sc_hd__dfbbp_1 setup fall_constraint [0,0] (0.01 ns, 0.01 ns) | 198.252 | 8 | 198.152 | 16 | 0.100 |
| sky130_fd_sc_hd__dfbbp_1 setup rise_constraint [0,1] (0.01 ns, 0.5 ns) | 183.160 | 10 | 183.170 | 16 | -0.010 |
| sky130_fd_sc_hd__dfbbp_1 setup fall_constraint [0,1] (0.01 ns, 0.5 ns) | 413.208 | 11 | 413.132 | 16 | 0.077 |
| sky130_fd_sc_hd__dfbbp_1 setup rise_constraint [0,2] (0.01 ns, 1.5 ns) | 265.984 | 10 | 266.027 | 17 | -0.042 |
| sky130_fd_sc_hd__dfbbp_1 setup fall_constraint [0,2] (0.01 ns, 1.5 ns) | 721.683 | 8 | 721.718 | 17 | -0.036 |
| sky130_fd_sc_hd__dfbbp_1 setup rise_constraint [1,0] (0.5 ns, 0.01 ns) | -7.350 | 15 | -7.306 | 16 | -0.044 |
| sky130_fd_sc_hd__dfbbp_1 setup fall_constraint [1,0] (0.5 ns, 0.01 ns) | 65.570 | 7 | 65.579 | 16 | -0.009 |
| sky130_fd_sc_hd__dfbbp_1 setup rise_constraint [1,1] (0.5 ns, 0.5 ns) | 100.256 | 6 | 100.243 | 17 | 0.013 |
| sky130_fd_sc_hd__dfbbp_1 setup fall_constraint [1,1] (0.5 ns, 0.5 ns) | 279.334 | 6 | 279.270 | 17 | 0.064 |
| sky130_fd_sc_hd__dfbbp_1 setup rise_constraint [1,2] (0.5 ns, 1.5 ns) | 171.245 | 8 | 171.224 | 17 | 0.021 |
| sky130_fd_sc_hd__dfbbp_1 setup fall_constraint [1,2] (0.5 ns, 1.5 ns) | 588.560 | 6 | 588.542 | 17 | 0.018 |
| sky130_fd_sc_hd__dfbbp_1 setup rise_constraint [2,0] (1.5 ns, 0.01 ns) | -31.998 | 13 | -32.116 | 17 | 0.118 |
| sky130_fd_sc_hd__dfbbp_1 setup fall_constraint [2,0] (1.5 ns, 0.01 ns) | -27.819 | 9 | -27.843 | 17 | 0.025 |
| sky130_fd_sc_hd__dfbbp_1 setup rise_constraint [2,1] (1.5 ns, 0.5 ns) | 71.918 | 7 | 71.940 | 17 | -0.022 |
| sky130_fd_sc_hd__dfbbp_1 setup fall_constraint [2,1] (1.5 ns, 0.5 ns) | 183.732 | 6 | 183.757 | 17 | -0.025 |
| sky130_fd_sc_hd__dfbbp_1 setup rise_constraint [2,2] (1.5 ns, 1.5 ns) | 139.100 | 7 | 138.951 | 18 | 0.149 |
| sky130_fd_sc_hd__dfbbp_1 setup fall_constraint [2,2] (1.5 ns, 1.5 ns) | 492.536 | 6 | 492.487 | 18 | 0.049 |
| sky130_fd_sc_hd__dfbbp_1 hold rise_constraint [0,0] (0.01 ns, 0.01 ns) | -48.666 | 12 | -48.554 | 16 | -0.112 |
| sky130_fd_sc_hd__dfbbp_1 hold fall_constraint [0,0] (0.01 ns, 0.01 ns) | -96.630 | 10 | -96.587 | 16 | -0.043 |
| sky130_fd_sc_hd__dfbbp_1 hold rise_constraint [0,1] (0.01 ns, 0.5 ns) | -161.927 | 12 | -161.948 | 16 | 0.021 |
| sky130_fd_sc_hd__dfbbp_1 hold fall_constraint [0,1] (0.01 ns, 0.5 ns) | -312.406 | 13 | -312.415 | 16 | 0.008 |
| sky130_fd_sc_hd__dfbbp_1 hold rise_constraint [0,2] (0.01 ns, 1.5 ns) | -236.435 | 10 | -236.392 | 17 | -0.043 |
| sky130_fd_sc_hd__dfbbp_1 hold fall_constraint [0,2] (0.01 ns, 1.5 ns) | -618.011 | 11 | -618.064 | 17 | 0.053 |
| sky130_fd_sc_hd__dfbbp_1 hold rise_constraint [1,0] (0.5 ns, 0.01 ns) | 19.580 | 11 | 19.482 | 16 | 0.098 |
| sky130_fd_sc_hd__dfbbp_1 hold fall_constraint [1,0] (0.5 ns, 0.01 ns) | 9.133 | 11 | 9.045 | 16 | 0.087 |
| sky130_fd_sc_hd__dfbbp_1 hold rise_constraint [1,1] (0.5 ns, 0.5 ns) | -85.910 | 8 | -85.954 | 17 | 0.044 |
| sky130_fd_sc_hd__dfbbp_1 hold fall_constraint [1,1] (0.5 ns, 0.5 ns) | -200.850 | 7 | -200.879 | 17 | 0.029 |
| sky130_fd_sc_hd__dfbbp_1 hold rise_constraint [1,2] (0.5 ns, 1.5 ns) | -152.394 | 8 | -152.344 | 17 | -0.050 |
| sky130_fd_sc_hd__dfbbp_1 hold fall_constraint [1,2] (0.5 ns, 1.5 ns) | -504.524 | 7 | -504.557 | 17 | 0.033 |
| sky130_fd_sc_hd__dfbbp_1 hold rise_constraint [2,0] (1.5 ns, 0.01 ns) | 46.002 | 12 | 46.038 | 17 | -0.036 |
| sky130_fd_sc_hd__dfbbp_1 hold fall_constraint [2,0] (1.5 ns, 0.01 ns) | 89.975 | 10 | 90.008 | 17 | -0.033 |
| sky130_fd_sc_hd__dfbbp_1 hold rise_constraint [2,1] (1.5 ns, 0.5 ns) | -56.568 | 8 | -56.641 | 17 | 0.073 |
| sky130_fd_sc_hd__dfbbp_1 hold fall_constraint [2,1] (1.5 ns, 0.5 ns) | -117.173 | 7 | -117.187 | 17 | 0.014 |
| sky130_fd_sc_hd__dfbbp_1 hold rise_constraint [2,2] (1.5 ns, 1.5 ns) | -121.669 | 7 | -121.669 | 18 | -0.001 |
| sky130_fd_sc_hd__dfbbp_1 hold fall_constraint [2,2] (1.5 ns, 1.5 ns) | -416.294 | 7 | -416.370 | 18 | 0.076 |
| sky130_fd_sc_hd__dfbbp_1 recovery RESET_B rise_constraint [0,0] (0.01 ns, 0.01 ns) | 59.621 | 11 | 59.540 | 16 | 0.081 |
| sky130_fd_sc_hd__dfbbp_1 recovery RESET_B rise_constraint [0,1] (0.01 ns, 0.5 ns) | 181.563 | 9 | 181.604 | 16 | -0.041 |
| sky130_fd_sc_hd__dfbbp_1 recovery RESET_B rise_constraint [0,2] (0.01 ns, 1.5 ns) | 268.322 | 9 | 268.370 | 17 | -0.048 |
| sky130_fd_sc_hd__dfbbp_1 recovery RESET_B rise_constraint [1,0] (0.5 ns, 0.01 ns) | -60.189 | 8 | -60.187 | 16 | -0.002 |
| sky130_fd_sc_hd__dfbbp_1 recovery RESET_B rise_constraint [1,1] (0.5 ns, 0.5 ns) | 59.515 | 6 | 59.514 | 17 | 0.000 |
| sky130_fd_sc_hd__dfbbp_1 recovery RESET_B rise_constraint [1,2] (0.5 ns, 1.5 ns) | 142.347 | 5 | 142.253 | 17 | 0.094 |
| sky130_fd_sc_hd__dfbbp_1 recovery RESET_B rise_constraint [2,0] (1.5 ns, 0.01 ns) | -142.149 | 9 | -142.111 | 17 | -0.038 |
| sky130_fd_sc_hd__dfbbp_1 recovery RESET_B rise_constraint [2,1] (1.5 ns, 0.5 ns) | -24.179 | 5 | -24.089 | 17 | -0.091 |
| sky130_fd_sc_hd__dfbbp_1 recovery RESET_B rise_constraint [2,2] (1.5 ns, 1.5 ns) | 55.219 | 5 | 55.106 | 18 | 0.113 |
| sky130_fd_sc_hd__dfbbp_1 removal RESET_B rise_constraint [0,0] (0.01 ns, 0.01 ns) | -35.190 | 19 | -35.149 | 16 | -0.040 |
| sky130_fd_sc_hd__dfbbp_1 removal RESET_B rise_constraint [0,1] (0.01 ns, 0.5 ns) | -154.372 | 11 | -154.468 | 16 | 0.096 |
| sky130_fd_sc_hd__dfbbp_1 removal RESET_B rise_constraint [0,2] (0.01 ns, 1.5 ns) | -235.442 | 14 | -235.565 | 17 | 0.122 |
| sky130_fd_sc_hd__dfbbp_1 removal RESET_B rise_constraint [1,0] (0.5 ns, 0.01 ns) | 80.925 | 13 | 81.061 | 16 | -0.136 |
| sky130_fd_sc_hd__dfbbp_1 removal RESET_B rise_constraint [1,1] (0.5 ns, 0.5 ns) | -36.893 | 7 | -36.940 | 17 | 0.047 |
| sky130_fd_sc_hd__dfbbp_1 removal RESET_B rise_constraint [1,2] (0.5 ns, 1.5 ns) | -115.631 | 8 | -115.560 | 17 | -0.071 |
| sky130_fd_sc_hd__dfbbp_1 removal RESET_B rise_constraint [2,0] (1.5 ns, 0.01 ns) | 163.995 | 10 | 164.027 | 17 | -0.032 |
| sky130_fd_sc_hd__dfbbp_1 removal RESET_B rise_constraint [2,1] (1.5 ns, 0.5 ns) | 45.994 | 8 | 45.898 | 17 | 0.095 |
| sky130_fd_sc_hd__dfbbp_1 removal RESET_B rise_constraint [2,2] (1.5 ns, 1.5 ns) | -32.031 | 7 | -32.158 | 18 | 0.127 |
| sky130_fd_sc_hd__dfbbp_1 min_pulse_width RESET_B fall_constraint [0] (0.01 ns) | 232.135 | 14 | 232.121 | 16 | 0.015 |
| sky130_fd_sc_hd__dfbbp_1 min_pulse_width RESET_B fall_constraint [1] (0.5 ns) (rail-limited) | 833.333 | 1 | 833.333 | 2 | 0.000 |
| sky130_fd_sc_hd__dfbbp_1 min_pulse_width RESET_B fall_constraint [2] (1.5 ns) (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_setup RESET_B/SET_B rise_constraint [0,0] (0.01 ns, 0.01 ns) | -99.318 | 16 | -99.318 | 16 | 0.000 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_setup RESET_B/SET_B rise_constraint [0,1] (0.01 ns, 0.5 ns) | -80.880 | 13 | -80.887 | 16 | 0.007 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_setup RESET_B/SET_B rise_constraint [0,2] (0.01 ns, 1.5 ns) | -114.190 | 13 | -114.267 | 17 | 0.077 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_setup RESET_B/SET_B rise_constraint [1,0] (0.5 ns, 0.01 ns) | -231.505 | 13 | -231.528 | 16 | 0.022 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_setup RESET_B/SET_B rise_constraint [1,1] (0.5 ns, 0.5 ns) | -191.036 | 11 | -191.032 | 17 | -0.005 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_setup RESET_B/SET_B rise_constraint [1,2] (0.5 ns, 1.5 ns) | -217.471 | 9 | -217.448 | 17 | -0.024 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_setup RESET_B/SET_B rise_constraint [2,0] (1.5 ns, 0.01 ns) | -349.088 | 13 | -349.143 | 17 | 0.055 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_setup RESET_B/SET_B rise_constraint [2,1] (1.5 ns, 0.5 ns) | -287.838 | 11 | -287.923 | 17 | 0.085 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_setup RESET_B/SET_B rise_constraint [2,2] (1.5 ns, 1.5 ns) | -297.711 | 11 | -297.806 | 18 | 0.095 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_hold RESET_B/SET_B rise_constraint [0,0] (0.01 ns, 0.01 ns) | 137.719 | 16 | 137.719 | 16 | 0.000 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_hold RESET_B/SET_B rise_constraint [0,1] (0.01 ns, 0.5 ns) | 110.531 | 13 | 110.632 | 16 | -0.101 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_hold RESET_B/SET_B rise_constraint [0,2] (0.01 ns, 1.5 ns) | 147.703 | 13 | 147.624 | 17 | 0.079 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_hold RESET_B/SET_B rise_constraint [1,0] (0.5 ns, 0.01 ns) | 271.937 | 13 | 271.884 | 16 | 0.053 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_hold RESET_B/SET_B rise_constraint [1,1] (0.5 ns, 0.5 ns) | 224.906 | 11 | 224.778 | 17 | 0.128 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_hold RESET_B/SET_B rise_constraint [1,2] (0.5 ns, 1.5 ns) | 253.015 | 9 | 253.092 | 17 | -0.077 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_hold RESET_B/SET_B rise_constraint [2,0] (1.5 ns, 0.01 ns) | 406.010 | 13 | 406.070 | 17 | -0.060 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_hold RESET_B/SET_B rise_constraint [2,1] (1.5 ns, 0.5 ns) | 337.885 | 11 | 337.891 | 17 | -0.006 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_hold RESET_B/SET_B rise_constraint [2,2] (1.5 ns, 1.5 ns) | 347.244 | 11 | 347.228 | 18 | 0.016 |
| sky130_fd_sc_hd__dfbbp_1 recovery SET_B rise_constraint [0,0] (0.01 ns, 0.01 ns) | -10.991 | 11 | -11.071 | 16 | 0.079 |
| sky130_fd_sc_hd__dfbbp_1 recovery SET_B rise_constraint [0,1] (0.01 ns, 0.5 ns) | 99.538 | 8 | 99.500 | 16 | 0.039 |
| sky130_fd_sc_hd__dfbbp_1 recovery SET_B rise_constraint [0,2] (0.01 ns, 1.5 ns) | 290.715 | 6 | 290.700 | 17 | 0.015 |
| sky130_fd_sc_hd__dfbbp_1 recovery SET_B rise_constraint [1,0] (0.5 ns, 0.01 ns) | -171.876 | 8 | -171.863 | 16 | -0.014 |
| sky130_fd_sc_hd__dfbbp_1 recovery SET_B rise_constraint [1,1] (0.5 ns, 0.5 ns) | -50.352 | 6 | -50.369 | 17 | 0.017 |
| sky130_fd_sc_hd__dfbbp_1 recovery SET_B rise_constraint [1,2] (0.5 ns, 1.5 ns) | 106.674 | 7 | 106.608 | 17 | 0.066 |
| sky130_fd_sc_hd__dfbbp_1 recovery SET_B rise_constraint [2,0] (1.5 ns, 0.01 ns) | -293.105 | 10 | -293.043 | 17 | -0.062 |
| sky130_fd_sc_hd__dfbbp_1 recovery SET_B rise_constraint [2,1] (1.5 ns, 0.5 ns) | -170.110 | 6 | -170.247 | 17 | 0.137 |
| sky130_fd_sc_hd__dfbbp_1 recovery SET_B rise_constraint [2,2] (1.5 ns, 1.5 ns) | -21.007 | 5 | -21.049 | 18 | 0.042 |
| sky130_fd_sc_hd__dfbbp_1 removal SET_B rise_constraint [0,0] (0.01 ns, 0.01 ns) | 114.791 | 13 | 114.762 | 16 | 0.029 |
| sky130_fd_sc_hd__dfbbp_1 removal SET_B rise_constraint [0,1] (0.01 ns, 0.5 ns) | 32.553 | 12 | 32.529 | 16 | 0.024 |
| sky130_fd_sc_hd__dfbbp_1 removal SET_B rise_constraint [0,2] (0.01 ns, 1.5 ns) | -0.632 | 12 | -0.551 | 17 | -0.080 |
| sky130_fd_sc_hd__dfbbp_1 removal SET_B rise_constraint [1,0] (0.5 ns, 0.01 ns) | 248.115 | 12 | 248.053 | 16 | 0.062 |
| sky130_fd_sc_hd__dfbbp_1 removal SET_B rise_constraint [1,1] (0.5 ns, 0.5 ns) | 165.414 | 8 | 165.252 | 17 | 0.161 |
| sky130_fd_sc_hd__dfbbp_1 removal SET_B rise_constraint [1,2] (0.5 ns, 1.5 ns) | 132.229 | 7 | 132.161 | 17 | 0.068 |
| sky130_fd_sc_hd__dfbbp_1 removal SET_B rise_constraint [2,0] (1.5 ns, 0.01 ns) | 352.550 | 11 | 352.451 | 17 | 0.099 |
| sky130_fd_sc_hd__dfbbp_1 removal SET_B rise_constraint [2,1] (1.5 ns, 0.5 ns) | 269.069 | 7 | 269.206 | 17 | -0.137 |
| sky130_fd_sc_hd__dfbbp_1 removal SET_B rise_constraint [2,2] (1.5 ns, 1.5 ns) | 235.668 | 8 | 235.719 | 18 | -0.051 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_setup SET_B/RESET_B rise_constraint [0,0] (0.01 ns, 0.01 ns) | 137.719 | 16 | 137.719 | 16 | 0.000 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_setup SET_B/RESET_B rise_constraint [0,1] (0.01 ns, 0.5 ns) | 271.937 | 13 | 271.884 | 16 | 0.053 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_setup SET_B/RESET_B rise_constraint [0,2] (0.01 ns, 1.5 ns) | 406.010 | 13 | 406.070 | 17 | -0.060 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_setup SET_B/RESET_B rise_constraint [1,0] (0.5 ns, 0.01 ns) | 110.531 | 13 | 110.632 | 16 | -0.101 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_setup SET_B/RESET_B rise_constraint [1,1] (0.5 ns, 0.5 ns) | 224.906 | 11 | 224.778 | 17 | 0.128 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_setup SET_B/RESET_B rise_constraint [1,2] (0.5 ns, 1.5 ns) | 337.885 | 11 | 337.891 | 17 | -0.006 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_setup SET_B/RESET_B rise_constraint [2,0] (1.5 ns, 0.01 ns) | 147.703 | 13 | 147.624 | 17 | 0.079 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_setup SET_B/RESET_B rise_constraint [2,1] (1.5 ns, 0.5 ns) | 253.015 | 9 | 253.092 | 17 | -0.077 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_setup SET_B/RESET_B rise_constraint [2,2] (1.5 ns, 1.5 ns) | 347.244 | 11 | 347.228 | 18 | 0.016 |
| sky130_fd_sc_hd__dfbbp_1 min_pulse_width SET_B fall_constraint [0] (0.01 ns) | 262.448 | 17 | 262.394 | 16 | 0.054 |
| sky130_fd_sc_hd__dfbbp_1 min_pulse_width SET_B fall_constraint [1] (0.5 ns) (rail-limited) | 833.333 | 1 | 833.333 | 2 | 0.000 |
| sky130_fd_sc_hd__dfbbp_1 min_pulse_width SET_B fall_constraint [2] (1.5 ns) (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_hold SET_B/RESET_B rise_constraint [0,0] (0.01 ns, 0.01 ns) | -99.318 | 16 | -99.318 | 16 | 0.000 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_hold SET_B/RESET_B rise_constraint [0,1] (0.01 ns, 0.5 ns) | -231.505 | 13 | -231.528 | 16 | 0.022 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_hold SET_B/RESET_B rise_constraint [0,2] (0.01 ns, 1.5 ns) | -349.088 | 13 | -349.143 | 17 | 0.055 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_hold SET_B/RESET_B rise_constraint [1,0] (0.5 ns, 0.01 ns) | -80.880 | 13 | -80.887 | 16 | 0.007 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_hold SET_B/RESET_B rise_constraint [1,1] (0.5 ns, 0.5 ns) | -191.036 | 11 | -191.032 | 17 | -0.005 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_hold SET_B/RESET_B rise_constraint [1,2] (0.5 ns, 1.5 ns) | -287.838 | 11 | -287.923 | 17 | 0.085 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_hold SET_B/RESET_B rise_constraint [2,0] (1.5 ns, 0.01 ns) | -114.190 | 13 | -114.267 | 17 | 0.077 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_hold SET_B/RESET_B rise_constraint [2,1] (1.5 ns, 0.5 ns) | -217.471 | 9 | -217.448 | 17 | -0.024 |
| sky130_fd_sc_hd__dfbbp_1 non_seq_hold SET_B/RESET_B rise_constraint [2,2] (1.5 ns, 1.5 ns) | -297.711 | 11 | -297.806 | 18 | 0.095 |

## Error against the kit's tables (run tt_025C_1v80-20261218T074743Z-91ad95af)

Relative error |ours - kit| / |kit| at every measured grid point of every cell, before any cell was left out; the gate is the median per class and per (cell, class) against the spec's bound; a class that misses leaves every cell with a table of it out of the library whole.

| class | judged points | rail-limited (not judged) | median | max | median ours - kit | median abs(ours - kit) | bound | verdict |
|---|---|---|---|---|---|---|---|---|
| delay | 882 | 0 | 5.3 % | 84.7 % | +17.0 ps | 17.7 ps | 10.0 % | met |
| transition | 882 | 0 | 7.0 % | 24.5 % | +2.8 ps | 4.4 ps | 10.0 % | met |
| setup | 72 | 0 | 7.7 % | 224.6 % | +2.7 ps | 11.1 ps | 10.0 % | met |
| hold | 72 | 0 | 5.9 % | 112.7 % | +1.1 ps | 9.6 ps | 10.0 % | met |
| recovery | 45 | 0 | 7.0 % | 228.7 % | +2.6 ps | 15.4 ps | 10.0 % | met |
| removal | 45 | 0 | 2.8 % | 128.6 % | +3.1 ps | 6.2 ps | 10.0 % | met |
| pulse width | 13 | 26 | 6.2 % | 43.0 % | -3.3 ps | 11.4 ps | 10.0 % | met |
| clear | 490 | 0 | 2.3 % | 18.0 % | -1.2 ps | 5.3 ps | 10.0 % | met |
| preset | 392 | 0 | 3.4 % | 15.2 % | -2.5 ps | 6.1 ps | 10.0 % | met |
| non_seq setup | 18 | 0 | 5.9 % | 52.0 % | -2.2 ps | 15.6 ps | 10.0 % | met |
| non_seq hold | 18 | 0 | 5.9 % | 52.0 % | -2.2 ps | 15.6 ps | 10.0 % | met |
| capacitance | 51 | 0 | 1.9 % | 10.2 % | -0.00 fF | 0.04 fF | 10.0 % | met |

Per cell and class (run tt_025C_1v80-20261218T074743Z-91ad95af); a (cell, class) that misses leaves that cell out of the library whole, even where the pooled class passes:

| cell | class | judged points | rail-limited (not judged) | median | max | median ours - kit | median abs(ours - kit) | bound | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | capacitance | 3 | 0 | 0.7 % | 1.2 % | -0.00 fF | 0.02 fF | 10.0 % | met |
| sky130_fd_sc_hd__buf_1 | delay | 98 | 0 | 7.3 % | 23.8 % | +12.1 ps | 12.1 ps | 10.0 % | met |
| sky130_fd_sc_hd__buf_1 | transition | 98 | 0 | 6.3 % | 12.1 % | +3.3 ps | 3.3 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfbbp_1 | capacitance | 12 | 0 | 1.6 % | 8.1 % | +0.01 fF | 0.02 fF | 10.0 % | met |
| sky130_fd_sc_hd__dfbbp_1 | clear | 294 | 0 | 3.1 % | 18.0 % | -4.4 ps | 4.9 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfbbp_1 | delay | 196 | 0 | 2.6 % | 6.1 % | +13.2 ps | 15.4 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfbbp_1 | hold | 18 | 0 | 5.2 % | 60.9 % | -7.1 ps | 8.1 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfbbp_1 | non_seq hold | 18 | 0 | 5.9 % | 52.0 % | -2.2 ps | 15.6 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfbbp_1 | non_seq setup | 18 | 0 | 5.9 % | 52.0 % | -2.2 ps | 15.6 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfbbp_1 | preset | 294 | 0 | 2.2 % | 10.1 % | +0.4 ps | 4.5 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfbbp_1 | pulse width | 4 | 8 | 5.3 % | 14.4 % | +2.3 ps | 12.1 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfbbp_1 | recovery | 18 | 0 | 12.0 % | 72.2 % | +6.6 ps | 15.7 ps | 10.0 % | missed: cell left out |
| sky130_fd_sc_hd__dfbbp_1 | removal | 18 | 0 | 3.0 % | 128.6 % | -0.4 ps | 3.1 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfbbp_1 | setup | 18 | 0 | 7.6 % | 224.6 % | +11.9 ps | 18.4 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfbbp_1 | transition | 196 | 0 | 3.2 % | 12.1 % | +1.3 ps | 2.4 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfrtn_1 | capacitance | 9 | 0 | 1.9 % | 7.2 % | -0.00 fF | 0.04 fF | 10.0 % | met |
| sky130_fd_sc_hd__dfrtn_1 | clear | 98 | 0 | 2.0 % | 6.7 % | +1.8 ps | 5.3 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfrtn_1 | delay | 98 | 0 | 6.0 % | 8.0 % | +28.4 ps | 28.4 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfrtn_1 | hold | 18 | 0 | 13.7 % | 112.7 % | +25.0 ps | 25.0 ps | 10.0 % | missed: cell left out |
| sky130_fd_sc_hd__dfrtn_1 | pulse width | 3 | 6 | 7.3 % | 43.0 % | -15.2 ps | 15.2 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfrtn_1 | recovery | 9 | 0 | 3.2 % | 68.3 % | +2.6 ps | 13.9 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfrtn_1 | removal | 9 | 0 | 3.1 % | 4.1 % | +23.2 ps | 23.2 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfrtn_1 | setup | 18 | 0 | 10.2 % | 84.5 % | -16.7 ps | 17.7 ps | 10.0 % | missed: cell left out |
| sky130_fd_sc_hd__dfrtn_1 | transition | 98 | 0 | 7.8 % | 10.0 % | +2.3 ps | 3.7 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfrtp_1 | capacitance | 9 | 0 | 2.9 % | 5.2 % | -0.00 fF | 0.06 fF | 10.0 % | met |
| sky130_fd_sc_hd__dfrtp_1 | clear | 98 | 0 | 2.0 % | 6.8 % | +1.7 ps | 5.3 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfrtp_1 | delay | 98 | 0 | 5.0 % | 7.6 % | +20.1 ps | 20.1 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfrtp_1 | hold | 18 | 0 | 4.6 % | 29.5 % | +3.5 ps | 4.8 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfrtp_1 | pulse width | 3 | 6 | 1.9 % | 2.4 % | +2.9 ps | 3.3 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfrtp_1 | recovery | 9 | 0 | 10.9 % | 228.7 % | +24.9 ps | 24.9 ps | 10.0 % | missed: cell left out |
| sky130_fd_sc_hd__dfrtp_1 | removal | 9 | 0 | 2.6 % | 6.2 % | -17.2 ps | 17.2 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfrtp_1 | setup | 18 | 0 | 8.2 % | 127.9 % | +10.8 ps | 10.8 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfrtp_1 | transition | 98 | 0 | 7.8 % | 9.9 % | +2.4 ps | 3.7 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfstp_4 | capacitance | 9 | 0 | 3.1 % | 10.2 % | -0.02 fF | 0.07 fF | 10.0 % | met |
| sky130_fd_sc_hd__dfstp_4 | delay | 98 | 0 | 2.3 % | 7.7 % | +8.2 ps | 15.2 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfstp_4 | hold | 18 | 0 | 4.7 % | 21.5 % | -1.8 ps | 2.4 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfstp_4 | preset | 98 | 0 | 12.1 % | 15.2 % | -60.5 ps | 60.5 ps | 10.0 % | missed: cell left out |
| sky130_fd_sc_hd__dfstp_4 | pulse width | 3 | 6 | 18.2 % | 29.6 % | -69.2 ps | 69.2 ps | 10.0 % | missed: cell left out |
| sky130_fd_sc_hd__dfstp_4 | recovery | 9 | 0 | 2.0 % | 8.1 % | -5.8 ps | 5.8 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfstp_4 | removal | 9 | 0 | 1.9 % | 5.9 % | +4.7 ps | 4.7 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfstp_4 | setup | 18 | 0 | 5.4 % | 20.2 % | -2.6 ps | 4.3 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfstp_4 | transition | 98 | 0 | 8.4 % | 13.0 % | -2.6 ps | 3.8 ps | 10.0 % | met |
| sky130_fd_sc_hd__inv_1 | capacitance | 3 | 0 | 4.5 % | 7.7 % | +0.10 fF | 0.10 fF | 10.0 % | met |
| sky130_fd_sc_hd__inv_1 | delay | 98 | 0 | 6.9 % | 33.2 % | +8.8 ps | 8.8 ps | 10.0 % | met |
| sky130_fd_sc_hd__inv_1 | transition | 98 | 0 | 4.3 % | 22.5 % | +4.1 ps | 4.2 ps | 10.0 % | met |
| sky130_fd_sc_hd__nand2_1 | capacitance | 6 | 0 | 2.0 % | 5.4 % | +0.04 fF | 0.05 fF | 10.0 % | met |
| sky130_fd_sc_hd__nand2_1 | delay | 196 | 0 | 9.0 % | 84.7 % | +15.8 ps | 15.8 ps | 10.0 % | met |
| sky130_fd_sc_hd__nand2_1 | transition | 196 | 0 | 10.3 % | 24.5 % | +9.8 ps | 9.8 ps | 10.0 % | missed: cell left out |

Rail-limited pulse-width points (their value is slew / rail_fraction by construction; not judged against the kit):

- sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width rise_constraint at slew 0.5 ns
- sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width rise_constraint at slew 1.5 ns
- sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width fall_constraint at slew 0.5 ns
- sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width fall_constraint at slew 1.5 ns
- sky130_fd_sc_hd__dfrtp_1 RESET_B->RESET_B min_pulse_width when !CLK fall_constraint at slew 0.5 ns
- sky130_fd_sc_hd__dfrtp_1 RESET_B->RESET_B min_pulse_width when !CLK fall_constraint at slew 1.5 ns
- sky130_fd_sc_hd__dfrtn_1 CLK_N->CLK_N min_pulse_width rise_constraint at slew 0.5 ns
- sky130_fd_sc_hd__dfrtn_1 CLK_N->CLK_N min_pulse_width rise_constraint at slew 1.5 ns
- sky130_fd_sc_hd__dfrtn_1 CLK_N->CLK_N min_pulse_width fall_constraint at slew 0.5 ns
- sky130_fd_sc_hd__dfrtn_1 CLK_N->CLK_N min_pulse_width fall_constraint at slew 1.5 ns
- sky130_fd_sc_hd__dfrtn_1 RESET_B->RESET_B min_pulse_width when CLK_N fall_constraint at slew 0.5 ns
- sky130_fd_sc_hd__dfrtn_1 RESET_B->RESET_B min_pulse_width when CLK_N fall_constraint at slew 1.5 ns
- sky130_fd_sc_hd__dfstp_4 CLK->CLK min_pulse_width rise_constraint at slew 0.5 ns
- sky130_fd_sc_hd__dfstp_4 CLK->CLK min_pulse_width rise_constraint at slew 1.5 ns
- sky130_fd_sc_hd__dfstp_4 CLK->CLK min_pulse_width fall_constraint at slew 0.5 ns
- sky130_fd_sc_hd__dfstp_4 CLK->CLK min_pulse_width fall_constraint at slew 1.5 ns
- sky130_fd_sc_hd__dfstp_4 SET_B->SET_B min_pulse_width when !CLK fall_constraint at slew 0.5 ns
- sky130_fd_sc_hd__dfstp_4 SET_B->SET_B min_pulse_width when !CLK fall_constraint at slew 1.5 ns
- sky130_fd_sc_hd__dfbbp_1 CLK->CLK min_pulse_width rise_constraint at slew 0.5 ns
- sky130_fd_sc_hd__dfbbp_1 CLK->CLK min_pulse_width rise_constraint at slew 1.5 ns
- sky130_fd_sc_hd__dfbbp_1 CLK->CLK min_pulse_width fall_constraint at slew 0.5 ns
- sky130_fd_sc_hd__dfbbp_1 CLK->CLK min_pulse_width fall_constraint at slew 1.5 ns
- sky130_fd_sc_hd__dfbbp_1 RESET_B->RESET_B min_pulse_width when !CLK&SET_B fall_constraint at slew 0.5 ns
- sky130_fd_sc_hd__dfbbp_1 RESET_B->RESET_B min_pulse_width when !CLK&SET_B fall_constraint at slew 1.5 ns
- sky130_fd_sc_hd__dfbbp_1 SET_B->SET_B min_pulse_width when !CLK&RESET_B fall_constraint at slew 0.5 ns
- sky130_fd_sc_hd__dfbbp_1 SET_B->SET_B min_pulse_width when !CLK&RESET_B fall_constraint at slew 1.5 ns

Per table (judged points):

| table | class | median | max | median ours - kit | points |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_1 A capacitance | capacitance | 0.2 % | 0.2 % | -0.00 fF | 1 |
| sky130_fd_sc_hd__buf_1 A fall_capacitance | capacitance | 1.2 % | 1.2 % | -0.02 fF | 1 |
| sky130_fd_sc_hd__buf_1 A rise_capacitance | capacitance | 0.7 % | 0.7 % | +0.02 fF | 1 |
| sky130_fd_sc_hd__buf_1 A->X combinational cell_fall | delay | 4.6 % | 10.6 % | +10.3 ps | 49 |
| sky130_fd_sc_hd__buf_1 A->X combinational cell_rise | delay | 8.2 % | 23.8 % | +17.9 ps | 49 |
| sky130_fd_sc_hd__buf_1 A->X combinational fall_transition | transition | 2.7 % | 9.7 % | +1.8 ps | 49 |
| sky130_fd_sc_hd__buf_1 A->X combinational rise_transition | transition | 7.2 % | 12.1 % | +8.5 ps | 49 |
| sky130_fd_sc_hd__dfbbp_1 CLK capacitance | capacitance | 1.1 % | 1.1 % | -0.02 fF | 1 |
| sky130_fd_sc_hd__dfbbp_1 CLK fall_capacitance | capacitance | 0.0 % | 0.0 % | -0.00 fF | 1 |
| sky130_fd_sc_hd__dfbbp_1 CLK rise_capacitance | capacitance | 2.1 % | 2.1 % | -0.04 fF | 1 |
| sky130_fd_sc_hd__dfbbp_1 CLK->CLK min_pulse_width fall_constraint | pulse width | 14.4 % | 14.4 % | -38.8 ps | 1 |
| sky130_fd_sc_hd__dfbbp_1 CLK->CLK min_pulse_width rise_constraint | pulse width | 2.7 % | 2.7 % | -5.6 ps | 1 |
| sky130_fd_sc_hd__dfbbp_1 D capacitance | capacitance | 1.2 % | 1.2 % | +0.02 fF | 1 |
| sky130_fd_sc_hd__dfbbp_1 D fall_capacitance | capacitance | 1.7 % | 1.7 % | +0.03 fF | 1 |
| sky130_fd_sc_hd__dfbbp_1 D rise_capacitance | capacitance | 0.7 % | 0.7 % | +0.01 fF | 1 |
| sky130_fd_sc_hd__dfbbp_1 CLK->D hold_rising fall_constraint | hold | 8.7 % | 60.9 % | -16.1 ps | 9 |
| sky130_fd_sc_hd__dfbbp_1 CLK->D hold_rising rise_constraint | hold | 2.3 % | 6.9 % | -0.0 ps | 9 |
| sky130_fd_sc_hd__dfbbp_1 CLK->D setup_rising fall_constraint | setup | 11.8 % | 67.1 % | +31.0 ps | 9 |
| sky130_fd_sc_hd__dfbbp_1 CLK->D setup_rising rise_constraint | setup | 5.4 % | 224.6 % | -5.5 ps | 9 |
| sky130_fd_sc_hd__dfbbp_1 CLK->Q rising_edge cell_fall | delay | 2.2 % | 2.8 % | +11.4 ps | 49 |
| sky130_fd_sc_hd__dfbbp_1 CLK->Q rising_edge cell_rise | delay | 4.7 % | 6.1 % | +25.6 ps | 49 |
| sky130_fd_sc_hd__dfbbp_1 CLK->Q rising_edge fall_transition | transition | 2.5 % | 12.1 % | +1.3 ps | 49 |
| sky130_fd_sc_hd__dfbbp_1 CLK->Q rising_edge rise_transition | transition | 7.9 % | 9.7 % | +7.5 ps | 49 |
| sky130_fd_sc_hd__dfbbp_1 RESET_B->Q clear cell_fall | clear | 0.5 % | 1.4 % | +2.8 ps | 49 |
| sky130_fd_sc_hd__dfbbp_1 RESET_B->Q clear fall_transition | clear | 1.9 % | 9.7 % | +1.1 ps | 49 |
| sky130_fd_sc_hd__dfbbp_1 SET_B->Q preset cell_fall | preset | 0.8 % | 1.3 % | +3.4 ps | 49 |
| sky130_fd_sc_hd__dfbbp_1 SET_B->Q preset cell_rise | preset | 3.4 % | 5.0 % | -14.1 ps | 49 |
| sky130_fd_sc_hd__dfbbp_1 SET_B->Q preset fall_transition | preset | 1.9 % | 10.1 % | +1.0 ps | 49 |
| sky130_fd_sc_hd__dfbbp_1 SET_B->Q preset rise_transition | preset | 7.0 % | 7.6 % | +7.1 ps | 49 |
| sky130_fd_sc_hd__dfbbp_1 CLK->Q_N rising_edge cell_fall | delay | 3.8 % | 5.5 % | +20.9 ps | 49 |
| sky130_fd_sc_hd__dfbbp_1 CLK->Q_N rising_edge cell_rise | delay | 1.1 % | 1.9 % | +3.7 ps | 49 |
| sky130_fd_sc_hd__dfbbp_1 CLK->Q_N rising_edge fall_transition | transition | 2.9 % | 7.5 % | +0.3 ps | 49 |
| sky130_fd_sc_hd__dfbbp_1 CLK->Q_N rising_edge rise_transition | transition | 1.4 % | 3.9 % | -0.9 ps | 49 |
| sky130_fd_sc_hd__dfbbp_1 RESET_B->Q_N preset cell_rise | preset | 1.6 % | 2.8 % | -6.8 ps | 49 |
| sky130_fd_sc_hd__dfbbp_1 RESET_B->Q_N preset rise_transition | preset | 3.4 % | 4.5 % | -4.5 ps | 49 |
| sky130_fd_sc_hd__dfbbp_1 SET_B->Q_N clear cell_fall | clear | 5.1 % | 9.2 % | -29.0 ps | 49 |
| sky130_fd_sc_hd__dfbbp_1 SET_B->Q_N clear cell_rise | clear | 2.1 % | 3.5 % | -6.5 ps | 49 |
| sky130_fd_sc_hd__dfbbp_1 SET_B->Q_N clear fall_transition | clear | 8.8 % | 18.0 % | -11.8 ps | 49 |
| sky130_fd_sc_hd__dfbbp_1 SET_B->Q_N clear rise_transition | clear | 3.5 % | 5.0 % | -4.4 ps | 49 |
| sky130_fd_sc_hd__dfbbp_1 RESET_B capacitance | capacitance | 1.5 % | 1.5 % | -0.02 fF | 1 |
| sky130_fd_sc_hd__dfbbp_1 RESET_B fall_capacitance | capacitance | 0.8 % | 0.8 % | -0.01 fF | 1 |
| sky130_fd_sc_hd__dfbbp_1 RESET_B rise_capacitance | capacitance | 2.2 % | 2.2 % | -0.04 fF | 1 |
| sky130_fd_sc_hd__dfbbp_1 CLK->RESET_B recovery_rising rise_constraint | recovery | 9.6 % | 34.8 % | -8.4 ps | 9 |
| sky130_fd_sc_hd__dfbbp_1 CLK->RESET_B removal_rising rise_constraint | removal | 7.7 % | 23.6 % | +5.1 ps | 9 |
| sky130_fd_sc_hd__dfbbp_1 RESET_B->RESET_B min_pulse_width when !CLK&SET_B fall_constraint | pulse width | 6.4 % | 6.4 % | +14.0 ps | 1 |
| sky130_fd_sc_hd__dfbbp_1 SET_B->RESET_B non_seq_hold_rising rise_constraint | non_seq hold | 4.1 % | 20.8 % | +6.6 ps | 9 |
| sky130_fd_sc_hd__dfbbp_1 SET_B->RESET_B non_seq_setup_rising rise_constraint | non_seq setup | 13.9 % | 52.0 % | -23.4 ps | 9 |
| sky130_fd_sc_hd__dfbbp_1 SET_B capacitance | capacitance | 7.3 % | 7.3 % | +0.25 fF | 1 |
| sky130_fd_sc_hd__dfbbp_1 SET_B fall_capacitance | capacitance | 8.1 % | 8.1 % | +0.27 fF | 1 |
| sky130_fd_sc_hd__dfbbp_1 SET_B rise_capacitance | capacitance | 6.5 % | 6.5 % | +0.23 fF | 1 |
| sky130_fd_sc_hd__dfbbp_1 CLK->SET_B recovery_rising rise_constraint | recovery | 31.2 % | 72.2 % | +23.7 ps | 9 |
| sky130_fd_sc_hd__dfbbp_1 CLK->SET_B removal_rising rise_constraint | removal | 1.3 % | 128.6 % | -2.3 ps | 9 |
| sky130_fd_sc_hd__dfbbp_1 RESET_B->SET_B non_seq_hold_rising rise_constraint | non_seq hold | 13.9 % | 52.0 % | -23.4 ps | 9 |
| sky130_fd_sc_hd__dfbbp_1 RESET_B->SET_B non_seq_setup_rising rise_constraint | non_seq setup | 4.1 % | 20.8 % | +6.6 ps | 9 |
| sky130_fd_sc_hd__dfbbp_1 SET_B->SET_B min_pulse_width when !CLK&RESET_B fall_constraint | pulse width | 4.1 % | 4.1 % | +10.3 ps | 1 |
| sky130_fd_sc_hd__dfrtn_1 CLK_N capacitance | capacitance | 1.1 % | 1.1 % | -0.02 fF | 1 |
| sky130_fd_sc_hd__dfrtn_1 CLK_N fall_capacitance | capacitance | 0.3 % | 0.3 % | -0.00 fF | 1 |
| sky130_fd_sc_hd__dfrtn_1 CLK_N rise_capacitance | capacitance | 1.9 % | 1.9 % | -0.04 fF | 1 |
| sky130_fd_sc_hd__dfrtn_1 CLK_N->CLK_N min_pulse_width fall_constraint | pulse width | 6.2 % | 6.2 % | +11.4 ps | 1 |
| sky130_fd_sc_hd__dfrtn_1 CLK_N->CLK_N min_pulse_width rise_constraint | pulse width | 7.3 % | 7.3 % | -15.2 ps | 1 |
| sky130_fd_sc_hd__dfrtn_1 D capacitance | capacitance | 0.4 % | 0.4 % | -0.01 fF | 1 |
| sky130_fd_sc_hd__dfrtn_1 D fall_capacitance | capacitance | 1.8 % | 1.8 % | +0.03 fF | 1 |
| sky130_fd_sc_hd__dfrtn_1 D rise_capacitance | capacitance | 2.2 % | 2.2 % | -0.05 fF | 1 |
| sky130_fd_sc_hd__dfrtn_1 CLK_N->D hold_falling fall_constraint | hold | 16.5 % | 112.7 % | +29.0 ps | 9 |
| sky130_fd_sc_hd__dfrtn_1 CLK_N->D hold_falling rise_constraint | hold | 10.0 % | 111.9 % | +22.4 ps | 9 |
| sky130_fd_sc_hd__dfrtn_1 CLK_N->D setup_falling fall_constraint | setup | 4.6 % | 23.8 % | +3.2 ps | 9 |
| sky130_fd_sc_hd__dfrtn_1 CLK_N->D setup_falling rise_constraint | setup | 14.3 % | 84.5 % | -23.3 ps | 9 |
| sky130_fd_sc_hd__dfrtn_1 CLK_N->Q falling_edge cell_fall | delay | 5.4 % | 7.6 % | +22.1 ps | 49 |
| sky130_fd_sc_hd__dfrtn_1 CLK_N->Q falling_edge cell_rise | delay | 7.1 % | 8.0 % | +37.6 ps | 49 |
| sky130_fd_sc_hd__dfrtn_1 CLK_N->Q falling_edge fall_transition | transition | 2.2 % | 7.5 % | +0.5 ps | 49 |
| sky130_fd_sc_hd__dfrtn_1 CLK_N->Q falling_edge rise_transition | transition | 8.7 % | 10.0 % | +8.4 ps | 49 |
| sky130_fd_sc_hd__dfrtn_1 RESET_B->Q clear cell_fall | clear | 1.6 % | 3.9 % | +6.0 ps | 49 |
| sky130_fd_sc_hd__dfrtn_1 RESET_B->Q clear fall_transition | clear | 2.2 % | 6.7 % | +0.6 ps | 49 |
| sky130_fd_sc_hd__dfrtn_1 RESET_B capacitance | capacitance | 5.2 % | 5.2 % | +0.18 fF | 1 |
| sky130_fd_sc_hd__dfrtn_1 RESET_B fall_capacitance | capacitance | 7.2 % | 7.2 % | +0.25 fF | 1 |
| sky130_fd_sc_hd__dfrtn_1 RESET_B rise_capacitance | capacitance | 3.1 % | 3.1 % | +0.11 fF | 1 |
| sky130_fd_sc_hd__dfrtn_1 CLK_N->RESET_B recovery_falling rise_constraint | recovery | 3.2 % | 68.3 % | +2.6 ps | 9 |
| sky130_fd_sc_hd__dfrtn_1 CLK_N->RESET_B removal_falling rise_constraint | removal | 3.1 % | 4.1 % | +23.2 ps | 9 |
| sky130_fd_sc_hd__dfrtn_1 RESET_B->RESET_B min_pulse_width when CLK_N fall_constraint | pulse width | 43.0 % | 43.0 % | -134.0 ps | 1 |
| sky130_fd_sc_hd__dfrtp_1 CLK capacitance | capacitance | 0.3 % | 0.3 % | -0.01 fF | 1 |
| sky130_fd_sc_hd__dfrtp_1 CLK fall_capacitance | capacitance | 0.2 % | 0.2 % | -0.00 fF | 1 |
| sky130_fd_sc_hd__dfrtp_1 CLK rise_capacitance | capacitance | 0.5 % | 0.5 % | -0.01 fF | 1 |
| sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width fall_constraint | pulse width | 2.4 % | 2.4 % | +5.1 ps | 1 |
| sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width rise_constraint | pulse width | 1.9 % | 1.9 % | +2.9 ps | 1 |
| sky130_fd_sc_hd__dfrtp_1 D capacitance | capacitance | 0.6 % | 0.6 % | -0.01 fF | 1 |
| sky130_fd_sc_hd__dfrtp_1 D fall_capacitance | capacitance | 4.3 % | 4.3 % | -0.08 fF | 1 |
| sky130_fd_sc_hd__dfrtp_1 D rise_capacitance | capacitance | 2.9 % | 2.9 % | +0.06 fF | 1 |
| sky130_fd_sc_hd__dfrtp_1 CLK->D hold_rising fall_constraint | hold | 8.0 % | 29.5 % | +10.6 ps | 9 |
| sky130_fd_sc_hd__dfrtp_1 CLK->D hold_rising rise_constraint | hold | 2.5 % | 7.8 % | -1.6 ps | 9 |
| sky130_fd_sc_hd__dfrtp_1 CLK->D setup_rising fall_constraint | setup | 4.3 % | 127.9 % | +7.9 ps | 9 |
| sky130_fd_sc_hd__dfrtp_1 CLK->D setup_rising rise_constraint | setup | 14.3 % | 29.4 % | +11.6 ps | 9 |
| sky130_fd_sc_hd__dfrtp_1 CLK->Q rising_edge cell_fall | delay | 4.1 % | 6.1 % | +20.2 ps | 49 |
| sky130_fd_sc_hd__dfrtp_1 CLK->Q rising_edge cell_rise | delay | 5.6 % | 7.6 % | +20.0 ps | 49 |
| sky130_fd_sc_hd__dfrtp_1 CLK->Q rising_edge fall_transition | transition | 2.0 % | 7.4 % | +0.7 ps | 49 |
| sky130_fd_sc_hd__dfrtp_1 CLK->Q rising_edge rise_transition | transition | 8.7 % | 9.9 % | +8.5 ps | 49 |
| sky130_fd_sc_hd__dfrtp_1 RESET_B->Q clear cell_fall | clear | 1.6 % | 3.9 % | +6.0 ps | 49 |
| sky130_fd_sc_hd__dfrtp_1 RESET_B->Q clear fall_transition | clear | 2.2 % | 6.8 % | +0.3 ps | 49 |
| sky130_fd_sc_hd__dfrtp_1 RESET_B capacitance | capacitance | 4.1 % | 4.1 % | +0.15 fF | 1 |
| sky130_fd_sc_hd__dfrtp_1 RESET_B fall_capacitance | capacitance | 5.2 % | 5.2 % | +0.19 fF | 1 |
| sky130_fd_sc_hd__dfrtp_1 RESET_B rise_capacitance | capacitance | 3.0 % | 3.0 % | +0.11 fF | 1 |
| sky130_fd_sc_hd__dfrtp_1 CLK->RESET_B recovery_rising rise_constraint | recovery | 10.9 % | 228.7 % | +24.9 ps | 9 |
| sky130_fd_sc_hd__dfrtp_1 CLK->RESET_B removal_rising rise_constraint | removal | 2.6 % | 6.2 % | -17.2 ps | 9 |
| sky130_fd_sc_hd__dfrtp_1 RESET_B->RESET_B min_pulse_width when !CLK fall_constraint | pulse width | 1.8 % | 1.8 % | -3.3 ps | 1 |
| sky130_fd_sc_hd__dfstp_4 CLK capacitance | capacitance | 0.9 % | 0.9 % | -0.02 fF | 1 |
| sky130_fd_sc_hd__dfstp_4 CLK fall_capacitance | capacitance | 0.6 % | 0.6 % | -0.01 fF | 1 |
| sky130_fd_sc_hd__dfstp_4 CLK rise_capacitance | capacitance | 1.1 % | 1.1 % | -0.02 fF | 1 |
| sky130_fd_sc_hd__dfstp_4 CLK->CLK min_pulse_width fall_constraint | pulse width | 1.6 % | 1.6 % | +3.0 ps | 1 |
| sky130_fd_sc_hd__dfstp_4 CLK->CLK min_pulse_width rise_constraint | pulse width | 18.2 % | 18.2 % | -69.2 ps | 1 |
| sky130_fd_sc_hd__dfstp_4 D capacitance | capacitance | 3.1 % | 3.1 % | -0.07 fF | 1 |
| sky130_fd_sc_hd__dfstp_4 D fall_capacitance | capacitance | 2.6 % | 2.6 % | -0.06 fF | 1 |
| sky130_fd_sc_hd__dfstp_4 D rise_capacitance | capacitance | 3.6 % | 3.6 % | -0.09 fF | 1 |
| sky130_fd_sc_hd__dfstp_4 CLK->D hold_rising fall_constraint | hold | 4.9 % | 21.5 % | -2.5 ps | 9 |
| sky130_fd_sc_hd__dfstp_4 CLK->D hold_rising rise_constraint | hold | 4.6 % | 7.5 % | -0.0 ps | 9 |
| sky130_fd_sc_hd__dfstp_4 CLK->D setup_rising fall_constraint | setup | 4.6 % | 10.7 % | +2.1 ps | 9 |
| sky130_fd_sc_hd__dfstp_4 CLK->D setup_rising rise_constraint | setup | 6.0 % | 20.2 % | -5.0 ps | 9 |
| sky130_fd_sc_hd__dfstp_4 CLK->Q rising_edge cell_fall | delay | 2.8 % | 4.3 % | +16.5 ps | 49 |
| sky130_fd_sc_hd__dfstp_4 CLK->Q rising_edge cell_rise | delay | 1.4 % | 7.7 % | +4.4 ps | 49 |
| sky130_fd_sc_hd__dfstp_4 CLK->Q rising_edge fall_transition | transition | 8.7 % | 12.3 % | +1.2 ps | 49 |
| sky130_fd_sc_hd__dfstp_4 CLK->Q rising_edge rise_transition | transition | 8.0 % | 13.0 % | -6.1 ps | 49 |
| sky130_fd_sc_hd__dfstp_4 SET_B->Q preset cell_rise | preset | 13.3 % | 15.2 % | -66.2 ps | 49 |
| sky130_fd_sc_hd__dfstp_4 SET_B->Q preset rise_transition | preset | 9.6 % | 13.3 % | -6.7 ps | 49 |
| sky130_fd_sc_hd__dfstp_4 SET_B capacitance | capacitance | 9.5 % | 9.5 % | +0.32 fF | 1 |
| sky130_fd_sc_hd__dfstp_4 SET_B fall_capacitance | capacitance | 8.8 % | 8.8 % | +0.29 fF | 1 |
| sky130_fd_sc_hd__dfstp_4 SET_B rise_capacitance | capacitance | 10.2 % | 10.2 % | +0.35 fF | 1 |
| sky130_fd_sc_hd__dfstp_4 CLK->SET_B recovery_rising rise_constraint | recovery | 2.0 % | 8.1 % | -5.8 ps | 9 |
| sky130_fd_sc_hd__dfstp_4 CLK->SET_B removal_rising rise_constraint | removal | 1.9 % | 5.9 % | +4.7 ps | 9 |
| sky130_fd_sc_hd__dfstp_4 SET_B->SET_B min_pulse_width when !CLK fall_constraint | pulse width | 29.6 % | 29.6 % | -71.1 ps | 1 |
| sky130_fd_sc_hd__inv_1 A capacitance | capacitance | 4.5 % | 4.5 % | +0.10 fF | 1 |
| sky130_fd_sc_hd__inv_1 A fall_capacitance | capacitance | 7.7 % | 7.7 % | +0.17 fF | 1 |
| sky130_fd_sc_hd__inv_1 A rise_capacitance | capacitance | 1.6 % | 1.6 % | +0.04 fF | 1 |
| sky130_fd_sc_hd__inv_1 A->Y combinational cell_fall | delay | 2.7 % | 33.2 % | +5.1 ps | 49 |
| sky130_fd_sc_hd__inv_1 A->Y combinational cell_rise | delay | 9.2 % | 12.7 % | +19.4 ps | 49 |
| sky130_fd_sc_hd__inv_1 A->Y combinational fall_transition | transition | 1.9 % | 10.4 % | +1.3 ps | 49 |
| sky130_fd_sc_hd__inv_1 A->Y combinational rise_transition | transition | 12.9 % | 22.5 % | +12.3 ps | 49 |
| sky130_fd_sc_hd__nand2_1 A capacitance | capacitance | 4.1 % | 4.1 % | +0.10 fF | 1 |
| sky130_fd_sc_hd__nand2_1 A fall_capacitance | capacitance | 5.4 % | 5.4 % | +0.12 fF | 1 |
| sky130_fd_sc_hd__nand2_1 A rise_capacitance | capacitance | 3.0 % | 3.0 % | +0.07 fF | 1 |
| sky130_fd_sc_hd__nand2_1 B capacitance | capacitance | 0.2 % | 0.2 % | -0.00 fF | 1 |
| sky130_fd_sc_hd__nand2_1 B fall_capacitance | capacitance | 0.8 % | 0.8 % | +0.02 fF | 1 |
| sky130_fd_sc_hd__nand2_1 B rise_capacitance | capacitance | 1.0 % | 1.0 % | -0.02 fF | 1 |
| sky130_fd_sc_hd__nand2_1 A->Y combinational when B cell_fall | delay | 11.0 % | 84.7 % | +17.8 ps | 49 |
| sky130_fd_sc_hd__nand2_1 A->Y combinational when B cell_rise | delay | 7.8 % | 10.9 % | +14.4 ps | 49 |
| sky130_fd_sc_hd__nand2_1 A->Y combinational when B fall_transition | transition | 10.6 % | 24.5 % | +9.9 ps | 49 |
| sky130_fd_sc_hd__nand2_1 A->Y combinational when B rise_transition | transition | 9.7 % | 24.2 % | +10.7 ps | 49 |
| sky130_fd_sc_hd__nand2_1 B->Y combinational when A cell_fall | delay | 9.5 % | 49.3 % | +15.5 ps | 49 |
| sky130_fd_sc_hd__nand2_1 B->Y combinational when A cell_rise | delay | 7.4 % | 9.9 % | +16.7 ps | 49 |
| sky130_fd_sc_hd__nand2_1 B->Y combinational when A fall_transition | transition | 10.6 % | 24.5 % | +8.4 ps | 49 |
| sky130_fd_sc_hd__nand2_1 B->Y combinational when A rise_transition | transition | 10.6 % | 19.5 % | +12.6 ps | 49 |

Histograms: [kit_error_capacitance](tt_025C_1v80/kit_error_capacitance.png), [kit_error_delay](tt_025C_1v80/kit_error_delay.png), [kit_error_transition](tt_025C_1v80/kit_error_transition.png)

Direction (run tt_025C_1v80-20261218T074743Z-91ad95af): where the output rises (cell_rise, rise_transition; 196 points) our values differ from the kit's by a signed median of +8.2 %; where it falls (196 points), by +3.2 %. Relative to the kit, the pull-up side is the slower one in these simulations.

Constraints against the kit, every measured table (from `libs/ungated/heldreset_tables__tt_025C_1v80.lib`): [constraints_vs_kit_dfrtp_1](tt_025C_1v80/constraints_vs_kit_dfrtp_1.png), [constraints_vs_kit_dfrtn_1](tt_025C_1v80/constraints_vs_kit_dfrtn_1.png), [constraints_vs_kit_dfstp_4](tt_025C_1v80/constraints_vs_kit_dfstp_4.png), [constraints_vs_kit_dfbbp_1](tt_025C_1v80/constraints_vs_kit_dfbbp_1.png)

Non-sequential tables against their partners (run tt_025C_1v80-20261218T074743Z-91ad95af; one event, two tables, each from its own searches):

- sky130_fd_sc_hd__dfbbp_1: non_seq_setup_rising of RESET_B against SET_B and non_seq_hold_rising of SET_B against RESET_B, transposed: largest difference 0.000 ps.
- sky130_fd_sc_hd__dfbbp_1: non_seq_setup_rising of SET_B against RESET_B and non_seq_hold_rising of RESET_B against SET_B, transposed: largest difference 0.000 ps.

## How much the answers move with the choices

Each choice measured both ways at one point (run tt_025C_1v80-20261218T074743Z-91ad95af; constraints by plain bisection to the same resolution). The library takes the written one.

| choice | point | written | other | other - written |
|---|---|---|---|---|
| clock level under an asynchronous pulse: inactive (written) / active | sky130_fd_sc_hd__dfrtp_1 min_pulse_width RESET_B fall_constraint at 0.01 ns | 177.4 ps | 298.9 ps | +121.5 ps |
| clock level under an asynchronous pulse: inactive (written) / active | sky130_fd_sc_hd__dfrtn_1 min_pulse_width RESET_B fall_constraint at 0.01 ns | 177.4 ps | 298.9 ps | +121.5 ps |
| clock level under an asynchronous pulse: inactive (written) / active | sky130_fd_sc_hd__dfstp_4 min_pulse_width SET_B fall_constraint at 0.01 ns | 169.0 ps | 128.0 ps | -41.0 ps |
| load on the other output (Q_N) in delay runs: 0.0005 pF (written) / 0.153819 pF, its index's largest | sky130_fd_sc_hd__dfbbp_1 clock_to_q CLK->Q cell_rise at (0.122474 ns, 0.00917788 pF) | 588.6 ps | 583.5 ps | -5.1 ps |
| load on the other output (Q) in delay runs: 0.0005 pF (written) / 0.168467 pF, its index's largest | sky130_fd_sc_hd__dfbbp_1 clock_to_q CLK->Q_N cell_rise at (0.122474 ns, 0.00876979 pF) | 463.8 ps | 463.7 ps | -0.1 ps |
| clock level under an asynchronous pulse: inactive (written) / active | sky130_fd_sc_hd__dfbbp_1 min_pulse_width RESET_B fall_constraint at 0.01 ns | 232.1 ps | 203.2 ps | -28.9 ps |
| D during non_seq runs: low (written) / high | sky130_fd_sc_hd__dfbbp_1 non_seq_setup RESET_B/SET_B at (0.5 ns, 0.5 ns) | -191.0 ps | -189.2 ps | +1.8 ps |
| D during non_seq runs: low (written) / high | sky130_fd_sc_hd__dfbbp_1 non_seq_setup SET_B/RESET_B at (0.5 ns, 0.5 ns) | 224.8 ps | 224.1 ps | -0.7 ps |
| clock level under an asynchronous pulse: inactive (written) / active | sky130_fd_sc_hd__dfbbp_1 min_pulse_width SET_B fall_constraint at 0.01 ns | 262.4 ps | 210.1 ps | -52.2 ps |

## Stress parameters from the layout

Every extracted MOSFET of run tt_025C_1v80-20261218T074743Z-91ad95af with its sa, sb, sd (um) computed from its own diffusion geometry, beside the kit CDL's values for the device it corresponds to (the CDL gives schematic defaults). W, L in um. The rows of sky130_fd_sc_hd__inv_4 come from the driver experiment's extraction (run driver-tt_025C_1v80-20261217T1446Z).

| cell | device | model | W | L | sa | sb | sd | nf | CDL device | CDL sa | CDL sb | CDL sd |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | X0 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1.667 | 3.1 | 0.21 | 1 | ambiguous: MI656, MI34 | - | - | - |
| sky130_fd_sc_hd__dfrtp_1 | X1 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | 4.37 | 1.94 | 0.33 | 1 | ambiguous: MI42, MI4, MI655, MI649 | - | - | - |
| sky130_fd_sc_hd__dfrtp_1 | X2 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 4.205 | 0.26 | 0.305 | 1 | ambiguous: MI656, MI34 | - | - | - |
| sky130_fd_sc_hd__dfrtp_1 | X3 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1.215 | 1.445 | 0.345 | 1 | ambiguous: MI43, MI664, MI31, MI650 | - | - | - |
| sky130_fd_sc_hd__dfrtp_1 | X4 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | 3.825 | 2.485 | 0.345 | 1 | ambiguous: MI42, MI4, MI655, MI649 | - | - | - |
| sky130_fd_sc_hd__dfrtp_1 | X5 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 2.139 | 2.607 | 0.21 | 1 | ambiguous: MI657, MI33 | - | - | - |
| sky130_fd_sc_hd__dfrtp_1 | X6 | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 0.297 | 0.26 | 0 | 1 | MI660 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfrtp_1 | X7 | sky130_fd_pr__pfet_01v8_hvt | 0.64 | 0.15 | 0.26 | 0.68 | 0.27 | 1 | MI45 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfrtp_1 | X8 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 0.26 | 2.4 | 0.31 | 1 | MI40 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfrtp_1 | X9 | sky130_fd_pr__nfet_01v8 | 0.64 | 0.15 | 0.7071 | 0.6136 | 0.345 | 1 | MI647 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfrtp_1 | X10 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 0.68 | 0.26 | 0.27 | 1 | ambiguous: MI46, MI654 | - | - | - |
| sky130_fd_sc_hd__dfrtp_1 | X11 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 0.755 | 2.08 | 0.28 | 1 | ambiguous: MI43, MI664, MI31, MI650 | - | - | - |
| sky130_fd_sc_hd__dfrtp_1 | X12 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 3.438 | 0.715 | 0.305 | 1 | ambiguous: MI657, MI33 | - | - | - |
| sky130_fd_sc_hd__dfrtp_1 | X13 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | 1 | 5.31 | 0.325 | 1 | ambiguous: MI42, MI4, MI655, MI649 | - | - | - |
| sky130_fd_sc_hd__dfrtp_1 | X14 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 0.72 | 1.94 | 0.31 | 1 | ambiguous: MI43, MI664, MI31, MI650 | - | - | - |
| sky130_fd_sc_hd__dfrtp_1 | X15 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 0.525 | 1.632 | 0.325 | 1 | MI39 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfrtp_1 | X16 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1.605 | 1.23 | 0.27 | 1 | ambiguous: MI662, MI658, MI30 | - | - | - |
| sky130_fd_sc_hd__dfrtp_1 | X17 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 2.565 | 0.27 | 0.27 | 1 | ambiguous: MI662, MI658, MI30 | - | - | - |
| sky130_fd_sc_hd__dfrtp_1 | X18 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1.185 | 1.65 | 0.27 | 1 | ambiguous: MI43, MI664, MI31, MI650 | - | - | - |
| sky130_fd_sc_hd__dfrtp_1 | X19 | sky130_fd_pr__pfet_01v8_hvt | 0.64 | 0.15 | 0.68 | 0.26 | 0.27 | 1 | MI47 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfrtp_1 | X20 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 2.145 | 0.69 | 0.27 | 1 | ambiguous: MI659, MI32 | - | - | - |
| sky130_fd_sc_hd__dfrtp_1 | X21 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1.915 | 0.745 | 0.335 | 1 | ambiguous: MI662, MI658, MI30 | - | - | - |
| sky130_fd_sc_hd__dfrtp_1 | X22 | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 0.3135 | 0.26 | 0 | 1 | MI653 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfrtp_1 | X23 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | 1.48 | 4.83 | 0.33 | 1 | ambiguous: MI42, MI4, MI655, MI649 | - | - | - |
| sky130_fd_sc_hd__dfrtp_1 | X24 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1.555 | 1.46 | 0.33 | 1 | ambiguous: MI46, MI654 | - | - | - |
| sky130_fd_sc_hd__dfrtp_1 | X25 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 2.4 | 0.26 | 0.335 | 1 | ambiguous: MI659, MI32 | - | - | - |
| sky130_fd_sc_hd__dfrtp_1 | X26 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 0.26 | 0.68 | 0.27 | 1 | MI44 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfrtp_1 | X27 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 0.26 | 0.5355 | 0.345 | 1 | MI648 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfrtn_1 | X0 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1.667 | 3.1 | 0.21 | 1 | ambiguous: MI656, MI34 | - | - | - |
| sky130_fd_sc_hd__dfrtn_1 | X1 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | 4.37 | 1.94 | 0.33 | 1 | ambiguous: MI42, MI4, MI655, MI649 | - | - | - |
| sky130_fd_sc_hd__dfrtn_1 | X2 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 4.205 | 0.26 | 0.305 | 1 | ambiguous: MI656, MI34 | - | - | - |
| sky130_fd_sc_hd__dfrtn_1 | X3 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1.215 | 1.445 | 0.345 | 1 | ambiguous: MI43, MI664, MI31, MI650 | - | - | - |
| sky130_fd_sc_hd__dfrtn_1 | X4 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | 3.825 | 2.485 | 0.345 | 1 | ambiguous: MI42, MI4, MI655, MI649 | - | - | - |
| sky130_fd_sc_hd__dfrtn_1 | X5 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 2.139 | 2.607 | 0.21 | 1 | ambiguous: MI657, MI33 | - | - | - |
| sky130_fd_sc_hd__dfrtn_1 | X6 | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 0.297 | 0.26 | 0 | 1 | MI660 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfrtn_1 | X7 | sky130_fd_pr__pfet_01v8_hvt | 0.64 | 0.15 | 0.26 | 0.68 | 0.27 | 1 | MI45 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfrtn_1 | X8 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 0.26 | 2.4 | 0.31 | 1 | MI40 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfrtn_1 | X9 | sky130_fd_pr__nfet_01v8 | 0.64 | 0.15 | 0.7071 | 0.6136 | 0.345 | 1 | MI647 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfrtn_1 | X10 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 0.68 | 0.26 | 0.27 | 1 | ambiguous: MI46, MI654 | - | - | - |
| sky130_fd_sc_hd__dfrtn_1 | X11 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 0.755 | 2.08 | 0.28 | 1 | ambiguous: MI43, MI664, MI31, MI650 | - | - | - |
| sky130_fd_sc_hd__dfrtn_1 | X12 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 3.438 | 0.715 | 0.305 | 1 | ambiguous: MI657, MI33 | - | - | - |
| sky130_fd_sc_hd__dfrtn_1 | X13 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | 1 | 5.31 | 0.325 | 1 | ambiguous: MI42, MI4, MI655, MI649 | - | - | - |
| sky130_fd_sc_hd__dfrtn_1 | X14 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 0.72 | 1.94 | 0.31 | 1 | ambiguous: MI43, MI664, MI31, MI650 | - | - | - |
| sky130_fd_sc_hd__dfrtn_1 | X15 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 0.525 | 1.632 | 0.325 | 1 | MI39 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfrtn_1 | X16 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1.605 | 1.23 | 0.27 | 1 | ambiguous: MI662, MI658, MI30 | - | - | - |
| sky130_fd_sc_hd__dfrtn_1 | X17 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 2.565 | 0.27 | 0.27 | 1 | ambiguous: MI662, MI658, MI30 | - | - | - |
| sky130_fd_sc_hd__dfrtn_1 | X18 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1.185 | 1.65 | 0.27 | 1 | ambiguous: MI43, MI664, MI31, MI650 | - | - | - |
| sky130_fd_sc_hd__dfrtn_1 | X19 | sky130_fd_pr__pfet_01v8_hvt | 0.64 | 0.15 | 0.68 | 0.26 | 0.27 | 1 | MI47 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfrtn_1 | X20 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 2.145 | 0.69 | 0.27 | 1 | ambiguous: MI659, MI32 | - | - | - |
| sky130_fd_sc_hd__dfrtn_1 | X21 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1.915 | 0.745 | 0.335 | 1 | ambiguous: MI662, MI658, MI30 | - | - | - |
| sky130_fd_sc_hd__dfrtn_1 | X22 | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 0.3135 | 0.26 | 0 | 1 | MI653 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfrtn_1 | X23 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | 1.48 | 4.83 | 0.33 | 1 | ambiguous: MI42, MI4, MI655, MI649 | - | - | - |
| sky130_fd_sc_hd__dfrtn_1 | X24 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1.555 | 1.46 | 0.33 | 1 | ambiguous: MI46, MI654 | - | - | - |
| sky130_fd_sc_hd__dfrtn_1 | X25 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 2.4 | 0.26 | 0.335 | 1 | ambiguous: MI659, MI32 | - | - | - |
| sky130_fd_sc_hd__dfrtn_1 | X26 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 0.26 | 0.68 | 0.27 | 1 | MI44 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfrtn_1 | X27 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 0.26 | 0.5355 | 0.345 | 1 | MI648 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfstp_4 | X0 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 0.3948 | 0.26 | 0.33 | 1 | MI648 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfstp_4 | X1 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1.038 | 1.19 | 0.33 | 1 | ambiguous: MI36, MI654, MI46, MI652 | - | - | - |
| sky130_fd_sc_hd__dfstp_4 | X2 | sky130_fd_pr__pfet_01v8_hvt | 0.64 | 0.15 | 0.26 | 2.415 | 0.325 | 1 | ambiguous: MI47, MI663 | - | - | - |
| sky130_fd_sc_hd__dfstp_4 | X3 | sky130_fd_pr__nfet_01v8 | 0.54 | 0.15 | 0.932 | 0.26 | 0.47 | 1 | MI647 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfstp_4 | X4 | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 0.9247 | 1.52 | 0.27 | 1 | MI653 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfstp_4 | X5 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 3.135 | 1.52 | 0.21 | 1 | ambiguous: MI37, MI662, MI6, MI658 | - | - | - |
| sky130_fd_sc_hd__dfstp_4 | X6 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 4.035 | 0.62 | 0.21 | 1 | ambiguous: MI38, MI43, MI664, MI5 | - | - | - |
| sky130_fd_sc_hd__dfstp_4 | X7 | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 0.9215 | 1.52 | 0.27 | 1 | MI660 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfstp_4 | X8 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 2.715 | 1.94 | 0.27 | 1 | ambiguous: MI37, MI662, MI6, MI658 | - | - | - |
| sky130_fd_sc_hd__dfstp_4 | X9 | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 1.363 | 1.1 | 0.27 | 1 | MI653 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfstp_4 | X10 | sky130_fd_pr__pfet_01v8_hvt | 0.64 | 0.15 | 0.26 | 0.68 | 0.27 | 1 | MI45 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfstp_4 | X11 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | 1.285 | 1.67 | 0.33 | 1 | ambiguous: MI42, MI655 | - | - | - |
| sky130_fd_sc_hd__dfstp_4 | X12 | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 2.219 | 0.26 | 0.27 | 1 | MI653 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfstp_4 | X13 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 0.26 | 2.44 | 0.21 | 1 | ambiguous: MI36, MI654, MI46, MI652 | - | - | - |
| sky130_fd_sc_hd__dfstp_4 | X14 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | 0.735 | 2.22 | 0.325 | 1 | ambiguous: MI42, MI655 | - | - | - |
| sky130_fd_sc_hd__dfstp_4 | X15 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 0.26 | 0.5483 | 0.335 | 1 | MI40 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfstp_4 | X16 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 2.295 | 2.36 | 0.27 | 1 | ambiguous: MI659, MI24 | - | - | - |
| sky130_fd_sc_hd__dfstp_4 | X17 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1.1 | 1.6 | 0.21 | 1 | ambiguous: MI656, MI34, MI26, MI27 | - | - | - |
| sky130_fd_sc_hd__dfstp_4 | X18 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1.165 | 3.49 | 0.27 | 1 | ambiguous: MI38, MI43, MI664, MI5 | - | - | - |
| sky130_fd_sc_hd__dfstp_4 | X19 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 0.62 | 2.08 | 0.21 | 1 | ambiguous: MI656, MI34, MI26, MI27 | - | - | - |
| sky130_fd_sc_hd__dfstp_4 | X20 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 0.745 | 3.91 | 0.27 | 1 | ambiguous: MI38, MI43, MI664, MI5 | - | - | - |
| sky130_fd_sc_hd__dfstp_4 | X21 | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 1.36 | 1.1 | 0.27 | 1 | MI660 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfstp_4 | X22 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1.46 | 1.24 | 0.21 | 1 | ambiguous: MI656, MI34, MI26, MI27 | - | - | - |
| sky130_fd_sc_hd__dfstp_4 | X23 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 0.26 | 2.415 | 0.325 | 1 | ambiguous: MI36, MI654, MI46, MI652 | - | - | - |
| sky130_fd_sc_hd__dfstp_4 | X24 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 0.68 | 0.26 | 0.27 | 1 | ambiguous: MI36, MI654, MI46, MI652 | - | - | - |
| sky130_fd_sc_hd__dfstp_4 | X25 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1.765 | 2.89 | 0.38 | 1 | ambiguous: MI37, MI662, MI6, MI658 | - | - | - |
| sky130_fd_sc_hd__dfstp_4 | X26 | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 1.79 | 0.68 | 0.27 | 1 | MI660 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfstp_4 | X27 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1.82 | 0.88 | 0.21 | 1 | ambiguous: MI25, MI657 | - | - | - |
| sky130_fd_sc_hd__dfstp_4 | X28 | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 0.4519 | 1.94 | 0.27 | 1 | MI660 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfstp_4 | X29 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 3.495 | 1.16 | 0.21 | 1 | ambiguous: MI38, MI43, MI664, MI5 | - | - | - |
| sky130_fd_sc_hd__dfstp_4 | X30 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 4.395 | 0.26 | 0.21 | 1 | ambiguous: MI37, MI662, MI6, MI658 | - | - | - |
| sky130_fd_sc_hd__dfstp_4 | X31 | sky130_fd_pr__pfet_01v8_hvt | 0.64 | 0.15 | 0.68 | 0.26 | 0.27 | 1 | ambiguous: MI47, MI663 | - | - | - |
| sky130_fd_sc_hd__dfstp_4 | X32 | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 2.216 | 0.26 | 0.27 | 1 | MI660 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfstp_4 | X33 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1.869 | 0.62 | 0.21 | 1 | ambiguous: MI25, MI657 | - | - | - |
| sky130_fd_sc_hd__dfstp_4 | X34 | sky130_fd_pr__nfet_01v8 | 0.64 | 0.15 | 0.26 | 0.5705 | 0.325 | 1 | MI39 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfstp_4 | X35 | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 0.4551 | 1.94 | 0.27 | 1 | MI653 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfstp_4 | X36 | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 1.793 | 0.68 | 0.27 | 1 | MI653 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfstp_4 | X37 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 2.29 | 0.26 | 0.21 | 1 | ambiguous: MI656, MI34, MI26, MI27 | - | - | - |
| sky130_fd_sc_hd__dfstp_4 | X38 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 0.26 | 0.74 | 0.33 | 1 | ambiguous: MI659, MI24 | - | - | - |
| sky130_fd_sc_hd__dfstp_4 | X39 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 0.26 | 0.68 | 0.27 | 1 | MI44 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfbbp_1 | X0 | sky130_fd_pr__nfet_01v8 | 0.64 | 0.15 | 1.386 | 0.26 | 0.27 | 1 | ambiguous: MI676, MI677, MI630, MI3 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X1 | sky130_fd_pr__pfet_01v8_hvt | 0.64 | 0.15 | 0.26 | 0.745 | 0.335 | 1 | MI643 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfbbp_1 | X2 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1.026 | 1.7 | 0.28 | 1 | ambiguous: MI46, MI649, MI654, MI652 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X3 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 1.183 | 0.26 | 0.21 | 1 | ambiguous: MI670, MI678, MI11 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X4 | sky130_fd_pr__pfet_01v8_hvt | 0.64 | 0.15 | 0.26 | 0.68 | 0.27 | 1 | MI45 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfbbp_1 | X5 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 0.26 | 7.03 | 0.315 | 1 | MI665 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfbbp_1 | X6 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 5.65 | 1.64 | 0.39 | 1 | ambiguous: MI662, MI650 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X7 | sky130_fd_pr__nfet_01v8 | 0.64 | 0.15 | 1.382 | 0.26 | 0.27 | 1 | ambiguous: MI676, MI677, MI630, MI3 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X8 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | 0.735 | 2.74 | 0.325 | 1 | ambiguous: MI648, MI655, MI42, MI668 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X9 | sky130_fd_pr__pfet_01v8_hvt | 0.64 | 0.15 | 0.26 | 0.735 | 0.325 | 1 | ambiguous: MI47, MI663 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X10 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 6.19 | 1.1 | 0.33 | 1 | ambiguous: MI679, MI10 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X11 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | 1.265 | 2.21 | 0.33 | 1 | ambiguous: MI648, MI655, MI42, MI668 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X12 | sky130_fd_pr__nfet_01v8 | 0.64 | 0.15 | 0.6816 | 0.68 | 0.27 | 1 | ambiguous: MI676, MI677, MI630, MI3 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X13 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 5.06 | 2.23 | 0.27 | 1 | ambiguous: MI669, MI664, MI43, MI656 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X14 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 0.5542 | 0.62 | 0.21 | 1 | ambiguous: MI9, MI680 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X15 | sky130_fd_pr__nfet_01v8 | 0.64 | 0.15 | 0.26 | 0.5837 | 0.325 | 1 | MI667 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfbbp_1 | X16 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 0.68 | 0.26 | 0.27 | 1 | ambiguous: MI46, MI649, MI654, MI652 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X17 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 4.64 | 2.65 | 0.27 | 1 | ambiguous: MI669, MI664, MI43, MI656 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X18 | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 0.4519 | 0.26 | 0.325 | 1 | MI660 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfbbp_1 | X19 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 2.275 | 5.015 | 0.38 | 1 | ambiguous: MI679, MI10 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X20 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1.833 | 1.18 | 0.35 | 1 | ambiguous: MI675, MI7 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X21 | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 0.4635 | 0.26 | 0.335 | 1 | MI661 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfbbp_1 | X22 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 0.26 | 0.735 | 0.325 | 1 | MI642 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfbbp_1 | X23 | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 0.4551 | 0.26 | 0.325 | 1 | MI653 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfbbp_1 | X24 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 1.22 | 1.561 | 0.27 | 1 | ambiguous: MI670, MI678, MI11 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X25 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1.145 | 6.145 | 0.27 | 1 | ambiguous: MI669, MI664, MI43, MI656 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X26 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1.031 | 1.73 | 0.33 | 1 | ambiguous: MI46, MI649, MI654, MI652 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X27 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 0.6045 | 2.113 | 0.27 | 1 | ambiguous: MI9, MI680 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X28 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 0.26 | 0.735 | 0.325 | 1 | ambiguous: MI46, MI649, MI654, MI652 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X29 | sky130_fd_pr__pfet_01v8_hvt | 0.64 | 0.15 | 0.68 | 0.26 | 0.27 | 1 | ambiguous: MI47, MI663 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X30 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 0.725 | 6.565 | 0.27 | 1 | ambiguous: MI669, MI664, MI43, MI656 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X31 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | 1.28 | 2.175 | 0.325 | 1 | ambiguous: MI648, MI655, MI42, MI668 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X32 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | 0.735 | 2.72 | 0.325 | 1 | ambiguous: MI648, MI655, MI42, MI668 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X33 | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 0.4551 | 0.26 | 0.325 | 1 | MI651 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfbbp_1 | X34 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 1.684 | 1.27 | 0.28 | 1 | ambiguous: MI675, MI7 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X35 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 1.745 | 5.545 | 0.38 | 1 | ambiguous: MI662, MI650 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X36 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 0.26 | 1.353 | 0.325 | 1 | MI659 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfbbp_1 | X37 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | 2.095 | 0.5356 | 0.535 | 1 | ambiguous: MI670, MI678, MI11 | - | - | - |
| sky130_fd_sc_hd__dfbbp_1 | X38 | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 0.26 | 0.68 | 0.27 | 1 | MI44 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__dfbbp_1 | X39 | sky130_fd_pr__nfet_01v8 | 0.64 | 0.15 | 0.6798 | 0.68 | 0.27 | 1 | ambiguous: MI676, MI677, MI630, MI3 | - | - | - |
| sky130_fd_sc_hd__buf_1 | X0 | sky130_fd_pr__pfet_01v8_hvt | 0.79 | 0.15 | 0.26 | 0.7 | 0.29 | 1 | MMIP1 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__buf_1 | X1 | sky130_fd_pr__nfet_01v8 | 0.52 | 0.15 | 0.7 | 0.26 | 0.29 | 1 | MMIN2 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__buf_1 | X2 | sky130_fd_pr__pfet_01v8_hvt | 0.79 | 0.15 | 0.7 | 0.26 | 0.29 | 1 | MMIP2 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__buf_1 | X3 | sky130_fd_pr__nfet_01v8 | 0.52 | 0.15 | 0.26 | 0.7 | 0.29 | 1 | MMIN1 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__inv_1 | X0 | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 0.26 | 0.26 | 0 | 1 | MMIN1 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__inv_1 | X1 | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 0.26 | 0.26 | 0 | 1 | MMIP1 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__nand2_1 | X0 | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 0.68 | 0.26 | 0.27 | 1 | MMP0 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__nand2_1 | X1 | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 0.68 | 0.26 | 0.27 | 1 | MMN0 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__nand2_1 | X2 | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 0.26 | 0.68 | 0.27 | 1 | MMN1 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__nand2_1 | X3 | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 0.26 | 0.68 | 0.27 | 1 | MMP1 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__inv_4 | X0 | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 0.26 | 1.52 | 0.27 | 1 | MMIP1 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__inv_4 | X1 | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 0.68 | 1.1 | 0.27 | 1 | MMIP1 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__inv_4 | X2 | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 0.26 | 1.52 | 0.27 | 1 | MMIN1 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__inv_4 | X3 | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 1.1 | 0.68 | 0.27 | 1 | MMIP1 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__inv_4 | X4 | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 0.68 | 1.1 | 0.27 | 1 | MMIN1 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__inv_4 | X5 | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 1.52 | 0.26 | 0.27 | 1 | MMIP1 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__inv_4 | X6 | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 1.52 | 0.26 | 0.27 | 1 | MMIN1 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__inv_4 | X7 | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 1.1 | 0.68 | 0.27 | 1 | MMIN1 | 0.265 | 0.265 | 0.28 |

## Driver experiment and model sets

From `reports/tt_025C_1v80_driver.json` (run driver-tt_025C_1v80-20261217T1446Z). inv_1 and inv_4, A to Y at the smallest input slew and the largest load of each cell's del_1_7_7 table; kit plain netlist, extracted without and with stress parameters under the spec's models (libs.tech/combined), and the stressed netlist under libs.tech/ngspice's models; each against the kit's value at that point.

| cell | netlist | models | table | slew | load | ours | kit | ours - kit |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | kit plain | combined | cell_rise | 0.01 ns | 0.181284 pF | 1351.0 ps | 1038.4 ps | +30.1 % |
| sky130_fd_sc_hd__inv_1 | kit plain | combined | cell_fall | 0.01 ns | 0.181284 pF | 591.8 ps | 616.8 ps | -4.0 % |
| sky130_fd_sc_hd__inv_1 | kit plain | combined | rise_transition | 0.01 ns | 0.181284 pF | 1907.4 ps | 1468.8 ps | +29.9 % |
| sky130_fd_sc_hd__inv_1 | kit plain | combined | fall_transition | 0.01 ns | 0.181284 pF | 768.1 ps | 803.4 ps | -4.4 % |
| sky130_fd_sc_hd__inv_1 | extracted, no stress | combined | cell_rise | 0.01 ns | 0.181284 pF | 1358.0 ps | 1038.4 ps | +30.8 % |
| sky130_fd_sc_hd__inv_1 | extracted, no stress | combined | cell_fall | 0.01 ns | 0.181284 pF | 594.9 ps | 616.8 ps | -3.5 % |
| sky130_fd_sc_hd__inv_1 | extracted, no stress | combined | rise_transition | 0.01 ns | 0.181284 pF | 1916.3 ps | 1468.8 ps | +30.5 % |
| sky130_fd_sc_hd__inv_1 | extracted, no stress | combined | fall_transition | 0.01 ns | 0.181284 pF | 771.7 ps | 803.4 ps | -3.9 % |
| sky130_fd_sc_hd__inv_1 | extracted, stress | combined | cell_rise | 0.01 ns | 0.181284 pF | 1169.9 ps | 1038.4 ps | +12.7 % |
| sky130_fd_sc_hd__inv_1 | extracted, stress | combined | cell_fall | 0.01 ns | 0.181284 pF | 633.5 ps | 616.8 ps | +2.7 % |
| sky130_fd_sc_hd__inv_1 | extracted, stress | combined | rise_transition | 0.01 ns | 0.181284 pF | 1667.9 ps | 1468.8 ps | +13.6 % |
| sky130_fd_sc_hd__inv_1 | extracted, stress | combined | fall_transition | 0.01 ns | 0.181284 pF | 820.6 ps | 803.4 ps | +2.1 % |
| sky130_fd_sc_hd__inv_1 | extracted, stress | libs.tech/ngspice | cell_rise | 0.01 ns | 0.181284 pF | 1051.7 ps | 1038.4 ps | +1.3 % |
| sky130_fd_sc_hd__inv_1 | extracted, stress | libs.tech/ngspice | cell_fall | 0.01 ns | 0.181284 pF | 554.3 ps | 616.8 ps | -10.1 % |
| sky130_fd_sc_hd__inv_1 | extracted, stress | libs.tech/ngspice | rise_transition | 0.01 ns | 0.181284 pF | 1476.7 ps | 1468.8 ps | +0.5 % |
| sky130_fd_sc_hd__inv_1 | extracted, stress | libs.tech/ngspice | fall_transition | 0.01 ns | 0.181284 pF | 710.8 ps | 803.4 ps | -11.5 % |
| sky130_fd_sc_hd__inv_4 | kit plain | combined | cell_rise | 0.01 ns | 0.563059 pF | 1052.8 ps | 1050.2 ps | +0.2 % |
| sky130_fd_sc_hd__inv_4 | kit plain | combined | cell_fall | 0.01 ns | 0.563059 pF | 461.7 ps | 491.0 ps | -6.0 % |
| sky130_fd_sc_hd__inv_4 | kit plain | combined | rise_transition | 0.01 ns | 0.563059 pF | 1482.5 ps | 1486.6 ps | -0.3 % |
| sky130_fd_sc_hd__inv_4 | kit plain | combined | fall_transition | 0.01 ns | 0.563059 pF | 597.0 ps | 654.9 ps | -8.8 % |
| sky130_fd_sc_hd__inv_4 | extracted, no stress | combined | cell_rise | 0.01 ns | 0.563059 pF | 1057.5 ps | 1050.2 ps | +0.7 % |
| sky130_fd_sc_hd__inv_4 | extracted, no stress | combined | cell_fall | 0.01 ns | 0.563059 pF | 463.8 ps | 491.0 ps | -5.5 % |
| sky130_fd_sc_hd__inv_4 | extracted, no stress | combined | rise_transition | 0.01 ns | 0.563059 pF | 1487.3 ps | 1486.6 ps | +0.0 % |
| sky130_fd_sc_hd__inv_4 | extracted, no stress | combined | fall_transition | 0.01 ns | 0.563059 pF | 598.9 ps | 654.9 ps | -8.5 % |
| sky130_fd_sc_hd__inv_4 | extracted, stress | combined | cell_rise | 0.01 ns | 0.563059 pF | 1012.3 ps | 1050.2 ps | -3.6 % |
| sky130_fd_sc_hd__inv_4 | extracted, stress | combined | cell_fall | 0.01 ns | 0.563059 pF | 474.5 ps | 491.0 ps | -3.4 % |
| sky130_fd_sc_hd__inv_4 | extracted, stress | combined | rise_transition | 0.01 ns | 0.563059 pF | 1427.7 ps | 1486.6 ps | -4.0 % |
| sky130_fd_sc_hd__inv_4 | extracted, stress | combined | fall_transition | 0.01 ns | 0.563059 pF | 612.4 ps | 654.9 ps | -6.5 % |
| sky130_fd_sc_hd__inv_4 | extracted, stress | libs.tech/ngspice | cell_rise | 0.01 ns | 0.563059 pF | 910.6 ps | 1050.2 ps | -13.3 % |
| sky130_fd_sc_hd__inv_4 | extracted, stress | libs.tech/ngspice | cell_fall | 0.01 ns | 0.563059 pF | 415.4 ps | 491.0 ps | -15.4 % |
| sky130_fd_sc_hd__inv_4 | extracted, stress | libs.tech/ngspice | rise_transition | 0.01 ns | 0.563059 pF | 1264.2 ps | 1486.6 ps | -15.0 % |
| sky130_fd_sc_hd__inv_4 | extracted, stress | libs.tech/ngspice | fall_transition | 0.01 ns | 0.563059 pF | 530.1 ps | 654.9 ps | -19.1 % |

Per-class kit medians before (run tt_025C_1v80-20261217T1446Z, the same code with layout.stress_parameters = false) and after (run tt_025C_1v80-20261218T074743Z-91ad95af, this report's run) the stress parameters:

| class | before: median | before: median ours - kit | after: median | after: median ours - kit |
|---|---|---|---|---|
| delay | 8.6 % | +16.5 ps | 5.3 % | +17.0 ps |
| transition | 8.2 % | +6.6 ps | 7.0 % | +2.8 ps |
| setup | 20.4 % | +21.3 ps | 7.7 % | +2.7 ps |
| hold | 8.6 % | -7.1 ps | 5.9 % | +1.1 ps |
| recovery | 14.7 % | +57.5 ps | 7.0 % | +2.6 ps |
| removal | 4.1 % | -24.2 ps | 2.8 % | +3.1 ps |
| pulse width | 2.0 % | -1.7 ps | 6.2 % | -3.3 ps |
| clear | 1.7 % | -1.4 ps | 2.3 % | -1.2 ps |
| capacitance | 2.4 % | +0.01 fF | 1.9 % | -0.00 fF |

## Criterion study

From `reports/tt_025C_1v80_criterion_study.json` (run study-tt_025C_1v80-20261217T1445Z). sky130_fd_sc_hd__dfrtp_1: setup, hold, recovery and removal on the kit's grids under each row's criterion (pushout f for setup, hold and recovery and a glitch of f of VDD for removal; or every constraint pass-fail) at each load (the smallest and the middle entry of the flop's Q load index); per class, the median relative error against the kit and the median difference ours - kit.

| criterion | load | setup: median | setup: median ours - kit | hold: median | hold: median ours - kit | recovery: median | recovery: median ours - kit | removal: median | removal: median ours - kit | library |
|---|---|---|---|---|---|---|---|---|---|---|
| pushout / glitch 5 % | smallest (0.0005 pF) | 18.1 % | +21.6 ps | 9.7 % | +14.1 ps | 33.5 % | +89.5 ps | 2.6 % | -17.2 ps |  |
| pushout / glitch 10 % | smallest (0.0005 pF) | 8.2 % | +10.8 ps | 4.6 % | +3.5 ps | 10.8 % | +24.8 ps | 2.6 % | -17.2 ps | used |
| pushout / glitch 20 % | smallest (0.0005 pF) | 3.0 % | -1.8 ps | 5.8 % | -4.7 ps | 15.6 % | -40.6 ps | 2.6 % | -17.2 ps |  |
| pass-fail | smallest (0.0005 pF) | 12.0 % | -8.0 ps | 12.7 % | -15.6 ps | 112.5 % | -292.9 ps | 2.6 % | -17.2 ps |  |
| pushout / glitch 5 % | mid (0.009351 pF) | 16.2 % | +19.9 ps | 7.9 % | +12.2 ps | 31.2 % | +84.1 ps | 2.6 % | -17.2 ps |  |
| pushout / glitch 10 % | mid (0.009351 pF) | 6.5 % | +7.8 ps | 3.9 % | +1.5 ps | 7.5 % | +17.1 ps | 2.6 % | -17.2 ps |  |
| pushout / glitch 20 % | mid (0.009351 pF) | 4.6 % | -4.4 ps | 7.4 % | -6.8 ps | 20.2 % | -52.6 ps | 2.6 % | -17.2 ps |  |
| pass-fail | mid (0.009351 pF) | 12.0 % | -8.0 ps | 12.7 % | -15.6 ps | 112.5 % | -292.9 ps | 2.6 % | -17.2 ps |  |

The library uses the row marked used: the spec's criteria and load, chosen for the physical reasons above; no row is chosen by how well it matches the kit.

## Left out of the library (unmet)

- cell sky130_fd_sc_hd__dfbbp_1, left out whole: 2 of its tables or capacitances miss (recovery); a cell is written whole or not at all
- cell sky130_fd_sc_hd__dfrtn_1, left out whole: 4 of its tables or capacitances miss (hold, setup); a cell is written whole or not at all
- cell sky130_fd_sc_hd__dfrtp_1, left out whole: 1 of its tables or capacitances miss (recovery); a cell is written whole or not at all
- cell sky130_fd_sc_hd__dfstp_4, left out whole: 5 of its tables or capacitances miss (preset, pulse width); a cell is written whole or not at all
- cell sky130_fd_sc_hd__nand2_1, left out whole: 8 of its tables or capacitances miss (delay, transition); a cell is written whole or not at all
- sky130_fd_sc_hd__dfbbp_1 CLK->RESET_B recovery_rising rise_constraint: sky130_fd_sc_hd__dfbbp_1 recovery misses the kit gate: median 12.0 % > 10.0 % over 18 points of this cell (this table: median 9.6 %, max 34.8 %)
- sky130_fd_sc_hd__dfbbp_1 CLK->SET_B recovery_rising rise_constraint: sky130_fd_sc_hd__dfbbp_1 recovery misses the kit gate: median 12.0 % > 10.0 % over 18 points of this cell (this table: median 31.2 %, max 72.2 %)
- sky130_fd_sc_hd__dfrtn_1 CLK_N->D hold_falling fall_constraint: sky130_fd_sc_hd__dfrtn_1 hold misses the kit gate: median 13.7 % > 10.0 % over 18 points of this cell (this table: median 16.5 %, max 112.7 %)
- sky130_fd_sc_hd__dfrtn_1 CLK_N->D hold_falling rise_constraint: sky130_fd_sc_hd__dfrtn_1 hold misses the kit gate: median 13.7 % > 10.0 % over 18 points of this cell (this table: median 10.0 %, max 111.9 %)
- sky130_fd_sc_hd__dfrtn_1 CLK_N->D setup_falling fall_constraint: sky130_fd_sc_hd__dfrtn_1 setup misses the kit gate: median 10.2 % > 10.0 % over 18 points of this cell (this table: median 4.6 %, max 23.8 %)
- sky130_fd_sc_hd__dfrtn_1 CLK_N->D setup_falling rise_constraint: sky130_fd_sc_hd__dfrtn_1 setup misses the kit gate: median 10.2 % > 10.0 % over 18 points of this cell (this table: median 14.3 %, max 84.5 %)
- sky130_fd_sc_hd__dfrtp_1 CLK->RESET_B recovery_rising rise_constraint: sky130_fd_sc_hd__dfrtp_1 recovery misses the kit gate: median 10.9 % > 10.0 % over 9 points of this cell (this table: median 10.9 %, max 228.7 %)
- sky130_fd_sc_hd__dfstp_4 CLK->CLK min_pulse_width fall_constraint: sky130_fd_sc_hd__dfstp_4 pulse width misses the kit gate: median 18.2 % > 10.0 % over 3 points of this cell (this table: median 1.6 %, max 1.6 %)
- sky130_fd_sc_hd__dfstp_4 CLK->CLK min_pulse_width rise_constraint: sky130_fd_sc_hd__dfstp_4 pulse width misses the kit gate: median 18.2 % > 10.0 % over 3 points of this cell (this table: median 18.2 %, max 18.2 %)
- sky130_fd_sc_hd__dfstp_4 SET_B->Q preset cell_rise: sky130_fd_sc_hd__dfstp_4 preset misses the kit gate: median 12.1 % > 10.0 % over 98 points of this cell (this table: median 13.3 %, max 15.2 %)
- sky130_fd_sc_hd__dfstp_4 SET_B->Q preset rise_transition: sky130_fd_sc_hd__dfstp_4 preset misses the kit gate: median 12.1 % > 10.0 % over 98 points of this cell (this table: median 9.6 %, max 13.3 %)
- sky130_fd_sc_hd__dfstp_4 SET_B->SET_B min_pulse_width when !CLK fall_constraint: sky130_fd_sc_hd__dfstp_4 pulse width misses the kit gate: median 18.2 % > 10.0 % over 3 points of this cell (this table: median 29.6 %, max 29.6 %)
- sky130_fd_sc_hd__nand2_1 A->Y combinational when B fall_transition: sky130_fd_sc_hd__nand2_1 transition misses the kit gate: median 10.3 % > 10.0 % over 196 points of this cell (this table: median 10.6 %, max 24.5 %)
- sky130_fd_sc_hd__nand2_1 A->Y combinational when B rise_transition: sky130_fd_sc_hd__nand2_1 transition misses the kit gate: median 10.3 % > 10.0 % over 196 points of this cell (this table: median 9.7 %, max 24.2 %)
- sky130_fd_sc_hd__nand2_1 B->Y combinational when A fall_transition: sky130_fd_sc_hd__nand2_1 transition misses the kit gate: median 10.3 % > 10.0 % over 196 points of this cell (this table: median 10.6 %, max 24.5 %)
- sky130_fd_sc_hd__nand2_1 B->Y combinational when A rise_transition: sky130_fd_sc_hd__nand2_1 transition misses the kit gate: median 10.3 % > 10.0 % over 196 points of this cell (this table: median 10.6 %, max 19.5 %)
- sky130_fd_sc_hd__nand2_1 A->Y combinational when B cell_rise: left out with fall_transition of the same arc, which sky130_fd_sc_hd__nand2_1 transition misses the kit gate: median 10.3 % > 10.0 % over 196 points of this cell (this table: median 10.6 %, max 24.5 %)
- sky130_fd_sc_hd__nand2_1 A->Y combinational when B cell_fall: left out with fall_transition of the same arc, which sky130_fd_sc_hd__nand2_1 transition misses the kit gate: median 10.3 % > 10.0 % over 196 points of this cell (this table: median 10.6 %, max 24.5 %)
- sky130_fd_sc_hd__nand2_1 B->Y combinational when A cell_rise: left out with fall_transition of the same arc, which sky130_fd_sc_hd__nand2_1 transition misses the kit gate: median 10.3 % > 10.0 % over 196 points of this cell (this table: median 10.6 %, max 24.5 %)
- sky130_fd_sc_hd__nand2_1 B->Y combinational when A cell_fall: left out with fall_transition of the same arc, which sky130_fd_sc_hd__nand2_1 transition misses the kit gate: median 10.3 % > 10.0 % over 196 points of this cell (this table: median 10.6 %, max 24.5 %)

## Points that failed

- none

## Not run in this report

- Sign-off checks (OpenSTA, Yosys, playback, timed path, planted faults) run in the test suite, not in this job; see UNMET.md for what is not built.
