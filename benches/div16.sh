#!/bin/bash
set -euo pipefail

root=$(pwd)
measure=$root/build/bin/samdip-measure
run_dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}" "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
[ -x "$measure" ] || { echo "samdip-measure is missing, run make measure" >&2; exit 1; }
mkdir -p "$run_dir"

# DECK
# write_deck NAME FREQ_HZ STOP_NS DRIVE
# DRIVE "buffer": the feedback samdip_c2c, fed like the divq outputs, drives clk,
# and the divider supply ramps from 0 V with the clock running.
# DRIVE "cmos": a CMOS clock through 200 Ohm with 60 ps edges drives clk, and the
# divider starts from scrambled internal levels, since it has no reset.
write_deck() {
  local name=$1 freq=$2 stop=$3 drive=$4
  local period
  period=$(awk -v f="$freq" 'BEGIN { printf "%.6e", 1 / f }')
  {
    echo "samdip_div16 $name"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".param period=$period"
    echo "Vaux vaux 0 {vdd}"
    echo "Vload vload 0 {vdd}"
    echo
    if [ "$drive" = buffer ]; then
      echo "Vdd vdd 0 pwl(0 0 5n {vdd})"
      echo
      echo "* bias and feedback buffer"
      echo "Vpd pd 0 0"
      echo "XBIAS vaux 0 pd ib_vco ib_divq ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_cp samdip_bias"
      for unused in ib_vco ib_divq ib_c2c0 ib_c2c1 ib_c2c3 ib_cp; do
        echo "XM$unused $unused $unused 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16"
      done
      echo "* CML clock with the divq output swing and its 500 Ohm load resistance"
      echo "Vinp cml_p 0 pulse({vdd-0.55} {vdd} 0 80p 80p {period/2-80p} {period})"
      echo "Vinn cml_n 0 pulse({vdd} {vdd-0.55} 0 80p 80p {period/2-80p} {period})"
      echo "Rinp cml_p inp 500"
      echo "Rinn cml_n inn 500"
      echo "XBUF vaux 0 inp inn ib_c2c2 pd clk samdip_c2c"
    else
      echo "Vdd vdd 0 {vdd}"
      echo
      echo "* clock from a CMOS driver through 200 Ohm, 60 ps edges"
      echo "Vclock clock_source 0 pulse(0 {vdd} 100p 60p 60p {period/2-60p} {period})"
      echo "Rclock clock_source clk 200"
    fi
    echo
    echo "XDIV vdd 0 clk out samdip_div16"
    echo
    echo "* detector input and its wire"
    echo "Cwout out 0 10f \$ wire estimate"
    echo "XMLP load out vload vload sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58"
    echo "XMLN load out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.22 as=0.22 pd=2.08 ps=2.08"
    if [ "$drive" = cmos ]; then
      echo ".ic v(xdiv.xs1.n1)=1.8 v(xdiv.xs1.n2)=0 v(xdiv.xs1.qb)=0.9 v(xdiv.c2)=0"
      echo "+ v(xdiv.xs2.n1)=0 v(xdiv.xs2.n2)=0.9 v(xdiv.xs2.qb)=1.8 v(xdiv.c3)=1.8"
      echo "+ v(xdiv.xs3.n1)=0.9 v(xdiv.xs3.n2)=1.8 v(xdiv.xs3.qb)=0 v(xdiv.c4)=0.9"
      echo "+ v(xdiv.xs4.m)=0.9 v(xdiv.xs4.mb)=0.9 v(xdiv.xs4.s)=1.8 v(xdiv.q)=1.8 v(xdiv.qb)=0.9 v(out)=0"
    fi
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "option method=trap"
    if [ "$drive" = cmos ]; then
      echo "tran 1p ${stop}n 0 4p uic"
    else
      echo "tran 1p ${stop}n 0 4p"
    fi
    echo "meas tran supply_avg avg i(vdd) from=20n to=${stop}n"
    echo "let out_low = v(vdd) - v(out)"
    echo "wrdata $run_dir/$name.txt v(clk) v(out) out_low"
    echo ".endc"
    echo ".end"
  } > "$run_dir/$name.cir"
}

run_deck() {
  local name=$1
  if ! ngspice -b "$run_dir/$name.cir" > "$run_dir/$name.log" 2>&1 || [ ! -s "$run_dir/$name.txt" ]; then
    echo "ngspice failed on $name, see $run_dir/$name.log" >&2
    exit 1
  fi
}

figure() {
  "$measure" "$@" | awk '{ print $3 }'
}

write_deck div16_1g6 1.6e9 60 buffer
write_deck div16_2g 2.0e9 52 cmos
run_deck div16_1g6
run_deck div16_2g

# 1.6 GHZ FIGURES
data=$run_dir/div16_1g6.txt
window=(--from 20e-9 --to 60e-9)
clock_hz=$(figure freq --file "$data" --signal "v(clk)" "${window[@]}")
out_hz=$(figure freq --file "$data" --signal "v(out)" "${window[@]}")
duty=$(figure duty --file "$data" --signal "v(out)" "${window[@]}")
high_max=$(figure pulse --file "$data" --signal "v(out)" "${window[@]}" | sed -n 2p)
low_max=$(figure pulse --file "$data" --signal "out_low" "${window[@]}" | sed -n 2p)
supply=$(grep -E "^supply_avg *=" "$run_dir/div16_1g6.log" | awk '{ print $3 }')
[ -n "$supply" ] || { echo "no supply current in div16_1g6.log" >&2; exit 1; }

# 2 GHZ FIGURES
data_2g=$run_dir/div16_2g.txt
clock_2g=$(figure freq --file "$data_2g" --signal "v(clk)" --from 20e-9 --to 52e-9)
out_2g=$(figure freq --file "$data_2g" --signal "v(out)" --from 20e-9 --to 52e-9)

# The widest high pulse and the widest low pulse bound the falling edge on
# either side of the midpoint between its rising edges.
awk -v clock="$clock_hz" -v out="$out_hz" -v duty="$duty" -v high="$high_max" -v low="$low_max" \
    -v supply="$supply" -v clock_2g="$clock_2g" -v out_2g="$out_2g" 'BEGIN {
  period = 1 / out
  late = high - period / 2
  early = period / 2 - low
  offset = (late >= -early) ? late : early
  ratio_2g = clock_2g / out_2g
  printf "div_ratio = %.4f\n", clock / out
  printf "duty_pct = %.3f\n", duty
  printf "fall_offset_ps = %.2f\n", (offset < 0 ? -offset : offset) * 1e12
  printf "fall_offset_signed_ps = %.2f\n", offset * 1e12
  printf "toggles_2ghz = %d\n", (ratio_2g > 15.99 && ratio_2g < 16.01) ? 1 : 0
  printf "current_ma = %.4f\n", -supply * 1e3
}'
