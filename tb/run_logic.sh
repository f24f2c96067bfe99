#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_logic.sh  logic bench on the models, then the reset test
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

RTL=(rtl/reset_sync.sv rtl/fb_count.sv rtl/band_search.sv rtl/icp_trim.sv rtl/ref_watchdog.sv
     rtl/pll_seq.sv rtl/pll_regs.sv rtl/lock_detect.sv rtl/pll_logic.sv)
RNM=(rnm/rnm_pkg.sv rnm/rnm_bias.sv rnm/rnm_monitor.sv rnm/rnm_osc.sv rnm/rnm_pump_filter.sv)

mkdir -p build
work=$(mktemp -d build/logic.XXXXXX)
trap 'rm -rf "$work"' EXIT

# ------------------------------------------------------------------------------
# lint: every warning of Verilator or Yosys counts as a failure
# ------------------------------------------------------------------------------
lint_failures=0
if ! verilator --lint-only -Wall -Irtl --top-module pll_logic "${RTL[@]}" > "$work/lint.log" 2>&1; then
  lint_failures=1
  sed 's/^/# lint: /' "$work/lint.log" | head -20
fi

# Yosys through read_slang: a warning or a failed check counts as a failure
if ! yosys -p "read_slang --top pll_logic ${RTL[*]}; hierarchy -check -top pll_logic; proc; check -assert" \
     > "$work/yosys.log" 2>&1 \
   || ! grep -q "Build succeeded: 0 errors, 0 warnings" "$work/yosys.log" \
   || grep -q "^Warning:" "$work/yosys.log"; then
  lint_failures=$((lint_failures + 1))
  grep -i "warning\|error" "$work/yosys.log" | sed 's/^/# yosys: /' | head -20
fi

# ------------------------------------------------------------------------------
# Verilator bench
# ------------------------------------------------------------------------------
# The models' immediate assertions report through $error; the error limit lets
# the run go on, and every "%Error" line of the run is counted below.
if ! verilator --binary --timing --assert -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY \
     -Irtl --top-module pll_tb --Mdir "$work/verilator" -o pll_tb -j 2 \
     "${RNM[@]}" "${RTL[@]}" tb/pll_tb.sv > "$work/build.log" 2>&1; then
  sed 's/^/# build: /' "$work/build.log" | grep -i error | head -20
  echo "run_logic.sh: the Verilator bench did not build" >&2
  exit 1
fi
"$work/verilator/pll_tb" +verilator+error+limit+100000 > "$work/bench.log" 2>&1 || true
grep '^#' "$work/bench.log" || true
bench_failures=$(awk '$1 == "failures"  && $2 == "=" {print $3}' "$work/bench.log")
bench_scenarios=$(awk '$1 == "scenarios" && $2 == "=" {print $3}' "$work/bench.log")
if [ -z "$bench_failures" ] || [ -z "$bench_scenarios" ]; then
  tail -5 "$work/bench.log" | sed 's/^/# bench: /'
  echo "# bench: $(grep -c '%Error' "$work/bench.log" || true) lines with %Error"
  echo "run_logic.sh: the Verilator bench ended without its counts" >&2
  exit 1
fi

# failed assertions, each under the scenario it came in
assertion_failures=$(grep -c '%Error' "$work/bench.log" || true)
awk '/^# scenario / {s = $3} /%Error/ {n[s]++; if (n[s] <= 5) print "# assertion in " s ": " $0}
     END {for (k in n) print "# " n[k] " failed assertions in " k}' "$work/bench.log"

# ------------------------------------------------------------------------------
# the logic's trims against model/pll.py's on the same counts
# ------------------------------------------------------------------------------
trim_failures=0
python3 tb/trim_check.py "$work/bench.log" > "$work/trim.log" 2>&1 || trim_status=$?
grep '^#' "$work/trim.log" || true
trim_mismatches=$(awk '$1 == "trim_mismatches" && $2 == "=" {print $3}' "$work/trim.log")
if [ "${trim_status:-0}" != 0 ] || [ -z "$trim_mismatches" ]; then
  tail -3 "$work/trim.log" | grep -v '^#' | sed 's/^/# trim check: /' || true
  trim_failures=1
else
  trim_failures=$trim_mismatches
fi

# ------------------------------------------------------------------------------
# Icarus reset test: an unknown output, or a test that cannot run, is a failure
# ------------------------------------------------------------------------------
reset_failures=0
if iverilog -g2012 -I rtl -o "$work/reset_test.vvp" -s reset_test tb/reset_test.sv "${RTL[@]}" \
     > "$work/icarus.log" 2>&1 && vvp -n "$work/reset_test.vvp" >> "$work/icarus.log" 2>&1; then
  grep '^#' "$work/icarus.log" || true
else
  reset_failures=1
  sed 's/^/# reset test: /' "$work/icarus.log" | tail -10
fi

total=$((bench_failures + assertion_failures + trim_failures + reset_failures + lint_failures))
echo "failures = $total"
echo "scenarios = $bench_scenarios"
