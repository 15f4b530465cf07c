# heldreset-tables

Liberty for the asynchronous constraints (recovery, removal, minimum pulse width) of
sky130_fd_sc_hd flip-flops and the arcs a timer needs around them (clock-to-Q, clear and preset, setup,
hold, non-sequential setup and hold between clear and preset, pin capacitance), characterised with ngspice 45 on netlists that Magic extracts from the kit's
layouts (with each transistor's stress parameters sa, sb, sd from its own diffusion geometry), and
checked with OpenSTA, Yosys, independent ngspice playback and the kit's own tables.

Built so far: the flops `sky130_fd_sc_hd__dfrtp_1` (rising clock, clear), `dfrtn_1` (falling clock
CLK_N, clear), `dfstp_4` (preset, drive 4) and `dfbbp_1` (clear and preset, outputs Q and Q_N), with
`buf_1`, `inv_1` and `nand2_1` (a mapped counter needs them), at the kit's `tt_025C_1v80` corner.  Not
built: `dlrtp_2` (a latch) and `sdfrtp_2` (a scan flop), the other corners.  What is not built or not met
is listed, row by row, in [UNMET.md](UNMET.md).

Beside the kit-grid library: a dense reference library of `dfrtp_1` (`spec/tt_dense.toml`: its setup, hold,
recovery and removal tables on a 7x7 grid of slews, its pulse widths on 13 slews, each under an
lu_table_template of its own, the rest of the cell on the kit's grids), for a group that tests its own
constraint engine, and a surrogate that predicts each of those tables from at most a quarter of its points
and is offered only where it meets its held-out gate (see "The dense reference run and the surrogate").

Every flop is characterised from its own function in the kit Liberty: its ff group (`clocked_on` and its
edge, `next_state`, `clear`, `preset`, `clear_preset_var1`, `clear_preset_var2`) and which output follows
IQ and which IQ_N give every stimulus and measurement, and its timing groups (each checked against that
function) give the arcs, one procedure per timing type (`src/heldreset_tables/flop.py`).  Another cell of a
kind already handled is a `[[cell]]` entry of kind `"flop"` in the spec, naming the arc kinds to measure
(`clock_to_q`, `clear`, `preset`, `setup`, `hold`, `recovery`, `removal`, `min_pulse_width`,
`non_seq_setup`, `non_seq_hold`, `capacitance`); a cell whose function this code cannot derive (no ff
group, a scan multiplexer as next_state, a kit timing group that contradicts the function) is refused by
`check-spec` with its name and the reason.

## Two commands on a fresh machine

```sh
bash run.sh     # set up .venv (Python 3.11, pinned packages), characterise spec/tt.toml, write libs/ and reports/
bash test.sh    # set up .venv if needed, run the tests (pytest)
```

Both need `ngspice`, `magic`, `netgen`, `sta` (OpenSTA) and `yosys` on PATH and `$PDK_ROOT/sky130A`;
a missing one stops them with its name.  `.ci/run` checks the tools, runs `bash test.sh` and prints
UNMET.md.

Other commands (`.venv/bin/python -m heldreset_tables ...`):

- `run [SPEC] [--workers N] [--build DIR] [--cache DIR] [--progress] [--backend dask --scheduler ADDRESS]`:
  the main job (what `run.sh` calls).  With `--backend dask` the ngspice runs go to a Dask cluster through
  joblib's dask backend: start its workers with `dask worker ADDRESS --nthreads 1`, each Dask worker process
  uses a run folder of its own (`<build>/runs/dask-HOST-PID`), the build folder, the netlists and the models
  must be on a file system every worker sees at the same paths, and the result cache stays with the main
  process.
- `cache verify --cache DIR [--remove]`: lists corrupt entries of a result cache (with the point each
  belonged to, where the entry still says); removes them only with `--remove`.
- `extract CELL --out DIR [--no-stress]`: one cell's extracted, LVS-checked netlist (every MOSFET with
  sa, sb, sd) and its LVS report, so that anyone can look at it.
- `driver [SPEC] [--before]`: the driver and model-set experiment (`reports/<corner>_driver.json`);
  with `--before`, also the whole spec without stress parameters (`reports/<corner>_nostress.json`).
- `study [SPEC]`: the criterion study (`reports/<corner>_criterion_study.json`).
- `run spec/tt_dense.toml`: the dense reference run and the surrogate (below); it writes
  `libs/heldreset_tables__tt_025C_1v80_dense.lib` (and its ungated copy), `reports/tt_025C_1v80_dense.md`
  and `.json`, in its own build folder (each spec file has its own: see below).
- `surrogate TABLE --at X[,Y] [--summary FILE]`: an offered surrogate's value at a point, no ngspice (the fit
  replayed from the run summary's sampled values, default `reports/tt_025C_1v80_dense.json`); TABLE as the
  report names it, e.g. `"sky130_fd_sc_hd__dfrtp_1 CLK->D setup_rising rise_constraint"`, X the related pin's
  slew and Y the constrained pin's, with units (`--at 0.3ns,0.2ns`).  A table whose surrogate is not offered,
  and a point outside the table's grid (the surrogate never extrapolates), are refused with exit code 2 and
  the reason (the axis and the value).
- `check-spec FILE`, `unmet [--check]`.
- `.venv/bin/python bench/bench_search.py [--spec FILE] [--method itp|bisection|both] [--arcs A,B] [--workers N] [--build DIR] [--cache DIR]` (a benchmark, not a test; `python3 bench/bench_search.py` runs itself again with `.venv/bin/python`; `--help` explains each option): searches
  dfrtp_1's constraint tables from an empty cache and prints transients per point, transients per second
  and the share of ngspice time spent loading models.

### Exit codes of `run` (and of `run.sh`)

| code | meaning |
|---|---|
| 0 | complete: every point measured and every cell of the spec written to the library to time designs with |
| 3 | finished, its outputs written (or kept when unchanged), but incomplete: a point failed, a table could not be measured, or a cell of the spec was left out of the library (the run's last line says which; UNMET.md lists each) |
| 2 | stopped before any simulation, with nothing simulated and nothing written: a spec error, a path problem (a folder where a file should be, a file where a folder should be, a read-only folder), a missing tool, the build folder's lock held by another run, an extraction or LVS failure |
| 1 | an error once simulation had begun (nothing written), or an error not foreseen (with its traceback) |
| 128 + N | stopped by signal N (SIGINT, SIGTERM); every ngspice, Magic and Netgen child was ended |

`spec/tt.toml` exits 3 today: five of its seven cells are left out of the library (see below).

`check-spec` and the start of `run` check the spec in this order and stop at the first problem, in one
line: the spec itself (TOML, keys, units, values) and its corner name against its `temperature`, `vdd` and
`model_section` (`tt_025C_1v80`: section tt, 25 C, 1.80 V; within 0.01 C and 1 mV); then the tools on PATH
and the kit's files; then the model section's `.lib` line in the model file and the kit Liberty's
`operating_conditions` and `nom_` values against the spec, and each cell in the kit.  A spec that means to
run a corner under other conditions says so with `[kit] corner_override = "<reason>"`; the run prints the
reason and the report writes it.  `check-spec spec/tt.toml` takes about 2 s (it reads the kit Liberty's
header and the spec's cells, not the whole 12.8 MB file).

The build folder (extracted netlists, run folders, the result cache, the lock) defaults to
`build/<spec file's stem>-<first 8 hex digits of the sha256 of its path>`, one per spec file, so two specs
of the same corner run side by side; `--build` and `--cache` choose others.  Every path given on the
command line or in a spec may use `~`.

Paths in a spec (`[output] liberty`, `reports`) are taken relative to the spec file's own folder:
`spec/tt.toml` says `../libs/...` and `../reports`, so a copy of it elsewhere writes beside the copy and
never over the committed library.

## Which library to time designs with

`libs/heldreset_tables__tt_025C_1v80.lib`, and only it.  What it holds today (run
tt_025C_1v80-20261218T074743Z-91ad95af): `buf_1` and `inv_1`, whole.  Left out whole, each with the class that
misses the kit gate (median relative error over the (cell, class) against the 10 % bound): `dfrtp_1`
(recovery, 10.9 %), `dfrtn_1` (setup 10.2 %, hold 13.7 %), `dfstp_4` (preset 12.1 %, pulse width 18.2 %),
`dfbbp_1` (recovery 12.0 %) and `nand2_1` (transition 10.3 %).  So no flop can be timed with it yet; the
designs that need one are timed on libs/ungated in the tests, and each such check is an UNMET.md row.  It holds whole cells: each with every timing arc
and limit of the kit's cell (a library whose arc is missing tells OpenSTA "no check" or "no delay" there,
and OpenSTA reads it without a warning: the most optimistic model there is).  A cell with any arc that
misses the kit gate is not in it at all; the report's first section and UNMET.md name each cell left out
and why.  The other libraries are tables, not libraries to time with, and say so in their headers:
`libs/ungated/heldreset_tables__tt_025C_1v80.lib` (every measured table of every cell, for checks of
OpenSTA and playback against our own simulation) and the dense reference tables
`libs/heldreset_tables__tt_025C_1v80_dense.lib` with its ungated copy (every measured table, on the spec's
reference grids).

## What the main job does

1. Reads the spec (`spec/tt.toml`): cells, arcs, corner, criteria with their physical reasons,
   the constraint search and its resolution, the output load of constraint runs (with its reason), grids
   by kit template name, limits, the SDC values for the counter and the timed path.  Bad input stops with
   an error naming the key and its text before anything is run or written (`check-spec`): an unknown
   section or key, a quantity without its unit or with a unit that does not parse.
2. Takes the build folder's lock (`<build>/.lock`; a second run on the same build folder stops at once,
   naming the first run's process id) and checks that every output folder can be written, before any
   extraction or simulation.
3. Reads the kit's Liberty for its header (units, thresholds, slew derate, operating conditions,
   voltage_map, templates) and for the index values of each table; never for table values.
4. Copies each cell's `.mag` into a run folder, extracts it with Magic (parasitic capacitance,
   `cthresh 0`), adds sa, sb and sd to every MOSFET from its diffusion geometry (`stress.py`: the
   distance from each gate edge to the end of its diffusion, across other gates, BSIM4-weighted where
   the diffusion jogs; sd the spacing to the neighbouring finger), and runs Netgen LVS against the
   kit's netlist; a mismatch or a property error stops the run.  The extracted netlists are what is
   simulated.
