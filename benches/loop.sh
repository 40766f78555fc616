#!/bin/bash
set -euo pipefail

dir=$SIGNOFF_DIR
root=$PWD
source "$root/benches/run_cpu.sh"
source "$root/benches/job_status.sh"
measure=$root/build/bin/samdip-measure
model=$root/build/bin/samdip-model
vdd=$SIGNOFF_VDD
trim=8
pdk=${PDK_ROOT:-/opt/pdk}/sky130A

# The whole transistor deck runs for 3.5 us, over 30 minutes a corner, so sign-off
# takes the two runs that stand in for it: a settling run with the oscillator and
# dividers fitted, and ten reference cycles on transistors alone, started in lock.
# LOOP_MODE=whole runs the whole deck (make loop, and the behavioural runs under bench/).
mode=${LOOP_MODE:-substitute}
case "$mode" in
    whole|substitute) ;;
    *) echo "LOOP_MODE must be whole or substitute, not $mode" >&2; exit 1 ;;
esac

# The behavioural runs under bench/ put a partly behavioural top in place of the
# real one and may fix the band.
top=${LOOP_TOP:-$root/analog/samdip_top.spice}
extra=${LOOP_EXTRA:-}
band=${LOOP_BAND:-}
template=$root/benches/loop/loop.sp
record_end=$root/benches/loop/record_end.awk
levels="0.25 0.39 0.47 0.56 0.70"

fail() {
    echo "$1" >&2
    exit 1
}

# Progress on stderr, which signoff keeps in the run's command.log
stage() {
    echo "$(date +%T) loop: $*" >&2
}

[ -x "$measure" ] || fail "$measure is missing, build it with make measure"
[ -x "$model" ] || fail "$model is missing, build it with make model"
# a copy, so an edit during the run cannot split a pre-run from its loop run
if ! [ "$top" -ef "$dir/top.spice" ]; then
    cp "$top" "$dir/top.spice" || fail "$top is missing"
fi
top=$dir/top.spice
printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > "$dir/.spiceinit"
awk '/^\.subckt sky130_fd_sc_hd__clkinv_4 /,/^\.ends/' \
    "$pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > "$dir/phy_buffer.spice"
[ -s "$dir/phy_buffer.spice" ] || fail "sky130_fd_sc_hd__clkinv_4 not found under $pdk"

# RUNS
# Every deck runs in the background and stays listed in running until it has been
# waited on, so that a failure stops the decks still going beside it.
declare -A running=()

# Each deck runs in a process group of its own with its exit status in a file (see
# job_status), and the ten-cycle subshell is stopped by its own pid.
stop_runs() {
    local name
    for name in "${!running[@]}"; do
        kill -- -"${running[$name]}" 2> /dev/null || kill "${running[$name]}" 2> /dev/null || true
    done
    running=()
}

launch() {
    local name=$1
    job_start "$dir/$name.status" env SPICE_USERINIT_DIR="$dir" ngspice -b "$dir/$name.sp" > "$dir/$name.log" 2>&1
    running[$name]=$!
}

# Waits for one deck and checks that its record reaches the stop time. The record
# is the deck's own unless a third argument names another.
finish() {
    local name=$1 stop=$2 record=${3:-$dir/$1.dat} status=0
    job_status "${running[$name]}" "$dir/$name.status" || status=$?
    unset "running[$name]"
    [ "$status" -eq 0 ] || fail "ngspice stopped on $name, see $dir/$name.log"
    [ -s "$record" ] || fail "$name wrote no record $record, see $dir/$name.log"
    awk -v stop="$stop" -f "$record_end" "$record" || fail "$name ended early, see $dir/$name.log"
}

simulate() {
    launch "$1"
    finish "$1" "$2"
}

# Starts the oscillator, dividers and buffers alone, at the given bands and control
# levels (fractions of VDD), with records in the given folder. Optional: stop time,
# and a step of the control voltage (V) with its time. finish waits for it.
oscillator() {
    local name=$1 folder=$2 bands=$3 levels=$4 stop=${5:-16e-9} step=${6:-0} step_at=${7:-14e-9}
    local step_end
    step_end=$(awk -v t="$step_at" 'BEGIN { printf "%.6e", t + 50e-12 }')
    mkdir -p "$dir/$folder"
    sed -e "s|@HEADER@|$SIGNOFF_HEADER|; s|@NETLIST@|$SIGNOFF_NETLIST|; s|@PHY@|$dir/phy_buffer.spice|" \
        -e "s|@DIR@|$dir/$folder|g; s|@VDD@|$vdd|g; s|@BANDS@|$bands|; s|@LEVELS@|$levels|" \
        -e "s|@STOP@|$stop|; s|@STEP@|$step|; s|@STEP_AT@|$step_at|; s|@STEP_END@|$step_end|" \
        "$root/benches/loop/bands.sp" > "$dir/$name.sp"
    launch "$name"
}

