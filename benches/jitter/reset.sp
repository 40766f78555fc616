* samdip_pfd at zero phase error, tracking, into the pump
.include "@HEADER@"
.include "@NETLIST@"

* DRIVE
Vdd vdd 0 pwl(0 0 1n {vdd})
Vbias vdd_bias 0 {vdd}
Vpd pd 0 0
Vref ref_source 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
Vfb fb_source 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
Rref ref_source ref 100
Rfb fb_source fb 100
Venable enable_source 0 pwl(0 0 13n 0 13.05n {vdd})
Renable enable_source pump_en 100
Vdual dual 0 0

* DETECTOR AND PUMP
X1 vdd 0 ref fb dual pump_en up upb dn dnb far samdip_pfd
Cfar far 0 5f
XBIAS vdd_bias 0 pd ib_vco ib_divq ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_cp samdip_bias
XMvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 {vdd}
XCP vdd 0 up upb dn dnb trim0 trim1 trim2 trim3 ib_cp pd vctrl samdip_cp
Vout vctrl 0 dc 0.85

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 36n 0 5p
wrdata @DIR@/reset.txt v(up) v(dn)
.endc
.end
