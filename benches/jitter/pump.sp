* samdip_cp output current noise at vctrl 0.85 V, trim 8, both switches on and idle
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vpd pd 0 0
XBIAS vdd_bias 0 pd ib_vco ib_divq ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_cp samdip_bias
XMvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdivq ib_divq ib_divq 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMc2c0 ib_c2c0 ib_c2c0 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2c1 ib_c2c1 ib_c2c1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2c2 ib_c2c2 ib_c2c2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2c3 ib_c2c3 ib_c2c3 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DETECTOR OUTPUTS
* static levels through 1 kOhm of gate driver, UP and DN both on to start
Vup up_drive 0 {vdd}
Vupb upb_drive 0 0
Vdn dn_drive 0 {vdd}
Vdnb dnb_drive 0 0
Rup up_drive up 1k
Rupb upb_drive upb 1k
Rdn dn_drive dn 1k
Rdnb dnb_drive dnb 1k

* TRIM 8
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 {vdd}

* PUMP
* vctrl is held, so the short-circuit current is the pump's noise into the filter.
XCP vdd 0 up upb dn dnb trim0 trim1 trim2 trim3 ib_cp pd vctrl samdip_cp
Vout vctrl 0 dc 0.85 ac 1
Hsense sense 0 vout 1

.control
set num_threads=1
foreach state on idle
  op
  let net = i(vout)
  echo "PUMPDC $state $&net"
  noise v(sense) vout dec 10 1e4 5.02e7
  setplot previous
  let density = onoise_spectrum * onoise_spectrum
  let k = 0
  while k < length(density)
    let f = frequency[k]
    let d = density[k]
    echo "PUMP $state $&f $&d"
    let k = k + 1
  end
  destroy all
  setplot const

  * both switches off for the next pass
  alter vup dc = 0
  alter vupb dc = @VDD@
  alter vdn dc = 0
  alter vdnb dc = @VDD@
end
.endc
.end
