#!/usr/bin/env bash
set -uo pipefail

out=${1:-build/crossings}
shift $(($# > 0 ? 1 : 0))
jobs=${CROSSINGS_JOBS:-3}
cores=${CROSSINGS_CORES:-1}
benches="vco pump div16"
[[ $jobs =~ ^[1-9]$ ]] || { echo "crossings: CROSSINGS_JOBS must be 1 to 9, not '$jobs'" >&2; exit 1; }
[[ $cores =~ ^[1-9]$ ]] || { echo "crossings: CROSSINGS_CORES must be 1 to 9, not '$cores'" >&2; exit 1; }
mkdir -p "$out"
out=$(cd "$out" && pwd)
commit=$(git rev-parse --short HEAD) || exit 1
git diff --quiet HEAD -- analog benches signoff tools/crossings tools/crossings.sh || commit="$commit+changes"

# CROSSINGS
# Passives aligned with the transistors use the sign-off corners. Crossed ones use the
# two corners of tools/crossings/crossed.toml, and the divider's own configuration
# gets the same two corners so that its nominal row is judged there too.
all=()
for process in ss ff; do
    for passives in aligned crossed; do
        for vdd in 1.71 1.89; do
            for temp in -40 105; do
                all+=("$process $passives $vdd $temp")
            done
        done
    done
done

corner_of() {
    case $1/$2 in
        ss/aligned) echo ss_hot ;;
        ss/crossed) echo ss_low ;;
        ff/aligned) echo ff_cold ;;
        ff/crossed) echo ff_high ;;
    esac
}

name_of() {
    local passives=high
    [ "$1/$2" = ss/crossed ] || [ "$1/$2" = ff/aligned ] && passives=low
    echo "${1}_${passives}_${3}V_${4}C"
}

