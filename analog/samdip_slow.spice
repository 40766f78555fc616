.subckt samdip_slow vdd vss vctrl preset pd vslow

* SUPPLY SWITCH
XMon slow_top pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 200 Ohm, under 0.5% of the divider

* REFERENCES
* Taps at 0.5 and 0.47 of vdd, about 30 uA at 1.8 V. The upper tap sets vslow in preset, so its
* 15k with the integrating capacitor settles within BIAS. The lower tap is the preset's mid level.
XRtop slow_top slowmid vss sky130_fd_pr__res_high_po w=1 l=90 $ 30k
XRstep slowmid mid vss sky130_fd_pr__res_high_po w=1 l=5.4 $ 1.8k
XRbottom mid vss vss sky130_fd_pr__res_high_po w=1 l=86.6 $ 28.9k

* BIAS
XRbias slow_top nbias vss sky130_fd_pr__res_xhigh_po w=0.35 l=163 $ 1.2 MOhm, about 1 uA
XMbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ten times a sink
XMtail1 source1 nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 100 nA a side
XMtail2 source2 nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* The resistor between the sources sets most of the transconductance, so the bias spread moves it
* little. Its 0.2 V of linear range is enough, since beyond it the output only slews.
XMin1 drain1 vctrl source1 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt, works down to vctrl 0.5 V
XMin2 drain2 mid source2 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRdeg source1 source2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=272 $ 2 MOhm

* OUTPUT
* Each side is copied down about 250 times, the second through an NMOS mirror, so the output
* carries (I1 - I2)/250 and the long copies keep the DC gain near 100.
XMload1 drain1 drain1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ short and wide, so the copies' ratio comes from length
XMload2 drain2 drain2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Every copy is two L = 16 devices in series, since the models have no bin at L = 32.
XMup vslow drain1 up_mid vdd sky130_fd_pr__pfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with XMupb 1/256 of XMload1 by size
XMupb up_mid drain1 vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcopy ndiode drain2 copy_mid vdd sky130_fd_pr__pfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMup
XMcopyb copy_mid drain2 vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMndiode ndiode ndiode ndiode_mid vss sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMndiodeb ndiode_mid ndiode vss vss sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdown vslow ndiode down_mid vss sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdownb down_mid ndiode vss vss sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INTEGRATING CAPACITOR
XCint0 vslow vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, four give 20 pF
XCint1 vslow vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCint2 vslow vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCint3 vslow vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* HOLD
* Both ends of the switch stay above 0.3 V and below 1.3 V, so an off switch sees at least
* 0.3 V of reverse gate drive and leaks through its junctions alone.
XMinvp presetb preset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMinvn presetb preset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMholdn vslow preset slowmid vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with the 15k tap, vslow within 12 mV after 2 us
XMholdp vslow presetb slowmid vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE ESTIMATES
Cwmid mid vss 5f $ wire estimate
Cwslowmid slowmid vss 5f $ wire estimate
Cwvslow vslow vss 10f $ wire estimate
.ends samdip_slow
