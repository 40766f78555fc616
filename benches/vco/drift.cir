samdip_vco drift hold between the temperature and supply ends
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLIES
* The oscillator, the divider and the bias each have a source, so the oscillator's current reads apart
Vvco vdd_vco 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vpd pd 0 0

* BIAS
XBIAS vdd_bias 0 pd ib_vco ib_divq ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_cp samdip_bias
* Each output without its block runs into a diode like the one its own block holds.
XMc2c0 ib_c2c0 ib_c2c0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMc2c1 ib_c2c1 ib_c2c1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMc2c2 ib_c2c2 ib_c2c2 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMc2c3 ib_c2c3 ib_c2c3 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* BAND CODE AND FILTER BYPASS
* static levels through 1 kOhm of logic driver
Vband0 band0_drive 0 0
Vband1 band1_drive 0 0
Vband2 band2_drive 0 0
Vband3 band3_drive 0 0
Vfast fast_drive 0 0
Rband0 band0_drive band0 1k
Rband1 band1_drive band1 1k
Rband2 band2_drive band2 1k
Rband3 band3_drive band3 1k
Rfast fast_drive fast 1k

* CONTROL VOLTAGE
* as in the band sweep, at the mid preset
Vvctrl vctrl_set 0 {0.47*vdd}
Rset vctrl_set vctrl 1k
R1 vctrl filter 22k
C1 filter 0 35p
C2 vctrl 0 0.7p
Cwvctrl vctrl 0 20f $ top's wire estimate

* OSCILLATOR
XVCO vdd_vco 0 vctrl vslow band0 band1 band2 band3 ib_vco pd fast outp outn samdip_vco
Cwoutp outp 0 10f $ top's wire estimate
Cwoutn outn 0 10f $ top's wire estimate

* SLOW PATH
* held at its mid level through the hold switch and divider, about 15k, on the integrator's 20 pF
Vslow vslow_set 0 {0.5*vdd}
Rslow vslow_set vslow 15k
Cslow vslow 0 20p

* QUADRATURE DIVIDER
XDIV vdd_div 0 outp outn ib_divq pd ip in qp qn samdip_divq
Cwip ip 0 20f $ top's wire estimate
Cwin in 0 20f $ top's wire estimate
Cwqp qp 0 20f $ top's wire estimate
Cwqn qn 0 20f $ top's wire estimate

* START-UP KICKS
* A short pulse starts the tank and a smaller one decides the divider's latches.
Ikick 0 outp pwl(0 0 20p 1m 120p 1m 140p 0)
Ikickdiv 0 ip pwl(0 0 20p 200u 120p 200u 140p 0)

.control
set num_threads=1
option method=trap
set target = 3.2e9
set vmin = 0.3
set vmax = 1.3

* Every frequency is a 12 ns run from a kick, 10 rising zero crossings of outp - outn after 8 ns.
* State between runs is kept in variables, since vectors go with the plot of their run.

* SLOW GAIN
* operating band at the corner, vslow 50 mV either side of its mid level
set band = @BAND@
let bit0 = (@BAND@ % 2) * @VDD@
let bit1 = (floor(@BAND@ / 2) % 2) * @VDD@
let bit2 = (floor(@BAND@ / 4) % 2) * @VDD@
let bit3 = (floor(@BAND@ / 8) % 2) * @VDD@
alter vband0 dc = bit0
alter vband1 dc = bit1
alter vband2 dc = bit2
alter vband3 dc = bit3
foreach step -0.05 0.05
  let level = 0.5 * @VDD@ + $step
  alter vslow dc = level
  tran 6.25p 12n 6n 6.25p
  let vdiff = v(outp) - v(outn)
  meas tran tstart when vdiff=0 rise=1 td=8n
  meas tran tstop when vdiff=0 rise=11 td=8n
  let f = 10 / (tstop - tstart)
  echo "SLOWGAIN $step $&f"
end

* KEPT BANDS
* cold end at 1.71 V and hot end at 1.89 V: the highest band at or above 3.2 GHz with vctrl and
* vslow at mid, by bisection, since the frequency falls with the band code
foreach point 0 1
  if $point = 0
    set temperature = -40
    set supply = 1.71
  else
    set temperature = 105
    set supply = 1.89
  end
  option temp = $temperature
  alter vvco dc = $supply
  alter vdiv dc = $supply
  alter vbias dc = $supply
  let level = 0.47 * $supply
  alter vvctrl dc = level
  let level = 0.5 * $supply
  alter vslow dc = level
  set low = 0
  set high = 15
  while $low lt $high
    let trial = ceil(($low + $high) / 2)
    set band = "$&trial"
    let bit0 = ($band % 2) * $supply
    let bit1 = (floor($band / 2) % 2) * $supply
    let bit2 = (floor($band / 4) % 2) * $supply
    let bit3 = (floor($band / 8) % 2) * $supply
    alter vband0 dc = bit0
    alter vband1 dc = bit1
    alter vband2 dc = bit2
    alter vband3 dc = bit3
    tran 6.25p 12n 6n 6.25p
    let vdiff = v(outp) - v(outn)
    meas tran tstart when vdiff=0 rise=1 td=8n
    meas tran tstop when vdiff=0 rise=11 td=8n
    let f = 10 / (tstop - tstart)
    echo "TRIAL $point $band $&f"
    if f ge $target
      set low = $band
    else
      let trial = $band - 1
      set high = "$&trial"
    end
  end
  if $point = 0
    set kept0 = $low
  else
    set kept1 = $low
  end
  echo "KEPT $point $temperature $supply $low"
