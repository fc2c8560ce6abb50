#!/bin/sh
# Logic bench around the model, Icarus unit tests and reset test, with one set of totals.
# Misses are figures; the exit status is non-zero only when something cannot run.
set -u
cd "$(dirname "$0")/.." || exit 1

params=${1:-tests/cases/tt.params}
out=build/logic
mkdir -p "$out" || exit 1

[ -f "$params" ] || { echo "logic: no parameter file $params"; exit 1; }

if ! make -s "$out/logic_bench" > "$out/make.log" 2>&1; then
    cat "$out/make.log"
    echo "logic: cannot build the bench"
    exit 1
fi

# Bench
if ! "$out/logic_bench" "$params" > "$out/bench.log" 2>&1; then
    cat "$out/bench.log"
    echo "logic: the bench did not run to its end"
    exit 1
fi
bench_failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/bench.log")
bench_cases=$(sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' "$out/bench.log")
if [ -z "$bench_failures" ] || [ -z "$bench_cases" ]; then
    cat "$out/bench.log"
    echo "logic: the bench printed no failures or cases"
    exit 1
fi
grep -v -e '^failures = ' -e '^cases = ' "$out/bench.log"

# Unit tests, one case
sh tb/units.sh > "$out/units.out" || { cat "$out/units.out"; exit 1; }
unit_failures=$(sed -n 's/^unit_failures = \([0-9][0-9]*\)$/\1/p' "$out/units.out")
unit_checks=$(sed -n 's/^unit_checks = \([0-9][0-9]*\)$/\1/p' "$out/units.out")
if [ -z "$unit_failures" ] || [ -z "$unit_checks" ]; then
    cat "$out/units.out"
    echo "logic: the unit tests printed no totals"
    exit 1
fi
if [ "$unit_failures" -eq 0 ]; then verdict=pass; else verdict=FAIL; fi
echo "case icarus_units: $verdict ($unit_checks checks)"
grep '^  miss: ' "$out/units.out"

# Reset test
sh tb/reset_test.sh > "$out/reset.out" || { cat "$out/reset.out"; exit 1; }
cat "$out/reset.out"

echo "failures = $((bench_failures + unit_failures))"
echo "cases = $((bench_cases + 1))"

# CPU of the run, children included. times goes through a file, because in a pipe it would run
# in a subshell that has no children's time.
times > "$out/times.txt"
awk '{ for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += 60 * part[1] + part[2] } }
     END { printf "cpu_s = %.1f\n", total }' "$out/times.txt"
