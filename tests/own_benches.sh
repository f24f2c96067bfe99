#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# own_benches.sh  own benches at tt against their budgets
# ------------------------------------------------------------------------------
# A miss listed in signoff/pending under own:BENCH does not fail CI.
set -uo pipefail
cd "$(dirname "$0")/.."
benches="noc:noc_pass div:div_pass osc_div:div_ok_fast,div_ok_slow"
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
for spec in $benches; do
  bench=${spec%%:*}
  ( signoff sim signoff/pll.toml "$bench" --corner tt > "$tmp/$bench.out" 2>&1; echo $? > "$tmp/$bench.rc" ) &
done
wait
status=0
for spec in $benches; do
  bench=${spec%%:*}; passes=${spec##*:}
  rc=$(cat "$tmp/$bench.rc")
  line=$(grep -m1 "^$bench tt:" "$tmp/$bench.out")
  echo "${line:-$bench tt: (no figures)}"
  bench_ok=1
  for pass in ${passes//,/ }; do
    value=$(echo "$line" | grep -o "\b$pass=[^,]*" | head -n 1 | cut -d= -f2)
    if [ "$rc" -ne 0 ] || [ -z "$value" ]; then
      echo "own bench $bench: no $pass figure (exit $rc)"; tail -n 5 "$tmp/$bench.out"; bench_ok=0
    elif [ "$value" != "1" ]; then
      echo "own bench $bench: $pass = $value (fails its budget)"; bench_ok=0
    else
      echo "own bench $bench: $pass = 1"
    fi
  done
  listed=0; grep -q "^own:$bench " signoff/pending && listed=1
  if [ $bench_ok -eq 0 ] && [ $listed -eq 1 ]; then
    echo "own bench $bench: a listed miss (signoff/pending, own:$bench)"
  elif [ $bench_ok -eq 0 ]; then
    status=1
  elif [ $listed -eq 1 ]; then
    echo "own bench $bench passes but is still listed in signoff/pending: remove the row"; status=1
  fi
done
exit $status
