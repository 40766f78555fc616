* samdip_pfd in dual mode with a @HIGH@ ns high reference and a 50% feedback @OFFSET@ late
.include "@HEADER@"
.include "@NETLIST@"

* DRIVE
Vdd vdd 0 pwl(0 0 1n {vdd})
Vref ref_source 0 pulse(0 {vdd} 2n 50p 50p {@HIGH@n - 50p} 10n)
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
.tran 2p 70n 0 5p

.control
set num_threads=1
run
let half = @VDD@ / 2

* NET PUMP TIME OVER FOUR CYCLES
* Both detectors run from 22 ns. The window starts between a falling-edge
* pulse and the next rising edge, so it holds four pulses of each detector.
meas tran up_area integ v(up) from=29n to=69n
meas tran dn_area integ v(dn) from=29n to=69n
let net_ps = 1e12 * (up_area - dn_area) / @VDD@

* FAR OVER THE SAME CYCLES
meas tran far_max max v(far) from=30n to=70n
let far_high = far_max gt half

echo "pfd_result net_ps $&net_ps"
echo "pfd_result far_high $&far_high"
.endc
.end
