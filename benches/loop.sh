#!/bin/bash
set -euo pipefail

dir=$SIGNOFF_DIR
root=$PWD
measure=$root/build/bin/samdip-measure
vdd=$SIGNOFF_VDD
trim=8
pdk=${PDK_ROOT:-/opt/pdk}/sky130A

# The behavioural and swap runs under bench/ put a partly behavioural top and
# their own deck in place of the real ones, and may fix the band.
top=${LOOP_TOP:-$root/analog/samdip_top.spice}
extra=${LOOP_EXTRA:-}
band=${LOOP_BAND:-}
template=${LOOP_DECK:-$root/benches/loop/loop.sp}

fail() {
    echo "$1" >&2
    exit 1
}

[ -x "$measure" ] || fail "$measure is missing, build it with make measure"
# a copy, so an edit during the run cannot split the pre-run from the loop run
if ! [ "$top" -ef "$dir/top.spice" ]; then
    cp "$top" "$dir/top.spice" || fail "$top is missing"
fi
top=$dir/top.spice
printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > "$dir/.spiceinit"
awk '/^\.subckt sky130_fd_sc_hd__clkinv_4 /,/^\.ends/' \
    "$pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > "$dir/phy_buffer.spice"
[ -s "$dir/phy_buffer.spice" ] || fail "sky130_fd_sc_hd__clkinv_4 not found under $pdk"

# Runs one deck and checks that its record reaches the stop time.
simulate() {
    local name=$1 stop=$2
    if ! SPICE_USERINIT_DIR=$dir ngspice -b "$dir/$name.sp" > "$dir/$name.log" 2>&1; then
        fail "ngspice stopped on $name, see $dir/$name.log"
    fi
    if [ -n "$stop" ]; then
        [ -s "$dir/$name.dat" ] || fail "$name wrote no record, see $dir/$name.log"
        tail -n 1 "$dir/$name.dat" | awk -v stop="$stop" '{ exit !($1 >= 0.999 * stop) }' \
            || fail "$name ended early, see $dir/$name.log"
    fi
}

# Frequency of the oscillator in one band record, after its start-up
band_frequency() {
    "$measure" freq --file "$1" --signal 'v(outp)' --minus 'v(outn)' --from 10e-9 --to 16e-9 \
        | sed -n 's/^freq_hz = //p'
}

# BAND SEARCH
# Every band at the mid preset, oscillator and divider alone
if [ -z "$band" ]; then
    sed -e "s|@HEADER@|$SIGNOFF_HEADER|; s|@NETLIST@|$SIGNOFF_NETLIST|; s|@DIR@|$dir|g" \
        -e "s|@VDD@|$vdd|g; s|@BANDS@|0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15|" \
        "$root/benches/loop/bands.sp" > "$dir/bands.sp"
    simulate bands ""
    echo "band,freq_hz" > "$dir/bands.csv"
    for b in $(seq 0 15); do
        [ -s "$dir/band-$b.dat" ] || fail "band $b wrote no record, see $dir/bands.log"
        freq=$(band_frequency "$dir/band-$b.dat")
        [ -n "$freq" ] || fail "no frequency for band $b"
        echo "$b,$freq" >> "$dir/bands.csv"
    done
    band=$(awk -F, 'NR > 1 { d = $2 - 3.2e9; if (d < 0) d = -d
                             if (best == "" || d < best) { best = d; b = $1 } }
                    END { print b }' "$dir/bands.csv")
    awk -F, -v b="$band" '$1 == b { printf "band_freq_ghz = %.4f\n", $2 / 1e9 }' "$dir/bands.csv"

    # TRIM
    # The chosen band at the low and the high preset, as KCAL counts it. The
    # count difference scales with VDD times Kvco, and the trim steps by 1.065
    # to bring the loop gain back to its value at 150 MHz/V and 1.8 V.
    for level in 0.39 0.56; do
        mkdir -p "$dir/kcal-$level"
        sed -e "s|@HEADER@|$SIGNOFF_HEADER|; s|@NETLIST@|$SIGNOFF_NETLIST|; s|@DIR@|$dir/kcal-$level|g" \
            -e "s|@VDD@|$vdd|g; s|@BANDS@|$band|; s|{0.47\*vdd}|{$level*vdd}|" \
            "$root/benches/loop/bands.sp" > "$dir/kcal-$level.sp"
        grep -q "{$level\*vdd}" "$dir/kcal-$level.sp" || fail "no preset level in kcal-$level.sp"
        simulate "kcal-$level" ""
        [ -s "$dir/kcal-$level/band-$band.dat" ] || fail "kcal-$level wrote no record"
        band_frequency "$dir/kcal-$level/band-$band.dat" > "$dir/kcal-$level.freq"
        [ -s "$dir/kcal-$level.freq" ] || fail "no frequency at the preset $level"
    done
    trim=$(awk -v vdd="$vdd" -v low="$(cat "$dir/kcal-0.39.freq")" -v high="$(cat "$dir/kcal-0.56.freq")" 'BEGIN {
        kvco = (high - low) / ((0.56 - 0.39) * vdd)
        if (kvco <= 0) exit 1
        code = 8 + log(150e6 * 1.8 / (kvco * vdd)) / log(1.065)
        code = int(code + 0.5)
        print (code < 0 ? 0 : code > 15 ? 15 : code)
        printf "kcal_kvco_mhz_per_v = %.2f\n", kvco / 1e6 > "/dev/stderr" }' 2> "$dir/kcal.txt") \
        || fail "Kvco from the presets is not positive"
    cat "$dir/kcal.txt"
