samdip_vco band sweep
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
* The loop filter (R1 with C1, and C2) sits on vctrl, which is set through 1 kOhm. As the tank
* starts, the varactors' mean charge moves and shifts vctrl, by 48 mV at band 6 and 0.85 V at tt
* with a pump-like 1 MOhm. The loop would take that back, and 1 kOhm does it within 2 ns while
* C2 still carries the ripple.
Vvctrl vctrl_set 0 0.85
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

* DIFFERENTIAL PROBE
* zero in the transients, 1 A differential in the loop-gain AC runs
Iprobep 0 outp dc 0 ac 0.5
Iproben 0 outn dc 0 ac -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap

* BAND SWEEP
* 50 steps per 3.2 GHz cycle, saved from 6 ns, measured from 8 ns
foreach vc 0.5 0.85 1.2
  alter vvctrl dc = $vc
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bit0 = ($b % 2) * @VDD@
    let bit1 = (floor($b / 2) % 2) * @VDD@
    let bit2 = (floor($b / 4) % 2) * @VDD@
    let bit3 = (floor($b / 8) % 2) * @VDD@
    alter vband0 dc = bit0
    alter vband1 dc = bit1
    alter vband2 dc = bit2
    alter vband3 dc = bit3
    tran 6.25p 12n 6n 6.25p
    wrdata @DIR@/wave-{$b}-{$vc}.txt v(outp) v(outn)
    let vdiff = v(outp) - v(outn)
    let vcommon = (v(outp) + v(outn)) / 2
    let ivco = -i(vvco)
    meas tran diff_max max vdiff from=8n to=12n
    meas tran diff_min min vdiff from=8n to=12n
    meas tran common avg vcommon from=8n to=12n
    meas tran tail avg v(xvco.tail) from=8n to=12n
    meas tran current avg ivco from=8n to=12n
    meas tran ripple pp v(vctrl) from=10n to=12n
    meas tran vmean avg v(vctrl) from=8n to=12n
    let shift = vmean - $vc
    let swing = (diff_max - diff_min) / 2

    * BAND-SWITCH OXIDE
    * gate to either channel end and to the body, whole saved window
    let oxide = 0
    foreach k 0 1 2 3
      let gate = v(xvco.swgate$k)
      let across = vecmax(abs(gate - v(xvco.bp$k)))
      let oxide = (across gt oxide) ? across : oxide
      let across = vecmax(abs(gate - v(xvco.bn$k)))
      let oxide = (across gt oxide) ? across : oxide
      let across = vecmax(abs(gate))
      let oxide = (across gt oxide) ? across : oxide
      let bit = floor($b / 2^$k) % 2
      if bit = 0
        let offvgs = vecmax(gate - v(xvco.bp$k))
        let across = vecmax(gate - v(xvco.bn$k))
        let offvgs = (across gt offvgs) ? across : offvgs
        echo "OFF $b $vc $k $&offvgs"
      end
    end
    echo "RUN $b $vc $&swing $&common $&tail $&current $&ripple $&oxide $&shift"
  end
end

* START-UP LOOP GAIN
* The cross-coupled pairs give -(gmn + gmp)/2 across the tank at the balanced operating point.
* The AC runs give the net conductance where the susceptance crosses zero, and the loop gain is
* the pairs' share over the tank's own.
foreach vc 0.5 1.2
  alter vvctrl dc = $vc
  foreach b 0 15
    let bit = ($b gt 0) * @VDD@
    alter vband0 dc = bit
    alter vband1 dc = bit
    alter vband2 dc = bit
    alter vband3 dc = bit
    op
    let gm_pairs = (@m.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xvco.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]) / 2
    set gm_value = "$&gm_pairs"
    ac lin 3001 2e9 5e9
    let admittance = 0.5 / (v(outp) - v(outn))
    let susceptance = imag(admittance)
    let conductance = real(admittance)
    meas ac resonance when susceptance=0
    meas ac net find conductance at=resonance
    let gain = $gm_value / ($gm_value + net)
    echo "GAIN $b $vc $&gain $&resonance"
  end
end
.endc
.end
