#!/usr/bin/env bash
# Bench `offset` (a signoff command bench, once a sample): the three slicers' offsets before and after
# the offset loop, in three ngspice runs of benches/offset.sp on the sample's netlist (the deck's
# header says what each pass does). Each run deck is signoff's header, its netlist, parents/dfe.sp,
# the node set of the previous pass (written by ngspice's wrnodev in this run folder, .ic lines read
# as .nodeset), then benches/offset.sp; the pass is chosen by -D offset_pass=N.
# Prints the figures as `name = value`; exits non-zero when any run fails.
set -euo pipefail
ROOT=$(pwd)
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${PDK_ROOT:?}"
cd "$SIGNOFF_DIR"
{
  echo "set num_threads=1"
  echo "set ng_nomodcheck"
  for o in mosvar psp103 psp103_nqs r3_cmc; do echo "osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$o.osdi"; done
} > .spiceinit

deck() {  # deck NAME NODESET-FILE-OR-EMPTY
  {
    echo "* ilinkctlerx offset bench, run deck $1"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $ROOT/parents/dfe.sp"
    [ -n "$2" ] && echo ".include $2"
    echo ".include $ROOT/benches/offset.sp"
  } > "$1.sp"
}

run() {  # run NAME ARGS...
  local name=$1; shift
  local t0=$SECONDS
  if ! ngspice -b "$@" "$name.sp" > "$name.log" 2>&1; then
    echo "offset: ngspice $name failed:" >&2; tail -25 "$name.log" >&2; exit 1
  fi
  # (a stop of the loop's transient prints "doAnalyses: pause requested": not a failure)
  local bad
  bad=$(grep -Ei '^(error|.*timestep too small|.*aborted|.*no convergence|.*could not find|.*unknown subckt|.*fatal|.*doanalyses|.*singular matrix|.*gmin stepping failed)' "$name.log" \
        | grep -v 'doAnalyses: pause requested' || true)
  if [ -n "$bad" ]; then
    echo "offset: ngspice $name reported:" >&2
    echo "$bad" | head -5 >&2
    exit 1
  fi
  grep -qx 'DONE' "$name.log" || { echo "offset: $name did not reach its end" >&2; tail -25 "$name.log" >&2; exit 1; }
  echo "offset: $name took $((SECONDS - t0)) s" >&2
}

fig() {  # fig LOG NAME: the value printed as `NAME = value`, or fail
  local v
  v=$(awk -v n="$2" '$1 == n && $2 == "=" && NF == 3 {print $3}' "$1" | tail -1)
  [[ "$v" =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || { echo "offset: no figure $2 in $1" >&2; exit 1; }
  echo "$v"
}

rm -f offset_settle.ic offset_loop.ic
deck settle ""
run settle -D offset_pass=1
[ -s offset_settle.ic ] || { echo "offset: settle wrote no node set" >&2; exit 1; }
sed -n 's/^\.ic /.nodeset /p' offset_settle.ic > nodeset_settle.inc
deck loop nodeset_settle.inc
run loop -D offset_pass=2
[ -s offset_loop.ic ] || { echo "offset: loop wrote no node set" >&2; exit 1; }
sed -n 's/^\.ic /.nodeset /p' offset_loop.ic > nodeset_loop.inc
args=()
for n in code_os code_trime code_trimo code_trimx gain_even gain_odd gain_err; do
  args+=(-D "$n=$(fig loop.log $n)")
done
deck final nodeset_loop.inc
run final -D offset_pass=3 "${args[@]}"
for n in gain_even gain_odd gain_err pretrim_even_mv pretrim_odd_mv pretrim_err_mv code_os_even code_os_odd \
         code_os code_trime code_trimo code_trimx dac_rails loop_steps_simulated loop_steps_cached \
         loop_min_margin_mv loop_tran_even_mv loop_tran_odd_mv loop_tran_err_mv pretrim_mv; do
  echo "$n = $(fig loop.log $n)"
done
for n in trimmed_even_mv trimmed_odd_mv trimmed_err_mv trimmed_mv; do
  echo "$n = $(fig final.log $n)"
done
