# heldreset-tables run tt_025C_1v80-20261218T074229Z-ee5ff59c

Spec `spec/tt_dense.toml`, corner tt_025C_1v80, kit sky130A/sky130_fd_sc_hd. Library written: `libs/heldreset_tables__tt_025C_1v80_dense.lib`.

**Reference tables, not a library to time designs with.** `libs/heldreset_tables__tt_025C_1v80_dense.lib` holds every measured table of sky130_fd_sc_hd__dfrtp_1, those that miss the kit gate too (listed below and on UNMET.md); it says so in its header.

## What was run

- Wall time 2285.1 s on 8 cores (4 ngspice workers, one thread each).
- 8623 ngspice transients in 5 ngspice processes (models loaded once per process); 1051 transients came from the cache; 0 transient(s) failed after their retries (0 retries made in all).
- Cells: sky130_fd_sc_hd__dfrtp_1; each extracted from the kit's layout with Magic (parasitic capacitance, cthresh 0, stress parameters sa, sb, sd from each device's diffusion geometry) and LVS-clean in Netgen against the kit's netlist (no mismatch, no property error) before characterisation.
- Grids: each table uses the index values of the kit table of the same cell, pin and arc (templates del_1_7_7, vio_3_3_1, constraint_3_0_1); except the reference grids of the spec's own: setup on vio_7_7_1 (7x7 points, 0.01 to 1.5 ns); hold on vio_7_7_1 (7x7 points, 0.01 to 1.5 ns); recovery on vio_7_7_1 (7x7 points, 0.01 to 1.5 ns); removal on vio_7_7_1 (7x7 points, 0.01 to 1.5 ns); min_pulse_width on constraint_13_0_1 (13 points, 0.01 to 1.5 ns).  Their kit comparison interpolates each reference table at the kit's grid points (inside the reference grid only).
- Constraint search: the interpolating search (search.py), to 0.2 ps, at most 24 steps a point (see below).
- Values are written in the kit header's units (time_unit, capacitive_load_unit); below, times in ps and ns and capacitances in pF and fF.

## Cost (run tt_025C_1v80-20261218T074229Z-ee5ff59c)

- Wall time 2285.1 s on 8 cores, 4 ngspice workers, backend local.
- ngspice time in 5 kept ngspice sessions (each loads the models once and runs its transients one after another), in CPU seconds of the ngspice processes: 33 s loading models, 7490 s running transients; the models' share is 0.4 %, which meets the target of at most 5 %.
- Measured as: each process's user and system CPU time (/proc) when `source deck` had ended (load) and after its last run; a run whose waveforms came from the cache costs nothing here.  Wall-clock sums beside it: 47 s from starting each process to its load marker, 7817 s from sending each run to its end marker (a load that shares the cores with running transients takes longer by the clock than by CPU time).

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

## Constraint search (run tt_025C_1v80-20261218T074229Z-ee5ff59c)

Method `itp`: brackets from the neighbouring points, half width 10 ps, widened by 4 at most 3 times; 359 constraint points; transients per point are the distinct decks each point's search needed, its clock-to-Q reference run included.

Transients per constraint point: 6.97 on average (misses the target of at most 6); plain bisection on the same points: 15.11.

| arc | transients a point | bisection | largest difference |
|---|---|---|---|
| min_pulse_width | 6.82 | 9.32 | 0.126 ps |
| setup | 6.82 | 16.39 | 0.175 ps |
| hold | 6.72 | 16.39 | 0.162 ps |
| recovery | 5.92 | 16.39 | 0.144 ps |
| removal | 9.02 | 16.39 | 0.175 ps |

Both searches on every point (run tt_025C_1v80-20261218T074229Z-ee5ff59c): the largest |difference| is 0.175 ps over 359 points searched by both; the resolution is 0.2 ps, which it does not exceed.

