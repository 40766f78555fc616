* samdip_divq division at one input frequency, driven at the tank's common mode and swing
.include "@HEADER@"
.include "@NETLIST@"
.include "@CELLS@"
.include "@BENCH@/load.spi"
.param fck=@FCK@ cm=@CM@ amp=@AMP@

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
* The quad run's tank common mode and differential peak, through 150 ohm a side as in the range deck
Vckp srcp 0 sin({cm} {amp} {fck})
Vckn srcn 0 sin({cm} {-amp} {fck})
Rckp srcp ckp 150
Rckn srcn ckn 150
Cwckp ckp vss 10f $ wire estimate
Cwckn ckn vss 10f $ wire estimate

* DIVIDER
Xdiv vddd vss ckp ckn ib_divq pd ip in qp qn samdip_divq

* START-UP KICK
Ikickdiv 0 ip pwl(0 0 20p 200u 120p 200u 140p 0)

.options method=trap
.control
set wr_singlescale
set wr_vecnames
* 50 steps a cycle of the input
tran @STEP@ 16n 6n @STEP@
let di = v(ip) - v(in)
let dq = v(qp) - v(qn)
meas tran swing pp di from=8n to=16n
wrdata @NAME@.dat di dq
.endc
.end
