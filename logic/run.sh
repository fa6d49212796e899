#!/bin/sh
# ------------------------------------------------------------------
# run.sh
# Runs a testbench of thr_search in Icarus
# ------------------------------------------------------------------
# usage: logic/run.sh reset|directed [design source]
# Output goes to $SIGNOFF_DIR, else build/logic/TEST.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
test=${1:?usage: logic/run.sh reset\|directed [design source]}
source=${2:-$root/logic/thr_search.sv}

case $test in
    reset)    bench=thr_search_reset_tb;    figure=unknown_outputs ;;
    directed) bench=thr_search_directed_tb; figure=failures ;;
    *)        echo "unknown test $test" >&2; exit 2 ;;
esac

out=${SIGNOFF_DIR:-$root/build/logic/$test}
mkdir -p "$out"

iverilog -g2012 -Wall -Wno-timescale -o "$out/$bench.vvp" -s "$bench" "$source" "$root/logic/$bench.sv"

status=0
vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1 || status=$?
cat "$out/$bench.log"

# a run that stopped early prints no figure
if [ "$status" -ne 0 ] || ! grep -Eq "^$figure = [0-9]+\$" "$out/$bench.log"; then
    echo "$bench did not finish (status $status); see $out/$bench.log" >&2
    exit 1
fi

# The reset test is a bench whose figure is judged; the directed cases are
# a test of their own and fail on any failed case.
if [ "$test" = directed ] && ! grep -q "^failures = 0\$" "$out/$bench.log"; then
    exit 1
fi
