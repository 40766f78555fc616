#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?}
source "$root/benches/run_cpu.sh"
vdd=${SIGNOFF_VDD:?}
measure=$root/build/bin/samdip-measure
target=3.2e9
number='^-?[0-9.]+([eE][-+]?[0-9]+)?$'

fail() {
    echo "pump: $*" >&2
    exit 1
}

[ -x "$measure" ] || fail "$measure is missing, run make measure"
grep -qi "^\.subckt samdip_vco vdd vss vctrl vslow band0 band1 band2 band3 ib pd fast outp outn" "$SIGNOFF_NETLIST" \
    || fail "samdip_vco with its fast port is not in $SIGNOFF_NETLIST"
printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > "$run/.spiceinit"

# RUN KIND
# A mismatch sample is judged on its static phase alone, and the model's
# characterisation reads the band's tuning table and the reset pulse but no noise,
# so each leaves out the decks that none of its figures need.
sample=$(sed -nE 's/^\.param[[:space:]]+MC_MM_SWITCH[[:space:]]*=[[:space:]]*([^[:space:]]*)[[:space:]]*$/\1/p' "$SIGNOFF_HEADER")
case "$sample" in
    0|1) ;;
    *) fail "$SIGNOFF_HEADER sets MC_MM_SWITCH to neither 0 nor 1" ;;
esac
if [ -z "${PUMP_FOR+set}" ]; then
    model=0
elif [ "$PUMP_FOR" = model ]; then
    model=1
else
    fail "PUMP_FOR is model or unset, not '$PUMP_FOR'"
fi
tuning=$(( model || !sample ))
if [ "$model" = 1 ]; then
    echo "pump: for the model, without the noise deck and with the detector's lock decks only" >&2
elif [ "$sample" = 1 ]; then
    echo "pump: mismatch sample, without the spur, tuning, noise and detector decks" >&2
fi
echo "mismatch_sample = $sample"

# SIMULATION
# ngspice may exit 0 after a failed analysis, so its log is read as well
simulate() {
    local TIMEFORMAT=%3U
    { time (SPICE_USERINIT_DIR=$run ngspice -b "$run/$1.sp" > "$run/$1.log" 2>&1); } 2> "$run/$1.cpu" \
        || fail "ngspice stopped on $1.sp, see $run/$1.log"
    # the kit's n-diffusion resistor card carries a tref that ngspice ignores (its tnom serves)
    if grep -qE "^\s*(Error|ERROR|Fatal|FATAL)\b|error:|aborted|interrupted|[Tt]imestep too small|no such command|ignored|Undefined parameter|Unable to open|[Tt]oo (few|many) parameters|not available or has zero length" <(grep -vF "unrecognized parameter (tref) - ignored" "$run/$1.log"); then
        fail "ngspice reported a fault in $1.sp, see $run/$1.log"
    fi
}

# deck NAME TEMPLATE [sed expressions]
deck() {
    local name=$1 template=$2
    shift 2
    sed -e "s|@HEADER@|$SIGNOFF_HEADER|; s|@NETLIST@|$SIGNOFF_NETLIST|; s|@DIR@|$run|g; s|@VDD@|$vdd|g" \
        "$@" "benches/pump/$template.sp" > "$run/$name.sp"
}

