# The fixed sample of cells and arcs that CI characterises afresh from an empty cache (tests/conftest.py,
# fixture fresh_run) and compares with the committed libraries (tests/test_regenerate.py).  The main job
# (`bash run.sh`) runs every cell and arc of spec/tt.toml; a fresh run of all of them takes longer than CI
# may.  The same sample every run: the copy's spec/tt.toml keeps every setting but [search] compare, which
# is "none" (plain bisection on every point beside the interpolating search is the main job's comparison,
# not a value CI reproduces), and takes these [[cell]] entries (each cell's kind from spec/tt.toml).
# dfrtp_1 and the combinational cells whole (the counter, the timed path and the faults on dfrtp_1 need
# them); of each new flop the arcs its planted fault names (tests/faults/), one more of its own kind, and
# its pin capacitances (Liberty needs every input's).

[[cell]]
name = "sky130_fd_sc_hd__dfrtp_1"
arcs = ["clock_to_q", "clear", "setup", "hold", "recovery", "removal", "min_pulse_width", "capacitance"]

[[cell]]
name = "sky130_fd_sc_hd__dfrtn_1"
arcs = ["clock_to_q", "recovery", "capacitance"]

[[cell]]
name = "sky130_fd_sc_hd__dfstp_4"
arcs = ["preset", "removal", "capacitance"]

[[cell]]
name = "sky130_fd_sc_hd__dfbbp_1"
arcs = ["clock_to_q", "non_seq_setup", "capacitance"]

[[cell]]
name = "sky130_fd_sc_hd__buf_1"
arcs = ["combinational", "capacitance"]

[[cell]]
name = "sky130_fd_sc_hd__inv_1"
arcs = ["combinational", "capacitance"]

[[cell]]
name = "sky130_fd_sc_hd__nand2_1"
arcs = ["combinational", "capacitance"]
