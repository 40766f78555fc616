# Buffer duty cycle

The buffer has to hold its output duty within 50 ± 2% at every corner. Three versions missed it before the present one. All figures are from the divq bench with the sine drive at tt (schematic).

## Mirror-load amplifier into a self-biased inverter

The first buffer was a differential pair with a PMOS mirror load, followed by an inverter with a feedback resistor and an output inverter. Its output duty was 52.5%. The mirror turns off slowly, because its diode node has to rise through a device that is itself turning off, so the amplifier output rose fast and fell slowly. The inverter crossed the asymmetric wave away from its middle.

## Feedback resistor through an NMOS pass gate

To stop the static current in power-down we put an NMOS switch in series with the feedback resistor. The switch passes at most vdd minus its threshold, about 1.0 V, so the resistor saw a clipped copy of the inverter output. The inverter input settled about 0.38 V below the output mean and the duty was 34 to 69% depending on the stage sizes. A full transmission gate on the input side of the resistor removed the clipping.

## Feedback bias sets the duty to trip/vdd

With feedback around the inverter, no DC current flows in the resistor, so the mean of the input equals the mean of the output. For a rail-to-rail output that mean is duty times vdd, which forces the duty towards trip/vdd. A 7 mV trip mismatch then moves the duty by 0.4%, or 2.4 ps on the falling edges at 1.6 GHz. In mismatch samples the I and Q buffers differed by 0.8% in duty and the falling-edge error reached 8 ps.

## Fix

A shorted replica of the first inverter now sets the bias of its input through 29 kOhm. The input mean sits on the replica's trip point, and the crossing moves only by the trip mismatch over the input slope. The output driver's PMOS (W = 18 against an NMOS of W = 5) centres the duty. Over tt, ss_hot, ff_cold and four crossings of process, temperature and supply the nominal duty runs from 48.7 to 51.3%.
