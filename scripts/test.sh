#!/usr/bin/env bash
# The project's test command: signoff run (whole) on each configuration in signoff/, the pending
# list, then the project's own tests. Any SIGNOFF FAIL or ERROR, or a failing test, fails it.
set -uo pipefail
cd "$(dirname "$0")/.."
PY=${PY:-.venv/bin/python}
# signoff's run slots: three times the cores. signoff gives each command bench one slot, and its runs start in the
# order of the locked rows: the offset bench's 90 samples before the model, logic and flow benches, and the DFE
# loop bench (whose rows are the project's own) after them. In the clean-clone run at 0f9b196, with twice the cores,
# the flow and the DFE loop's four runs started only when the last offset samples did, 80 minutes into the run, and
# the run waited 15 minutes on them at a load of 4. With three times the cores they start some 20 samples earlier,
# and the offset samples run at nice 5 (benches/offset.sh), behind them; the benches' CPU is the same, and their
# figures do not depend on the slots.
J=${J:-$(( 3 * $(nproc) ))}
status=0

command -v signoff >/dev/null || { echo "signoff: not found on PATH"; exit 1; }
command -v ngspice >/dev/null || { echo "ngspice: not found on PATH"; exit 1; }

signoff lock || status=1
for cfg in signoff/*.toml; do
  case "$cfg" in *.limits.toml) continue ;; esac
  echo "== signoff run $cfg"
  mkdir -p build; signoff run -j "$J" "$cfg" 2>&1 | tee "build/signoff-$(basename "$cfg" .toml).log"
  rc=${PIPESTATUS[0]}
  last=$(tail -n 1 "build/signoff-$(basename "$cfg" .toml).log")
  case "$last" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) echo "signoff run $cfg ended: $last (exit $rc)"; status=1 ;;
  esac
  [ "$rc" -eq 0 ] || status=1
done

echo "== wall and CPU seconds of each bench (scripts/bench_times.py on the runs above)"
for cfg in signoff/*.toml; do
  case "$cfg" in *.limits.toml) continue ;; esac
  spec="build/signoff/$(basename "$cfg" .toml)/spec"
  "$PY" scripts/bench_times.py "$spec" || { echo "bench times of $spec could not be read"; status=1; }
done

echo "== signoff/pending (what is not met or not built yet)"
cat signoff/pending

echo "== the sign-off runs' wall: ${SECONDS} s; CPU of this shell and its children (user, system; bash's times):"
times

echo "== project tests"
"$PY" -m pytest -q -p no:cacheprovider
rc=$?
[ "$rc" -eq 0 ] || status=1
exit $status
