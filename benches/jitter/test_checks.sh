#!/usr/bin/env bash
set -uo pipefail

cd "$(dirname "$0")"
failures=0

expect() {
    local want=$1 what=$2 got=0
    shift 2
    "$@" || got=1
    if [ "$got" -ne "$want" ]; then
        echo "FAIL $what"
        failures=$((failures + 1))
    fi
}
interpolate() { printf "level,vctrl_v,freq_hz\n$1" | awk -F, -v v="$2" -f interpolate.awk; }
answer() { [ "$(interpolate "$1" "$2")" = "$3" ]; }
coverage() { printf "$2" | sort -g | awk -v n="$1" -f coverage.awk; }

# FREQUENCY FROM THE TUNING TABLE
table='low,0.70,3.10e9\nmid,0.80,3.15e9\nhigh,0.90,3.25e9\n'
expect 0 "between the middle and high points" answer "$table" 0.85 3.200000e+09
expect 0 "between the low and middle points" answer "$table" 0.75 3.125000e+09
expect 0 "below the table, from the low pair" answer "$table" 0.60 3.050000e+09
expect 0 "above the table, from the high pair" answer "$table" 1.00 3.350000e+09
expect 1 "frequency falling with vctrl" interpolate 'low,0.70,3.25e9\nmid,0.80,3.15e9\nhigh,0.90,3.10e9\n' 0.85
expect 1 "vctrl out of order" interpolate 'mid,0.80,3.15e9\nlow,0.70,3.10e9\nhigh,0.90,3.25e9\n' 0.85
expect 1 "garbled frequency" interpolate 'low,0.70,3.10e9\nmid,0.80,nan\nhigh,0.90,3.25e9\n' 0.85
expect 1 "one point" interpolate 'low,0.70,3.10e9\n' 0.85
expect 1 "empty" interpolate '' 0.85

# KICK COVERAGE
even=$(awk 'BEGIN { for (k = 0; k < 32; k++) printf "%.5f\\n", (4.7 + k * 6.2831853 / 32) % 6.2831853 }')
half=$(awk 'BEGIN { for (k = 0; k < 32; k++) printf "%.5f\\n", (4.7 + k * 3.14159 / 32) % 6.2831853 }')
expect 0 "32 kicks over the cycle" coverage 32 "$even"
expect 1 "32 kicks over half the cycle" coverage 32 "$half"
expect 1 "a kick missing" coverage 32 "$(printf "$even" | sed 1d)\n"
expect 1 "garbled phase" coverage 32 "$(printf "$even" | sed 1s/.*/x/)\n"
expect 1 "phase beyond the cycle" coverage 32 "$(printf "$even" | sed 1s/.*/7.0/)\n"

# VARACTOR CELLS
cells() { printf "$1" | awk -f slow_cells.awk; }
count() { [ "$(cells "$1")" = "$2" ]; }
cell='sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=4'
vco=".subckt samdip_vco vdd vss vctrl vslow outp outn\nXMvarp0 tune outp tune tune $cell\nXMvarn0 tune outn tune tune $cell \$ other side\n"
vco="${vco}XMslowp0 vslow outp vslow vslow $cell\nXMslowp1 VSLOW OUTP VSLOW VSLOW $cell\nXMslown0 vslow outn vslow vslow $cell\n"
vco="${vco}XMtail tail tailgate vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1000\n.ends samdip_vco\n"
other=".subckt samdip_lf vdd vss vctrl\nXMvar vslow outp vslow vslow $cell\n.ends samdip_lf\n"
expect 0 "three slow cells and two tuning cells" count "$vco$other" "3 2"
expect 1 "a slow cell of another width" cells "$(printf "$vco" | sed '/XMslowp1/s/w=24/w=12/')\n"
expect 1 "no tuning cells" cells "$(printf "$vco" | grep -v XMvar)\n"
expect 1 "no slow cells" cells "$(printf "$vco" | grep -v XMslow)\n"
expect 1 "no samdip_vco" cells "$other"
expect 1 "empty netlist" cells ''

# SLOW PATH NOISE ROWS
rows() { printf "$1" | awk -f slow_rows.awk; }
rows_quiet() { rows "$1" > /dev/null; }
spectrum=$(awk 'BEGIN { for (k = 0; k < 38; k++) printf "%.6g %.6g\\n", 1e4 * 10 ^ (k / 10), 3e-16 / 10 ^ (k / 5) }')
expect 0 "38 offsets from 10 kHz" rows_quiet "$spectrum"
expect 0 "first row" eval '[ "$(rows "$spectrum" | head -1)" = "1.000000e+04,slow,slow_voltage,3.000000e-16" ]'
expect 1 "an offset missing" rows "$(printf "$spectrum" | sed 5d)\n"
expect 1 "garbled density" rows "$(printf "$spectrum" | sed '3s/ .*/ nan/')\n"
expect 1 "zero density" rows "$(printf "$spectrum" | sed '3s/ .*/ 0/')\n"
expect 1 "offsets out of order" rows "$(printf "$spectrum" | sed '3{h;d};4G')\n"
expect 1 "starting at 12.6 kHz" rows "$(printf "$spectrum" | sed 1d)\n1e8 1e-22\n"
expect 1 "a third field" rows "$(printf "$spectrum" | sed '2s/$/ 1/')\n"
expect 1 "empty" rows ''

[ "$failures" -eq 0 ] && echo "jitter bench checks: all passed"
exit "$((failures > 0))"
