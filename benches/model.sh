#!/usr/bin/env bash
# Bench `model` (a signoff command bench): runs benches/model.py with the project's Python.
# It characterises the blocks at the corner (benches/charac.py), builds the C++ model and the logic's
# Verilator bench from their sources in the run folder, trains the logic on the model and prints
# train_us, the codes found and the model's statistical-eye figures.
set -euo pipefail
PY=${PY:-.venv/bin/python}
[ -x "$PY" ] || PY=$(command -v "$PY" || true)
[ -n "$PY" ] && [ -x "$PY" ] || { echo "model: the project's Python (.venv/bin/python) was not found (run make venv)" >&2; exit 2; }
exec "$PY" benches/model.py "$@"
