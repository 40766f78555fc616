#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}" "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
measure=$root/build/bin/samdip-measure
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
table=$run/jitter_sources.csv
band_used=${1:?usage: benches/jitter.sh BAND TUNING}
tuning=${2:?usage: benches/jitter.sh BAND TUNING}
number='^-?[0-9.]+([eE][-+]?[0-9]+)?$'

kicks=24
charge=20e-15          # about 1% of the tank's charge swing
width=4e-12            # base of the trapezoid, 1 ps edges, so 3 ps of full current
spacing=2.5e-9         # the amplitude settles within about 1.5 ns
points=16
reference=100e6

fail() {
    echo "jitter: $*" >&2
    exit 1
}

[ -x "$measure" ] || fail "$measure is missing, run make measure"
[ -f "$cells" ] || fail "$cells is missing"
[ -s "$tuning" ] || fail "no tuning table $tuning"
rm -f "$table"

# DECKS
printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > "$run/.spiceinit"
deck() {
    local name=$1
    shift
    sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@CELLS@|$cells|" \
        -e "s|@BENCH@|$root/benches/jitter|" -e "s|@ROOT@|$root|" -e "s|@DIR@|$run|g" -e "s|@VDD@|$vdd|g" \
        -e "s|@B0@|$((band & 1))|" -e "s|@B1@|$(((band >> 1) & 1))|" \
        -e "s|@B2@|$(((band >> 2) & 1))|" -e "s|@B3@|$(((band >> 3) & 1))|" \
        "$@" "benches/jitter/$name.sp" > "$run/$name.sp"
}

# ngspice may exit 0 after a failed analysis, so its log is read as well
simulate() {
    local TIMEFORMAT=%3U
    { time (SPICE_USERINIT_DIR=$run ngspice -b "$run/$1.sp" > "$run/$1.log" 2>&1); } 2> "$run/$1.cpu" \
        || fail "ngspice stopped on $1.sp, see $run/$1.log"
    # deriv can report a failed fit at single time points, which is no fault of the run
    if grep -v "^ft_polyfit @ [0-9]* failed$" "$run/$1.log" \
        | grep -qE "^\s*(Error|ERROR|Fatal|FATAL)\b|error:|aborted|interrupted|[Tt]imestep too small|no such (command|vector|variable)|Undefined parameter|Unable to open|[Tt]oo (few|many) parameters|failed"; then
        fail "ngspice reported a fault in $1.sp, see $run/$1.log"
    fi
}

# lines of a log with a given tag, every field after the tag a number
tagged() {
    local log=$1 tag=$2 fields=$3 count
    awk -v tag="$tag" '$1 == tag { $1 = ""; print substr($0, 2) }' "$log" > "$run/$tag.txt"
    count=$(wc -l < "$run/$tag.txt")
    [ "$count" -gt 0 ] || fail "no $tag lines in $log"
    awk -v n="$fields" -v tag="$tag" -v pattern="$number" '{
        if (NF != n) { print tag " line " NR " has " NF " fields"; exit 1 }
        for (k = 1; k <= NF; k++) if ($k !~ pattern && $k !~ /^[a-z][a-z0-9._]*$/) { print tag " line " NR ": " $k; exit 1 }
    }' "$run/$tag.txt" >&2 || fail "unparsed $tag line in $log"
}

# OPERATING BAND
# The band and its tuning table come from the pump bench, whose band the calibration keeps
# and the loop locks on. The table's frequency at 0.85 V sets only the pushing runs' step.
[[ $band_used =~ ^[0-9]+$ ]] && [ "$band_used" -le 15 ] || fail "the band '$band_used' is not a code from 0 to 15"
band=$band_used
estimate=$(awk -F, -v v=0.85 -f benches/jitter/interpolate.awk "$tuning") \
    || fail "the tuning table $tuning does not rise in vctrl and frequency"