# Frequency of the oscillator in one record, over a window after its start-up
band_frequency() {
    [ -s "$1" ] || fail "$1 is missing, see the oscillator runs' logs"
    local freq
    freq=$("$measure" freq --file "$1" --signal 'v(outp)' --minus 'v(outn)' --from "$2" --to "$3" \
        | sed -n 's/^freq_hz = //p')
    [ -n "$freq" ] || fail "no frequency in $1"
    echo "$freq"
}

# Writes a loop deck: name, stop time, largest step, top, measure line, probes, and
# for a paused run the pause time
deck() {
    local keep_extra="s|@EXTRA@|$extra|" kick="" probes=$6 pause=${7:-}
    local stimulus=$dir/stimulus-$1.spice keep_pause="/^@PAUSE@ /d"
    [ -n "$extra" ] || keep_extra="/@EXTRA@/d"
    grep -q 'samdip_vco$' "$4" || kick="/^Ikick/d"
    has_pump "$4" && probes="$probes $tap_probe"
    if [ -n "$pause" ]; then
        stimulus=$dir/stimulus-$1-prerun.spice
        keep_pause="s|^@PAUSE@ ||; s|@PAUSE_AT@|$pause|"
    fi
    sed -e "s|@HEADER@|$SIGNOFF_HEADER|; s|@NETLIST@|$SIGNOFF_NETLIST|; $keep_extra; $kick; $keep_pause" \
        -e "s|@TOP@|$4|; s|@STIMULUS@|$stimulus|; s|@DIR@|$dir|g; s|@NAME@|$1|g; s|@STOP@|$2|; s|@TMAX@|$3|" \
        -e "s|@MEASURE@|$5|; s|@PROBES@|$probes|g" \
        "$template" > "$dir/$1.sp"
}

# PUMP OPERATING POINT
# The kit's resistor lets an operating point put the pump's reference taps far
# outside the rails (see the pump's note on false operating points), and a loop
# deck starts from one. Where the top holds the transistor pump, each run records
# tap0 and fails unless it starts within 0.2 to 1.0 V.
tap_probe="v(xtop.xcp.tap0)"

has_pump() {
    grep -q '^xcp .* samdip_cp$' "$1"
}

