#!/usr/bin/env bash
# Bench `lane` (a signoff command bench): runs benches/lane.py with the project's Python (PY: see
# benches/bench_env.sh).
# Priority: a corner's lane is the longest chain of the sign-off run (its model bench, then two ngspice runs of
# about 40 CPU minutes each on this kind of machine), while the offset samples and the model benches are short
# runs that can fill the cores around it: it runs at nice -5, below the flow's -10, where it may.
set -euo pipefail
. benches/bench_env.sh
project_python lane
set_priority lane -5
exec "$PY" benches/lane.py "$@"
