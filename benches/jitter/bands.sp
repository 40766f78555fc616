* samdip_vco with its divider and buffers, band sweep at vctrl 0.85 V
.include "@HEADER@"
.include "@NETLIST@"
.include "@CELLS@"
.param b0=0 b1=0 b2=0 b3=0
.include "@BENCH@/oscillator.spi"
.include "@ROOT@/benches/divq/load.spi"

* START-UP KICKS
Ikickvco 0 outp pwl(0 0 20p 1m 120p 1m 140p 0)
Ikickdiv 0 ip pwl(0 0 20p 200u 120p 200u 140p 0)

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 50 steps per cycle, measured from 4.5 ns
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = ($b % 2) * @VDD@
  let bit1 = (floor($b / 2) % 2) * @VDD@
  let bit2 = (floor($b / 4) % 2) * @VDD@
  let bit3 = (floor($b / 8) % 2) * @VDD@
  alter vband0 dc = bit0
  alter vband1 dc = bit1
  alter vband2 dc = bit2
  alter vband3 dc = bit3
  tran 6.25p 7.5n 4n 6.25p
  let vdiff = v(outp) - v(outn)
  meas tran first when vdiff=0 rise=1 td=4.5n
  meas tran last when vdiff=0 rise=7 td=4.5n
  let freq = 6 / (last - first)
  echo "BAND $b $&freq"
end
.endc
.end