# field LOG TAG [KEY...] COLUMN: the column of the first line of LOG that starts with TAG and the keys
field() {
    local log=$1 tag=$2 column=${!#} value
    local keys=("${@:3:$#-3}")
    value=$(awk -v tag="$tag" -v keys="${keys[*]}" -v n="$column" '
        BEGIN { count = split(keys, key, " ") }
        $1 == tag { for (k = 1; k <= count; k++) if ($(k + 1) != key[k]) next; print $n; exit }' "$run/$log")
    [[ $value =~ $number ]] || fail "no $tag ${keys[*]} result in $run/$log"
    echo "$value"
}

# Code bits as control levels
bit() {
    echo $(( ($1 >> $2) & 1 )) | sed "s/1/{vdd}/"
}

# OSCILLATOR
# oscillator NAME BANDS CONTROLS: the oscillator with its divider load, every band
# at every control voltage
oscillator() {
    deck "osc-$1" oscillator -e "s|@BANDS@|$2|; s|@LEVELS@|$3|"
    simulate "osc-$1"
}

osc_freq() {
    local freq
    [ -s "$run/osc-$1-$2.dat" ] || fail "no oscillator record for band $1 at $2 V"
    freq=$("$measure" freq --file "$run/osc-$1-$2.dat" --signal 'v(outp)' --minus 'v(outn)' --from 10e-9 --to 16e-9 \
        | sed -n 's/^freq_hz = //p')
    [[ $freq =~ $number ]] || fail "no frequency for band $1 at $2 V"
    echo "$freq"
}

# volts EXPRESSION
volts() {
    awk "BEGIN { printf \"%.4f\", $1 }"
}

# BAND
# The band the calibration picks: of the bands at or above 3.2 GHz at the mid preset,
# the nearest, so the loop locks between the low and the mid preset (see the bracketing
# in benches/bracket.sh).
# The loop bench's characterisation gives its own band and trim (PUMP_BAND, PUMP_TRIM),
# and then no oscillator deck runs here, nor the spur and tuning-table decks that only
# the band's own runs feed.
mid=$(volts "0.47 * $vdd")
if [ -n "${PUMP_BAND+set}${PUMP_TRIM+set}" ]; then
    [ "${PUMP_FOR:-}" = model ] || fail "PUMP_BAND and PUMP_TRIM are for PUMP_FOR=model alone"
    for code in "${PUMP_BAND-}" "${PUMP_TRIM-}"; do
        [[ $code =~ ^(0|[1-9][0-9]?)$ ]] && [ "$code" -le 15 ] \
            || fail "PUMP_BAND and PUMP_TRIM must both be codes 0 to 15, not '${PUMP_BAND-}' and '${PUMP_TRIM-}'"
    done
    band=$PUMP_BAND
    trim=$PUMP_TRIM
    tuning=0
    echo "pump: band $band and trim $trim given, without oscillator decks" >&2
    echo "band_used = $band"
    echo "band_runs = 0"
    echo "trim_used = $trim"
else
    source "$root/benches/bracket.sh"
    measure_bands() {
        local b
        oscillator "band$(echo "$@" | tr ' ' '-')" " $*" "$mid"
        for b in "$@"; do
            echo "$b,$(osc_freq "$b" "$mid")" >> "$run/bands.csv"
        done
    }

    : > "$run/bands.csv"
    bracket_band "$run/bands.csv" "$target" measure_bands
    echo "band_used = $band"
    echo "band_freq_ghz = $(awk -v f="$(bracket_freq "$run/bands.csv" "$band")" 'BEGIN { printf "%.4f", f / 1e9 }')"
    echo "band_runs = $(bracket_runs "$run/bands.csv")"

    # TRIM
    # Kvco as KCAL counts it, from the low and the mid preset, and the trim that brings
    # the loop gain back to its value at 150 MHz/V and 1.8 V, as the loop bench takes it.
    # The mid preset's run is the band search's; the high preset is run for the band's
    # tuning table.
    preset_low=$(volts "0.39 * $vdd")
    preset_high=$(volts "0.56 * $vdd")
    oscillator presets "$band" "$preset_low $preset_high"
    freq_low=$(osc_freq "$band" "$preset_low")
    freq_mid=$(osc_freq "$band" "$mid")
    kcal=$(awk -v low="$freq_low" -v high="$freq_mid" -v vl="$preset_low" -v vh="$mid" \
        'BEGIN { printf "%.6e", (high - low) / (vh - vl) }')
    trim=$(awk -v k="$kcal" -v vdd="$vdd" 'BEGIN {
        if (!(k > 0)) exit 1
        code = int(8 + log(150e6 * 1.8 / (k * vdd)) / log(1.065) + 0.5)
        print (code < 0 ? 0 : code > 15 ? 15 : code) }') || fail "Kvco from the presets is not positive ($kcal Hz/V)"
    echo "kcal_kvco_mhz_per_v = $(awk -v k="$kcal" 'BEGIN { printf "%.2f", k / 1e6 }')"
    echo "trim_used = $trim"
fi
trims=(-e "s|@TRIM0@|$(bit "$trim" 0)|; s|@TRIM1@|$(bit "$trim" 1)|; s|@TRIM2@|$(bit "$trim" 2)|; s|@TRIM3@|$(bit "$trim" 3)|")

# CURRENTS
# UP at every trim code and 0.85 V, then at the operating code UP and UP less DN over
# the control window, and the pump idle. A mismatch sample measures UP at the operating
# code alone, for the detector-pump gain, and runs no filter deck.
short=$(( sample && !model ))
states=23
if [ "$short" = 1 ]; then
    states=3
    echo "pump: mismatch sample, UP at the operating trim alone and no filter deck" >&2
fi
awk -v trim="$trim" -v sample="$short" -v out_measures="$run/currents_measures.txt" -f benches/pump/currents.awk \
    > "$run/currents.sed" || fail "no schedule for the current deck"
deck currents currents -f "$run/currents.sed" -e "/@MEASURES@/{r $run/currents_measures.txt" -e "d}"
simulate currents

if [ "$short" = 0 ]; then
    for code in $(seq 0 15); do
        echo "ip_ua_trim$code = $(awk -v i="$(field currents.log UP "$code" 0.85 4)" 'BEGIN { printf "%.2f", i * 1e6 }')"
    done
    # DN less UP over UP, with DN from UP less the difference
    for control in 0.5 0.85 1.2; do
        up=$(field currents.log UP "$trim" "$control" 4)
        net=$(field currents.log NET "$trim" "$control" 4)
        awk -v u="$up" -v n="$net" -v c="$control" 'BEGIN {
            name = (c == 0.85 ? "mismatch_pct" : "mismatch_" c "_pct"); sub(/\./, "v", name)
            printf "%s = %.3f\n", name, -100 * n / u }'
    done
fi
awk -v states="$states" '$1 == "UP" || $1 == "NET" || $1 == "IDLE" {
        if (NF != 5 || $4 !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ || $5 !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) exit 1
        if ($1 == "UP") { d = ($4 - $5) / $4; if (d < 0) d = -d; if (d > worst) worst = d }
        n++ }
    END { if (n != states) exit 1; printf "current_settle_pct = %.3f\n", 100 * worst
          if (worst > 0.01) exit 2 }' "$run/currents.log" \
    || fail "the current deck did not settle or gave too few results, see $run/currents.log"

