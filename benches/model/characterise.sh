#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
source "$root/benches/job_status.sh"
run=${SIGNOFF_DIR:?}
params=$run/params.txt
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_TEMP:?}" "${SIGNOFF_CORNER:?}"

# The loop model takes the operating band's tuning table from the pump bench, so the
# oscillator bench does not run and the parameters carry no band table. The varactors
# are measured on that band where it reaches 3.2 GHz.
# With "step BAND TRIM" the parameters serve the loop bench's settling step, which brings
# its own band, trim, tuning table and varactors, so cvar_f and the tuning table are left
# out too. The pump bench then runs on that band and trim without an oscillator deck, and
# the benches run one after another beside the caller's simulations.
# With "jitter" the jitter sources follow the pump bench on its band, while the rest goes
# on beside them.
step=""
jitter=""
case "${1:-}" in
    "") [ $# -le 1 ] || { echo "characterise: no arguments, step BAND TRIM or jitter" >&2; exit 1; } ;;
    step)
        step=1
        [ $# -eq 3 ] || { echo "characterise: step takes a band and a trim" >&2; exit 1; }
        step_band=$2
        step_trim=$3
        ;;
    jitter) [ $# -eq 1 ] || { echo "characterise: jitter takes no more arguments" >&2; exit 1; }; jitter=1 ;;
    *) echo "characterise: the first argument is step or jitter, not $1" >&2; exit 1 ;;
esac

fail() {
    echo "characterise: $*" >&2
    exit 1
}

number='^-?[0-9.]+([eE][-+]?[0-9]+)?$'
rm -f "$params" "$run/tuning.csv" "$run/tuning_band.txt"

# figure BENCH NAME: a printed figure of one of the benches above, which must be a number
figure() {
    local value
    value=$(awk -v name="$2" '$1 == name && $2 == "=" { print $3; exit }' "$run/$1/figures.txt")
    [[ $value =~ $number ]] || fail "the $1 bench printed no number for $2"
    echo "$value"
}

# BLOCK BENCHES
# The detector-pump and divider benches at this corner, each in its own folder.
# The pump bench runs for the model, without the decks that no parameter reads.
characterise() {
    local bench=$1 purpose=()
    [ "$bench" = pump ] && purpose=(PUMP_FOR=model)
    [ "$bench" = pump ] && [ -n "$step" ] && purpose+=(PUMP_BAND="$step_band" PUMP_TRIM="$step_trim")
    mkdir -p "$run/$bench"
    echo "characterise: $bench bench at $SIGNOFF_CORNER" >&2
    env SIGNOFF_DIR="$run/$bench" "${purpose[@]}" bash "$root/benches/$bench.sh" > "$run/$bench/figures.txt" \
        2> "$run/$bench/stderr.txt" || fail "the $bench bench failed, see $run/$bench/stderr.txt"
}
# The sources run in their own process group, so a failure ends their ngspice with them.
sources_job=""
stop_sources() {
    if [ -n "$sources_job" ] && kill -0 "$sources_job" 2> /dev/null; then
        kill -- -"$sources_job" 2> /dev/null || true
    fi
}
trap stop_sources EXIT
characterise pump
if [ -n "$jitter" ]; then
    band_used=$(figure pump band_used)
    job_start "$run/jitter_status" bash "$root/benches/model/jitter.sh" sources "$band_used" "$run/pump/tuning.csv"
    sources_job=$!
fi

