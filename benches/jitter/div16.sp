* samdip_div16 edge into its output driver, driven at 1.6 GHz, then the driver held where it switches
.include "@HEADER@"
.include "@NETLIST@"
.param period=@PERIOD@
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* CLOCK
* from a CMOS driver through 200 Ohm, 60 ps edges
Vclock clock_source 0 pulse(0 {vdd} 100p 60p 60p {period/2-60p} {period})
Rclock clock_source clk 200

XDIV vdd 0 clk out samdip_div16

* DETECTOR INPUT AND ITS WIRE
Cwout out 0 10f $ wire estimate
XMLP load out vload vload sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLN load out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.22 as=0.22 pd=2.08 ps=2.08

* DRIVER HOLD
* 1e15 Ohm leaves the flop free in the transient; 1 mOhm holds its output for the noise run.
Vhold hold 0 dc 0 ac 1
Rhold hold xdiv.q 1e15

* START STATE
* The operating point leaves the ripple chain balanced, so the run starts from a state of the count.
.ic v(xdiv.xs1.n1)=1.8 v(xdiv.xs1.n2)=0 v(xdiv.xs1.qb)=0.9 v(xdiv.c2)=0
+ v(xdiv.xs2.n1)=0 v(xdiv.xs2.n2)=0.9 v(xdiv.xs2.qb)=1.8 v(xdiv.c3)=1.8
+ v(xdiv.xs3.n1)=0.9 v(xdiv.xs3.n2)=1.8 v(xdiv.xs3.qb)=0 v(xdiv.c4)=0.9
+ v(xdiv.xs4.m)=0.9 v(xdiv.xs4.mb)=0.9 v(xdiv.xs4.s)=1.8 v(xdiv.q)=1.8 v(xdiv.qb)=0.9 v(out)=0

.options method=trap
.control
set num_threads=1
let half = @VDD@ / 2
tran 1p 25n 0 2p uic
let slope = deriv(v(xdiv.q))
meas tran rise_slew find slope when v(xdiv.q)=$&half rise=2
meas tran fall_slew find slope when v(xdiv.q)=$&half fall=2
echo "DIVSLEW $&rise_slew $&fall_slew"

alter rhold = 1m
dc vhold 0 @VDD@ 0.002
meas dc level when v(out)=$&half
echo "DIVHOLD $&level"
alter vhold dc = level
ac lin 1 1e5 1e5
let gain = mag(v(out))
echo "DIVGAIN $&gain"
destroy all
setplot const
noise v(out) vhold dec 10 1e4 2e10
setplot previous
let density = onoise_spectrum * onoise_spectrum
let k = 0
while k < length(density)
  let f = frequency[k]
  let d = density[k]
  echo "DIVIDER $&f $&d"
  let k = k + 1
end
.endc
.end
