* samdip_vco with its divider and buffers, band sweep at vctrl 0.85 V
.include "@HEADER@"
.include "@NETLIST@"
.include "@CELLS@"
.param b0=0 b1=0 b2=0 b3=0
.include "@BENCH@/oscillator.spi"
.include "@ROOT@/benches/divq/load.spi"

* START-UP KICKS
Ikickvco 0 outp pwl(0 0 20p 1m 120p 1m 140p 0)
Ikickdiv 0 ip pwl(0 0 20p 200u 120p 200u 140p 0)

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Frequency falls with the band code, so a bisection finds the two bands either side of 3.2 GHz.
* 50 steps per cycle, measured from 4.5 ns
let low = 0
let high = 15
let measured_low = 0
let measured_high = 0
let pass = 0
while pass < 6
  if high - low > 1
    let b = floor((low + high) / 2)
  else
    if measured_low = 0
      let b = low
    else
      if measured_high = 0
        let b = high
      else
        break
      end
    end
  end
  let bit0 = (b % 2) * @VDD@
  let bit1 = (floor(b / 2) % 2) * @VDD@
  let bit2 = (floor(b / 4) % 2) * @VDD@
  let bit3 = (floor(b / 8) % 2) * @VDD@
  alter vband0 dc = bit0
  alter vband1 dc = bit1
  alter vband2 dc = bit2
  alter vband3 dc = bit3
  tran 6.25p 7.5n 4n 6.25p
  let vdiff = v(outp) - v(outn)
  meas tran first when vdiff=0 rise=1 td=4.5n
  meas tran last when vdiff=0 rise=7 td=4.5n
  let freq = 6 / (last - first)
  echo "BAND $&b $&freq"
  set found = "$&freq"
  destroy all
  setplot const
  if high - low <= 1
    if b = low
      let measured_low = 1
    else
      let measured_high = 1
    end
  end
  if high - low > 1
    if $found > 3.2e9
      let low = b
      let measured_low = 1
    else
      let high = b
      let measured_high = 1
    end
  end
  let pass = pass + 1
end
.endc
.end
