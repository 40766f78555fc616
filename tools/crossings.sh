#!/usr/bin/env bash
set -uo pipefail

# The short benches at the eight crossings of process (with its passives), supply and
# temperature, and the bias start-up at each. CROSSINGS_JOBS crossings run side by side,
# each on two cores. A crossing whose bench fails or misses a row is recorded, not stopped on.
out=${1:-build/crossings}
jobs=${CROSSINGS_JOBS:-1}
benches="vco pump div16 divq"
[[ $jobs =~ ^[1-9]$ ]] || { echo "crossings: CROSSINGS_JOBS must be 1 to 9, not '$jobs'" >&2; exit 1; }
mkdir -p "$out"
summary=$out/summary.txt

# crossing NAME CORNER VDD TEMP: one crossing's benches and bias start-up into NAME.txt
crossing() {
    local name=$1 corner=$2 vdd=$3 temp=$4 header
    echo "crossings: $name" >&2
    rm -rf "${out:?}/$name" "$out/$name.txt"
    signoff sim -j 2 --samples 0 signoff/samdip.toml $benches --corner "$corner" \
        --at vdd="$vdd" --at temp="$temp" --out "$out/$name" > "$out/$name.log" 2>&1
    {
        echo "## $name"
        grep -E '^row |^[a-z0-9_]+ [a-z_]+ temp=' "$out/$name.log" || echo "no rows, see $out/$name.log"
        header=$(find "$out/$name/spec/vco" -name header.spice | head -n 1)
        if [ -n "$header" ]; then
            cp "$header" "$out/$name/$name.spice"
            BIAS_RUN_DIR=$out/$name/bias bash benches/bias/startup.sh "$out/$name/$name.spice" \
                2> "$out/$name/bias.log" || echo "bias start-up failed, see $out/$name/bias.log"
        else
            echo "no header for the bias start-up"
        fi
        echo
    } > "$out/$name.txt"
}

names=()
for corner in ss_hot ff_cold; do
    for vdd in 1.71 1.89; do
        for temp in -40 105; do
            name=${corner%%_*}_${vdd}V_${temp}C
            names+=("$name")
            while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do
                wait -n
            done
            crossing "$name" "$corner" "$vdd" "$temp" &
        done
    done
done
wait

: > "$summary"
for name in "${names[@]}"; do
    cat "$out/$name.txt" >> "$summary" 2> /dev/null || echo "## $name: no summary" >> "$summary"
done
echo "crossings: summary in $summary" >&2
