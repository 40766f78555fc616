#!/usr/bin/env bash
set -euo pipefail

# Known worst figures in both orders, then a garbled, a missing, a repeated figure and a
# missing file, each of which must fail
here=$(cd "$(dirname "$0")" && pwd)
dir=$(mktemp -d)
trap 'rm -rf "$dir"' EXIT
failures=0
expect() { if [ "$1" != "$2" ]; then echo "FAIL: $3: got '$1'"; failures=$((failures + 1)); else echo "pass: $3"; fi; }

# pair NAME LOW HIGH PEAKING RAILS
pair() {
    printf 'a_band = 6\na_to_b_bw_mhz = %s\ndrift_bw_mhz_min = %s\ndrift_bw_mhz_max = %s\ndrift_peaking_db = %s\ndrift_rails = %s\n' \
        "$2" "$2" "$3" "$4" "$5" > "$dir/$1.txt"
}
pair first 2.10 2.60 0.95 0
pair second 1.80 2.40 1.20 1
pair third 2.00 2.90 0.80 2

worst() { awk -v pairs="$1" -f "$here/drift_worst.awk" "${@:2}"; }
for order in "first second third" "third second first"; do
    # shellcheck disable=SC2086
    out=$(worst 3 $(printf "$dir/%s.txt " $order))
    expect "$(sed -n 's/^drift_bw_mhz_min = //p' <<< "$out")" 1.8000 "lowest bandwidth, $order"
    expect "$(sed -n 's/^drift_bw_mhz_max = //p' <<< "$out")" 2.9000 "highest bandwidth, $order"
    expect "$(sed -n 's/^drift_peaking_db = //p' <<< "$out")" 1.2000 "highest peaking, $order"
    expect "$(sed -n 's/^drift_rails = //p' <<< "$out")" 3 "rails added up, $order"
done

sed 's/^drift_peaking_db = .*/drift_peaking_db = high/' "$dir/second.txt" > "$dir/garbled.txt"
grep -v '^drift_rails' "$dir/second.txt" > "$dir/missing.txt"
{ cat "$dir/second.txt"; echo 'drift_bw_mhz_min = 0.5'; } > "$dir/twice.txt"
for bad in garbled missing twice; do
    if worst 3 "$dir/first.txt" "$dir/$bad.txt" "$dir/third.txt" > /dev/null 2>&1; then
        expect accepted refused "$bad output"
    else
        expect refused refused "$bad output"
    fi
done
if worst 3 "$dir/first.txt" "$dir/third.txt" > /dev/null 2>&1; then
    expect accepted refused "two outputs of three"
else
    expect refused refused "two outputs of three"
fi

[ "$failures" -eq 0 ] || exit 1
