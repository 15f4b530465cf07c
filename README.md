# heldreset-tables

Liberty for the asynchronous constraints (recovery, removal, minimum pulse width) of
sky130_fd_sc_hd flip-flops and the arcs a timer needs around them (clock-to-Q, clear, setup, hold,
pin capacitance), characterised with ngspice 45 on netlists that Magic extracts from the kit's
layouts, and checked with OpenSTA, Yosys, independent ngspice playback and the kit's own tables.

This landing is the spine: `sky130_fd_sc_hd__dfrtp_1` with `buf_1`, `inv_1` and `nand2_1` (a mapped
counter needs them) at the kit's `tt_025C_1v80` corner.  What is not built or not met is listed,
row by row, in [UNMET.md](UNMET.md).

## Two commands on a fresh machine

```sh
bash run.sh     # set up .venv (Python 3.11, pinned packages), characterise spec/tt.toml, write libs/ and reports/
bash test.sh    # set up .venv if needed, run the tests (pytest)
```

Both need `ngspice`, `magic`, `netgen`, `sta` (OpenSTA) and `yosys` on PATH and `$PDK_ROOT/sky130A`;
a missing one stops them with its name.  `.ci/run` checks the tools, runs `bash test.sh` and prints
UNMET.md.

## What the main job does

1. Reads the spec (`spec/tt.toml`): cells, arcs, corner, criteria, bisection resolution and its
   iteration count, the output load of constraint runs, grids by kit template name, limits, the SDC
   values for the counter and the timed path.  Bad input stops with an error naming the key
   before anything is written (`python -m heldreset_tables check-spec FILE`).
2. Reads the kit's tt Liberty for its header (units, thresholds, slew derate, operating conditions,
   voltage_map, templates) and for the index values of each table; never for table values.
3. Copies each cell's `.mag` into a run folder, extracts it with Magic (parasitic capacitance,
   `cthresh 0`) and runs Netgen LVS against the kit's netlist; a mismatch or a property error stops
   the run.  The extracted netlists are what is simulated.
4. Runs ngspice in batch mode from deck templates (`templates/`): models loaded once per deck, many
   transients per process (`alter`, `tran`, `write`, `destroy all`), one thread per process, one run
   folder per worker.  Raw files are read by the project's own reader (`rawfile.py`); every run must
   reach its stop time; crossings are interpolated.  Results are cached under a hash of the deck
   and of every file it includes.
5. Measures, on the kit's grids: clock-to-Q, RESET_B to Q (clear), setup and hold of D, recovery and
   removal of RESET_B (bisection to 0.2 ps under the spec's criterion), pulse widths of CLK high and
   low and of RESET_B low (given while CLK is low, `when : "!CLK"`), pin capacitances, and the
   combinational arcs of buf_1, inv_1 and nand2_1.
6. Compares every point with the kit's tt tables; an arc class whose median relative error misses
   the spec's bound (10 %) is left out of `libs/heldreset_tables__tt_025C_1v80.lib` and listed in
   UNMET.md with its error.  `libs/ungated/` holds every measured table, for the tool-chain checks
   only (OpenSTA recovery slack, playback of the arcs left out): not for timing designs.
7. Writes `reports/tt_025C_1v80.md` (what was run, criteria and why, the kit-error table naming the
   run, histograms per class) and its summary `reports/tt_025C_1v80.json`.

## Tests (the sign-off)

`bash test.sh` runs, among others: spec errors; the raw reader against spicelib's; cache keys and
corrupt entries; Magic extraction and Netgen LVS with planted mismatches and property errors;
the kit header and unit trap; the Liberty writer read back; OpenSTA and Yosys reading the library;
the 4-bit counter mapped to four dfrtp_1; the recovery slack against the project's own bilinear
interpolation; the per-class kit gate; independent playback with ngspice `.meas`; the reference
document's section 7 timed path (Cell characterisation data, section 7) against one
transistor-level deck; planted faults (patches under `tests/faults/` applied to a copy of the
project); and a sampled re-run of the characterisation that must reproduce the committed library.

## Layout

- `src/heldreset_tables/`: spec, units, kit reader, layout (Magic, Netgen), sim (decks, pool, cache),
  rawfile, measure, dff and comb experiments, bisect, characterize, kitgate, liberty writer, interp,
  signoff (OpenSTA, Yosys), playback, timedpath, report, unmet.
- `templates/`: SPICE deck templates.  `tcl/`: OpenSTA scripts.  `scripts/`: Yosys scripts.
- `spec/tt.toml`: the default spec.  `libs/`: the written library (a small sample).  `reports/`: the
  run report.  `tests/cases/`: inputs this project writes; `tests/faults/`: planted faults.
