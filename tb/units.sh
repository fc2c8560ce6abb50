#!/bin/sh
# Icarus unit tests of the PRBS checker and the word path; fails only when they cannot run
set -u
cd "$(dirname "$0")/.." || exit 1

out=build/logic/icarus
mkdir -p "$out" || exit 1
rtl="rtl/rx_pkg.sv $(ls rtl/*.sv | grep -v '^rtl/rx_pkg.sv$')"

if ! iverilog -g2012 -o "$out/units.vvp" -s rx_units_tb tb/rx_units_tb.sv $rtl > "$out/units_compile.log" 2>&1; then
    grep -v 'sorry:' "$out/units_compile.log"
    echo "unit tests: iverilog failed"
    exit 1
fi
if ! vvp -n "$out/units.vvp" > "$out/units.log" 2>&1; then
    cat "$out/units.log"
    echo "unit tests: vvp failed"
    exit 1
fi
grep -v 'finish called' "$out/units.log"
grep -q '^unit_failures = [0-9][0-9]*$' "$out/units.log" || { echo "unit tests: no unit_failures line"; exit 1; }
