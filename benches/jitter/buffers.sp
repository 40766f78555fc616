* samdip_c2c output and feedback buffers with their loads, inputs held at the divider's common mode
.include "@HEADER@"
.include "@NETLIST@"
.include "@CELLS@"

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
XBIAS vdd_bias vss pd ib_vco ib_divq ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_cp samdip_bias
XMvco ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdivq ib_divq ib_divq vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMc2c1 ib_c2c1 ib_c2c1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2c3 ib_c2c3 ib_c2c3 vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcp ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* HELD INPUTS
* The buffers couple through capacitors and bias their first inverter near its trip point, so the
* operating point is where they switch. The noise is referred to ip across the held pair.
Vinp ip 0 dc @CM@ ac 1
Vinn in 0 dc @CM@
Xbufi vddc vss ip in ib_c2c0 pd clk_i samdip_c2c
Xbuff vddc vss ip in ib_c2c2 pd fbclk samdip_c2c

* LOADS
Cwclki clk_i vss 20f $ wire estimate
Xphyi clk_i vss vss vdd vdd phy_i sky130_fd_sc_hd__clkinv_4
Cwphyi phy_i vss 20f $ wire estimate
Cwfb fbclk vss 10f $ wire estimate
XMfbn vss fbclk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfbp vdd fbclk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

.control
set num_threads=1
op
let trip_i = v(xbufi.xa)
let trip_f = v(xbuff.xa)
echo "TRIP $&trip_i $&trip_f"

* GAIN AT THE BUFFER CLOCK
ac lin 1 @FCLK@ @FCLK@
let gain_i = mag(v(xbufi.xa))
let gain_f = mag(v(xbuff.xa))
echo "GAIN $&gain_i $&gain_f"
destroy all
setplot const

foreach node xbufi.xa xbuff.xa
  noise v($node) vinp dec 10 1e4 2e10
  setplot previous
  let density = onoise_spectrum * onoise_spectrum
  let k = 0
  while k < length(density)
    let f = frequency[k]
    let d = density[k]
    echo "BUFFER $node $&f $&d"
    let k = k + 1
  end
  destroy all
  setplot const
end
.endc
.end
