#!/usr/bin/env bash
# Bench `channel` (a signoff command bench with no_corners): runs the AC deck benches/channel.sp on
# the project's coupled stripline (channel/stripline.sp) and prints its figures as "name = number".
# The channel is a board model, a passive bench element with no supply and no device of the kit, so
# no corner bears on it: signoff runs this once for every corner and the figures are the same.
# Works in $SIGNOFF_DIR; one ngspice thread; exits non-zero when ngspice fails, when the deck reports
# a failed measure, or when a figure is missing or not a number.
set -euo pipefail
root=$(pwd)
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
mkdir -p "$dir"
[ -f "$root/channel/stripline.sp" ] || { echo "channel: channel/stripline.sp is missing" >&2; exit 2; }
sed "s#^\.include \.\./channel/stripline\.sp#.include $root/channel/stripline.sp#" \
    "$root/benches/channel.sp" > "$dir/channel.sp"
grep -q "^\.include $root/channel/stripline\.sp" "$dir/channel.sp" \
  || { echo "channel: the deck's include of the stripline was not found" >&2; exit 2; }
printf 'set num_threads=1\n' > "$dir/.spiceinit"
cd "$dir"
if ! ngspice -b channel.sp > ngspice.log 2>&1; then
  echo "channel: ngspice failed (see $dir/ngspice.log)" >&2; tail -20 ngspice.log >&2; exit 1
fi
if grep -q '^error' ngspice.log; then
  grep '^error' ngspice.log >&2; exit 1
fi
num='^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$'
for f in loss_5g_db fext_5g_db next_5g_db rl_5g_db rl_min_db; do
  v=$(awk -v f="$f" '$1 == f && $2 == "=" { print $3 }' ngspice.log | tail -n 1)
  [[ "$v" =~ $num ]] || { echo "channel: figure $f missing or garbled (${v:-none})" >&2; exit 1; }
  echo "$f = $v"
done