# FILTER
if [ "$short" = 0 ]; then
    pump_leak=$(field currents.log IDLE "$trim" 0.85 4)
    deck filter filter
    simulate filter
    awk -v pump="$pump_leak" -v filter="$(field filter.log LEAK 2)" \
        'BEGIN { printf "leak_na = %.3g\n", (pump + filter) * 1e9 }'
    echo "r1_kohm = $(awk -v r="$(field filter.log FILTER 2)" 'BEGIN { printf "%.3f", r / 1e3 }')"
    echo "c1_pf = $(awk -v c="$(field filter.log FILTER 3)" 'BEGIN { printf "%.3f", c * 1e12 }')"
    echo "c2_pf = $(awk -v c="$(field filter.log FILTER 4)" 'BEGIN { printf "%.4f", c * 1e12 }')"
    for level in low mid high; do
        echo "preset_${level}_v = $(volts "$(field filter.log LEVEL "$level" 3)")"
    done
fi

# STATIC PHASE
# The loop's operating points: the operating trim at the ends and middle of the
# control window. Feedback edges follow the reference by the parameter o<k> in cycle k.
fb=$(awk 'BEGIN {
    printf "0 0"
    for (k = 0; k < 14; k++)
        printf " {%gn+o%d} 0 {%gn+o%d} {vdd} {%gn+o%d} {vdd} {%gn+o%d} 0", \
            1002.5 + 10 * k, k, 1002.53 + 10 * k, k, 1007.5 + 10 * k, k, 1007.53 + 10 * k, k
}')
bands=(-e "s|@BAND0@|$(bit "$band" 0)|; s|@BAND1@|$(bit "$band" 1)|; s|@BAND2@|$(bit "$band" 2)|; s|@BAND3@|$(bit "$band" 3)|")
for control in 0.5 0.85 1.2; do
    name=pump-${control/./v}
    deck "$name" pump -e "s|@FB@|$fb|; s|@VCTRL@|$control|g; s|@NAME@|${control/./v}|" "${trims[@]}" "${bands[@]}"
    simulate "$name"
