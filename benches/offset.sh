#!/usr/bin/env bash
# Bench `offset` (a signoff command bench, once a sample): the three slicers' offsets before and after
# the offset loop, at each slicer's tracking master (benches/offset.sp's header says what is measured
# and what each pass does), in seven ngspice runs of benches/offset.sp on the sample's netlist: settle
# at ck 0 and ck 1 (the two static clock levels), the loop in three parts (A at ck 0: the even os
# phase, after the pretrim of the even and error slicers; B at ck 1: the odd os phase, the midpoint,
# the odd trim, after the odd slicer's pretrim; C at ck 0: the even and error trims), trimmed at ck 0
# and ck 1; no run changes the clock level. Each run deck is signoff's header, its netlist,
# parents/dfe.sp, the node set of the pass it starts from (written by ngspice's wrnodev in this run
# folder, .ic lines read as .nodeset), then benches/offset.sp; the pass is chosen by -D offset_pass=N,
# the clock level by -D offset_ck=0|1, the loop's part by -D loop_part=1|2|3, the pretrim before it by
# -D pretrim=1.
# A pass whose transient's time step collapsed ("timestep too small") runs once more with another step
# limit and solver (-D offset_robust=1); offset_retries counts those reruns. A rerun pass prints only
# its own outcome (the first try's messages stay in NAME.trap.txt and NAME.trap.log, and are printed
# only when the rerun fails as well). A trimmed pass (pass 4) that fails in any way (tt sample 7 at ck 1: no
# operating point from the loop's node set) runs once more from another start at the same codes: pass 5
# (-D offset_pass=5, deck NAMEr.sp with the loop's end state as .ic) settles 60 ns from that state and writes
# every node, then pass 4 runs again (deck NAMEn.sp) from that node set; it counts in offset_retries, prints
# only its own outcome in the same way, and fails the run with both tries' messages when pass 5 or the second
# pass 4 fails. Prints the figures as `name = value`; exits non-zero when any run fails, a retried one
# included.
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

bad_lines() {  # bad_lines LOG: the lines of an ngspice log that void its run (an operating point from
               # ngspice's transient op is not a DC one)
  # Not failures: a stop of the loop's transient ("doAnalyses: pause requested"); the same stop reported as
  # "doAnalyses: Too many iterations without convergence" when it is followed by "tran simulation interrupted"
  # (ss_hot: the transient resumes from its last accepted time point, the stop's, as after a pause); a
  # singular matrix that the operating point's iterations get past ("Warning: singular matrix", ss_cold:
  # the op converges; a failed one still fails here as no convergence, or in benches/offset.sp, which checks
  # each op's result). Dynamic gmin stepping that completes is an operating point (ss_hot's DC points all
  # come that way; "gmin stepping failed" still fails).
  awk '{ l[NR] = $0 } END {
         for (i = 1; i <= NR; i++) {
           if (l[i] ~ /doAnalyses: Too many iterations without convergence/) {
             j = i + 1; while (j <= NR && l[j] ~ /^[ \t]*$/) j++
             if (j <= NR && l[j] ~ /^tran simulation interrupted/) continue
           }
           print l[i]
         } }' "$1" \
    | grep -Ei '^(error|.*timestep too small|.*aborted|.*no convergence|.*could not find|.*unknown subckt|.*fatal|.*doanalyses|.*gmin stepping failed|.*transient op)' \
    | grep -v 'doAnalyses: pause requested' || true
}

retries=0
resettle() {  # resettle NAME ARGS...: pass 5 (deck NAMEr.sp, the loop's end state as .ic) at pass 4's codes and
              # level, then deck NAMEn.sp with its node set; exits 1 when pass 5 fails
  local name=$1 ck="" a=() x rc=0 bad; shift
  for x in "$@"; do
    case $x in offset_pass=4) x=offset_pass=5 ;; offset_ck=*) ck=${x#offset_ck=} ;; esac
    a+=("$x")
  done
  [[ "$ck" =~ ^[01]$ ]] || { echo "offset: $name: no clock level for its resettling pass" >&2; exit 1; }
  rm -f "offset_resettle_ck$ck.ic"
  ngspice -b -D offset_robust=0 "${a[@]}" "${name}r.sp" > "${name}r.log" 2>&1 || rc=$?
  bad=$(bad_lines "${name}r.log")
  if [ $rc != 0 ] || [ -n "$bad" ] || ! grep -qx 'DONE' "${name}r.log"; then
    echo "offset: $name failed, and so did its resettling pass ${name}r (log ${name}r.log); the first try (log $name.trap.log) reported:" >&2
    head -3 "$name.trap.txt" >&2
    echo "offset: ${name}r (exit $rc) reported:" >&2
    { [ -n "$bad" ] && echo "$bad" || tail -5 "${name}r.log"; } | head -5 >&2
    exit 1
  fi
  nodeset "offset_resettle_ck$ck.ic" "nodeset_resettle_ck$ck.inc"
  deck "${name}n" "nodeset_resettle_ck$ck.inc"
}

