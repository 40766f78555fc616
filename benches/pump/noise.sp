* pump output current noise at lock
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLY AND CONTROLS
* Both sides steer into vctrl, the reset overlap; the control section then
* turns both to the idle node.
Vdd vdd 0 {vdd}
Vpd pds 0 0
Rpd pds pd 1k
Vup ups 0 {vdd}
Rup ups up 1k
Vupb upbs 0 0
Rupb upbs upb 1k
Vdn dns 0 {vdd}
Rdn dns dn 1k
Vdnb dnbs 0 0
Rdnb dnbs dnb 1k
Vtrim0 trim0s 0 @TRIM0@
Rtrim0 trim0s trim0 1k
Vtrim1 trim1s 0 @TRIM1@
Rtrim1 trim1s trim1 1k
Vtrim2 trim2s 0 @TRIM2@
Rtrim2 trim2s trim2 1k
Vtrim3 trim3s 0 @TRIM3@
Rtrim3 trim3s trim3 1k

* BLOCKS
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

* HOLD AND READOUT
* vctrl is held at the lock voltage, and a 1 Ohm transresistance turns the current
* into the held source into the noise output.
Vhold vctrl 0 @VCTRL@
Hsense sense 0 Vhold 1
Vinput input 0 dc 0 ac 1
Rinput input 0 1k

.control
set wr_singlescale
op
echo STATE on $&v(xcp.tap0) $&i(Vhold)
noise v(sense) Vinput dec 10 10k 100meg
setplot noise1
let on = onoise_spectrum * onoise_spectrum
wrdata @DIR@/noise_on.txt on

alter vup dc = 0
alter vupb dc = @VDD@
alter vdn dc = 0
alter vdnb dc = @VDD@
op
echo STATE idle $&v(xcp.tap0) $&i(Vhold)
noise v(sense) Vinput dec 10 10k 100meg
setplot noise3
let idle = onoise_spectrum * onoise_spectrum
wrdata @DIR@/noise_idle.txt idle
.endc
.end