end

* HOLD
* The band kept at one end, at the other end: vslow from its mid level toward the end of the
* usable range that moves the frequency toward 3.2 GHz, then one secant step inside the bracket.
* A target beyond the range is extrapolated, so its margin is negative.
foreach point 0 1
  if $point = 0
    set temperature = 105
    set supply = 1.89
    set band = $kept0
  else
    set temperature = -40
    set supply = 1.71
    set band = $kept1
  end
  option temp = $temperature
  alter vvco dc = $supply
  alter vdiv dc = $supply
  alter vbias dc = $supply
  let level = 0.47 * $supply
  alter vvctrl dc = level
  let bit0 = ($band % 2) * $supply
  let bit1 = (floor($band / 2) % 2) * $supply
  let bit2 = (floor($band / 4) % 2) * $supply
  let bit3 = (floor($band / 8) % 2) * $supply
  alter vband0 dc = bit0
  alter vband1 dc = bit1
  alter vband2 dc = bit2
  alter vband3 dc = bit3
  let level = 0.5 * $supply
  set vstart = "$&level"
  set step = 0
  set vnext = $vstart
  while $step lt 3
    alter vslow dc = $vnext
    tran 6.25p 12n 6n 6.25p
    let vdiff = v(outp) - v(outn)
    meas tran tstart when vdiff=0 rise=1 td=8n
    meas tran tstop when vdiff=0 rise=11 td=8n
    let f = 10 / (tstop - tstart)
    echo "STEP $point $step $vnext $&f"
    if $step = 0
      set v0 = $vnext
      set f0 = "$&f"
      if f gt $target
        set vnext = $vmin
      else
        set vnext = $vmax
      end
    end
    if $step = 1
      set v1 = $vnext
      set f1 = "$&f"
      let estimate = $v0 + ($target - $f0) * ($v1 - $v0) / ($f1 - $f0)
      set vnext = "$&estimate"
      if (estimate lt $vmin) | (estimate gt $vmax)
        set step = 3
      end
    end
    if $step = 2
      let crossed = (f - $target) * ($f0 - $target) lt 0
      if crossed
        let estimate = $vnext + ($target - f) * ($v0 - $vnext) / ($f0 - f)
      else
        let estimate = $vnext + ($target - f) * ($v1 - $vnext) / ($f1 - f)
      end
      set vnext = "$&estimate"
    end
    let count = $step + 1
    set step = "$&count"
  end
  let margin = 1e3 * (($vnext - $vmin) lt ($vmax - $vnext) ? ($vnext - $vmin) : ($vmax - $vnext))
  echo "HOLD $point $temperature $supply $band $vnext $&margin"
end

* SPAN
* slow path's whole range at the band kept at each end
foreach point 0 1
  if $point = 0
    set temperature = -40
    set supply = 1.71
    set band = $kept0
  else
    set temperature = 105
    set supply = 1.89
    set band = $kept1
  end
  option temp = $temperature
  alter vvco dc = $supply
  alter vdiv dc = $supply
  alter vbias dc = $supply
  let level = 0.47 * $supply
  alter vvctrl dc = level
  let bit0 = ($band % 2) * $supply
  let bit1 = (floor($band / 2) % 2) * $supply
  let bit2 = (floor($band / 4) % 2) * $supply
  let bit3 = (floor($band / 8) % 2) * $supply
  alter vband0 dc = bit0
  alter vband1 dc = bit1
  alter vband2 dc = bit2
  alter vband3 dc = bit3
  foreach end $vmin $vmax
    alter vslow dc = $end
    tran 6.25p 12n 6n 6.25p
    let vdiff = v(outp) - v(outn)
    meas tran tstart when vdiff=0 rise=1 td=8n
    meas tran tstop when vdiff=0 rise=11 td=8n
    let f = 10 / (tstop - tstart)
    echo "SPAN $point $temperature $supply $band $end $&f"
  end
end
.endc
.end
