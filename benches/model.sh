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

# JITTER
if [ -n "$sources" ]; then
    echo "model: jitter at $SIGNOFF_CORNER" >&2
    bash "$root/benches/model/jitter.sh" loop "$params" "$run/tuning.csv" "$band" || fail "the jitter step failed, see $run/jitter"
fi

# CPU
run_cpu "$run/times.txt"
