* pump currents at held control voltages
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLY AND CONTROLS
* The pump reaches its bias by a power-up transient, because the kit's res_xhigh_po
* admits false operating points far outside its range. The script writes the
* schedule below, see the CURRENTS section of benches/pump.sh.
Vdd vdd 0 pwl(0 0 100n {vdd})
Vpd pds 0 0
Rpd pds pd 1k
Vup ups 0 pwl(@UP@)
Rup ups up 1k
Vupb upbs 0 pwl(@UPB@)
Rupb upbs upb 1k
Vdn dns 0 pwl(@DN@)
Rdn dns dn 1k
Vdnb dnbs 0 pwl(@DNB@)
Rdnb dnbs dnb 1k
Vtrim0 trim0s 0 pwl(@TRIM0@)
Rtrim0 trim0s trim0 1k
Vtrim1 trim1s 0 pwl(@TRIM1@)
Rtrim1 trim1s trim1 1k
Vtrim2 trim2s 0 pwl(@TRIM2@)
Rtrim2 trim2s trim2 1k
Vtrim3 trim3s 0 pwl(@TRIM3@)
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
Vhold vctrl 0 pwl(@HOLD@)

.options method=gear

.control
tran 1n @STOP@ uic
@MEASURES@
wrdata @DIR@/currents.txt i(Vhold) v(xcp.idle)
.endc
.end