5. Runs ngspice from deck templates (`templates/`) in kept sessions: each worker keeps `ngspice -p`
   processes, one per circuit, that source their deck once (the models load once per session) and then
   run transient after transient sent to them, round after round of the searches; one thread per process,
   one run folder per worker.  The children run in their own process group, are ended on SIGINT and
   SIGTERM, and end on their own if the main process is killed.  Raw files are read by the project's own
   reader (`rawfile.py`); crossings are interpolated; results are cached under a hash of the deck and of
   every file it includes (a corrupt entry, or one holding NaN or Inf, stops the run with its path, its
   point and how to clear it).  The raw reader refuses a NaN or Inf anywhere, naming the file, the vector
   and the point, and every measurement refuses a non-finite waveform: such a point fails, named.  An
   ngspice that fails to start is started again, three times in all; then the runs of that deck fail,
   each with ngspice's own message, and the rest of the run goes on.  Retries are by cause, at most two:
   when ngspice ends inside a transient (a crash, not the deck's answer), the same deck is run again, so
   the value is the one an unretried run gives; when ngspice reports the transient failed (aborted, did
   not converge, stopped short: the deck's own answer, which the same deck would give again), it is
   retried with the largest step divided by 4 each time, and each transient whose waveforms came from a
   smaller step is listed with its settings in the report ("Runs retried at a smaller step"); the
   committed outputs come from runs with none (a test checks it).  If it still fails only its point fails
   (no value), its table is left out and the point is listed with ngspice's own message.  Run lengths are checked, not assumed: a
   first guess (1 ns + 20 ns per pF of load) is kept only where the output is measured settled (within
   1 % of VDD of its rail for 100 ps) before each measured edge and at the end; otherwise the run is made
   again with the time doubled, at most three times, and then its point fails.
6. Measures, on the kit's grids, every timing group the kit cell carries: clock-to-Q of each output on
   the clock's active edge (`rising_edge`, `falling_edge`), clear and preset to each output (with the
   senses and tables the kit carries; dfbbp_1's preset of Q also falls when SET_B is released while
   RESET_B is held low, and that table is measured so), setup and hold of D, recovery and removal of each
   asynchronous pin against the active edge (to 0.2 ps under the spec's criteria: a 10 % clock-to-Q
   pushout for setup, hold and recovery, a 10 %-of-VDD glitch bound for removal), non_seq_setup and
   non_seq_hold between clear and preset (dfbbp_1; the report states what each measures), pulse widths of
   the clock high and low (each searched loading a 0 and a 1, the larger written) and of each
   asynchronous pin (given with the clock at its inactive level and every other asynchronous pin released,
   and the arc says so with `when`), pin capacitances of every input, and the combinational arcs of buf_1,
   inv_1 and nand2_1.  The constraint search is the spec's `[search] method`: `itp` (`search.py`) starts
   each point's bracket from the values its neighbouring grid points found, checks both ends and widens
   it by a fixed factor a fixed number of times where it does not hold, and steps on a continuous score
   (the log of clock-to-Q's pushout; for removal, the late capture's delay) inside ITP's bound on the
   steps; `bisection` halves the experiment's wide bracket.  Both stop when the bracket is at most the
   resolution and report its passing end.  With `compare = "bisection"` (the default run) plain bisection
   runs on every point too, and the report puts both side by side.
7. Compares every point with the kit's tables, in seconds and farads through each file's own header,
   with one function (`kitgate.judge`, the one the tests pin): per class and per (cell, class), the
   median relative error against the spec's bound (10 %).  Rail-limited pulse-width points (value
   slew / 0.6 by construction) are listed apart and not judged.  A cell is written to
   `libs/heldreset_tables__tt_025C_1v80.lib` whole or not at all: a cell with any table or capacitance
   that misses (its class or its (cell, class) past the bound, or a point that could not be measured), or
   whose measured tables do not cover every timing group, table and limit of the kit's cell, is left out
   whole, and the written file is checked for exactly that before it is put in place
   (`kitgate.written_cell_gaps`).  Each miss and each cell left out is an UNMET.md row with its error.
   Values are written in the kit header's time and capacitance units.  `libs/ungated/` holds every
   measured table of every cell, for the tool-chain checks only: not for timing designs.
