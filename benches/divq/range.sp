* samdip_divq input range at 2.8 and 3.6 GHz
.include "@HEADER@"
.include "@NETLIST@"
.include "@CELLS@"
.include "@BENCH@/load.spi"
.param fck=2.8e9

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vddc vddc 0 {vdd}
Vss vss 0 0
Vpd pd 0 0

* BIAS
Xbias vdd vss pd ib_vco ib_divq ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_cp samdip_bias
XMvco ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stands for the oscillator's diode
XMcp ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stands for the pump's diode

* SINE DRIVE
* Weaker than the oscillator itself (0.8 V differential peak at a 0.9 V common mode, through 150 ohm a side)
Vckp srcp 0 sin(0.9 0.4 {fck})
Vckn srcn 0 sin(0.9 -0.4 {fck})
Rckp srcp ckp 150
Rckn srcn ckn 150
Cwckp ckp vss 10f $ wire estimate
Cwckn ckn vss 10f $ wire estimate

* DIVIDER
Xdiv vddd vss ckp ckn ib_divq pd ip in qp qn samdip_divq

* START-UP KICK
* A balanced start can hold the latches for tens of ns in simulation, so a short pulse decides them
Ikickdiv 0 ip pwl(0 0 20p 200u 120p 200u 140p 0)

.options method=trap
.control
set wr_singlescale
set wr_vecnames
* 50 steps a cycle of the input, enough to tell the division and the swing
tran 7p 16n 6n 7p
let di = v(ip) - v(in)
let dq = v(qp) - v(qn)
meas tran swing_low pp di from=8n to=16n
wrdata range_2p8.dat di dq
alterparam fck=3.6e9
reset
tran 5.5p 16n 6n 5.5p
let di = v(ip) - v(in)
let dq = v(qp) - v(qn)
meas tran swing_high pp di from=8n to=16n
wrdata range_3p6.dat di dq

.endc
.end
