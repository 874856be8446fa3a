#!/usr/bin/env bash
# Sweep one setting of the transistor lane at one corner, each point a development run of benches/lane.py
# (its --dev-dir mode: SIGNOFF_DIR unset, so the setting is allowed; a signed run refuses it) in its own
# run folder and on its own core, on the header, netlist and model bench of a lane run that signoff made:
#   scripts/sweep_lane.sh LANE_RUN OPTION BITS VALUE...
#     LANE_RUN  a lane bench's run folder of `signoff sim signoff/ilinkctlerx.toml lane --corner C --out D`
#               (D/spec/lane/C: its header.spice, cells.spice and model/, whose codes and parameter file
#               every point takes; the corner's vdd and vddl are read from the header)
#     OPTION    --tap or --phase-ps (benches/lane.py's development options)
# Each point is one segment of BITS bits: enough for the eyes, not for the 500 bits of the rows.
# Writes build/sweeps/OPTION-C.txt: one line a point with the lane's figures, or its exit status.
set -uo pipefail
cd "$(dirname "$0")/.."
[ $# -ge 4 ] || { sed -n '2,12p' "$0" >&2; exit 2; }
run=$1; opt=$2; bits=$3; shift 3
case "$opt" in --tap|--phase-ps) ;; *) echo "OPTION must be --tap or --phase-ps" >&2; exit 2 ;; esac
for f in header.spice cells.spice model/params.txt; do
  [ -f "$run/$f" ] || { echo "sweep_lane: $run/$f is missing (a lane bench's run folder is needed)" >&2; exit 2; }
done
corner=$(basename "$run")
vdd=$(sed -n 's/^\.param vdd=\([0-9.]*\).*/\1/p' "$run/header.spice")
vddl=$(sed -n 's/^\.param vddl=\([0-9.]*\).*/\1/p' "$run/header.spice")
[ -n "$vdd" ] && [ -n "$vddl" ] || { echo "sweep_lane: no .param vdd / vddl in $run/header.spice" >&2; exit 2; }
PY=${PY:-.venv/bin/python}
mkdir -p build/sweeps
out=build/sweeps/${opt#--}-$corner.txt
: > "$out"
ncore=$(nproc); k=0; pids=()
for v in "$@"; do
  d=$PWD/build/sweeps/${opt#--}-$corner-$v
  mkdir -p "$d"
  ( env -u SIGNOFF_DIR SIGNOFF_HEADER="$run/header.spice" SIGNOFF_NETLIST="$run/cells.spice" \
        SIGNOFF_CORNER="$corner" SIGNOFF_VDD="$vdd" SIGNOFF_VDDL="$vddl" taskset -c $((k % ncore)) \
        "$PY" benches/lane.py --dev-dir "$d" --model-dir "$run/model" --segments 1 --bits "$bits" "$opt" "$v" \
        > "$d.log" 2>&1
    rc=$?
    echo "${opt#--}=$v exit=$rc $(grep -E '^(errors|eye_height_even_mv|eye_height_odd_mv|eye_width_even_ui|eye_width_odd_ui) = ' "$d.log" | tr '\n' ' ')" >> "$out" ) &
  pids+=($!); k=$((k + 1))
done
rc=0
for p in "${pids[@]}"; do wait "$p" || rc=1; done
sort -t= -k2 -n "$out"
exit $rc
