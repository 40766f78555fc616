.subckt samdip_vco vdd vss vctrl vslow band0 band1 band2 band3 ib pd fast outp outn

* TAIL MIRROR
* The gate of the tail sits behind a 1 MOhm, 20 pF low-pass near 7 kHz, so the noise of the bias
* and the diode reaches the tank current only below the 10 kHz jitter band. fast shorts the
* resistor while the bias starts, and pd empties both sides of the filter.
XMdiode ib ib vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one 5 um finger of the tail, takes the 20 uA reference
XMpd ib pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the mirror gate to vss
XRfilter ib tailgate vss sky130_fd_pr__res_xhigh_po w=0.35 l=140 $ 1.03 MOhm, carries no DC
XMfast ib fast tailgate vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 kOhm at 0.55 V, the tail settles to 1% in 1.1 us, inside BIAS
XMpdgate tailgate pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pd stops the tail without waiting on the filter
XCfilter0 tailgate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, four give the 20 pF of the filter
XCfilter1 tailgate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCfilter2 tailgate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCfilter3 tailgate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XMtail tail tailgate vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1000 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58 $ ratio 200 for 4 mA, 4 uA/um keeps Vdsat near 0.15 V
Cwib ib vss 5f $ wire estimate
Cwtailgate tailgate vss 10f $ wire estimate
Cwtail tail vss 10f $ wire estimate

* CROSS-COUPLED PAIRS
XMn1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=160 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86 $ low Vt and 12.5 uA/um, Vgs near 0.73 V at ss_hot leaves about 0.3 V on the tail
XMn2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=160 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86 $ matches Mn1
XMp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 $ low Vt, Vsg near 0.67 V at ss_hot sets the tank near 1.0 V
XMp2 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 $ matches Mp1

* COIL
* Pi model of the 1.5 nH differential coil. The series 3.016 ohm gives Q = 10 at 3.2 GHz, and the
* shunt capacitors stand for the winding's capacitance to substrate.
Cpip outp vss 50f
Lcoil outp coil 1.5n
Rcoil coil outn 3.016
Cpin outn vss 50f

* VARACTOR
* Gates on the tank, sources, drains and n-well on tune. Raising tune moves each cell from
* accumulation toward depletion, so the capacitance falls and the frequency rises.
* The varactor is one instance per n-well cell because the model's body resistance is a fixed
* 50 ohm per instance, and one wide instance would show a Q of 3 to 10 at 3 GHz.
XMvarp0 tune outp tune tune sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ six cells a side give about 150 MHz/V at 0.85 V
XMvarp1 tune outp tune tune sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMvarp2 tune outp tune tune sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMvarp3 tune outp tune tune sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMvarp4 tune outp tune tune sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMvarp5 tune outp tune tune sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMvarn0 tune outn tune tune sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMvarn1 tune outn tune tune sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMvarn2 tune outn tune tune sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMvarn3 tune outn tune tune sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMvarn4 tune outn tune tune sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMvarn5 tune outn tune tune sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* The varactors pump charge at twice the tank frequency. A series resistor keeps it on tune and
* off vctrl, with the varactors' own capacitance as the shunt. A MIM on tune would add to the
* capacitance the loop sees and take little more ripple off vctrl, so there is none.
XRtune vctrl tune vss sky130_fd_pr__res_high_po w=0.69 l=1.5 $ 1.23 kOhm, pole near 160 MHz with the varactors
Cwvctrl vctrl vss 10f $ wire estimate
Cwtune tune vss 10f $ wire estimate

* SLOW VARACTOR
* Same cell as the tuning varactor, with the wells on vslow, which the slow integrator moves to
* take the drift after calibration. The wells sit straight on vslow with no series resistor,
* because the integrator's 20 pF takes the pumped charge and a resistor's noise would reach the
* tank through a gain about twice Kvco.
XMslowp0 vslow outp vslow vslow sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ ten cells a side span about 9% over 0.3 to 1.3 V at tt, twice the drift and a band step
XMslowp1 vslow outp vslow vslow sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMslowp2 vslow outp vslow vslow sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMslowp3 vslow outp vslow vslow sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMslowp4 vslow outp vslow vslow sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMslowp5 vslow outp vslow vslow sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMslowp6 vslow outp vslow vslow sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMslowp7 vslow outp vslow vslow sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMslowp8 vslow outp vslow vslow sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMslowp9 vslow outp vslow vslow sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMslown0 vslow outn vslow vslow sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMslown1 vslow outn vslow vslow sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMslown2 vslow outn vslow vslow sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMslown3 vslow outn vslow vslow sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMslown4 vslow outn vslow vslow sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMslown5 vslow outn vslow vslow sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMslown6 vslow outn vslow vslow sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMslown7 vslow outn vslow vslow sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMslown8 vslow outn vslow vslow sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMslown9 vslow outn vslow vslow sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
Cwvslow vslow vss 10f $ wire estimate

* FIXED CAPACITANCE
* Two halves with opposite plates, so each side carries one bottom plate.
XCfix0 outp outn sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8 $ from 11.38 um, gives back the slow varactor's capacitance at its mid level so the bands stay centred at tt
XCfix1 outn outp sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8 $ other half

