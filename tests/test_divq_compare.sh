#!/usr/bin/env bash
set -uo pipefail

cd "$(dirname "$0")/.."
cases=tests/cases/divq_compare
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0

expect() {
    local want=$1 what=$2 got=0
    shift 2
    "$@" > /dev/null 2>&1 || got=1
    if [ "$got" -ne "$want" ]; then
        echo "FAIL $what"
        failures=$((failures + 1))
    fi
}

# TABLE WRITER
table() {
    /usr/bin/python3 benches/divq/compare_table.py --host testhost --out "$scratch/table.md" "$@"
}
same_as_known() {
    table "$@" && diff -q "$scratch/table.md" "$cases/known.md"
}
with_extracted() {
    table --run schematic tt "$cases/schematic_tt.txt" --run extracted tt "$cases/$1" \
        --run schematic ss_hot "$cases/schematic_tt.txt"
}
marked_missing() {
    with_extracted missing_fmax.txt
    grep -q '^| fmax_ghz | 5.425 | missing |' "$scratch/table.md"
}

expect 0 "known answer" same_as_known --run schematic tt "$cases/schematic_tt.txt" \
    --run extracted tt "$cases/extracted_tt.txt" --run schematic ss_hot "$cases/schematic_tt.txt"
expect 0 "known answer, extracted first" same_as_known --run extracted tt "$cases/extracted_tt.txt" \
    --run schematic tt "$cases/schematic_tt.txt" --run schematic ss_hot "$cases/schematic_tt.txt"
expect 1 "views swapped" same_as_known --run extracted tt "$cases/schematic_tt.txt" \
    --run schematic tt "$cases/extracted_tt.txt" --run schematic ss_hot "$cases/schematic_tt.txt"
expect 1 "missing figure" with_extracted missing_fmax.txt
expect 0 "missing figure still tabled" marked_missing
expect 1 "garbled number" with_extracted garbled_divq.txt
expect 1 "line without its equals sign" with_extracted garbled_equals.txt
expect 1 "nan" with_extracted nan_quad.txt
expect 1 "figure printed twice" with_extracted twice_fmax.txt
expect 1 "missing log" with_extracted no_such.txt
expect 1 "unknown view" table --run layout tt "$cases/extracted_tt.txt"

# FMAX SEARCH
source benches/divq/fmax.sh
edge=0
calls=$scratch/calls
divides_below() {
    echo "$1" >> "$calls"
    [ "$1" -le "$edge" ] && echo 1 || echo 0
}
crashes_at_4400() {
    [ "$1" -ne 4400 ] || return 1
    divides_below "$1"
}
prints_nan() { echo nan; }
search() {
    local want=$1 found
    edge=$2
    rm -f "$calls"
    found=$(fmax_search "$3") && [ "$found" = "$want" ]
}
search_count() {
    search "$@" && [ "$(wc -l < "$calls")" -eq "$4" ]
}

expect 0 "edge at 4730 MHz, 9 runs" search_count 4725 4730 divides_below 9
expect 0 "edge at 2800 MHz" search 2800 2810 divides_below
expect 0 "edge below the start at 2450 MHz" search 2450 2450 divides_below
expect 0 "divides nowhere, 3 runs" search_count 0 500 divides_below 3
expect 1 "divides to the top of the scan" search 0 30000 divides_below
expect 1 "probe crash" search 0 4730 crashes_at_4400
expect 1 "probe prints no verdict" search 0 4730 prints_nan

[ "$failures" -eq 0 ] && echo "divq compare checks: all passed"
exit "$((failures > 0))"
