#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?}
source "$root/benches/run_cpu.sh"
model=$root/build/bin/samdip-model
params=$run/params.txt
: "${SIGNOFF_CORNER:?}"

fail() {
    echo "model: $*" >&2
    exit 1
}

[ -x "$model" ] || fail "$model is missing, build it with make"

# CHARACTERISATION AND JITTER SOURCES
# The jitter rows hold at tt and ss_hot, so their sources, the longest part, run there
# only, on the pump bench's band. MODEL_JITTER=skip leaves them out for runs that want
# the parameters alone (make drift-params); such a run prints no jitter figures, so its
# jitter rows are unmeasured.
sources=""
case $SIGNOFF_CORNER in
    tt|ss_hot) sources=jitter ;;
esac
case ${MODEL_JITTER:-} in
    "") ;;
    skip)
        sources=""
        echo "model: jitter step skipped, MODEL_JITTER=skip" >&2
        ;;
    *) fail "MODEL_JITTER is '$MODEL_JITTER', not skip or unset" ;;
esac
bash "$root/benches/model/characterise.sh" $sources || fail "the characterisation at $SIGNOFF_CORNER failed"
[ -s "$params" ] || fail "the characterisation wrote no $params"

# MODEL
# The operating band's curve is the pump bench's finer table of it
band=$(cat "$run/tuning_band.txt" 2> /dev/null) || fail "the characterisation named no operating band"
[[ $band =~ ^[0-9]+$ ]] || fail "the operating band '$band' is not a code"
tuning=(--tuning "$run/tuning.csv" --band "$band")

echo "model: loop model at $SIGNOFF_CORNER" >&2
"$model" linear --params "$params" "${tuning[@]}" || fail "samdip-model linear failed on $params"
"$model" lock --params "$params" "${tuning[@]}" || fail "samdip-model lock failed on $params"

# DUTY SWEEP
# The lock cases again at every reference duty from 40 to 60%, about 9 s of CPU
"$model" lock-duty --params "$params" "${tuning[@]}" --out "$run/lock_duty.csv" \
    || fail "samdip-model lock-duty failed on $params"

# DRIFT
# Band and trim from a calibration at one end, the loop settled at the other: this corner
# against the committed cold and hot files of its process (make drift-params), and those
# two against each other. A blend needs the same kind of band table at both ends, and the
# pump bench's finer table exists at this corner alone, so this corner's parameters take
# the three-point band table and the slow-path keys of its committed file from make
# model-params, which must be at this run's temperature and supply.
process=${SIGNOFF_CORNER%%_*}
cases=$root/tests/cases/model
corner_file=$cases/$SIGNOFF_CORNER.params
cold=$cases/drift/${process}_cold.params
hot=$cases/drift/${process}_hot.params
[ -s "$corner_file" ] || fail "no $corner_file for the drift step"
# A run moved off the corner's temperature or supply (--at) has no band table of its own,
# so it prints no drift figures and its drift rows stay unmeasured.
drift=1
awk -v temp="$SIGNOFF_TEMP" -v vdd="$SIGNOFF_VDD" '
    $1 == "temp_c" { t = ($3 + 0 == temp + 0) } $1 == "vdd_v" { v = ($3 + 0 == vdd + 0) }
    END { exit !(t && v) }' "$corner_file" || drift=""
if [ -z "$drift" ]; then
    echo "model: no drift figures, since $corner_file is not at this run's $SIGNOFF_TEMP C and $SIGNOFF_VDD V" >&2
else
    for file in "$cold" "$hot"; do
        [ -s "$file" ] || fail "no $file for the drift step"
    done
    mkdir -p "$run/drift"
    {
        cat "$params"
        grep -E '^(vco_v[0-2]_v|band[0-9]+_f[0-2]_hz|slow_(gain_hz_per_v|time_s|mid_v|min_v|max_v)) = ' "$corner_file"
    } > "$run/drift/corner.params"
    [ "$(grep -cE '^(vco_v|band[0-9]+_f|slow_)' "$run/drift/corner.params")" -eq 56 ] \
        || fail "$corner_file lacks its band table or slow-path keys"
    echo "model: drift at $SIGNOFF_CORNER against ${cold#"$root"/} and ${hot#"$root"/}" >&2
    "$model" drift --params "$run/drift/corner.params" --params-end "$cold" > "$run/drift/corner_cold.txt" \
        || fail "samdip-model drift failed on this corner and $cold"
    "$model" drift --params "$run/drift/corner.params" --params-end "$hot" > "$run/drift/corner_hot.txt" \
        || fail "samdip-model drift failed on this corner and $hot"
    "$model" drift --params "$cold" --params-end "$hot" > "$run/drift/cold_hot.txt" \
        || fail "samdip-model drift failed on $cold and $hot"
    awk -v pairs=3 -f "$root/benches/model/drift_worst.awk" \
        "$run/drift/corner_cold.txt" "$run/drift/corner_hot.txt" "$run/drift/cold_hot.txt" \
        || fail "no drift figures, see $run/drift"
fi

# JITTER
if [ -n "$sources" ]; then
    echo "model: jitter at $SIGNOFF_CORNER" >&2
    bash "$root/benches/model/jitter.sh" loop "$params" "$run/tuning.csv" "$band" || fail "the jitter step failed, see $run/jitter"
fi

# CPU
run_cpu "$run/times.txt"
