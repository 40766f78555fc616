* SUPPLIES
Vvco vdd_vco 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vddd vddd 0 {vdd}
Vddc vddc 0 {vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0

* BIAS
XBIAS vdd_bias vss pd ib_vco ib_divq ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_cp samdip_bias
XMcp ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stands for the pump's diode
Ipush 0 ib_vco dc 0

* BAND CODE AND FILTER BYPASS
* fast stays low in tracking, so the tail mirror's gate sits behind its filter.
Vband0 band0_drive 0 {b0 * vdd}
Vband1 band1_drive 0 {b1 * vdd}
Vband2 band2_drive 0 {b2 * vdd}
Vband3 band3_drive 0 {b3 * vdd}
Rband0 band0_drive band0 1k
Rband1 band1_drive band1 1k
Rband2 band2_drive band2 1k
Rband3 band3_drive band3 1k
Vfast fast_drive 0 0
Rfast fast_drive fast 1k

* CONTROL VOLTAGE
* Driven directly, as the vco bench drives it, since the loop holds vctrl in lock. Through a
* 1 MOhm feed and the loop filter, the varactors' rectified charge lifted vctrl 60 mV at start-up,
* and its slow return moved the frequency 0.2% over the impulse run, so the kicks missed half the cycle.
Vvctrl vctrl 0 0.85

* OSCILLATOR AND DIVIDER
XVCO vdd_vco vss vctrl vslow band0 band1 band2 band3 ib_vco pd fast outp outn samdip_vco
Cwoutp outp vss 10f $ wire estimate
Cwoutn outn vss 10f $ wire estimate

* SLOW PATH
* held at its mid level through the hold switch and divider, about 15k, on the integrator's 20 pF
Vslow vslow_set vss {0.5*vdd}
Rslow vslow_set vslow 15k
Cslow vslow vss 20p

Xdiv vddd vss outp outn ib_divq pd ip in qp qn samdip_divq
