# heldreset-tables run tt_025C_1v80-20261217T181414Z-76dd3489

Spec `spec/tt.toml`, corner tt_025C_1v80, kit sky130A/sky130_fd_sc_hd. Library written: `libs/heldreset_tables__tt_025C_1v80.lib`.

## What was run

- Wall time 241.0 s on 8 cores (8 ngspice workers, one thread each).
- 1719 ngspice transients in 10 ngspice processes (models loaded once per process); 145 transients came from the cache; 0 transient(s) failed after their retries (0 retries made in all).
- Cells: sky130_fd_sc_hd__dfrtp_1, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1; each extracted from the kit's layout with Magic (parasitic capacitance, cthresh 0, stress parameters sa, sb, sd from each device's diffusion geometry) and LVS-clean in Netgen against the kit's netlist (no mismatch, no property error) before characterisation.
- Grids: each table uses the index values of the kit table of the same cell, pin and arc (templates del_1_7_7, vio_3_3_1, constraint_3_0_1).
- Constraint search: the interpolating search (search.py), to 0.2 ps, at most 24 steps a point (see below).
- Values are written in the kit header's units (time_unit, capacitive_load_unit); below, times in ps and ns and capacitances in pF and fF.

## Cost (run tt_025C_1v80-20261217T181414Z-76dd3489)

- Wall time 241.0 s on 8 cores, 8 ngspice workers, backend local.
- ngspice time in 10 kept ngspice sessions (each loads the models once and runs its transients one after another), in CPU seconds of the ngspice processes: 41 s loading models, 930 s running transients; the models' share is 4.2 %, which meets the target of at most 5 %.
- Measured as: each process's user and system CPU time (/proc) when `source deck` had ended (load) and after its last run; a run whose waveforms came from the cache costs nothing here.  Wall-clock sums beside it: 74 s from starting each process to its load marker, 1142 s from sending each run to its end marker (a load that shares the cores with running transients takes longer by the clock than by CPU time).

## Criteria, and why

