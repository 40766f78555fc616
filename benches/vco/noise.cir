samdip_vco tail-current noise at one band
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLIES
* The oscillator, the divider and the bias each have a source, so the oscillator's current reads apart
Vvco vdd_vco 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vpd pd 0 0

* BIAS
XBIAS vdd_bias 0 pd ib_vco ib_divq ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_cp samdip_bias
* Each output without its block runs into a diode like the one its own block holds.
XMc2c0 ib_c2c0 ib_c2c0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMc2c1 ib_c2c1 ib_c2c1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMc2c2 ib_c2c2 ib_c2c2 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMc2c3 ib_c2c3 ib_c2c3 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* BAND CODE AND FILTER BYPASS
* static levels through 1 kOhm of logic driver
Vband0 band0_drive 0 @BIT0@
Vband1 band1_drive 0 @BIT1@
Vband2 band2_drive 0 @BIT2@
Vband3 band3_drive 0 @BIT3@
Vfast fast_drive 0 0
Rband0 band0_drive band0 1k
Rband1 band1_drive band1 1k
Rband2 band2_drive band2 1k
Rband3 band3_drive band3 1k
Rfast fast_drive fast 1k

* CONTROL VOLTAGE
Vctl vctrl 0 0.85

* OSCILLATOR
XVCO vdd_vco 0 vctrl vslow band0 band1 band2 band3 ib_vco pd fast outp outn samdip_vco
Cwoutp outp 0 10f $ top's wire estimate
Cwoutn outn 0 10f $ top's wire estimate

* SLOW PATH
* held at its mid level through the hold switch and divider, about 15k, on the integrator's 20 pF
Vslow vslow_set 0 {0.5*vdd}
Rslow vslow_set vslow 15k
Cslow vslow 0 20p

* QUADRATURE DIVIDER
XDIV vdd_div 0 outp outn ib_divq pd ip in qp qn samdip_divq
Cwip ip 0 20f $ top's wire estimate
Cwin in 0 20f $ top's wire estimate
Cwqp qp 0 20f $ top's wire estimate
Cwqn qn 0 20f $ top's wire estimate

* TAIL PROBE
* The noise is referred to a current into the tail node, so the input noise is the tail's Norton
* current and each source's share of it is its output noise over the same transimpedance.
Itail 0 xvco.tail dc 0 ac 1

.control
set num_threads=1
set filetype=ascii
option method=trap

* FILTERED
noise v(xvco.tail) itail dec 20 10k 50meg 1
write @DIR@/noise-filter.raw noise1.all
* BYPASSED
alter vfast dc = @VDD@
noise v(xvco.tail) itail dec 20 10k 50meg 1
write @DIR@/noise-bypass.raw noise3.all
.endc
.end
