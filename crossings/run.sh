#!/usr/bin/env bash
# Crossing runs of each block's shortest testbench
set -u
cd "$(dirname "$0")/.."

config=crossings/dualgain_crossings.toml
corners=${CORNERS:-"ss_mimlow ff_mimhigh tt_mimhigh tt_mimlow"}
benches=${BENCHES:-"pdtb trimsteps sink stab startup settle lgfs trim"}
jobs=${JOBS:-3}
out=build/crossings
mkdir -p "$out"

# run every bench at every crossing, a few at a time
for corner in $corners; do
  for bench in $benches; do
    echo "$bench $corner"
  done
done | xargs -P "$jobs" -n 2 sh -c '
  # The trim runs its 27 C and 1.8 V point only, where the code is picked.
  extra=""
  [ "$0" = trim ] && extra="--at temp=27 --at vdd=1.8"
  echo "running $0 at $1"
  signoff sim '"$config"' "$0" --corner "$1" $extra --out '"$out"'/"$0.$1" > '"$out"'/"$0.$1.log" 2>&1
  echo "finished $0 at $1"'

# collect the figures and every row's verdict
summary=$out/summary.txt
: > "$summary"
for corner in $corners; do
  for bench in $benches; do
    log=$out/$bench.$corner.log
    echo "== $bench at $corner" >> "$summary"
    if [ -f "$log" ]; then
      grep -E "^$bench |^row |SIGNOFF|error|failed" "$log" >> "$summary" || echo "no figures printed" >> "$summary"
    else
      echo "no log" >> "$summary"
    fi
  done
done
cat "$summary"
