.subckt samdip_top vdd vss ref clk_i clk_q fbclk far band0 band1 band2 band3 trim0 trim1 trim2 trim3 dual
+ pump_en preset plev0 plev1 pd fast vctrl_low vctrl_high

* BIAS
xbias vdd vss pd ib_vco ib_divq ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_cp samdip_bias
Cwibvco ib_vco vss 15f $ wire estimate
Cwibdivq ib_divq vss 15f $ wire estimate
Cwibc2c0 ib_c2c0 vss 15f $ wire estimate
Cwibc2c1 ib_c2c1 vss 15f $ wire estimate
Cwibc2c2 ib_c2c2 vss 15f $ wire estimate
Cwibc2c3 ib_c2c3 vss 15f $ wire estimate
Cwibcp ib_cp vss 15f $ wire estimate

* OSCILLATOR
xvco vdd vss vctrl vslow band0 band1 band2 band3 ib_vco pd fast outp outn samdip_vco
Cwoutp outp vss 10f $ wire estimate
Cwoutn outn vss 10f $ wire estimate
Cwband0 band0 vss 5f $ wire estimate
Cwband1 band1 vss 5f $ wire estimate
Cwband2 band2 vss 5f $ wire estimate
Cwband3 band3 vss 5f $ wire estimate
Cwfast fast vss 5f $ wire estimate

* QUADRATURE DIVIDER
xdivq vdd vss outp outn ib_divq pd ip in qp qn samdip_divq
Cwip ip vss 20f $ wire estimate
Cwin in vss 20f $ wire estimate
Cwqp qp vss 20f $ wire estimate
Cwqn qn vss 20f $ wire estimate

* OUTPUT AND FEEDBACK BUFFERS
* The feedback buffer hangs on I, so a twin on Q drives a copy of the divider's
* clock load and both phases see the same load.
xbufi vdd vss ip in ib_c2c0 pd clk_i samdip_c2c
xbufq vdd vss qp qn ib_c2c1 pd clk_q samdip_c2c
xbuffb vdd vss ip in ib_c2c2 pd clk_fb samdip_c2c
xbufdummy vdd vss qp qn ib_c2c3 pd clk_dummy samdip_c2c
Cwclki clk_i vss 10f $ wire estimate
Cwclkq clk_q vss 10f $ wire estimate
Cwclkfb clk_fb vss 15f $ wire estimate
Cwclkdummy clk_dummy vss 15f $ wire estimate
XMdummyn vss clk_dummy vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ gate area of the divider's first-stage clock NMOS
XMdummyp vdd clk_dummy vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ and of its clock PMOS

* FEEDBACK DIVIDER
xdiv16 vdd vss clk_fb fbclk samdip_div16
Cwfbclk fbclk vss 20f $ wire estimate

* DETECTOR
xpfd vdd vss ref fbclk dual pump_en up upb dn dnb far samdip_pfd
Cwref ref vss 10f $ wire estimate
Cwdual dual vss 5f $ wire estimate
Cwpumpen pump_en vss 5f $ wire estimate
Cwup up vss 5f $ wire estimate
Cwupb upb vss 5f $ wire estimate
Cwdn dn vss 5f $ wire estimate
Cwdnb dnb vss 5f $ wire estimate
Cwfar far vss 5f $ wire estimate

* PUMP AND FILTER
xcp vdd vss up upb dn dnb trim0 trim1 trim2 trim3 ib_cp pd vctrl samdip_cp
xlf vdd vss vctrl preset plev0 plev1 pd vctrl_low vctrl_high samdip_lf
Cwvctrl vctrl vss 20f $ wire estimate
Cwtrim0 trim0 vss 5f $ wire estimate
Cwtrim1 trim1 vss 5f $ wire estimate
Cwtrim2 trim2 vss 5f $ wire estimate
Cwtrim3 trim3 vss 5f $ wire estimate
Cwpreset preset vss 5f $ wire estimate
Cwplev0 plev0 vss 5f $ wire estimate
Cwplev1 plev1 vss 5f $ wire estimate
Cwpd pd vss 30f $ wire estimate
Cwvctrllow vctrl_low vss 10f $ wire estimate
Cwvctrlhigh vctrl_high vss 10f $ wire estimate

* SLOW PATH
xslow vdd vss vctrl preset pd vslow samdip_slow
Cwvslow vslow vss 20f $ wire estimate
.ends samdip_top
