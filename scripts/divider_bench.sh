#!/usr/bin/env bash
# Divider logic in Icarus: the self-checking bench and the reset test
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-}
if [[ -z $work ]]; then
    work=$(mktemp -d /tmp/divider_bench.XXXXXX)
    echo "logs in $work" >&2
fi
mkdir -p "$work"

# one count from a log, or stop
count_of() {
    local name=$1 log=$2 found
    found=$(sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log")
    if [[ $(printf '%s\n' "$found" | grep -c .) -ne 1 ]]; then
        echo "no single '$name' count in $log" >&2
        exit 1
    fi
    printf '%s\n' "$found"
}

# compile and run
for bench in lo_divider_tb lo_divider_reset_tb; do
    iverilog -g2012 -Wall -s "$bench" -o "$work/$bench.vvp" \
        "$root/benches/$bench.sv" "$root/rtl/lo_divider.sv" >&2
    if ! vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1; then
        cat "$work/$bench.log" >&2
        echo "vvp failed on $bench" >&2
        exit 1
    fi
done

failures=$(count_of failures "$work/lo_divider_tb.log")
unknown_outputs=$(count_of unknown_outputs "$work/lo_divider_reset_tb.log")

# the benches' own lines, for the log
grep -h '^fail at' "$work/lo_divider_tb.log" "$work/lo_divider_reset_tb.log" >&2 || true

echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
