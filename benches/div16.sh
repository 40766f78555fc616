#!/bin/bash
set -euo pipefail

root=$(pwd)
measure=$root/build/bin/samdip-measure
run_dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
source "$root/benches/run_cpu.sh"
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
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
  local period half ref_high ref_period
  period=$(awk -v f="$freq" 'BEGIN { printf "%.6e", 1 / f }')
  half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
  ref_high=$(awk -v t="$period" 'BEGIN { printf "%.6e", 8 * t - 50e-12 }')
  ref_period=$(awk -v t="$period" 'BEGIN { printf "%.6e", 16 * t }')
  {
    echo "samdip_div16 $name"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".param period=$period"
    echo "Vaux vaux 0 {vdd}"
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
    echo "Cwfbclk out 0 20f \$ wire estimate"
    echo
    echo "* detector in tracking, reference from a CMOS driver through 100 Ohm"
    echo "Vref ref_source 0 pulse(0 {vdd} 0 50p 50p {8*period-50p} {16*period})"
    echo "Rref ref_source ref 100"
    echo "Rdual dual 0 100"
    echo "Rpumpen vaux pump_en 100"
    echo "XPFD vaux 0 ref out dual pump_en up upb dn dnb far samdip_pfd"
    echo "Cwref ref 0 10f \$ wire estimate"
    echo "Cwdual dual 0 5f \$ wire estimate"
    echo "Cwpumpen pump_en 0 5f \$ wire estimate"
    echo "Cwfar far 0 5f \$ wire estimate"
    echo
    echo "* pump inputs, its switch drivers and 20 fF of switch gates"
    for pin in up upb dn dnb; do
      echo "Cw$pin $pin 0 5f \$ wire estimate"
      echo "XMD${pin}n gate_$pin $pin 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58"
      echo "XMD${pin}p gate_$pin $pin vaux vaux sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58"
      echo "Cg$pin gate_$pin 0 20f"
    done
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
      echo "tran 1p ${stop}n 0 10p uic"
    else
      echo "* The reference is moved onto the divider's rising edges at 15 ns, as in lock."
      echo "stop when time > 15n"
      echo "tran 1p ${stop}n 0 8p"
      echo "meas tran fb_edge when v(out)=$half rise=last from=5n to=15n"
      echo "let ref_delay = fb_edge - 25p"
      echo "alter @vref[pulse] = [ 0 $vdd \$&ref_delay 50p 50p $ref_high $ref_period ]"
      echo "delete all"
      echo "resume"
      echo
      echo "* the clock edge behind an fbclk rise, traced back one stage at a time"
      echo "meas tran edge_out when v(out)=$half rise=1 td=35n"
      echo "meas tran edge_c4 when v(xdiv.c4)=$half rise=last from=25n to=\$&edge_out"
      echo "meas tran edge_c3 when v(xdiv.c3)=$half rise=last from=25n to=\$&edge_c4"
      echo "meas tran edge_c2 when v(xdiv.c2)=$half rise=last from=25n to=\$&edge_c3"
      echo "meas tran edge_clk when v(clk)=$half rise=last from=25n to=\$&edge_c2"
      echo "let clock_to_out = edge_out - edge_clk"
      echo "print clock_to_out"
    fi
    echo "meas tran supply_avg avg i(vdd) from=20n to=${stop}n"
    echo "let out_low = v(vdd) - v(out)"
    echo "wrdata $run_dir/$name.txt v(clk) v(out) out_low"
    echo ".endc"
    echo ".end"
  } > "$run_dir/$name.cir"
}

# Same start-up options as the sign-off decks, whoever calls this script
printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > "$run_dir/.spiceinit"

run_deck() {
  local name=$1
  local TIMEFORMAT=%3U
  if ! { time SPICE_USERINIT_DIR=$run_dir ngspice -b "$run_dir/$name.cir" > "$run_dir/$name.log" 2>&1; } 2> "$run_dir/$name.cpu" \
      || [ ! -s "$run_dir/$name.txt" ]; then
    echo "ngspice failed on $name, see $run_dir/$name.log" >&2
    exit 1
  fi
  # ngspice exits 0 after a failed meas or alter, so its log is read as well
  # the junction diodes of the bias resistors (res_generic_nd, res_iso_pw) report a disabled IKR at load
  if grep -qiE "error|fatal|too small|aborted|meas.* failed" <(grep -vF "IKR too small - model effect disabled" "$run_dir/$name.log"); then
    echo "ngspice reported a fault in $name, see $run_dir/$name.log" >&2
    exit 1
  fi
}

figure() {
  "$measure" "$@" | awk '{ print $3 }'
}

write_deck div16_1g6 1.6e9 45 buffer
write_deck div16_2g 2.0e9 32 cmos
run_deck div16_1g6
run_deck div16_2g

# 1.6 GHZ FIGURES
data=$run_dir/div16_1g6.txt
window=(--from 20e-9 --to 45e-9)
clock_hz=$(figure freq --file "$data" --signal "v(clk)" "${window[@]}")
out_hz=$(figure freq --file "$data" --signal "v(out)" "${window[@]}")
duty=$(figure duty --file "$data" --signal "v(out)" "${window[@]}")
high_max=$(figure pulse --file "$data" --signal "v(out)" "${window[@]}" | sed -n 2p)
low_max=$(figure pulse --file "$data" --signal "out_low" "${window[@]}" | sed -n 2p)
supply=$(grep -E "^supply_avg *=" "$run_dir/div16_1g6.log" | awk '{ print $3 }')
[ -n "$supply" ] || { echo "no supply current in div16_1g6.log" >&2; exit 1; }
delay=$(awk '$1 == "clock_to_out" && $2 == "=" { print $3; exit }' "$run_dir/div16_1g6.log")
[ -n "$delay" ] || { echo "no clock_to_out in div16_1g6.log" >&2; exit 1; }

# 2 GHZ FIGURES
data_2g=$run_dir/div16_2g.txt
clock_2g=$(figure freq --file "$data_2g" --signal "v(clk)" --from 12e-9 --to 32e-9)
out_2g=$(figure freq --file "$data_2g" --signal "v(out)" --from 12e-9 --to 32e-9)

# The widest high pulse and the widest low pulse bound the falling edge on
# either side of the midpoint between its rising edges.
awk -v clock="$clock_hz" -v out="$out_hz" -v duty="$duty" -v high="$high_max" -v low="$low_max" \
    -v supply="$supply" -v clock_2g="$clock_2g" -v out_2g="$out_2g" -v delay="$delay" \
    -v cpu="$(cat "$run_dir/div16_1g6.cpu" "$run_dir/div16_2g.cpu")" 'BEGIN {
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
  printf "delay_ps = %.2f\n", delay * 1e12
  split(cpu, seconds)
  printf "cpu_s = %.1f\n", seconds[1] + seconds[2]
}'

# CPU
run_cpu "$run_dir/times.txt"
