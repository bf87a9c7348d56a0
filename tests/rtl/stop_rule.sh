#!/bin/bash
# usage, from the project's root: tests/rtl/stop_rule.sh
# The stop-rule sweep in Icarus; fails when the sampler cuts a race short or publishes a wrong count.
set -euo pipefail

rtl="rtl/auroraring_health.sv rtl/auroraring_tuner.sv rtl/auroraring_sampler.sv rtl/auroraring_controller.sv"
mkdir -p build/rtl
iverilog -g2012 -s stop_rule_test -o build/rtl/stop_rule_test.vvp $rtl tests/rtl/stop_rule_test.sv
(cd build/rtl && vvp -n stop_rule_test.vvp > stop_rule_test.log)
grep '^period' build/rtl/stop_rule_test.log
misses=$(sed -n 's/^stop_rule_misses = \([0-9][0-9]*\)$/\1/p' build/rtl/stop_rule_test.log)
if [ -z "$misses" ]; then
  echo "the stop-rule test printed no count of misses"
  exit 1
fi
if [ "$misses" -ne 0 ]; then
  echo "stop rule failed: $misses races cut short or published wrong"
  exit 1
fi
echo "stop_rule_misses = 0"
