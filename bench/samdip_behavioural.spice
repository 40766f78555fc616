* BIAS
.subckt samdip_bias_beh vdd vss pd ib_vco ib_divq ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_cp
Bon on 0 V = 0.5*(1 - tanh((v(pd,vss) - 0.5*v(vdd,vss))/0.05))
Bvco vdd ib_vco I = 20u*v(on)
Bdivq vdd ib_divq I = 20u*v(on)
Bc2c0 vdd ib_c2c0 I = 20u*v(on)
Bc2c1 vdd ib_c2c1 I = 20u*v(on)
Bc2c2 vdd ib_c2c2 I = 20u*v(on)
Bc2c3 vdd ib_c2c3 I = 20u*v(on)
Bcp vdd ib_cp I = 20u*v(on)
Bbudget vdd vss I = 0.15m*v(on)
.ends samdip_bias_beh

* OSCILLATOR
* The phase is kept as the drift from 3.2 GHz in cycles, so the integrator holds
* hundreds of cycles rather than thousands and the sine keeps its resolution.
.subckt samdip_vco_beh vdd vss vctrl vslow band0 band1 band2 band3 ib pd fast outp outn
.param fcenter=3.2e9 bandstep=30e6 kvco=150e6 vcenter=0.85 kslow=300e6 slowcenter=0.9 amplitude=0.5 common=0.85
Rib ib vss 30k $ diode stand-in
Bon on 0 V = 0.5*(1 - tanh((v(pd,vss) - 0.5*v(vdd,vss))/0.05))
Bcode code 0 V = (v(band0,vss) > 0.5*v(vdd,vss) ? 1 : 0) + (v(band1,vss) > 0.5*v(vdd,vss) ? 2 : 0)
+ + (v(band2,vss) > 0.5*v(vdd,vss) ? 4 : 0) + (v(band3,vss) > 0.5*v(vdd,vss) ? 8 : 0)
Boffset offset 0 V = 1e-6*({bandstep}*(8 - v(code)) + {kvco}*(v(vctrl,vss) - {vcenter})
+ + {kslow}*(v(vslow,vss) - {slowcenter}))
Adrift offset drift driftmodel
.model driftmodel int(gain=1e6 out_ic=0 out_lower_limit=-1e7 out_upper_limit=1e7 limit_range=1e-3)
Bsine sine 0 V = {amplitude}*v(on)*sin(6.283185307179586*({fcenter}*time + v(drift)))
Bp tankp 0 V = v(vss) + {common} + v(sine)
Bn tankn 0 V = v(vss) + {common} - v(sine)
Rp tankp outp 10
Rn tankn outn 10
Bbudget vdd vss I = 4.0m*v(on)
.ends samdip_vco_beh

* QUADRATURE DIVIDER
* Two continuous-time latches. The master is I and the slave, which moves half an
* input cycle later, is Q. The small offset in the hold term breaks the symmetric start.
.subckt samdip_divq_beh vdd vss ckp ckn ib pd ip in qp qn
.param settle=15p swing=0.2 drop=0.3
Rib ib vss 30k $ diode stand-in
Bon on 0 V = 0.5*(1 - tanh((v(pd,vss) - 0.5*v(vdd,vss))/0.05))
Bclock clock 0 V = 0.5*(1 + tanh(v(ckp,ckn)/0.05))
Cmaster master 0 1p
Bmaster 0 master I = (1p/{settle})*(v(clock)*(-v(slave) - v(master))
+ + (1 - v(clock))*(tanh(3*v(master) + 0.05) - v(master)))
Cslave slave 0 1p
Bslave 0 slave I = (1p/{settle})*((1 - v(clock))*(v(master) - v(slave))
+ + v(clock)*(tanh(3*v(slave) + 0.05) - v(slave)))
Bip ipx 0 V = v(vdd) - {drop} + {swing}*v(on)*v(master)
Bin inx 0 V = v(vdd) - {drop} - {swing}*v(on)*v(master)
Bqp qpx 0 V = v(vdd) - {drop} + {swing}*v(on)*v(slave)
Bqn qnx 0 V = v(vdd) - {drop} - {swing}*v(on)*v(slave)
Rip ipx ip 50
Rin inx in 50
Rqp qpx qp 50
Rqn qnx qn 50
Bbudget vdd vss I = 2.4m*v(on)
.ends samdip_divq_beh

