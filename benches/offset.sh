#!/usr/bin/env bash
# Bench `offset` (a signoff command bench, once a sample): the three slicers' offsets before and after
# the offset loop, at each slicer's tracking master (benches/offset.sp's header says what is measured
# and what each run does), at the CTLE code the training leaves at this corner (the model bench's run at
# the corner, shared by the samples: py/ilink/modelstep.py), in three ngspice runs of benches/offset.sp on
# the sample's netlist, each one transient from power-up at one clock level (no operating point, no state
# written by another run): 1 (ck 0) the pretrim thresholds of the even and error slicers and the even os
# phase; 2 (ck 1) the odd slicer's pretrim, the odd os phase, os at the midpoint, the odd trim, the odd
# slicer's trimmed threshold and then its threshold at the reset code 36 / 36; 3 (ck 0) at that os, the
# even and error trims, their trimmed thresholds and then theirs at 36 / 36. No run changes the clock
# level. Each run deck is signoff's header, its netlist, parents/dfe.sp, then benches/offset.sp; the run is
# chosen by -D offset_run=N, the clock level by -D offset_ck=0|1, the loop's part by -D loop_part=1|2|3,
# the CTLE codes by -D ctle1 and -D ctle2.
# A run whose transient's time step collapsed ("timestep too small") runs once more, whole, with the
# trapezoidal rule (-D offset_robust=1), and after a second collapse with smaller step limits and the sparse
# solver (-D offset_robust=2); offset_retries counts those reruns. A rerun prints only its own outcome
# (the earlier tries' messages stay in NAME.trap.txt / NAME.trap2.txt and their logs, and are printed only
# when the last try fails as well). Prints the figures as
# `name = value`; exits non-zero when any run fails, a retried one included.
set -euo pipefail
ROOT=$(pwd)
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${PDK_ROOT:?}"
. benches/bench_env.sh
project_python offset
# at nice 5: the offset samples are many short runs that fill the cores behind the long single runs (the lane, the
# DFE loop bench's decks, the flow); the priority changes no figure
set_priority offset 5
PY=$(cd "$(dirname "$PY")" && pwd)/$(basename "$PY")
cd "$SIGNOFF_DIR"
{
  echo "set num_threads=1"
  echo "set ng_nomodcheck"
  for o in mosvar psp103 psp103_nqs r3_cmc; do echo "osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$o.osdi"; done
} > .spiceinit

deck() {  # deck NAME IC-FILE-OR-EMPTY
  {
    echo "* ilinkctlerx offset bench, run deck $1"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $ROOT/parents/dfe.sp"
    [ -n "$2" ] && echo ".include $2"
    echo ".include $ROOT/benches/offset.sp"
  } > "$1.sp"
}

bad_lines() {  # bad_lines LOG: the lines of an ngspice log that void its run (a stop of the transient prints
               # "doAnalyses: pause requested": not a failure)
  grep -Ei '^(error|.*timestep too small|.*aborted|.*no convergence|.*could not find|.*unknown subckt|.*fatal|.*doanalyses|.*singular matrix|.*gmin stepping|.*transient op|.*measure .* failed)' "$1" \
    | grep -v 'doAnalyses: pause requested' || true
}

retries=0
run() {  # run NAME ARGS...: one pass, a transient; one whose time step collapsed is run once more, whole,
         # with -D offset_robust=1 (the trapezoidal rule, about 1.3 times a first try's CPU), and after a second
         # collapse with -D offset_robust=2 (the sparse solver, 100 ps steps, about three times; benches/offset.sp's
         # header; docs/failures.md, "Offset bench: the start's step"); any other failure, or a third one, exits 1
  local name=$1; shift
  local t0=$SECONDS robust=0 rc bad
  while :; do
    rc=0
    ngspice -b -D offset_robust=$robust "$@" "$name.sp" > "$name.log" 2>&1 || rc=$?
    bad=$(bad_lines "$name.log")
    if [ $robust -lt 2 ] && grep -qi 'timestep too small' "$name.log"; then
      # the try's messages go to $name.trap.txt (the first) or $name.trap2.txt (the second), not to the output:
      # only the try whose figures are used speaks there (signoff reads a simulator message in the output as the
      # run's failure); they are printed after all if the last try fails too
      if [ $robust = 0 ]; then
        echo "$bad" > "$name.trap.txt"; mv "$name.log" "$name.trap.log"
      else
        echo "$bad" > "$name.trap2.txt"; mv "$name.log" "$name.trap2.log"
      fi
      robust=$((robust + 1)); retries=$((retries + 1))
      continue
    fi
    break
  done
  if [ $robust -gt 0 ] && { [ $rc != 0 ] || [ -n "$bad" ] || ! grep -qx 'DONE' "$name.log"; }; then
    echo "offset: $name failed at every try; the first try (log $name.trap.log) reported:" >&2
    head -3 "$name.trap.txt" >&2
    if [ $robust = 2 ]; then
      echo "offset: the second try (log $name.trap2.log) reported:" >&2
      head -3 "$name.trap2.txt" >&2
    fi
  fi
  if [ $rc != 0 ]; then
    echo "offset: ngspice $name failed (exit $rc):" >&2; tail -25 "$name.log" >&2; exit 1
  fi
  if [ -n "$bad" ]; then
    echo "offset: ngspice $name reported:" >&2
    echo "$bad" | head -5 >&2
    exit 1
  fi
  grep -qx 'DONE' "$name.log" || { echo "offset: $name did not reach its end" >&2; tail -25 "$name.log" >&2; exit 1; }
  if [ $robust = 2 ]; then
    echo "offset: $name took $((SECONDS - t0)) s (its third try, -D offset_robust=$robust; the first two are $name.trap.log, $name.trap2.log)" >&2
  elif [ $robust = 1 ]; then
    echo "offset: $name took $((SECONDS - t0)) s (its second try, -D offset_robust=$robust; the first is $name.trap.log)" >&2
  else
    echo "offset: $name took $((SECONDS - t0)) s" >&2
  fi
}

