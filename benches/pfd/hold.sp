* samdip_pfd with the reference held @LEVEL@ and pump_en falling, feedback 1 ns late
.include "@HEADER@"
.include "@NETLIST@"

* DRIVE
* The reference stops after its edge at @STOP_EDGE@ and returns at @RETURN_EDGE@
* on the same 10 ns grid. DN is set by the feedback edge at 53 ns, pump_en falls
* at 60.3 ns with no reference edge near, and rises again at 124.5 ns, 2.5 ns
* before a reference falling edge.
Vdd vdd 0 pwl(0 0 1n {vdd})
Vref ref_source 0 pwl(@REF@)
Vfb fb_source 0 pulse(0 {vdd} 3n 50p 50p 4.95n 10n)
Rref ref_source ref 100
Rfb fb_source fb 100
Venable enable_source 0 pwl(0 0 13n 0 13.05n {vdd} 60.3n {vdd} 60.35n 0 124.5n 0 124.55n {vdd})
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
.tran 2p 150n 0 5p

.control
set num_threads=1
run
let half = @VDD@ / 2
let period = 10n
let rise_edge = 2.025n
let fall_edge = 7.025n
let checks = vector(5) * 0

* SET UP
* DN must be high before pump_en falls, or the case tests nothing.
meas tran dn_set max v(dn) from=55n to=60n
let setup = dn_set gt half

* HOLD WITHOUT A REFERENCE EDGE
* Both outputs low within 1 ns of pump_en and over six feedback cycles after.
meas tran enable_off when v(pump_en)=$&half fall=1 td=55n
meas tran dn_off when v(dn)=$&half fall=1 td=55n
let hold_delay = dn_off - enable_off
let quiet_from = enable_off + 1n
meas tran up_held max v(up) from=$&quiet_from to=126n
meas tran dn_held max v(dn) from=$&quiet_from to=126n
let checks[0] = (hold_delay gt 0) and (hold_delay lt 1n)
let checks[1] = (up_held lt half) and (dn_held lt half)
let held = setup * checks[0] * checks[1]

* RELEASE AFTER THE REFERENCE RETURNS
* enable_rise must wait for the falling edge at 127 ns, the first pulse must be
* UP from the rising edge after it, and enable_fall must follow that rising edge.
meas tran enable_on when v(pump_en)=$&half rise=1 td=120n
meas tran rise_on when v(x1.enable_rise)=$&half rise=1 td=$&enable_on
let phase = rise_on - fall_edge - period * floor((rise_on - fall_edge) / period)
let wait = rise_on - enable_on
let checks[2] = (phase lt 1n) and (wait gt 2n) and (wait lt 3.5n)
meas tran up_on when v(up)=$&half rise=1 td=$&enable_on
meas tran dn_on when v(dn)=$&half rise=1 td=$&enable_on
let up_phase = up_on - rise_edge - period * floor((up_on - rise_edge) / period)
let lead = dn_on - up_on
let checks[3] = (up_on gt rise_on) and (up_phase lt 0.6n) and (lead gt 0.8n) and (lead lt 1.2n)
meas tran fall_on when v(x1.enable_fall)=$&half rise=1 td=$&rise_on
let fall_phase = fall_on - rise_edge - period * floor((fall_on - rise_edge) / period)
let fall_wait = fall_on - rise_on
let checks[4] = (fall_phase lt 1n) and (fall_wait gt 4n) and (fall_wait lt 6n)
let release_ok = checks[2] * checks[3] * checks[4]

let k = 0
while k lt 5
  let check = checks[k]
  echo "pfd_check $&k $&check"
  let k = k + 1
end
let hold_delay_ps = hold_delay * 1e12
echo "pfd_result setup $&setup"
echo "pfd_result hold_delay_ps $&hold_delay_ps"
echo "pfd_result hold_updn_low $&held"
echo "pfd_result hold_release_ok $&release_ok"
.endc
.end
