* detector, pump and filter at the zero-charge offset
.include "@HEADER@"
.include "@NETLIST@"

* Three offsets of four cycles each, the first two cycles of the run settling
.param o0=-20p o1=-20p o2=-20p o3=-20p o4=-20p o5=-20p o6=0 o7=0 o8=0 o9=0 o10=20p o11=20p
+ o12=20p o13=20p
.options method=trap reltol=1e-4 abstol=1e-14 vntol=1e-7

* SUPPLY AND CONTROLS
* The blocks reach their bias by a power-up transient, because the kit's res_xhigh_po
* admits false operating points far outside its range. The supply steps up in 1 ns,
* since a slow ramp leaves the preset switches half on while VDD is below vctrl and
* C1 would lose 50 mV.
Vdd vdd 0 pwl(0 0 1n {vdd})
Vpd pds 0 0
Rpd pds pd 1k
Vdual duals 0 0
Rdual duals dual 1k
* pump_en rises before the first reference fall, where the detector releases
Vpumpen pumpens 0 pwl(0 0 1.001u 0 1.0011u {vdd})
Rpumpen pumpens pump_en 1k
Vtrim0 trim0s 0 @TRIM0@
Rtrim0 trim0s trim0 1k
Vtrim1 trim1s 0 @TRIM1@
Rtrim1 trim1s trim1 1k
Vtrim2 trim2s 0 @TRIM2@
Rtrim2 trim2s trim2 1k
Vtrim3 trim3s 0 @TRIM3@
Rtrim3 trim3s trim3 1k
Vpreset presets 0 0
Rpreset presets preset 1k
Vplev0 plev0s 0 0
Rplev0 plev0s plev0 1k
Vplev1 plev1s 0 0
Rplev1 plev1s plev1 1k
Vband0 band0s 0 @BAND0@
Rband0 band0s band0 1k
Vband1 band1s 0 @BAND1@
Rband1 band1s band1 1k
Vband2 band2s 0 @BAND2@
Rband2 band2s band2 1k
Vband3 band3s 0 @BAND3@
Rband3 band3s band3 1k
Vfast fasts 0 0
Rfast fasts fast 1k

* CLOCKS
* Reference edges at 1 us + 2.5 ns + k 10 ns, feedback edges later by o<k>
Vref refs 0 pulse(0 {vdd} 1.0025u 30p 30p 4.97n 10n)
Rref refs ref 100
Vfb fbs 0 pwl(@FB@)
Rfb fbs fb 100

* BLOCKS
* A mismatch sample draws its devices in instance order, so the pump and the bias come
* first here and in the current deck, and both decks see the same pump.
xcp vdd 0 up upb dn dnb trim0 trim1 trim2 trim3 ib_cp pd pump_out samdip_cp
xbias vdd 0 pd ib_vco ib_divq ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_cp samdip_bias
xpfd vdd 0 ref fb dual pump_en up upb dn dnb far samdip_pfd
xlf vdd 0 vctrl preset plev0 plev1 pd vlow vhigh samdip_lf
* The oscillator's tank is tied into one node, so it holds its common mode and
* cannot start. The varactors then load vctrl at their bias in the tank without a
* 3.2 GHz run, which would take about 60 times the time points.
xvco vdd 0 vctrl vslow band0 band1 band2 band3 ib_vco pd fast tank tank samdip_vco

* SLOW PATH
* held at its mid level through the hold switch and divider, about 15k, on the integrator's 20 pF
Vslow vslow_set 0 {0.5*vdd}
Rslow vslow_set vslow 15k
Cslow vslow 0 20p

* PUMP CURRENT
* A 0 V source reads the pump's charge directly, whatever the capacitance of the
* filter and the varactors at this corner and control voltage.
Vcharge pump_out vctrl 0

* LOADS
* The other reference outputs end in diodes like the blocks' own.
XMldivq ib_divq ib_divq 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlc2c0 ib_c2c0 ib_c2c0 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlc2c1 ib_c2c1 ib_c2c1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlc2c2 ib_c2c2 ib_c2c2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlc2c3 ib_c2c3 ib_c2c3 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwibcp ib_cp 0 15f $ wire estimate
Cwref ref 0 10f $ wire estimate
Cwfb fb 0 20f $ wire estimate
Cwup up 0 5f $ wire estimate
Cwupb upb 0 5f $ wire estimate
Cwdn dn 0 5f $ wire estimate
Cwdnb dnb 0 5f $ wire estimate
Cwfar far 0 5f $ wire estimate
Cwvctrl vctrl 0 20f $ wire estimate
Cwtank tank 0 20f $ wire estimate

* The filter starts at 0.85 V and drifts only by the net charge.
.ic v(vctrl)=@VCTRL@ v(xlf.zero)=@VCTRL@

.control
set wr_singlescale
set wr_vecnames

* ZERO-CHARGE SEARCH
* Net charge per cycle at each offset, counted between pulses. The step may reach
* 1 ns between the edges, which keeps the power-up microsecond cheap.
tran 100p 1.14u 0 1n uic
* meas integ returned nonsense on the source current here, so the charge is integrated first.
let q = integ(i(Vcharge))
meas tran q3 find q at=1.03u
meas tran q6 find q at=1.06u
meas tran q7 find q at=1.07u
meas tran q10 find q at=1.10u
meas tran q11 find q at=1.11u
meas tran q14 find q at=1.14u
let qa = (q6-q3)/3
let qb = (q10-q7)/3
let qc = (q14-q11)/3
let slope = (qc-qa)/40p
let x0 = -(qa+qb+qc)/(3*slope)
set slopev = $&slope
set x0v = $&x0
meas tran vstart find v(vctrl) at=1.03u
echo SEARCH $&qa $&qb $&qc $&slope $&x0 $&vstart

* VERIFICATION AND RIPPLE AT THE ZERO
alterparam o0=$x0v
alterparam o1=$x0v
alterparam o2=$x0v
alterparam o3=$x0v
alterparam o4=$x0v
alterparam o5=$x0v
alterparam o6=$x0v
alterparam o7=$x0v
alterparam o8=$x0v
alterparam o9=$x0v
alterparam o10=$x0v
alterparam o11=$x0v
alterparam o12=$x0v
alterparam o13=$x0v
reset
tran 100p 1.09u 0 1n uic
let q = integ(i(Vcharge))
meas tran q3 find q at=1.03u
meas tran q9 find q at=1.09u
let qv = (q9-q3)/6
let x1 = $x0v - qv/$slopev
echo VERIFY $&qv $&x1
wrdata @DIR@/ripple-@NAME@.txt v(vctrl)
.endc
.end
