#!/bin/bash
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

# Records like the varactor runs': the tank at 3.2 GHz, vctrl stepped at 14 ns and
# settling with 1.5 ns, both vctrl and the pin's charge carrying a second harmonic
# and a slow wander that the held record shares.
record() {
    awk -v c="$1" -v step="$2" -v sign="${3:-1}" 'BEGIN {
        pi = 3.14159265358979; f = 3.2e9; tau = 1.5e-9; at = 14e-9
        print "time v(outp) v(outn) v(vctrl) i(vprobe)"
        for (t = 8e-9; t <= 26e-9; t += 6.25e-12) {
            settled = t > at ? exp(-(t - at) / tau) : 1
            smooth = 0.84 + (t > at ? step * (1 - settled) : 0) + 1e-3 * sin(2 * pi * t / 9e-9)
            slope = t > at ? step * settled / tau : 0
            swing = 0.6 * sin(2 * pi * f * t)
            ripple = 0.05 * sin(4 * pi * f * t)
            current = c * slope + 40e-15 * 4 * pi * f * cos(4 * pi * f * t + 0.7) \
                + 2e-15 * 2 * pi / 7e-9 * cos(2 * pi * t / 7e-9 + 1)
            printf "%.9e %.6f %.6f %.6f %.6e\n", t, swing, -swing, smooth + ripple, sign * current
        }
    }'
}

measure() {
    awk -v step_at=14e-9 -v settle=20e-9 -v from=9e-9 -f "$here/cvar.awk" "$@"
}

expect_value() {
    local name=$1 want=$2 got
    shift 2
    got=$(measure "$@" | sed -n 's/^cvar_pf = //p')
    if [ -n "$got" ] && awk -v g="$got" -v w="$want" 'BEGIN { exit !(g > 0.99 * w && g < 1.01 * w) }'; then
        echo "pass $name: $got pF"
    else
        echo "FAIL $name: got '$got', want $want pF"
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
record 0 0 > "$work/held.txt"
record 0.8e-12 0.02 > "$work/rise.txt"
expect_value "0.8 pF, step up" 0.8 "$work/rise.txt" "$work/held.txt"
record 0.35e-12 -0.02 > "$work/fall.txt"
expect_value "0.35 pF, step down" 0.35 "$work/fall.txt" "$work/held.txt"

# BAD RECORDS
record 0.8e-12 0.02 -1 > "$work/reversed.txt"
expect_failure "probe current reversed" "$work/reversed.txt" "$work/held.txt"
expect_failure "no step" "$work/held.txt" "$work/held.txt"
expect_failure "no held record" "$work/rise.txt"
sed '1s/i(vprobe)/i(vother)/' "$work/rise.txt" > "$work/column.txt"
expect_failure "no probe column" "$work/column.txt" "$work/held.txt"
sed '500s/ [^ ]*$/ nan/' "$work/rise.txt" > "$work/garbled.txt"
expect_failure "garbled line" "$work/garbled.txt" "$work/held.txt"
head -n 800 "$work/rise.txt" > "$work/short.txt"
expect_failure "record ends before the step" "$work/short.txt" "$work/held.txt"
: > "$work/empty.txt"
expect_failure "empty held record" "$work/rise.txt" "$work/empty.txt"

[ "$failures" -eq 0 ] || { echo "$failures cvar test(s) failed"; exit 1; }
