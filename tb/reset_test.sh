#!/bin/sh
# Icarus reset test of rx_ctrl; prints reset_unknowns and fails only when it cannot run
set -u
cd "$(dirname "$0")/.." || exit 1

out=build/logic/icarus
mkdir -p "$out" || exit 1

version=$(iverilog -V 2>&1 | head -n 1)
case "$version" in
    *"version 13."*) ;;
    *) echo "reset test: needs Icarus Verilog 13 on PATH, found: ${version:-nothing}"; exit 1 ;;
esac

# The package goes first, because Icarus resolves imports in file order
rtl="rtl/rx_pkg.sv $(ls rtl/*.sv | grep -v '^rtl/rx_pkg.sv$')"

# Icarus says "sorry" about unique case and constant selects in always_comb; both are harmless here
if ! iverilog -g2012 -o "$out/reset.vvp" -s rx_reset_tb tb/rx_reset_tb.sv $rtl > "$out/reset_compile.log" 2>&1; then
    grep -v 'sorry:' "$out/reset_compile.log"
    echo "reset test: iverilog failed"
    exit 1
fi
if ! vvp -n "$out/reset.vvp" > "$out/reset.log" 2>&1; then
    cat "$out/reset.log"
    echo "reset test: vvp failed"
    exit 1
fi
grep -v 'finish called' "$out/reset.log"
grep -q '^reset_unknowns = [0-9][0-9]*$' "$out/reset.log" || { echo "reset test: no reset_unknowns line"; exit 1; }