selected=()
for entry in "${all[@]}"; do
    read -r process passives vdd temp <<< "$entry"
    if [ $# -eq 0 ]; then
        selected+=("$entry")
        continue
    fi
    for wanted in "$@"; do
        if [ "$wanted" = all ] || [ "$wanted" = "$passives" ] || [ "$wanted" = "$(name_of $process $passives $vdd $temp)" ]; then
            selected+=("$entry")
            break
        fi
    done
done
[ ${#selected[@]} -gt 0 ] || { echo "crossings: no crossing matches '$*' (all, aligned, crossed or a name)" >&2; exit 1; }

# Mark each figure line of a bench log with its bench
figures() {
    sed -nE "s/^([A-Za-z0-9_.]+) = (.*)$/figure $1 \1 = \2/p" "$2"
}

# crossing PROCESS PASSIVES VDD TEMP: one crossing into NAME.txt
crossing() {
    local process=$1 passives=$2 vdd=$3 temp=$4 corner name dir config divq_config header log
    corner=$(corner_of "$process" "$passives")
    name=$(name_of "$process" "$passives" "$vdd" "$temp")
    dir=$out/$name
    config=signoff/samdip.toml
    divq_config=signoff/samdip_divq.toml
    if [ "$passives" = crossed ]; then
        config=tools/crossings/crossed.toml
        divq_config=tools/crossings/crossed_divq.toml
    fi
    echo "crossings: $name" >&2
    rm -rf "$dir" "$out/$name.txt"
    mkdir -p "$dir"
    SECONDS=0

    signoff sim -j "$cores" --samples 0 "$config" $benches --corner "$corner" \
        --at vdd="$vdd" --at temp="$temp" --out "$dir/benches" > "$dir/benches.log" 2>&1
    signoff sim -j 1 "$divq_config" divq --corner "$corner" \
        --at vdd="$vdd" --at temp="$temp" --out "$dir/divq" > "$dir/divq.log" 2>&1

    {
        echo "crossing $name $process $passives $vdd $temp"
        echo "commit $commit"
        for log in "$dir/benches.log" "$dir/divq.log"; do
            grep -E '^[a-z0-9_]+ [a-z0-9_]+ temp=[^:]*: ' "$log" | sed 's/^/run /' \
                || echo "fault no bench ran, see $log"
            grep -E '^row ' "$log"
        done
        for bench in $benches; do
            log=$(find "$dir/benches/spec/$bench" -name command.log 2> /dev/null | head -n 1)
            [ -n "$log" ] && figures "$bench" "$log"
        done
        log=$(find "$dir/divq/spec/divq" -name command.log 2> /dev/null | head -n 1)
        [ -n "$log" ] && figures divq "$log"

        # BIAS
        # The start-up and spread decks take a bench's own header for this crossing
        header=$(find "$dir/benches/spec" -name header.spice 2> /dev/null | head -n 1)
        if [ -n "$header" ]; then
            cp "$header" "$dir/$name.spice"
            if BIAS_RUN_DIR=$dir/bias bash benches/bias/startup.sh "$dir/$name.spice" \
                > "$dir/startup.txt" 2> "$dir/startup.log"; then
                sed -nE "s/^${name}_(1u|100n)\.([a-z_]+) = (.*)$/figure startup \2_\1 = \3/p" "$dir/startup.txt"
            else
                echo "fault bias start-up failed, see $dir/startup.log"
            fi
            if BIAS_RUN_DIR=$dir/bias bash benches/bias/spread.sh "$dir/$name.spice" \
                > "$dir/spread.txt" 2> "$dir/spread.log"; then
                awk -v vdd="vdd=$vdd" -v temp="temp=$temp" '$2 == vdd && $3 == temp {
                    for (k = 4; k <= NF; k++) { split($k, pair, "="); print "figure spread " pair[1] " = " pair[2] } }' \
                    "$dir/spread.txt"
            else
                echo "fault bias spread failed, see $dir/spread.log"
            fi
        else
            echo "fault no header for the bias decks, see $dir/benches.log"
        fi
        echo "time $SECONDS"
    } > "$out/$name.txt"
}

# NOMINAL BIAS
# The spread is judged against the oscillator's reference at tt, from a header that
# a short tt run writes
nominal() {
    local dir=$out/nominal header
    rm -rf "$dir" "$out/nominal.txt"
    mkdir -p "$dir"
    signoff sim signoff/samdip.toml div16 --corner tt --out "$dir/div16" > "$dir/div16.log" 2>&1
    header=$(find "$dir/div16/spec/div16" -name header.spice 2> /dev/null | head -n 1)
    {
        if [ -n "$header" ] && cp "$header" "$dir/tt.spice" \
            && BIAS_RUN_DIR=$dir/bias bash benches/bias/spread.sh "$dir/tt.spice" > "$dir/spread.txt" 2> "$dir/spread.log"; then
            awk '$2 == "vdd=1.8" && $3 == "temp=27" { split($4, pair, "="); print "nominal " pair[1] " = " pair[2] }' "$dir/spread.txt"
        else
            echo "fault no nominal bias, see $dir"
        fi
    } > "$out/nominal.txt"
}

# RUN
# A run of all sixteen starts the folder's record of run times afresh
[ ${#selected[@]} -eq ${#all[@]} ] && rm -f "$out/timings.txt"
source benches/run_cpu.sh
SECONDS=0
nominal &
for entry in "${selected[@]}"; do
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do
        wait -n
    done
    crossing $entry &
done
wait
wall=$SECONDS
# run_cpu reads bash's own count of its children's CPU, so it must not run in a subshell
run_cpu "$out/times.txt" > "$out/cpu.txt"
cpu=$(sed -n 's/^run_cpu_s = //p' "$out/cpu.txt")
busy=$(( (${#selected[@]} < jobs ? ${#selected[@]} : jobs) * cores ))
host="$(sed -n 's/^model name[[:space:]]*: //p' /proc/cpuinfo | head -n 1), $busy of $(nproc) cores"
echo "timing ${#selected[@]} $wall ${cpu:-none} $jobs $cores $commit $host" >> "$out/timings.txt"

# SUMMARY
# Every crossing file in the folder goes in, so a later run of some crossings keeps the rest
summary=$out/summary.txt
{
    cat "$out/nominal.txt"
    cat "$out/timings.txt"
    for entry in "${all[@]}"; do
        name=$(name_of $entry)
        [ -f "$out/$name.txt" ] && cat "$out/$name.txt"
    done
} > "$summary"
echo "crossings: summary in $summary" >&2
