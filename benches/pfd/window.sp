* samdip_pfd with a steady phase offset of @OFFSET@, both detectors on
.include "@HEADER@"
.include "@NETLIST@"

* DRIVE
Vdd vdd 0 pwl(0 0 1n {vdd})
Vref ref_source 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
Vfb fb_source 0 pulse(0 {vdd} {2n + @OFFSET@} 50p 50p 4.95n 10n)
Rref ref_source ref 100
Rfb fb_source fb 100
Venable enable_source 0 pwl(0 0 13n 0 13.05n {vdd})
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
.tran 2p 60n 0 5p

.control
set num_threads=1
run
let half = @VDD@ / 2

* FAR OVER THE LAST THREE CYCLES
meas tran far_min min v(far) from=30n to=60n
let far_window = far_min gt half

* PATH DELAY FROM THE LEADING INPUT
* The other input is 1 ns away, so neither path waits on the reset.
meas tran delay_rise trig v(@LEAD@) val=$&half rise=1 td=40n targ v(@LEADOUT@) val=$&half rise=1 td=40n
meas tran delay_fall trig v(@LEAD@) val=$&half fall=1 td=40n targ v(@LEADOUT@) val=$&half rise=1 td=45n

* COMPLEMENT SKEW AT MID-RAIL
meas tran up_on when v(up)=$&half rise=1 td=40n
meas tran upb_on when v(upb)=$&half fall=1 td=40n
meas tran up_off when v(up)=$&half fall=1 td=40n
meas tran upb_off when v(upb)=$&half rise=1 td=40n
meas tran dn_on when v(dn)=$&half rise=1 td=40n
meas tran dnb_on when v(dnb)=$&half fall=1 td=40n
meas tran dn_off when v(dn)=$&half fall=1 td=40n
meas tran dnb_off when v(dnb)=$&half rise=1 td=40n
let skews = vector(4)
let skews[0] = abs(up_on - upb_on)
let skews[1] = abs(up_off - upb_off)
let skews[2] = abs(dn_on - dnb_on)
let skews[3] = abs(dn_off - dnb_off)

let delay_rise_ps = delay_rise * 1e12
let delay_fall_ps = delay_fall * 1e12
let skew_ps = vecmax(skews) * 1e12
print skews
echo "pfd_result far_window $&far_window"
echo "pfd_result delay_rise_ps $&delay_rise_ps"
echo "pfd_result delay_fall_ps $&delay_fall_ps"
echo "pfd_result skew_ps $&skew_ps"
.endc
.end