check_taps() {
    local name=$1 deck_top=$2 tap
    has_pump "$deck_top" || return 0
    tap=$(awk -v probe="$tap_probe" 'NR == 1 { for (k = 1; k <= NF; k++) if ($k == probe) column = k; next }
            column && $column ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { print $column + 0; exit }' "$dir/$name.dat")
    [ -n "$tap" ] || fail "no $tap_probe in $dir/$name.dat"
    awk -v tap="$tap" 'BEGIN { exit !(tap >= 0.2 && tap <= 1.0) }' \
        || fail "$name started from a false pump operating point, tap0 at $tap V, see $dir/$name.log"
    echo "$name tap0 at the operating point: $tap V" >&2
}

# Pre-run with the detector idle, to find where the feedback edges fall, then
# the loop run, which repeats that stretch exactly before its first reference edge.
# Arguments: name, top, largest step, pre-run stop, loop stop, measure line,
# probes, then stimulus settings as awk assignments.
closed_loop() {
    local name=$1 deck_top=$2 tmax=$3 prerun_stop=$4 stop=$5 measure_line=$6 probes=$7
    shift 7
    local settings=(-v vdd="$vdd" -v band="$band" -v trim="$trim")
    for setting in "$@"; do
        settings+=(-v "$setting")
    done

    awk -v mode=prerun "${settings[@]}" -f "$root/benches/loop/stimulus.awk" \
        /dev/null > "$dir/stimulus-$name-prerun.spice"
    cat "$dir/initial-$name.spice" >> "$dir/stimulus-$name-prerun.spice"
    deck "$name-prerun" "$prerun_stop" "$tmax" "$deck_top" "" ""
    stage "$name pre-run to $prerun_stop s"
    simulate "$name-prerun" "$prerun_stop"
    check_taps "$name-prerun" "$deck_top"
    "$measure" phase --file "$dir/$name-prerun.dat" --ref 'v(fbclk)' --fb 'v(fbclk)' \
        --out "$dir/$name-prerun_edges.csv"

    awk -F, 'NR > 1 { print $1 }' "$dir/$name-prerun_edges.csv" \
        | awk -v mode=loop "${settings[@]}" -v stop="$stop" -v out_plan="$dir/$name-plan.txt" \
            -f "$root/benches/loop/stimulus.awk" > "$dir/stimulus-$name.spice"
    cat "$dir/initial-$name.spice" >> "$dir/stimulus-$name.spice"
    deck "$name" "$stop" "$tmax" "$deck_top" "$measure_line" "$probes"
    stage "$name run to $stop s"
    simulate "$name" "$stop"
    check_taps "$name" "$deck_top"
}

# The same as closed_loop in one ngspice run, which pauses at the pre-run's stop.
# There it writes the pre-run record and runs the resume script below, which fits
# the edges and writes the loop stimulus as alter commands. The run then sources
# them and resumes. Until the script has written them, the file it sources holds
# a quit, so a failed fit ends the run rather than letting it go on without a
# reference.
paused_loop() {
    local name=$1 deck_top=$2 tmax=$3 prerun_stop=$4 stop=$5 measure_line=$6 probes=$7
    shift 7
    local settings=(-v vdd="$vdd" -v band="$band" -v trim="$trim")
    for setting in "$@"; do
        settings+=(-v "$setting")
    done

    awk -v mode=prerun "${settings[@]}" -f "$root/benches/loop/stimulus.awk" \
        /dev/null > "$dir/stimulus-$name-prerun.spice"
    cat "$dir/initial-$name.spice" >> "$dir/stimulus-$name-prerun.spice"
    rm -f "$dir/$name.dat" "$dir/$name-prerun.dat" "$dir/$name-prerun_edges.csv" "$dir/$name-plan.txt" \
        "$dir/stimulus-$name.spice"
    printf '*ng_script\n.control\necho no loop stimulus from the resume script\nquit 1\n.endc\n' \
        > "$dir/$name-resume.cir"

    # RESUME SCRIPT
    local stimulus=(awk -v mode=loop "${settings[@]}" -v stop="$stop" -f "$root/benches/loop/stimulus.awk")
    {
        echo 'set -euo pipefail'
        printf '%q ' awk -v stop="$prerun_stop" -f "$record_end" "$dir/$name-prerun.dat"
        echo
        printf '%q ' "$measure" phase --file "$dir/$name-prerun.dat" --ref 'v(fbclk)' --fb 'v(fbclk)' \
            --out "$dir/$name-prerun_edges.csv"
        echo
        printf '%q ' awk -F, 'NR > 1 { print $1 }' "$dir/$name-prerun_edges.csv"
        printf '| '
        printf '%q ' "${stimulus[@]}" -v out_plan="$dir/$name-plan.txt"
        printf '> %q\n' "$dir/stimulus-$name.spice"
        printf 'cat %q >> %q\n' "$dir/initial-$name.spice" "$dir/stimulus-$name.spice"
        printf '%q ' awk -F, 'NR > 1 { print $1 }' "$dir/$name-prerun_edges.csv"
        printf '| '
        printf '%q ' "${stimulus[@]}" -v form=alter -v pause="$prerun_stop"
        printf '> %q\n' "$dir/$name-resume.next"
        printf 'mv %q %q\n' "$dir/$name-resume.next" "$dir/$name-resume.cir"
    } > "$dir/$name-resume.sh"

    deck "$name" "$stop" "$tmax" "$deck_top" "$measure_line" "$probes" "$prerun_stop"
    stage "$name run to $stop s, paused at $prerun_stop s"
    simulate "$name" "$stop"
    grep -q '^loop stimulus loaded' "$dir/$name.log" || fail "$name did not load its loop stimulus, see $dir/$name.log"
    [ -s "$dir/$name-plan.txt" ] || fail "$name wrote no plan, see $dir/$name.log"
    check_taps "$name" "$deck_top"
}

# Lock on the 20 cycles before the period step, and what is left of the step at the end
judge_settling() {
    local name=$1 prefix=$2
    "$measure" lock --file "$dir/$name.dat" --ref 'v(ref)' --fb 'v(fbclk)' --window 1.8e-6:2.0e-6 \
        --band 10e-12 --mean-max 100e-12 > "$dir/$name-lock.txt"
    "$measure" lock --file "$dir/$name.dat" --ref 'v(ref)' --fb 'v(fbclk)' --window 3.4e-6:3.5e-6 \
        > "$dir/$name-lock_end.txt"
    "$measure" phase --file "$dir/$name.dat" --ref 'v(ref)' --fb 'v(fbclk)' --out "$dir/$name-phase.csv"
    grep -v '^cycles' "$dir/$name-lock.txt" | sed "s/^/$prefix/"

    awk -v prefix="$prefix" '$1 == "mean_ps" { if (FILENAME == ARGV[2]) last = $3; else before = $3 }
        END { printf "%sstep_residual_ps = %.2f\n", prefix, last - before }' \
        "$dir/$name-lock.txt" "$dir/$name-lock_end.txt"

    local compared
    compared=$(awk '$1 == "compared_s" { print $2 }' "$dir/$name-plan.txt")
    awk -F, -v t="$compared" -v prefix="$prefix" \
        'NR > 1 && $1 > t - 1e-9 { printf "%sstart_error_ps = %.1f\n", prefix, 1e12 * $2; exit }' \
        "$dir/$name-phase.csv"
}

# ngspice's own count of one run. A paused run prints it at the pause too, which
# "pause" as a third argument takes, and the last count is the whole run's.
cpu_time() {
    local at=${3:-end}
    awk -v name="$2" -v at="$at" '/^Total analysis time/ && !(at == "pause" && found) { cpu = $NF; found = 1 }
        /^Transient timepoints/ && !(at == "pause" && counted) { points = $NF; counted = 1 }
        END { if (!found || !counted) exit 1
              printf "%s_cpu_s = %.1f\n%s_time_points = %d\n", name, cpu, name, points }' "$dir/$1.log" \
        || fail "no analysis time ($at) in $dir/$1.log"
}

# Mean of vctrl over a window of a loop record, weighted by time
mean_vctrl() {
    awk -v from="$2" -v to="$3" 'NR > 1 && $1 >= from && $1 <= to {
            if (then != "") { area += 0.5 * ($4 + last) * ($1 - then); span += $1 - then }
            then = $1; last = $4 }
        END { if (span <= 0) exit 1; printf "%.6f\n", area / span }' "$dir/$1.dat"
}

