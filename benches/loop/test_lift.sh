#!/bin/bash
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

# Records like the lift run's: vctrl rises by the lift as the tank starts in the
# first 2 ns, then drains into C1 with 38 ns, and carries the tank's second harmonic.
record() {
    awk -v lift="$1" -v ratio="$2" 'BEGIN {
        pi = 3.14159265358979; start = 0.8; tau = 38e-9
        print "time v(fbclk) v(xtop.vctrl) v(xtop.xlf.zero)"
        for (t = 0; t <= 10e-9; t += 6.25e-12) {
            grown = t < 2e-9 ? t / 2e-9 : 1
            drained = t < 2e-9 ? 0 : (1 - exp(-(t - 2e-9) / tau)) * ratio / (1 + ratio)
            zero = start + lift * drained / ratio
            vctrl = start + lift * grown * (1 - drained) + 2e-3 * sin(4 * pi * 3.2e9 * t)
            printf "%.9e 0 %.6f %.6f\n", t, vctrl, zero
        }
    }'
}

measure() {
    awk -v start=0.8 -v from=4e-9 -v to=10e-9 -f "$here/lift.awk" "$@"
}

expect_value() {
    local name=$1 key=$2 want=$3 got
    shift 3
    got=$(measure "$@" | sed -n "s/^$key = //p")
    if [ -n "$got" ] && awk -v g="$got" -v w="$want" 'BEGIN { d = g - w; if (d < 0) d = -d
            exit !(d <= 0.01 * (w < 0 ? -w : w)) }'; then
        echo "pass $name: $key $got"
    else
        echo "FAIL $name: got $key '$got', want $want"
        failures=$((failures + 1))
    fi
}

expect_failure() {
    local name=$1
    shift
    if measure "$@" > /dev/null 2>&1; then
        echo "FAIL $name: measured a bad record"
        failures=$((failures + 1))
    else
        echo "pass $name: refused"
    fi
}

# KNOWN ANSWERS
record 0.043 21 > "$work/up.txt"
expect_value "43 mV lift" lift_mv 43 "$work/up.txt"
expect_value "ratio 21" c1_ratio 21 "$work/up.txt"
record -0.02 40 > "$work/down.txt"
expect_value "20 mV fall" lift_mv -20 "$work/down.txt"
expect_value "ratio 40" c1_ratio 40 "$work/down.txt"

# BAD RECORDS
sed 's/v(xtop.xlf.zero)/v(zero)/' "$work/up.txt" > "$work/no_zero.txt"
expect_failure "no zero column" "$work/no_zero.txt"
sed '400s/ [^ ]*$/ nan/' "$work/up.txt" > "$work/garbled.txt"
expect_failure "garbled line" "$work/garbled.txt"
head -n 1200 "$work/up.txt" > "$work/short.txt"
expect_failure "record ends early" "$work/short.txt"
: > "$work/empty.txt"
expect_failure "empty record" "$work/empty.txt"
expect_failure "missing record" "$work/missing.txt"
awk 'NR == 1 { print; next } { $4 = 0.8; print }' "$work/up.txt" > "$work/still.txt"
expect_failure "zero node still" "$work/still.txt"

[ "$failures" -eq 0 ] || { echo "$failures lift test(s) failed"; exit 1; }
echo "lift tests passed"
