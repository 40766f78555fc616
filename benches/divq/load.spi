* BUFFERS
* The feedback buffer hangs on I and its twin on Q, so both phases carry the same load
Cwip ip vss 20f $ wire estimate
Cwin in vss 20f $ wire estimate
Cwqp qp vss 20f $ wire estimate
Cwqn qn vss 20f $ wire estimate
Xbufi vddc vss ip in ib_c2c0 pd clk_i samdip_c2c
Xbufq vddc vss qp qn ib_c2c1 pd clk_q samdip_c2c
Xbuff vddc vss ip in ib_c2c2 pd fbclk samdip_c2c
Xbufd vddc vss qp qn ib_c2c3 pd dummy samdip_c2c

* FIRST PHY CLOCK BUFFERS
Cwclki clk_i vss 20f $ wire estimate
Cwclkq clk_q vss 20f $ wire estimate
Xphyi clk_i vss vss vdd vdd phy_i sky130_fd_sc_hd__clkinv_4
Xphyq clk_q vss vss vdd vdd phy_q sky130_fd_sc_hd__clkinv_4
Cwphyi phy_i vss 20f $ wire estimate
Cwphyq phy_q vss 20f $ wire estimate

* FEEDBACK DIVIDER AND THE DUMMY LOAD
Cwclkfb fbclk vss 15f $ wire estimate
Cwclkdummy dummy vss 15f $ wire estimate
Xdiv16 vdd vss fbclk div16_out samdip_div16
Cwdiv16 div16_out vss 20f $ wire estimate
XMdummyn vss dummy vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMdummyp vdd dummy vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
