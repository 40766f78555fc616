* loop filter and preset ladder at the corner
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vpd pds 0 0
Rpd pds pd 1k
Vpreset presets 0 0
Rpreset presets preset 1k
Vplev0 plev0s 0 0
Rplev0 plev0s plev0 1k
Vplev1 plev1s 0 0
Rplev1 plev1s plev1 1k

* FILTER
xlf vdd 0 vctrl preset plev0 plev1 pd vlow vhigh samdip_lf
Vhold vctrl 0 dc 0.85 ac 1

.control
* LEAKAGE AND LADDER
* With the preset off the ladder's selected level is unloaded, so it is the
* voltage the preset would give vctrl. Leakage is into vctrl, held at 0.85 V.
op
echo LEAK $&i(Vhold)
echo LEVEL mid $&v(xlf.level)
alter vplev0 dc = @VDD@
op
echo LEVEL low $&v(xlf.level)
alter vplev0 dc = 0
alter vplev1 dc = @VDD@
op
echo LEVEL high $&v(xlf.level)
alter vplev1 dc = 0

* ELEMENTS
* The admittance into vctrl at 1 kHz gives C1 + C2. At 10 MHz, near the ripple
* pole, it is mostly C2 and 1/R1, and a few passes take the R1 C1 branch out.
ac dec 1 1k 10meg
let y = -i(Vhold)
let w = 2 * pi * frequency
let ctotal = imag(y[0]) / w[0]
let c2 = imag(y[4]) / w[4]
let pass = 0
while pass < 5
  let c1 = ctotal - c2
  let r1 = real(1 / (y[4] - j(w[4] * c2)))
  let branch = j(w[4] * c1) / (1 + j(w[4] * r1 * c1))
  let c2 = (imag(y[4]) - imag(branch)) / w[4]
  let pass = pass + 1
end
echo FILTER $&r1 $&c1 $&c2
.endc
.end
