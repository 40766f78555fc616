#!/bin/bash
set -u

out="${SIGNOFF_DIR:-build/flow}"
source benches/run_cpu.sh
mkdir -p "$out"

fail() {
    echo "flow: $*" >&2
    exit 1
}

bash flow/run.sh "$out" || fail "no figures"

# FIGURES
base="$out/logs/sky130hd/samdip_ctrl/base"
reports="$out/reports/sky130hd/samdip_ctrl/base"
awk -v corners="slow fast" -f benches/flow/figures.awk "$base/5_2_route.json" "$reports/6_finish_corners.rpt" \
    > "$out/figures.txt" || fail "no figures from $base/5_2_route.json and $reports/6_finish_corners.rpt"
cat "$out/figures.txt"

# CPU
run_cpu "$out/times.txt"
