#!/bin/bash
set -uo pipefail

script=benches/vco/slow_figures.awk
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

figure() { sed -n "s/^$1 = //p" <<< "$2"; }

# KNOWN ANSWER
# 30 MHz over 0.1 V, the lesser of 100 and 80 mV, 10% and 5% spans, 0.08 V over 20 V/s,
# offsets up to 11 mV and 3 mV apart at 1.3 V, the larger of 60 and 70 V/s
out=$(awk -f "$script" "$cases/slow_drift_known.txt" "$cases/slow_integrator_known.txt" 2>&1)
check "slow gain" "$(figure slow_gain_mhz_per_v "$out")" "300.0"
check "drift margin" "$(figure drift_margin_mv "$out")" "80.0"
check "kept bands" "$(figure drift_band_cold "$out") $(figure drift_band_hot "$out")" "7 6"
check "spans" "$(figure slow_span_cold_pct "$out") $(figure slow_span_hot_pct "$out")" "10.00 5.00"
check "time constant" "$(figure slow_time_us "$out")" "4000"
check "offset" "$(figure slow_offset_mv "$out") $(figure slow_offset_temp_shift_mv "$out")" "11.00 3.00"
check "slew" "$(figure slow_slew_v_per_s "$out")" "70.0"
check "noise" "$(figure slow_noise_10k_nv "$out") $(figure slow_noise_1m_nv "$out")" "20.00 0.2000"

# ORDER
# the same lines reversed give the same figures
tac "$cases/slow_drift_known.txt" > "$work/drift_reversed.log"
tac "$cases/slow_integrator_known.txt" > "$work/integrator_reversed.log"
reversed=$(awk -f "$script" "$work/drift_reversed.log" "$work/integrator_reversed.log" 2>&1)
check "reversed order" "$reversed" "$out"

# SIGNS
# vslow that lowers the frequency, or an integrator of the wrong sign, fails
sed 's/^SLOWGAIN 0.05 3.23000E+09/SLOWGAIN 0.05 3.17000E+09/' "$cases/slow_drift_known.txt" > "$work/gain_sign.log"
awk -f "$script" "$work/gain_sign.log" "$cases/slow_integrator_known.txt" > /dev/null 2>&1
check "falling gain fails" "$?" 1
sed 's/^RATE 0.04 10/RATE 0.04 -30/' "$cases/slow_integrator_known.txt" > "$work/rate_sign.log"
awk -f "$script" "$cases/slow_drift_known.txt" "$work/rate_sign.log" > /dev/null 2>&1
check "inverted integrator fails" "$?" 1

# BAD INPUTS
grep -v '^HOLD 1 ' "$cases/slow_drift_known.txt" > "$work/no_hold.log"
awk -f "$script" "$work/no_hold.log" "$cases/slow_integrator_known.txt" > /dev/null 2>&1
check "missing hold fails" "$?" 1
sed 's/^HOLD 0 105 1.89 7 1.2 100/HOLD 0 105 1.89 7 1.2 margin/' "$cases/slow_drift_known.txt" > "$work/garbled.log"
awk -f "$script" "$work/garbled.log" "$cases/slow_integrator_known.txt" > /dev/null 2>&1
check "garbled hold fails" "$?" 1
awk -f "$script" "$cases/slow_drift_known.txt" /dev/null > /dev/null 2>&1
check "missing integrator log fails" "$?" 1
awk -f "$script" /dev/null /dev/null > /dev/null 2>&1
check "empty input fails" "$?" 1

[ "$failures" -eq 0 ]
