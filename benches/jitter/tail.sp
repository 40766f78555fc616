* samdip_vco tail current noise, tail drain held at its mean, pairs off
.include "@HEADER@"
.include "@NETLIST@"
.include "@CELLS@"
.param b0=@B0@ b1=@B1@ b2=@B2@ b3=@B3@
.include "@BENCH@/oscillator.spi"
.include "@ROOT@/benches/divq/load.spi"

* HELD NODES
* With both sides at 0 V the pairs are off, so the whole tail current runs in vtail.
Vfp outp 0 dc 0 ac 1
Vfn outn 0 dc 0
Vtail xvco.tail 0 dc @TAIL@
Hsense sense 0 vtail 1

.control
set num_threads=1
op
let current = -i(vtail)
echo "TAILDC $&current"
noise v(sense) vfp dec 10 1e4 5.02e7
setplot previous
let density = onoise_spectrum * onoise_spectrum
let k = 0
while k < length(density)
  let f = frequency[k]
  let d = density[k]
  echo "TAIL $&f $&d"
  let k = k + 1
end
.endc
.end
