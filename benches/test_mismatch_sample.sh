#!/usr/bin/env bash
set -euo pipefail
dir=$(mktemp -d)
trap 'rm -rf "$dir"' EXIT
failed=0

check() {
    if [ "$2" = "$3" ]; then
        echo "pass $1"
    else
        echo "FAIL $1: got '$2', want '$3'"
        failed=1
    fi
}

# CURRENT SCHEDULES
schedule() {
    awk -v trim="$1" -v sample="$2" -v out_measures="$dir/measures.txt" -f benches/pump/currents.awk > "$dir/schedule.sed"
}
schedule 6 0
check "every state" "$(grep -c '^echo ' "$dir/measures.txt")" 23
check "every state, stop" "$(sed -n 's/^s|@STOP@|\(.*\)|$/\1/p' "$dir/schedule.sed")" 5200n
check "every state, operating UP" "$(grep -c '^echo UP 6 ' "$dir/measures.txt")" 4
schedule 6 1
check "sample states" "$(grep '^echo ' "$dir/measures.txt" | cut -d ' ' -f 2-4 | paste -sd ,)" "UP 6 0.5,UP 6 0.85,UP 6 1.2"
check "sample stop" "$(sed -n 's/^s|@STOP@|\(.*\)|$/\1/p' "$dir/schedule.sed")" 1200n
check "sample window" "$(grep '^meas tran late3 ' "$dir/measures.txt")" "meas tran late3 avg i(Vhold) from=1168n to=1198n"
check "sample hold" "$(sed -n 's/^s|@HOLD@|\(.*\)|$/\1/p' "$dir/schedule.sed")" "0 0 100n 0.5 600n 0.5 601n 0.85 900n 0.85 901n 1.2"
schedule 9 1
check "sample trim 9, bit 3" "$(sed -n 's/^s|@TRIM3@|\(.*\)|$/\1/p' "$dir/schedule.sed")" "0 0 100n {vdd}"
check "sample trim 9, bit 1" "$(sed -n 's/^s|@TRIM1@|\(.*\)|$/\1/p' "$dir/schedule.sed")" "0 0 100n 0"
for bad in "6 ''" "6 2" "16 1" "x 0"; do
    eval "set -- $bad"
    if schedule "$1" "$2" 2> /dev/null; then
        check "schedule '$bad' refused" accepted refused
    else
        check "schedule '$bad' refused" refused refused
    fi
done

# DIVIDER RUN KIND
# The bench stops at the missing divider, after it has read the header
divq_kind() {
    printf '* test\n%s\n.temp 27\n' "$1" > "$dir/header.spice"
    : > "$dir/netlist.spice"
    SIGNOFF_DIR=$dir SIGNOFF_HEADER=$dir/header.spice SIGNOFF_NETLIST=$dir/netlist.spice SIGNOFF_VDD=1.8 \
        bash benches/divq.sh 2> "$dir/divq.err" | sed -n 's/^mismatch_sample = //p'
    grep -c "neither 0 nor 1" "$dir/divq.err" || true
}
if [ -x build/bin/samdip-measure ] && [ -f "${PDK_ROOT:-/nonexistent}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" ]; then
    check "divq sample" "$(divq_kind '.param MC_MM_SWITCH=1' | paste -sd ,)" 1,0
    check "divq nominal" "$(divq_kind '.param MC_MM_SWITCH = 0' | paste -sd ,)" 0,0
    check "divq switch 2" "$(divq_kind '.param MC_MM_SWITCH=2')" 1
    check "divq no switch" "$(divq_kind '.param MC_PR_SWITCH=0')" 1
else
    check "divq run kind, needs make measure and PDK_ROOT" missing present
fi

[ "$failed" -eq 0 ] && echo "mismatch sample checks: all passed"
exit "$failed"
