#!/usr/bin/env bash
set -euo pipefail

run=${SIGNOFF_DIR:?}/pfd
vdd=${SIGNOFF_VDD:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
mkdir -p "$run"

fail() {
    echo "pfd_cases: $*" >&2
    exit 1
}

# With "lock" only the two lock decks run, for a caller that reads the reset pulse
# and nothing else.
lock_only=""
case "${1:-}" in
    "") ;;
    lock) lock_only=1 ;;
    *) fail "the one argument is lock, not $1" ;;
esac

command -v ngspice > /dev/null || fail "ngspice is not installed"
[ -f "$SIGNOFF_HEADER" ] || fail "$SIGNOFF_HEADER is missing"
[ -f "$SIGNOFF_NETLIST" ] || fail "$SIGNOFF_NETLIST is missing"
grep -qi "^\.subckt samdip_pfd " "$SIGNOFF_NETLIST" || fail "samdip_pfd is not in $SIGNOFF_NETLIST"

# DECKS
# deck NAME TEMPLATE [sed expressions for the template's own fields]
deck() {
    local name=$1 template=$2
    shift 2
    sed -e "s|@HEADER@|$SIGNOFF_HEADER|" \
        -e "s|@NETLIST@|$SIGNOFF_NETLIST|" \
        -e "s|@VDD@|$vdd|g" \
        "$@" "benches/pfd/$template.sp" > "$run/$name.sp"
}

# Same start-up options as the sign-off decks, whoever calls this script
printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > "$run/.spiceinit"

# ngspice exits 0 after a failed meas or a bad operating point, so the log is read too
simulate() {
    local TIMEFORMAT=%3U
    { time (cd "$run" && SPICE_USERINIT_DIR=$run ngspice -b "$1.sp" > "$1.log" 2>&1); } 2> "$run/$1.cpu" \
        || fail "ngspice failed on $1.sp, see $run/$1.log"
    if grep -qiE "error|fatal|abort|too small|failed|singular" "$run/$1.log"; then
        fail "ngspice reported a fault in $1.sp, see $run/$1.log"
    fi
}

# result NAME DECK: a figure the deck echoed as "pfd_result NAME VALUE"
result() {
    local value
    value=$(awk -v name="$1" '$1 == "pfd_result" && $2 == name { print $3; exit }' "$run/$2.log")
    [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no number for $1 in $run/$2.log"
    echo "$value"
}

# Static offset of 50 ps either way, and dual switched at four phases
deck lock_late lock -e "s|@OFFSET@|50p|g" -e "s|@STOP@|170n|g"
deck lock_early lock -e "s|@OFFSET@|-50p|g" -e "s|@STOP@|45n|g"

# Phase error of 1 ns either way
deck window_late window -e "s|@OFFSET@|1n|g" -e "s|@LEAD@|ref|g" -e "s|@LEADOUT@|up|g"
deck window_early window -e "s|@OFFSET@|-1n|g" -e "s|@LEAD@|fb|g" -e "s|@LEADOUT@|dn|g"

deck release release

# Feedback 5 ns late, on release in dual mode and on entering dual mode with
# the rising-edge detector pairing each feedback edge with the next reference edge
deck halfcycle_release halfcycle \
    -e "s|@CASE@|released in dual mode|" \
    -e "s|@FEEDBACK@|Vfb fb_source 0 pulse(0 {vdd} 7n 50p 50p 4.95n 10n)|" \
    -e "s|@DUAL@|Vdual dual_source 0 pwl(0 0 1n {vdd})|" \
    -e "s|@STOP@|65n|"
deck halfcycle_reentry halfcycle \
    -e "s|@CASE@|dual mode entered with the rising-edge detector a cycle off|" \
    -e "s|@FEEDBACK@|Vfb fb_source 0 pwl(0 0 7.5n 0 7.55n {vdd} 12.5n {vdd} 12.55n 0 17.5n 0 17.55n {vdd} 22.5n {vdd} 22.55n 0 27n 0 27.05n {vdd} 32n {vdd} 32.05n 0 37n 0) r=27n|" \
    -e "s|@DUAL@|Vdual dual_source 0 pwl(0 0 44n 0 44.05n {vdd})|" \
    -e "s|@STOP@|95n|"

# Reference held high after its rising edge at 42 ns, and low after its falling
# edge at 47 ns, each returning on the same grid
hold_reference() {
    awk -v stop="$1" -v back="$2" 'BEGIN {
        printf "0 0"
        for (t = 2; t < 150; t += 5) {
            rising = (t - 2) % 10 == 0
            if (t > stop && t < back) continue
            printf " %gn %s %gn %s", t, (rising ? 0 : "{vdd}"), t + 0.05, (rising ? "{vdd}" : 0)
        }
    }'
}
deck hold_high hold -e "s|@LEVEL@|high|" -e "s|@STOP_EDGE@|42 ns|" -e "s|@RETURN_EDGE@|107 ns|" \
    -e "s|@REF@|$(hold_reference 42 107)|"
