#!/usr/bin/env bash
# Search logic tests in Icarus
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Compile the testbench and the search
echo "compiling haztrip_search and its testbench"
if ! iverilog -g2012 -Wall -o "$work/tb.vvp" \
        "$root/tests/haztrip_search_tb.sv" "$root/rtl/haztrip_search.sv" > "$work/compile.log" 2>&1; then
    cat "$work/compile.log"
    echo "0 passed, 1 failed"
    exit 1
fi
if [ -s "$work/compile.log" ]; then
    cat "$work/compile.log"
fi

# Run it and show each check as it finishes
vvp -n "$work/tb.vvp" | tee "$work/run.log"

# Count the checks, and fail a run that stopped early
passed=$(grep -c '^pass:' "$work/run.log")
failed=$(grep -c '^fail:' "$work/run.log")
if ! grep -q '^done$' "$work/run.log"; then
    echo "fail: testbench stopped before its last check"
    failed=$((failed + 1))
fi
if [ -s "$work/compile.log" ]; then
    echo "fail: compiler warnings"
    failed=$((failed + 1))
fi
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