# VARACTOR CAPACITANCE
# The varactors hang on vctrl beside C2. The pump bench's band runs at that bench's
# 3.2 GHz control voltage in the loop bench's oscillator deck, once held and once with
# a 20 mV step at 14 ns, and the charge the step draws gives their capacitance as the
# loop sees it.
if [ -z "$step" ]; then
    varactor_band=$(figure pump band_used)
    varactor_vctrl=$(figure pump tuning_lock_v)
    [[ $varactor_band =~ ^[0-9]+$ ]] && [ "$varactor_band" -le 15 ] || fail "the pump bench's band '$varactor_band' is not a code"
    level=$(awk -v v="$varactor_vctrl" -v vdd="$SIGNOFF_VDD" 'BEGIN { printf "%.5f", v / vdd }')
    varactor=$run/varactor
    mkdir -p "$varactor/stepped" "$varactor/held"
    printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > "$varactor/.spiceinit"
    awk '/^\.subckt sky130_fd_sc_hd__clkinv_4 /,/^\.ends/' \
        "${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > "$varactor/phy_buffer.spice"
    [ -s "$varactor/phy_buffer.spice" ] || fail "sky130_fd_sc_hd__clkinv_4 not found in the PDK"
    echo "characterise: varactor runs, band $varactor_band at $varactor_vctrl V" >&2
    TIMEFORMAT=%3U
    for kind in stepped held; do
        size=0.02
        [ "$kind" = held ] && size=0
        sed -e "s|@HEADER@|$SIGNOFF_HEADER|; s|@NETLIST@|$SIGNOFF_NETLIST|; s|@PHY@|$varactor/phy_buffer.spice|" \
            -e "s|@DIR@|$varactor/$kind|g; s|@VDD@|$SIGNOFF_VDD|g; s|@BANDS@|$varactor_band|; s|@LEVELS@|$level|" \
            -e "s|@STOP@|26e-9|; s|@STEP@|$size|; s|@STEP_AT@|14e-9|; s|@STEP_END@|14.05e-9|" \
            -e 's|^\( *\)tran .*|&\n\1rusage tranpoints|' "$root/benches/loop/bands.sp" > "$varactor/$kind.sp"
        { time (cd "$varactor" && SPICE_USERINIT_DIR=$varactor ngspice -b "$kind.sp" > "$kind.log" 2>&1); } \
            2> "$varactor/$kind.cpu" || fail "ngspice failed on $varactor/$kind.sp"
        awk -v stop=26e-9 -f "$root/benches/loop/record_end.awk" "$varactor/$kind/band-$varactor_band-$level.dat" \
            || fail "the $kind varactor run ended early, see $varactor/$kind.log"
    done
    cvar=$(awk -v step_at=14e-9 -v settle=20e-9 -v from=9e-9 -f "$root/benches/loop/cvar.awk" \
        "$varactor/stepped/band-$varactor_band-$level.dat" "$varactor/held/band-$varactor_band-$level.dat" \
        | sed -n 's/^cvar_pf = //p') || cvar=""
    [[ $cvar =~ $number ]] || fail "no varactor capacitance in $varactor"
    awk '/^Transient timepoints/ { points += $NF; runs++ }
        END { if (runs != 2) exit 1; printf "varactor_time_points = %d\n", points }' \
        "$varactor/stepped.log" "$varactor/held.log" > "$varactor/figures.txt" \
        || fail "no time points in the varactor runs' logs"
    awk '$1 !~ /^[0-9.]+$/ { exit 1 } { cpu += $1; runs++ } END { if (runs != 2) exit 1; printf "varactor_cpu_s = %.1f\n", cpu }' \
        "$varactor/stepped.cpu" "$varactor/held.cpu" >> "$varactor/figures.txt" \
        || fail "no CPU time for the varactor runs"
fi

characterise div16

# WINDOW THRESHOLDS
mkdir -p "$run/window"
bash "$root/benches/model/window.sh" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$SIGNOFF_VDD" "$run/window" \
    > "$run/window/figures.txt" 2> "$run/window/stderr.txt" || fail "the window run failed, see $run/window/stderr.txt"

# FAR THRESHOLD
# The feedback falls 250 ps behind and 20 ps more each cycle; the threshold is the
# offset halfway between the last cycle with far low and the first with far high.
cycles=32
fb=$(awk -v n="$cycles" 'BEGIN {
    printf "0 0"
    for (k = 0; k < n; k++) {
        offset = 250e-12 + 20e-12 * k
        printf " %.5e 0 %.5e {vdd} %.5e {vdd} %.5e 0", 2e-9 + 1e-8 * k + offset, 2.05e-9 + 1e-8 * k + offset, \
            7e-9 + 1e-8 * k + offset, 7.05e-9 + 1e-8 * k + offset
    } }')
mkdir -p "$run/far"
sed -e "s|@HEADER@|$SIGNOFF_HEADER|; s|@NETLIST@|$SIGNOFF_NETLIST|; s|@VDD@|$SIGNOFF_VDD|g" \
    -e "s|@FB@|$fb|; s|@CYCLES@|$cycles|; s|@STOP@|$((cycles * 10 + 2))n|" "$root/benches/model/far.sp" > "$run/far/far.sp"
printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > "$run/far/.spiceinit"
(cd "$run/far" && SPICE_USERINIT_DIR=$run/far ngspice -b far.sp > far.log 2>&1) || fail "ngspice failed on $run/far/far.sp"
far_window=$(awk -v vdd="$SIGNOFF_VDD" '$1 == "FAR" {
        high = ($3 > vdd / 2); offset = 250e-12 + 20e-12 * $2
        if (n == 0 && high) exit 1
        if (high && !seen) { seen = 1; threshold = offset - 10e-12 }
        if (seen && !high) exit 1
        n++ }
    END { if (!seen || n != '"$((cycles - 2))"') exit 1; printf "%.1f\n", threshold * 1e12 }' "$run/far/far.log") \
    || fail "far did not rise once and stay high as the feedback fell behind, see $run/far/far.log"

# PUMP CHARGE PER PULSE
# Near lock the detector and pump give g Ip per unit of phase, but a long pulse
# adds only Ip for each further second. With the feedback 200 ps early and late,
# at the pump bench's band and trim, the charge beyond Ip a per pulse is the extra
# that g carries, and g then lasts for width = extra / ((g - 1) Ip) of each pulse.
bit() {
    echo $(( ($1 >> $2) & 1 )) | sed "s/1/{vdd}/"
}
pump_band=$(figure pump band_used)
pump_trim=$(figure pump trim_used)
pump_gain=$(figure pump pump_gain_g)
pump_ip=$(figure pump "ip_ua_trim$pump_trim")
fb=$(awk 'BEGIN {
    printf "0 0"
    for (k = 0; k < 8; k++) {
        o = k < 4 ? "-a" : "+a"
        printf " {%gn%s} 0 {%gn%s} {vdd} {%gn%s} {vdd} {%gn%s} 0", \
            1002.5 + 10 * k, o, 1002.53 + 10 * k, o, 1007.5 + 10 * k, o, 1007.53 + 10 * k, o
    } }')