# Phase error per cycle and vctrl for tools/plot_lock.py. In the whole deck vctrl
# carries the tank's second harmonic, so it is averaged over 1 ns bins.
plot_data() {
    cp "$dir/$1-phase.csv" "$dir/lock_phase.csv"
    awk 'NR == 1 { print "time_s,vctrl_v"; next }
         NR > 2 { area += 0.5 * ($4 + last) * ($1 - then); span += $1 - then }
         { then = $1; last = $4 }
         span >= 1e-9 { printf "%.6e,%.6f\n", $1 - span / 2, area / span; area = 0; span = 0 }' \
        "$dir/$1.dat" > "$dir/lock_vctrl.csv"
}

# CHARACTERISATION
# The model's parameters come from the pump and div16 benches at this corner. The
# step takes the band, trim, tuning table and varactors of this bench's own oscillator
# runs, so the oscillator bench does not run here, and the pump bench runs on this
# bench's band and trim without an oscillator deck. It starts once the trim is known,
# and the benches run one at a time beside the settling and ten-cycle runs, in a
# process group of their own, so a failed bench takes their simulations down with it.
characterisation=$dir/characterisation
characterisation_job=""
stop_characterisation() {
    if [ -n "$characterisation_job" ] && kill -0 "$characterisation_job" 2> /dev/null; then
        kill -- -"$characterisation_job" 2> /dev/null || true
    fi
}
trap 'stop_runs; stop_characterisation' EXIT
start_characterisation() {
    stage "characterisation, pump bench on band $band and trim $trim"
    mkdir -p "$characterisation"
    job_start "$characterisation/exit_status" env SIGNOFF_DIR="$characterisation" \
        bash "$root/benches/model/characterise.sh" step "$band" "$trim" \
        > "$characterisation/far.txt" 2> "$characterisation/stderr.txt"
    characterisation_job=$!
}