* CML TO CMOS BUFFER
.subckt samdip_c2c_beh vdd vss inp inn ib pd out
Rib ib vss 30k $ diode stand-in
Bon on 0 V = 0.5*(1 - tanh((v(pd,vss) - 0.5*v(vdd,vss))/0.05))
Bslice slice 0 V = v(vss) + v(vdd,vss)*v(on)*0.5*(1 + tanh(v(inp,inn)/0.02))
Rslice slice edge 1k
Cslice edge 0 15f $ edge of about 30 ps
Bout drive 0 V = v(edge)
Rout drive out 50
Bbudget vdd vss I = 1.1m*v(on)
.ends samdip_c2c_beh

* DIVIDE BY 16
* Four toggle stages of continuous-time master-slave latches, each clocked by the
* slave of the stage before, so every output edge follows a rising input edge.
.subckt samdip_div16_beh vdd vss clk out
.param settle=10p
Bclock1 clock1 0 V = 0.5*(1 + tanh((v(clk,vss) - 0.5*v(vdd,vss))/0.05))
Xstage1 clock1 clock2 samdip_toggle_beh settle={settle}
Xstage2 clock2 clock3 samdip_toggle_beh settle={settle}
Xstage3 clock3 clock4 samdip_toggle_beh settle={settle}
Xstage4 clock4 clock5 samdip_toggle_beh settle={settle}
Bslice slice 0 V = v(vss) + v(vdd,vss)*v(clock5)
Rslice slice edge 1k
Cslice edge 0 15f
Bout drive 0 V = v(edge)
Rout drive out 50
Bbudget vdd vss I = 0.6m
.ends samdip_div16_beh

.subckt samdip_toggle_beh clock next
.param settle=10p
Cmaster master 0 1p
Bmaster 0 master I = (1p/{settle})*((1 - v(clock))*(-v(slave) - v(master))
+ + v(clock)*(tanh(3*v(master) + 0.05) - v(master)))
Cslave slave 0 1p
Bslave 0 slave I = (1p/{settle})*(v(clock)*(v(master) - v(slave))
+ + (1 - v(clock))*(tanh(3*v(slave) + 0.05) - v(slave)))
Bnext next 0 V = 0.5*(1 + tanh(4*v(slave)))
.ends samdip_toggle_beh

* DUAL PHASE-FREQUENCY DETECTOR
* Event-driven logic. The adc bridges sample on analog time points, so the bench
* must bound the time step to keep their timing error small.
.subckt samdip_pfd_beh vdd vss ref fb dual pump_en up upb dn dnb far
.param resetdelay=150p gatedelay=10p farwindow=500p
Aadc [ref fb dual pump_en] [refd fbd duald pumpend] adcmodel
Ahigh high highmodel
Arefn refd refn invmodel
Afbn fbd fbn invmodel

* retiming
* The falling-edge PFD starts on the reference rising edge after the release, half a
* cycle from its next event, because at the release its own reference edge is just past.
Aenff pumpend refn null null enr enrn ffmodel
Aen [pumpend enr] en andmodel
Aenn en enn invmodel
Adualen [duald en] dualen andmodel
Adualff dualen refd null null dualr dualrn ffmodel

* rising-edge PFD
Aupr high refd null resetr upr uprn ffmodel
Adnr high fbd null resetr dnr dnrn ffmodel
Abothr [upr dnr] bothr resetmodel
Aresetr [bothr enn] resetr ormodel

* falling-edge PFD with cross-reset
Aupf high refn null resetf upf upfn ffmodel
Adnf high fbn null resetf dnf dnfn ffmodel
Abothf [upf dnf] bothf resetmodel
Acrossa [upr dnrn dnf upfn] crossa andmodel
Acrossb [dnr uprn upf dnfn] crossb andmodel
Aresetf [bothf crossa crossb enn dualrn] resetf ormodel

