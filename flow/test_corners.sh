#!/bin/sh
# Flow figures on copies of a finished run's reports, with a corner's report removed or spoilt.
# Every damaged copy must make flow/figures.py exit non-zero with one line and no figures.
set -u
cd "$(dirname "$0")/.." || exit 1

reports=${1:-tests/cases/flow}
work=build/flow_test
figures="python3 flow/figures.py"
names="route_violations antenna_violations setup_slack_slow_ns hold_slack_slow_ns
setup_slack_fast_ns hold_slack_fast_ns recovery_slack_slow_ns removal_slack_slow_ns
recovery_slack_fast_ns removal_slack_fast_ns cells cell_area_um2"

for file in slack_slow.rpt slack_fast.rpt design.rpt 5_route_drc.rpt; do
    [ -f "$reports/$file" ] || { echo "flow test: no $reports/$file"; exit 1; }
done

failures=0
cases=0

fresh() {
    rm -rf "$work/$1" && mkdir -p "$work/$1" && cp "$reports"/* "$work/$1/" || exit 1
}

verdict() {
    cases=$((cases + 1))
    if [ "$2" = pass ]; then
        echo "case $1: pass"
    else
        echo "case $1: FAIL, $2"
        failures=$((failures + 1))
    fi
}

# A damaged copy: non-zero exit, one line of reason, no figure
expect_refusal() {
    name=$1
    status=0
    $figures "$work/$name" > "$work/$name.out" 2>&1 || status=$?
    lines=$(wc -l < "$work/$name.out")
    if [ "$status" -eq 0 ]; then
        verdict "$name" "figures.py exited 0"
    elif [ "$lines" -ne 1 ]; then
        verdict "$name" "figures.py printed $lines lines"
    elif grep -q '^[a-z_0-9]* = ' "$work/$name.out"; then
        verdict "$name" "figures.py printed a figure"
    else
        verdict "$name" pass
    fi
}

# Untouched copy
fresh untouched
if ! $figures "$work/untouched" > "$work/untouched.out" 2>&1; then
    verdict untouched "figures.py failed: $(tail -n 1 "$work/untouched.out")"
else
    missing=""
    for name in $names; do
        grep -q "^$name = -\{0,1\}[0-9][0-9.]*\$" "$work/untouched.out" || missing="$missing $name"
    done
    # Each corner's figures are that corner's own values
    wrong=""
    for corner in slow fast; do
        for check in setup hold recovery removal; do
            value=$(sed -n "s/^${check}_slack_ns = //p" "$reports/slack_$corner.rpt")
            expected=$(printf '%.3f' "$value")
            grep -q "^${check}_slack_${corner}_ns = $expected\$" "$work/untouched.out" ||
                wrong="$wrong ${check}_slack_${corner}_ns"
        done
    done
    if [ -n "$missing" ]; then
        verdict untouched "no figure for$missing"
    elif [ -n "$wrong" ]; then
        verdict untouched "figures differ from the reports:$wrong"
    else
        verdict untouched pass
    fi
fi

# Two router violations are counted as two
fresh route_two
for net in 1 2; do
    printf 'violation type: Short\n\tsrcs: net:a%s net:b%s\n\tbbox = (0, 0) - (1, 1) on Layer met1\n' \
        "$net" "$net" >> "$work/route_two/5_route_drc.rpt"
done
if $figures "$work/route_two" 2>&1 | grep -q '^route_violations = 2$'; then
    verdict route_two pass
else
    verdict route_two "route_violations is not 2"
fi

# One corner's report removed
for corner in slow fast; do
    fresh "no_$corner"
    rm "$work/no_$corner/slack_$corner.rpt"
    expect_refusal "no_$corner"
done

# The slow report under the fast report's name
fresh slow_as_fast
cp "$work/slow_as_fast/slack_slow.rpt" "$work/slow_as_fast/slack_fast.rpt"
expect_refusal slow_as_fast

# A corner without its recovery checks
fresh fast_no_recovery
grep -v '^recovery_' "$reports/slack_fast.rpt" > "$work/fast_no_recovery/slack_fast.rpt"
expect_refusal fast_no_recovery

# A garbled hold slack
fresh slow_garbled
sed 's/^hold_slack_ns = .*/hold_slack_ns = nan/' "$reports/slack_slow.rpt" > "$work/slow_garbled/slack_slow.rpt"
expect_refusal slow_garbled

# Router and design reports removed
fresh no_route
rm "$work/no_route/5_route_drc.rpt"
expect_refusal no_route
fresh no_design
rm "$work/no_design/design.rpt"
expect_refusal no_design

echo "flow test: $failures of $cases cases failed"
[ "$failures" -eq 0 ]
