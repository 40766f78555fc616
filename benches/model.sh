#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?}
model=$root/build/bin/samdip-model
params=$run/params.txt
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_TEMP:?}" "${SIGNOFF_CORNER:?}"

fail() {
    echo "model: $*" >&2
    exit 1
}

[ -x "$model" ] || fail "$model is missing, build it with make"
number='^-?[0-9.]+([eE][-+]?[0-9]+)?$'

# CHARACTERISATION
# The oscillator, detector-pump and divider benches at this corner, each in its own folder
characterise() {
    local bench=$1
    mkdir -p "$run/$bench"
    echo "model: $bench bench at $SIGNOFF_CORNER" >&2
    SIGNOFF_DIR=$run/$bench bash "$root/benches/$bench.sh" > "$run/$bench/figures.txt" 2> "$run/$bench/stderr.txt" \
        || fail "the $bench bench failed, see $run/$bench/stderr.txt"
}
characterise vco &
vco_job=$!
characterise pump &
pump_job=$!
characterise div16
wait "$vco_job" || fail "the vco bench failed"
wait "$pump_job" || fail "the pump bench failed"

# param KEY BENCH FIGURE SCALE: a printed figure, which must be a number, into the file
param() {
    local value
    value=$(awk -v name="$3" '$1 == name && $2 == "=" { print $3; exit }' "$run/$2/figures.txt")
    [[ $value =~ $number ]] || fail "the $2 bench printed no number for $3"
    awk -v key="$1" -v value="$value" -v scale="$4" 'BEGIN { printf "%s = %.9g\n", key, value * scale }' >> "$params"
}

# PARAMETERS
{
    echo "# $SIGNOFF_CORNER, from the vco, pump and div16 benches in this folder"
    echo "corner = $SIGNOFF_CORNER"
    echo "vdd_v = $SIGNOFF_VDD"
    echo "temp_c = $SIGNOFF_TEMP"
    echo "fref_hz = 100e6"
    echo "ratio = 32"
    echo "vco_v0_v = 0.5"
    echo "vco_v1_v = 0.85"
    echo "vco_v2_v = 1.2"
} > "$params"
param r1_ohm pump r1_kohm 1e3
param c1_f pump c1_pf 1e-12
param c2_f pump c2_pf 1e-12
param cvar_f vco cvar_pf 1e-12
for trim in $(seq 0 15); do
    param "ip_trim${trim}_a" pump "ip_ua_trim$trim" 1e-6
done
param pump_gain_g pump pump_gain_g 1
param pump_mismatch pump mismatch_pct 0.01
param reset_pulse_s pump reset_ps 1e-12
param leakage_a pump leak_na 1e-9
param static_offset_s pump static_offset_ps 1e-12
param far_window_s pump far_window_ps 1e-12
param preset_low_v pump preset_low_v 1
param preset_mid_v pump preset_mid_v 1
param preset_high_v pump preset_high_v 1
param divider_delay_s div16 delay_ps 1e-12
param fb_fall_offset_s div16 fall_offset_signed_ps 1e-12

# Tuning points of every band, from the vco bench's table
awk -F, 'NR > 1 { k = ($2 + 0 == 0.5) ? 0 : ($2 + 0 == 0.85) ? 1 : ($2 + 0 == 1.2) ? 2 : -1
                  if (k < 0 || $3 !~ /^[0-9.]+([eE][-+]?[0-9]+)?$/) { bad = 1; exit }
                  printf "band%d_f%d_hz = %s\n", $1, k, $3; count++ }
         END { exit bad || count != 48 }' "$run/vco/bands.csv" >> "$params" \
    || fail "$run/vco/bands.csv does not hold 16 bands at 0.5, 0.85 and 1.2 V"

# MODEL
echo "model: loop model at $SIGNOFF_CORNER" >&2
"$model" linear --params "$params" || fail "samdip-model linear failed on $params"
"$model" lock --params "$params" || fail "samdip-model lock failed on $params"
