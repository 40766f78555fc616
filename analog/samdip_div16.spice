.subckt samdip_div16 vdd vss clk out

* RIPPLE CHAIN
XS1 vdd vss clk c2 samdip_div16_tspc
XS2 vdd vss c2 c3 samdip_div16_tspc
XS3 vdd vss c3 c4 samdip_div16_tspc
* The last stage is a static master-slave flop, so each edge of out passes one
* pull-up and one pull-down and the falling edge stays centred at every corner.
XS4 vdd vss c4 q samdip_div16_static_flop

* OUTPUT DRIVER
XMP1 qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout 3 to the last inverter
XMN1 qb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.22 as=0.22 pd=2.08 ps=2.08
XMP2 out qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ detector pin and 20 fF of wire
XMN2 out qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* WIRES
Cwc2 c2 vss 1f $ wire estimate
Cwc3 c3 vss 1f $ wire estimate
Cwc4 c4 vss 1f $ wire estimate
Cwq q vss 1f $ wire estimate

.ends samdip_div16

.subckt samdip_div16_tspc vdd vss ck q
* toggles on the rising edge of ck, with d tied to its own qb

* PRECHARGE STAGE
XMP1 n1a qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair sized for 2.5 GHz at ss_hot
XMP2 n1 ck n1a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 n1 qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* EVALUATE STAGE
XMP3 n2 ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 n2 n1 n2a vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high stack, twice the single width
XMN3 n2a ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT STAGE
XMP4 qb n2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the feedback and the inverter
XMN4 qb ck n3a vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN5 n3a n2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BUFFER
* qb floats while ck is low, so the next stage is clocked from a driven node
XMP6 q qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN6 q qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends samdip_div16_tspc

.subckt samdip_div16_static_flop vdd vss ck q
* toggles on the rising edge of ck, with d tied to the slave node s

* CLOCK PHASES
XMPC1 ckb ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC1 ckb ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPC2 cki ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC2 cki ckb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* MASTER
XMT1N m ckb s vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass gate, P twice N for equal rise and fall
XMT1P m cki s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP7 mb m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ same as the slave inverter
XMN7 mb m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP8 mk mb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
XMN8 mk mb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT3N m cki mk vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT3P m ckb mk vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SLAVE
XMT2N s cki mb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass gate, P twice N for equal rise and fall
XMT2P s ckb mb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP9 q s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 2.4 times the nfet, q rose 10 ps late at ff_cold with W = 1
XMN9 q s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP10 sk q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum keeper
XMN10 sk q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT4N s ckb sk vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT4P s cki sk vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends samdip_div16_static_flop
