#!/usr/bin/env bash
set -uo pipefail

cd "$(dirname "$0")"
failures=0

expect() {
    local want=$1 what=$2 got=0
    shift 2
    "$@" || got=1
    if [ "$got" -ne "$want" ]; then
        echo "FAIL $what"
        failures=$((failures + 1))
    fi
}
interpolate() { printf "level,vctrl_v,freq_hz\n$1" | awk -F, -v v="$2" -f interpolate.awk; }
answer() { [ "$(interpolate "$1" "$2")" = "$3" ]; }
coverage() { printf "$2" | sort -g | awk -v n="$1" -f coverage.awk; }

# FREQUENCY FROM THE TUNING TABLE
table='low,0.70,3.10e9\nmid,0.80,3.15e9\nhigh,0.90,3.25e9\n'
expect 0 "between the middle and high points" answer "$table" 0.85 3.200000e+09
expect 0 "between the low and middle points" answer "$table" 0.75 3.125000e+09
expect 0 "below the table, from the low pair" answer "$table" 0.60 3.050000e+09
expect 0 "above the table, from the high pair" answer "$table" 1.00 3.350000e+09
expect 1 "frequency falling with vctrl" interpolate 'low,0.70,3.25e9\nmid,0.80,3.15e9\nhigh,0.90,3.10e9\n' 0.85
expect 1 "vctrl out of order" interpolate 'mid,0.80,3.15e9\nlow,0.70,3.10e9\nhigh,0.90,3.25e9\n' 0.85
expect 1 "garbled frequency" interpolate 'low,0.70,3.10e9\nmid,0.80,nan\nhigh,0.90,3.25e9\n' 0.85
expect 1 "one point" interpolate 'low,0.70,3.10e9\n' 0.85
expect 1 "empty" interpolate '' 0.85

# KICK COVERAGE
even=$(awk 'BEGIN { for (k = 0; k < 32; k++) printf "%.5f\\n", (4.7 + k * 6.2831853 / 32) % 6.2831853 }')
half=$(awk 'BEGIN { for (k = 0; k < 32; k++) printf "%.5f\\n", (4.7 + k * 3.14159 / 32) % 6.2831853 }')
expect 0 "32 kicks over the cycle" coverage 32 "$even"
expect 1 "32 kicks over half the cycle" coverage 32 "$half"
expect 1 "a kick missing" coverage 32 "$(printf "$even" | sed 1d)\n"
expect 1 "garbled phase" coverage 32 "$(printf "$even" | sed 1s/.*/x/)\n"
expect 1 "phase beyond the cycle" coverage 32 "$(printf "$even" | sed 1s/.*/7.0/)\n"

[ "$failures" -eq 0 ] && echo "jitter bench checks: all passed"
exit "$((failures > 0))"