deck hold_low hold -e "s|@LEVEL@|low|" -e "s|@STOP_EDGE@|47 ns|" -e "s|@RETURN_EDGE@|102 ns|" \
    -e "s|@REF@|$(hold_reference 47 102)|"

decks="lock_late lock_early window_late window_early release halfcycle_release halfcycle_reentry hold_high hold_low"
[ -n "$lock_only" ] && decks="lock_late lock_early"
for name in $decks; do
    simulate "$name"
done

# A case that did not set itself up is a failed check, not a pass
awk -v late="$(result windows lock_late)" -v early="$(result windows lock_early)" \
    'BEGIN { exit !(late >= 29 && early >= 4) }' || fail "lock decks checked too few edges"

# LOCK FIGURES
awk -v late="$(result reset_ps lock_late)" -v early="$(result reset_ps lock_early)" \
    'BEGIN { printf "reset_ps = %.1f\n", (late < early ? late : early) }'
awk -v late="$(result far_lock lock_late)" -v early="$(result far_lock lock_early)" \
    'BEGIN { printf "far_lock = %d\n", (late > early ? late : early) }'
awk -v late="$(result dual_switch_glitch lock_late)" -v early="$(result dual_switch_glitch lock_early)" \
    'BEGIN { printf "dual_switch_glitch = %d\n", late + early }'

cpu() {
    cat $(for name in $decks; do echo "$run/$name.cpu"; done) | awk '{ total += $1 } END { printf "pfd_cpu_s = %.1f\n", total }'
}
if [ -n "$lock_only" ]; then
    cpu
    exit 0
fi

for name in hold_high hold_low; do
    [ "$(result setup "$name")" = 1 ] || fail "DN was not set before pump_en fell in $name"
done
for name in halfcycle_release halfcycle_reentry; do
    awk -v rising="$(result rising_ns "$name")" 'BEGIN { exit !(rising > 10 || rising < -10) }' \
        || fail "the rising-edge detector did not pump in $name"
done

# FIGURES
echo "far_plus1ns = $(result far_window window_late)"
echo "far_minus1ns = $(result far_window window_early)"
echo "pumpen_release_ok = $(result pumpen_release_ok release)"

# ref path less fb path, each from its pin to the output it starts
awk -v ref="$(result delay_rise_ps window_late)" -v fb="$(result delay_rise_ps window_early)" \
    'BEGIN { printf "path_mismatch_ps = %.2f\n", ref - fb }'
awk -v ref="$(result delay_fall_ps window_late)" -v fb="$(result delay_fall_ps window_early)" \
    'BEGIN { printf "path_mismatch_fall_ps = %.2f\n", ref - fb }'
awk -v late="$(result skew_ps window_late)" -v early="$(result skew_ps window_early)" \
    'BEGIN { printf "complement_skew_ps = %.1f\n", (late > early ? late : early) }'

awk -v release="$(result pull_sign halfcycle_release)" -v reentry="$(result pull_sign halfcycle_reentry)" \
    'BEGIN { printf "pull_180_sign = %d\n", (release < reentry ? release : reentry) }'

awk -v high="$(result hold_updn_low hold_high)" -v low="$(result hold_updn_low hold_low)" \
    'BEGIN { printf "hold_updn_low = %d\n", (high < low ? high : low) }'
awk -v high="$(result hold_delay_ps hold_high)" -v low="$(result hold_delay_ps hold_low)" \
    'BEGIN { printf "hold_delay_ps = %.1f\n", (high > low ? high : low) }'
awk -v high="$(result hold_release_ok hold_high)" -v low="$(result hold_release_ok hold_low)" \
    'BEGIN { printf "hold_release_ok = %d\n", (high < low ? high : low) }'

# DUTY OFFSET
# A 44/56 reference in dual mode settles where the rising and falling pulses
# cancel, near 0.3 ns of feedback lead. The zero of the net pump time over
# three feedback offsets gives that point, and far is read on a fourth run there.
offsets="-450 -300 -150"
for offset in $offsets; do
    deck "duty44_${offset#-}" duty -e "s|@HIGH@|4.4|g" -e "s|@OFFSET@|${offset}p|g"
    simulate "duty44_${offset#-}"
done
settled=$(for offset in $offsets; do echo "$offset $(result net_ps "duty44_${offset#-}")"; done | awk '
    { x[NR] = $1; y[NR] = $2 }
    END {
        for (k = 1; k < NR; k++)
            if (y[k] * y[k + 1] <= 0 && y[k] != y[k + 1]) {
                printf "%.1f\n", x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k])
                exit
            }
        exit 1
    }') || fail "the net pump time does not change sign between $offsets ps of a 44/56 reference"
deck duty44_settled duty -e "s|@HIGH@|4.4|g" -e "s|@OFFSET@|${settled}p|g"
simulate duty44_settled
echo "duty44_offset_ps = $settled"
echo "duty44_residual_ps = $(result net_ps duty44_settled)"
echo "far_duty44 = $(result far_high duty44_settled)"

decks="$decks $(for offset in $offsets; do echo "duty44_${offset#-}"; done) duty44_settled"
cpu
