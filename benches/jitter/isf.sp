* samdip_vco with its divider and buffers, charge kicks across the cycle
.include "@HEADER@"
.include "@NETLIST@"
.include "@CELLS@"
.param b0=@B0@ b1=@B1@ b2=@B2@ b3=@B3@
.include "@BENCH@/oscillator.spi"
.include "@ROOT@/benches/divq/load.spi"

* START-UP KICKS
Ikickvco 0 outp pwl(0 0 20p 1m 120p 1m 140p 0)
Ikickdiv 0 ip pwl(0 0 20p 200u 120p 200u 140p 0)

* CHARGE KICKS
* A differential pulse into outp and out of outn. The free and the kicked deck carry the same
* breakpoints, and vscale switches the kicks on in the kicked one.
Vshape shape 0 pwl(@KICKS@)
Vscale scale 0 dc @SCALE@
Bkickp 0 outp i = v(shape) * v(scale)
Bkickn outn 0 i = v(shape) * v(scale)

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xvco.tail) v(ip) v(in) v(clk_i) v(fbclk) v(xbufi.xa) v(xbuff.xa) i(vvco)
tran @STEP@ @STOP@ @SAVE@ @STEP@

let kicked = @SCALE@
if kicked = 0
  wrdata @DIR@/isf_free.txt v(outp) v(outn) v(xvco.tail)
  meas tran ivco avg i(vvco) from=@SAVE@ to=@STOP@
  echo "SUPPLY $&ivco"

  * BUFFER INPUTS AND EDGES
  let half = @VDD@ / 2
  let divided = v(ip) - v(in)
  let divided_slope = deriv(divided)
  meas tran common avg v(ip) from=@SAVE@ to=@STOP@
  meas tran input_rise find divided_slope when divided=0 rise=4
  meas tran input_fall find divided_slope when divided=0 fall=4
  echo "INPUT $&common $&input_rise $&input_fall"
  foreach node xbufi.xa xbuff.xa clk_i fbclk
    let slope = deriv(v($node))
    meas tran rise_slew find slope when v($node)=$&half rise=4
    meas tran fall_slew find slope when v($node)=$&half fall=4
    echo "SLEW $node $&rise_slew $&fall_slew"
  end
else
  wrdata @DIR@/isf_kicked.txt v(outp) v(outn)
end
.endc
.end