* BAND BANK
* Unit cell: a 6.45 um MIM on each side and a floating switch between them. A set bit switches its
* cells into the tank. The cell nodes are held at lowref when on and at midref when off. The tank
* swing rides on an off cell's nodes, so midref keeps them inside the rails and the off switch
* at Vgs of -0.3 V or less over the whole swing.
* The tank's common mode reaches an on switch's gate through its channel at twice the tank
* frequency. The gate is therefore divided down to 0.92 of the band bit, so the gate and its
* ripple stay under 1.8 V at every corner.

* BANK REFERENCES
XRref0 vdd midref vss sky130_fd_pr__res_xhigh_po w=0.35 l=21 $ 155 kOhm, midref near 0.6 of vdd
XRref1 midref lowref vss sky130_fd_pr__res_xhigh_po w=0.35 l=29 $ 214 kOhm
XRref2 lowref vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.6 $ 19 kOhm, lowref near 0.05 of vdd
Cwmidref midref vss 10f $ wire estimate
Cwlowref lowref vss 10f $ wire estimate

* bit 0, 1 cell
XRgate0 band0 swgate0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=11.8 $ 87 kOhm, with XRdown0 sets the on gate at 0.92 of vdd
XRdown0 swgate0 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=136 $ 1 MOhm
Cwswgate0 swgate0 vss 5f $ wire estimate
XMinvp0 bandb0 band0 midref midref sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the bias resistors only, own n-well on midref
XMinvn0 bandb0 band0 lowref vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the bias resistors only
XRbp0 bp0 bandb0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=10 $ 73 kOhm, under 1% of the tank loss
XRbn0 bn0 bandb0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=10 $ matches XRbp0
XCbp0_0 bp0 outp sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45 $ 87 fF a side, a step of about 33 MHz at 3.2 GHz
XCbn0_0 bn0 outn sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XMsw0_0 bp0 swgate0 bn0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ Ron near 22 ohm, cell Q 56 at tt and 35 at ss_hot

* bit 1, 2 cells
XRgate1 band1 swgate1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=11.8
XRdown1 swgate1 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=136
Cwswgate1 swgate1 vss 5f
XMinvp1 bandb1 band1 midref midref sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvn1 bandb1 band1 lowref vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRbp1 bp1 bandb1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
XRbn1 bn1 bandb1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
XCbp1_0 bp1 outp sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XCbn1_0 bn1 outn sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XMsw1_0 bp1 swgate1 bn1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XCbp1_1 bp1 outp sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XCbn1_1 bn1 outn sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XMsw1_1 bp1 swgate1 bn1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74

* bit 2, 4 cells
XRgate2 band2 swgate2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=11.8
XRdown2 swgate2 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=136
Cwswgate2 swgate2 vss 5f
XMinvp2 bandb2 band2 midref midref sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvn2 bandb2 band2 lowref vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRbp2 bp2 bandb2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
XRbn2 bn2 bandb2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
XCbp2_0 bp2 outp sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XCbn2_0 bn2 outn sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XMsw2_0 bp2 swgate2 bn2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XCbp2_1 bp2 outp sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XCbn2_1 bn2 outn sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XMsw2_1 bp2 swgate2 bn2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XCbp2_2 bp2 outp sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XCbn2_2 bn2 outn sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XMsw2_2 bp2 swgate2 bn2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XCbp2_3 bp2 outp sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XCbn2_3 bn2 outn sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XMsw2_3 bp2 swgate2 bn2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74

* bit 3, 8 cells
XRgate3 band3 swgate3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=11.8
XRdown3 swgate3 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=136
Cwswgate3 swgate3 vss 5f
XMinvp3 bandb3 band3 midref midref sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvn3 bandb3 band3 lowref vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRbp3 bp3 bandb3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
XRbn3 bn3 bandb3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
XCbp3_0 bp3 outp sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XCbn3_0 bn3 outn sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XMsw3_0 bp3 swgate3 bn3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XCbp3_1 bp3 outp sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XCbn3_1 bn3 outn sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XMsw3_1 bp3 swgate3 bn3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XCbp3_2 bp3 outp sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XCbn3_2 bn3 outn sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XMsw3_2 bp3 swgate3 bn3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XCbp3_3 bp3 outp sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XCbn3_3 bn3 outn sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XMsw3_3 bp3 swgate3 bn3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XCbp3_4 bp3 outp sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XCbn3_4 bn3 outn sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XMsw3_4 bp3 swgate3 bn3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XCbp3_5 bp3 outp sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XCbn3_5 bn3 outn sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XMsw3_5 bp3 swgate3 bn3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XCbp3_6 bp3 outp sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XCbn3_6 bn3 outn sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XMsw3_6 bp3 swgate3 bn3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XCbp3_7 bp3 outp sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XCbn3_7 bn3 outn sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
XMsw3_7 bp3 swgate3 bn3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74

* TANK WIRING
Cwoutp outp vss 25f $ wire estimate
Cwoutn outn vss 25f $ wire estimate

.ends samdip_vco
