#!/bin/bash
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
from=${1:?usage: run.sh LOOP_RUN OUT, with LOOP_RUN the folder of the loop bench at tt (spec/loop/tt)}
out=${2:?usage: run.sh LOOP_RUN OUT}
stop=50e-9
window_from=20e-9

fail() {
    echo "power: $1" >&2
    exit 1
}

# LOOP RUN
# The kit header and the cells, the divider extracted, come from the loop bench's own
# run, and so do the band, trim and control voltages its ten-cycle run starts from.
[ -d "$from" ] || fail "no loop run folder $from"
given=$from
from=$(cd "$from" && pwd)
for file in header.spice cells.spice phy_buffer.spice top.spice command.log; do
    [ -s "$from/$file" ] || fail "no $file in $from"
done
[ "$(head -1 "$from/header.spice")" = "* tt" ] || fail "$from/header.spice is not the header of corner tt"
cmp -s "$from/top.spice" "$root/analog/samdip_top.spice" \
    || fail "the loop run in $from simulated another samdip_top than analog/samdip_top.spice"
grep -q '^\* samdip_divq, extracted' "$from/cells.spice" || fail "$from/cells.spice has no extracted samdip_divq"

figure() {
    awk -v name="$1" '$1 == name && $2 == "=" && $3 ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ { value = $3 }
        END { if (value == "") exit 1; print value }' "$from/command.log" \
        || fail "no $1 in $from/command.log"
}
band=$(figure band_used)
trim=$(figure trim_used)
start=$(figure check_start_vctrl_v)
lift=$(figure check_lift_mv)
loop_power=$(figure power_mw)
vdd=$(sed -n 's/^\.param vdd=//p' "$from/header.spice")
[ -n "$vdd" ] || fail "no vdd in $from/header.spice"

# DECK
mkdir -p "$out"
out=$(cd "$out" && pwd)
rm -f "$out/power.log" "$out/ammeters.txt"
awk -v list="$out/ammeters.txt" -f "$root/benches/power/ammeters.awk" "$root/analog/samdip_top.spice" > "$out/top.spice"
[ -s "$out/ammeters.txt" ] || fail "no element of samdip_top takes vdd"
# The top's sources are flattened as v.xtop.NAME, the deck's own keep their names.
{
    while read -r name; do
        echo "$name v.xtop.vam_$name"
    done < "$out/ammeters.txt"
    echo "xphyi vam_xphyi"
    echo "xphyq vam_xphyq"
} > "$out/sources.txt"
cut -d' ' -f1 "$out/sources.txt" > "$out/ammeters.txt"
while read -r name source; do
    printf 'meas tran i_%s avg i(%s) from=%s to=%s\necho BLOCK %s $&i_%s\n' \
        "$name" "$source" "$window_from" "$stop" "$name" "$name"
done < "$out/sources.txt" > "$out/measures.txt"

bit() {
    awk -v code="$1" -v k="$2" -v vdd="$vdd" 'BEGIN { printf "%.4f", (int(code / 2 ^ k) % 2) * vdd }'
}
vctrl=$(awk -v start="$start" -v lift="$lift" 'BEGIN { printf "%.6f", start - lift / 1e3 }')
slow=$(awk -v vdd="$vdd" 'BEGIN { printf "%.4f", vdd / 2 }')
sed -e "s|@HEADER@|$from/header.spice|; s|@CELLS@|$from/cells.spice|; s|@TOP@|$out/top.spice|; s|@PHY@|$from/phy_buffer.spice|" \
    -e "s|@BAND0@|$(bit "$band" 0)|; s|@BAND1@|$(bit "$band" 1)|; s|@BAND2@|$(bit "$band" 2)|; s|@BAND3@|$(bit "$band" 3)|" \
    -e "s|@TRIM0@|$(bit "$trim" 0)|; s|@TRIM1@|$(bit "$trim" 1)|; s|@TRIM2@|$(bit "$trim" 2)|; s|@TRIM3@|$(bit "$trim" 3)|" \
    -e "s|@VCTRL@|$vctrl|; s|@ZERO@|$start|; s|@SLOW@|$slow|; s|@STOP@|$stop|g; s|@FROM@|$window_from|" \
    -e "/@MEASURES@/{r $out/measures.txt" -e "d}" \
    "$root/benches/power/power.sp" > "$out/power.sp"
printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > "$out/.spiceinit"

# RUN
{
    echo "from = $given"
    echo "band = $band"
    echo "trim = $trim"
    echo "vctrl_v = $vctrl"
    echo "zero_v = $start"
    echo "vdd_v = $vdd"
    echo "loop_power_mw = $loop_power"
    echo "window_ns = $(awk -v a="$window_from" -v b="$stop" 'BEGIN { printf "%g to %g", a * 1e9, b * 1e9 }')"
    echo "load_before = $(cut -d' ' -f1-3 /proc/loadavg)"
} > "$out/inputs.txt"
(cd "$out" && SPICE_USERINIT_DIR="$out" ngspice -b power.sp > power.log 2>&1) || fail "ngspice stopped, see $out/power.log"
grep -q '^Error' "$out/power.log" && fail "ngspice reported an error, see $out/power.log"
echo "load_after = $(cut -d' ' -f1-3 /proc/loadavg)" >> "$out/inputs.txt"
times > "$out/times.txt"
cat "$out/inputs.txt"
