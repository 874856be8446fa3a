#!/usr/bin/env bash
# Sweep one setting of the transistor lane at one corner, each point in its own run folder and on
# its own core, through signoff sim (the same header and netlist as the signed-off bench).
#   scripts/sweep_lane.sh VAR CORNER BITS VALUE...      VAR is LANE_TAP or LANE_PHASE_PS
# Each point is one segment of BITS bits (LANE_SEGMENTS=1): enough for the eyes, not for the 500 bits.
# Writes build/sweeps/VAR-CORNER.txt: one line a point with the lane's figures (or its failure).
set -uo pipefail
cd "$(dirname "$0")/.."
var=$1; corner=$2; bits=$3; shift 3
case "$var" in LANE_TAP|LANE_PHASE_PS) ;; *) echo "VAR must be LANE_TAP or LANE_PHASE_PS" >&2; exit 2 ;; esac
mkdir -p build/sweeps
out=build/sweeps/$var-$corner.txt
: > "$out"
ncore=$(nproc); k=0; pids=()
for v in "$@"; do
  d=build/sweeps/$var-$corner-$v
  ( env "$var=$v" LANE_BITS="$bits" LANE_SEGMENTS=1 taskset -c $((k % ncore)) \
      signoff sim signoff/ilinkctlerx.toml lane --corner "$corner" --out "$d" > "$d.log" 2>&1
    echo "$var=$v $(grep -E '^lane ' "$d.log" | head -n 1)" >> "$out" ) &
  pids+=($!); k=$((k + 1))
done
rc=0
for p in "${pids[@]}"; do wait "$p" || rc=1; done
sort -t= -k2 -n "$out"
exit $rc
