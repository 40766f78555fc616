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
bracket() { printf "$1" | sort -n -k1,1 | awk -f bracket.awk; }
coverage() { printf "$2" | sort -g | awk -v n="$1" -f coverage.awk; }

# BISECTION BANDS
expect 0 "bracket about 3.2 GHz" bracket '7 3.1e9\n3 3.25e9\n5 3.21e9\n6 3.18e9\n'
expect 0 "bracket in the other order" bracket '6 3.18e9\n5 3.21e9\n3 3.25e9\n7 3.1e9\n'
expect 0 "every band above, band 15 nearest" bracket '7 3.3e9\n11 3.25e9\n13 3.21e9\n14 3.205e9\n15 3.201e9\n'
expect 0 "every band below, band 0 nearest" bracket '7 3.1e9\n3 3.15e9\n1 3.19e9\n0 3.199e9\n'
expect 1 "no neighbour below 3.2 GHz" bracket '7 3.1e9\n3 3.25e9\n5 3.21e9\n'
expect 1 "frequency rising with the code" bracket '7 3.1e9\n3 3.25e9\n5 3.21e9\n6 3.22e9\n'
expect 1 "garbled frequency" bracket '7 3.1e9\n3 3.25e9\n5 3.21e9\n6 nan\n'
expect 1 "empty" bracket ''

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
