#!/bin/bash
set -euo pipefail

dir=$SIGNOFF_DIR
measure=build/bin/samdip-measure
table=$dir/bands.csv

if [ ! -x "$measure" ]; then
    echo "$measure is missing, build it with make measure" >&2
    exit 1
fi

# DECK
# ngspice gets the same start-up options as sign-off's own decks
printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > "$dir/.spiceinit"
sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" \
    -e "s|@VDD@|$SIGNOFF_VDD|g" -e "s|@DIR@|$dir|g" benches/vco/bands.cir > "$dir/bands.cir"

# SIMULATION
if ! SPICE_USERINIT_DIR=$dir ngspice -b "$dir/bands.cir" > "$dir/bands.log" 2>&1; then
    echo "ngspice stopped, see $dir/bands.log" >&2
    exit 1
fi
grep '^RUN ' "$dir/bands.log" > "$dir/runs.txt" || true
grep '^GAIN ' "$dir/bands.log" > "$dir/gain.txt" || true

# A run whose measurement failed prints a name in place of a number.
number='^-?[0-9.]+([eE][-+]?[0-9]+)?$'
runs=$(wc -l < "$dir/runs.txt")
if [ "$runs" -ne 48 ] || [ "$(wc -l < "$dir/gain.txt")" -ne 4 ]; then
    echo "expected 48 transient and 4 loop-gain results, see $dir/bands.log" >&2
    exit 1
fi
while read -r tag b vc rest; do
    for value in $rest; do
        if ! [[ $value =~ $number ]]; then
            echo "band $b at vctrl $vc has no $tag result, see $dir/bands.log" >&2
            exit 1
        fi
    done
done < <(cat "$dir/runs.txt" "$dir/gain.txt")

# FREQUENCIES
echo "band,vctrl,freq_hz" > "$table"
while read -r tag b vc rest; do
    freq=$("$measure" freq --file "$dir/wave-$b-$vc.txt" --signal 'v(outp)' --minus 'v(outn)' \
           --from 8e-9 --to 12e-9 | sed -n 's/^freq_hz = //p')
    if ! [[ $freq =~ $number ]]; then
        echo "no frequency for band $b at vctrl $vc" >&2
        exit 1
    fi
    echo "$b,$vc,$freq" >> "$table"
done < "$dir/runs.txt"

# FIGURES
"$measure" bands --table "$table"
awk '{ if (NR == 1 || $4 < swing) swing = $4
       if (NR == 1 || $6 < tail) tail = $6
       if (NR == 1 || $5 < low) low = $5
       if (NR == 1 || $5 > high) high = $5
       if (NR == 1 || $7 > current) current = $7 }
     END { printf "swing_v = %.4f\ntail_vds_v = %.4f\ntank_cm_min_v = %.4f\ntank_cm_max_v = %.4f\n", swing, tail, low, high
           printf "current_ma = %.3f\n", 1e3 * current }' "$dir/runs.txt"
awk '{ if (NR == 1 || $4 < gain) gain = $4 } END { printf "loop_gain = %.3f\n", gain }' "$dir/gain.txt"
awk -F, '$2 == 0.85 { printf "f_band%d_ghz = %.4f\n", $1, $3 / 1e9 }' "$table"
