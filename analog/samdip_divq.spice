.subckt samdip_divq vdd vss ckp ckn ib pd ip in qp qn

* CLOCK COUPLING
XCcp ckp ckpg sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, 0.87 of the swing reaches the gates
XCcn ckn ckng sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, 0.87 of the swing reaches the gates
XRgp ckpg vclk vss sky130_fd_pr__res_xhigh_po_0p35 l=8 $ 59k, corner 6 MHz
XRgn ckng vclk vss sky130_fd_pr__res_xhigh_po_0p35 l=8 $ 59k, corner 6 MHz

* CLOCK BIAS
* 7 of 12 equal units from vdd put vclk at 1.05 V at tt
XMbh vtop pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ header, under 20 mV drop
XRt1 vtop vt1 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XRt2 vt1 vt2 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XRt3 vt2 vt3 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XRt4 vt3 vt4 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XRt5 vt4 vclk vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XRb1 vclk vb1 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XRb2 vb1 vb2 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XRb3 vb2 vb3 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XRb4 vb3 vb4 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XRb5 vb4 vb5 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XRb6 vb5 vb6 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XRb7 vb6 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ unit
XCclk vclk vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, holds vclk against the clock kick

* TAIL MIRROR
XMref ib ib vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA/um like the tails
XMoff ib pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the mirror off
XCnb ib vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, filters the tail kick on the mirror gate

* MASTER LATCH, I PHASE, TRACKS WHILE CKP IS HIGH
XMtm tm ib vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=230 nf=46 ad=33.35 as=34.8 pd=243.34 ps=253.92 $ 57.5 x ib, 1.1 mA
XMcmt tmt ckpg tm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ lvt, the tail keeps 0.19 V against a 0.14 V Vdsat at ss_hot
XMcmh tmh ckng tm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ matches the track side
XMdm1 in qn tmt vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ full steer at 0.25 V
XMdm2 ip qp tmt vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ full steer at 0.25 V
XMlm1 in ip tmh vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ hold loop gain near 2.5
XMlm2 ip in tmh vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ hold loop gain near 2.5
XRmp vdd ip vss sky130_fd_pr__res_high_po w=2 l=2.2 $ 560 ohm, 0.6 V swing
XRmn vdd in vss sky130_fd_pr__res_high_po w=2 l=2.2 $ 560 ohm, 0.6 V swing

* SLAVE LATCH, Q PHASE, TRACKS WHILE CKN IS HIGH
XMts ts ib vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=230 nf=46 ad=33.35 as=34.8 pd=243.34 ps=253.92 $ 57.5 x ib, 1.1 mA
XMcst tst ckng ts vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ lvt, the tail keeps 0.19 V against a 0.14 V Vdsat at ss_hot
XMcsh tsh ckpg ts vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ matches the track side
XMds1 qn ip tst vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ full steer at 0.25 V
XMds2 qp in tst vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ full steer at 0.25 V
XMls1 qn qp tsh vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ hold loop gain near 2.5
XMls2 qp qn tsh vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ hold loop gain near 2.5
XRsp vdd qp vss sky130_fd_pr__res_high_po w=2 l=2.2 $ 560 ohm, 0.6 V swing
XRsn vdd qn vss sky130_fd_pr__res_high_po w=2 l=2.2 $ 560 ohm, 0.6 V swing

.ends samdip_divq
