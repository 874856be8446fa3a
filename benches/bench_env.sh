# Shared start of the project's command benches (sourced by benches/lane.sh, model.sh and flow.sh; not a bench).
#   project_python NAME   sets PY to the project's Python (.venv/bin/python). PY from the environment is for
#                         development only: under signoff (SIGNOFF_DIR set) the environment can't change a signed
#                         run, so a PY other than the project's .venv is refused there (exit 2). A PY that is not
#                         an executable, or not found on PATH, exits 2 with a message.
#   set_priority NAME N the calling shell (and what it starts) at nice N where it may (below 0 only as root; a
#                         positive N, a lower priority, anywhere); elsewhere it says so and runs at its own.
#                         Priority changes no figure: it only orders who gets a core first.

project_python() {
  local name=$1 default=.venv/bin/python
  if [ -n "${SIGNOFF_DIR:-}" ] && [ -n "${PY:-}" ] && [ "$PY" != "$default" ]; then
    echo "$name: SIGNOFF_DIR is set (a signed run), so PY=$PY is refused: the bench runs with $default" >&2
    exit 2
  fi
  PY=${PY:-$default}
  [ -x "$PY" ] || PY=$(command -v "$PY" || true)
  [ -n "$PY" ] && [ -x "$PY" ] || { echo "$name: the project's Python ($default) was not found (run make venv)" >&2; exit 2; }
}

set_priority() {
  local name=$1 n=$2
  if renice -n "$n" -p $$ >/dev/null 2>&1; then
    echo "$name: running at nice $n" >&2
  else
    echo "$name: note: could not raise its priority (not root); running at nice $(nice)" >&2
  fi
}
