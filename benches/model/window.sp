* window comparators of the loop filter, vctrl swept down and up
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vpreset preset 0 0
Vplev0 plev0 0 0
Vplev1 plev1 0 0

* FILTER
* vctrl falls from mid-window through the low threshold, rises through both, and returns
xlf vdd 0 vctrl preset plev0 plev1 pd vlow vhigh samdip_lf
Vctrl vctrl 0 PWL(0 0.85 2u 0.85 12u 0.4 32u 1.3 42u 0.85)

.control
tran 2n 42u
meas tran low_set find v(vctrl) when v(vlow)=@HALF@ rise=1
meas tran low_clear find v(vctrl) when v(vlow)=@HALF@ fall=1
meas tran high_set find v(vctrl) when v(vhigh)=@HALF@ rise=1
meas tran high_clear find v(vctrl) when v(vhigh)=@HALF@ fall=1
echo WINDOW $&low_set $&low_clear $&high_set $&high_clear
.endc
.end
