#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?}
source "$root/benches/run_cpu.sh"
measure=$root/build/bin/samdip-measure
cells=${PDK_ROOT:?}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
vdd=${SIGNOFF_VDD:?}

fail() {
    echo "divq: $*" >&2
    exit 1
}

[ -x "$measure" ] || fail "$measure is missing, run make measure"
[ -f "$cells" ] || fail "$cells is missing"
case ${DIVQ_FMAX:=0} in
    0 | 1) ;;
    *) fail "DIVQ_FMAX is '$DIVQ_FMAX', give 1 to sweep the input frequency or 0" ;;
esac

# RUN KIND
# A mismatch sample is judged on its quadrature spacing alone, so it leaves out the range deck
sample=$(sed -nE 's/^\.param[[:space:]]+MC_MM_SWITCH[[:space:]]*=[[:space:]]*([^[:space:]]*)[[:space:]]*$/\1/p' "$SIGNOFF_HEADER")
case "$sample" in
    0 | 1) ;;
    *) fail "$SIGNOFF_HEADER sets MC_MM_SWITCH to neither 0 nor 1" ;;
esac
decks=(quad range)
if [ "$sample" = 1 ]; then
    decks=(quad)
    echo "divq: mismatch sample, without the range deck" >&2
fi
echo "mismatch_sample = $sample"

# BLOCKS
# The drawn divider's own configuration lists it alone, so the blocks around it come from their schematics
grep -qi "^\.subckt samdip_divq " "$SIGNOFF_NETLIST" || fail "no samdip_divq in $SIGNOFF_NETLIST"
echo ".include \"$SIGNOFF_NETLIST\"" > "$run/blocks.spi"
for block in samdip_vco samdip_c2c samdip_bias samdip_div16; do
    grep -qi "^\.subckt $block " "$SIGNOFF_NETLIST" || echo ".include \"$root/analog/$block.spice\"" >> "$run/blocks.spi"
done

# DECKS
# More sed expressions after the name fill a deck's own fields
deck() {
    local name=$1
    shift
    sed "$@" -e "s|@HEADER@|$SIGNOFF_HEADER|" \
        -e "s|@NETLIST@|$run/blocks.spi|" \
        -e "s|@CELLS@|$cells|" \
        -e "s|@BENCH@|$root/benches/divq|" \
        -e "s|@V20@|$(awk -v v="$vdd" 'BEGIN { print 0.2 * v }')|g" \
        -e "s|@V50@|$(awk -v v="$vdd" 'BEGIN { print 0.5 * v }')|g" \
        -e "s|@V80@|$(awk -v v="$vdd" 'BEGIN { print 0.8 * v }')|g" \
        "benches/divq/$name.sp" > "$run/$name.sp"
}

# sign-off's own start-up options, one thread
printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > "$run/.spiceinit"

# ngspice may exit 0 after a failed analysis, so its log is read as well
simulate() {
    local TIMEFORMAT=%3U
    { time (cd "$run" && SPICE_USERINIT_DIR="$run" ngspice -b "$1.sp" > "$1.log" 2>&1); } 2> "$run/$1.cpu" \
        || fail "ngspice failed on $1.sp, see $run/$1.log"
    # the junction diodes of the bias resistors (res_generic_nd, res_iso_pw) report a disabled IKR at load
    if grep -qiE "error|fatal|too small|aborted" <(grep -vF "IKR too small - model effect disabled" "$run/$1.log"); then
        fail "ngspice reported a fault in $1.sp, see $run/$1.log"
    fi
}

# value of a meas result in a log
result() {
    local value
    value=$(awk -v name="$1" '$1 == name && $2 == "=" { print $3; exit }' "$run/$2.log")
    [ -n "$value" ] || fail "no $1 in $run/$2.log"
    echo "$value"
}

for name in "${decks[@]}"; do
    deck "$name"
done
for name in "${decks[@]}"; do
    simulate "$name"
done

# QUADRATURE AND DUTY AT CLK_I, CLK_Q
"$measure" quad --file "$run/quad.dat" --i "v(clk_i)" --q "v(clk_q)" --from 16e-9 --to 28e-9 > "$run/quad.txt" \
    || fail "samdip-measure quad failed on $run/quad.dat"
grep -E "^(quad_error_ps|quad_rise_ps|quad_fall_ps|duty_i_pct|duty_q_pct) = " "$run/quad.txt"
"$measure" quad --file "$run/quad.dat" --i di --q dq --threshold 0 --from 16e-9 --to 28e-9 > "$run/quad_divq.txt" \
    || fail "samdip-measure quad failed on $run/quad.dat"
awk '$1 == "quad_error_ps" { printf "quad_divq_ps = %s\n", $3 }' "$run/quad_divq.txt"

