Samdip supply current by block
.include "@HEADER@"
.include "@CELLS@"
.include "@TOP@"
.include "@PHY@"
.options method=trap

* SUPPLY
Vdd vdd 0 {vdd}

* CONTROLS
* Tracking with the detector held in reset (pump_en 0), so vctrl holds on C1 and the
* pump steers its current into the idle branch, as it does between pulses in lock.
Vref ref_source 0 PULSE(0 {vdd} 2n 50p 50p 4.95n 10n)
Rref ref_source ref 100
Vdual dual_source 0 0
Rdual dual_source dual 100
Vpump_en pump_en_source 0 0
Rpump_en pump_en_source pump_en 100
Vpreset preset_source 0 0
Rpreset preset_source preset 100
Vplev0 plev0_source 0 0
Rplev0 plev0_source plev0 100
Vplev1 plev1_source 0 0
Rplev1 plev1_source plev1 100
Vpd pd_source 0 0
Rpd pd_source pd 100
Vfast fast_source 0 0
Rfast fast_source fast 100
Vband0 band0_source 0 @BAND0@
Rband0 band0_source band0 100
Vband1 band1_source 0 @BAND1@
Rband1 band1_source band1 100
Vband2 band2_source 0 @BAND2@
Rband2 band2_source band2 100
Vband3 band3_source 0 @BAND3@
Rband3 band3_source band3 100
Vtrim0 trim0_source 0 @TRIM0@
Rtrim0 trim0_source trim0 100
Vtrim1 trim1_source 0 @TRIM1@
Rtrim1 trim1_source trim1 100
Vtrim2 trim2_source 0 @TRIM2@
Rtrim2 trim2_source trim2 100
Vtrim3 trim3_source 0 @TRIM3@
Rtrim3 trim3_source trim3 100

* SYNTHESIZER
xtop vdd 0 ref clk_i clk_q fbclk far band0 band1 band2 band3 trim0 trim1 trim2 trim3 dual
+ pump_en preset plev0 plev1 pd fast vctrl_low vctrl_high samdip_top

* PHY CLOCK BUFFERS
Vam_xphyi vdd vdd_xphyi 0
xphyi clk_i 0 0 vdd_xphyi vdd_xphyi phy_i sky130_fd_sc_hd__clkinv_4
Vam_xphyq vdd vdd_xphyq 0
xphyq clk_q 0 0 vdd_xphyq vdd_xphyq phy_q sky130_fd_sc_hd__clkinv_4
Cwphyi clk_i 0 20f $ wire estimate
Cwphyq clk_q 0 20f $ wire estimate

* START
* The ten-cycle run's start: vctrl a varactor lift below C1's zero node, vslow at its
* hold level, and a 100 fC kick into the balanced tank
Ikick 0 xtop.outp PWL(0 0 20p 1m 120p 1m 140p 0)
.ic v(xtop.vctrl)=@VCTRL@ v(xtop.xlf.zero)=@ZERO@ v(xtop.vslow)=@SLOW@

* RUN
* The window holds three whole reference and feedback cycles, after the tank has started.
.control
tran 1p @STOP@ 0 6.25p
meas tran supply avg i(vdd) from=@FROM@ to=@STOP@
echo SUPPLY $&supply
@MEASURES@
rusage time
rusage tranpoints
.endc
.end
