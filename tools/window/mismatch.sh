#!/bin/bash
set -euo pipefail

# Mismatch samples of the window comparators at tt, seeds 1 to COUNT
out_dir=${1:?usage: mismatch.sh OUT_DIR COUNT}
count=${2:?usage: mismatch.sh OUT_DIR COUNT}
[[ $count =~ ^[1-9][0-9]*$ ]] || { echo "mismatch: COUNT must be a whole number, not '$count'" >&2; exit 1; }
root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$out_dir"
out_dir=$(realpath "$out_dir")

bash "$root/tools/window/corners.sh" "$out_dir/nominal" > /dev/null
for seed in $(seq 1 "$count"); do
    sed 's/MC_MM_SWITCH=0/MC_MM_SWITCH=1/' "$out_dir/nominal/tt.spice" > "$out_dir/tt-$seed.spice"
    echo ".options seed=$seed" >> "$out_dir/tt-$seed.spice"
    bash "$root/benches/model/window.sh" "$out_dir/tt-$seed.spice" "$root/analog/samdip_lf.spice" 1.8 "$out_dir/$seed" \
        > "$out_dir/$seed.txt"
done

# SPREAD
for seed in $(seq 1 "$count"); do cat "$out_dir/$seed.txt"; done | awk -v count="$count" '
    $2 == "=" { value[$1, ++n[$1]] = $3 }
    END {
        split("window_low_v window_low_clear_v window_high_v window_high_clear_v", names, " ")
        for (k = 1; k <= 4; k++) {
            name = names[k]
            if (n[name] != count) exit 1
            low = high = value[name, 1]; sum = squares = 0
            for (i = 1; i <= count; i++) {
                x = value[name, i]; sum += x; squares += x * x
                if (x < low) low = x
                if (x > high) high = x
            }
            mean = sum / count
            spread = count > 1 ? sqrt((squares - count * mean * mean) / (count - 1)) : 0
            printf "%s: mean %.4f, sigma %.4f, from %.4f to %.4f V over %d samples\n", name, mean, spread, low, high, count
        }
    }' || { echo "mismatch: a sample printed no trip point" >&2; exit 1; }
