#!/usr/bin/env bash
set -euo pipefail
source benches/bracket.sh
dir=$(mktemp -d)
trap 'rm -rf "$dir"' EXIT
failed=0

check() {
    if [ "$2" = "$3" ]; then
        echo "pass $1"
    else
        echo "FAIL $1: got '$2', want '$3'"
        failed=1
    fi
}

# CURVES
# f(code) = f0 / sqrt(1 + slope * code + bend * code^2), falling with the code. A bend
# makes 1/f^2 curved, so the prediction from bands 3 and 12 misses.
curve() {
    awk -v code="$1" -v f0="$f0" -v slope="$slope" -v bend="$bend" \
        'BEGIN { printf "%.6e\n", f0 / sqrt(1 + slope * code + bend * code * code) }'
}

fake_measure() {
    local b
    for b in "$@"; do
        echo "$b,$(curve "$b")" >> "$table"
    done
}

# The band a search of all 16 gives, as BAND picks it
full_search() {
    local b
    for b in $(seq 0 15); do
        echo "$b,$(curve "$b")"
    done | awk -F, -v f="$1" '{ d = $2 - f; a = d < 0 ? -d : d
            if (best == "" || a < best) { best = a; b = $1 }
            if (d >= 0 && (above == "" || d < above)) { above = d; ba = $1 } }
        END { print (above == "" ? b : ba) }'
}

# Same band as the full search
table=$dir/bands.csv
for shape in "4.0e9 0.05 0" "4.0e9 0.05 0.004" "4.0e9 0.12 -0.004" "3.5e9 0.02 0" "3.1e9 0.05 0" "6.0e9 0.05 0"; do
    set -- $shape
    f0=$1 slope=$2 bend=$3
    for target in 3.2e9 3.0e9 2.6e9; do
        : > "$table"
        bracket_band "$table" "$target" fake_measure
        check "curve $shape at $target" "$band" "$(full_search "$target")"
    done
done

# Known answers: f0 4 GHz and slope 0.05 give 3.2 GHz at code 11.25, so band 11
f0=4.0e9 slope=0.05 bend=0
echo "band,freq_hz" > "$table"
bracket_band "$table" 3.2e9 fake_measure
check "straight 1/f^2, band" "$band" 11
check "straight 1/f^2, runs (3, 12, 11)" "$(bracket_runs "$table")" 3
f0=3.1e9
: > "$table"
bracket_band "$table" 3.2e9 fake_measure
check "none reaches 3.2 GHz, band 0" "$band" 0
f0=6.0e9
: > "$table"
bracket_band "$table" 3.2e9 fake_measure
check "all above 3.2 GHz, band 15" "$band" 15

# The measure sees the caller's variables, whatever their names
sentinel_measure() {
    [ "$measure" = caller ] && [ "$target" = caller ] && [ "$lower" = caller ] && [ "$code" = caller ] || return 1
    fake_measure "$@"
}
f0=4.0e9 slope=0.05 bend=0
measure=caller target=caller lower=caller code=caller
: > "$table"
if bracket_band "$table" 3.2e9 sentinel_measure 2> /dev/null; then
    check "caller's variables seen" "$band" 11
else
    check "caller's variables seen" failed passed
fi

# A curve that rises, a garbled or missing frequency, and a measure that fails
expect_fail() {
    local name=$1 measure=$2
    : > "$table"
    if (bracket_band "$table" 3.2e9 "$measure") > /dev/null 2>&1; then
        check "$name fails" passed failed
    else
        check "$name fails" failed failed
    fi
}
rising_measure() {
    local b
    for b in "$@"; do
        echo "$b,$(awk -v code="$b" 'BEGIN { printf "%.6e", code == 3 ? 3.0e9 : 3.5e9 - 0.01e9 * code }')" >> "$table"
    done
}
garbled_measure() {
    local b
    for b in "$@"; do
        echo "$b," >> "$table"
    done
}
missing_measure() {
    :
}
failing_measure() {
    return 1
}
twice_measure() {
    fake_measure "$@"
    fake_measure "$@"
}
f0=4.0e9 slope=0.05 bend=0
expect_fail "rising curve" rising_measure
expect_fail "garbled frequency" garbled_measure
expect_fail "missing frequency" missing_measure
expect_fail "failed measure" failing_measure
expect_fail "band measured twice" twice_measure

[ "$failed" -eq 0 ] && echo "bracket checks: all passed"
exit "$failed"
