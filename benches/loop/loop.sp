Samdip closed loop
.include "@HEADER@"
.include "@NETLIST@"
.include "@EXTRA@"
.include "@TOP@"
.include "@DIR@/phy_buffer.spice"
.include "@STIMULUS@"
.options method=trap

* SUPPLY
Vdd vdd 0 {vdd}

* SOURCE IMPEDANCE
Rref ref_source ref 100
Rdual dual_source dual 100
Rpump_en pump_en_source pump_en 100
Rpreset preset_source preset 100
Rplev0 plev0_source plev0 100
Rplev1 plev1_source plev1 100
Rpd pd_source pd 100
Vfast fast_source 0 0
Rfast fast_source fast 100
Rband0 band0_source band0 100
Rband1 band1_source band1 100
Rband2 band2_source band2 100
Rband3 band3_source band3 100
Rtrim0 trim0_source trim0 100
Rtrim1 trim1_source trim1 100
Rtrim2 trim2_source trim2 100
Rtrim3 trim3_source trim3 100

* SYNTHESIZER
xtop vdd 0 ref clk_i clk_q fbclk far band0 band1 band2 band3 trim0 trim1 trim2 trim3 dual
+ pump_en preset plev0 plev1 pd fast vctrl_low vctrl_high samdip_top

* PHY CLOCK BUFFERS
xphyi clk_i 0 0 vdd vdd phy_i sky130_fd_sc_hd__clkinv_4
xphyq clk_q 0 0 vdd vdd phy_q sky130_fd_sc_hd__clkinv_4
Cwphyi clk_i 0 20f $ wire estimate
Cwphyq clk_q 0 20f $ wire estimate

* START-UP KICK
* The tank starts from a balanced operating point, so a 100 fC kick sets it going at once.
Ikick 0 xtop.outp PWL(0 0 20p 1m 120p 1m 140p 0)

* RUN
* A paused run stops at the end of its pre-run stretch, writes that record, has the
* stimulus made from it and loaded as alter commands, and resumes.
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fbclk) v(xtop.vctrl) i(vdd) v(dual) @PROBES@
@PAUSE@ stop when time = @PAUSE_AT@
tran 1p @STOP@ 0 @TMAX@
@PAUSE@ wrdata @DIR@/@NAME@-prerun.dat v(ref) v(fbclk) v(xtop.vctrl) i(vdd) v(dual) @PROBES@
@PAUSE@ rusage time
@PAUSE@ rusage tranpoints
@PAUSE@ shell bash @DIR@/@NAME@-resume.sh
@PAUSE@ source @DIR@/@NAME@-resume.cir
@PAUSE@ resume
wrdata @DIR@/@NAME@.dat v(ref) v(fbclk) v(xtop.vctrl) i(vdd) v(dual) @PROBES@
@MEASURE@
rusage time
rusage tranpoints
.endc
.end
