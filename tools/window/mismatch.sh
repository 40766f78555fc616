#!/bin/bash
set -euo pipefail

# Mismatch samples of the window comparators at one sign-off corner (tt unless CORNER or
# WINDOW_CORNER names another), seeds 1 to COUNT
usage="usage: mismatch.sh OUT_DIR COUNT [CORNER]"
out_dir=${1:?$usage}
count=${2:?$usage}
corner=${3:-${WINDOW_CORNER:-tt}}
[[ $count =~ ^[1-9][0-9]*$ ]] || { echo "mismatch: COUNT must be a whole number, not '$count'" >&2; exit 1; }
root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$out_dir"
out_dir=$(realpath "$out_dir")

bash "$root/tools/window/corners.sh" "$out_dir/nominal" > /dev/null
header="$out_dir/nominal/$corner.spice"
[ -f "$header" ] || { echo "mismatch: no corner '$corner', corners.sh writes tt, ss_hot and ff_cold" >&2; exit 1; }
vdd=$(awk -F= '/^\.param vdd=/ { print $2 }' "$header")
[[ $vdd =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "mismatch: no supply in $header" >&2; exit 1; }

for seed in $(seq 1 "$count"); do
    sed 's/MC_MM_SWITCH=0/MC_MM_SWITCH=1/' "$header" > "$out_dir/$corner-$seed.spice"
    echo ".options seed=$seed" >> "$out_dir/$corner-$seed.spice"
    bash "$root/benches/model/window.sh" "$out_dir/$corner-$seed.spice" "$root/analog/samdip_lf.spice" "$vdd" \
        "$out_dir/$corner-$seed" > "$out_dir/$corner-$seed.txt"
done

# SPREAD
for seed in $(seq 1 "$count"); do cat "$out_dir/$corner-$seed.txt"; done | awk -v count="$count" -v corner="$corner" '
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
            printf "%s at %s: mean %.4f, sigma %.4f, from %.4f to %.4f V over %d samples\n", name, corner, mean, spread, low, high, count
        }
    }' || { echo "mismatch: a sample printed no trip point" >&2; exit 1; }