# CLOCK, DIVIDER SWING AND CURRENTS
# Swings are differential peaks, half the peak-to-peak of the difference
awk -v per="$(awk '$1 == "period_ps" { print $3 }' "$run/quad.txt")" \
    -v pc="$(result swing_ck quad)" -v cm="$(result cm_ck quad)" 'BEGIN {
    printf "f_clock_ghz = %.4f\n", 2000 / per
    printf "clock_swing_mv = %.1f\n", 500 * pc
    printf "clock_cm_v = %.3f\n", cm
}'
awk -v pi="$(result swing_i quad)" -v pq="$(result swing_q quad)" \
    -v id="$(result idiv quad)" -v ib="$(result ibuf quad)" 'BEGIN {
    printf "swing_i_mv = %.1f\n", 500 * pi
    printf "swing_q_mv = %.1f\n", 500 * pq
    printf "divq_ma = %.3f\n", -1000 * id
    printf "c2c_ma = %.3f\n", -250 * ib
}'

# BUFFER DELAY AND EDGES
for edge in rise fall; do
    "$measure" delay --file "$run/quad.dat" --start di --stop "v(clk_i)" --edge "$edge" \
        --from 16e-9 --to 28e-9 --name "c2c_delay_${edge}_s" > "$run/delay_$edge.txt" \
        || fail "samdip-measure delay failed on $run/quad.dat"
    awk -v e="$edge" '$2 == "=" { printf "c2c_delay_%s_ps = %.2f\n", e, $3 * 1e12 }' "$run/delay_$edge.txt"
done
awk -v r="$(result clk_rise quad)" -v f="$(result clk_fall quad)" -v d="$(result divq_delay quad)" 'BEGIN {
    printf "clk_rise_ps = %.2f\n", r * 1e12
    printf "clk_fall_ps = %.2f\n", f * 1e12
    printf "divq_delay_ps = %.2f\n", d * 1e12
}'

# INPUT RANGE
# A stuck or wrong-ratio divider gives too few edges or the wrong frequency, and counts as not dividing
divides_at() {
    local file=$1 fin=$2 pp=$3 freq
    [ -s "$file" ] || fail "$file is missing"
    if freq=$("$measure" freq --file "$file" --signal di --from 8e-9 --to 16e-9 2> "${file%.dat}.err"); then
        awk -v line="$freq" -v fin="$fin" -v pp="$pp" 'BEGIN {
            split(line, part, " = ")
            ratio = part[2] / (fin / 2)
            print (ratio > 0.998 && ratio < 1.002 && pp > 0.4) ? 1 : 0
        }'
    else
        echo 0
    fi
}
divides() {
    local verdict
    verdict=$(divides_at "$run/range_$1.dat" "$2" "$3") || exit 1
    echo "divides_$1 = $verdict"
}
if [ "$sample" = 0 ]; then
    divides 2p8 2.8e9 "$(result swing_low range)"
    divides 3p6 3.6e9 "$(result swing_high range)"
fi

# HIGHEST INPUT FREQUENCY
# Only on request, as the sweep takes several times the rest of the bench
fmax_probe() {
    local name=fmax_$1 step pp verdict
    step=$(awk -v f="$1" 'BEGIN { printf "%.4gp", 1e6 / (50 * f) }')
    sed -e "s|@FCK@|$1e6|" -e "s|@STEP@|$step|g" -e "s|@NAME@|$name|" "$run/fmax.sp" > "$run/$name.sp" \
        || fail "can't write $run/$name.sp"
    simulate "$name"
    pp=$(result swing "$name") || exit 1
    verdict=$(divides_at "$run/$name.dat" "$1e6" "$pp") || exit 1
    echo "$1,$verdict,$pp" >> "$run/fmax.csv"
    echo "$verdict"
}

if [ "$DIVQ_FMAX" -eq 1 ]; then
    source benches/divq/fmax.sh
    echo "input_mhz,divides,swing_pp_v" > "$run/fmax.csv"
    deck fmax -e "s|@CM@|$(result cm_ck quad)|" \
        -e "s|@AMP@|$(awk -v pc="$(result swing_ck quad)" 'BEGIN { printf "%.4f", pc / 4 }')|"
    fmax=$(fmax_search fmax_probe) || fail "the input frequency sweep stopped"
    awk -v f="$fmax" 'BEGIN { printf "fmax_ghz = %.3f\n", f / 1000 }'
    cat "$run"/fmax_*.cpu | awk '{ total += $1; count++ } END {
        printf "fmax_points = %d\nfmax_cpu_s = %.1f\n", count, total
    }'
fi

for name in "${decks[@]}"; do
    cat "$run/$name.cpu"
done | awk '{ total += $1 } END { printf "cpu_s = %.1f\n", total }'

# CPU
run_cpu "$run/times.txt"
