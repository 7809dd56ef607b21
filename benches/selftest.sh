#!/usr/bin/env bash
# Icarus runs of the March C- controller around the model, one case a run
set -euo pipefail
root=$(pwd)
out=${SIGNOFF_DIR:-$root/build/selftest}
mkdir -p "$out"
cd "$out"

iverilog -g2012 -I "$root/rtl/params/tt" -o selftest.vvp \
  "$root/rtl/orolinestore.sv" "$root/rtl/mbist.sv" "$root/benches/selftest_tb.sv" \
  >compile.log 2>&1 || { cat compile.log; echo "selftest bench does not compile"; exit 1; }

cases="clean stuck0 stuck1 couple_40_41 couple_41_40 couple_0_127 couple_127_0 early_start
  vdd_low vdda_high x_address x_sleep x_clock x_read_enable"
failures=0
for name in reset $cases; do
  vvp -n selftest.vvp +case=$name >$name.log 2>&1 || { cat $name.log; echo "case $name did not run"; exit 1; }
  grep -v '\$finish called' $name.log
done

# A case whose run printed no verdict stops the bench.
for name in $cases; do
  verdict=$(sed -n "s/^verdict $name //p" $name.log)
  case $verdict in
    as_expected) ;;
    wrong) failures=$((failures + 1)) ;;
    *) echo "case $name gave no verdict"; exit 1 ;;
  esac
done
# the most unknown bits at once in the reset and clean runs
unknowns=0
for name in reset clean; do
  count=$(sed -n "s/^$name: unknown output bits = \([0-9]\+\)$/\1/p" $name.log)
  [ -n "$count" ] || { echo "case $name gave no unknown count"; exit 1; }
  if [ "$count" -gt "$unknowns" ]; then unknowns=$count; fi
done

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
