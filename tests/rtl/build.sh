#!/bin/bash
# usage, from the project's root: tests/rtl/build.sh [smoke]
set -euo pipefail

rtl="rtl/auroraring_health.sv rtl/auroraring_tuner.sv rtl/auroraring_sampler.sv rtl/auroraring_controller.sv"
mkdir -p build/rtl

iverilog -g2012 -s auroraring_cosim -o build/rtl/auroraring_cosim.vvp $rtl rtl/auroraring_cosim.sv

for test in reset_test sampler_test; do
  iverilog -g2012 -s $test -o build/rtl/$test.vvp $rtl tests/rtl/$test.sv
  (cd build/rtl && vvp -n $test.vvp | tee $test.log)
done
grep -q '^sampler_failures = 0$' build/rtl/sampler_test.log
grep -q '^unknown_outputs = 0$' build/rtl/reset_test.log
grep -q '^reset_errors = 0$' build/rtl/reset_test.log

# the planted two-read stop rule is a [[fault]] of signoff/auroraring.toml, which runs this test on a copy
bash tests/rtl/stop_rule.sh

if [ "${1:-}" = smoke ]; then
  # ngspice neither expands $ROOT nor keeps the case of a path in sim_args,
  # so the deck and the cell are copied with the root written in
  smoke=build/rtl/smoke
  mkdir -p $smoke
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" $smoke/
  sed "s#\$ROOT#$PWD#g" cells/auroraring_controller.spice > $smoke/auroraring_controller.spice
  sed -e "s#\$ROOT#$PWD#g" -e "s#\.\./\.\./cells/auroraring_controller.spice#auroraring_controller.spice#" \
      tests/rtl/cosim_smoke.sp > $smoke/cosim_smoke.sp
  (cd $smoke && PDK=ihp-sg13g2 ngspice -b cosim_smoke.sp > cosim_smoke.log 2>&1)
  grep -E '^[a-z_0-9]+_(ns|ps|word) = ' $smoke/cosim_smoke.log
  grep -q '^count_word = 4.500000e+01$' $smoke/cosim_smoke.log
  grep -q '^cfg_word = 4.243500e+04$' $smoke/cosim_smoke.log
fi
