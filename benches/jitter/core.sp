* samdip_vco with its divider and buffers, tank and tail held at points of the cycle
.include "@HEADER@"
.include "@NETLIST@"
.include "@CELLS@"
.param b0=@B0@ b1=@B1@ b2=@B2@ b3=@B3@
.include "@BENCH@/oscillator.spi"
.include "@ROOT@/benches/divq/load.spi"

* FROZEN TANK
* The tail node is held too, so the tail's own noise stays out of the core. It enters through the
* pushing figure instead.
Vfp outp 0 dc 0 ac 1
Vfn outn 0 dc 0
Vtail xvco.tail 0 dc 0

* CURRENT SENSES
* 1 V per A of short-circuit current: outp, outn, and half their difference
Hplus plus 0 vfp 1
Hminus minus 0 vfn 1
Hdiff diff diff_half vfp 0.5
Hdiff2 diff_half 0 vfn -0.5

.control
set num_threads=1
compose plus_v values @PLUS@
compose minus_v values @MINUS@
compose tail_v values @TAIL@
let points = length(plus_v)

* WHITE, DIFFERENTIAL, AT THE CARRIER
* The coil is in, so its loss appears as at the carrier.
let j = 0
while j < points
  alter vfp dc = plus_v[j]
  alter vfn dc = minus_v[j]
  alter vtail dc = tail_v[j]
  noise v(diff) vfp lin 1 @F0@ @F0@
  let density = onoise_spectrum * onoise_spectrum
  echo "WHITE $&j $&density"
  destroy all
  setplot const
  let j = j + 1
end

* EACH SIDE OVER THE OFFSETS
* The coil shorts the held sides at low frequency, so its resistor is opened here.
alter r.xvco.rcoil = 1e12
let j = 0
while j < points
  alter vfp dc = plus_v[j]
  alter vfn dc = minus_v[j]
  alter vtail dc = tail_v[j]
  foreach side plus minus
    noise v($side) vfp lin 1 @F0@ @F0@
    let density = onoise_spectrum * onoise_spectrum
    echo "FLOOR $&j $side $&density"
    destroy all
    setplot const
    noise v($side) vfp dec 10 1e4 5.02e7
    setplot previous
    let density = onoise_spectrum * onoise_spectrum
    let k = 0
    while k < length(density)
      let f = frequency[k]
      let d = density[k]
      echo "SIDE $&j $side $&f $&d"
      let k = k + 1
    end
    destroy all
    setplot const
  end
  let j = j + 1
end
.endc
.end