mkdir -p "$run/charge"
codes=""
for k in 0 1 2 3; do
    codes="$codes s|@TRIM$k@|$(bit "$pump_trim" "$k")|; s|@BAND$k@|$(bit "$pump_band" "$k")|;"
done
sed -e "s|@HEADER@|$SIGNOFF_HEADER|; s|@NETLIST@|$SIGNOFF_NETLIST|; s|@FB@|$fb|; $codes" \
    "$root/benches/model/charge.sp" > "$run/charge/charge.sp"
cp "$run/far/.spiceinit" "$run/charge/.spiceinit"
(cd "$run/charge" && SPICE_USERINIT_DIR=$run/charge ngspice -b charge.sp > charge.log 2>&1) \
    || fail "ngspice failed on $run/charge/charge.sp"
gain_width=$(awk -v g="$pump_gain" -v ip="${pump_ip}e-6" -v a=200e-12 \
    '$1 == "CHARGE" && NF == 3 { early = $2; late = $3; found = 1 }
    END {
        if (!found || !(late > 0 && early < 0) || !(g > 1)) exit 1
        extra = (late - early) / 2 - ip * a
        width = extra / ((g - 1) * ip)
        printf "pump_extra_charge_fc = %.4f\npump_gain_width_ps = %.2f\n", 1e15 * extra, 1e12 * width > "/dev/stderr"
        print (width < 0 ? 0 : width > a ? a : width) }' "$run/charge/charge.log" 2> "$run/charge/figures.txt") \
    || fail "no charge at 200 ps early and late, or g not above 1, see $run/charge/charge.log"

# param KEY BENCH FIGURE SCALE: a printed figure, which must be a number, into the file
param() {
    local value
    value=$(figure "$2" "$3")
    awk -v key="$1" -v value="$value" -v scale="$4" 'BEGIN { printf "%s = %.9g\n", key, value * scale }' >> "$params.new"
}

# PARAMETERS
# Written under another name and moved at the end, so a failure leaves no file behind
{
    echo "# $SIGNOFF_CORNER, from the pump and div16 benches, the window run$([ -z "$step" ] && echo " and the varactor runs") in this folder"
    echo "corner = $SIGNOFF_CORNER"
    echo "vdd_v = $SIGNOFF_VDD"
    echo "temp_c = $SIGNOFF_TEMP"
    echo "fref_hz = 100e6"
    echo "ratio = 32"
} > "$params.new"
param r1_ohm pump r1_kohm 1e3
param c1_f pump c1_pf 1e-12
param c2_f pump c2_pf 1e-12
for trim in $(seq 0 15); do
    param "ip_trim${trim}_a" pump "ip_ua_trim$trim" 1e-6
done
param pump_gain_g pump pump_gain_g 1
param pump_mismatch pump mismatch_pct 0.01
param reset_pulse_s pump reset_ps 1e-12
param leakage_a pump leak_na 1e-9
param static_offset_s pump static_offset_ps 1e-12
echo "far_window_s = ${far_window}e-12" >> "$params.new"
echo "pump_gain_width_s = $gain_width" >> "$params.new"
param preset_low_v pump preset_low_v 1
param preset_mid_v pump preset_mid_v 1
param preset_high_v pump preset_high_v 1
param divider_delay_s div16 delay_ps 1e-12
param fb_fall_offset_s div16 fall_offset_signed_ps 1e-12
param window_low_v window window_low_v 1
param window_high_v window window_high_v 1

if [ -z "$step" ]; then
    echo "cvar_f = ${cvar}e-12" >> "$params.new"
fi

# The operating band's finer tuning table, from the pump bench's runs of that band
if [ -z "$step" ]; then
    [ -s "$run/pump/tuning.csv" ] || fail "the pump bench wrote no tuning table for band $pump_band"
    cp "$run/pump/tuning.csv" "$run/tuning.csv"
    echo "$pump_band" > "$run/tuning_band.txt"
else
    [ "$pump_band" = "$step_band" ] && [ "$pump_trim" = "$step_trim" ] \
        || fail "the pump bench ran band $pump_band and trim $pump_trim, not the given $step_band and $step_trim"
fi
mv "$params.new" "$params"

if [ -n "$sources_job" ]; then
    job_status "$sources_job" "$run/jitter_status" || { sources_job=""; fail "the jitter sources failed, see $run/jitter"; }
    sources_job=""
fi

echo "far_window_ps = $far_window"
if [ -z "$step" ]; then
    echo "cvar_pf = $cvar"
    echo "cvar_vctrl_v = $varactor_vctrl"
    cat "$varactor/figures.txt"
fi
