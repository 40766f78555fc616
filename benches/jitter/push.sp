* samdip_vco with its divider and buffers, frequency against the tail reference
.include "@HEADER@"
.include "@NETLIST@"
.include "@CELLS@"
.param b0=@B0@ b1=@B1@ b2=@B2@ b3=@B3@
.include "@BENCH@/oscillator.spi"
.include "@ROOT@/benches/divq/load.spi"

* START-UP KICKS
Ikickvco 0 outp pwl(0 0 20p 1m 120p 1m 140p 0)
Ikickdiv 0 ip pwl(0 0 20p 200u 120p 200u 140p 0)

.options method=trap
.control
set num_threads=1
save v(outp) v(outn) v(xvco.tail) i(vvco)

* 200 steps per cycle, measured over 5 to 9 ns
foreach push -1e-6 1e-6
  alter ipush dc = $push
  tran @STEP@ 9n 4n @STEP@
  let vdiff = v(outp) - v(outn)
  let ivco = -i(vvco)
  meas tran first when vdiff=0 rise=1 td=5n
  meas tran last when vdiff=0 rise=12 td=5n
  meas tran current avg ivco from=$&first to=$&last
  meas tran tail avg v(xvco.tail) from=$&first to=$&last
  let freq = 11 / (last - first)
  echo "PUSH $push $&freq $&current $&tail"
end
.endc
.end