# PUSHING BY THE TAIL REFERENCE
period=$(awk -v f="$estimate" 'BEGIN { printf "%.6e", 1 / f }')
step=$(awk -v t="$period" 'BEGIN { printf "%.6e", t / 200 }')
deck push -e "s|@STEP@|$step|g"
simulate push
tagged "$run/push.log" PUSH 4
[ "$(wc -l < "$run/PUSH.txt")" -eq 2 ] || fail "expected 2 pushing runs, see $run/push.log"
read -r f_low i_low tail_low < <(awk '$1 == -1e-6 { print $2, $3, $4 }' "$run/PUSH.txt")
read -r f_high i_high tail_high < <(awk '$1 == 1e-6 { print $2, $3, $4 }' "$run/PUSH.txt")
[[ ${f_low:-} =~ $number && ${f_high:-} =~ $number ]] || fail "a pushing run is missing, see $run/push.log"
pushing=$(awk -v a="$f_low" -v b="$f_high" -v i="$i_low" -v j="$i_high" 'BEGIN { printf "%.6e", (b - a) / (j - i) }')

# IMPULSE SENSITIVITY
# Kicks fall 1/24 of a cycle later each time, the cycle taken midway between the pushed runs at
# 200 steps, which lies within 0.01% of an unpushed run.
period=$(awk -v a="$f_low" -v b="$f_high" 'BEGIN { printf "%.6e", 2 / (a + b) }')
tail_mean=$(awk -v a="$tail_low" -v b="$tail_high" 'BEGIN { printf "%.6e", (a + b) / 2 }')
step=$(awk -v t="$period" 'BEGIN { printf "%.6e", t / 200 }')
awk -v t="$period" -v n="$kicks" -v q="$charge" -v w="$width" -v space="$spacing" -v out="$run/kicks.csv" \
    -v stopfile="$run/stop.txt" 'BEGIN {
    spacing = (int(space / t + 0.5) + 1 / n) * t
    amplitude = q / (w - 1e-12)
    printf "0 0"
    print "kick_time_s" > out
    for (k = 0; k < n; k++) {
        c = 8e-9 + k * spacing
        printf " %.6e 0 %.6e %.6e %.6e %.6e %.6e 0", c - w / 2, c - w / 2 + 1e-12, amplitude, \
            c + w / 2 - 1e-12, amplitude, c + w / 2
        printf "%.6e\n", c > out
    }
    printf "%.6e\n", 8e-9 + n * spacing > stopfile
}' > "$run/kicks.pwl"
# free and kicked decks side by side
isf_jobs=()
for scale in 0 1; do
    kind=free
    [ "$scale" -eq 0 ] || kind=kicked
    deck isf -e "s|@KICKS@|$(cat "$run/kicks.pwl")|" -e "s|@STEP@|$step|g" -e "s|@STOP@|$(cat "$run/stop.txt")|g" \
        -e "s|@SAVE@|7e-9|g" -e "s|@SCALE@|$scale|g"
    mv "$run/isf.sp" "$run/isf_$kind.sp"
    simulate "isf_$kind" &
    isf_jobs+=($!)
done
failed=0
for job in "${isf_jobs[@]}"; do
    wait "$job" || failed=1
done
[ "$failed" -eq 0 ] || fail "an impulse sensitivity deck failed"
tagged "$run/isf_free.log" SLEW 3
"$measure" isf --file "$run/isf_free.txt" --kicked "$run/isf_kicked.txt" --kicks "$run/kicks.csv" \
    --charge "$charge" --width "$width" --signal "v(outp)" --minus "v(outn)" --out "$run/isf.csv" \
    --points "$points" --points-out "$run/points.csv" --extra "v(xvco.tail)" > "$run/isf.txt" \
    || fail "samdip-measure isf failed on $run/isf_free.txt"
# A drifting oscillator leaves part of the cycle without a kick
awk -F, 'NR > 1 { print $2 }' "$run/isf.csv" | sort -g | awk -v n="$kicks" -f benches/jitter/coverage.awk \
    || fail "the kicks do not cover the cycle evenly, see $run/isf.csv"

