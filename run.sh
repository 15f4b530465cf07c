#!/usr/bin/env bash
# The main job: set up, then characterise the default spec (spec/tt.toml), write the library under
# libs/ and the report under reports/.  Extra arguments go to `python -m heldreset_tables run`.
set -euo pipefail
cd "$(dirname "$0")"
bash setup.sh
export MPLCONFIGDIR="${MPLCONFIGDIR:-$(mktemp -d)}"
.venv/bin/python -m heldreset_tables run "$@"
.venv/bin/python -m heldreset_tables unmet