done

# The detector-pump gain g is the slope of the net charge per cycle against the
# feedback offset at the zero-charge point, over the UP current at the same trim
# and control voltage.
for control in 0.5 0.85 1.2; do
    name=pump-${control/./v}
    suffix=$([ "$control" = 0.85 ] && echo "" || echo "_${control/./v}")
    slope=$(field "$name.log" SEARCH 5)
    awk -v s="$slope" 'BEGIN { exit !(s > 20e-18 / 1e-12) }' \
        || fail "net charge does not rise with the offset at $control V (slope $slope C/s), see $run/$name.log"
    awk -v x="$(field "$name.log" VERIFY 3)" -v q="$(field "$name.log" VERIFY 2)" -v s="$slope" \
        -v up="$(field currents.log UP "$trim" "$control" 4)" -v suffix="$suffix" 'BEGIN {
        printf "static_offset_ps%s = %.2f\n", suffix, x * 1e12
        printf "search_residual_ps%s = %.3f\n", suffix, q / s * 1e12
        printf "pump_gain_g%s = %.4f\n", suffix, s / up }'
done | tee "$run/static.txt"
awk '$1 ~ /^static_offset_ps/ { x = $3 < 0 ? -$3 : $3; if (x > worst) worst = x; n++ }
     END { if (n != 3) exit 1; printf "static_phase_ps = %.2f\n", worst }' "$run/static.txt" \
    || fail "a static offset is missing"
search=$(volts "$(field pump-0v85.log SEARCH 7)")
echo "search_vctrl_v = $search"

# SPUR
# Kvco of the operating band over 0.1 V around the search's own control voltage
if [ "$tuning" = 1 ]; then
    below=$(volts "$search - 0.05")
    above=$(volts "$search + 0.05")
    oscillator kvco "$band" "$below $above"
    kvco=$(awk -v low="$(osc_freq "$band" "$below")" -v high="$(osc_freq "$band" "$above")" \
        -v vl="$below" -v vh="$above" 'BEGIN { printf "%.6e", (high - low) / (vh - vl) }')
    awk -v k="$kvco" 'BEGIN { exit !(k > 0) }' || fail "Kvco at $search V is not positive ($kvco Hz/V)"
    "$measure" spur --file "$run/ripple-0v85.txt" --signal "v(vctrl)" --fref 100e6 --kvco "$kvco" \
        --from 1.04e-6 --to 1.09e-6 > "$run/spur.txt" || fail "samdip-measure spur failed on $run/ripple-0v85.txt"
    grep -E "^(ripple_mv|spur_dbc) = " "$run/spur.txt"
    echo "kvco_used = $(awk -v k="$kvco" 'BEGIN { printf "%.2f", k / 1e6 }')"
fi