* combining and far flag
Aup [upr upf] upd ormodel
Adn [dnr dnf] dnd ormodel
Aupb upd upbd invmodel
Adnb dnd dnbd invmodel
Aerror [upd dnd] error xormodel
Aerrorn error errorn invmodel
Alate error errorlate farmodel
Afarff errorlate errorn null null fard fardn ffmodel
Adac [upd upbd dnd dnbd fard] [up upb dn dnb far] dacmodel

.model adcmodel adc_bridge(in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01} rise_delay=1e-12 fall_delay=1e-12)
.model dacmodel dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=30p t_fall=30p)
.model highmodel d_pullup(load=1e-15)
.model invmodel d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model andmodel d_and(rise_delay={gatedelay} fall_delay={gatedelay})
.model ormodel d_or(rise_delay={gatedelay} fall_delay={gatedelay})
.model xormodel d_xor(rise_delay={gatedelay} fall_delay={gatedelay})
.model resetmodel d_and(rise_delay={resetdelay} fall_delay={gatedelay})
.model farmodel d_buffer(rise_delay={farwindow} fall_delay={farwindow})
.model ffmodel d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p ic=0)
Bbudget vdd vss I = 0.3m
.ends samdip_pfd_beh

* CHARGE PUMP
* Switched currents with the geometric trim, pinched off within 0.25 V of either rail.
.subckt samdip_cp_beh vdd vss up upb dn dnb trim0 trim1 trim2 trim3 ib pd vctrl
.param current=100u ratio=1.0674
Rib ib vss 30k $ diode stand-in
Bon on 0 V = 0.5*(1 - tanh((v(pd,vss) - 0.5*v(vdd,vss))/0.05))
Bcode code 0 V = (v(trim0,vss) > 0.5*v(vdd,vss) ? 1 : 0) + (v(trim1,vss) > 0.5*v(vdd,vss) ? 2 : 0)
+ + (v(trim2,vss) > 0.5*v(vdd,vss) ? 4 : 0) + (v(trim3,vss) > 0.5*v(vdd,vss) ? 8 : 0)
Bpump pump 0 V = {current}*v(on)*exp(ln({ratio})*(v(code) - 8))
Bsource vdd vctrl I = v(pump)*0.5*(1 + tanh(v(up,upb)/0.1))
+ *0.5*(1 + tanh((v(vdd,vctrl) - 0.25)/0.05))
Bsink vctrl vss I = v(pump)*0.5*(1 + tanh(v(dn,dnb)/0.1))
+ *0.5*(1 + tanh((v(vctrl,vss) - 0.25)/0.05))
Bbudget vdd vss I = 0.5m*v(on)
.ends samdip_cp_beh

* LOOP FILTER
.subckt samdip_lf_beh vdd vss vctrl preset plev0 plev1 pd vlow vhigh
R1 vctrl zero 22k
C1 zero vss 35p
C2 vctrl vss 0.7p
Bladder ladder 0 V = v(vss) + v(vdd,vss)*(v(plev0,vss) > 0.5*v(vdd,vss) ? 0.39
+ : (v(plev1,vss) > 0.5*v(vdd,vss) ? 0.56 : 0.47))
Bpreset 0 vctrl I = 1m*(v(ladder) - v(vctrl))*0.5*(1 + tanh((v(preset,vss) - 0.5*v(vdd,vss))/0.05))
Bbudget vdd vss I = 0.05m
Bvlow vlow vss V = v(pd,vss) < 0.5*v(vdd,vss) && v(vctrl,vss) < 0.333*v(vdd,vss) ? v(vdd,vss) : 0
Bvhigh vhigh vss V = v(pd,vss) < 0.5*v(vdd,vss) && v(vctrl,vss) > 0.611*v(vdd,vss) ? v(vdd,vss) : 0
.ends samdip_lf_beh
