samdip_slow integrator time constant, offset and hold
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLY
Vdd vdd 0 {vdd}
Voff off 0 0

* INTEGRATOR
* Shold holds vslow at the operating point and in the DC runs, and opens 2 ns into a transient.
Vctl vctrl 0 {0.47*vdd}
Xslow vdd 0 vctrl off off vslow samdip_slow
Vhold hold 0 {0.5*vdd}
Vopen open 0 pwl(0 1 1n 1 2n 0)
Shold hold vslow open 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15

* HOLD
* A second copy runs pd for 1 us and then preset until 3 us.
Vctlhold vctrlhold 0 {0.47*vdd}
Vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
Vpre preset 0 pwl(0 {vdd} 3u {vdd} 3.01u 0)
Vddhold vddhold 0 {vdd}
Xhold vddhold 0 vctrlhold preset pd vslowhold samdip_slow

* NOISE
* A third copy at mid, vslow held through a 1 MH choke, which is open from 10 kHz up.
Vctlnoise vctrlnoise 0 dc {0.47*vdd} ac 1
Vholdnoise holdnoise 0 {0.5*vdd}
Lholdnoise holdnoise vslownoise 1e6
Xnoise vdd 0 vctrlnoise off off vslownoise samdip_slow

.control
set num_threads=1
let mid = 0.47 * @VDD@

* HOLD AND TIME CONSTANT
* vctrl 40 mV either side of mid, slope of vslow from 10 to 60 us, and the slew at one band
* step, 0.3 V
foreach step 0.04 -0.04
  let level = mid + $step
  alter vctl dc = level
  tran 100n 60u
  meas tran early find v(vslow) at=10u
  meas tran late find v(vslow) at=60u
  let rate = (late - early) / 50u
  echo "RATE $step $&rate"
end
foreach step 0.3 -0.3
  let level = mid + $step
  alter vctl dc = level
  tran 100n 60u
  meas tran early find v(vslow) at=10u
  meas tran late find v(vslow) at=60u
  let rate = (late - early) / 50u
  echo "SLEW $step $&rate"
end
meas tran pdcurrent avg i(vddhold) from=0.5u to=0.99u
meas tran held find v(vslowhold) at=3u
meas tran tap find v(xhold.slowmid) at=3u
let settle = 1e3 * (held - tap)
let pdcurrent = -1e9 * pdcurrent
echo "HOLD $&tap $&settle $&pdcurrent"

* NOISE
* output density of vslow at 10 kHz and 1 MHz, from the integrator, its references and its bias
noise v(vslownoise) vctlnoise dec 10 10k 1meg
* the spectrum is the plot before the integrated one
setplot previous
let low = onoise_spectrum[0]
let high = onoise_spectrum[20]
echo "NOISE $&low $&high"
setplot const

* OFFSET
* vctrl where the output current is zero, vslow held at 0.3 V, mid and 1.3 V, at -40, 27 and
* 105 C. Leakage adds to the change from 27 to 105 C.
foreach temperature -40 27 105
  option temp = $temperature
  foreach held 0.3 0.5 1.3
    let slowlevel = $held
    if $held = 0.5
      let slowlevel = 0.5 * @VDD@
    end
    set slowlevel = "$&slowlevel"
    alter vhold dc = $slowlevel
    dc vctl 0.6 1.1 0.001
    let iout = i(vhold)
    meas dc null when iout=0
    let offset = 1e3 * (null - mid)
    echo "OFFSET $temperature $slowlevel $&offset"
  end
end
.endc
.end
