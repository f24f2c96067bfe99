#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# behav_loop.sh  behavioural loop on plain ngspice must lock
# ------------------------------------------------------------------------------
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
DECK="$ROOT/benches/loop_behav.sp"
TMP=$(mktemp -d)
trap 'rm -rf "$TMP"' EXIT
cd "$TMP" || exit 1

start=$(date +%s)
ngspice -b "$DECK" > out.log 2> err.log
rc=$?
end=$(date +%s)

if [ $rc -ne 0 ]; then
  echo "behav_loop: ngspice exited with $rc"; tail -n 20 out.log err.log; exit 1
fi
# any error or abort line from ngspice (the deck's own measurements are made not to fail)
if grep -qiE '^ *error|error:|aborted|timestep too small|singular matrix' out.log err.log; then
  echo "behav_loop: ngspice reported an error"
  grep -iE '^ *error|error:|aborted|timestep too small|singular matrix' out.log err.log | head -20
  exit 1
fi

fail=0
for name in locked lock_us vctrl_v err_end_ps icp_ua band behav_pass; do
  line=$(grep -E "^${name} = [-+0-9.eE]+$" out.log | tail -1)
  if [ -z "$line" ]; then
    echo "behav_loop: figure $name missing"; fail=1
  else
    echo "$line"
  fi
done
echo "runtime_s = $((end - start))"
[ $fail -eq 0 ] || exit 1

locked=$(grep -E '^locked = ' out.log | tail -1 | awk '{print $3}')
if [ "$locked" != "1" ]; then
  echo "behav_loop: not locked"; exit 1
fi
exit 0
