#!/usr/bin/env bash
set -uo pipefail

# The short benches at the eight crossings of process (with its passives), supply and
# temperature, one crossing after another, and the bias start-up at each. A crossing whose
# bench fails or misses a row is recorded, not stopped on.
out=${1:-build/crossings}
benches="vco pump div16 divq"
mkdir -p "$out"
summary=$out/summary.txt
: > "$summary"

for corner in ss_hot ff_cold; do
    for vdd in 1.71 1.89; do
        for temp in -40 105; do
            name=${corner%%_*}_${vdd}V_${temp}C
            echo "crossings: $name" >&2
            rm -rf "${out:?}/$name"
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
            } >> "$summary"
        done
    done
done
echo "crossings: summary in $summary" >&2
