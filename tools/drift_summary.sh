#!/usr/bin/env bash
set -euo pipefail

# Lock, bandwidth and static phase of the model bench at each end of make drift-params,
# as a table for the crossings document
[ $# -ge 2 ] || { echo "usage: tools/drift_summary.sh RUN END..." >&2; exit 1; }
run=$1
shift

fail() {
    echo "drift_summary: $*" >&2
    exit 1
}

number='^-?[0-9.]+([eE][-+]?[0-9]+)?$'

# value FILE NAME: the one printed "NAME = number" of a log
value() {
    local found
    found=$(awk -v name="$2" '$1 == name && $2 == "=" { print $3; n++ } END { exit n != 1 }' "$1") \
        || fail "$1 does not print $2 exactly once"
    [[ $found =~ $number ]] || fail "$2 in $1 is '$found', not a number"
    echo "$found"
}

# DRIFT_COMMIT names the runs' commit where they were made before this one
if [ -n "${DRIFT_COMMIT:-}" ]; then
    commit=$DRIFT_COMMIT
else
    commit=$(git rev-parse --short HEAD) || fail "no commit"
    git diff --quiet HEAD -- . ':!tests/cases/model/drift' || commit="$commit with uncommitted changes"
fi
host="$(sed -n 's/^model name[[:space:]]*: //p' /proc/cpuinfo | head -1), $(nproc) cores"

echo "Model bench at the temperature and supply ends, \`make -j3 drift-params\` at $commit on $host (model, schematic characterisation with the extracted divider, jitter sources left out):"
echo
echo "| End | Corner run | Temperature | Supply | Band | Trim | lock_time_us | bw_mhz | peaking_db | static_phase_ps | static_offset_ps at 0.85 V |"
echo "|---|---|---|---|---|---|---|---|---|---|---|"
for end in "$@"; do
    dirs=("$run/$end-model"/spec/model/*/)
    [ ${#dirs[@]} -eq 1 ] && [ -d "${dirs[0]}" ] || fail "expected one corner folder under $run/$end-model/spec/model"
    dir=${dirs[0]%/}
    log=$dir/command.log
    [ -s "$log" ] || fail "no $log"
    [ -s "$dir/params.txt" ] || fail "no $dir/params.txt"
    row=("$end" "$(sed -n 's/^corner = //p' "$dir/params.txt")")
    for name in temp_c vdd_v; do
        figure=$(value "$dir/params.txt" $name)
        row+=("$figure")
    done
    for name in band trim lock_time_us bw_mhz peaking_db; do
        figure=$(value "$log" $name)
        row+=("$figure")
    done
    for name in static_phase_ps static_offset_ps; do
        figure=$(value "$dir/pump/figures.txt" $name)
        row+=("$figure")
    done
    printf '| %s | %s | %s C | %s V | %s | %s | %s | %s | %s | %s | %s |\n' "${row[@]}"
done
