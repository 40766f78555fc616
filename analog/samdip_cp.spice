.subckt samdip_cp vdd vss up upb dn dnb trim0 trim1 trim2 trim3 ib pd vctrl

* BIAS
XMib ib ib vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA at Vov 0.2, long for matching
XMbp pbias ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of XMib, 10 uA
XMpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 10 uA at 1.2 V Vsg
XMcp pcasc ib vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of XMib, 5 uA
XMcpd pcasc pcasc vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, leaves 0.3 V across the PMOS sources
XMcn ncasc pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of XMpb, 5 uA
XMcnd ncasc ncasc vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode, leaves 0.27 V across the NMOS sources

* LOGIC INVERTERS
XMipp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMipn pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMi0p trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMi0n trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMi1p trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMi1n trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMi2p trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMi2n trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMi3p trim3b trim3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMi3n trim3b trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* FINE LADDER
* fine0 sits at 0.194 VDD and each tap 1.064 times the one below. The amplifier's
* offset adds the rest of the 1.065 step.
XMlad ladder_top pd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA, drop 0.1% of the ladder
XRl4 ladder_top fine3 vss sky130_fd_pr__res_xhigh_po w=1 l=260.23 $ 551k
XRl3 fine3 fine2 vss sky130_fd_pr__res_xhigh_po w=1 l=4.772 $ 10.1k
XRl2 fine2 fine1 vss sky130_fd_pr__res_xhigh_po w=1 l=4.484 $ 9.5k
XRl1 fine1 fine0 vss sky130_fd_pr__res_xhigh_po w=1 l=4.213 $ 9.0k
XRl0 fine0 vss vss sky130_fd_pr__res_xhigh_po w=1 l=66.07 $ 140k

* FINE SELECT
XMf0 fine0 trim0b fine_low vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no current
XMf1 fine1 trim0 fine_low vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no current
XMf2 fine2 trim0b fine_high vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no current
XMf3 fine3 trim0 fine_high vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no current
XMf4 fine_low trim1b fine vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no current
XMf5 fine_high trim1 fine vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no current

* REFERENCE RESISTOR
* Resistance below tap<k> is 68.4k / 1.065^(4k), which sets Ip near 83 uA at trim 8 so that
* the detector-pump gain g of about 1.2 brings the loop gain to its target. As wide as R1
* of the filter.
XRs3 tap0 tap1 vss sky130_fd_pr__res_xhigh_po w=4 l=29.94 $ 15.2k
XRs2 tap1 tap2 vss sky130_fd_pr__res_xhigh_po w=4 l=23.26 $ 11.9k
XRs1 tap2 tap3 vss sky130_fd_pr__res_xhigh_po w=4 l=18.05 $ 9.2k
XRs0 tap3 vss vss sky130_fd_pr__res_xhigh_po w=4 l=63.25 $ 32.1k

* OPERATING-POINT GUARDS
* The kit's res_xhigh_po turns into a negative resistance some tens of volts outside
* its range, and an operating-point search can settle there with the taps at +-40 V.
* The 4 um width, the junctions on every tap and the guesses below keep it on the
* real solution.
XMk1 tap1 vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off, p+ junction only
XMk2 tap2 vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off, p+ junction only
XMk3 tap3 vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off, p+ junction only
.nodeset v(tap0)=0.5 v(tap1)=0.42 v(tap2)=0.35 v(tap3)=0.28 v(sense)=0.35 v(pgate)=0.5 v(ref_drain)=1.5

* COARSE SELECT
XMc0 tap0 trim2b coarse_low vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no current
XMc1 tap1 trim2 coarse_low vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no current
XMc2 tap2 trim2b coarse_high vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no current
XMc3 tap3 trim2 coarse_high vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no current
XMc4 coarse_low trim3b sense vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no current
XMc5 coarse_high trim3 sense vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no current

* REFERENCE AMPLIFIER
* Holds sense at fine through pgate. The footer opens in power-down, since the
* pull-up on pgate would otherwise flow back through XMa2 and XMa1.
XMat amp_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 10 uA, copy of XMpb
XMa1 amp_mirror sense amp_tail amp_tail sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ low Vt for 0.2 to 0.45 V inputs, 2.7 mV sigma
XMa2 pgate fine amp_tail amp_tail sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ twin of XMa1
XMa3 amp_mirror amp_mirror amp_foot vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA at Vov 0.15
XMa4 pgate amp_mirror amp_foot vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of XMa3
XMaf amp_foot pdb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 mV at 10 uA

