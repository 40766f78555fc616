#!/usr/bin/env bash
set -euo pipefail

# The loop model's slow-path keys from the oscillator bench's printed figures
log=${1:?usage: tools/slow_keys.sh VCO_COMMAND_LOG}
[ -s "$log" ] || { echo "slow_keys: no log $log" >&2; exit 1; }

awk -F' = ' 'function number(value) { return value ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ }
     $1 ~ /^(slow_gain_mhz_per_v|slow_time_us|slow_mid_v|slow_min_v|slow_max_v)$/ {
         if (!number($2) || seen[$1]++) { bad = 1; exit }
         value[$1] = $2 }
     END {
         if (bad || length(value) != 5) exit 1
         printf "slow_gain_hz_per_v = %.6g\n", value["slow_gain_mhz_per_v"] * 1e6
         printf "slow_time_s = %.6g\n", value["slow_time_us"] * 1e-6
         printf "slow_mid_v = %s\nslow_min_v = %s\nslow_max_v = %s\n", value["slow_mid_v"], value["slow_min_v"], value["slow_max_v"] }' "$log" \
    || { echo "slow_keys: $log does not hold each slow-path figure once with a number" >&2; exit 1; }
