#!/usr/bin/env bash
# Writes a lane netlist to stdout: the block from circuits/ where it holds devices, else its stand-in.
# Cells named on the command line keep their stand-in either way.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
cells="rx_pad rx_term rx_bias rx_ctle rx_summer rx_slicer rx_srlatch rx_dff rx_clkbuf rx_div2 rx_des2"

for cell in $cells; do
    real="$root/circuits/$cell.sp"
    forced=0
    for name in "$@"; do
        [ "$name" = "$cell" ] && forced=1
    done

    # A placeholder holds only comments, .subckt and .ends
    devices=$(grep -civE '^\s*(\*|\+|$|\.subckt|\.ends)' "$real" || true)
    if [ "$forced" = 0 ] && [ "$devices" -gt 0 ]; then
        echo "* $cell from circuits" >&2
        cat "$real"
    else
        echo "* $cell stand-in" >&2
        cat "$root/tests/bringup/$cell.sp"
    fi
    echo
done
