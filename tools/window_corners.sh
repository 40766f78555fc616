#!/bin/bash
set -euo pipefail

out_dir=${1:?usage: window_corners.sh OUT_DIR}
root=$(cd "$(dirname "$0")/.." && pwd)
pdk=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/continuous
[ -d "$pdk" ] || { echo "no sky130A models under $pdk" >&2; exit 1; }
mkdir -p "$out_dir"

# CORNER HEADERS
# Process, resistor and capacitor corners, temperature and supply as in the sign-off table
for corner in tt ss_hot ff_cold; do
    case $corner in
        tt) process=tt; rescap=nom; temp=27; vdd=1.8 ;;
        ss_hot) process=ss; rescap=high; temp=105; vdd=1.71 ;;
        ff_cold) process=ff; rescap=low; temp=-40; vdd=1.89 ;;
    esac
    {
        echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
        echo ".include $pdk/parameters_fet_$process.spice"
        echo ".include $pdk/parameters_res_$rescap.spice"
        echo ".include $pdk/parameters_cap_$rescap.spice"
        for part in global fet resistors capacitors; do echo ".include $pdk/models_$part.spice"; done
        echo ".temp $temp"
        echo ".param vdd=$vdd"
    } > "$out_dir/$corner.spice"
    echo "corner = $corner"
    bash "$root/benches/model/window.sh" "$out_dir/$corner.spice" "$root/analog/samdip_lf.spice" "$vdd" "$out_dir/$corner"
done
