#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
run_dir=${BIAS_RUN_DIR:-$root/build/bias}
mkdir -p "$run_dir"
[ $# -gt 0 ] || { echo "usage: $0 HEADER..." >&2; exit 2; }

# ngspice start-up as in sign-off, since ngbehavior=hsa moves edge timing by several ps
if [ -z "${SPICE_USERINIT_DIR:-}" ]; then
  mkdir -p "$run_dir/spice"
  printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > "$run_dir/spice/.spiceinit"
  export SPICE_USERINIT_DIR=$run_dir/spice
fi

outputs="ib_vco ib_divq ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_cp"
status=0

for header in "$@"; do
  [ -f "$header" ] || { echo "missing header $header" >&2; exit 2; }
  corner=$(basename "$header" .spice)
  for ramp in 1u 100n; do
    deck=$run_dir/startup_${corner}_${ramp}.cir
    data=$run_dir/startup_${corner}_${ramp}.txt

    # DECK
    {
      echo "samdip_bias start-up $corner ramp $ramp"
      echo ".include \"$header\""
      echo ".include \"$root/analog/samdip_bias.spice\""
      echo "Vdd vdd 0 pwl(0 0 $ramp {vdd})"
      # power-down pulse from 4 us to 6 us checks the restart
      echo "Vpd pd_source 0 pwl(0 0 4u 0 4.05u {vdd} 6u {vdd} 6.05u 0)"
      echo "Rpd pd_source pd 1k"
      echo "XB vdd 0 pd $outputs samdip_bias"
      echo ".subckt diode_load a vss"
      echo "Vsense a d 0"
      echo "XMD d d vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 \$ 20 uA at about 0.72 V"
      echo ".ends diode_load"
      for name in $outputs; do echo "XL_$name $name 0 diode_load"; done
      echo ".control"
      echo "set num_threads=1"
      echo "set wr_singlescale"
      echo "set wr_vecnames"
      echo "option method=trap"
      echo "tran 2n 10u"
      vectors="v(vdd) v(ib_vco) i(vdd)"
      for name in $outputs; do vectors="$vectors i(v.xl_$name.vsense)"; done
      echo "wrdata $data $vectors"
      echo ".endc"
      echo ".end"
    } > "$deck"

    if ! ngspice -b "$deck" > "${deck%.cir}.log" 2>&1 || [ ! -s "$data" ]; then
      echo "note = ngspice failed on $deck" >&2
      status=1
      continue
    fi

    # FIGURES
    awk -v corner="$corner" -v ramp="$ramp" '
      NR == 1 { for (k = 1; k <= NF; k++) column[$k] = k; next }
      {
        t = $1; i = $(column["i(v.xl_ib_vco.vsense)"])
        if (t <= 3.9e-6) { settled = i; vload = $(column["v(ib_vco)"]); idd = -$(column["i(vdd)"])
          low = 1; high = 0
          for (k in column) if (k ~ /vsense/) { x = $(column[k]); if (x < low) low = x; if (x > high) high = x } }
        if (t <= 5.9e-6) { off = i; idd_off = -$(column["i(vdd)"]) }
        if (t <= 9.9e-6) restarted = i
        if (i > peak) peak = i
        trace_t[NR] = t; trace_i[NR] = i; rows = NR
      }
      END {
        if (rows < 10) exit 3
        for (k = 2; k <= rows; k++) if (trace_i[k] > 0.9 * settled) { t_on = trace_t[k]; break }
        for (k = 2; k <= rows; k++) if (trace_t[k] > 6.05e-6 && trace_i[k] > 0.9 * settled) { t_restart = trace_t[k] - 6.05e-6; break }
        tag = corner "_" ramp
        printf "%s.ib_min_ua = %.3f\n", tag, low * 1e6
        printf "%s.ib_max_ua = %.3f\n", tag, high * 1e6
        printf "%s.load_v = %.3f\n", tag, vload
        printf "%s.current_ma = %.4f\n", tag, idd * 1e3
        printf "%s.start_ns = %.1f\n", tag, (t_on == "" ? -1 : t_on * 1e9)
        printf "%s.pd_ib_na = %.3f\n", tag, off * 1e9
        printf "%s.pd_current_na = %.3f\n", tag, idd_off * 1e9
        printf "%s.restart_ns = %.1f\n", tag, (t_restart == "" ? -1 : t_restart * 1e9)
        printf "%s.restart_ib_ua = %.3f\n", tag, restarted * 1e6
        printf "%s.peak_ib_ua = %.3f\n", tag, peak * 1e6
      }' "$data" || { echo "note = no figures from $data" >&2; status=1; }
  done
done
exit $status