| point | ours (ps) | transients | bisection (ps) | transients | difference (ps) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [0] (0.01 ns) capture 0 | 117.135 | 14 | 117.131 | 16 | 0.005 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [0] (0.01 ns) capture 1 | 157.292 | 14 | 157.292 | 16 | -0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [0] (0.01 ns) capture 0 | 215.573 | 13 | 215.519 | 16 | 0.054 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [0] (0.01 ns) capture 1 | 162.366 | 12 | 162.419 | 16 | -0.052 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [1] (0.0151824 ns) capture 0 | 117.804 | 13 | 117.711 | 16 | 0.093 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [1] (0.0151824 ns) capture 1 | 157.648 | 13 | 157.628 | 16 | 0.020 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [1] (0.0151824 ns) capture 0 | 216.002 | 13 | 215.978 | 16 | 0.024 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [1] (0.0151824 ns) capture 1 | 163.429 | 13 | 163.488 | 16 | -0.059 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [2] (0.0230506 ns) capture 0 | 118.960 | 12 | 118.984 | 16 | -0.024 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [2] (0.0230506 ns) capture 1 | 158.402 | 12 | 158.291 | 16 | 0.111 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [2] (0.0230506 ns) capture 0 | 217.120 | 13 | 217.129 | 16 | -0.009 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [2] (0.0230506 ns) capture 1 | 165.502 | 12 | 165.493 | 16 | 0.009 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [3] (0.0349964 ns) capture 0 | 121.319 | 11 | 121.194 | 16 | 0.126 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [3] (0.0349964 ns) capture 1 | 159.553 | 12 | 159.524 | 16 | 0.029 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [3] (0.0349964 ns) capture 0 | 219.463 | 12 | 219.460 | 16 | 0.003 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [3] (0.0349964 ns) capture 1 | 169.747 | 12 | 169.778 | 16 | -0.030 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [4] (0.0531329 ns) capture 0 | 126.367 | 11 | 126.397 | 16 | -0.029 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [4] (0.0531329 ns) capture 1 | 161.994 | 12 | 162.041 | 16 | -0.048 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [4] (0.0531329 ns) capture 0 | 224.174 | 12 | 224.053 | 16 | 0.122 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [4] (0.0531329 ns) capture 1 | 178.425 | 12 | 178.399 | 16 | 0.026 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [5] (0.0806686 ns) capture 0 | 138.979 | 11 | 138.964 | 16 | 0.015 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [5] (0.0806686 ns) capture 1 | 167.573 | 11 | 167.651 | 16 | -0.078 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [5] (0.0806686 ns) capture 0 | 233.498 | 12 | 233.447 | 16 | 0.052 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [5] (0.0806686 ns) capture 1 | 195.168 | 11 | 195.117 | 16 | 0.051 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [6] (0.122474 ns) capture 0 (rail-limited) | 204.123 | 1 | 204.123 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [6] (0.122474 ns) capture 1 (rail-limited) | 204.123 | 1 | 204.123 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [6] (0.122474 ns) capture 0 | 253.720 | 11 | 253.684 | 16 | 0.036 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [6] (0.122474 ns) capture 1 | 225.373 | 11 | 225.364 | 16 | 0.010 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [7] (0.185946 ns) capture 0 (rail-limited) | 309.910 | 1 | 309.910 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [7] (0.185946 ns) capture 1 (rail-limited) | 309.910 | 1 | 309.910 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [7] (0.185946 ns) capture 0 (rail-limited) | 309.910 | 1 | 309.910 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [7] (0.185946 ns) capture 1 (rail-limited) | 309.910 | 1 | 309.910 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [8] (0.282311 ns) capture 0 (rail-limited) | 470.518 | 1 | 470.518 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [8] (0.282311 ns) capture 1 (rail-limited) | 470.518 | 1 | 470.518 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [8] (0.282311 ns) capture 0 (rail-limited) | 470.518 | 1 | 470.518 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [8] (0.282311 ns) capture 1 (rail-limited) | 470.518 | 1 | 470.518 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [9] (0.428616 ns) capture 0 (rail-limited) | 714.360 | 1 | 714.360 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [9] (0.428616 ns) capture 1 (rail-limited) | 714.360 | 1 | 714.360 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [9] (0.428616 ns) capture 0 (rail-limited) | 714.360 | 1 | 714.360 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [9] (0.428616 ns) capture 1 (rail-limited) | 714.360 | 1 | 714.360 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [10] (0.650743 ns) capture 0 (rail-limited) | 1084.572 | 1 | 1084.572 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [10] (0.650743 ns) capture 1 (rail-limited) | 1084.572 | 1 | 1084.572 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [10] (0.650743 ns) capture 0 (rail-limited) | 1084.572 | 1 | 1084.572 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [10] (0.650743 ns) capture 1 (rail-limited) | 1084.572 | 1 | 1084.572 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [11] (0.987985 ns) capture 0 (rail-limited) | 1646.642 | 1 | 1646.642 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [11] (0.987985 ns) capture 1 (rail-limited) | 1646.642 | 1 | 1646.642 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [11] (0.987985 ns) capture 0 (rail-limited) | 1646.642 | 1 | 1646.642 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [11] (0.987985 ns) capture 1 (rail-limited) | 1646.642 | 1 | 1646.642 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [12] (1.5 ns) capture 0 (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK rise_constraint [12] (1.5 ns) capture 1 (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [12] (1.5 ns) capture 0 (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width CLK fall_constraint [12] (1.5 ns) capture 1 (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [0,0] (0.01 ns, 0.01 ns) | 68.729 | 10 | 68.723 | 16 | 0.006 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [0,0] (0.01 ns, 0.01 ns) | 111.590 | 8 | 111.659 | 16 | -0.070 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [0,1] (0.01 ns, 0.0230506 ns) | 73.531 | 8 | 73.503 | 16 | 0.028 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [0,1] (0.01 ns, 0.0230506 ns) | 116.602 | 8 | 116.652 | 16 | -0.050 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [0,2] (0.01 ns, 0.0531329 ns) | 84.353 | 7 | 84.291 | 16 | 0.062 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [0,2] (0.01 ns, 0.0531329 ns) | 129.450 | 7 | 129.392 | 16 | 0.058 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [0,3] (0.01 ns, 0.122474 ns) | 106.381 | 7 | 106.404 | 16 | -0.023 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [0,3] (0.01 ns, 0.122474 ns) | 160.816 | 7 | 160.893 | 16 | -0.078 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [0,4] (0.01 ns, 0.282311 ns) | 146.888 | 7 | 146.796 | 16 | 0.092 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [0,4] (0.01 ns, 0.282311 ns) | 234.699 | 7 | 234.692 | 16 | 0.007 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [0,5] (0.01 ns, 0.650743 ns) | 203.492 | 6 | 203.481 | 16 | 0.011 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [0,5] (0.01 ns, 0.650743 ns) | 386.526 | 9 | 386.519 | 16 | 0.007 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [0,6] (0.01 ns, 1.5 ns) | 264.684 | 8 | 264.648 | 17 | 0.035 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [0,6] (0.01 ns, 1.5 ns) | 645.362 | 11 | 645.356 | 17 | 0.006 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [1,0] (0.0230506 ns, 0.01 ns) | 63.234 | 8 | 63.092 | 16 | 0.142 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [1,0] (0.0230506 ns, 0.01 ns) | 106.207 | 10 | 106.116 | 16 | 0.091 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [1,1] (0.0230506 ns, 0.0230506 ns) | 67.958 | 6 | 67.910 | 16 | 0.048 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [1,1] (0.0230506 ns, 0.0230506 ns) | 111.252 | 7 | 111.131 | 16 | 0.121 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [1,2] (0.0230506 ns, 0.0531329 ns) | 78.780 | 6 | 78.801 | 16 | -0.021 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [1,2] (0.0230506 ns, 0.0531329 ns) | 124.040 | 7 | 123.978 | 16 | 0.062 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [1,3] (0.0230506 ns, 0.122474 ns) | 100.847 | 6 | 100.876 | 16 | -0.029 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [1,3] (0.0230506 ns, 0.122474 ns) | 155.432 | 7 | 155.352 | 16 | 0.080 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [1,4] (0.0230506 ns, 0.282311 ns) | 141.539 | 6 | 141.495 | 16 | 0.044 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [1,4] (0.0230506 ns, 0.282311 ns) | 229.415 | 7 | 229.241 | 16 | 0.175 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [1,5] (0.0230506 ns, 0.650743 ns) | 198.337 | 6 | 198.427 | 16 | -0.090 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [1,5] (0.0230506 ns, 0.650743 ns) | 381.070 | 6 | 381.034 | 16 | 0.037 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [1,6] (0.0230506 ns, 1.5 ns) | 259.436 | 6 | 259.413 | 17 | 0.022 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [1,6] (0.0230506 ns, 1.5 ns) | 639.966 | 6 | 639.877 | 17 | 0.089 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [2,0] (0.0531329 ns, 0.01 ns) | 51.478 | 7 | 51.397 | 16 | 0.081 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [2,0] (0.0531329 ns, 0.01 ns) | 95.663 | 7 | 95.727 | 16 | -0.064 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [2,1] (0.0531329 ns, 0.0230506 ns) | 56.241 | 6 | 56.212 | 16 | 0.029 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [2,1] (0.0531329 ns, 0.0230506 ns) | 100.832 | 7 | 100.740 | 16 | 0.091 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [2,2] (0.0531329 ns, 0.0531329 ns) | 67.093 | 6 | 67.065 | 16 | 0.027 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [2,2] (0.0531329 ns, 0.0531329 ns) | 113.617 | 7 | 113.569 | 16 | 0.047 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [2,3] (0.0531329 ns, 0.122474 ns) | 89.360 | 6 | 89.418 | 16 | -0.058 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [2,3] (0.0531329 ns, 0.122474 ns) | 145.025 | 7 | 144.972 | 16 | 0.053 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [2,4] (0.0531329 ns, 0.282311 ns) | 129.827 | 6 | 129.797 | 16 | 0.030 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [2,4] (0.0531329 ns, 0.282311 ns) | 219.184 | 7 | 219.139 | 16 | 0.045 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [2,5] (0.0531329 ns, 0.650743 ns) | 186.241 | 6 | 186.313 | 16 | -0.072 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [2,5] (0.0531329 ns, 0.650743 ns) | 369.959 | 6 | 369.914 | 16 | 0.045 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [2,6] (0.0531329 ns, 1.5 ns) | 246.986 | 6 | 247.016 | 17 | -0.030 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [2,6] (0.0531329 ns, 1.5 ns) | 628.082 | 6 | 628.042 | 17 | 0.040 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [3,0] (0.122474 ns, 0.01 ns) | 31.785 | 8 | 31.718 | 16 | 0.067 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [3,0] (0.122474 ns, 0.01 ns) | 74.692 | 8 | 74.686 | 16 | 0.006 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [3,1] (0.122474 ns, 0.0230506 ns) | 36.735 | 7 | 36.682 | 16 | 0.053 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [3,1] (0.122474 ns, 0.0230506 ns) | 79.605 | 7 | 79.524 | 16 | 0.081 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [3,2] (0.122474 ns, 0.0531329 ns) | 47.773 | 7 | 47.717 | 16 | 0.056 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [3,2] (0.122474 ns, 0.0531329 ns) | 92.266 | 7 | 92.216 | 16 | 0.049 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [3,3] (0.122474 ns, 0.122474 ns) | 69.983 | 7 | 69.913 | 16 | 0.070 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [3,3] (0.122474 ns, 0.122474 ns) | 123.741 | 7 | 123.706 | 16 | 0.035 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [3,4] (0.122474 ns, 0.282311 ns) | 108.187 | 6 | 108.233 | 16 | -0.046 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [3,4] (0.122474 ns, 0.282311 ns) | 197.612 | 6 | 197.692 | 16 | -0.080 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [3,5] (0.122474 ns, 0.650743 ns) | 161.885 | 6 | 161.886 | 17 | -0.000 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [3,5] (0.122474 ns, 0.650743 ns) | 347.217 | 6 | 347.256 | 17 | -0.039 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [3,6] (0.122474 ns, 1.5 ns) | 220.422 | 6 | 220.362 | 17 | 0.059 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [3,6] (0.122474 ns, 1.5 ns) | 603.417 | 6 | 603.376 | 17 | 0.041 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [4,0] (0.282311 ns, 0.01 ns) | 7.345 | 8 | 7.287 | 16 | 0.059 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [4,0] (0.282311 ns, 0.01 ns) | 36.806 | 8 | 36.737 | 16 | 0.069 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [4,1] (0.282311 ns, 0.0230506 ns) | 12.124 | 5 | 12.098 | 16 | 0.027 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [4,1] (0.282311 ns, 0.0230506 ns) | 41.685 | 7 | 41.652 | 16 | 0.033 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [4,2] (0.282311 ns, 0.0531329 ns) | 23.029 | 5 | 23.117 | 16 | -0.088 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [4,2] (0.282311 ns, 0.0531329 ns) | 54.275 | 7 | 54.199 | 16 | 0.075 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [4,3] (0.282311 ns, 0.122474 ns) | 45.003 | 5 | 44.893 | 16 | 0.110 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [4,3] (0.282311 ns, 0.122474 ns) | 85.363 | 7 | 85.378 | 16 | -0.015 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [4,4] (0.282311 ns, 0.282311 ns) | 81.427 | 6 | 81.411 | 16 | 0.016 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [4,4] (0.282311 ns, 0.282311 ns) | 158.366 | 7 | 158.414 | 16 | -0.048 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [4,5] (0.282311 ns, 0.650743 ns) | 131.043 | 6 | 131.059 | 17 | -0.016 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [4,5] (0.282311 ns, 0.650743 ns) | 305.526 | 6 | 305.516 | 17 | 0.011 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [4,6] (0.282311 ns, 1.5 ns) | 184.122 | 6 | 184.149 | 17 | -0.027 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [4,6] (0.282311 ns, 1.5 ns) | 560.653 | 6 | 560.640 | 17 | 0.013 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [5,0] (0.650743 ns, 0.01 ns) | -19.543 | 9 | -19.496 | 16 | -0.047 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [5,0] (0.650743 ns, 0.01 ns) | -17.780 | 9 | -17.793 | 16 | 0.013 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [5,1] (0.650743 ns, 0.0230506 ns) | -14.856 | 7 | -14.868 | 16 | 0.012 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [5,1] (0.650743 ns, 0.0230506 ns) | -12.630 | 7 | -12.580 | 16 | -0.050 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [5,2] (0.650743 ns, 0.0531329 ns) | -4.263 | 7 | -4.261 | 16 | -0.003 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [5,2] (0.650743 ns, 0.0531329 ns) | 0.363 | 7 | 0.387 | 16 | -0.024 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [5,3] (0.650743 ns, 0.122474 ns) | 16.729 | 7 | 16.660 | 17 | 0.068 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [5,3] (0.650743 ns, 0.122474 ns) | 31.717 | 7 | 31.715 | 17 | 0.003 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [5,4] (0.650743 ns, 0.282311 ns) | 52.259 | 7 | 52.185 | 17 | 0.074 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [5,4] (0.650743 ns, 0.282311 ns) | 103.139 | 7 | 103.068 | 17 | 0.071 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [5,5] (0.650743 ns, 0.650743 ns) | 99.423 | 6 | 99.336 | 17 | 0.086 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [5,5] (0.650743 ns, 0.650743 ns) | 246.980 | 6 | 247.046 | 17 | -0.066 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [5,6] (0.650743 ns, 1.5 ns) | 148.096 | 5 | 148.102 | 17 | -0.005 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [5,6] (0.650743 ns, 1.5 ns) | 500.114 | 6 | 500.035 | 17 | 0.079 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [6,0] (1.5 ns, 0.01 ns) | -40.522 | 7 | -40.524 | 17 | 0.003 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [6,0] (1.5 ns, 0.01 ns) | -82.847 | 10 | -82.840 | 17 | -0.007 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [6,1] (1.5 ns, 0.0230506 ns) | -35.993 | 6 | -36.010 | 17 | 0.017 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [6,1] (1.5 ns, 0.0230506 ns) | -77.629 | 7 | -77.699 | 17 | 0.071 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [6,2] (1.5 ns, 0.0531329 ns) | -25.917 | 6 | -25.906 | 17 | -0.011 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [6,2] (1.5 ns, 0.0531329 ns) | -64.355 | 7 | -64.415 | 17 | 0.060 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [6,3] (1.5 ns, 0.122474 ns) | -6.049 | 6 | -6.029 | 17 | -0.019 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [6,3] (1.5 ns, 0.122474 ns) | -32.752 | 7 | -32.731 | 17 | -0.021 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [6,4] (1.5 ns, 0.282311 ns) | 28.283 | 6 | 28.214 | 17 | 0.069 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [6,4] (1.5 ns, 0.282311 ns) | 37.686 | 7 | 37.619 | 17 | 0.067 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [6,5] (1.5 ns, 0.650743 ns) | 73.871 | 6 | 73.795 | 17 | 0.076 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [6,5] (1.5 ns, 0.650743 ns) | 177.964 | 7 | 177.926 | 17 | 0.038 |
| sky130_fd_sc_hd__dfrtp_1 setup rise_constraint [6,6] (1.5 ns, 1.5 ns) | 119.474 | 6 | 119.405 | 18 | 0.069 |
| sky130_fd_sc_hd__dfrtp_1 setup fall_constraint [6,6] (1.5 ns, 1.5 ns) | 427.489 | 6 | 427.441 | 18 | 0.048 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [0,0] (0.01 ns, 0.01 ns) | -34.683 | 15 | -34.777 | 16 | 0.093 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [0,0] (0.01 ns, 0.01 ns) | -27.840 | 7 | -27.950 | 16 | 0.110 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [0,1] (0.01 ns, 0.0230506 ns) | -39.493 | 10 | -39.511 | 16 | 0.018 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [0,1] (0.01 ns, 0.0230506 ns) | -32.743 | 8 | -32.863 | 16 | 0.121 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [0,2] (0.01 ns, 0.0531329 ns) | -50.391 | 6 | -50.369 | 16 | -0.022 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [0,2] (0.01 ns, 0.0531329 ns) | -45.517 | 7 | -45.486 | 16 | -0.031 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [0,3] (0.01 ns, 0.122474 ns) | -72.309 | 10 | -72.382 | 16 | 0.072 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [0,3] (0.01 ns, 0.122474 ns) | -76.810 | 7 | -76.855 | 16 | 0.044 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [0,4] (0.01 ns, 0.282311 ns) | -106.907 | 13 | -106.871 | 16 | -0.036 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [0,4] (0.01 ns, 0.282311 ns) | -145.065 | 7 | -145.126 | 16 | 0.061 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [0,5] (0.01 ns, 0.650743 ns) | -150.884 | 9 | -150.860 | 16 | -0.024 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [0,5] (0.01 ns, 0.650743 ns) | -266.768 | 7 | -266.702 | 16 | -0.066 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [0,6] (0.01 ns, 1.5 ns) | -188.852 | 10 | -188.838 | 17 | -0.014 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [0,6] (0.01 ns, 1.5 ns) | -456.238 | 8 | -456.243 | 17 | 0.005 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [1,0] (0.0230506 ns, 0.01 ns) | -30.270 | 12 | -30.229 | 16 | -0.041 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [1,0] (0.0230506 ns, 0.01 ns) | -23.531 | 8 | -23.581 | 16 | 0.050 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [1,1] (0.0230506 ns, 0.0230506 ns) | -35.080 | 5 | -35.143 | 16 | 0.063 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [1,1] (0.0230506 ns, 0.0230506 ns) | -28.456 | 6 | -28.424 | 16 | -0.033 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [1,2] (0.0230506 ns, 0.0531329 ns) | -45.977 | 5 | -45.956 | 16 | -0.021 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [1,2] (0.0230506 ns, 0.0531329 ns) | -41.124 | 6 | -41.153 | 16 | 0.029 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [1,3] (0.0230506 ns, 0.122474 ns) | -67.896 | 5 | -67.889 | 16 | -0.006 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [1,3] (0.0230506 ns, 0.122474 ns) | -72.302 | 6 | -72.269 | 16 | -0.033 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [1,4] (0.0230506 ns, 0.282311 ns) | -102.304 | 5 | -102.293 | 16 | -0.011 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [1,4] (0.0230506 ns, 0.282311 ns) | -140.540 | 6 | -140.576 | 16 | 0.037 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [1,5] (0.0230506 ns, 0.650743 ns) | -146.280 | 5 | -146.200 | 16 | -0.081 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [1,5] (0.0230506 ns, 0.650743 ns) | -262.438 | 6 | -262.473 | 16 | 0.034 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [1,6] (0.0230506 ns, 1.5 ns) | -184.163 | 6 | -184.069 | 17 | -0.094 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [1,6] (0.0230506 ns, 1.5 ns) | -452.675 | 6 | -452.761 | 17 | 0.087 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [2,0] (0.0531329 ns, 0.01 ns) | -21.121 | 10 | -21.201 | 16 | 0.080 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [2,0] (0.0531329 ns, 0.01 ns) | -14.194 | 7 | -14.263 | 16 | 0.069 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [2,1] (0.0531329 ns, 0.0230506 ns) | -26.064 | 7 | -26.094 | 16 | 0.030 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [2,1] (0.0531329 ns, 0.0230506 ns) | -18.932 | 6 | -18.954 | 16 | 0.022 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [2,2] (0.0531329 ns, 0.0531329 ns) | -37.090 | 7 | -37.110 | 16 | 0.020 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [2,2] (0.0531329 ns, 0.0531329 ns) | -31.198 | 6 | -31.263 | 16 | 0.064 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [2,3] (0.0531329 ns, 0.122474 ns) | -58.818 | 5 | -58.912 | 16 | 0.094 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [2,3] (0.0531329 ns, 0.122474 ns) | -62.009 | 6 | -61.991 | 16 | -0.018 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [2,4] (0.0531329 ns, 0.282311 ns) | -92.738 | 7 | -92.779 | 16 | 0.041 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [2,4] (0.0531329 ns, 0.282311 ns) | -130.231 | 6 | -130.265 | 16 | 0.034 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [2,5] (0.0531329 ns, 0.650743 ns) | -136.145 | 7 | -136.152 | 16 | 0.006 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [2,5] (0.0531329 ns, 0.650743 ns) | -252.827 | 6 | -252.742 | 16 | -0.085 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [2,6] (0.0531329 ns, 1.5 ns) | -173.838 | 5 | -173.919 | 17 | 0.081 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [2,6] (0.0531329 ns, 1.5 ns) | -445.707 | 6 | -445.721 | 17 | 0.013 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [3,0] (0.122474 ns, 0.01 ns) | -5.505 | 10 | -5.557 | 16 | 0.053 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [3,0] (0.122474 ns, 0.01 ns) | 6.842 | 7 | 6.777 | 16 | 0.064 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [3,1] (0.122474 ns, 0.0230506 ns) | -10.448 | 5 | -10.402 | 16 | -0.046 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [3,1] (0.122474 ns, 0.0230506 ns) | 1.854 | 6 | 1.916 | 16 | -0.062 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [3,2] (0.122474 ns, 0.0531329 ns) | -21.473 | 5 | -21.410 | 16 | -0.064 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [3,2] (0.122474 ns, 0.0531329 ns) | -10.618 | 6 | -10.635 | 16 | 0.017 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [3,3] (0.122474 ns, 0.122474 ns) | -43.012 | 6 | -42.971 | 16 | -0.041 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [3,3] (0.122474 ns, 0.122474 ns) | -40.999 | 6 | -41.060 | 16 | 0.061 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [3,4] (0.122474 ns, 0.282311 ns) | -76.176 | 7 | -76.236 | 16 | 0.060 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [3,4] (0.122474 ns, 0.282311 ns) | -108.744 | 6 | -108.723 | 16 | -0.022 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [3,5] (0.122474 ns, 0.650743 ns) | -118.393 | 7 | -118.428 | 17 | 0.035 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [3,5] (0.122474 ns, 0.650743 ns) | -233.129 | 6 | -233.143 | 17 | 0.014 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [3,6] (0.122474 ns, 1.5 ns) | -155.511 | 6 | -155.617 | 17 | 0.107 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [3,6] (0.122474 ns, 1.5 ns) | -434.318 | 6 | -434.408 | 17 | 0.090 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [4,0] (0.282311 ns, 0.01 ns) | 15.872 | 9 | 15.788 | 16 | 0.084 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [4,0] (0.282311 ns, 0.01 ns) | 45.516 | 7 | 45.542 | 16 | -0.026 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [4,1] (0.282311 ns, 0.0230506 ns) | 11.119 | 5 | 11.026 | 16 | 0.093 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [4,1] (0.282311 ns, 0.0230506 ns) | 40.107 | 6 | 40.121 | 16 | -0.014 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [4,2] (0.282311 ns, 0.0531329 ns) | 0.283 | 6 | 0.312 | 16 | -0.029 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [4,2] (0.282311 ns, 0.0531329 ns) | 26.790 | 6 | 26.865 | 16 | -0.075 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [4,3] (0.282311 ns, 0.122474 ns) | -20.746 | 7 | -20.732 | 16 | -0.014 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [4,3] (0.282311 ns, 0.122474 ns) | -4.172 | 6 | -4.081 | 16 | -0.090 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [4,4] (0.282311 ns, 0.282311 ns) | -53.720 | 5 | -53.756 | 16 | 0.035 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [4,4] (0.282311 ns, 0.282311 ns) | -71.559 | 6 | -71.528 | 16 | -0.031 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [4,5] (0.282311 ns, 0.650743 ns) | -95.075 | 7 | -95.148 | 17 | 0.073 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [4,5] (0.282311 ns, 0.650743 ns) | -197.098 | 6 | -197.131 | 17 | 0.033 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [4,6] (0.282311 ns, 1.5 ns) | -131.658 | 6 | -131.817 | 17 | 0.159 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [4,6] (0.282311 ns, 1.5 ns) | -406.614 | 6 | -406.676 | 17 | 0.062 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [5,0] (0.650743 ns, 0.01 ns) | 40.745 | 15 | 40.696 | 16 | 0.049 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [5,0] (0.650743 ns, 0.01 ns) | 99.083 | 7 | 99.185 | 16 | -0.102 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [5,1] (0.650743 ns, 0.0230506 ns) | 36.182 | 5 | 36.216 | 16 | -0.034 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [5,1] (0.650743 ns, 0.0230506 ns) | 93.633 | 6 | 93.591 | 16 | 0.042 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [5,2] (0.650743 ns, 0.0531329 ns) | 25.901 | 7 | 25.952 | 16 | -0.051 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [5,2] (0.650743 ns, 0.0531329 ns) | 80.047 | 6 | 79.987 | 16 | 0.061 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [5,3] (0.650743 ns, 0.122474 ns) | 5.641 | 7 | 5.620 | 17 | 0.021 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [5,3] (0.650743 ns, 0.122474 ns) | 48.583 | 6 | 48.576 | 17 | 0.008 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [5,4] (0.650743 ns, 0.282311 ns) | -27.333 | 5 | -27.449 | 17 | 0.116 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [5,4] (0.650743 ns, 0.282311 ns) | -19.082 | 6 | -19.095 | 17 | 0.013 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [5,5] (0.650743 ns, 0.650743 ns) | -68.497 | 6 | -68.481 | 17 | -0.016 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [5,5] (0.650743 ns, 0.650743 ns) | -145.107 | 6 | -145.079 | 17 | -0.028 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [5,6] (0.650743 ns, 1.5 ns) | -104.890 | 5 | -104.813 | 17 | -0.077 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [5,6] (0.650743 ns, 1.5 ns) | -359.061 | 6 | -359.091 | 17 | 0.030 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [6,0] (1.5 ns, 0.01 ns) | 58.709 | 6 | 58.719 | 17 | -0.009 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [6,0] (1.5 ns, 0.01 ns) | 158.225 | 9 | 158.238 | 17 | -0.013 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [6,1] (1.5 ns, 0.0230506 ns) | 54.146 | 5 | 54.154 | 17 | -0.008 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [6,1] (1.5 ns, 0.0230506 ns) | 153.025 | 5 | 152.906 | 17 | 0.119 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [6,2] (1.5 ns, 0.0531329 ns) | 44.419 | 7 | 44.390 | 17 | 0.029 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [6,2] (1.5 ns, 0.0531329 ns) | 139.914 | 5 | 139.752 | 17 | 0.162 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [6,3] (1.5 ns, 0.122474 ns) | 25.224 | 7 | 25.266 | 17 | -0.042 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [6,3] (1.5 ns, 0.122474 ns) | 109.328 | 5 | 109.248 | 17 | 0.080 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [6,4] (1.5 ns, 0.282311 ns) | -7.391 | 7 | -7.433 | 17 | 0.041 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [6,4] (1.5 ns, 0.282311 ns) | 42.575 | 6 | 42.624 | 17 | -0.050 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [6,5] (1.5 ns, 0.650743 ns) | -49.022 | 7 | -49.083 | 17 | 0.061 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [6,5] (1.5 ns, 0.650743 ns) | -82.880 | 6 | -82.828 | 17 | -0.052 |
| sky130_fd_sc_hd__dfrtp_1 hold rise_constraint [6,6] (1.5 ns, 1.5 ns) | -85.610 | 6 | -85.565 | 18 | -0.044 |
| sky130_fd_sc_hd__dfrtp_1 hold fall_constraint [6,6] (1.5 ns, 1.5 ns) | -298.690 | 6 | -298.767 | 18 | 0.077 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [0,0] (0.01 ns, 0.01 ns) | -203.839 | 9 | -203.948 | 16 | 0.109 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [0,1] (0.01 ns, 0.0230506 ns) | -199.452 | 7 | -199.438 | 16 | -0.014 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [0,2] (0.01 ns, 0.0531329 ns) | -190.765 | 7 | -190.811 | 16 | 0.046 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [0,3] (0.01 ns, 0.122474 ns) | -173.692 | 7 | -173.635 | 16 | -0.057 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [0,4] (0.01 ns, 0.282311 ns) | -133.724 | 7 | -133.741 | 16 | 0.017 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [0,5] (0.01 ns, 0.650743 ns) | -21.320 | 6 | -21.389 | 16 | 0.069 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [0,6] (0.01 ns, 1.5 ns) | 253.608 | 6 | 253.621 | 17 | -0.014 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [1,0] (0.0230506 ns, 0.01 ns) | -209.334 | 8 | -209.347 | 16 | 0.012 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [1,1] (0.0230506 ns, 0.0230506 ns) | -204.811 | 6 | -204.891 | 16 | 0.080 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [1,2] (0.0230506 ns, 0.0531329 ns) | -196.217 | 6 | -196.288 | 16 | 0.071 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [1,3] (0.0230506 ns, 0.122474 ns) | -179.090 | 6 | -179.168 | 16 | 0.077 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [1,4] (0.0230506 ns, 0.282311 ns) | -139.331 | 6 | -139.351 | 16 | 0.020 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [1,5] (0.0230506 ns, 0.650743 ns) | -27.746 | 5 | -27.829 | 16 | 0.084 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [1,6] (0.0230506 ns, 1.5 ns) | 245.075 | 5 | 245.009 | 17 | 0.066 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [2,0] (0.0531329 ns, 0.01 ns) | -221.892 | 6 | -221.907 | 16 | 0.015 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [2,1] (0.0531329 ns, 0.0230506 ns) | -217.379 | 6 | -217.449 | 16 | 0.070 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [2,2] (0.0531329 ns, 0.0531329 ns) | -208.850 | 6 | -208.940 | 16 | 0.089 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [2,3] (0.0531329 ns, 0.122474 ns) | -191.710 | 6 | -191.710 | 16 | -0.000 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [2,4] (0.0531329 ns, 0.282311 ns) | -152.258 | 5 | -152.289 | 16 | 0.031 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [2,5] (0.0531329 ns, 0.650743 ns) | -42.768 | 5 | -42.802 | 16 | 0.034 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [2,6] (0.0531329 ns, 1.5 ns) | 225.505 | 5 | 225.451 | 17 | 0.054 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [3,0] (0.122474 ns, 0.01 ns) | -250.509 | 6 | -250.625 | 16 | 0.116 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [3,1] (0.122474 ns, 0.0230506 ns) | -246.190 | 6 | -246.236 | 16 | 0.046 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [3,2] (0.122474 ns, 0.0531329 ns) | -237.868 | 6 | -237.888 | 16 | 0.019 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [3,3] (0.122474 ns, 0.122474 ns) | -220.769 | 6 | -220.841 | 16 | 0.072 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [3,4] (0.122474 ns, 0.282311 ns) | -182.194 | 5 | -182.184 | 16 | -0.010 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [3,5] (0.122474 ns, 0.650743 ns) | -76.913 | 5 | -76.978 | 17 | 0.065 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [3,6] (0.122474 ns, 1.5 ns) | 181.549 | 4 | 181.601 | 17 | -0.052 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [4,0] (0.282311 ns, 0.01 ns) | -304.690 | 6 | -304.674 | 16 | -0.016 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [4,1] (0.282311 ns, 0.0230506 ns) | -300.435 | 6 | -300.448 | 16 | 0.013 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [4,2] (0.282311 ns, 0.0531329 ns) | -292.590 | 6 | -292.550 | 16 | -0.039 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [4,3] (0.282311 ns, 0.122474 ns) | -275.719 | 6 | -275.724 | 16 | 0.006 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [4,4] (0.282311 ns, 0.282311 ns) | -238.243 | 5 | -238.301 | 16 | 0.058 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [4,5] (0.282311 ns, 0.650743 ns) | -139.783 | 5 | -139.739 | 17 | -0.044 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [4,6] (0.282311 ns, 1.5 ns) | 102.275 | 6 | 102.238 | 17 | 0.037 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [5,0] (0.650743 ns, 0.01 ns) | -381.931 | 7 | -381.787 | 16 | -0.144 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [5,1] (0.650743 ns, 0.0230506 ns) | -377.814 | 6 | -377.793 | 16 | -0.020 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [5,2] (0.650743 ns, 0.0531329 ns) | -370.608 | 6 | -370.689 | 16 | 0.080 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [5,3] (0.650743 ns, 0.122474 ns) | -354.288 | 6 | -354.281 | 17 | -0.007 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [5,4] (0.650743 ns, 0.282311 ns) | -317.931 | 6 | -317.992 | 17 | 0.061 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [5,5] (0.650743 ns, 0.650743 ns) | -227.168 | 5 | -227.148 | 17 | -0.020 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [5,6] (0.650743 ns, 1.5 ns) | -5.315 | 6 | -5.283 | 17 | -0.032 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [6,0] (1.5 ns, 0.01 ns) | -480.503 | 7 | -480.640 | 17 | 0.137 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [6,1] (1.5 ns, 0.0230506 ns) | -476.700 | 5 | -476.722 | 17 | 0.022 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [6,2] (1.5 ns, 0.0531329 ns) | -470.142 | 5 | -470.086 | 17 | -0.056 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [6,3] (1.5 ns, 0.122474 ns) | -454.668 | 6 | -454.650 | 17 | -0.019 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [6,4] (1.5 ns, 0.282311 ns) | -419.437 | 6 | -419.418 | 17 | -0.019 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [6,5] (1.5 ns, 0.650743 ns) | -336.580 | 5 | -336.595 | 17 | 0.015 |
| sky130_fd_sc_hd__dfrtp_1 recovery RESET_B rise_constraint [6,6] (1.5 ns, 1.5 ns) | -136.520 | 6 | -136.516 | 18 | -0.004 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [0,0] (0.01 ns, 0.01 ns) | 282.512 | 16 | 282.535 | 16 | -0.022 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [0,1] (0.01 ns, 0.0230506 ns) | 281.575 | 13 | 281.596 | 16 | -0.021 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [0,2] (0.01 ns, 0.0531329 ns) | 284.414 | 8 | 284.482 | 16 | -0.069 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [0,3] (0.01 ns, 0.122474 ns) | 300.393 | 9 | 300.371 | 16 | 0.023 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [0,4] (0.01 ns, 0.282311 ns) | 349.974 | 11 | 349.912 | 16 | 0.062 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [0,5] (0.01 ns, 0.650743 ns) | 468.007 | 12 | 467.911 | 16 | 0.096 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [0,6] (0.01 ns, 1.5 ns) | 686.783 | 13 | 686.708 | 17 | 0.076 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [1,0] (0.0230506 ns, 0.01 ns) | 287.370 | 12 | 287.366 | 16 | 0.005 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [1,1] (0.0230506 ns, 0.0230506 ns) | 286.433 | 9 | 286.423 | 16 | 0.009 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [1,2] (0.0230506 ns, 0.0531329 ns) | 289.272 | 10 | 289.239 | 16 | 0.033 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [1,3] (0.0230506 ns, 0.122474 ns) | 305.251 | 6 | 305.229 | 16 | 0.022 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [1,4] (0.0230506 ns, 0.282311 ns) | 354.832 | 8 | 354.657 | 16 | 0.175 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [1,5] (0.0230506 ns, 0.650743 ns) | 472.865 | 8 | 472.718 | 16 | 0.147 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [1,6] (0.0230506 ns, 1.5 ns) | 691.504 | 9 | 691.538 | 17 | -0.034 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [2,0] (0.0531329 ns, 0.01 ns) | 298.431 | 10 | 298.488 | 16 | -0.057 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [2,1] (0.0531329 ns, 0.0230506 ns) | 297.494 | 9 | 297.548 | 16 | -0.054 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [2,2] (0.0531329 ns, 0.0531329 ns) | 300.278 | 10 | 300.382 | 16 | -0.104 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [2,3] (0.0531329 ns, 0.122474 ns) | 316.257 | 6 | 316.251 | 16 | 0.007 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [2,4] (0.0531329 ns, 0.282311 ns) | 365.838 | 8 | 365.805 | 16 | 0.033 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [2,5] (0.0531329 ns, 0.650743 ns) | 483.871 | 8 | 483.793 | 16 | 0.078 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [2,6] (0.0531329 ns, 1.5 ns) | 702.510 | 8 | 702.398 | 17 | 0.112 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [3,0] (0.122474 ns, 0.01 ns) | 323.460 | 11 | 323.413 | 16 | 0.046 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [3,1] (0.122474 ns, 0.0230506 ns) | 322.419 | 7 | 322.475 | 16 | -0.056 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [3,2] (0.122474 ns, 0.0531329 ns) | 325.203 | 10 | 325.207 | 16 | -0.004 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [3,3] (0.122474 ns, 0.122474 ns) | 341.182 | 6 | 341.230 | 16 | -0.048 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [3,4] (0.122474 ns, 0.282311 ns) | 390.763 | 8 | 390.814 | 16 | -0.051 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [3,5] (0.122474 ns, 0.650743 ns) | 508.477 | 8 | 508.539 | 17 | -0.062 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [3,6] (0.122474 ns, 1.5 ns) | 726.350 | 7 | 726.262 | 17 | 0.088 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [4,0] (0.282311 ns, 0.01 ns) | 370.887 | 11 | 371.013 | 16 | -0.126 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [4,1] (0.282311 ns, 0.0230506 ns) | 370.003 | 9 | 370.123 | 16 | -0.120 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [4,2] (0.282311 ns, 0.0531329 ns) | 372.943 | 9 | 372.834 | 16 | 0.109 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [4,3] (0.282311 ns, 0.122474 ns) | 388.922 | 6 | 388.855 | 16 | 0.068 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [4,4] (0.282311 ns, 0.282311 ns) | 438.481 | 9 | 438.425 | 16 | 0.056 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [4,5] (0.282311 ns, 0.650743 ns) | 555.101 | 11 | 555.049 | 17 | 0.053 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [4,6] (0.282311 ns, 1.5 ns) | 770.648 | 11 | 770.728 | 17 | -0.080 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [5,0] (0.650743 ns, 0.01 ns) | 441.617 | 11 | 441.601 | 16 | 0.016 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [5,1] (0.650743 ns, 0.0230506 ns) | 440.733 | 7 | 440.695 | 16 | 0.037 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [5,2] (0.650743 ns, 0.0531329 ns) | 443.428 | 9 | 443.510 | 16 | -0.082 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [5,3] (0.650743 ns, 0.122474 ns) | 459.407 | 6 | 459.361 | 17 | 0.046 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [5,4] (0.650743 ns, 0.282311 ns) | 508.319 | 8 | 508.397 | 17 | -0.078 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [5,5] (0.650743 ns, 0.650743 ns) | 622.908 | 6 | 622.744 | 17 | 0.164 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [5,6] (0.650743 ns, 1.5 ns) | 835.400 | 9 | 835.436 | 17 | -0.036 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [6,0] (1.5 ns, 0.01 ns) | 534.810 | 13 | 534.810 | 17 | -0.001 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [6,1] (1.5 ns, 0.0230506 ns) | 533.808 | 8 | 533.785 | 17 | 0.024 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [6,2] (1.5 ns, 0.0531329 ns) | 536.660 | 9 | 536.601 | 17 | 0.059 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [6,3] (1.5 ns, 0.122474 ns) | 552.295 | 7 | 552.269 | 17 | 0.026 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [6,4] (1.5 ns, 0.282311 ns) | 599.919 | 11 | 599.927 | 17 | -0.008 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [6,5] (1.5 ns, 0.650743 ns) | 710.118 | 6 | 710.172 | 17 | -0.054 |
| sky130_fd_sc_hd__dfrtp_1 removal RESET_B rise_constraint [6,6] (1.5 ns, 1.5 ns) | 918.517 | 6 | 918.439 | 18 | 0.078 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width RESET_B fall_constraint [0] (0.01 ns) | 177.448 | 14 | 177.433 | 16 | 0.015 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width RESET_B fall_constraint [1] (0.0151824 ns) | 179.523 | 13 | 179.479 | 16 | 0.044 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width RESET_B fall_constraint [2] (0.0230506 ns) | 183.447 | 12 | 183.437 | 16 | 0.009 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width RESET_B fall_constraint [3] (0.0349964 ns) | 190.645 | 12 | 190.652 | 16 | -0.007 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width RESET_B fall_constraint [4] (0.0531329 ns) | 203.169 | 12 | 203.179 | 16 | -0.010 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width RESET_B fall_constraint [5] (0.0806686 ns) | 224.387 | 12 | 224.413 | 16 | -0.027 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width RESET_B fall_constraint [6] (0.122474 ns) | 259.393 | 11 | 259.299 | 16 | 0.094 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width RESET_B fall_constraint [7] (0.185946 ns) | 315.535 | 11 | 315.525 | 16 | 0.010 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width RESET_B fall_constraint [8] (0.282311 ns) (rail-limited) | 470.518 | 1 | 470.518 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width RESET_B fall_constraint [9] (0.428616 ns) (rail-limited) | 714.360 | 1 | 714.360 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width RESET_B fall_constraint [10] (0.650743 ns) (rail-limited) | 1084.572 | 1 | 1084.572 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width RESET_B fall_constraint [11] (0.987985 ns) (rail-limited) | 1646.642 | 1 | 1646.642 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 min_pulse_width RESET_B fall_constraint [12] (1.5 ns) (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |

## Error against the kit's tables (run tt_025C_1v80-20261218T074229Z-ee5ff59c)

Relative error |ours - kit| / |kit| at every measured grid point of every cell, before any cell was left out; the gate is the median per class and per (cell, class) against the spec's bound (reference tables keep every table; a miss is listed on UNMET.md).

| class | judged points | rail-limited (not judged) | median | max | median ours - kit | median abs(ours - kit) | bound | verdict |
|---|---|---|---|---|---|---|---|---|
| delay | 98 | 0 | 5.0 % | 7.6 % | +20.1 ps | 20.1 ps | 10.0 % | met |
| transition | 98 | 0 | 7.8 % | 9.9 % | +2.4 ps | 3.7 ps | 10.0 % | met |
| setup | 18 | 0 | 8.1 % | 196.8 % | +8.7 ps | 8.7 ps | 10.0 % | met |
| hold | 18 | 0 | 4.2 % | 29.5 % | +3.7 ps | 4.4 ps | 10.0 % | met |
| recovery | 9 | 0 | 11.8 % | 258.3 % | +30.6 ps | 30.6 ps | 10.0 % | missed: kept (reference tables) |
| removal | 9 | 0 | 3.6 % | 6.2 % | -18.6 ps | 18.6 ps | 10.0 % | met |
| pulse width | 3 | 6 | 1.9 % | 2.4 % | +2.9 ps | 3.3 ps | 10.0 % | met |
| clear | 98 | 0 | 2.0 % | 6.8 % | +1.7 ps | 5.3 ps | 10.0 % | met |
| capacitance | 9 | 0 | 2.9 % | 5.2 % | -0.00 fF | 0.06 fF | 10.0 % | met |

Per cell and class (run tt_025C_1v80-20261218T074229Z-ee5ff59c); a (cell, class) that misses is listed on UNMET.md:

| cell | class | judged points | rail-limited (not judged) | median | max | median ours - kit | median abs(ours - kit) | bound | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | capacitance | 9 | 0 | 2.9 % | 5.2 % | -0.00 fF | 0.06 fF | 10.0 % | met |
| sky130_fd_sc_hd__dfrtp_1 | clear | 98 | 0 | 2.0 % | 6.8 % | +1.7 ps | 5.3 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfrtp_1 | delay | 98 | 0 | 5.0 % | 7.6 % | +20.1 ps | 20.1 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfrtp_1 | hold | 18 | 0 | 4.2 % | 29.5 % | +3.7 ps | 4.4 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfrtp_1 | pulse width | 3 | 6 | 1.9 % | 2.4 % | +2.9 ps | 3.3 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfrtp_1 | recovery | 9 | 0 | 11.8 % | 258.3 % | +30.6 ps | 30.6 ps | 10.0 % | missed: kept (reference tables) |
| sky130_fd_sc_hd__dfrtp_1 | removal | 9 | 0 | 3.6 % | 6.2 % | -18.6 ps | 18.6 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfrtp_1 | setup | 18 | 0 | 8.1 % | 196.8 % | +8.7 ps | 8.7 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfrtp_1 | transition | 98 | 0 | 7.8 % | 9.9 % | +2.4 ps | 3.7 ps | 10.0 % | met |

Rail-limited pulse-width points (their value is slew / rail_fraction by construction; not judged against the kit):

- sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width rise_constraint at slew 0.122474 ns
- sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width rise_constraint at slew 0.185946 ns
- sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width rise_constraint at slew 0.282311 ns
- sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width rise_constraint at slew 0.428616 ns
- sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width rise_constraint at slew 0.650743 ns
- sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width rise_constraint at slew 0.987985 ns
- sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width rise_constraint at slew 1.5 ns
- sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width fall_constraint at slew 0.185946 ns
- sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width fall_constraint at slew 0.282311 ns
- sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width fall_constraint at slew 0.428616 ns
- sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width fall_constraint at slew 0.650743 ns
- sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width fall_constraint at slew 0.987985 ns
- sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width fall_constraint at slew 1.5 ns
- sky130_fd_sc_hd__dfrtp_1 RESET_B->RESET_B min_pulse_width when !CLK fall_constraint at slew 0.282311 ns
- sky130_fd_sc_hd__dfrtp_1 RESET_B->RESET_B min_pulse_width when !CLK fall_constraint at slew 0.428616 ns
- sky130_fd_sc_hd__dfrtp_1 RESET_B->RESET_B min_pulse_width when !CLK fall_constraint at slew 0.650743 ns
- sky130_fd_sc_hd__dfrtp_1 RESET_B->RESET_B min_pulse_width when !CLK fall_constraint at slew 0.987985 ns
- sky130_fd_sc_hd__dfrtp_1 RESET_B->RESET_B min_pulse_width when !CLK fall_constraint at slew 1.5 ns

Per table (judged points):

| table | class | median | max | median ours - kit | points |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 CLK capacitance | capacitance | 0.3 % | 0.3 % | -0.01 fF | 1 |
| sky130_fd_sc_hd__dfrtp_1 CLK fall_capacitance | capacitance | 0.2 % | 0.2 % | -0.00 fF | 1 |
| sky130_fd_sc_hd__dfrtp_1 CLK rise_capacitance | capacitance | 0.5 % | 0.5 % | -0.01 fF | 1 |
| sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width fall_constraint | pulse width | 2.4 % | 2.4 % | +5.1 ps | 1 |
| sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width rise_constraint | pulse width | 1.9 % | 1.9 % | +2.9 ps | 1 |
| sky130_fd_sc_hd__dfrtp_1 D capacitance | capacitance | 0.6 % | 0.6 % | -0.01 fF | 1 |
| sky130_fd_sc_hd__dfrtp_1 D fall_capacitance | capacitance | 4.3 % | 4.3 % | -0.08 fF | 1 |
| sky130_fd_sc_hd__dfrtp_1 D rise_capacitance | capacitance | 2.9 % | 2.9 % | +0.06 fF | 1 |
| sky130_fd_sc_hd__dfrtp_1 CLK->D hold_rising fall_constraint | hold | 8.0 % | 29.5 % | +11.3 ps | 9 |
| sky130_fd_sc_hd__dfrtp_1 CLK->D hold_rising rise_constraint | hold | 2.6 % | 11.0 % | -1.9 ps | 9 |
| sky130_fd_sc_hd__dfrtp_1 CLK->D setup_rising fall_constraint | setup | 4.4 % | 196.8 % | +8.1 ps | 9 |
| sky130_fd_sc_hd__dfrtp_1 CLK->D setup_rising rise_constraint | setup | 14.3 % | 45.6 % | +9.3 ps | 9 |
| sky130_fd_sc_hd__dfrtp_1 CLK->Q rising_edge cell_fall | delay | 4.1 % | 6.1 % | +20.2 ps | 49 |
| sky130_fd_sc_hd__dfrtp_1 CLK->Q rising_edge cell_rise | delay | 5.6 % | 7.6 % | +20.0 ps | 49 |
| sky130_fd_sc_hd__dfrtp_1 CLK->Q rising_edge fall_transition | transition | 2.0 % | 7.4 % | +0.7 ps | 49 |
| sky130_fd_sc_hd__dfrtp_1 CLK->Q rising_edge rise_transition | transition | 8.7 % | 9.9 % | +8.5 ps | 49 |
| sky130_fd_sc_hd__dfrtp_1 RESET_B->Q clear cell_fall | clear | 1.6 % | 3.9 % | +6.0 ps | 49 |
| sky130_fd_sc_hd__dfrtp_1 RESET_B->Q clear fall_transition | clear | 2.2 % | 6.8 % | +0.3 ps | 49 |
| sky130_fd_sc_hd__dfrtp_1 RESET_B capacitance | capacitance | 4.1 % | 4.1 % | +0.15 fF | 1 |
| sky130_fd_sc_hd__dfrtp_1 RESET_B fall_capacitance | capacitance | 5.2 % | 5.2 % | +0.19 fF | 1 |
| sky130_fd_sc_hd__dfrtp_1 RESET_B rise_capacitance | capacitance | 3.0 % | 3.0 % | +0.11 fF | 1 |
| sky130_fd_sc_hd__dfrtp_1 CLK->RESET_B recovery_rising rise_constraint | recovery | 11.8 % | 258.3 % | +30.6 ps | 9 |
| sky130_fd_sc_hd__dfrtp_1 CLK->RESET_B removal_rising rise_constraint | removal | 3.6 % | 6.2 % | -18.6 ps | 9 |
| sky130_fd_sc_hd__dfrtp_1 RESET_B->RESET_B min_pulse_width when !CLK fall_constraint | pulse width | 1.8 % | 1.8 % | -3.3 ps | 1 |

Histograms: [kit_error_capacitance](tt_025C_1v80_dense/kit_error_capacitance.png), [kit_error_clear](tt_025C_1v80_dense/kit_error_clear.png), [kit_error_delay](tt_025C_1v80_dense/kit_error_delay.png), [kit_error_hold](tt_025C_1v80_dense/kit_error_hold.png), [kit_error_pulse_width](tt_025C_1v80_dense/kit_error_pulse_width.png), [kit_error_recovery](tt_025C_1v80_dense/kit_error_recovery.png), [kit_error_removal](tt_025C_1v80_dense/kit_error_removal.png), [kit_error_setup](tt_025C_1v80_dense/kit_error_setup.png), [kit_error_transition](tt_025C_1v80_dense/kit_error_transition.png)

Direction (run tt_025C_1v80-20261218T074229Z-ee5ff59c): where the output rises (cell_rise, rise_transition; 98 points) our values differ from the kit's by a signed median of +7.8 %; where it falls (98 points), by +3.4 %. Relative to the kit, the pull-up side is the slower one in these simulations.

Constraints against the kit, every measured table (from `libs/ungated/heldreset_tables__tt_025C_1v80_dense.lib`): [constraints_vs_kit_dfrtp_1](tt_025C_1v80_dense/constraints_vs_kit_dfrtp_1.png)

## Surrogate: whole tables from at most a quarter of their points (run tt_025C_1v80-20261218T074229Z-ee5ff59c)

Each reference table is predicted from at most a quarter of its points: the corners, then one point at a time.  The project's method (`surrogate`): a scipy RBF fit in log(slew + c), the offset c and the kernel chosen by leave-one-out over the sampled points alone; a scikit-learn Gaussian process fitted on the same points is the check, and the next point goes where the two disagree most or the process is least certain.  The specification's literal recipe (`baseline`): plain log(slew), the next point where the fitted curvature is largest.  Every sampled point is measured by the same constraint search as the direct table: the corners from the experiment's wide bracket, every later point from a bracket around the fit's prediction there.

Held-out gate (the specification's bounds): on every point the fit never saw, |surrogate - direct| at most max(5 % of |direct|, 2 ps); removal at most 3 ps.  Transients: those of each method's searches (a search's distinct decks, whether ngspice ran them or the cache held them) against the direct table's in this run.  A table whose surrogate misses keeps its direct values, is not offered, and is on UNMET.md.

| table | points (sampled) | surrogate: worst held-out | met | baseline: worst held-out | met | transients surrogate / direct (ratio) | baseline transients | c, kernel | largest scipy-GP disagreement |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width rise_constraint | 13 (3) | 435.33 ps (60.9 %) at (9,), limit 35.72 ps | no | 79.88 ps (49.3 %) at (4,), limit 8.10 ps | no | 32 / 160 (0.20) | 32 | 0.03 ns, thin_plate_spline | 293.77 ps at (10,) |
| sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width fall_constraint | 13 (3) | 319.13 ps (67.8 %) at (8,), limit 23.53 ps | no | 125.73 ps (53.8 %) at (5,), limit 11.67 ps | no | 57 / 181 (0.31) | 29 | 0.03 ns, thin_plate_spline | 287.69 ps at (10,) |
| sky130_fd_sc_hd__dfrtp_1 CLK->D setup_rising rise_constraint | 49 (12) | 1.17 ps (7.0 %) at (5, 3), limit 2.00 ps | yes | 23.32 ps (73.4 %) at (3, 0), limit 2.00 ps | no | 108 / 319 (0.34) | 108 | 0.1 ns, cubic | 1.57 ps at (1, 3) |
| sky130_fd_sc_hd__dfrtp_1 CLK->D setup_rising fall_constraint | 49 (12) | 2.38 ps (6.3 %) at (6, 4), limit 2.00 ps | no | 69.39 ps (188.5 %) at (4, 0), limit 2.00 ps | no | 127 / 349 (0.36) | 120 | 0.3 ns, cubic | 2.05 ps at (4, 2) |
| sky130_fd_sc_hd__dfrtp_1 CLK->D hold_rising rise_constraint | 49 (12) | 2.29 ps (41.6 %) at (3, 0), limit 2.00 ps | no | 29.83 ps (59.2 %) at (0, 2), limit 2.52 ps | no | 135 / 350 (0.39) | 135 | 0.3 ns, cubic | 2.96 ps at (0, 5) |
| sky130_fd_sc_hd__dfrtp_1 CLK->D hold_rising fall_constraint | 49 (12) | 3.92 ps (8.6 %) at (0, 2), limit 2.28 ps | no | 72.92 ps (1065.9 %) at (3, 0), limit 2.00 ps | no | 93 / 309 (0.30) | 97 | 0.3 ns, cubic | 1.72 ps at (5, 5) |
| sky130_fd_sc_hd__dfrtp_1 CLK->RESET_B recovery_rising rise_constraint | 49 (12) | 5.49 ps (12.8 %) at (2, 5), limit 2.14 ps | no | 121.44 ps (569.6 %) at (0, 5), limit 2.00 ps | no | 90 / 290 (0.31) | 94 | 0.3 ns, cubic | 3.23 ps at (4, 0) |
| sky130_fd_sc_hd__dfrtp_1 CLK->RESET_B removal_rising rise_constraint | 49 (12) | 6.40 ps (0.9 %) at (6, 5), limit 3.00 ps | no | 75.62 ps (21.6 %) at (0, 4), limit 3.00 ps | no | 162 / 442 (0.37) | 151 | 0.3 ns, cubic | 2.17 ps at (2, 3) |
| sky130_fd_sc_hd__dfrtp_1 RESET_B->RESET_B min_pulse_width when !CLK fall_constraint | 13 (3) | 329.05 ps (69.9 %) at (8,), limit 23.53 ps | no | 116.53 ps (36.9 %) at (7,), limit 15.78 ps | no | 30 / 102 (0.29) | 16 | 0.03 ns, thin_plate_spline | 285.10 ps at (10,) |

Held-out errors over the limit, per point: [surrogate_held_out](tt_025C_1v80_dense/surrogate_held_out.png)

## How much the answers move with the choices

Each choice measured both ways at one point (run tt_025C_1v80-20261218T074229Z-ee5ff59c; constraints by plain bisection to the same resolution). The library takes the written one.

| choice | point | written | other | other - written |
|---|---|---|---|---|
| clock level under an asynchronous pulse: inactive (written) / active | sky130_fd_sc_hd__dfrtp_1 min_pulse_width RESET_B fall_constraint at 0.01 ns | 177.4 ps | 298.9 ps | +121.5 ps |

## Stress parameters from the layout

Every extracted MOSFET of run tt_025C_1v80-20261218T074229Z-ee5ff59c with its sa, sb, sd (um) computed from its own diffusion geometry, beside the kit CDL's values for the device it corresponds to (the CDL gives schematic defaults). W, L in um. The rows of sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__inv_4 come from the driver experiment's extraction (run driver-tt_025C_1v80-20261217T1446Z).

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
| sky130_fd_sc_hd__inv_1 | X0 | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 0.26 | 0.26 | 0 | 1 | MMIN1 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__inv_1 | X1 | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 0.26 | 0.26 | 0 | 1 | MMIP1 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__inv_4 | X0 | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 0.26 | 1.52 | 0.27 | 1 | MMIP1 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__inv_4 | X1 | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 0.68 | 1.1 | 0.27 | 1 | MMIP1 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__inv_4 | X2 | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 0.26 | 1.52 | 0.27 | 1 | MMIN1 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__inv_4 | X3 | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 1.1 | 0.68 | 0.27 | 1 | MMIP1 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__inv_4 | X4 | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 0.68 | 1.1 | 0.27 | 1 | MMIN1 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__inv_4 | X5 | sky130_fd_pr__pfet_01v8_hvt | 1 | 0.15 | 1.52 | 0.26 | 0.27 | 1 | MMIP1 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__inv_4 | X6 | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 1.52 | 0.26 | 0.27 | 1 | MMIN1 | 0.265 | 0.265 | 0.28 |
| sky130_fd_sc_hd__inv_4 | X7 | sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 1.1 | 0.68 | 0.27 | 1 | MMIN1 | 0.265 | 0.265 | 0.28 |

## Misses of the kit gate (unmet)

Kept in the reference tables (every measured table is), listed on UNMET.md:

- sky130_fd_sc_hd__dfrtp_1 CLK->RESET_B recovery_rising rise_constraint: class recovery misses the kit gate: median 11.8 % > 10.0 % over 9 points (this table: median 11.8 %, max 258.3 %)

## Points that failed

- none

## Not run in this report

- Sign-off checks (OpenSTA, Yosys, playback, timed path, planted faults) run in the test suite, not in this job; see UNMET.md for what is not built.
