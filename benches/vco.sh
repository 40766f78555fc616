#!/bin/bash
set -euo pipefail

dir=$SIGNOFF_DIR
source benches/run_cpu.sh
measure=build/bin/samdip-measure
table=$dir/bands.csv
vdd=$SIGNOFF_VDD
number='^-?[0-9.]+([eE][-+]?[0-9]+)?$'

fail() {
    echo "vco: $*" >&2
    exit 1
}

[ -x "$measure" ] || fail "$measure is missing, build it with make measure"

# DECKS
# ngspice gets the same start-up options as sign-off's own decks
printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > "$dir/.spiceinit"
deck() {
    sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" \
        -e "s|@VDD@|$vdd|g" -e "s|@DIR@|$dir|g" "$@"
}

# ngspice may exit 0 after a failed analysis, so its log is read as well
simulate() {
    local TIMEFORMAT=%3U
    { time SPICE_USERINIT_DIR=$dir ngspice -b "$dir/$1.cir" > "$dir/$1.log" 2>&1; } 2> "$dir/$1.cpu" \
        || fail "ngspice stopped on $1.cir, see $dir/$1.log"
    # the junction diodes of the bias resistors (res_generic_nd, res_iso_pw) report a disabled IKR at load
    if grep -qiE "error|fatal|too small|aborted" <(grep -vF "IKR too small - model effect disabled" "$dir/$1.log"); then
        fail "ngspice reported a fault in $1.cir, see $dir/$1.log"
    fi
}

# frequency of a differential tank record over a window
frequency() {
    local value
    value=$("$measure" freq --file "$1" --signal 'v(outp)' --minus 'v(outn)' --from "$2" --to "$3" \
            | sed -n 's/^freq_hz = //p')
    [[ $value =~ $number ]] || fail "no frequency in $1 from $2 to $3"
    echo "$value"
}

# BAND SWEEP
deck benches/vco/bands.cir > "$dir/bands.cir"
simulate bands
grep '^RUN ' "$dir/bands.log" > "$dir/runs.txt" || true
grep '^GAIN ' "$dir/bands.log" > "$dir/gain.txt" || true
grep '^OFF ' "$dir/bands.log" > "$dir/off.txt" || true

# A run whose measurement failed prints a name in place of a number.
if [ "$(wc -l < "$dir/runs.txt")" -ne 48 ] || [ "$(wc -l < "$dir/gain.txt")" -ne 4 ] \
   || [ "$(wc -l < "$dir/off.txt")" -ne 96 ]; then
    fail "expected 48 transient, 96 off-switch and 4 loop-gain results, see $dir/bands.log"
fi
while read -r tag b vc rest; do
    for value in $rest; do
        [[ $value =~ $number ]] || fail "band $b at vctrl $vc has no $tag result, see $dir/bands.log"
    done
done < <(cat "$dir/runs.txt" "$dir/gain.txt" "$dir/off.txt")

# FREQUENCIES
echo "band,vctrl,freq_hz" > "$table"
while read -r tag b vc rest; do
    echo "$b,$vc,$(frequency "$dir/wave-$b-$vc.txt" 8e-9 12e-9)" >> "$table"
done < "$dir/runs.txt"

# BAND FIGURES
"$measure" bands --table "$table"
awk '{ if (NR == 1 || $4 < swing) swing = $4
       if (NR == 1 || $6 < tail) tail = $6
       if (NR == 1 || $5 < low) low = $5
       if (NR == 1 || $5 > high) high = $5
       if (NR == 1 || $7 > current) current = $7
       if (NR == 1 || $9 > oxide) oxide = $9
       shift = ($10 < 0) ? -$10 : $10
       if (NR == 1 || shift > drift) drift = shift }
     END { printf "swing_v = %.4f\ntail_vds_v = %.4f\ntank_cm_min_v = %.4f\ntank_cm_max_v = %.4f\n", swing, tail, low, high
           printf "current_ma = %.3f\noxide_max_v = %.4f\nvctrl_shift_mv = %.2f\n", 1e3 * current, oxide, 1e3 * drift
           printf "oxide_margin_v = %.4f\n", vdd - oxide }' vdd="$SIGNOFF_VDD" "$dir/runs.txt"
awk '{ if (NR == 1 || $5 > vgs) vgs = $5 } END { printf "switch_off_vgs_max_v = %.4f\n", vgs }' "$dir/off.txt"
awk '{ if (NR == 1 || $4 < gain) gain = $4 } END { printf "loop_gain = %.3f\n", gain }' "$dir/gain.txt"
awk -F, '$2 == 0.85 { printf "f_band%d_ghz = %.4f\n", $1, $3 / 1e9 }' "$table"
awk -F, 'NR > 1 { point = ($2 == 0.5) ? "lo" : ($2 == 0.85) ? "mid" : ($2 == 1.2) ? "hi" : ""
                  if (point == "") { print "vco: vctrl " $2 " in the table" > "/dev/stderr"; exit 1 }
                  printf "f_band%d_%s_ghz = %.4f\n", $1, point, $3 / 1e9 }' "$table"

