#!/bin/bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
pdk=${PDK_ROOT:-/opt/pdk}/sky130A

run=""
if [ "${1:-}" = "--run" ]; then
    run=$2
    shift 2
fi
# named blocks behavioural, the rest transistors
[ $# -gt 0 ] || set -- all
run=${run:-/tmp/samdip_loop_$(echo "$@" | tr ' ' '_')}
mkdir -p "$run"

# TT MODELS
combined="$pdk/libs.tech/combined"
{
    echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    for part in continuous/parameters_fet_tt continuous/parameters_res_nom continuous/parameters_cap_nom \
        continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
        continuous/models_resistors continuous/models_capacitors corners/tt corners/tt/specialized_cells \
        rescap/res_typical__cap_typical rescap/res_typical__cap_typical__lin; do
        echo ".include $combined/$part.spice"
    done
    echo ".temp 27"
    echo ".param vdd=1.8"
} > "$run/header.spice"

# NETLISTS
# copies, so an edit to a block during the run cannot split the pre-run from the loop run
for cell in bias vco divq c2c div16 pfd cp lf slow; do
    cat "$root/analog/samdip_$cell.spice"
done > "$run/cells_real.spice"
"$root/bench/make_top.sh" "$@" > "$run/top.spice"

# The real oscillator needs the band search of the loop deck.
export LOOP_MODE=whole
export LOOP_TOP=$run/top.spice
export LOOP_EXTRA=$root/bench/samdip_behavioural.spice
if grep -q 'samdip_vco$' "$run/top.spice"; then
    unset LOOP_BAND
else
    export LOOP_BAND=8
fi

cd "$root"
SIGNOFF_DIR=$run SIGNOFF_HEADER=$run/header.spice SIGNOFF_NETLIST=$run/cells_real.spice \
    SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 SIGNOFF_SEED="" bash benches/loop.sh
