#!/bin/sh
# ==========================================================================
# bank_codes_check.sh: each bank bit's capacitance step on the kit's cards
# ==========================================================================

set -eu
mkdir -p build/tests
log=build/tests/bank_codes.log
ngspice -b benches/cells/bank_tb.sp > "$log" 2>&1 || { echo "bank bench failed, see $log"; exit 1; }

for name in codes_pass plates_pass; do
    line=$(grep -a "^$name = " "$log" || true)
    [ -n "$line" ] || { echo "no $name in $log"; exit 1; }
    echo "$line"
    [ "$line" = "$name = 1" ] || exit 1
done
