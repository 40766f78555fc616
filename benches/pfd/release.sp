* samdip_pfd pump_en released, held and released again, feedback 1 ns late
.include "@HEADER@"
.include "@NETLIST@"

* DRIVE
* pump_en rises 80 ps before a reference falling edge, falls while the
* reference is low and rises again while it is high.
Vdd vdd 0 pwl(0 0 1n {vdd})
Vref ref_source 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
Vfb fb_source 0 pulse(0 {vdd} 3n 50p 50p 4.95n 10n)
Rref ref_source ref 100
Rfb fb_source fb 100
Venable enable_source 0 pwl(0 0 26.95n 0 27n {vdd} 50.5n {vdd} 50.55n 0 63.5n 0 63.55n {vdd})
Renable enable_source pump_en 100
Vdual dual_source 0 pwl(0 0 1n {vdd})
Rdual dual_source dual 100

* DETECTOR AND PUMP SWITCH LOADS
X1 vdd 0 ref fb dual pump_en up upb dn dnb far samdip_pfd
Cup up 0 10f
Cupb upb 0 10f
Cdn dn 0 10f
Cdnb dnb 0 10f
Cfar far 0 5f

.options method=trap
.tran 2p 90n 0 5p

.control
set num_threads=1
run
let half = @VDD@ / 2
let period = 10n
let rise_edge = 2.025n
let fall_edge = 7.025n
let checks = vector(11) * 0

* HELD FROM THE SECOND RISING EDGE
* Until then the flops hold what the supply ramp left in them.
meas tran up_held max v(up) from=12.5n to=27n
meas tran dn_held max v(dn) from=12.5n to=27n
let checks[0] = (up_held lt half) and (dn_held lt half)

* TWO RELEASES
* enable_rise must follow a reference falling edge, the first pulse must be
* UP from the next rising edge, enable_fall must follow that rising edge and
* the first falling-edge pulse must be UP as well.
let release = vector(2)
let release[0] = 26.95n
let release[1] = 63.5n
let k = 0
while k lt 2
  let start = release[k]
  meas tran enable_on when v(x1.enable_rise)=$&half rise=1 td=$&start
  let phase = enable_on - fall_edge - period * floor((enable_on - fall_edge) / period)
  let late = enable_on - start
  meas tran up_on when v(up)=$&half rise=1 td=$&enable_on
  meas tran dn_on when v(dn)=$&half rise=1 td=$&enable_on
  let up_phase = up_on - rise_edge - period * floor((up_on - rise_edge) / period)
  let lead = dn_on - up_on
  let checks[1 + 5 * k] = (phase lt 1n) and (late lt 11n)
  let checks[2 + 5 * k] = (up_phase lt 0.6n) and (lead gt 0.8n) and (lead lt 1.2n)
  meas tran fall_on when v(x1.enable_fall)=$&half rise=1 td=$&enable_on
  let fall_phase = fall_on - rise_edge - period * floor((fall_on - rise_edge) / period)
  let wait = fall_on - enable_on
  let checks[3 + 5 * k] = (fall_phase lt 1n) and (wait gt 4n) and (wait lt 6n)
  let after = fall_on + 1.5n
  meas tran up_next when v(up)=$&half rise=1 td=$&after
  meas tran dn_next when v(dn)=$&half rise=1 td=$&up_next
  let next_phase = up_next - fall_edge - period * floor((up_next - fall_edge) / period)
  let next_lead = dn_next - up_next
  let checks[4 + 5 * k] = (next_phase lt 0.6n) and (next_lead gt 0.8n) and (next_lead lt 1.2n)
  echo "pfd_release $&k enable $&enable_on up $&up_on dn $&dn_on fall $&fall_on next $&up_next"
  let k = k + 1
end

* HOLD TAKES EFFECT AT ONCE
* pump_en falls 6.5 ns before a reference falling edge, so a hold that waited
* for the flop would fail both checks.
meas tran pump_off when v(pump_en)=$&half fall=1 td=50n
meas tran enable_off when v(x1.enable_rise)=$&half fall=1 td=50n
meas tran fall_off when v(x1.enable_fall)=$&half fall=1 td=50n
let quiet_from = pump_off + 1n
meas tran up_quiet max v(up) from=$&quiet_from to=71.5n
meas tran dn_quiet max v(dn) from=$&quiet_from to=71.5n
let checks[5] = (enable_off - pump_off lt 0.5n) and (up_quiet lt half) and (dn_quiet lt half)
let checks[10] = (fall_off - pump_off lt 0.5n)

let k = 0
while k lt 11
  let check = checks[k]
  echo "pfd_check $&k $&check"
  let k = k + 1
end
let release_ok = vecmin(checks)
echo "pfd_result pumpen_release_ok $&release_ok"
.endc
.end
