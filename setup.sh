#!/usr/bin/env bash
# Set up the project on a fresh machine: a Python 3.11 environment in .venv with the pinned packages.
# The EDA tools (ngspice, magic, netgen, sta, yosys) and the kit ($PDK_ROOT/sky130A) are checked, not installed.
set -euo pipefail
cd "$(dirname "$0")"
missing=()
for t in ngspice magic netgen sta yosys; do command -v "$t" >/dev/null 2>&1 || missing+=("$t"); done
if [ ${#missing[@]} -gt 0 ]; then echo "setup: missing tool(s): ${missing[*]}" >&2; exit 1; fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
  echo "setup: PDK_ROOT must name the folder that holds sky130A" >&2; exit 1
fi
py=""
for c in python3.11 python3; do
  if command -v "$c" >/dev/null 2>&1 && "$c" -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))'; then py="$c"; break; fi
done
if [ -z "$py" ]; then echo "setup: Python 3.11 not found (python3.11 or python3)" >&2; exit 1; fi
if [ ! -x .venv/bin/python ] || ! .venv/bin/python -c 'import heldreset_tables, numpy, liberty, dask, distributed' 2>/dev/null; then
  echo "setup: creating .venv and installing the pinned packages (requirements.txt) with pip; this runs once, later runs find .venv ready and skip it"
  "$py" -m venv .venv
  .venv/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
  .venv/bin/python -m pip install -q --disable-pip-version-check --no-deps -e .
fi
echo "setup: ok ($(.venv/bin/python --version))"
