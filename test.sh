#!/usr/bin/env bash
# The tests: set up, then run pytest over tests/.
set -euo pipefail
cd "$(dirname "$0")"
bash setup.sh
export MPLCONFIGDIR="${MPLCONFIGDIR:-$(mktemp -d)}"
export TMPDIR=/tmp
.venv/bin/python -m pytest tests -q -rA --durations=25 "$@" | tee "${TEST_LOG:-/dev/null}"
exit "${PIPESTATUS[0]}"