- Setup: 10.0 % clock-to-Q pushout against the clock-to-Q with the setup edge far away (1 ns and the ramps from the clock edge: the passing end of the point's wide bracket, the same run for both searches).
- Hold: 10.0 % clock-to-Q pushout against the clock-to-Q with the hold edge far away (1 ns and the ramps from the clock edge: the passing end of the point's wide bracket, the same run for both searches).
- Recovery: 10.0 % clock-to-Q pushout against the clock-to-Q with the recovery edge far away (1 ns and the ramps from the clock edge: the passing end of the point's wide bracket, the same run for both searches).
  Reason (from the spec): A data or reset edge meets the constraint when the flop still delivers Q in time for the next stage, which budgets a clock-to-Q near its settled value. As the edge nears the clock, clock-to-Q first grows slowly and then steeply (towards metastability); a 10 % growth lies before that knee, so the constraint is on the flat side where a small change of the edge time changes the delay little. 10 % is also the degradation the reference library declares as the criterion of its own constraint arcs (violation_delay_degrade_pct : 10), so both tables describe the same event.
- Removal: glitch: the clock edge may move Q at most 10.0 % of VDD off ground, over the whole run.
  Reason (from the spec): Removal is passed when the clock edge cannot move Q: Q may rise at most 10 % of VDD (0.18 V at 1.8 V) off ground. That is far below the switching threshold (about VDD / 2) of any gate Q drives, so no fanout sees a transition; a pass-fail judgement (Q ends at ground) would accept a full pulse on Q that a fanout flop could capture.
- Constraint runs load Q with 0.0005 pF. Reason (from the spec): The smallest load of the flop's output index. A constraint is a property of the flop's internal race, and Liberty's constraint tables have no load axis. The pushout criterion allows a fraction of clock-to-Q; a larger load adds to clock-to-Q a term that the internal race does not change, so the same fraction would allow a larger internal slip and the constraint would loosen as the load grows. At the smallest load the allowance is smallest, so the constraint holds for every load of the table.
- Minimum pulse width: pass-fail (Q ends at the intended rail). The search brackets from slew / 0.6, the narrowest pulse that reaches both rails; where that pulse already passes, it is the value written (rail-limited points, listed below and not judged against the kit). The RESET_B pulse is given while CLK is low and the arc says so with `when : "!CLK"`.
- `violation_delay_degrade_pct` is written only on the arcs judged by pushout, equal to the fraction used.
- Settle times are measured: each run checks that the output stayed within 1 % of VDD of its rail for 100 ps before each measured edge and at the end (constraint searches: at the passing end of the bracket); a run that did not settle is made again with its settle time doubled, at most three times, and then its point fails.

## Constraint search (run tt_025C_1v80-20261217T181414Z-76dd3489)

Method `itp`: brackets from the neighbouring points, half width 10 ps, widened by 4 at most 3 times; 63 constraint points; transients per point are the distinct decks each point's search needed, its clock-to-Q reference run included.

Transients per constraint point: 8.27 on average (misses the target of at most 6); plain bisection on the same points: 15.33.

| arc | transients a point | bisection | largest difference |
|---|---|---|---|
| setup | 8.39 | 16.78 | 0.122 ps |
| hold | 9.00 | 16.78 | 0.156 ps |
| recovery | 7.11 | 16.78 | 0.115 ps |
| removal | 10.78 | 16.78 | 0.143 ps |
| mpw_clk_high | 5.33 | 6.67 | 0.000 ps |
| mpw_clk_low | 5.00 | 6.67 | 0.054 ps |
| mpw_reset_low | 5.33 | 6.67 | 0.015 ps |

Both searches on every point (run tt_025C_1v80-20261217T181414Z-76dd3489): the largest |difference| is 0.156 ps over 63 points searched by both; the resolution is 0.2 ps, which it does not exceed.

| point | ours (ps) | transients | bisection (ps) | transients | difference (ps) |
|---|---|---|---|---|---|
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
| sky130_fd_sc_hd__dfrtp_1 recovery rise_constraint [0,0] (0.01 ns, 0.01 ns) | -203.839 | 9 | -203.948 | 16 | 0.109 |
| sky130_fd_sc_hd__dfrtp_1 recovery rise_constraint [0,1] (0.01 ns, 0.5 ns) | -68.537 | 7 | -68.536 | 16 | -0.000 |
| sky130_fd_sc_hd__dfrtp_1 recovery rise_constraint [0,2] (0.01 ns, 1.5 ns) | 253.606 | 7 | 253.621 | 17 | -0.015 |
| sky130_fd_sc_hd__dfrtp_1 recovery rise_constraint [1,0] (0.5 ns, 0.01 ns) | -354.918 | 7 | -355.032 | 16 | 0.115 |
| sky130_fd_sc_hd__dfrtp_1 recovery rise_constraint [1,1] (0.5 ns, 0.5 ns) | -236.534 | 6 | -236.577 | 17 | 0.043 |
| sky130_fd_sc_hd__dfrtp_1 recovery rise_constraint [1,2] (0.5 ns, 1.5 ns) | 31.461 | 7 | 31.576 | 17 | -0.114 |
| sky130_fd_sc_hd__dfrtp_1 recovery rise_constraint [2,0] (1.5 ns, 0.01 ns) | -480.562 | 9 | -480.640 | 17 | 0.079 |
| sky130_fd_sc_hd__dfrtp_1 recovery rise_constraint [2,1] (1.5 ns, 0.5 ns) | -372.466 | 6 | -372.396 | 17 | -0.070 |
| sky130_fd_sc_hd__dfrtp_1 recovery rise_constraint [2,2] (1.5 ns, 1.5 ns) | -136.470 | 6 | -136.516 | 18 | 0.045 |
| sky130_fd_sc_hd__dfrtp_1 removal rise_constraint [0,0] (0.01 ns, 0.01 ns) | 282.512 | 16 | 282.535 | 16 | -0.022 |
| sky130_fd_sc_hd__dfrtp_1 removal rise_constraint [0,1] (0.01 ns, 0.5 ns) | 421.386 | 14 | 421.481 | 16 | -0.095 |
| sky130_fd_sc_hd__dfrtp_1 removal rise_constraint [0,2] (0.01 ns, 1.5 ns) | 686.826 | 12 | 686.708 | 17 | 0.119 |
| sky130_fd_sc_hd__dfrtp_1 removal rise_constraint [1,0] (0.5 ns, 0.01 ns) | 416.887 | 13 | 416.785 | 16 | 0.103 |
| sky130_fd_sc_hd__dfrtp_1 removal rise_constraint [1,1] (0.5 ns, 0.5 ns) | 553.627 | 6 | 553.516 | 17 | 0.111 |
| sky130_fd_sc_hd__dfrtp_1 removal rise_constraint [1,2] (0.5 ns, 1.5 ns) | 812.685 | 7 | 812.750 | 17 | -0.065 |
| sky130_fd_sc_hd__dfrtp_1 removal rise_constraint [2,0] (1.5 ns, 0.01 ns) | 534.802 | 14 | 534.810 | 17 | -0.009 |
| sky130_fd_sc_hd__dfrtp_1 removal rise_constraint [2,1] (1.5 ns, 0.5 ns) | 666.355 | 8 | 666.341 | 17 | 0.013 |
| sky130_fd_sc_hd__dfrtp_1 removal rise_constraint [2,2] (1.5 ns, 1.5 ns) | 918.582 | 7 | 918.439 | 18 | 0.143 |
| sky130_fd_sc_hd__dfrtp_1 mpw_clk_high rise_constraint [0] (0.01 ns) | 157.292 | 14 | 157.292 | 16 | -0.000 |
| sky130_fd_sc_hd__dfrtp_1 mpw_clk_high rise_constraint [1] (0.5 ns) (rail-limited) | 833.333 | 1 | 833.333 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 mpw_clk_high rise_constraint [2] (1.5 ns) (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 mpw_clk_low fall_constraint [0] (0.01 ns) | 215.573 | 13 | 215.519 | 16 | 0.054 |
| sky130_fd_sc_hd__dfrtp_1 mpw_clk_low fall_constraint [1] (0.5 ns) (rail-limited) | 833.333 | 1 | 833.333 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 mpw_clk_low fall_constraint [2] (1.5 ns) (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 mpw_reset_low fall_constraint [0] (0.01 ns) | 177.448 | 14 | 177.433 | 16 | 0.015 |
| sky130_fd_sc_hd__dfrtp_1 mpw_reset_low fall_constraint [1] (0.5 ns) (rail-limited) | 833.333 | 1 | 833.333 | 2 | 0.000 |
| sky130_fd_sc_hd__dfrtp_1 mpw_reset_low fall_constraint [2] (1.5 ns) (rail-limited) | 2500.000 | 1 | 2500.000 | 2 | 0.000 |

## Error against the kit's tables (run tt_025C_1v80-20261217T181414Z-76dd3489)

Relative error |ours - kit| / |kit| at every measured grid point, before arcs were left out; the gate is the median per class and per (cell, class) against the spec's bound.

| class | judged points | rail-limited (not judged) | median | max | median ours - kit | median abs(ours - kit) | bound | verdict |
|---|---|---|---|---|---|---|---|---|
| delay | 490 | 0 | 7.3 % | 84.7 % | +16.9 ps | 16.9 ps | 10.0 % | met |
| transition | 490 | 0 | 7.6 % | 24.5 % | +5.7 ps | 6.3 ps | 10.0 % | met |
| setup | 18 | 0 | 8.2 % | 127.9 % | +10.8 ps | 10.8 ps | 10.0 % | met |
| hold | 18 | 0 | 4.6 % | 29.5 % | +3.5 ps | 4.8 ps | 10.0 % | met |
| recovery | 9 | 0 | 10.9 % | 228.7 % | +24.9 ps | 24.9 ps | 10.0 % | missed: left out |
| removal | 9 | 0 | 2.6 % | 6.2 % | -17.2 ps | 17.2 ps | 10.0 % | met |
| pulse width | 3 | 6 | 1.9 % | 2.4 % | +2.9 ps | 3.3 ps | 10.0 % | met |
| clear | 98 | 0 | 2.0 % | 6.8 % | +1.7 ps | 5.3 ps | 10.0 % | met |
| capacitance | 21 | 0 | 1.6 % | 7.7 % | +0.02 fF | 0.04 fF | 10.0 % | met |

Per cell and class (run tt_025C_1v80-20261217T181414Z-76dd3489); a (cell, class) that misses leaves that cell's tables of the class out even where the pooled class passes:

| cell | class | judged points | rail-limited (not judged) | median | max | median ours - kit | median abs(ours - kit) | bound | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | capacitance | 3 | 0 | 0.7 % | 1.2 % | -0.00 fF | 0.02 fF | 10.0 % | met |
| sky130_fd_sc_hd__buf_1 | delay | 98 | 0 | 7.3 % | 23.8 % | +12.1 ps | 12.1 ps | 10.0 % | met |
| sky130_fd_sc_hd__buf_1 | transition | 98 | 0 | 6.3 % | 12.1 % | +3.3 ps | 3.3 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfrtp_1 | capacitance | 9 | 0 | 2.9 % | 5.2 % | -0.00 fF | 0.06 fF | 10.0 % | met |
| sky130_fd_sc_hd__dfrtp_1 | clear | 98 | 0 | 2.0 % | 6.8 % | +1.7 ps | 5.3 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfrtp_1 | delay | 98 | 0 | 5.0 % | 7.6 % | +20.1 ps | 20.1 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfrtp_1 | hold | 18 | 0 | 4.6 % | 29.5 % | +3.5 ps | 4.8 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfrtp_1 | pulse width | 3 | 6 | 1.9 % | 2.4 % | +2.9 ps | 3.3 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfrtp_1 | recovery | 9 | 0 | 10.9 % | 228.7 % | +24.9 ps | 24.9 ps | 10.0 % | missed: left out |
| sky130_fd_sc_hd__dfrtp_1 | removal | 9 | 0 | 2.6 % | 6.2 % | -17.2 ps | 17.2 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfrtp_1 | setup | 18 | 0 | 8.2 % | 127.9 % | +10.8 ps | 10.8 ps | 10.0 % | met |
| sky130_fd_sc_hd__dfrtp_1 | transition | 98 | 0 | 7.8 % | 9.9 % | +2.4 ps | 3.7 ps | 10.0 % | met |
| sky130_fd_sc_hd__inv_1 | capacitance | 3 | 0 | 4.5 % | 7.7 % | +0.10 fF | 0.10 fF | 10.0 % | met |
| sky130_fd_sc_hd__inv_1 | delay | 98 | 0 | 6.9 % | 33.2 % | +8.8 ps | 8.8 ps | 10.0 % | met |
| sky130_fd_sc_hd__inv_1 | transition | 98 | 0 | 4.3 % | 22.5 % | +4.1 ps | 4.2 ps | 10.0 % | met |
| sky130_fd_sc_hd__nand2_1 | capacitance | 6 | 0 | 2.0 % | 5.4 % | +0.04 fF | 0.05 fF | 10.0 % | met |
| sky130_fd_sc_hd__nand2_1 | delay | 196 | 0 | 9.0 % | 84.7 % | +15.8 ps | 15.8 ps | 10.0 % | met |
| sky130_fd_sc_hd__nand2_1 | transition | 196 | 0 | 10.3 % | 24.5 % | +9.8 ps | 9.8 ps | 10.0 % | missed: left out |

Rail-limited pulse-width points (their value is slew / rail_fraction by construction; not judged against the kit):

- sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width rise_constraint at slew 0.5 ns
- sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width rise_constraint at slew 1.5 ns
- sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width fall_constraint at slew 0.5 ns
- sky130_fd_sc_hd__dfrtp_1 CLK->CLK min_pulse_width fall_constraint at slew 1.5 ns
- sky130_fd_sc_hd__dfrtp_1 RESET_B->RESET_B min_pulse_width when !CLK fall_constraint at slew 0.5 ns
- sky130_fd_sc_hd__dfrtp_1 RESET_B->RESET_B min_pulse_width when !CLK fall_constraint at slew 1.5 ns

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

Histograms: [kit_error_capacitance](tt_025C_1v80/kit_error_capacitance.png), [kit_error_clear](tt_025C_1v80/kit_error_clear.png), [kit_error_delay](tt_025C_1v80/kit_error_delay.png), [kit_error_hold](tt_025C_1v80/kit_error_hold.png), [kit_error_pulse_width](tt_025C_1v80/kit_error_pulse_width.png), [kit_error_removal](tt_025C_1v80/kit_error_removal.png), [kit_error_setup](tt_025C_1v80/kit_error_setup.png), [kit_error_transition](tt_025C_1v80/kit_error_transition.png)

Direction (run tt_025C_1v80-20261217T181414Z-76dd3489): where the output rises (cell_rise, rise_transition; 294 points) our values differ from the kit's by a signed median of +8.2 %; where it falls (294 points), by +3.4 %. Relative to the kit, the pull-up side is the slower one in these simulations.

Constraints against the kit, every measured table (from `libs/ungated/heldreset_tables__tt_025C_1v80.lib`): [constraints_vs_kit](tt_025C_1v80/constraints_vs_kit.png)

## Stress parameters from the layout

Every extracted MOSFET of run tt_025C_1v80-20261217T181414Z-76dd3489 with its sa, sb, sd (um) computed from its own diffusion geometry, beside the kit CDL's values for the device it corresponds to (the CDL gives schematic defaults). W, L in um. The rows of sky130_fd_sc_hd__inv_4 come from the driver experiment's extraction (run driver-tt_025C_1v80-20261217T1446Z).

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

Per-class kit medians before (run tt_025C_1v80-20261217T1446Z, the same code with layout.stress_parameters = false) and after (run tt_025C_1v80-20261217T181414Z-76dd3489, this report's run) the stress parameters:

| class | before: median | before: median ours - kit | after: median | after: median ours - kit |
|---|---|---|---|---|
| delay | 8.6 % | +16.5 ps | 7.3 % | +16.9 ps |
| transition | 8.2 % | +6.6 ps | 7.6 % | +5.7 ps |
| setup | 20.4 % | +21.3 ps | 8.2 % | +10.8 ps |
| hold | 8.6 % | -7.1 ps | 4.6 % | +3.5 ps |
| recovery | 14.7 % | +57.5 ps | 10.9 % | +24.9 ps |
| removal | 4.1 % | -24.2 ps | 2.6 % | -17.2 ps |
| pulse width | 2.0 % | -1.7 ps | 1.9 % | +2.9 ps |
| clear | 1.7 % | -1.4 ps | 2.0 % | +1.7 ps |
| capacitance | 2.4 % | +0.01 fF | 1.6 % | +0.02 fF |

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

- sky130_fd_sc_hd__dfrtp_1 CLK->RESET_B recovery_rising rise_constraint: class recovery misses the kit gate: median 10.9 % > 10.0 % over 9 points (this table: median 10.9 %, max 228.7 %)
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
