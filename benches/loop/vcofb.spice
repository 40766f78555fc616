* OSCILLATOR AND DIVIDERS, FITTED
* One phase integrator gives fbclk directly. Its tuning curve is the chosen band's,
* measured at five control voltages (tune_v0 to tune_v4, tune_f0 to tune_f4, set by
* the bench), linear between them and extended along the end segments. cvar, also
* set by the bench, is the varactors' capacitance on vctrl.
.subckt samdip_vcofb_fit vdd vss vctrl band0 band1 band2 band3 ib pd fbclk
.param fcenter=3.2e9 ratio=32 edge=50p
Rib ib vss 30k $ diode stand-in
Cvar vctrl vss {cvar} $ varactors on vctrl, measured at this corner by the bench

* TUNING CURVE
Bvin vin 0 V = v(vctrl,vss)
Bfreq freq 0 V = v(vin) < {tune_v1} ? {tune_f0} + ({tune_f1} - {tune_f0})/({tune_v1} - {tune_v0})*(v(vin) - {tune_v0})
+ : v(vin) < {tune_v2} ? {tune_f1} + ({tune_f2} - {tune_f1})/({tune_v2} - {tune_v1})*(v(vin) - {tune_v1})
+ : v(vin) < {tune_v3} ? {tune_f2} + ({tune_f3} - {tune_f2})/({tune_v3} - {tune_v2})*(v(vin) - {tune_v2})
+ : {tune_f3} + ({tune_f4} - {tune_f3})/({tune_v4} - {tune_v3})*(v(vin) - {tune_v3})

* PHASE
* The phase is kept as the drift from 3.2 GHz in cycles, so the integrator holds
* hundreds of cycles rather than thousands.
Boffset offset 0 V = 1e-6*(v(freq) - {fcenter})
Adrift offset drift driftmodel
.model driftmodel int(gain=1e6 out_ic=0 out_lower_limit=-1e7 out_upper_limit=1e7 limit_range=1e-3)
Bcycle cycle 0 V = ({fcenter}*time + v(drift))/{ratio}
Bfraction fraction 0 V = v(cycle) - floor(v(cycle))
Bramp ramp 0 V = v(fraction) < 0.5 ? min(v(fraction), 0.5 - v(fraction))
+ : max(0.5 - v(fraction), v(fraction) - 1)
Bout drive 0 V = v(vss) + v(vdd,vss)*max(0, min(1, 0.5 + v(ramp)*{ratio}/({fcenter}*{edge})))
Rout drive fbclk 50
.ends samdip_vcofb_fit
