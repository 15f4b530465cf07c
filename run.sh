#!/usr/bin/env bash
# The main job: set up, then characterise the default spec (spec/tt.toml), write the library under
# libs/ and the report under reports/.  Extra arguments go to `python -m heldreset_tables run`.
# Exits with the run's code (README, "Exit codes"): 0 complete, 3 finished but incomplete, 2 stopped before any
# simulation, 1 an error once simulation had begun.
set -euo pipefail
cd "$(dirname "$0")"
bash setup.sh
export MPLCONFIGDIR="${MPLCONFIGDIR:-$(mktemp -d)}"
rc=0
.venv/bin/python -m heldreset_tables run "$@" || rc=$?
# UNMET.md follows the summary in place whether the run was complete (0) or not (3, outputs written);
# after an error (1, 2) or a signal nothing new was written, and UNMET.md is still rendered from what is in place.
.venv/bin/python -m heldreset_tables unmet
exit "$rc"
