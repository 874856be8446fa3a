#!/usr/bin/env bash
# Bench `lane` (a signoff command bench): runs benches/lane.py with the project's Python.
set -euo pipefail
PY=${PY:-.venv/bin/python}
[ -x "$PY" ] || { echo "lane: $PY not found (run make venv)" >&2; exit 2; }
exec "$PY" benches/lane.py "$@"