fi

deck() {
    local keep_extra="s|@EXTRA@|$extra|"
    [ -n "$extra" ] || keep_extra="/@EXTRA@/d"
    sed -e "s|@HEADER@|$SIGNOFF_HEADER|; s|@NETLIST@|$SIGNOFF_NETLIST|; $keep_extra" \
        -e "s|@TOP@|$top|; s|@DIR@|$dir|g; s|@NAME@|$1|g; s|@STOP@|$2|; s|@MEASURE@|$3|" \
        "$template" > "$dir/$1.sp"
}

# PRE-RUN
# Presets held and the detector idle, to find where the feedback edges fall. The
# loop run repeats this stretch exactly, because its first reference edge comes later.
awk -v mode=prerun -v vdd="$vdd" -v band="$band" -v trim=$trim -f "$root/benches/loop/stimulus.awk" \
    /dev/null > "$dir/stimulus-prerun.spice"
deck prerun 150n ""
simulate prerun 150e-9
"$measure" phase --file "$dir/prerun.dat" --ref 'v(fbclk)' --fb 'v(fbclk)' --out "$dir/prerun_edges.csv"

# LOOP
awk -F, 'NR > 1 { print $1 }' "$dir/prerun_edges.csv" \
    | awk -v mode=loop -v vdd="$vdd" -v band="$band" -v trim=$trim -v out_plan="$dir/plan.txt" \
        -f "$root/benches/loop/stimulus.awk" > "$dir/stimulus-loop.spice"
deck loop 3.5u "meas tran supply_current avg i(vdd) from=1.8u to=2.0u"
simulate loop 3.5e-6

# LOCK
"$measure" lock --file "$dir/loop.dat" --ref 'v(ref)' --fb 'v(fbclk)' --window 1.8e-6:2.0e-6 \
    --band 10e-12 --mean-max 100e-12 > "$dir/lock.txt"
"$measure" lock --file "$dir/loop.dat" --ref 'v(ref)' --fb 'v(fbclk)' --window 3.4e-6:3.5e-6 \
    > "$dir/lock_end.txt"
"$measure" phase --file "$dir/loop.dat" --ref 'v(ref)' --fb 'v(fbclk)' --out "$dir/lock_phase.csv"
grep -v '^cycles' "$dir/lock.txt"

# STEP RESPONSE
# What is left of the 0.2% period step at the end, against the locked mean before it
awk '$1 == "mean_ps" { if (FILENAME == ARGV[2]) last = $3; else before = $3 }
     END { printf "step_residual_ps = %.2f\n", last - before }' "$dir/lock.txt" "$dir/lock_end.txt"

# START
compared=$(awk '$1 == "compared_s" { print $2 }' "$dir/plan.txt")
awk -F, -v t="$compared" 'NR > 1 && $1 > t - 1e-9 { printf "start_error_ps = %.1f\n", 1e12 * $2; exit }' \
    "$dir/lock_phase.csv"

# POWER AND CPU
awk -v vdd="$vdd" '$1 == "supply_current" { printf "power_mw = %.3f\n", -1e3 * vdd * $3; found = 1 }
                   END { exit !found }' "$dir/loop.log" || fail "no supply current in $dir/loop.log"
awk '/^Total analysis time/ { printf "cpu_s = %.1f\n", $NF; found = 1 }
     /^Transient timepoints/ { printf "time_points = %d\n", $NF }
     END { exit !found }' "$dir/loop.log" || fail "no analysis time in $dir/loop.log"
echo "band_used = $band"
echo "trim_used = $trim"

# PLOT DATA
# vctrl carries the tank's second harmonic, so it is averaged over 1 ns bins.
awk 'NR == 1 { print "time_s,vctrl_v"; next }
     NR > 2 { area += 0.5 * ($4 + last) * ($1 - then); span += $1 - then }
     { then = $1; last = $4 }
     span >= 1e-9 { printf "%.6e,%.6f\n", $1 - span / 2, area / span; area = 0; span = 0 }' \
    "$dir/loop.dat" > "$dir/lock_vctrl.csv"
