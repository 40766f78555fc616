* samdip_divq quadrature on its own oscillator, with its four buffers
.include "@HEADER@"
.include "@NETLIST@"
.include "@CELLS@"
.include "@BENCH@/load.spi"

* SUPPLIES
* The oscillator, divider and buffers each have a source, so their currents read apart
Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}
Vddd vddd 0 {vdd}
Vddc vddc 0 {vdd}
Vss vss 0 0
Vpd pd 0 0

* BIAS
Xbias vdd vss pd ib_vco ib_divq ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_cp samdip_bias
XMcp ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stands for the pump's diode

* OSCILLATOR AT BAND 8, VCTRL 0.85 V
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vband3 band3_drive 0 {vdd}
Rband3 band3_drive band3 1k
Vvctrl vctrl_set 0 0.85
Rvctrl vctrl_set vctrl 10k
Cvctrl vctrl 0 35p
Xvco vddo vss vctrl vslow band0 band1 band2 band3 ib_vco pd vss outp outn samdip_vco
Cwoutp outp vss 10f $ wire estimate
Cwoutn outn vss 10f $ wire estimate

* SLOW PATH
* held at its mid level through the hold switch and divider, about 15k, on the integrator's 20 pF
Vslow vslow_set vss {0.5*vdd}
Rslow vslow_set vslow 15k
Cslow vslow vss 20p

* DIVIDER
Xdiv vddd vss outp outn ib_divq pd ip in qp qn samdip_divq

* START-UP KICKS
* Both start balanced, so the coupling caps in the buffers start centred. A short pulse starts the
* tank, and a smaller one decides the latches, which would otherwise sit balanced for many ns.
Ikickvco 0 outp pwl(0 0 20p 1m 120p 1m 140p 0)
Ikickdiv 0 ip pwl(0 0 20p 200u 120p 200u 140p 0)

.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 3p 28n 10n 3p
let di = v(ip) - v(in)
let dq = v(qp) - v(qn)
let dck = v(outp) - v(outn)
meas tran swing_i pp di from=16n to=28n
meas tran swing_q pp dq from=16n to=28n
meas tran swing_ck pp dck from=16n to=28n
meas tran cm_ck avg v(outp) from=16n to=28n
meas tran idiv avg i(vddd) from=16n to=28n
meas tran ibuf avg i(vddc) from=16n to=28n
* edges after a low and a high level, so each pair of crossings lies on one edge
meas tran low_at when v(clk_i)=@V20@ fall=1 td=16n
meas tran high_at when v(clk_i)=@V80@ rise=1 td=16n
meas tran clk_rise trig v(clk_i) val=@V20@ rise=1 td=$&low_at targ v(clk_i) val=@V80@ rise=1 td=$&low_at
meas tran clk_fall trig v(clk_i) val=@V80@ fall=1 td=$&high_at targ v(clk_i) val=@V20@ fall=1 td=$&high_at
* tank crossing behind a rising edge of the feedback clock, traced back through I
meas tran fb_at when v(fbclk)=@V50@ rise=1 td=20n
meas tran di_at when di=0 rise=last from=18n to=$&fb_at
meas tran ck_at when dck=0 rise=last from=18n to=$&di_at
let divq_delay = fb_at - ck_at
print divq_delay
wrdata quad.dat v(clk_i) v(clk_q) di dq
.endc
.end
