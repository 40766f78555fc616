# Control drift in the ISF run

The jitter bench first fed vctrl through 1 MOhm and the loop filter, as a pump would. When the tank starts, the varactors' rectified charge lifts vctrl by about 60 mV, and its slow return into C1 moved the frequency by 0.2% over the ISF run. The kicks, placed at fixed times, then covered only about half of the cycle, and at tt the run read an ISF rms of 0.670 and a DC part of +0.18.

vctrl is now driven directly, as the vco bench drives it, and the frequency holds to 1 ppm over the run. The bench fails when the kicks leave a gap of more than three kick steps in the cycle, so a drift of this kind stops the run instead of giving a low figure. The figures after the fix are in the jitter note.