# TUNING TABLE
# The operating band's curve for the model, finer than the oscillator bench's three
# points where the loop works: the presets, the search's pair, and a pair 30 mV either
# side of the 3.2 GHz point that the low and mid presets predict. Points within 10 mV
# of one already kept are dropped.
if [ "$tuning" = 1 ]; then
    lock=$(awk -v fl="$freq_low" -v fm="$freq_mid" -v vl="$preset_low" -v vm="$mid" -v f="$target" 'BEGIN { v = vl + (f - fl) * (vm - vl) / (fm - fl)
            if (v < vl - 0.15) v = vl - 0.15; if (v > vm + 0.15) v = vm + 0.15; printf "%.4f", v }')
    oscillator lock "$band" "$(volts "$lock - 0.03") $(volts "$lock + 0.03")"
    for level in "low $preset_low" "mid $mid" "high $preset_high" "search_below $below" "search_above $above" \
        "lock_below $(volts "$lock - 0.03")" "lock_above $(volts "$lock + 0.03")"; do
        set -- $level
        echo "$1 $2 $(osc_freq "$band" "$2")"
    done | sort -g -k2 | awk 'BEGIN { print "level,vctrl_v,freq_hz" }
        NR == 1 || $2 - v >= 0.01 { if (NR > 1 && !($3 > f)) exit 1; print $1 "," $2 "," $3; v = $2; f = $3 }' \
        > "$run/tuning.csv" || fail "the band's tuning table does not rise, see $run/osc-lock.log"
    echo "tuning_lock_v = $lock"
    echo "tuning_points = $(($(wc -l < "$run/tuning.csv") - 1))"
fi

# NOISE
# Pump output current at lock, both sides on (the reset overlap) and idle
if [ "$model" = 0 ] && [ "$sample" = 0 ]; then
    deck noise noise -e "s|@VCTRL@|$search|" "${trims[@]}"
    simulate noise
    for state in on idle; do
        awk -v state="$state" '$1 == "STATE" && $2 == state { found = 1; exit !($3 > 0.2 && $3 < 1.0) }
            END { if (!found) exit 1 }' "$run/noise.log" \
            || fail "the pump's reference taps are off their operating point in the noise deck ($state), see $run/noise.log"
        [ "$(wc -l < "$run/noise_$state.txt")" -eq 41 ] || fail "noise record $state is not 41 points, see $run/noise.log"
    done
    paste "$run/noise_on.txt" "$run/noise_idle.txt" | awk 'BEGIN { print "offset_hz,on_a2_per_hz,idle_a2_per_hz" }
        { if ($1 != $3 || !($2 > 0) || !($4 > 0)) exit 1; printf "%.6e,%.6e,%.6e\n", $1, $2, $4 }' \
        > "$run/pump_noise.csv" || fail "the noise records do not line up, see $run/noise.log"
fi

# DETECTOR CASES
# The model reads the reset pulse alone, which the two lock decks give.
cases=()
[ "$model" = 1 ] && cases=(lock)
if [ "$model" = 1 ] || [ "$sample" = 0 ]; then
    bash benches/pfd_cases.sh "${cases[@]}" > "$run/pfd.txt" || fail "benches/pfd_cases.sh failed"
    cat "$run/pfd.txt"
    reset=$(awk '$1 == "reset_ps" { print $3 }' "$run/pfd.txt")
    [[ $reset =~ $number ]] || fail "no reset pulse from benches/pfd_cases.sh"
    echo "pump_on_fraction = $(awk -v r="$reset" 'BEGIN { printf "%.5f", r * 1e-12 / 10e-9 }')"
fi

awk '{ total += $1 } END { printf "cpu_seconds = %.1f\n", total }' "$run"/*.cpu
cpus=("$run"/*.cpu)
[ -d "$run/pfd" ] && cpus+=("$run"/pfd/*.cpu)
cat "${cpus[@]}" | awk '{ total += $1 } END { printf "bench_cpu_s = %.1f\n", total }'
run_cpu "$run/times.txt"
