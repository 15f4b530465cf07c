# heldreset-tables

Liberty for the asynchronous constraints (recovery, removal, minimum pulse width) of
sky130_fd_sc_hd flip-flops and the arcs a timer needs around them (clock-to-Q, clear, setup, hold,
pin capacitance), characterised with ngspice 45 on netlists that Magic extracts from the kit's
layouts (with each transistor's stress parameters sa, sb, sd from its own diffusion geometry), and
checked with OpenSTA, Yosys, independent ngspice playback and the kit's own tables.

Built so far: `sky130_fd_sc_hd__dfrtp_1` with `buf_1`, `inv_1` and `nand2_1` (a mapped counter needs
them) at the kit's `tt_025C_1v80` corner.  What is not built or not met is listed, row by row, in
[UNMET.md](UNMET.md).

## Two commands on a fresh machine

```sh
bash run.sh     # set up .venv (Python 3.11, pinned packages), characterise spec/tt.toml, write libs/ and reports/
bash test.sh    # set up .venv if needed, run the tests (pytest)
```

Both need `ngspice`, `magic`, `netgen`, `sta` (OpenSTA) and `yosys` on PATH and `$PDK_ROOT/sky130A`;
a missing one stops them with its name.  `.ci/run` checks the tools, runs `bash test.sh` and prints
UNMET.md.

Other commands (`.venv/bin/python -m heldreset_tables ...`):

- `extract CELL --out DIR [--no-stress]`: one cell's extracted, LVS-checked netlist (every MOSFET with
  sa, sb, sd) and its LVS report, so that anyone can look at it.
- `driver [SPEC] [--before]`: the driver and model-set experiment (`reports/<corner>_driver.json`);
  with `--before`, also the whole spec without stress parameters (`reports/<corner>_nostress.json`).
- `study [SPEC]`: the criterion study (`reports/<corner>_criterion_study.json`).
- `check-spec FILE`, `unmet [--check]`.

## What the main job does

1. Reads the spec (`spec/tt.toml`): cells, arcs, corner, criteria with their physical reasons,
   bisection resolution and its iteration count, the output load of constraint runs (with its reason),
   grids by kit template name, limits, the SDC values for the counter and the timed path.  Bad input
   stops with an error naming the key before anything is written (`check-spec`).
2. Reads the kit's Liberty for its header (units, thresholds, slew derate, operating conditions,
   voltage_map, templates) and for the index values of each table; never for table values.
3. Copies each cell's `.mag` into a run folder, extracts it with Magic (parasitic capacitance,
   `cthresh 0`), adds sa, sb and sd to every MOSFET from its diffusion geometry (`stress.py`: the
   distance from each gate edge to the end of its diffusion, across other gates, BSIM4-weighted where
   the diffusion jogs; sd the spacing to the neighbouring finger), and runs Netgen LVS against the
   kit's netlist; a mismatch or a property error stops the run.  The extracted netlists are what is
   simulated.
4. Runs ngspice in batch mode from deck templates (`templates/`): models loaded once per deck, many
   transients per process, one thread per process, one run folder per worker.  Raw files are read by
   the project's own reader (`rawfile.py`); crossings are interpolated; results are cached under a
   hash of the deck and of every file it includes.  A transient that ngspice aborts, that does not
   converge or that stops short is retried twice with the largest step divided by 4 each time; if it
   still fails only its point fails (no value), its table is left out and the point is listed with
   ngspice's own message.  Run lengths are checked, not assumed: a first guess (1 ns + 20 ns per pF of
   load) is kept only where the output is measured settled (within 1 % of VDD of its rail for 100 ps)
   before each measured edge and at the end; otherwise the run is made again with the time doubled, at
   most three times, and then its point fails.
5. Measures, on the kit's grids: clock-to-Q, RESET_B to Q (clear), setup and hold of D, recovery and
   removal of RESET_B (bisection to 0.2 ps under the spec's criteria: a 10 % clock-to-Q pushout for
   setup, hold and recovery, a 10 %-of-VDD glitch bound for removal), pulse widths of CLK high and low
   and of RESET_B low (given while CLK is low, `when : "!CLK"`), pin capacitances, and the
   combinational arcs of buf_1, inv_1 and nand2_1.  Bracket midpoints never put two sources' edges
   at the same instant.
6. Compares every point with the kit's tables, in seconds and farads through each file's own header,
   with one function (`kitgate.judge`, the one the tests pin): per class and per (cell, class), the
   median relative error against the spec's bound (10 %).  Rail-limited pulse-width points (value
   slew / 0.6 by construction) are listed apart and not judged.  Every table of a class or of a
   (cell, class) that misses is left out of `libs/heldreset_tables__tt_025C_1v80.lib` and listed in
   UNMET.md with its error.  Values are written in the kit header's time and capacitance units.
   `libs/ungated/` holds every measured table, for the tool-chain checks only: not for timing designs.
7. Writes `reports/tt_025C_1v80.md` (what was run; criteria and why; per-class and per-(cell, class)
   errors against the kit in % and ps; the stress-parameter table; the driver and model-set
   experiment; the criterion study; every figure naming its run) and its summary
   `reports/tt_025C_1v80.json`.

## Tests (the sign-off)

`bash test.sh` runs, among others: spec errors; the raw reader against spicelib's; cache keys and
corrupt entries; ngspice failures isolated to their point (planted decks that ngspice aborts) and
their retries; bisection at its resolution and the breakpoint rule; the settling check just past its
limit; Magic extraction, stress-parameter geometry checked against hand-computed cases, and Netgen
LVS with planted mismatches, property errors and widths just past the tolerance; a fixed sample of
points at the kit's ss_100C_1v60 corner; the kit header and unit trap, through the writer with a
header in ps and fF; the Liberty writer read back; OpenSTA and Yosys reading the library; the 4-bit
counter mapped to four dfrtp_1; the recovery slack against the project's own bilinear interpolation;
the kit gate per class and per (cell, class), through the main job's own path, just past its limit on
both sides; independent playback with ngspice `.meas`; the reference document's section 7 timed path
(Cell characterisation data, section 7) against one transistor-level deck; planted faults (patches
under `tests/faults/` applied to a copy of the project); a fresh run of the whole characterisation
from an empty cache that must reproduce the committed libraries; a fixed sample of the criterion
study re-bisected afresh and the driver experiment run again, each against its committed summary.

## Layout

- `src/heldreset_tables/`: spec, units, kit reader, layout (Magic, Netgen) and stress (sa, sb, sd),
  sim (decks, pool, cache, retries), rawfile, measure, dff and comb experiments, bisect, characterize,
  kitgate, liberty writer, interp, signoff (OpenSTA, Yosys), playback, timedpath, driver, study,
  report, unmet.
- `templates/`: SPICE deck templates.  `tcl/`: OpenSTA scripts.  `scripts/`: Yosys scripts.
- `spec/tt.toml`: the default spec; `spec/ss.toml`: the ss_100C_1v60 sample CI runs.  `libs/`: the
  written library (a small sample).  `reports/`: the run report and the studies' summaries.
  `tests/cases/`: inputs this project writes; `tests/faults/`: planted faults.
