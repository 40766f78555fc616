#!/usr/bin/env bash
set -euo pipefail

# Known figures, a garbled value, a missing figure, a repeated one and a missing log
dir=$(mktemp -d)
trap 'rm -rf "$dir"' EXIT
failures=0
expect() { if [ "$1" != "$2" ]; then echo "FAIL: $3: got '$1'"; failures=$((failures + 1)); else echo "pass: $3"; fi; }

printf 'f_low_ghz = 2.9\nslow_gain_mhz_per_v = 272.5\nslow_time_us = 3481\nslow_mid_v = 0.9040\nslow_min_v = 0.3\nslow_max_v = 1.3\n' > "$dir/good.log"
out=$(bash tools/slow_keys.sh "$dir/good.log")
expect "$(grep -c . <<< "$out")" 5 "five keys"
expect "$(sed -n 's/^slow_gain_hz_per_v = //p' <<< "$out")" 2.725e+08 "gain in Hz/V"
expect "$(sed -n 's/^slow_time_s = //p' <<< "$out")" 0.003481 "time in seconds"
expect "$(sed -n 's/^slow_mid_v = //p' <<< "$out")" 0.9040 "mid level"

sed 's/^slow_time_us = .*/slow_time_us = fast/' "$dir/good.log" > "$dir/garbled.log"
grep -v '^slow_mid_v' "$dir/good.log" > "$dir/missing.log"
{ cat "$dir/good.log"; echo 'slow_time_us = 10'; } > "$dir/twice.log"
for bad in garbled missing twice absent; do
    if bash tools/slow_keys.sh "$dir/$bad.log" > /dev/null 2>&1; then
        expect accepted refused "$bad log"
    else
        expect refused refused "$bad log"
    fi
done

[ "$failures" -eq 0 ] || exit 1