run() {  # run NAME ARGS...: one pass; a transient (settle*, loop*) whose time step collapsed is run once more, whole,
         # with -D offset_robust=1 (benches/offset.sp's header); a trimmed pass (final*) that fails in any way runs
         # once more from the node set of its resettling pass (resettle above); any other failure, or a second
         # one, exits 1
  local name=$1; shift
  local t0=$SECONDS robust=0 rob rc bad retry=0 deckf=$name.sp
  case $name in settle*|loop*) retry=1 ;; final*) retry=2 ;; esac   # 1: a transient's pass; 2: a trimmed pass
  while :; do
    rc=0
    rob=$robust; [ "$retry" = 2 ] && rob=0   # a trimmed pass's second try: the same pass from another node set
    ngspice -b -D offset_robust=$rob "$@" "$deckf" > "$name.log" 2>&1 || rc=$?
    bad=$(bad_lines "$name.log")
    if [ $robust = 0 ] && [ "$retry" = 2 ] && { [ $rc != 0 ] || [ -n "$bad" ] || ! grep -qx 'DONE' "$name.log"; }; then
      # the first try's messages as below; the second try from a node set 60 ns further on at the same codes
      { [ -n "$bad" ] && echo "$bad" || tail -3 "$name.log"; } > "$name.trap.txt"
      mv "$name.log" "$name.trap.log"
      resettle "$name" "$@"
      deckf=${name}n.sp; robust=1; retries=$((retries + 1))
      continue
    fi
    if [ $robust = 0 ] && [ "$retry" = 1 ] && grep -qi 'timestep too small' "$name.log"; then
      # the first try's messages go to $name.trap.txt, not to the output: only the pass whose figures
      # are used speaks there (signoff reads a simulator message in the output as the run's failure);
      # they are printed after all if the rerun fails too
      echo "$bad" > "$name.trap.txt"
      mv "$name.log" "$name.trap.log"
      robust=1; retries=$((retries + 1))
      continue
    fi
    break
  done
  if [ $robust = 1 ] && { [ $rc != 0 ] || [ -n "$bad" ] || ! grep -qx 'DONE' "$name.log"; }; then
    echo "offset: $name failed at both tries; the first try (log $name.trap.log) reported:" >&2
    head -3 "$name.trap.txt" >&2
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
  if [ $robust = 1 ] && [ "$retry" = 2 ]; then
    echo "offset: $name took $((SECONDS - t0)) s (its second try, from the node set of ${name}r; the first is $name.trap.log)" >&2
  elif [ $robust = 1 ]; then
    echo "offset: $name took $((SECONDS - t0)) s (its second try, -D offset_robust=1; the first is $name.trap.log)" >&2
  else
    echo "offset: $name took $((SECONDS - t0)) s" >&2
  fi
}

