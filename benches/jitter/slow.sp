* samdip_slow output noise on vslow, loaded by the slow varactor cells on the held tank
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Voff off 0 0

* INTEGRATOR
* vctrl at the mid preset, where the integrator rests in lock. vslow sits at its mid level through
* a 1 MH choke, which sets the DC point and is open over the band (63 GOhm at 10 kHz).
Vctrl vctrl 0 dc {0.47*vdd} ac 1
Xslow vdd vss vctrl off off vslow samdip_slow
Vhold hold 0 {0.5*vdd}
Lhold hold vslow 1e6
Cwvslow vslow vss 20f $ wire estimate, as in samdip_top

* LOAD
* The oscillator with its tank held at the free run's mean, so its slow varactor cells and their
* wire hang on vslow. The tail is off and every other node of the oscillator is held or on vctrl.
Vtankp outp 0 @OUTP@
Vtankn outn 0 @OUTN@
Vvco vdd_vco 0 {vdd}
Vpd pd 0 {vdd}
Xvco vdd_vco vss vctrl vslow vss vss vss vss vss pd vss outp outn samdip_vco

.control
set num_threads=1
op
let supply = -i(vdd)
echo "SLOWOP $&v(vslow) $&supply"
noise v(vslow) vctrl dec 10 1e4 5.02e7
setplot previous
let density = onoise_spectrum * onoise_spectrum
let k = 0
while k < length(density)
  let f = frequency[k]
  let d = density[k]
  echo "SLOW $&f $&d"
  let k = k + 1
end
.endc
.end
