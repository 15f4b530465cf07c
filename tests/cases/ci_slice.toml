# The CI slice: fixed grid points of every table of the flops that CI's fresh run (tests/cases/ci_sample.toml)
# does not rerun whole, measured afresh from an empty cache by tests/test_slice.py and compared with the
# committed ungated library (libs/ungated/heldreset_tables__tt_025C_1v80.lib): a constraint within the
# search's resolution (spec/tt.toml [bisection] resolution), a delay or transition within 1e-6 ns.  Every
# choice of the report's "How much the answers move" section (choices.py) is run again too, against the
# committed run summary's rows.  dfrtp_1 and the combinational cells are rerun whole by the fresh run.
#
# Each entry: arc kind -> grid points [index_1, index_2] (pulse widths [index_1, 0]); a kind's points are
# taken by every timing group of that kind (both recoveries of dfbbp_1, every pulse width of a cell).  The
# points follow a rule: each delay kind in the last row (the slowest input slew, 1.5 ns) and in an inner
# row at a large load; each two-dimensional constraint off the diagonal; each pulse width at the first
# slew (a searched point) and the last.  The non_seq points are off the diagonal too, and were picked
# where the committed table and its transpose differ by far more than the resolution (read from the
# committed ungated library), so that the two slews swapped shows.

[sky130_fd_sc_hd__dfrtn_1]
clock_to_q = [[6, 1], [1, 5]]
clear = [[6, 1], [1, 5]]
setup = [[2, 1]]
hold = [[1, 2]]
recovery = [[2, 0]]
removal = [[0, 2]]
min_pulse_width = [[0, 0], [2, 0]]

[sky130_fd_sc_hd__dfstp_4]
clock_to_q = [[6, 1], [1, 5]]
preset = [[6, 1], [1, 5]]
setup = [[2, 1]]
hold = [[1, 2]]
recovery = [[2, 0]]
removal = [[0, 2]]
min_pulse_width = [[0, 0], [2, 0]]

[sky130_fd_sc_hd__dfbbp_1]
clock_to_q = [[6, 1], [1, 5]]
clear = [[6, 1], [1, 5]]
preset = [[6, 1], [1, 5]]
setup = [[2, 1]]
hold = [[1, 2]]
recovery = [[2, 0]]
removal = [[0, 2]]
min_pulse_width = [[0, 0], [2, 0]]
non_seq_setup = [[0, 2]]
non_seq_hold = [[2, 1]]
