#!/usr/bin/env bash
# The flow bench (the `flow` command of the sign-off configuration): rx_digital (rtl/) through the stock
# OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2, flow/Makefile and flow/config.mk) from synthesis to
# detailed routing, fill and the flow's final report (extraction: 6_final.odb and 6_final.spef), then
# OpenSTA (flow/sta.tcl) on the routed design once a corner, each session with that corner's Liberty alone
# and the project's SDC (flow/constraint.sdc, 5% derate), and py/ilink/flowreport.py on the reports.
# Prints the figures:
#   route_violations = N                             (the detailed router's markers)
#   setup_slack_slow_ns, hold_slack_slow_ns = X      (1.08 V 125 C Liberty)
#   setup_slack_fast_ns, hold_slack_fast_ns = X      (1.32 V -40 C Liberty)
#   setup_slack_ns, hold_slack_ns, area_um2, cells, power_mw (no rows: the worst corner, the flow's report)
# and the worst setup paths at the slow corner. Exits non-zero when a tool is missing, a stage of the flow
# fails, or a report is missing or can't be read.
# Works in its own folder ($SIGNOFF_DIR when signoff runs it, else a temporary one); the flow's threads
# are the cores it may run on (its CPU affinity), at most 4, under signoff, and nproc's count (at most 4) or
# FLOW_CORES outside it.
# Priority: the flow starts last (its rows come last) and runs for about 20 minutes on its threads, while the
# lane and model benches run several ngspice each on one core slot of signoff's: at the same priority it would get
# a fraction of the cores and end the rows' part of the run late. So it runs at nice -10 where it may
# (benches/bench_env.sh); its results do not depend on priority or threads.
set -uo pipefail
cd "$(dirname "$0")/.."
ROOT=$(pwd)
. benches/bench_env.sh
set_priority flow -10

for t in openroad yosys make python3; do
  command -v "$t" >/dev/null || { echo "flow: $t not found on PATH"; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME does not name the OpenROAD flow"; exit 1; }

if [ -n "${SIGNOFF_DIR:-}" ]; then
  W="$SIGNOFF_DIR/flow"
else
  W=$(mktemp -d)
fi
mkdir -p "$W"
echo "flow: work folder $W"

# Threads: under signoff (SIGNOFF_DIR set) the cores the bench may run on (its affinity: all online cores, or
# taskset's list), at most 4, whatever the environment says
# (FLOW_CORES is refused there: the environment can't change a signed run; signoff's OMP_NUM_THREADS=1, its one
# core slot, would make the flow, the run's longest single process, start last and run for an hour on one thread
# on a slow machine). The flow's results do not depend on its threads (flow/README.md: 1, 3 and 4 threads gave the
# same routed design and slacks at 0d422ee and a053b10). Outside signoff: FLOW_CORES, else nproc, at most 4.
if [ -n "${SIGNOFF_DIR:-}" ]; then
  if [ -n "${FLOW_CORES:-}" ]; then
    echo "flow: SIGNOFF_DIR is set (a signed run), so FLOW_CORES=$FLOW_CORES is refused"
    exit 2
  fi
  # the cores this process may run on (its affinity: taskset's list, or every online core), not nproc's
  # count, which follows signoff's OMP_NUM_THREADS=1
  n=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
  [ "$n" -gt 4 ] && n=4
  CORES=$n
  export OMP_NUM_THREADS=$CORES
else
  n=$(nproc)
  [ "$n" -gt 4 ] && n=4
  CORES=${FLOW_CORES:-$n}
fi

# signoff's SDC helper (at_mean_arrival, which flow/constraint.sdc sources), beside the signoff command
so=$(command -v signoff) || { echo "flow: signoff not found on PATH (its SDC helper is needed)"; exit 1; }
export SIGNOFF_SDC_TCL="$(dirname "$(dirname "$(readlink -f "$so")")")/sdc.tcl"
[ -r "$SIGNOFF_SDC_TCL" ] || { echo "flow: signoff's SDC helper $SIGNOFF_SDC_TCL is missing"; exit 1; }

# ---- the flow: synthesis to the final report (no GDS stream: the bench times and counts)
t0=$(date +%s)
if ! make -f flow/Makefile WORK_HOME="$W/work" NUM_CORES="$CORES" report > "$W/flow.log" 2>&1; then
  echo "flow: the flow stopped (last lines of its log):"
  tail -n 30 "$W/flow.log"
  exit 1
fi
t1=$(date +%s)
echo "flow: synthesis to the final report in $((t1 - t0)) s on $CORES threads"

RES="$W/work/results/ihp-sg13g2/rx_digital/base"
REP="$W/work/reports/ihp-sg13g2/rx_digital/base"
LOG="$W/work/logs/ihp-sg13g2/rx_digital/base"
# the stages' times, from the flow's logs (each ends with its elapsed and CPU time)
for f in "$LOG"/[1-6]_*.log; do
  awk -v s="$(basename "$f" .log)" '/^Elapsed time:/ {sub(/\[h:\]min:sec\./, ""); sub(/ Peak memory.*/, "");
    print "flow: stage " s ": " $0}' "$f"
done

for f in "$RES/6_final.odb" "$RES/6_final.spef"; do
  [ -s "$f" ] || { echo "flow: $f is missing (the final report did not extract)"; exit 1; }
done

# ---- timing, one corner a session
PLAT="$FLOW_HOME/platforms/ihp-sg13g2/lib"
for c in slow fast; do
  case $c in
    slow) lib="$PLAT/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) lib="$PLAT/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  if ! STA_LIB="$lib" STA_ODB="$RES/6_final.odb" STA_SPEF="$RES/6_final.spef" STA_SDC="$ROOT/flow/constraint.sdc" \
       STA_OUT="$W/sta_$c" openroad -exit -no_init -threads 1 flow/sta.tcl > "$W/sta_$c.log" 2>&1; then
    echo "flow: OpenSTA at the $c corner stopped:"
    tail -n 20 "$W/sta_$c.log"
    exit 1
  fi
  if grep -q "^\[ERROR" "$W/sta_$c.log"; then
    echo "flow: OpenSTA at the $c corner reported errors:"
    grep "^\[ERROR" "$W/sta_$c.log" | head
    exit 1
  fi
done

PYTHONPATH="$ROOT/py" python3 -m ilink.flowreport "$REP/5_route_drc.rpt" "$LOG/5_2_route.json" \
  "$LOG/6_report.json" "$W/sta_slow.paths" "slow=$W/sta_slow.slack" "fast=$W/sta_fast.slack"
