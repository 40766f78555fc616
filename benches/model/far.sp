* samdip_pfd far threshold: the feedback falls behind by 25 ps more each cycle
.include "@HEADER@"
.include "@NETLIST@"

* DRIVE
* Reference edges at 2 ns + k 10 ns; feedback rising edges later by 100 ps + k 25 ps
Vdd vdd 0 pwl(0 0 1n {vdd})
Vref ref_source 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
Vfb fb_source 0 pwl(@FB@)
Rref ref_source ref 100
Rfb fb_source fb 100
Venable enable_source 0 pwl(0 0 13n 0 13.05n {vdd})
Renable enable_source pump_en 100
Vdual dual_source 0 0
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

* FAR AT THE MIDDLE OF EACH CYCLE, AFTER ITS SAMPLE
let k = 2
while k < @CYCLES@
  let at = 2e-9 + k * 10e-9 + 5e-9
  meas tran level find v(far) at=$&at
  echo "FAR $&k $&level"
  let k = k + 1
end
.endc
.end
