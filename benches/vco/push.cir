samdip_vco pushing and control capacitance at one band, and supply pushing at the operating band
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLIES
* The oscillator, the divider and the bias each have a source, so the oscillator's current reads apart
Vvco vdd_vco 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vpd pd 0 0

* BIAS
* Istep adds to the reference current into the oscillator's diode.
Istep 0 ib_vco dc 0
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
* Driven directly, so the port current is the oscillator's alone. Estep is off except in the last
* run, where it takes vctrl to 0.84 V at 12 ns and 0.86 V at 24 ns.
Vctl vctrl_set 0 0.85
Vsteps steps 0 pwl(0 0 12n 0 12.1n -0.01 24n -0.01 24.1n 0.01)
Estep vctrl vctrl_set steps 0 0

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

* START-UP KICKS
* A short pulse starts the tank and a smaller one decides the divider's latches.
Ikick 0 outp pwl(0 0 20p 1m 120p 1m 140p 0)
Ikickdiv 0 ip pwl(0 0 20p 200u 120p 200u 140p 0)

* DIFFERENTIAL PROBE
* zero in the transients, 1 A differential in the loop-gain AC runs
Iprobep 0 outp dc 0 ac 0.5
Iproben 0 outn dc 0 ac -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
save all @m.xvco.xmtail.msky130_fd_pr__nfet_01v8_lvt[id]

* PUSHING
* the reference current 1 uA low and high, 50 steps per 3.2 GHz cycle, measured from 8 ns
foreach step -1u 1u
  alter istep dc = $step
  tran 6.25p 12n 6n 6.25p
  wrdata @DIR@/push{$step}.txt v(outp) v(outn)
  meas tran tailcurrent avg @m.xvco.xmtail.msky130_fd_pr__nfet_01v8_lvt[id] from=8n to=12n
  echo "PUSH $step $&tailcurrent"
end

* CONTROL CAPACITANCE
* The charge into vctrl, averaged over whole windows so the ripple drops out, between 0.84 V and
* 0.86 V. The same run without the steps is taken off, so the slow settling of the bias and the
* divider's coupling does not count as charge. The stepped run also gives the local Kvco.
alter istep dc = 0
tran 6.25p 36n 6n 6.25p
wrdata @DIR@/push0.txt v(outp) v(outn)
meas tran tailcurrent avg @m.xvco.xmtail.msky130_fd_pr__nfet_01v8_lvt[id] from=8n to=12n
echo "PUSH 0 $&tailcurrent"
let charge = integ(-i(vctl))
meas tran qlow avg charge from=20n to=24n
meas tran qhigh avg charge from=32n to=36n
let qsteady = qhigh - qlow
set qsteady = "$&qsteady"
alter @estep[gain] = 1
tran 6.25p 36n 6n 6.25p
wrdata @DIR@/steps.txt v(outp) v(outn)
let charge = integ(-i(vctl))
meas tran qlow avg charge from=20n to=24n
meas tran qhigh avg charge from=32n to=36n
let cvar = (qhigh - qlow - $qsteady) / 0.02
echo "CVAR $&cvar"

* SUPPLY PUSHING
* The operating band at its 3.2 GHz control voltage, with the oscillator, divider and bias
* supplies 1% below and above the corner's own, as the top's single supply moves them
alter @estep[gain] = 0
alter vctl dc = @OPVCTRL@
alter vband0 dc = @OPBIT0@
alter vband1 dc = @OPBIT1@
alter vband2 dc = @OPBIT2@
alter vband3 dc = @OPBIT3@
foreach side 0.99 1.01
  let supply = @VDD@ * $side
  set supply = "$&supply"
  alter vvco dc = $supply
  alter vdiv dc = $supply
  alter vbias dc = $supply
  tran 6.25p 12n 6n 6.25p
  wrdata @DIR@/supply{$side}.txt v(outp) v(outn)
  let vdiff = v(outp) - v(outn)
  let vcommon = (v(outp) + v(outn)) / 2
  meas tran diff_max max vdiff from=8n to=12n
  meas tran diff_min min vdiff from=8n to=12n
  meas tran common avg vcommon from=8n to=12n
  meas tran tail avg v(xvco.tail) from=8n to=12n
  let swing = (diff_max - diff_min) / 2
  echo "SUPPLYRUN $side $supply $&tail $&common $&swing"
end
.endc
.end
