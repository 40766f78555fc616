#!/bin/bash
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

# KNOWN ANSWER
# Band b at point k runs at 3 GHz + b MHz + k kHz, in the oscillator bench's order
points=(0.5 0.85 1.2)
{
    echo "band,vctrl,freq_hz"
    for b in $(seq 0 15); do
        for k in 0 1 2; do
            echo "$b,${points[k]},$((3000000000 + b * 1000000 + k * 1000))"
        done
    done
} > "$work/bands.csv"
got=$(bash "$here/band_table.sh" "$work/bands.csv")
if [ "$(echo "$got" | wc -l)" -eq 51 ] && echo "$got" | grep -qx "vco_v1_v = 0.85" \
    && echo "$got" | grep -qx "band13_f2_hz = 3013002000" && echo "$got" | grep -qx "band0_f0_hz = 3000000000"; then
    echo "pass known table"
else
    echo "FAIL known table"
    failures=$((failures + 1))
fi

# BAD TABLES
expect_failure() {
    local name=$1
    if bash "$here/band_table.sh" "$work/$name.csv" > /dev/null 2>&1; then
        echo "FAIL $name: read a bad table"
        failures=$((failures + 1))
    else
        echo "pass $name: refused"
    fi
}
sed '$d' "$work/bands.csv" > "$work/short.csv"
expect_failure short
sed '10s/,[^,]*$/,fast/' "$work/bands.csv" > "$work/garbled.csv"
expect_failure garbled
sed '8s/,0.5,/,0.6,/' "$work/bands.csv" > "$work/voltage.csv"
expect_failure voltage
{ sed '$d' "$work/bands.csv"; sed -n 2p "$work/bands.csv"; } > "$work/repeated.csv"
expect_failure repeated
: > "$work/empty.csv"
expect_failure empty
expect_failure missing

[ "$failures" -eq 0 ] || { echo "$failures band table test(s) failed"; exit 1; }
