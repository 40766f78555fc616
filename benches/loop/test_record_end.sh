#!/bin/bash
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

# Records in the form ngspice writes: a header, then time up to the end (s)
record() {
    awk -v end="$1" 'BEGIN {
        print "time v(outp) v(outn)"
        for (k = 0; k <= 400; k++) {
            t = k * end / 400
            printf " %.9e  %.6f  %.6f\n", t, 0.6 * sin(k), -0.6 * sin(k)
        }
    }'
}

check() {
    awk -v stop="$1" -f "$here/record_end.awk" "$2"
}

expect_pass() {
    local name=$1
    shift
    if check "$@" 2> /dev/null; then
        echo "pass $name: reaches its stop"
    else
        echo "FAIL $name: refused a record that reaches its stop"
        failures=$((failures + 1))
    fi
}

expect_failure() {
    local name=$1
    shift
    if check "$@" 2> /dev/null; then
        echo "FAIL $name: passed a bad record"
        failures=$((failures + 1))
    else
        echo "pass $name: refused"
    fi
}

# RECORDS THAT REACH THEIR STOP
record 16e-9 > "$work/full.txt"
expect_pass "stop as 16e-9" 16e-9 "$work/full.txt"
expect_pass "stop as 1.6e-8" 1.6e-8 "$work/full.txt"
record 15.99e-9 > "$work/last_step.txt"
expect_pass "within 0.1% of the stop" 16e-9 "$work/last_step.txt"

# RECORDS THAT END EARLY
record 8e-9 > "$work/half.txt"
expect_failure "half the stop, given as 16e-9" 16e-9 "$work/half.txt"
expect_failure "half the stop, given as 1.6e-8" 1.6e-8 "$work/half.txt"
expect_failure "stop twice the record" 32e-9 "$work/full.txt"
record 15.9e-9 > "$work/short.txt"
expect_failure "short by 0.6%" 16e-9 "$work/short.txt"

# GARBLED RECORDS
sed '$s/^ [^ ]*/ nan/' "$work/full.txt" > "$work/nan.txt"
expect_failure "last time nan" 16e-9 "$work/nan.txt"
sed '$s/^ \([^ ]*\)/ \1x/' "$work/full.txt" > "$work/suffix.txt"
expect_failure "last time 1.6e-8x" 16e-9 "$work/suffix.txt"
{ cat "$work/full.txt"; echo; } > "$work/blank.txt"
expect_failure "empty last line" 16e-9 "$work/blank.txt"
head -n 1 "$work/full.txt" > "$work/header.txt"
expect_failure "header alone" 16e-9 "$work/header.txt"
: > "$work/empty.txt"
expect_failure "empty record" 16e-9 "$work/empty.txt"
expect_failure "missing record" 16e-9 "$work/missing.txt"

# BAD STOP
expect_failure "no stop" "" "$work/full.txt"
expect_failure "stop not a number" 16ns "$work/full.txt"

[ "$failures" -eq 0 ] || { echo "$failures record end test(s) failed"; exit 1; }
echo "record end tests passed"
