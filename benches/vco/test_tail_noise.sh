#!/bin/bash
set -uo pipefail

script=benches/vco/tail_noise.awk
cases=tests/cases/vco
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

check() {
    if [ "$2" = "$3" ]; then
        echo "pass: $1"
    else
        echo "FAIL: $1: got '$2', expected '$3'"
        failures=$((failures + 1))
    fi
}

# KNOWN ANSWER
# 100 kHz: 5e-3 V of tail sources at 2e-7 A/V is 1 nA, 1 MHz twice that at twice the gain,
# 10 MHz 5e-3 V at 2e-7 A/V. The pair, the device components and the thermal part stay out.
out=$(awk -v csv="$work/known.csv" -v name=tail -f "$script" "$cases/noise_known.ascii" 2>&1)
check "known answer" "$out" "tail_100k = 1.0000
tail_1m = 4.0000
tail_10m = 1.0000"
check "csv header" "$(head -1 "$work/known.csv")" "offset_hz,value_a2_per_hz"
check "csv 1 MHz row" "$(sed -n 3p "$work/known.csv")" "1e+06,1.600000e-17"

# BAD INPUTS
for name in no_1m truncated garbled no_source; do
    awk -v csv="$work/$name.csv" -v name=tail -f "$script" "$cases/noise_$name.ascii" > /dev/null 2>&1
    check "$name fails" "$?" 1
done
awk -v csv="$work/empty.csv" -v name=tail -f "$script" /dev/null > /dev/null 2>&1
check "empty input fails" "$?" 1

[ "$failures" -eq 0 ]
