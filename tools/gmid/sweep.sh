#!/bin/bash
set -euo pipefail

out_dir=${1:?usage: sweep.sh OUT_DIR CORNER...}
shift
[ $# -gt 0 ] || { echo "usage: sweep.sh OUT_DIR CORNER..." >&2; exit 2; }
pdk=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined
[ -d "$pdk" ] || { echo "no sky130A models under $pdk" >&2; exit 1; }
width=${GMID_WIDTH:-2}
mkdir -p "$out_dir/decks"

# ngspice start-up as in sign-off, since ngbehavior=hsa moves edge timing by several ps
if [ -z "${SPICE_USERINIT_DIR:-}" ]; then
  mkdir -p "$out_dir/spice"
  printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > "$out_dir/spice/.spiceinit"
  export SPICE_USERINIT_DIR=$out_dir/spice
fi

# DEVICES AND LENGTHS
devices="nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt"
lengths_core="0.15 0.18 0.3 0.5 1.0"
lengths_pfet_lvt="0.35 0.5 1.0"

# CORNER HEADER
write_header() {
  local corner=$1 process temp rescap
  case $corner in
    tt) process=tt; temp=27; rescap=res_typical__cap_typical ;;
    ss_hot) process=ss; temp=105; rescap=res_high__cap_high ;;
    ff_cold) process=ff; temp=-40; rescap=res_low__cap_low ;;
    *) echo "unknown corner $corner" >&2; exit 2 ;;
  esac
  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
  echo ".include $pdk/continuous/parameters_fet_$process.spice"
  echo ".include $pdk/continuous/parameters_res_nom.spice"
  echo ".include $pdk/continuous/parameters_cap_nom.spice"
  for part in global fet; do echo ".include $pdk/continuous/models_$part.spice"; done
  echo ".include $pdk/corners/$process.spice"
  echo ".include $pdk/corners/$process/specialized_cells.spice"
  echo ".temp $temp"
}

for corner in "$@"; do
  for device in $devices; do
    lengths=$lengths_core
    [ "$device" = pfet_01v8_lvt ] && lengths=$lengths_pfet_lvt
    # pfets are swept with negative gate and drain voltages
    sign=1
    case $device in pfet*) sign=-1 ;; esac
    deck=$out_dir/decks/${device}_$corner.cir
    data=$out_dir/decks/${device}_$corner.txt

    # DECK
    {
      echo "gm/ID sweep $device $corner"
      write_header "$corner"
      echo "Vd d 0 $(awk -v s=$sign 'BEGIN { print 0.9 * s }')"
      echo "Vg g 0 0"
      k=0
      for length in $lengths; do
        k=$((k + 1))
        echo "XM$k d g 0 0 sky130_fd_pr__$device L=$length W=$width nf=1" \
             "ad=$(awk -v w=$width 'BEGIN { print 0.29 * w }') as=$(awk -v w=$width 'BEGIN { print 0.29 * w }')" \
             "pd=$(awk -v w=$width 'BEGIN { print 2 * (w + 0.29) }') ps=$(awk -v w=$width 'BEGIN { print 2 * (w + 0.29) }')"
      done
      echo ".control"
      echo "set num_threads=1"
      echo "set wr_singlescale"
      echo "set wr_vecnames"
      vectors=""
      k=0
      for length in $lengths; do
        k=$((k + 1))
        for parameter in id gm gds cgg; do
          vectors="$vectors @m.xm$k.msky130_fd_pr__$device[$parameter]"
        done
      done
      echo "save$vectors"
      if [ $sign = 1 ]; then echo "dc vg 0 1.8 0.01"; else echo "dc vg 0 -1.8 -0.01"; fi
      echo "wrdata $data$vectors"
      echo ".endc"
      echo ".end"
    } > "$deck"

    if ! ngspice -b "$deck" > "${deck%.cir}.log" 2>&1 || [ ! -s "$data" ]; then
      echo "ngspice failed on $deck" >&2
      exit 1
    fi

    # TABLES
    k=0
    for length in $lengths; do
      k=$((k + 1))
      table=$out_dir/${device}_L${length}_$corner.csv
      awk -v k=$k -v w="$width" -v device="$device" '
        NR == 1 {
          for (c = 1; c <= NF; c++) {
            if ($c == "@m.xm" k ".msky130_fd_pr__" device "[id]") id = c
            if ($c == "@m.xm" k ".msky130_fd_pr__" device "[gm]") gm = c
            if ($c == "@m.xm" k ".msky130_fd_pr__" device "[gds]") gds = c
            if ($c == "@m.xm" k ".msky130_fd_pr__" device "[cgg]") cgg = c
          }
          if (!id || !gm || !gds || !cgg) { print "missing columns for device " k > "/dev/stderr"; exit 3 }
          print "vgs_v,id_a,gm_id_per_v,id_w_a_per_um,ft_hz,gm_gds"
          next
        }
        NF < 5 { print "short line " NR > "/dev/stderr"; exit 3 }
        {
          current = ($(id) < 0) ? -$(id) : $(id)
          if (current < 1e-15) next
          gm_id = $(gm) / current
          ft = ($(cgg) > 0) ? $(gm) / (2 * 3.14159265358979 * $(cgg)) : 0
          intrinsic = ($(gds) > 0) ? $(gm) / $(gds) : 0
          printf "%.4f,%.6e,%.5g,%.6e,%.6e,%.5g\n", $1, current, gm_id, current / w, ft, intrinsic
        }' "$data" > "$table"
      echo "$table"
    done
  done
done