8. Writes its outputs as one set, all or none: the library, the ungated library, `reports/tt_025C_1v80.md`
   (what was run and what it cost; criteria and why; the constraint search beside plain bisection;
   per-class and per-(cell, class) errors against the kit in % and ps; the stress-parameter table; the
   driver and model-set experiment; the criterion study; every figure naming its run), its summary
   `reports/tt_025C_1v80.json` and UNMET.md.  If the values equal those of the files in place (both
   libraries byte for byte, the summary but for its run-bound figures), nothing is written and the files
   in place, which name the run that made them, are kept.  Run names are `<corner>-<UTC time to the
   second>-<8 hex of the spec's hash>`.

What it prints: `setup:` lines first (a line before pip runs, the first time only); then `[run]` lines on
stdout: `[run] reading SPEC` before anything else, the run's name and build folder, each phase numbered as
it starts (`[run] phase 2 of 6: delays, transitions, capacitances`; the number of phases follows the spec),
one `[extract] k of n: CELL extracted and LVS-clean (S s)` line per cell, the files written or that the
values are unchanged, and the totals; with a `[surrogate]` section, a `[surrogate]` line per round of sample
searches with the fits still sampling.  On stderr, when stderr is a terminal, with `--progress` or with
`HRT_PROGRESS=1`: progress lines per phase, at most one per whole percent, each naming its phase
(`(phase 2 of 6)`), with no ETA before a tenth of the phase is done and, once a tenth of the run's counted
work (ngspice transients, a constraint point counted at its search's largest count) is done, an overall ETA
to the end of the last counted phase; a phase whose total grows as its searches go says so (`930/940+ ...,
the total grows as the phase goes`); and a line per batch of transients.

How long it takes: the default run committed here, run tt_025C_1v80-20261218T074743Z-91ad95af, went from an
empty cache on 8 cores with 4 ngspice workers (the dense reference run and this issue's test development
ran on the other cores at the same time) in 2937 s; the earlier run tt_025C_1v80-20261217T204104Z-91ad95af,
with 6 workers and less beside it, took 1499 s for the same values: extraction and LVS of the seven cells; 899 delay, clear, preset,
combinational and pin-capacitance runs (41 of them made again for settling); the interpolating search on the
four flops' 333 constraint searches (a clock pulse width's point is searched twice, loading a 0 and a 1;
2862 transients, 8.59 a search); plain bisection beside it (4472 transients, 14.86 a search); the choices'
checks; 8390 transients in all (and 927 runs read back from the run's own cache, decks it had made earlier),
in kept ngspice sessions (23 in the committed run), of whose CPU time 1.9 % was loading the models.  The main job was not timed on
fewer cores.  CI runs a fixed sample of it from an empty cache (tests/test_regenerate.py) and prints its own
total time.

## The dense reference run and the surrogate

`spec/tt_dense.toml` is the main spec cut to `dfrtp_1` (every arc the kit's cell carries), with every other
setting the same (criteria, load, resolution, search; a test checks this), and three additions:

- **Reference grids** (`[grids.reference.<arc>]`): per constraint arc a grid of the spec's own with its own
  lu_table_template name, at least 7x7 for the two-dimensional tables and one-dimensional for pulse widths.
  Here `vio_7_7_1` for setup, hold, recovery and removal (the 7 slews of the kit's own `del_1_7_7` index,
  0.01 to 1.5 ns, on both axes) and `constraint_13_0_1` for the pulse widths (those 7 and the geometric
  midpoint of each step).  The written library defines each template with the variables of the kit template
  of its kind (`related_pin_transition`, `constrained_pin_transition`).  The kit comparison of such a table
  is made at the kit's grid points through the project's own interpolation (`interp.py`, as OpenSTA looks a
  table up), inside the grid only: a kit point outside it is an error, never an extrapolation.  A kit point
  between two rail-limited pulse-width points is rail-limited too and not judged.
- **`[output] name`**: the report, summary and figures take this name, so the dense run never writes over
  the main run's report (its default build folder is its spec file's own, as every spec's is).
- **`[surrogate]`**: after the direct tables, each reference table of the named arcs is predicted by
  `surrogate.TableSurrogate` (scikit-learn's fit/predict shape) from at most a quarter of its points: the
  corners, then one point at a time.  Its fit is a scipy RBF in log(slew + c), c and the kernel chosen by
  leave-one-out over the sampled points alone; a scikit-learn Gaussian process fitted on the same points is
  the check, and the next point goes where the two disagree most or the process is least certain.  Beside it
  runs the specification's literal recipe (plain log-slew, the next point where the fitted curvature is
  largest).  Every sampled point is measured by the same constraint search as the direct table: the corners
  from the experiment's wide bracket, every later point from a bracket around the fit's prediction there; a
  point that fails stops only its own table's fit.  The held-out gate
  (the specification's bounds, stated in the spec): on every point the fit never saw, |surrogate - direct|
  at most max(5 % of |direct|, 2 ps), removal at most 3 ps.  A table that misses keeps its direct values (the
  library always holds the direct tables), is not offered (`surrogate` refuses it) and stands on UNMET.md
  with its worst error and the point where it occurs.  The report shows per table both methods' worst
  held-out errors, the transients each method's searches needed against the direct table's, their ratio,
  and a figure of every point's error over its limit.

What the committed dense run found, run tt_025C_1v80-20261218T074229Z-ee5ff59c (from an empty cache, 2285 s on
8 cores with 4 ngspice workers while the main job and tests ran beside it; the earlier dense run
tt_025C_1v80-20261218T030950Z-ee5ff59c gave the same values in 1487 s with 6 workers and nothing else running;
8623 transients: the interpolating search on 359
reference searches, 6.97 a search, plain bisection beside it, largest difference 0.175 ps, and 912 for the
surrogate's and the baseline's samples): of the nine reference tables the surrogate is offered for one,
setup_rising rise_constraint (worst held-out error 1.17 ps against its 2 ps limit, from 12 of 49 points,
108 transients against the direct table's 319).  The other five two-dimensional tables miss by 0.3 to 3.4 ps
past their limits (worst 6.40 ps on removal, whose limit is 3 ps); the three pulse-width tables, where a
quarter of 13 points is 3, miss by hundreds of ps at the knee where the width becomes rail-limited.  The
specification's literal recipe misses every table, by 23 to 121 ps on the two-dimensional ones.  Each miss is
an UNMET.md row with its worst error and the point where it occurs; the report has the figures.  Recovery's
interpolated kit comparison misses the kit gate (median 11.8 %), as on the kit's grid; a spec of reference
grids writes reference tables, not a library to time with, so its recovery table is kept in them and the
miss is an UNMET.md row.

## Tests (the sign-off)

`bash test.sh` runs, among others: spec errors (unknown sections and keys, quantities without units,
output paths relative to the spec's folder); the raw reader against spicelib's; cache keys, corrupt
entries and `cache verify`; ngspice failures isolated to their point (planted decks that ngspice aborts)
and their retries, in batch decks and in kept sessions; the interpolating search against plain bisection
on fake tables (every value within the resolution, fewer runs, the bound on its steps, widening, failed
runs and references); bisection at its resolution and the breakpoint rule; the settling check just past
its limit; the output set (all or none, a read-only folder stops the job first, unchanged values write
nothing, run names), the build-folder lock, and the main job killed with SIGKILL and SIGTERM leaving no
ngspice behind; progress lines; the Dask backend on a two-worker LocalCluster against the local pool;
Magic extraction, stress-parameter geometry checked against cases computed from the rectangles of the kit's .mag files and written into the test, and Netgen LVS with
planted mismatches, property errors and widths just past the tolerance; a fixed sample of points at the
kit's ss_100C_1v60 corner; the kit header and unit trap, through the writer with a header in ps and fF;
the Liberty writer read back; OpenSTA and Yosys reading the library, `report_lib_cell` listing exactly
each cell's expected arcs (derived from the kit cell's own groups by the sign-off's own rules); four small
designs in `tests/cases` mapped by Yosys onto one library alone (a 4-bit counter to four dfrtp_1,
one clocked on the falling edge to four dfrtn_1, one with an asynchronous set to four dfstp_4, a register
with set and reset to four dfbbp_1; no unmapped cell); each timed by OpenSTA, every recovery and removal
slack equal to the project's own bilinear interpolation of the written table to 1e-4 ns (on the written
library where it holds the design's cells; while a flop or nand2_1 is left out of it whole, each design,
each slack and each playback that needs it runs on libs/ungated, and its run on the written library is an
UNMET.md row naming the cell left out); every cell of the written library whole (every arc and limit of
the kit's cell; one arc or limit removed fails); the kit gate per class and
per (cell, class), through the main job's own path, just past its limit on both sides; independent
playback with ngspice `.meas`; the reference document's section 7 timed path (Cell characterisation
data, section 7) against one transistor-level deck; planted faults (patches under `tests/faults/`
applied to a copy of the project); a fresh run from an empty cache of a fixed sample of cells and arcs
(`tests/cases/ci_sample.toml`: dfrtp_1 and the combinational cells whole; dfrtn_1's clock-to-Q and
recovery, dfstp_4's preset and removal, dfbbp_1's clock-to-Q of Q and Q_N and non_seq_setup, each flop's
pin capacitances; the interpolating search alone, `[search] compare = "none"`) whose every table must equal
the committed one (a fresh run of every cell and arc is the main job's, longer than CI may take); the CI
slice (`tests/cases/ci_slice.toml`, `tests/test_slice.py`): on the fresh run's netlists from an empty cache,
fixed grid points of every table of every arc kind of dfrtn_1, dfstp_4 and dfbbp_1 (each delay kind at the
1.5 ns slew and at an inner slew with a large load, each constraint off the diagonal, each pulse width at the
first and last slew, each non_seq table off the diagonal), each within the search's resolution of the
committed ungated value (1e-6 ns for delays and transitions), and every row of the report's choices section
against the committed summary; the whole-cell rule through the main job's own path (one (cell, class) just
past the bound leaves that cell out whole, just inside writes it with every arc and limit of the kit's cell,
a cell not measured in full is left out, a file with one table removed is refused); the
flops' roles, arcs and stimuli read from their kit cells (`tests/test_flop.py`); a fixed sample of the
criterion study re-bisected afresh and the driver experiment run again, each against its committed
summary.  For the dense reference run and the surrogate: the reference grids' spec checks, templates, writer
and kit comparison off the grid on both axes and in the last interval (`tests/test_reference.py`); a fixed
sample of reference points re-bisected afresh from an empty cache within the resolution
(`tests/test_reference_sample.py`); OpenSTA, Yosys and playback on the dense libraries
(`tests/test_dense_signoff.py`); the surrogate on synthetic tables: budget and corners, no extrapolation,
settings from the sampled points alone, the held-out gate just past its limits and on garbled input, one table
failing among several, the worst as the largest in both orders (`tests/test_surrogate.py`); the job's driver on
fake searches (`tests/test_surrogate_job.py`); the committed run's every fit replayed from its sampled values
to the same predictions and verdicts, its unmet rows, report and command line
(`tests/test_surrogate_committed.py`); three planted faults of the surrogate (index_1 and index_2 transposed,
extrapolation past the grid, the best held-out point reported as the worst), each run against the named
tests in a faulty copy (`tests/test_faults.py`).  The review's mutations, each a planted fault run against the
tests that must catch it in a faulty copy: a table not measured reaching the ungated library, a cell with a
miss kept in the library, the kit gate's bound made strict, a glitch bound of half VDD, removal's glitch
judged as pass-fail, the interpolating search's settle check on passing runs removed, no retries by
default, playback's delay tolerance and constraint margin doubled, the greatest search difference, summary
difference, non_seq difference and rail-limited variant taken as the least, `unmet --check` made a no-op;
and two caught by the CI slice by value (a clear/preset release that ignores the pin's slew, on dfbbp_1's
SET_B->Q; non_seq_setup's two slews swapped).  The reliability catalog (`tests/test_reliability.py`, its
cases in `tests/reliability/`): NaN, Inf, truncated and garbled raw files and waveforms; ngspice stand-ins
that fail to start or crash inside a transient; the values-unchanged comparison on each side of each
resolution; every exit code; a whole run, extraction and LVS in folders with spaces; `~`; folders and files
of the wrong kind and read-only folders (a read-only bind mount in a user namespace, since chmod does not stop
root); the spec's corner checks just inside and past their tolerances, their order and the light kit reader;
no Magic or Netgen survivor after SIGKILL, SIGTERM or SIGINT; the progress lines on a stand-in clock; the
benchmark's help; and six planted faults of these gates (NaN accepted, twice the resolution, cells left out
counted complete, twice the VDD tolerance, read-only accepted, a crash retried at a smaller step), each run
against the named test in a faulty copy.

## Layout

- `src/heldreset_tables/`: spec, units, kit reader, layout (Magic, Netgen) and stress (sa, sb, sd),
  sim (decks, kept sessions, retries), cache, procs (ngspice children), progress, dask_backend, rawfile,
  measure, flop and comb experiments (flop: every flop's experiments from its function), bisect and
  search (the constraint searches), characterize, choices (the choices' effect, for the report), outputs,
  kitgate, liberty writer, interp, signoff (OpenSTA, Yosys), playback, timedpath, driver, study,
  surrogate (fit/predict, held-out gate) and surrogate_job (the surrogate in the job, its command), report,
  unmet.
- `templates/`: SPICE deck templates.  `tcl/`: OpenSTA scripts.  `scripts/`: Yosys scripts.
  `bench/`: the search benchmark.
- `spec/tt.toml`: the default spec; `spec/tt_dense.toml`: the dense reference run and the surrogate;
  `spec/ss.toml`: the ss_100C_1v60 sample CI runs;
  `tests/cases/ci_sample.toml`: the fixed sample of cells and arcs CI characterises afresh;
  `tests/cases/ci_slice.toml`: the fixed grid points of every other table CI measures afresh.  `libs/`: the
  written library.  `reports/`: the run report and the studies' summaries.
  `tests/cases/`: inputs this project writes; `tests/faults/`: planted faults.
