.subckt samdip_lf vdd vss vctrl preset plev0 plev1 pd vlow vhigh

* LOOP FILTER
XR1 vctrl zero vss sky130_fd_pr__res_xhigh_po w=4 l=43.30 $ 22.0k, as wide as the pump's reference resistor
XC1a zero vss sky130_fd_pr__cap_mim_m3_1 w=66 l=66 $ 8.75 pF, one of four for C1
XC1b zero vss sky130_fd_pr__cap_mim_m3_1 w=66 l=66 $ 8.75 pF
XC1c zero vss sky130_fd_pr__cap_mim_m3_1 w=66 l=66 $ 8.75 pF
XC1d zero vss sky130_fd_pr__cap_mim_m3_1 w=66 l=66 $ 8.75 pF
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56 $ 0.70 pF

* PRESET LADDER
* Taps at 0.39, 0.47 and 0.56 of VDD, 50 uA at 1.8 V. The top segment is short by
* the switch's 200 Ohm. The window references split the top and bottom segments. Each
* new piece is shortened by one pair of contacts (about 386 Ohm), so the preset taps stay.
XMlad ladder_top pd vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 200 Ohm, 0.6% of the ladder
XRh ladder_top high_ref vss sky130_fd_pr__res_high_po w=1 l=41.26 $ 13.77k
XRhw high_ref high vss sky130_fd_pr__res_high_po w=1 l=4.451 $ 1.83k, high_ref at 0.611 of VDD
XRm high mid vss sky130_fd_pr__res_high_po w=1 l=8.792 $ 3.24k
XRl mid low vss sky130_fd_pr__res_high_po w=1 l=7.686 $ 2.88k
XRbw low low_ref vss sky130_fd_pr__res_high_po w=1 l=5.068 $ 2.03k
XRb low_ref vss vss sky130_fd_pr__res_high_po w=1 l=35.74 $ 11.97k, low_ref at 0.333 of VDD

* LEVEL SELECT
XMi0p plev0b plev0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMi0n plev0b plev0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMi1p plev1b plev1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMi1n plev1b plev1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMipp presetb preset vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMipn presetb preset vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMmn mid plev0b low_or_mid vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1k with its PMOS, small beside the 9k tap
XMmp mid plev0 low_or_mid vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt conducts at mid-rail at ss_hot
XMln low plev0 low_or_mid vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XMmn
XMlp low plev0b low_or_mid vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XMmp
XMsn low_or_mid plev1b level vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XMmn
XMsp low_or_mid plev1 level vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XMmp
XMhn high plev1 level vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XMmn
XMhp high plev1b level vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XMmp

* PRESET SWITCHES
* The second pair charges C1 directly, so the preset settles with the ladder's
* 9k and C1 (about 0.35 us) rather than through R1 as well.
XMvn level preset vctrl vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives C2 only, small for leakage
XMvp level presetb vctrl vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS
XMzn level preset zero vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XMmn
XMzp level presetb zero vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XMmp

* WINDOW BIAS
* A long PMOS, on while pd is low, sets 0.4 to 0.8 uA into the diode. Accuracy does not
* matter here, only that each comparator stays within a few uA.
XMwr nbias pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ current-setting, 0.54 uA at tt
XMwd nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, long for matching
XMwo nbias pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the bias off

* WINDOW COMPARATORS
* Each has an NMOS pair on a mirror load, a PMOS gain stage and an inverter, so its
* output is high while the gate on the diode side (XMl1, XMh1) is above the other one.
* vlow has low_ref there and vctrl opposite, vhigh the other way round. vctrl sees gates only.
* While the output is high, a small mirror branch adds a fifth to the current that holds
* it, which gives about 20 mV of hysteresis.
* With pd high the first stage output is pulled low, so both outputs are 0.
XMl1 la low_ref lt vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt keeps the tail in saturation at 0.57 V in
XMl2 lb vctrl lt vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XMl1
XMl3 la la vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode
XMl4 lb la vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMl3
XMl5 lh la vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a fifth of XMl3, hysteresis
XMl6 lb lo lh vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch
XMl7 lt nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, copy of XMwd
XMl8 lo lb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gain stage, off while lb is high
XMl9 lo nbias vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the tail
XMl10 vlow lo vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMl11 vlow lo vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMl12 lb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, output 0 in pd
XMh1 ha vctrl ht vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XMl1
XMh2 hb high_ref ht vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XMl1
XMh3 ha ha vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMl3
XMh4 hb ha vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMl3
XMh5 hh ha vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XMl5
XMh6 hb ho hh vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XMl6
XMh7 ht nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMl7
XMh8 ho hb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XMl8
XMh9 ho nbias vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of XMl9
XMh10 vhigh ho vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMh11 vhigh ho vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMh12 hb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XMl12

* WIRE ESTIMATES
Cwvctrl vctrl vss 5f $ wire estimate
Cwzero zero vss 20f $ wire estimate
Cwlevel level vss 5f $ wire estimate
Cwlowref low_ref vss 5f $ wire estimate
Cwhighref high_ref vss 5f $ wire estimate
Cwvlow vlow vss 5f $ wire estimate
Cwvhigh vhigh vss 5f $ wire estimate
.ends samdip_lf
