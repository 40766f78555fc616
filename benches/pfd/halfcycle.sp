* samdip_pfd with the feedback half a cycle late, @CASE@
.include "@HEADER@"
.include "@NETLIST@"

* DRIVE
Vdd vdd 0 pwl(0 0 1n {vdd})
Vref ref_source 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
@FEEDBACK@
Rref ref_source ref 100
Rfb fb_source fb 100
Venable enable_source 0 pwl(0 0 13n 0 13.05n {vdd})
Renable enable_source pump_en 100
@DUAL@
Rdual dual_source dual 100

* DETECTOR AND PUMP SWITCH LOADS
X1 vdd 0 ref fb dual pump_en up upb dn dnb far samdip_pfd
Cup up 0 10f
Cupb upb 0 10f
Cdn dn 0 10f
Cdnb dnb 0 10f
Cfar far 0 5f

.options method=trap
.tran 2p @STOP@ 0 5p

.control
set num_threads=1
run
let half = @VDD@ / 2

* NET PUMP TIME OVER FOUR CYCLES OF BOTH DETECTORS
* The rising-edge detector alone always heads for zero phase, the nearest
* lock point or the next one. The pair must pull the same way, and by at
* least half as much. The 180 degree state shows as a net near zero.
meas tran start when v(x1.enable_fall)=$&half rise=1 td=10n
let stop = start + 40n
meas tran up_area integ v(up) from=$&start to=$&stop
meas tran dn_area integ v(dn) from=$&start to=$&stop
meas tran up_rise_area integ v(x1.up_rise_n) from=$&start to=$&stop
meas tran dn_rise_area integ v(x1.dn_rise_n) from=$&start to=$&stop
let net_ns = 1e9 * (up_area - dn_area) / @VDD@
let rising_ns = 1e9 * (dn_rise_area - up_rise_area) / @VDD@
let pulls = abs(net_ns) ge 0.5 * abs(rising_ns)
let agrees = (net_ns * rising_ns) gt 0
let pull_sign = pulls * (2 * agrees - 1)
echo "pfd_result net_ns $&net_ns"
echo "pfd_result rising_ns $&rising_ns"
echo "pfd_result pull_sign $&pull_sign"
.endc
.end