# BAND NEAREST 3.2 GHZ AT 0.85 V
band=$(awk -F, '$2 == 0.85 { d = $3 - 3.2e9; if (d < 0) d = -d; if (best == "" || d < best) { best = d; b = $1 } }
                END { print b }' "$table")
[[ $band =~ ^[0-9]+$ ]] || fail "no band at vctrl 0.85 V in $table"
echo "centre_band = $band"
awk -v b="$band" '$2 == b && $3 == 0.85 { printf "vctrl_ripple_mv = %.3f\n", 1e3 * $8 }' "$dir/runs.txt"

# OPERATING BAND
# the band BAND keeps at the mid preset, at its own 3.2 GHz control voltage
awk -v vdd="$vdd" -f benches/vco/operating_point.awk "$table" > "$dir/operating.txt"
cat "$dir/operating.txt"
operating_band=$(sed -n 's/^supply_band = //p' "$dir/operating.txt")
operating_vctrl=$(sed -n 's/^supply_vctrl_v = //p' "$dir/operating.txt")
[[ $operating_band =~ ^[0-9]+$ ]] && [[ $operating_vctrl =~ $number ]] || fail "no operating band in $dir/operating.txt"

# PUSHING AND CONTROL CAPACITANCE AT THAT BAND
# with the supply pushing at the operating band in the same deck
bits=()
for k in 0 1 2 3; do
    level=0
    (( (band >> k) & 1 )) && level=$vdd
    bits+=(-e "s|@BIT$k@|$level|")
    level=0
    (( (operating_band >> k) & 1 )) && level=$vdd
    bits+=(-e "s|@OPBIT$k@|$level|")
done
deck "${bits[@]}" -e "s|@OPVCTRL@|$operating_vctrl|" benches/vco/push.cir > "$dir/push.cir"
simulate push
grep '^PUSH ' "$dir/push.log" > "$dir/push.txt" || true
grep '^CVAR ' "$dir/push.log" > "$dir/cvar.txt" || true
grep '^SUPPLYRUN ' "$dir/push.log" > "$dir/supply_runs.txt" || true
[ "$(wc -l < "$dir/push.txt")" -eq 3 ] && [ "$(wc -l < "$dir/cvar.txt")" -eq 1 ] && [ "$(wc -l < "$dir/supply_runs.txt")" -eq 2 ] \
    || fail "expected 3 pushing, 1 capacitance and 2 supply results, see $dir/push.log"
while read -r tag step value; do
    [[ $value =~ $number ]] || fail "no $tag result at step $step, see $dir/push.log"
done < <(cat "$dir/push.txt" "$dir/cvar.txt" | sed 's/^CVAR /CVAR - /')
low=$(frequency "$dir/push-1u.txt" 8e-9 12e-9)
high=$(frequency "$dir/push1u.txt" 8e-9 12e-9)
f084=$(frequency "$dir/steps.txt" 16e-9 24e-9)
f086=$(frequency "$dir/steps.txt" 28e-9 36e-9)
awk -v low="$low" -v high="$high" '
    $2 == "-1u" { ilow = $3 } $2 == "1u" { ihigh = $3 } $2 == 0 { inominal = $3 }
    END { if (ihigh <= ilow) { print "vco: the tail current did not rise with the reference" > "/dev/stderr"; exit 1 }
          printf "tail_current_ma = %.4f\n", 1e3 * inominal
          printf "pushing_khz_per_ua = %.3f\n", (high - low) / (1e6 * (ihigh - ilow)) / 1e3 }' "$dir/push.txt"
awk -v f084="$f084" -v f086="$f086" '{ printf "cvar_pf = %.4f\nkvco_local_mhz_per_v = %.1f\n", 1e12 * $2, (f086 - f084) / 0.02 / 1e6 }' "$dir/cvar.txt"

# SUPPLY PUSHING
while read -r tag side supply rest; do
    echo "SUPPLY $supply $(frequency "$dir/supply$side.txt" 8e-9 12e-9) $rest"
done < "$dir/supply_runs.txt" > "$dir/supply.txt"
awk -f benches/vco/supply_pushing.awk "$dir/supply.txt"

# SLOW PATH
# drift hold at the temperature and supply ends, slow varactor gain at the band above, and the
# integrator's time constant, offset and hold
deck -e "s|@BAND@|$band|g" benches/vco/drift.cir > "$dir/drift.cir"
simulate drift
deck benches/vco/slow.cir > "$dir/slow.cir"
simulate slow
awk -f benches/vco/slow_figures.awk "$dir/drift.log" "$dir/slow.log"

# TAIL-CURRENT NOISE
deck "${bits[@]}" benches/vco/noise.cir > "$dir/noise.cir"
simulate noise
awk -v csv="$dir/tail_noise.csv" -v name=tail_noise_na -f benches/vco/tail_noise.awk "$dir/noise-filter.raw"
awk -v csv="$dir/tail_noise_bypass.csv" -v name=tail_noise_bypass_na -f benches/vco/tail_noise.awk "$dir/noise-bypass.raw"

# CPU
cat "$dir/bands.cpu" "$dir/push.cpu" "$dir/drift.cpu" "$dir/slow.cpu" "$dir/noise.cpu" | awk '{ total += $1 } END { printf "ngspice_cpu_s = %.1f\n", total }'
run_cpu "$dir/times.txt"
