Samdip loop band search
.include "@HEADER@"
.include "@NETLIST@"
.include "@PHY@"
.options method=trap

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vpd pd 0 0
xbias vdd 0 pd ib_vco ib_divq ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_cp samdip_bias
* a diode like the one the pump holds
XMcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cwibvco ib_vco 0 15f $ wire estimate
Cwibdivq ib_divq 0 15f $ wire estimate
Cwibc2c0 ib_c2c0 0 15f $ wire estimate
Cwibc2c1 ib_c2c1 0 15f $ wire estimate
Cwibc2c2 ib_c2c2 0 15f $ wire estimate
Cwibc2c3 ib_c2c3 0 15f $ wire estimate
Cwibcp ib_cp 0 15f $ wire estimate

* CONTROLS
* vctrl carries the tank's second harmonic from the varactors, and what the filter's
* C2 leaves of it moves the band frequency by about 0.2%, so the filter is attached.
* The oscillator's own vctrl pin sits behind a 0 V probe, whose current gives the
* varactors' charge when a run steps the control voltage.
Vvctrl vctrl_source 0 {0.47*vdd}
Vstep vctrl_step vctrl_source PWL(0 0 @STEP_AT@ 0 @STEP_END@ @STEP@)
Rvctrl vctrl_step vctrl_filter 1k
xlf vdd 0 vctrl_filter 0 0 0 pd vlow vhigh samdip_lf
Cwvctrl vctrl_filter 0 20f $ wire estimate
Vprobe vctrl_filter vctrl 0
Vband0 band0_source 0 0
Vband1 band1_source 0 0
Vband2 band2_source 0 0
Vband3 band3_source 0 0
Rband0 band0_source band0 100
Rband1 band1_source band1 100
Rband2 band2_source band2 100
Rband3 band3_source band3 100
Cwband0 band0 0 5f $ wire estimate
Cwband1 band1 0 5f $ wire estimate
Cwband2 band2 0 5f $ wire estimate
Cwband3 band3 0 5f $ wire estimate

* OSCILLATOR WITH ITS DIVIDER LOAD
xvco vdd 0 vctrl vslow band0 band1 band2 band3 ib_vco pd 0 outp outn samdip_vco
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
Ikick 0 outp PWL(0 0 20p 1m 120p 1m 140p 0)

* BUFFERS AND THEIR LOADS
* The divider drives the top's four buffers, and what hangs on them, since their
* load moves the band frequency by about 0.2%.
xbufi vdd 0 ip in ib_c2c0 pd clk_i samdip_c2c
xbufq vdd 0 qp qn ib_c2c1 pd clk_q samdip_c2c
xbuffb vdd 0 ip in ib_c2c2 pd clk_fb samdip_c2c
xbufdummy vdd 0 qp qn ib_c2c3 pd clk_dummy samdip_c2c
Cwclki clk_i 0 10f $ wire estimate
Cwclkq clk_q 0 10f $ wire estimate
Cwclkfb clk_fb 0 15f $ wire estimate
Cwclkdummy clk_dummy 0 15f $ wire estimate
XMdummyn 0 clk_dummy 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ as in samdip_top
XMdummyp vdd clk_dummy vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ as in samdip_top
xdiv16 vdd 0 clk_fb fbclk samdip_div16
Cwfbclk fbclk 0 20f $ wire estimate
xphyi clk_i 0 0 vdd vdd phy_i sky130_fd_sc_hd__clkinv_4
xphyq clk_q 0 0 vdd vdd phy_q sky130_fd_sc_hd__clkinv_4
Cwphyi clk_i 0 20f $ wire estimate
Cwphyq clk_q 0 20f $ wire estimate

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
  foreach level @LEVELS@
    let control = $level * @VDD@
    alter vvctrl dc = control
    tran 1p @STOP@ 8n 6.25p
    wrdata @DIR@/band-{$b}-{$level}.dat v(outp) v(outn) v(vctrl) i(vprobe)
  end
end
.endc
.end
