#!/usr/bin/env bash
set -euo pipefail

run=$(cd "${1:?usage: harmonic.sh PUMP_RUN_DIR [SOURCE_PEAK_MV]}" && pwd)
peak=${2:-38}   # behind 100 fF, about 2.5 mV peak on vctrl at tt
measure=$(pwd)/build/bin/samdip-measure
[ -s "$run/pump-0v85.sp" ] || { echo "harmonic: no pump-0v85.sp in $run" >&2; exit 1; }

# STATIC OFFSET WITH AND WITHOUT A 6.4 GHZ TONE ON VCTRL
# The tone is a PWL of 24 points a period from 0.99 us, whose corners hold the
# step to 6.5 ps over the cycles that count. A sine source sets no breakpoints and
# would leave the step to the error control alone.
tone() {
    awk -v peak="$1" 'BEGIN {
        printf "Vharmonic harmonic 0 pwl(0 0 0.99u 0"
        for (k = 1; k <= 24 * 1024; k++)
            printf "\n+ %.6e %.6e", 0.99e-6 + k / (24 * 6.4e9), peak * 1e-3 * sin(2 * 3.14159265358979 * k / 24)
        print ")"
        print "Charmonic harmonic vctrl 100f"
    }'
}

for case in quiet ripple; do
    amplitude=$([ "$case" = ripple ] && echo "$peak" || echo 0)
    tone "$amplitude" > "$run/harmonic-$case.inc"
    # The tone's corners end the run a hair early, so the stop times move out by 1 ns.
    sed -e "s|^\.control|.include \"$run/harmonic-$case.inc\"\n.control|" \
        -e "s|^tran 100p 1.14u |tran 100p 1.141u |; s|^tran 100p 1.09u |tran 100p 1.091u |" \
        -e "s|ripple-0v85.txt|harmonic-$case.txt|" "$run/pump-0v85.sp" > "$run/harmonic-$case.sp"
    (cd "$run" && SPICE_USERINIT_DIR=$run ngspice -b "harmonic-$case.sp" > "harmonic-$case.log" 2>&1) &
done
wait
for case in quiet ripple; do
    if grep -q "Error" "$run/harmonic-$case.log" || ! grep -q "^VERIFY [-0-9]" "$run/harmonic-$case.log"; then
        echo "harmonic: $case run failed, see $run/harmonic-$case.log" >&2
        exit 1
    fi
done

awk '$1 == "VERIFY" { x[FILENAME ~ /ripple/] = $3 }
     END { printf "offset_quiet_ps = %.3f\noffset_ripple_ps = %.3f\nshift_ps = %.3f\n", \
           1e12 * x[0], 1e12 * x[1], 1e12 * (x[1] - x[0]) }' "$run/harmonic-quiet.log" "$run/harmonic-ripple.log"
"$measure" spur --file "$run/harmonic-ripple.txt" --signal "v(vctrl)" --fref 6.4e9 --kvco 1 \
    --from 1.04e-6 --to 1.09e-6 | awk '$1 == "ripple_mv" { printf "tone_mv_pp = %.3f\n", 2 * $3 }'
