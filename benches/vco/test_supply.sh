#!/bin/bash
set -uo pipefail

operating=benches/vco/operating_point.awk
pushing=benches/vco/supply_pushing.awk
cases=tests/cases/vco
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

check() {
    if [ "$2" = "$3" ]; then
        echo "pass: $1"
    else
        echo "FAIL: $1: got '$2', expected '$3'"
        failures=$((failures + 1))
    fi
}

# OPERATING BAND, KNOWN ANSWER
# Bands 30 MHz apart, 3.35 GHz less 30 MHz a band at 0.85 V, 150 MHz/V below it and 100 MHz/V
# above. At 1.8 V the mid preset is 0.846 V, where band 4 is the nearest at or above 3.2 GHz
# (band 5 is nearer but below) and reaches it at 0.65 V. At 1.89 V the preset is 0.888 V on
# the upper segment, and band 5 reaches 3.2 GHz at 0.85 V.
table=$cases/operating_known.csv
check "band at 1.8 V" "$(awk -v vdd=1.8 -f "$operating" "$table" 2>&1)" "supply_band = 4
supply_vctrl_v = 0.6500"
check "band at 1.89 V" "$(awk -v vdd=1.89 -f "$operating" "$table" 2>&1)" "supply_band = 5
supply_vctrl_v = 0.8500"

# ORDER
{ head -1 "$table"; tail -n +2 "$table" | tac; } > "$work/reversed.csv"
check "rows reversed" "$(awk -v vdd=1.8 -f "$operating" "$work/reversed.csv" 2>&1)" "supply_band = 4
supply_vctrl_v = 0.6500"

# NO BAND REACHES 3.2 GHZ
# every band 200 MHz lower: band 0 is the nearest, and reaches 3.2 GHz beyond 1.2 V at 1.35 V
awk -F, 'NR == 1 { print; next } { printf "%s,%s,%.9e\n", $1, $2, $3 - 2e8 }' "$table" > "$work/slow.csv"
check "nearest when none reaches" "$(awk -v vdd=1.8 -f "$operating" "$work/slow.csv" 2>&1)" "supply_band = 0
supply_vctrl_v = 1.3500"

# BAD TABLES
awk -F, 'NR == 1 { print; next } { printf "%s,%s,%.9e\n", $1, $2, 6.7e9 - $3 }' "$table" > "$work/falling.csv"
awk -v vdd=1.8 -f "$operating" "$work/falling.csv" > /dev/null 2>&1
check "falling tuning fails" "$?" 1
grep -v '^7,0.85,' "$table" > "$work/missing.csv"
awk -v vdd=1.8 -f "$operating" "$work/missing.csv" > /dev/null 2>&1
check "missing point fails" "$?" 1
sed 's/^3,1.2,.*/3,1.2,fast/' "$table" > "$work/garbled.csv"
awk -v vdd=1.8 -f "$operating" "$work/garbled.csv" > /dev/null 2>&1
check "garbled point fails" "$?" 1
awk -f "$operating" "$table" > /dev/null 2>&1
check "no supply fails" "$?" 1
awk -v vdd=1.8 -f "$operating" /dev/null > /dev/null 2>&1
check "empty table fails" "$?" 1

# SUPPLY PUSHING, KNOWN ANSWER
# 8 MHz lower over 36 mV is -222.2 MHz/V, the tank's common mode 18 mV higher is 0.5 V/V,
# and the tail and swing are the lower supply's
known=$cases/supply_known.txt
out=$(awk -f "$pushing" "$known" 2>&1)
check "supply pushing" "$out" "supply_pushing_mhz_per_v = -222.2
supply_tank_cm_per_v = 0.500
supply_tail_vds_v = 0.2510
supply_swing_v = 0.9500"
check "runs reversed" "$(tac "$known" | awk -f "$pushing" 2>&1)" "$out"

# SIGN
awk '{ $3 = (NR == 1) ? "3.196000000E+09" : "3.204000000E+09"; print }' "$known" > "$work/rising.txt"
check "frequency rising with the supply" "$(awk -f "$pushing" "$work/rising.txt" 2>&1 | head -1)" \
    "supply_pushing_mhz_per_v = 222.2"

# BAD RUNS
head -1 "$known" > "$work/one.txt"
awk -f "$pushing" "$work/one.txt" > /dev/null 2>&1
check "one run fails" "$?" 1
cat "$known" "$known" | head -3 > "$work/three.txt"
awk -f "$pushing" "$work/three.txt" > /dev/null 2>&1
check "three runs fail" "$?" 1
sed '2s/3.196000000E+09/none/' "$known" > "$work/garbled.txt"
awk -f "$pushing" "$work/garbled.txt" > /dev/null 2>&1
check "garbled frequency fails" "$?" 1
sed '2s/^SUPPLY 1.818/SUPPLY 1.782/' "$known" > "$work/same.txt"
awk -f "$pushing" "$work/same.txt" > /dev/null 2>&1
check "equal supplies fail" "$?" 1
awk -f "$pushing" /dev/null > /dev/null 2>&1
check "empty input fails" "$?" 1

[ "$failures" -eq 0 ]
