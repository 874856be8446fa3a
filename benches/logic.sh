#!/usr/bin/env bash
# The logic bench (the `logic` command of the sign-off configuration): the SystemVerilog logic of the
# slice (rtl/) closed around the C++ model (model/) through DPI in Verilator, on the recorded cases of
# tests/cases/logic/, then the reset test of rx_digital in Icarus, then the unit checks (tb/tb_units.sv,
# Icarus: blocks driven where the cases cannot reach, and rx_wordstat's counts against a reference).
# Prints the case runner's report and the figures:
#   checks = N, failures = N    (checks and failed checks of the cases and the unit checks)
#   cal_fail_caught = N         (cases where calibration can't succeed that ended in the time-out's fail)
#   reset_unknown_outputs = N   (output bits of rx_digital ever X or Z from reset on, Icarus)
# Exits non-zero when it can't run: a missing tool, a build that fails, no case file or a case that
# can't be read, a runner that stops, or output without its figures.
# Builds from the sources into its own folder ($SIGNOFF_DIR when signoff runs it, else a temporary one).
set -uo pipefail
cd "$(dirname "$0")/.."
ROOT=$(pwd)

for t in verilator iverilog vvp make g++; do
  command -v "$t" >/dev/null || { echo "logic: $t not found on PATH"; exit 1; }
done

if [ -n "${SIGNOFF_DIR:-}" ]; then
  W="$SIGNOFF_DIR/logic"
else
  W=$(mktemp -d)
fi
mkdir -p "$W"
echo "logic: work folder $W"

# ---- build: the model's library and the Verilator bench, from the sources
if ! make -C tb OBJ="$W/obj" MODEL_B="$W/model" "$W/obj/rx_logic" > "$W/build.log" 2>&1; then
  echo "logic: build failed (last lines of the log):"
  tail -n 30 "$W/build.log"
  exit 1
fi
echo "logic: built rx_logic (Verilator $(verilator --version | awk '{print $2}'))"

# ---- cases
shopt -s nullglob
cases=(tests/cases/logic/*.case)
if [ ${#cases[@]} -eq 0 ]; then
  echo "logic: no case file in tests/cases/logic/"
  exit 1
fi
"$W/obj/rx_logic" "${cases[@]}" > "$W/cases.log" 2>&1
rc=$?
cat "$W/cases.log"
if [ $rc -ne 0 ]; then
  echo "logic: the case runner stopped (exit $rc)"
  exit 1
fi
# summary: cases N checks N failures N cal_fail_caught N
read -r ncases checks failures caught < <(awk '$1 == "summary:" && $2 == "cases" && $4 == "checks" &&
  $6 == "failures" && $8 == "cal_fail_caught" {print $3, $5, $7, $9}' "$W/cases.log")
for v in "$failures" "$caught" "$checks" "$ncases"; do
  [[ "$v" =~ ^[0-9]+$ ]] || { echo "logic: the case runner's output has no figures"; exit 1; }
done
if [ "$ncases" -ne ${#cases[@]} ]; then
  echo "logic: ${#cases[@]} case files but $ncases cases reported"
  exit 1
fi

# An Icarus bench of tb/ built into the work folder, or the bench stops: vvp_build NAME WHAT
vvp_build() {
  if ! make -C tb OBJ="$W/obj" "$W/obj/$1.vvp" > "$W/${1#tb_}_build.log" 2>&1; then
    echo "logic: Icarus build of $2 failed:"
    tail -n 30 "$W/${1#tb_}_build.log"
    exit 1
  fi
}

# ---- reset test (Icarus; rx_digital alone, no model)
vvp_build tb_reset "the reset test"
vvp -n "$W/obj/tb_reset.vvp" > "$W/reset.log" 2>&1
rc=$?
grep -E '^(reset_|unknown output)' "$W/reset.log"
unknown=$(awk -F' = ' '$1 == "reset_unknown_outputs" {print $2}' "$W/reset.log")
if [ $rc -ne 0 ] || ! [[ "$unknown" =~ ^[0-9]+$ ]]; then
  echo "logic: the reset test did not run through (exit $rc)"
  tail -n 20 "$W/reset.log"
  exit 1
fi

# ---- unit checks (Icarus; the blocks alone)
vvp_build tb_units "the unit checks"
vvp -n "$W/obj/tb_units.vvp" > "$W/units.log" 2>&1
rc=$?
grep -E '^  (pass|FAIL):|^units:' "$W/units.log"
read -r uchecks ufailures < <(awk '$1 == "units:" && $2 == "checks" && $4 == "failures" {print $3, $5}' "$W/units.log")
if [ $rc -ne 0 ] || ! [[ "${uchecks:-}" =~ ^[0-9]+$ && "${ufailures:-}" =~ ^[0-9]+$ ]] || [ "$uchecks" -eq 0 ]; then
  echo "logic: the unit checks did not run through (exit $rc)"
  tail -n 20 "$W/units.log"
  exit 1
fi
checks=$((checks + uchecks))
failures=$((failures + ufailures))

echo "checks = $checks"
echo "failures = $failures"
echo "cal_fail_caught = $caught"
echo "reset_unknown_outputs = $unknown"
exit 0
