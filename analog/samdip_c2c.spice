.subckt samdip_c2c vdd vss inp inn ib pd out

* BIAS AND POWER-DOWN
XMref ib ib vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, 1% mirror error
XMoff ib pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the mirror off
XMpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum

* INPUT COUPLING
* The pair sits near 1.3 V instead of the divider's 1.5 V, so the preamp outputs can swing 1.1 V
XCip inp gp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF, 0.85 of the swing reaches the gate
XCin inn gn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF, 0.85 of the swing reaches the gate
XRgp gp vcm vss sky130_fd_pr__res_xhigh_po_0p35 l=8 $ 59k, corner 30 MHz, 6% droop in a half period
XRgn gn vcm vss sky130_fd_pr__res_xhigh_po_0p35 l=8 $ 59k, corner 30 MHz, 6% droop in a half period
XMch vtop pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ header, 80 mV drop at 22 uA
XRc1 vtop vcm vss sky130_fd_pr__res_xhigh_po_0p35 l=2.8 $ 20k over 62k, vcm 1.29 V at tt
XRc2 vcm vss vss sky130_fd_pr__res_xhigh_po_0p35 l=8.4 $ 62k

* PREAMPLIFIER
* Crossings follow the RC of the loads, so a few percent of tail current moves the edges little
XMt tail ib vss vss sky130_fd_pr__nfet_01v8 L=2 W=160 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86 $ 40 x ib, 0.8 mA, 0.34 V on the tail at tt
XMinp an gp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 4.6 mV rms, 0.3 ps on the input slope
XMinn ap gn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 4.6 mV rms, 0.3 ps on the input slope
XRap vdd ap vss sky130_fd_pr__res_high_po w=1 l=3 $ 1.35k, 1.1 V swing
XRan vdd an vss sky130_fd_pr__res_high_po w=1 l=3 $ 1.35k, 1.1 V swing

* TRIP-POINT BIAS
* A shorted replica biases sa through a resistor. Feedback around the inverter itself would set its
* duty to trip/vdd, and a few mV of trip mismatch would then move the falling edges by picoseconds.
XMrh vh pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ header, 37 mV drop at 0.13 mA
XMrn vt vt vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ copy of XMan
XMrp vt vt vh vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ copy of XMap
XMrd vt pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parks sa and sb low, out low in power-down
XRba vt sa vss sky130_fd_pr__res_xhigh_po_0p35 l=4 $ 29k, corner 23 MHz with XCca
XRbb vt sb vss sky130_fd_pr__res_xhigh_po_0p35 l=4 $ 29k, corner 23 MHz with XCcb

* FIRST INVERTERS
* Only the A side drives the output. The B side copies its first two inverters, so an carries the load of ap.
XCca ap sa sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 0.85 of the swing reaches sa
XCcb an sb sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 0.85 of the swing reaches sb
XMan xa sa vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ L 0.3 for 2.6 mV rms, sees only 0.5 V of overdrive
XMap xa sa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ trip near vdd/2
XMbn xb sb vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twin of XMan
XMbp xb sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ twin of XMap

* OUTPUT CHAIN
XMyan ya xa vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout 1.3
XMyap ya xa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=9 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ fanout 1.3
XMybn yb xb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ load twin of XMyan
XMybp yb xb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=9 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ load twin of XMyap
XMzan za ya vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fanout 2.2
XMzap za ya vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ fanout 2.2
XMon out za vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 45 fF in 25 ps
XMop out za vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=18 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ 45 fF in 25 ps, P/N sets the duty

* WIRE LOADS
Cwgp gp vss 1f $ wire estimate
Cwgn gn vss 1f $ wire estimate
Cwap ap vss 2f $ wire estimate
Cwan an vss 2f $ wire estimate
Cwxa xa vss 1f $ wire estimate
Cwxb xb vss 1f $ wire estimate
Cwya ya vss 2f $ wire estimate
Cwyb yb vss 2f $ wire estimate
Cwza za vss 2f $ wire estimate
Cwout out vss 2f $ wire estimate
.ends samdip_c2c
