#!/bin/sh
# Stock OpenROAD flow on rx_ctrl at the slow and fast Liberty corners, then its figures.
# Exits non-zero with a one-line reason when the flow or a report fails.
set -u
cd "$(dirname "$0")/.." || exit 1

run=build/flow
design=$run/design
platform=sky130hd
results=$run/results/$platform/rx_ctrl/base
reports=$run/reports/$platform/rx_ctrl/base
kit_lib=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] ||
    { echo "flow: no stock flow at FLOW_HOME=${FLOW_HOME:-(unset)}"; exit 1; }
for corner in ss_100C_1v60 ff_n40C_1v95; do
    [ -f "$kit_lib/sky130_fd_sc_hd__$corner.lib" ] ||
        { echo "flow: no $corner Liberty in $kit_lib"; exit 1; }
done
for tool in openroad yosys python3; do
    command -v "$tool" > /dev/null || { echo "flow: $tool is not on PATH"; exit 1; }
done

# Run-time copy of the design
rm -rf "$run"
mkdir -p "$design/rtl" || exit 1
cp flow/config.mk flow/rx_ctrl.sdc flow/fastroute.tcl flow/route.tcl flow/skip_route.tcl "$design/" && cp rtl/*.sv "$design/rtl/" || exit 1

# Flow
# Pin access spends about half of its time in malloc and free, so the flow runs on jemalloc
# where the machine has it. Every database came out the same with either allocator.
jemalloc=/usr/lib/x86_64-linux-gnu/libjemalloc.so.2
preload=
[ -f "$jemalloc" ] && preload=$jemalloc
start=$(date +%s)
if ! LD_PRELOAD=$preload make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/$design/config.mk" WORK_HOME="$PWD/$run" \
        NUM_CORES=2 finish > "$run/flow.log" 2>&1; then
    tail -n 20 "$run/flow.log"
    echo "flow: the stock flow stopped, see $run/flow.log"
    exit 1
fi
end=$(date +%s)

# Final database, one corner at a time
for corner in slow fast; do
    case $corner in
        slow) lib=$kit_lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    if ! FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_LIBERTY=$lib FLOW_SDC=$design/rx_ctrl.sdc \
            FLOW_REPORT=$reports/slack_$corner.rpt \
            openroad -no_init -no_splash -threads 2 -exit flow/slack.tcl > "$run/slack_$corner.log" 2>&1; then
        tail -n 5 "$run/slack_$corner.log"
        echo "flow: the $corner timing run failed, see $run/slack_$corner.log"
        exit 1
    fi
done
if ! FLOW_RESULTS=$results FLOW_REPORT=$reports/design.rpt \
        openroad -no_init -no_splash -threads 2 -exit flow/design.tcl > "$run/design.log" 2>&1; then
    tail -n 5 "$run/design.log"
    echo "flow: the design report failed, see $run/design.log"
    exit 1
fi

python3 flow/figures.py "$reports" || exit 1
echo "flow_seconds = $((end - start))"

# CPU of the run, children included, through a file as in tb/logic.sh
times > "$run/times.txt"
awk '{ for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += 60 * part[1] + part[2] } }
     END { printf "cpu_s = %.1f\n", total }' "$run/times.txt"