figure() {
    local value
    value=$(awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2")
    [[ $value =~ $number ]] || fail "no $1 in $2"
    echo "$value"
}
f0=$(awk -v t="$(figure period_s "$run/isf.txt")" 'BEGIN { printf "%.6e", 1 / t }')

# CORE NOISE AT THE BIAS POINTS
list() { awk -F, -v c="$1" 'NR > 1 { printf "%s ", $c }' "$run/points.csv"; }
deck core -e "s|@PLUS@|$(list 2)|" -e "s|@MINUS@|$(list 3)|" -e "s|@TAIL@|$(list 4)|" -e "s|@F0@|$f0|g"
simulate core
tagged "$run/core.log" WHITE 2
tagged "$run/core.log" FLOOR 3
tagged "$run/core.log" SIDE 4
awk -F, 'FILENAME ~ /points/ { if (FNR > 1) phase[FNR - 2] = $1; next }
    FILENAME ~ /WHITE/ { split($0, w, " "); white[w[1]] = w[2] }
    FILENAME ~ /FLOOR/ { split($0, w, " "); floor[w[1], w[2]] = w[3] }
    FILENAME ~ /SIDE/ {
        split($0, w, " ")
        if (w[2] == "plus") plus[w[1], w[3]] = w[4]; else minus[w[1], w[3]] = w[4]
        offsets[w[3]] = 1
    }
    END {
        print "phase_rad,offset_hz,white,plus,minus,plus_floor,minus_floor"
        for (j in phase) for (f in offsets) {
            if (!((j, f) in plus) || !((j, f) in minus) || !(j in white) || !((j, "plus") in floor)) {
                print "missing point " j " at " f > "/dev/stderr"
                exit 1
            }
            printf "%s,%s,%s,%s,%s,%s,%s\n", phase[j], f, white[j], plus[j, f], minus[j, f], floor[j, "plus"], floor[j, "minus"]
        }
    }' "$run/points.csv" "$run/WHITE.txt" "$run/FLOOR.txt" "$run/SIDE.txt" > "$run/core_noise.csv" \
    || fail "core noise table is incomplete, see $run/core.log"
"$measure" isf --file "$run/isf_free.txt" --kicked "$run/isf_kicked.txt" --kicks "$run/kicks.csv" \
    --charge "$charge" --width "$width" --signal "v(outp)" --minus "v(outn)" \
    --noise "$run/core_noise.csv" --phase-noise "$run/core_phase.csv" > /dev/null \
    || fail "samdip-measure isf failed on $run/core_noise.csv"

# TAIL CURRENT NOISE
deck tail -e "s|@TAIL@|$tail_mean|"
simulate tail
tagged "$run/tail.log" TAIL 2

# SLOW PATH NOISE
# samdip_slow's noise on vslow, with the slow varactor cells as its load and the tank held at the
# free run's mean. The slow cells are the tuning varactor's cell with the wells on vslow, so the
# slow gain is the operating band's Kvco at vslow's mid level, 50 mV either side, scaled by the
# ratio of the cell counts.
grep -qi "^\.subckt samdip_slow " "$SIGNOFF_NETLIST" || fail "no samdip_slow in $SIGNOFF_NETLIST"
read -r slow_cells tune_cells < <(awk -f benches/jitter/slow_cells.awk "$SIGNOFF_NETLIST") \
    || fail "samdip_vco in $SIGNOFF_NETLIST has no slow and tuning varactor cells of one device"
slow_mid=$(awk -v v="$vdd" 'BEGIN { printf "%.6f", 0.5 * v }')
slow_below=$(awk -F, -v v="$(awk -v m="$slow_mid" 'BEGIN { print m - 0.05 }')" -f benches/jitter/interpolate.awk "$tuning") \
    || fail "the tuning table $tuning does not rise in vctrl and frequency"
slow_above=$(awk -F, -v v="$(awk -v m="$slow_mid" 'BEGIN { print m + 0.05 }')" -f benches/jitter/interpolate.awk "$tuning") \
    || fail "the tuning table $tuning does not rise in vctrl and frequency"
slow_gain=$(awk -v a="$slow_below" -v b="$slow_above" -v n="$slow_cells" -v m="$tune_cells" \
    'BEGIN { printf "%.6e", n / m * (b - a) / 0.1 }')
read -r tank_plus tank_minus < <(awk -F, 'NR > 1 { p += $2; n += $3; k++ }
    END { if (k < 2) exit 1; printf "%.6f %.6f\n", p / k, n / k }' "$run/points.csv") \
    || fail "no tank voltages in $run/points.csv"
deck slow -e "s|@OUTP@|$tank_plus|" -e "s|@OUTN@|$tank_minus|"
simulate slow
tagged "$run/slow.log" SLOWOP 2
tagged "$run/slow.log" SLOW 2
awk '{ exit !($2 > 0) }' "$run/SLOWOP.txt" || fail "samdip_slow draws no supply current, see $run/slow.log"
awk -f benches/jitter/slow_rows.awk "$run/SLOW.txt" > "$run/slow_rows.csv" \
    || fail "the slow path's noise is not 38 rising offsets from 10 kHz with positive densities, see $run/slow.log"

# DETECTOR RESET AND PUMP NOISE
deck reset
simulate reset
reset_up=$("$measure" pulse --file "$run/reset.txt" --signal "v(up)" --threshold "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" \
    --from 25e-9 --to 36e-9 | awk '$1 == "pulse_s" { print $3 }')
reset_dn=$("$measure" pulse --file "$run/reset.txt" --signal "v(dn)" --threshold "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" \
    --from 25e-9 --to 36e-9 | awk '$1 == "pulse_s" { print $3 }')
[[ $reset_up =~ $number && $reset_dn =~ $number ]] || fail "no reset pulse in $run/reset.txt"
reset=$(awk -v a="$reset_up" -v b="$reset_dn" 'BEGIN { printf "%.6e", (a < b ? a : b) }')
deck pump
simulate pump
tagged "$run/pump.log" PUMP 3

# BUFFER AND DIVIDER TIMING NOISE
tagged "$run/isf_free.log" INPUT 3
read -r cm input_rise input_fall < "$run/INPUT.txt"
deck buffers -e "s|@CM@|$cm|" -e "s|@FCLK@|$(awk -v f="$f0" 'BEGIN { printf "%.6e", f / 2 }')|"
simulate buffers
tagged "$run/buffers.log" GAIN 2
tagged "$run/buffers.log" BUFFER 3
deck div16 -e "s|@PERIOD@|$(awk -v t="$period" 'BEGIN { printf "%.6e", 2 * t }')|" -e "s|@VDD@|$vdd|g"
simulate div16
tagged "$run/div16.log" DIVSLEW 2
tagged "$run/div16.log" DIVGAIN 1
tagged "$run/div16.log" DIVIDER 2

# SOURCES TABLE
echo "offset_hz,source,kind,value" > "$table"
awk -F, 'NR > 1 { printf "%.6e,core,oscillator_phase,%.6e\n", $1, $2 }' "$run/core_phase.csv" >> "$table"
source_rows() {
    "$measure" source --out "$table" "$@" > /dev/null || fail "samdip-measure source failed on $*"
}
source_rows --spectrum "$run/TAIL.txt" --name tail --kind oscillator_phase --pushing "$pushing"
cat "$run/slow_rows.csv" >> "$table"
awk '$1 == "on" { print $2, $3 }' "$run/PUMP.txt" > "$run/pump_on.txt"
awk '$1 == "idle" { print $2, $3 }' "$run/PUMP.txt" > "$run/pump_idle.txt"
source_rows --spectrum "$run/pump_on.txt" --idle "$run/pump_idle.txt" --name pump --kind pump_current \
    --fraction "$(awk -v r="$reset" -v f="$reference" 'BEGIN { print r * f }')"

# Timing noise is a stage's output noise over its gain and its input's slope at the crossing, and
# the edge rate sets where the noise above folds. The first inverter of a buffer is referred back
# through its gain at the clock to the divider's slope.
input_slope=$(awk -v a="$input_rise" -v b="$input_fall" 'BEGIN { a = a < 0 ? -a : a; b = b < 0 ? -b : b; printf "%.6e", (a < b ? a : b) }')
read -r gain_i gain_f < "$run/GAIN.txt"
div_slope=$(awk -v g="$(cat "$run/DIVGAIN.txt")" '{ s = ($1 < 0 ? -$1 : $1); t = ($2 < 0 ? -$2 : $2); printf "%.6e", g * (s < t ? s : t) }' "$run/DIVSLEW.txt")
awk '$1 == "xbuff.xa" { print $2, $3 }' "$run/BUFFER.txt" > "$run/feedback_buffer.txt"
awk '$1 == "xbufi.xa" { print $2, $3 }' "$run/BUFFER.txt" > "$run/output_buffer.txt"
source_rows --spectrum "$run/feedback_buffer.txt" --name feedback_buffer --kind feedback_timing \
    --slope "$(awk -v g="$gain_f" -v s="$input_slope" 'BEGIN { print g * s }')" --rate "$reference"
source_rows --spectrum "$run/DIVIDER.txt" --name divider --kind feedback_timing --slope "$div_slope" --rate "$reference"
source_rows --spectrum "$run/output_buffer.txt" --name output_buffer --kind output_timing \
    --slope "$(awk -v g="$gain_i" -v s="$input_slope" 'BEGIN { print g * s }')" --rate "$(awk -v f="$f0" 'BEGIN { print f / 2 }')"

rows=$(($(wc -l < "$table") - 1))
[ "$rows" -eq $((38 * 7)) ] || fail "$table has $rows rows, expected $((38 * 7))"
awk -F, -v pattern="$number" 'NR > 1 && ($1 !~ pattern || $4 !~ pattern || $4 < 0) { exit 1 }' "$table" \
    || fail "$table holds a value that is not a density"

# FIGURES
at_1mhz() { awk -F, -v s="$1" '$2 == s && $1 + 0 == 1e6 { print $4 }' "$table"; }
grep -E "^(kicks|isf_rms|isf_dc|qmax_c|tank_c_f) = " "$run/isf.txt"
echo "band = $band"
awk -v f="$f0" 'BEGIN { printf "f0_ghz = %.4f\n", f / 1e9 }'
awk -v c="$(at_1mhz core)" -v t="$(at_1mhz tail)" 'BEGIN {
    printf "pn_1mhz_dbc_core = %.2f\npn_1mhz_dbc_tail = %.2f\n", 10 * log(c / 2) / log(10), 10 * log(t / 2) / log(10) }'
awk -v k="$pushing" 'BEGIN { printf "pushing_khz_per_ua = %.2f\n", k * 1e-9 }'
awk '$1 + 0 == 1e6 { printf "tail_noise_1mhz_na = %.3f\n", sqrt($2) * 1e9 }' "$run/TAIL.txt"
awk -v r="$reset" 'BEGIN { printf "reset_ps = %.1f\n", r * 1e12 }'
awk -F, '$2 == "pump" && $1 + 0 == 1e6 { printf "pump_noise_1mhz_pa = %.3f\n", sqrt($4) * 1e12 }' "$table"
awk -v k="$slow_gain" -v n="$slow_cells" -v m="$tune_cells" \
    'BEGIN { printf "slow_gain_mhz_per_v = %.1f\nslow_cells = %d\ntune_cells = %d\n", k * 1e-6, n, m }'
awk -F, '$2 == "slow" && ($1 + 0 == 1e4 || $1 + 0 == 1e6) {
    printf "slow_noise_%s_nv = %.3f\n", ($1 + 0 == 1e4 ? "10k" : "1m"), sqrt($4) * 1e9 }' "$table"
cat "$run"/*.cpu | awk '{ total += $1 } END { printf "cpu_seconds = %.1f\n", total }'
echo "note: every figure is an estimate from .noise at frozen operating points and a measured ISF, since ngspice has no periodic noise analysis"
