#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
run_dir=${BIAS_RUN_DIR:-$root/build/bias}
mkdir -p "$run_dir"
[ $# -gt 0 ] || { echo "usage: $0 HEADER..." >&2; exit 2; }

# ngspice start-up as in sign-off
if [ -z "${SPICE_USERINIT_DIR:-}" ]; then
  mkdir -p "$run_dir/spice"
  printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > "$run_dir/spice/.spiceinit"
  export SPICE_USERINIT_DIR=$run_dir/spice
fi

outputs="ib_vco ib_divq ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_cp"
supplies="1.71 1.8 1.89"
temps="-40 27 105"
status=0

for header in "$@"; do
  [ -f "$header" ] || { echo "missing header $header" >&2; exit 2; }
  corner=$(basename "$header" .spice)
  deck=$run_dir/spread_${corner}.cir
  log=$run_dir/spread_${corner}.log

  # DECK
  {
    echo "samdip_bias spread $corner"
    echo ".include \"$header\""
    echo ".include \"$root/analog/samdip_bias.spice\""
    echo "Vdd vdd 0 {vdd}"
    echo "Vpd pd 0 0"
    echo "XB vdd 0 pd $outputs samdip_bias"
    # the oscillator's own mirror diode on ib_vco, the start-up bench's load on the others
    echo "Vsense ib_vco d 0"
    echo "XMD d d 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58"
    for name in ${outputs#ib_vco }; do
      echo "XL_$name $name $name 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16"
    done
    echo ".control"
    echo "set num_threads=1"
    echo "foreach supply $supplies"
    echo "  alter vdd \$supply"
    echo "  foreach temp $temps"
    echo "    option temp=\$temp"
    echo "    op"
    echo "    let ib = i(vsense) * 1e6"
    echo "    let load = v(ib_vco)"
    echo "    let idd = -i(vdd) * 1e3"
    echo "    echo \"figure $corner vdd=\$supply temp=\$temp ib_ua=\$&ib load_v=\$&load current_ma=\$&idd\""
    echo "  end"
    echo "end"
    echo ".endc"
    echo ".end"
  } > "$deck"

  # FIGURES
  if ! ngspice -b "$deck" > "$log" 2>&1; then
    echo "note = ngspice failed on $deck" >&2
    status=1
    continue
  fi
  expected=$(( $(wc -w <<< "$supplies") * $(wc -w <<< "$temps") ))
  found=$(grep -c '^figure ' "$log" || true)
  if [ "$found" -ne "$expected" ]; then
    echo "note = $found of $expected operating points in $log" >&2
    status=1
  fi
  grep '^figure ' "$log" | cut -d' ' -f2- || true
done
exit $status
