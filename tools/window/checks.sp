* loop filter operating points beside the window comparators
.include "@HEADER@"
.include "@NETLIST@"

Vdd vdd 0 {vdd}
Vpd pd 0 0
Vpreset preset 0 0
Vplev0 plev0 0 0
Vplev1 plev1 0 0
xlf vdd 0 vctrl preset plev0 plev1 pd @OUTPUTS@ samdip_lf
Vctrl vctrl 0 0.85

.control
* PRESET LEVELS
op
echo LEVEL mid $&v(xlf.level)
alter vplev0 dc = {vdd}
op
echo LEVEL low $&v(xlf.level)
alter vplev0 dc = 0
alter vplev1 dc = {vdd}
op
echo LEVEL high $&v(xlf.level)
alter vplev1 dc = 0

* SUPPLY AND VCTRL CURRENTS
foreach level 0.4 0.85 1.3
  alter vctrl dc = $level
  op
  echo SUPPLY $level $&i(vdd) $&i(vctrl)
end
alter vpd dc = {vdd}
op
echo SUPPLY pd $&i(vdd) $&i(vctrl)
@PD_OUTPUTS@
.endc
.end