* V/R CURRENT
XMref ref_drain pgate vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 8.3 uA, a tenth of XMup
XMrefc tap0 pcasc ref_drain vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same Vsd as the other PMOS sources

* DN MIRROR
XMn copy_drain pgate vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=3 nf=4 ad=7.25 as=10.87 pd=51.16 ps=76.74 $ 21 uA, area for 0.4% sigma
XMnc ngate pcasc copy_drain vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of XMupc
XMnr mirror_drain ngate vss vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 21 uA, area for 0.35% sigma
XMnrc ngate ncasc mirror_drain vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ quarter of XMdnc

* SWITCH DRIVERS
* One inverter between each detector output and its switch gives sharp edges at
* the switches and leaves the detector about 6 fF a pin.
XMdu up_gate up vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 35 to 70 ps edges into 20 fF of switch gates
XMdup up_gate up vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the NMOS
XMdv up_idle_gate upb vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of XMdu
XMdvp up_idle_gate upb vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of XMdup
XMdd dn_gate dnb vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of XMdu
XMddp dn_gate dnb vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of XMdup
XMde dn_idle_gate dn vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of XMdu
XMdep dn_idle_gate dn vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of XMdup

* UP SOURCE
XMup up_source pgate vdd vdd sky130_fd_pr__pfet_01v8 W=200 L=3 nf=16 ad=29 as=32.62 pd=204.6 ps=230.2 $ 83 uA at gm/Id 9, area for 0.2% sigma
XMupc up_node pcasc up_source vdd sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ wide and short for headroom at 1.25 V
XMsu vctrl up_gate up_node vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 80 mV drop at 1.25 V, vctrl on the shared strip
XMsui idle up_idle_gate up_node vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twin of XMsu

* DN SOURCE
XMdn dn_source ngate vss vss sky130_fd_pr__nfet_01v8 W=80 L=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 83 uA at gm/Id 9, area for 0.2% sigma
XMdnc dn_node ncasc dn_source vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ wide and short for headroom at 0.45 V
XMsd vctrl dn_gate dn_node vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ overlap equal to XMsu, so the gate kicks cancel
XMsdi idle dn_idle_gate dn_node vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twin of XMsd

* IDLE BUFFER
* Two five-transistor followers share the output, the NMOS pair for vctrl above
* about 0.7 V and the PMOS pair below about 0.9 V. Each mV between idle and vctrl
* moves the static phase by about 1 ps, so the pairs and loads are long for gain
* and matching: 5 mV of systematic offset at the window's ends and 1.7 mV sigma.
XMbnt buffer_ntail ib vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 40 uA, twice XMib
XMbn1 buffer_nload vctrl buffer_ntail vss sky130_fd_pr__nfet_01v8_lvt W=24 L=1.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ low Vt for range, long against the drain swing of its twin, 70 fF on vctrl with the PMOS pair
XMbn2 idle idle buffer_ntail vss sky130_fd_pr__nfet_01v8_lvt W=24 L=1.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ twin of XMbn1
XMbn3 buffer_nload buffer_nload vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vt keeps the pair in saturation at 1.25 V, L = 2 for output resistance
XMbn4 idle buffer_nload vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twin of XMbn3
XMbpt buffer_ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 40 uA, four times XMpb
XMbp1 buffer_pload vctrl buffer_ptail buffer_ptail sky130_fd_pr__pfet_01v8_lvt W=48 L=1.5 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16 $ own well, low Vt for range, long as XMbn1
XMbp2 idle idle buffer_ptail buffer_ptail sky130_fd_pr__pfet_01v8_lvt W=48 L=1.5 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16 $ twin of XMbp1
XMbp3 buffer_pload buffer_pload vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA at Vov 0.2, L = 2 for output resistance
XMbp4 idle buffer_pload vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twin of XMbp3
XCidle idle vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, idle moves under 0.1 V in a 4 ns pulse

* POWER-DOWN
XMpd1 pgate pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lifts 7 pF of mirror gates in 50 ns
XMpd2 pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMpd3 ib pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMpd4 ngate pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* WIRE ESTIMATES
Cwvctrl vctrl vss 5f $ wire estimate
Cwidle idle vss 4f $ wire estimate
Cwupnode up_node vss 2f $ wire estimate
Cwdnnode dn_node vss 2f $ wire estimate
Cwpgate pgate vss 10f $ wire estimate
Cwngate ngate vss 5f $ wire estimate
Cwup up vss 2f $ wire estimate
Cwupb upb vss 2f $ wire estimate
Cwdn dn vss 2f $ wire estimate
Cwdnb dnb vss 2f $ wire estimate
.ends samdip_cp
