#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_CORNER:?}"
usage="usage: benches/model/jitter.sh sources BAND TUNING | loop PARAMS [TUNING BAND]"
step=${1:?$usage}
model=$root/build/bin/samdip-model
bench=$run/jitter
number='^-?[0-9.]+([eE][-+]?[0-9]+)?$'
sources="core tail slow pump feedback_buffer divider output_buffer r1"

fail() {
    echo "jitter: $*" >&2
    exit 1
}

# SOURCES
# They run on the pump bench's band as soon as that bench ends, beside the rest of the characterisation.
if [ "$step" = sources ]; then
    [ $# -eq 3 ] || fail "$usage"
    mkdir -p "$bench"
    echo "jitter: sources bench at $SIGNOFF_CORNER on band $2" >&2
    SIGNOFF_DIR=$bench bash "$root/benches/jitter.sh" "$2" "$3" > "$bench/figures.txt" 2> "$bench/stderr.txt" \
        || fail "the jitter sources bench failed, see $bench/stderr.txt"
    exit 0
fi

# LOOP
[ "$step" = loop ] || fail "$usage"
params=${2:?$usage}
tuning=()
[ $# -lt 3 ] || tuning=(--tuning "${3:?}" --band "${4:?$usage}")
[ -x "$model" ] || fail "$model is missing, build it with make"
[ -s "$params" ] || fail "no parameter file $params"
[ -s "$bench/jitter_sources.csv" ] || fail "no sources in $bench, run the sources step first"
# The slow path's gain comes from the sources bench, since the parameter file has no slow path.
slow_gain=$(awk '$1 == "slow_gain_mhz_per_v" && $2 == "=" { print $3; exit }' "$bench/figures.txt")
[[ $slow_gain =~ $number ]] || fail "no slow_gain_mhz_per_v in $bench/figures.txt"
"$model" jitter --params "$params" "${tuning[@]}" --sources "$bench/jitter_sources.csv" --out "$run/phase_noise.csv" \
    --slow-gain "${slow_gain}e6" \
    > "$bench/model.txt" 2> "$bench/model.err" || fail "samdip-model jitter failed, see $bench/model.err"

# FIGURES
# Every figure is read before any is printed, so a failure prints none.
figure() {
    local value
    value=$(awk -v name="$1" '$1 == name && $2 == "=" { print $3; exit }' "$2")
    [[ $value =~ $number ]] || fail "no $1 in $2"
    echo "${3:-$1} = $value" >> "$bench/printed.txt"
}
rm -f "$bench/printed.txt"
figure jitter_ps "$bench/model.txt"
for source in $sources; do
    figure "jitter_${source}_ps" "$bench/model.txt"
done
figure pn_1mhz_dbc "$bench/model.txt"
figure cpu_seconds "$bench/figures.txt" jitter_cpu_s
extra=$(grep -oE '^jitter_[a-z0-9_]+_ps' "$bench/model.txt" | grep -cvE "^jitter_($(echo "$sources" | tr ' ' '|'))_ps$" || true)
[ "$extra" -eq 0 ] || fail "samdip-model jitter gave a source the bench does not make, see $bench/model.txt"
grep -q "^note:" "$bench/model.txt" || fail "samdip-model jitter printed no note on the estimate"
cat "$bench/printed.txt"
grep "^note:" "$bench/model.txt"