# BAND SEARCH
# Bracketing at the mid preset as in benches/bracket.sh, oscillator and divider
# alone, one deck a band, the decks of each step side by side
source "$root/benches/bracket.sh"
search_bands() {
    local b freq stop=16e-9
    for b in "$@"; do
        oscillator "bands-$b" bands "$b" 0.47 "$stop"
    done
    for b in "$@"; do
        finish "bands-$b" "$stop" "$dir/bands/band-$b-0.47.dat"
    done
    for b in "$@"; do
        freq=$(band_frequency "$dir/bands/band-$b-0.47.dat" 10e-9 "$stop") || exit 1
        echo "$b,$freq" >> "$dir/bands.csv"
    done
}

if [ -z "$band" ]; then
    stage "band search by bracketing at 0.47 VDD"
    echo "band,freq_hz" > "$dir/bands.csv"
    bracket_band "$dir/bands.csv" 3.2e9 search_bands
    echo "band_runs = $(bracket_runs "$dir/bands.csv")"
    awk -F, -v b="$band" '$1 == b { printf "band_freq_ghz = %.4f\n", $2 / 1e9 }' "$dir/bands.csv"

    # TUNING AND TRIM
    # The chosen band at five control levels. The low and the mid preset give Kvco
    # as KCAL counts it; it scales with VDD, and the trim steps by 1.065 to bring
    # the loop gain back to its value at 150 MHz/V and 1.8 V.
    # These runs, which the settling run's fit comes from, are measured over 60 to
    # 70 ns (see the note on the length of the tuning runs). The band search keeps
    # 10 to 16 ns.
    tuning_stop=70e-9
    stage "tuning runs, band $band at $levels of VDD"
    for level in $levels; do
        oscillator "tuning-$level" tuning "$band" "$level" "$tuning_stop"
    done
    for level in $levels; do
        finish "tuning-$level" "$tuning_stop" "$dir/tuning/band-$band-$level.dat"
    done
    echo "level,vctrl_v,freq_hz" > "$dir/tuning.csv"
    for level in $levels; do
        freq=$(band_frequency "$dir/tuning/band-$band-$level.dat" 60e-9 "$tuning_stop")
        awk -v l="$level" -v vdd="$vdd" -v f="$freq" 'BEGIN { printf "%s,%.6f,%s\n", l, l * vdd, f }' \
            >> "$dir/tuning.csv"
    done
    trim=$(awk -F, -v vdd="$vdd" '$1 == "0.39" { low = $3 } $1 == "0.47" { mid = $3 }
        END {
            kvco = (mid - low) / ((0.47 - 0.39) * vdd)
            if (!(kvco > 0)) exit 1
            code = int(8 + log(150e6 * 1.8 / (kvco * vdd)) / log(1.065) + 0.5)
            print (code < 0 ? 0 : code > 15 ? 15 : code)
            printf "kcal_kvco_mhz_per_v = %.2f\n", kvco / 1e6 > "/dev/stderr" }' \
        "$dir/tuning.csv" 2> "$dir/kcal.txt") || fail "Kvco from the presets is not positive"
    cat "$dir/kcal.txt"

    # ACQ PRESET
    # Of the two levels KCAL counts at, ACQ starts from the one whose frequency is
    # nearest 3.2 GHz, since the filter's zero (R1 C1, 0.77 us) sets a slow tail that
    # grows with the starting frequency error.
    preset_level=$(awk -F, '$1 == "0.39" || $1 == "0.47" {
            d = $3 - 3.2e9; if (d < 0) d = -d
            if (best == "" || d < best) { best = d; level = $1 } }
        END { if (level == "") exit 1
              print (level == "0.39" ? "low" : "mid") }' "$dir/tuning.csv") \
        || fail "no preset level in the tuning runs"

    # VARACTOR CAPACITANCE
    # The varactors hang on vctrl beside C2. The chosen band runs at the control
    # voltage that gives 3.2 GHz on the tuning curve, once held and once with a 20 mV
    # step at 14 ns, and the charge the step draws gives their capacitance as the loop
    # sees it, for the settling run's fitted oscillator.
    lock_level=$(awk -F, -v vdd="$vdd" 'NR > 1 { n++; v[n] = $2; f[n] = $3 }
        END {
            if (n < 2) exit 1
            for (k = 2; k < n && f[k] < 3.2e9; k++) ;
            if (!(f[k] > f[k - 1])) exit 1
            level = (v[k - 1] + (3.2e9 - f[k - 1]) * (v[k] - v[k - 1]) / (f[k] - f[k - 1])) / vdd
            printf "%.4f\n", (level < 0.25 ? 0.25 : (level > 0.70 ? 0.70 : level)) }' "$dir/tuning.csv") \
        || fail "no control voltage for 3.2 GHz in the tuning runs"
    stage "varactor run, band $band at $lock_level of VDD"
    oscillator varactor varactor "$band" "$lock_level" 26e-9 0.02 14e-9
    oscillator varactor-held varactor-held "$band" "$lock_level" 26e-9 0 14e-9
    finish varactor 26e-9 "$dir/varactor/band-$band-$lock_level.dat"
    finish varactor-held 26e-9 "$dir/varactor-held/band-$band-$lock_level.dat"
    cvar=$(awk -v step_at=14e-9 -v settle=20e-9 -v from=9e-9 -f "$root/benches/loop/cvar.awk" \
        "$dir/varactor/band-$band-$lock_level.dat" "$dir/varactor-held/band-$band-$lock_level.dat" \
        | sed -n 's/^cvar_pf = //p') || cvar=""
    [ -n "$cvar" ] || fail "no varactor capacitance in $dir/varactor"
    echo "cvar_pf = $cvar"
fi
preset_level=${preset_level:-mid}
echo "band_used = $band"
echo "trim_used = $trim"
echo "preset_used = $preset_level"
: > "$dir/initial-loop.spice"

# WHOLE DECK
if [ "$mode" = whole ]; then
    stage "whole transistor deck, 3.5 us"
    closed_loop loop "$top" 6.25p 150e-9 3.5e-6 "meas tran supply_current avg i(vdd) from=1.8u to=2.0u" "" \
        preset_level="$preset_level"
    judge_settling loop ""
    awk -v vdd="$vdd" '$1 == "supply_current" { printf "power_mw = %.3f\n", -1e3 * vdd * $3; found = 1 }
                       END { exit !found }' "$dir/loop.log" || fail "no supply current in $dir/loop.log"
    cpu_time loop loop | sed 's/^loop_//'
    plot_data loop
    exit 0
fi

[ -s "$dir/tuning.csv" ] && [ -n "${cvar:-}" ] || fail "the settling run needs the tuning and varactor runs, not a fixed band"
start_characterisation

# TEN CYCLES ON TRANSISTORS
# The whole deck in tracking, with the reference 200 ps early. It must count 32
# oscillator cycles in every feedback cycle and, within ten reference cycles, pull
# the error toward zero, against the open-loop drift, by a fifth of it or more.
# C1's zero node starts at the control voltage where the tuning curve gives 3.2 GHz
# (check_start_vctrl_v), and vctrl a lift below it, from the lift run below. That
# voltage comes from the tuning runs, so the run does not wait for the settling
# run and the two go side by side.
# The settling run's oscillator is the same curve, and its settled vctrl is printed
# beside it (settled_vctrl_v).
check_start=$(awk -v level="$lock_level" -v vdd="$vdd" 'BEGIN { printf "%.6f", level * vdd }')
echo "check_start_vctrl_v = $check_start"

# LIFT RUN
# When the tank starts, the varactors lift vctrl by about 43 mV, and the lift drains
# into C1 with about 38 ns (tt). A 10 ns run of the whole deck with vctrl and C1's
# zero node both at check_start, pump off, gives the lift. The ten-cycle run then
# starts vctrl that much below the zero node, so that the lift brings the two
# together and little is left to drain while the edges are fitted.
#
# The slow integrator runs freely once preset is low, and at the operating point its
# DC gain would put vslow on a rail, so both runs start it at its hold level (half
# of vdd), where calibration leaves it.
slow_hold=$(awk -v vdd="$vdd" 'BEGIN { printf "%.4f", vdd / 2 }')

lift_run() {
    awk -v mode=prerun -v vdd="$vdd" -v band="$band" -v trim="$trim" -v start=track \
        -f "$root/benches/loop/stimulus.awk" /dev/null > "$dir/stimulus-check-lift.spice"
    printf '.ic v(xtop.vctrl)=%s v(xtop.xlf.zero)=%s v(xtop.vslow)=%s\n' "$check_start" "$check_start" "$slow_hold" \
        >> "$dir/stimulus-check-lift.spice"
    deck check-lift 10e-9 6.25p "$top" "" "v(xtop.xlf.zero)"
    stage "check lift run to 10e-9 s"
    simulate check-lift 10e-9
    check_taps check-lift "$top"
    awk -v start="$check_start" -v from=4e-9 -v to=9.5e-9 -f "$root/benches/loop/lift.awk" \
        "$dir/check-lift.dat" > "$dir/check-lift.txt" || fail "no lift in $dir/check-lift.dat"
    sed 's/^/check_/' "$dir/check-lift.txt"
    awk -v start="$check_start" -v slow="$slow_hold" \
        '$1 == "lift_mv" { printf ".ic v(xtop.vctrl)=%.6f v(xtop.xlf.zero)=%s v(xtop.vslow)=%s\n", start - $3 / 1e3, start, slow }' \
        "$dir/check-lift.txt" > "$dir/initial-check.spice"
    grep -q '^\.ic' "$dir/initial-check.spice" || fail "no lift in $dir/check-lift.txt"
}

# The pre-run is the first 70 ns of the run itself, which pauses there for the
# edge fit from 30 ns. The reference, the release and the end follow it. The first
# compared edge falls between 95 and 105 ns, so the tenth reference cycle after it
# ends before 206 ns, inside the 210 ns run.
# The lift run and the ten-cycle run go in a subshell with a list of decks of its
# own, which it stops when the bench stops it.
rm -f "$dir/check-job.status"
(
    characterisation_job=""
    running=()
    trap 'status=$?; stop_runs; echo "$status" > "$dir/check-job.status"' EXIT
    trap 'exit 143' TERM
    lift_run
    paused_loop check "$top" 6.25p 70e-9 210e-9 \
        "meas tran supply_current avg i(vdd) from=95e-9 to=210e-9" "v(xtop.outp) v(xtop.outn)" \
        start=track early=200e-12 release=85e-9 first_ref=71e-9 fit_from=30e-9
) > "$dir/check-job.txt" &
running[check-job]=$!

# SETTLING RUN
# Detector, pump, filter and bias on transistors, the oscillator and both dividers
# one phase integrator fitted to the tuning runs above, so the step can be 20 ps.
# At 100 ps a step could take a whole 50 ps feedback edge at once, and Newton then
# found a false solution with a detector reset node at -2 V (ff_cold).
awk -f "$root/benches/loop/settling_top.awk" "$top" > "$dir/settling_top.spice"
grep -q samdip_vcofb_fit "$dir/settling_top.spice" || fail "no oscillator to replace in $top"
grep -q 'samdip_\(vco\|divq\|c2c\|div16\)$' "$dir/settling_top.spice" && fail "settling top still holds transistors"
{
    cat "$root/benches/loop/vcofb.spice"
    awk -F, 'NR > 1 { printf ".param tune_v%d=%s tune_f%d=%s\n", NR - 2, $2, NR - 2, $3 }' "$dir/tuning.csv"
    echo ".param cvar=${cvar}e-12"
    cat "$dir/settling_top.spice"
} > "$dir/settling_cells.spice"
: > "$dir/initial-settling.spice"
closed_loop settling "$dir/settling_cells.spice" 20p 150e-9 3.5e-6 "" "" preset_level="$preset_level"
judge_settling settling settling_
plot_data settling
cpu_time settling-prerun settling_prerun
cpu_time settling settling

# MODEL AGREEMENT
# model_error_pct is the worse of two figures, each the largest difference between
# the model's and the settling run's phase error, both taken about their own mean
# over 1.8 to 2.0 us, over the settling run's largest deviation from that mean: the
# phase step from the first compared reference edge to 1.5 us, and the frequency
# step from 2.0 to 3.5 us.
stage "waiting for the characterisation"
job_status "$characterisation_job" "$characterisation/exit_status" \
    || fail "the characterisation failed, see $characterisation/stderr.txt"
characterisation_job=""
[ -s "$characterisation/params.txt" ] || fail "the characterisation wrote no $characterisation/params.txt"
compared=$(awk '$1 == "compared_s" { print $2 }' "$dir/settling-plan.txt")
release=$(awk '$1 == "release_s" { print $2 }' "$dir/settling-plan.txt")
[ -n "$compared" ] && [ -n "$release" ] || fail "no release or compared edge in $dir/settling-plan.txt"
start_vctrl=$(mean_vctrl settling 0.1e-6 "$release") || fail "no vctrl before the release in the settling run"
echo "settling_start_vctrl_v = $start_vctrl"
"$model" step --params "$characterisation/params.txt" --out "$dir/model-step.csv" --band "$band" --trim "$trim" \
    --preset "$preset_level" --tuning "$dir/tuning.csv" --cvar "${cvar}e-12" --compared "$compared" > "$dir/model-step.txt" \
    || fail "samdip-model step failed on $characterisation/params.txt"
sed 's/^/agreement_model_/' "$dir/model-step.txt"
from=$(awk -v t="$compared" 'BEGIN { printf "%.6e", t - 1e-9 }')
"$measure" compare --model "$dir/model-step.csv" --transistor "$dir/settling-phase.csv" --settled 1.8e-6:2.0e-6 \
    --phase "$from:1.5e-6" --frequency 2.0e-6:3.5e-6 > "$dir/agreement.txt" \
    || fail "the model and settling records could not be compared"
awk '{ print ($1 == "model_error_pct" ? "" : "agreement_") $0 }' "$dir/agreement.txt"

# TEN-CYCLE FIGURES
settled=$(mean_vctrl settling 1.8e-6 2.0e-6) || fail "no vctrl in the settling run's window"
echo "settled_vctrl_v = $settled"
stage "waiting for the ten-cycle run"
status=0
job_status "${running[check-job]}" "$dir/check-job.status" || status=$?
unset "running[check-job]"
[ "$status" -eq 0 ] || fail "the ten-cycle run stopped, see its messages above and $dir/check.log"
cat "$dir/check-job.txt"
compared=$(awk '$1 == "compared_s" { print $2 }' "$dir/check-plan.txt")
from=$(awk -v t="$compared" 'BEGIN { printf "%.6e", t - 1e-9 }')
# What is left of the lift, and any difference between the fitted curve and the
# whole deck, makes the error drift before the loop acts. The pre-run's feedback
# period gives that drift, and the correction is judged against it.
drift=$(awk '$1 == "feedback_period_s" { printf "%.6e", $2 - 10e-9; found = 1 } END { exit !found }' \
    "$dir/check-plan.txt") || fail "no feedback period in $dir/check-plan.txt"
echo "check_drift_ps = $(awk -v d="$drift" 'BEGIN { printf "%.2f", 1e12 * d }')"
"$measure" phase --file "$dir/check.dat" --ref 'v(ref)' --fb 'v(fbclk)' --out "$dir/check-phase.csv"
awk -F, -v t="$compared" 'NR > 1 && $1 > t - 1e-9 { printf "check_start_error_ps = %.1f\n", 1e12 * $2; found = 1; exit }
    END { exit !found }' "$dir/check-phase.csv" || fail "no compared edge in $dir/check-phase.csv"
"$measure" count --file "$dir/check.dat" --clock 'v(xtop.outp)' --minus 'v(xtop.outn)' --divided 'v(fbclk)' \
    --from "$from" | sed 's/^/check_/' | tee "$dir/check-count.txt"
"$measure" correct --file "$dir/check.dat" --ref 'v(ref)' --fb 'v(fbclk)' --from "$from" --cycles 10 --drift "$drift" \
    | sed 's/^/check_/' | tee "$dir/check-correct.txt"
awk -v vdd="$vdd" '$1 == "supply_current" { printf "power_mw = %.3f\n", -1e3 * vdd * $3; found = 1 }
                   END { exit !found }' "$dir/check.log" || fail "no supply current in $dir/check.log"
cpu_time check-lift check_lift
cpu_time check check_pause pause
cpu_time check check

# LOCK
# Both runs must pass for the loop to count as locked at this corner.
cat "$dir/settling-lock.txt" "$dir/check-count.txt" "$dir/check-correct.txt" | awk '
    $1 == "locked" { settled = $3 }
    $1 == "check_count_least" { least = $3 }
    $1 == "check_count_most" { most = $3 }
    $1 == "check_correcting" { correcting = $3 }
    END {
        if (settled == "" || least == "" || most == "" || correcting == "") exit 1
        printf "locked = %d\n", (settled == 1 && least == 32 && most == 32 && correcting == 1) }' \
    || fail "a lock figure is missing"

# CPU
run_cpu "$dir/times.txt"