fig() {  # fig LOG NAME: the value printed as `NAME = value`, or fail. ngspice's progress lines ("Reference value :
         # ...") end in a carriage return, not a newline, so a figure echoed after a resume may follow one on the
         # same line: what precedes the line's last carriage return is left out first
  local v
  v=$(awk -v n="$2" '{ sub(/.*\r/, "") } $1 == n && $2 == "=" && NF == 3 {print $3}' "$1" | tail -1)
  [[ "$v" =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || { echo "offset: no figure $2 in $1" >&2; exit 1; }
  echo "$v"
}


val() {  # val LOG NAME: the figure, or exit 1 (a command substitution does not inherit set -e: each
         # one that reads a figure ends in `|| exit 1`)
  local v
  v=$(fig "$1" "$2") || exit 1
  echo "$v"
}

# The CTLE code the training leaves at this corner, where the loop runs and the offsets are read: the model
# bench's run at this corner (its code_c1rs, code_c1cs, code_c2rs, code_c2cs). In a sign-off run that run is one a
# corner, shared with the model bench and the lane (py/ilink/modelstep.py: the first bench to ask runs it, on the
# nominal circuit: the sample's header without its mismatch sections), not one a sample.
mkdir -p model
if ! (cd "$ROOT" && SIGNOFF_DIR="$SIGNOFF_DIR/model" "$PY" benches/model.py > "$SIGNOFF_DIR/model/model.out" \
      2> "$SIGNOFF_DIR/model/model.err"); then
  echo "offset: the model bench (the trained CTLE code) failed:" >&2
  tail -20 model/model.err >&2
  exit 1
fi
c1rs=$(val model/model.out code_c1rs) || exit 1
c1cs=$(val model/model.out code_c1cs) || exit 1
c2rs=$(val model/model.out code_c2rs) || exit 1
c2cs=$(val model/model.out code_c2cs) || exit 1
ctle1=$((c1rs + 8 * c1cs))
ctle2=$((c2rs + 8 * c2cs))
ctle=(-D ctle1=$ctle1 -D ctle2=$ctle2)

# the three runs, each one transient from power-up at one clock level (benches/offset.sp): 1 (ck 0) the
# pretrim of the even and error slicers and the even os phase; 2 (ck 1) the odd slicer's pretrim, the odd
# os phase from os_e, os at the midpoint, the odd trim and its trimmed threshold; 3 (ck 0) at that os, the
# even and error trims and their trimmed thresholds (no trim if the os phases railed: the logic's fail).
# A gain not measured yet is handed on as 1 (offset.sp uses it in no decision).
deck run1 ""
run run1 "${ctle[@]}" -D offset_run=1 -D offset_ck=0 -D loop_part=1 -D code_os_even=64 -D os_pol=0 -D code_os=64 \
  -D trims_run=1 -D gain_even=1 -D gain_err=1 -D gain_odd=1 -D pgain_even=1 -D pgain_err=1 -D pgain_odd=1
ge=$(val run1.log gain_even) || exit 1
gx=$(val run1.log gain_err) || exit 1
pe=$(val run1.log pgain_even) || exit 1
px=$(val run1.log pgain_err) || exit 1
ose=$(val run1.log code_os_even) || exit 1
pol=$(val run1.log os_pol) || exit 1
sta=$(val run1.log loop_status) || exit 1
trims=1
part=2
if [ "$sta" != 0 ]; then
  # the even os phase railed twice: the logic's run ends there; os stays at os_e, no trim (part 3
  # without trims at each level)
  part=3; trims=0
fi
deck run2 ""
run run2 "${ctle[@]}" -D offset_run=2 -D offset_ck=1 -D loop_part=$part -D code_os_even=$ose -D os_pol=$pol \
  -D code_os=$([ $part = 2 ] && echo 64 || echo "$ose") -D trims_run=$trims -D gain_even=$ge -D gain_err=$gx \
  -D gain_odd=1 -D pgain_even=$pe -D pgain_err=$px -D pgain_odd=1
go=$(val run2.log gain_odd) || exit 1
po=$(val run2.log pgain_odd) || exit 1
gains=(-D gain_even=$ge -D gain_err=$gx -D gain_odd=$go -D pgain_even=$pe -D pgain_err=$px -D pgain_odd=$po)
if [ $part = 3 ]; then
  os=$ose; tro=64; stb=1
else
  os=$(val run2.log code_os) || exit 1
  tro=$(val run2.log code_trimo) || exit 1
  stb=$(val run2.log loop_status) || exit 1
  [ "$stb" = 0 ] || trims=0
fi
deck run3 ""
run run3 "${ctle[@]}" -D offset_run=3 -D offset_ck=0 -D loop_part=3 -D code_os_even=$ose -D os_pol=$pol -D code_os=$os \
  -D trims_run=$trims "${gains[@]}"
tre=$(val run3.log code_trime) || exit 1
trx=$(val run3.log code_trimx) || exit 1
stc=$(val run3.log loop_status) || exit 1
out() {  # out LOG NAME...: print each figure as `NAME = value`
  local log=$1 n v; shift
  for n in "$@"; do v=$(val "$log" "$n") || exit 1; echo "$n = $v"; done
}
worst() {  # worst A B C: the largest of three figures
  printf '%s\n' "$@" | awk 'NR == 1 || $1 > m {m = $1} END {print m}'
}
out run1.log gain_even gain_err pgain_even pgain_err pretrim_even_mv pretrim_err_mv pretrim_even_signed_mv pretrim_err_signed_mv \
  preamp_pretrim_even_mv preamp_pretrim_err_mv
out run2.log gain_odd pgain_odd pretrim_odd_mv pretrim_odd_signed_mv preamp_pretrim_odd_mv
out run1.log code_os_even os_pol os_flipped
echo "code_os = $os"
echo "code_trime = $tre"
echo "code_trimo = $tro"
echo "code_trimx = $trx"
echo "loop_status = $(worst "$sta" "$stb" "$stc")"
for p in 1 2 3; do
  for n in dac_rails loop_steps_simulated loop_steps_cached loop_steps loop_min_margin_mv; do
    v=$(val run$p.log $n) || exit 1; echo "loop${p}_$n = $v"
  done
done
out run3.log trimmed_even_mv trimmed_err_mv trimmed_even_signed_mv trimmed_err_signed_mv preamp_trimmed_even_mv \
  preamp_trimmed_err_mv
out run2.log trimmed_odd_mv trimmed_odd_signed_mv preamp_trimmed_odd_mv
echo "code_ctle1 = $ctle1"
echo "code_ctle2 = $ctle2"
out run3.log reset_even_signed_mv reset_err_signed_mv
out run2.log reset_odd_signed_mv
shift_of() {  # shift_of LOG SLICER: |threshold at the reset code - threshold at the trained code|, mV, the codes held
  local a b
  a=$(val "$1" "reset_$2_signed_mv") || exit 1
  b=$(val "$1" "trimmed_$2_signed_mv") || exit 1
  awk -v a="$a" -v b="$b" 'BEGIN { d = a - b; if (d < 0) d = -d; printf "%.4f\n", d }'
}
se=$(shift_of run3.log even) || exit 1
sx=$(shift_of run3.log err) || exit 1
so=$(shift_of run2.log odd) || exit 1
echo "code_shift_mv = $(worst "$se" "$so" "$sx")"
worst_of() {  # worst_of LOG:NAME...: the largest of those figures, or exit 1
  local a v vs=()
  for a in "$@"; do v=$(val "${a%%:*}" "${a#*:}") || exit 1; vs+=("$v"); done
  worst "${vs[@]}"
}
w=$(worst_of run1.log:pretrim_even_mv run2.log:pretrim_odd_mv run1.log:pretrim_err_mv) || exit 1
echo "pretrim_mv = $w"
w=$(worst_of run3.log:trimmed_even_mv run2.log:trimmed_odd_mv run3.log:trimmed_err_mv) || exit 1
echo "trimmed_mv = $w"
echo "offset_retries = $retries"
# the CPU seconds of this sample's ngspice runs (user + system of the waited-for children, bash's times)
# (written to a file: in a pipeline times would run in a subshell, which has no children)
times > times.txt
awk 'NR == 2 { n = 0; for (i = 1; i <= 2; i++) { split($i, a, /[ms]/); n += a[1] * 60 + a[2] }
               printf "cpu_s = %.0f\n", n }' times.txt
