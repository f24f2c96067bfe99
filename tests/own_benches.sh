#!/usr/bin/env bash
# Own benches at tt (no row of the specification): each deck prints its figures and pass figures
# against the architecture's budget; this script fails unless every pass figure is 1, or the miss
# is listed in signoff/pending under own:BENCH (a listed miss does not fail CI).
#   noc:     non-overlap and REF_D timing margins against the detector's pulses (R1)
#   div:     the /4 at its top frequency, div678 from each unused state and at each NSEL (R6, R7)
#   osc_div: the divider counting the fastest band at VCTRL = 0 and the slowest at VDD (R6, S3)
# The benches run side by side, one signoff sim (one ngspice thread) each.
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
