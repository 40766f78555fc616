#!/usr/bin/env bash
set -euo pipefail

# The loop model's band table, every band at the three tuning points, from the
# oscillator bench's bands.csv
table=${1:?usage: tools/band_table.sh BANDS_CSV}
[ -s "$table" ] || { echo "band_table: no table $table" >&2; exit 1; }

printf 'vco_v0_v = 0.5\nvco_v1_v = 0.85\nvco_v2_v = 1.2\n'
awk -F, 'NR > 1 { k = ($2 + 0 == 0.5) ? 0 : ($2 + 0 == 0.85) ? 1 : ($2 + 0 == 1.2) ? 2 : -1
              if (k < 0 || $1 !~ /^[0-9]+$/ || $1 > 15 || $3 !~ /^[0-9.]+([eE][-+]?[0-9]+)?$/ || seen[$1, k]++) { bad = 1; exit }
              printf "band%d_f%d_hz = %s\n", $1, k, $3; count++ }
     END { exit bad || count != 48 }' "$table" \
    || { echo "band_table: $table does not hold 16 bands at 0.5, 0.85 and 1.2 V" >&2; exit 1; }
