#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?}
measure=$root/build/bin/samdip-measure
kvco=${SAMDIP_KVCO_HZ_PER_V:-150e6}

fail() {
    echo "pump: $*" >&2
    exit 1
}

[ -x "$measure" ] || fail "$measure is missing, run make measure"
number='^-?[0-9.]+([eE][-+]?[0-9]+)?$'
[[ $kvco =~ $number ]] || fail "SAMDIP_KVCO_HZ_PER_V is not a number: $kvco"

# DECK
# Feedback edges follow the reference by the parameter o<k> in cycle k.
fb=$(awk 'BEGIN {
    printf "0 0"
    for (k = 0; k < 14; k++)
        printf " {%gn+o%d} 0 {%gn+o%d} {vdd} {%gn+o%d} {vdd} {%gn+o%d} 0", \
            1002.5 + 10 * k, k, 1002.53 + 10 * k, k, 1007.5 + 10 * k, k, 1007.53 + 10 * k, k
}')
for deck in currents pump; do
    sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" \
        -e "s|@DIR@|$run|" -e "s|@FB@|$fb|" "benches/pump/$deck.sp" > "$run/$deck.sp"
done
printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > "$run/.spiceinit"

# SIMULATION
# ngspice may exit 0 after a failed analysis, so its log is read as well
simulate() {
    local TIMEFORMAT=%3U
    { time (SPICE_USERINIT_DIR=$run ngspice -b "$run/$1.sp" > "$run/$1.log" 2>&1); } 2> "$run/$1.cpu" \
        || fail "ngspice stopped on $1.sp, see $run/$1.log"
    if grep -qE "^\s*(Error|ERROR|Fatal|FATAL)\b|error:|aborted|interrupted|[Tt]imestep too small|no such command|ignored|Undefined parameter|Unable to open|[Tt]oo (few|many) parameters" "$run/$1.log"; then
        fail "ngspice reported a fault in $1.sp, see $run/$1.log"
    fi
}
simulate currents
simulate pump
cat "$run/currents.log" "$run/pump.log" > "$run/results.log"

field() {
    local value
    value=$(awk -v tag="$1" -v a="$2" -v b="$3" -v n="$4" \
        '$1 == tag && (a == "" || $2 == a) && (b == "" || $3 == b) { print $n; exit }' "$run/results.log")
    [[ $value =~ $number ]] || fail "no $1 $2 $3 result in $run/results.log"
    echo "$value"
}

# CURRENTS AND MISMATCH
# Each CURRENT line holds UP alone and UP less DN with both steering into vctrl.
up045=$(field CURRENT 8 0.45 4); net045=$(field CURRENT 8 0.45 5)
up085=$(field CURRENT 8 0.85 4); net085=$(field CURRENT 8 0.85 5)
up125=$(field CURRENT 8 1.25 4); net125=$(field CURRENT 8 1.25 5)
up0=$(field CURRENT 0 0.85 4); net0=$(field CURRENT 0 0.85 5)
up15=$(field CURRENT 15 0.85 4); net15=$(field CURRENT 15 0.85 5)
awk -v u0="$up0" -v n0="$net0" -v u8="$up085" -v n8="$net085" -v u15="$up15" -v n15="$net15" \
    -v ua="$up045" -v na="$net045" -v ub="$up125" -v nb="$net125" 'BEGIN {
    printf "ip_ua_trim0 = %.2f\nip_ua_trim8 = %.2f\nip_ua_trim15 = %.2f\n", \
        (u0 - n0 / 2) * 1e6, (u8 - n8 / 2) * 1e6, (u15 - n15 / 2) * 1e6
    ma = 100 * na / (ua - na / 2)
    mb = 100 * n8 / (u8 - n8 / 2)
    mc = 100 * nb / (ub - nb / 2)
    worst = ma
    if (mb * mb > worst * worst) worst = mb
    if (mc * mc > worst * worst) worst = mc
    printf "mismatch_0v45_pct = %.3f\nmismatch_0v85_pct = %.3f\nmismatch_1v25_pct = %.3f\n", ma, mb, mc
    printf "mismatch_pct = %.3f\n", (worst < 0 ? -worst : worst)
}'

# STATIC PHASE
# The search fits a line through three offsets, and one step from the verifying run refines it.
slope=$(field SEARCH "" "" 5)
offset=$(field VERIFY "" "" 3)
residual=$(field VERIFY "" "" 2)
vstart=$(field SEARCH "" "" 7)
awk -v s="$slope" 'BEGIN { exit !(s > 20e-18 / 1e-12) }' \
    || fail "net charge does not rise with the offset (slope $slope C/s), see $run/pump.log"
awk -v x="$offset" -v q="$residual" -v s="$slope" 'BEGIN {
    printf "static_phase_ps = %.2f\nstatic_offset_ps = %.2f\n", (x < 0 ? -x : x) * 1e12, x * 1e12
    printf "search_residual_ps = %.3f\n", q / s * 1e12
}'
echo "search_vctrl_v = $(awk -v v="$vstart" 'BEGIN { printf "%.4f", v }')"

# SPUR
"$measure" spur --file "$run/ripple.txt" --signal "v(vctrl)" --fref 100e6 --kvco "$kvco" \
    --from 1.04e-6 --to 1.09e-6 > "$run/spur.txt" || fail "samdip-measure spur failed on $run/ripple.txt"
grep -E "^(ripple_mv|spur_dbc) = " "$run/spur.txt"
echo "kvco_used = $kvco"
awk '{ total += $1 } END { printf "cpu_seconds = %.1f\n", total }' "$run/currents.cpu" "$run/pump.cpu"

# DETECTOR CASES
if [ -f benches/pfd_cases.sh ]; then
    bash benches/pfd_cases.sh || fail "benches/pfd_cases.sh failed"
fi