fig() {  # fig LOG NAME: the value printed as `NAME = value`, or fail
  local v
  v=$(awk -v n="$2" '$1 == n && $2 == "=" && NF == 3 {print $3}' "$1" | tail -1)
  [[ "$v" =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || { echo "offset: no figure $2 in $1" >&2; exit 1; }
  echo "$v"
}

nodeset() {  # nodeset IC-FILE INC-FILE: wrnodev's .ic lines as .nodeset lines, but the pads' common
             # mode cmi (only voltage sources touch it: KLU refuses a .nodeset there, benches/offset.sp)
             # and the kit resistors' thermal nodes (NAME.dt) at exactly 0, where Newton starts them
             # anyway: ngspice clears each node set's matrix row against every node at each of an
             # operating point's first iterations, so each .nodeset line costs (369 of 1516 lines:
             # 12 % of an operating point's CPU)
  [ -s "$1" ] || { echo "offset: no node set $1" >&2; exit 1; }
  sed -n 's/^\.ic /.nodeset /p' "$1" | grep -v '^\.nodeset v(cmi) ' | grep -Ev '^\.nodeset v\([^ ]*\.dt\) = 0$' > "$2"
  [ -s "$2" ] || { echo "offset: node set $1 has no .ic line" >&2; exit 1; }
}

icset() {  # icset IC-FILE INC-FILE: wrnodev's .ic lines, for a transient from that state with uic (pass 5), but cmi
  [ -s "$1" ] || { echo "offset: no node set $1" >&2; exit 1; }
  grep '^\.ic ' "$1" | grep -v '^\.ic v(cmi) ' > "$2" || true
  [ -s "$2" ] || { echo "offset: node set $1 has no .ic line" >&2; exit 1; }
}

rm -f offset_settle_ck0.ic offset_settle_ck1.ic offset_loop_ck0.ic offset_loop_ck1.ic
for c in 0 1; do
  deck settle$c ""
  run settle$c -D offset_pass=1 -D offset_ck=$c
  nodeset offset_settle_ck$c.ic nodeset_settle_ck$c.inc
done
val() {  # val LOG NAME: the figure, or exit 1 (a command substitution does not inherit set -e: each
         # one that reads a figure ends in `|| exit 1`)
  local v
  v=$(fig "$1" "$2") || exit 1
  echo "$v"
}
# the loop in three parts, each one transient at one clock level from that level's settled node set:
# A (ck 0) os on the even slicer; B (ck 1) os on the odd slicer from os_e, os at the midpoint, the odd
# trim; C (ck 0) at that os, the even and error trims (none if the os phases railed: the logic's fail).
# The first run at each level (A at ck 0, B at ck 1) starts with that level's pretrim (-D pretrim=1:
# the DC thresholds at mid codes from the same node set, benches/offset.sp) and gives its gains; a
# gain not measured yet is handed on as 1 (offset.sp uses it in no decision)
deck loopa nodeset_settle_ck0.inc
run loopa -D offset_pass=3 -D offset_ck=0 -D loop_part=1 -D pretrim=1 -D code_os_even=64 -D os_pol=0 -D code_os=64 \
  -D trims_run=1 -D gain_even=1 -D gain_err=1 -D gain_odd=1 -D pgain_even=1 -D pgain_err=1 -D pgain_odd=1
ge=$(val loopa.log gain_even) || exit 1
gx=$(val loopa.log gain_err) || exit 1
pe=$(val loopa.log pgain_even) || exit 1
px=$(val loopa.log pgain_err) || exit 1
ose=$(val loopa.log code_os_even) || exit 1
pol=$(val loopa.log os_pol) || exit 1
sta=$(val loopa.log loop_status) || exit 1
trims=1
part=2
if [ "$sta" != 0 ]; then
  # the even os phase railed twice: the logic's run ends there; os stays at os_e, no trim (part 3
  # without trims at each level)
  part=3; trims=0
fi
deck loopb nodeset_settle_ck1.inc
run loopb -D offset_pass=3 -D offset_ck=1 -D loop_part=$part -D pretrim=1 -D code_os_even=$ose -D os_pol=$pol \
  -D code_os=$([ $part = 2 ] && echo 64 || echo "$ose") -D trims_run=$trims -D gain_even=$ge -D gain_err=$gx \
  -D gain_odd=1 -D pgain_even=$pe -D pgain_err=$px -D pgain_odd=1
go=$(val loopb.log gain_odd) || exit 1
po=$(val loopb.log pgain_odd) || exit 1
gains=(-D gain_even=$ge -D gain_err=$gx -D gain_odd=$go -D pgain_even=$pe -D pgain_err=$px -D pgain_odd=$po)
if [ $part = 3 ]; then
  os=$ose; tre=32; tro=32; trx=32; stb=1
  deck loopc nodeset_settle_ck0.inc
  run loopc -D offset_pass=3 -D offset_ck=0 -D loop_part=3 -D pretrim=0 -D code_os_even=$ose -D os_pol=$pol \
    -D code_os=$ose -D trims_run=0 "${gains[@]}"
else
  os=$(val loopb.log code_os) || exit 1
  tro=$(val loopb.log code_trimo) || exit 1
  stb=$(val loopb.log loop_status) || exit 1
  [ "$stb" = 0 ] || trims=0
  deck loopc nodeset_settle_ck0.inc
  run loopc -D offset_pass=3 -D offset_ck=0 -D loop_part=3 -D pretrim=0 -D code_os_even=$ose -D os_pol=$pol \
    -D code_os=$os -D trims_run=$trims "${gains[@]}"
  tre=$(val loopc.log code_trime) || exit 1
  trx=$(val loopc.log code_trimx) || exit 1
fi
stc=$(val loopc.log loop_status) || exit 1
# each trimmed pass at the codes of the node set it starts from: at ck 0 (part C) the odd trim is at
# mid code, at ck 1 (part B) the even and error trims are (each trim DAC sinks into its own slicer only)
nodeset offset_loop_ck0.ic nodeset_loop_ck0.inc
icset offset_loop_ck0.ic ic_loop_ck0.inc
deck final0 nodeset_loop_ck0.inc
deck final0r ic_loop_ck0.inc
run final0 -D offset_pass=4 -D offset_ck=0 -D code_os=$os -D code_trime=$tre -D code_trimo=32 -D code_trimx=$trx \
  "${gains[@]}"
nodeset offset_loop_ck1.ic nodeset_loop_ck1.inc
icset offset_loop_ck1.ic ic_loop_ck1.inc
deck final1 nodeset_loop_ck1.inc
deck final1r ic_loop_ck1.inc
run final1 -D offset_pass=4 -D offset_ck=1 -D code_os=$os -D code_trime=32 -D code_trimo=$tro -D code_trimx=32 \
  "${gains[@]}"
out() {  # out LOG NAME...: print each figure as `NAME = value`
  local log=$1 n v; shift
  for n in "$@"; do v=$(val "$log" "$n") || exit 1; echo "$n = $v"; done
}
worst() {  # worst A B C: the largest of three figures
  printf '%s\n' "$@" | awk 'NR == 1 || $1 > m {m = $1} END {print m}'
}
out loopa.log gain_even gain_err pgain_even pgain_err pretrim_even_mv pretrim_err_mv pretrim_even_signed_mv pretrim_err_signed_mv \
  preamp_pretrim_even_mv preamp_pretrim_err_mv
out loopb.log gain_odd pgain_odd pretrim_odd_mv pretrim_odd_signed_mv preamp_pretrim_odd_mv
out loopa.log code_os_even os_pol os_flipped
echo "code_os = $os"
echo "code_trime = $tre"
echo "code_trimo = $tro"
echo "code_trimx = $trx"
echo "loop_status = $(worst "$sta" "$stb" "$stc")"
for p in loopa loopb loopc; do
  for n in dac_rails loop_steps_simulated loop_steps_cached loop_steps loop_min_margin_mv; do
    v=$(val $p.log $n) || exit 1; echo "${p}_$n = $v"
  done
done
out final0.log trimmed_even_mv trimmed_err_mv trimmed_even_signed_mv trimmed_err_signed_mv preamp_trimmed_even_mv \
  preamp_trimmed_err_mv
out final1.log trimmed_odd_mv trimmed_odd_signed_mv preamp_trimmed_odd_mv
pe=$(val loopa.log pretrim_even_mv) || exit 1
po=$(val loopb.log pretrim_odd_mv) || exit 1
px=$(val loopa.log pretrim_err_mv) || exit 1
te=$(val final0.log trimmed_even_mv) || exit 1
to=$(val final1.log trimmed_odd_mv) || exit 1
tx=$(val final0.log trimmed_err_mv) || exit 1
echo "pretrim_mv = $(worst "$pe" "$po" "$px")"
echo "trimmed_mv = $(worst "$te" "$to" "$tx")"
echo "offset_retries = $retries"
# the CPU seconds of this sample's ngspice runs (user + system of the waited-for children, bash's times)
# (written to a file: in a pipeline times would run in a subshell, which has no children)
times > times.txt
awk 'NR == 2 { n = 0; for (i = 1; i <= 2; i++) { split($i, a, /[ms]/); n += a[1] * 60 + a[2] }
               printf "cpu_s = %.0f\n", n }' times.txt
