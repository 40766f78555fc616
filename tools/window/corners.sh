#!/bin/bash
set -euo pipefail

out_dir=${1:?usage: corners.sh OUT_DIR [FILTER_NETLIST]}
filter=$(realpath "${2:-$(dirname "$0")/../../analog/samdip_lf.spice}")
root=$(cd "$(dirname "$0")/../.." && pwd)
pdk=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/continuous
[ -d "$pdk" ] || { echo "no sky130A models under $pdk" >&2; exit 1; }
mkdir -p "$out_dir"
out_dir=$(realpath "$out_dir")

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

    # An older filter without the comparators gets its levels and currents alone
    mkdir -p "$out_dir/$corner"
    printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > "$out_dir/$corner/.spiceinit"
    outputs=""
    grep -q "^\.subckt samdip_lf .* vlow vhigh" "$filter" && outputs="vlow vhigh"
    pd_outputs=""
    [ -n "$outputs" ] && pd_outputs='echo PD_OUTPUTS $\&v(vlow) $\&v(vhigh)'
    sed -e "s|@HEADER@|$out_dir/$corner.spice|; s|@NETLIST@|$filter|; s|@OUTPUTS@|$outputs|; s|@PD_OUTPUTS@|$pd_outputs|" \
        "$root/tools/window/checks.sp" > "$out_dir/$corner/checks.sp"
    (cd "$out_dir/$corner" && SPICE_USERINIT_DIR=$out_dir/$corner ngspice -b checks.sp > checks.log 2>&1) || { echo "ngspice failed on checks.sp" >&2; exit 1; }
    awk '$1 == "LEVEL" { printf "preset_%s_v = %.5f\n", $2, $3; n++ }
        $1 == "SUPPLY" { printf "supply_ua_%s = %.3f\nvctrl_pa_%s = %.2f\n", $2, -$3 * 1e6, $2, $4 * 1e12; n++ }
        $1 == "PD_OUTPUTS" { printf "pd_vlow_uv = %.2f\npd_vhigh_uv = %.2f\n", $2 * 1e6, $3 * 1e6 }
        END { if (n != 7) exit 1 }' "$out_dir/$corner/checks.log" || { echo "no levels or currents in checks.log" >&2; exit 1; }
    [ -n "$outputs" ] || continue
    bash "$root/benches/model/window.sh" "$out_dir/$corner.spice" "$filter" "$vdd" "$out_dir/$corner"
done
