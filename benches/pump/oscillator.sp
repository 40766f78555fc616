* oscillator with its divider load at held control voltages
.include "@HEADER@"
.include "@NETLIST@"
.options method=trap

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vpd pd 0 0
xbias vdd 0 pd ib_vco ib_divq ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_cp samdip_bias
XMc2c0 ib_c2c0 ib_c2c0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMc2c1 ib_c2c1 ib_c2c1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMc2c2 ib_c2c2 ib_c2c2 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMc2c3 ib_c2c3 ib_c2c3 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* CONTROLS
* The filter stays on vctrl, since its C2 takes most of the tank's second harmonic
* there, which moves the frequency by about 0.2%.
Vvctrl vctrl_source 0 0.85
Rvctrl vctrl_source vctrl 1k
xlf vdd 0 vctrl 0 0 0 pd vlow vhigh samdip_lf
Vband0 band0_source 0 0
Vband1 band1_source 0 0
Vband2 band2_source 0 0
Vband3 band3_source 0 0
Rband0 band0_source band0 100
Rband1 band1_source band1 100
Rband2 band2_source band2 100
Rband3 band3_source band3 100
Vfast fast_source 0 0
Rfast fast_source fast 100

* OSCILLATOR AND DIVIDER
xvco vdd 0 vctrl vslow band0 band1 band2 band3 ib_vco pd fast outp outn samdip_vco
Cwoutp outp 0 10f $ wire estimate
Cwoutn outn 0 10f $ wire estimate

* SLOW PATH
* held at its mid level through the hold switch and divider, about 15k, on the integrator's 20 pF
Vslow vslow_set 0 {0.5*vdd}
Rslow vslow_set vslow 15k
Cslow vslow 0 20p
xdivq vdd 0 outp outn ib_divq pd ip in qp qn samdip_divq
Cwip ip 0 20f $ wire estimate
Cwin in 0 20f $ wire estimate
Cwqp qp 0 20f $ wire estimate
Cwqn qn 0 20f $ wire estimate
Ikick 0 outp pwl(0 0 20p 1m 120p 1m 140p 0)

.control
set wr_singlescale
set wr_vecnames
foreach b @BANDS@
  let bit0 = ($b % 2) * @VDD@
  let bit1 = (floor($b / 2) % 2) * @VDD@
  let bit2 = (floor($b / 4) % 2) * @VDD@
  let bit3 = (floor($b / 8) % 2) * @VDD@
  alter vband0 dc = bit0
  alter vband1 dc = bit1
  alter vband2 dc = bit2
  alter vband3 dc = bit3
  foreach control @LEVELS@
    alter vvctrl dc = $control
    tran 1p 16n 8n 6.25p
    wrdata @DIR@/osc-{$b}-{$control}.dat v(outp) v(outn)
  end
end
.endc
.end
