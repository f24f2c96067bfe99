#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# all.sh  the project's test command
# ------------------------------------------------------------------------------
# signoff run's verdict is its last line: only SIGNOFF PASS is signed off, and
# SIGNOFF OPEN exits 0 with every failure pending.
set -uo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/test

# side by side, one ngspice thread each
{ python3 tests/measure_test.py && python3 tests/edge_noise_test.py && python3 tests/config_test.py \
    && (cd model && python3 -m unittest test_pll test_noise); } \
  > build/test/measure.log 2>&1 & p_measure=$!
bash tests/behav_loop.sh > build/test/behav.log 2>&1 & p_behav=$!
signoff run signoff/pll.toml > build/test/signoff.log 2>&1 & p_signoff=$!
signoff run signoff/vco.toml > build/test/signoff_vco.log 2>&1 & p_vco=$!
# the core's short block benches fill what the loop benches leave idle; at a lower
# priority they slow the long loop runs less
nice -n 5 signoff run signoff/core.toml > build/test/signoff_core.log 2>&1 & p_core=$!
wait $p_measure; rc_measure=$?
wait $p_behav; rc_behav=$?
wait $p_signoff; rc_signoff=$?
wait $p_vco; rc_vco=$?
wait $p_core; rc_core=$?

# reports
echo "=== measurement code, configurations and loop model (tests/measure_test.py, tests/edge_noise_test.py, tests/config_test.py, model/test_pll.py, model/test_noise.py): exit $rc_measure"; cat build/test/measure.log
echo "=== behavioural loop (tests/behav_loop.sh): exit $rc_behav"; cat build/test/behav.log
echo "=== signoff run signoff/pll.toml: exit $rc_signoff"; cat build/test/signoff.log
echo "=== signoff run signoff/vco.toml: exit $rc_vco"; cat build/test/signoff_vco.log
echo "=== signoff run signoff/core.toml: exit $rc_core"; cat build/test/signoff_core.log
for name in pll core; do
  if [ -f build/signoff/$name/spec/table.md ]; then
    echo "=== build/signoff/$name/spec/table.md"; cat build/signoff/$name/spec/table.md
  fi
done
echo "=== signoff/pending"; cat signoff/pending

passed=0; failed=0
for rc in $rc_measure $rc_behav $rc_signoff $rc_vco $rc_core; do
  if [ "$rc" -eq 0 ]; then passed=$((passed + 1)); else failed=$((failed + 1)); fi
done
echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
