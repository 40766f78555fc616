* pump currents at held control voltages
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLY AND CONTROLS
* The pump reaches its bias by a power-up transient, because the kit's res_xhigh_po
* admits false operating points far outside its range.
Vdd vdd 0 pwl(0 0 100n {vdd})
Vpd pds 0 0
Rpd pds pd 1k
* Both sides steer into vctrl, the state of the reset overlap, so vctrl takes the
* difference and the idle node no current. In the windows below the DN side opens
* both its switches and vctrl takes UP alone. Opening the UP side instead would
* shift the shared PMOS gate, so DN is found as UP less the difference.
Vup ups 0 pwl(0 0 100n {vdd})
Rup ups up 1k
Vupb upbs 0 0
Rupb upbs upb 1k
Vdn dns 0 pwl(0 0 100n {vdd})
Rdn dns dn 1k
Vdnb dnbs 0 pwl(0u 0 1u 0 1.001u {vdd} 1.1u {vdd} 1.101u 0 1.3u 0 1.301u {vdd} 1.4u {vdd} 1.401u 0
+ 1.6u 0 1.601u {vdd} 1.7u {vdd} 1.701u 0 2u 0 2.001u {vdd} 2.1u {vdd} 2.101u 0 2.4u 0
+ 2.401u {vdd} 2.5u {vdd} 2.501u 0)
Rdnb dnbs dnb 1k
* trim 8 to 1.7 us, then 0 to 2.1 us, then 15
Vtrim0 trim0s 0 pwl(0u 0 2.1u 0 2.101u {vdd})
Rtrim0 trim0s trim0 1k
Vtrim1 trim1s 0 pwl(0u 0 2.1u 0 2.101u {vdd})
Rtrim1 trim1s trim1 1k
Vtrim2 trim2s 0 pwl(0u 0 2.1u 0 2.101u {vdd})
Rtrim2 trim2s trim2 1k
Vtrim3 trim3s 0 pwl(0u 0 0.1u {vdd} 1.7u {vdd} 1.701u 0 2.1u 0 2.101u {vdd})
Rtrim3 trim3s trim3 1k

* BLOCKS
* Same order as the transient deck, so a mismatch sample draws the same pump
xcp vdd 0 up upb dn dnb trim0 trim1 trim2 trim3 ib_cp pd vctrl samdip_cp
xbias vdd 0 pd ib_vco ib_divq ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_cp samdip_bias

* LOADS
XMlvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMldivq ib_divq ib_divq 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlc2c0 ib_c2c0 ib_c2c0 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlc2c1 ib_c2c1 ib_c2c1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlc2c2 ib_c2c2 ib_c2c2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlc2c3 ib_c2c3 ib_c2c3 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwibcp ib_cp 0 15f $ wire estimate

* HOLD
* vctrl at 0.45 V to 1.1 us, 0.85 V to 1.4 us, 1.25 V to 1.7 us, then 0.85 V
Vhold vctrl 0 pwl(0u 0 0.1u 0.45 1.1u 0.45 1.105u 0.85 1.4u 0.85 1.405u 1.25 1.7u 1.25 1.705u 0.85)

.options method=gear

.control
* The last 40 ns of each state count, up to 2 ns before the next edge.
tran 1n 2.5u uic
meas tran net045 avg i(Vhold) from=0.958u to=0.998u
meas tran up045 avg i(Vhold) from=1.058u to=1.098u
meas tran net085 avg i(Vhold) from=1.258u to=1.298u
meas tran up085 avg i(Vhold) from=1.358u to=1.398u
meas tran net125 avg i(Vhold) from=1.558u to=1.598u
meas tran up125 avg i(Vhold) from=1.658u to=1.698u
meas tran net0 avg i(Vhold) from=1.958u to=1.998u
meas tran up0 avg i(Vhold) from=2.058u to=2.098u
meas tran net15 avg i(Vhold) from=2.358u to=2.398u
meas tran up15 avg i(Vhold) from=2.458u to=2.498u
echo CURRENT 8 0.45 $&up045 $&net045
echo CURRENT 8 0.85 $&up085 $&net085
echo CURRENT 8 1.25 $&up125 $&net125
echo CURRENT 0 0.85 $&up0 $&net0
echo CURRENT 15 0.85 $&up15 $&net15
wrdata @DIR@/currents.txt i(Vhold) v(xcp.idle)
.endc
.end
