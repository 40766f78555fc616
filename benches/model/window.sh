#!/usr/bin/env bash
set -euo pipefail

# Trip points of the filter's window comparators, each where its output crosses half the
# supply. window_low_v is vlow rising on a falling vctrl, window_high_v vhigh rising on a
# rising vctrl, and the clear points are the way back.
[ $# -eq 4 ] || { echo "window: usage: window.sh HEADER NETLIST VDD DIR" >&2; exit 1; }
header=$(realpath "$1") netlist=$(realpath "$2") vdd=$3 dir=$4
root=$(cd "$(dirname "$0")/../.." && pwd)

fail() {
    echo "window: $*" >&2
    exit 1
}

mkdir -p "$dir"
printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > "$dir/.spiceinit"
[[ $vdd =~ ^[0-9]+(\.[0-9]+)?$ ]] || fail "supply '$vdd' is not a number of volts"
half=$(awk -v vdd="$vdd" 'BEGIN { printf "%.6g", vdd / 2 }')
sed -e "s|@HEADER@|$header|; s|@NETLIST@|$netlist|; s|@HALF@|$half|g" "$root/benches/model/window.sp" > "$dir/window.sp"
(cd "$dir" && SPICE_USERINIT_DIR=$dir ngspice -b window.sp > window.log 2>&1) || fail "ngspice failed on $dir/window.sp"
grep -qE "^\s*(Error|ERROR)\b|error:|[Tt]imestep too small|Unable to open" "$dir/window.log" \
    && fail "ngspice reported a fault, see $dir/window.log"

# Each output must set beyond its own end and clear on the way back, with the low end
# below the high one, or the comparators are miswired or dead.
awk -v vdd="$vdd" '$1 == "WINDOW" && NF == 5 { found = 1; ls = $2; lc = $3; hs = $4; hc = $5 }
    END {
        if (!found) exit 1
        if (!(ls > 0 && ls <= lc && lc < hc && hc <= hs && hs < vdd)) exit 2
        printf "window_low_v = %.4f\nwindow_low_clear_v = %.4f\nwindow_high_v = %.4f\nwindow_high_clear_v = %.4f\n", ls, lc, hs, hc
    }' "$dir/window.log" || fail "no four trip points in order from $dir/window.log"
